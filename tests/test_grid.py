# ----------------------------------------------------------------------------
# test_grid.py : index axes and grid refinement
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from toniq.grid import drive_of, geometric, load_axis, refine, slew_axis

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


