import pathlib

import pytest

from mica import flowfigures

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def run(capsys, slow="slack_slow.log", route="route.json"):
    code = flowfigures.main([
        "--slow", str(CASES / slow),
        "--fast", str(CASES / "slack_fast.log"),
        "--route", str(CASES / route),
        "--times", str(CASES / "times.txt"),
    ])
    return code, capsys.readouterr().out


def test_known_report_gives_its_figures(capsys):
    code, out = run(capsys)
    assert code == 0
    assert out.splitlines() == [
        "setup_slack_slow_ns = 798.9861",
        "hold_slack_slow_ns = 0.2971",
        "setup_slack_fast_ns = 799.5767",
        "hold_slack_fast_ns = 0.1254",
        "route_violations = 0",
        "cells = 123",
        "cpu_s = 145.3",
    ]


def test_corner_slack_keeps_setup_and_hold_apart():
    assert flowfigures.corner_slack(case("slack_slow.log"), "slow") == (798.9861, 0.2971)
    assert flowfigures.corner_slack(case("slack_fast.log"), "fast") == (799.5767, 0.1254)


def test_swapped_setup_and_hold_are_refused():
    with pytest.raises(ValueError, match="order"):
        flowfigures.corner_slack(case("slack_swapped.log"), "slow")


def test_missing_hold_line_is_refused():
    with pytest.raises(ValueError):
        flowfigures.corner_slack(case("slack_missing.log"), "slow")


def test_wrong_corner_is_refused():
    with pytest.raises(ValueError, match="corner"):
        flowfigures.corner_slack(case("slack_fast.log"), "slow")


def test_unconstrained_slack_is_refused():
    with pytest.raises(ValueError, match="no constrained path"):
        flowfigures.corner_slack(case("slack_unconstrained.log"), "slow")


def test_garbled_slack_is_refused():
    text = case("slack_slow.log").replace("slack max 798.9861", "slack max 798.98.61")
    with pytest.raises(ValueError, match="garbled"):
        flowfigures.corner_slack(text, "slow")


def test_route_violations_are_read():
    assert flowfigures.route_violations(case("route.json")) == 0
    assert flowfigures.route_violations(case("route_errors.json")) == 3


@pytest.mark.parametrize("text", [case("route_missing.json"), "{", '{"detailedroute__route__drc_errors": -1}'])
def test_bad_route_metrics_are_refused(text):
    with pytest.raises(ValueError):
        flowfigures.route_violations(text)


def test_cpu_adds_shell_and_children():
    assert flowfigures.cpu_seconds(case("times.txt")) == pytest.approx(145.27)


@pytest.mark.parametrize("text", ["0m0.412s 0m0.108s\n", "0m0.412s 0m0.108s\n2m1.250s\n", ""])
def test_garbled_times_are_refused(text):
    with pytest.raises(ValueError):
        flowfigures.cpu_seconds(text)


def test_cell_count_must_be_one_line():
    assert flowfigures.cell_count("cells 97\n") == 97
    with pytest.raises(ValueError):
        flowfigures.cell_count("no count\n")
    with pytest.raises(ValueError):
        flowfigures.cell_count("cells 97\ncells 98\n")


@pytest.mark.parametrize("slow, route", [("slack_missing.log", "route.json"), ("slack_slow.log", "route_missing.json"),
                                         ("absent.log", "route.json")])
def test_unreadable_figure_fails_the_run(capsys, slow, route):
    code, out = run(capsys, slow=slow, route=route)
    assert code == 1
    assert out.startswith("error: ")
    assert "slack_slow_ns" not in out
