# ----------------------------------------------------------------------------
# grid.py : slew and load index grids with refinement
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import numpy as np

from toniq.tables import bilinear, index_array

LOAD_SPAN     = 32        # largest load of a drive-1 cell, in units of inv_1 input cap
DEFAULT_COUNT = 7         # points per axis before refinement
AXIS_MARGIN   = 0.1       # bend estimates closer than this, in tolerances, tie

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


def _bend(points, lines, index):
    # Largest second derivative from the three-point divided differences that
    # hold the interval, as the midpoint error of a straight line over it.
    # Two points show no bend, so such an axis is split first.
    if len(points) < 3:
        return math.inf
    largest = 0.0
    for start in (index - 1, index):
        if start < 0 or start + 2 >= len(points):
            continue
        x0, x1, x2 = points[start:start + 3]
        for line in lines:
            y0, y1, y2 = line[start:start + 3]
            second = 2 * ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
            largest = max(largest, abs(second))
    return largest * (points[index + 1] - points[index]) ** 2 / 8


def _axis_order(slews, loads, values, cell, limits, counts):
    # The axis a centre bends more along, alone, or both axes on a tie
    i, j = cell
    bends = {"slew": 0.0, "load": 0.0}
    for figure, limit in limits.items():
        bends["slew"] = max(bends["slew"], _bend(slews, values[:, [j, j + 1], figure].T, i) / limit)
        bends["load"] = max(bends["load"], _bend(loads, values[[i, i + 1], :, figure], j) / limit)

    if bends["slew"] - bends["load"] > AXIS_MARGIN:
        return ("slew",)
    if bends["load"] - bends["slew"] > AXIS_MARGIN:
        return ("load",)
    return ("load", "slew") if counts["load"] < counts["slew"] else ("slew", "load")


def refine(slews, loads, measure, *, relative=0.025, absolute=1e-12,
           max_points=12, max_rounds=12):
    """Refine a slew x load grid until bilinear interpolation holds at every cell centre.

    A failing centre gets the midpoint of its interval on the axis along which
    the table bends more, estimated from the second divided differences of the
    grid values beside that interval times its width squared over 8. Estimates
    within a tenth of the tolerance count as a tie, which goes to the axis with
    fewer points and then to slew.

    A centre that bends more along a full axis gets no point on the other axis,
    because a point there cannot lower its error, and it is listed in
    unresolved with its error. On a tie neither axis is known to be the wrong
    one, so the point goes to whichever tied axis has room.
    """
    slews = [float(slew) for slew in index_array(slews, "slews")]
    loads = [float(load) for load in index_array(loads, "loads")]
    if not callable(measure):
        raise ValueError("measure is not callable")
    if not (relative >= 0 and absolute > 0):
        raise ValueError(f"need relative >= 0 and absolute > 0, got {relative}, {absolute}")
    max_points = _count(max_points)
    max_rounds = _count(max_rounds)
    if max_points < 2 or max_rounds < 1:
        raise ValueError(f"need max_points >= 2 and max_rounds >= 1, "
                         f"got {max_points}, {max_rounds}")

    axes = {"slew": slews, "load": loads}
    known = {}
    width = None
    for round_number in range(1, max_rounds + 1):

        # Grid and cell centres in one batch
        grid_points = [(slew, load) for slew in slews for load in loads]
        centres = {(i, j): ((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
                   for i in range(len(slews) - 1) for j in range(len(loads) - 1)}
        width = _measure_new(grid_points + list(centres.values()), measure, known, width)
        values = np.array([[known[(slew, load)] for load in loads] for slew in slews])

        # Direct against interpolated
        checks = []
        failures = []
        for cell, centre in centres.items():
            direct = known[centre]
            limits = {}
            worst = 0.0
            for figure in range(width):
                interpolated = bilinear(slews, loads, values[:, :, figure], *centre)
                checks.append((centre[0], centre[1], figure, float(direct[figure]), interpolated))
                error = abs(direct[figure] - interpolated)
                limit = max(relative * abs(direct[figure]), absolute)
                if error > limit:
                    limits[figure] = limit
                    worst = max(worst, error / limit)
            if limits:
                failures.append((worst, cell, limits))

        # Split intervals, worst centre first
        # Nothing is added in the last round, so the returned table always
        # matches the checks made on it.
        unresolved = []
        added = {"slew": set(), "load": set()}
        for worst, cell, limits in sorted(failures, key=lambda failure: (-failure[0], failure[1])):
            i, j = cell
            where = (f"cell slew {slews[i]:.4g}..{slews[i + 1]:.4g} s, "
                     f"load {loads[j]:.4g}..{loads[j + 1]:.4g} F: "
                     f"error {worst:.3g} x tolerance")
            if round_number == max_rounds:
                unresolved.append(f"{where} after {max_rounds} rounds")
                continue

            # An interval already split this round waits for the next check
            counts = {axis: len(points) + len(added[axis]) for axis, points in axes.items()}
            choices = _axis_order(slews, loads, values, cell, limits, counts)
            for axis in choices:
                interval = i if axis == "slew" else j
                if interval in added[axis] or counts[axis] < max_points:
                    added[axis].add(interval)
                    break
            else:
                if len(choices) == 1:
                    unresolved.append(f"{where}, bends along {choices[0]}, "
                                      f"which is full at {max_points} points")
                else:
                    unresolved.append(f"{where}, bends alike along slew and load, "
                                      f"which are full at {max_points} points")

        for axis, intervals in added.items():
            points = axes[axis]
            for interval in sorted(intervals, reverse=True):
                points.insert(interval + 1, (points[interval] + points[interval + 1]) / 2)

        if not any(added.values()):
            return Refined(np.array(slews), np.array(loads), values, checks, unresolved)
