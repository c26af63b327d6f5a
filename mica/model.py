"""Real-number model of the macro in Icarus, run from block parameters simulated in the same run."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from mica.settle import RunError, parse_figures

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "mica_seq.sv"
MODEL = ROOT / "model" / "mica_lift_model.sv"
BENCHES = {
    "model": ("mica_model_tb", [ROOT / "tb" / "mica_model_tb.sv"]),
    "logic": ("mica_lift_tb", [ROOT / "tb" / "mica_lift_tb.sv"]),
}

MODEL_FIGURES = ("step_min_db", "step_max_db", "vbias_code0_v", "vbias_code63_v", "startup_us",
                 "ripple_vbias_uv", "ripple_vpump_mv", "tail_error_1s_pct", "reenable_error_pct",
                 "reenable_vreg_peak_pct")
LOGIC_FIGURES = ("failures", "unknown_after_reset")
# block simulations printed beside the model's own figures
BLOCK_FIGURES = ("vreg_0", "vreg_63", "vreg_rise_s", "alpha_0", "alpha_63", "req_0", "req_63", "cout_0", "cout_63",
                 "rin_0", "rin_63", "ripple_0", "ripple_63", "bleed_0", "vreg_cap_0", "vreg_cap_63",
                 "filter_cap_f", "pump_start_spread_pct_0", "pump_start_spread_pct_63", "cpu_s")

# the bench's own failure lines, printed before its count
FAILURE = re.compile(r"^FAIL\b")


class ModelError(RunError):
    pass


def compile_bench(bench, folder):
    """One vvp image a bench, built in the run folder from the sources of this checkout."""
    top, sources = BENCHES[bench]
    image = Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, str(SEQUENCER), str(MODEL)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return image


def run_bench(bench, params, folder, wanted):
    """Runs a bench on a parameter file; its output is kept in the folder, its figures returned."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_bench(bench, folder)
    out = folder / bench
    out.mkdir(exist_ok=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={Path(params).resolve()}", f"+out={out.resolve()}"],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{bench} bench exited with {result.returncode}: {log.strip()[-400:]}")
    if "$fatal" in log or "FATAL" in log:
        raise ModelError(f"{bench} bench stopped: {log.strip()[-400:]}")
    return parse_figures(log, wanted), [line for line in log.splitlines() if FAILURE.match(line)]


def block_parameters(folder, header, netlist, vdd):
    """The block simulations of this run, written as the model's parameter file."""
    from mica import blocks

    folder = Path(folder)
    values, report = blocks.measure(folder / "blocks", header, netlist, vdd)
    params = folder / "params.txt"
    blocks.write_params(params, values)
    return params, report


def icarus_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mica.model", description=__doc__)
    parser.add_argument("--bench", choices=sorted(BENCHES), default="model")
    parser.add_argument("--params", help="a parameter file in place of the block simulations")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) if not args.params else Path(os.environ.get("SIGNOFF_DIR", "build/model/run"))
        if not args.params:
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2

    try:
        if args.params:
            params, report = Path(args.params), {}
        else:
            params, report = block_parameters(folder, header, netlist, vdd)
        before = icarus_seconds()
        wanted = MODEL_FIGURES if args.bench == "model" else LOGIC_FIGURES
        figures, failures = run_bench(args.bench, params, folder / "icarus", wanted)
        icarus = icarus_seconds() - before
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    except (RuntimeError, ValueError) as error:
        print(f"model: block simulations: {error}", file=sys.stderr)
        return 1

    for line in failures:
        print(f"model: {line}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in BLOCK_FIGURES:
        if name in report:
            print(f"block_{name} = {report[name]:.6g}")
    # with no block simulation the bench's whole CPU is Icarus's
    print(f"{'cpu_s' if args.params else 'cpu_other_s'} = {icarus:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
