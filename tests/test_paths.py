# ----------------------------------------------------------------------------
# test_paths.py : tests of the timed chain against OpenSTA
# ----------------------------------------------------------------------------

import json
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from test_liberty_write import HEADER, NS, PS, DRIVERS, close, inverter, nand2, write_library
from conftest import refuse_simulation
from toniq import characterise, guard, paths, window
from toniq import kit as kits
from toniq.corners import Corner
from toniq.liberty import read
from toniq.kit import ROOT
from toniq.paths import PathError, compare, parse_arrivals, read_netlist

CASES = Path(__file__).parent / "cases"
SPICE = {"rise": 100 * PS, "fall": 200 * PS}

# paths_when.lib looked up 1/3 along its slew axis and 2/3 along its load axis
WHEN_SLEW = 40 * PS
WHEN_LOAD = 7e-15
FAST = {"rise": (2 * 18 + 4 * 36 + 45 + 2 * 72) / 9 * PS, "fall": (2 * 27 + 4 * 45 + 54 + 2 * 90) / 9 * PS}
SLOW = {"rise": (2 * 180 + 4 * 360 + 450 + 2 * 720) / 9 * PS, "fall": (2 * 360 + 4 * 540 + 630 + 2 * 900) / 9 * PS}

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
    assert found.launched == {"rise": "rise", "fall": "fall"}

    scaled = parse_arrivals(REPORT, SimpleNamespace(time_unit=1e-12))
    assert scaled["rise"] == close(0.055 * PS)


def test_launching_edges_of_an_inverting_path():
    """An inverting path's rising sink is launched by the falling input, so each input edge expects the
    other sink edge's arrival, in either order of the report."""
    inverting = REPORT.replace("^ a (in)", "@").replace("v a (in)", "^ a (in)").replace("@", "v a (in)")
    rise_part, fall_part = inverting.split("edge fall")
    for report in (inverting, "edge fall" + fall_part + rise_part):
        found = parse_arrivals(report, HEADER)
        assert found.launched == {"rise": "fall", "fall": "rise"}
        assert found.expected(10 * PS) == {"fall": close(65 * PS), "rise": close(75 * PS)}


def test_launch_of_another_port_or_missing_fails():
    with pytest.raises(PathError, match="edge of input a for .'fall'. only"):
        parse_arrivals(REPORT.replace("^ a (in)", "^ b (in)"), HEADER)
    with pytest.raises(PathError, match="edge of input a for .'rise'. only"):
        parse_arrivals(REPORT.replace("v a (in)", "garbled"), HEADER)


def test_one_input_edge_launching_both_sink_edges_fails():
    found = parse_arrivals(REPORT.replace("v a (in)", "^ a (in)"), HEADER)
    with pytest.raises(PathError, match="not one from each"):
        found.expected(10 * PS)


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
    assert netlist.inputs == ["a", "b", "c"]
    assert netlist.outputs == ["y"]
    prefix = "sky130_fd_sc_hd__"
    assert netlist.instances == [
        (prefix + "inv_1", "u1", {"A": "a", "Y": "n1"}),
        (prefix + "nand2_1", "u2", {"A": "n1", "B": "b", "Y": "n2"}),
        (prefix + "nand4_1", "u3", {"A": "b", "B": "b", "C": "b", "D": "n2", "Y": "n3"}),
        (prefix + "inv_1", "u4", {"A": "n3", "Y": "n4"}),
        (prefix + "a21oi_1", "u5", {"A1": "b", "A2": "c", "B1": "n4", "Y": "n5"}),
        (prefix + "mux2_1", "u6", {"A0": "n5", "A1": "b", "S": "c", "X": "n6"}),
        (prefix + "inv_8", "u7", {"A": "n6", "Y": "y"}),
    ]


@pytest.mark.parametrize("design", ["chain_sky130.v", "chain_ihp-sg13g2.v"])
def test_chain_side_states(design):
    netlist = read_netlist(paths.DESIGNS / design)
    paths.check_held(netlist, paths.HELD, paths.SOURCE)
    levels = {cell.removeprefix("sky130_fd_sc_hd__").removeprefix("sg13g2_"):
              {pin: paths.HELD.get(net, net) for pin, net in pins.items()} for cell, _, pins in netlist.instances}

    # a21oi_1 in state A1&!A2, mux2_1 passing A0
    assert levels["a21oi_1"] == {"A1": 1, "A2": 0, "B1": "n4", "Y": "n5"}
    assert levels["mux2_1"] == {"A0": "n5", "A1": 1, "S": 0, "X": "n6"}
    assert netlist.instances[-1][0].endswith("inv_8") and netlist.instances[-1][2]["Y"] == paths.SINK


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
    return paths.sta_arrivals(library, netlist_path, read_netlist(netlist_path), 50 * PS, 5e-15, {"b": 1}, "a", "y",
                              HEADER, folder / "sta")


def when_arrivals(folder, held):
    netlist_path = CASES / "paths_when.v"
    return paths.sta_arrivals(CASES / "paths_when.lib", netlist_path, read_netlist(netlist_path), WHEN_SLEW, WHEN_LOAD,
                              held, "a", "y", HEADER, folder / "sta")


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


@pytest.mark.parametrize("held, expected", [({"p": 1, "q": 0}, FAST), ({"p": 0, "q": 1}, SLOW)])
def test_held_levels_pick_when_group(tmp_path, held, expected):
    found = when_arrivals(tmp_path, held)
    assert found["rise"] == close(expected["rise"])
    assert found["fall"] == close(expected["fall"])


def lookup(index_1, index_2, values, x, y):
    """Bilinear lookup on a 2 x 2 table, written out for the hand values below."""
    t = (x - index_1[0]) / (index_1[1] - index_1[0])
    u = (y - index_2[0]) / (index_2[1] - index_2[0])
    return ((1 - t) * (1 - u) * values[0][0] + t * (1 - u) * values[1][0] + (1 - t) * u * values[0][1]
            + t * u * values[1][1])


@pytest.mark.xfail(strict=True, reason="OpenSTA 3.1.0 takes a cell's output slew from every when group of the arc, "
                                       "also those that case analysis makes false, so the inverter after the fast "
                                       "state sees the slow state's transition")
def test_held_state_sets_the_next_slew(tmp_path):
    """The inverter after the held fast state sees that state's fall transition at its 2 fF pin."""
    netlist_path = CASES / "paths_when_slew.v"
    found = paths.sta_arrivals(CASES / "paths_when.lib", netlist_path, read_netlist(netlist_path), WHEN_SLEW,
                               WHEN_LOAD, {"p": 1, "q": 0}, "a", "y", HEADER, tmp_path / "sta")
    slews, loads = (0.01, 0.1), (0.001, 0.01)
    driver = lookup(slews, loads, ((0.027, 0.045), (0.054, 0.09)), WHEN_SLEW / NS, 0.002)
    slew = lookup(slews, loads, ((0.02, 0.03), (0.04, 0.05)), WHEN_SLEW / NS, 0.002)
    inverter = lookup((0.01, 1.0), loads, ((0.01, 0.02), (1.01, 1.02)), slew, WHEN_LOAD / 1e-12)
    assert found["rise"] == close((driver + inverter) * NS)


def test_uncovered_side_state_has_no_path(tmp_path):
    """With default groups left on, OpenSTA would time the default (slow) group here."""
    with pytest.raises(PathError, match=r"found no path from a to y of .*paths_when\.v"):
        when_arrivals(tmp_path, {"p": 0, "q": 0})


def test_hung_sta_names_script(tmp_path, fake_tool, monkeypatch):
    fake_tool("sta", "sleep 120")
    monkeypatch.setitem(guard.HANG_GUARD, "sta", 1.0)
    started = time.monotonic()
    with pytest.raises(PathError, match=r"sta gave no result within its hang guard of 1 s on .*path\.tcl"):
        arrivals(tmp_path, "paths_chain.v", [inverter(), nand2()])
    assert time.monotonic() - started < 30


# ----------------------------------------------------------------------------
# Held levels
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [2, -1, 0.5, "1", True])
def test_held_level_refused(tmp_path, level):
    netlist = read_netlist(CASES / "paths_chain.v")
    with pytest.raises(PathError, match=r"paths_chain\.v: port b is held at .*, not at 0 or 1"):
        paths.check_held(netlist, {"b": level}, "a")
    with pytest.raises(PathError, match=r"paths_chain\.v: port b is held"):
        paths.sta_arrivals(tmp_path / "none.lib", CASES / "paths_chain.v", netlist, 50 * PS, 5e-15, {"b": level},
                           "a", "y", HEADER, tmp_path / "sta")


@pytest.mark.parametrize("port", ["y", "n1", "d", "a"])
def test_held_port_not_side_input(port):
    with pytest.raises(PathError, match=rf"paths_chain\.v: held port {port} is not a side input of module chain"):
        paths.check_held(read_netlist(CASES / "paths_chain.v"), {"b": 1, port: 0}, "a")


def test_side_input_left_loose():
    netlist = read_netlist(paths.DESIGNS / "chain_sky130.v")
    with pytest.raises(PathError, match=r"chain_sky130\.v: input c is neither the timed input nor held"):
        paths.check_held(netlist, {"b": 1}, "a")
    with pytest.raises(PathError, match=r"chain_sky130\.v: held levels must map"):
        paths.check_held(netlist, ["b", "c"], "a")


def test_held_sources_at_levels(tmp_path):
    kit = kits.load("sky130")
    netlist = read_netlist(paths.DESIGNS / "chain_sky130.v")
    decks = []

    def run(text, init_lines, wanted, name):
        decks.append(text)
        return SimpleNamespace(measures={"path_rise_fall": 300 * PS, "path_fall_rise": 400 * PS}, deck=None)

    header = SimpleNamespace(thresholds=HEADER.thresholds)
    found = paths.spice_arrivals(SimpleNamespace(run=run), kit, Corner("tt", 1.8, 27), header, DRIVERS, netlist,
                                 50 * PS, 5e-15, paths.HELD, "a", "y", 250, {"rise": 400 * PS, "fall": 400 * PS})
    assert found == {"fall": 300 * PS, "rise": 400 * PS}
    lines = decks[0].splitlines()
    assert "Vheld_b b 0 1.8" in lines and "Vheld_c c 0 0" in lines


def test_each_input_edge_runs_in_its_own_window():
    """A fast edge's step comes from its own expected time, and only an edge whose output did not come in its
    window runs again, in a window stretched by the rule's factor."""
    kit = kits.load("sky130")
    netlist = read_netlist(paths.DESIGNS / "chain_sky130.v")
    decks = []

    def run(text, init_lines, wanted, name):
        decks.append(text)
        measures = {"path_rise_fall": 300 * PS}
        if len(decks) > 1:
            measures["path_fall_rise"] = 9000 * PS
        return SimpleNamespace(measures=measures, deck=f"deck {len(decks)}")

    header = SimpleNamespace(thresholds=HEADER.thresholds)
    found = paths.spice_arrivals(SimpleNamespace(run=run), kit, Corner("tt", 1.8, 27), header, DRIVERS, netlist,
                                 50 * PS, 5e-15, paths.HELD, "a", "y", 250, {"rise": 400 * PS, "fall": 4000 * PS})
    assert found == {"fall": 300 * PS, "rise": 9000 * PS}
    steps = [[float(line.split()[1]) for line in deck.splitlines() if line.startswith("tran ")] for deck in decks]
    assert steps[0] == [close(3 * 400 * PS / 250), close(3 * 4000 * PS / 250)]
    assert steps[1] == [close(3 * 4000 * PS * window.FACTOR / 250)]
    assert "path_rise_fall" not in decks[1]


def test_missing_expected_edge_fails():
    netlist = read_netlist(paths.DESIGNS / "chain_sky130.v")
    with pytest.raises(PathError, match=r"expected output times for \['rise'\], not for rise and fall"):
        paths.spice_arrivals(None, kits.load("sky130"), Corner("tt", 1.8, 27), HEADER, DRIVERS, netlist, 50 * PS,
                             5e-15, paths.HELD, "a", "y", 250, {"rise": 400 * PS})


# ----------------------------------------------------------------------------
# Printed rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error, verdict", [(0.0999, "pass"), (-0.0999, "pass"), (0.1001, "FAIL"), (-0.1001, "FAIL")])
def test_line_has_limit_and_verdict(error, verdict):
    row = {"design": "chain", "edge": "rise", "slew": 50 * PS, "load": 5e-15, "sta": 100 * PS * (1 + error), "spice": 100 * PS,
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
    arguments = (kit, corner, header, characterise.straight_drivers(header), netlist, 20 * PS, 30e-15, paths.HELD,
                 "a", "y", 250, {"rise": 400 * PS, "fall": 400 * PS})
    cache = tmp_path / "cache"
    first = paths.spice_arrivals(characterise.Workers(tmp_path / "first", 1, cache=cache), *arguments)
    assert any(json.loads(entry.read_text())["failed"] for entry in cache.iterdir())
    refuse_simulation(monkeypatch)
    again = paths.spice_arrivals(characterise.Workers(tmp_path / "again", 1, cache=cache), *arguments)
    assert again == first


# ----------------------------------------------------------------------------
# Corners of each timed design
# ----------------------------------------------------------------------------

def test_every_timed_design_runs_at_every_corner():
    """The fan-out chains stay in the check at every corner at the smallest start slew, and the chains at fan-out
    1 at both ends of the axis with no load beside the inv_1 input of their design."""
    assert paths.TIMED == (("chain", ("slew_low", "slew_high"), 16), ("fanout_mux2", ("slew_low",), 16),
                           ("fanout_buf", ("slew_low",), 16), ("fanout1_inv", ("slew_low", "slew_high"), 0),
                           ("fanout1_nand2", ("slew_low", "slew_high"), 0))


@pytest.mark.parametrize("kit, prefix", [("sky130", "sky130_fd_sc_hd__"), ("ihp-sg13g2", "sg13g2_")])
@pytest.mark.parametrize("stem, cell, inputs", [("fanout1_inv", "inv_1", 18), ("fanout1_nand2", "nand2_1", 16)])
def test_chain_at_fanout_one_loads_each_net_once(kit, prefix, stem, cell, inputs):
    """Every net of a chain at fan-out 1 drives exactly one cell input, the last one an inv_1, and every nand2_1
    holds B on port b."""
    netlist = read_netlist(paths.DESIGNS / f"{stem}_{kit}.v")
    driven = {}
    for kind, _, pins in netlist.instances:
        driven.setdefault(pins["A"], []).append(kind)
        if kind.endswith("nand2_1"):
            assert pins["B"] == "b"
    assert sorted(driven) == sorted([f"n{stage}" for stage in range(16)] + ["a", "y"])
    assert all(len(kinds) == 1 for kinds in driven.values())
    assert driven["y"] == [f"{prefix}inv_1"]
    assert sum(kind == f"{prefix}{cell}" for kind, _, _ in netlist.instances) == inputs


# ----------------------------------------------------------------------------
# Corners left out of the written libraries
# ----------------------------------------------------------------------------

def test_misses_at_a_left_out_corner_do_not_fail():
    out = {"ihp-sg13g2": {"tt_027C_1v20"}}
    results = [("ihp-sg13g2", "tt_027C_1v20", ["chain miss"]), ("ihp-sg13g2", "tt_027C_1v20", []),
               ("sky130", "tt_027C_1v20", ["other kit's miss"]), ("ihp-sg13g2", "tt_027C_0v382", [])]
    assert paths.split_misses(results, out) == (["other kit's miss"], [])


@pytest.mark.parametrize("order", [1, -1])
def test_left_out_corner_that_passes_must_go(order):
    out = {"ihp-sg13g2": {"tt_027C_1v20", "tt_027C_0v382"}}
    results = [("ihp-sg13g2", "tt_027C_1v20", []), ("ihp-sg13g2", "tt_027C_1v20", []),
               ("ihp-sg13g2", "tt_027C_0v382", ["miss"])][::order]
    assert paths.split_misses(results, out) == ([], [("ihp-sg13g2", "tt_027C_1v20")])
