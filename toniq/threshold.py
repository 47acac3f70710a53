# ----------------------------------------------------------------------------
# threshold.py : constant-current threshold of each transistor flavour
# ----------------------------------------------------------------------------

import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from toniq import corners, guard, spice
from toniq.kit import shown
from toniq.spice import SpiceError, number

TEMPERATURES = (-40, 27, 125)
REFERENCE_TEMPERATURE = 27
WIDTH = 1e-6                 # metres
CRITERION = 100e-9           # amperes per square, I_D = CRITERION x W / L
STEP = 1e-3                  # volts per sweep step
LINEAR_DRAIN = 0.05          # |VDS| of the linear threshold, volts
EDGE = 1e-9                  # relative rounding allowed at a model bin edge

# Mismatch figures
SAMPLES = 100
SEED = 10001
SWING = (0.01, 0.1)          # shares of the criterion current that the subthreshold swing spans
DIFFERENCE = 5e-3            # half width of the central difference of gm/Id, volts
THERMAL = 8.617333262e-5     # k/q, volts per kelvin
NO_MISMATCH = "the kit description names no mismatch section"

CHANNELS = {"n": "n-channel transistor (an nfet or nmos model)", "p": "p-channel transistor (a pfet or pmos model)"}
_POLARITY = re.compile(r"(?:^|[_.])(n|p)(?:fet|mos)(?:_|$)", re.I)
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)
_SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_SCALE = re.compile(r"^\s*\.options?\b[^\n]*\bscale\s*=\s*(\S+)", re.I | re.M)


class ThresholdError(RuntimeError):
    pass


@dataclass(frozen=True)
class Flavour:
    model: str
    polarity: str       # "n" or "p"
    prefix: str         # instance letter the netlist uses for it
    length: float       # least drawn length in the netlists, metres
    widest: float       # widest drawn width in the netlists, metres
    instances: int


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def value_of(text, where):
    """A SPICE number with its scale suffix (650000u, 130.00n, 1e+06u)."""
    found = _VALUE.match(text.strip())
    suffix = found[2].lower() if found else None
    if suffix is not None and suffix not in _SUFFIX:
        suffix = next((name for name in ("meg", "f", "p", "n", "u", "m", "k", "g") if suffix.startswith(name)), None)
    if not found or suffix is None:
        raise ThresholdError(f"{where}: '{text}' is not a number")
    return float(found[1]) * _SUFFIX[suffix]


def model_texts(model_lines):
    """Every model file that the model lines include, with its text, read once."""
    return [(path, path.read_text(errors="replace"))
            for path in spice.read_files("\n".join(model_lines), [], Path(".")) if path.is_file()]


def model_scale(texts):
    """The .option scale that the kit's model files set, which multiplies instance W and L; 1 if none."""
    scales = set()
    for path, text in texts:
        for found in _SCALE.findall(text):
            scales.add(value_of(found, path))
    if len(scales) > 1:
        raise ThresholdError(f"the model files set {len(scales)} different scales: {sorted(scales)}")
    return scales.pop() if scales else 1.0


def polarity(model):
    """'n' or 'p' for a model named as an nfet, pfet, nmos or pmos, else None."""
    found = _POLARITY.search(model)
    return found[1].lower() if found else None


def flavours(netlist, scale):
    """Every transistor model the netlist's cells instantiate, with its least drawn length.

    A transistor is an instance of four nodes (drain, gate, source, body) whose model is
    no subcircuit of the netlist. Its model name must say nfet, pfet, nmos or pmos, and both
    channels must be present, because Vth_kit from one polarity misplaces every reduced supply.
    """
    netlist = Path(netlist)
    try:
        text = netlist.read_text(errors="replace")
    except OSError as error:
        raise ThresholdError(f"netlist {netlist} cannot be read ({error.strerror or error})") from None

    # Cards with their continuation lines, each numbered by its first line
    cards = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and cards:
            cards[-1][1].append(line[1:])
        else:
            cards.append((line_number, [line]))
    lines = [(number, re.sub(r"\s*=\s*", "=", " ".join(parts)).split()) for number, parts in cards]

    cells = {words[1] for _, words in lines if len(words) > 1 and words[0].lower() == ".subckt"}
    found, unplaced = {}, {}
    for line_number, words in lines:
        if not words or words[0][0].lower() not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or nodes[-1] in cells:
            continue
        model = nodes[-1]
        channel = polarity(model)
        if channel is None:
            unplaced.setdefault(model, line_number)
            continue
        if "l" not in parameters:
            raise ThresholdError(f"{netlist} line {line_number}: transistor {words[0]} of {model} has no length")
        where = f"{netlist} line {line_number}"
        length = value_of(parameters["l"], where) * scale
        width = value_of(parameters.get("w", "0"), where) * scale
        previous = found.get(model)
        found[model] = Flavour(model, channel, words[0][0].upper(),
                               min(length, previous.length) if previous else length,
                               max(width, previous.widest) if previous else width,
                               (previous.instances if previous else 0) + 1)
    if not found and not unplaced:
        raise ThresholdError(f"netlist {netlist} holds no transistor instance (an X or M line of four nodes "
                             "and an nfet, pfet, nmos or pmos model)")

    # Both channels, and no model left without one
    problems = []
    placed = {flavour.polarity for flavour in found.values()}
    missing = [text for channel, text in CHANNELS.items() if channel not in placed]
    if missing:
        problems.append(f"holds no {' and no '.join(missing)}")
    if unplaced:
        named = [f"{model} (line {line_number})" for model, line_number in sorted(unplaced.items())]
        named = ", ".join(named[:-1]) + " and " + named[-1] if len(named) > 1 else named[0]
        whose = "a model whose name gives" if len(unplaced) == 1 else "models whose names give"
        problems.append(f"instantiates {named} on four nodes, {whose} no polarity (nfet, pfet, nmos or pmos)")
    if problems:
        raise ThresholdError(f"netlist {netlist} {' and '.join(problems)}")
    return [found[name] for name in sorted(found)]


# ----------------------------------------------------------------------------
# Model key
# ----------------------------------------------------------------------------

def model_key(kit):
    """sha256 over the kit's model lines, every file they read through nested includes, the OSDI
    binaries of its init lines and its cell netlist, as the ngspice result cache keys a deck.

    The init lines are in the key because the ihp-sg13g2 transistors are compiled PSP models that
    the OSDI binaries carry, not the model cards.
    """
    lines = [*kit.models(), *(kit.models(mismatch=True) if kit.has_mismatch else [])]
    init_lines = kit.init_lines()
    digest = hashlib.sha256("\n".join([*lines, *init_lines]).encode())
    for path, content in sorted(spice.read_files("\n".join(lines), init_lines, Path(".")).items()):
        digest.update(f"\n{path}:{content}".encode())
    netlist = Path(kit.netlist).resolve()
    content = hashlib.sha256(netlist.read_bytes()).hexdigest() if netlist.is_file() else "missing"
    digest.update(f"\n{netlist}:{content}".encode())
    return digest.hexdigest()


def check_key(record, kit, path):
    """RECORD, read from PATH, if it was made from the model files and cell netlist the kit has now."""
    stored = record.get("model_key")
    if not isinstance(stored, str):
        raise ThresholdError(f"{shown(path)} holds no model key, so it was made before records carried one: "
                             "run toniq threshold again")
    if stored != model_key(kit):
        raise ThresholdError(f"{shown(path)} was made from model files or a cell netlist of {kit.name} that have "
                             "changed since: run toniq threshold again")
    return record


# ----------------------------------------------------------------------------
# Model bins
# ----------------------------------------------------------------------------

_BIN = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)(?=\s|$)", re.I)


def model_bins(texts):
    """Inner model names of each device subcircuit, and the length and width bins of each binned model."""
    inner, bins, current = {}, {}, None
    for _, text in texts:
        text = re.sub(r"^[ \t]*\*[^\n]*\n", "", text, flags=re.M)
        text = re.sub(r"\n[ \t]*\+", " ", text)
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                current = inner.setdefault(words[1], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] in "mn" and len(words) > 5:
                current.append(words[5])
            elif keyword == ".model" and len(words) > 1 and (binned := re.fullmatch(r"(.+)\.\d+", words[1])):
                limits = {name.lower(): float(value) for name, value in _BIN.findall(line)}
                if len(limits) == 4:
                    bins.setdefault(binned[1], []).append(limits)
    return inner, bins


def inside(value, lower, upper):
    """LOWER <= VALUE < UPPER, as the kits bin their models.

    Both edges move down by a part in 1e9, so that a value that equals an edge but for
    rounding (sky130's w=390000u at scale 1e-6 reads 0.3899999999999999 um) lands in the bin
    that starts at that edge and never in two.
    """
    return lower * (1 - EDGE) <= value < upper * (1 - EDGE)


def width_of(flavour, inner, bins):
    """W = 1 um, or the widest drawn width where the flavour's models have no bin at 1 um.

    Some flavours are binned only for the narrow widths their cells draw (sky130's special
    nfet and pfet hold bins from 0.36 to 0.42 um), so a sweep at 1 um has no model to use.
    """
    found = [limits for model in inner.get(flavour.model, [flavour.model]) for limits in bins.get(model, [])]

    def covered(width):
        return any(inside(flavour.length, limits["lmin"], limits["lmax"])
                   and inside(width, limits["wmin"], limits["wmax"]) for limits in found)

    if not found or covered(WIDTH):
        return WIDTH
    if flavour.widest > 0 and covered(flavour.widest):
        return flavour.widest
    raise ThresholdError(f"{flavour.model}: no model bin holds L = {flavour.length * 1e6:g} um at W = 1 um or at "
                         f"its widest drawn W = {flavour.widest * 1e6:g} um")


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    kit: object
    devices: tuple      # (Flavour, width) pairs
    scale: float
    supply: float       # nominal supply, the saturation drain and the top of every gate sweep
    key: str = None     # model_key of the kit when the bench was set up


def bench(kit):
    """Every flavour of the kit's netlists with the width it is swept at."""
    key = model_key(kit)
    texts = model_texts(kit.models())
    scale = model_scale(texts)
    inner, bins = model_bins(texts)
    devices = tuple((flavour, width_of(flavour, inner, bins)) for flavour in flavours(kit.netlist, scale))
    return Bench(kit, devices, scale, kit.nominal_supply, key)


def criterion(width, length):
    return CRITERION * width / length


def deck(bench, temperature, drains):
    """One deck for every flavour and drain at one temperature; each sweep has its own gate and drain source.

    Returns the text and, for each sweep, its measure name, flavour, width and drain.
    """
    lines, controls, sweeps = [], [], []
    for flavour, width in bench.devices:
        sign = 1 if flavour.polarity == "n" else -1
        for drain in drains:
            index = len(sweeps)
            lines += [f"* {flavour.model} at |VDS| = {drain:g} V",
                      f"Vdrain{index} drain{index} 0 {number(sign * drain)}",
                      f"Vgate{index} gate{index} 0 0",
                      f"{flavour.prefix}device{index} drain{index} gate{index} 0 0 {flavour.model} "
                      f"w={number(width / bench.scale)} l={number(flavour.length / bench.scale)}"]
            current = number(-sign * criterion(width, flavour.length))
            controls += [f"dc Vgate{index} 0 {number(sign * bench.supply)} {number(sign * STEP)}",
                         f"meas dc gate{index} when i(Vdrain{index})={current}"]
            sweeps.append((f"gate{index}", flavour, width, drain))
    text = spice.render("threshold", kit=bench.kit.name, temperature=number(temperature),
                        models="\n".join(bench.kit.models()), devices="\n".join(lines), sweeps="\n".join(controls))
    return text, sweeps


def measure(run_deck, bench, biases, labels=None, name="threshold"):
    """Threshold of every flavour at each (temperature, |VDS|) bias: |VGS| where |I_D| reaches 100 nA x W/L.

    RUN_DECK(text, init_lines, wanted, name) runs one deck and returns its spice.Result. One deck
    holds every flavour and drain of a temperature. LABELS names a bias in the message of a sweep
    that misses the criterion. Returns the thresholds by model and bias.
    """
    kit, labels = bench.kit, labels or {}
    drains = {}
    for temperature, drain in biases:
        if drain not in drains.setdefault(temperature, []):
            drains[temperature].append(drain)
    results = {flavour.model: {} for flavour, _ in bench.devices}
    for temperature, listed in drains.items():
        text, sweeps = deck(bench, temperature, listed)
        deck_name = f"{name}_{kit.name}_{degrees(temperature).replace('-', 'n')}C"
        result = run_deck(text, kit.init_lines(), [key for key, *_ in sweeps], deck_name)
        missed = []
        for key, flavour, width, drain in sweeps:
            if key in result.failed or key not in result.measures:
                label = labels.get((temperature, drain), f"|VDS| = {drain:g} V")
                missed.append(f"{flavour.model} at {label} ({criterion(width, flavour.length):.4g} A)")
            else:
                results[flavour.model][(temperature, drain)] = abs(result.measures[key])
        if missed:
            raise ThresholdError(f"{kit.name} at {temperature:g} C: the drain current never reached 100 nA x W/L "
                                 f"over a gate sweep to {bench.supply:g} V for {', '.join(missed)}; deck {result.deck}")
    return results


def drain_biases(bench):
    """The nominal supply and the linear drain at -40, 27 and 125 C."""
    return [(temperature, drain) for temperature in TEMPERATURES for drain in (bench.supply, LINEAR_DRAIN)]


def corner_biases(planned):
    """Every corner supply at -40, 27 and 125 C and at each corner's own temperature."""
    supplies = sorted({item.corner.supply for item in planned}, reverse=True)
    temperatures = sorted({*TEMPERATURES, *(item.corner.temperature for item in planned)})
    return [(temperature, supply) for temperature in temperatures for supply in supplies]


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def instance(name, flavour, width, bench, drain, gate):
    return (f"{flavour.prefix}{name} {drain} {gate} 0 0 {flavour.model} "
            f"w={number(width / bench.scale)} l={number(flavour.length / bench.scale)}")


def mismatch_deck(bench, flavour, width, samples, seed, temperature):
    """SAMPLES instances of one flavour under the kit's mismatch models, all on one gate sweep.

    Returns the text and the threshold measure name of each sample.
    """
    sign = 1 if flavour.polarity == "n" else -1
    current = number(-sign * criterion(width, flavour.length))
    lines, measures, names = [f"* {flavour.model}, {samples} samples"], [], []
    for sample in range(samples):
        lines += [f"Vdrain{sample} drain{sample} 0 {number(sign * bench.supply)}",
                  instance(f"sample{sample}", flavour, width, bench, f"drain{sample}", f"gate_{flavour.polarity}")]
        measures.append(f"meas dc vth{sample} when i(Vdrain{sample})={current}")
        names.append(f"vth{sample}")
    text = spice.render("threshold_mismatch", kit=bench.kit.name, samples=str(samples), seed=str(seed),
                        temperature=number(temperature), models="\n".join(bench.kit.models(mismatch=True)),
                        devices="\n".join(lines), supply=number(bench.supply), step=number(STEP),
                        measures="\n".join(measures))
    return text, names


def device_sigma(run_deck, bench, flavour, width, samples=SAMPLES, seed=SEED, temperature=REFERENCE_TEMPERATURE,
                 deck_name=None):
    """sigma (ddof 1) of the threshold at the nominal drain over SAMPLES mismatch instances of one device."""
    kit = bench.kit
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ThresholdError(f"{kit.name}: {samples!r} mismatch samples, at least 2 are needed for a sigma")
    text, names = mismatch_deck(bench, flavour, width, samples, seed, temperature)
    deck_name = deck_name or f"threshold_mismatch_{kit.name}_{flavour.model}_{degrees(temperature).replace('-', 'n')}C"
    result = run_deck(text, kit.init_lines(), names, deck_name)

    missed = [key for key in names if key in result.failed or key not in result.measures]
    if missed:
        raise ThresholdError(f"{kit.name} at {temperature:g} C: the drain current of {len(missed)} of {samples} "
                             f"mismatch samples of {flavour.model} never reached 100 nA x W/L over a gate sweep "
                             f"to {bench.supply:g} V; deck {result.deck}")
    values = np.abs([result.measures[key] for key in names])
    if np.ptp(values) == 0:
        raise ThresholdError(f"{kit.name}: the {samples} mismatch samples of {flavour.model} share one threshold "
                             f"{values[0]:g} V, so the mismatch section draws no mismatch per instance; deck "
                             f"{result.deck}")
    return float(np.std(values, ddof=1))


def mismatch(run_deck, bench, samples=SAMPLES, seed=SEED, temperature=REFERENCE_TEMPERATURE):
    """sigma of the threshold at the nominal drain and the slope factor of every flavour, or None for a
    kit whose description names no mismatch section.

    Every instance draws its own mismatch under the deck's one seed. Five nfet instances at W = 1 um
    gave 0.593, 0.621, 0.611, 0.602 and 0.562 V in sky130 and 0.386, 0.390, 0.383, 0.387 and 0.377 V
    in ihp-sg13g2, and the same seed gave the same five again. Samples that all share one threshold
    are refused, because then the kit draws no mismatch per instance.
    """
    if not bench.kit.mismatch_section:
        return None

    # One deck a flavour, run side by side, because one sky130 deck of all four flavours took 18 s
    # against 5 s for the four side by side
    def one(device):
        return device_sigma(run_deck, bench, *device, samples, seed, temperature)

    sigmas = guard.each(one, bench.devices)

    slopes = slope_factors(run_deck, bench, temperature)
    return {flavour.model: {"sigma_vth": sigma, "slope_factor": slopes[flavour.model],
                            "samples": samples, "width": width, "length": flavour.length, "seed": seed}
            for (flavour, width), sigma in zip(bench.devices, sigmas)}


def slope_factors(run_deck, bench, temperature=REFERENCE_TEMPERATURE):
    """Slope factor n of every flavour's nominal device at the nominal drain.

    n = S / (ln 10 x kT/q), with the swing S in V/decade taken between the gate voltages at which
    |I_D| reaches 1/100 and 1/10 of the criterion current on the nominal model's 1 mV sweep. The
    nominal device stands for the median of the mismatch samples.
    """
    kit = bench.kit
    lines, controls = [], []
    for index, (flavour, width) in enumerate(bench.devices):
        sign = 1 if flavour.polarity == "n" else -1
        lines += [f"* {flavour.model} at |VDS| = {bench.supply:g} V",
                  f"Vdrain{index} drain{index} 0 {number(sign * bench.supply)}",
                  f"Vgate{index} gate{index} 0 0",
                  instance(f"device{index}", flavour, width, bench, f"drain{index}", f"gate{index}")]
        controls.append(f"dc Vgate{index} 0 {number(sign * bench.supply)} {number(sign * STEP)}")
        for name, share in zip(("weak", "strong"), SWING):
            current = number(-sign * share * criterion(width, flavour.length))
            controls.append(f"meas dc {name}{index} when i(Vdrain{index})={current}")
    text = spice.render("threshold", kit=kit.name, temperature=number(temperature), models="\n".join(kit.models()),
                        devices="\n".join(lines), sweeps="\n".join(controls))
    wanted = [f"{name}{index}" for index in range(len(bench.devices)) for name in ("weak", "strong")]
    result = run_deck(text, kit.init_lines(), wanted,
                      f"threshold_swing_{kit.name}_{degrees(temperature).replace('-', 'n')}C")

    decades = math.log10(SWING[1] / SWING[0])
    thermal = THERMAL * (temperature + 273.15)
    found = {}
    for index, (flavour, _) in enumerate(bench.devices):
        if any(f"{name}{index}" not in result.measures for name in ("weak", "strong")):
            raise ThresholdError(f"{kit.name} at {temperature:g} C: the drain current of {flavour.model} never "
                                 f"reached {SWING[0]:g} and {SWING[1]:g} of 100 nA x W/L over a gate sweep to "
                                 f"{bench.supply:g} V; deck {result.deck}")
        swing = abs(result.measures[f"strong{index}"] - result.measures[f"weak{index}"]) / decades
        found[flavour.model] = swing / (math.log(10) * thermal)
    return found


def gm_over_id_table(run_deck, bench, models, supplies, temperature=REFERENCE_TEMPERATURE,
                     deck_name="threshold_gm"):
    """gm/Id in 1/V of each named flavour's nominal device at |VGS| = |VDS| = each supply, by model and supply.

    gm/Id is d ln|I_D| / d|VGS|, a central difference over the supply +-5 mV with the drain held at the
    supply. Each device gets its own short gate sweep, and the currents are read at its inner points.
    """
    kit = bench.kit
    devices = {flavour.model: (flavour, width) for flavour, width in bench.devices}
    lines, controls, points = [], [], []
    for model in models:
        if model not in devices:
            raise ThresholdError(f"{kit.name}: {model} is not a transistor flavour of the kit's netlists")
        flavour, width = devices[model]
        sign = 1 if flavour.polarity == "n" else -1
        for supply in supplies:
            if not positive(supply) or supply <= 2 * DIFFERENCE:
                raise ThresholdError(f"{kit.name}: gm/Id of {model} at a supply of {supply!r} V, which is not "
                                     f"above {2 * DIFFERENCE:g} V")
            index = len(points)
            lines += [f"* {model} at |VGS| = |VDS| = {supply:g} V",
                      f"Vdrain{index} drain{index} 0 {number(sign * supply)}",
                      f"Vgate{index} gate{index} 0 {number(sign * supply)}",
                      instance(f"device{index}", flavour, width, bench, f"drain{index}", f"gate{index}")]
            controls += [f"dc Vgate{index} {number(sign * (supply - 2 * DIFFERENCE))} "
                         f"{number(sign * (supply + 2 * DIFFERENCE))} {number(sign * DIFFERENCE)}",
                         f"meas dc below{index} find i(Vdrain{index}) at={number(sign * (supply - DIFFERENCE))}",
                         f"meas dc above{index} find i(Vdrain{index}) at={number(sign * (supply + DIFFERENCE))}"]
            points.append((model, supply, index))
    text = spice.render("threshold", kit=kit.name, temperature=number(temperature), models="\n".join(kit.models()),
                        devices="\n".join(lines), sweeps="\n".join(controls))
    wanted = [f"{name}{index}" for *_, index in points for name in ("below", "above")]
    result = run_deck(text, kit.init_lines(), wanted,
                      f"{deck_name}_{kit.name}_{degrees(temperature).replace('-', 'n')}C")

    found = {model: {} for model in models}
    for model, supply, index in points:
        below, above = (abs(result.measures.get(f"{name}{index}", 0.0)) for name in ("below", "above"))
        value = math.log(above / below) / (2 * DIFFERENCE) if below > 0 and above > 0 else float("nan")
        if not positive(value):
            raise ThresholdError(f"{kit.name} at {temperature:g} C: gm/Id of {model} at {supply:g} V came out "
                                 f"{value:g} 1/V from {below:g} A and {above:g} A; deck {result.deck}")
        found[model][supply] = value
    return found


def gm_over_id(run_deck, bench, model, supply, temperature=REFERENCE_TEMPERATURE, deck_name="threshold_gm"):
    """gm/Id in 1/V of one flavour's nominal device at |VGS| = |VDS| = SUPPLY."""
    return gm_over_id_table(run_deck, bench, [model], [supply], temperature, deck_name)[model][supply]


def add_mismatch(run_deck, bench, record, supplies):
    """Mismatch figures of every flavour and gm/Id at each of SUPPLIES, at 27 C, into RECORD.

    A kit with no mismatch section gets None and a note in place of the figures, and still its gm/Id.
    """
    found = mismatch(run_deck, bench)
    record["mismatch"] = found
    if found is None:
        record["mismatch_note"] = NO_MISMATCH
    else:
        record.pop("mismatch_note", None)

    listed = sorted({float(volts(supply)) for supply in supplies}, reverse=True)
    if not listed:
        raise ThresholdError(f"{bench.kit.name}: no supply to take gm/Id at")
    models = [flavour.model for flavour, _ in bench.devices]
    table = gm_over_id_table(run_deck, bench, models, listed)
    record["gm_over_id"] = {model: {volts(supply): value for supply, value in table[model].items()}
                            for model in models}
    return record


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def degrees(temperature):
    return f"{temperature:g}"


def volts(supply):
    return f"{supply:.3f}"


def summary(bench, results, run_name):
    """The stored threshold record of a kit; Vth_kit is the largest saturation threshold at 27 C.

    A flavour swept at its drawn width rather than 1 um is reported but does not set Vth_kit,
    because narrow-width effects move its threshold and the figures would not compare.
    """
    def at(model, drain):
        return {degrees(temperature): results[model][(temperature, drain)] for temperature in TEMPERATURES}

    rows = [{"model": flavour.model, "polarity": flavour.polarity, "width": width, "length": flavour.length,
             "instances": flavour.instances, "criterion": criterion(width, flavour.length),
             "threshold": at(flavour.model, bench.supply), "linear": at(flavour.model, LINEAR_DRAIN)}
            for flavour, width in bench.devices]
    highest = max(reference_rows(rows), key=lambda row: row["threshold"][degrees(REFERENCE_TEMPERATURE)])
    return {"kit": bench.kit.name, "run": run_name, "model_key": bench.key, "supply": bench.supply,
            "linear_drain": LINEAR_DRAIN, "flavours": rows,
            "vth_kit": highest["threshold"][degrees(REFERENCE_TEMPERATURE)], "flavour": highest["model"]}


def add_corners(run_deck, bench, record, results, planned):
    """Thresholds at every corner supply into RESULTS and RECORD, sweeping only the biases not yet swept."""
    biases = corner_biases(planned)
    labels = {(item.corner.temperature, item.corner.supply): f"corner {item.corner.name}" for item in planned}
    pending = [bias for bias in biases if any(bias not in values for values in results.values())]
    if pending:
        for model, values in measure(run_deck, bench, pending, labels, name="threshold_corners").items():
            results[model].update(values)

    for row in record["flavours"]:
        found = {}
        for temperature, supply in biases:
            found.setdefault(volts(supply), {})[degrees(temperature)] = results[row["model"]][(temperature, supply)]
        row["at_supply"] = found
    record["corners"] = [{"corner": item.corner.name, "multiple": str(item.multiple), "supply": item.corner.supply,
                          "temperature": item.corner.temperature} for item in planned]
    return record


def reference_rows(rows):
    chosen = [row for row in rows if isinstance(row, dict) and row.get("width") == WIDTH]
    if not chosen:
        raise ThresholdError("no flavour could be swept at W = 1 um, so there is no kit threshold")
    return chosen


def highest(record, supply, temperature):
    """The flavour swept at W = 1 um with the highest threshold at a corner supply and temperature."""
    value, model = max((row["at_supply"][volts(supply)][degrees(temperature)], row["model"])
                       for row in reference_rows(record["flavours"]))
    return model, value


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and 0 < value < float("inf")


def check(record):
    """A stored threshold record, whole: flavours with a positive threshold at every temperature and
    drain, and corners whose supplies follow from Vth_kit."""
    if not isinstance(record, dict) or not isinstance(record.get("flavours"), list) or not record["flavours"]:
        raise ValueError("not a threshold record with flavours")
    for what in ("supply", "linear_drain"):
        if not positive(record.get(what)):
            raise ValueError(f"{what} is {record.get(what)!r}, not a positive number")
    wanted = {degrees(value) for value in TEMPERATURES}
    for row in record["flavours"]:
        name = repr(row.get("model")) if isinstance(row, dict) else repr(row)
        for field, what in (("threshold", "threshold"), ("linear", "linear threshold")):
            values = row.get(field) if isinstance(row, dict) else None
            if not isinstance(values, dict) or set(values) != wanted:
                raise ValueError(f"flavour {name} lacks a {what} at {', '.join(map(str, TEMPERATURES))} C")
            if not all(isinstance(value, float) and 0 < value for value in values.values()):
                raise ValueError(f"flavour {name} has a {what} that is not a positive number")
    value = record.get("vth_kit")
    if not isinstance(value, float) or value <= 0:
        raise ValueError(f"vth_kit is {value!r}, not a positive number")
    try:
        rows = reference_rows(record["flavours"])
    except ThresholdError as error:
        raise ValueError(str(error)) from None
    if value != max(row["threshold"][degrees(REFERENCE_TEMPERATURE)] for row in rows):
        raise ValueError(f"vth_kit {value} is not the largest flavour threshold at {REFERENCE_TEMPERATURE} C "
                         "and W = 1 um")
    check_corners(record)
    check_mismatch(record)


def check_corners(record):
    listed = record.get("corners")
    if not isinstance(listed, list) or not listed:
        raise ValueError("the record lists no corners")
    for item in listed:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("corner", "multiple")):
            raise ValueError(f"corner {item!r} has no name or multiple")
        supply, temperature = item.get("supply"), item.get("temperature")
        if not positive(supply) or isinstance(temperature, bool) or not isinstance(temperature, (int, float)):
            raise ValueError(f"corner {item['corner']} has no positive supply or no temperature")
        try:
            named = corners.parse(item["corner"])
            planned = (record["supply"] if item["multiple"] == corners.NOMINAL
                       else corners.supply_of(float(item["multiple"]), record["vth_kit"]))
        except ValueError as error:
            raise ValueError(f"corner {item['corner']}: {error}") from None
        if abs(named.supply - supply) > 1e-9 or named.temperature != temperature or abs(planned - supply) > 1e-9:
            raise ValueError(f"corner {item['corner']} disagrees with its multiple {item['multiple']}, supply "
                             f"{supply:g} V and temperature {temperature:g} C at Vth_kit {record['vth_kit']} V")

    supplies = {volts(item["supply"]) for item in listed}
    temperatures = {degrees(value) for value in TEMPERATURES} | {degrees(item["temperature"]) for item in listed}
    for row in record["flavours"]:
        values = row.get("at_supply")
        if not isinstance(values, dict) or set(values) != supplies or not all(
                isinstance(found, dict) and set(found) == temperatures for found in values.values()):
            raise ValueError(f"flavour {row['model']!r} lacks a threshold at each corner supply "
                             f"({', '.join(sorted(supplies))} V) at {', '.join(sorted(temperatures, key=float))} C")
        if not all(isinstance(value, float) and 0 < value for found in values.values() for value in found.values()):
            raise ValueError(f"flavour {row['model']!r} has a corner threshold that is not a positive number")


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def check_mismatch(record):
    """The mismatch figures and gm/Id of a record, when it holds either; a record from before has neither."""
    if "mismatch" not in record and "gm_over_id" not in record:
        return
    if "mismatch" not in record or "gm_over_id" not in record:
        raise ValueError("the record holds only one of mismatch and gm_over_id")
    models = [row["model"] for row in record["flavours"]]

    # Figures per flavour, or none with the reason
    found = record["mismatch"]
    if found is None:
        note = record.get("mismatch_note")
        if not isinstance(note, str) or not note:
            raise ValueError("mismatch is None without a mismatch_note that gives the reason")
    elif not isinstance(found, dict) or set(found) != set(models):
        raise ValueError(f"mismatch lists {sorted(found) if isinstance(found, dict) else repr(found)}, not the "
                         f"flavours {', '.join(models)}")
    else:
        for model, item in found.items():
            if not isinstance(item, dict):
                raise ValueError(f"mismatch of flavour {model!r} is {item!r}, not a record")
            for key in ("sigma_vth", "slope_factor", "width", "length"):
                if not positive(item.get(key)):
                    raise ValueError(f"mismatch of flavour {model!r}: {key} is {item.get(key)!r}, not a positive "
                                     "number")
            if not whole(item.get("samples")) or item["samples"] < 2:
                raise ValueError(f"mismatch of flavour {model!r}: samples is {item.get('samples')!r}, not a count "
                                 "of at least 2")
            if not whole(item.get("seed")):
                raise ValueError(f"mismatch of flavour {model!r}: seed is {item.get('seed')!r}, not a whole number")

    # gm/Id of every flavour at each supply
    table = record["gm_over_id"]
    if not isinstance(table, dict) or set(table) != set(models):
        raise ValueError(f"gm_over_id lists {sorted(table) if isinstance(table, dict) else repr(table)}, not the "
                         f"flavours {', '.join(models)}")
    for model, values in table.items():
        if not isinstance(values, dict) or not values:
            raise ValueError(f"gm_over_id of flavour {model!r} holds no supply")
        for supply, value in values.items():
            try:
                level = float(supply)
            except (TypeError, ValueError):
                level = None
            if not positive(level) or volts(level) != supply:
                raise ValueError(f"gm_over_id of flavour {model!r}: {supply!r} is not a supply in volts such as 0.765")
            if not positive(value):
                raise ValueError(f"gm_over_id of flavour {model!r} at {supply} V is {value!r}, not a positive number")
