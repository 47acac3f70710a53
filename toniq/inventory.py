# ----------------------------------------------------------------------------
# inventory.py : every cell of a kit, by what it does
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

from toniq import crosscheck, files, function
from toniq.liberty import read
from toniq.liberty.read import PIN_STRINGS

FORMAT = 2

# Groups of the sequential cells and their function attributes
FF_FUNCTIONS    = ("clocked_on", "next_state", "clear", "preset", "clocked_on_also", "next_state_also")
LATCH_FUNCTIONS = ("enable", "data_in", "clear", "preset", "enable_also", "data_in_also")
PRESET_VALUES   = ("L", "H", "N", "T", "X")

# Attributes of a state group that read the stored state as well as the inputs
STATE_READERS = ("next_state", "next_state_also", "data_in", "data_in_also")

DRIVE_PATTERN = re.compile(r"^(?P<base>.+)_(?P<drive>\d+)$")


class InventoryError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Function strings
# ----------------------------------------------------------------------------

def _table(text, variables, where, attribute, path):
    """Truth table of one string over the given variables, checked against sympy."""
    try:
        tree = function.parse(text, pins=variables)
        mask = function.truth_table(tree, variables)
    except function.FunctionError as error:
        error.cell, error.attribute = None, attribute
        raise InventoryError(f"{path}: {where}, {error}") from None
    try:
        crosscheck.check(text, variables, mask, f"{where}, attribute {attribute}")
    except crosscheck.CrosscheckError as error:
        raise InventoryError(f"{path}: {error}") from None
    return {"text": text, "variables": list(variables), "mask": mask}


# ----------------------------------------------------------------------------
# State groups
# ----------------------------------------------------------------------------

def _state_group(group, kind, inputs, where, path):
    names = group["outputs"]
    allowed = FF_FUNCTIONS if kind == "ff" else LATCH_FUNCTIONS
    known = set(allowed) | {"clear_preset_var1", "clear_preset_var2", "outputs"}
    unknown = sorted(set(group) - known)
    if unknown:
        raise InventoryError(f"{path}: {where}, {kind} group: unsupported attribute {unknown[0]}")

    record = {"states": names, "tables": {}, "clear_preset": {}}
    for attribute in allowed:
        if attribute not in group:
            continue
        text = group[attribute]
        if not isinstance(text, str):
            raise InventoryError(f"{path}: {where}, {kind}.{attribute} is not a string")
        variables = inputs + names if attribute in STATE_READERS else inputs
        record["tables"][attribute] = _table(text, variables, where, f"{kind}.{attribute}", path)

    for attribute in ("clear_preset_var1", "clear_preset_var2"):
        if attribute in group:
            value = group[attribute]
            if value not in PRESET_VALUES:
                raise InventoryError(f"{path}: {where}, {kind}.{attribute} is {value!r}, "
                                     f"not one of {' '.join(PRESET_VALUES)}")
            record["clear_preset"][attribute] = value

    primary = ("clocked_on", "next_state") if kind == "ff" else ("enable", "data_in")
    missing = [name for name in primary if name not in record["tables"]]
    if missing:
        raise InventoryError(f"{path}: {where}, {kind} group has no {missing[0]}")
    return record


def _statetable(table, inputs, internal, cell, path):
    unknown = [name for name in table["inputs"] if name not in inputs]
    if unknown:
        raise InventoryError(f"{path}: cell {cell}, statetable names {unknown[0]}, "
                             f"which is not an input pin")
    strange = [name for name in table["internal"] if name not in internal]
    if strange:
        raise InventoryError(f"{path}: cell {cell}, statetable node {strange[0]} "
                             f"is not an internal pin")
    return {"inputs": table["inputs"], "internal": table["internal"], "table": table["table"]}


# ----------------------------------------------------------------------------
# Cell record
# ----------------------------------------------------------------------------

def split_name(short):
    """Base name and drive strength of a cell name such as inv_8 (drive None without a suffix)."""
    found = DRIVE_PATTERN.match(short)
    if found is None:
        return short, None
    return found["base"], int(found["drive"])


def _pins(pins, where, path):
    """Pin records and the inputs, outputs and internal pins among them."""
    found = {pin: {key: values.get(key) for key in ("direction", *PIN_STRINGS, "capacitance")}
             for pin, values in pins.items()}
    for pin, values in found.items():
        if values["direction"] not in ("input", "output", "inout", "internal"):
            raise InventoryError(f"{path}: {where}, pin {pin} has direction {values['direction']!r}")
    groups = {direction: sorted(pin for pin, values in found.items() if values["direction"] in kinds)
              for direction, kinds in (("inputs", ("input",)), ("outputs", ("output", "inout")),
                                       ("internal", ("internal",)))}
    return found, groups


def _state(ff, latch, inputs, pins, where, path):
    if ff and latch:
        raise InventoryError(f"{path}: {where} has both an ff and a latch group")
    if not (ff or latch):
        return None
    kind = "ff" if ff else "latch"
    group = ff or latch
    names = group["outputs"]
    clash = [name for name in names if name in pins]
    if clash or len(set(names)) != len(names):
        raise InventoryError(f"{path}: {where}, {kind} state names {names} repeat or name a pin")
    return dict(kind=kind, **_state_group(group, kind, inputs, where, path))


def _pin_tables(pins, groups, variables, where, path):
    """Truth tables of every function-like attribute of the output and internal pins."""
    tables = {}
    for pin in groups["inputs"]:
        for attribute in ("function", "three_state", "state_function"):
            if pins[pin][attribute] is not None:
                raise InventoryError(f"{path}: {where}, input pin {pin} carries {attribute}")
    for pin in groups["outputs"] + groups["internal"]:
        values = pins[pin]
        for attribute in ("function", "three_state", "state_function"):
            if values[attribute] is None:
                continue
            if attribute != "state_function" and values["direction"] == "internal":
                raise InventoryError(f"{path}: {where}, internal pin {pin} carries {attribute}")
            tables[f"{pin}.{attribute}"] = _table(values[attribute], variables, where, f"{pin}.{attribute}", path)

        # An output that names a node and no state function shows that node
        node = values["internal_node"]
        if node is not None and values["direction"] != "internal" and values["state_function"] is None:
            tables[f"{pin}.internal_node"] = _table(node, variables, where, f"{pin}.internal_node", path)
    return tables


def record(cell, kit_prefix, path):
    name = cell.name
    short = name[len(kit_prefix):] if name.startswith(kit_prefix) else name
    base, drive = split_name(short)
    where = f"cell {name}"

    pins, groups = _pins({pin.name: vars(pin) for pin in cell.pins.values()}, where, path)
    inputs = groups["inputs"]
    entry = {"cell": name, "short": short, "base": base, "drive": drive, "area": cell.area,
             **groups, "pins": pins, "pg_pins": cell.pg_pins, "flags": cell.flags,
             "state": None, "statetable": None, "tables": {}, "test_cell": None}

    # State groups
    entry["state"] = _state(cell.ff, cell.latch, inputs, pins, where, path)
    states = entry["state"]["states"] if entry["state"] else []
    if cell.statetable:
        if states:
            raise InventoryError(f"{path}: {where} has a statetable beside an ff or latch group")
        entry["statetable"] = _statetable(cell.statetable, inputs, groups["internal"], name, path)
        states = entry["statetable"]["internal"]

    # Pin functions, and the supplies that power each output down
    entry["tables"] = _pin_tables(pins, groups, inputs + states, where, path)
    supplies = sorted(cell.pg_pins)
    for pin, values in pins.items():
        if values["power_down_function"] is not None:
            entry["tables"][f"{pin}.power_down_function"] = _table(
                values["power_down_function"], supplies, where, f"{pin}.power_down_function", path)

    # Scan view
    if cell.test_cell:
        view = f"{where} test_cell"
        test_pins, test_groups = _pins(cell.test_cell["pins"], view, path)
        state = _state(cell.test_cell["ff"], cell.test_cell["latch"], test_groups["inputs"], test_pins, view, path)
        variables = test_groups["inputs"] + (state["states"] if state else [])
        entry["test_cell"] = {"pins": test_pins, **test_groups, "state": state,
                              "tables": _pin_tables(test_pins, test_groups, variables, view, path)}
    return entry


# ----------------------------------------------------------------------------
# Inventory files
# ----------------------------------------------------------------------------

def build(kit, cache_dir=None):
    """Records of every cell in the kit's Liberty, with the file's header facts."""
    return from_liberty(kit.liberty, kit.name, kit.prefix, cache_dir)


def from_liberty(path, kit_name, prefix, cache_dir=None):
    header, cells = read.read(path, cache_dir=cache_dir)
    if not cells:
        raise InventoryError(f"{path}: Liberty file holds no cell")
    records = {}
    for cell in cells.values():
        entry = record(cell, prefix, path)
        if entry["short"] in records:
            raise InventoryError(f"{path}: cells {records[entry['short']]['cell']} and {cell.name} "
                                 f"both shorten to {entry['short']}")
        records[entry["short"]] = entry
    return {"format": FORMAT, "kit": kit_name, "library": header.library, "liberty": str(path),
            "sha256": digest(path), "cells": dict(sorted(records.items()))}


digest = read.digest


def save(inventory, path, write=files.write_text):
    return write(path, json.dumps(inventory, indent=1) + "\n")


def load(path, kit=None):
    """An inventory file; with a kit, one that was built from the kit's present Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise InventoryError(f"{path} is missing: run toniq inventory first")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise InventoryError(f"{path}: cannot read inventory ({error})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT or not isinstance(data.get("cells"), dict):
        raise InventoryError(f"{path}: not an inventory of format {FORMAT}")
    if kit is not None and (data.get("liberty") != str(kit.liberty) or data.get("sha256") != digest(kit.liberty)):
        raise InventoryError(f"{path} was not built from {kit.liberty} as it is now: run toniq inventory again")
    return data
