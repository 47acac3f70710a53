# ----------------------------------------------------------------------------
# test_grid.py : index axes, clipping and grid refinement
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from toniq.grid import clip, drive_of, geometric, load_axis, refine, slew_axis

C1       = 2.0e-15      # inv_1 input capacitance, F
SLEW_C1  = 1.5e-11      # inv_1 output slew at C1, s
SLEW_32  = 2.4e-10      # inv_1 output slew at 32 x C1, s

SLEWS = geometric(1e-11, 1e-9, 7)
LOADS = geometric(2e-15, 6.4e-14, 7)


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


@pytest.mark.parametrize("low, high, expected", [
    (5e-12, 2e-10, (1e-11, 2e-10)),     # upper end clipped
    (3e-11, 5e-9,  (3e-11, 1e-9)),      # lower end clipped
    (1e-12, 5e-9,  (1e-11, 1e-9)),      # kit range wider than the grid
])
def test_clip(low, high, expected):
    clipped = clip(SLEWS, low, high)
    assert np.array_equal(clipped, geometric(*expected, 7))


@pytest.mark.parametrize("low, high", [(1.1e-9, 5e-9), (1e-12, 0.9e-11), (2e-10, 1e-10)])
def test_clip_rejects_empty_range(low, high):
    with pytest.raises(ValueError):
        clip(SLEWS, low, high)


@pytest.mark.parametrize("name, drive", [
    ("inv_1",                  1),
    ("inv_8",                  8),
    ("nand4_1",                1),
    ("sky130_fd_sc_hd__inv_8", 8),
    ("sg13g2_inv_8",           8),
])
def test_drive_of(name, drive):
    assert drive_of(name) == drive


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv", "nand4", "inv_", "sg13g2_inv_x"])
def test_drive_of_rejects(name):
    with pytest.raises(ValueError):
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
# Refinement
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


def tent(slew, interval, score, relative=0.025):
    # Height of a tent inside one slew interval whose midpoint check fails by
    # score times the relative tolerance. The ends stay on the plane.
    lower, upper = SLEWS[interval], SLEWS[interval + 1]
    middle = (lower + upper) / 2
    base = plane(middle, LOADS[-1])[0]
    height = score * relative * base / (1 - score * relative)
    return height * max(0.0, 1 - abs(slew - middle) / (middle - lower))


def test_refine_plane_adds_nothing():
    bench = Bench(plane)
    result = refine(SLEWS, LOADS, bench)
    assert np.array_equal(result.slews, SLEWS)
    assert np.array_equal(result.loads, LOADS)
    assert result.values.shape == (7, 7, 2)
    assert result.unresolved == []
    assert len(result.checks) == (6 + 6) * 2
    assert all(abs(direct - interpolated) < 1e-12 * abs(direct)
               for _, _, _, direct, interpolated in result.checks)


@pytest.mark.parametrize("score, absolute, added", [
    (0.9, 1e-12, False),
    (1.1, 1e-12, True),
    (1.1, 1e-9,  False),     # relative fails, absolute passes
])
def test_refine_bend_in_last_slew_interval(score, absolute, added):
    def bent(slew, load):
        delay, transition = plane(slew, load)
        return [delay + tent(slew, 5, score), transition]

    bench = Bench(bent)
    result = refine(SLEWS, LOADS, bench, absolute=absolute)
    middle = (SLEWS[5] + SLEWS[6]) / 2
    expected = sorted([*SLEWS, middle]) if added else list(SLEWS)
    assert result.slews.tolist() == expected
    assert np.array_equal(result.loads, LOADS)
    assert result.unresolved == []
    assert len(bench.calls) == len(set(bench.calls))
    assert result.values[list(result.slews).index(SLEWS[6]), -1, 0] == bent(SLEWS[6], LOADS[-1])[0]


@pytest.mark.parametrize("first, last, split", [(3.0, 6.0, 5), (6.0, 3.0, 0)])
def test_refine_splits_worst_interval_first(first, last, split):
    def bent(slew, load):
        delay, transition = plane(slew, load)
        return [delay + tent(slew, 0, first) + tent(slew, 5, last), transition]

    result = refine(SLEWS, LOADS, Bench(bent), max_points=8)
    assert (SLEWS[split] + SLEWS[split + 1]) / 2 in result.slews.tolist()
    assert len(result.slews) == 8
    assert len(result.unresolved) == 1
    assert "axis full" in result.unresolved[0]


def stepped(slew, load):
    delay, transition = plane(slew, load)
    return [delay + (5e-10 if slew > 1.37 * SLEWS[3] else 0.0), transition]


def test_refine_stops_at_max_points():
    result = refine(SLEWS, LOADS, Bench(stepped), max_points=10)
    assert len(result.slews) == 10
    assert len(result.unresolved) == 1
    assert "axis full at 10 points" in result.unresolved[0]


def test_refine_stops_at_max_rounds():
    result = refine(SLEWS, LOADS, Bench(stepped), max_rounds=2)
    assert len(result.slews) == 8
    assert len(result.unresolved) == 1
    assert "after 2 rounds" in result.unresolved[0]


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


@pytest.mark.parametrize("kind", ["nan", "short", "missing"])
def test_refine_rejects_garbled_measure(kind):
    with pytest.raises(ValueError, match="slew .* s, load .* F"):
        refine(SLEWS, LOADS, garbled(kind))
