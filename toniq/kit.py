# ----------------------------------------------------------------------------
# kit.py : kit descriptions and expanded model headers
# ----------------------------------------------------------------------------

import os
import re
import tomllib
from dataclasses import MISSING, dataclass, field, fields
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KITS = ROOT / "config" / "kits"


class KitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit description
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    prefix: str
    signoff_kit: str
    nominal_supply: float
    liberty: Path
    lef: Path
    netlist: Path
    model_library: Path
    nominal_section: str
    spiceinit: tuple[str, ...]
    power: str
    ground: str
    bodies: dict = field(default_factory=dict)
    mismatch_section: str = ""         # none: the kit's sigma is not measured

    def cell(self, short):
        """The kit's full name of a cell given as inv_1."""
        return short if short.startswith(self.prefix) else self.prefix + short

    def short(self, cell):
        return cell[len(self.prefix):] if cell.startswith(self.prefix) else cell

    @property
    def has_mismatch(self):
        return bool(self.mismatch_section)

    def models(self, mismatch=False):
        if mismatch and not self.has_mismatch:
            raise KitError(f"kit {self.name} names no mismatch section, so it has no mismatch models")
        section = self.mismatch_section if mismatch else self.nominal_section
        return expand(self.model_library, section)

    def init_lines(self):
        return ["set num_threads=1", *self.spiceinit]


def expand_path(text):
    if "$PDK_ROOT" in text and not os.environ.get("PDK_ROOT"):
        raise KitError("PDK_ROOT is not set, so the kit's files cannot be found")
    return Path(os.path.expandvars(text))


def check_spaces(path, what):
    """Stop on a path with white space, which ngspice's include cards, OpenSTA's Tcl and ABC split apart."""
    if re.search(r"\s", str(path)):
        raise KitError(f"{what} {path} holds white space, which ngspice, OpenSTA and ABC read as two words; "
                       "move it to a path without")


def shown(path):
    """A path as printed: relative to the project where it lies inside it."""
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path


def read_toml(path, error):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: not TOML ({problem})") from None
    except OSError as problem:
        raise error(f"{path}: cannot be read ({problem.strerror or problem})") from None


def _text(value):
    return isinstance(value, str) and bool(value) and "\0" not in value


def _supply(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
            and abs(round(value * 1000) - value * 1000) < 1e-6)


# Every value of a kit description, with its check and what the check wants
CHECKS = {
    "spiceinit":      (lambda value: isinstance(value, list) and all(map(_text, value)), "a list of init lines"),
    "bodies":         (lambda value: isinstance(value, dict) and all(_text(key) and item in ("power", "ground")
                                                                      for key, item in value.items()),
                       "a table of body pins, each 'power' or 'ground'"),
    "nominal_supply": (_supply, "a positive supply in volts, a multiple of 1 mV"),
}


def load(name):
    path = KITS / f"{name}.toml"
    if not path.is_file():
        known = sorted(item.stem for item in KITS.glob("*.toml"))
        raise KitError(f"unknown kit '{name}': no {shown(path)} (kits: {', '.join(known)})")
    data = read_toml(path, KitError)
    known = {item.name for item in fields(Kit)}
    required = {item.name for item in fields(Kit) if item.default is MISSING and item.default_factory is MISSING}
    if unknown := sorted(set(data) - known):
        raise KitError(f"{path}: unknown key {unknown[0]}")
    if missing := sorted(required - set(data)):
        raise KitError(f"{path}: key {missing[0]} is missing")
    for key, value in data.items():
        valid, wanted = CHECKS.get(key, (_text, "a non-empty string"))
        if not valid(value):
            raise KitError(f"{path}: {key} = {value!r} must be {wanted}")
    if data["name"] != name:
        raise KitError(f"{path}: name {data['name']!r} differs from the file's name")
    for key in ("liberty", "lef", "netlist", "model_library"):
        data[key] = expand_path(data[key])
        check_spaces(data[key], f"kit {name}: {key}")
        if not data[key].is_file():
            raise KitError(f"kit {name}: {key} {data[key]} does not exist")
    data["spiceinit"] = tuple(os.path.expandvars(line) for line in data["spiceinit"])
    return Kit(**data)


def names():
    return sorted(item.stem for item in KITS.glob("*.toml"))


# ----------------------------------------------------------------------------
# Model sections as plain includes
# ----------------------------------------------------------------------------

def expand(path, section, depth=0):
    """The cards of a .lib section with .lib calls resolved and every include made absolute.

    ngspice spends about 7 s resolving the sky130 combined library through .lib and a
    fraction of a second loading the same files by .include, so decks carry this form.
    """
    path = Path(path)
    if depth > 8:
        raise KitError(f"{path}: .lib sections nest deeper than 8")
    text = path.read_text(errors="replace")
    found = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text, re.S | re.M | re.I)
    if not found:
        raise KitError(f"{path}: no section {section}")
    lines = []
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) >= 3:
            lines += expand(path.parent / words[1], words[2], depth + 1)
        elif keyword == ".lib":
            raise KitError(f"{path}: section {section} has a .lib card without a section: {line.strip()}")
        elif keyword.startswith(".inc") and len(words) >= 2:
            lines.append(f".include {(path.parent / words[1]).resolve()}")
        elif keyword.startswith("."):
            lines.append(line.strip())
        elif lines and line.lstrip().startswith("+"):
            lines.append(line.strip())
        else:
            raise KitError(f"{path}: section {section} holds a card that is not a control line: {line.strip()}")
    return lines
