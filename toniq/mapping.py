# ----------------------------------------------------------------------------
# mapping.py : Yosys maps a small design onto a written library
# ----------------------------------------------------------------------------

import os
import re
import shutil
import tempfile
from pathlib import Path

from toniq import guard
from toniq.kit import ROOT

DESIGN = ROOT / "designs" / "comb.v"
TOP = "comb"

# The default ABC script runs sequential signal correspondence (scorr), which says so on every
# combinational network and changes nothing; every other ABC warning fails the mapping.
ABC_COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'

class MappingError(RuntimeError):
    pass


def script(library, design=DESIGN, top=TOP):
    return "; ".join([
        f"read_liberty -lib {library}",
        f"read_verilog {design}",
        f"synth -flatten -top {top}",
        f"abc -liberty {library}",
        "opt_clean",
        f"stat -liberty {library}",
        "select -assert-none t:$*",
        "check -assert",
    ])


def cells_of(log):
    """Library cells and their counts from the last statistics block of a Yosys log."""
    block = log.rsplit("Printing statistics", 1)[-1] if "Printing statistics" in log else ""
    found = re.findall(r"^\s+(\d+)\s+[\d.]+\s+(\S+)\s*$", block, re.M)
    return {name: int(count) for count, name in found if name != "cells"}


def has_buffer(library):
    """Whether a written library holds a cell whose output function is one of its inputs alone."""
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise MappingError(f"{library} can't be read ({error.strerror or error})") from None
    return re.search(r'function\s*:\s*"\(?\s*(\w+)\s*\)?"\s*;', text) is not None


def run(library, folder, design=DESIGN, top=TOP):
    """Map DESIGN with Yosys; an error, a Yosys warning or a cell outside the library fails."""
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    if not has_buffer(library):
        raise MappingError(f"{library} has no buffer cell (function equal to one input), which Yosys's default "
                           "ABC flow needs to map")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Yosys caches a library's ABC form under the temporary folder, so each run gets its own.
    with tempfile.TemporaryDirectory(prefix="yosys", dir=folder) as scratch:
        environment = dict(os.environ, TMPDIR=scratch)
        process = guard.call("yosys", ["-p", script(library, design, top)], f"{design.name} on {library}",
                             cwd=folder, env=environment, log=folder / "yosys.log", error=MappingError)
    log = process.output
    if process.returncode != 0:
        raise MappingError(f"Yosys failed to map {design.name} on {library} (log {folder / 'yosys.log'})")
    if warnings := [line for line in log.splitlines() if line.startswith(("Warning:", "ERROR", "ABC: Warning:", "ABC: Warnings:"))
                    and line.strip() != ABC_COMBINATIONAL]:
        raise MappingError(f"Yosys warned while mapping on {library}: {warnings[0]}")
    cells = cells_of(log)
    if not cells:
        raise MappingError(f"Yosys mapped {design.name} on {library} to no library cell (log {folder / 'yosys.log'})")
    return cells
