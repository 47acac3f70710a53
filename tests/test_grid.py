# ----------------------------------------------------------------------------
# test_grid.py : index axes and grid refinement
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from toniq.grid import drive_of, geometric, load_axis, refine, slew_axis

C1       = 2.0e-15      # inv_1 input capacitance, F
SLEW_C1  = 1.5e-11      # inv_1 output slew at C1, s
SLEW_32  = 2.4e-10      # inv_1 output slew at 32 x C1, s

SLEWS = geometric(1e-11, 1e-9, 7)
LOADS = geometric(2e-15, 6.4e-14, 7)

# Same pattern as characterise.unresolved reads
ERROR = re.compile(r": error ([0-9.eE+-]+) x tolerance\b")


# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------

def test_geometric_ends_and_ratio():
    # Plain powers of the ratio miss 1.3e-9 in the last bit
    points = geometric(1.7e-11, 1.3e-9, 7)
    assert points[0] == 1.7e-11
    assert points[-1] == 1.3e-9
    ratios = points[1:] / points[:-1]
    assert np.allclose(ratios, ratios[0], rtol=1e-12)
    assert len(geometric(1e-11, 1.0000001e-11, 2)) == 2


@pytest.mark.parametrize("low, high, count", [
    (0.0,    1e-9,   7),
    (-1e-11, 1e-9,   7),
    (1e-9,   1e-9,   7),
    (2e-9,   1e-9,   7),
    (1e-11,  1e-9,   1),
    (1e-11,  math.nan, 7),
])
def test_geometric_rejects(low, high, count):
    with pytest.raises(ValueError):
        geometric(low, high, count)


@pytest.mark.parametrize("name, drive", [
    ("inv_1",                  1),
    ("inv_8",                  8),
    ("nand4_1",                1),
    ("sky130_fd_sc_hd__inv_8", 8),
    ("sg13g2_inv_8",           8),
])
def test_drive_of(name, drive):
    assert drive_of(name) == drive


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv", "nand4", "inv_", "sg13g2_inv_x", "inv_0", None])
def test_drive_of_rejects(name):
    with pytest.raises(ValueError, match="cell"):
        drive_of(name)


def test_axes_of_inv_1_and_inv_8():
    axes = {}
    for cell in ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_8"):
        axes[cell] = (slew_axis(SLEW_C1, SLEW_32), load_axis(C1, drive_of(cell)))
    small_slews, small_loads = axes["sky130_fd_sc_hd__inv_1"]
    large_slews, large_loads = axes["sky130_fd_sc_hd__inv_8"]

    assert np.array_equal(small_slews, large_slews)
    assert (small_slews[0], small_slews[-1]) == (SLEW_C1, SLEW_32)
    assert small_loads[0] == large_loads[0] == C1
    assert small_loads[-1] == pytest.approx(32 * C1, rel=1e-15, abs=0)
    assert large_loads[-1] == pytest.approx(256 * C1, rel=1e-15, abs=0)


# ----------------------------------------------------------------------------
# Refinement benches
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, points):
        self.calls.extend(points)
        return [np.array(self.function(slew, load)) for slew, load in points]


def plane(slew, load):
    delay = 2e-11 + 0.4 * slew + 3e3 * load + 1e13 * slew * load
    transition = 1e-11 + 0.8 * slew + 5e3 * load + 2e13 * slew * load
    return [delay, transition]


def centre_of(cell, slews=SLEWS, loads=LOADS):
    i, j = cell
    return (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2


def pyramid(slew, load, cell, height, slews=SLEWS):
    # Bump inside one cell, zero on its edges so the grid never sees it
    i, j = cell
    slew_half = (slews[i + 1] - slews[i]) / 2
    load_half = (LOADS[j + 1] - LOADS[j]) / 2
    slew_part = max(0.0, 1 - abs(slew - slews[i] - slew_half) / slew_half)
    load_part = max(0.0, 1 - abs(load - LOADS[j] - load_half) / load_half)
    return height * slew_part * load_part


def past(score, cell, slews=SLEWS, loads=LOADS, relative=0.025):
    # Error at the centre of a cell that fails by score x the relative tolerance
    base = plane(*centre_of(cell, slews, loads))[0]
    return score * relative * base / (1 - score * relative)


def bumped(*bumps, slews=SLEWS):
    def function(slew, load):
        delay, transition = plane(slew, load)
        return [delay + sum(pyramid(slew, load, cell, height, slews) for cell, height in bumps),
                transition]
    return function


def curve(points, interval, height):
    # Parabola over one interval, zero below and straight above, so only that
    # interval bends and the grid values show it. Its centre error is height/4.
    lower, upper = points[interval], points[interval + 1]
    width = upper - lower

    def function(x):
        if x <= lower:
            return 0.0
        if x <= upper:
            return height * ((x - lower) / width) ** 2
        return height * (1 + 2 * (x - upper) / width)
    return function


def stepped(axis, points=None):
    # Step inside interval 3, which every split keeps inside one interval
    points = (SLEWS if axis == "slew" else LOADS) if points is None else points
    edge = 1.3 * points[3]

    def function(slew, load):
        delay, transition = plane(slew, load)
        return [delay + (5e-10 if (slew if axis == "slew" else load) > edge else 0.0), transition]
    return function


def errors(entries):
    found = [ERROR.search(entry) for entry in entries]
    assert all(found), entries
    return [float(match[1]) for match in found]


# ----------------------------------------------------------------------------
# Refinement rule
# ----------------------------------------------------------------------------

def test_refine_plane_adds_nothing():
    bench = Bench(plane)
    result = refine(SLEWS, LOADS, bench)
    assert np.array_equal(result.slews, SLEWS)
    assert np.array_equal(result.loads, LOADS)
    assert result.values.shape == (7, 7, 2)
    assert result.unresolved == []
    assert len(bench.calls) == 49 + 36
    assert len(result.checks) == 36 * 2
    assert all(abs(direct - interpolated) < 1e-12 * abs(direct)
               for _, _, _, direct, interpolated in result.checks)


@pytest.mark.parametrize("cell, height, settings, added", [
    ((2, 3), past(0.99, (2, 3)), {},                                False),
    ((2, 3), past(1.01, (2, 3)), {},                                True),
    ((2, 3), past(1.01, (2, 3)), {"absolute": 1e-10},               False),
    ((0, 0), 0.99e-12,           {},                                False),
    ((0, 0), 1.01e-12,           {},                                True),
    ((0, 0), 1.01e-12,           {"relative": 0.05},                False),
    ((2, 3), 0.99e-11,           {"relative": 0.0, "absolute": 1e-11}, False),
    ((2, 3), 1.01e-11,           {"relative": 0.0, "absolute": 1e-11}, True),
])
def test_refine_centre_at_the_tolerance(cell, height, settings, added):
    # 2.5 % of the direct value is above 1 ps at cell (2, 3) and below it at (0, 0)
    direct = plane(*centre_of(cell))[0] + height
    assert (0.025 * direct > 1e-12) == (cell == (2, 3))

    bench = Bench(bumped((cell, height)))
    result = refine(SLEWS, LOADS, bench, **settings)
    slew_middle, load_middle = centre_of(cell)
    assert len(result.slews) + len(result.loads) == 14 + added
    assert set(result.slews) | set(result.loads) <= {*SLEWS, *LOADS, slew_middle, load_middle}
    assert result.unresolved == []
    assert len(result.checks) == (len(result.slews) - 1) * (len(result.loads) - 1) * 2
    assert len(bench.calls) == len(set(bench.calls))


@pytest.mark.parametrize("axis, interval", [
    ("slew", 0), ("slew", 2), ("slew", 6), ("load", 0), ("load", 2), ("load", 6),
])
def test_refine_splits_the_axis_that_bends(axis, interval):
    # The bent axis starts with one point more, so a tie would pick the other.
    # Intervals 0 and 6 are the ends. The bent axis has room for one point,
    # so the other failing cells of that interval must wait for it.
    slews = geometric(1e-11, 1e-9, 8) if axis == "slew" else SLEWS
    loads = geometric(2e-15, 6.4e-14, 8) if axis == "load" else LOADS
    points, other = (slews, loads) if axis == "slew" else (loads, slews)
    worst = (interval, 0) if axis == "slew" else (0, interval)
    bend = curve(points, interval, 4 * past(1.6, worst, slews, loads))

    def bent(slew, load):
        delay, transition = plane(slew, load)
        return [delay + bend(slew if axis == "slew" else load), transition]

    bench = Bench(bent)
    result = refine(slews, loads, bench, max_points=9)
    refined, kept = (result.slews, result.loads) if axis == "slew" else (result.loads, result.slews)
    assert refined.tolist() == sorted([*points, (points[interval] + points[interval + 1]) / 2])
    assert np.array_equal(kept, other)
    assert result.unresolved == []
    assert len(bench.calls) == len(set(bench.calls))


@pytest.mark.parametrize("axis, slew_error, load_error", [
    ("slew", 0.8, 0.45),
    ("load", 0.45, 0.8),
])
def test_refine_unequal_bends_in_one_cell(axis, slew_error, load_error):
    # Each bend alone passes and only cell (3, 2) holds both. The axis that
    # should win starts with one point more, so a tie would pick the other.
    tolerance = 1e-12
    slews = geometric(1e-11, 1e-9, 8 if axis == "slew" else 7)
    loads = geometric(2e-15, 6.4e-14, 8 if axis == "load" else 7)
    slew_bend = curve(slews, 3, 4 * slew_error * tolerance)
    load_bend = curve(loads, 2, 4 * load_error * tolerance)

    def bent(slew, load):
        delay, transition = plane(slew, load)
        return [delay + slew_bend(slew) + load_bend(load), transition]

    result = refine(slews, loads, Bench(bent), relative=0.0, absolute=tolerance)
    if axis == "slew":
        assert result.slews.tolist() == sorted([*slews, (slews[3] + slews[4]) / 2])
        assert np.array_equal(result.loads, loads)
    else:
        assert result.loads.tolist() == sorted([*loads, (loads[2] + loads[3]) / 2])
        assert np.array_equal(result.slews, slews)
    assert result.unresolved == []


# ----------------------------------------------------------------------------
# Limits of refinement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, last, split", [(1.3, 1.6, 1), (1.6, 1.3, 0)])
def test_refine_tie_splits_worst_cell_first(first, last, split):
    # The bumps are invisible to the grid, so both cells tie. Slews are full
    # and loads have room for one point, which the worse cell takes.
    slews = geometric(1e-11, 1e-9, 8)
    cells = [(1, 1), (5, 4)]
    bench = Bench(bumped((cells[0], past(first, cells[0], slews)),
                         (cells[1], past(last, cells[1], slews)), slews=slews))
    result = refine(slews, LOADS, bench, max_points=8)
    j = cells[split][1]
    other_i, other_j = cells[1 - split]
    assert np.array_equal(result.slews, slews)
    assert result.loads.tolist() == sorted([*LOADS, (LOADS[j] + LOADS[j + 1]) / 2])
    assert len(result.unresolved) == 1
    assert result.unresolved[0].startswith(f"cell slew {slews[other_i]:.4g}..{slews[other_i + 1]:.4g} s, "
                                           f"load {LOADS[other_j]:.4g}..{LOADS[other_j + 1]:.4g} F")
    assert result.unresolved[0].endswith(", bends alike along slew and load, which are full at 8 points")
    assert errors(result.unresolved) == [pytest.approx(min(first, last), rel=2e-3)]


@pytest.mark.parametrize("first, last, split", [(1.3, 1.6, 4), (1.6, 1.3, 1)])
def test_refine_bend_splits_worst_interval_first(first, last, split):
    # Slews have room for one point, so the worse slew interval takes it and
    # the other keeps its six cells unresolved, with no load point
    tolerance = 1e-12
    bends = [curve(SLEWS, 1, 4 * first * tolerance), curve(SLEWS, 4, 4 * last * tolerance)]

    def bent(slew, load):
        delay, transition = plane(slew, load)
        return [delay + sum(bend(slew) for bend in bends), transition]

    bench = Bench(bent)
    result = refine(SLEWS, LOADS, bench, relative=0.0, absolute=tolerance, max_points=8)
    other = 5 - split
    assert result.slews.tolist() == sorted([*SLEWS, (SLEWS[split] + SLEWS[split + 1]) / 2])
    assert np.array_equal(result.loads, LOADS)
    assert len(result.unresolved) == 6
    assert all(entry.startswith(f"cell slew {SLEWS[other]:.4g}..{SLEWS[other + 1]:.4g} s, ")
               for entry in result.unresolved)
    assert all(entry.endswith(", bends along slew, which is full at 8 points") for entry in result.unresolved)
    assert errors(result.unresolved) == [pytest.approx(min(first, last), rel=1e-6)] * 6
    assert len(bench.calls) == len(set(bench.calls))


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_refine_full_axis_gives_no_point_to_the_other(axis):
    # A step along one axis never passes. Once that axis is full its failing
    # centres stay listed, because a point on the other axis cannot help them.
    bench = Bench(stepped(axis))
    result = refine(SLEWS, LOADS, bench, max_points=10)
    bent, other, start = ((result.slews, result.loads, LOADS) if axis == "slew"
                          else (result.loads, result.slews, SLEWS))
    assert len(bent) == 10
    assert np.array_equal(other, start)
    assert len(result.unresolved) == 6
    assert all(entry.endswith(f", bends along {axis}, which is full at 10 points")
               for entry in result.unresolved)
    assert all(error > 1 for error in errors(result.unresolved))
    assert len(bench.calls) == len(set(bench.calls))


def wavy(slew, load):
    # Bends along both axes in every cell
    delay, transition = plane(slew, load)
    return [delay * (1 + 0.5 * math.sin(slew / 6e-11) * math.cos(load / 4e-15)), transition]


@pytest.mark.parametrize("max_points", [7, 8, 10, 12])
def test_refine_keeps_the_axis_cap(max_points):
    result = refine(SLEWS, LOADS, Bench(wavy), max_points=max_points, max_rounds=30)
    assert len(result.slews) <= max_points
    assert len(result.loads) <= max_points
    assert result.unresolved
    assert all(re.search(rf"full at {max_points} points$", entry) for entry in result.unresolved)
    assert all(error > 1 for error in errors(result.unresolved))


def test_refine_stops_at_max_rounds():
    result = refine(SLEWS, LOADS, Bench(stepped("slew")), max_rounds=2)
    assert (len(result.slews), len(result.loads)) == (8, 7)
    assert len(result.unresolved) == 6
    assert all(entry.endswith(" after 2 rounds") for entry in result.unresolved)
    assert all(error > 1 for error in errors(result.unresolved))


# ----------------------------------------------------------------------------
# Bad settings and results
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("settings", [
    {"relative": -0.01},
    {"absolute": 0.0},
    {"max_points": 1},
    {"max_points": 7.5},
    {"max_rounds": 0},
])
def test_refine_rejects_settings(settings):
    with pytest.raises(ValueError):
        refine(SLEWS, LOADS, Bench(plane), **settings)


def test_refine_rejects_a_measure_that_is_not_callable():
    with pytest.raises(ValueError, match="not callable"):
        refine(SLEWS, LOADS, None)


def garbled(kind):
    def measure(points):
        results = [np.array(plane(slew, load)) for slew, load in points]
        where = points.index((SLEWS[2], LOADS[3])) if (SLEWS[2], LOADS[3]) in points else None
        if kind == "nan" and where is not None:
            results[where][1] = math.nan
        if kind == "short" and where is not None:
            results[where] = results[where][:1]
        if kind == "missing":
            results.pop()
        return results
    return measure


@pytest.mark.parametrize("kind, point", [
    ("nan",     (SLEWS[2], LOADS[3])),
    ("short",   (SLEWS[2], LOADS[3])),
    ("missing", centre_of((5, 5))),        # last of the first batch
])
def test_refine_rejects_garbled_measure(kind, point):
    with pytest.raises(ValueError, match=re.escape(f"slew {point[0]:.4g} s, load {point[1]:.4g} F")):
        refine(SLEWS, LOADS, garbled(kind))
