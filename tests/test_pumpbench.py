import math

import pytest

from mica import pumpbench


def series(level, amplitude, factor, count=3):
    return [level + amplitude * factor ** k for k in range(count)]


def run(averages, window_level, iin, idd, ripple=0.003):
    return {"averages": averages, "vpump_window": window_level, "vreg_window": 0.45, "iin_window": iin,
            "idd_window": idd, "edge_charge": iin / 4e6, "ripple": ripple, "cpu_s": 10.0}


def code_runs(loaded_high_level=6.06):
    factor = 0.986
    return {"low": run(series(6.2, -2e-3, factor), 6.199, 0.9e-6, 2.0e-6),
            "high": run(series(6.2, 16e-3, factor), 6.203, 0.7e-6, 3.0e-6),
            "loaded": run(series(6.06, 4e-3, factor), 6.06, 2.2e-6, 2.5e-6, ripple=0.043),
            "loaded_high": run(series(loaded_high_level, 20e-3, factor), 6.07, 2.2e-6, 2.5e-6, ripple=0.043)}


def test_bench_figures_of_a_synthetic_code():
    figures = pumpbench.bench_figures(code_runs(), 0.45, 5.0e5, 1.3e-12)
    assert figures["vpump_v"] == pytest.approx(6.2)
    assert figures["vpump_loaded_v"] == pytest.approx(6.06)
    assert figures["req_kohm"] == pytest.approx(1400)
    assert figures["rin_kohm"] == pytest.approx(0.45 / 0.85e-6 / 1e3)
    assert figures["rin_match_pct"] == pytest.approx(100 * abs(0.45 / 0.85e-6 / 5e5 - 1))
    assert figures["idd_phase_ua"] == pytest.approx(2.25)
    assert figures["alpha"] == pytest.approx(13 * 0.45 / (6.2 - 0.45) - 1)
    assert figures["vpump_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["vpump_loaded_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["slow_factor"] == pytest.approx(0.986)
    assert figures["cout_pf"] == pytest.approx((-1e-6 / math.log(0.986) / 1.4e6 - 1.3e-12) * 1e12)


def test_fast_content_in_one_loaded_run_shows_as_spread_in_either_order():
    runs = code_runs()
    runs["loaded_high"]["averages"][0] += 1e-3
    spread = pumpbench.bench_figures(runs, 0.45, 5.0e5, 1.3e-12)["vpump_loaded_spread_pct"]
    assert spread > 5e-3
    runs["loaded"], runs["loaded_high"] = runs["loaded_high"], runs["loaded"]
    assert pumpbench.bench_figures(runs, 0.45, 5.0e5, 1.3e-12)["vpump_loaded_spread_pct"] == pytest.approx(spread)
