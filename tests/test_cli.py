# ----------------------------------------------------------------------------
# test_cli.py : tests of command line failures
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import signal
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from test_characterise import whole_record
from test_runs import HANGING_NGSPICE, FullDisk
from toniq import cli, files, guard, layout, paths, runs, waveform
from toniq import kit as kits

CASES = Path(__file__).parent / "cases"


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setattr(layout, "BUILD", folder)
    return folder


def profile_for(kit_names, folder, monkeypatch):
    """The CI profile with its kit list replaced and its nominal-supply corner alone, placed in its own
    profile folder, so that no threshold run is needed."""
    text = (layout.PROFILES / "ci.toml").read_text()
    kit_list = ", ".join(f'"{name}"' for name in kit_names)
    text = re.sub(r"^kits\s*=.*$", f"kits = [{kit_list}]", text, count=1, flags=re.M)
    text = re.sub(r"^name\s*=.*$", 'name = "one"', text, count=1, flags=re.M)
    text = re.sub(r"^corners = \[.*?^\]$", 'corners = [["nominal", 27]]', text, count=1, flags=re.M | re.S)
    text = re.sub(r"^mc_corners = \[.*?^\]$", "mc_corners = []", text, count=1, flags=re.M | re.S)
    text = re.sub(r"^corner_steps = \[.*?^\]$", "corner_steps = []", text, count=1, flags=re.M | re.S)
    text = re.sub(r"^cell_steps = \[.*?^\]$", "cell_steps = []", text, count=1, flags=re.M | re.S)
    text = re.sub(r"^mc_cell_steps = \[.*?^\]$", "mc_cell_steps = []", text, count=1, flags=re.M | re.S)

    # One column of the named pairs for each kit, taken from the first
    cells = re.findall(r'^\s*\["([^"]+)"', text.split("pairs = [", 1)[1], flags=re.M)
    columns = ", ".join(["[" + ", ".join([f'"{cell}"'] * len(kit_names)) + "]" for cell in cells])
    text = re.sub(r"^pairs = \[.*?^\]$", f"pairs = [{columns}]", text, count=1, flags=re.M | re.S)
    folder.mkdir()
    (folder / "one.toml").write_text(text)
    monkeypatch.setattr(layout, "PROFILES", folder)
    return "one"


def kit_with_liberty(liberty, folder, monkeypatch):
    text = (kits.KITS / "ihp-sg13g2.toml").read_text()
    text = re.sub(r"^liberty\s*=.*$", f'liberty = "{liberty}"', text, count=1, flags=re.M)
    folder.mkdir()
    (folder / "ihp-sg13g2.toml").write_text(text)
    monkeypatch.setattr(kits, "KITS", folder)


# ----------------------------------------------------------------------------
# Profiles
# ----------------------------------------------------------------------------

def test_missing_profile(capsys, build):
    assert cli.main(["run", "--profile", "nokit"]) == 1
    error = capsys.readouterr().err
    assert "nokit" in error and "missing" in error
    assert not build.exists()


def test_unknown_kit(tmp_path, monkeypatch, capsys):
    name = profile_for(["nokit"], tmp_path / "profiles", monkeypatch)
    assert cli.main(["run", "--profile", name]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["run", "paths"])
def test_design_needs_profile_cells(command, tmp_path, monkeypatch, capsys, build):
    """A profile without nand2_1, inv_8, a21oi_1 and mux2_1 stops before any run, naming the cells the timed
    chain needs."""
    name = profile_for(["sky130", "ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    path = layout.PROFILES / f"{name}.toml"
    path.write_text(re.sub(r"^cells\s*=.*$", 'cells = ["inv_1", "nand4_1"]', path.read_text(), count=1, flags=re.M))
    assert cli.main([command, "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"toniq: {paths.DESIGNS / 'chain_sky130.v'} instantiates sky130_fd_sc_hd__a21oi_1, "
                            "sky130_fd_sc_hd__inv_8, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__nand2_1, which "
                            "profile one does not characterise")
    assert not build.exists()


def test_design_cells_in_profile(tmp_path, monkeypatch, capsys, build):
    """The check passes on the ci cells, and the characterise stage alone never asks for the design."""
    name = profile_for(["sky130", "ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    cli.check_designs(cli.profile(name))
    path = layout.PROFILES / f"{name}.toml"
    path.write_text(re.sub(r"^cells\s*=.*$", 'cells = ["inv_1"]', path.read_text(), count=1, flags=re.M))
    monkeypatch.setattr(cli, "check_designs", lambda settings: pytest.fail("the design was checked"))
    assert cli.main(["match", "--profile", name]) == 1
    assert "run toniq inventory first" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Liberty views
# ----------------------------------------------------------------------------

def test_missing_liberty(tmp_path, monkeypatch, capsys):
    missing = tmp_path / "nothere.lib"
    kit_with_liberty(missing, tmp_path / "kits", monkeypatch)
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    assert cli.main(["run", "--profile", name]) == 1
    assert str(missing) in capsys.readouterr().err


def test_garbled_liberty(tmp_path, monkeypatch, capsys, build):
    garbled = CASES / "read_garbled.lib"
    kit_with_liberty(garbled, tmp_path / "kits", monkeypatch)
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    assert cli.main(["run", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert str(garbled) in error and "cannot parse" in error
    assert not (build / "char").exists()


# ----------------------------------------------------------------------------
# Inventory
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, word", [
    ("inventory_garbled.lib", "garbled_nand2_1, attribute Y.function, column 4"),
    ("inventory_unknown_pin.lib", "unknown pin 'Q'"),
    ("read_empty.lib", "empty"),
])
def test_inventory_bad_string(case, word, tmp_path, monkeypatch, capsys, build):
    kit_with_liberty(CASES / case, tmp_path / "kits", monkeypatch)
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    assert cli.main(["inventory", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and str(CASES / case) in error and word in error
    assert not (build / "inventory" / "ihp-sg13g2.json").exists()


def test_match_needs_inventory(tmp_path, monkeypatch, capsys, build):
    assert cli.main(["match", "--profile", "ci"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and "run toniq inventory first" in error
    assert not (build / "match").exists()


# ----------------------------------------------------------------------------
# Named pairs
# ----------------------------------------------------------------------------

def profile_with_pairs(pairs, folder, monkeypatch):
    text = (layout.PROFILES / "ci.toml").read_text()
    rows = ", ".join("[" + ", ".join(f'"{cell}"' for cell in pair) + "]" for pair in pairs)
    text = re.sub(r"^pairs = \[.*?^\]$", f"pairs = [{rows}]", text, count=1, flags=re.M | re.S)
    text = re.sub(r"^name\s*=.*$", 'name = "pairs"', text, count=1, flags=re.M)
    folder.mkdir()
    (folder / "pairs.toml").write_text(text)
    monkeypatch.setattr(layout, "PROFILES", folder)
    return "pairs"


def test_unmatched_pair_stops(tmp_path, monkeypatch, capsys, build, liberty_cache, kit_inventories):
    pairs = [[cell, cell] for cell in ("inv_1", "inv_8", "buf_1", "nand2_1", "nand4_1", "a21oi_1", "mux2_1")]
    pairs += [["einvp_2", "einvn_2"]]
    name = profile_with_pairs(pairs, tmp_path / "profiles", monkeypatch)
    shutil.copytree(liberty_cache, build / "inventory")
    assert cli.main(["inventory", "--profile", name]) == 0
    assert cli.main(["match", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and "sky130 einvp_2 against ihp-sg13g2 einvn_2" in error
    assert not (build / "match").exists()


@pytest.mark.parametrize("pairs, words", [
    ([["inv_1"]], "must name one cell for each"),
    ([["inv_1", "inv_1", "inv_1"]], "must name one cell for each"),
    ([["inv_1", 1]], "must name one cell for each"),
    ([["inv_1", "inv_1"], ["inv_8", "inv_8"], ["buf_1", "buf_1"], ["nand2_1", "nand2_1"], ["a21oi_1", "a21oi_1"],
      ["mux2_1", "mux2_1"]], "cell nand4_1 of sky130"),
])
def test_pairs_checked(pairs, words, tmp_path, monkeypatch, capsys):
    text = ", ".join("[" + ", ".join(f'"{cell}"' if isinstance(cell, str) else str(cell) for cell in pair) + "]"
                     for pair in pairs)
    name = profile_with_pairs([], tmp_path / "profiles", monkeypatch)
    path = tmp_path / "profiles" / f"{name}.toml"
    path.write_text(path.read_text().replace("pairs = []", f"pairs = [{text}]"))
    assert cli.main(["match", "--profile", name]) == 1
    assert words in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Profile schema
# ----------------------------------------------------------------------------

# The whole corners block of the CI profile, over its several lines
CORNERS = r"(?s)^corners = \[.*?^\]"


def edited_profile(folder, monkeypatch, old, new):
    text = re.sub(r"^name\s*=.*$", 'name = "edited"', (layout.PROFILES / "ci.toml").read_text(), count=1, flags=re.M)
    assert re.search(old, text, flags=re.M)
    folder.mkdir()
    (folder / "edited.toml").write_text(re.sub(old, new, text, count=1, flags=re.M))
    monkeypatch.setattr(layout, "PROFILES", folder)
    return "edited"


@pytest.mark.parametrize("old, new, words", [
    (r"^cells(\s*)=", r"cell\1=", "unknown key cell (did you mean cells?)"),
    (r"^cells\s*=.*$", 'cells = "inv_1"', "cells = 'inv_1' must be a non-empty list of distinct cell names"),
    (r"^cells\s*=.*$", 'cells = ["inv_1", "inv_1"]', "must be a non-empty list of distinct cell names"),
    (r"^steps_per_window\s*=.*$", "steps_per_window = true", "steps_per_window = True must be an integer"),
    (r"^steps_per_window\s*=.*$", "steps_per_window = 1", "steps_per_window = 1 must be an integer of at least 2"),
    (r"^refine_relative\s*=.*$", "refine_relative = -0.025", "refine_relative = -0.025 must be a number above 0"),
    (CORNERS, "multiples = [1.0]\ntemperatures = []", "temperatures = [] must be a non-empty list"),
    (r"^max_points\s*=.*$", "", "key max_points is missing"),
    (r"^kits\s*=.*$", 'kits = "sky130"', "kits = 'sky130' must be a non-empty list"),
    (r"^name\s*=.*$", "name = [", "not TOML"),
    (r"^name\s*=.*$", 'name = "../../escape"', "name = '../../escape' must be a name of letters"),
    (r"^kits\s*=.*$", 'kits = ["sky130", "../kits/sky130"]', "must be a non-empty list of distinct kit names"),
    (r"^process\s*=.*$", 'process = "ff"', "process = 'ff' must be tt, the kits' typical model sections"),
    (CORNERS, "multiples = [1.0]\ntemperatures = [27.5]", "must be a non-empty list of distinct whole-degree"),
    (CORNERS, 'multiples = [1.0]\ntemperatures = ["27"]', "must be a non-empty list of distinct whole-degree"),
    (CORNERS, "corners = [[0, 27]]",            "corners = [[0, 27]] must be a non-empty list of distinct [multiple"),
    (CORNERS, "corners = [[-0.8, -40]]",        "corners = [[-0.8, -40]] must be a non-empty list of distinct"),
    (CORNERS, "corners = [[1.0, 27.5]]",        "corners = [[1.0, 27.5]] must be a non-empty list of distinct"),
    (CORNERS, "corners = [[1.0, 27], [1.0, 27]]", "corners = [[1.0, 27], [1.0, 27]] must be a non-empty list"),
    (CORNERS, "corners = [[1, 27], [1.0, 27]]", "corners = [[1, 27], [1.0, 27]] must be a non-empty list"),
    (CORNERS, 'corners = [["nominal", 27], ["nominal", 27]]', "must be a non-empty list of distinct [multiple"),
    (CORNERS, 'corners = [["typical", 27]]',    "each multiple a number above 0 or \"nominal\""),
    (CORNERS, "corners = [[1.0]]",              "corners = [[1.0]] must be a non-empty list of distinct"),
    (CORNERS, "corners = []",                   "corners = [] must be a non-empty list of distinct"),
    (CORNERS, "multiples = [0.8, 0]\ntemperatures = [27]", "multiples = [0.8, 0] must be a non-empty list of "
                                                           "distinct numbers above 0"),
    (CORNERS, "multiples = [-1.0]\ntemperatures = [27]",   "multiples = [-1.0] must be a non-empty list"),
    (CORNERS, "multiples = [1.0, 1.0]\ntemperatures = [27]", "multiples = [1.0, 1.0] must be a non-empty list"),
    (CORNERS, "multiples = []\ntemperatures = [27]",       "multiples = [] must be a non-empty list"),
    (CORNERS, r"\g<0>\nmultiples = [1.0]",                 "corners and multiples both set the corners; keep one"),
    (CORNERS, r"\g<0>\ntemperatures = [27]",               "corners and temperatures both set the corners"),
    (CORNERS, "multiples = [1.0]",                         "key temperatures is missing; give multiples and "
                                                           "temperatures, or corners"),
    (CORNERS, "temperatures = [27]",                       "key multiples is missing"),
    (CORNERS, "",                                          "key multiples is missing"),
    (r"^name\s*=.*$", 'name = "ci"',                       "name = 'ci' must be the file's own name 'edited'"),
])
def test_profile_schema(old, new, words, tmp_path, monkeypatch, capsys, build):
    name = edited_profile(tmp_path / "profiles", monkeypatch, old, new)
    assert cli.main(["run", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and "edited.toml" in error and words in error
    assert not build.exists()


def test_multiples_rounding_to_one_supply(tmp_path, monkeypatch, capsys, build):
    """0.8 and 0.8001 x 0.382 V both round to 0.305 V, which the threshold stage refuses by name."""
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    path = layout.PROFILES / f"{name}.toml"
    path.write_text(path.read_text().replace('corners = [["nominal", 27]]', "corners = [[0.8, 27], [0.8001, 27]]"))
    assert cli.main(["threshold", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert re.match(r"toniq: profile \w+, kit ihp-sg13g2: corners tt_027C_0v305 come out twice", error)


@pytest.mark.parametrize("value", ["-1", "0", "two"])
def test_jobs_must_be_a_count(value, capsys, build):
    assert cli.main(["characterise", "--jobs", value]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and f"--jobs {value}" in error and "Traceback" not in error
    assert not build.exists()


def test_every_kit_checked_before_the_first(tmp_path, monkeypatch, capsys, build):
    """A second kit without its netlist stops the run before the first kit is touched."""
    folder = tmp_path / "kits"
    folder.mkdir()
    shutil.copy(kits.KITS / "sky130.toml", folder / "sky130.toml")
    text = (kits.KITS / "ihp-sg13g2.toml").read_text()
    (folder / "ihp-sg13g2.toml").write_text(re.sub(r"^netlist\s*=.*$", f'netlist = "{tmp_path}/none.spice"', text,
                                                   count=1, flags=re.M))
    monkeypatch.setattr(kits, "KITS", folder)
    assert cli.main(["run", "--profile", "ci"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and "none.spice does not exist" in error
    assert not build.exists()


@pytest.mark.parametrize("old, new, words", [
    (r"^power\s*=.*$", 'power = "VDD"\nvolume = 11', "unknown key volume"),
    (r"^power\s*=.*$", "", "key power is missing"),
    (r"^nominal_supply\s*=.*$", 'nominal_supply = "1.2"', "nominal_supply = '1.2' must be a positive supply"),
    (r"^nominal_supply\s*=.*$", "nominal_supply = 1.2005", "nominal_supply = 1.2005 must be a positive supply in "
                                                             "volts, a multiple of 1 mV"),
    (r"^nominal_supply\s*=.*$", "nominal_supply = -1.2", "nominal_supply = -1.2 must be a positive supply"),
    (r"^liberty\s*=.*$", "liberty = 5", "liberty = 5 must be a non-empty string"),
    (r"^prefix\s*=.*$", "prefix = 3", "prefix = 3 must be a non-empty string"),
    (r"^bodies\s*=.*$", "bodies = 5", "bodies = 5 must be a table of body pins"),
    (r"^bodies\s*=.*$", 'bodies = { VPB = "vdd" }', "must be a table of body pins, each 'power' or 'ground'"),
    (r"^spiceinit\s*=[^]]*\]", "spiceinit = [5]", "spiceinit = [5] must be a list of init lines"),
    (r"^name\s*=.*$", 'name = "sky130"', "name 'sky130' differs from the file's name"),
    (r"^name\s*=.*$", 'name = "\xff"', "not TOML"),
])
def test_kit_description_checked(old, new, words, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "kits"
    folder.mkdir()
    text = (kits.KITS / "ihp-sg13g2.toml").read_text()
    assert re.search(old, text, flags=re.M)
    text = re.sub(old, new, text, count=1, flags=re.M)
    (folder / "ihp-sg13g2.toml").write_bytes(text.encode("utf-8").replace("\xff".encode(), b"\xff"))
    monkeypatch.setattr(kits, "KITS", folder)
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    assert cli.main(["inventory", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and "ihp-sg13g2.toml" in error and words in error


# ----------------------------------------------------------------------------
# Outputs of runs that did not end well
# ----------------------------------------------------------------------------

def stamped(build, path, text, status):
    """PATH written by a run of its own that ended with STATUS."""
    writer = runs.Run(build, {"name": "ci"}, ["toniq"]).start()
    writer.write(path, text)
    writer.save(status)
    writer.release()
    return writer


def test_paths_refuses_reference_of_failed_run(tmp_path, monkeypatch, capsys, build):
    """toniq paths alone after a failed run must not time the chain on that run's reference."""
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    kit = kits.load("ihp-sg13g2")
    corner = cli.profile_corners(cli.profile(name), kit, None)[0]
    bad = stamped(build, cli.reference_path(kit, corner), json.dumps({"c1": 1e-15, "slew_low": 2.4e-12,
                                                                      "slew_high": 6.0e-12}), runs.FAILED)
    assert cli.main(["paths", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and f"written by run {bad.name}, which failed" in error
    assert not (build / "paths" / "ihp-sg13g2" / corner.name / "paths.json").exists()


def test_mapping_refuses_library_of_unfinished_run(tmp_path, monkeypatch, capsys, build):
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    kit = kits.load("ihp-sg13g2")
    corner = cli.profile_corners(cli.profile(name), kit, None)[0]
    bad = stamped(build, cli.library_path(kit, corner), "library (x) { }\n", runs.RUNNING)
    assert cli.main(["mapping", "--profile", name]) == 1
    assert f"written by run {bad.name}, which did not finish" in capsys.readouterr().err


def reference_record(at, **place):
    """A whole corner reference with straight driver waveforms, placed at corner AT unless PLACE says else."""
    header = SimpleNamespace(ramp_per_slew=lambda edge: 1 / 0.6)
    return {"c1": 1e-15, "slew_low": 2.4e-12, "slew_high": 6.0e-12, "reference_time": 1e-11,
            "capacitance_scale": {"rise": 1.0, "fall": 1.0},
            "waveform": waveform.to_json({edge: waveform.straight(header, edge) for edge in ("rise", "fall")}),
            "corner": at.name, "supply": at.supply, "temperature": at.temperature, **place}


def liberty_ready(tmp_path, monkeypatch, build, liberty_cache, first_record):
    """Cell records of a passed run for the liberty stage, the first one given."""
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    shutil.copytree(liberty_cache, build / "inventory")
    kit = kits.load("ihp-sg13g2")
    settings = cli.profile(name)
    corner = cli.profile_corners(settings, kit, None)[0]
    writer = runs.Run(build, settings, ["toniq"]).start()
    for position, cell in enumerate(settings["cells"]):
        writer.write(cli.table_path(kit, corner, kit.cell(cell)),
                     first_record if position == 0 else json.dumps(whole_record(kit.cell(cell))))
    writer.write_json(cli.reference_path(kit, corner), reference_record(corner))
    writer.save(runs.PASSED)
    writer.release()
    return name, kit, corner


def test_cell_record_not_whole(tmp_path, monkeypatch, capsys, build, liberty_cache):
    record = whole_record("sg13g2_inv_1")
    record["pins"][1]["timing"][0]["cell_rise"]["index_1"] = [1e-11, 5e-11, 1e-10]
    name, kit, corner = liberty_ready(tmp_path, monkeypatch, build, liberty_cache, json.dumps(record))
    assert cli.main(["liberty", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and "sg13g2_inv_1.json is not whole: sg13g2_inv_1: pin Y: timing group from A when None: cell_rise: values are not 3 x 2" in error
    assert not cli.library_path(kit, corner).exists()


def test_truncated_cell_record(tmp_path, monkeypatch, capsys, build, liberty_cache):
    name, kit, corner = liberty_ready(tmp_path, monkeypatch, build, liberty_cache, '{"cell": "sg13g2_inv_1", "ar')
    assert cli.main(["liberty", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and "sg13g2_inv_1.json is not complete JSON" in error
    assert not cli.library_path(kit, corner).exists()


@pytest.mark.parametrize("change, words", [
    ({"cell": "sg13g2_inv_8"}, "it holds cell 'sg13g2_inv_8', not sg13g2_inv_1 of its path"),
    ({"corner": "tt_300C_1v20", "temperature": 300}, "its corner is 'tt_300C_1v20', not 'tt_027C_1v20'"),
    ({"temperature": 300}, "its temperature is 300, not 27 of corner tt_027C_1v20"),
    ({"supply": 1.1}, "its supply is 1.1, not 1.2 of corner tt_027C_1v20"),
    ({"supply": None}, "its supply is None, not 1.2"),
])
def test_cell_record_of_another_place(change, words, tmp_path, monkeypatch, capsys, build, liberty_cache):
    """A record copied from another cell or corner is refused by name, not written into the library."""
    record = dict(whole_record("sg13g2_inv_1"), **change)
    name, kit, corner = liberty_ready(tmp_path, monkeypatch, build, liberty_cache, json.dumps(record))
    assert cli.main(["liberty", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith("toniq: ") and "sg13g2_inv_1.json is not whole: " in error and words in error, error
    assert not cli.library_path(kit, corner).exists()


def test_reference_of_another_corner(tmp_path, monkeypatch, capsys, build):
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    kit = kits.load("ihp-sg13g2")
    settings = cli.profile(name)
    corner = cli.profile_corners(settings, kit, None)[0]
    writer = runs.Run(build, settings, ["toniq"]).start()
    writer.write_json(cli.reference_path(kit, corner),
                      reference_record(corner, corner="tt_n40C_1v20", supply=1.2, temperature=-40))
    writer.save(runs.PASSED)
    writer.release()
    assert cli.main(["paths", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert "reference.json is not whole: its corner is 'tt_n40C_1v20', not 'tt_027C_1v20'" in error, error


def test_liberty_write_cut_short(tmp_path, monkeypatch, capsys, build, liberty_cache):
    """A disk that fills while the library is written leaves the old file, which no stage then takes."""
    name, kit, corner = liberty_ready(tmp_path, monkeypatch, build, liberty_cache,
                                      json.dumps(whole_record("sg13g2_inv_1")))
    library = cli.library_path(kit, corner)
    stamped(build, library, "library (old) { }\n", runs.PASSED)
    monkeypatch.setattr(cli.write, "library", lambda *arguments: "library (new) { }\n" * 1000)
    opener = os.fdopen

    def full_on_library(handle, mode):
        stream = opener(handle, mode)
        named = Path(os.readlink(f"/proc/self/fd/{handle}")).name
        return FullDisk(stream) if named.startswith(f".{library.name}.") else stream
    monkeypatch.setattr(files.os, "fdopen", full_on_library)
    assert cli.main(["liberty", "--profile", name]) == 1
    monkeypatch.undo()
    error = capsys.readouterr().err
    assert error.startswith(f"toniq: could not write {library}: No space left on device")
    assert library.read_text() == "library (old) { }\n"
    assert not [item for item in library.parent.iterdir() if item.name.endswith(".tmp")]

    monkeypatch.setattr(layout, "BUILD", build)
    monkeypatch.setattr(layout, "PROFILES", tmp_path / "profiles")
    assert cli.main(["mapping", "--profile", name]) == 1
    assert "which failed: run toniq liberty first" in capsys.readouterr().err


@pytest.mark.parametrize("where", [".", "runs"])
def test_build_is_a_file(where, tmp_path, monkeypatch, capsys, build):
    """A file where the build folder or its runs folder belongs is named, with no traceback."""
    path = (build / where).resolve() if where != "." else build
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("not a folder\n")
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    assert cli.main(["inventory", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"toniq: {path} is not a folder; "), error
    assert "Traceback" not in error


def test_build_folder_with_space(tmp_path, monkeypatch, capsys):
    """A clone path with a space stops before any tool is called, naming the path."""
    folder = tmp_path / "a clone" / "build"
    monkeypatch.setattr(layout, "BUILD", folder)
    assert cli.main(["inventory", "--profile", "ci"]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"toniq: the build folder {folder} holds white space"), error
    assert not folder.exists()


def test_kit_file_with_space(tmp_path, monkeypatch, capsys, build):
    """A kit file under a PDK_ROOT with a space is refused when the kit is read."""
    spaced = tmp_path / "pdk root"
    spaced.mkdir()
    liberty = spaced / "cells.lib"
    shutil.copy(kits.load("ihp-sg13g2").liberty, liberty)
    kit_with_liberty(liberty, tmp_path / "kits", monkeypatch)
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    assert cli.main(["inventory", "--profile", name]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"toniq: kit ihp-sg13g2: liberty {liberty} holds white space"), error


# ----------------------------------------------------------------------------
# Run records
# ----------------------------------------------------------------------------

def test_record_printed_and_passed(tmp_path, monkeypatch, capsys, build, liberty_cache):
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    shutil.copytree(liberty_cache, build / "inventory")
    assert cli.main(["inventory", "--profile", name]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    record = Path(re.search(r"record (\S+run\.json)$", last)[1])
    assert json.loads(record.read_text())["status"] == "passed"


@pytest.mark.parametrize("given, jobs", [(["--jobs", "3"], 3), ([], None)])
def test_record_names_jobs_and_cores(given, jobs, tmp_path, monkeypatch, capsys, build, liberty_cache):
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    shutil.copytree(liberty_cache, build / "inventory")
    assert cli.main(["inventory", "--profile", name, *given]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    record = json.loads(Path(re.search(r"record (\S+run\.json)$", last)[1]).read_text())
    assert record["cores"] == len(os.sched_getaffinity(0))
    assert record["jobs"] == (jobs or record["cores"])
    assert record["tools"]["ngspice"].startswith("ngspice-45 ")


def test_record_printed_and_failed(capsys, build):
    assert cli.main(["match", "--profile", "ci"]) == 1
    error = capsys.readouterr().err
    record = Path(re.search(r"failed; record (\S+run\.json)$", error.strip())[1])
    data = json.loads(record.read_text())
    assert data["status"] == "failed" and "run toniq inventory first" in data["error"]


# ----------------------------------------------------------------------------
# Interrupts and shared build folders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGHUP])
def test_terminated_run_stops_tools_and_fails(number, tmp_path, monkeypatch, capsys, build, liberty_cache, fake_tool):
    fake_tool("ngspice", "sleep 60")
    name = profile_for(["ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    shutil.copytree(liberty_cache, build / "inventory")
    timer = threading.Timer(2.0, os.kill, (os.getpid(), number))
    started = time.monotonic()
    timer.start()
    try:
        assert cli.main(["characterise", "--profile", name, "--jobs", "2"]) == 130
    finally:
        timer.cancel()
    assert time.monotonic() - started < 30
    error = capsys.readouterr().err
    assert error.startswith(f"toniq: interrupted ({signal.Signals(number).name})"), error
    record = Path(re.search(r"failed; record (\S+run\.json)$", error.strip())[1])
    assert json.loads(record.read_text())["status"] == "failed"
    assert signal.getsignal(number) is signal.SIG_DFL


def test_hang_stops_the_run_naming_the_first_deck(tmp_path, monkeypatch, capsys, build, liberty_cache, fake_tool):
    """With one ngspice slot and a hang guard of 1 s, the first hung deck stops both kits' corners."""
    calls = tmp_path / "calls.txt"
    fake_tool("ngspice", HANGING_NGSPICE.format(calls=calls))
    monkeypatch.setenv(guard.GUARD_VARIABLE, "1")
    name = profile_for(["sky130", "ihp-sg13g2"], tmp_path / "profiles", monkeypatch)
    shutil.copytree(liberty_cache, build / "inventory")
    started = time.monotonic()
    assert cli.main(["characterise", "--profile", name, "--jobs", "1"]) == 1
    assert time.monotonic() - started < 20
    ran = calls.read_text().split()
    error = capsys.readouterr().err
    assert len(ran) == 1, ran
    assert error.startswith(f"toniq: ngspice gave no result within its hang guard of 1 s on ")
    assert error.splitlines()[0].endswith(f"/{ran[0]}")
    record = Path(re.search(r"failed; record (\S+run\.json)$", error.strip())[1])
    assert json.loads(record.read_text())["status"] == "failed"


@pytest.mark.parametrize("text", ["0", "soon"])
def test_garbled_guard_override(text, tmp_path, monkeypatch, capsys, build):
    monkeypatch.setenv(guard.GUARD_VARIABLE, text)
    assert cli.main(["match", "--profile", "ci"]) == 1
    assert capsys.readouterr().err.startswith(f"toniq: {guard.GUARD_VARIABLE}='{text}' is not a number of seconds")


def test_second_command_on_one_build(tmp_path, monkeypatch, capsys, build):
    holder = runs.Run(build, {"name": "ci"}, ["toniq"]).start()
    try:
        assert cli.main(["match", "--profile", "ci"]) == 1
    finally:
        holder.release()
    error = capsys.readouterr().err
    assert error.startswith(f"toniq: {build} is in use by run {holder.name}")
    assert [item.name for item in (build / "runs").iterdir()] == [holder.name]


# ----------------------------------------------------------------------------
# Committed corner table
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, kit):
        self.kit, self.devices = kit, []


@pytest.fixture
def measured(tmp_path, monkeypatch):
    """Threshold stand-ins that give each kit the committed Vth_kit and flavour without ngspice, and a copy of
    the committed corner table and an empty reports folder in place of the real ones."""
    _, rows = cli.corners.read_table(cli.corners.COMMITTED)
    found = {item["kit"]: {"vth_kit": float(item["vth_kit"]), "flavour": item["flavour"]} for item in rows}
    monkeypatch.setattr(cli.threshold, "bench", Bench)
    monkeypatch.setattr(cli.threshold, "drain_biases", lambda bench: [])
    monkeypatch.setattr(cli.threshold, "measure", lambda run_deck, bench, biases: {})
    monkeypatch.setattr(cli.threshold, "summary", lambda bench, results, run_name: dict(found[bench.kit.name]))
    monkeypatch.setattr(cli.threshold, "add_corners", lambda *arguments: None)
    monkeypatch.setattr(cli.threshold, "add_mismatch", lambda *arguments: None)
    monkeypatch.setattr(cli.threshold, "highest", lambda record, supply, temperature: (None, 0.0))
    table = tmp_path / "signoff" / "corners.csv"
    table.parent.mkdir()
    table.write_text(cli.corners.COMMITTED.read_text())
    monkeypatch.setattr(cli.corners, "COMMITTED", table)
    monkeypatch.setattr(layout, "REPORTS", tmp_path / "reports")
    return table


@pytest.mark.parametrize("given", [["--report", "--profile", "release"], ["--profile", "release", "--report"]])
def test_threshold_report_of_another_profile(given, measured, monkeypatch, capsys, build):
    """The committed table and threshold report hold the ci profile alone, so a release run with --report
    stops before the first measurement."""
    before = measured.read_bytes()
    monkeypatch.setattr(cli.threshold, "measure", lambda *arguments: pytest.fail("the threshold was measured"))
    assert cli.main(["threshold", *given]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and error.startswith("toniq: threshold --report ") and "release" in error
    assert not build.exists() and not layout.REPORTS.exists()
    assert measured.read_bytes() == before


def test_ci_threshold_agrees_with_committed_table(measured, capsys, build):
    before = measured.read_bytes()
    assert cli.main(["threshold", "--profile", "ci"]) == 0
    assert measured.read_bytes() == before
    assert cli.corners.read_table(build / "threshold" / "corners.csv")[1] == cli.corners.read_table(measured)[1]


def test_ci_threshold_refuses_table_of_another_profile(measured, capsys, build):
    measured.write_text(measured.read_text().replace(", profile ci;", ", profile release;"))
    assert cli.main(["threshold", "--profile", "ci"]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"toniq: corner table {measured} holds the corners of profile release, not of ci")


def test_ci_threshold_refuses_changed_threshold(measured, capsys, build):
    """A Vth_kit moved by 0.1 mV keeps every rounded supply, and is still caught."""
    measured.write_text(measured.read_text().replace(",0.7649,", ",0.7650,"))
    assert cli.main(["threshold", "--profile", "ci"]) == 1
    error = capsys.readouterr().err
    assert re.match(rf"toniq: the measured corners differ from corner table {measured} on line 3, column vth_kit "
                    r"\(0.7650 in the table, 0.7649 measured\)", error)


def test_release_threshold_writes_build_table_only(measured, capsys, build):
    before = measured.read_bytes()
    assert cli.main(["threshold", "--profile", "release"]) == 0
    profile_name, rows = cli.corners.read_table(build / "threshold" / "corners.csv")
    assert profile_name == "release" and len(rows) == 30
    assert measured.read_bytes() == before and not layout.REPORTS.exists()


@pytest.mark.parametrize("given", [["--report", "--profile", "release"], ["--profile", "release", "--report"]])
def test_montecarlo_report_of_another_profile(given, monkeypatch, capsys, build, tmp_path):
    """reports/montecarlo.md holds the ci profile alone, so a release report with --report stops before it
    reads a sample."""
    monkeypatch.setattr(layout, "REPORTS", tmp_path / "reports")
    monkeypatch.setattr(cli, "stage_report", lambda *arguments: pytest.fail("the report stage ran"))
    assert cli.main(["report", *given]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and error.startswith("toniq: report --report ") and "release" in error
    assert not build.exists() and not layout.REPORTS.exists()
