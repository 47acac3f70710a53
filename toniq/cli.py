# ----------------------------------------------------------------------------
# cli.py : toniq command line and stage runner
# ----------------------------------------------------------------------------

import argparse
import shutil
import signal
import sys
import threading
import time

from toniq import (cellreport, characterise, convergence, convergencereport, corners, files, guard, handestimate, histograms, inventory, kit as kits,
                   layout, lef, mapping, match, matchreport, mcreport, montecarlo, paths, pending, runs, samples, sigmacheck, statistics,
                   threshold, thresholdreport)
from toniq.files import shown
from toniq.layout import (check_corner, corner_table_path, inventory_path, kit_views, library_name, library_path,
                          montecarlo_corners, planned_corners, profile, profile_corners, reference_path, samples_path,
                          table_path, threshold_path)
from toniq.liberty import read, write
from toniq.profiles import ProfileError
from toniq.runs import commit

# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def stage_inventory(settings, run):
    """Every cell of each kit's Liberty, with its pins, groups and checked truth tables."""
    for kit in map(kits.load, settings["kits"]):
        found = inventory.build(kit, cache_dir=layout.BUILD / "inventory")
        path = inventory.save(found, inventory_path(kit), run.write)
        print(f"inventory of {kit.name}: {len(found['cells'])} cells, every function and state group "
              f"string parsed and checked against sympy (when conditions not read), in {shown(path)}", flush=True)


def stage_match(settings, run, commit_report=False):
    """Twins of every cell in the other kit; every named pair must be among them."""
    loaded = [kits.load(name) for name in settings["kits"]]
    found = []
    for kit in loaded:
        record = inventory.load(run.check(inventory_path(kit), "run toniq inventory first"), kit)
        found.append((record, match.classes(record)))
    rows = match.table(found)
    named = match.confirm(rows, [kit.name for kit in loaded], settings.get("pairs", []))

    text = matchreport.report(rows, found, named, run.name, commit())
    match.save(rows, layout.BUILD / "match" / "pairs.csv", run.write)
    run.write(layout.BUILD / "match" / "matching.md", text)
    if commit_report:
        files.write_text(layout.REPORTS / "matching.md", text)
    for row in named:
        print(f"pair {row['kit']} {row['cell']} against {row['twin_kit']} {row['twin']}: class {row['label']}, "
              f"rank {row['rank']} of {row['candidates']}", flush=True)
    print(f"matched {len(rows)} candidate pairs in {shown(layout.BUILD / 'match' / 'pairs.csv')}", flush=True)


def stage_threshold(settings, run, workers, commit_report=False):
    """Threshold of every transistor flavour of each kit at the nominal drain, at 50 mV and at each corner
    supply, and the profile's corner table."""
    records, rows = [], []
    for kit in map(kits.load, settings["kits"]):
        bench = threshold.bench(kit)
        results = threshold.measure(workers.run, bench, threshold.drain_biases(bench))
        record = threshold.summary(bench, results, run.name)

        # Corners follow from Vth_kit, then each is swept at its own supply
        planned = planned_corners(settings, kit, record["vth_kit"])
        threshold.add_corners(workers.run, bench, record, results, planned)
        threshold.add_mismatch(workers.run, bench, record,
                               [item.corner.supply for item in planned
                                if item.corner.temperature == threshold.REFERENCE_TEMPERATURE])
        run.write_json(threshold_path(kit), record)
        records.append(record)
        rows += [corners.row(kit.name, item, record) for item in planned]
        margin, name = min((item.corner.supply - threshold.highest(record, item.corner.supply,
                                                                   item.corner.temperature)[1], item.corner.name)
                           for item in planned)
        print(f"threshold of {kit.name}: Vth_kit {record['vth_kit']:.4f} V set by {record['flavour']} "
              f"({len(bench.devices)} flavours), least corner margin {margin:+.4f} V at {name}, in "
              f"{shown(threshold_path(kit))}", flush=True)
    table = corners.table_text(rows, settings["name"], run.name)
    run.write(corner_table_path(), table)
    print(f"corners: {', '.join(row['corner'] for row in rows)} in {shown(corner_table_path())}", flush=True)

    # Corners of other profiles stay in the build folder, unchecked
    if settings["name"] != corners.PROFILE:
        return
    if commit_report:
        files.write_text(layout.REPORTS / "threshold.md", thresholdreport.report(records, run.name, commit()))
        files.write_text(corners.COMMITTED, table)
    else:
        corners.agree(corners.read_table(corners.COMMITTED), rows, settings["name"])


def stage_characterise(settings, run, workers):
    """Nominal tables of every profile cell at every profile corner, one JSON file per cell."""
    jobs = []
    for kit in map(kits.load, settings["kits"]):
        names = [kit.cell(cell) for cell in settings["cells"]]
        inverter_name = kit.cell("inv_1")
        header, records = kit_views(kit, sorted(set(names) | {inverter_name}))
        jobs += [(kit, corner, header, records, names) for corner in profile_corners(settings, kit, run)]
    limits = {"relative": settings["refine_relative"], "absolute": settings["refine_absolute"],
              "max_points": settings["max_points"]}
    steps_of = {(kit.name, *key): steps for kit in {job[0].name: job[0] for job in jobs}.values()
                for key, steps in layout.cell_steps(settings, kit, run).items()}

    def one(kit, corner, header, records, name, reference):
        made = characterise.setup(kit, corner, header, records[name], steps_of[kit.name, corner.name, name],
                                  characterise.drivers_of(reference))
        progress = runs.Progress(f"characterising {name} at {corner.name}")
        cell = characterise.cell_tables(workers, made, reference, limits, progress)
        run.write_json(table_path(kit, corner, name), characterise.stored_cell(cell, corner))
        print(f"characterised {name} at {corner.name}", flush=True)

    def corner_job(kit, corner, header, records, names):
        inverter = characterise.setup(kit, corner, header, records[kit.cell("inv_1")],
                                      steps_of[kit.name, corner.name, kit.cell("inv_1")],
                                      characterise.straight_drivers(header))
        reference = characterise.reference(workers, inverter, settings["reference_ramp_load"],
                                           settings["reference_settle_load"])
        run.write_json(reference_path(kit, corner), characterise.stored_reference(reference, corner))
        guard.each(lambda name: one(kit, corner, header, records, name, reference), names)

    # Every corner on a thread of its own, so that the ngspice slots stay full between corners
    guard.each(lambda job: corner_job(*job), jobs)


MC_SHAPING = characterise.SHAPING + ("mc_samples", "mc_seed_set", "mc_subgrid", "mc_steps_per_window",
                                     "mc_cell_steps")


def stage_montecarlo(settings, run, workers):
    """Mismatch samples of every delay arc of each Monte Carlo cell, one deck a sample, at each Monte Carlo corner."""
    work = []
    for kit in map(kits.load, settings["kits"]):
        chosen = montecarlo_corners(settings, kit, run)
        if not chosen:
            continue
        if not kit.has_mismatch:
            print(f"toniq: sigma of {kit.name} not measured: its kit description names no mismatch section", flush=True)
            continue
        names = sorted({name for _, cells in chosen for name in cells})
        header, records = kit_views(kit, names)
        work += [(kit, corner, header, records, name) for corner, cells in chosen for name in cells]

    steps_of = {(kit.name, *key): steps for kit in {item[0].name: item[0] for item in work}.values()
                for key, steps in layout.montecarlo_steps(settings, kit, run).items()}

    def one(kit, corner, header, records, name):
        cell = characterise.read_cell(run, kit, corner, name)
        steps = steps_of[kit.name, corner.name, name]
        made = characterise.setup(kit, corner, header, records[name], steps,
                                  characterise.drivers_of(characterise.read_reference(run, kit, corner)))
        plan = montecarlo.plan(workers, made, cell, stamp_of(settings, kit, steps))
        progress = runs.Progress(f"sampling {name} at {corner.name}")
        found = montecarlo.cell_samples(workers, made, plan, progress=progress)
        run.write_json(samples_path(kit, corner, name, "json"), samples.plan_json(plan))
        run.write(samples_path(kit, corner, name), samples.csv_text(found))
        print(f"sampled {name} at {corner.name}: {plan.samples} samples of seed set {plan.seed_set}, "
              f"{len(plan.edges)} arc edges, {len(plan.edges[0].points)} points each", flush=True)

    guard.each(lambda item: one(*item), work)


def stamp_of(settings, kit, steps):
    return montecarlo.Stamp(kit.name, settings["name"], settings["mc_seed_set"], settings["mc_samples"], steps,
                            settings["mc_subgrid"])


def read_samples(run, settings, kit, corner, name):
    """A cell's stored Monte Carlo plan and samples, from a run that passed with the same sampling, refused
    where either names another kit, corner, cell, profile, subgrid, sampling, seed set or count than its
    path and the profile."""
    hint = "run toniq montecarlo first"
    plan_path = samples_path(kit, corner, name, "json")
    plan = samples.plan_from_json(run.read_json(plan_path, hint, samples.check_plan, MC_SHAPING))
    stamp = stamp_of(settings, kit, layout.montecarlo_steps(settings, kit, run)[corner.name, name])
    plan.expect(shown(plan_path), kit=kit.name, corner=corner.name, cell=name, profile=settings["name"],
                subgrid=stamp.subgrid, sampling=stamp.sampling, seed_set=stamp.seed_set, samples=stamp.samples,
                steps=stamp.steps)
    path = samples_path(kit, corner, name)
    return samples.from_csv(run.read_text(path, hint, MC_SHAPING), plan, shown(path))


def samples_run(kit, corner, name):
    """The run that wrote a cell's samples."""
    return runs.stamp_of(samples_path(kit, corner, name)).read_text().strip()


def checks_path(kit, corner):
    return layout.BUILD / "mc" / kit.name / corner.name / "checks.json"


def stage_sigma(settings, run, workers):
    """Sigma of the Monte Carlo stage against a hand estimate, a second simulation and a second seed set."""
    if not settings.get("mc_corners"):
        return
    failed = []
    for kit in map(kits.load, settings["kits"]):
        if not kit.has_mismatch:
            print(f"toniq: sigma checks of {kit.name} not made: its sigma is not measured", flush=True)
            continue
        corner = check_corner(settings, kit, run)
        inverter, large = kit.cell("inv_1"), kit.cell("inv_8")
        header, records = kit_views(kit, [inverter, large])
        steps = layout.montecarlo_steps(settings, kit, run)
        drivers = characterise.drivers_of(characterise.read_reference(run, kit, corner))
        made = characterise.setup(kit, corner, header, records[inverter], steps[corner.name, inverter], drivers)
        found = read_samples(run, settings, kit, corner, inverter)

        # The stage's own figure at the place the stored axes give, against the hand estimate, then against
        # decks placed apart from its plan
        cell = characterise.read_cell(run, kit, corner, inverter)
        try:
            sigmacheck.check_placed(found, sigmacheck.place_of(made, cell))
        except sigmacheck.SigmaError as error:
            failed.append(str(error))
        staged, sampled, label = sigmacheck.staged_delays(found)
        drawn = handestimate.device(workers, made, layout.read_threshold(kit, run))
        hand = handestimate.held(drawn, staged, inverter, corner.name, sampled.name, label)
        second = sigmacheck.second_simulation(workers, made, cell, found,
                                              sigmacheck.seeds_of(settings["mc_seed_set"], settings["mc_samples"]),
                                              steps[corner.name, inverter])
        repeat = sigmacheck.repeatability(workers, characterise.setup(kit, corner, header, records[large],
                                                                      steps[corner.name, large], drivers),
                                          read_samples(run, settings, kit, corner, large),
                                          settings["mc_repeat_seed_set"])
        checks = [sigmacheck.to_json(item, kit.name) for item in (hand, second, repeat)]
        sources = {samples_run(kit, corner, name) for name in (inverter, large)}
        run.write_json(checks_path(kit, corner), sigmacheck.stamped(checks, kit.name, run.name, sources, settings))

        print(f"sigma check of {kit.name} at {corner.name}, hand estimate: the stage's sigma of ln(delay) of "
              f"{inverter} {sampled.name} at {label} {hand.measured:.4f} against (gm/Id) x sigma_Vth "
              f"{hand.estimate:.4f}, ratio {hand.ratio:.3f} (bounds {handestimate.LOW} to {handestimate.HIGH})",
              flush=True)
        print(f"sigma check of {kit.name} at {corner.name}, {second.cell} {second.edge} at {second.point}: sigma of "
              f"ln(delay) {second.stage:.4f} in the stage, {second.second:.4f} in {second.samples} single-point decks, "
              f"{second.difference:.2%} apart (bound {sigmacheck.SECOND_LIMIT:.0%}), each sample within "
              f"{second.largest_delay_change:.1e} of its own deck (bound {sigmacheck.SAME_DRAW:.0e})", flush=True)
        print(f"repeatability of {kit.name} at {corner.name}, {repeat.cell} {repeat.edge} at {repeat.point}: sigma "
              f"of ln(delay) {repeat.second:.4f} of seed set {repeat.seed_set} against {repeat.first:.4f} "
              f"[{repeat.low:.4f}, {repeat.high:.4f}] of the libraries' seed set, "
              f"{'inside' if repeat.inside else 'outside, a listed miss'}", flush=True)
        try:
            handestimate.check(hand)
        except handestimate.HandError as error:
            failed.append(str(error))
        if not second.passed:
            failed.append(f"{kit.name} second simulation {second.difference:.2%} apart, a sample "
                          f"{second.largest_delay_change:.1e} from its own deck")
    if failed:
        raise sigmacheck.SigmaError("sigma of ln(delay) missed its check: " + "; ".join(failed))


def stage_report(settings, run, commit_report=False):
    """Statistics tables and histograms of every Monte Carlo cell, with the sigma checks of the same runs.

    The stage replaces its outputs whole, so that a report or histogram of an earlier run never stays
    beside a kit that is no longer sampled."""
    folder = layout.BUILD / "report"
    for path in (folder / "montecarlo.md", folder / "montecarlo_summary.md"):
        path.unlink(missing_ok=True)
    shutil.rmtree(folder / "montecarlo", ignore_errors=True)

    found, not_measured, checks, sources = [], {}, [], set()
    for kit in map(kits.load, settings["kits"]):
        chosen = montecarlo_corners(settings, kit, run)
        if chosen and not kit.has_mismatch:
            not_measured[kit.name] = "its kit description names no mismatch section"
            continue
        for corner, cells in chosen:
            cell_samples = [read_samples(run, settings, kit, corner, name) for name in cells]
            sources |= {samples_run(kit, corner, name) for name in cells}
            for item in cell_samples:
                histograms.draw(item, folder / "montecarlo" / kit.name / corner.name, run.name)
            found.append((kit.name, corner.name, cell_samples))
            if corner == check_corner(settings, kit, run):
                path = checks_path(kit, corner)
                stored = run.read_json(path, "run toniq sigma first", sigmacheck.check_stored)
                checked = {samples_run(kit, corner, name) for name in (kit.cell("inv_1"), kit.cell("inv_8"))}
                sigmacheck.check_stamp(stored, shown(path), checked, settings)
                checks += [mcreport.Check(*line) for line in sigmacheck.lines(stored)]
    if not found:
        for name, reason in not_measured.items():
            print(f"toniq: sigma of {name} not measured: {reason}; no Monte Carlo report written", flush=True)
        return
    named = run.name if sources == {run.name} else f"{run.name} from the samples of run {', '.join(sorted(sources))}"
    run.write(layout.BUILD / "report" / "montecarlo.md", mcreport.build_report(found, named, commit(), not_measured,
                                                                             checks))
    text = mcreport.summary_report(found, named, commit(), not_measured, checks)
    run.write(layout.BUILD / "report" / "montecarlo_summary.md", text)
    if commit_report:
        files.write_text(layout.REPORTS / "montecarlo.md", text)
    print(f"wrote {shown(layout.BUILD / 'report' / 'montecarlo.md')} and the histograms of "
          f"{sum(len(cells) for *_, cells in found)} cells", flush=True)


def stage_liberty(settings, run, commit_report=False):
    written, found = [], []
    for kit in map(kits.load, settings["kits"]):
        names = [kit.cell(cell) for cell in settings["cells"]]
        header, _ = kit_views(kit, names)
        areas = lef.areas(kit.lef, names)
        found.append((kit.name, []))
        out = pending.read_left_out(kit.name)
        for corner in profile_corners(settings, kit, run):
            cells = [characterise.read_cell(run, kit, corner, name) for name in names]
            found[-1][1].append((corner.name, cells))
            drivers = characterise.drivers_of(characterise.read_reference(run, kit, corner))
            text = write.library(library_name(kit, corner, "median"), kit, corner, header, cells, areas, drivers)
            path = run.write(library_path(kit, corner), text)
            written.append(path)
            left = " (its corner is left out of the written libraries by signoff/pending: not signed off, not " \
                   "committed)" if corner.name in out else ""
            print(f"wrote {shown(path)}{left}", flush=True)
            count, worst = characterise.unresolved(cells)
            if worst:
                _, cell, arc, entry = worst
                print(f"refinement: {count} grid cells at {corner.name} above {settings['refine_relative']:.1%} or "
                      f"{settings['refine_absolute'] * 1e12:g} ps with the axes full, worst {cell} {arc} {entry}",
                      flush=True)

    text = cellreport.report(found, run.name, commit())
    run.write(layout.BUILD / "report" / "cells.md", text)
    if commit_report:
        files.write_text(layout.REPORTS / "cells.md", text)
    return written


def design_path(kit, stem):
    return paths.DESIGNS / f"{stem}_{kit.name}.v"


def check_designs(settings):
    """The timed designs of each kit against the profile's cells, before any cell is characterised."""
    for kit in map(kits.load, settings["kits"]):
        for stem, _, _ in paths.TIMED:
            netlist_path = design_path(kit, stem)
            netlist = paths.read_netlist(netlist_path)
            paths.check_cells(netlist_path, netlist, [kit.cell(cell) for cell in settings["cells"]],
                              settings["name"])
            paths.check_held(netlist, paths.HELD, paths.SOURCE)


def stage_paths(settings, run, workers):
    """Each timed design in OpenSTA with each median file, against ngspice on the same design."""
    def design_rows(kit, stem, slews, loads, corner):
        reference = characterise.read_reference(run, kit, corner)
        library = run.check(library_path(kit, corner), "run toniq liberty first", characterise.SHAPING)
        header, _ = kit_views(kit, [kit.cell("inv_1")])
        netlist_path = design_path(kit, stem)
        netlist = paths.read_netlist(netlist_path)
        load = loads * reference["c1"]
        rows, failed = [], []
        folder = layout.BUILD / "paths" / kit.name / corner.name / stem
        for slew in (reference[name] for name in slews):
            arrivals = paths.sta_arrivals(library, netlist_path, netlist, slew, load, paths.HELD, paths.SOURCE,
                                          paths.SINK, header, folder)
            measured = paths.spice_arrivals(workers, kit, corner, header, characterise.drivers_of(reference),
                                            netlist, slew, load, paths.HELD, paths.SOURCE, paths.SINK,
                                            settings["steps_per_window"], arrivals.expected(slew))
            compared, within = paths.compare(arrivals, measured)
            rows += [dict(row, design=stem, slew=slew, load=load) for row in compared]
            if not within:
                failed.append(f"{kit.name} {corner.name} {stem} slew {slew:.3g} s")
        run.write_json(folder / "paths.json", rows)
        return rows, failed

    # Every design at every corner on a thread of its own, so that the ngspice slots stay full; lines
    # print in kit, corner and design order
    jobs = []
    for kit in map(kits.load, settings["kits"]):
        corners = profile_corners(settings, kit, run)
        jobs += [(kit, stem, slews, loads, corner) for corner in corners for stem, slews, loads in paths.TIMED]
    # A corner that signoff/pending leaves out of the written libraries is timed all the same
    out = {kit.name: pending.read_left_out(kit.name) for kit in map(kits.load, settings["kits"])}
    results = []
    for (kit, _, _, _, corner), (rows, missed) in zip(jobs, guard.each(lambda job: design_rows(*job), jobs)):
        left = corner.name in out[kit.name]
        for row in rows:
            print(paths.line(kit.name, corner.name, row) + ("  (corner left out, signoff/pending)" if left else ""),
                  flush=True)
        results.append((kit.name, corner.name, missed))
    failed, passing = paths.split_misses(results, out)
    if failed:
        raise paths.PathError(f"timed path off by more than {paths.LIMIT:.0%} of ngspice: {', '.join(failed)}")
    if passing:
        raise paths.PathError("every timed path passes at " + ", ".join(f"{kit} {name}" for kit, name in passing)
                              + ", which signoff/pending leaves out of the written libraries; remove its row")


def stage_mapping(settings, run):
    """Yosys maps the small combinational design onto every written library."""
    for kit in map(kits.load, settings["kits"]):
        for corner in profile_corners(settings, kit, run):
            library = run.check(library_path(kit, corner), "run toniq liberty first", characterise.SHAPING)
            cells = mapping.run(library, layout.BUILD / "mapping" / kit.name / corner.name)
            print(f"mapped {mapping.TOP} on {library.name}: " + ", ".join(f"{count} {name}" for name, count in
                                                                      sorted(cells.items())), flush=True)


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------

class UsageError(RuntimeError):
    pass


class Parser(argparse.ArgumentParser):
    """Usage errors printed as toniq: messages."""

    def error(self, message):
        raise UsageError(message)


def jobs_of(arguments):
    return arguments.jobs or runs.usable_cores()


def workers_for(arguments):
    return characterise.Workers(layout.BUILD / "work", jobs_of(arguments), cache=layout.BUILD / "cache")


def jobs(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--jobs {text} is not a count of ngspice runs") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"--jobs {text}: at least one ngspice run must be allowed")
    return count


ERRORS = (characterise.SpiceError, samples.SamplesError, sigmacheck.SigmaError, handestimate.HandError,
          statistics.StatisticsError, read.LibertyError, kits.KitError, ProfileError, write.WriteError,
          lef.LefError, paths.PathError, mapping.MappingError, inventory.InventoryError, match.MatchError,
          runs.StageError, files.OutputError, guard.HangError, threshold.ThresholdError, corners.CornerError)


def main(argv=None):
    parser = Parser(prog="toniq", description="near- and sub-threshold cell characterisation")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run", "inventory", "match", "threshold", "characterise", "montecarlo", "sigma", "liberty", "paths",
                 "mapping", "report", "convergence"):
        sub = commands.add_parser(name)
        sub.add_argument("--profile", default="ci")
        sub.add_argument("--jobs", type=jobs, default=None, help="ngspice runs at once (default: usable cores)")
        if name == "match":
            sub.add_argument("--report", action="store_true", help="also write reports/matching.md")
        if name == "threshold":
            sub.add_argument("--report", action="store_true",
                             help=f"also write reports/threshold.md and the committed corner table (profile "
                                  f"{corners.PROFILE} only)")
        if name == "liberty":
            sub.add_argument("--report", action="store_true", help="also write reports/cells.md")
        if name == "report":
            sub.add_argument("--report", action="store_true", help="also write reports/montecarlo.md")
        if name == "convergence":
            sub.add_argument("--montecarlo", action="store_true",
                             help="study the Monte Carlo step count instead of the table one")
    try:
        arguments = parser.parse_args(argv)
        if arguments.command == "threshold" and arguments.report and arguments.profile != corners.PROFILE:
            raise UsageError(f"threshold --report writes the committed corner table and reports/threshold.md, which "
                             f"hold profile {corners.PROFILE} alone; run profile {arguments.profile} without --report")
        if arguments.command == "report" and arguments.report and arguments.profile != corners.PROFILE:
            raise UsageError(f"report --report writes reports/montecarlo.md, which holds profile {corners.PROFILE} "
                             f"alone; run profile {arguments.profile} without --report")
    except UsageError as error:
        print(f"toniq: {error}", file=sys.stderr)
        return 1
    command = arguments.command
    run = None
    handlers = stop_on_signals()
    try:
        guard.configure()
        kits.check_spaces(kits.ROOT, "the project folder")
        kits.check_spaces(layout.BUILD, "the build folder")
        settings = profile(arguments.profile)
        for name in settings["kits"]:
            kits.load(name)
        if command in ("run", "paths"):
            check_designs(settings)
        planned = runs.Run(layout.BUILD, settings, ["toniq", *(sys.argv[1:] if argv is None else argv)])
        planned.jobs = jobs_of(arguments)
        run = planned.start()
        run.note_tools()
        if command in ("run", "inventory"):
            stage_inventory(settings, run)
        if command in ("run", "match"):
            stage_match(settings, run, getattr(arguments, "report", False))
        if command in ("run", "threshold"):
            stage_threshold(settings, run, workers_for(arguments), getattr(arguments, "report", False))
        if command in ("run", "characterise"):
            stage_characterise(settings, run, workers_for(arguments))
        if command in ("run", "montecarlo"):
            stage_montecarlo(settings, run, workers_for(arguments))
        if command in ("run", "sigma"):
            stage_sigma(settings, run, workers_for(arguments))
        if command in ("run", "liberty"):
            stage_liberty(settings, run, getattr(arguments, "report", False))
        if command in ("run", "paths"):
            stage_paths(settings, run, workers_for(arguments))
        if command in ("run", "mapping"):
            stage_mapping(settings, run)
        if command in ("run", "report"):
            stage_report(settings, run, getattr(arguments, "report", False))
        if command == "convergence":
            if arguments.montecarlo:
                study = convergence.montecarlo_study(settings, workers_for(arguments), run)
                convergencereport.write_montecarlo_section(settings, run.name, study)
            else:
                convergencereport.write_report(settings, run.name,
                                               convergence.study(settings, workers_for(arguments), run))
        run.save(runs.PASSED)
        print(f"run {run.name} done in {time.time() - run.started:.0f} s; record {files.shown(run.record)}", flush=True)
        return 0
    except ERRORS as error:
        return stopped(run, cause(error), 1)
    except OSError as error:
        return stopped(run, cause(error), 1)
    except KeyboardInterrupt as error:
        return stopped(run, f"interrupted ({error})" if str(error) else "interrupted", 130)
    except BaseException as error:
        failed(run, f"{type(error).__name__}: {error}")
        raise
    finally:
        if run:
            run.release()
        restore(handlers)


def cause(error):
    """What stopped the run: the first failure of any of its threads, which the others only followed."""
    first = guard.first_failure()
    if first is not None and first is not error and str(first) not in str(error):
        error = first
    if isinstance(error, OSError) and not isinstance(error, ERRORS):
        return f"{error.strerror or error}" + (f": {error.filename}" if error.filename else "")
    return str(error)


def stopped(run, message, code):
    print(f"toniq: {message}", file=sys.stderr)
    failed(run, message)
    return code


def stop_on_signals():
    """SIGINT, SIGTERM and SIGHUP kill every running tool before the run unwinds, and mark it failed."""
    guard.resume()
    if threading.current_thread() is not threading.main_thread():
        return {}

    def stop(number, frame):
        guard.interrupt()
        raise KeyboardInterrupt(signal.Signals(number).name)
    return {number: signal.signal(number, stop) for number in (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)}


def restore(handlers):
    for number, handler in handlers.items():
        signal.signal(number, handler)


def failed(run, message):
    """Mark the run failed, so that no later stage takes its outputs."""
    if run is None:
        return
    try:
        run.save(runs.FAILED, error=message)
    except (files.OutputError, OSError) as error:
        print(f"toniq: run {run.name} could not be marked failed ({error}); it stays marked running, "
              "which later stages refuse as well", file=sys.stderr)
        return
    print(f"toniq: run {run.name} failed; record {files.shown(run.record)}", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
