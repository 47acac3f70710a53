# ----------------------------------------------------------------------------
# test_tables.py : bilinear lookup and interval selection
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from toniq.tables import bilinear, interval

INDEX_1 = np.array([0.1, 0.4, 1.0])
INDEX_2 = np.array([0.2, 0.5, 1.5, 3.0])


def plane(x, y):
    return 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y


def curved(x, y):
    return math.exp(x) * (1.0 + y * y)


def table_of(function):
    return np.array([[function(x, y) for y in INDEX_2] for x in INDEX_1])


ONE_NAN = table_of(plane)
ONE_NAN[2, 3] = math.nan


def test_corners_differ():
    values = table_of(plane)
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


@pytest.mark.parametrize("x, y, i, j", [
    (0.7, 2.2, 1, 2),     # last cell
    (0.2, 0.3, 0, 0),     # first cell
    (1.3, 2.2, 1, 2),     # extrapolated along index_1
])
def test_bilinear_matches_cell_formula(x, y, i, j):
    x0, x1 = INDEX_1[i], INDEX_1[i + 1]
    y0, y1 = INDEX_2[j], INDEX_2[j + 1]
    expected = (curved(x0, y0) * (x1 - x) * (y1 - y)
                + curved(x1, y0) * (x - x0) * (y1 - y)
                + curved(x0, y1) * (x1 - x) * (y - y0)
                + curved(x1, y1) * (x - x0) * (y - y0)) / ((x1 - x0) * (y1 - y0))
    got = bilinear(INDEX_1, INDEX_2, table_of(curved), x, y)
    assert got == pytest.approx(expected, rel=1e-12)
    assert got != pytest.approx(curved(x, y), rel=1e-3)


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
