# ----------------------------------------------------------------------------
# test_pending.py : tests of the pending list screen
# ----------------------------------------------------------------------------

import pytest

from toniq import pending
from toniq.pending import PENDING, PendingError, accuracy_rows, rows

REASON = "not built: comes later"


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def test_committed_list_parses():
    found = rows(PENDING.read_text())
    keys = [key for key, _ in found]
    assert "toniq:late" in keys and "toniq:montecarlo" not in keys
    assert all(len(reason.split()) >= 3 for _, reason in found)
    assert len(found) == sum(1 for line in PENDING.read_text().splitlines()
                             if line.strip() and not line.lstrip().startswith("#"))


def test_reason_of_three_words():
    assert rows("# comment\n\ntoniq:late   three word reason\n") == [("toniq:late", "three word reason")]
    with pytest.raises(PendingError):
        rows("toniq:late   two words\n")
    with pytest.raises(PendingError):
        rows("toniq:late\n")


def test_key_without_colon():
    with pytest.raises(PendingError):
        rows(f"late   {REASON}\n")


def test_duplicate_key():
    with pytest.raises(PendingError):
        rows(f"toniq:late   {REASON}\ntoniq:cells   {REASON}\ntoniq:late   {REASON}\n")


# ----------------------------------------------------------------------------
# Accuracy gates
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["sky130:arcs", "ihp-sg13g2:reference:x", "toniq:paths", "toniq:unseen"])
def test_accuracy_row_flagged(key):
    assert accuracy_rows([(key, REASON)]) == [key]


@pytest.mark.parametrize("key", ["toniq:late", "sky130:liberty:sky130_fd_sc_hd__inv_1/tt_027C_1v80/present"])
def test_other_row_passes(key):
    assert accuracy_rows([(key, REASON)]) == []


def test_committed_list_has_no_accuracy_row():
    assert accuracy_rows(rows(PENDING.read_text())) == []


def test_left_out_corners_in_signoffs_form():
    """A corner is KIT:liberty:CORNER/present; a cell row (CELL/CORNER/present), another kit and another
    check are not corners."""
    found = pending.rows("\n".join([
        "ihp-sg13g2:liberty:tt_027C_1v20/present   left out: the chain reads +10.5 %",
        "ihp-sg13g2:liberty:sg13g2_inv_1/tt_027C_0v382/present   left out: a cell row",
        "sky130:liberty:tt_027C_1v80/present   left out: another kit",
        "ihp-sg13g2:logic:tt_027C_0v382/present   another check entirely here",
    ]))
    assert pending.left_out(found, "ihp-sg13g2") == {"tt_027C_1v20"}
    assert pending.left_out(found, "sky130") == {"tt_027C_1v80"}
    assert pending.left_out(found, "nokit") == set()


def test_left_out_needs_the_list(tmp_path):
    with pytest.raises(pending.PendingError, match="is missing"):
        pending.read_left_out("sky130", tmp_path / "pending")
