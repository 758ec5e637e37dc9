#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# inl.py  best-fit INL of the inl testbench
# ---------------------------------------------------------------------------
"""Read the inl_point lines of an inl run and print the INL and swing of each range.

Each line is `inl_point RANGE LEVEL STEP OUTPUT` (volts). The INL of a range
is the largest distance of its points from their least-squares line, in
percent of the 0.5 V full-scale output swing. The swing is the top level's
output less the dark level's.
"""

import os
import pathlib
import sys

RANGES = ("x1", "x4")
LEVELS = 9
FULL_SCALE_V = 0.5


class InlError(ValueError):
    pass


def parse_points(text):
    points = {name: {} for name in RANGES}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "inl_point":
            continue
        if len(fields) != 5 or fields[1] not in points:
            raise InlError(f"garbled line: {line!r}")
        try:
            level = int(fields[2])
            step, output = float(fields[3]), float(fields[4])
        except ValueError as error:
            raise InlError(f"garbled line: {line!r}") from error
        if level in points[fields[1]]:
            raise InlError(f"level {level} of {fields[1]} appears twice")
        points[fields[1]][level] = (step, output)
    for name, levels in points.items():
        if sorted(levels) != list(range(LEVELS)):
            raise InlError(f"{name} has levels {sorted(levels)}, expected 0 to {LEVELS - 1}")
    return {name: [levels[k] for k in range(LEVELS)] for name, levels in points.items()}


def best_fit(points):
    """Slope and offset of the least-squares line through (step, output)."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise InlError("the column steps do not spread")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def inl_pct(points):
    slope, offset = best_fit(points)
    worst = max(abs(y - (offset + slope * x)) for x, y in points)
    return 100 * worst / FULL_SCALE_V


def swing_v(points):
    return points[-1][1] - points[0][1]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("inl: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    log = pathlib.Path(folder) / "run.log"
    try:
        points = parse_points(log.read_text())
    except (OSError, InlError) as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    for name in RANGES:
        print(f"{name}_pct = {inl_pct(points[name]):.4f}")
        print(f"{name}_swing_v = {swing_v(points[name]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
