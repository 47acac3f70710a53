# ----------------------------------------------------------------------------
# match.py : twins across kits, ranked, and the pair table
# ----------------------------------------------------------------------------

import csv
import io
import math
from collections import Counter

from toniq import classify, files

COLUMNS = ("kit", "cell", "twin_kit", "twin", "kind", "class", "label", "type", "rank", "candidates",
           "drive", "twin_drive", "same_base", "form", "twin_form", "area", "twin_area", "pin_map", "notes")

# Drive 0 is the kits' reduced-drive variant, placed at one half for the distance
ZERO_DRIVE = 0.5

FLAG_NOTES = {"dont_use": "dont_use", "dont_touch": "dont_touch",
              "is_level_shifter": "a level shifter", "is_isolation_cell": "an isolation cell"}


class MatchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Classes of a kit
# ----------------------------------------------------------------------------

def classes(inventory):
    """Class result and signature of every cell of one inventory."""
    found = {}
    for short, entry in inventory["cells"].items():
        try:
            found[short] = classify.classify_with_signature(entry)
        except classify.ClassifyError as error:
            raise MatchError(f"{inventory['liberty']}: {error}") from None
    return found


def labels(kits_classes):
    """A readable name for every class: the sequential type, or the commonest base name of its cells."""
    bases = {}
    named = {}
    for inventory, found in kits_classes:
        for short, (result, _) in found.items():
            if result["class"] is None:
                continue
            bases.setdefault(result["class"], Counter())[inventory["cells"][short]["base"]] += 1
            if result["type"]:
                named[result["class"]] = result["type"]
    chosen = {}
    for key, counts in bases.items():
        if key in named:
            chosen[key] = named[key]
        else:
            chosen[key] = min(counts, key=lambda base: (-counts[base], len(base), base))
    return chosen


# ----------------------------------------------------------------------------
# Ranking
# ----------------------------------------------------------------------------

def _log_distance(first, second):
    if first is None or second is None or first <= 0 or second <= 0:
        return math.inf
    return abs(math.log(second / first))


def drive_distance(cell_drive, twin_drive):
    if cell_drive is None or twin_drive is None:
        return math.inf
    return _log_distance(cell_drive or ZERO_DRIVE, twin_drive or ZERO_DRIVE)


def rank_key(cell, twin, cell_form, twin_form):
    """Order of candidates: nearest drive, then equal base name, then exact output form, then nearest area."""
    return (drive_distance(cell["drive"], twin["drive"]),
            cell["base"] != twin["base"],
            cell_form != twin_form,
            _log_distance(cell["area"], twin["area"]),
            twin["short"])


def covers(cell_result, twin_result):
    """Whether the twin can stand for the cell: same class, and for sequential cells every output form."""
    if cell_result["class"] is None or cell_result["class"] != twin_result["class"]:
        return False
    if cell_result["form"] is None:
        return True
    wanted = Counter(cell_result["form"].split("+"))
    offered = Counter(twin_result["form"].split("+"))
    return all(offered[form] >= count for form, count in wanted.items())


# ----------------------------------------------------------------------------
# Pair table
# ----------------------------------------------------------------------------

def _notes(cell, twin, mapping):
    notes = []
    extra = sorted(set(twin["outputs"]) - set(mapping.values()))
    if extra:
        notes.append("twin has extra output " + " ".join(extra))
    renamed = [f"{name}>{other}" for name, other in mapping.items() if name != other]
    if renamed:
        notes.append("renamed " + " ".join(renamed))
    for who, entry in (("cell", cell), ("twin", twin)):
        for flag, words in FLAG_NOTES.items():
            if entry["flags"].get(flag, "false").lower() == "true":
                notes.append(f"{who} is {words}")

        # A second supply (retention, level shifting) makes a twin of the same function a different cell
        supplies = sorted(pin for pin, kind in entry["pg_pins"].items() if kind in ("primary_power", "backup_power"))
        if len(supplies) > 1:
            notes.append(f"{who} has supplies {' '.join(supplies)}")
    return "; ".join(notes)


def pairs(first, second):
    """Every candidate twin in the second kit of every cell of the first, ranked. Inputs are (inventory, classes)."""
    (inventory, found), (other, other_found) = first, second
    by_class = {}
    for short, (result, _) in other_found.items():
        if result["class"] is not None:
            by_class.setdefault(result["class"], []).append(short)

    rows = []
    for short, (result, made) in found.items():
        cell = inventory["cells"][short]
        twins = [name for name in by_class.get(result["class"], [])
                 if covers(result, other_found[name][0])]
        ranked = sorted(twins, key=lambda name: rank_key(cell, other["cells"][name], result["form"],
                                                          other_found[name][0]["form"]))
        for position, name in enumerate(ranked, 1):
            twin = other["cells"][name]
            twin_result, twin_made = other_found[name]
            mapping = classify.pin_map(made, twin_made)
            if mapping is None:
                raise MatchError(f"{inventory['kit']} {short} and {other['kit']} {name} share class "
                                 f"{result['class']} but no pin map reaches it")
            rows.append({
                "kit": inventory["kit"], "cell": short, "twin_kit": other["kit"], "twin": name,
                "kind": result["kind"], "class": result["class"], "label": "", "type": result["type"] or "",
                "rank": position, "candidates": len(ranked),
                "drive": cell["drive"], "twin_drive": twin["drive"], "same_base": cell["base"] == twin["base"],
                "form": result["form"] or "", "twin_form": twin_result["form"] or "",
                "area": cell["area"], "twin_area": twin["area"],
                "pin_map": " ".join(f"{name_}={other_}" for name_, other_ in mapping.items()),
                "notes": _notes(cell, twin, mapping),
            })
    return rows


def table(kits):
    """Pair rows in both directions for a list of (inventory, classes) of two kits."""
    if len(kits) != 2:
        raise MatchError(f"matching needs two kits, not {len(kits)}")
    chosen = labels(kits)
    rows = pairs(kits[0], kits[1]) + pairs(kits[1], kits[0])
    for row in rows:
        row["label"] = chosen[row["class"]]
    return rows


def csv_text(rows):
    stream = io.StringIO()
    writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return stream.getvalue()


def save(rows, path, write=files.write_text):
    return write(path, csv_text(rows))


# ----------------------------------------------------------------------------
# Named pairs
# ----------------------------------------------------------------------------

def confirm(rows, kit_names, named):
    """The row of every named pair (first kit's cell, second kit's twin); a pair not in the table stops the run."""
    found = []
    missing = []
    for cell, twin in named:
        row = next((row for row in rows if row["kit"] == kit_names[0] and row["cell"] == cell
                    and row["twin_kit"] == kit_names[1] and row["twin"] == twin), None)
        if row is None:
            missing.append(f"{kit_names[0]} {cell} against {kit_names[1]} {twin}")
        else:
            found.append(row)
    if missing:
        raise MatchError("named pair not in the matched-pair table: " + ", ".join(missing))
    return found
