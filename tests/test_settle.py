import re
from pathlib import Path

import pytest

from mica import settle

CASES = Path(__file__).parent / "cases" / "settle"


def runs():
    found = {code: settle.parse_run((CASES / f"code{code}.log").read_text(), 4) for code in (0, 63)}
    found[0]["vout_v"], found[63]["vout_v"] = 6.05, 10.15
    found[0].update(pump_vpump_v=6.30, pump_spread_pct=0.04, pump_cpu_s=150.0)
    found[63].update(pump_vpump_v=10.38, pump_spread_pct=0.06, pump_cpu_s=170.0)
    return found


def gate():
    return settle.parse_figures((CASES / "gate.log").read_text(), settle.GATE_FIGURES)


def test_run_figures_and_cpu_a_period():
    run = runs()[63]
    assert run["vpump_v"] == 10.40 and runs()[0]["vpump_v"] == 6.29
    assert run["cpu_period_s"] == pytest.approx(10.0)
    assert runs()[0]["cpu_period_s"] == pytest.approx(5.0)


def test_codes_are_not_swapped_and_supply_adds_gate_current():
    figures = settle.combine(runs(), gate())
    assert figures["vout_code0_v"] == 6.05 and figures["vout_code63_v"] == 10.15
    assert figures["idd_code63_ua"] == pytest.approx(6.875)
    assert figures["idd_tran_code63_ua"] == 6.50 and figures["idd_gate_code63_ua"] == 0.375
    assert figures["idd_gate_code0_ua"] == 0.125
    assert figures["vreg_code0_min_v"] == 0.4480 and figures["vreg_code63_max_v"] == 0.7470


def test_pump_search_figures_by_code():
    figures = settle.combine(runs(), gate())
    assert figures["vpump_pump_code63_v"] == 10.38 and figures["cpu_pump_code0_s"] == 150.0
    assert figures["vpump_offset_code63_pct"] == pytest.approx(100 * (10.40 - 10.38) / 10.38)
    assert figures["vpump_offset_code0_pct"] == pytest.approx(100 * (6.29 - 6.30) / 6.30)


@pytest.mark.parametrize("spreads", [(0.04, 0.06), (0.06, 0.04)])
def test_worst_start_spread_in_either_order(spreads):
    both = runs()
    both[0]["pump_spread_pct"], both[63]["pump_spread_pct"] = spreads
    assert settle.combine(both, gate())["vpump_spread_pct"] == 0.06


def test_loaded_vreg_of_each_code():
    text = (CASES / "gate.log").read_text()
    assert settle.parse_vregs(text) == {0: 0.45, 63: 0.744}
    with pytest.raises(settle.RunError, match="code 63 prints no vreg"):
        settle.parse_vregs(text.replace("vreg = 7.4400000000e-01", ""))
    with pytest.raises(settle.RunError, match="code 63"):
        settle.parse_vregs(text.split("state of code 63")[0])


def test_macro_state_takes_the_pump_and_lifts_the_filter_from_it():
    expressions = {"xdut.vreg": "pre_vreg", "xdut.vpump": "pre_vreg*(1 + 13/(1 + pre_alpha))",
                   "xdut.xpump.n1": "pre_vreg", "xdut.vbias": "pre_vreg*(1 + 13/(1 + pre_alpha)) - pre_drop",
                   "xdut.xfilt.xbyp.hold": "pre_vreg*(1 + 13/(1 + pre_alpha)) + pre_lift"}
    state = settle.macro_state(expressions, {"vreg": 0.74, "vpump": 10.3, "xpump.n1": 0.741}, 0.74)
    assert state["xdut.vpump"] == 10.3 and state["xdut.xpump.n1"] == 0.741
    assert state["xdut.vbias"] == pytest.approx(10.1) and state["pad"] == pytest.approx(10.1)
    assert state["xdut.xfilt.xbyp.hold"] == pytest.approx(10.65)
    assert settle.macro_state(expressions, {"vpump": 10.3, "xpump.xsw2_g": 1.4}, 0.74)["xdut.xpump.xsw2_g"] == 1.4
    with pytest.raises(settle.RunError, match="xphase.ck"):
        settle.macro_state(expressions, {"vpump": 10.3, "xphase.ck": 1.2}, 0.74)


@pytest.mark.parametrize("drifts", [(0.010, 0.015), (0.015, 0.010)])
def test_worst_drift_in_either_order(drifts):
    both = runs()
    both[0]["vpump_drift_pct"], both[63]["vpump_drift_pct"] = drifts
    assert settle.combine(both, gate())["vpump_drift_pct"] == 0.015


def test_missing_code_or_figure_fails():
    with pytest.raises(settle.RunError, match="codes"):
        settle.combine({63: runs()[63]}, gate())
    text = (CASES / "code63.log").read_text().replace("vpump_v = 10.40\n", "")
    with pytest.raises(settle.RunError, match="vpump_v"):
        settle.parse_run(text, 4)
    with pytest.raises(settle.RunError, match="vout_v"):
        settle.parse_figures("lift_v = 0.34\nvout_v = \n", settle.FILTER_FIGURES)
    with pytest.raises(settle.RunError, match="idd_gate_code63_ua"):
        settle.parse_figures("idd_gate_code0_ua = 0.1\nidd_gate_code63_ua = \n", settle.GATE_FIGURES)


@pytest.mark.parametrize("change, message", [
    (("vpump_v = 10.40", "vpump_v = nan"), "finite"),
    (("vpump_v = 10.40", "vpump_v = 10.4x"), "number"),
    (("alpha = 0.0008", "alpha = 0.0008\nalpha = 0.0009"), "twice"),
    (("idd_tran_ua = 6.50", "error: filter operating point is not a dc solution\nidd_tran_ua = 6.50"), "simulator"),
    (("Total elapsed time (seconds) = 40.0", ""), "CPU"),
])
def test_garbled_run_fails(change, message):
    text = (CASES / "code63.log").read_text().replace(*change)
    with pytest.raises(settle.RunError, match=message):
        settle.parse_run(text, 4)


def test_deck_names_its_code_and_state():
    text = settle.deck(63, "h.spice", "n.spice", state="s.inc")
    assert f".param code=63 periods={settle.SETTLED_PERIODS}\n" in text
    assert text.index(".param code=63") < text.index(".include s.inc") < text.index(f".include {settle.BODY}")
    assert ".param code=0 periods=20\n" in settle.deck(0, "h.spice", "n.spice", periods=20)
    assert not re.search(r"^\.param[^\n]*\b(code|periods)=[0-9]", settle.BODY.read_text(), re.MULTILINE)
    assert text.splitlines()[0] == "MICA-LIFT settled output at code 63"
    assert ".param code" not in settle.deck(None, "h", "n", body=settle.GATE_BODY)


def test_run_keeps_its_cycle_averages_in_order():
    assert runs()[63]["averages"] == [10.38, 10.39, 10.395, 10.40]
    text = (CASES / "code63.log").read_text()
    with pytest.raises(settle.RunError, match="3 cycle averages"):
        settle.parse_run(text.replace("period 2 = 10.395\n", ""), 4)
    with pytest.raises(settle.RunError, match="not 4"):
        settle.parse_run(text.replace("period 2 = 10.395\n", "period 2 = 10.395\nperiod 2 = 10.396\n"), 4)
    with pytest.raises(settle.RunError, match="not a number"):
        settle.parse_run(text.replace("period 2 = 10.395", "period 2 = 10.3x"), 4)


@pytest.mark.parametrize("order", [(1.03, 0.97), (0.97, 1.03)])
def test_agreement_takes_the_worse_code_in_either_start_order(order):
    outputs = {(0, 1.03): 6.06, (0, 0.97): 6.00, (63, 1.03): 10.10, (63, 0.97): 10.09}
    runs = {(code, start): {"vout_v": outputs[(code, start)]} for code in (0, 63) for start in order}
    assert settle.agreement(runs) == pytest.approx(100 * 0.06 / 6.03)


def test_agreement_needs_two_starts_a_code():
    with pytest.raises(settle.RunError, match="code 63"):
        settle.agreement({(0, 1.03): {"vout_v": 6.0}, (0, 0.97): {"vout_v": 6.0}, (63, 1.03): {"vout_v": 10.0}})


def test_states_map_onto_the_macro_and_keep_codes_apart():
    states = settle.parse_states((CASES / "gate.log").read_text())
    assert states[0] == {"xdut.fb": 0.3001, "xdut.xreg.gate": 0.81, "xdut.xreg.xc1.1": 0.81}
    assert states[63]["xdut.xreg.gate"] == 0.69
    assert settle.state_lines(states[63]).splitlines()[1] == ".ic v(xdut.xreg.gate)=0.69"


def test_missing_or_empty_state_fails():
    text = (CASES / "gate.log").read_text()
    with pytest.raises(settle.RunError, match="code 63"):
        settle.parse_states(text.split("state of code 63")[0])
    with pytest.raises(settle.RunError, match="no node"):
        settle.parse_states("state of code 0\nvreg = 0.45\nstate of code 63\nxreg.gate = 0.7\n")


def test_filter_deck_sets_the_settled_pump_output():
    text = settle.filter_deck(10.3851234, "h.spice", "n.spice")
    assert ".param vpump_dc=10.3851 rpump=10k" in text
    assert text.index(f".include {settle.FILTER_BENCH}") < text.index(".control") < text.index(f".include {settle.FILTER_STATE}")
    assert 'echo "vout_v = $&vout"' in text


@pytest.mark.parametrize("model_low, model_high", [(5.94, 10.1), (10.1, 5.94)])
def test_model_error_per_code_in_either_order(model_low, model_high):
    figures = {"vout_code0_v": 6.0, "vout_code63_v": 10.0}
    outputs = {"vbias_code0_v": model_low, "vbias_code63_v": model_high}
    errors = settle.model_errors(figures, outputs)
    assert errors["model_error_code0_pct"] == pytest.approx(100 * abs(model_low / 6.0 - 1))
    assert errors["model_error_code63_pct"] == pytest.approx(100 * abs(model_high / 10.0 - 1))


def test_model_error_catches_a_factor_of_two():
    errors = settle.model_errors({"vout_code0_v": 6.0, "vout_code63_v": 10.0},
                                 {"vbias_code0_v": 12.0, "vbias_code63_v": 5.0})
    assert errors["model_error_code0_pct"] == pytest.approx(100.0)
    assert errors["model_error_code63_pct"] == pytest.approx(50.0)


def test_model_error_refuses_a_missing_or_dead_output():
    with pytest.raises(KeyError):
        settle.model_errors({"vout_code0_v": 6.0, "vout_code63_v": 10.0}, {"vbias_code0_v": 6.0})
    with pytest.raises(settle.RunError):
        settle.model_errors({"vout_code0_v": 0.0, "vout_code63_v": 10.0},
                            {"vbias_code0_v": 6.0, "vbias_code63_v": 10.0})
