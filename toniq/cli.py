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

from toniq import characterise, corners, files, inventory, kit as kits, lef, mapping, match, paths
from toniq.kit import ROOT
from toniq.liberty import read, write

BUILD = ROOT / "build"
PROFILES = ROOT / "config" / "profiles"
REPORTS = ROOT / "reports"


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
        settings = tomllib.load(stream)
    check_pairs(settings, path)
    return settings


def check_pairs(settings, path):
    """Named pairs hold one cell a kit, in the order of the kits, and cover every characterised cell."""
    kit_names = settings.get("kits", [])
    pairs = settings.get("pairs", [])
    if not isinstance(pairs, list):
        raise ProfileError(f"{path}: pairs must be a list of cell lists")
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != len(kit_names)
                or not all(isinstance(cell, str) for cell in pair)):
            raise ProfileError(f"{path}: pair {pair!r} must name one cell for each of the kits {kit_names}")
    for position, name in enumerate(kit_names):
        named = {pair[position] for pair in pairs}
        unnamed = [cell for cell in settings.get("cells", []) if cell not in named]
        if unnamed:
            raise ProfileError(f"{path}: cell {unnamed[0]} of {name} is characterised but in no named pair")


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


def shown(path):
    """A path as printed: relative to the project where it lies inside it."""
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def inventory_path(kit):
    return BUILD / "inventory" / f"{kit.name}.json"


def table_path(kit, corner, cell):
    return BUILD / "char" / kit.name / corner.name / f"{cell}.json"


def kit_views(kit, cells):
    return read.read(kit.liberty, cells=cells, cache_dir=BUILD / "inventory")


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def stage_inventory(settings):
    """Every cell of each kit's Liberty, with its pins, groups and checked truth tables."""
    for kit in map(kits.load, settings["kits"]):
        found = inventory.build(kit, cache_dir=BUILD / "inventory")
        path = inventory.save(found, inventory_path(kit))
        print(f"inventory of {kit.name}: {len(found['cells'])} cells, every function and state group "
              f"string parsed and checked against sympy (when conditions not read), in {shown(path)}", flush=True)


def stage_match(settings, run, commit_report=False):
    """Twins of every cell in the other kit; every named pair must be among them."""
    loaded = [kits.load(name) for name in settings["kits"]]
    found = []
    for kit in loaded:
        record = inventory.load(inventory_path(kit), kit)
        found.append((record, match.classes(record)))
    rows = match.table(found)
    named = match.confirm(rows, [kit.name for kit in loaded], settings.get("pairs", []))

    text = match.report(rows, found, named, run, commit())
    match.save(rows, BUILD / "match" / "pairs.csv")
    files.write_text(BUILD / "match" / "matching.md", text)
    if commit_report:
        files.write_text(REPORTS / "matching.md", text)
    for row in named:
        print(f"pair {row['kit']} {row['cell']} against {row['twin_kit']} {row['twin']}: class {row['label']}, "
              f"rank {row['rank']} of {row['candidates']}", flush=True)
    print(f"matched {len(rows)} candidate pairs in {shown(BUILD / 'match' / 'pairs.csv')}", flush=True)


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


def stage_paths(settings, workers):
    """The chain of named cells in OpenSTA with each median file, against ngspice on the same chain."""
    failed = []
    for kit in map(kits.load, settings["kits"]):
        netlist_path = paths.DESIGNS / f"chain_{kit.name}.v"
        netlist = paths.read_netlist(netlist_path)
        header, _ = kit_views(kit, [kit.cell("inv_1")])
        for corner in profile_corners(settings, kit):
            reference = json.loads((BUILD / "char" / kit.name / corner.name / "reference.json").read_text())
            library = library_path(kit, corner)
            load = 16 * reference["c1"]
            rows = []
            for slew in (reference["slew_low"], reference["slew_high"]):
                folder = BUILD / "paths" / kit.name / corner.name
                arrivals = paths.sta_arrivals(library, netlist_path, netlist, slew, load, ["b"], "a", "y", header, folder)
                estimate = max(arrivals.values()) + slew
                measured = paths.spice_arrivals(workers, kit, corner, header, netlist, slew, load, ["b"], "a", "y",
                                                settings["steps_per_window"], estimate)
                compared, within = paths.compare(arrivals, measured)
                rows += [dict(row, slew=slew, load=load) for row in compared]
                if not within:
                    failed.append(f"{kit.name} {corner.name} slew {slew:.3g} s")
            for row in rows:
                print(f"path {kit.name} {corner.name} {row['edge']:4s} slew {row['slew'] * 1e12:8.2f} ps "
                      f"load {row['load'] * 1e15:6.2f} fF  OpenSTA {row['sta'] * 1e12:9.2f} ps  "
                      f"ngspice {row['spice'] * 1e12:9.2f} ps  error {100 * row['error']:+6.2f} %", flush=True)
            (BUILD / "paths" / kit.name / corner.name / "paths.json").write_text(json.dumps(rows, indent=1))
    if failed:
        raise paths.PathError(f"timed path off by more than {paths.LIMIT:.0%} of ngspice: {', '.join(failed)}")


def stage_mapping(settings):
    """Yosys maps the small combinational design onto every written library."""
    for kit in map(kits.load, settings["kits"]):
        for corner in profile_corners(settings, kit):
            library = library_path(kit, corner)
            cells = mapping.run(library, BUILD / "mapping" / kit.name / corner.name)
            print(f"mapped {mapping.TOP} on {library.name}: " + ", ".join(f"{count} {name}" for name, count in
                                                                      sorted(cells.items())), flush=True)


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
    """HEAD, marked when the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    except OSError:
        return "unknown"
    return (head or "unknown") + (" with uncommitted changes" if changed.strip() else "")


def run_name(settings):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    return f"{settings['name']}-{stamp}"


def run_record(settings, name, command, started):
    folder = BUILD / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    record = {"run": name, "command": command, "profile": settings, "commit": commit(),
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
    for name in ("run", "inventory", "match", "characterise", "liberty", "paths", "mapping", "convergence"):
        sub = commands.add_parser(name)
        sub.add_argument("--profile", default="ci")
        sub.add_argument("--jobs", type=int, default=0, help="ngspice runs at once (default: usable cores)")
        if name == "match":
            sub.add_argument("--report", action="store_true", help="also write reports/matching.md")
    arguments = parser.parse_args(argv)
    started = time.time()
    try:
        settings = profile(arguments.profile)
        name = run_name(settings)
        if arguments.command in ("run", "inventory"):
            stage_inventory(settings)
        if arguments.command in ("run", "match"):
            stage_match(settings, name, getattr(arguments, "report", False))
        if arguments.command in ("run", "characterise"):
            stage_characterise(settings, workers_for(arguments))
        if arguments.command in ("run", "liberty"):
            stage_liberty(settings)
        if arguments.command in ("run", "paths"):
            stage_paths(settings, workers_for(arguments))
        if arguments.command in ("run", "mapping"):
            stage_mapping(settings)
        if arguments.command == "convergence":
            from toniq import convergence
            convergence.study(settings, workers_for(arguments), name)
        folder = run_record(settings, name, ["toniq", *(argv or sys.argv[1:])], started)
        print(f"run {folder.name} done in {time.time() - started:.0f} s", flush=True)
    except (characterise.SpiceError, read.LibertyError, kits.KitError, ProfileError, write.WriteError,
            lef.LefError, paths.PathError, mapping.MappingError, inventory.InventoryError,
            match.MatchError) as error:
        print(f"toniq: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
