# ----------------------------------------------------------------------------
# test_cli.py : tests of command line failures
# ----------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from toniq import cli
from toniq import kit as kits

CASES = Path(__file__).parent / "cases"


@pytest.fixture(autouse=True)
def build(tmp_path, monkeypatch):
    folder = tmp_path / "build"
    monkeypatch.setattr(cli, "BUILD", folder)
    return folder


def profile_for(kit_names, folder, monkeypatch):
    """The CI profile with its kit list replaced, placed in its own profile folder."""
    text = (cli.PROFILES / "ci.toml").read_text()
    kit_list = ", ".join(f'"{name}"' for name in kit_names)
    text = re.sub(r"^kits\s*=.*$", f"kits = [{kit_list}]", text, count=1, flags=re.M)

    # One column of the named pairs for each kit, taken from the first
    cells = re.findall(r'^\s*\["([^"]+)"', text.split("pairs = [", 1)[1], flags=re.M)
    columns = ", ".join(["[" + ", ".join([f'"{cell}"'] * len(kit_names)) + "]" for cell in cells])
    text = re.sub(r"^pairs = \[.*?^\]$", f"pairs = [{columns}]", text, count=1, flags=re.M | re.S)
    folder.mkdir()
    (folder / "one.toml").write_text(text)
    monkeypatch.setattr(cli, "PROFILES", folder)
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
    text = (cli.PROFILES / "ci.toml").read_text()
    rows = ", ".join("[" + ", ".join(f'"{cell}"' for cell in pair) + "]" for pair in pairs)
    text = re.sub(r"^pairs = \[.*?^\]$", f"pairs = [{rows}]", text, count=1, flags=re.M | re.S)
    folder.mkdir()
    (folder / "pairs.toml").write_text(text)
    monkeypatch.setattr(cli, "PROFILES", folder)
    return "pairs"


def test_unmatched_pair_stops(tmp_path, monkeypatch, capsys, build, liberty_cache, kit_inventories):
    pairs = [[cell, cell] for cell in ("inv_1", "inv_8", "nand2_1", "nand4_1")] + [["einvp_2", "einvn_2"]]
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
    ([["inv_1", "inv_1"], ["inv_8", "inv_8"], ["nand2_1", "nand2_1"]], "cell nand4_1 of sky130"),
])
def test_pairs_checked(pairs, words, tmp_path, monkeypatch, capsys):
    text = ", ".join("[" + ", ".join(f'"{cell}"' if isinstance(cell, str) else str(cell) for cell in pair) + "]"
                     for pair in pairs)
    name = profile_with_pairs([], tmp_path / "profiles", monkeypatch)
    path = tmp_path / "profiles" / f"{name}.toml"
    path.write_text(path.read_text().replace("pairs = []", f"pairs = [{text}]"))
    assert cli.main(["match", "--profile", name]) == 1
    assert words in capsys.readouterr().err
