# ----------------------------------------------------------------------------
# test_threshold.py : tests of the transistor threshold stage
# ----------------------------------------------------------------------------

import dataclasses
import json
import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from toniq import corners, kit as kits, layout, runs, spice, threshold, thresholdreport
from toniq.threshold import Flavour, ThresholdError

CASES = Path(__file__).parent / "cases"
AGREEMENT = 0.25          # operating-point threshold from the measured one, relative
MIDDLE = {"sky130": 0.76, "ihp-sg13g2": 0.38}     # |VDS| near 1.0 x Vth_kit, volts


def runner(folder):
    def run_deck(text, init_lines, wanted, name):
        return spice.run(text, folder, init_lines, wanted=wanted, name=name)
    return run_deck


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Thresholds of every flavour of a kit, swept once a module: the nominal drain at the three
    temperatures, and at 27 C also a drain near Vth_kit and the linear drain, in the same deck."""
    found = {}

    def get(kit_name):
        if kit_name not in found:
            kit = kits.load(kit_name)
            bench = threshold.bench(kit)
            biases = [(temperature, kit.nominal_supply) for temperature in threshold.TEMPERATURES]
            biases += [(27, MIDDLE[kit_name]), (27, threshold.LINEAR_DRAIN)]
            folder = tmp_path_factory.mktemp(f"threshold_{kit_name}")
            results = threshold.measure(runner(folder), bench, biases)
            found[kit_name] = (kit, {flavour.model: (flavour, width) for flavour, width in bench.devices}, results)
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
    constant_current = results[model][(threshold.REFERENCE_TEMPERATURE, kit.nominal_supply)]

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
    kit, _, results = measured(kit_name)
    values = {temperature: results[model][(temperature, kit.nominal_supply)] for temperature in threshold.TEMPERATURES}
    assert values[125] < values[27] < values[-40]


# ----------------------------------------------------------------------------
# Drain bias
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name, model, drain, expected", [
    ("sky130",     "sky130_fd_pr__pfet_01v8_hvt", 1.8,  0.7649),
    ("sky130",     "sky130_fd_pr__pfet_01v8_hvt", 0.76, 0.8160),
    ("sky130",     "sky130_fd_pr__pfet_01v8_hvt", 0.05, 0.8930),
    ("ihp-sg13g2", "sg13_lv_pmos",                1.2,  0.3818),
    ("ihp-sg13g2", "sg13_lv_pmos",                0.38, 0.4159),
])
def test_threshold_at_drain(kit_name, model, drain, expected, measured):
    _, _, results = measured(kit_name)
    assert results[model][(27, drain)] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_linear_above_saturation(kit_name, measured):
    """Drain-induced lowering: every p-channel flavour's threshold at 50 mV is above the one at the nominal drain."""
    kit, devices, results = measured(kit_name)
    channels = [model for model, (flavour, _) in devices.items() if flavour.polarity == "p"]
    assert channels
    for model in channels:
        assert results[model][(27, threshold.LINEAR_DRAIN)] > results[model][(27, kit.nominal_supply)], model


# ----------------------------------------------------------------------------
# Sweeps that miss the criterion
# ----------------------------------------------------------------------------

MISSED = (r"ihp-sg13g2 at 27 C: the drain current never reached 100 nA x W/L over a gate sweep to {gate} V for "
          r"sg13_lv_nmos at \|VDS\| = 1.2 V \(7.692e-07 A\), sg13_lv_pmos at \|VDS\| = 1.2 V \(7.692e-07 A\); deck ")


@pytest.mark.parametrize("criterion, gate", [
    (1.0,    1.2),      # amperes per square, far above any on-current
    (100e-9, 0.3),      # sweep ends below the threshold
])
def test_criterion_never_reached(criterion, gate, monkeypatch, tmp_path):
    """Every flavour that misses is named, not only the first."""
    monkeypatch.setattr(threshold, "CRITERION", criterion)
    bench = dataclasses.replace(threshold.bench(kits.load("ihp-sg13g2")), supply=gate)
    words = MISSED.format(gate=gate).replace("7.692e-07", f"{criterion / 0.13:.4g}")
    with pytest.raises(ThresholdError, match=words):
        threshold.measure(runner(tmp_path), bench, [(27, 1.2)])


def reading(text):
    """Model, |VDS| and temperature of each sweep of a threshold deck, by measure name."""
    temperature = float(re.search(r"^\.temp (\S+)$", text, re.M)[1])
    drains = dict(re.findall(r"^Vdrain(\d+) drain\d+ 0 (\S+)$", text, re.M))
    models = dict(re.findall(r"^\wdevice(\d+) \S+ \S+ 0 0 (\S+) ", text, re.M))
    return {f"gate{index}": (models[index], abs(float(drains[index])), temperature) for index in drains}


def fake_runner(law, misses=(), names=None):
    """A runner without ngspice: a sweep reads LAW(model, drain, temperature), or fails where it is in MISSES."""
    def run_deck(text, init_lines, wanted, name):
        sweeps = reading(text)
        assert sorted(sweeps) == sorted(wanted)
        if names is not None:
            names.append(name)
        failed = [key for key, sweep in sweeps.items() if sweep in misses]
        measures = {key: law(*sweep) for key, sweep in sweeps.items() if key not in failed}
        return spice.Result(deck=Path(f"{name}.sp"), measures=measures, failed=failed)
    return run_deck


def flat(model, drain, temperature):
    return 0.5


NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


@pytest.mark.parametrize("misses, named, unnamed", [
    ({(NMOS, 1.2, 27)},                  [NMOS],        PMOS),
    ({(PMOS, 1.2, 27)},                  [PMOS],        NMOS),
    ({(NMOS, 1.2, 27), (PMOS, 1.2, 27)}, [NMOS, PMOS],  None),
])
def test_every_miss_named(misses, named, unnamed):
    bench = threshold.bench(kits.load("ihp-sg13g2"))
    with pytest.raises(ThresholdError) as error:
        threshold.measure(fake_runner(flat, misses), bench, [(27, 1.2), (27, 0.05)])
    message = str(error.value)
    assert message.startswith("ihp-sg13g2 at 27 C: the drain current never reached")
    assert message.endswith("; deck threshold_ihp-sg13g2_27C.sp")
    for model in named:
        assert f"{model} at |VDS| = 1.2 V" in message
    assert "0.05 V" not in message and (unnamed is None or unnamed not in message)


SKY_PMOS = "sky130_fd_pr__pfet_01v8_hvt"


@pytest.mark.parametrize("temperature, where", [
    (-40, "corner tt_n40C_0v612"),       # the corner itself
    (125, "|VDS| = 0.612 V"),            # the same supply at a temperature of no corner
])
def test_corner_supply_never_reached(temperature, where):
    """A miss at a corner supply names the flavour, and the corner where it is one."""
    bench = threshold.bench(kits.load("sky130"))
    planned = [corners.Planned(corners.Corner("tt", 1.8, 27), corners.NOMINAL),
               corners.Planned(corners.Corner("tt", 0.612, -40), 0.8)]
    run_deck = fake_runner(flat, {(SKY_PMOS, 0.612, temperature)})
    results = threshold.measure(run_deck, bench, threshold.drain_biases(bench))
    record = threshold.summary(bench, results, "run1")
    with pytest.raises(ThresholdError) as error:
        threshold.add_corners(run_deck, bench, record, results, planned)
    message = str(error.value)
    assert message.startswith(f"sky130 at {temperature} C: the drain current never reached")
    assert f"for {SKY_PMOS} at {where} (6.667e-07 A); deck threshold_corners_sky130_" in message
    assert "nfet" not in message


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


@pytest.mark.parametrize("case, words", [
    ("threshold_n_only.spice",    "holds no p-channel transistor (a pfet or pmos model)"),
    ("threshold_p_only.spice",    "holds no n-channel transistor (an nfet or nmos model)"),
    ("threshold_renamed_p.spice", "holds no p-channel transistor (a pfet or pmos model) and instantiates "
                                  "sky130_fd_pr__hvtp_01v8 (line 7) on four nodes, a model whose name gives no "
                                  "polarity"),
    ("threshold_unplaced.spice",  "instantiates lowvt (line 9) and sky130_fd_pr__esd_01v8 (line 8) on four nodes, "
                                  "models whose names give no polarity (nfet, pfet, nmos or pmos)"),
])
def test_every_flavour_placed(case, words):
    """Both channels must be found, and every four-node model of no polarity is named with its first line."""
    path = CASES / case
    with pytest.raises(ThresholdError) as error:
        threshold.flavours(path, 1e-6)
    assert str(error.value).startswith(f"netlist {path} ")
    assert words in str(error.value)
    assert "keeper" not in str(error.value)


@pytest.mark.parametrize("kit_name, models", [
    ("sky130",     {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p",
                    "sky130_fd_pr__special_nfet_01v8": "n", "sky130_fd_pr__special_pfet_01v8_hvt": "p"}),
    ("ihp-sg13g2", {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}),
])
def test_kit_flavours(kit_name, models):
    """Both kits place every transistor model of their netlists, and their benches carry the model key."""
    kit = kits.load(kit_name)
    bench = threshold.bench(kit)
    assert {flavour.model: flavour.polarity for flavour, _ in bench.devices} == models
    assert bench.key == threshold.model_key(kit)
    results = threshold.measure(fake_runner(flat), bench, threshold.drain_biases(bench))
    assert threshold.summary(bench, results, "run1")["model_key"] == bench.key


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


@pytest.mark.parametrize("flavour, bins, width", [
    (flavour_of(0.65e-6),  binned((0.36e-6, 1e-6)),                  0.65e-6),   # 1 um is past the last bin
    (flavour_of(0.999e-6), binned((0.36e-6, 1e-6)),                  0.999e-6),
    (flavour_of(0.65e-6),  binned((0.36e-6, 1e-6), (1e-6, 2e-6)),    1e-6),
    (flavour_of(0.65e-6),  binned((1e-6, 2e-6), (0.36e-6, 1e-6)),    1e-6),
])
def test_width_of_upper_edge(flavour, bins, width):
    """Bins hold wmin <= W < wmax, so 1 um lies in the bin that starts there, not in the one that ends there."""
    assert threshold.width_of(flavour, INNER, bins) == width


@pytest.mark.parametrize("length", [0.18e-6, 0.18e-6 * (1 - 1e-12)])
def test_width_of_length_at_upper_edge(length):
    """A length at lmax, or short of it by rounding alone, is not in that bin."""
    bins = binned((0.36e-6, 0.99e-6))
    with pytest.raises(ThresholdError, match="narrow_nfet: no model bin holds L = 0.18 um"):
        threshold.width_of(flavour_of(0.65e-6, length=length), INNER, bins)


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

KIT = SimpleNamespace(name="sky130", models=lambda: [], init_lines=lambda: [])
CI_LIKE = {"name": "ci", "process": "tt", "corners": [[corners.NOMINAL, 27], [1.0, 27], [0.8, -40]]}

# Threshold at 27 C and the nominal drain, rise per volt of drain lowered, change per kelvin
LAW = {"first": (0.60, 0.20, -0.0005), "second": (0.76, 0.04, -0.002), "narrow": (0.90, 0.04, -0.002)}


def law_of(table):
    def law(model, drain, temperature):
        base, lowering, slope = table[model]
        return round(base + lowering * (1.8 - drain) + slope * (temperature - 27), 6)
    return law


def device(model, polarity="n", width=1e-6):
    return Flavour(model, polarity, "X", 0.15e-6, width, 10), width


def record_of(*devices, table=LAW, settings=CI_LIKE, names=None):
    """A whole record of synthetic flavours, swept by the fake runner."""
    bench = threshold.Bench(KIT, tuple(devices), 1.0, 1.8)
    run_deck = fake_runner(law_of(table), names=names)
    results = threshold.measure(run_deck, bench, threshold.drain_biases(bench))
    record = threshold.summary(bench, results, "run1")
    planned = corners.profile_corners(settings, 1.8, record["vth_kit"])
    return threshold.add_corners(run_deck, bench, record, results, planned)


TWO = (device("first"), device("second", "p"))


@pytest.mark.parametrize("first, second", [(0.60, 0.76), (0.76, 0.60)])
def test_kit_threshold_is_largest(first, second):
    table = dict(LAW, first=(first, 0.04, -0.002), second=(second, 0.04, -0.002))
    record = record_of(*TWO, device("narrow", width=0.39e-6), table=table)
    assert record["vth_kit"] == 0.76
    assert record["flavour"] == ("first" if first > second else "second")
    threshold.check(json.loads(json.dumps(record)))


def test_no_flavour_at_one_micrometre():
    with pytest.raises(ThresholdError, match="no flavour could be swept at W = 1 um"):
        record_of(device("narrow", width=0.39e-6))


def test_record_holds_every_drain():
    names = []
    record = record_of(*TWO, names=names)
    second = record["flavours"][1]
    assert second["threshold"] == {"-40": 0.894, "27": 0.76, "125": 0.564}
    assert second["linear"] == {"-40": 0.964, "27": 0.83, "125": 0.634}
    assert sorted(second["at_supply"]) == ["0.608", "0.760", "1.800"]
    assert second["at_supply"]["0.608"] == {"-40": 0.94168, "27": 0.80768, "125": 0.61168}
    assert [item["corner"] for item in record["corners"]] == ["tt_027C_1v80", "tt_027C_0v76", "tt_n40C_0v608"]

    # Nominal and linear drains share one deck a temperature, and the corner supplies another
    assert names == [f"{stage}_sky130_{degrees}C" for stage in ("threshold", "threshold_corners")
                     for degrees in ("n40", "27", "125")]


def test_nominal_corners_need_no_more_decks():
    names = []
    record_of(*TWO, settings={"process": "tt", "corners": [[corners.NOMINAL, 27], [corners.NOMINAL, -40]]},
              names=names)
    assert names == ["threshold_sky130_n40C", "threshold_sky130_27C", "threshold_sky130_125C"]


def damaged(change):
    record = json.loads(json.dumps(record_of(*TWO)))
    change(record)
    return record


def corner(index, **values):
    return lambda record: record["corners"][index].update(values)


def at_supply(index, change):
    return lambda record: change(record["flavours"][index]["at_supply"])


@pytest.mark.parametrize("change, words", [
    (lambda record: record["flavours"][0]["threshold"].pop("125"),   "flavour 'first' lacks a threshold at -40, 27, 125 C"),
    (lambda record: record["flavours"][1]["threshold"].update({"-40": 0.0}), "not a positive number"),
    (lambda record: record["flavours"][0]["threshold"].update({"27": -0.1}), "not a positive number"),
    (lambda record: record.update(vth_kit=0.60),                     "vth_kit 0.6 is not the largest"),
    (lambda record: record.update(vth_kit=0.0),                      "vth_kit is 0.0, not a positive number"),
    (lambda record: record.update(flavours=[]),                      "not a threshold record"),
    (lambda record: record["flavours"][1].pop("linear"),             "flavour 'second' lacks a linear threshold"),
    (lambda record: record["flavours"][0]["linear"].update({"27": "0.7"}), "'first' has a linear threshold that"),
    (lambda record: record.pop("linear_drain"),                      "linear_drain is None, not a positive number"),
    (lambda record: record.pop("corners"),                           "the record lists no corners"),
    (lambda record: record.update(corners=[]),                       "the record lists no corners"),
    (corner(1, corner="tt_027C_0v77"),                               "tt_027C_0v77 disagrees with its multiple 1.0,"),
    (corner(2, supply=0.609),                                        "tt_n40C_0v608 disagrees .* supply 0.609 V"),
    (corner(2, multiple="0.81"),                                     "tt_n40C_0v608 disagrees with its multiple 0.81,"),
    (corner(2, temperature=27),                                      "tt_n40C_0v608 .* 27 C at Vth_kit 0.76 V"),
    (corner(1, corner="low"),                                        "corner low: 'low' is not a corner name"),
    (corner(1, multiple="one"),                                      "corner tt_027C_0v76: could not convert"),
    (corner(0, supply="1.8"),                                        "tt_027C_1v80 has no positive supply"),
    (corner(0, temperature=None),                                    "tt_027C_1v80 has no positive supply or no temp"),
    (corner(0, multiple=None),                                       "has no name or multiple"),
    (at_supply(1, lambda values: values.pop("0.608")),               r"'second' lacks a threshold at each corner "
                                                                     r"supply \(0.608, 0.760, 1.800 V\) at -40, 27"),
    (at_supply(0, lambda values: values["0.760"].pop("125")),        "'first' lacks a threshold at each corner"),
    (at_supply(0, lambda values: values.update(extra={})),           "'first' lacks a threshold at each corner"),
    (at_supply(1, lambda values: values["1.800"].update({"27": 0.0})), "'second' has a corner threshold that is"),
])
def test_check_refuses(change, words):
    with pytest.raises(ValueError, match=words):
        threshold.check(damaged(change))


# ----------------------------------------------------------------------------
# Model key of a stored record
# ----------------------------------------------------------------------------

TREE = {
    "models.lib":         ".lib tt\n.include top.spice\n.endl\n\n.lib tt_mm\n.include top.spice\n"
                          ".include mismatch.spice\n.endl\n",
    "top.spice":          "* nominal cards\n.include nested/cards.spice\n",
    "nested/cards.spice": ".param shift_vth0=0.0\n",
    "mismatch.spice":     ".param sigma_vth0=0.0\n",
    "cells.spice":        ".subckt inv A Y VDD VSS\n.ends\n",
}


def model_tree(folder):
    """A kit on a tiny model tree of its own, with one nested include and a mismatch section."""
    for name, text in TREE.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return dataclasses.replace(kits.load("sky130"), model_library=folder / "models.lib", nominal_section="tt",
                               mismatch_section="tt_mm", netlist=folder / "cells.spice", spiceinit=())


def edit(path, old, new):
    """Rewrite a file, moving its modification time on as an editor would.

    The file digests are cached by size and times, and a rewrite of the same size within one
    tick of the file system clock would keep both.
    """
    before = path.stat()
    path.write_text(path.read_text().replace(old, new))
    os.utime(path, ns=(before.st_atime_ns, before.st_mtime_ns + 10**9))


def test_model_key_same_files(tmp_path):
    kit = model_tree(tmp_path)
    key = threshold.model_key(kit)
    assert re.fullmatch(r"[0-9a-f]{64}", key)
    edit(tmp_path / "nested" / "cards.spice", "0.0", "0.0")
    assert threshold.model_key(kit) == key


@pytest.mark.parametrize("name, old, new", [
    ("nested/cards.spice", "0.0",     "0.1"),
    ("mismatch.spice",     "0.0",     "0.1"),
    ("cells.spice",        "inv",     "ikv"),
    ("top.spice",          "nominal", "nominaL"),
])
def test_model_key_follows_each_file(name, old, new, tmp_path):
    """One changed byte in a nested include, a file of the mismatch section alone or the cell netlist changes
    the key."""
    kit = model_tree(tmp_path)
    key = threshold.model_key(kit)
    edit(tmp_path / name, old, new)
    assert threshold.model_key(kit) != key


def stored(tmp_path, monkeypatch, change):
    """A kit on its own model tree and a run whose threshold record of it went through CHANGE."""
    kit = model_tree(tmp_path / "kit")
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")
    record = json.loads(json.dumps(record_of(*TWO)))
    record["model_key"] = threshold.model_key(kit)
    change(record)
    run = runs.Run(tmp_path / "build", {"name": "ci"}, "threshold")
    run.write_json(layout.threshold_path(kit), record)
    return kit, run


def test_record_with_current_key(tmp_path, monkeypatch):
    kit, run = stored(tmp_path, monkeypatch, lambda record: None)
    assert layout.read_threshold(kit, run)["model_key"] == threshold.model_key(kit)
    assert layout.kit_threshold(kit, run) == 0.76


@pytest.mark.parametrize("change, words", [
    (lambda record: record.update(model_key="0" * 64),  "was made from model files or a cell netlist of sky130 that "
                                                        "have changed since: run toniq threshold again"),
    (lambda record: record.pop("model_key"),            "holds no model key, so it was made before records carried "
                                                        "one: run toniq threshold again"),
    (lambda record: record.update(model_key=None),      "holds no model key"),
])
def test_record_key_refused(change, words, tmp_path, monkeypatch):
    kit, run = stored(tmp_path, monkeypatch, change)
    for read in (layout.read_threshold, layout.kit_threshold):
        with pytest.raises(ThresholdError) as error:
            read(kit, run)
        assert str(error.value).startswith(f"{layout.threshold_path(kit)} ") and words in str(error.value)


def test_record_refused_after_an_edit(tmp_path, monkeypatch):
    kit, run = stored(tmp_path, monkeypatch, lambda record: None)
    edit(tmp_path / "kit" / "nested" / "cards.spice", "0.0", "0.1")
    with pytest.raises(ThresholdError, match="that have changed since: run toniq threshold again"):
        layout.read_threshold(kit, run)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table_rows(text, header):
    """The rows of the markdown table whose header line starts with HEADER, as lists of cells."""
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(header))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    return rows


def test_report():
    record = record_of(*TWO, device("narrow", "p", width=0.39e-6))
    text = thresholdreport.report([record], "run1", "abc")
    assert "Vth_kit is 0.7600 V, set by second." in text
    assert "rounded to 1 mV" in text and "10 mV" not in text

    # Saturation and linear thresholds side by side
    flavours = table_rows(text, "| Flavour | Type |")
    assert flavours[1] == ["second", "p-channel", "10", "1", "0.15", "0.8940", "0.9640", "0.7600", "0.8300",
                           "0.5640", "0.6340"]

    # Corners: the margin is taken from the highest W = 1 um flavour, never the narrow one
    listed = table_rows(text, "| Corner | Supply |")
    assert listed[0] == ["tt_027C_1v80", "nominal", "1.800", "27", "0.6000", "**0.7600**", "0.9000", "+1.0400"]
    assert listed[2] == ["tt_n40C_0v608", "0.8 x Vth_kit", "0.608", "-40", "0.8719", "**0.9417**", "1.0817",
                         "-0.3337"]

    # Each supply at every temperature; first sets the threshold at 125 C and the reduced supplies
    supplies = table_rows(text, "| Supply | Supply (V) |")
    assert [row[:2] for row in supplies] == [["0.8 x Vth_kit", "0.608"], ["1.0 x Vth_kit", "0.760"],
                                             ["nominal", "1.800"]]
    assert supplies[0][6:] == ["0.7894 (first)", "-0.1814"]
    assert supplies[2][2:] == ["0.8940", "+0.9060", "0.7600", "+1.0400", "0.5640", "+1.2360"]
    assert "Where a flavour other than second sets it, that flavour is named beside it." in text


def test_report_one_flavour_throughout():
    table = dict(LAW, first=(0.40, 0.04, -0.002))
    text = thresholdreport.report([record_of(*TWO, table=table)], "run1", "abc")
    assert "It is set by second throughout." in text and "(first)" not in text


# ----------------------------------------------------------------------------
# Mismatch figures in ngspice
# ----------------------------------------------------------------------------

FEW = 5
NFET = {"sky130": "sky130_fd_pr__nfet_01v8", "ihp-sg13g2": "sg13_lv_nmos"}
LOWER = {"sky130": 0.765, "ihp-sg13g2": 0.382}     # 1.0 x Vth_kit, volts
THERMAL_27 = 1 / (8.617333262e-5 * 300.15)         # q/kT at 27 C, the ceiling of gm/Id


def one_flavour(kit, model):
    bench = threshold.bench(kit)
    return dataclasses.replace(bench, devices=tuple(item for item in bench.devices if item[0].model == model))


def keeping(folder, results):
    """A runner that keeps each deck's result by name."""
    def run_deck(text, init_lines, wanted, name):
        results[name] = spice.run(text, folder, init_lines, wanted=wanted, name=name)
        return results[name]
    return run_deck


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_mismatch_samples_differ(kit_name, tmp_path):
    model = NFET[kit_name]
    bench = one_flavour(kits.load(kit_name), model)
    results = {}
    found = threshold.mismatch(keeping(tmp_path, results), bench, samples=FEW)
    deck = results[f"threshold_mismatch_{kit_name}_{model}_27C"]
    values = [abs(deck.measures[f"vth{sample}"]) for sample in range(FEW)]
    assert len(set(values)) == FEW, f"{kit_name}: samples share thresholds {values}"

    figures = found[model]
    assert figures["sigma_vth"] == pytest.approx(np.std(values, ddof=1), rel=1e-12) and figures["sigma_vth"] > 0
    assert 1 < figures["slope_factor"] < 2
    assert (figures["samples"], figures["seed"], figures["width"], figures["length"]) == \
           (FEW, threshold.SEED, threshold.WIDTH, bench.devices[0][0].length)

    # Another seed draws other thresholds
    flavour, width = bench.devices[0]
    text, names = threshold.mismatch_deck(bench, flavour, width, FEW, threshold.SEED + 1, 27)
    other = spice.run(text, tmp_path, bench.kit.init_lines(), wanted=names, name="other_seed")
    assert not set(values) & {abs(other.measures[name]) for name in names}


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_gm_over_id_higher_below_threshold(kit_name, tmp_path):
    kit = kits.load(kit_name)
    model = NFET[kit_name]
    bench = one_flavour(kit, model)
    supplies = [LOWER[kit_name], kit.nominal_supply]
    first = threshold.gm_over_id_table(runner(tmp_path), bench, [model], supplies)[model]
    second = threshold.gm_over_id_table(runner(tmp_path), bench, [model], supplies[::-1])[model]
    assert first == second
    assert THERMAL_27 > first[LOWER[kit_name]] > first[kit.nominal_supply] > 0
    assert threshold.gm_over_id(runner(tmp_path), bench, model, LOWER[kit_name]) == first[LOWER[kit_name]]


# ----------------------------------------------------------------------------
# Mismatch figures by hand
# ----------------------------------------------------------------------------

MISMATCH_KIT = SimpleNamespace(name="sky130", models=lambda mismatch=False: [], init_lines=lambda: [],
                               mismatch_section="tt_mm")
PLAIN_KIT = SimpleNamespace(name="sky130", models=lambda mismatch=False: [], init_lines=lambda: [],
                            mismatch_section="")
SAMPLED = (0.60, 0.62, 0.58, 0.61)       # thresholds of four samples, volts
WEAK, STRONG = 0.30, 0.39                # gates at 1/100 and 1/10 of the criterion, volts
RISE = 0.2                               # ln(I above / I below) over the 10 mV difference


def figure_runner(names=None):
    """A runner without ngspice for the mismatch, swing and gm/Id decks."""
    def run_deck(text, init_lines, wanted, name):
        if names is not None:
            names.append(name)
        values = {"vth": lambda index: SAMPLED[index % len(SAMPLED)], "weak": lambda index: WEAK,
                  "strong": lambda index: STRONG, "below": lambda index: -1e-6,
                  "above": lambda index: -1e-6 * np.exp(RISE)}
        measures = {}
        for key in wanted:
            found = re.fullmatch(r"([a-z]+)(\d+)", key)
            measures[key] = values[found[1]](int(found[2]))
        return spice.Result(deck=Path(f"{name}.sp"), measures=measures)
    return run_deck


def refusing(text, init_lines, wanted, name):
    raise AssertionError(f"deck {name} was run")


def test_mismatch_by_hand():
    bench = threshold.Bench(MISMATCH_KIT, TWO, 1.0, 1.8)
    found = threshold.mismatch(figure_runner(), bench, samples=4)
    assert sorted(found) == ["first", "second"]
    assert found["first"]["sigma_vth"] == pytest.approx(0.017078, rel=1e-4)
    assert found["second"]["slope_factor"] == pytest.approx(1.511, rel=1e-3)     # 90 mV/decade at 27 C
    gm = threshold.gm_over_id_table(figure_runner(), bench, ["first"], [0.76])
    assert gm == {"first": {0.76: pytest.approx(RISE / 0.01, rel=1e-9)}}


def test_device_sigma_by_hand():
    """One device at its own W and L and deck name; gm/Id of it under a deck name of its own too."""
    names = []
    bench = threshold.Bench(MISMATCH_KIT, (device("first", width=0.65e-6),), 1.0, 1.8)
    flavour, width = bench.devices[0]
    found = threshold.device_sigma(figure_runner(names), bench, flavour, width, samples=4, deck_name="drawn")
    assert found == pytest.approx(0.017078, rel=1e-4) and names == ["drawn"]
    threshold.device_sigma(figure_runner(names), bench, flavour, width, samples=4)
    assert names[1] == "threshold_mismatch_sky130_first_27C"
    assert threshold.gm_over_id(figure_runner(names), bench, "first", 0.76, deck_name="drawn_gm") == \
           pytest.approx(RISE / 0.01, rel=1e-9)
    assert names[2] == "drawn_gm_sky130_27C"


@pytest.mark.parametrize("samples", [1, 0, True, 2.0])
def test_device_sigma_refuses_sample_count(samples):
    flavour, width = device("first")
    with pytest.raises(ThresholdError, match=rf"sky130: {samples!r} mismatch samples, at least 2 are needed"):
        threshold.device_sigma(refusing, threshold.Bench(MISMATCH_KIT, (), 1.0, 1.8), flavour, width, samples)


@pytest.mark.parametrize("samples", [1, 0, True, 2.0])
def test_mismatch_refuses_sample_count(samples):
    bench = threshold.Bench(MISMATCH_KIT, TWO, 1.0, 1.8)
    with pytest.raises(ThresholdError, match="at least 2 are needed"):
        threshold.mismatch(refusing, bench, samples=samples)


def test_mismatch_refuses_equal_samples():
    def same(text, init_lines, wanted, name):
        return spice.Result(deck=Path(f"{name}.sp"), measures={key: 0.6 for key in wanted})
    bench = threshold.Bench(MISMATCH_KIT, (device("first"),), 1.0, 1.8)
    with pytest.raises(ThresholdError, match=r"samples of first share one threshold 0.6 V, .* no mismatch per "
                                             r"instance; deck threshold_mismatch_sky130_first_27C.sp"):
        threshold.mismatch(same, bench, samples=4)


def test_mismatch_miss_named():
    def missing(text, init_lines, wanted, name):
        return spice.Result(deck=Path(f"{name}.sp"), measures={key: 0.6 for key in wanted[1:]}, failed=wanted[:1])
    bench = threshold.Bench(MISMATCH_KIT, (device("first"),), 1.0, 1.8)
    with pytest.raises(ThresholdError, match="1 of 4 mismatch samples of first never reached"):
        threshold.mismatch(missing, bench, samples=4)


def test_kit_copy_without_mismatch():
    kit = dataclasses.replace(kits.load("sky130"), mismatch_section="")
    assert threshold.mismatch(refusing, threshold.bench(kit)) is None


def mismatch_record(kit=MISMATCH_KIT, names=None):
    record = record_of(*TWO)
    bench = threshold.Bench(kit, TWO, 1.0, 1.8)
    return threshold.add_mismatch(figure_runner(names), bench, record, [0.608, 1.8, 0.76])


def test_add_mismatch():
    names = []
    record = json.loads(json.dumps(mismatch_record(names=names)))
    threshold.check(record)
    assert record["mismatch"]["first"]["samples"] == threshold.SAMPLES and "mismatch_note" not in record
    assert record["gm_over_id"]["second"] == {"1.800": 20.0, "0.760": 20.0, "0.608": 20.0}
    assert sorted(names[:2]) == ["threshold_mismatch_sky130_first_27C", "threshold_mismatch_sky130_second_27C"]
    assert names[2:] == ["threshold_swing_sky130_27C", "threshold_gm_sky130_27C"]


def test_add_mismatch_without_section():
    record = json.loads(json.dumps(mismatch_record(PLAIN_KIT)))
    threshold.check(record)
    assert record["mismatch"] is None and record["mismatch_note"] == threshold.NO_MISMATCH
    assert record["gm_over_id"]["first"]["0.760"] == pytest.approx(20.0)

    text = thresholdreport.report([record], "run1", "abc")
    assert ("The threshold mismatch of sky130 is not measured, because the kit description names no mismatch "
            "section.") in text
    rows = table_rows(text, "| Flavour | W (um) | L (um) | sigma_Vth (mV) |")
    assert rows[0] == ["first", "1", "0.15", "not measured", "not measured", "20", "20", "20"]


def mismatch_change(change):
    record = json.loads(json.dumps(mismatch_record()))
    change(record)
    return record


def figure(model, **values):
    return lambda record: record["mismatch"][model].update(values)


def gm_of(model, change):
    return lambda record: change(record["gm_over_id"][model])


@pytest.mark.parametrize("change, words", [
    (lambda record: record.update(mismatch="garbled"),            "mismatch lists 'garbled', not the flavours"),
    (lambda record: record["mismatch"].pop("second"),             r"mismatch lists \['first'\], not the flavours"),
    (lambda record: record.update(mismatch=None),                 "mismatch is None without a mismatch_note"),
    (lambda record: record.update(mismatch=None, mismatch_note=""), "mismatch is None without a mismatch_note"),
    (lambda record: record.pop("mismatch"),                       "only one of mismatch and gm_over_id"),
    (lambda record: record.pop("gm_over_id"),                     "only one of mismatch and gm_over_id"),
    (lambda record: record["mismatch"].update(first="0.02"),      "flavour 'first' is '0.02', not a record"),
    (figure("first", sigma_vth="0.02"),                           "'first': sigma_vth is '0.02', not a positive"),
    (figure("first", sigma_vth=-0.02),                            "'first': sigma_vth is -0.02, not a positive"),
    (figure("second", sigma_vth=float("nan")),                    "'second': sigma_vth is nan, not a positive"),
    (figure("second", sigma_vth=float("inf")),                    "'second': sigma_vth is inf, not a positive"),
    (figure("first", slope_factor=0.0),                           "'first': slope_factor is 0.0, not a positive"),
    (figure("first", width=None),                                 "'first': width is None, not a positive"),
    (figure("first", samples=1),                                  "'first': samples is 1, not a count of at least 2"),
    (figure("first", samples=True),                               "'first': samples is True, not a count"),
    (figure("first", seed="10001"),                               "'first': seed is '10001', not a whole number"),
    (lambda record: record.update(gm_over_id=[]),                 r"gm_over_id lists \[\], not the flavours"),
    (lambda record: record["gm_over_id"].pop("first"),            r"gm_over_id lists \['second'\], not the flavours"),
    (gm_of("first", lambda values: values.clear()),               "gm_over_id of flavour 'first' holds no supply"),
    (gm_of("first", lambda values: values.update({"0.76": 20.0})), "'0.76' is not a supply in volts"),
    (gm_of("first", lambda values: values.update({"nan": 20.0})), "'nan' is not a supply in volts"),
    (gm_of("first", lambda values: values.update({"-0.760": 20.0})), "'-0.760' is not a supply in volts"),
    (gm_of("second", lambda values: values.update({"0.760": -20.0})), "'second' at 0.760 V is -20.0, not a positive"),
    (gm_of("second", lambda values: values.update({"0.760": float("nan")})), "'second' at 0.760 V is nan"),
    (gm_of("second", lambda values: values.update({"0.760": "20"})), "'second' at 0.760 V is '20', not a positive"),
])
def test_check_refuses_mismatch(change, words):
    with pytest.raises(ValueError, match=words):
        threshold.check(mismatch_change(change))


def test_report_mismatch():
    text = thresholdreport.report([mismatch_record()], "run1", "abc")
    assert ("The threshold mismatch of sky130 over 100 samples a flavour (seed 10001) at 27 C and a drain voltage of "
            "1.8 V is listed in the following table") in text
    rows = table_rows(text, "| Flavour | W (um) | L (um) | sigma_Vth (mV) |")
    assert text.count("| Flavour | W (um) | L (um) | sigma_Vth (mV) | n | gm/Id at 1.800 V (1/V) | gm/Id at 0.760 V "
                      "(1/V) | gm/Id at 0.608 V (1/V) |") == 1
    assert rows[1][:5] == ["second", "1", "0.15", "14.86", "1.511"]      # sqrt(25 x 875e-6 / 99) V


def test_report_record_from_before():
    text = thresholdreport.report([record_of(*TWO)], "run1", "abc")
    assert "The threshold mismatch of sky130 is not measured, because the record holds no mismatch figures." in text
    assert "sigma_Vth (mV) |" not in text


def test_swing_miss_named():
    def missing(text, init_lines, wanted, name):
        failed = [key for key in wanted if key == "strong1"]
        return spice.Result(deck=Path(f"{name}.sp"), measures={key: 0.3 for key in wanted if key not in failed},
                            failed=failed)
    bench = threshold.Bench(MISMATCH_KIT, TWO, 1.0, 1.8)
    with pytest.raises(ThresholdError, match=r"current of second never reached 0.01 and 0.1 of 100 nA x W/L .* deck "
                                             r"threshold_swing_sky130_27C.sp"):
        threshold.slope_factors(missing, bench)


@pytest.mark.parametrize("failed, supply, words", [
    (["above0"], 0.76,  r"gm/Id of first at 0.76 V came out nan 1/V from 1e-06 A and 0 A; deck threshold_gm_sky130"),
    ([],         0.01,  r"gm/Id of first at a supply of 0.01 V, which is not above 0.01 V"),
    ([],         -0.76, r"gm/Id of first at a supply of -0.76 V"),
])
def test_gm_over_id_refuses(failed, supply, words):
    def missing(text, init_lines, wanted, name):
        return spice.Result(deck=Path(f"{name}.sp"), measures={key: 1e-6 for key in wanted if key not in failed},
                            failed=failed)
    bench = threshold.Bench(MISMATCH_KIT, TWO, 1.0, 1.8)
    with pytest.raises(ThresholdError, match=words):
        threshold.gm_over_id(missing, bench, "first", supply)
