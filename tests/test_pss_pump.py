from pathlib import Path

import pytest

from mica import pump
from mica.settle import RunError

CASES = Path(__file__).parent / "cases" / "pss"
NETS = {"vreg": "pre_vreg", "xpump.n1": "pre_vreg", "vpump": "pre_vreg*14"}


def log():
    return (CASES / "run.log").read_text()


def test_run_log_gives_periods_window_and_end_state():
    figures, averages, state = pump.parse_log(log(), NETS, 6, 10.2241, 0.74174)
    assert averages[0] == 10.1954 and averages[-1] == 10.2115 and len(averages) == 6
    assert state == {"vreg": 0.74174, "xpump.n1": 0.7378, "vpump": 10.1981}
    assert figures["edge_charge"] == 1.15231e-12 and figures["cpu_s"] == 20.04


@pytest.mark.parametrize("change, message", [
    (("period 5 = 10.2115\n", ""), "5 of 6"),
    (("period 5 = 10.2115", "period 5 = 10.2115\nperiod 5 = 10.2116"), "twice"),
    (("period 3 = 10.2085", "period 3 = 10.2x"), "not a number"),
    (("state xpump.n1 = 0.737800\n", ""), "xpump.n1"),
    (("state vpump = 10.1981", "state vpump = nan"), "finite"),
    (("vpump_first = 10.2241", "vpump_first = 0"), "lost the pre-charge"),
    (("line_high = 6.34309E-07", "line_high = 0.74"), "pumping line"),
    (("Total elapsed time (seconds) = 20.040", ""), "CPU"),
    (("iin_window = 2.4725E-06\n", ""), "iin_window"),
])
def test_garbled_run_log_fails(change, message):
    with pytest.raises(RunError, match=message):
        pump.parse_log(log().replace(*change), NETS, 6, 10.2241, 0.74174)


def test_table_entry_picks_code_and_supply():
    params = pump.table_params(pump.LOAD_TABLE)
    for side, vdd in (("ss", 1.08), ("tt", 1.2), ("ff", 1.32)):
        assert pump.table_entry(params, "pump_rin", pump.Corner(vdd, 0)) == params[f"pump_rin0_{side}"]
        assert pump.table_entry(params, "pump_alpha", pump.Corner(vdd, 63)) == params[f"pump_alpha63_{side}"]
    with pytest.raises(RunError, match="pump_req0_tt"):
        pump.table_entry({}, "pump_req", pump.Corner(1.2, 0))


def test_numbers_with_spice_suffixes():
    assert pump.number("336k") == 336e3 and pump.number("1.69p") == pytest.approx(1.69e-12)
    assert pump.number("2meg") == 2e6 and pump.number("-1e-3") == -1e-3
    with pytest.raises(RunError):
        pump.number("abc")


def test_staircase_steps_and_top():
    levels = pump.staircase(0.5, 0.0)
    assert levels[0] == 0.5 and levels[1] == 1.0 and levels[-1] == pytest.approx(7.0)
    assert pump.staircase(0.5, 0.3, top=7.0) == pytest.approx(levels)


def test_shape_moves_along_the_pair_difference_from_the_nearer_capture():
    low = {"vpump": 10.0, "xpump.n7": 5.0, "xpump.n1": 0.74}
    high = {"vpump": 10.1, "xpump.n7": 5.06, "xpump.n1": 0.74}
    shape = pump.Shape("vpump", lambda level: pytest.fail("first shape used after a capture"))
    shape.add(high, low)
    placed = shape(10.2)
    assert placed["vpump"] == pytest.approx(10.2) and placed["xpump.n7"] == pytest.approx(5.12)
    assert placed["xpump.n1"] == pytest.approx(0.74)
    assert shape(9.95)["xpump.n7"] == pytest.approx(4.97)


def test_shape_keeps_the_wider_direction_after_a_close_pair():
    shape = pump.Shape("vpump", None)
    shape.add({"vpump": 10.0, "n": 5.0}, {"vpump": 10.1, "n": 5.06})
    shape.add({"vpump": 10.05, "n": 5.04}, {"vpump": 10.0505, "n": 5.9})
    assert shape(10.0605)["n"] == pytest.approx(5.9 + 0.01 * 0.6)
