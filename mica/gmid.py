"""gm/ID tables of the SG13G2 MOS devices from the kit's PSP models, and a lookup for sizing."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEFAULT_DIR = Path("build/gmid")
WIDTH_UM = 1.0
RAW_COLUMNS = ("l_um", "vgs_v", "vds_v", "id_a", "gm_s", "gds_s", "cgg_f", "vth_v")
DERIVED_COLUMNS = ("gm_id", "id_w", "gm_gds", "ft_hz")
COLUMNS = RAW_COLUMNS + DERIVED_COLUMNS
OPERATING_VALUES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")


@dataclass(frozen=True)
class Family:
    library: str
    polarity: int
    lengths_um: tuple
    vdd: float
    vgs_step: float


DEVICES = {
    "sg13_lv_nmos": Family("cornerMOSlv.lib", 1, (0.13, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0), 1.2, 0.01),
    "sg13_lv_pmos": Family("cornerMOSlv.lib", -1, (0.13, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0), 1.2, 0.01),
    "sg13_hv_nmos": Family("cornerMOShv.lib", 1, (0.45, 0.6, 1.0, 2.0, 4.0), 3.3, 0.02),
    "sg13_hv_pmos": Family("cornerMOShv.lib", -1, (0.45, 0.6, 1.0, 2.0, 4.0), 3.3, 0.02),
}

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", -20.0),
    "ff_hot": ("mos_ff", 80.0),
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


def spiceinit_text():
    lines = ["set num_threads=1"]
    for line in (kit_root() / "libs.tech/ngspice/.spiceinit").read_text().splitlines():
        if line.startswith(("osdi", "setcs sourcepath")):
            lines.append(line)
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck):
    """Runs one deck in its own folder with the kit's OSDI models and one thread."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder.resolve()))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {folder / deck}:\n{log[-2000:]}")
    return log


def sweep_deck(device, corner):
    family = DEVICES[device]
    section, temperature = CORNERS[corner]
    sign = family.polarity
    vds = family.vdd / 2
    width = WIDTH_UM
    junction_area = width * 0.34
    junction_perimeter = 2 * (width + 0.34)

    lines = [
        f"gm/id sweep of {device} at {corner}",
        f".lib {family.library} {section}",
        f".temp {temperature}",
        ".options method=gear reltol=1e-4",
        "vg g 0 0",
        f"vd d 0 {sign * vds:.4f}",
    ]
    saves = []
    for index, length in enumerate(family.lengths_um):
        lines.append(
            f"xm{index} d g 0 0 {device} w={width}u l={length}u ng=1 "
            f"as={junction_area:.4f}p ad={junction_area:.4f}p ps={junction_perimeter:.4f}u pd={junction_perimeter:.4f}u")
        internal = f"@n.xm{index}.n{device}"
        saves += [f"{internal}[{name}]" for name in OPERATING_VALUES]

    stop = sign * family.vdd
    lines += [
        ".control",
        "save v(g) " + " ".join(saves),
        f"dc vg 0 {stop:.4f} {sign * family.vgs_step:.4f}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "wrdata sweep.txt v(g) " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, device):
    """Raw columns per length from the wrdata output of sweep_deck."""
    family = DEVICES[device]
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names)} names")

    def column(name):
        return data[:, names.index(name)]

    vgs = np.abs(column("v(g)"))
    rows = []
    for index, length in enumerate(family.lengths_um):
        internal = f"@n.xm{index}.n{device}"
        value = {name: np.abs(column(f"{internal}[{name}]")) for name in OPERATING_VALUES}

        # the psp cgg leaves out the gate overlaps, so they are added back for ft
        rows.append(np.column_stack([
            np.full_like(vgs, length), vgs, np.full_like(vgs, family.vdd / 2),
            value["ids"], value["gm"], value["gds"], value["cgg"] + value["cgsol"] + value["cgdol"], value["vth"],
        ]))
    return {name: values for name, values in zip(RAW_COLUMNS, np.vstack(rows).T)}


def derive(raw, width_um=WIDTH_UM):
    """Adds gm/ID, current density (A/um), intrinsic gain and fT to the raw columns."""
    for name in RAW_COLUMNS:
        if name not in raw:
            raise ValueError(f"raw sweep has no column {name}")
    table = {name: np.asarray(raw[name], dtype=float) for name in RAW_COLUMNS}
    current = table["id_a"]
    if np.any(current <= 0) or np.any(table["cgg_f"] <= 0) or np.any(table["gds_s"] <= 0):
        raise ValueError("sweep holds a non-positive current, capacitance or output conductance")
    table["gm_id"] = table["gm_s"] / current
    table["id_w"] = current / width_um
    table["gm_gds"] = table["gm_s"] / table["gds_s"]
    table["ft_hz"] = table["gm_s"] / (2 * math.pi * table["cgg_f"])
    return table


def write_table(table, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([table[name] for name in COLUMNS])
    np.savetxt(path, data, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.8g")


def read_table(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: table is empty")
    header = lines[0].strip().split(",")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: table is empty or ragged")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: table holds non-finite values")
    return {name: data[:, header.index(name)] for name in COLUMNS}


def table_path(device, corner, table_dir=DEFAULT_DIR):
    return Path(table_dir) / f"{device}_{corner}.csv"


def at_length(table, length_um, gm_id):
    """Values at one tabulated length, on the branch above the gm/ID peak."""
    rows = np.isclose(table["l_um"], length_um, rtol=1e-6)
    order = np.argsort(table["vgs_v"][rows])
    column = {name: table[name][rows][order] for name in COLUMNS}
    peak = int(np.argmax(column["gm_id"]))
    branch = {name: values[peak:][::-1] for name, values in column.items()}
    ratio = branch["gm_id"]
    if len(ratio) < 2 or np.any(np.diff(ratio) <= 0):
        raise ValueError(f"gm/ID is not monotonic above its peak at L = {length_um} um")
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {ratio[0]:.3g} to {ratio[-1]:.3g} at L = {length_um} um")
    return {
        "id_w": math.exp(np.interp(gm_id, ratio, np.log(branch["id_w"]))),
        "gm_gds": float(np.interp(gm_id, ratio, branch["gm_gds"])),
        "ft": math.exp(np.interp(gm_id, ratio, np.log(branch["ft_hz"]))),
        "vgs": float(np.interp(gm_id, ratio, branch["vgs_v"])),
        "vth": float(np.interp(gm_id, ratio, branch["vth_v"])),
    }


def lookup(device, corner, length_um, gm_id, table_dir=DEFAULT_DIR):
    """Current density (A/um), gm/gds, fT (Hz), VGS and Vth (V) at a length and gm/ID."""
    table = read_table(table_path(device, corner, table_dir))
    lengths = np.unique(table["l_um"])
    if not lengths[0] <= length_um <= lengths[-1]:
        raise ValueError(f"L = {length_um} um is outside {lengths[0]} to {lengths[-1]} um")
    upper = int(np.searchsorted(lengths, length_um))
    if math.isclose(lengths[upper], length_um, rel_tol=1e-6):
        return at_length(table, lengths[upper], gm_id)

    # log-length interpolation between neighbouring tables
    lower = upper - 1
    short = at_length(table, lengths[lower], gm_id)
    long = at_length(table, lengths[upper], gm_id)
    weight = math.log(length_um / lengths[lower]) / math.log(lengths[upper] / lengths[lower])
    result = {}
    for name in short:
        if name in ("id_w", "ft"):
            result[name] = math.exp((1 - weight) * math.log(short[name]) + weight * math.log(long[name]))
        else:
            result[name] = (1 - weight) * short[name] + weight * long[name]
    return result


def build_table(device, corner, table_dir=DEFAULT_DIR):
    folder = Path(table_dir) / "run" / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(sweep_deck(device, corner))
    sweep = folder / "sweep.txt"
    sweep.unlink(missing_ok=True)
    run_ngspice(folder, "sweep.sp")
    if not sweep.exists():
        raise RuntimeError(f"ngspice wrote no sweep for {device} at {corner}, see {folder}")
    table = derive(read_sweep(sweep, device))
    path = table_path(device, corner, table_dir)
    write_table(table, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mica.gmid", description=__doc__)
    parser.add_argument("--out", default=str(DEFAULT_DIR))
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    jobs = [(device, corner) for device in args.devices for corner in args.corners]
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        for path in pool.map(lambda job: build_table(*job, args.out), jobs):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
