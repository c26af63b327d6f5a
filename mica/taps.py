"""Tap placement for the mica_divider resistor string."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from mica.gmid import kit_root, run_ngspice

VREF = 0.300
VOUT_CODE0 = 6.0
STEP_DB = 0.0704
CODES = 64

PLACEHOLDER_GAIN = 13.6
PLACEHOLDER_DROP = 0.12

STRING_OHM = 2.0e6
RHIGH_WIDTH_UM = 1.0
MAX_LENGTH_UM = 100.0
GRID_UM = 0.005

# rhigh w = 1 um at tt: l = 10 um reads 14.94 kohm and l = 20 um reads 29.73 kohm,
# so the body is 1479 ohm/um (effective width 0.92 um) and the two heads add 150 ohm
# a device. Every segment is its own device, so the heads are counted per device.
OHM_PER_UM = 1479.0
HEAD_OHM = 150.0

# correction run
CHECK_VREG = 0.6
TOLERANCE = 1e-5
DEFAULT_OUT = Path("circuits/mica_divider.spice")
DEFAULT_WORK = Path("build/taps")

# Thick-oxide switches: a thin-oxide switch held on leaks gate current into its tap,
# which moved the code-0 tap by 1 % at ff_hot. Only fb's gate hangs on the tree, so
# the higher on-resistance costs nothing at dc.
SWITCH = "sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u"
SWITCH_NOTE = "thick oxide, no gate current into the taps"
INVERTER_P = "sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u"
INVERTER_N = "sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u"


def target_vout(code):
    return VOUT_CODE0 * 10 ** (STEP_DB * code / 20)


def read_transfer(path):
    points = []
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != ["vreg_v", "vout_v"]:
        raise ValueError(f"{path}: header must be vreg_v,vout_v")
    for number, row in enumerate(rows[1:], start=2):
        if not row or all(not cell.strip() for cell in row):
            continue
        if len(row) != 2:
            raise ValueError(f"{path}:{number}: expected two columns")
        try:
            vreg, vout = float(row[0]), float(row[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not (math.isfinite(vreg) and math.isfinite(vout)):
            raise ValueError(f"{path}:{number}: not finite")
        points.append((vreg, vout))
    if len(points) < 2:
        raise ValueError(f"{path}: at least two points are needed")
    points.sort()
    for (v0, o0), (v1, o1) in zip(points, points[1:]):
        if v1 <= v0 or o1 <= o0:
            raise ValueError(f"{path}: transfer must rise strictly with vreg")
    return points


def placeholder_transfer():
    return [(vreg, PLACEHOLDER_GAIN * vreg - PLACEHOLDER_DROP) for vreg in (0.3, 1.0)]


def invert(points, vout):
    """VREG for a given VOUT, linear between points and on the end segments."""
    for index in range(len(points) - 1):
        if vout <= points[index + 1][1] or index == len(points) - 2:
            (v0, o0), (v1, o1) = points[index], points[index + 1]
            return v0 + (vout - o0) * (v1 - v0) / (o1 - o0)
    raise ValueError("empty transfer")


def tap_fractions(points, vref=VREF):
    return [vref / invert(points, target_vout(code)) for code in range(CODES)]


SETTLED_CORNERS = ("tt", "ss_cold", "ff_hot")
SETTLED_FIGURES = ("vreg_code0_mean_v", "vout_code0_v", "vreg_code63_mean_v", "vout_code63_v")
SETTLED_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def read_settled(folder, corners=SETTLED_CORNERS):
    """Each corner's settled (vreg, vout) at codes 0 and 63 from a settle run's command logs."""
    transfers = {}
    for corner in corners:
        log = Path(folder) / "spec" / "settle" / corner / "command.log"
        if not log.exists():
            raise ValueError(f"{log} is missing")
        figures = {name: float(value) for name, value in SETTLED_LINE.findall(log.read_text())}
        missing = [name for name in SETTLED_FIGURES if name not in figures]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
        points = [(figures["vreg_code0_mean_v"], figures["vout_code0_v"]),
                  (figures["vreg_code63_mean_v"], figures["vout_code63_v"])]
        if not all(math.isfinite(value) and value > 0 for point in points for value in point):
            raise ValueError(f"{log}: settled figures must be positive and finite")
        if not (points[1][0] > points[0][0] and points[1][1] > points[0][1]):
            raise ValueError(f"{log}: code 63 must settle above code 0")
        transfers[corner] = points
    return transfers


def centred_transfer(transfers):
    """A transfer whose vreg at each code lies midway between the corners' own."""
    points = []
    for code in range(CODES):
        wanted = [invert(corner_points, target_vout(code)) for corner_points in transfers.values()]
        points.append(((min(wanted) + max(wanted)) / 2, target_vout(code)))
    return points


def device_ohm(length_um, head=HEAD_OHM):
    return OHM_PER_UM * length_um + head


def snap(length_um):
    length = round(length_um / GRID_UM) * GRID_UM
    if length <= 0:
        raise ValueError(f"rhigh length {length_um:.3f} um is too short")
    return length


def segment_lengths(resistance, head=HEAD_OHM):
    """Equal rhigh devices on the grid, the last one taking the rounding remainder."""
    count = max(1, math.ceil(resistance / device_ohm(MAX_LENGTH_UM, head)))
    length = snap((resistance / count - head) / OHM_PER_UM)
    rest = resistance - (count - 1) * device_ohm(length, head)
    return [length] * (count - 1) + [snap((rest - head) / OHM_PER_UM)]


def segment_ohm(segment, head=HEAD_OHM):
    return sum(device_ohm(length, head) for length in segment)


def check_fractions(fractions):
    if len(fractions) != CODES:
        raise ValueError(f"expected {CODES} tap fractions, got {len(fractions)}")
    if any(b >= a for a, b in zip(fractions, fractions[1:])):
        raise ValueError("tap fractions must fall with the code")
    if not (0 < fractions[-1] and fractions[0] < 1):
        raise ValueError("tap fractions must lie between 0 and 1")


def place(fractions, factors=None, head=HEAD_OHM, total=STRING_OHM):
    """Segments from vss upwards: below tap 63, between taps, above tap 0.

    factors[i] is the simulated over the modelled resistance of segment i. Positions
    are rounded cumulatively, so the grid error does not pile up along the string.
    """
    check_fractions(fractions)
    positions = [fraction * total for fraction in reversed(fractions)] + [total]
    factors = factors or [1.0] * len(positions)
    if len(factors) != len(positions):
        raise ValueError(f"expected {len(positions)} segment factors, got {len(factors)}")
    segments = []
    reached = 0.0
    for position, factor in zip(positions, factors):
        if not (math.isfinite(factor) and 0.5 < factor < 2.0):
            raise ValueError(f"segment factor {factor} is implausible")
        segment = segment_lengths((position - reached) / factor, head)
        reached += factor * segment_ohm(segment, head)
        segments.append(segment)
    return segments


def fractions_of(ohms):
    total = sum(ohms)
    below = 0.0
    taps = []
    for ohm in ohms[:-1]:
        below += ohm
        taps.append(below / total)
    return list(reversed(taps)), total


def realized_fractions(segments, factors=None, head=HEAD_OHM):
    factors = factors or [1.0] * len(segments)
    ohms = [factor * segment_ohm(segment, head) for segment, factor in zip(segments, factors)]
    return fractions_of(ohms)


def correction(segments, measured):
    """Head resistance and per-segment factors that explain simulated tap fractions.

    The head is refitted first because a head error changes with the device count
    and not with the length, so a plain factor taken at the old lengths would be
    wrong once the short segments are redrawn.
    """
    check_fractions(measured)
    if len(segments) != CODES + 1:
        raise ValueError(f"expected {CODES + 1} segments, got {len(segments)}")
    edges = [0.0] + list(reversed(measured)) + [1.0]
    shares = [high - low for low, high in zip(edges, edges[1:])]
    lengths = [sum(segment) for segment in segments]
    counts = [len(segment) for segment in segments]

    # least squares of share = body * length + head * count
    sll = sum(x * x for x in lengths)
    slc = sum(x * n for x, n in zip(lengths, counts))
    scc = sum(n * n for n in counts)
    sls = sum(x * s for x, s in zip(lengths, shares))
    scs = sum(n * s for n, s in zip(counts, shares))
    determinant = sll * scc - slc * slc
    body = (sls * scc - scs * slc) / determinant
    head_share = (scs * sll - sls * slc) / determinant
    if not (body > 0 and head_share >= 0):
        raise ValueError("simulated string does not fit a body and head resistance")
    head = head_share / body * OHM_PER_UM

    model = [segment_ohm(segment, head) for segment in segments]
    model_total = sum(model)
    factors = [share / (ohm / model_total) for share, ohm in zip(shares, model)]
    return head, factors


def string_lines(segments, note=""):
    lines = []
    nodes = ["vss"] + [f"t{code}" for code in range(CODES - 1, -1, -1)] + ["vreg"]
    for index, segment in enumerate(segments):
        low, high = nodes[index], nodes[index + 1]
        chain = [low] + [f"r{index}_{part}" for part in range(1, len(segment))] + [high]
        for part, length in enumerate(segment):
            lines.append(f"xr{index}_{part} {chain[part + 1]} {chain[part]} vss rhigh "
                         f"w={RHIGH_WIDTH_UM:g}u l={length:.3f}u{note}")
    return lines


def string_deck(segments):
    models = kit_root() / "libs.tech/ngspice/models/cornerRES.lib"
    lines = ["mica_divider string alone for the tap correction",
             f".lib {models} res_typ",
             ".temp 27",
             "vground vss 0 0",
             f"vreg vreg 0 {CHECK_VREG}"]
    lines += string_lines(segments)
    lines += [".control", "set numdgt=12", "op", "print v(vreg)"]
    lines += [f"print v(t{code})" for code in range(CODES)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


NUMBER = r"([-+0-9.eE]+|nan|inf|-inf)"


def parse_tap_voltages(log):
    """Tap fractions of VREG from the printed operating point; anything missing raises."""
    values = {}
    for name, text in re.findall(rf"^v\((vreg|t\d+)\)\s*=\s*{NUMBER}\s*$", log, re.MULTILINE | re.IGNORECASE):
        try:
            values[name.lower()] = float(text)
        except ValueError:
            raise ValueError(f"v({name}) is not a number: {text}") from None
    missing = [name for name in ["vreg"] + [f"t{code}" for code in range(CODES)] if name not in values]
    if missing:
        raise ValueError(f"simulation printed no value for {', '.join(missing[:4])}")
    vreg = values["vreg"]
    if not (math.isfinite(vreg) and vreg > 0):
        raise ValueError(f"v(vreg) = {vreg} is not usable")
    fractions = [values[f"t{code}"] / vreg for code in range(CODES)]
    if not all(math.isfinite(fraction) for fraction in fractions):
        raise ValueError("a tap voltage is not finite")
    check_fractions(fractions)
    return fractions


def simulate_string(segments, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "string.sp").write_text(string_deck(segments))
    return parse_tap_voltages(run_ngspice(folder, "string.sp"))


def worst_error(measured, fractions):
    return max(abs(m - f) for m, f in zip(measured, fractions))


def netlist(segments, source):
    lines = [f"* generated by mica/taps.py from {source}; do not edit",
             ".subckt mica_divider vdd vss vreg c0 c1 c2 c3 c4 c5 fb", "",
             "* code complements"]
    for bit in range(6):
        lines.append(f"xpi{bit} c{bit}b c{bit} vdd vdd {INVERTER_P} $ static, so slow is fine")
        lines.append(f"xni{bit} c{bit}b c{bit} vss vss {INVERTER_N} $ thick oxide, an off lv nmos leaks 4 na at ff_hot")

    lines += ["", "* string"]
    lines += string_lines(segments, " $ length from the tap law and the correction run")

    lines += ["", "* switch tree"]
    level_nodes = [f"t{code}" for code in range(CODES)]
    for bit in range(6):
        upper = []
        for pair in range(len(level_nodes) // 2):
            out = "fb" if bit == 5 else f"s{bit}_{pair}"
            lines.append(f"xs{bit}_{pair}a {out} c{bit}b {level_nodes[2 * pair]} vss {SWITCH} $ {SWITCH_NOTE}")
            lines.append(f"xs{bit}_{pair}b {out} c{bit} {level_nodes[2 * pair + 1]} vss {SWITCH} $ {SWITCH_NOTE}")
            upper.append(out)
        level_nodes = upper
    lines += [".ends mica_divider", ""]
    return "\n".join(lines)


STRING_LINE = re.compile(r"^xr(\d+)_(\d+)\s.*\brhigh\s+w=\S+\s+l=([0-9.]+)u", re.MULTILINE)


def read_segments(text):
    """String segments of a generated mica_divider, from vss upwards."""
    found = {}
    for index, part, length in STRING_LINE.findall(text):
        found.setdefault(int(index), {})[int(part)] = float(length)
    if sorted(found) != list(range(CODES + 1)):
        raise ValueError(f"divider netlist has string segments {sorted(found)[:3]}..., expected 0 to {CODES}")
    segments = []
    for index in range(CODES + 1):
        parts = found[index]
        if sorted(parts) != list(range(len(parts))):
            raise ValueError(f"string segment {index} has parts {sorted(parts)}")
        segments.append([parts[part] for part in range(len(parts))])
    return segments


def vreg_params(segments, codes=(0, CODES - 1), vref=VREF):
    """.param lines with the regulated input that the string sets at each code."""
    fractions, _ = realized_fractions(segments)
    return "".join(f".param vreg_code{code}={vref / fractions[code]:.5f}\n" for code in codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place the divider taps and write mica_divider.")
    parser.add_argument("--transfer", help="CSV of vreg_v,vout_v from the pump bench")
    parser.add_argument("--settled", help="signoff output folder of the settle bench at tt, ss_cold and ff_hot")
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    parser.add_argument("--work", default=str(DEFAULT_WORK), help="folder for the string runs")
    parser.add_argument("--uncorrected", action="store_true", help="skip the ngspice correction")
    parser.add_argument("--vreg-params", help="only write the regulated input at codes 0 and 63 of --divider here")
    parser.add_argument("--divider", default=str(DEFAULT_OUT), help="divider netlist read by --vreg-params")
    args = parser.parse_args(argv)

    if args.vreg_params:
        text = vreg_params(read_segments(Path(args.divider).read_text()))
        out = Path(args.vreg_params)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(f"* generated by mica/taps.py from {args.divider}, do not edit\n{text}")
        print(f"wrote {out}")
        return 0

    if args.settled:
        transfers = read_settled(args.settled)
        points = centred_transfer(transfers)
        figures = "; ".join(f"{corner} vreg {p[0][0]:.4f} V to vout {p[0][1]:.4f} V and vreg {p[1][0]:.4f} V "
                            f"to vout {p[1][1]:.4f} V" for corner, p in transfers.items())
        source = f"the settled transfer centred over the corners, from the settle bench in {args.settled} ({figures})"
    elif args.transfer:
        points = read_transfer(args.transfer)
        source = f"the pump transfer in {args.transfer}"
    else:
        points = placeholder_transfer()
        source = f"the placeholder law vout = {PLACEHOLDER_GAIN} vreg - {PLACEHOLDER_DROP} v"

    fractions = tap_fractions(points)
    segments = place(fractions)
    if args.uncorrected:
        realized, total = realized_fractions(segments)
        note = f"worst modelled tap error {worst_error(realized, fractions):.2e}"
    else:
        work = Path(args.work)
        first = simulate_string(segments, work / "first")
        head, factors = correction(segments, first)
        segments = place(fractions, factors, head)
        check = simulate_string(segments, work / "check")
        worst = worst_error(check, fractions)
        if worst > TOLERANCE:
            raise RuntimeError(f"corrected string still misses a tap by {worst:.2e}, see {work}")
        _, total = realized_fractions(segments, factors, head)
        source += (f", lengths corrected from an ngspice op of the placed string "
                   f"(rhigh res_typ, 27 C, vreg {CHECK_VREG} V), worst tap error "
                   f"{worst_error(first, fractions):.1e} before and {worst:.1e} after")
        note = f"worst simulated tap error {worst:.2e}"

    Path(args.out).write_text(netlist(segments, source))
    print(f"wrote {args.out}: {sum(map(len, segments))} rhigh devices, "
          f"{total / 1e6:.3f} Mohm, {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
