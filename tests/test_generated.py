# ----------------------------------------------------------------------------
# test_generated.py : tests that generated files match their sources
# ----------------------------------------------------------------------------

import re

import pytest

from toniq import kit as kits
from toniq.cli import profile
from toniq.convergence import REPORT
from toniq.signoff_config import FOLDER, render

SETTINGS = profile("ci")


@pytest.mark.parametrize("name", SETTINGS["kits"])
def test_signoff_configuration_is_current(name):
    committed = FOLDER / f"{name}.toml"
    assert committed.is_file(), f"{committed.name} is missing"
    assert render(SETTINGS, kits.load(name)).encode() == committed.read_bytes()


def test_steps_per_window_from_study():
    assert REPORT.is_file(), f"{REPORT.name} is missing: run toniq convergence"
    chosen = re.findall(r"^Chosen: (\d+) steps per window\.$", REPORT.read_text(), re.M)
    assert len(chosen) == 1, f"{REPORT.name} names no single chosen count"
    assert SETTINGS["steps_per_window"] == int(chosen[0])
