# ----------------------------------------------------------------------------
# test_spice.py : tests of deck rendering and the ngspice runner
# ----------------------------------------------------------------------------

import json
import os
import re
import time
from pathlib import Path

import pytest

from conftest import refuse_simulation as request_refusal
from toniq import guard, kit as kits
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
    values = {name: "1" for name in placeholders("cell")}
    assert "$" not in spice.render("cell", **values)


def test_render_missing_value():
    values = {name: "1" for name in placeholders("cell")}
    del values["loads"]
    with pytest.raises(SpiceError, match="loads"):
        spice.render("cell", **values)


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

    # The stand-in ngspice refuses to simulate, so only the cache can answer
    request_refusal(monkeypatch)
    second = spice.run(DIVIDER, tmp_path / "second", [], wanted=("current",), cache=cache)
    assert second.measures == first.measures
    assert not (tmp_path / "second" / "deck.log").exists()


def test_refusal_stops_simulation(tmp_path, monkeypatch):
    request_refusal(monkeypatch)
    with pytest.raises(AssertionError, match="asked to simulate"):
        spice.run(DIVIDER, tmp_path / "run", [], wanted=("current",), cache=tmp_path / "cache")


# ----------------------------------------------------------------------------
# Cache key
# ----------------------------------------------------------------------------

NESTED = """* nested include
.include top.inc
.tran 1n 10n
.measure tran current find i(V1) at=5n
.end
"""


def nested_files(folder, ohms):
    """A deck whose resistor lies two includes deep, the second reached by a .lib call."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.inc").write_text(f"V1 in 0 {VOLTS}\n.lib inner.lib section\n")
    (folder / "inner.lib").write_text(f".lib section\nR1 in 0 {ohms}\n.endl section\n")
    return folder / "inner.lib"


def test_nested_include_in_key(tmp_path):
    """A changed file two includes down misses the cache, even with its size and time put back."""
    cache = tmp_path / "cache"
    inner = nested_files(tmp_path / "run", "3.3k")
    first = spice.run(NESTED, tmp_path / "run", [], wanted=("current",), cache=cache)
    stat = inner.stat()
    inner.write_text(inner.read_text().replace("3.3k", "6.6k"))
    os.utime(inner, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    assert inner.stat().st_size == stat.st_size

    second = spice.run(NESTED, tmp_path / "run", [], wanted=("current",), cache=cache)
    assert first.measures["current"] == pytest.approx(-VOLTS / 3.3e3, rel=1e-6, abs=0)
    assert second.measures["current"] == pytest.approx(-VOLTS / 6.6e3, rel=1e-6, abs=0)
    assert len(list(cache.iterdir())) == 2


def test_osdi_in_key(tmp_path):
    binary = tmp_path / "model.osdi"
    binary.write_bytes(b"first")
    lines = [f"osdi {binary}"]
    before = spice.fingerprint(DIVIDER, lines, tmp_path)
    assert spice.fingerprint(DIVIDER, lines, tmp_path) == before
    binary.write_bytes(b"other")
    assert spice.fingerprint(DIVIDER, lines, tmp_path) != before
    assert str(binary) in {str(path) for path in spice.read_files(DIVIDER, lines, tmp_path)}


def test_whole_version_text_in_key(tmp_path, fake_tool):
    """Two builds of one ngspice release differ below the first line of `ngspice -v`."""
    fake_tool("ngspice", 'echo "** ngspice-45 : Circuit level simulation program"; echo "** Compiled with KLU"')
    before = spice.fingerprint(DIVIDER, [], tmp_path)
    fake_tool("ngspice", 'echo "** ngspice-45 : Circuit level simulation program"; echo "** Compiled without KLU"')
    assert "Compiled without KLU" in spice.simulator()
    assert spice.fingerprint(DIVIDER, [], tmp_path) != before


def test_version_missing(tmp_path, fake_tool):
    fake_tool("ngspice", "exit 0")
    with pytest.raises(SpiceError, match="printed no version"):
        spice.fingerprint(DIVIDER, [], tmp_path)


def test_spinit_and_code_models_in_key(tmp_path, monkeypatch):
    scripts = tmp_path / "scripts"
    scripts.mkdir()
    model = tmp_path / "analog.cm"
    model.write_bytes(b"first")
    (scripts / "spinit").write_text(f"if $?xspice_enabled\n codemodel {model}\nend\n")
    monkeypatch.setenv("SPICE_SCRIPTS", str(scripts))
    before = spice.fingerprint(DIVIDER, [], tmp_path)
    model.write_bytes(b"other")
    after = spice.fingerprint(DIVIDER, [], tmp_path)
    (scripts / "spinit").write_text("option rshunt=1e5\n")
    assert len({before, after, spice.fingerprint(DIVIDER, [], tmp_path)}) == 3
    monkeypatch.setenv("NGSPICE_INPUT_DIR", str(tmp_path))
    assert f"NGSPICE_INPUT_DIR={tmp_path}" in spice.simulator()


@pytest.mark.parametrize("card", [".include", ".inc", ".incl", ".includes", ".INCLUDE"])
def test_include_forms(card, tmp_path):
    assert spice.references(f"{card} part.sp\n") == ["part.sp"]
    assert spice.read_files(f"{card} ~/part.sp\n", [], tmp_path) == {(tmp_path / "part.sp").resolve(): "missing"}


def test_missing_include_in_key(tmp_path):
    text = ".include absent.inc\n" + DIVIDER
    assert spice.read_files(text, [], tmp_path) == {(tmp_path / "absent.inc").resolve(): "missing"}


def test_section_card_is_no_file():
    assert spice.references(".lib tt\nM1 d g s b n\n.endl tt\n.lib models.lib ff\n.inc 'other.inc'\n") == \
        ["models.lib", "other.inc"]


UNTRIGGERED = DIVIDER.replace(".end\n", ".measure tran never when v(in)=5\n.end\n")


def test_failed_measure_cached(tmp_path, monkeypatch):
    """A measure that never triggers is as repeatable as one that did, so it is cached too."""
    cache = tmp_path / "cache"
    first = spice.run(UNTRIGGERED, tmp_path / "first", [], wanted=("current", "never"), cache=cache)
    assert first.failed == ["never"]
    request_refusal(monkeypatch)
    second = spice.run(UNTRIGGERED, tmp_path / "second", [], wanted=("current", "never"), cache=cache)
    assert second.failed == ["never"] and second.measures == first.measures
    assert not (tmp_path / "second" / "deck.log").exists()


@pytest.mark.parametrize("garbled", [
    '{"deck": "x", "measures"',
    '{"deck": "x", "measures": {}, "failed": []}',
    '{"deck": "x", "measures": {"current": "-3e-4"}, "failed": []}',
    '{"deck": "x", "measures": [], "failed": 5}',
    '[1, 2]',
])
def test_garbled_cache_entry_reruns(tmp_path, garbled):
    """An entry that is not a whole result for the deck's measures is dropped and the deck runs again."""
    cache = tmp_path / "cache"
    spice.run(DIVIDER, tmp_path / "run", [], wanted=("current",), cache=cache)
    (entry,) = cache.iterdir()
    entry.write_text(garbled)
    again = spice.run(DIVIDER, tmp_path / "run", [], wanted=("current",), cache=cache)
    assert again.measures["current"] == pytest.approx(-VOLTS / OHMS, rel=1e-6, abs=0)
    assert json.loads(entry.read_text())["measures"] == again.measures


# ----------------------------------------------------------------------------
# Hang guard
# ----------------------------------------------------------------------------

def test_hung_ngspice_names_deck(tmp_path, fake_tool, monkeypatch):
    fake_tool("ngspice", "sleep 120")
    monkeypatch.setitem(guard.HANG_GUARD, "ngspice", 1.0)
    started = time.monotonic()
    with pytest.raises(SpiceError, match=r"hang guard of 1 s on .*hung\.sp"):
        spice.run(DIVIDER, tmp_path / "run", [], wanted=("current",), name="hung")
    assert time.monotonic() - started < 30
    assert not (tmp_path / "run" / "hung.log").exists()


# ----------------------------------------------------------------------------
# File digests
# ----------------------------------------------------------------------------

class FrozenStat:
    """The stat of a file with its size and times held, as two writes in one clock tick leave them."""

    def __init__(self, path, age):
        real = os.stat(path)
        self.st_size, self.st_ino = real.st_size, real.st_ino
        self.st_mtime = self.st_ctime = time.time() - age
        self.st_mtime_ns = self.st_ctime_ns = int(self.st_mtime * 1e9)


def frozen(monkeypatch, path, age):
    held = FrozenStat(path, age)
    original = Path.stat
    monkeypatch.setattr(Path, "stat", lambda self, *arguments, **options:
                        held if self == path else original(self, *arguments, **options))


def test_same_size_rewrite_in_one_tick_is_seen(tmp_path, monkeypatch):
    """A model file rewritten at the same size inside one clock tick must not keep its old digest."""
    path = tmp_path / "models.lib"
    path.write_text("* nfet vth0=0.41\n")
    frozen(monkeypatch, path, 0.0)
    first = spice.file_digest(path, tmp_path)[0]
    path.write_text("* nfet vth0=0.47\n")
    assert spice.file_digest(path, tmp_path)[0] != first


@pytest.mark.parametrize("age, reads", [(spice.RACY + 1, 1), (spice.RACY - 1, 3)])
def test_old_file_read_once(age, reads, tmp_path, monkeypatch):
    path = tmp_path / "models.lib"
    path.write_text("* nfet vth0=0.41\n")
    frozen(monkeypatch, path, age)
    count = []
    original = Path.read_bytes
    monkeypatch.setattr(Path, "read_bytes", lambda self: count.append(self) or original(self))
    digests = {spice.file_digest(path, tmp_path)[0] for _ in range(3)}
    assert len(digests) == 1 and len(count) == reads


@pytest.mark.parametrize("printed", ["1e999", "-1e999"])
def test_non_finite_measure_stops_naming_the_deck(printed):
    """A measure printed past the float range is refused with its name and deck, never kept as inf."""
    with pytest.raises(spice.SpiceError, match=rf"measure delay_0_s0l1 is {re.escape(printed)}, not a finite number, "
                                               r"in deck_10017\.sp"):
        spice.parse(f"delay_0_s0l1 = {printed}\n", "deck_10017.sp", ["delay_0_s0l1"])
