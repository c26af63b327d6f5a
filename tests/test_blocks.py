import math
from pathlib import Path

import pytest

from mica import blocks
from mica.settle import RunError

CASES = Path(__file__).parent / "cases" / "blocks"
STARTS = {"low": 6.205333, "high": 6.223949, "loaded": 6.037813}


def case(name):
    return (CASES / name).read_text()


def series(level, amplitude, factor, count=3, fast=0.0):
    return [level + amplitude * factor ** k + (fast if k == 0 else 0.0) for k in range(count)]


def pump_run(averages, window_level, iin, ripple=0.003):
    return {"averages": averages, "vpump_window": window_level, "vreg_window": 0.45, "iin_window": iin,
            "edge_charge": iin / 2e6, "ripple": ripple, "cpu_s": 10.0}


# slow mode and fixed point

def test_pair_gives_back_factor_and_fixed_point():
    low = series(6.2, -2e-3, 0.986, fast=4e-4)
    high = series(6.2, 16e-3, 0.986, fast=4e-4)
    assert blocks.slow_factor(low, high) == pytest.approx(0.986, abs=1e-9)
    assert blocks.slow_factor(high, low) == pytest.approx(0.986, abs=1e-9)
    assert blocks.fixed_point(low, 0.986) == pytest.approx(6.2, abs=1e-9)
    assert blocks.fixed_point(high, 0.986) == pytest.approx(6.2, abs=1e-9)


def test_twice_the_decay_is_its_own_factor():
    low, high = series(6.2, -2e-3, 0.972), series(6.2, 16e-3, 0.972)
    assert blocks.slow_factor(low, high) == pytest.approx(0.972, abs=1e-9)
    assert blocks.fixed_point(high, 0.986) != pytest.approx(6.2, abs=1e-4)


def test_fixed_point_keeps_the_side_of_the_start():
    assert blocks.fixed_point(series(6.2, 5e-3, 0.986), 0.986) == pytest.approx(6.2, abs=1e-9)
    assert blocks.fixed_point(series(6.2, -5e-3, 0.986), 0.986) == pytest.approx(6.2, abs=1e-9)
    assert blocks.fixed_point([6.21, 6.2091, 6.2082], 0.9) < 6.2082
    assert blocks.fixed_point([6.19, 6.1909, 6.1918], 0.9) > 6.1918


@pytest.mark.parametrize("low, high, message", [
    ([6.2, 6.2, 6.2], [6.21, 6.21, 6.19], "cross"),
    ([6.2, 6.2, 6.2], [6.21, 6.22, 6.24], "do not approach"),
    ([6.2, 6.2], [6.21, 6.2], "too few"),
])
def test_pairs_that_do_not_settle_fail(low, high, message):
    with pytest.raises(RunError, match=message):
        blocks.slow_factor(low, high)


def test_pump_figures_from_a_synthetic_code():
    factor, level, loaded_level = 0.986, 6.2, 6.06
    runs = {"low": pump_run(series(level, -2e-3, factor), level - 1e-3, 0.9e-6),
            "high": pump_run(series(level, 16e-3, factor), level + 3e-3, 0.7e-6),
            "loaded": pump_run(series(loaded_level, 4e-3, factor), loaded_level, 2.2e-6, ripple=0.043)}
    figures = blocks.pump_figures(runs, 1.3e-12)
    tau = -1e-6 / math.log(factor)
    assert figures["vpump"] == pytest.approx(level) and figures["start_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["req"] == pytest.approx(1.4e6)
    assert figures["tau_s"] == pytest.approx(tau) and figures["cout"] == pytest.approx(tau / 1.4e6 - 1.3e-12)
    assert figures["rin"] == pytest.approx(0.45 / 0.85e-6)
    assert figures["edge_charge"] == pytest.approx(0.85e-6 / 2e6)
    assert figures["alpha"] == pytest.approx(13 * 0.45 / (level - 0.45) - 1)
    assert figures["ripple"] == 0.043

    runs["loaded"]["averages"] = series(level + 0.1, 4e-3, factor)
    with pytest.raises(RunError, match="higher under load"):
        blocks.pump_figures(runs, 1.3e-12)


def test_window_figure_moves_along_the_pair_in_either_order():
    assert blocks.at_level(6.2, (6.19, 1.0), (6.21, 3.0)) == pytest.approx(2.0)
    assert blocks.at_level(6.2, (6.21, 3.0), (6.19, 1.0)) == pytest.approx(2.0)
    assert blocks.at_level(6.22, (6.19, 1.0), (6.21, 3.0)) == pytest.approx(4.0)
    with pytest.raises(RunError):
        blocks.at_level(6.2, (6.2, 1.0), (6.2, 3.0))


def test_chain_model_slow_mode_and_loaded_shape():
    slow, factor, loaded = blocks.chain_shapes(0.0073, 0.13)
    assert factor == pytest.approx(0.98576, abs=1e-5)
    assert slow[0] == pytest.approx(0) and slow[-1] == pytest.approx(1)
    assert all(second >= first - 1e-12 for first, second in zip(slow, slow[1:]))
    assert loaded[-1] < loaded[-2] < 0
    assert loaded[-2] / loaded[-1] == pytest.approx(0.711, abs=2e-3)


# simulator logs

def test_pump_log_from_a_tt_run():
    figures = blocks.parse_pump(3)(case("pump0_low.log"))
    assert figures["averages_uv"] == [-375, -491, -513]
    assert figures["iin_window"] == 8.65225e-07 and figures["ripple"] == 0.002711
    assert figures["cpu_s"] == 16.714


def test_pump_pair_from_a_tt_run():
    runs = {}
    for run, start in STARTS.items():
        figures = blocks.parse_pump(3)(case(f"pump0_{run}.log"))
        figures["averages"] = [start + value * 1e-6 for value in figures["averages_uv"]]
        figures["vpump_window"] = start + figures["vpump_window_uv"] * 1e-6
        runs[run] = figures
    result = blocks.pump_figures(runs, 1.3e-12)
    assert result["vpump"] == pytest.approx(6.20328, abs=2e-5)
    assert result["req"] == pytest.approx(1.393e6, rel=2e-3)
    assert result["factor"] == pytest.approx(0.98593, abs=2e-5)
    assert result["start_spread_pct"] < 0.01


@pytest.mark.parametrize("change, message", [
    (("period_uv 2 = -513\n", ""), "2 of 3"),
    (("period_uv 1 = -491", "period_uv 1 = -491\nperiod_uv 1 = -490"), "twice"),
    (("period_uv 1 = -491", "period_uv 1 = nan"), "finite"),
    (("iin_window = 8.65225E-07\n", ""), "iin_window"),
    (("ripple = 0.002711", "ripple = 0.0027x"), "not a number"),
    (("first_uv = 0", "first_uv = 2000"), "lost the pre-charge"),
    (("Total elapsed time (seconds) = 16.714 \n", ""), "CPU"),
])
def test_garbled_pump_log_fails(change, message):
    with pytest.raises(RunError, match=message):
        blocks.parse_pump(3)(case("pump0_low.log").replace(*change))


def test_filter_log_gives_an_ascending_law():
    figures = blocks.parse_filter(case("filter0.log"))
    law = figures["law"]
    assert len(law) == 101 and law[0][0] == -0.35 and law[-1][0] == pytest.approx(0.649833)
    assert all(second[0] > first[0] for first, second in zip(law, law[1:]))
    assert all((current > 0) == (dv > 0) for dv, current in law if abs(dv) > 0.01)
    assert figures["filter_cap_f"] == pytest.approx(60.39e-12, rel=1e-3)
    assert figures["filter_hold_f"] == pytest.approx(1.684e-12, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (("sweep 40 = ", "sweep 39 = "), "twice"),
    (("filter_cap_f = 6.03894E-11\n", ""), "filter_cap_f"),
    (("filter_hold_f = 1.68408E-12", "filter_hold_f = -1.68408E-12"), "filter_hold_f"),
    (("lift_v = 0.339823", "lift_v = 0.01"), "lifted"),
    (("sweep 0 = 0.649833", "sweep 0 = nan"), "finite"),
])
def test_garbled_filter_log_fails(change, message):
    with pytest.raises(RunError, match=message):
        blocks.parse_filter(case("filter0.log").replace(*change, 1))


def test_every_code_from_the_ends_and_the_divider_matches_an_operating_point_at_each_code():
    ends = blocks.parse_regulator(blocks.CODES)(case("regulator.log"))
    every = blocks.parse_regulator(list(range(64)), taps=False)(case("regulator_every.log"))["vreg"]
    levels = blocks.every_vreg(ends, blocks.parse_ratios(case("divider.log")))
    assert levels[0] == ends["vreg"][0] and levels[63] == ends["vreg"][63]
    assert max(abs(levels[code] / every[code] - 1) for code in range(64)) < 3e-5
    blocks.check_law(levels, {0: 0.44619, 63: 0.73489})


def test_transposed_switch_tree_leaves_give_a_falling_step():
    ends = blocks.parse_regulator(blocks.CODES)(case("regulator.log"))
    ratios = blocks.parse_ratios(case("divider.log"))
    ratios[31], ratios[32] = ratios[32], ratios[31]
    levels = blocks.every_vreg(ends, ratios)
    assert levels[32] < levels[31] and levels[31] > levels[30] and levels[33] > levels[32]
    blocks.check_law(levels, {0: 0.44619, 63: 0.73489})


def test_divider_that_disagrees_with_the_regulator_fails():
    ends = blocks.parse_regulator(blocks.CODES)(case("regulator.log"))
    ratios = blocks.parse_ratios(case("divider.log"))
    ratios[63] *= 1.001
    with pytest.raises(RunError, match="divider alone"):
        blocks.every_vreg(ends, ratios)


@pytest.mark.parametrize("change, message", [
    (("ratio_at 17 = ", "ratio_at 18 = "), "twice"),
    (("ratio_at 40 = ", "ratio at 40 = "), "no divider ratio at code 40"),
    (("ratio_at 5 = 0.", "ratio_at 5 = 1."), "between 0 and 1"),
])
def test_garbled_divider_log_fails(change, message):
    with pytest.raises(RunError, match=message):
        blocks.parse_ratios(case("divider.log").replace(*change, 1))


@pytest.mark.parametrize("change, message", [
    (("tap 63 17 = ", "tap 63 18 = "), "twice"),
    (("fb_at 0 = ", "fb_at 0 = 0.3\nfb_at 0 = "), "twice"),
    (("vreg_at 0 = ", "vreg at 0 = "), "no vreg 0"),
])
def test_garbled_regulator_log_fails(change, message):
    with pytest.raises(RunError, match=message):
        blocks.parse_regulator(blocks.CODES)(case("regulator.log").replace(*change, 1))


def test_false_operating_point_at_an_end_fails():
    levels = {code: 0.446 * 1.008 ** code for code in range(64)}
    blocks.check_law(levels, {0: 0.446, 63: 0.446 * 1.008 ** 63})
    with pytest.raises(RunError, match="code 0 .*target"):
        blocks.check_law({0: 0.47, 63: 0.735}, {0: 0.446, 63: 0.735})
    with pytest.raises(RunError, match="code 63 .*target"):
        blocks.check_law({0: 0.446, 63: 0.70}, {0: 0.446, 63: 0.735})


def test_missing_cpu_line_fails():
    with pytest.raises(RunError, match="CPU"):
        blocks.run_cpu("vreg_at 0 = 0.44\n")


# parameter file

def test_parameter_file_round_trip(tmp_path):
    values = blocks.read_params(CASES / "params.txt")
    assert values["stages"] == 13 and values["clock_hz"] == 1e6 and values["vreg_17"] > values["vreg_16"]
    assert values["filter_0_points"] == 101
    blocks.write_params(tmp_path / "params.txt", values)
    assert (tmp_path / "params.txt").read_text() == case("params.txt")


@pytest.mark.parametrize("change, message", [
    (("vreg_17 ", "vreg_x17 "), "unknown|no vreg_17"),
    (("alpha_63 ", "alpha_0 "), "repeated"),
    (("req_0 1", "req_0 1x"), "plain number"),
    (("req_0 1", "req_0  1"), "plain number"),
    (("req_0 1", "req_0 nan"), "plain number"),
    (("stages 13\n", ""), "no stages"),
    (("stages 13\n", "stages 13\n\n"), "plain number"),
    (("stages 13\n", "stages 13\n* note\n"), "plain number"),
    (("filter_0_points 101", "filter_0_points 100.5"), "whole count"),
    (("filter_0_dv_3 -0.32", "filter_0_dv_3 -0.4"), "ascending"),
])
def test_garbled_parameter_file_is_refused(tmp_path, change, message):
    path = tmp_path / "params.txt"
    path.write_text(case("params.txt").replace(*change, 1))
    with pytest.raises(RunError, match=message):
        blocks.read_params(path)


def test_incomplete_parameters_are_not_written(tmp_path):
    values = blocks.read_params(CASES / "params.txt")
    del values["vreg_rise_s"]
    with pytest.raises(RunError, match="vreg_rise_s"):
        blocks.write_params(tmp_path / "params.txt", values)
    assert not (tmp_path / "params.txt").exists()


# bench inputs

def test_stimulus_load_and_clock():
    values = blocks.stimulus_values()
    assert values == {"clock_hz": pytest.approx(1e6), "load_route_ohm": 1e3, "load_route_f": pytest.approx(1e-12),
                      "load_mems_f": pytest.approx(5e-12), "load_mems_ohm": 1e13}


def test_stimulus_without_a_load_element_fails(tmp_path):
    path = tmp_path / "stimulus.inc"
    path.write_text((blocks.STIMULUS).read_text().replace("cmems pad 0 5p\n", ""))
    with pytest.raises(RunError, match="cmems"):
        blocks.stimulus_values(path)


def test_header_temperature(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ss_cold\n.temp -20\n.param vdd=1.08\n")
    assert blocks.header_temperature(path) == -20
    path.write_text("* ss_cold\n.param vdd=1.08\n")
    with pytest.raises(RunError):
        blocks.header_temperature(path)


def test_regulator_log_without_sinks_is_refused_when_they_are_wanted():
    with pytest.raises(RunError, match="no bleed 0"):
        blocks.parse_regulator(blocks.CODES, taps=False, sinks=True)(case("regulator.log"))
    text = case("regulator.log") + "bleed_at 0 = 5.06e-06\ndecap_at 0 = 1.53e-10\nbleed_at 63 = 5.1e-06\ndecap_at 63 = 4.2e-10\n"
    found = blocks.parse_regulator(blocks.CODES, taps=False, sinks=True)(text)
    assert found["bleed"] == {0: 5.06e-06, 63: 5.1e-06} and found["decap"] == {0: 1.53e-10, 63: 4.2e-10}
