# ----------------------------------------------------------------------------
# test_mapping.py : tests of Yosys mapping onto a written library
# ----------------------------------------------------------------------------

import re
import subprocess
import time

import pytest

from test_liberty_write import INVERTER, NAND2, flat_arc, inverter, mux2, nand2, record, write_library
from toniq import guard, mapping
from toniq.mapping import MappingError, cells_of

NOR2 = "test_nor2"
BUFFER = "test_buf"

STATISTICS = """\
6. Printing statistics.

=== comb ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
       27        - wires
        7        - ports
       23    86.25 cells
        5    18.75   test_inv
       11    41.25   test_nand2
        7    26.25   test_nor2

   Chip area for module '\\comb': 86.250000
"""


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def test_cells_of():
    assert cells_of(STATISTICS) == {INVERTER: 5, NAND2: 11, NOR2: 7}


def test_cells_of_last_block():
    earlier = STATISTICS.replace("6. Printing", "3. Printing").replace("11    41.25", "2    7.5")
    assert cells_of(earlier + STATISTICS)[NAND2] == 11
    assert cells_of(STATISTICS + earlier)[NAND2] == 2


# ----------------------------------------------------------------------------
# Yosys
# ----------------------------------------------------------------------------

def test_missing_library(tmp_path):
    with pytest.raises(MappingError):
        mapping.run(tmp_path / "missing.lib", tmp_path / "map")


def nor2():
    return record(NOR2, ["A", "B"], "!(A|B)", [flat_arc("A", [[["B", 0]]], (40, 20), (20, 10)),
                                                flat_arc("B", [[["A", 0]]], (40, 20), (20, 10))])


def buffer():
    return record(BUFFER, ["A"], "A", [flat_arc("A", [[]], (30, 12), (35, 14), sense="positive_unate")])


def test_comb_maps_to_library_cells(tmp_path):
    """Yosys's default ABC flow maps onto a library with a buffer, as the written ones have."""
    library = write_library(tmp_path, [inverter(), buffer(), nand2(), nor2()])
    assert "-script" not in mapping.script(library)
    cells = mapping.run(library, tmp_path / "map")
    assert cells
    assert set(cells) <= {INVERTER, BUFFER, NAND2, NOR2}
    assert all(count > 0 for count in cells.values())


def test_library_without_buffer_fails(tmp_path):
    """ABC's default mapper stops on a library without a buffer cell, and that must not pass."""
    library = write_library(tmp_path, [inverter(), nand2(), nor2()])
    with pytest.raises(MappingError, match="has no buffer cell"):
        mapping.run(library, tmp_path / "map")


@pytest.mark.parametrize("line, fails", [
    (mapping.ABC_COMBINATIONAL, False),
    ("ABC: Warning: The library has no buffer.", True),
    ("ABC: Warnings: genlib library reader cannot detect the buffer gate.", True),
    ("Warning: Replacing memory \\mem with list of registers.", True),
])
def test_abc_warnings(tmp_path, fake_tool, line, fails):
    """Only scorr's note on a combinational network passes; any other warning stops the mapping."""
    (tmp_path / "log.txt").write_text(f"{line}\n{STATISTICS}")
    fake_tool("yosys", f"cat {tmp_path / 'log.txt'}")
    library = tmp_path / "any.lib"
    library.write_text('library (any) { cell (b) { pin (Y) { function : "A"; } } }\n')
    if fails:
        with pytest.raises(MappingError, match="Yosys warned"):
            mapping.run(library, tmp_path / "map")
    else:
        assert mapping.run(library, tmp_path / "map")[INVERTER] == 5


def test_abc_reads_the_default_sense(tmp_path):
    """ABC's Liberty reader takes an arc's sense from its first group, so the non_unate default of mux2's
    select arc must come before the state groups, whose senses are positive_unate and negative_unate."""
    library = write_library(tmp_path, [inverter(), nand2(), mux2()])
    process = subprocess.run(["yosys-abc", "-c", f"read_lib -w {library}; write_lib {tmp_path / 'abc.lib'}"],
                             cwd=tmp_path, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert process.returncode == 0, process.stdout + process.stderr
    text = (tmp_path / "abc.lib").read_text()
    senses = re.findall(r'related_pin : "S"\s*timing_sense : (\w+);', text)
    assert senses == ["non_unate"]


def test_hung_yosys_names_design(tmp_path, fake_tool, monkeypatch):
    fake_tool("yosys", "sleep 120")
    monkeypatch.setitem(guard.HANG_GUARD, "yosys", 1.0)
    library = write_library(tmp_path, [inverter(), buffer(), nand2()])
    started = time.monotonic()
    with pytest.raises(MappingError, match=r"yosys gave no result within its hang guard of 1 s on comb\.v on "):
        mapping.run(library, tmp_path / "map")
    assert time.monotonic() - started < 30
