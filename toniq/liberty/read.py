# ----------------------------------------------------------------------------
# read.py : Liberty header and cell reader
# ----------------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import hashlib
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from toniq import files


class LibertyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}

UNIT_PATTERN = re.compile(
    r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumk]?)(s|V|A|W|ohm)\s*$")


def units(text) -> float:
    match = UNIT_PATTERN.match(_text(text))
    if match is None:
        raise LibertyError(f"unknown unit {_text(text)!r}")
    number, prefix, _ = match.groups()
    return float(number) * PREFIXES[prefix]


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

THRESHOLDS = tuple(
    f"{name}_{edge}"
    for name in ("input_threshold_pct", "output_threshold_pct",
                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("rise", "fall"))

TABLES = {
    "delay": ("timing", "lu_table_template",
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
    "power": ("internal_power", "power_lut_template",
              ("rise_power", "fall_power")),
}

# Pin attributes kept as text
PIN_STRINGS = ("function", "three_state", "state_function", "internal_node", "power_down_function")

# Cell attributes kept in the inventory for the matching report
CELL_FLAGS = ("clock_gating_integrated_cell", "is_isolation_cell", "is_level_shifter",
              "dont_use", "dont_touch")

SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}


@dataclass
class Header:
    path: str
    library: str
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    current_unit: float
    leakage_power_unit: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    thresholds: dict[str, float]
    slew_derate_from_library: float
    voltage_map: dict[str, float]

    def ramp_per_slew(self, edge: str) -> float:
        if edge not in ("rise", "fall"):
            raise LibertyError(f"{self.path}: edge must be rise or fall, not {edge!r}")
        lower = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        if upper <= lower:
            raise LibertyError(
                f"{self.path}: slew thresholds for {edge} are not increasing "
                f"({lower} to {upper} percent)")
        return self.slew_derate_from_library / ((upper - lower) / 100.0)


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None
    capacitance: float | None = None
    state_function: str | None = None
    internal_node: str | None = None
    power_down_function: str | None = None


@dataclass
class Cell:
    name: str
    area: float | None
    pins: dict[str, Pin]
    pg_pins: dict[str, str]
    ff: dict | None = None
    latch: dict | None = None
    statetable: dict | None = None
    ranges: dict[str, tuple] = field(default_factory=dict)
    path: str = ""
    test_cell: dict | None = None
    flags: dict[str, str] = field(default_factory=dict)

    def index_range(self, kind: str = "delay"):
        if kind not in TABLES:
            raise LibertyError(f"{self.path}: unknown table kind {kind!r}")
        if kind not in self.ranges:
            raise LibertyError(
                f"{self.path}: cell {self.name} has no {kind} table with a slew "
                f"and a load axis")
        return self.ranges[kind]


# ----------------------------------------------------------------------------
# Attribute helpers
# ----------------------------------------------------------------------------

def _text(value) -> str:
    if isinstance(value, EscapedString):
        value = value.value
    text = str(value).strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        text = text[1:-1]
    return text


def _plain(value):
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, (int, float)):
        return value
    return _text(value)


def _single(group: Group, name: str, where: str):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LibertyError(f"{where}: attribute {name} appears {len(values)} times")
    return values[0] if values else None


def _number(value, where: str, name: str) -> float:
    try:
        return float(_text(value))
    except ValueError:
        raise LibertyError(f"{where}: {name} is not a number ({_text(value)!r})") from None


def _required(group: Group, name: str, where: str) -> float:
    value = _single(group, name, where)
    if value is None:
        raise LibertyError(f"{where}: attribute {name} is missing")
    return _number(value, where, name)


def _unit(group: Group, name: str, where: str) -> float:
    value = _single(group, name, where)
    if value is None:
        raise LibertyError(f"{where}: attribute {name} is missing")
    try:
        return units(value)
    except LibertyError as error:
        raise LibertyError(f"{where}: {name}: {error}") from None


def _indices(value, where: str) -> list[float]:
    parts = value if isinstance(value, (list, tuple)) else [value]
    text = ",".join(_text(part) for part in parts)
    try:
        return [float(item) for item in re.split(r"[,\s]+", text) if item]
    except ValueError:
        raise LibertyError(f"{where}: index is not a list of numbers ({text!r})") from None


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def _capacitance_unit(library: Group, where: str) -> float:
    value = _single(library, "capacitive_load_unit", where)
    if value is None:
        raise LibertyError(f"{where}: attribute capacitive_load_unit is missing")
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise LibertyError(f"{where}: capacitive_load_unit needs a number and a unit")
    scale = _number(value[0], where, "capacitive_load_unit")
    unit = _text(value[1]).lower()
    if len(unit) != 2 or unit[1] != "f" or unit[0] not in PREFIXES:
        raise LibertyError(f"{where}: capacitive_load_unit has unknown unit {unit!r}")
    return scale * PREFIXES[unit[0]]


def _header(library: Group, path: Path) -> Header:
    where = str(path)
    if not library.args:
        raise LibertyError(f"{where}: library group has no name")

    thresholds = {name: _required(library, name, where) for name in THRESHOLDS}

    # The Liberty Reference Manual defaults the derate to 1.0 when it is absent
    derate = _single(library, "slew_derate_from_library", where)
    derate = 1.0 if derate is None else _number(derate, where, "slew_derate_from_library")

    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise LibertyError(f"{where}: voltage_map needs a name and a voltage")
        voltage_map[_text(entry[0])] = _number(entry[1], where, "voltage_map")

    return Header(
        path=where,
        library=_text(library.args[0]),
        time_unit=_unit(library, "time_unit", where),
        capacitance_unit=_capacitance_unit(library, where),
        voltage_unit=_unit(library, "voltage_unit", where),
        current_unit=_unit(library, "current_unit", where),
        leakage_power_unit=_unit(library, "leakage_power_unit", where),
        nom_voltage=_required(library, "nom_voltage", where),
        nom_temperature=_required(library, "nom_temperature", where),
        nom_process=_required(library, "nom_process", where),
        thresholds=thresholds,
        slew_derate_from_library=derate,
        voltage_map=voltage_map,
    )


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def _templates(library: Group, kind: str) -> dict[str, Group]:
    return {_text(group.args[0]): group
            for group in library.get_groups(kind) if group.args}


def _axes(table: Group, templates: dict[str, Group], where: str):
    if not table.args:
        raise LibertyError(f"{where}: {table.group_name} table names no template")
    name = _text(table.args[0])
    if name == "scalar":
        return [], []
    template = templates.get(name)
    if template is None:
        raise LibertyError(f"{where}: template {name} is not defined")

    slews, loads = [], []
    for number in ("1", "2"):
        index = _single(table, f"index_{number}", where)
        if index is None:
            index = _single(template, f"index_{number}", where)
        variable = _single(template, f"variable_{number}", where)
        if variable is None:
            if index is not None:
                raise LibertyError(f"{where}: template {name} has index_{number} "
                                   f"but no variable_{number}")
            continue
        if index is None:
            raise LibertyError(f"{where}: {table.group_name} has no index_{number}")
        variable = _text(variable)
        if variable in SLEW_VARIABLES:
            slews += _indices(index, where)
        elif variable in LOAD_VARIABLES:
            loads += _indices(index, where)
        else:
            raise LibertyError(f"{where}: template {name} uses unsupported axis {variable}")
    return slews, loads


def _ranges(cell: Group, templates: dict[str, dict[str, Group]], where: str):
    ranges = {}
    for kind, (parent, template_kind, names) in TABLES.items():
        slews, loads = [], []
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups(parent):
                for table in group.groups:
                    if table.group_name not in names:
                        continue
                    table_slews, table_loads = _axes(table, templates[template_kind], where)
                    slews += table_slews
                    loads += table_loads
        if slews and loads:
            ranges[kind] = ((min(slews), max(slews)), (min(loads), max(loads)))
    return ranges


def _one_group(cell: Group, kind: str, where: str) -> Group | None:
    groups = cell.get_groups(kind)
    if len(groups) > 1:
        raise LibertyError(f"{where}: more than one {kind} group")
    return groups[0] if groups else None


def _state_group(cell: Group, kind: str, where: str) -> dict | None:
    group = _one_group(cell, kind, where)
    if group is None:
        return None
    if len(group.args) != 2:
        raise LibertyError(f"{where}: {kind} group needs two state names")
    state = {}
    for attribute in group.attributes:
        if attribute.name in state:
            raise LibertyError(f"{where}: {kind} attribute {attribute.name} appears twice")
        state[attribute.name] = _plain(attribute.value)
    state["outputs"] = [_text(arg) for arg in group.args]
    return state


def _statetable(cell: Group, where: str) -> dict | None:
    group = _one_group(cell, "statetable", where)
    if group is None:
        return None
    if len(group.args) != 2:
        raise LibertyError(f"{where}: statetable group needs input and internal node lists")
    table = _single(group, "table", where)
    if table is None:
        raise LibertyError(f"{where}: statetable has no table")
    inputs, internal = (_text(argument).split() for argument in group.args)

    # Rows continued with a backslash keep it in the parsed string
    rows = [" ".join(row.replace("\\", " ").split()) for row in _text(table).split(",")]
    return {"inputs": inputs, "internal": internal, "table": ",".join(rows)}


def _flags(cell: Group, where: str) -> dict[str, str]:
    flags = {}
    for name in CELL_FLAGS:
        value = _single(cell, name, where)
        if value is not None:
            flags[name] = _text(value)
    return flags


def _pin(group: Group, name: str, where: str) -> Pin:
    direction = _single(group, "direction", where)
    if direction is None:
        raise LibertyError(f"{where}: pin {name} has no direction")
    texts = {}
    for attribute in PIN_STRINGS:
        value = _single(group, attribute, f"{where}: pin {name}")
        texts[attribute] = None if value is None else _text(value)
    capacitance = _single(group, "capacitance", where)
    return Pin(
        name=name,
        direction=_text(direction),
        capacitance=None if capacitance is None else _number(capacitance, where, "capacitance"),
        **texts,
    )


def _pins(group: Group, where: str) -> dict[str, Pin]:
    pins = {}
    for pin_group in group.get_groups("pin"):
        if not pin_group.args:
            raise LibertyError(f"{where}: pin group without a name")
        for argument in pin_group.args:
            pin_name = _text(argument)
            if pin_name in pins:
                raise LibertyError(f"{where}: pin {pin_name} is defined twice")
            pins[pin_name] = _pin(pin_group, pin_name, where)
    return pins


def _test_cell(cell: Group, where: str) -> dict | None:
    """Pins and state group of the scan view, as plain data."""
    group = _one_group(cell, "test_cell", where)
    if group is None:
        return None
    where = f"{where}: test_cell"
    pins = {name: dataclasses.asdict(pin) for name, pin in _pins(group, where).items()}
    return {"pins": pins, "ff": _state_group(group, "ff", where), "latch": _state_group(group, "latch", where)}


def _cell(group: Group, templates, path: Path) -> Cell:
    name = _text(group.args[0])
    where = f"{path}: cell {name}"

    for kind in ("bus", "bundle", "ff_bank", "latch_bank"):
        if group.get_groups(kind):
            raise LibertyError(f"{where}: {kind} groups are not supported")

    pins = _pins(group, where)

    pg_pins = {}
    for pg_group in group.get_groups("pg_pin"):
        if not pg_group.args:
            raise LibertyError(f"{where}: pg_pin group without a name")
        pg_name = _text(pg_group.args[0])
        pg_type = _single(pg_group, "pg_type", where)
        if pg_type is None:
            raise LibertyError(f"{where}: pg_pin {pg_name} has no pg_type")
        pg_pins[pg_name] = _text(pg_type)

    area = _single(group, "area", where)
    return Cell(
        name=name,
        area=None if area is None else _number(area, where, "area"),
        pins=pins,
        pg_pins=pg_pins,
        ff=_state_group(group, "ff", where),
        latch=_state_group(group, "latch", where),
        statetable=_statetable(group, where),
        ranges=_ranges(group, templates, where),
        path=str(path),
        test_cell=_test_cell(group, where),
        flags=_flags(group, where),
    )


def _cells(library: Group, path: Path, names=None) -> dict[str, Cell]:
    templates = {kind: _templates(library, kind)
                 for kind in ("lu_table_template", "power_lut_template")}
    cells = {}
    for group in library.get_groups("cell"):
        if not group.args:
            raise LibertyError(f"{path}: cell group without a name")
        name = _text(group.args[0])
        if names is not None and name not in names:
            continue
        if name in cells:
            raise LibertyError(f"{path}: cell {name} is defined twice")
        cells[name] = _cell(group, templates, path)
    return cells


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

CACHE_FORMAT = 3


def digest(path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _cache_key(path: Path) -> dict:
    return {"path": str(path.resolve()), "sha256": digest(path)}


def _cache_file(cache_dir, key: dict) -> Path:
    digest = hashlib.sha256(key["path"].encode()).hexdigest()[:20]
    return Path(cache_dir) / f"liberty-{digest}.json"


def _tuples(value):
    if isinstance(value, list):
        return tuple(_tuples(item) for item in value)
    return value


def _load_cache(cache_file: Path, key: dict, path: Path):
    # A cache that cannot be read is treated as absent, so it is rebuilt from the file
    try:
        data = json.loads(cache_file.read_text())
        if data.get("format") != CACHE_FORMAT or data.get("key") != key:
            return None
        header = Header(**data["header"])
        header.path = str(path)
        cells = {}
        for name, fields in data["cells"].items():
            fields = dict(fields)
            fields["pins"] = {pin: Pin(**values) for pin, values in fields["pins"].items()}
            fields["ranges"] = {kind: _tuples(value) for kind, value in fields["ranges"].items()}
            fields["path"] = str(path)
            cells[name] = Cell(**fields)
        return header, cells
    except (OSError, ValueError, TypeError, KeyError, AttributeError):
        return None


def _store_cache(cache_file: Path, key: dict, header: Header, cells: dict[str, Cell]):
    data = {
        "format": CACHE_FORMAT,
        "key": key,
        "header": dataclasses.asdict(header),
        "cells": {name: dataclasses.asdict(cell) for name, cell in cells.items()},
    }
    files.write_text(cache_file, json.dumps(data))


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _parse(path: Path) -> Group:
    text = path.read_text(encoding="utf-8", errors="replace")
    if not text.strip():
        raise LibertyError(f"{path}: Liberty file is empty")

    # liberty-parser raises assorted exception types on bad input
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse Liberty ({error})") from None

    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")
    return library


def read(path, cells=None, cache_dir=None) -> tuple[Header, dict[str, Cell]]:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    if path.stat().st_size == 0:
        raise LibertyError(f"{path}: Liberty file is empty")
    wanted = None if cells is None else list(cells)

    loaded = None
    if cache_dir is not None:
        key = _cache_key(path)
        cache_file = _cache_file(cache_dir, key)
        loaded = _load_cache(cache_file, key, path)

    if loaded is None:
        library = _parse(path)
        header = _header(library, path)
        if cache_dir is not None:
            every_cell = _cells(library, path)
            _store_cache(cache_file, key, header, every_cell)
        else:
            every_cell = _cells(library, path, None if wanted is None else set(wanted))
    else:
        header, every_cell = loaded

    if wanted is None:
        return header, every_cell
    missing = [name for name in wanted if name not in every_cell]
    if missing:
        raise LibertyError(f"{path}: cells not found: {', '.join(missing)}")
    return header, {name: every_cell[name] for name in wanted}
