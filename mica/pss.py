"""Periodic steady state of a slow pump from pairs of short runs started below and above it."""

import math
from dataclasses import dataclass, field


class SearchError(RuntimeError):
    pass


@dataclass
class Run:
    """One short run: its start level, the same level read at its end, and its settled output."""
    start: float
    end: float
    output: float
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        if not all(math.isfinite(value) for value in (self.start, self.end, self.output)):
            raise SearchError(f"run from {self.start:.6g} holds a value that is not finite")

    @property
    def residual(self):
        return self.end - self.start


@dataclass
class Result:
    low: Run
    high: Run
    rounds: list

    @property
    def value(self):
        return (self.low.output + self.high.output) / 2

    @property
    def spread_pct(self):
        return 100 * abs(self.high.output - self.low.output) / self.value

    @property
    def centre(self):
        return (self.low.start + self.high.start) / 2


def fit(runs, flattest=-0.01):
    """Slope of the residual against the start, and the start where the residual is zero.

    A slope above flattest means the runs hardly move from where they start, so a bracket they
    close is noise rather than a steady state.
    """
    count = len(runs)
    mean_start = sum(run.start for run in runs) / count
    mean_residual = sum(run.residual for run in runs) / count
    spread = sum((run.start - mean_start) ** 2 for run in runs)
    if spread <= 0:
        raise SearchError("runs share one start, so the residual has no slope")
    slope = sum((run.start - mean_start) * (run.residual - mean_residual) for run in runs) / spread
    # a run shrinks a start error by exp(-periods/tau), so the slope lies in (-1, 0), and noise
    # takes it a little further at most
    if not -1.5 < slope < 0:
        raise SearchError(f"residual slope {slope:.3g} against the start, so the runs do not approach "
                          "one steady state")
    if slope > flattest:
        raise SearchError(f"residual slope {slope:.3g} against the start, so the runs hardly leave their starts")
    return slope, mean_start - mean_residual / slope


def settle(evaluate, guess, half, target_pct, rounds=5, least_rounds=2, reach=8):
    """Steady state from pairs of runs; evaluate(low, high) returns the two Runs.

    A run that ends above its start began below the steady state. A pair whose low run rises
    and whose high run falls brackets it, and closes the search when its two outputs differ by
    at most target_pct. The first least_rounds - 1 pairs start from a guessed shape whose faster
    modes still move, so they neither close the search nor enter the fit, and the next pair is
    centred between their ends. The next centre is where the pair's residual interpolates to
    zero, or that of every later run within reach half-widths of the pair where the pair's own
    residual does not fall, and a pair that does not bracket moves the centre at most that far
    beyond its own starts, with twice the half-width for the next such step.
    """
    if not (half > 0 and target_pct > 0 and guess > 0):
        raise SearchError("guess, half-width and target must be positive")
    narrowest = 0.4 * target_pct / 100 * guess
    centre = guess
    history = []
    for _ in range(rounds):
        low, high = evaluate(centre - half, centre + half)
        if not low.start < high.start:
            raise SearchError(f"pair started at {low.start:.6g} and {high.start:.6g}, not below and above")
        history.append((low, high))
        if len(history) < least_rounds:
            # the ends have left the guessed shape behind, so the next pair sits between them
            centre = (low.end + high.end) / 2
            half = max(narrowest, abs(high.end - low.end) / 4)
            continue

        # the pair alone, since its start shape keeps settling from round to round, or where its
        # residuals do not fall, the runs near it from rounds that began on the captured shape
        nearby = [run for pair in history[least_rounds - 1:] for run in pair if abs(run.start - centre) <= reach * half]
        try:
            _, root = fit([low, high])
        except SearchError:
            _, root = fit(nearby)
        result = Result(low, high, list(history))
        if low.residual > 0 > high.residual and len(history) >= least_rounds and result.spread_pct <= target_pct:
            return result

        moved = min(max(root, low.start - reach * half), high.start + reach * half)
        if moved == root:
            half = max(narrowest, min(half, abs(root - centre)) / 6)
        else:
            # a clamped step doubles its width, so a far steady state is reached in a few rounds
            half *= 2
        centre = moved
    low, high = history[-1]
    raise SearchError(f"no pair closed in {rounds} rounds: last pair from {low.start:.6g} and {high.start:.6g} "
                      f"moved {low.residual:.3g} and {high.residual:.3g}")
