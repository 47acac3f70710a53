# ----------------------------------------------------------------------------
# spice.py : deck rendering and the ngspice runner
# ----------------------------------------------------------------------------

import contextlib
import hashlib
import json
import math
import os
import re
import shutil
import string
import time
from dataclasses import dataclass, field
from pathlib import Path

from toniq import files, guard
from toniq.kit import ROOT, shown

DECKS = ROOT / "decks"
NGSPICE = "ngspice"


class SpiceError(RuntimeError):
    """An ngspice run that errored, or a measure that never triggered, with the deck's path."""


class ValueNotFinite(SpiceError):
    """A deck value that is infinite or not a number, raised before the deck has a name."""


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

def render(template, **values):
    """A deck from decks/TEMPLATE.sp with every $name filled; a name left over is an error."""
    path = DECKS / f"{template}.sp"
    if not path.is_file():
        raise SpiceError(f"no deck template {shown(path)}")
    text = path.read_text()
    try:
        return string.Template(text).substitute(values)
    except (KeyError, ValueError) as error:
        raise SpiceError(f"template {template}: placeholder {error} has no value") from None


def number(value):
    """A value in the form ngspice reads back exactly."""
    if not math.isfinite(value):
        raise ValueNotFinite(f"non-finite value {value} in a deck")
    return f"{value:.9g}"


@contextlib.contextmanager
def naming(where):
    """Deck building in which a non-finite value is reported with WHERE, the deck and cell it was for."""
    try:
        yield
    except ValueNotFinite as error:
        raise SpiceError(f"{where}: {error}") from None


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
                    value = float(found[2])
                except ValueError:
                    raise SpiceError(f"unparsed measure line '{line.strip()}' in {deck}") from None
                if not math.isfinite(value):
                    raise SpiceError(f"measure {name} is {found[2]}, not a finite number, in {deck}")
                result.measures[name] = value
    result.failed = sorted(set(result.failed))
    for name in wanted:
        if name not in result.measures and name not in result.failed:
            raise SpiceError(f"measure {name} was neither printed nor reported failed in {deck}")
    return result


# ----------------------------------------------------------------------------
# Files a run reads
# ----------------------------------------------------------------------------

# ngspice takes any card that starts .inc as an include (.inc, .incl, .include, .includes)
REFERENCE = re.compile(r"^[ \t]*\.(inc\w*|lib)[ \t]+(\S+)([ \t]+\S+)?", re.I | re.M)
STARTUP = re.compile(r"^[ \t]*(?:codemodel|osdi|source)[ \t]+(\S+)", re.I | re.M)
_FILES = {}
_VERSIONS = {}
RACY = 2.0          # seconds since a file's last change within which its digest is not kept


def references(text):
    """Files named by include cards and .lib FILE SECTION cards; a one-word .lib opens a section."""
    return [match[2].strip("\"'") for match in REFERENCE.finditer(text)
            if match[1].lower() != "lib" or match[3]]


def resolve(name, base, home):
    """A name as ngspice finds it; ~ is the run folder, because each run gets it as HOME."""
    if name.startswith("~/"):
        path = Path(home) / name[2:]
    else:
        path = Path(name)
        if not path.is_absolute():
            path = Path(base) / path
    return path.resolve()


def file_digest(path, home):
    """sha256 of a file's bytes and the files it includes, read once per file version.

    The change time is in the key because no one can set it back, unlike the modification time.
    """
    stat = path.stat()
    key = (path, stat.st_size, stat.st_mtime_ns, stat.st_ctime_ns, stat.st_ino, home)
    if key in _FILES:
        return _FILES[key]
    data = path.read_bytes()
    children = [resolve(name, path.parent, home) for name in references(data.decode(errors="replace"))]
    found = (hashlib.sha256(data).hexdigest(), children)

    # A file changed within the last few seconds is hashed again on every read, because a second
    # write of the same size inside one tick of the file system clock leaves size and times alone
    if time.time() - max(stat.st_mtime, stat.st_ctime) > RACY:
        _FILES[key] = found
    return found


def read_files(text, init_lines, folder):
    """Every file a deck reads: its includes, theirs in turn, and the OSDI binaries of its init lines.

    A file that is named but missing is kept by name, so that its absence is part of the key.
    """
    home = Path(folder).resolve()
    pending = [resolve(name, home, home) for name in references(text)]
    pending += [resolve(name.strip("\"'"), home, home) for name in STARTUP.findall("\n".join(init_lines))]
    found = {}
    while pending:
        path = pending.pop()
        if path in found:
            continue
        if not path.is_file():
            found[path] = "missing"
            continue
        found[path], children = file_digest(path, home)
        pending += children
    return found


def version():
    """The whole `ngspice -v` text of the ngspice on PATH, asked once a binary; a failed or hung
    query is kept too, so that a run pays its hang guard once and not on every deck."""
    binary = shutil.which(NGSPICE)
    if binary is None:
        raise SpiceError("ngspice is not on PATH")
    stat = os.stat(binary)
    key = (binary, stat.st_size, stat.st_mtime_ns, stat.st_ctime_ns)
    if key not in _VERSIONS:
        try:
            answer = guard.call(NGSPICE, ["-v"], f"{binary} -v", error=SpiceError)
            if answer.returncode != 0 or "ngspice" not in answer.output.lower():
                raise SpiceError(f"{binary} -v printed no version (exit {answer.returncode})")
            _VERSIONS[key] = answer.output.strip()
        except SpiceError as error:
            if guard.stopped():
                raise
            _VERSIONS[key] = error
    found = _VERSIONS[key]
    if isinstance(found, SpiceError):
        raise SpiceError(str(found))
    return found


def simulator():
    """What the ngspice on PATH brings to every run: its whole `ngspice -v` text, the spinit it
    reads at start-up with the code models and OSDI binaries that spinit loads, and the SPICE_
    and NGSPICE_ settings of the environment."""
    binary = shutil.which(NGSPICE)
    parts = [version()]
    scripts = os.environ.get("SPICE_SCRIPTS") or Path(binary).resolve().parent.parent / "share" / "ngspice" / "scripts"
    spinit = Path(scripts) / "spinit"
    loaded = [spinit]
    if spinit.is_file():
        loaded += [resolve(name.strip("\"'"), spinit.parent, spinit.parent)
                   for name in STARTUP.findall(spinit.read_text(errors="replace"))]
    for path in loaded:
        parts.append(f"{path}:{file_digest(path, spinit.parent)[0] if path.is_file() else 'missing'}")
    parts += [f"{name}={value}" for name, value in sorted(os.environ.items()) if name.startswith(("SPICE_", "NGSPICE_"))]
    return "\n".join(parts)


def fingerprint(text, init_lines, folder="."):
    """Cache key over the deck, its init lines, the simulator and every file the run reads."""
    digest = hashlib.sha256(text.encode())
    digest.update("\n".join(init_lines).encode())
    digest.update(simulator().encode())
    for path, content in sorted(read_files(text, init_lines, Path(folder)).items()):
        digest.update(f"\n{path}:{content}".encode())
    return digest.hexdigest()


def cached(stored, wanted):
    """A stored result, or None where it is missing or not a whole result for WANTED."""
    try:
        data = json.loads(stored.read_text())
        measures, failed = data["measures"], data["failed"]
        whole = (isinstance(data["deck"], str) and isinstance(measures, dict) and isinstance(failed, list)
                 and all(isinstance(name, str) for name in failed)
                 and all(isinstance(value, float) and math.isfinite(value) for value in measures.values())
                 and all(name in measures or name in failed for name in wanted))
    except (OSError, ValueError, KeyError, TypeError):
        whole = False
    if not whole:
        stored.unlink(missing_ok=True)
        return None
    return Result(deck=Path(data["deck"]), measures=measures, failed=failed)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def run(text, folder, init_lines, wanted=(), cache=None, name="deck"):
    """Run one deck in FOLDER (one folder per worker) and return its measures.

    A result is cached by its fingerprint, so a repeated run does no ngspice work. Measures
    that did not trigger are cached with the rest, because a window that was too short is
    as repeatable as one that was long enough.
    """
    folder = Path(folder)
    stored = Path(cache) / f"{fingerprint(text, init_lines, folder)}.json" if cache else None
    if stored and stored.exists() and (result := cached(stored, wanted)):
        return result

    if shutil.which(NGSPICE) is None:
        raise SpiceError("ngspice is not on PATH")
    deck = folder / f"{name}.sp"
    files.write_text(deck, text)
    files.write_text(folder / ".spiceinit", "\n".join(init_lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    process = guard.call(NGSPICE, ["-b", deck.name], deck, cwd=folder, env=environment,
                         log=folder / f"{name}.log", error=SpiceError)
    output = process.output
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode} on {deck} (log {name}.log beside it)")
    result = parse(output, deck, wanted)
    if stored:
        files.write_text(stored, json.dumps({"deck": str(deck), "measures": result.measures,
                                             "failed": result.failed}))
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
