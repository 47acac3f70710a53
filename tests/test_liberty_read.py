# ----------------------------------------------------------------------------
# test_liberty_read.py : tests of the Liberty reader
# ----------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

import pytest

import toniq.liberty.read as reader
from toniq.liberty.read import LibertyError, read, units

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ["PDK_ROOT"])
SKY130_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SG13G2_LIB = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CELLS = ("inv_1", "inv_8", "nand2_1", "nand4_1")


# ----------------------------------------------------------------------------
# Kit libraries
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sky130():
    return read(SKY130_LIB, [f"sky130_fd_sc_hd__{name}" for name in KIT_CELLS])


@pytest.fixture(scope="module")
def sg13g2():
    return read(SG13G2_LIB, [f"sg13g2_{name}" for name in KIT_CELLS])


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_kit_header(kit, request):
    header, cells = request.getfixturevalue(kit)
    assert len(cells) == len(KIT_CELLS)
    assert header.time_unit == pytest.approx(1e-9)
    assert header.capacitance_unit == pytest.approx(1e-12)
    assert header.slew_derate_from_library == 1.0
    for edge in ("rise", "fall"):
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert header.ramp_per_slew(edge) == pytest.approx(1 / 0.6)


@pytest.mark.parametrize("kit, cell, function", [
    ("sky130", "sky130_fd_sc_hd__nand4_1", "(!A) | (!B) | (!C) | (!D)"),
    ("sg13g2", "sg13g2_nand4_1", "!(A*B*C*D)"),
])
def test_kit_nand4_pins(kit, cell, function, request):
    _, cells = request.getfixturevalue(kit)
    pins = cells[cell].pins
    assert sorted(pins) == ["A", "B", "C", "D", "Y"]
    assert [pins[name].direction for name in "ABCD"] == ["input"] * 4
    assert pins["Y"].direction == "output"
    assert pins["Y"].function == function
    assert all(pins[name].function is None for name in "ABCD")


def test_kit_pg_pins(sky130):
    _, cells = sky130
    assert cells["sky130_fd_sc_hd__nand4_1"].pg_pins == {
        "VGND": "primary_ground", "VNB": "pwell",
        "VPB": "nwell", "VPWR": "primary_power"}


def _file_index_range(path, cell):
    text = path.read_text()
    start = re.search(rf'\bcell \("?{cell}"?\)', text).end()
    end = re.compile(r'\bcell \(').search(text, start).start()
    block = text[start:end]

    tables = re.findall(
        r'(?:cell_rise|cell_fall|rise_transition|fall_transition) \("?(\w+)"?\) \{\s*'
        r'index_1\s*\("([^"]+)"\);\s*index_2\s*\("([^"]+)"\);', block)
    assert tables
    slews, loads = [], []
    for template, first, second in tables:
        variable = re.search(
            rf'lu_table_template \("?{template}"?\) \{{\s*variable_1 : "?(\w+)', text).group(1)
        assert variable == "input_net_transition"
        slews += [float(item) for item in first.split(",")]
        loads += [float(item) for item in second.split(",")]
    return (min(slews), max(slews)), (min(loads), max(loads))


@pytest.mark.parametrize("kit, path, cell", [
    ("sky130", SKY130_LIB, "sky130_fd_sc_hd__inv_1"),
    ("sg13g2", SG13G2_LIB, "sg13g2_nand2_1"),
])
def test_kit_index_range(kit, path, cell, request):
    _, cells = request.getfixturevalue(kit)
    assert cells[cell].index_range() == _file_index_range(path, cell)


def test_kit_when_strings_taken_as_written():
    """The kits' own side states are not in the form arcs.when gives, and the reader must take them as they are."""
    assert 'when : "(A1 * !A2)";' in SG13G2_LIB.read_text()
    _, cells = read(SG13G2_LIB, ["sg13g2_a21oi_1", "sg13g2_mux2_1"])
    assert cells["sg13g2_a21oi_1"].pins["Y"].function == "!((A1*A2)+B1)"
    assert sorted(cells["sg13g2_mux2_1"].pins) == ["A0", "A1", "S", "X"]


# ----------------------------------------------------------------------------
# Small libraries
# ----------------------------------------------------------------------------

def test_small_header():
    header, cells = read(CASES / "read_small.lib")
    assert list(cells) == ["small_einv", "small_dff"]
    assert header.library == "read_small"
    assert (header.time_unit, header.capacitance_unit) == (1e-9, 1e-12)
    assert (header.voltage_unit, header.current_unit, header.leakage_power_unit) == (1.0, 1e-3, 1e-9)
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (0.9, 27.0, 1.0)
    assert header.thresholds["input_threshold_pct_fall"] == 45.0
    assert header.thresholds["output_threshold_pct_rise"] == 55.0
    assert header.voltage_map == {"VDD": 0.9, "VSS": 0.0}
    assert header.ramp_per_slew("rise") == pytest.approx(0.6 / 0.8)
    assert header.ramp_per_slew("fall") == pytest.approx(0.6 / 0.4)
    with pytest.raises(LibertyError):
        header.ramp_per_slew("high")


def test_small_cells():
    _, cells = read(CASES / "read_small.lib", ["small_dff", "small_einv"])
    assert list(cells) == ["small_dff", "small_einv"]

    einv = cells["small_einv"]
    assert einv.area == 3.75
    assert list(einv.pins) == ["A", "TE_B", "Y"]
    assert einv.pins["Y"].function == "!A"
    assert einv.pins["Y"].three_state == "TE_B"
    assert einv.pins["TE_B"].capacitance == 0.0021
    assert einv.pg_pins == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert einv.ff is None and not einv.statetable

    dff = cells["small_dff"]
    assert dff.ff == {"clocked_on": "CK", "next_state": "D", "outputs": ["IQ", "IQN"]}
    assert dff.latch is None
    assert dff.pins["Q"].function == "IQ"


def test_small_index_range():
    _, cells = read(CASES / "read_small.lib")

    # slew from tables one and two, load from tables two and three (template index)
    assert cells["small_einv"].index_range() == ((0.02, 0.9), (0.001, 0.08))
    with pytest.raises(LibertyError, match="small_dff"):
        cells["small_dff"].index_range()
    with pytest.raises(LibertyError):
        cells["small_einv"].index_range("nokind")


def test_units_library():
    header, cells = read(CASES / "read_units.lib")
    assert header.time_unit == pytest.approx(1e-12)
    assert header.capacitance_unit == pytest.approx(1e-15)
    assert header.voltage_unit == pytest.approx(1e-3)
    assert header.current_unit == pytest.approx(1e-6)
    assert header.leakage_power_unit == pytest.approx(1e-12)
    assert header.slew_derate_from_library == 1.0
    assert header.voltage_map == {}
    assert cells["units_buf"].area is None
    assert cells["units_buf"].index_range() == ((5.0, 50.0), (1.0, 20.0))


@pytest.mark.parametrize("text, value", [
    ("1ns", 1e-9), ("1ps", 1e-12), ("10ps", 1e-11), ("1V", 1.0), ("1mV", 1e-3),
    ("1uA", 1e-6), ("1mA", 1e-3), ("1nW", 1e-9), ("1pW", 1e-12), ('"1kohm"', 1e3),
])
def test_units(text, value):
    assert units(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1nF", "1 furlong", "ns", "1xs", ""])
def test_units_unknown(text):
    with pytest.raises(LibertyError):
        units(text)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("read_absent.lib", "not found"),
    ("read_empty.lib", "empty"),
    ("read_garbled.lib", "cannot parse"),
    ("read_notlibrary.lib", "not library"),
    ("read_nothreshold.lib", "slew_upper_threshold_pct_fall"),
])
def test_bad_file(name, message):
    with pytest.raises(LibertyError, match=message) as error:
        read(CASES / name)
    assert name in str(error.value)


def test_missing_cell():
    with pytest.raises(LibertyError, match="nokit_inv_1"):
        read(CASES / "read_small.lib", ["small_dff", "nokit_inv_1"])


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

def test_cache_reuse(tmp_path, monkeypatch):
    first = read(CASES / "read_small.lib", cache_dir=tmp_path)
    assert len(list(tmp_path.glob("*.json"))) == 1

    def refuse(text):
        raise AssertionError("parsed again despite a valid cache")

    monkeypatch.setattr(reader, "parse_liberty", refuse)
    assert read(CASES / "read_small.lib", cache_dir=tmp_path) == first
    assert read(CASES / "read_small.lib", ["small_dff"], cache_dir=tmp_path)[1] == {
        "small_dff": first[1]["small_dff"]}


def test_cache_corrupt(tmp_path):
    first = read(CASES / "read_small.lib", cache_dir=tmp_path)
    (cache_file,) = tmp_path.glob("*.json")
    cache_file.write_text('{"format": 1, "key": ')

    assert read(CASES / "read_small.lib", cache_dir=tmp_path) == first
    assert json.loads(cache_file.read_text())["header"]["library"] == "read_small"


def test_cache_stale(tmp_path):
    source = tmp_path / "copy.lib"
    source.write_text((CASES / "read_small.lib").read_text())
    read(source, cache_dir=tmp_path / "cache")

    source.write_text(source.read_text().replace("area : 3.75;", "area : 4.5;"))
    _, cells = read(source, cache_dir=tmp_path / "cache")
    assert cells["small_einv"].area == 4.5
