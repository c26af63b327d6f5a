"""Settled output at codes 0 and 63: the pump's steady state at the loaded vreg, then the whole macro."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from mica.gmid import spiceinit_text
from mica.precharge import STAGES, expressions as precharge_expressions

CODES = (0, 63)
BODY = Path(__file__).resolve().parents[1] / "benches" / "settle.inc"
# the macro's top level, which the body includes itself, so that the listed leaf blocks keep
# the drawn pump's extraction
CORE = BODY.parents[1] / "circuits" / "mica_core.spice"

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
PERIOD_LINE = re.compile(r"^period (\d+) = (\S+)\s*$", re.MULTILINE)
STATE = re.compile(r"^state of code (\d+)\s*$", re.MULTILINE)
STATE_LINE = re.compile(r"^([a-z0-9_.]+) = ([-+0-9.eE]+)\s*$")

# mica_core's own nets that the gate-current deck names at its top level
CORE_NETS = ("ibias", "fb")

# whole-macro run from the pump's steady state at the loaded vreg; a 20-period run before it,
# whose fitted approach moved the start, was dropped: what still moves is vreg's slow tail after
# the pump starts, which that fit could not place (doc/design_notes.rst)
SETTLED_PERIODS = 40

# filter output below VPUMP and hold-off rail above it at the start
FILTER_DROP = 0.2
FILTER_LIFT = 0.35


class RunError(RuntimeError):
    pass


def deck(code, header, netlist, body=BODY, state=None, periods=SETTLED_PERIODS):
    lines = [f"MICA-LIFT settled output at code {code}" if code is not None else "MICA-LIFT gate current",
             f".include {header}",
             f".include {netlist}"]
    if code is not None:
        # the body sets no code or period count of its own, so these are the only definitions
        lines.append(f".param code={code} periods={periods}")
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


def parse_vregs(log):
    """Loaded vreg of each code from the gate-current deck's operating points."""
    vregs = {}
    for code, text in re.findall(r"^state of code (\d+)\s*\n(.*?)(?=^state of code|\Z)", log, re.MULTILINE | re.DOTALL):
        found = re.search(r"^vreg = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not found:
            raise RunError(f"state of code {code} prints no vreg")
        vregs[int(code)] = float(found.group(1))
    missing = [code for code in CODES if code not in vregs]
    if missing:
        raise RunError(f"no loaded vreg printed for code {missing[0]}")
    return vregs


def state_lines(state):
    return "".join(f".ic v({net})={value:.7g}\n" for net, value in state.items())


def macro_state(expressions, pump_state, vreg, instance="xdut"):
    """Start of the whole macro: the pump's captured steady state, filter and bypass pre-charged from it."""
    from mica.pump import evaluate_expression

    vpump = pump_state["vpump"]
    values = dict(pre_vreg=vreg, pre_alpha=STAGES * vreg / (vpump - vreg) - 1, pre_scale=1.0,
                  pre_drop=FILTER_DROP, pre_lift=FILTER_LIFT)
    state = {net: evaluate_expression(text, values) for net, text in expressions.items()}
    for net, value in pump_state.items():
        if net not in ("vreg", "vpump") and not net.startswith("xpump."):
            raise RunError(f"pump net {net} is not inside the pump")
        state[f"{instance}.{net}"] = value
    state["pad"] = vpump - FILTER_DROP
    return state


def parse_run(log, periods):
    """Figures of one code's transient run, with its cycle averages and its CPU time a clock period."""
    figures = parse_figures(log, RUN_FIGURES)
    averages = {}
    for index, text in PERIOD_LINE.findall(log):
        try:
            averages[int(index)] = float(text)
        except ValueError:
            raise RunError(f"cycle average {index} is not a number: {text}") from None
    if sorted(averages) != list(range(periods)) or len(PERIOD_LINE.findall(log)) != periods:
        raise RunError(f"run printed {len(averages)} cycle averages, not {periods}")
    if not all(math.isfinite(value) for value in averages.values()):
        raise RunError("a cycle average is not finite")
    figures["averages"] = [averages[k] for k in range(periods)]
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
        figures[f"vpump_pump_code{code}_v"] = run["pump_vpump_v"]
        figures[f"vpump_offset_code{code}_pct"] = 100 * (run["vpump_v"] - run["pump_vpump_v"]) / run["pump_vpump_v"]
        figures[f"cpu_pump_code{code}_s"] = run["pump_cpu_s"]
        figures[f"cpu_code{code}_s"] = run["pump_cpu_s"] + run["cpu_period_s"] * SETTLED_PERIODS
    figures["vpump_spread_pct"] = max(runs[code]["pump_spread_pct"] for code in CODES)
    figures["idd_code63_ua"] = runs[63]["idd_tran_ua"] + gate["idd_gate_code63_ua"]
    figures["vpump_drift_pct"] = max(runs[code]["vpump_drift_pct"] for code in CODES)
    return figures


def model_errors(figures, outputs):
    """Model against the transistors on the settled output at each code, magnitude in percent."""
    errors = {}
    for code in CODES:
        model_value, transistors = outputs[f"vbias_code{code}_v"], figures[f"vout_code{code}_v"]
        if transistors <= 0:
            raise RunError(f"settled output at code {code} is {transistors:.6g} V")
        errors[f"model_vout_code{code}_v"] = model_value
        errors[f"model_error_code{code}_pct"] = 100 * abs(model_value / transistors - 1)
    return errors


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


def launch(folder, name, text, files=None):
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    for file_name, content in (files or {}).items():
        (run_folder / file_name).write_text(content)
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
    from mica import pss, pump
    from mica.gatecurrent import TRANSIENT_SWITCHES, fragment, model_names, top_instances
    from mica.stress import NetlistError, default_libraries, read_library

    parser = argparse.ArgumentParser(prog="python3 -m mica.settle", description=__doc__)
    parser.add_argument("--starts", nargs="+", type=float,
                        help="factors on the first guess of the pump's search, for example 1.03 0.97 "
                             "(default: one search a code from the table staircase)")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"settle: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2
    starts = args.starts or [1.0]

    gate_process = launch(folder, "gate", deck(None, header, netlist, body=GATE_BODY))
    try:
        gate, states, vregs = finish(gate_process, lambda text: (parse_figures(text, GATE_FIGURES), parse_states(text),
                                                                 parse_vregs(text)))
    except RunError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    # the pump alone at each code's loaded vreg, one search at a time
    searches = {}
    try:
        library = read_library(default_libraries() + [netlist, CORE])
        instances = top_instances(BODY, library)
        expressions = precharge_expressions(library, instances)
        gate_list = fragment(model_names(library, instances), 0, "python3 -m mica.settle", TRANSIENT_SWITCHES)
        table = pump.table_params(pump.LOAD_TABLE)
        for start in starts:
            for code in CODES:
                key = (code, start) if args.starts else code
                corner = pump.Corner(vdd, code)
                bench = pump.Bench(Path(folder) / "pump", header, netlist, corner, vregs[code],
                                   label=f"{run_name(key)}_pump")
                result, shape = pump.settle_unloaded(bench, pump.table_entry(table, "pump_alpha", corner), start)
                searches[key] = (result, shape, bench.cpu)
    except (RunError, pss.SearchError, NetlistError, OSError) as error:
        print(f"settle: pump search: {error}", file=sys.stderr)
        return 1

    def run_macro(levels, periods, label):
        """Whole-macro runs from the pump's shape at the given start levels, at most two side by side."""
        done, failed = {}, []
        keys = list(levels)
        for first in range(0, len(keys), 2):
            batch = {}
            for key in keys[first:first + 2]:
                code = key[0] if isinstance(key, tuple) else key
                result, shape, _ = searches[key]
                state_file = Path(folder) / f"state_{run_name(key)}{label}.inc"
                start_state = macro_state(expressions, shape(levels[key]), vregs[code])
                state_file.write_text(state_lines(states[code]) + state_lines(start_state))
                batch[key] = launch(folder, run_name(key) + label,
                                    deck(code, header, netlist, state=state_file, periods=periods),
                                    files={"gate_tran.inc": gate_list})
            for key, process in batch.items():
                try:
                    done[key] = finish(process, lambda text: parse_run(text, periods))
                except RunError as error:
                    failed.append(str(error))
        return done, failed

    runs, failed = run_macro({key: result.centre for key, (result, _, _) in searches.items()}, SETTLED_PERIODS, "")
    keys = list(runs)
    for first in range(0, len(keys), 2) if not failed else ():
        filters = {key: launch(folder, f"{run_name(key)}_filter", filter_deck(runs[key]["vpump_v"], header, netlist))
                   for key in keys[first:first + 2]}
        for key, process in filters.items():
            try:
                runs[key].update(finish(process, lambda text: parse_figures(text, FILTER_FIGURES)))
            except RunError as error:
                failed.append(str(error))
    for message in failed:
        print(f"settle: {message}", file=sys.stderr)
    if failed:
        return 1

    for key, (result, _, cpu) in searches.items():
        runs[key].update(pump_vpump_v=result.value, pump_spread_pct=result.spread_pct, pump_cpu_s=cpu)
    if args.starts:
        for (code, start), figures in runs.items():
            label = f"{start:g}".replace(".", "p")
            print(f"vout_code{code}_start{label}_v = {figures['vout_v']:.6g}")
            print(f"vpump_code{code}_start{label}_v = {figures['vpump_v']:.6g}")
        print(f"start_spread_pct = {agreement(runs):.6g}")
        return 0
    figures = combine(runs, gate)

    # the model at this corner from its own block simulations
    from mica import model
    try:
        params, _ = model.block_parameters(Path(folder) / "model", header, netlist, vdd)
        outputs, _ = model.run_bench("model", params, Path(folder) / "model" / "icarus", model.MODEL_FIGURES)
        figures.update(model_errors(figures, outputs))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"settle: model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    # run through the imported module, so that its RunError is the one mica.pump raises
    from mica import settle

    sys.exit(settle.main())
