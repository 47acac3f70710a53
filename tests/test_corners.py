# ----------------------------------------------------------------------------
# test_corners.py : tests of corner names
# ----------------------------------------------------------------------------

import pytest

from toniq import corners
from toniq.corners import Corner

NAMES = [
    ("tt", 1.8, 27, "tt_027C_1v80"),
    ("tt", 0.61, -40, "tt_n40C_0v61"),
    ("tt", 0.38, 125, "tt_125C_0v38"),
]


@pytest.mark.parametrize("process, supply, temperature, text", NAMES)
def test_name(process, supply, temperature, text):
    assert corners.name(process, supply, temperature) == text
    assert Corner(process, supply, temperature).name == text


@pytest.mark.parametrize("supply", [1.805, 0.6101, 0.0, -0.6])
def test_name_bad_supply(supply):
    with pytest.raises(ValueError, match="supply"):
        corners.name("tt", supply, 27)


@pytest.mark.parametrize("temperature", [27.5, -40.1])
def test_name_fractional_temperature(temperature):
    with pytest.raises(ValueError, match="temperature"):
        corners.name("tt", 1.8, temperature)


@pytest.mark.parametrize("process, supply, temperature, text", NAMES)
def test_parse_round_trip(process, supply, temperature, text):
    corner = corners.parse(text)
    assert corner == Corner(process, pytest.approx(supply, rel=1e-12, abs=0), temperature)
    assert corner.name == text


@pytest.mark.parametrize("text", ["tt_27C_1v80", "tt_027C_1v8", "tt_027C_1v80x", "tt_027_1v80", "TT_027C_1v80", ""])
def test_parse_garbled(text):
    with pytest.raises(ValueError):
        corners.parse(text)
