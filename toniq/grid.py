# ----------------------------------------------------------------------------
# grid.py : slew and load index grids with refinement
# ----------------------------------------------------------------------------

import bisect
import math
import re
from dataclasses import dataclass

import numpy as np

from toniq.tables import bilinear, index_array

LOAD_SPAN     = 32        # largest load of a drive-1 cell, in units of inv_1 input cap
DEFAULT_COUNT = 7         # points per axis before refinement

_DRIVE_SUFFIX = re.compile(r"_(\d+)$")


# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------

def _count(count):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"point count must be an integer, got {count!r}")
    return int(count)


def geometric(low, high, count):
    count = _count(count)
    low = float(low)
    high = float(high)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise ValueError(f"range {low}..{high} is not finite")
    if low <= 0:
        raise ValueError(f"geometric range must start above zero, got {low}")
    if high <= low:
        raise ValueError(f"geometric range {low}..{high} is empty")
    if count < 2:
        raise ValueError(f"geometric range needs at least 2 points, got {count}")

    points = low * (high / low) ** (np.arange(count) / (count - 1))
    points[0] = low
    points[-1] = high
    if np.any(np.diff(points) <= 0):
        raise ValueError(f"range {low}..{high} is too narrow for {count} distinct points")
    return points


def clip(points, low, high):
    grid = index_array(points, "points")
    low = float(low)
    high = float(high)
    if not low < high:
        raise ValueError(f"clip range {low}..{high} is empty")
    if low > grid[-1] or high < grid[0]:
        raise ValueError(f"clip range {low:.4g}..{high:.4g} misses the grid "
                         f"{grid[0]:.4g}..{grid[-1]:.4g}")
    return geometric(max(grid[0], low), min(grid[-1], high), grid.size)


def drive_of(cell_name):
    if not isinstance(cell_name, str):
        raise ValueError(f"cell name must be a string, got {cell_name!r}")
    match = _DRIVE_SUFFIX.search(cell_name)
    if match is None:
        raise ValueError(f"cell {cell_name!r} has no drive-strength suffix")
    drive = int(match.group(1))
    if drive < 1:
        raise ValueError(f"cell {cell_name!r} has drive strength {drive}")
    return drive


def load_axis(c1, drive, count=DEFAULT_COUNT):
    drive = _count(drive)
    if drive < 1:
        raise ValueError(f"drive strength must be at least 1, got {drive}")
    return geometric(c1, LOAD_SPAN * float(c1) * drive, count)


def slew_axis(slew_at_c1, slew_at_32c1, count=DEFAULT_COUNT):
    return geometric(slew_at_c1, slew_at_32c1, count)


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------

@dataclass
class Refined:
    slews:      np.ndarray
    loads:      np.ndarray
    values:     np.ndarray
    checks:     list
    unresolved: list


def _where(point):
    return f"slew {point[0]:.4g} s, load {point[1]:.4g} F"


def _measure_new(points, measure, known, width):
    pending = [point for point in dict.fromkeys(points) if point not in known]
    if not pending:
        return width

    returned = measure(pending)
    try:
        results = list(returned)
    except TypeError as error:
        raise ValueError(f"measure returned no result list for {len(pending)} points "
                         f"from {_where(pending[0])}") from error
    if len(results) != len(pending):
        first = pending[min(len(results), len(pending) - 1)]
        raise ValueError(f"measure returned {len(results)} results for {len(pending)} "
                         f"points, first unmatched at {_where(first)}")

    for point, result in zip(pending, results):
        figures = np.asarray(result, dtype=float)
        if figures.ndim != 1 or figures.size == 0:
            raise ValueError(f"measure returned shape {figures.shape} at {_where(point)}")
        if width is None:
            width = figures.size
        if figures.size != width:
            raise ValueError(f"measure returned {figures.size} figures at {_where(point)}, "
                             f"{width} elsewhere")
        if not np.all(np.isfinite(figures)):
            raise ValueError(f"measure returned {figures.tolist()} at {_where(point)}")
        known[point] = figures
    return width


def refine(slews, loads, measure, *, relative=0.025, absolute=1e-12,
           max_points=12, max_rounds=12):
    slews = [float(slew) for slew in index_array(slews, "slews")]
    loads = [float(load) for load in index_array(loads, "loads")]
    if not callable(measure):
        raise ValueError("measure is not callable")
    if not (relative >= 0 and absolute >= 0):
        raise ValueError(f"tolerances must not be negative, got {relative}, {absolute}")
    max_points = _count(max_points)
    max_rounds = _count(max_rounds)
    if max_points < 2 or max_rounds < 1:
        raise ValueError(f"need max_points >= 2 and max_rounds >= 1, "
                         f"got {max_points}, {max_rounds}")

    known = {}
    width = None
    for round_number in range(1, max_rounds + 1):

        # Midpoints of the largest-load row and the largest-slew column
        probes = []
        for lower, upper in zip(slews, slews[1:]):
            probes.append(("slew", lower, upper, ((lower + upper) / 2, loads[-1])))
        for lower, upper in zip(loads, loads[1:]):
            probes.append(("load", lower, upper, (slews[-1], (lower + upper) / 2)))

        # Grid and probes in one batch
        grid_points = [(slew, load) for slew in slews for load in loads]
        width = _measure_new(grid_points + [probe[3] for probe in probes],
                             measure, known, width)
        values = np.array([[known[(slew, load)] for load in loads] for slew in slews])

        # Direct against interpolated
        checks = []
        failures = []
        for axis, lower, upper, point in probes:
            direct = known[point]
            worst = 0.0
            for figure in range(width):
                interpolated = bilinear(slews, loads, values[:, :, figure], *point)
                checks.append((point[0], point[1], figure, float(direct[figure]), interpolated))
                error = abs(direct[figure] - interpolated)
                limit = max(relative * abs(direct[figure]), absolute)
                if error > limit:
                    worst = max(worst, error / limit if limit > 0 else math.inf)
            if worst > 0:
                failures.append((worst, axis, lower, upper, point))

        # Split failing intervals, worst first
        # Nothing is added in the last round, so the returned table always
        # matches the checks made on it.
        unresolved = []
        added = False
        for worst, axis, lower, upper, point in sorted(failures, reverse=True):
            grid = slews if axis == "slew" else loads
            unit = "s" if axis == "slew" else "F"
            where = f"{axis} interval {lower:.4g}..{upper:.4g} {unit} at {_where(point)}"
            if round_number == max_rounds:
                unresolved.append(f"{where}: error {worst:.3g} x tolerance "
                                  f"after {max_rounds} rounds")
            elif len(grid) >= max_points:
                unresolved.append(f"{where}: error {worst:.3g} x tolerance "
                                  f"with {axis} axis full at {max_points} points")
            else:
                bisect.insort(grid, point[0] if axis == "slew" else point[1])
                added = True

        if not added:
            return Refined(np.array(slews), np.array(loads), values, checks, unresolved)
