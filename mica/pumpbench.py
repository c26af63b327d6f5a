"""Pump and phase generator from a stiff input: steady state from pairs of short runs on the slow mode."""

import argparse
import os
import sys
from pathlib import Path

from mica import blocks, pump
from mica.settle import RunError
from mica.stress import NetlistError


def corner_table(vdd, code):
    """Starting guesses from the committed tables: the code's VREG, and the pump's figures."""
    params = pump.table_params(pump.VREG_TABLE, pump.LOAD_TABLE)
    end = 0 if code < 32 else 63
    table = {name: pump.table_entry(params, f"pump_{name}", pump.Corner(vdd, end)) for name in ("rin", "alpha", "req")}
    table["req_tt"] = pump.table_entry(params, "pump_req", pump.Corner(blocks.TYPICAL_VDD, end))
    return params[f"vreg_code{end}"], table


def bench_figures(runs, vin, rin_table, hold):
    """The bench's printed figures from one code's runs (low, high, loaded, loaded_high)."""
    found = blocks.pump_figures(runs, hold)
    vreg, iin = found["vreg"], found["iin"]
    idd = blocks.at_level(found["vpump"], (runs["low"]["vpump_window"], runs["low"]["idd_window"]),
                          (runs["high"]["vpump_window"], runs["high"]["idd_window"]))
    edge = found["edge_charge"]
    return {
        "vpump_v": found["vpump"],
        "vreg_v": vreg,
        "vin_v": vin,
        "alpha": found["alpha"],
        "vpump_spread_pct": found["start_spread_pct"],
        "iin_ua": iin * 1e6,
        "rin_kohm": found["rin"] / 1e3,
        "rin_match_pct": 100 * abs(found["rin"] / rin_table - 1),
        "edge_charge_pc": edge * 1e12,
        "cin_pf": edge / vreg * 1e12,
        "edge_share_pct": 100 * 2 * pump.FREQUENCY * edge / iin,
        "idd_phase_ua": idd * 1e6,
        "vpump_loaded_v": found["vpump_loaded"],
        "vpump_loaded_spread_pct": found["loaded_spread_pct"],
        "req_kohm": found["req"] / 1e3,
        "cout_pf": found["cout"] * 1e12,
        "slow_factor": found["factor"],
        "ripple_mv": found["ripple"] * 1e3,
        "cpu_s": found["cpu_s"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mica.pumpbench", description=__doc__)
    parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        code = int(float(os.environ["SIGNOFF_CODE"]))
    except KeyError as error:
        print(f"pumpbench: {error.args[0]} is not set; run through signoff with a code", file=sys.stderr)
        return 2

    try:
        vin, table = corner_table(vdd, code)
        hold = blocks.bench_hold()
        bench = blocks.PumpBench(Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve(),
                                 pump.Corner(vdd, code), vin, label="pump")
        starts = {code: blocks.pump_starts(bench, table, vdd, hold, loaded_pair=True)}
        runs = blocks.run_pump(blocks.Runner(folder), {code: bench}, starts)
        figures = bench_figures(runs[code], vin, table["rin"], hold)
    except (RunError, NetlistError, OSError, ValueError) as error:
        print(f"pumpbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
