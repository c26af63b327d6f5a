"""Settled output at codes 0 and 63, one ngspice process a code, side by side."""

import argparse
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
               "idd_tran_ua")
FILTER_FIGURES = ("vout_v",)
GATE_FIGURES = tuple(f"idd_gate_code{code}_ua" for code in CODES)
GATE_BODY = BODY.with_name("settle_gate.inc")
FILTER_BENCH = BODY.with_name("filter_bench.inc")
FILTER_STATE = BODY.with_name("filter_state.inc")

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
CPU = re.compile(r"^Total (?:elapsed|cpu) time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
PERIODS = re.compile(r"^\.param .*\bperiods=(\d+)", re.MULTILINE)
STATE = re.compile(r"^state of code (\d+)\s*$", re.MULTILINE)
STATE_LINE = re.compile(r"^([a-z0-9_.]+) = ([-+0-9.eE]+)\s*$")

# mica_core's own nets that the gate-current deck names at its top level
CORE_NETS = ("ibias", "fb")


class RunError(RuntimeError):
    pass


def deck(code, header, netlist, body=BODY, start=None, state=None):
    lines = [f"MICA-LIFT settled output at code {code}" if code is not None else "MICA-LIFT gate current",
             f".include {header}",
             f".include {netlist}"]
    if code is not None:
        # the body sets no code or start of its own, so these are the only definitions
        lines.append(f".param code={code} start={1 if start is None else start}")
    if state is not None:
        lines.append(f".include {state}")
    lines += [f".include {body}", ".end", ""]
    return "\n".join(lines)


def filter_deck(vpump, header, netlist):
    """The filter block with its load at a settled pump output, released bypass held lifted."""
    return "\n".join([
        "MICA-LIFT output filter at the settled pump output",
        f".include {header}",
        f".include {netlist}",
        f".param vpump_dc={vpump:.6g} rpump=10k",
        f".include {FILTER_BENCH}",
        ".control",
        f".include {FILTER_STATE}",
        'echo "vout_v = $&vout"',
        "rusage totalcputime",
        ".endc",
        ".end",
        ""])


def parse_figures(log, wanted):
    """The wanted figures of a log; a missing, repeated or non-finite figure, or an error line, raises."""
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if errors:
        raise RunError(f"simulator reported: {errors[0]}")
    figures = {}
    for name, text in FIGURE.findall(log):
        if name not in wanted:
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
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise RunError(f"run printed no {', '.join(missing)}")
    return figures


def parse_states(log, instance="xdut"):
    """Loaded operating point of each code from the gate-current deck, as nets of the macro."""
    marks = list(STATE.finditer(log))
    states = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(log)
        state = {}
        for line in log[mark.end():end].splitlines():
            found = STATE_LINE.match(line.strip())
            if not found:
                continue
            name, value = found.group(1), float(found.group(2))
            if not math.isfinite(value):
                raise RunError(f"state of code {mark.group(1)}: {name} is not finite")
            if name.startswith("x") or name in CORE_NETS:
                state[f"{instance}.{name}"] = value
        if not state:
            raise RunError(f"state of code {mark.group(1)} lists no node")
        states[int(mark.group(1))] = state
    missing = [code for code in CODES if code not in states]
    if missing:
        raise RunError(f"no operating point printed for code {missing[0]}")
    return states


def state_lines(state):
    return "".join(f".ic v({net})={value:.6g}\n" for net, value in state.items())


def parse_run(log, periods):
    """Figures of one code's transient run, with its CPU time a clock period."""
    figures = parse_figures(log, RUN_FIGURES)
    cpu = CPU.findall(log)
    if not cpu:
        raise RunError("run printed no CPU time")
    if periods <= 0:
        raise RunError(f"period count {periods} is not positive")
    figures["cpu_period_s"] = float(cpu[0]) / periods
    return figures


def combine(runs, gate):
    """Bench figures from the runs at codes 0 and 63 and the gate-current run."""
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
        figures[f"idd_gate_code{code}_ua"] = gate[f"idd_gate_code{code}_ua"]
        figures[f"cpu_period_code{code}_s"] = run["cpu_period_s"]
    figures["idd_code63_ua"] = runs[63]["idd_tran_ua"] + gate["idd_gate_code63_ua"]
    figures["vpump_drift_pct"] = max(runs[code]["vpump_drift_pct"] for code in CODES)
    return figures


def agreement(runs):
    """Largest spread of the settled output between starts, over the codes, in percent of the mean."""
    spreads = []
    for code in CODES:
        outputs = [figures["vout_v"] for (run_code, _), figures in runs.items() if run_code == code]
        if len(outputs) < 2:
            raise RunError(f"code {code} has {len(outputs)} starts, at least two are needed")
        spreads.append(100 * (max(outputs) - min(outputs)) / (sum(outputs) / len(outputs)))
    return max(spreads)


def run_name(key):
    if isinstance(key, tuple):
        return f"code{key[0]}_start{key[1]:g}"
    return f"code{key}"


def launch(folder, name, text):
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / ".spiceinit").write_text(spiceinit_text() + "set norefvalue\nset ng_nomodcheck\n")
    (run_folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run_folder.resolve()), PDK="ihp-sg13g2")
    log = open(run_folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run_folder, env=environment,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log, run_folder


def finish(launched, parse):
    """Waits for a launched run and parses its log; a failed run raises with its folder."""
    process, log, run_folder = launched
    status = process.wait()
    log.close()
    text = (run_folder / "run.log").read_text(errors="replace")
    try:
        if status != 0:
            raise RunError(f"ngspice exited with status {status}")
        return parse(text)
    except RunError as error:
        raise RunError(f"{run_folder.name}: {error} (see {run_folder / 'run.log'})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mica.settle", description=__doc__)
    parser.add_argument("--starts", nargs="+", type=float,
                        help="pre-charge factors to compare, for example 1.03 0.97 (default: one run a code)")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"settle: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    periods = int(PERIODS.search(BODY.read_text()).group(1))

    gate_process = launch(folder, "gate", deck(None, header, netlist, body=GATE_BODY))
    try:
        gate, states = finish(gate_process, lambda text: (parse_figures(text, GATE_FIGURES), parse_states(text)))
    except RunError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    state_files = {}
    for code, state in states.items():
        state_files[code] = Path(folder) / "gate" / f"state_code{code}.inc"
        state_files[code].write_text(state_lines(state))

    processes = {}
    if args.starts:
        for code in CODES:
            for start in args.starts:
                processes[(code, start)] = launch(folder, run_name((code, start)),
                                                  deck(code, header, netlist, start=start, state=state_files[code]))
    else:
        for code in CODES:
            processes[code] = launch(folder, run_name(code), deck(code, header, netlist, state=state_files[code]))

    runs = {}
    failed = []
    for key, process in processes.items():
        try:
            runs[key] = finish(process, lambda text: parse_run(text, periods))
        except RunError as error:
            failed.append(str(error))
    if not failed:
        filters = {key: launch(folder, f"{run_name(key)}_filter", filter_deck(run["vpump_v"], header, netlist))
                   for key, run in runs.items()}
        for key, process in filters.items():
            try:
                runs[key].update(finish(process, lambda text: parse_figures(text, FILTER_FIGURES)))
            except RunError as error:
                failed.append(str(error))
    for message in failed:
        print(f"settle: {message}", file=sys.stderr)
    if failed:
        return 1

    if args.starts:
        for (code, start), figures in runs.items():
            label = f"{start:g}".replace(".", "p")
            print(f"vout_code{code}_start{label}_v = {figures['vout_v']:.6g}")
        print(f"start_spread_pct = {agreement(runs):.6g}")
        return 0
    for name, value in combine(runs, gate).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
