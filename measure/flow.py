"""Slack, size and route figures of the sequencer's ORFS run."""

import argparse
import math
import re
import sys

from measure.spice import MeasureError, run_cli

_SLACK = re.compile(r"worst slack (max|min) ([+-]?\d+(?:\.\d+)?)")
_CELLS = re.compile(r"placed cells (\d+) (\d+(?:\.\d+)?) um2")
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ROUTED = "[INFO DRT-0198] Complete detail routing."
_TROUBLE = re.compile(r"warning|error", re.IGNORECASE)


def _lines(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")
    return lines


def _only(path, found, what):
    if not found:
        raise MeasureError(f"{path}: no {what}")
    if len(found) > 1:
        raise MeasureError(f"{path}: {len(found)} lines of {what}")
    return found[0]


def corner_timing(path):
    """Setup slack, hold slack (ns), cell count and cell area (um2, fillers left out) of one corner.

    The log must hold no warning or error, because a missing clock, an unread parasitic file
    or an unconstrained endpoint would make its slack look better than it is.
    """
    lines = _lines(path)
    for number, line in enumerate(lines, 1):
        if _TROUBLE.search(line):
            raise MeasureError(f"{path}:{number}: {line.strip()}")

    slacks = {"max": [], "min": []}
    cells = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("worst slack"):
            match = _SLACK.fullmatch(text)
            if not match:
                raise MeasureError(f"{path}:{number}: unparsed slack line {text!r}")
            slacks[match.group(1)].append(float(match.group(2)))
        elif text.startswith("placed cells"):
            match = _CELLS.fullmatch(text)
            if not match:
                raise MeasureError(f"{path}:{number}: unparsed cell line {text!r}")
            cells.append((int(match.group(1)), float(match.group(2))))

    setup = _only(path, slacks["max"], "setup slack")
    hold = _only(path, slacks["min"], "hold slack")
    count, area = _only(path, cells, "cell count")
    return setup, hold, count, area


def route_violations(path):
    """Violations that the detailed router counted after its last iteration."""
    lines = _lines(path)
    ends = [index for index, line in enumerate(lines) if line.strip() == _ROUTED]
    if len(ends) != 1:
        raise MeasureError(f"{path}: {len(ends)} ends of detailed routing, expected 1")

    counts = []
    for number, line in enumerate(lines[:ends[0]], 1):
        if "DRT-0199" in line:
            match = _VIOLATIONS.fullmatch(line.strip())
            if not match:
                raise MeasureError(f"{path}:{number}: unparsed violation line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise MeasureError(f"{path}: no violation count before the end of detailed routing")
    return counts[-1]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow")
    parser.add_argument("--timing", nargs="+", required=True, help="one timing log per corner")
    parser.add_argument("--route", required=True, help="log of the detailed router")
    args = parser.parse_args(argv)

    corners = [corner_timing(path) for path in args.timing]
    sizes = {(count, area) for _, _, count, area in corners}
    if len(sizes) != 1:
        raise MeasureError(f"the timing logs disagree on the cells: {sorted(sizes)}")
    count, area = sizes.pop()
    setup = min(corner[0] for corner in corners)
    hold = min(corner[1] for corner in corners)
    if not (math.isfinite(setup) and math.isfinite(hold)):
        raise MeasureError(f"slack is not finite: setup {setup}, hold {hold}")

    return [
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"route_violations = {route_violations(args.route)}",
        f"cell_count = {count}",
        f"cell_area_um2 = {area:.2f}",
    ]


if __name__ == "__main__":
    sys.exit(run_cli(main, "measure.flow"))
