# ----------------------------------------------------------------------------
# test_cli.py : tests of command line failures
# ----------------------------------------------------------------------------

import re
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
