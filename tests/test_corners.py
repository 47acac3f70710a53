# ----------------------------------------------------------------------------
# test_corners.py : tests of corner names, supplies and the corner table
# ----------------------------------------------------------------------------

import pytest

from toniq import corners
from toniq.corners import NOMINAL, Corner, CornerError

NAMES = [
    ("tt", 1.8,   27,  "tt_027C_1v80"),
    ("tt", 0.765, 27,  "tt_027C_0v765"),
    ("tt", 0.612, -40, "tt_n40C_0v612"),
    ("tt", 0.61,  -40, "tt_n40C_0v61"),
    ("tt", 0.38,  125, "tt_125C_0v38"),
    ("tt", 0.305, -40, "tt_n40C_0v305"),
    ("tt", 1.0,   -5,  "tt_n05C_1v00"),
]


@pytest.mark.parametrize("process, supply, temperature, text", NAMES)
def test_name(process, supply, temperature, text):
    assert corners.name(process, supply, temperature) == text
    assert Corner(process, supply, temperature).name == text


@pytest.mark.parametrize("supply", [1.8005, 0.61001, 0.0, -0.6])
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


@pytest.mark.parametrize("text", ["tt_27C_1v80", "tt_027C_1v8", "tt_027C_1v80x", "tt_027_1v80", "TT_027C_1v80", "",
                                  "tt_027C_0v7650"])
def test_parse_garbled(text):
    with pytest.raises(ValueError, match="is not a corner name such as"):
        corners.parse(text)


@pytest.mark.parametrize("text, written", [
    ("tt_n040C_0v61", "tt_n40C_0v61"),
    ("tt_027C_0v760", "tt_027C_0v76"),
    ("tt_027C_01v80", "tt_027C_1v80"),
    ("tt_n00C_1v80",  "tt_000C_1v80"),
])
def test_parse_refuses_unwritten_form(text, written):
    """A name that reads as a corner but is not the form name() writes would name one corner twice."""
    with pytest.raises(ValueError, match=f"same corner is written {written}"):
        corners.parse(text)


# ----------------------------------------------------------------------------
# Supplies from the kit threshold
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("multiple, threshold, supply", [
    (0.8,  0.944375,  0.756),     # lands on 0.7555 exactly
    (0.8,  0.9443749, 0.755),     # just below the half millivolt
    (0.8,  0.9443751, 0.756),     # just above it
    (1.0,  0.76449,   0.764),
    (1.0,  0.7645,    0.765),
    (0.8,  0.7649,    0.612),
    (1.25, 0.7649,    0.956),
    (1.5,  0.3818,    0.573),
    (1,    0.0005,    0.001),
])
def test_supply_of(multiple, threshold, supply):
    assert corners.supply_of(multiple, threshold) == supply


def test_name_of_reduced_corner():
    assert Corner("tt", corners.supply_of(0.8, 0.944375), -40).name == "tt_n40C_0v756"


@pytest.mark.parametrize("multiple, threshold, words", [
    (0,            0.76,         "multiple 0 is not a number above 0"),
    (-0.8,         0.76,         "multiple -0.8 is not a number above 0"),
    (1.0,          0.0,          "threshold 0.0 is not a number above 0"),
    (1.0,          -0.76,        "threshold -0.76 is not a number above 0"),
    (True,         0.76,         "multiple True"),
    (float("nan"), 0.76,         "multiple nan"),
    (1.0,          float("inf"), "threshold inf"),
    (1.0,          0.00049,      "rounds to no supply"),
])
def test_supply_of_refuses(multiple, threshold, words):
    with pytest.raises(ValueError, match=words):
        corners.supply_of(multiple, threshold)


# ----------------------------------------------------------------------------
# Profile corners
# ----------------------------------------------------------------------------

CROSSED = {"process": "tt", "multiples": [0.8, 1.0, 1.25, 1.5], "temperatures": [-40, 27, 125], "corners": None}


def test_profile_corners_crossed():
    planned = corners.profile_corners(CROSSED, 1.8, 0.7649)
    supplies = ["1v80", "0v612", "0v765", "0v956", "1v147"]
    assert [item.corner.name for item in planned] == [f"tt_{degrees}C_{supply}" for degrees in ("n40", "027", "125")
                                                      for supply in supplies]
    assert [item.multiple for item in planned] == [NOMINAL, 0.8, 1.0, 1.25, 1.5] * 3


def test_profile_corners_listed():
    settings = {"process": "tt", "multiples": None, "temperatures": None,
                "corners": [[NOMINAL, 27], [1.0, 27], [0.8, -40]]}
    planned = corners.profile_corners(settings, 1.2, 0.3818)
    assert [(item.corner.name, item.multiple) for item in planned] == [
        ("tt_027C_1v20", NOMINAL), ("tt_027C_0v382", 1.0), ("tt_n40C_0v305", 0.8)]


@pytest.mark.parametrize("multiples, threshold", [
    ([1.0, 1.001], 0.3),        # 0.300 V twice
    ([1.0],       1.8),         # the nominal supply twice
])
def test_profile_corners_same_supply(multiples, threshold):
    settings = dict(CROSSED, multiples=multiples, temperatures=[27])
    with pytest.raises(ValueError, match="come out twice"):
        corners.profile_corners(settings, 1.8, threshold)


def test_profile_corners_supplies_apart():
    settings = dict(CROSSED, multiples=[1.0, 1.002], temperatures=[27])
    planned = corners.profile_corners(settings, 1.8, 0.3)
    assert [item.corner.name for item in planned] == ["tt_027C_1v80", "tt_027C_0v30", "tt_027C_0v301"]


# ----------------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------------

RECORD = {"vth_kit": 0.7649, "flavour": "sky130_fd_pr__pfet_01v8_hvt"}


def table_rows(settings=CROSSED):
    return [corners.row("sky130", item, RECORD) for item in corners.profile_corners(settings, 1.8, 0.7649)]


def written(tmp_path, text):
    path = tmp_path / "corners.csv"
    path.write_text(text)
    return path


def test_table_round_trip(tmp_path):
    rows = table_rows()
    path = written(tmp_path, corners.table_text(rows, "release", "run1"))
    assert corners.read_table(path) == ("release", rows)
    assert rows[1] == {"kit": "sky130", "corner": "tt_n40C_0v612", "multiple": "0.8", "supply": "0.612",
                       "temperature": "-40", "vth_kit": "0.7649", "flavour": "sky130_fd_pr__pfet_01v8_hvt"}


@pytest.mark.parametrize("damage, words", [
    (lambda lines: lines[1:],                                        "no generator line"),
    (lambda lines: lines[:2],                                        "no generator line, column line or rows"),
    (lambda lines: [lines[0], "kit,corner", *lines[2:]],             "no generator line, column line or rows"),
    (lambda lines: [*lines[:3], lines[3] + ",x", *lines[4:]],        "line 4: 8 values, 7 columns"),
    (lambda lines: [*lines[:3], lines[3].rsplit(",", 1)[0], *lines[4:]], "line 4: 6 values, 7 columns"),
    (lambda lines: [*lines[:3], lines[3].replace(",0.612,", ",0.613,"), *lines[4:]],
     "line 4: tt_n40C_0v612 is not 0.613 V at -40 C"),
    (lambda lines: [*lines[:3], lines[3].replace(",-40,", ",27,"), *lines[4:]],
     "line 4: tt_n40C_0v612 is not 0.612 V at 27 C"),
    (lambda lines: [*lines[:3], lines[3].replace("tt_n40C_0v612", "tt_n40C_0v6"), *lines[4:]],
     "line 4: 'tt_n40C_0v6' is not a corner name"),
    (lambda lines: [*lines[:3], lines[3].replace("tt_n40C_0v612", "tt_n040C_0v612"), *lines[4:]],
     "line 4: 'tt_n040C_0v612' is not a corner name as written"),
    (lambda lines: [*lines[:3], lines[3].replace(",0.612,", ",low,"), *lines[4:]], "line 4: could not convert"),
    (lambda lines: [],                                               "no generator line"),
])
def test_garbled_table(damage, words, tmp_path):
    lines = corners.table_text(table_rows(), "release", "run1").splitlines()
    path = written(tmp_path, "\n".join(damage(lines)) + "\n")
    with pytest.raises(CornerError, match=words) as error:
        corners.read_table(path)
    assert str(path) in str(error.value)


def test_missing_table(tmp_path):
    with pytest.raises(CornerError, match="cannot be read"):
        corners.read_table(tmp_path / "none.csv")


def test_agree():
    rows = table_rows()
    corners.agree(("release", rows), [dict(item) for item in rows], "release")


@pytest.mark.parametrize("change", [
    lambda rows: rows[:-1],
    lambda rows: [*rows, dict(rows[0], corner="tt_027C_0v70")],
    lambda rows: [dict(rows[0], corner="tt_n40C_1v70"), *rows[1:]],
    lambda rows: [rows[1], rows[0], *rows[2:]],
])
def test_agree_refuses_changed_corner(change):
    rows = table_rows()
    with pytest.raises(CornerError, match="differ from corners.csv"):
        corners.agree(("release", rows), change(rows), "release")


def test_agree_skipped_for_another_profile():
    rows = table_rows()
    corners.agree(("release", rows), rows[:-1], "ci")
