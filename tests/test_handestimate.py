# ----------------------------------------------------------------------------
# test_handestimate.py : tests of the delay sigma hand estimate
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from toniq import characterise, handestimate, sigmacheck, spice, statistics, threshold
from toniq import kit as kits
from toniq.corners import Corner
from toniq.handestimate import HandError, HandEstimate
from toniq.liberty import read

import planted

CASES = Path(__file__).parent / "cases"
LOAD  = 3e-15
STEPS = 250

# Pull-down device of inv_1 as drawn, and the 1.0 x Vth_kit corner supply
INVERTER = {
    "sky130":     ("sky130_fd_pr__nfet_01v8", 0.65e-6, 0.15e-6, 0.765),
    "ihp-sg13g2": ("sg13_lv_nmos",            0.74e-6, 0.13e-6, 0.382),
}


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter(liberty_cache):
    """inv_1 of a kit at its 1.0 x Vth_kit corner, set up once a module."""
    found = {}

    def get(kit_name):
        if kit_name not in found:
            kit = kits.load(kit_name)
            header, records = read.read(kit.liberty, cells=[kit.cell("inv_1")], cache_dir=liberty_cache)
            corner = Corner("tt", INVERTER[kit_name][3], 27)
            found[kit_name] = characterise.setup(kit, corner, header, records[kit.cell("inv_1")], STEPS,
                                                characterise.straight_drivers(header))
        return found[kit_name]
    return get


def threshold_record(workers, kit, model, supply):
    """The parts of a threshold record that the estimate reads, for the pull-down flavour alone."""
    bench = threshold.bench(kit)
    bench = dataclasses.replace(bench, devices=tuple(item for item in bench.devices if item[0].model == model))
    results = threshold.measure(workers.run, bench, [(27, supply), (27, kit.nominal_supply)])[model]
    record = {"flavours": [{"model": model, "threshold": {"27": results[(27, kit.nominal_supply)]},
                            "at_supply": {threshold.volts(supply): {"27": results[(27, supply)]}}}]}
    return threshold.add_mismatch(workers.run, bench, record, [supply])


@pytest.fixture(scope="module")
def estimated(inverter, tmp_path_factory):
    """The record, the drawn device's figures and the seconds each took, once a module for each kit."""
    found = {}

    def get(kit_name):
        if kit_name not in found:
            made = inverter(kit_name)
            model, *_, supply = INVERTER[kit_name]
            workers = characterise.Workers(tmp_path_factory.mktemp(f"hand_{kit_name}"), 8)
            start = time.monotonic()
            record = threshold_record(workers, made.kit, model, supply)
            middle = time.monotonic()
            drawn = handestimate.device(workers, made, record)
            found[kit_name] = (record, drawn, middle - start, time.monotonic() - middle)
        return found[kit_name]
    return get


SAMPLED = (0.60, 0.63, 0.57, 0.61)       # thresholds of the drawn device's samples, volts
RISE    = 0.14                           # ln(I above / I below) over the 10 mV difference


class FakeWorkers:
    """Workers without ngspice: threshold decks answer THRESHOLDS in turn, and gm/Id decks the drain CURRENTS
    below and above."""

    def __init__(self, thresholds=SAMPLED, currents=(1e-6, 1e-6 * math.exp(RISE))):
        self.thresholds, self.currents = thresholds, currents
        self.decks = {}

    def run(self, text, init_lines, wanted, name):
        self.decks[name] = (text, list(wanted))
        deck = Path(f"{name}.sp")
        if wanted[0].startswith("vth"):
            return spice.Result(deck=deck, measures={key: self.thresholds[index % len(self.thresholds)]
                                                     for index, key in enumerate(wanted)})
        return spice.Result(deck=deck, measures=dict(zip(("below0", "above0"), self.currents)))


def synthetic_record(model, sigma=0.02):
    return {"mismatch": {model: {"sigma_vth": sigma, "slope_factor": 1.5, "samples": 100, "width": 1e-6,
                                 "length": 0.15e-6, "seed": 10001}},
            "flavours": [{"model": model, "threshold": {"27": 0.6}}]}


# ----------------------------------------------------------------------------
# Pull-down device
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_pull_down(kit_name):
    kit = kits.load(kit_name)
    model, width, length, _ = INVERTER[kit_name]
    found = handestimate.pull_down(SimpleNamespace(kit=kit, cell=kit.cell("inv_1"), outputs=["Y"]))
    (flavour, drawn), = found.devices
    assert (flavour.model, flavour.polarity, flavour.prefix, found.supply) == (model, "n", "X", kit.nominal_supply)
    assert (drawn, flavour.length) == pytest.approx((width, length), rel=1e-9)


def case_cell(cell, netlist=CASES / "handestimate_cells.spice"):
    kit = SimpleNamespace(netlist=netlist, models=lambda: [], nominal_supply=1.2)
    return SimpleNamespace(kit=kit, cell=cell, outputs=["Y"])


@pytest.mark.parametrize("cell, words", [
    ("two_pull_downs", r"two_pull_downs: 2 n-channel devices have output Y on a diffusion \(XN0 \(sg13_lv_nmos\), "
                       r"XN1 \(sg13_lv_nmos\)\), the hand estimate needs exactly one"),
    ("pull_up_only",   r"pull_up_only: 0 n-channel devices have output Y on a diffusion \(none\)"),
    ("no_length",      r"handestimate_cells.spice, cell no_length, device XN0: no w= or l="),
    ("garbled_width",  r"handestimate_cells.spice, cell garbled_width, device XN0: 'abc' is not a number"),
    ("no_such_cell",   r"handestimate_cells.spice has no subcircuit no_such_cell"),
])
def test_pull_down_refuses(cell, words):
    with pytest.raises(HandError, match=words):
        handestimate.pull_down(case_cell(cell))


def test_pull_down_missing_netlist(tmp_path):
    with pytest.raises(HandError, match=rf"netlist {re.escape(str(tmp_path))}/none.spice cannot be read"):
        handestimate.pull_down(case_cell("doubled", tmp_path / "none.spice"))


def test_pull_down_output_as_source_and_multiplier():
    """The output in the source place counts, and m = 2 doubles the width; the card runs over two lines."""
    (flavour, width), = handestimate.pull_down(case_cell("doubled")).devices
    assert flavour.model == "sg13_lv_nmos"
    assert (width, flavour.length) == pytest.approx((1.0e-6, 0.13e-6), rel=1e-9)


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def estimate_of(ratio):
    return HandEstimate("sg13g2_inv_1", "tt_027C_0v382", "A->Y fall", "s0l1", 100, "sg13_lv_nmos", 0.74e-6, 0.13e-6,
                        0.0134, 25.3, 0.34, 0.34 * ratio, ratio, 0.0134)


@pytest.mark.parametrize("ratio", [0.67, 0.6701, 1.0, 1.4999, 1.5])
def test_check_inside(ratio):
    handestimate.check(estimate_of(ratio))


@pytest.mark.parametrize("ratio", [0.6699, 0.3, 1.5001, 3.0, float("nan")])
def test_check_outside(ratio):
    with pytest.raises(HandError, match=rf"sg13g2_inv_1 A->Y fall at s0l1, tt_027C_0v382: the stage's sigma of "
                                        rf"ln\(delay\) is {ratio:.3f} x the hand estimate .* outside 0.67 to 1.5"):
        handestimate.check(estimate_of(ratio))


def test_to_json():
    data = estimate_of(1.1).to_json()
    assert data["ratio"] == 1.1 and data["sigma_vth_scaled"] == 0.0134 and len(data) == 14


# ----------------------------------------------------------------------------
# Estimate in ngspice against the stage's own samples
# ----------------------------------------------------------------------------

def hand_deck(title, models, lines, controls):
    return "\n".join([f"* {title}", *models, ".temp 27", *lines, ".control", *controls, ".endc", ".end", ""])


def drawn_by_hand(kit, found, folder):
    """sigma_Vth and gm/Id of the returned device (model, W, L), from two decks written here."""
    scale = threshold.model_scale(threshold.model_texts(kit.models()))
    card = f"{found.model} w={found.width / scale:.6g} l={found.length / scale:.6g}"
    supply, nominal = spice.number(INVERTER[kit.name][3]), spice.number(kit.nominal_supply)

    # Thresholds of 100 mismatch samples at 100 nA x W/L and the nominal drain
    current = spice.number(-100e-9 * found.width / found.length)
    lines, controls = ["Vgate gate 0 0"], [f"dc Vgate 0 {nominal} 1m"]
    for sample in range(100):
        lines += [f"Vdrain{sample} drain{sample} 0 {nominal}", f"Xsample{sample} drain{sample} gate 0 0 {card}"]
        controls.append(f"meas dc vth{sample} when i(Vdrain{sample})={current}")
    names = [f"vth{sample}" for sample in range(100)]
    text = hand_deck("drawn device thresholds", [".option seed=10001", *kit.models(mismatch=True)], lines,
                     controls)
    result = spice.run(text, folder, kit.init_lines(), wanted=names, name="hand_vth")
    sigma = np.std([result.measures[name] for name in names], ddof=1)

    # d ln I / d VGS over supply +-5 mV with the drain at the supply
    lines = [f"Vdrain drain 0 {supply}", "Vgate gate 0 0", f"Xdevice drain gate 0 0 {card}"]
    middle = INVERTER[kit.name][3]
    controls = [f"dc Vgate {middle - 0.01:.4f} {middle + 0.01:.4f} 5m",
                f"meas dc below find i(Vdrain) at={middle - 0.005:.4f}",
                f"meas dc above find i(Vdrain) at={middle + 0.005:.4f}"]
    text = hand_deck("drawn device gm/Id", kit.models(), lines, controls)
    result = spice.run(text, folder, kit.init_lines(), wanted=["below", "above"], name="hand_gm")
    gm = math.log(result.measures["above"] / result.measures["below"]) / 0.01
    return sigma, gm


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_estimate_by_hand(kit_name, estimated, tmp_path):
    record, drawn, *_ = estimated(kit_name)
    assert drawn.model == INVERTER[kit_name][0]
    assert (drawn.width, drawn.length) == pytest.approx(INVERTER[kit_name][1:3], rel=1e-9)
    sigma, gm = drawn_by_hand(kits.load(kit_name), drawn, tmp_path)
    assert drawn.sigma_vth == pytest.approx(sigma, rel=1e-9)
    assert drawn.gm_over_id == pytest.approx(gm, rel=1e-6)
    assert drawn.estimate == pytest.approx(gm * sigma, rel=1e-6)

    swept = record["mismatch"][drawn.model]
    scaled = swept["sigma_vth"] * math.sqrt(swept["width"] * swept["length"] / (drawn.width * drawn.length))
    assert drawn.sigma_vth_scaled == pytest.approx(scaled, rel=1e-12)


# sky130's delvto carries (0.035 x 7/w + 0.965)(0.001 x 56/(w l) + 0.999) beyond Pelgrom's law, so its drawn
# device lies well above the scaled value (31.5 mV against 24.7 mV), where ihp-sg13g2's follows it
@pytest.mark.parametrize("kit_name, low, high", [("sky130", 1.2, 1.4), ("ihp-sg13g2", 0.95, 1.05)])
def test_drawn_against_scaled(kit_name, low, high, estimated):
    drawn = estimated(kit_name)[1]
    assert low < drawn.sigma_vth / drawn.sigma_vth_scaled < high


def held_of(drawn, found):
    staged, sampled, label = sigmacheck.staged_delays(found)
    return handestimate.held(drawn, staged, found.plan.cell, found.plan.corner, sampled.name, label)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_stage_sigma_within_bounds(kit_name, estimated):
    """The stage's own sigma of ln(delay) of a ci run, inv_1 fall at the smallest slew into the largest load,
    against gm/Id x sigma_Vth."""
    _, drawn, record_seconds, device_seconds = estimated(kit_name)
    _, found, data = planted.case(kit_name)
    result = held_of(drawn, found)
    print(f"{kit_name} (samples of run {data['run']}): sigma_Vth {drawn.sigma_vth * 1e3:.2f} mV drawn, "
          f"{drawn.sigma_vth_scaled * 1e3:.2f} mV scaled, gm/Id {drawn.gm_over_id:.3f} 1/V, estimate "
          f"{result.estimate:.4f}, the stage's {result.measured:.4f}, ratio {result.ratio:.3f}, record "
          f"{record_seconds:.1f} s, device {device_seconds:.1f} s")
    assert (result.point, result.edge, result.samples) == ("s0l1", "A->Y fall", 100)
    handestimate.check(result)


# sg13g2's smallest load leaves the ramp a smaller share of the delay than sky130's, so reversed loads read
# 0.739 of the estimate there, inside the bounds, and the check of the plan's place fails that plan
RATIO_ALONE = {("sky130", "reversed loads"): False, ("sky130", "rise filed as fall"): False,
               ("ihp-sg13g2", "reversed loads"): True, ("ihp-sg13g2", "rise filed as fall"): False}


@pytest.mark.parametrize("kit_name, planting", sorted(RATIO_ALONE))
def test_planted_plan_fails_the_hand_check(kit_name, planting, estimated, inverter):
    """A plan with its loads reversed, or the rise edge filed as fall, given as input data: the ratio leaves
    the bounds, or the plan's check point is not where the stored axes put it, in either kit."""
    drawn = estimated(kit_name)[1]
    record, found, _ = planted.case(kit_name)
    wrong = planted.PLANTED[planting](found)
    result = held_of(drawn, wrong)
    print(f"{kit_name} {planting}: ratio {result.ratio:.3f}")
    if RATIO_ALONE[kit_name, planting]:
        assert handestimate.LOW <= result.ratio <= handestimate.HIGH
    else:
        with pytest.raises(HandError, match="outside 0.67 to 1.5"):
            handestimate.check(result)
    place = sigmacheck.place_of(inverter(kit_name), record)
    sigmacheck.check_placed(found, place)
    if planting == "reversed loads":
        with pytest.raises(sigmacheck.SigmaError, match="the plan puts A->Y fall at s0l1 at slew .* where the stored "
                                                        "axes and the function put it at"):
            sigmacheck.check_placed(wrong, place)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_halved_sigma_caught(kit_name, estimated, monkeypatch):
    """statistics.sigma_log halved, as the sigma_halved fault does, halves the ratio and leaves the bounds."""
    drawn = estimated(kit_name)[1]
    _, found, _ = planted.case(kit_name)
    right = held_of(drawn, found)
    original = statistics.sigma_log
    monkeypatch.setattr(statistics, "sigma_log", lambda values, what: original(values, what) / 2)
    halved = held_of(drawn, found)
    print(f"{kit_name}: halved ratio {halved.ratio:.3f}")
    assert halved.ratio == pytest.approx(right.ratio / 2, rel=1e-12)
    with pytest.raises(HandError, match="outside 0.67 to 1.5"):
        handestimate.check(halved)


# ----------------------------------------------------------------------------
# Estimate without ngspice
# ----------------------------------------------------------------------------

DELAYS = [1e-10 * math.exp(0.3 * math.sin(index)) for index in range(4)]


def test_held_by_hand():
    drawn = handestimate.Device("sg13_lv_nmos", 0.74e-6, 0.13e-6, 0.0134, 25.3, 0.0134)
    found = handestimate.held(drawn, DELAYS, "sg13g2_inv_1", "tt_027C_0v382", "A->Y fall", "s0l1")
    assert found.measured == pytest.approx(np.std(np.log(DELAYS), ddof=1), rel=1e-12)
    assert found.estimate == pytest.approx(25.3 * 0.0134, rel=1e-12)
    assert found.ratio == pytest.approx(found.measured / (25.3 * 0.0134), rel=1e-12)


def test_held_refuses_a_single_delay():
    drawn = handestimate.Device("sg13_lv_nmos", 0.74e-6, 0.13e-6, 0.0134, 25.3, 0.0134)
    with pytest.raises(statistics.StatisticsError, match="sg13g2_inv_1 A->Y fall at s0l1"):
        handestimate.held(drawn, DELAYS[:1], "sg13g2_inv_1", "tt_027C_0v382", "A->Y fall", "s0l1")


def test_drawn_figures_by_hand(inverter):
    """100 threshold samples, and gm/Id of the drawn 0.65/0.15 um device."""
    made = inverter("sky130")
    workers = FakeWorkers()
    found = handestimate.device(workers, made, synthetic_record(INVERTER["sky130"][0]))
    sigma = math.sqrt(25 * 1.875e-3 / 99)      # SAMPLED 25 times: mean 0.6025, squares 1.875e-3 a round
    assert found.sigma_vth == pytest.approx(sigma, rel=1e-12)
    assert found.gm_over_id == pytest.approx(RISE / 0.01, rel=1e-9)
    assert found.estimate == pytest.approx(14.0 * sigma, rel=1e-9)
    assert found.sigma_vth_scaled == pytest.approx(0.02 * math.sqrt(1.0 / 0.65), rel=1e-12)

    label = "sky130_fd_sc_hd__inv_1_tt_027C_0v765"
    assert set(workers.decks) == {f"handestimate_gm_{label}_sky130_27C", f"handestimate_vth_{label}"}
    text, wanted = workers.decks[f"handestimate_vth_{label}"]
    assert len(wanted) == 100 and ".option seed=10001" in text
    assert "Xsample99 drain99 gate_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in text
    assert "meas dc vth0 when i(Vdrain0)=-4.33333333e-07" in text and "dc Vgate 0 1.8 0.001" in text
    text, _ = workers.decks[f"handestimate_gm_{label}_sky130_27C"]
    assert "Xdevice0 drain0 gate0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in text
    assert "Vdrain0 drain0 0 0.765" in text and "tt_mm" not in text


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_kit_without_mismatch(inverter):
    made = dataclasses.replace(inverter("sky130"), kit=dataclasses.replace(inverter("sky130").kit,
                                                                           mismatch_section=""))
    with pytest.raises(HandError, match="sky130_fd_sc_hd__inv_1 at tt_027C_0v765: sigma of Vth is not measured in "
                                        "sky130 .the kit description names no mismatch section."):
        handestimate.device(FakeWorkers(), made, synthetic_record(INVERTER["sky130"][0]))


def test_record_without_mismatch(inverter):
    record = dict(synthetic_record(INVERTER["sky130"][0]), mismatch=None, mismatch_note=threshold.NO_MISMATCH)
    with pytest.raises(HandError, match="sigma of Vth is not measured in sky130 .the kit description names no"):
        handestimate.device(FakeWorkers(), inverter("sky130"), record)


def swept(**values):
    return lambda record: record["mismatch"][INVERTER["sky130"][0]].update(values)


@pytest.mark.parametrize("change, words", [
    (lambda record: record.pop("mismatch"),                    "the threshold record of sky130 holds no mismatch"),
    (lambda record: record["mismatch"].clear(),                "has no mismatch figures of sky130_fd_pr__nfet_01v8"),
    (swept(sigma_vth="0.02"),                                  "gives sky130_fd_pr__nfet_01v8 a sigma_vth of '0.02'"),
    (swept(width=0.0),                                         "a width of 0.0, not a positive number"),
    (lambda record: record["mismatch"][INVERTER["sky130"][0]].pop("length"), "a length of None"),
])
def test_garbled_record(change, words, inverter):
    record = synthetic_record(INVERTER["sky130"][0])
    change(record)
    with pytest.raises(HandError, match=words):
        handestimate.device(FakeWorkers(), inverter("sky130"), record)


@pytest.mark.parametrize("change, words", [
    (dict(corner=Corner("tt", 0.765, -40)), "inv_1 at tt_n40C_0v765: sigma_Vth and gm/Id are taken at 27"),
    (dict(tables={"Y": 0b10}),              "inv_1 at tt_027C_0v765: not an inverter"),
])
def test_refused_set_up(change, words, inverter):
    made = dataclasses.replace(inverter("sky130"), **change)
    with pytest.raises(HandError, match=words):
        handestimate.device(FakeWorkers(), made, synthetic_record(INVERTER["sky130"][0]))


@pytest.mark.parametrize("workers, words", [
    (FakeWorkers(thresholds=(0.6,)),   r"sky130: the 100 mismatch samples of sky130_fd_pr__nfet_01v8 share one "
                                       r"threshold 0.6 V, .* deck handestimate_vth_sky130_fd_sc_hd__inv_1"),
    (FakeWorkers(currents=(1e-6, 0)),  r"sky130 at 27 C: gm/Id of sky130_fd_pr__nfet_01v8 at 0.765 V came out "
                                       r"nan 1/V .* deck handestimate_gm_sky130_fd_sc_hd__inv_1"),
])
def test_drawn_device_refused(workers, words, inverter):
    with pytest.raises(HandError, match=rf"^sky130_fd_sc_hd__inv_1 at tt_027C_0v765: {words}"):
        handestimate.device(workers, inverter("sky130"), synthetic_record(INVERTER["sky130"][0]))
