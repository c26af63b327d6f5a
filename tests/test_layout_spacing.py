import math

import pytest

from layout.spacing import Box, LayoutError, check_hv_spacing, distance


def well(name, x, y=0.0):
    return Box(name, x, y, x + 10.0, y + 2.0)


def test_distance_side_by_side_and_diagonal():
    assert distance(well("a", 0.0), well("b", 13.0)) == pytest.approx(3.0)
    assert distance(well("a", 0.0), well("b", 12.0, 4.0)) == pytest.approx(math.hypot(2.0, 2.0))
    assert distance(well("a", 0.0), well("b", 5.0, 1.0)) == 0.0


def test_wells_at_the_rule_pass():
    check_hv_spacing([well("xsw1 n-well", 0.0), well("xsw2 n-well", 13.0)], [])


@pytest.mark.parametrize("order", [0, 1])
def test_wells_too_close_stop_with_both_names(order):
    wells = [well("xsw1 n-well", 0.0), well("xsw2 n-well", 12.9)]
    if order:
        wells.reverse()
    with pytest.raises(LayoutError) as error:
        check_hv_spacing(wells, [])
    assert "xsw1 n-well" in str(error.value) and "xsw2 n-well" in str(error.value)
    assert "2.900" in str(error.value)


@pytest.mark.parametrize("side", [-1, 1])
def test_tap_too_close_stops_on_either_side(side):
    tap_x = 12.5 if side > 0 else -3.5
    tap = Box("ptap under xsw1", tap_x, 0.0, tap_x + 1.0, 1.0)
    with pytest.raises(LayoutError, match="xsw1 n-well and ptap under xsw1 are 2.500 um"):
        check_hv_spacing([well("xsw1 n-well", 0.0)], [tap])


def test_diagonal_tap_clear_of_the_rule_passes():
    tap = Box("ptap", 12.2, 4.2, 13.2, 5.2)
    check_hv_spacing([well("xsw1 n-well", 0.0)], [tap])


def test_taps_close_to_each_other_pass():
    taps = [Box("ptap a", 20.0, 0.0, 21.0, 1.0), Box("ptap b", 21.5, 0.0, 22.5, 1.0)]
    check_hv_spacing([well("xsw1 n-well", 0.0)], taps)


def test_other_minimum_is_used():
    wells = [well("xsw1 n-well", 0.0), well("xsw2 n-well", 12.0)]
    check_hv_spacing(wells, [], minimum=1.8)
    with pytest.raises(LayoutError):
        check_hv_spacing(wells, [], minimum=2.1)


@pytest.mark.parametrize("corners", [(0.0, 0.0, -1.0, 1.0), (0.0, 2.0, 1.0, 1.0), (0.0, 0.0, float("nan"), 1.0),
                                     (0.0, 0.0, "1", 1.0)])
def test_garbled_box_fails(corners):
    with pytest.raises(LayoutError):
        Box("bad", *corners)


def test_no_well_fails():
    with pytest.raises(LayoutError):
        check_hv_spacing([], [Box("ptap", 0.0, 0.0, 1.0, 1.0)])
