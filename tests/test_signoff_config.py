# ----------------------------------------------------------------------------
# test_signoff_config.py : tests of the signoff configuration writer
# ----------------------------------------------------------------------------

import pytest

from toniq import corners, layout, pending, signoff_config


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project tree of its own with a copy of the committed corner table, so that no test writes into the
    real signoff/ folder."""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "corners.csv").write_text(corners.COMMITTED.read_text())
    monkeypatch.setattr(corners, "COMMITTED", root / "signoff" / "corners.csv")
    monkeypatch.setattr(signoff_config, "ROOT", root)
    monkeypatch.setattr(signoff_config, "FOLDER", root / "signoff")
    monkeypatch.setattr(signoff_config, "LIBERTY", root / "liberty")
    monkeypatch.setattr(layout, "BUILD", root / "build")
    return root


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def refused(capsys, argv, words):
    assert signoff_config.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("toniq: ") and "Traceback" not in captured.err, captured.err
    assert words in lines[0]


def test_writes_every_kit(project, capsys):
    assert signoff_config.main([]) == 0
    assert files_under(project / "signoff") == ["corners.csv", "ihp-sg13g2.toml", "sky130.toml"]
    assert capsys.readouterr().out == "wrote signoff/sky130.toml\nwrote signoff/ihp-sg13g2.toml\n"


# ----------------------------------------------------------------------------
# Refused tables and folders
# ----------------------------------------------------------------------------

def test_folder_outside_project(tmp_path, capsys):
    """Against the real project, because the configuration would be written before its path is shown."""
    outside = tmp_path / "configurations"
    refused(capsys, ["--folder", str(outside)], f"configuration folder {outside} lies outside the project")
    assert not outside.exists()


def test_table_outside_project(project, tmp_path, capsys):
    table = tmp_path / "corners.csv"
    table.write_text(corners.COMMITTED.read_text())
    refused(capsys, ["--table", str(table)], f"corner table {table} lies outside the project")
    assert files_under(project) == ["signoff", "signoff/corners.csv"]


def test_table_names_missing_profile(project, capsys):
    table = project / "signoff" / "corners.csv"
    table.write_text(table.read_text().replace(", profile ci;", ", profile nosuch;"))
    refused(capsys, [], "corner table signoff/corners.csv names profile nosuch: no profile nosuch")
    assert files_under(project) == ["signoff", "signoff/corners.csv"]


def test_garbled_table(project, capsys):
    table = project / "signoff" / "corners.csv"
    table.write_text(table.read_text().replace(",0.7649,", ",nan,"))
    refused(capsys, [], "line 3: vth_kit 'nan' is not a threshold")
    assert files_under(project) == ["signoff", "signoff/corners.csv"]


def test_second_kit_missing_writes_nothing(project, capsys):
    """Every configuration is rendered before the first is written, so the sky130 one stays unwritten."""
    table = project / "signoff" / "corners.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("ihp-sg13g2,")))
    refused(capsys, [], "has no corner of ihp-sg13g2")
    assert files_under(project) == ["signoff", "signoff/corners.csv"]


def release_table(project):
    """The committed table as if a release run had written it: the ci corners under profile release."""
    table = project / "build" / "threshold" / "corners.csv"
    table.parent.mkdir(parents=True)
    table.write_text(corners.COMMITTED.read_text().replace(", profile ci;", ", profile release;"))
    return table


def test_release_table_kept_out_of_signoff(project, capsys):
    table = release_table(project)
    refused(capsys, ["--table", str(table)], "is of profile release; the configurations in signoff hold profile ci "
                                             "alone")
    assert files_under(project / "signoff") == ["corners.csv"]


def test_release_table_into_its_own_folder(project, capsys):
    table = release_table(project)
    folder = project / "build" / "signoff-release"
    assert signoff_config.main(["--table", str(table), "--folder", str(folder)]) == 0
    assert files_under(folder) == ["ihp-sg13g2.toml", "sky130.toml"]
    assert "config/profiles/release.toml" in (folder / "sky130.toml").read_text()


# ----------------------------------------------------------------------------
# Corners left out of the written libraries
# ----------------------------------------------------------------------------

def test_left_out_corner_has_no_lib_and_no_rebuilt(project, monkeypatch):
    """The left-out corner keeps its block without a lib, as signoff asks, and no committed sample is compared
    there even where one lies in liberty/; the kit's other corners keep both."""
    monkeypatch.setattr(pending, "read_left_out", lambda kit_name: {"tt_027C_1v20"} if kit_name == "ihp-sg13g2" else set())
    (project / "liberty").mkdir()
    for corner_name in ("tt_027C_1v20", "tt_n40C_0v305"):
        (project / "liberty" / f"toniq_ihp_sg13g2_{corner_name}_median.lib").write_text("library (x) {}\n")
    assert signoff_config.main([]) == 0
    text = (project / "signoff" / "ihp-sg13g2.toml").read_text()
    blocks = text.split("[[corner]]")[1:]
    left = [block for block in blocks if 'name    = "tt_027C_1v20"' in block]
    assert len(left) == 1 and "lib " not in left[0].split("[library]")[0]
    assert "tt_027C_1v20_median.lib" not in text
    assert 'committed = "liberty/toniq_ihp_sg13g2_tt_n40C_0v305_median.lib"' in text
    assert text.count("lib     = [") == 2
    assert (project / "signoff" / "sky130.toml").read_text().count("lib     = [") == 3
