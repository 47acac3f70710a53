# ----------------------------------------------------------------------------
# test_classify.py : tests of function classes and sequential types
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from toniq import classify, crosscheck, function, inventory, match

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def spellings():
    return inventory.from_liberty(CASES / "match_spellings.lib", "spellings", "")["cells"]


@pytest.fixture(scope="module")
def groups():
    return inventory.from_liberty(CASES / "classify_groups.lib", "groups", "")["cells"]


def entry(outputs, three_state=None):
    """A combinational record from output functions over the pins they name."""
    inputs = sorted({name for text in outputs.values() for name in function.names(function.parse(text))}
                    | {name for text in (three_state or {}).values() for name in function.names(function.parse(text))})
    tables = {}
    for pin, text in outputs.items():
        tables[f"{pin}.function"] = {"mask": function.truth_table(function.parse(text), inputs)}
    for pin, text in (three_state or {}).items():
        tables[f"{pin}.three_state"] = {"mask": function.truth_table(function.parse(text), inputs)}
    return {"cell": "made", "inputs": inputs, "outputs": sorted(outputs), "internal": [], "tables": tables,
            "state": None, "statetable": None, "flags": {}}


def key(outputs, three_state=None):
    return classify.classify(entry(outputs, three_state))["class"]


# ----------------------------------------------------------------------------
# Combinational classes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("base", ["nand2", "nand4", "a21oi", "mux2", "edfxtp"])
def test_three_spellings_one_class(spellings, base):
    found = {classify.classify(spellings[f"{spelling}_{base}_1"])["class"] for spelling in ("amp", "star", "juxt")}
    assert len(found) == 1 and None not in found


def test_class_ignores_pin_names():
    assert key({"Y": "!(A&B)"}) == key({"Z": "!(X1*X2)"}) == "comb:2:7"


def test_inputs_permuted_but_not_inverted():
    assert key({"Y": "A&!B"}) == key({"Y": "!A&B"})
    assert key({"Y": "A&!B"}) != key({"Y": "A&B"})
    assert key({"Y": "(A&B)|C"}) == key({"Y": "A|(B&C)"})
    assert key({"Y": "(A&B)|C"}) != key({"Y": "(A|B)&C"})


def test_outputs_compared_as_a_set():
    assert key({"COUT": "A&B", "SUM": "A^B"}) == key({"S": "X^Y", "C": "X&Y"})
    assert key({"COUT": "A&B", "SUM": "A^B"}) != key({"COUT": "A|B", "SUM": "A^B"})


def test_three_state_in_class(groups):
    """Opposite enable polarity is another class, so einvp never stands for einvn."""
    einvp = classify.classify(groups["group_einvp_1"])["class"]
    einvn = classify.classify(groups["group_einvn_1"])["class"]
    assert einvp != einvn
    assert einvn == key({"Z": "!A"}, {"Z": "TE_B"})
    assert key({"Z": "A"}, {"Z": "TE_B"}) != key({"Z": "A"})


# ----------------------------------------------------------------------------
# Sequential types
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit, cell, name, form", [
    ("sky130",     "dfrtp_1",  "DFF_POS_D_CLEAR_LOW",                   "Q"),
    ("ihp-sg13g2", "dfrbp_1",  "DFF_POS_D_CLEAR_LOW",                   "Q+QN"),
    ("ihp-sg13g2", "dfrbpq_1", "DFF_POS_D_CLEAR_LOW",                   "Q"),
    ("sky130",     "dlxtp_1",  "LATCH_HIGH_D",                          "Q"),
    ("ihp-sg13g2", "dllr_1",   "LATCH_LOW_D_CLEAR_LOW",                 "Q+QN"),
    ("sky130",     "dfbbp_1",  "DFF_POS_D_CLEAR_LOW_PRESET_LOW_VAR_HL", "Q+QN"),
    ("sky130",     "edfxtp_1", "DFF_POS_NEXT_STATE_2Q_d8",              "Q"),
    ("ihp-sg13g2", "lgcp_1",   "STATETABLE_LATCH_POSEDGE",              None),
])
def test_kit_type_names(kit_inventories, kit, cell, name, form):
    record, found = kit_inventories[kit]
    result, _ = found[cell]
    assert (result["type"], result["form"]) == (name, form)


def test_case_type_names(groups):
    flip_flop = classify.classify(groups["group_dfbbn_1"])
    assert flip_flop["type"] == "DFF_NEG_D_CLEAR_LOW_PRESET_HIGH_VAR_LH"
    assert flip_flop["form"] == "Q+QN"
    latch = classify.classify(groups["group_dlrtn_1"])
    assert (latch["kind"], latch["type"], latch["form"]) == ("latch", "LATCH_LOW_D_CLEAR_LOW", "Q")


def test_clear_and_preset_polarity_in_class(groups):
    made = dict(groups["group_dfbbn_1"])
    record = classify.classify(made)["class"]
    swapped = {**made, "state": {**made["state"], "clear_preset": {"clear_preset_var1": "H",
                                                                    "clear_preset_var2": "L"}}}
    assert classify.classify(swapped)["class"] != record


def test_output_reading_an_input_is_unclassified(groups):
    made = dict(groups["group_dlrtn_1"])
    inputs = made["inputs"] + made["state"]["states"]
    mask = function.truth_table(function.parse("IQ&D"), inputs)
    made["tables"] = {"Q.function": {"mask": mask, "variables": inputs}}
    result = classify.classify(made)
    assert (result["kind"], result["class"]) == ("none", None)
    assert result["reason"] == "output Q of a sequential cell reads input D"


# ----------------------------------------------------------------------------
# Statetables
# ----------------------------------------------------------------------------

def test_statetable_rows():
    """A positive-level latch: transparent while CLK is low, holding while it is high."""
    table = {"inputs": ["CLK", "GATE"], "internal": ["M0"], "table": "L L : - : L,L H : - : H,H - : - : N"}
    (following,) = classify.expand_statetable(table, ["CLK", "GATE"], "gate")
    for row in range(8):
        clock, gate, stored = row & 1, (row >> 1) & 1, (row >> 2) & 1
        assert following[row] == (stored if clock else gate)


def test_statetable_gap_is_unknown():
    table = {"inputs": ["A"], "internal": ["S"], "table": "H : - : H"}
    (following,) = classify.expand_statetable(table, ["A"], "gap")
    assert list(following) == [classify.UNKNOWN, 1, classify.UNKNOWN, 1]


def test_statetable_input_left_out_is_free():
    table = {"inputs": ["A"], "internal": ["S"], "table": "L : - : L,H : - : H"}
    (following,) = classify.expand_statetable(table, ["A", "B"], "free")
    assert list(following) == [row & 1 for row in range(8)]


@pytest.mark.parametrize("text, words", [
    ("L : - : L,L : H : H", "contradicts"),
    ("R : - : L", "'R'"),
    ("L L : - : L", "does not fit"),
    ("L : - : Q", "next value 'Q'"),
])
def test_statetable_bad_rows(text, words):
    table = {"inputs": ["A"], "internal": ["S"], "table": text}
    with pytest.raises(classify.ClassifyError, match=words):
        classify.expand_statetable(table, ["A"], "bad")


def test_statetable_against_sympy(groups, monkeypatch):
    """The rows are evaluated a second time by sympy, and a misread row stops the classification."""
    original = classify.expand_statetable

    def misread(*arguments):
        tables = original(*arguments)
        tables[0][3] = 1 - tables[0][3]
        return tables

    monkeypatch.setattr(classify, "expand_statetable", misread)
    with pytest.raises(classify.ClassifyError, match="group_dlclkp_1: statetable of node M0 reads 00110111, "
                                                     "sympy gives 00100111"):
        classify.classify(groups["group_dlclkp_1"])


def test_sympy_statetable_contradiction():
    with pytest.raises(crosscheck.CrosscheckError, match="both levels"):
        crosscheck.statetable("L : - : L,L : H : H", ["A"], ["S"], ["A"])


def test_statetable_class_matches_other_spelling(kit_inventories, groups):
    _, found = kit_inventories["ihp-sg13g2"]
    assert classify.classify(groups["group_dlclkp_1"])["class"] == found["lgcp_1"][0]["class"]


# ----------------------------------------------------------------------------
# Pin correspondence
# ----------------------------------------------------------------------------

def test_pin_map_renames(spellings):
    cell = classify.signature(spellings["amp_nand2_1"])
    twin = classify.signature(spellings["star_nand2_1"])
    assert classify.pin_map(cell, twin) == {"A": "X1", "B": "X2", "Y": "Z"}


def test_pin_map_follows_function():
    cell = classify.signature(entry({"Y": "A&!B"}))
    twin = classify.signature(entry({"Y": "!A&B"}))
    assert classify.pin_map(cell, twin) == {"A": "B", "B": "A", "Y": "Y"}
    assert classify.pin_map(cell, classify.signature(entry({"Y": "A&B"}))) is None


def test_pin_map_keeps_equal_names():
    cell = classify.signature(entry({"Y": "!(A&B&C&D)"}))
    assert classify.pin_map(cell, cell) == {"A": "A", "B": "B", "C": "C", "D": "D", "Y": "Y"}


def test_permute_moves_rows():
    # A&!B over (A, B) is row 1 only; with B placed first it is row 2
    table = classify.array(0b0010, 2)
    assert list(classify.permute(table, 2, (1, 0))) == list(classify.array(0b0100, 2))
    assert np.array_equal(classify.permute(table, 2, (0, 1)), table)


# ----------------------------------------------------------------------------
# Library forms the kits do not use
# ----------------------------------------------------------------------------

def library(tmp_path, body):
    """The header of the group library around other cells."""
    text = (CASES / "classify_groups.lib").read_text()
    head = text[: text.index("\n  cell (")]
    path = tmp_path / "made.lib"
    path.write_text(head + "\n" + body + "\n}\n")
    return inventory.from_liberty(path, "made", "")["cells"]


def flip_flop(name, next_state="D", q="IQ", extra="", states="IQ, IQ_N", group=""):
    return f"""
  cell ({name}) {{
    ff ({states}) {{
      clocked_on : "CLK";
      next_state : "{next_state}";
      {group}
    }}
    pin (CLK) {{ direction : input; }}
    pin (D) {{ direction : input; }}
    pin (DE) {{ direction : input; }}
    pin (OE_B) {{ direction : input; }}
    pin (Q) {{ direction : output; function : "{q}"; {extra} }}
  }}"""


def test_sequential_enable_polarity(tmp_path):
    cells = library(tmp_path, flip_flop("low", extra='three_state : "OE_B";')
                    + flip_flop("high", extra='three_state : "!OE_B";') + flip_flop("plain"))
    keys = {name: classify.classify(cells[name])["class"] for name in ("low", "high", "plain")}
    assert len(set(keys.values())) == 3


def test_state_spelled_either_way(tmp_path):
    cells = library(tmp_path, flip_flop("direct", "(D&DE)|(IQ&!DE)") + flip_flop("inverse", "(D&DE)|(!IQ_N&!DE)"))
    direct, inverse = (classify.classify(cells[name]) for name in ("direct", "inverse"))
    assert direct["class"] == inverse["class"]
    assert direct["type"] == inverse["type"] == "DFF_POS_NEXT_STATE_2Q_d8"


def test_preset_values_without_both_pins(tmp_path):
    group = 'clear : "!DE"; clear_preset_var1 : L; clear_preset_var2 : H;'
    cells = library(tmp_path, flip_flop("values", group=group) + flip_flop("none", group='clear : "!DE";'))
    values, none = (classify.classify(cells[name]) for name in ("values", "none"))
    assert values["class"] == none["class"]
    assert values["type"] == none["type"] == "DFF_POS_D_CLEAR_LOW"


def test_statetable_output_by_node(tmp_path):
    body = (CASES / "classify_groups.lib").read_text().split("  cell (group_dlclkp_1)")[1]
    body = "  cell (group_dlclkp_1)" + body.rsplit("}", 1)[0]
    node = body.replace('state_function : "CLK M0";', 'internal_node : "M0";').replace("group_dlclkp_1", "node_1")
    cells = library(tmp_path, body + "\n" + node)
    assert cells["node_1"]["tables"]["GCLK.internal_node"]["text"] == "M0"
    result = classify.classify(cells["node_1"])
    assert result["kind"] == "statetable"
    assert result["class"] != classify.classify(cells["group_dlclkp_1"])["class"]


def test_state_function_without_statetable(tmp_path):
    body = """
  cell (odd_1) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; state_function : "!A"; }
  }"""
    result = classify.classify(library(tmp_path, body)["odd_1"])
    assert result["reason"] == "output Y has a state_function but the cell has no statetable"


# ----------------------------------------------------------------------------
# State stored as the inverse of the data
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def stored():
    return inventory.from_liberty(CASES / "classify_stored_inverse.lib", "stored", "")


@pytest.mark.parametrize("cell, name, form", [
    ("inverse_d_1",     "DFF_POS_D",                             "QN"),
    ("direct_d_1",      "DFF_POS_D",                             "QN"),
    ("inverse_clear_1", "DFF_POS_D_PRESET_LOW",                  "QN"),
    ("direct_preset_1", "DFF_POS_D_PRESET_LOW",                  "QN"),
    ("direct_clear_1",  "DFF_POS_D_CLEAR_LOW",                   "QN"),
    ("inverse_both_1",  "DFF_POS_D_CLEAR_LOW_PRESET_LOW_VAR_HL", "Q+QN"),
    ("direct_both_1",   "DFF_POS_D_CLEAR_LOW_PRESET_LOW_VAR_HL", "Q+QN"),
    ("inverse_latch_1", "LATCH_HIGH_D",                          "QN"),
    ("direct_latch_1",  "LATCH_HIGH_D",                          "QN"),
    ("inverse_q_1",     "DFF_POS_D",                             "Q"),
    ("flipped_q_1",     "DFF_POS_D",                             "QN"),
])
def test_stored_inverse_types(stored, cell, name, form):
    result = classify.classify(stored["cells"][cell])
    assert (result["type"], result["form"]) == (name, form)


@pytest.mark.parametrize("cell, twin, mapping", [
    ("inverse_d_1",        "direct_d_1",        {"CLK": "CLK", "D": "D", "QN": "QN"}),
    ("inverse_clear_1",    "direct_preset_1",   {"CLK": "CLK", "D": "D", "RESET_B": "RESET_B", "QN": "QN"}),
    ("inverse_both_1",     "direct_both_1",     {"CLK": "CLK", "D": "D", "RESET_B": "RESET_B", "SET_B": "SET_B",
                                                 "Q": "Q", "QN": "QN"}),
    ("inverse_also_1",     "direct_also_1",     {"CLK": "CLK", "D": "D", "SCK": "SCK", "SD": "SD", "QN": "QN"}),
    ("inverse_tristate_1", "direct_tristate_1", {"CLK": "CLK", "D": "D", "OE_B": "OE_B", "QN": "QN"}),
    ("inverse_latch_1",    "direct_latch_1",    {"D": "D", "GATE": "GATE", "QN": "QN"}),
    ("flipped_q_1",        "direct_d_1",        {"CLK": "CLK", "D": "D", "Q": "QN"}),
])
def test_stored_inverse_pairs(stored, cell, twin, mapping):
    (first, first_made), (second, second_made) = (classify.classify_with_signature(stored["cells"][name])
                                                  for name in (cell, twin))
    assert first["class"] == second["class"]
    assert first["type"] == second["type"]
    assert match.covers(first, second) and match.covers(second, first)
    assert classify.pin_map(first_made, second_made) == mapping


@pytest.mark.parametrize("cell, twin", [
    ("inverse_q_1",     "inverse_d_1"),
    ("inverse_q_1",     "direct_d_1"),
    ("direct_q_1",      "direct_d_1"),
    ("inverse_clear_1", "direct_clear_1"),
])
def test_stored_inverse_not_paired(stored, cell, twin):
    (first, first_made), (second, second_made) = (classify.classify_with_signature(stored["cells"][name])
                                                  for name in (cell, twin))
    assert not match.covers(first, second) and not match.covers(second, first)
    assert classify.pin_map(first_made, second_made) is None


def test_stored_inverse_values_exchanged(stored):
    """inverse_both_1 stores L on IQN and H on IQ, which direct_both_1 must give as H on IQ and L on IQN."""
    made = stored["cells"]["direct_both_1"]
    unexchanged = {**made, "state": {**made["state"], "clear_preset": {"clear_preset_var1": "L",
                                                                        "clear_preset_var2": "H"}}}
    assert classify.classify(unexchanged)["class"] != classify.classify(stored["cells"]["inverse_both_1"])["class"]


def test_stored_inverse_twins_in_table(stored):
    cells = stored["cells"]
    kits = []
    for prefix in ("inverse_", "direct_"):
        record = {**stored, "kit": prefix.strip("_"),
                  "cells": {name: entry for name, entry in cells.items() if name.startswith(prefix)}}
        kits.append((record, match.classes(record)))
    rows = match.table(kits)
    twins = {}
    for row in rows:
        if row["kit"] == "inverse":
            twins.setdefault(row["cell"], []).append(row["twin"])
    assert twins == {"inverse_d_1": ["direct_d_1"], "inverse_clear_1": ["direct_preset_1"],
                     "inverse_both_1": ["direct_both_1"], "inverse_also_1": ["direct_also_1"],
                     "inverse_tristate_1": ["direct_tristate_1"], "inverse_latch_1": ["direct_latch_1"],
                     "inverse_q_1": ["direct_q_1"]}


@pytest.mark.parametrize("names", [["IQN"], ["IQN", "IQ", "IQX"]])
def test_stored_inverse_needs_two_states(stored, names):
    made = stored["cells"]["inverse_d_1"]
    broken = {**made, "state": {**made["state"], "states": names}}
    record = {**stored, "cells": {"inverse_d_1": broken}}
    with pytest.raises(match.MatchError, match=f"classify_stored_inverse.lib: cell inverse_d_1: ff group "
                                               f"\\({', '.join(names)}\\) stores !D"):
        match.classes(record)


def test_pin_map_with_sequential_enable(stored):
    made = classify.signature(stored["cells"]["direct_tristate_1"])
    assert classify.pin_map(made, made) == {"CLK": "CLK", "D": "D", "OE_B": "OE_B", "QN": "QN"}
