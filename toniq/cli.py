# ----------------------------------------------------------------------------
# cli.py : toniq command line and stage runner
# ----------------------------------------------------------------------------

import argparse
import datetime
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from toniq import characterise, corners, kit as kits, lef
from toniq.kit import ROOT
from toniq.liberty import read, write

BUILD = ROOT / "build"
PROFILES = ROOT / "config" / "profiles"


class ProfileError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Profiles and corners
# ----------------------------------------------------------------------------

def profile(name):
    path = PROFILES / f"{name}.toml"
    if not path.is_file():
        raise ProfileError(f"no profile {name} ({path.relative_to(ROOT)} is missing)")
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def profile_corners(settings, kit):
    """Corners of a profile for one kit; 'nominal' is the kit's nominal supply."""
    found = []
    for supply in settings["supplies"]:
        if supply != "nominal":
            raise ProfileError(f"supply {supply!r}: only 'nominal' is built so far")
        for temperature in settings["temperatures"]:
            found.append(corners.Corner(settings["process"], kit.nominal_supply, temperature))
    return found


def library_name(kit, corner, view):
    return f"toniq_{kit.name.replace('-', '_')}_{corner.name}_{view}"


def library_path(kit, corner, view="median"):
    return BUILD / "lib" / kit.name / corner.name / f"{library_name(kit, corner, view)}.lib"


def table_path(kit, corner, cell):
    return BUILD / "char" / kit.name / corner.name / f"{cell}.json"


def kit_views(kit, cells):
    header, records = read.read(kit.liberty, cells=cells, cache_dir=BUILD / "inventory")
    return header, records


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def stage_characterise(settings, workers):
    """Nominal tables of every profile cell at every profile corner, one JSON file per cell."""
    for kit in map(kits.load, settings["kits"]):
        names = [kit.cell(cell) for cell in settings["cells"]]
        inverter_name = kit.cell("inv_1")
        header, records = kit_views(kit, sorted(set(names) | {inverter_name}))
        for corner in profile_corners(settings, kit):
            steps = settings["steps_per_window"]
            inverter = characterise.setup(kit, corner, header, records[inverter_name], steps)
            reference = characterise.reference(workers, inverter, settings["reference_settle"],
                                               settings["reference_ramp"])
            reference_path = BUILD / "char" / kit.name / corner.name / "reference.json"
            characterise.save(reference, reference_path)
            nominal = abs(corner.supply - header.nom_voltage) < 1e-9
            limits = {"relative": settings["refine_relative"], "absolute": settings["refine_absolute"],
                      "max_points": settings["max_points"]}

            def one(name):
                made = characterise.setup(kit, corner, header, records[name], steps)
                kit_range = None
                if nominal:
                    (slews, loads) = records[name].index_range("delay")
                    kit_range = ((slews[0] * header.time_unit, slews[1] * header.time_unit),
                                 (loads[0] * header.capacitance_unit, loads[1] * header.capacitance_unit))
                record = characterise.cell_tables(workers, made, reference, kit_range, limits)
                characterise.save(record, table_path(kit, corner, name))
                print(f"characterised {name} at {corner.name}", flush=True)

            with ThreadPoolExecutor(max_workers=len(names)) as pool:
                list(pool.map(one, names))


def stage_liberty(settings):
    written = []
    for kit in map(kits.load, settings["kits"]):
        names = [kit.cell(cell) for cell in settings["cells"]]
        header, _ = kit_views(kit, names)
        areas = lef.areas(kit.lef, names)
        for corner in profile_corners(settings, kit):
            records = []
            for name in names:
                path = table_path(kit, corner, name)
                if not path.is_file():
                    raise ProfileError(f"{path.relative_to(ROOT)} is missing: run toniq characterise first")
                records.append(json.loads(path.read_text()))
            name = library_name(kit, corner, "median")
            text = write.library(name, kit, corner, header, records, areas)
            path = library_path(kit, corner)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            written.append(path)
            print(f"wrote {path.relative_to(ROOT)}", flush=True)
    return written


# ----------------------------------------------------------------------------
# Run record
# ----------------------------------------------------------------------------

def tool_version(command):
    try:
        output = subprocess.run(command, capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        return f"unavailable ({error})"
    text = (output.stdout + output.stderr).strip().splitlines()
    return next((line.strip() for line in text if line.strip()), "unavailable")


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    except OSError:
        return "unknown"


def run_record(settings, command, started):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    folder = BUILD / "runs" / f"{settings['name']}-{stamp}"
    folder.mkdir(parents=True, exist_ok=True)
    record = {"run": folder.name, "command": command, "profile": settings, "commit": commit(),
              "seconds": round(time.time() - started, 1), "cores": os.cpu_count(),
              "tools": {"ngspice": tool_version(["ngspice", "-v"]), "python": sys.version.split()[0]}}
    (folder / "run.json").write_text(json.dumps(record, indent=1))
    (BUILD / "runs" / "latest").write_text(folder.name + "\n")
    return folder


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

def workers_for(arguments):
    count = arguments.jobs or len(os.sched_getaffinity(0))
    return characterise.Workers(BUILD / "work", count, cache=BUILD / "cache")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="toniq", description="near- and sub-threshold cell characterisation")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run", "characterise", "liberty", "convergence"):
        sub = commands.add_parser(name)
        sub.add_argument("--profile", default="ci")
        sub.add_argument("--jobs", type=int, default=0, help="ngspice runs at once (default: usable cores)")
    arguments = parser.parse_args(argv)
    started = time.time()
    try:
        settings = profile(arguments.profile)
        if arguments.command in ("run", "characterise"):
            stage_characterise(settings, workers_for(arguments))
        if arguments.command in ("run", "liberty"):
            stage_liberty(settings)
        if arguments.command == "convergence":
            from toniq import convergence
            convergence.study(settings, workers_for(arguments))
        folder = run_record(settings, ["toniq", *(argv or sys.argv[1:])], started)
        print(f"run {folder.name} done in {time.time() - started:.0f} s", flush=True)
    except (characterise.SpiceError, read.LibertyError, kits.KitError, ProfileError, write.WriteError,
            lef.LefError) as error:
        print(f"toniq: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
