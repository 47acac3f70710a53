# ----------------------------------------------------------------------------
# test_lef.py : tests of LEF cell areas
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from toniq.lef import LefError, areas

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ["PDK_ROOT"])
SKY130_LEF = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
SG13G2_LEF = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


def _file_area(path, cell):
    match = re.search(
        rf"^MACRO {cell}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;",
        path.read_text(), re.MULTILINE | re.DOTALL)
    return float(match.group(1)) * float(match.group(2))


@pytest.mark.parametrize("path, cell", [
    (SKY130_LEF, "sky130_fd_sc_hd__inv_1"),
    (SG13G2_LEF, "sg13g2_inv_1"),
])
def test_kit_area(path, cell):
    assert areas(path, [cell]) == {cell: pytest.approx(_file_area(path, cell))}


def test_two_cells():
    result = areas(SKY130_LEF, ["sky130_fd_sc_hd__nand4_1", "sky130_fd_sc_hd__inv_1"])
    assert result["sky130_fd_sc_hd__nand4_1"] > result["sky130_fd_sc_hd__inv_1"]
    assert areas(CASES / "read_nosize.lef", ["read_sized"]) == {
        "read_sized": pytest.approx(0.46 * 2.72)}


def test_missing_cell():
    with pytest.raises(LefError, match="nokit_inv_1"):
        areas(SG13G2_LEF, ["sg13g2_inv_1", "nokit_inv_1"])


def test_missing_size():
    with pytest.raises(LefError, match="read_unsized has no SIZE"):
        areas(CASES / "read_nosize.lef", ["read_sized", "read_unsized"])


def test_missing_file():
    with pytest.raises(LefError, match="not found"):
        areas(CASES / "read_absent.lef", ["sg13g2_inv_1"])
