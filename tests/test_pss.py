import math

import pytest

from mica import pss

STEADY = 10.2141
# cycle average above the line-low level that the runs start from and end on
OFFSET = 0.015


def approach(steady=STEADY, rising=67.0, falling=140.0, periods=10, fast=0.0, growth=False):
    """Runs of a pump with one slow mode, slower from above than from below.

    The first pair starts from a guessed shape that carries a fast mode, later pairs from a
    captured one.
    """
    starts = []

    def run(start):
        tau = rising if start < steady else falling
        factor = math.exp(periods / tau) if growth else math.exp(-periods / tau)
        shape = fast if len(starts) == 1 else 0.0
        end = steady + (start - steady) * factor + shape
        return pss.Run(start, end, end + OFFSET)

    def evaluate(low, high):
        starts.append((low, high))
        return run(low), run(high)

    return evaluate, starts


@pytest.mark.parametrize("guess", [9.9, 10.0, 10.21, 10.4, 10.6])
def test_settles_from_either_side(guess):
    evaluate, _ = approach()
    result = pss.settle(evaluate, guess, 0.005 * guess, 0.08, rounds=6)
    assert result.value == pytest.approx(STEADY + OFFSET, abs=0.0004 * STEADY)
    assert result.low.residual > 0 > result.high.residual
    assert result.low.start < STEADY < result.high.start
    assert 0 < result.spread_pct <= 0.08


def test_starts_above_and_below_agree():
    values = []
    for guess in (0.97 * STEADY, 1.03 * STEADY):
        evaluate, _ = approach()
        values.append(pss.settle(evaluate, guess, 0.01 * guess, 0.08, rounds=6).value)
    assert abs(values[0] - values[1]) < 0.0004 * STEADY


@pytest.mark.parametrize("factor", [0.97, 1.03])
def test_narrow_first_pair_reaches_a_far_steady_state(factor):
    # the pump bench's first half-width is 0.15% of the guess; a start 3% away still settles
    guess = factor * STEADY
    evaluate, starts = approach()
    result = pss.settle(evaluate, guess, 0.0015 * guess, 0.08, rounds=6)
    assert result.value == pytest.approx(STEADY + OFFSET, abs=0.0004 * STEADY)
    assert len(starts) <= 6


def test_pair_after_the_first_fit_is_centred_on_a_linear_approach():
    evaluate, starts = approach(rising=70.0, falling=70.0)
    pss.settle(evaluate, 10.15, 0.05, 0.08)
    low, high = starts[1]
    assert (low + high) / 2 > 10.15
    low, high = starts[2]
    assert (low + high) / 2 == pytest.approx(STEADY, abs=1e-6)


def test_first_pair_never_closes_or_enters_the_fit():
    # its fast mode lifts both ends, so alone it would place the steady state 9 mV high
    evaluate, starts = approach(fast=0.003)
    result = pss.settle(evaluate, 10.21, 0.01, 0.08)
    assert len(starts) >= 2
    assert result.centre == pytest.approx(STEADY, abs=0.003)
    assert result.value == pytest.approx(STEADY + OFFSET, abs=0.0004 * STEADY)


def test_run_that_never_settles_fails():
    def evaluate(low, high):
        return pss.Run(low, low + 0.01, low), pss.Run(high, high + 0.01, high)
    with pytest.raises(pss.SearchError, match="do not approach"):
        pss.settle(evaluate, 10.0, 0.1, 0.05)


def test_diverging_runs_fail():
    evaluate, _ = approach(growth=True)
    with pytest.raises(pss.SearchError, match="do not approach"):
        pss.settle(evaluate, 10.0, 0.1, 0.05)


def test_too_few_rounds_fail_rather_than_return_a_guess():
    evaluate, starts = approach()
    with pytest.raises(pss.SearchError, match="no pair closed in 1 rounds"):
        pss.settle(evaluate, 10.21, 0.05, 0.08, rounds=1)
    assert len(starts) == 1


def test_pair_out_of_order_fails():
    evaluate, _ = approach()
    with pytest.raises(pss.SearchError, match="not below and above"):
        pss.settle(lambda low, high: evaluate(high, low), 10.0, 0.1, 0.05)


def test_fit_finds_slope_and_zero():
    runs = [pss.Run(10.0, 10.1, 0.0), pss.Run(10.4, 10.3, 0.0), pss.Run(10.2, 10.2, 0.0)]
    slope, root = pss.fit(runs)
    assert slope == pytest.approx(-0.5)
    assert root == pytest.approx(10.2)


def test_fit_needs_two_starts():
    with pytest.raises(pss.SearchError, match="no slope"):
        pss.fit([pss.Run(10.0, 10.1, 0.0), pss.Run(10.0, 10.2, 0.0)])


@pytest.mark.parametrize("values", [(float("nan"), 10.0, 10.0), (10.0, float("inf"), 10.0)])
def test_garbled_run_fails(values):
    with pytest.raises(pss.SearchError, match="finite"):
        pss.Run(*values)


@pytest.mark.parametrize("outputs", [(10.20, 10.21), (10.21, 10.20)])
def test_spread_in_either_order(outputs):
    result = pss.Result(pss.Run(10.19, 10.195, outputs[0]), pss.Run(10.25, 10.24, outputs[1]), [])
    assert result.spread_pct == pytest.approx(100 * 0.01 / 10.205)
    assert result.value == pytest.approx(10.205)
    assert result.centre == pytest.approx(10.22)


def scripted(pairs):
    """evaluate() that returns the given pairs in turn, and the centres it was asked for."""
    asked = []

    def evaluate(low, high):
        asked.append((low + high) / 2)
        return next(pairs)

    return evaluate, asked


def test_pair_with_a_rising_residual_uses_its_neighbours():
    # the third pair's own residual rises with the start, so the second and third together place
    # the fourth
    pairs = iter([
        (pss.Run(9.9, 9.95, 9.95), pss.Run(10.1, 10.05, 10.05)),
        (pss.Run(10.00, 10.010, 10.0), pss.Run(10.02, 10.018, 10.2)),
        (pss.Run(10.03, 10.0308, 10.0), pss.Run(10.04, 10.0412, 10.2)),
        (pss.Run(10.0496, 10.0497, 10.05), pss.Run(10.0504, 10.0503, 10.05)),
    ])
    evaluate, asked = scripted(pairs)
    result = pss.settle(evaluate, 10.0, 0.1, 0.05, reach=100)
    assert len(result.rounds) == 4
    slope, root = pss.fit([run for pair in result.rounds[1:3] for run in pair])
    assert asked[3] == pytest.approx(root) and 10.03 < root < 10.04


def test_latest_pair_places_the_next_when_the_shape_still_settles():
    # each round the same start ends 0.5 mV lower, so older runs would hold the centre too high
    pairs = iter([
        (pss.Run(9.9, 9.95, 9.95), pss.Run(10.1, 10.05, 10.05)),
        (pss.Run(10.00, 10.0100, 10.0), pss.Run(10.02, 10.0280, 10.2)),
        (pss.Run(10.045, 10.0450, 10.0), pss.Run(10.055, 10.0540, 10.2)),
        (pss.Run(10.044, 10.0441, 10.05), pss.Run(10.046, 10.0459, 10.05)),
    ])
    evaluate, asked = scripted(pairs)
    pss.settle(evaluate, 10.0, 0.1, 0.05, reach=100)
    assert asked[3] == pytest.approx(10.045)


def test_runs_that_hardly_move_fail_rather_than_close():
    # every run keeps its start within a fraction of a millivolt, so any bracket is noise
    def evaluate(low, high):
        return (pss.Run(low, low + 0.00002, low + 0.01), pss.Run(high, high - 0.00002, high + 0.01))
    with pytest.raises(pss.SearchError, match="hardly leave"):
        pss.settle(evaluate, 10.2, 0.003, 0.08)
