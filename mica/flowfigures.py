"""Figures of the sequencer's OpenROAD run: slack at each corner, route violations, cells and CPU."""

import argparse
import json
import math
import re
import sys

SLACK = re.compile(r"^slack (corner|max|min) (\S+)\s*$", re.M)
CELLS = re.compile(r"^cells (\S+)\s*$", re.M)
TIMES = re.compile(r"^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$")
ROUTE_KEY = "detailedroute__route__drc_errors"

# worst_slack reports an unconstrained design as about 1e30
LARGEST_SLACK_NS = 1e6


def corner_slack(text, corner):
    """(setup, hold) worst slack in ns from one corner's session log."""
    lines = SLACK.findall(text)
    kinds = [kind for kind, _ in lines]
    if kinds != ["corner", "max", "min"]:
        raise ValueError(f"{corner}: expected corner, max and min slack lines in that order, got {kinds}")
    if lines[0][1] != corner:
        raise ValueError(f"log is of corner {lines[0][1]}, not {corner}")

    slacks = []
    for kind, value in lines[1:]:
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"{corner}: garbled {kind} slack {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
            raise ValueError(f"{corner}: {kind} slack {value} means no constrained path")
        slacks.append(slack)
    return tuple(slacks)


def cell_count(text):
    found = CELLS.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one cells line, got {len(found)}")
    if not found[0].isdigit() or int(found[0]) == 0:
        raise ValueError(f"garbled cell count {found[0]!r}")
    return int(found[0])


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON: {error}") from None
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"no valid {ROUTE_KEY} in the route metrics")
    return value


def cpu_seconds(text):
    """User and system time of a shell and its children, summed from the output of bash `times`."""
    rows = text.strip().splitlines()
    if len(rows) != 2:
        raise ValueError(f"expected two lines from times, got {len(rows)}")
    total = 0.0
    for row in rows:
        match = TIMES.match(row.strip())
        if not match:
            raise ValueError(f"garbled times line {row!r}")
        user_minutes, user_seconds, system_minutes, system_seconds = match.groups()
        total += 60 * int(user_minutes) + float(user_seconds) + 60 * int(system_minutes) + float(system_seconds)
    return total


def figures(slow_text, fast_text, route_text, times_text):
    setup_slow, hold_slow = corner_slack(slow_text, "slow")
    setup_fast, hold_fast = corner_slack(fast_text, "fast")
    return [
        ("setup_slack_slow_ns", f"{setup_slow:.4f}"),
        ("hold_slack_slow_ns", f"{hold_slow:.4f}"),
        ("setup_slack_fast_ns", f"{setup_fast:.4f}"),
        ("hold_slack_fast_ns", f"{hold_fast:.4f}"),
        ("route_violations", str(route_violations(route_text))),
        ("cells", str(cell_count(slow_text))),
        ("cpu_s", f"{cpu_seconds(times_text):.1f}"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="slack log of the slow corner")
    parser.add_argument("--fast", required=True, help="slack log of the fast corner")
    parser.add_argument("--route", required=True, help="5_2_route.json")
    parser.add_argument("--times", required=True, help="output of bash times")
    args = parser.parse_args(argv)

    try:
        texts = []
        for path in (args.slow, args.fast, args.route, args.times):
            with open(path, encoding="utf-8", errors="replace") as handle:
                texts.append(handle.read())
        rows = figures(*texts)
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1

    for name, value in rows:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
