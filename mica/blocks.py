"""Block parameters of the real-number model, simulated at the run's corner and mismatch draw."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy

from mica import pump
from mica.gatecurrent import TRANSIENT_SWITCHES, fragment as gate_fragment, model_names, top_instances
from mica.precharge import STAGES, SWITCH_CLAMP_DROP
from mica.settle import RunError, finish, launch, parse_figures
from mica.stress import NetlistError, default_libraries, read_library

ROOT = Path(__file__).resolve().parents[1]
STIMULUS = ROOT / "benches" / "mica_stimulus.inc"
FILTER_BENCH = ROOT / "benches" / "filter_bench.inc"

CODES = (0, 63)
TYPICAL_VDD = 1.2
CODE_COUNT = 64
WIDTH = 2

# pump runs: periods a run, the first ones left out of the fits while the faster modes settle,
# and the second start of the pair above the first along the slow mode
PERIODS = 3
SETTLING = 1
PAIR_STEP = 3e-3
# a switch cell's clamp node settles this fraction of VDD below the cell's output (tt captures at
# codes 0 and 63), where the pre-charge leaves it half a volt below; the difference in charge on
# its bootstrap capacitor otherwise starts the pump's faster modes by a few millivolts
CLAMP_SWING = 0.832
LOAD_CURRENT = pump.LOAD_CURRENT

# the filter sweep of VPUMP - VBIAS and the frequency of its capacitance runs
SWEEP_LOW = -0.35
SWEEP_HIGH = 0.65
SWEEP_STEP = 0.01
CAP_FREQUENCY = 1e3

# regulator start, with the sequencer's enable and bleed timing as in benches/regstart.sp
ENABLE_AT = 10.3e-6
RUN_DELAY = 2.2e-6
RISE_STOP = 100e-6
RISE_LEVEL = 0.9

LINE = re.compile(r"([a-z][a-z0-9_]*) (\S+)")
FLOAT = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PERIOD_UV = re.compile(r"^period_uv (\d+) = (\S+)\s*$", re.MULTILINE)
VREG_LINE = re.compile(r"^vreg_at (\d+) = (\S+)\s*$", re.MULTILINE)
FB_LINE = re.compile(r"^fb_at (\d+) = (\S+)\s*$", re.MULTILINE)
BLEED_LINE = re.compile(r"^bleed_at (\d+) = (\S+)\s*$", re.MULTILINE)
DECAP_LINE = re.compile(r"^decap_at (\d+) = (\S+)\s*$", re.MULTILINE)
RATIO_LINE = re.compile(r"^ratio_at (\d+) = (\S+)\s*$", re.MULTILINE)
TAP_LINE = re.compile(r"^tap (\d+) (\d+) = (\S+)\s*$", re.MULTILINE)
SWEEP_LINE = re.compile(r"^sweep (\d+) = (\S+) (\S+)\s*$", re.MULTILINE)
CPU = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)
ELEMENT = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
PULSE = re.compile(r"pulse\s*\(([^)]*)\)", re.IGNORECASE)


# parameter file

def fixed_names():
    return (["vdd", "temp", "clock_hz", "stages"] + [f"vreg_{code}" for code in range(CODE_COUNT)]
            + ["vreg_rise_s"]
            + [f"{name}_{code}" for code in CODES for name in ("bleed", "vreg_cap")]
            + [f"{name}_{code}" for code in CODES
               for name in ("alpha", "req", "cout", "rin", "edge_charge", "ripple", "vin")]
            + ["filter_cap_f", "filter_hold_f"]
            + [f"filter_{code}_points" for code in CODES]
            + ["load_route_ohm", "load_route_f", "load_mems_f", "load_mems_ohm"])


def sweep_names(code, points):
    return [f"filter_{code}_dv_{k}" for k in range(points)] + [f"filter_{code}_i_{k}" for k in range(points)]


def ordered_names(values):
    names = fixed_names()
    for code in CODES:
        points = values.get(f"filter_{code}_points")
        if points is None:
            raise RunError(f"no filter_{code}_points")
        if points != int(points) or points < 2:
            raise RunError(f"filter_{code}_points is {points:g}, not a whole count of at least 2")
        names += sweep_names(code, int(points))
    return names


def check_params(values):
    """The entries the model reads, in file order; anything missing, unknown or out of form raises."""
    names = ordered_names(values)
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"no {missing[0]}")
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise RunError(f"unknown entry {unknown[0]}")
    for name in names:
        if not math.isfinite(values[name]):
            raise RunError(f"{name} is not finite")
    for code in CODES:
        points = int(values[f"filter_{code}_points"])
        dv = [values[f"filter_{code}_dv_{k}"] for k in range(points)]
        current = [values[f"filter_{code}_i_{k}"] for k in range(points)]
        if any(second <= first for first, second in zip(dv, dv[1:])):
            raise RunError(f"filter_{code}_dv is not strictly ascending")
        if dv[0] > -0.3 or dv[-1] < 0.6:
            raise RunError(f"filter_{code}_dv spans {dv[0]:g} V to {dv[-1]:g} V, not -0.3 V to 0.6 V")
        if not (current[0] < 0 < current[-1]):
            raise RunError(f"filter_{code}_i does not take the sign of dv at the ends of the sweep")
    return names


def write_params(path, values):
    values = {name: float(value) for name, value in values.items()}
    names = check_params(values)
    Path(path).write_text("".join(f"{name} {values[name]:.9g}\n" for name in names))


def read_params(path):
    values = {}
    text = Path(path).read_text()
    if not text.endswith("\n"):
        raise RunError(f"{path}: the last line has no line end")
    for number, line in enumerate(text.split("\n")[:-1], 1):
        found = LINE.fullmatch(line)
        if not found or not FLOAT.fullmatch(found.group(2)):
            raise RunError(f"{path}:{number}: not a name and a plain number: {line!r}")
        name = found.group(1)
        if name in values:
            raise RunError(f"{path}:{number}: {name} repeated")
        values[name] = float(found.group(2))
    try:
        check_params(values)
    except RunError as error:
        raise RunError(f"{path}: {error}") from None
    return values


# bench inputs

def header_temperature(header):
    found = re.findall(r"^\.temp\s+(\S+)\s*$", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise RunError(f"{header} sets the temperature {len(found)} times")
    return pump.number(found[0])


def stimulus_values(path=STIMULUS):
    """Clock frequency and the routing and MEMS load of the stimulus fragment."""
    elements = {}
    clock = None
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        found = ELEMENT.match(line)
        if found and found.group(1).lower() in ("rroute", "croute", "cmems", "rmems"):
            name = found.group(1).lower()
            if name in elements:
                raise RunError(f"{path}: {name} given twice")
            elements[name] = pump.number(found.group(4))
        if line.lower().startswith("vclock"):
            pulse = PULSE.search(line)
            if not pulse or len(pulse.group(1).split()) != 7:
                raise RunError(f"{path}: clock source is not a seven-field pulse")
            clock = 1 / pump.number(pulse.group(1).split()[6])
    missing = [name for name in ("rroute", "croute", "cmems", "rmems") if name not in elements]
    if missing or clock is None:
        raise RunError(f"{path}: no {(missing or ['clock source'])[0]}")
    return {"clock_hz": clock, "load_route_ohm": elements["rroute"], "load_route_f": elements["croute"],
            "load_mems_f": elements["cmems"], "load_mems_ohm": elements["rmems"]}


def bench_hold(path=pump.CIRCUIT):
    found = re.findall(r"^chold\s+vpump\s+0\s+(\S+)\s*$", Path(path).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise RunError(f"{path}: no single chold on vpump")
    return pump.number(found[0])


def run_cpu(text):
    found = CPU.findall(text)
    if not found:
        raise RunError("run printed no CPU time")
    return float(found[-1])


class Runner:
    """Runs decks at most WIDTH at a time and adds up their CPU time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = 0.0

    def run(self, jobs):
        """jobs maps a name to (deck text, parse, files); returns each name's parsed result."""
        waiting = list(jobs.items())
        running, results, failed = {}, {}, []
        while waiting or running:
            while waiting and len(running) < WIDTH:
                name, (text, parse, files) = waiting.pop(0)
                running[name] = (launch(self.folder, name, text, files), parse)
            done = [name for name, (launched, _) in running.items() if launched[0].poll() is not None]
            if not done:
                time.sleep(0.2)
                continue
            for name in done:
                launched, parse = running.pop(name)

                def read(text, parse=parse):
                    self.cpu += run_cpu(text)
                    return parse(text)
                try:
                    results[name] = finish(launched, read)
                except RunError as error:
                    failed.append(str(error))
        if failed:
            raise RunError("; ".join(failed))
        return results


# regulator

def code_sources(vdd):
    """The code bits from one swept source, so that a continuation sweep steps the code."""
    lines = ["vcode code 0 0"]
    for bit in range(6):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"bc{bit} c{bit} 0 v = {vdd} * (floor((v(code) + 0.5) / {low}) - 2 * floor((v(code) + 0.5) / {high}))")
    return "\n".join(lines) + "\n"


def regulator_circuit(vdd, loads, capacitance=0.0, transient=False, swept=False, forced=False):
    """Bias, regulator and divider; loads is (vreg0, rin0, vreg63, rin63), the pump's input
    resistance taken between the two ends by VREG.

    swept takes the code from one source and adds a source that can force VREG near each code's
    level through rforce; forced closes it and holds EN low, so that the regulator is off.
    """
    vreg0, rin0, vreg63, rin63 = loads
    slope = (rin63 - rin0) / (vreg63 - vreg0)
    if swept:
        codes = (code_sources(vdd)
                 + f"bforce force 0 v = {vreg0:.6g} * exp(ln({vreg63 / vreg0:.9g}) * floor(v(code) + 0.5) / {CODE_COUNT - 1})\n"
                 f"rforce force vreg {1 if forced else 1e15:g}\n")
    else:
        codes = "".join(f"vc{bit} c{bit} 0 {vdd if transient else 0}\n" for bit in range(6))
    if transient:
        run_at = ENABLE_AT + RUN_DELAY
        controls = (f"ven en_source 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 2e-9:.6g} {vdd})\n"
                    "ren en_source en 1k\n"
                    f"vbleed bleed 0 pwl(0 0 {run_at:.6g} 0 {run_at + 1e-9:.6g} {vdd} {run_at + 924e-6:.6g} {vdd} "
                    f"{run_at + 924e-6 + 1e-9:.6g} 0)\n")
    else:
        controls = f"ven en 0 {0 if forced else vdd}\nvbleed bleed 0 0\n"
    return ("* bias, regulator and divider with the pump's input as their load\n"
            f"vdd vdd 0 {vdd}\n" + controls + codes
            + "vref vrefs 0 0.3\nrref vrefs vref 10k\n"
            "xbias vdd 0 en ibias mica_bias\n"
            "xreg vdd 0 en bleed vref fb ibias vreg mica_regulator\n"
            "xdiv vdd 0 vreg c0 c1 c2 c3 c4 c5 fb mica_divider\n"
            f"bpump vreg 0 i = v(vreg) / ({rin0:.6g} + {slope:.6g} * (v(vreg) - {vreg0:.6g}))\n"
            + (f"cpump vreg 0 {capacitance:.6g}\n" if capacitance else ""))


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def regulator_deck(header, netlist, circuit, vdd, guess, codes=CODES, sinks=False, swept=False):
    """Operating points at the given codes, each with every tap of the string, and with sinks the
    bleed current and the decoupling capacitance at each code with BLEED high.

    With a swept circuit the code is set by its one source (divider_deck uses the same circuit).
    """
    lines = ["MICA-LIFT regulator VREG and divider taps by code with the pump's input as load",
             f".include {header}", f".include {netlist}", f".include {circuit}",
             # from zero one rhigh mismatch sample found a false state with vreg 8% high
             f".nodeset v(vreg)={guess:.6g}",
             ".options method=gear reltol=1e-4", ".control"]
    bits = [0] * 6
    for code in codes:
        if swept:
            lines.append(f"alter vcode dc={code}")
        for bit, value in enumerate(code_bits(code)) if not swept else ():
            if value != bits[bit]:
                lines.append(f"alter vc{bit} dc={vdd * value}")
        bits = code_bits(code)
        lines += ["op", f"set vreg_{code} = $&v(vreg)", f"set fb_{code} = $&v(fb)"]
        for tap in range(CODE_COUNT) if len(codes) <= len(CODES) else ():
            lines += [f"let tap = v(xdiv.t{tap}) / v(vreg)", f"set tap_{code}_{tap} = $&tap"]
        if sinks:
            lines += [f"alter vbleed dc={vdd}", "op",
                      "let sink = @n.xreg.xb1.nsg13_lv_nmos[ids]", f"set bleed_{code} = $&sink",
                      "let decoupling = @n.xreg.xd.nsg13_hv_nmos[cgg]", f"set decap_{code} = $&decoupling",
                      "alter vbleed dc=0"]

    # printed once every analysis is done, so that no simulator note splits a line
    for code in codes:
        lines += [f'echo "vreg_at {code} = $vreg_{code}"', f'echo "fb_at {code} = $fb_{code}"']
        if sinks:
            lines += [f'echo "bleed_at {code} = $bleed_{code}"', f'echo "decap_at {code} = $decap_{code}"']
        for tap in range(CODE_COUNT) if len(codes) <= len(CODES) else ():
            lines.append(f'echo "tap {code} {tap} = $tap_{code}_{tap}"')
    lines += ["rusage totalcputime", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_regulator(codes, taps=True, sinks=False):
    def parse(text):
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if errors:
            raise RunError(f"simulator reported: {errors[0]}")
        found = {}
        patterns = (("vreg", VREG_LINE), ("fb", FB_LINE))
        if sinks:
            patterns += (("bleed", BLEED_LINE), ("decap", DECAP_LINE))
        for name, pattern in patterns:
            for code, value in pattern.findall(text):
                if (name, int(code)) in found:
                    raise RunError(f"{name} at code {code} printed twice")
                found[name, int(code)] = pump.printed(value)
        for code, tap, value in TAP_LINE.findall(text) if taps else ():
            if ("tap", int(code), int(tap)) in found:
                raise RunError(f"tap {tap} at code {code} printed twice")
            found["tap", int(code), int(tap)] = pump.printed(value)
        wanted = [(name, code) for code in codes for name, _ in patterns]
        wanted += [("tap", code, tap) for code in codes for tap in range(CODE_COUNT)] if taps else []
        missing = [key for key in wanted if key not in found]
        if missing:
            raise RunError(f"no {' '.join(str(part) for part in missing[0])}")
        if not all(math.isfinite(value) and value > 0 for value in found.values()):
            raise RunError("a level or tap is not a positive number")
        return {"vreg": {code: found["vreg", code] for code in codes},
                "fb": {code: found["fb", code] for code in codes},
                "bleed": {code: found["bleed", code] for code in codes} if sinks else {},
                "decap": {code: found["decap", code] for code in codes} if sinks else {},
                "taps": {code: [found["tap", code, tap] for tap in range(CODE_COUNT)] for code in codes} if taps else {}}
    return parse


def divider_deck(header, netlist, vdd, vreg0, vreg63):
    """fb over VREG at every code through the switch tree, by a continuation sweep of the code with
    VREG forced near each code's level.

    The bias and the regulator are instantiated ahead of the divider as in the regulator's deck,
    with every pin grounded, so that a mismatch sample draws the same divider in both decks; a
    regulator held off beside the forced VREG stopped the sweep's first point at ss_cold.
    """
    return "\n".join([
        "MICA-LIFT divider ratio at every code through the switch tree",
        f".include {header}", f".include {netlist}",
        f"vdd vdd 0 {vdd}", code_sources(vdd).rstrip("\n"),
        f"bvreg vreg 0 v = {vreg0:.6g} * exp(ln({vreg63 / vreg0:.9g}) * floor(v(code) + 0.5) / {CODE_COUNT - 1})",
        "xbias 0 0 0 0 mica_bias",
        "xreg 0 0 0 0 0 0 0 0 mica_regulator",
        "xdiv vdd 0 vreg c0 c1 c2 c3 c4 c5 fb mica_divider",
        ".options method=gear reltol=1e-6",
        ".control", f"dc vcode 0 {CODE_COUNT - 1} 1", "let ratio = v(fb) / v(vreg)",
        "let k = 0", f"while k < {CODE_COUNT}", "  let r = ratio[k]", '  echo "ratio_at $&k = $&r"',
        "  let k = k + 1", "end", "rusage totalcputime", ".endc", ".end", ""])


def parse_ratios(text):
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise RunError(f"simulator reported: {errors[0]}")
    ratios = {}
    for code, value in RATIO_LINE.findall(text):
        if int(code) in ratios:
            raise RunError(f"divider ratio at code {code} printed twice")
        ratios[int(code)] = pump.printed(value)
    missing = [code for code in range(CODE_COUNT) if code not in ratios]
    if missing:
        raise RunError(f"no divider ratio at code {missing[0]}")
    if not all(math.isfinite(value) and 0 < value < 1 for value in ratios.values()):
        raise RunError("a divider ratio is not between 0 and 1")
    return [ratios[code] for code in range(CODE_COUNT)]


def every_vreg(ends, ratios):
    """VREG at every code from the two end operating points and the divider's ratio at every code.

    The switch tree passes the selected tap to fb without current, so fb is the ratio times VREG.
    The ratios come from the divider alone through its switch tree, so a slip in the tree shows;
    at the ends they must agree with the regulator's own operating points. The regulator's input
    error moves fb with the operating point, and it is taken between the two ends by VREG.
    """
    low, high = CODES
    v0, v63 = ends["vreg"][low], ends["vreg"][high]
    fb0, fb63 = ends["fb"][low], ends["fb"][high]
    for code, value in ((low, v0), (high, v63)):
        if abs(ratios[code] * value / ends["fb"][code] - 1) > 1e-4:
            raise RunError(f"the divider alone gives fb/VREG {ratios[code]:.6g} at code {code}, the regulator's "
                           f"operating point {ends['fb'][code] / value:.6g}")
    levels = {}
    for code in range(CODE_COUNT):
        level = v0 + (v63 - v0) * code / (CODE_COUNT - 1)
        for _ in range(4):
            share = (level - v0) / (v63 - v0)
            level = (fb0 + share * (fb63 - fb0)) / ratios[code]
        levels[code] = level
    levels[low], levels[high] = v0, v63
    return levels


def check_law(vregs, targets):
    """A false operating point of the regulator shows as an end far from its tap target.

    The inner codes are not judged here: a step out of the law there is the circuit's own, and the
    model's step rows report it.
    """
    for code in CODES:
        if code in vregs and abs(vregs[code] / targets[code] - 1) > 0.03:
            raise RunError(f"vreg at code {code} is {vregs[code]:.5g} V, more than 3% from its target "
                           f"{targets[code]:.5g} V")


def rise_deck(header, netlist, circuit, gate_list, vdd, level):
    return "\n".join([
        "MICA-LIFT regulator start at code 63 with the pump's input as load",
        f".include {header}", f".include {netlist}", f".include {circuit}",
        ".options method=gear reltol=1e-4", ".control", f".include {gate_list}",
        "save v(vreg) v(en)",
        f"tran 200n {RISE_STOP:.6g}",
        f"meas tran enable_at when v(en)={vdd / 2:.6g} rise=1",
        "let final = v(vreg)[length(v(vreg))-1]",
        f"meas tran rise_at when v(vreg)={RISE_LEVEL * level:.6g} rise=1",
        "let vreg_rise_s = rise_at - enable_at",
        'echo "vreg_rise_s = $&vreg_rise_s"',
        'echo "vreg_end = $&final"',
        "rusage totalcputime", ".endc", ".end", ""])


# pump

def period_map(alpha, hold):
    """Linear map of a pump perturbation over one period, nodes n1..n13 and VPUMP in stage capacitances.

    Each half-period shares charge completely across the closed switches, pv first and nv last, so the
    map ends where a run's state is read. Also returns the drop of one unit of load charge a period.
    """
    caps = numpy.array([1 + alpha] * STAGES + [hold])
    size = STAGES + 1

    def sharing(first):
        matrix = numpy.eye(size)
        for low in range(first, size - 1, 2):
            weights = numpy.zeros(size)
            weights[[low, low + 1]] = caps[[low, low + 1]] / (caps[low] + caps[low + 1])
            matrix[low] = matrix[low + 1] = weights
        return matrix

    pv, nv = sharing(0), sharing(1)
    nv[0] = 0
    pv_drop = numpy.zeros(size)
    pv_drop[[size - 2, size - 1]] = 0.5 / (caps[-2] + caps[-1])
    nv_drop = numpy.zeros(size)
    nv_drop[-1] = 0.5 / caps[-1]
    return nv @ pv, nv @ pv_drop + nv_drop


def chain_shapes(alpha, hold):
    """Slow mode normalised to VPUMP, its factor a period, and the settled drop under a unit load charge."""
    matrix, drop = period_map(alpha, hold)
    values, vectors = numpy.linalg.eig(matrix)
    slowest = int(numpy.argmax(abs(values)))
    slow = vectors[:, slowest].real
    loaded = -numpy.linalg.solve(numpy.eye(len(drop)) - matrix, drop)
    return slow / slow[-1], float(values[slowest].real), loaded


class PumpBench(pump.Bench):
    """The pump bench's runs with every figure printed to the microvolt, and no state read back."""

    def position(self):
        """Each net's place on the chain, 0 at the input and STAGES at VPUMP, from the pre-charge."""
        low = self.table_state(0.0)
        high = self.table_state(0.02)
        span = low[self.top] - high[self.top]
        return {net: STAGES * (low[net] - high[net]) / span for net in low}

    def natural(self, alpha, vdd):
        """Table staircase with every clamp node at its pumping level."""
        state = self.table_state(alpha)
        places = self.position()
        stair = pump.staircase(self.vin, alpha)
        for net, value in state.items():
            place = round(places[net])
            if abs(places[net] - place) < 1e-6 and abs(value - stair[place] + SWITCH_CLAMP_DROP) < 1e-6:
                state[net] = stair[place] - CLAMP_SWING * vdd
        return state

    def moved(self, state, shape, top_move):
        places = self.position()
        steps = numpy.arange(STAGES + 1)
        return {net: value + top_move * float(numpy.interp(places[net], steps, shape)) for net, value in state.items()}

    def deck(self, state, periods, current):
        start = state[self.top]
        stop_at = pump.RUN_AT + (periods + 1) / pump.FREQUENCY
        end = pump.RUN_AT + periods / pump.FREQUENCY
        last = end - (periods - SETTLING) / pump.FREQUENCY
        lines = [f"MICA-LIFT pump at code {self.corner.code} for the block parameters",
                 f".include {self.header}",
                 f".include {self.netlist}"] + [f".include {path}" for path in self.phase] + [
                 f".param code={self.corner.code} iload={current:.6g}",
                 f".param run_at={pump.RUN_AT:.6g} stop_at={stop_at:.6g}",
                 f".param vin={self.vin:.7g}",
                 f".include {pump.CIRCUIT}"]
        lines += [f".ic v({net})={value:.7g}" for net, value in state.items()]
        lines += [".control", f".include {self.gate_list}",
                  "save v(vpump) v(vreg) v(pv) v(nv) vinput#branch vsupply#branch",
                  f"tran 100n {end + 10e-9:.6g}"]

        # cycle averages and the window, in microvolts from the start
        for k in range(periods):
            begin = pump.RUN_AT + k / pump.FREQUENCY
            lines += [f"meas tran period{k} avg v(vpump) from={begin:.6g} to={begin + 1 / pump.FREQUENCY:.6g}",
                      f"let period{k}_uv = (period{k} - {start:.7g}) * 1e6",
                      f'echo "period_uv {k} = $&period{k}_uv"']
        window = f"from={last:.6g} to={end:.6g}"
        lines += [f"meas tran vpump_window avg v(vpump) {window}",
                  f"let vpump_window_uv = (vpump_window - {start:.7g}) * 1e6",
                  f"meas tran vreg_window avg v(vreg) {window}",
                  "let input = -vinput#branch",
                  f"meas tran iin_window avg input {window}",
                  "let supply = -vsupply#branch",
                  f"meas tran idd_window avg supply {window}"]

        # ripple over the last period
        lines += [f"meas tran vpump_high max v(vpump) from={end - 1 / pump.FREQUENCY:.6g} to={end:.6g}",
                  f"meas tran vpump_low min v(vpump) from={end - 1 / pump.FREQUENCY:.6g} to={end:.6g}",
                  "let ripple = vpump_high - vpump_low"]

        # charge of one pumping edge, as mica.pump takes it
        half = self.vin / 2
        lines += pump.edge_lines(half, end - 1 / pump.FREQUENCY)
        lines += ["let edge_charge = (pv_edge + nv_edge - pv_rest - nv_rest) / 2",
                  "meas tran vpump_first find v(vpump) at=0",
                  "let first_uv = (vpump_first - {:.7g}) * 1e6".format(start)]
        for name in PUMP_FIGURES:
            lines.append(f'echo "{name} = $&{name}"')
        lines += ["rusage totalcputime", ".endc", ".end", ""]
        return "\n".join(lines)


PUMP_FIGURES = ("vpump_window_uv", "vreg_window", "iin_window", "idd_window", "edge_charge", "ripple", "first_uv")


def parse_pump(periods):
    def parse(text):
        figures = parse_figures(text, PUMP_FIGURES)
        if abs(figures["first_uv"]) > 1e3:
            raise RunError(f"VPUMP began {figures['first_uv']:.4g} uV from its start, so the operating point "
                           "lost the pre-charge")
        averages = {}
        for index, value in PERIOD_UV.findall(text):
            if int(index) in averages:
                raise RunError(f"cycle average {index} printed twice")
            averages[int(index)] = pump.printed(value)
        if sorted(averages) != list(range(periods)):
            raise RunError(f"printed {len(averages)} of {periods} cycle averages")
        if not all(math.isfinite(value) for value in averages.values()):
            raise RunError("a cycle average is not finite")
        figures["averages_uv"] = [averages[k] for k in range(periods)]
        figures["cpu_s"] = run_cpu(text)
        return figures
    return parse


def slow_factor(first, second, settling=SETTLING):
    """Slow mode's factor a period from two runs' cycle averages: their difference decays by it."""
    differences = [b - a for a, b in zip(first, second)][settling:]
    if len(differences) < 2:
        raise RunError("too few cycle averages for the slow factor")
    if not (all(value > 0 for value in differences) or all(value < 0 for value in differences)):
        raise RunError("the runs cross, so their difference is not one slow mode")
    logs = [math.log(abs(value)) for value in differences]
    steps = list(range(len(logs)))
    mean_step, mean_log = sum(steps) / len(steps), sum(logs) / len(logs)
    slope = (sum((k - mean_step) * (value - mean_log) for k, value in zip(steps, logs))
             / sum((k - mean_step) ** 2 for k in steps))
    factor = math.exp(slope)
    if not 0.5 < factor < 1:
        raise RunError(f"slow factor {factor:.5g} a period, so the runs do not approach one steady state")
    return factor


def fixed_point(averages, factor, settling=SETTLING):
    """Settled level of a run: a least-squares fit of a + c factor^k to its cycle averages."""
    points = [(factor ** k, value) for k, value in enumerate(averages)][settling:]
    if len(points) < 2:
        raise RunError("too few cycle averages for the fixed point")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x


def at_level(level, first, second):
    """A window figure moved to the settled level along the line through two runs."""
    (x1, y1), (x2, y2) = first, second
    if x1 == x2:
        raise RunError("both runs ended at one level, so the figure cannot be moved")
    return y1 + (level - x1) * (y2 - y1) / (x2 - x1)


# filter

def filter_deck(header, netlist, vpump):
    return "\n".join([
        "MICA-LIFT output filter, pseudo-resistor law and capacitances with the bypass held released",
        f".include {header}",
        f".include {netlist}",
        f".param vpump_dc={vpump:.6g} rpump=10k",
        f".include {FILTER_BENCH}",
        # vbias is forced from vss, so that an ac run at vpump sees only the vpump side
        f"vforce force_set vss dc {vpump:.6g}",
        "rforce force_set vbias 1e18",
        ".options reltol=1e-4 abstol=1e-15",
        ".control",
        "save v(vpump) v(vbias) v(pad) v(xdut.xbyp.hold) v(xdut.xbyp.g) v(xdut.xbyp.x) v(xdut.xbyp.fly)",
        "tran 10n 60u",
        "let lift_wave = v(xdut.xbyp.hold) - v(vpump)",
        "let gate_wave = v(xdut.xbyp.g) - v(vpump)",
        "let x_wave = v(xdut.xbyp.x) - v(vpump)",
        "let fly_wave = v(xdut.xbyp.fly) - v(vpump)",
        "meas tran lift avg lift_wave from=40u to=60u",
        "meas tran gate avg gate_wave from=40u to=60u",
        "meas tran x_level avg x_wave from=40u to=60u",
        "meas tran fly avg fly_wave from=40u to=60u",
        "set lift_v = $&lift",

        # held state, as benches/filter_op.inc sets it, and vbias on its source
        "alterparam hold_start = $&lift", "alterparam gate_start = $&gate",
        "alterparam x_start = $&x_level", "alterparam fly_start = $&fly",
        "reset",
        "alter vhold dc = $&lift", "alter rhold = 1",
        "alter vgate dc = $&gate", "alter rgate = 1",
        "alter vx dc = $&x_level", "alter rx = 1",
        "alter vfly dc = $&fly", "alter rfly = 1",
        "alter rforce = 1",
        # the routing and microphone load is not the block's
        "alter rmems = 1e20", "alter croute = 1e-18", "alter cmems = 1e-18",
        "save all",

        # capacitances at each side with the other side held
        "alter @vforce[acmag] = 1", "alter @vpump[acmag] = 0",
        f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
        f"let filter_cap = -imag(i(vforce)) / (2 * pi * {CAP_FREQUENCY:g})",
        "set filter_cap_f = $&filter_cap",
        "alter @vforce[acmag] = 0", "alter @vpump[acmag] = 1",
        f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
        f"let filter_hold = -imag(i(vpump)) / (2 * pi * {CAP_FREQUENCY:g})",
        "set filter_hold_f = $&filter_hold",

        # pseudo-resistor law, printed after the last analysis
        f"dc vforce {vpump - SWEEP_HIGH:.6g} {vpump - SWEEP_LOW + SWEEP_STEP / 2:.6g} {SWEEP_STEP:.6g}",
        "let dv = v(vpump) - v(vbias)",
        "let current = i(vforce)",
        'echo "lift_v = $lift_v"',
        'echo "filter_cap_f = $filter_cap_f"',
        'echo "filter_hold_f = $filter_hold_f"',
        "let point = 0",
        "while point < length(dv)",
        "  let dv_here = dv[point]",
        "  let current_here = current[point]",
        '  echo "sweep $&point = $&dv_here $&current_here"',
        "  let point = point + 1",
        "end",
        "rusage totalcputime", ".endc", ".end", ""])


def parse_filter(text):
    figures = parse_figures(text, ("lift_v", "filter_cap_f", "filter_hold_f"))
    points = {}
    for index, dv, current in SWEEP_LINE.findall(text):
        if int(index) in points:
            raise RunError(f"sweep point {index} printed twice")
        points[int(index)] = (pump.printed(dv), pump.printed(current))
    if not points or sorted(points) != list(range(len(points))):
        raise RunError(f"sweep printed {len(points)} points out of order or with gaps")
    law = sorted(points.values())
    if not all(math.isfinite(dv) and math.isfinite(current) for dv, current in law):
        raise RunError("a sweep point is not finite")
    if law[0][0] > -0.3 or law[-1][0] < 0.6:
        raise RunError(f"sweep spans {law[0][0]:g} V to {law[-1][0]:g} V")
    if figures["lift_v"] < 0.05:
        raise RunError(f"hold-off rail lifted by {figures['lift_v']:.3g} V only")
    for name in ("filter_cap_f", "filter_hold_f"):
        if not 0 < figures[name] < 1e-9:
            raise RunError(f"{name} is {figures[name]:.3g} F")
    figures["law"] = law
    figures["cpu_s"] = run_cpu(text)
    return figures


# whole driver

def pump_starts(bench, table, vdd, hold, loaded_pair=False):
    """Start states of one code's runs: a pair on the slow mode, and one loaded run (a pair with
    loaded_pair), each as (state, load current)."""
    charge = LOAD_CURRENT / (pump.FREQUENCY * pump.STAGE_CAP)
    alpha = table["alpha"]
    natural = bench.natural(alpha, vdd)
    slow, _, loaded = chain_shapes(alpha, hold / pump.STAGE_CAP)
    step = PAIR_STEP * natural[bench.top]

    # the chain model's drop matched the tt pump, and the table carries the corner's share of it
    drop = charge * loaded[-1] * table["req"] / table["req_tt"]

    # the pair starts at the table's level and above it along the slow mode, and the loaded run
    # on the chain's loaded shape, so that the faster modes hardly move in any of them
    loaded_start = bench.moved(natural, loaded / loaded[-1], drop)
    starts = {"low": (natural, 0.0),
              "high": (bench.moved(natural, slow, step), 0.0),
              "loaded": (loaded_start, LOAD_CURRENT)}
    if loaded_pair:
        starts["loaded_high"] = (bench.moved(loaded_start, slow, step), LOAD_CURRENT)
    return starts


def run_pump(runner, benches, starts):
    """Runs every code's starts; returns each code's runs with their averages in volts."""
    jobs = {}
    for code, bench in benches.items():
        for run, (state, current) in starts[code].items():
            jobs[f"{bench.label}_{run}"] = (bench.deck(state, PERIODS, current), parse_pump(PERIODS), None)
    results = runner.run(jobs)
    runs = {}
    for code, bench in benches.items():
        runs[code] = {}
        for run, (state, _) in starts[code].items():
            result = results[f"{bench.label}_{run}"]
            start = state[bench.top]
            result["averages"] = [start + value * 1e-6 for value in result["averages_uv"]]
            result["vpump_window"] = start + result["vpump_window_uv"] * 1e-6
            runs[code][run] = result
    return runs


def measure_pump(runner, folder, header, netlist, vdd, vregs, table):
    """Pump figures at codes 0 and 63 from three short runs a code: a pair on the slow mode and one loaded."""
    hold = bench_hold()
    benches = {code: PumpBench(folder, header, netlist, pump.Corner(vdd, code), vregs[code], label=f"pump{code}")
               for code in CODES}
    starts = {code: pump_starts(benches[code], table[code], vdd, hold) for code in CODES}
    runs = run_pump(runner, benches, starts)
    figures = {}
    for code in CODES:
        figures[code] = pump_figures(runs[code], hold)
        figures[code]["vin"] = benches[code].vin
    return figures, chain_length(benches[CODES[0]])


def pair_spread(first, second):
    """Each run's own fixed point, with the factor taken over every period, first one included."""
    overall = slow_factor(first["averages"], second["averages"], settling=0)
    return abs(fixed_point(first["averages"], overall) - fixed_point(second["averages"], overall))


def pump_figures(runs, hold):
    """Settled figures from the pair ("low", "high") and the loaded run, each with its cycle averages
    (V) and its window figures taken over the periods after the settling ones."""
    low, high, loaded = runs["low"], runs["high"], runs["loaded"]
    factor = slow_factor(low["averages"], high["averages"])
    settled = {run: fixed_point(runs[run]["averages"], factor) for run in runs}
    vpump = (settled["low"] + settled["high"]) / 2

    spread = pair_spread(low, high)
    if "loaded_high" in runs:
        settled["loaded"] = (settled["loaded"] + settled["loaded_high"]) / 2

    def moved(name):
        return at_level(vpump, (low["vpump_window"], low[name]), (high["vpump_window"], high[name]))

    vreg, iin, edge = moved("vreg_window"), moved("iin_window"), moved("edge_charge")
    req = (vpump - settled["loaded"]) / LOAD_CURRENT
    if req <= 0:
        raise RunError(f"VPUMP settles {1e3 * (settled['loaded'] - vpump):.3g} mV higher under load")
    tau = -1 / (pump.FREQUENCY * math.log(factor))
    return {
        "vpump": vpump,
        "vpump_loaded": settled["loaded"],
        "start_spread_pct": 100 * spread / vpump,
        "loaded_spread_pct": (100 * pair_spread(loaded, runs["loaded_high"]) / settled["loaded"]
                              if "loaded_high" in runs else None),
        "factor": factor,
        "tau_s": tau,
        "alpha": STAGES * vreg / (vpump - vreg) - 1,
        "req": req,
        "cout": tau / req - hold,
        "rin": vreg / iin,
        "vreg": vreg,
        "iin": iin,
        "edge_charge": edge,
        "ripple": loaded["ripple"],
        "cpu_s": sum(run["cpu_s"] for run in runs.values()),
    }


def chain_length(bench):
    """Pumped nodes of the netlist's pump, counted from its flat nets."""
    found = {int(net.rsplit(".n", 1)[1]) for net in bench.nets if re.fullmatch(r"xpump\.n\d+", net)}
    if not found or sorted(found) != list(range(1, max(found) + 1)):
        raise RunError("the pump's chain nodes are not numbered from n1 without gaps")
    return max(found)


def measure(folder, header, netlist, vdd, every_code=False):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    runner = Runner(folder)
    values = {"vdd": vdd, "temp": header_temperature(header)}
    values.update(stimulus_values())
    if abs(values["clock_hz"] / pump.FREQUENCY - 1) > 1e-9:
        raise RunError(f"stimulus clock {values['clock_hz']:g} Hz, the pump runs are timed for {pump.FREQUENCY:g} Hz")

    params = pump.table_params(pump.VREG_TABLE, pump.LOAD_TABLE)
    targets = {code: params[f"vreg_code{code}"] for code in CODES}
    table = {code: {name: pump.table_entry(params, f"pump_{name}", pump.Corner(vdd, code))
                    for name in ("rin", "alpha", "req")} for code in CODES}
    for code in CODES:
        table[code]["req_tt"] = pump.table_entry(params, "pump_req", pump.Corner(TYPICAL_VDD, code))

    # regulator at the ends with the table's pump load
    ends_circuit = folder / "regulator_table.inc"
    ends_circuit.write_text(regulator_circuit(vdd, (targets[0], table[0]["rin"], targets[63], table[63]["rin"])))
    first = runner.run({"regulator_table": (regulator_deck(header, netlist, ends_circuit, vdd, targets[0]),
                                            parse_regulator(CODES, taps=False), None)})["regulator_table"]
    check_law(first["vreg"], targets)

    # pump at the loaded ends
    pumps, stages = measure_pump(runner, folder, header, netlist, vdd, first["vreg"], table)
    if stages != STAGES:
        raise RunError(f"the pump netlist has {stages} stages, the pre-charge and alpha assume {STAGES}")
    values["stages"] = stages

    # ends with the measured load, the start, and the filter at each end's output
    loads = (pumps[0]["vin"], pumps[0]["rin"], pumps[63]["vin"], pumps[63]["rin"])
    circuit = folder / "regulator.inc"
    circuit.write_text(regulator_circuit(vdd, loads))
    swept_circuit = folder / "regulator_swept.inc"
    swept_circuit.write_text(regulator_circuit(vdd, loads, swept=True))
    rise_circuit = folder / "regulator_rise.inc"
    rise_circuit.write_text(regulator_circuit(vdd, loads, pumps[63]["edge_charge"] / pumps[63]["vin"], transient=True))
    library = read_library(default_libraries() + [netlist])
    gate_list = folder / "regulator_gate_tran.inc"
    gate_list.write_text(gate_fragment(model_names(library, top_instances(rise_circuit, library)), 0,
                                       "python3 -m mica.blocks", TRANSIENT_SWITCHES))
    jobs = {"regulator": (regulator_deck(header, netlist, swept_circuit, vdd, first["vreg"][0], sinks=True, swept=True),
                          parse_regulator(CODES, taps=False, sinks=True), None),
            "divider": (divider_deck(header, netlist, vdd, loads[0], loads[2]), parse_ratios, None)}
    jobs.update({f"filter{code}": (filter_deck(header, netlist, pumps[code]["vpump"]), parse_filter, None)
                 for code in CODES})
    if every_code:
        codes = list(range(CODE_COUNT))
        jobs["regulator_every"] = (regulator_deck(header, netlist, circuit, vdd, first["vreg"][0], codes),
                                   parse_regulator(codes, taps=False), None)
    results = runner.run(jobs)
    ends = results["regulator"]
    vregs = every_vreg(ends, results["divider"])
    check_law(vregs, targets)
    rise = runner.run({"regulator_rise": (rise_deck(header, netlist, rise_circuit, gate_list, vdd, ends["vreg"][63]),
                                          lambda text: parse_figures(text, ("vreg_rise_s", "vreg_end")), None)})
    values.update({f"vreg_{code}": vregs[code] for code in range(CODE_COUNT)})
    values["vreg_rise_s"] = rise["regulator_rise"]["vreg_rise_s"]
    for code in CODES:
        values[f"bleed_{code}"] = ends["bleed"][code]
        values[f"vreg_cap_{code}"] = ends["decap"][code]

    for code in CODES:
        for name in ("alpha", "req", "cout", "rin", "edge_charge", "ripple", "vin"):
            values[f"{name}_{code}"] = pumps[code][name]
        law = results[f"filter{code}"]["law"]
        values[f"filter_{code}_points"] = len(law)
        for index, (dv, current) in enumerate(law):
            values[f"filter_{code}_dv_{index}"] = dv
            values[f"filter_{code}_i_{index}"] = current
    values["filter_cap_f"] = results["filter63"]["filter_cap_f"]
    values["filter_hold_f"] = results["filter63"]["filter_hold_f"]

    report = dict(values)
    for code in CODES:
        for name in ("vpump", "vpump_loaded", "start_spread_pct", "factor", "tau_s", "cpu_s"):
            report[f"pump_{name}_{code}"] = pumps[code][name]
        report[f"filter_cap_{code}_f"] = results[f"filter{code}"]["filter_cap_f"]
        report[f"filter_hold_{code}_f"] = results[f"filter{code}"]["filter_hold_f"]
    if every_code:
        simulated = results["regulator_every"]["vreg"]
        report["vreg_every_code_error_max"] = max(abs(vregs[code] / simulated[code] - 1) for code in simulated)
    report["cpu_s"] = runner.cpu
    return values, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mica.blocks", description=__doc__)
    parser.add_argument("--out", required=True, help="parameter file in $SIGNOFF_DIR")
    parser.add_argument("--every-code", action="store_true",
                        help="also simulate an operating point at every code and print the largest difference")
    args = parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"blocks: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 2

    out = (Path(folder) / args.out).resolve()
    if Path(folder).resolve() not in out.parents:
        print(f"blocks: {args.out} is not inside the run folder", file=sys.stderr)
        return 2
    try:
        values, report = measure(folder, header, netlist, vdd, args.every_code)
        write_params(out, values)
        read_params(out)
    except (RunError, NetlistError, OSError, numpy.linalg.LinAlgError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, value in report.items():
        if not re.fullmatch(r"filter_\d+_(dv|i)_\d+", name):
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
