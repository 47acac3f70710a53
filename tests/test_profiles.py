# ----------------------------------------------------------------------------
# test_profiles.py : tests of the profile files and their Monte Carlo keys
# ----------------------------------------------------------------------------

import json
import re
import tomllib

import pytest

from toniq import profiles
from toniq.profiles import ProfileError
from toniq.samples import MOST, SEED_SETS
from toniq.statistics import LEAST_SAMPLES

MONTECARLO = ("mc_corners", "mc_samples", "mc_seed_set", "mc_repeat_seed_set", "mc_subgrid", "mc_steps_per_window",
              "mc_check")


def settings_of(name):
    with open(profiles.PROFILES / f"{name}.toml", "rb") as stream:
        return tomllib.load(stream)


def written(folder, settings):
    """A profile file of SETTINGS; JSON values of strings, numbers and lists are TOML values as well."""
    (folder / f"{settings['name']}.toml").write_text("".join(f"{key} = {json.dumps(value)}\n"
                                                             for key, value in settings.items()))
    return profiles.load(settings["name"], folder)


def changed(name, **changes):
    """A shipped profile with keys set, or dropped where the value is None."""
    settings = settings_of(name)
    for key, value in changes.items():
        if value is None:
            settings.pop(key)
        else:
            settings[key] = value
    return settings


# ----------------------------------------------------------------------------
# Shipped profiles
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, corners, subgrid", [("ci", [[1.0, 27, "all"], ["nominal", 27, ["inv_1"]]], 2),
                                                    ("release", "all", 3)])
def test_shipped_profiles_load(name, corners, subgrid, tmp_path):
    settings = profiles.load(name)
    assert settings["mc_corners"] == corners
    assert (settings["mc_samples"], settings["mc_seed_set"], settings["mc_repeat_seed_set"]) == (100, 1, 2)
    assert settings["mc_subgrid"] == subgrid and settings["mc_check"] == [1.0, 27]
    assert written(tmp_path, settings_of(name)) == settings


def test_profile_without_montecarlo(tmp_path):
    settings = written(tmp_path, changed("ci", **dict.fromkeys(MONTECARLO)))
    assert settings["mc_corners"] == [] and settings["mc_samples"] is None


@pytest.mark.parametrize("changes", [
    {"mc_samples": 9999},
    {"mc_samples": LEAST_SAMPLES},
    {"mc_subgrid": 3},
    {"mc_seed_set": 7, "mc_repeat_seed_set": 6},
    {"mc_corners": [[0.8, -40, ["inv_1", "inv_8"]]], "mc_check": [0.8, -40]},
    {"mc_corners": "all", "mc_check": ["nominal", 27]},
])
def test_montecarlo_keys_taken(changes, tmp_path):
    settings = written(tmp_path, changed("ci", **changes))
    assert all(settings[key] == value for key, value in changes.items())


# ----------------------------------------------------------------------------
# Refused Monte Carlo keys
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, changes, key", [
    ("ci", {"mc_corners": [[1.0, 27, "all"], [1.25, 27, "all"]]}, "mc_corners"),
    ("release", {"mc_corners": [[1.0, 27, "all"], [1.0, 85, "all"]]}, "mc_corners"),
    ("ci", {"mc_corners": [[1.0, 27, ["inv_1", "inv_8", "nor2_1"]]]}, "mc_corners"),
    ("ci", {"mc_corners": [[1.0, 27, "all"], [1.0, 27, ["inv_1"]]]}, "mc_corners"),
    ("ci", {"mc_corners": [[1.0, 27]]}, "mc_corners"),
    ("ci", {"mc_corners": "every"}, "mc_corners"),
    ("ci", {"mc_check": ["nominal", 27], "mc_corners": [[1.0, 27, "all"]]}, "mc_check"),
    ("ci", {"mc_check": [1.0, 27, "all"]}, "mc_check"),
    ("ci", {"mc_corners": [[1.0, 27, ["inv_1", "buf_1"]]]}, "mc_check"),
    ("ci", {"mc_corners": [[1.0, 27, ["inv_8"]]]}, "mc_check"),
    ("ci", {"cells": ["inv_1", "buf_1"], "pairs": [["inv_1", "inv_1"], ["buf_1", "buf_1"]]}, "mc_check"),
    ("ci", {"mc_repeat_seed_set": 1}, "mc_repeat_seed_set"),
    ("release", {"mc_seed_set": 2}, "mc_repeat_seed_set"),
    ("ci", {"mc_samples": 10000}, "mc_samples"),
    ("ci", {"mc_samples": 1}, "mc_samples"),
    ("ci", {"mc_samples": 2}, "mc_samples"),
    ("ci", {"mc_samples": 100.0}, "mc_samples"),
    ("ci", {"mc_samples": True}, "mc_samples"),
    ("ci", {"mc_subgrid": 4}, "mc_subgrid"),
    ("ci", {"mc_subgrid": True}, "mc_subgrid"),
    ("ci", {"mc_seed_set": 0}, "mc_seed_set"),
    ("ci", {"mc_steps_per_window": 1}, "mc_steps_per_window"),
    ("ci", {"mc_cell_steps": [["sky130", 1.0, 27, "inv_1"]]}, "mc_cell_steps"),
    ("ci", {"mc_samples": None}, "mc_samples"),
    ("release", {"mc_check": None}, "mc_check"),
    ("ci", {"mc_sample": 100}, "mc_sample"),
])
def test_montecarlo_key_refused(name, changes, key, tmp_path):
    with pytest.raises(ProfileError) as error:
        written(tmp_path, changed(name, **changes))
    message = str(error.value)
    assert message.startswith(str(tmp_path / f"{name}.toml")), message
    assert re.search(rf"\b{key}\b", message), message


# ----------------------------------------------------------------------------
# Sample counts and seed sets at their limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("samples, taken", [(LEAST_SAMPLES - 1, False), (LEAST_SAMPLES, True), (MOST, True),
                                            (MOST + 1, False)])
def test_sample_count_limits(samples, taken, tmp_path):
    """The fewest samples are those a summary takes, so a run never samples a count its statistics refuse."""
    assert MOST == 9999
    settings = changed("ci", mc_samples=samples)
    if taken:
        assert written(tmp_path, settings)["mc_samples"] == samples
    else:
        with pytest.raises(ProfileError) as error:
            written(tmp_path, settings)
        message = str(error.value)
        assert message.startswith(str(tmp_path / "ci.toml")), message
        assert f"mc_samples = {samples} must be a sample count from {LEAST_SAMPLES}" in message, message


@pytest.mark.parametrize("key, other", [("mc_seed_set", "mc_repeat_seed_set"), ("mc_repeat_seed_set", "mc_seed_set")])
@pytest.mark.parametrize("seed_set, taken", [(0, False), (1, True), (SEED_SETS, True), (SEED_SETS + 1, False)])
def test_seed_set_limits(key, other, seed_set, taken, tmp_path):
    """Seed set 268,435,457 drew seed set 1's devices, because ngspice keeps the low 32 bits of a seed."""
    assert SEED_SETS == 214747
    settings = changed("ci", **{key: seed_set, other: 2 if seed_set == 1 else 1})
    if taken:
        assert written(tmp_path, settings)[key] == seed_set
    else:
        with pytest.raises(ProfileError) as error:
            written(tmp_path, settings)
        message = str(error.value)
        assert message.startswith(str(tmp_path / "ci.toml")), message
        assert f"{key} = {seed_set} must be an integer from 1 to {SEED_SETS}" in message, message


# ----------------------------------------------------------------------------
# Step counts of single corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entries, words", [
    ([["nokit", "nominal", 27, 125]], "names kit nokit"),
    ([["sky130", 1.25, 27, 125]], r"names \[1.25, 27\]"),
    ([["sky130", "nominal", 27, 125], ["sky130", "nominal", 27, 250]], "twice"),
    ([["sky130", "nominal", 27, 1]], "corner_steps"),
    ([["sky130", "nominal", 27]], "corner_steps"),
])
def test_corner_steps_refused(entries, words, tmp_path):
    with pytest.raises(ProfileError, match=words):
        written(tmp_path, changed("ci", corner_steps=entries))


def test_corner_steps_per_kit_and_corner(monkeypatch):
    """Each kit's corner takes its own entry, and a corner without one takes steps_per_window."""
    from toniq import kit as kits, layout
    settings = profiles.load("ci")
    monkeypatch.setattr(layout, "kit_threshold", lambda kit, run: {"sky130": 0.7649, "ihp-sg13g2": 0.3818}[kit.name])
    sky130 = layout.corner_steps(settings, kits.load("sky130"), None)
    sg13g2 = layout.corner_steps(settings, kits.load("ihp-sg13g2"), None)
    assert sky130 == {"tt_027C_1v80": 250, "tt_027C_0v765": 1000, "tt_n40C_0v612": 1000}
    assert sg13g2 == {"tt_027C_1v20": 250, "tt_027C_0v382": 500, "tt_n40C_0v305": 500}


@pytest.mark.parametrize("entries, words", [
    ([["sky130", "nominal", 27, "xor9_1", 125]], "names cell xor9_1"),
    ([["nokit", "nominal", 27, "inv_1", 125]], "cell_steps names kit nokit"),
    ([["sky130", 1.25, 27, "inv_1", 125]], r"cell_steps names \[1.25, 27\]"),
    ([["sky130", "nominal", 27, "inv_1", 125], ["sky130", "nominal", 27, "inv_1", 250]], "sky130 inv_1 .* twice"),
    ([["sky130", "nominal", 27, "inv_1", 1]], "cell_steps"),
    ([["sky130", "nominal", 27, 125]], "cell_steps"),
])
def test_cell_steps_refused(entries, words, tmp_path):
    with pytest.raises(ProfileError, match=words):
        written(tmp_path, changed("ci", cell_steps=entries))


@pytest.mark.parametrize("order", [1, -1])
def test_cell_steps_before_corner_steps_before_the_profile_count(order, monkeypatch):
    """A cell's own entry, else its corner's, else steps_per_window; entries in either order."""
    from toniq import kit as kits, layout
    settings = changed("ci", steps_per_window=700,
                       corner_steps=[["sky130", 1.0, 27, 400]],
                       cell_steps=[["sky130", 1.0, 27, "mux2_1", 900], ["sky130", 0.8, -40, "inv_1", 150]][::order])
    monkeypatch.setattr(layout, "kit_threshold", lambda kit, run: 0.7649)
    found = layout.cell_steps(settings, kits.load("sky130"), None)
    assert found["tt_027C_0v765", "sky130_fd_sc_hd__mux2_1"] == 900
    assert found["tt_027C_0v765", "sky130_fd_sc_hd__buf_1"] == 400
    assert found["tt_n40C_0v612", "sky130_fd_sc_hd__inv_1"] == 150
    assert found["tt_n40C_0v612", "sky130_fd_sc_hd__mux2_1"] == 700
    assert found["tt_027C_1v80", "sky130_fd_sc_hd__inv_1"] == 700


# ----------------------------------------------------------------------------
# Temperatures and supplies in range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("temperature, taken", [(-55, True), (-56, False), (150, True), (151, False),
                                                (300, False), (-300, False)])
def test_temperature_range(temperature, taken, tmp_path):
    ci = changed("ci", corners=[["nominal", 27], [1.0, 27], [1.0, temperature]], corner_steps=[], cell_steps=[])
    release = changed("release", temperatures=[-40, 27, 125, temperature])
    for settings in (ci, release):
        if taken:
            written(tmp_path, settings)
        else:
            with pytest.raises(ProfileError, match=r"must be .*from -55 to 150 C"):
                written(tmp_path, settings)


@pytest.mark.parametrize("multiple, taken", [(2.35, True), (2.36, False), (5, False)])
def test_supply_above_nominal_refused(multiple, taken):
    """sky130 at Vth_kit 0.7649 V: 2.35 x gives 1.798 V, 2.36 x gives 1.805 V, above its 1.8 V."""
    from toniq import kit as kits, layout
    settings = changed("ci", corners=[["nominal", 27], [multiple, 27]], corner_steps=[], cell_steps=[], mc_corners=[])
    kit = kits.load("sky130")
    if taken:
        assert [item.corner.name for item in layout.planned_corners(settings, kit, 0.7649)] == [
            "tt_027C_1v80", "tt_027C_1v798"]
    else:
        with pytest.raises(ProfileError, match=rf"kit sky130: {multiple} x Vth_kit 0.7649 V gives .* V, above the "
                                               r"kit's nominal supply 1.8 V"):
            layout.planned_corners(settings, kit, 0.7649)


@pytest.mark.parametrize("order", [1, -1])
def test_montecarlo_steps_of_each_cell(order, monkeypatch):
    """A Monte Carlo cell's own entry, else mc_steps_per_window, at each of its Monte Carlo corners alone."""
    from toniq import kit as kits, layout
    settings = changed("ci", mc_steps_per_window=300,
                       mc_cell_steps=[["sky130", 1.0, 27, "mux2_1", 600], ["sky130", "nominal", 27, "inv_1", 120]][::order])
    monkeypatch.setattr(layout, "kit_threshold", lambda kit, run: 0.7649)
    found = layout.montecarlo_steps(settings, kits.load("sky130"), None)
    assert found["tt_027C_0v765", "sky130_fd_sc_hd__mux2_1"] == 600
    assert found["tt_027C_1v80", "sky130_fd_sc_hd__inv_1"] == 120
    assert found["tt_027C_0v765", "sky130_fd_sc_hd__inv_1"] == 300
    assert ("tt_027C_1v80", "sky130_fd_sc_hd__mux2_1") not in found and ("tt_n40C_0v612",
                                                                         "sky130_fd_sc_hd__inv_1") not in found
