# ----------------------------------------------------------------------------
# test_paths.py : tests of the timed chain against OpenSTA
# ----------------------------------------------------------------------------

import json
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from test_liberty_write import HEADER, PS, close, inverter, nand2, write_library
from conftest import refuse_simulation
from toniq import characterise, guard, paths
from toniq import kit as kits
from toniq.corners import Corner
from toniq.liberty import read
from toniq.kit import ROOT
from toniq.paths import PathError, compare, parse_arrivals, read_netlist

CASES = Path(__file__).parent / "cases"
SPICE = {"rise": 100 * PS, "fall": 200 * PS}

REPORT = """\
edge rise
Startpoint: a (input port)
Endpoint: y (output port)
      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 ^ a (in)
   0.030000    0.030000 v u1/Y (test_inv)
   0.025000    0.055000 ^ u2/Y (test_nand2)
               0.055000   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)
edge fall
Startpoint: a (input port)
Endpoint: y (output port)
      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000 v a (in)
   0.020000    0.020000 ^ u1/Y (test_inv)
   0.045000    0.065000 v u2/Y (test_nand2)
               0.065000   data arrival time
-----------------------------------------------------------------
(Path is unconstrained)
"""


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, within", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_compare_limit(ratio, within):
    sta = {edge: value * ratio for edge, value in SPICE.items()}
    rows, passed = compare(sta, SPICE)
    assert passed is within
    assert [row["error"] for row in rows] == close([ratio - 1, ratio - 1])


@pytest.mark.parametrize("bad", ["rise", "fall"])
def test_compare_one_edge_fails(bad):
    sta = {edge: value * (1.2 if edge == bad else 1.0) for edge, value in SPICE.items()}
    assert compare(sta, SPICE)[1] is False


def test_compare_missing_or_zero():
    with pytest.raises(PathError):
        compare({"rise": 100 * PS}, SPICE)
    with pytest.raises(PathError):
        compare(SPICE, {"rise": 100 * PS})
    with pytest.raises(PathError):
        compare(SPICE, {"rise": 100 * PS, "fall": 0.0})


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def test_parse_arrivals():
    found = parse_arrivals(REPORT, HEADER)
    assert found["rise"] == close(55 * PS)
    assert found["fall"] == close(65 * PS)

    scaled = parse_arrivals(REPORT, SimpleNamespace(time_unit=1e-12))
    assert scaled["rise"] == close(0.055 * PS)


def test_parse_arrivals_one_edge_missing():
    with pytest.raises(PathError):
        parse_arrivals(REPORT.split("edge fall")[0], HEADER)
    with pytest.raises(PathError):
        parse_arrivals(REPORT.replace("edge rise", "edge"), HEADER)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_read_chain():
    netlist = read_netlist(ROOT / "designs" / "chain_sky130.v")
    assert netlist.top == "chain"
    assert netlist.inputs == ["a", "b"]
    assert netlist.outputs == ["y"]
    prefix = "sky130_fd_sc_hd__"
    assert netlist.instances == [
        (prefix + "inv_1", "u1", {"A": "a", "Y": "n1"}),
        (prefix + "nand2_1", "u2", {"A": "n1", "B": "b", "Y": "n2"}),
        (prefix + "nand4_1", "u3", {"A": "b", "B": "b", "C": "b", "D": "n2", "Y": "n3"}),
        (prefix + "inv_1", "u4", {"A": "n3", "Y": "n4"}),
        (prefix + "inv_8", "u5", {"A": "n4", "Y": "y"}),
    ]


def test_read_netlist_without_instances():
    with pytest.raises(PathError):
        read_netlist(CASES / "paths_noinstances.v")


def test_read_missing_netlist():
    with pytest.raises(PathError):
        read_netlist(CASES / "paths_missing.v")


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def arrivals(folder, design, records):
    library = write_library(folder, records)
    netlist_path = CASES / design
    return paths.sta_arrivals(library, netlist_path, read_netlist(netlist_path), 50 * PS, 5e-15, ["b"], "a", "y",
                              HEADER, folder / "sta")


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(PathError, match="complained"):
        arrivals(tmp_path, "paths_unknown.v", [inverter(), nand2()])


def test_arrival_is_sum_of_tables(tmp_path):
    inverter_rise, inverter_fall = (20, 12), (30, 18)
    nand_rise, nand_fall = (25, 14), (45, 16)
    found = arrivals(tmp_path, "paths_chain.v", [inverter(inverter_rise, inverter_fall), nand2(nand_rise, nand_fall)])

    # The inverter turns each edge over before the nand2
    assert found["rise"] == close((inverter_fall[0] + nand_rise[0]) * PS)
    assert found["fall"] == close((inverter_rise[0] + nand_fall[0]) * PS)


def test_hung_sta_names_script(tmp_path, fake_tool, monkeypatch):
    fake_tool("sta", "sleep 120")
    monkeypatch.setitem(guard.HANG_GUARD, "sta", 1.0)
    started = time.monotonic()
    with pytest.raises(PathError, match=r"sta gave no result within its hang guard of 1 s on .*path\.tcl"):
        arrivals(tmp_path, "paths_chain.v", [inverter(), nand2()])
    assert time.monotonic() - started < 30


# ----------------------------------------------------------------------------
# Printed rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error, verdict", [(0.0999, "pass"), (-0.0999, "pass"), (0.1001, "FAIL"), (-0.1001, "FAIL")])
def test_line_has_limit_and_verdict(error, verdict):
    row = {"edge": "rise", "slew": 50 * PS, "load": 5e-15, "sta": 100 * PS * (1 + error), "spice": 100 * PS,
           "error": error}
    text = paths.line("ihp-sg13g2", "tt_027C_1v20", row)
    assert text.endswith(f"error {100 * error:+6.2f} %  limit 10 %  {verdict}")
    assert "OpenSTA    " in text and "ngspice    100.00 ps" in text


# ----------------------------------------------------------------------------
# Cached chain runs
# ----------------------------------------------------------------------------

def test_chain_rerun_needs_no_simulation(tmp_path, monkeypatch):
    """The chain decks, whose unmade output edges never trigger, are answered from the cache."""
    kit = kits.load("ihp-sg13g2")
    header, _ = read.read(kit.liberty, cells=["sg13g2_inv_1"], cache_dir=tmp_path / "inventory")
    netlist = read_netlist(paths.DESIGNS / "chain_ihp-sg13g2.v")
    corner = Corner("tt", kit.nominal_supply, 27)
    arguments = (kit, corner, header, netlist, 20 * PS, 30e-15, ["b"], "a", "y", 250, 400 * PS)
    cache = tmp_path / "cache"
    first = paths.spice_arrivals(characterise.Workers(tmp_path / "first", 1, cache=cache), *arguments)
    assert any(json.loads(entry.read_text())["failed"] for entry in cache.iterdir())
    refuse_simulation(monkeypatch)
    again = paths.spice_arrivals(characterise.Workers(tmp_path / "again", 1, cache=cache), *arguments)
    assert again == first
