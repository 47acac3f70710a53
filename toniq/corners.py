# ----------------------------------------------------------------------------
# corners.py : corner names and profile corners
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from toniq.kit import shown


@dataclass(frozen=True)
class Corner:
    process: str
    supply: float
    temperature: float

    @property
    def name(self):
        return name(self.process, self.supply, self.temperature)


def name(process, supply, temperature):
    """Corner names in the kits' own style, the supply to 1 mV with at least two decimals.

    Examples are tt_027C_1v80, tt_027C_0v765 and tt_n40C_0v612.
    """
    degrees = round(temperature)
    if abs(degrees - temperature) > 1e-9:
        raise ValueError(f"temperature {temperature} C is not a whole degree")
    degrees_text = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    millivolts = round(supply * 1000)
    if supply <= 0 or abs(millivolts - supply * 1000) > 1e-6:
        raise ValueError(f"supply {supply} V is not a positive multiple of 1 mV")
    volts, rest = divmod(millivolts, 1000)
    decimals = f"{rest // 10:02d}" if rest % 10 == 0 else f"{rest:03d}"
    return f"{process}_{degrees_text}C_{volts}v{decimals}"


def parse(text):
    """A corner from its name, which must be in exactly the form that name() writes."""
    found = re.fullmatch(r"([a-z]{2})_(?:n(\d{2,3})|(\d{3}))C_(\d+)v(\d{2,3})", text)
    if not found:
        raise ValueError(f"'{text}' is not a corner name such as tt_027C_1v80 or tt_n40C_0v612")
    temperature = -int(found[2]) if found[2] else int(found[3])
    corner = Corner(found[1], int(found[4]) + int(found[5]) / 10 ** len(found[5]), temperature)
    if corner.name != text:
        raise ValueError(f"'{text}' is not a corner name as written; the same corner is written {corner.name}")
    return corner


# ----------------------------------------------------------------------------
# Supplies from the kit threshold
# ----------------------------------------------------------------------------

NOMINAL = "nominal"


def supply_of(multiple, threshold):
    """MULTIPLE x THRESHOLD to the nearest 1 mV, a half rounded up.

    Both factors are taken at their shortest decimal form, so that 0.8 x 0.944375 lands on
    0.7555 V and rounds to 0.756 V rather than on the binary value just below it.
    """
    for value, what in ((multiple, "multiple"), (threshold, "threshold")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or value == float("inf"):
            raise ValueError(f"{what} {value!r} is not a number above 0")
    exact = Decimal(repr(float(multiple))) * Decimal(repr(float(threshold)))
    rounded = float(exact.quantize(Decimal("0.001"), rounding=ROUND_HALF_UP))
    if rounded <= 0:
        raise ValueError(f"{multiple} x {threshold} V rounds to no supply")
    return rounded


@dataclass(frozen=True)
class Planned:
    corner: Corner
    multiple: object      # a number, or NOMINAL for the kit's nominal supply


def profile_corners(settings, nominal_supply, threshold):
    """A profile's corners for one kit: its listed ones, or every multiple and the nominal supply at
    every temperature."""
    if settings.get("corners"):
        pairs = [(multiple, temperature) for multiple, temperature in settings["corners"]]
    else:
        pairs = [(multiple, temperature) for temperature in settings["temperatures"]
                 for multiple in (NOMINAL, *settings["multiples"])]
    planned = []
    for multiple, temperature in pairs:
        supply = nominal_supply if multiple == NOMINAL else supply_of(multiple, threshold)
        planned.append(Planned(Corner(settings["process"], supply, temperature), multiple))
    names = [item.corner.name for item in planned]
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise ValueError(f"corners {', '.join(twice)} come out twice, so two multiples round to one supply")
    return planned


# ----------------------------------------------------------------------------
# Corner table
# ----------------------------------------------------------------------------

COMMITTED = Path(__file__).resolve().parent.parent / "signoff" / "corners.csv"
PROFILE   = "ci"        # the one profile whose corners and threshold report are committed
COLUMNS   = ("kit", "corner", "multiple", "supply", "temperature", "vth_kit", "flavour")

# Each column as row() writes it
WORD        = r"[A-Za-z0-9][A-Za-z0-9_.-]*"
MULTIPLE    = r"\d+(\.\d+)?"
SUPPLY      = r"\d+\.\d{3}"
TEMPERATURE = r"-?\d+"
VTH_KIT     = r"\d+\.\d{4}"


class CornerError(RuntimeError):
    pass


def row(kit_name, planned, record):
    return {"kit": kit_name, "corner": planned.corner.name, "multiple": str(planned.multiple),
            "supply": f"{planned.corner.supply:.3f}", "temperature": f"{planned.corner.temperature:g}",
            "vth_kit": f"{record['vth_kit']:.4f}", "flavour": record["flavour"]}


def table_text(rows, profile_name, run_name):
    lines = [f"# Generated by toniq threshold from run {run_name}, profile {profile_name}; regenerate, do not edit.",
             ",".join(COLUMNS)]
    lines += [",".join(item[column] for column in COLUMNS) for item in rows]
    return "\n".join(lines) + "\n"


def read_table(path):
    """Rows of a corner table, and the profile its first line names; a garbled table is an error."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CornerError(f"corner table {shown(path)} cannot be read ({error})") from None
    found = re.fullmatch(r"# Generated by toniq threshold from run \S+, profile ([\w.-]+); regenerate, do not edit\.",
                         lines[0]) if lines else None
    if not found or len(lines) < 3 or lines[1] != ",".join(COLUMNS):
        raise CornerError(f"corner table {shown(path)}: no generator line, column line or rows")
    rows, seen = [], {}
    for number, line in enumerate(lines[2:], 3):
        values = line.split(",")
        if len(values) != len(COLUMNS):
            raise CornerError(f"corner table {shown(path)} line {number}: {len(values)} values, "
                              f"{len(COLUMNS)} columns")
        item = dict(zip(COLUMNS, values))
        try:
            check_row(item)
        except ValueError as error:
            raise CornerError(f"corner table {shown(path)} line {number}: {error}") from None

        # One threshold, flavour and nominal supply a kit, and each corner once
        kit = seen.setdefault(item["kit"], {"corners": set()})
        shared = {"vth_kit": item["vth_kit"], "flavour": item["flavour"]}
        if item["multiple"] == NOMINAL:
            shared["nominal supply"] = item["supply"]
        for what, value in shared.items():
            line_before, value_before = kit.setdefault(what, (number, value))
            if value != value_before:
                raise CornerError(f"corner table {shown(path)} line {number}: {what} {value} of {item['kit']} "
                                  f"differs from {value_before} on line {line_before}")
        if item["corner"] in kit["corners"]:
            raise CornerError(f"corner table {shown(path)} line {number}: {item['kit']} {item['corner']} is listed "
                              "twice")
        kit["corners"].add(item["corner"])
        rows.append(item)
    return found[1], rows


def check_row(item):
    """Every value of one table row in the form row() writes, and the supply, temperature and multiple in
    agreement with the corner name and the threshold."""
    if not re.fullmatch(WORD, item["kit"]):
        raise ValueError(f"kit {item['kit']!r} is not a kit name")
    corner = parse(item["corner"])
    multiple = item["multiple"]
    if multiple != NOMINAL and not (re.fullmatch(MULTIPLE, multiple) and float(multiple) > 0):
        raise ValueError(f"multiple {multiple!r} is neither {NOMINAL} nor a number above 0")
    if not re.fullmatch(SUPPLY, item["supply"]):
        raise ValueError(f"supply {item['supply']!r} is not a number of volts to 3 decimals")
    if not re.fullmatch(TEMPERATURE, item["temperature"]):
        raise ValueError(f"temperature {item['temperature']!r} is not written as whole degrees")
    supply, temperature = float(item["supply"]), float(item["temperature"])
    if abs(corner.supply - supply) > 1e-9 or corner.temperature != temperature:
        raise ValueError(f"{item['corner']} is not {supply} V at {temperature:g} C")
    if not (re.fullmatch(VTH_KIT, item["vth_kit"]) and float(item["vth_kit"]) > 0):
        raise ValueError(f"vth_kit {item['vth_kit']!r} is not a threshold above 0 V to 4 decimals")
    if not re.fullmatch(WORD, item["flavour"]):
        raise ValueError(f"flavour {item['flavour']!r} is not a device name")
    if multiple != NOMINAL:
        expected = supply_of(float(multiple), float(item["vth_kit"]))
        if abs(expected - supply) > 1e-9:
            raise ValueError(f"supply {item['supply']} V is not {multiple} x vth_kit {item['vth_kit']} V, which "
                             f"gives {expected:.3f} V")


def agree(committed, rows, profile_name, path=None):
    """The committed table, from which the signoff configurations are made, must hold exactly the measured rows
    of its own profile."""
    committed_profile, committed_rows = committed
    path = path or COMMITTED
    hint = "run toniq threshold --report and python -m toniq.signoff_config"
    if committed_profile != profile_name:
        raise CornerError(f"corner table {shown(path)} holds the corners of profile {committed_profile}, not of "
                          f"{profile_name}; {hint}")
    differ = f"the measured corners differ from corner table {shown(path)}"
    for number, (listed, measured) in enumerate(zip(committed_rows, rows), 3):
        for column in COLUMNS:
            if listed[column] != measured[column]:
                raise CornerError(f"{differ} on line {number}, column {column} ({listed[column]} in the table, "
                                  f"{measured[column]} measured); {hint}")
    if len(committed_rows) != len(rows):
        number = min(len(committed_rows), len(rows)) + 3
        if len(rows) > len(committed_rows):
            extra, where = rows[number - 3], "measured but not in the table"
        else:
            extra, where = committed_rows[number - 3], "in the table but not measured"
        raise CornerError(f"{differ} on line {number}: {extra['kit']} {extra['corner']} is {where}; {hint}")
