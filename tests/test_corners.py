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


def edited(line, column, value):
    """The table with one value replaced, LINE counted from 1 as messages count it."""
    def damage(lines):
        values = lines[line - 1].split(",")
        values[corners.COLUMNS.index(column)] = value
        return [*lines[:line - 1], ",".join(values), *lines[line:]]
    return damage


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
    (lambda lines: [*lines[:3], lines[3].replace(",0.612,", ",low,"), *lines[4:]],
     "line 4: supply 'low' is not a number"),
    (lambda lines: [],                                               "no generator line"),

    # Kit
    (edited(4, "kit", ""),                     "line 4: kit '' is not a kit name"),
    (edited(4, "kit", "sky 130"),              "line 4: kit 'sky 130' is not a kit name"),

    # Multiple
    (edited(4, "multiple", "0.81"),            r"line 4: supply 0.612 V is not 0.81 x vth_kit 0.7649 V"),
    (edited(4, "multiple", "1.0"),             r"line 4: supply 0.612 V is not 1.0 x vth_kit 0.7649 V"),
    (edited(3, "multiple", "1.0"),             r"line 3: supply 1.800 V is not 1.0 x vth_kit 0.7649 V"),
    (edited(4, "multiple", "nominal"),         "line 4: nominal supply 0.612 of sky130 differs from 1.800 on line 3"),
    (edited(4, "multiple", "Nominal"),         "line 4: multiple 'Nominal' is neither nominal nor a number above 0"),
    (edited(4, "multiple", "nan"),             "line 4: multiple 'nan' is neither nominal nor a number above 0"),
    (edited(4, "multiple", "inf"),             "line 4: multiple 'inf' is neither nominal nor a number above 0"),
    (edited(4, "multiple", "-0.8"),            "line 4: multiple '-0.8' is neither nominal nor a number above 0"),
    (edited(4, "multiple", "0.0"),             "line 4: multiple '0.0' is neither nominal nor a number above 0"),
    (edited(4, "multiple", ""),                "line 4: multiple '' is neither nominal nor a number above 0"),

    # Supply
    (edited(4, "supply", "nan"),               "line 4: supply 'nan' is not a number"),
    (edited(4, "supply", "inf"),               "line 4: supply 'inf' is not a number"),
    (edited(4, "supply", "-0.612"),            "line 4: supply '-0.612' is not a number"),
    (edited(4, "supply", "0.6120"),            "line 4: supply '0.6120' is not a number of volts to 3 decimals"),
    (edited(4, "supply", "0.61"),              "line 4: supply '0.61' is not a number of volts to 3 decimals"),

    # Temperature
    (edited(4, "temperature", "nan"),          "line 4: temperature 'nan' is not written as whole degrees"),
    (edited(4, "temperature", "-inf"),         "line 4: temperature '-inf' is not written as whole degrees"),
    (edited(4, "temperature", "-40.0"),        "line 4: temperature '-40.0' is not written as whole degrees"),

    # Threshold
    (edited(4, "vth_kit", "0.7650"),           "line 4: vth_kit 0.7650 of sky130 differs from 0.7649 on line 3"),
    (edited(4, "vth_kit", "0.8000"),           r"line 4: supply 0.612 V is not 0.8 x vth_kit 0.8000 V"),
    (edited(4, "vth_kit", "nan"),              "line 4: vth_kit 'nan' is not a threshold above 0 V to 4 decimals"),
    (edited(4, "vth_kit", "inf"),              "line 4: vth_kit 'inf' is not a threshold above 0 V to 4 decimals"),
    (edited(4, "vth_kit", "-0.7649"),          "line 4: vth_kit '-0.7649' is not a threshold above 0 V to 4 decimals"),
    (edited(4, "vth_kit", "0.0000"),           "line 4: vth_kit '0.0000' is not a threshold above 0 V to 4 decimals"),
    (edited(4, "vth_kit", "0.765"),            "line 4: vth_kit '0.765' is not a threshold above 0 V to 4 decimals"),
    (edited(4, "vth_kit", "0.76490"),          "line 4: vth_kit '0.76490' is not a threshold above 0 V to 4 decimals"),
    (lambda lines: [line.replace(",0.7649,", ",0.7700,") for line in lines],
     r"line 4: supply 0.612 V is not 0.8 x vth_kit 0.7700 V, which gives 0.616 V"),

    # Flavour
    (edited(4, "flavour", "sky130_fd_pr__nfet_01v8"),
     "line 4: flavour sky130_fd_pr__nfet_01v8 of sky130 differs from sky130_fd_pr__pfet_01v8_hvt on line 3"),
    (edited(4, "flavour", ""),                 "line 4: flavour '' is not a device name"),
    (edited(3, "flavour", "pfet hvt"),         "line 3: flavour 'pfet hvt' is not a device name"),

    # Rows
    (lambda lines: [*lines[:4], lines[3], *lines[4:]], "line 5: sky130 tt_n40C_0v612 is listed twice"),
])
def test_garbled_table(damage, words, tmp_path):
    lines = corners.table_text(table_rows(), "release", "run1").splitlines()
    path = written(tmp_path, "\n".join(damage(lines)) + "\n")
    with pytest.raises(CornerError, match=words) as error:
        corners.read_table(path)
    assert str(path) in str(error.value)


def test_committed_table_reads():
    profile_name, rows = corners.read_table(corners.COMMITTED)
    assert profile_name == corners.PROFILE
    assert {item["kit"] for item in rows} == {"sky130", "ihp-sg13g2"}


def test_missing_table(tmp_path):
    with pytest.raises(CornerError, match="cannot be read"):
        corners.read_table(tmp_path / "none.csv")


def test_agree():
    rows = table_rows()
    corners.agree(("release", rows), [dict(item) for item in rows], "release")


@pytest.mark.parametrize("change, words", [
    (lambda rows: rows[:-1],
     "on line 17: sky130 tt_125C_1v147 is in the table but not measured"),
    (lambda rows: [*rows, dict(rows[0], corner="tt_027C_0v70")],
     "on line 18: sky130 tt_027C_0v70 is measured but not in the table"),
    (lambda rows: [dict(rows[0], corner="tt_n40C_1v70"), *rows[1:]],
     r"on line 3, column corner \(tt_n40C_1v80 in the table, tt_n40C_1v70 measured\)"),
    (lambda rows: [rows[1], rows[0], *rows[2:]],
     r"on line 3, column corner \(tt_n40C_1v80 in the table, tt_n40C_0v612 measured\)"),
])
def test_agree_refuses_changed_corner(change, words):
    rows = table_rows()
    with pytest.raises(CornerError, match=f"differ from corner table .*{words}"):
        corners.agree(("release", rows), change(rows), "release")


@pytest.mark.parametrize("column", corners.COLUMNS)
def test_agree_refuses_changed_column(column):
    """Every column counts, so a threshold or flavour that moved since the committed run is caught."""
    rows = table_rows()
    measured = [dict(item) for item in rows]
    measured[5][column] += "0"
    with pytest.raises(CornerError, match=f"on line 8, column {column} "):
        corners.agree(("release", rows), measured, "release")


def test_agree_refuses_changed_threshold():
    rows = table_rows()
    measured = [dict(item, vth_kit="0.7650") for item in rows]
    with pytest.raises(CornerError, match=r"on line 3, column vth_kit \(0.7649 in the table, 0.7650 measured\)"):
        corners.agree(("release", rows), measured, "release")


def test_agree_refuses_another_profile():
    """A table of another profile is no reason to skip the check; the run stops and names the table."""
    rows = table_rows()
    with pytest.raises(CornerError, match=r"corner table \S+corners.csv holds the corners of profile release, "
                                          "not of ci"):
        corners.agree(("release", rows), rows, "ci")
