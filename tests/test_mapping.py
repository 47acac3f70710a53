# ----------------------------------------------------------------------------
# test_mapping.py : tests of Yosys mapping onto a written library
# ----------------------------------------------------------------------------

import time

import pytest

from test_liberty_write import INVERTER, NAND2, flat_arc, inverter, nand2, record, write_library
from toniq import guard, mapping
from toniq.mapping import MappingError, cells_of

NOR2 = "test_nor2"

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


def test_comb_maps_to_library_cells(tmp_path):
    # ABC refuses a library of fewer than three cell classes, so a nor2 joins the inverter and nand2
    nor2 = record(NOR2, ["A", "B"], "!(A|B)", [flat_arc("A", [[["B", 0]]], (40, 20), (20, 10)),
                                                flat_arc("B", [[["A", 0]]], (40, 20), (20, 10))])
    library = write_library(tmp_path, [inverter(), nand2(), nor2])
    cells = mapping.run(library, tmp_path / "map")
    assert cells
    assert set(cells) <= {INVERTER, NAND2, NOR2}
    assert all(count > 0 for count in cells.values())


def test_hung_yosys_names_design(tmp_path, fake_tool, monkeypatch):
    fake_tool("yosys", "sleep 120")
    monkeypatch.setitem(guard.HANG_GUARD, "yosys", 1.0)
    library = write_library(tmp_path, [inverter(), nand2()])
    started = time.monotonic()
    with pytest.raises(MappingError, match=r"yosys gave no result within its hang guard of 1 s on comb\.v on "):
        mapping.run(library, tmp_path / "map")
    assert time.monotonic() - started < 30
