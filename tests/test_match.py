# ----------------------------------------------------------------------------
# test_match.py : tests of twins across kits and their ranking
# ----------------------------------------------------------------------------

import csv
import io
import math
from pathlib import Path

import pytest

from toniq import inventory, match

CASES = Path(__file__).parent / "cases"
KITS = ["sky130", "ihp-sg13g2"]

# Named pairs of the statement of work and the cells Yosys needs
NAMED = [("a21oi_1", "a21oi_1"), ("mux2_1", "mux2_1"), ("ebufn_2", "ebufn_2"), ("nand4_1", "nand4_1"),
         ("inv_8", "inv_8"), ("dfrtp_1", "dfrbp_1"), ("inv_1", "inv_1"), ("nand2_1", "nand2_1"),
         ("buf_1", "buf_1")]


def candidates(rows, kit, cell):
    found = sorted((row for row in rows if row["kit"] == kit and row["cell"] == cell), key=lambda row: row["rank"])
    assert [row["rank"] for row in found] == list(range(1, len(found) + 1))
    return [row["twin"] for row in found]


# ----------------------------------------------------------------------------
# Kit table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, twin", NAMED)
def test_named_pair_in_table(kit_pairs, cell, twin):
    (row,) = match.confirm(kit_pairs, KITS, [(cell, twin)])
    assert row["pin_map"]


def test_inv_8_twins_ranked(kit_pairs):
    """sky130 inv_8 leads the equal-drive inverters of sg13g2 inv_8 on its base name."""
    twins = candidates(kit_pairs, "ihp-sg13g2", "inv_8")
    assert twins[0] == "inv_8"
    assert set(twins[1:4]) == {"clkinv_8", "bufinv_8", "lpflow_clkinvkapwr_8"}


def test_flip_flop_twins(kit_pairs):
    """dfrbpq_1 ranks above dfrbp_1 on output form, and dfrbp_1's Q_N rules out dfrtp_1 as its twin."""
    twins = candidates(kit_pairs, "sky130", "dfrtp_1")
    assert twins[:2] == ["dfrbpq_1", "dfrbp_1"]
    (row,) = match.confirm(kit_pairs, KITS, [("dfrtp_1", "dfrbp_1")])
    assert row["notes"] == "twin has extra output Q_N"
    assert "dfrtp_1" not in candidates(kit_pairs, "ihp-sg13g2", "dfrbp_1")
    assert "dfrbp_1" in candidates(kit_pairs, "ihp-sg13g2", "dfrbp_1")


def test_opposite_enables_never_twins(kit_pairs):
    assert candidates(kit_pairs, "sky130", "einvp_2") == []
    assert candidates(kit_pairs, "sky130", "einvn_2")[0] == "einvn_2"
    assert "einvp_2" not in candidates(kit_pairs, "ihp-sg13g2", "einvn_2")


def test_missing_pair_stops(kit_pairs):
    with pytest.raises(match.MatchError, match="sky130 einvp_2 against ihp-sg13g2 einvn_2"):
        match.confirm(kit_pairs, KITS, [("inv_1", "inv_1"), ("einvp_2", "einvn_2")])


def test_pair_file(kit_pairs, tmp_path):
    path = match.save(kit_pairs, tmp_path / "pairs.csv")
    rows = list(csv.DictReader(io.StringIO(path.read_text())))
    assert len(rows) == len(kit_pairs)
    assert tuple(rows[0]) == match.COLUMNS


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------

def cell(short, drive, area):
    base = short.rsplit("_", 1)[0]
    return {"short": short, "base": base, "drive": drive, "area": area}


@pytest.mark.parametrize("first, second", [
    (cell("clkinv_4", 4, 9.0), cell("inv_1", 1, 5.0)),      # drive, against base name and area
    (cell("inv_8", 8, 9.0), cell("clkinv_8", 8, 5.0)),      # base name, against area
    (cell("inv_8", 8, 6.0), cell("inv_8x", 8, 3.0)),        # area
])
def test_rank_both_orders(first, second):
    """The first twin ranks above the second for an inv_8 of area 5, whichever is listed first."""
    target = cell("inv_8", 8, 5.0)
    ordered = sorted([first, second], key=lambda twin: match.rank_key(target, twin, "", ""))
    reverse = sorted([second, first], key=lambda twin: match.rank_key(target, twin, "", ""))
    assert ordered == reverse == [first, second]


def test_rank_output_form_before_area():
    target = cell("dfrtp_1", 1, 25.0)
    exact = match.rank_key(target, cell("dfrbpq_1", 1, 40.0), "Q", "Q")
    wider = match.rank_key(target, cell("dfrbp_1", 1, 25.0), "Q", "Q+QN")
    assert exact < wider


def test_drive_distance():
    assert match.drive_distance(8, 4) == match.drive_distance(8, 16) == pytest.approx(math.log(2))
    assert match.drive_distance(1, 0) == pytest.approx(math.log(2))
    assert match.drive_distance(None, 1) == math.inf


@pytest.mark.parametrize("cell_form, twin_form, expected", [
    ("Q", "Q+QN", True), ("Q+QN", "Q", False), ("QN", "Q", False), ("Q", "Q", True),
    ("Q+Q", "Q+QN", False), ("Q", "Q+Q", True)])
def test_twin_covers_outputs(cell_form, twin_form, expected):
    result = {"class": "ff:x", "form": cell_form}
    assert match.covers(result, {"class": "ff:x", "form": twin_form}) is expected
    assert match.covers(result, {"class": "ff:y", "form": twin_form}) is False


def test_two_kits_needed(kit_inventories):
    with pytest.raises(match.MatchError, match="two kits"):
        match.table([kit_inventories["sky130"]])


# ----------------------------------------------------------------------------
# Spellings
# ----------------------------------------------------------------------------

def spelled(monkeypatch):
    """The spelling library as two kits: '&' and '*' against juxtaposition."""
    # The sympy check would stop a misread string first and has its own test, so it is
    # taken out here to show that the matching alone catches the misreading.
    monkeypatch.setattr(inventory.crosscheck, "check", lambda *arguments: None)
    record = inventory.from_liberty(CASES / "match_spellings.lib", "spellings", "")
    kits = []
    for name, prefixes in (("operators", ("amp_", "star_")), ("juxtaposed", ("juxt_",))):
        part = dict(record, kit=name, cells={short: entry for short, entry in record["cells"].items()
                                             if short.startswith(prefixes)})
        kits.append((part, match.classes(part)))
    return match.table(kits)


def test_juxtaposed_spellings_match(monkeypatch):
    rows = spelled(monkeypatch)
    for base in ("nand2", "nand4", "a21oi", "mux2", "edfxtp"):
        twins = {row["twin"] for row in rows if row["cell"] == f"juxt_{base}_1"}
        assert twins == {f"amp_{base}_1", f"star_{base}_1"}, (
            f"juxtaposition: juxt_{base}_1 has no twin of the same spelling class, found {sorted(twins)}")


def test_notes_name_other_cell_kinds(kit_pairs):
    """A level shifter or a second supply is named beside a twin of the same function."""
    notes = {row["notes"] for row in kit_pairs if row["kit"] == "sky130" and row["cell"] == "lpflow_lsbuf_lh_isowell_4"}
    assert notes and all("cell is a level shifter" in note and "LOWLVPWR" in note for note in notes)
    notes = {row["notes"] for row in kit_pairs if row["kit"] == "ihp-sg13g2" and row["cell"] == "buf_16"
             and row["twin"] == "lpflow_clkbufkapwr_16"}
    assert notes == {"twin has supplies KAPWR VPWR"}


def test_bad_statetable_names_file(tmp_path):
    text = (CASES / "classify_groups.lib").read_text().replace("H - : - : N", "L L : - : H")
    path = tmp_path / "contradiction.lib"
    path.write_text(text)
    record = inventory.from_liberty(path, "cases", "")
    with pytest.raises(match.MatchError, match=f"{path}: cell group_dlclkp_1: statetable row 3 contradicts"):
        match.classes(record)
