# ----------------------------------------------------------------------------
# profiles.py : profile files and their schema
# ----------------------------------------------------------------------------

import difflib
import math
import re

from toniq.kit import ROOT, read_toml, shown
from toniq.samples import MOST, SEED_SETS
from toniq.statistics import LEAST_SAMPLES

PROFILES = ROOT / "config" / "profiles"


class ProfileError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Value checks
# ----------------------------------------------------------------------------

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _names(value):
    return isinstance(value, list) and bool(value) and all(map(_word, value)) and len(set(value)) == len(value)


def _count(least, most=math.inf):
    return lambda value: isinstance(value, int) and not isinstance(value, bool) and least <= value <= most


def _positive(value):
    return _number(value) and value > 0


# Range of profile temperatures, in C
COLDEST = -55
HOTTEST = 150


def _temperatures(value):
    return (isinstance(value, list) and bool(value)
            and all(_number(item) and item == round(item) and COLDEST <= item <= HOTTEST for item in value)
            and len(set(value)) == len(value))


def _word(value):
    return isinstance(value, str) and re.fullmatch(r"[A-Za-z0-9][A-Za-z0-9_.-]*", value) is not None


def _multiples(value):
    return isinstance(value, list) and bool(value) and all(map(_positive, value)) and len(set(value)) == len(value)


def _corners(value):
    return (isinstance(value, list) and bool(value)
            and all(isinstance(item, list) and len(item) == 2 and (item[0] == "nominal" or _positive(item[0]))
                    and _temperatures([item[1]]) for item in value)
            and len({(item[0], item[1]) for item in value}) == len(value))


def _montecarlo_corners(value):
    def cells(item):
        return item == "all" or _names(item)
    return value == "all" or (isinstance(value, list)
                              and all(isinstance(item, list) and len(item) == 3 and _corners([item[:2]])
                                      and cells(item[2]) for item in value)
                              and len({(item[0], item[1]) for item in value}) == len(value))


def _pairs(value):
    return isinstance(value, list) and all(isinstance(item, list) for item in value)


# Every key a profile may hold, with its check and what the check wants
def _cell_steps(value):
    """Rows of [kit, multiple, temperature, cell, steps]."""
    return isinstance(value, list) and all(
        isinstance(item, list) and len(item) == 5 and _word(item[0]) and _corners([item[1:3]]) and _word(item[3])
        and _count(2)(item[4]) for item in value)


SCHEMA = {
    "name":                  (_word, "a name of letters, digits, '_', '.' and '-'"),
    "kits":                  (_names, "a non-empty list of distinct kit names"),
    "cells":                 (_names, "a non-empty list of distinct cell names"),
    "process":               (lambda value: value == "tt",
                              "tt, the kits' typical model sections, the only process built"),
    "multiples":             (_multiples,
                              "a non-empty list of distinct numbers above 0, the supplies as multiples of the kit "
                              "threshold"),
    "temperatures":          (_temperatures, f"a non-empty list of distinct whole-degree temperatures from {COLDEST} "
                                             f"to {HOTTEST} C"),
    "corners":               (_corners,
                              "a non-empty list of distinct [multiple, temperature] pairs, each multiple a number "
                              f"above 0 or \"nominal\" and each temperature a whole degree from {COLDEST} to "
                              f"{HOTTEST} C"),
    "steps_per_window":      (_count(2), "an integer of at least 2"),
    "refine_relative":       (_positive, "a number above 0"),
    "refine_absolute":       (_positive, "a number above 0, in seconds"),
    "max_points":            (_count(2), "an integer of at least 2"),
    "reference_ramp_load":   (_positive, "a number above 0, in farads"),
    "reference_settle_load": (_positive, "a number above 0, in farads"),
    "pairs":                 (_pairs, "a list of cell lists, one cell for each kit"),
    "corner_steps":          (lambda value: isinstance(value, list) and all(
                                  isinstance(item, list) and len(item) == 4 and _word(item[0])
                                  and _corners([item[1:3]]) and _count(2)(item[3]) for item in value),
                              "a list of [kit, multiple, temperature, steps], each a corner of the profile"),
    "cell_steps":            (_cell_steps,
                              "a list of [kit, multiple, temperature, cell, steps], each a corner and cell of the "
                              "profile"),
    "mc_corners":            (_montecarlo_corners,
                              "\"all\", or a list of distinct [multiple, temperature, cells] of the profile's "
                              "corners, cells being \"all\" or a list of the profile's cells"),
    "mc_samples":            (_count(LEAST_SAMPLES, MOST),
                              f"a sample count from {LEAST_SAMPLES}, the fewest a summary takes, to {MOST}"),
    "mc_seed_set":           (_count(1, SEED_SETS), f"an integer from 1 to {SEED_SETS}"),
    "mc_repeat_seed_set":    (_count(1, SEED_SETS),
                              f"an integer from 1 to {SEED_SETS}, not the seed set of the libraries"),
    "mc_subgrid":            (lambda value: value in (2, 3) and not isinstance(value, bool), "2 or 3"),
    "mc_steps_per_window":   (_count(2), "an integer of at least 2"),
    "mc_cell_steps":         (_cell_steps,
                              "a list of [kit, multiple, temperature, cell, steps], each a Monte Carlo corner and "
                              "cell of the profile"),
    "mc_check":              (lambda value: isinstance(value, list) and len(value) == 2 and _corners([value]),
                              "one [multiple, temperature] of mc_corners"),
}
CHECKED    = ("inv_1", "inv_8")        # the sigma checks' cells
MONTECARLO = ("mc_samples", "mc_seed_set", "mc_repeat_seed_set", "mc_subgrid", "mc_steps_per_window", "mc_check")
OPTIONAL = {"pairs": [], "multiples": None, "temperatures": None, "corners": None, "mc_corners": [], "corner_steps": [],
            "cell_steps": [], "mc_cell_steps": [],
            **dict.fromkeys(MONTECARLO)}


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def check(settings, path):
    """Every key known and of its type, and every required key present, before any run starts."""
    for key in settings:
        if key not in SCHEMA:
            close = difflib.get_close_matches(key, SCHEMA, n=1)
            hint = f" (did you mean {close[0]}?)" if close else ""
            raise ProfileError(f"{path}: unknown key {key}{hint}")
    for key, (valid, wanted) in SCHEMA.items():
        if key not in settings:
            if key in OPTIONAL:
                continue
            raise ProfileError(f"{path}: key {key} is missing; it must be {wanted}")
        if not valid(settings[key]):
            raise ProfileError(f"{path}: {key} = {settings[key]!r} must be {wanted}")
    check_corners(settings, path)
    check_pairs(settings, path)
    check_montecarlo(settings, path)
    check_corner_steps(settings, path)


def check_corners(settings, path):
    """Corners either listed one by one, or as every multiple and the nominal supply at every temperature."""
    listed = "corners" in settings
    crossed = [key for key in ("multiples", "temperatures") if key in settings]
    if listed and crossed:
        raise ProfileError(f"{path}: corners and {crossed[0]} both set the corners; keep one form")
    if not listed and len(crossed) < 2:
        missing = "multiples" if "multiples" not in settings else "temperatures"
        raise ProfileError(f"{path}: key {missing} is missing; give multiples and temperatures, or corners")


def check_pairs(settings, path):
    """Named pairs hold one cell a kit, in the order of the kits, and cover every characterised cell."""
    kit_names = settings["kits"]
    pairs = settings.get("pairs", [])
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != len(kit_names)
                or not all(isinstance(cell, str) for cell in pair)):
            raise ProfileError(f"{path}: pair {pair!r} must name one cell for each of the kits {kit_names}")
    for position, name in enumerate(kit_names):
        named = {pair[position] for pair in pairs}
        unnamed = [cell for cell in settings["cells"] if cell not in named]
        if unnamed:
            raise ProfileError(f"{path}: cell {unnamed[0]} of {name} is characterised but in no named pair")


def profile_pairs(settings):
    """The profile's corners as (multiple, temperature), listed or crossed."""
    if settings.get("corners"):
        return [(multiple, temperature) for multiple, temperature in settings["corners"]]
    return [(multiple, temperature) for temperature in settings.get("temperatures", [])
            for multiple in ("nominal", *settings.get("multiples", []))]


def check_corner_steps(settings, path):
    """Step counts of single corners, and of single cells at a corner: a profile kit, corner and cell each,
    named once."""
    for key in ("corner_steps", "cell_steps", "mc_cell_steps"):
        seen = set()
        for kit, multiple, temperature, *rest in settings.get(key, []):
            cell = rest[0] if len(rest) == 2 else None
            if kit not in settings["kits"]:
                raise ProfileError(f"{path}: {key} names kit {kit}, which is not a kit of the profile")
            if (multiple, temperature) not in profile_pairs(settings):
                raise ProfileError(f"{path}: {key} names [{multiple}, {temperature}], which is not a corner of "
                                   "the profile")
            if cell is not None and cell not in settings["cells"]:
                raise ProfileError(f"{path}: {key} names cell {cell}, which is not a cell of the profile")
            if (kit, multiple, temperature, cell) in seen:
                where = f"{kit} {cell}" if cell else kit
                raise ProfileError(f"{path}: {key} names {where} at [{multiple}, {temperature}] twice")
            seen.add((kit, multiple, temperature, cell))


def check_montecarlo(settings, path):
    """Monte Carlo corners among the profile's own, of its own cells, with every key sampling needs."""
    chosen = settings.get("mc_corners") or []
    if not chosen:
        return
    if missing := [key for key in MONTECARLO if key not in settings]:
        raise ProfileError(f"{path}: key {missing[0]} is missing, which mc_corners needs")
    if settings["mc_repeat_seed_set"] == settings["mc_seed_set"]:
        raise ProfileError(f"{path}: mc_repeat_seed_set must differ from mc_seed_set {settings['mc_seed_set']}")
    known = profile_pairs(settings)
    if chosen == "all":
        chosen = [[multiple, temperature, "all"] for multiple, temperature in known]
    for multiple, temperature, cells in chosen:
        if (multiple, temperature) not in known:
            raise ProfileError(f"{path}: mc_corners names [{multiple}, {temperature}], which is not a corner of the "
                               "profile")
        if cells != "all" and (unknown := [cell for cell in cells if cell not in settings["cells"]]):
            raise ProfileError(f"{path}: mc_corners names cell {unknown[0]}, which is not a cell of the profile")
    check = tuple(settings["mc_check"])
    sampled = {(multiple, temperature): cells for multiple, temperature, cells in chosen}
    if check not in sampled:
        raise ProfileError(f"{path}: mc_check {list(check)} is not one of the Monte Carlo corners")
    for cell in CHECKED:
        if cell not in settings["cells"] or (sampled[check] != "all" and cell not in sampled[check]):
            raise ProfileError(f"{path}: the sigma checks need {cell} sampled at mc_check {list(check)}")


def load(name, folder=None):
    folder = folder or PROFILES
    path = folder / f"{name}.toml"
    if not path.is_file():
        raise ProfileError(f"no profile {name} ({shown(path)} is missing)")
    settings = read_toml(path, ProfileError)
    check(settings, path)
    if settings["name"] != name:
        raise ProfileError(f"{path}: name = {settings['name']!r} must be the file's own name {name!r}, which runs, "
                           "records and messages are known by")
    for key, default in OPTIONAL.items():
        settings.setdefault(key, default)
    return settings
