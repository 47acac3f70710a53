# ----------------------------------------------------------------------------
# test_threshold.py : tests of the transistor threshold stage
# ----------------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from toniq import kit as kits, spice, threshold
from toniq.threshold import Flavour, ThresholdError

CASES = Path(__file__).parent / "cases"
AGREEMENT = 0.25          # operating-point threshold from the measured one, relative


def runner(folder):
    def run_deck(text, init_lines, wanted, name):
        return spice.run(text, folder, init_lines, wanted=wanted, name=name)
    return run_deck


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Thresholds of every flavour of a kit at the three temperatures, swept once a module."""
    found = {}

    def get(kit_name):
        if kit_name not in found:
            kit = kits.load(kit_name)
            folder = tmp_path_factory.mktemp(f"threshold_{kit_name}")
            devices, results = threshold.measure(runner(folder), kit, kit.nominal_supply)
            found[kit_name] = (kit, {flavour.model: (flavour, width) for flavour, width in devices}, results)
        return found[kit_name]
    return get


# ----------------------------------------------------------------------------
# Against the model's own threshold
# ----------------------------------------------------------------------------

OP_DECK = """* operating-point threshold of {model}
{models}

.temp 27
Vdrain drain 0 {drain}
Vgate gate 0 {gate}
Xdev drain gate 0 0 {model} {geometry}

.control
op
let vth_op = {vector}
print vth_op
.endc
.end
"""

NFET_MISS = pytest.mark.xfail(strict=True, raises=AssertionError,
                              reason="sky130 nfet_01v8 measured 29 % apart: 0.598 V constant-current "
                                     "against 0.769 V from the BSIM4 operating point")


@pytest.mark.parametrize("kit_name, model, length, geometry, vector", [
    pytest.param("sky130",     "sky130_fd_pr__pfet_01v8_hvt", 0.15e-6, "w=1000000u l=150000u",
                 "@m.xdev.msky130_fd_pr__pfet_01v8_hvt[vth]", id="sky130-pfet_01v8_hvt"),
    pytest.param("ihp-sg13g2", "sg13_lv_pmos",                0.13e-6, "w=1.000u l=130.00n",
                 "@n.xdev.nsg13_lv_pmos[vth]", id="ihp-sg13g2-sg13_lv_pmos"),
    pytest.param("sky130",     "sky130_fd_pr__nfet_01v8",     0.15e-6, "w=1000000u l=150000u",
                 "@m.xdev.msky130_fd_pr__nfet_01v8[vth]", id="sky130-nfet_01v8", marks=NFET_MISS),
])
def test_against_operating_point(kit_name, model, length, geometry, vector, measured, tmp_path):
    kit, devices, results = measured(kit_name)
    flavour, width = devices[model]
    assert width == threshold.WIDTH and flavour.length == pytest.approx(length, rel=1e-9)
    constant_current = results[model][threshold.REFERENCE_TEMPERATURE]

    # Same bias as the sweep at its criterion: VGS at the threshold, |VDS| at the nominal supply
    sign = 1 if flavour.polarity == "n" else -1
    text = OP_DECK.format(model=model, models="\n".join(kit.models()), geometry=geometry, vector=vector,
                          drain=spice.number(sign * kit.nominal_supply), gate=spice.number(sign * constant_current))
    result = spice.run(text, tmp_path, kit.init_lines(), wanted=("vth_op",), name="operating_point")
    operating_point = result.measures["vth_op"]

    assert constant_current > 0 and operating_point > 0
    assert 0.5 < operating_point / constant_current < 2
    assert abs(operating_point - constant_current) <= AGREEMENT * constant_current, \
        f"{model}: {constant_current:.4f} V constant-current against {operating_point:.4f} V operating point"


# ----------------------------------------------------------------------------
# Temperature
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name, model", [("sky130", "sky130_fd_pr__nfet_01v8"), ("ihp-sg13g2", "sg13_lv_nmos")])
def test_threshold_falls_with_temperature(kit_name, model, measured):
    _, _, results = measured(kit_name)
    values = results[model]
    assert values[125] < values[27] < values[-40]


# ----------------------------------------------------------------------------
# Sweeps that miss the criterion
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("criterion, supply", [
    (1.0,    1.2),      # amperes per square, far above any on-current
    (100e-9, 0.3),      # sweep ends below the threshold
])
def test_criterion_never_reached(criterion, supply, monkeypatch, tmp_path):
    monkeypatch.setattr(threshold, "CRITERION", criterion)
    with pytest.raises(ThresholdError, match=r"ihp-sg13g2 sg13_lv_nmos at 27 C: the drain current never reached"):
        threshold.measure(runner(tmp_path), kits.load("ihp-sg13g2"), supply, temperatures=(27,))


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def test_no_transistor():
    path = CASES / "threshold_no_transistor.spice"
    with pytest.raises(ThresholdError, match="holds no transistor instance") as error:
        threshold.flavours(path, 1.0)
    assert str(path) in str(error.value)


def test_missing_netlist(tmp_path):
    with pytest.raises(ThresholdError, match="cannot be read"):
        threshold.flavours(tmp_path / "none.spice", 1.0)


@pytest.mark.parametrize("scale, model, polarity, length, widest, instances", [
    (1.0,  "sg13_lv_pmos",            "p", 0.13e-6, 2e-6,    3),
    (1e-6, "sky130_fd_pr__nfet_01v8", "n", 0.15e-6, 0.65e-6, 2),
])
def test_two_flavours(scale, model, polarity, length, widest, instances):
    found = {flavour.model: flavour for flavour in threshold.flavours(CASES / "threshold_two_flavours.spice", scale)}
    assert sorted(found) == ["sg13_lv_pmos", "sky130_fd_pr__nfet_01v8"]
    flavour = found[model]
    assert flavour.polarity == polarity and flavour.prefix == "X" and flavour.instances == instances
    assert flavour.length == pytest.approx(length, rel=1e-9)
    assert flavour.widest == pytest.approx(widest, rel=1e-9)


@pytest.mark.parametrize("case, line", [("threshold_garbled.spice", 7), ("threshold_garbled_continued.spice", 8)])
def test_garbled_length(case, line):
    path = CASES / case
    with pytest.raises(ThresholdError) as error:
        threshold.flavours(path, 1.0)
    assert f"{path} line {line}: 'abc' is not a number" in str(error.value)


def test_transistor_without_length():
    """Spaces around '=' are read, and a transistor line without l= is refused, not skipped."""
    path = CASES / "threshold_no_length.spice"
    with pytest.raises(ThresholdError, match=rf"{re.escape(str(path))} line 7: transistor X1 of sg13_lv_pmos has no "
                                             "length"):
        threshold.flavours(path, 1.0)


# ----------------------------------------------------------------------------
# Model bins and sweep width
# ----------------------------------------------------------------------------

def bin_of(wmin, wmax, lmin=0.15e-6, lmax=0.18e-6):
    return {"lmin": lmin, "lmax": lmax, "wmin": wmin, "wmax": wmax}


def binned(*widths):
    return {"narrow_nfet__model": [bin_of(wmin, wmax) for wmin, wmax in widths]}


def flavour_of(widest, length=0.15e-6):
    return Flavour("narrow_nfet", "n", "X", length, widest, 4)


INNER  = {"narrow_nfet": ["narrow_nfet__model"]}
NARROW = binned((0.39e-6, 0.42e-6), (0.36e-6, 0.39e-6))


@pytest.mark.parametrize("flavour, bins, width", [
    (flavour_of(0.39e-6), binned((0.50e-6, 5e-6)),                     1e-6),
    (flavour_of(0.39e-6), binned((0.36e-6, 0.42e-6), (1e-6, 2e-6)),    1e-6),
    (flavour_of(0.39e-6), NARROW,                                      0.39e-6),
    (flavour_of(0.65e-6), binned((0.36e-6, 0.99e-6)),                  0.65e-6),
    (flavour_of(1.50e-6), binned((1.01e-6, 2e-6)),                     1.50e-6),
    (flavour_of(0.65e-6), binned(),                                    1e-6),
    (flavour_of(0.65e-6), {},                                          1e-6),
])
def test_width_of(flavour, bins, width):
    assert threshold.width_of(flavour, INNER, bins) == width


def test_width_of_plain_model():
    flavour = Flavour("plain_nmos", "n", "M", 0.13e-6, 0.74e-6, 2)
    assert threshold.width_of(flavour, INNER, NARROW) == 1e-6


@pytest.mark.parametrize("flavour, bins", [
    (flavour_of(0.65e-6),                 NARROW),
    (flavour_of(0.39e-6, length=0.13e-6), NARROW),
    (flavour_of(0.35e-6),                 binned((0.36e-6, 0.99e-6))),
    (flavour_of(2.10e-6),                 binned((1.01e-6, 2e-6))),
])
def test_width_of_no_bin(flavour, bins):
    with pytest.raises(ThresholdError, match="narrow_nfet: no model bin holds"):
        threshold.width_of(flavour, INNER, bins)


def test_model_bins_across_comments():
    inner, bins = threshold.model_bins(threshold.model_texts([f".include {CASES / 'threshold_bins.spice'}"]))
    assert inner == INNER
    assert bins == NARROW


# ----------------------------------------------------------------------------
# Summary and record check
# ----------------------------------------------------------------------------

KIT = SimpleNamespace(name="sky130")


def swept(model, threshold_at_27, width=1e-6):
    flavour = Flavour(model, "n", "X", 0.15e-6, width, 10)
    return (flavour, width), {-40: threshold_at_27 + 0.05, 27: threshold_at_27, 125: threshold_at_27 - 0.08}


def record_of(*items):
    devices = [device for device, _ in items]
    results = {device[0].model: values for device, values in items}
    return threshold.summary(KIT, 1.8, devices, results, "run1")


@pytest.mark.parametrize("first, second", [(0.60, 0.76), (0.76, 0.60)])
def test_kit_threshold_is_largest(first, second):
    record = record_of(swept("first", first), swept("second", second), swept("narrow", 0.90, width=0.39e-6))
    assert record["vth_kit"] == 0.76
    assert record["flavour"] == ("first" if first > second else "second")
    threshold.check(record)


def test_no_flavour_at_one_micrometre():
    with pytest.raises(ThresholdError, match="no flavour could be swept at W = 1 um"):
        record_of(swept("narrow", 0.90, width=0.39e-6))


def damaged(change):
    record = record_of(swept("first", 0.60), swept("second", 0.76))
    change(record)
    return record


@pytest.mark.parametrize("change, words", [
    (lambda record: record["flavours"][0]["threshold"].pop("125"),   "flavour 'first' lacks a threshold at -40, 27, 125 C"),
    (lambda record: record["flavours"][1]["threshold"].update({"-40": 0.0}), "not a positive number"),
    (lambda record: record["flavours"][0]["threshold"].update({"27": -0.1}), "not a positive number"),
    (lambda record: record.update(vth_kit=0.60),                     "vth_kit 0.6 is not the largest"),
    (lambda record: record.update(vth_kit=0.0),                      "vth_kit is 0.0, not a positive number"),
    (lambda record: record.update(flavours=[]),                      "not a threshold record"),
])
def test_check_refuses(change, words):
    with pytest.raises(ValueError, match=words):
        threshold.check(damaged(change))
