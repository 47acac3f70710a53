# ----------------------------------------------------------------------------
# test_tables.py : bilinear lookup and interval selection
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from toniq.tables import bilinear, interval

INDEX_1 = np.array([0.1, 0.4, 1.0])
INDEX_2 = np.array([0.2, 0.5, 1.5, 3.0])
LONG_1 = np.array([0.1, 0.4, 1.0, 1.6])


def plane(x, y):
    return 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y


def curved(x, y):
    return math.exp(x) * (1.0 + y * y)


def table_of(function, index_1=INDEX_1):
    return np.array([[function(x, y) for y in INDEX_2] for x in index_1])


ONE_NAN = table_of(plane)
ONE_NAN[2, 3] = math.nan


@pytest.mark.parametrize("values", [table_of(plane), table_of(curved), table_of(curved, LONG_1)])
def test_corners_differ(values):
    assert len(np.unique(values)) == values.size


@pytest.mark.parametrize("x, y", [
    (0.25, 0.9),      # inside, off the grid on both axes
    (0.7,  2.2),      # last interval of both axes
    (0.4,  1.5),      # grid point
    (1.6,  4.0),      # beyond the last point
    (0.0,  0.05),     # below the first point
])
def test_bilinear_reproduces_plane(x, y):
    assert bilinear(INDEX_1, INDEX_2, table_of(plane), x, y) == pytest.approx(plane(x, y), rel=1e-12)


def cell_formula(index_1, i, j, x, y):
    """Bilinear interpolation of the curved function written out on cell (i, j)."""
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = INDEX_2[j], INDEX_2[j + 1]
    return (curved(x0, y0) * (x1 - x) * (y1 - y)
            + curved(x1, y0) * (x - x0) * (y1 - y)
            + curved(x0, y1) * (x1 - x) * (y - y0)
            + curved(x1, y1) * (x - x0) * (y - y0)) / ((x1 - x0) * (y1 - y0))


def neighbours(index_1, i, j):
    return [(a, b) for a, b in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1))
            if 0 <= a < len(index_1) - 1 and 0 <= b < len(INDEX_2) - 1]


@pytest.mark.parametrize("index_1, x, y, i, j", [
    (INDEX_1, 0.7,  2.2, 1, 2),     # last cell
    (INDEX_1, 0.2,  0.3, 0, 0),     # first cell
    (INDEX_1, 1.3,  2.2, 1, 2),     # extrapolated along index_1
    (INDEX_1, 0.25, 0.9, 0, 1),     # interior along index_2
    (LONG_1,  0.7,  0.9, 1, 1),     # interior along both
])
def test_bilinear_matches_cell_formula(index_1, x, y, i, j):
    got = bilinear(index_1, INDEX_2, table_of(curved, index_1), x, y)
    assert got == pytest.approx(cell_formula(index_1, i, j, x, y), rel=1e-12)
    assert got != pytest.approx(curved(x, y), rel=1e-3)

    # A neighbouring cell must give a clearly different value, or a wrong interval would pass
    for wrong in neighbours(index_1, i, j):
        assert got != pytest.approx(cell_formula(index_1, *wrong, x, y), rel=1e-2), wrong


@pytest.mark.parametrize("x, lower", [(-5.0, 0), (0.1, 0), (0.39, 0), (0.4, 1), (1.0, 1), (9.0, 1)])
def test_interval(x, lower):
    assert interval(INDEX_1, x) == lower


@pytest.mark.parametrize("index_1, index_2, values, x", [
    ([0.1, 0.1, 1.0],  INDEX_2,    np.ones((3, 4)),        0.5),
    ([1.0, 0.4, 0.1],  INDEX_2,    np.ones((3, 4)),        0.5),
    ([0.1],            INDEX_2,    np.ones((1, 4)),        0.5),
    (INDEX_1,          INDEX_2,    np.ones((4, 3)),        0.5),
    (INDEX_1,          INDEX_2,    np.ones((3, 3)),        0.5),
    (INDEX_1,          INDEX_2,    ONE_NAN,                0.5),
    (INDEX_1,          INDEX_2,    np.ones((3, 4)),        math.nan),
])
def test_bilinear_rejects(index_1, index_2, values, x):
    with pytest.raises(ValueError):
        bilinear(index_1, index_2, values, x, 1.0)
