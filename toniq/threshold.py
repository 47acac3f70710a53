# ----------------------------------------------------------------------------
# threshold.py : constant-current threshold of each transistor flavour
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from toniq import spice
from toniq.spice import SpiceError, number

TEMPERATURES = (-40, 27, 125)
REFERENCE_TEMPERATURE = 27
WIDTH = 1e-6                 # metres
CRITERION = 100e-9           # amperes per square, I_D = CRITERION x W / L
STEP = 1e-3                  # volts per sweep step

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


def flavours(netlist, scale):
    """Every transistor model the netlist's cells instantiate, with its least drawn length.

    A transistor is an instance of four nodes (drain, gate, source, body) whose model is
    no subcircuit of the netlist and whose name says nfet, pfet, nmos or pmos.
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
    found = {}
    for line_number, words in lines:
        if not words or words[0][0].lower() not in "xm":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(nodes) != 5 or nodes[-1] in cells:
            continue
        model = nodes[-1]
        polarity = _POLARITY.search(model)
        if polarity is None:
            continue
        if "l" not in parameters:
            raise ThresholdError(f"{netlist} line {line_number}: transistor {words[0]} of {model} has no length")
        where = f"{netlist} line {line_number}"
        length = value_of(parameters["l"], where) * scale
        width = value_of(parameters.get("w", "0"), where) * scale
        previous = found.get(model)
        found[model] = Flavour(model, polarity[1].lower(), words[0][0].upper(),
                               min(length, previous.length) if previous else length,
                               max(width, previous.widest) if previous else width,
                               (previous.instances if previous else 0) + 1)
    if not found:
        raise ThresholdError(f"netlist {netlist} holds no transistor instance (an X or M line of four nodes "
                             "and an nfet, pfet, nmos or pmos model)")
    return [found[name] for name in sorted(found)]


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


def width_of(flavour, inner, bins):
    """W = 1 um, or the widest drawn width where the flavour's models have no bin at 1 um.

    Some flavours are binned only for the narrow widths their cells draw (sky130's special
    nfet and pfet hold bins from 0.36 to 0.42 um), so a sweep at 1 um has no model to use.
    """
    found = [limits for model in inner.get(flavour.model, [flavour.model]) for limits in bins.get(model, [])]

    def covered(width):
        return any(limits["lmin"] * (1 - 1e-9) <= flavour.length < limits["lmax"] * (1 + 1e-9)
                   and limits["wmin"] * (1 - 1e-9) <= width < limits["wmax"] * (1 + 1e-9) for limits in found)

    if not found or covered(WIDTH):
        return WIDTH
    if flavour.widest > 0 and covered(flavour.widest):
        return flavour.widest
    raise ThresholdError(f"{flavour.model}: no model bin holds L = {flavour.length * 1e6:g} um at W = 1 um or at "
                         f"its widest drawn W = {flavour.widest * 1e6:g} um")


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def criterion(width, length):
    return CRITERION * width / length


def deck(kit, devices, temperature, supply, scale):
    """One deck for all flavours at one temperature; each sweep has its own gate and drain source."""
    lines, sweeps, wanted = [], [], []
    for index, (flavour, width) in enumerate(devices):
        sign = 1 if flavour.polarity == "n" else -1
        lines += [f"* {flavour.model}",
                  f"Vdrain{index} drain{index} 0 {number(sign * supply)}",
                  f"Vgate{index} gate{index} 0 0",
                  f"{flavour.prefix}device{index} drain{index} gate{index} 0 0 {flavour.model} "
                  f"w={number(width / scale)} l={number(flavour.length / scale)}"]
        sweeps += [f"dc Vgate{index} 0 {number(sign * supply)} {number(sign * STEP)}",
                   f"meas dc gate{index} when i(Vdrain{index})={number(-sign * criterion(width, flavour.length))}"]
        wanted.append(f"gate{index}")
    text = spice.render("threshold", kit=kit.name, temperature=number(temperature),
                        models="\n".join(kit.models()), devices="\n".join(lines), sweeps="\n".join(sweeps))
    return text, wanted


def measure(run_deck, kit, supply, temperatures=TEMPERATURES):
    """Threshold of every flavour at each temperature: |VGS| where |I_D| reaches 100 nA x W/L.

    RUN_DECK(text, init_lines, wanted, name) runs one deck and returns its spice.Result.
    Returns (flavour, width) pairs and the thresholds by model and temperature.
    """
    models = kit.models()
    texts = model_texts(models)
    scale = model_scale(texts)
    inner, bins = model_bins(texts)
    devices = [(flavour, width_of(flavour, inner, bins)) for flavour in flavours(kit.netlist, scale)]
    results = {flavour.model: {} for flavour, _ in devices}
    for temperature in temperatures:
        text, wanted = deck(kit, devices, temperature, supply, scale)
        name = f"threshold_{kit.name}_{temperature}C".replace("-", "n")
        result = run_deck(text, kit.init_lines(), wanted, name)
        for index, (flavour, width) in enumerate(devices):
            key = f"gate{index}"
            if key in result.failed or key not in result.measures:
                raise ThresholdError(f"{kit.name} {flavour.model} at {temperature} C: the drain current never "
                                     f"reached {criterion(width, flavour.length):.4g} A over a gate sweep to "
                                     f"{supply:g} V; deck {result.deck}")
            results[flavour.model][temperature] = abs(result.measures[key])
    return devices, results


def summary(kit, supply, devices, results, run_name):
    """The stored threshold record of a kit; Vth_kit is the largest flavour threshold at 27 C.

    A flavour swept at its drawn width rather than 1 um is reported but does not set Vth_kit,
    because narrow-width effects move its threshold and the figures would not compare.
    """
    rows = [{"model": flavour.model, "polarity": flavour.polarity, "width": width, "length": flavour.length,
             "instances": flavour.instances, "criterion": criterion(width, flavour.length),
             "threshold": {str(temperature): value for temperature, value in sorted(results[flavour.model].items())}}
            for flavour, width in devices]
    highest = max(reference_rows(rows), key=lambda row: row["threshold"][str(REFERENCE_TEMPERATURE)])
    return {"kit": kit.name, "run": run_name, "supply": supply, "flavours": rows,
            "vth_kit": highest["threshold"][str(REFERENCE_TEMPERATURE)], "flavour": highest["model"]}


def reference_rows(rows):
    chosen = [row for row in rows if isinstance(row, dict) and row.get("width") == WIDTH]
    if not chosen:
        raise ThresholdError("no flavour could be swept at W = 1 um, so there is no kit threshold")
    return chosen


def check(record):
    """A stored threshold record, whole: flavours with a positive threshold at every temperature."""
    if not isinstance(record, dict) or not isinstance(record.get("flavours"), list) or not record["flavours"]:
        raise ValueError("not a threshold record with flavours")
    for row in record["flavours"]:
        values = row.get("threshold") if isinstance(row, dict) else None
        if not isinstance(values, dict) or set(values) != {str(value) for value in TEMPERATURES}:
            raise ValueError(f"flavour {row.get('model') if isinstance(row, dict) else row!r} lacks a threshold "
                             f"at {', '.join(map(str, TEMPERATURES))} C")
        if not all(isinstance(value, float) and 0 < value for value in values.values()):
            raise ValueError(f"flavour {row.get('model')} has a threshold that is not a positive number")
    value = record.get("vth_kit")
    if not isinstance(value, float) or value <= 0:
        raise ValueError(f"vth_kit is {value!r}, not a positive number")
    try:
        rows = reference_rows(record["flavours"])
    except ThresholdError as error:
        raise ValueError(str(error)) from None
    if value != max(row["threshold"][str(REFERENCE_TEMPERATURE)] for row in rows):
        raise ValueError(f"vth_kit {value} is not the largest flavour threshold at {REFERENCE_TEMPERATURE} C "
                         "and W = 1 um")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(records, rows, run_name, commit):
    """reports/threshold.md: flavour, W, L and threshold at each temperature per kit, and the corners."""
    lines = ["<!-- ----------------------------------------------------------------------------",
             "     threshold.md : threshold voltage of each transistor flavour",
             "     ---------------------------------------------------------------------------- -->", "",
             "# Threshold voltage", "",
             f"Generated by `toniq threshold --report` in run {run_name}, at commit {commit}, from its own ngspice "
             "runs in the typical model section of each kit.", "",
             "## 1. Method", "",
             "Each transistor flavour that a kit's cell netlists instantiate is swept on its own, with source and "
             "body grounded and the drain at the kit's nominal supply. The gate moves in 1 mV steps, and the "
             "threshold is the gate voltage at which the drain current reaches 100 nA x W/L, at W = 1 um and the "
             "least length that the netlists draw for that flavour. The kit threshold Vth_kit is the largest of "
             "these at 27 C, and the reduced supplies are multiples of it, rounded to 10 mV.", "",
             "A flavour whose model has no bin at W = 1 um is swept at the widest width that the netlists draw for "
             "it, with the criterion at that W. Its threshold is listed but does not set Vth_kit, because a threshold "
             "at another width does not compare with the others.", "",
             "## 2. Thresholds", ""]
    for section, record in enumerate(records, 1):
        lines += [f"### 2.{section} {record['kit']}", "",
                  f"The thresholds of {record['kit']} at a drain voltage of {record['supply']:g} V are listed in the "
                  f"following table. Vth_kit is {record['vth_kit']:.4f} V, set by {record['flavour']}.", "",
                  "| Flavour | Type | Instances | W (um) | L (um) | Vth at -40 C (V) | Vth at 27 C (V) | "
                  "Vth at 125 C (V) |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
        for item in record["flavours"]:
            values = " | ".join(f"{item['threshold'][str(temperature)]:.4f}" for temperature in TEMPERATURES)
            lines.append(f"| {item['model']} | {item['polarity']}-channel | {item['instances']} | "
                         f"{item['width'] * 1e6:.3g} | {item['length'] * 1e6:.3g} | {values} |")
        narrow = [item["model"] for item in record["flavours"] if item["width"] != WIDTH]
        if narrow:
            lines += ["", f"{' and '.join(narrow)} {'has' if len(narrow) == 1 else 'have'} no model bin at "
                      f"W = 1 um and {'is' if len(narrow) == 1 else 'are'} swept at the drawn width."]
        lines.append("")
    lines += ["## 3. Corners", "",
              "The corners of the profile that this run was made with are listed in the following table.", "",
              "| Kit | Corner | Supply | Supply (V) | Temperature (C) |", "| --- | --- | --- | --- | --- |"]
    for item in rows:
        supply = "nominal" if item["multiple"] == "nominal" else f"{item['multiple']} x Vth_kit"
        lines.append(f"| {item['kit']} | {item['corner']} | {supply} | {item['supply']} | {item['temperature']} |")
    return "\n".join(lines) + "\n"
