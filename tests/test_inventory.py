# ----------------------------------------------------------------------------
# test_inventory.py : tests of the cell inventory of both kits
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from toniq import crosscheck, inventory
from toniq import kit as kits

CASES = Path(__file__).parent / "cases"


def case(name):
    return inventory.from_liberty(CASES / name, "cases", "")


# ----------------------------------------------------------------------------
# Kit libraries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit, cells", [("sky130", 428), ("ihp-sg13g2", 84)])
def test_every_cell_recorded(kit_inventories, kit, cells):
    record, _ = kit_inventories[kit]
    assert len(record["cells"]) == cells
    assert record["sha256"] == inventory.digest(kits.load(kit).liberty)


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_every_table_against_sympy(kit_inventories, kit):
    """Every string of every cell, evaluated again by sympy over the same variables."""
    record, _ = kit_inventories[kit]
    strings = 0
    for entry in record["cells"].values():
        tables = []
        for view in (entry, entry["test_cell"]):
            if view is None:
                continue
            tables += view["tables"].values()
            if view["state"]:
                tables += view["state"]["tables"].values()
        for table in tables:
            assert crosscheck.table(table["text"], table["variables"]) == table["mask"], (
                f"{entry['cell']}: {table['text']}")
            strings += 1
    assert strings > len(record["cells"])


def test_kit_groups(kit_inventories):
    sky130, _ = kit_inventories["sky130"]
    dfbbp = sky130["cells"]["dfbbp_1"]
    assert dfbbp["state"]["kind"] == "ff"
    assert dfbbp["state"]["states"] == ["IQ", "IQ_N"]
    assert sorted(dfbbp["state"]["tables"]) == ["clear", "clocked_on", "next_state", "preset"]
    assert dfbbp["state"]["clear_preset"] == {"clear_preset_var1": "H", "clear_preset_var2": "L"}
    assert sky130["cells"]["ebufn_2"]["pins"]["Z"]["three_state"] == "(TE_B)"

    sg13g2, _ = kit_inventories["ihp-sg13g2"]
    gate = sg13g2["cells"]["lgcp_1"]
    assert gate["statetable"]["inputs"] == ["CLK", "GATE"]
    assert gate["statetable"]["internal"] == ["int_GATE"]
    assert gate["statetable"]["table"] == "L L : - : L,L H : - : H,H - : - : N"
    assert gate["internal"] == ["int_GATE"]
    assert gate["tables"]["GCLK.state_function"]["variables"] == ["CLK", "GATE", "int_GATE"]
    assert sg13g2["cells"]["dllr_1"]["state"]["kind"] == "latch"


@pytest.mark.parametrize("short, base, drive", [
    ("inv_8", "inv", 8), ("lpflow_clkinvkapwr_16", "lpflow_clkinvkapwr", 16),
    ("a2111oi_0", "a2111oi", 0), ("tiehi", "tiehi", None), ("dlygate4sd1_1", "dlygate4sd1", 1),
])
def test_split_name(short, base, drive):
    assert inventory.split_name(short) == (base, drive)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("inventory_garbled.lib", ["garbled_nand2_1", "Y.function", "column 4", "unexpected ')'"]),
    ("inventory_unknown_pin.lib", ["unknown_nand2_1", "Y.function", "column 4", "unknown pin 'Q'"]),
    ("inventory_bad_preset.lib", ["bad_dfbbp_1", "clear_preset_var1", "'Z'"]),
])
def test_bad_string_names_file_and_place(name, words):
    with pytest.raises(inventory.InventoryError) as caught:
        case(name)
    message = str(caught.value)
    assert message.startswith(str(CASES / name))
    for word in words:
        assert word in message


def test_sympy_disagreement_stops(monkeypatch):
    """A table that sympy does not reproduce stops the inventory with the cell named."""
    original = inventory.function.truth_table
    monkeypatch.setattr(inventory.function, "truth_table", lambda tree, names: original(tree, names) ^ 1)
    with pytest.raises(inventory.InventoryError, match="amp_nand2_1, attribute Y.function.*differs from sympy at A=0 B=0"):
        case("match_spellings.lib")


def test_statetable_node_must_be_internal(tmp_path):
    text = (CASES / "classify_groups.lib").read_text().replace("direction : internal;", "direction : input;")
    (tmp_path / "moved.lib").write_text(text)
    with pytest.raises(inventory.InventoryError, match="group_dlclkp_1.*M0"):
        inventory.from_liberty(tmp_path / "moved.lib", "cases", "")


def test_load_refuses_stale_and_garbled(tmp_path):
    kit = kits.load("ihp-sg13g2")
    path = tmp_path / "ihp-sg13g2.json"
    record = case("classify_groups.lib")
    inventory.save(record, path)
    with pytest.raises(inventory.InventoryError, match="was not built from"):
        inventory.load(path, kit)
    assert inventory.load(path)["cells"].keys() == record["cells"].keys()

    path.write_text(json.dumps(record)[:200])
    with pytest.raises(inventory.InventoryError, match="cannot read"):
        inventory.load(path)
    with pytest.raises(inventory.InventoryError, match="missing"):
        inventory.load(tmp_path / "nothere.json")


# ----------------------------------------------------------------------------
# Library forms the kits do not use
# ----------------------------------------------------------------------------

def made(tmp_path, body, prefix=""):
    text = (CASES / "classify_groups.lib").read_text()
    path = tmp_path / "made.lib"
    path.write_text(text[: text.index("\n  cell (")] + "\n" + body + "\n}\n")
    return path, lambda: inventory.from_liberty(path, "made", prefix)


NAND = """
  cell ({name}) {{
    pin (A) {{ direction : input; }}
    pin (B) {{ direction : input; }}
    pin (Y) {{ direction : output; function : "{function}"; {extra} }}
    {rest}
  }}"""


@pytest.mark.parametrize("body, words", [
    (NAND.format(name="pg", function="!(A&B)", extra="", rest="pg_pin () { pg_type : primary_power; }"),
     "pg_pin group without a name"),
    (NAND.format(name="pin", function="!(A&B)", extra="", rest="pin () { direction : input; }"),
     "pin group without a name"),
    (NAND.format(name="twice", function="!(A&B)", extra="",
                 rest='ff (IQ, IQN) { clocked_on : "A"; next_state : "B"; next_state : "!B"; }'),
     "next_state appears twice"),
])
def test_reader_refuses(tmp_path, body, words):
    path, build = made(tmp_path, body)
    with pytest.raises(inventory.read.LibertyError, match=words) as caught:
        build()
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("body, words", [
    (NAND.format(name="clash", function="IQ", extra="", rest='ff (A, IQ) { clocked_on : "B"; next_state : "B"; }'),
     "state names \\['A', 'IQ'\\] repeat or name a pin"),
    (NAND.format(name="down", function="!(A&B)", extra='power_down_function : "(!VDD +) VSS";',
                 rest="pg_pin (VDD) { pg_type : primary_power; } pg_pin (VSS) { pg_type : primary_ground; }"),
     "cell down, attribute Y.power_down_function"),
    (NAND.format(name="scan", function="!(A&B)", extra="",
                 rest='test_cell () { pin (A) { direction : input; } pin (Y) { direction : output; '
                      'function : "IQ &| !"; } ff (IQ, IQN) { clocked_on : "A"; next_state : "A"; } }'),
     "cell scan test_cell, attribute Y.function"),
    (NAND.format(name="inv_1", function="!A", extra="", rest="")
     + NAND.format(name="amp_inv_1", function="A", extra="", rest=""),
     "both shorten to inv_1"),
])
def test_inventory_refuses(tmp_path, body, words):
    path, build = made(tmp_path, body, prefix="amp_")
    with pytest.raises(inventory.InventoryError, match=words) as caught:
        build()
    assert str(caught.value).startswith(str(path))


def test_power_down_and_scan_view(kit_inventories):
    """The power-down function and the scan view's strings are parsed with the rest."""
    sky130, _ = kit_inventories["sky130"]
    entry = sky130["cells"]["sdfbbn_1"]
    down = entry["tables"]["Q.power_down_function"]
    assert down["text"] == "(!VPWR + VGND)"
    assert down["variables"] == ["VGND", "VNB", "VPB", "VPWR"]
    scan = entry["test_cell"]
    assert scan["inputs"] == ["CLK_N", "D", "RESET_B", "SCD", "SCE", "SET_B"]
    assert scan["state"]["tables"]["next_state"]["text"] == "D"
    assert scan["tables"]["Q_N.function"]["text"] == "IQ_N"
