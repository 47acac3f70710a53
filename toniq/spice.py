# ----------------------------------------------------------------------------
# spice.py : deck rendering and the ngspice runner
# ----------------------------------------------------------------------------

import hashlib
import json
import math
import os
import re
import shutil
import string
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from toniq.kit import ROOT

DECKS = ROOT / "decks"
NGSPICE = "ngspice"


class SpiceError(RuntimeError):
    """An ngspice run that errored, or a measure that never triggered, with the deck's path."""


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

def render(template, **values):
    """A deck from decks/TEMPLATE.sp with every $name filled; a name left over is an error."""
    path = DECKS / f"{template}.sp"
    if not path.is_file():
        raise SpiceError(f"no deck template {path.relative_to(ROOT)}")
    text = path.read_text()
    try:
        return string.Template(text).substitute(values)
    except (KeyError, ValueError) as error:
        raise SpiceError(f"template {template}: placeholder {error} has no value") from None


def number(value):
    """A value in the form ngspice reads back exactly."""
    if not math.isfinite(value):
        raise SpiceError(f"non-finite value {value} in a deck")
    return f"{value:.9g}"


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.I)
FAILED = re.compile(r"^\s*meas\w*\s+\w+\s+([a-z_][a-z0-9_]*)\b.*\bfailed!", re.I)
NOT_TRIGGERED = re.compile(r"^\s*error: measure\s+([a-z_][a-z0-9_]*)\s+\w+\(\w+\)\s*:\s*out of interval", re.I)
FATAL = re.compile(
    r"(^\s*error\b|\berror:|^\s*warning\b|timestep too small|simulation\(s\) aborted|singular matrix|"
    r"could not find|unknown subckt|no such vector|no such command|can't find|cannot find|not found|"
    r"unable to find|too few parameters|ignored|fatal)", re.I)


@dataclass
class Result:
    deck: Path
    measures: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)


def parse(text, deck, wanted=()):
    """Measures printed by a run. An error line or an unparsed measure line stops the caller."""
    result = Result(deck=Path(deck))
    for line in text.splitlines():
        if (missed := NOT_TRIGGERED.match(line)):
            result.failed.append(missed[1].lower())
            continue
        if FATAL.search(line):
            raise SpiceError(f"ngspice reported '{line.strip()}' in {deck}")
        if (failed := FAILED.match(line)):
            result.failed.append(failed[1].lower())
            continue
        if (found := MEASURE.match(line)):
            name = found[1].lower()
            if name in wanted or not wanted:
                try:
                    result.measures[name] = float(found[2])
                except ValueError:
                    raise SpiceError(f"unparsed measure line '{line.strip()}' in {deck}") from None
    result.failed = sorted(set(result.failed))
    for name in wanted:
        if name not in result.measures and name not in result.failed:
            raise SpiceError(f"measure {name} was neither printed nor reported failed in {deck}")
    return result


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def included_files(text):
    return sorted({line.split(None, 1)[1].strip().strip("\"'") for line in text.splitlines()
                   if line.lower().startswith(".include ")})


def fingerprint(text, init_lines):
    digest = hashlib.sha256(text.encode())
    digest.update("\n".join(init_lines).encode())
    for name in included_files(text):
        stat = os.stat(name)
        digest.update(f"{name}:{stat.st_size}:{stat.st_mtime_ns}".encode())
    return digest.hexdigest()


def run(text, folder, init_lines, wanted=(), cache=None, name="deck"):
    """Run one deck in FOLDER (one folder per worker) and return its measures.

    A result is cached by the hash of the rendered deck and the files it includes, so a
    repeated run does no ngspice work. Only complete results are cached.
    """
    folder = Path(folder)
    key = fingerprint(text, init_lines)
    stored = Path(cache) / f"{key}.json" if cache else None
    if stored and stored.is_file():
        try:
            data = json.loads(stored.read_text())
            return Result(deck=Path(data["deck"]), measures=data["measures"], failed=data["failed"])
        except (ValueError, KeyError):
            stored.unlink()

    if shutil.which(NGSPICE) is None:
        raise SpiceError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("\n".join(init_lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    process = subprocess.run([NGSPICE, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                             env=environment, stdin=subprocess.DEVNULL)
    output = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(output)
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode} on {deck} (log {name}.log beside it)")
    result = parse(output, deck, wanted)
    if stored and not result.failed:
        stored.parent.mkdir(parents=True, exist_ok=True)
        stored.write_text(json.dumps({"deck": str(deck), "measures": result.measures, "failed": []}))
    return result


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

_SUBCKTS = {}


def subckt_ports(netlist, cell):
    """Port order of a cell's .subckt line in the kit's netlist."""
    netlist = Path(netlist)
    if netlist not in _SUBCKTS:
        if not netlist.is_file():
            raise SpiceError(f"netlist {netlist} does not exist")
        text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
        _SUBCKTS[netlist] = {words[1]: [word for word in words[2:] if "=" not in word]
                             for words in map(str.split, text.splitlines())
                             if len(words) > 1 and words[0].lower() == ".subckt"}
    ports = _SUBCKTS[netlist].get(cell)
    if ports is None:
        raise SpiceError(f"netlist {netlist} has no subcircuit {cell}")
    return list(ports)
