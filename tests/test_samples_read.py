# ----------------------------------------------------------------------------
# test_samples_read.py : stored Monte Carlo samples refused by place
# ----------------------------------------------------------------------------

import json
import re

import pytest

from test_cli import build
from toniq import cli, layout, runs, samples
from toniq import kit as kits
from toniq.corners import Corner
from toniq.samples import SamplesError

import planted

KIT    = "sky130"
CORNER = Corner("tt", 0.765, 27)
OTHER  = Corner("tt", 0.612, -40)


@pytest.fixture(autouse=True)
def threshold(monkeypatch):
    """Vth_kit of sky130 as the committed corner table holds it, so that no threshold run is needed."""
    monkeypatch.setattr(layout, "kit_threshold", lambda kit, run: 0.7649)


def stored(build, plan=None, text=None, corner=CORNER, name=None):
    """The ci run's inv_1 plan and samples, or the ones given, written by a passed run at CORNER."""
    _, _, data = planted.case(KIT)
    kit = kits.load(KIT)
    name = name or data["cell"]
    settings = cli.profile("ci")
    writer = runs.Run(build, settings, ["toniq", "montecarlo"]).start()
    writer.write_json(layout.samples_path(kit, corner, name, "json"), data["plan"] if plan is None else plan)
    writer.write(layout.samples_path(kit, corner, name), data["samples"] if text is None else text)
    writer.save(runs.PASSED)
    writer.release()
    reader = runs.Run(build, settings, ["toniq", "report"]).start()
    return reader, settings, kit, name


def test_samples_of_their_own_place_taken(build):
    reader, settings, kit, name = stored(build)
    found = cli.read_samples(reader, settings, kit, CORNER, name)
    assert found.plan.cell == name and found.plan.samples == 100
    reader.release()


def plan_with(**change):
    plan = json.loads(json.dumps(planted.case(KIT)[2]["plan"]))
    plan.update(change)
    return plan


@pytest.mark.parametrize("plan, words", [
    (plan_with(corner=OTHER.name), f"the samples are of corner '{OTHER.name}', not 'tt_027C_0v765'"),
    (plan_with(cell="sky130_fd_sc_hd__inv_8"), "the samples are of cell 'sky130_fd_sc_hd__inv_8', not "
                                               "'sky130_fd_sc_hd__inv_1'"),
    (plan_with(profile="release"), "the samples are of profile 'release', not 'ci'"),
    (plan_with(subgrid=3), "the samples are of subgrid 3, not 2"),
    (plan_with(seed_set=2), "the samples are of seed_set 2, not 1"),
    (plan_with(kit="ihp-sg13g2"), "the samples are of kit 'ihp-sg13g2', not 'sky130'"),
])
def test_plan_of_another_place_refused(plan, words, build):
    """A plan copied from another corner, edited to another cell, or of another profile, subgrid, seed set or kit,
    names its file."""
    reader, settings, kit, name = stored(build, plan=plan)
    with pytest.raises(SamplesError, match=rf"mc/sky130/tt_027C_0v765/sky130_fd_sc_hd__inv_1\.json: {re.escape(words)}"):
        cli.read_samples(reader, settings, kit, CORNER, name)
    reader.release()


def test_samples_copied_from_another_corner_refused(build):
    """A sample file of the -40 C corner under the 27 C plan, which once gave the 27 C report a -40 C median."""
    _, found, data = planted.case(KIT)
    text = data["samples"].replace(f"corner={CORNER.name}", f"corner={OTHER.name}", 1)
    reader, settings, kit, name = stored(build, text=text)
    with pytest.raises(SamplesError, match=r"mc/sky130/tt_027C_0v765/sky130_fd_sc_hd__inv_1\.csv: the stamp line "
                                           r"'# kit=sky130 corner=tt_n40C_0v612"):
        cli.read_samples(reader, settings, kit, CORNER, name)
    reader.release()


def test_samples_cut_inside_their_last_number_refused(build):
    text = planted.case(KIT)[2]["samples"]
    reader, settings, kit, name = stored(build, text=text[:-6])
    with pytest.raises(SamplesError, match=r"inv_1\.csv: the last row does not end in a newline"):
        cli.read_samples(reader, settings, kit, CORNER, name)
    reader.release()
