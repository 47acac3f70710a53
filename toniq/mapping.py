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

# ABC's default mapper (&nf) aborts on a library without a buffer cell, which the ci cells
# lack, so the classic genlib mapper is named explicitly.
ABC_SCRIPT = "+strash;map;"


class MappingError(RuntimeError):
    pass


def script(library, design=DESIGN, top=TOP):
    return "; ".join([
        f"read_liberty -lib {library}",
        f"read_verilog {design}",
        f"synth -flatten -top {top}",
        f'abc -liberty {library} -script "{ABC_SCRIPT}"',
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


def run(library, folder, design=DESIGN, top=TOP):
    """Map DESIGN with Yosys; an error, a Yosys warning or a cell outside the library fails."""
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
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
    if warnings := [line for line in log.splitlines() if line.startswith(("Warning:", "ERROR"))]:
        raise MappingError(f"Yosys warned while mapping on {library}: {warnings[0]}")
    cells = cells_of(log)
    if not cells:
        raise MappingError(f"Yosys mapped {design.name} on {library} to no library cell (log {folder / 'yosys.log'})")
    return cells
