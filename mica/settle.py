"""Settled output at codes 0 and 63, one ngspice process a code, side by side."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from mica.gmid import spiceinit_text

CODES = (0, 63)
BODY = Path(__file__).resolve().parents[1] / "benches" / "settle.inc"

# every figure a code's run must print
RUN_FIGURES = ("vpump_v", "vpump_drift_pct", "vreg_min_v", "vreg_mean_v", "vreg_max_v", "alpha",
               "idd_tran_ua", "idd_gate_ua", "vout_v")

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
CPU = re.compile(r"^Total (?:elapsed|cpu) time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
PERIODS = re.compile(r"^\.param .*\bperiods=(\d+)", re.MULTILINE)


class RunError(RuntimeError):
    pass


def deck(code, header, netlist, body=BODY, start=None):
    lines = [f"MICA-LIFT settled output at code {code}",
             f".include {header}",
             f".include {netlist}",
             f".param code={code}"]
    if start is not None:
        lines.append(f".param start={start}")
    lines += [f".include {body}", ".end", ""]
    return "\n".join(lines)


def parse_run(log, periods):
    """Figures of one code's run; a missing, repeated or non-finite figure, or an error line, raises."""
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if errors:
        raise RunError(f"simulator reported: {errors[0]}")
    figures = {}
    for name, text in FIGURE.findall(log):
        if name not in RUN_FIGURES:
            continue
        if name in figures:
            raise RunError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise RunError(f"{name} is not finite: {text}")
        figures[name] = value
    missing = [name for name in RUN_FIGURES if name not in figures]
    if missing:
        raise RunError(f"run printed no {', '.join(missing)}")
    cpu = CPU.findall(log)
    if not cpu:
        raise RunError("run printed no CPU time")
    if periods <= 0:
        raise RunError(f"period count {periods} is not positive")
    figures["cpu_period_s"] = float(cpu[0]) / periods
    return figures


def combine(runs):
    """Bench figures from the runs at codes 0 and 63."""
    if sorted(runs) != sorted(CODES):
        raise RunError(f"runs for codes {sorted(runs)}, expected {list(CODES)}")
    figures = {}
    for code in CODES:
        run = runs[code]
        figures[f"vout_code{code}_v"] = run["vout_v"]
        figures[f"vpump_code{code}_v"] = run["vpump_v"]
        for level in ("min", "mean", "max"):
            figures[f"vreg_code{code}_{level}_v"] = run[f"vreg_{level}_v"]
        figures[f"alpha_code{code}"] = run["alpha"]
        figures[f"idd_tran_code{code}_ua"] = run["idd_tran_ua"]
        figures[f"idd_gate_code{code}_ua"] = run["idd_gate_ua"]
        figures[f"cpu_period_code{code}_s"] = run["cpu_period_s"]
    figures["idd_code63_ua"] = runs[63]["idd_tran_ua"] + runs[63]["idd_gate_ua"]
    figures["vpump_drift_pct"] = max(runs[code]["vpump_drift_pct"] for code in CODES)
    return figures


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"settle: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    start = os.environ.get("SIGNOFF_START")
    periods = int(PERIODS.search(BODY.read_text()).group(1))

    processes = {}
    for code in CODES:
        run_folder = Path(folder) / f"code{code}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / ".spiceinit").write_text(spiceinit_text())
        (run_folder / "run.sp").write_text(deck(code, header, netlist, start=start))
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_folder.resolve()), PDK="ihp-sg13g2")
        log = open(run_folder / "run.log", "w")
        processes[code] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_folder, env=environment,
                                            stdout=log, stderr=subprocess.STDOUT), log, run_folder)

    runs = {}
    failed = []
    for code, (process, log, run_folder) in processes.items():
        status = process.wait()
        log.close()
        text = (run_folder / "run.log").read_text(errors="replace")
        try:
            if status != 0:
                raise RunError(f"ngspice exited with status {status}")
            runs[code] = parse_run(text, periods)
        except RunError as error:
            failed.append(f"code {code}: {error} (see {run_folder / 'run.log'})")
    for message in failed:
        print(f"settle: {message}", file=sys.stderr)
    if failed:
        return 1

    for name, value in combine(runs).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
