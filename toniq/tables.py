# ----------------------------------------------------------------------------
# tables.py : NLDM table lookup with linear extrapolation
# ----------------------------------------------------------------------------

import math

import numpy as np


def index_array(index, name="index"):
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{name} needs at least 2 points on one axis, got shape {axis.shape}")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} holds a non-finite value: {axis.tolist()}")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing: {axis.tolist()}")
    return axis


def _coordinate(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


def _lower(axis, x):
    position = int(np.searchsorted(axis, x, side="right")) - 1
    return min(max(position, 0), axis.size - 2)


def interval(index, x):
    return _lower(index_array(index), _coordinate(x, "x"))


def bilinear(index_1, index_2, values, x, y):
    axis_1 = index_array(index_1, "index_1")
    axis_2 = index_array(index_2, "index_2")
    table = np.asarray(values, dtype=float)
    if table.shape != (axis_1.size, axis_2.size):
        raise ValueError(f"values have shape {table.shape}, index_1 x index_2 is "
                         f"{(axis_1.size, axis_2.size)}")
    if not np.all(np.isfinite(table)):
        raise ValueError("values hold a non-finite entry")
    x = _coordinate(x, "x")
    y = _coordinate(y, "y")

    # Cell and fractions
    # Outside the grid the fractions leave [0, 1], which extrapolates linearly
    # from the edge cell as OpenSTA does.
    i = _lower(axis_1, x)
    j = _lower(axis_2, y)
    t = (x - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    u = (y - axis_2[j]) / (axis_2[j + 1] - axis_2[j])

    return float((1 - t) * (1 - u) * table[i, j]
                 + t * (1 - u) * table[i + 1, j]
                 + (1 - t) * u * table[i, j + 1]
                 + t * u * table[i + 1, j + 1])
