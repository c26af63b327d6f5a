import re
from pathlib import Path

import pytest

from mica import settle

CASES = Path(__file__).parent / "cases" / "settle"


def runs():
    found = {code: settle.parse_run((CASES / f"code{code}.log").read_text(), 130) for code in (0, 63)}
    found[0]["vout_v"], found[63]["vout_v"] = 6.05, 10.15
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
        settle.parse_run(text, 130)
    with pytest.raises(settle.RunError, match="vout_v"):
        settle.parse_figures("lift_v = 0.34\nvout_v = \n", settle.FILTER_FIGURES)
    with pytest.raises(settle.RunError, match="idd_gate_code63_ua"):
        settle.parse_figures("idd_gate_code0_ua = 0.1\nidd_gate_code63_ua = \n", settle.GATE_FIGURES)


@pytest.mark.parametrize("change, message", [
    (("vpump_v = 10.40", "vpump_v = nan"), "finite"),
    (("vpump_v = 10.40", "vpump_v = 10.4x"), "number"),
    (("alpha = 0.0008", "alpha = 0.0008\nalpha = 0.0009"), "twice"),
    (("idd_tran_ua = 6.50", "error: filter operating point is not a dc solution\nidd_tran_ua = 6.50"), "simulator"),
    (("Total elapsed time (seconds) = 1300.0", ""), "CPU"),
])
def test_garbled_run_fails(change, message):
    text = (CASES / "code63.log").read_text().replace(*change)
    with pytest.raises(settle.RunError, match=message):
        settle.parse_run(text, 130)


def test_deck_names_its_code_and_start():
    text = settle.deck(63, "h.spice", "n.spice", start=1.03)
    assert ".param code=63 start=1.03" in text
    assert ".param code=0 start=1" in settle.deck(0, "h.spice", "n.spice")
    assert not re.search(r"^\.param[^\n]*\b(start|code)=[0-9]", settle.BODY.read_text(), re.MULTILINE)
    assert text.splitlines()[0] == "MICA-LIFT settled output at code 63"
    assert ".param code" not in settle.deck(None, "h", "n", body=settle.GATE_BODY)


def test_body_sets_the_period_count():
    assert settle.PERIODS.search(settle.BODY.read_text()) is not None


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
