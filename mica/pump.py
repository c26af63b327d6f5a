"""Pump and phase generator from a stiff input, settled to the periodic steady state."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from mica import pss
from mica.gatecurrent import TRANSIENT_SWITCHES, fragment as gate_fragment, model_names, top_instances
from mica.precharge import STAGES, expressions
from mica.settle import RunError, finish, launch, parse_figures
from mica.stress import NetlistError, default_libraries, elements, read_library

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "benches" / "pump.inc"
LOAD_TABLE = ROOT / "benches" / "pump_load.inc"
VREG_TABLE = ROOT / "build" / "taps" / "vreg.inc"
# the phase generator as its schematic, for a netlist that holds the pump alone, so that the
# drawn pump's configuration counts the bench as one on the extracted core
PHASE_CIRCUITS = [ROOT / "circuits" / "mica_delay.spice", ROOT / "circuits" / "mica_phasegen.spice"]

FREQUENCY = 1e6
STAGE_CAP = 10e-12
# RUN gates the lines at once, so it rises just after a rising clock edge and falls just before
# one, and every run holds whole half-periods, pv first and nv last
RUN_AT = 2.005e-6
STOP_LAG = -0.01
CAPTURE_DELAY = 0.3e-6

# run lengths in periods; drift compares the last window with the one before
PERIODS = 8
WINDOW = 3
# first pair from the table staircase, later pairs from the captured staircase; the table's
# parasitic ratio places the first pair within a few millivolts
FIRST_HALF_PCT = 0.15
# the second load starts from captured states moved by the table's output resistance
LOAD_HALF_PCT = 0.1
TARGET_PCT = 0.08
# captures closer than this give too noisy a slow-mode direction
MIN_SPAN = 2e-3
ROUNDS = 6
# second load for the output resistance, about 2% of the output at code 63
LOAD_CURRENT = 100e-9
# output resistance for the second load's first pair where the table has none, 1.55 N/(f C)
# from a tt run at code 63, and the output node: chold of benches/pump.inc with the last
# switch and its wiring, from the sag of the captured VPUMP at tt (extracted core)
LOAD_STEP = 1.55
HOLD_CAP = 1.75e-12

PERIOD_LINE = re.compile(r"^period (\d+) = (\S+)\s*$", re.MULTILINE)
STATE_LINE = re.compile(r"^state (\S+) = (\S+)\s*$", re.MULTILINE)
CPU = re.compile(r"^Total (?:elapsed|cpu) time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
PARAM = re.compile(r"\b([a-z][a-z0-9_]*)=([-+0-9.eE]+[a-z]*)", re.IGNORECASE)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

WINDOW_FIGURES = ("vpump_window", "vreg_window", "iin_window", "idd_window", "edge_charge", "rest_charge")


@dataclass
class Corner:
    vdd: float
    code: int


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:[0-9.]+(?:e[-+]?[0-9]+)?|nan|inf))(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise RunError(f"not a number: {text}")
    try:
        return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    except ValueError:
        raise RunError(f"not a number: {text}") from None


def printed(text):
    try:
        return float(text)
    except ValueError:
        raise RunError(f"not a number: {text}") from None


def table_params(*paths):
    """Plain numeric .param values of the given files; expressions are left out."""
    values = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            if line.lower().startswith(".param"):
                for name, text in PARAM.findall(line):
                    values[name.lower()] = number(text)
    return values


def table_entry(params, name, corner):
    """A pump_load.inc entry by code and supply, as the benches pick it."""
    side = "ss" if corner.vdd < 1.14 else ("ff" if corner.vdd > 1.26 else "tt")
    key = f"{name}{0 if corner.code < 32 else 63}_{side}"
    if key not in params:
        raise RunError(f"{LOAD_TABLE.name} has no {key}")
    return params[key]


def staircase(vreg, alpha, top=None):
    """Line-low pump levels, node 1 to VPUMP, from the input and the parasitic ratio."""
    if top is not None:
        alpha = STAGES * vreg / (top - vreg) - 1
    return [vreg * (1 + k / (1 + alpha)) for k in range(STAGES + 1)]


def evaluate_expression(text, values):
    try:
        return float(eval(text, {"__builtins__": {}}, values))
    except (NameError, SyntaxError, ZeroDivisionError) as error:
        raise RunError(f"pre-charge expression {text}: {error}") from None


def parse_log(text, nets, periods, start, vin):
    """Window figures, cycle averages and end state of one run; anything missing or out of place raises."""
    figures = parse_figures(text, WINDOW_FIGURES + ("line_high", "vpump_first"))
    if abs(figures["vpump_first"] - start) > 1e-3:
        raise RunError(f"VPUMP began at {figures['vpump_first']:.6g} V, not at its start {start:.6g} V, "
                       "so the operating point lost the pre-charge")
    averages = {}
    for index, value in PERIOD_LINE.findall(text):
        if int(index) in averages:
            raise RunError(f"cycle average {index} printed twice")
        averages[int(index)] = printed(value)
    if sorted(averages) != list(range(periods)):
        raise RunError(f"printed {len(averages)} of {periods} cycle averages")
    state = {net: printed(value) for net, value in STATE_LINE.findall(text)}
    missing = [net for net in nets if net not in state]
    if missing:
        raise RunError(f"no end state of {missing[0]}")
    values = list(averages.values()) + list(state.values())
    if not all(math.isfinite(value) for value in values):
        raise RunError("a cycle average or end state is not finite")
    if figures["line_high"] > 0.1 * vin:
        raise RunError(f"pumping line at {figures['line_high']:.3g} V when the state was read")
    cpu = CPU.findall(text)
    if not cpu:
        raise RunError("run printed no CPU time")
    figures["cpu_s"] = float(cpu[0])
    return figures, [averages[k] for k in range(periods)], state


def edge_lines(half, edge_from):
    """Input charge over 100 ns from each pumping line's rise past half of VREG, and over 100 ns
    of the same period with both lines at rest."""
    return [f"meas tran pv_rise when v(pv)={half:.6g} rise=1 td={edge_from:.6g}",
            f"meas tran nv_rise when v(nv)={half:.6g} rise=1 td={edge_from:.6g}",
            "let pv_from = pv_rise - 5n", "let pv_to = pv_rise + 95n",
            "let pv_rest_from = pv_rise + 300n", "let pv_rest_to = pv_rise + 400n",
            "let nv_from = nv_rise - 5n", "let nv_to = nv_rise + 95n",
            "let nv_rest_from = nv_rise + 300n", "let nv_rest_to = nv_rise + 400n",
            "meas tran pv_edge integ input from=$&pv_from to=$&pv_to",
            "meas tran pv_rest integ input from=$&pv_rest_from to=$&pv_rest_to",
            "meas tran nv_edge integ input from=$&nv_from to=$&nv_to",
            "meas tran nv_rest integ input from=$&nv_rest_from to=$&nv_rest_to"]


class Bench:
    """Writes, runs and reads the pump's runs in one folder."""

    def __init__(self, folder, header, netlist, corner, vin, label="pump"):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.corner, self.vin, self.label = corner, vin, label
        self.count = 0
        self.cpu = 0.0
        library = read_library(default_libraries() + [netlist])
        self.phase = [] if "mica_phasegen" in library else PHASE_CIRCUITS
        if self.phase:
            library = read_library(default_libraries() + [netlist] + self.phase)
        instances = top_instances(CIRCUIT, library)
        self.expressions = expressions(library, instances)

        # every net inside the pump is read back, so an extracted pump's flat nets are kept too
        self.nets = list(self.expressions)
        for name, model, nodes in instances:
            if model == "mica_pump":
                for _, _, nets in elements(library, model, name, nodes):
                    for net in nets.values():
                        if net.startswith(f"{name}.") and net not in self.nets:
                            self.nets.append(net)
        self.gate_list = self.folder / f"{label}_gate_tran.inc"
        command = f"python3 -m mica.pump ({label})"
        self.gate_list.write_text(gate_fragment(model_names(library, instances), 0, command, TRANSIENT_SWITCHES))
        self.top = "vpump"
        if self.top not in self.expressions:
            raise RunError("the pre-charge sets no vpump")

    def table_state(self, alpha):
        values = dict(pre_vreg=self.vin, pre_alpha=alpha, pre_scale=1.0, pre_drop=0.0, pre_lift=0.0)
        return {net: evaluate_expression(text, values) for net, text in self.expressions.items()}

    def scaled(self, state, top):
        """A state moved to a new VPUMP level, every pumped net scaled about the input."""
        reference = state[self.top] - self.vin
        if reference <= 0:
            raise RunError(f"captured VPUMP {state[self.top]:.6g} is not above the input")
        factor = (top - self.vin) / reference
        return {net: self.vin + (value - self.vin) * factor for net, value in state.items()}

    def shifted(self, state, current, resistance):
        """A state moved by a load current's drop, which grows by a step a stage, so every net
        moves in proportion to its height above the input.

        The captured VPUMP also sags by the load's charge over the half-period since its last
        transfer.
        """
        levels = self.scaled(state, state[self.top] - current * resistance)
        levels[self.top] -= current / (2 * FREQUENCY * HOLD_CAP)
        return levels

    def deck(self, state, periods, current):
        stop_at = RUN_AT + (periods + STOP_LAG) / FREQUENCY
        capture = stop_at + CAPTURE_DELAY
        last = RUN_AT + (periods - WINDOW) / FREQUENCY
        end = RUN_AT + periods / FREQUENCY
        lines = [f"MICA-LIFT pump at code {self.corner.code} from a given staircase",
                 f".include {self.header}",
                 f".include {self.netlist}"] + [f".include {path}" for path in self.phase] + [
                 f".param code={self.corner.code} vin={self.vin:.6g} iload={current:.6g}",
                 f".param run_at={RUN_AT:.6g} stop_at={stop_at:.6g}",
                 f".include {CIRCUIT}"]
        lines += [f".ic v({net})={value:.7g}" for net, value in state.items()]
        lines += [".control", f".include {self.gate_list}",
                  "save v(vpump) v(vreg) v(pv) v(nv) vinput#branch vsupply#branch "
                  + " ".join(f"v({net})" for net in self.nets),
                  f"tran 100n {capture + 0.1e-6:.6g}"]

        # cycle averages
        for k in range(periods):
            start = RUN_AT + k / FREQUENCY
            lines += [f"meas tran period{k} avg v(vpump) from={start:.6g} to={start + 1 / FREQUENCY:.6g}",
                      f'echo "period {k} = $&period{k}"']

        # input and supply over the last window
        window = f"from={last:.6g} to={end:.6g}"
        lines += [f"meas tran vpump_window avg v(vpump) {window}",
                  f"meas tran vreg_window avg v(vreg) {window}",
                  "let input = -vinput#branch",
                  f"meas tran iin_window avg input {window}",
                  "let supply = -vsupply#branch",
                  f"meas tran idd_window avg supply {window}"]

        # charge of one pumping edge: from the rising pumping line, less the transfer current
        # that flows through the first switch at the same time
        lines += edge_lines(self.vin / 2, end - 1 / FREQUENCY)
        lines += ["let edge_charge = (pv_edge + nv_edge) / 2", "let rest_charge = (pv_rest + nv_rest) / 2"]
        for name in WINDOW_FIGURES:
            lines.append(f'echo "{name} = $&{name}"')

        # the operating point holds the start, or else it silently became a transient one
        lines += ["meas tran vpump_first find v(vpump) at=0", 'echo "vpump_first = $&vpump_first"']

        # state with the phases stopped, for the next start
        lines.append(f"meas tran line_high max v(pv) from={capture - 0.2e-6:.6g} to={capture:.6g}")
        lines.append('echo "line_high = $&line_high"')
        for index, net in enumerate(self.nets):
            lines += [f"meas tran state{index} find v({net}) at={capture:.6g}",
                      f'echo "state {net} = $&state{index}"']
        lines += ["rusage totalcputime", ".endc", ".end", ""]
        return "\n".join(lines)

    def start(self, state, periods, current):
        self.count += 1
        name = f"{self.label}{self.count:02d}"
        return launch(self.folder, name, self.deck(state, periods, current))

    def read(self, launched, start, periods):
        figures, averages, state = finish(launched, lambda text: parse_log(text, self.nets, periods, start, self.vin))
        self.cpu += figures["cpu_s"]
        output = sum(averages[-WINDOW:]) / WINDOW
        drift = output - sum(averages[-2 * WINDOW:-WINDOW]) / WINDOW
        return pss.Run(start, state[self.top], output,
                       extra={"figures": figures, "state": state, "drift": drift, "averages": averages})

    def pair(self, state_at, current, periods=PERIODS):
        """evaluate() for mica.pss: the two runs from state_at(level) of each start level, one after
        the other, so that a bench holds one core a run; signoff already runs the corners and codes
        side by side, and two runs at once only made each one dearer on a loaded machine."""
        def evaluate(low, high):
            return [self.read(self.start(state_at(level), periods, current), level, periods) for level in (low, high)]
        return evaluate


class Shape:
    """Start states on the pump's slow mode, placed from the states captured at run ends.

    The two end states of a pair differ mainly in the slow mode, so a start is placed from the
    nearer capture along that difference. Scaling one state instead moves every node in
    proportion, which also starts the faster modes by about a tenth of the move.
    """

    def __init__(self, top, first, captures=(), direction=None):
        self.top, self.first = top, first
        self.captures, self.direction = list(captures), direction

    def add(self, first, second):
        low, high = sorted((first, second), key=lambda state: state[self.top])
        span = high[self.top] - low[self.top]
        if span >= MIN_SPAN:
            self.direction = {net: (high[net] - low[net]) / span for net in low}
        self.captures = [low, high]

    def __call__(self, level):
        if not self.captures or self.direction is None:
            return self.first(level)
        near = min(self.captures, key=lambda state: abs(state[self.top] - level))
        return {net: near[net] + (level - near[self.top]) * self.direction[net] for net in near}


def search(bench, shape, guess, half_pct, current):
    """Settles the pump at one load, each pair's end states placing the next pair's starts.

    The first pair starts from a guessed shape (the table's staircase, or captured states moved
    by the table's output resistance) whose faster modes still move, so it only centres the next.
    """
    evaluate = bench.pair(shape, current)

    def tracked(low, high):
        runs = evaluate(low, high)
        print(f"{bench.label} pair from {low:.6g} and {high:.6g} V at {current * 1e9:g} nA: moved "
              f"{runs[0].residual * 1e3:.3g} and {runs[1].residual * 1e3:.3g} mV, outputs {runs[0].output:.6g} "
              f"and {runs[1].output:.6g} V", file=sys.stderr)
        shape.add(runs[0].extra["state"], runs[1].extra["state"])
        return runs

    return pss.settle(tracked, guess, half_pct / 100 * guess, TARGET_PCT, rounds=ROUNDS)


def figures_of(result):
    low, high = result.low.extra["figures"], result.high.extra["figures"]
    mean = {name: (low[name] + high[name]) / 2 for name in WINDOW_FIGURES}
    vpump = result.value
    drift = max(abs(run.extra["drift"]) for run in (result.low, result.high))
    return mean, vpump, 100 * drift / vpump


def settle_unloaded(bench, alpha, factor=1.0):
    """Steady state without load, the first pair centred on the table staircase times factor."""
    guess = staircase(bench.vin, alpha)[-1] * factor
    shape = Shape(bench.top, lambda level: bench.table_state(STAGES * bench.vin / (level - bench.vin) - 1))
    return search(bench, shape, guess, FIRST_HALF_PCT, 0.0), shape


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mica.pump", description=__doc__)
    parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner = Corner(float(os.environ["SIGNOFF_VDD"]), int(float(os.environ["SIGNOFF_CODE"])))
    except KeyError as error:
        print(f"pump: {error.args[0]} is not set; run through signoff with a code", file=sys.stderr)
        return 2

    try:
        params = table_params(VREG_TABLE, LOAD_TABLE)
        vin = params[f"vreg_code{0 if corner.code < 32 else 63}"]
        alpha_table = table_entry(params, "pump_alpha", corner)
        rin_table = table_entry(params, "pump_rin", corner)
        try:
            req_table = table_entry(params, "pump_req", corner)
        except RunError:
            req_table = LOAD_STEP * STAGES / (FREQUENCY * STAGE_CAP)
        bench = Bench(folder, header, netlist, corner, vin)

        unloaded, shape = settle_unloaded(bench, alpha_table)
        window, vpump, drift_pct = figures_of(unloaded)

        # second load, from the settled staircase less the chain's drop
        loaded_state = bench.shifted(shape(unloaded.centre), LOAD_CURRENT, req_table)
        loaded_shape = Shape(bench.top, None, [loaded_state], shape.direction)
        loaded = search(bench, loaded_shape, loaded_state[bench.top], LOAD_HALF_PCT, LOAD_CURRENT)
        _, vpump_loaded, drift_loaded_pct = figures_of(loaded)
    except (RunError, pss.SearchError, NetlistError, OSError) as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1

    vreg = window["vreg_window"]
    iin = window["iin_window"]
    edge = window["edge_charge"] - window["rest_charge"]
    figures = {
        "vpump_v": vpump,
        "vreg_v": vreg,
        "alpha": STAGES * vreg / (vpump - vreg) - 1,
        "vpump_spread_pct": unloaded.spread_pct,
        "vpump_window_drift_pct": drift_pct,
        "iin_ua": iin * 1e6,
        "rin_kohm": vreg / iin / 1e3,
        "rin_match_pct": 100 * abs(vreg / iin / rin_table - 1),
        "edge_charge_pc": edge * 1e12,
        "cin_pf": edge / vreg * 1e12,
        "edge_share_pct": 100 * 2 * FREQUENCY * edge / iin,
        "idd_phase_ua": window["idd_window"] * 1e6,
        "vpump_loaded_v": vpump_loaded,
        "vpump_loaded_spread_pct": loaded.spread_pct,
        "vpump_loaded_window_drift_pct": drift_loaded_pct,
        "req_kohm": (vpump - vpump_loaded) / LOAD_CURRENT / 1e3,
        "pairs": len(unloaded.rounds) + len(loaded.rounds),
        "cpu_s": bench.cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
