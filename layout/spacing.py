"""High-voltage n-well spacing of design review R10, which the kit's deck does not check."""

import math
from dataclasses import dataclass

HV_WELL_SPACING = 3.0


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Box:
    name: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        corners = (self.x0, self.y0, self.x1, self.y1)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in corners):
            raise LayoutError(f"{self.name} has a corner that is not a finite number: {corners}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"{self.name} is empty or inverted: {corners}")

    def moved(self, name, dx, dy):
        return Box(name, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def distance(first, second):
    dx = max(0.0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0.0, second.y0 - first.y1, first.y0 - second.y1)
    return math.hypot(dx, dy)


def check_hv_spacing(wells, taps, minimum=HV_WELL_SPACING):
    """Stop on the first high-voltage well closer than minimum to another well or to a p+ tap."""
    wells, taps = list(wells), list(taps)
    if not wells:
        raise LayoutError("no high-voltage well to check")
    for index, well in enumerate(wells):
        for other in wells[index + 1:] + taps:
            gap = distance(well, other)
            if gap < minimum - 1e-6:
                raise LayoutError(f"{well.name} and {other.name} are {gap:.3f} um apart, "
                                  f"high-voltage wells need {minimum} um")
