# ----------------------------------------------------------------------------
# test_spice.py : tests of deck rendering and the ngspice runner
# ----------------------------------------------------------------------------

import re

import pytest

from toniq import kit as kits
from toniq import spice
from toniq.spice import SpiceError


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def test_parse_measure_line():
    text = "delay_0_0           =  1.234e-11 targ=  2.534e-11 trig=  1.300e-11\n"
    result = spice.parse(text, "cell.sp", wanted=("delay_0_0",))
    assert result.measures == {"delay_0_0": pytest.approx(1.234e-11, rel=1e-12, abs=0)}
    assert result.failed == []


@pytest.mark.parametrize("line", [
    " meas tran x trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!",
    "Error: measure  x  trig(TARG) : out of interval",
])
def test_parse_failed_measure(line):
    text = f"{line}\ny                   =  2.000000e-11\n"
    result = spice.parse(text, "cell.sp", wanted=("x", "y"))
    assert result.failed == ["x"]
    assert result.measures == {"y": 2e-11}


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: foo",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node y",
])
def test_parse_fatal_line(line):
    text = f"x                   =  1.000000e-11\n{line}\n"
    with pytest.raises(SpiceError, match=r"cell_fatal\.sp"):
        spice.parse(text, "cell_fatal.sp", wanted=("x",))


def test_parse_missing_measure():
    text = "x                   =  1.000000e-11\n"
    with pytest.raises(SpiceError, match=r"y .*cell\.sp"):
        spice.parse(text, "cell.sp", wanted=("x", "y"))


@pytest.mark.parametrize("text", ["", "\x00\x1b[2J####\n= = =\n"])
def test_parse_garbled_output(text):
    with pytest.raises(SpiceError, match=r"cell\.sp"):
        spice.parse(text, "cell.sp", wanted=("x",))


# ----------------------------------------------------------------------------
# Templates and numbers
# ----------------------------------------------------------------------------

def placeholders(template):
    text = (spice.DECKS / f"{template}.sp").read_text()
    return set(re.findall(r"\$(\w+)", text))


def test_render_fills_every_placeholder():
    values = {name: "1" for name in placeholders("capacitance")}
    assert "$" not in spice.render("capacitance", **values)


def test_render_missing_value():
    values = {name: "1" for name in placeholders("capacitance")}
    del values["pin"]
    with pytest.raises(SpiceError, match="pin"):
        spice.render("capacitance", **values)


def test_render_unknown_template():
    with pytest.raises(SpiceError, match="nodeck"):
        spice.render("nodeck")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_number_not_finite(value):
    with pytest.raises(SpiceError):
        spice.number(value)


def test_number_round_trip():
    assert float(spice.number(1.23456789e-11)) == 1.23456789e-11


# ----------------------------------------------------------------------------
# Netlist ports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name, cell", [
    ("sky130", "sky130_fd_sc_hd__nand2_1"),
    ("ihp-sg13g2", "sg13g2_nand2_1"),
])
def test_subckt_ports(kit_name, cell):
    netlist = kits.load(kit_name).netlist
    line = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist.read_text(errors="replace"), re.M | re.I)
    assert spice.subckt_ports(netlist, cell) == line[1].split()


def test_subckt_ports_unknown_cell():
    with pytest.raises(SpiceError, match="nocell_1"):
        spice.subckt_ports(kits.load("ihp-sg13g2").netlist, "nocell_1")


def test_subckt_ports_missing_netlist(tmp_path):
    with pytest.raises(SpiceError, match="none.spice"):
        spice.subckt_ports(tmp_path / "none.spice", "sg13g2_nand2_1")


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

VOLTS = 1.2
OHMS = 3.3e3

DIVIDER = f"""* resistor current
V1 in 0 {VOLTS}
R1 in 0 {OHMS}
.tran 1n 10n
.measure tran current find i(V1) at=5n
.end
"""


def test_run_resistor(tmp_path):
    result = spice.run(DIVIDER, tmp_path, [], wanted=("current",))
    assert result.measures["current"] == pytest.approx(-VOLTS / OHMS, rel=1e-6, abs=0)


# Each deck prints the wanted measure, so only the error itself can stop the run
BROKEN = {
    "unknown model": "M1 in in 0 0 nofet w=1u l=1u",
    "short element": "Q1 in",
    "garbled element": "Rbad in",
    "unknown command": ".control\nalterparm load=2k\n.endc",
}


@pytest.mark.parametrize("fault", list(BROKEN))
def test_run_broken_deck(tmp_path, fault):
    text = DIVIDER.replace(".tran", f"{BROKEN[fault]}\n.tran")
    with pytest.raises(SpiceError, match=r"deck\.sp"):
        spice.run(text, tmp_path / "run", [], wanted=("current",))


def test_run_cached(tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    first = spice.run(DIVIDER, tmp_path / "first", [], wanted=("current",), cache=cache)

    # No ngspice for the second run, so only the cache can answer
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    second = spice.run(DIVIDER, tmp_path / "second", [], wanted=("current",), cache=cache)
    assert second.measures == first.measures
    assert not (tmp_path / "second" / "deck.log").exists()
