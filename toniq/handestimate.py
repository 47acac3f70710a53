# ----------------------------------------------------------------------------
# handestimate.py : hand estimate of an inverter's delay sigma
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from toniq import bench, guard, spice, statistics, threshold, window
from toniq.spice import number

LOW, HIGH = 0.67, 1.5        # bounds of measured / estimate
EDGE      = 1e-12            # input edge, seconds
SAMPLES   = 100
SEED      = 10001


class HandError(RuntimeError):
    pass


@dataclass(frozen=True)
class HandEstimate:
    cell: str
    corner: str
    samples: int
    seed: int
    device: str
    width: float             # pull-down device as drawn, metres
    length: float
    sigma_vth: float         # of the drawn device, volts
    gm_over_id: float        # of the drawn device, 1/V
    estimate: float          # gm_over_id x sigma_vth
    measured: float          # sigma of ln(delay) over the samples
    ratio: float             # measured / estimate
    deck: str
    sigma_vth_scaled: float = None   # swept device's, scaled to the drawn W and L by Pelgrom's law, volts

    def to_json(self):
        return asdict(self)


# ----------------------------------------------------------------------------
# Pull-down device
# ----------------------------------------------------------------------------

def cell_devices(netlist, cell):
    """Transistor cards of one subcircuit as (name, nodes, parameters)."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise HandError(f"netlist {netlist} cannot be read ({error.strerror or error})") from None
    text = re.sub(r"\s*=\s*", "=", re.sub(r"\n\+", " ", text))
    found, inside = [], False
    for words in map(str.split, text.splitlines()):
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            if inside:
                return found
        elif inside and keyword[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) == 5 and threshold.polarity(nodes[-1]):
                found.append((words[0], nodes, parameters))
    raise HandError(f"netlist {netlist} has no subcircuit {cell}")


def pull_down(made):
    """A threshold bench of the one n-channel device with the cell's output on a diffusion, as drawn.

    Either diffusion counts, because sky130 lists the output in the source place (X0 VGND A Y VNB).
    A multiplier m widens the device.
    """
    kit = made.kit
    if len(made.outputs) != 1:
        raise HandError(f"{made.cell}: {len(made.outputs)} outputs, the hand estimate needs one")
    output = made.outputs[0]
    devices = [(name, nodes, parameters) for name, nodes, parameters in cell_devices(kit.netlist, made.cell)
               if threshold.polarity(nodes[-1]) == "n" and output in (nodes[0], nodes[2])]
    if len(devices) != 1:
        listed = ", ".join(f"{name} ({nodes[-1]})" for name, nodes, _ in devices) or "none"
        raise HandError(f"{made.cell}: {len(devices)} n-channel devices have output {output} on a diffusion "
                        f"({listed}), the hand estimate needs exactly one")

    name, nodes, parameters = devices[0]
    where = f"{kit.netlist}, cell {made.cell}, device {name}"
    if "w" not in parameters or "l" not in parameters:
        raise HandError(f"{where}: no w= or l=")
    try:
        scale = threshold.model_scale(threshold.model_texts(kit.models()))
        width, length = (threshold.value_of(parameters[key], where) * scale for key in ("w", "l"))
        multiplier = threshold.value_of(parameters.get("m", parameters.get("mult", "1")), where)
    except threshold.ThresholdError as error:
        raise HandError(str(error)) from None
    width *= multiplier
    flavour = threshold.Flavour(nodes[-1], "n", name[0].upper(), length, width, 1)
    return threshold.Bench(kit, ((flavour, width),), scale, kit.nominal_supply)


# ----------------------------------------------------------------------------
# Figures from the threshold record
# ----------------------------------------------------------------------------

def figures(made, record, model):
    """The swept device's mismatch figures and its threshold at the corner supply, from the threshold record."""
    where = f"{made.cell} at {made.corner.name}"
    if not isinstance(record, dict) or "mismatch" not in record:
        raise HandError(f"{where}: the threshold record of {made.kit.name} holds no mismatch figures")
    if record["mismatch"] is None:
        note = record.get("mismatch_note") or "no reason given"
        raise HandError(f"{where}: sigma of Vth is not measured in {made.kit.name} ({note}), so there is no hand "
                        "estimate")
    swept = record["mismatch"].get(model)
    if not isinstance(swept, dict):
        raise HandError(f"{where}: the threshold record of {made.kit.name} has no mismatch figures of {model}")
    for key in ("sigma_vth", "width", "length"):
        if not threshold.positive(swept.get(key)):
            raise HandError(f"{where}: the threshold record of {made.kit.name} gives {model} a {key} of "
                            f"{swept.get(key)!r}, not a positive number")
    supply = threshold.volts(made.supply)
    row = next((row for row in record.get("flavours", []) if row.get("model") == model), None)
    if row is None:
        raise HandError(f"{where}: the threshold record of {made.kit.name} has no flavour {model}")
    degrees = threshold.degrees(threshold.REFERENCE_TEMPERATURE)
    level = row.get("at_supply", {}).get(supply, {}).get(degrees)
    if level is None:
        level = row.get("threshold", {}).get(degrees)
    if not threshold.positive(level):
        raise HandError(f"{where}: the threshold record of {made.kit.name} has no threshold of {model} at {degrees} C")
    return swept, level


# ----------------------------------------------------------------------------
# Sample deck
# ----------------------------------------------------------------------------

def deck(made, load, samples, seed, stop, step):
    """SAMPLES instances of the cell, each with its own load, on one input edge of EDGE."""
    kit = made.kit
    port_of = {made.inputs[0]: "input"}
    instances, measures, names = [], [], []
    rising, falling = (number(made.threshold(kind, edge)) for kind, edge in (("input", "rise"), ("output", "fall")))
    for sample in range(samples):
        port_of[made.outputs[0]] = f"out{sample}"
        nodes = " ".join(port_of.get(port, bench.node_of(kit, port)) for port in made.ports)
        instances += [f"Xsample{sample} {nodes} {made.cell}", f"Cload{sample} out{sample} 0 {number(load)}"]
        measures.append(f"meas tran delay{sample} trig v(input) val={rising} rise=1 "
                        f"targ v(out{sample}) val={falling} fall=1")
        names.append(f"delay{sample}")
    text = spice.render("handestimate", cell=made.cell, corner=made.corner.name, samples=str(samples), seed=str(seed),
                        models="\n".join(kit.models(mismatch=True)), netlist=str(kit.netlist),
                        temperature=number(made.corner.temperature), supply=number(made.supply),
                        supplies=bench.supplies(kit), start=number(bench.START), end=number(bench.START + EDGE),
                        instances="\n".join(instances), step=number(step), stop=number(stop),
                        measures="\n".join(measures))
    return text, names


# ----------------------------------------------------------------------------
# Estimate and measurement
# ----------------------------------------------------------------------------

def measure(workers, made, load, record, samples=SAMPLES, seed=SEED):
    """sigma of ln(delay) of the cell's falling output over SAMPLES mismatch samples, against
    gm/Id x sigma_Vth of its pull-down device as drawn.

    sigma_Vth comes from a mismatch sweep of the drawn device itself (threshold.SAMPLES instances
    under threshold.SEED at the nominal drain), and gm/Id from its nominal device at VGS = VDS = the
    corner supply, both at 27 C, so only a corner at 27 C is estimated. The swept device's sigma_Vth
    scaled by Pelgrom's law is kept beside it for the report.
    """
    where = f"{made.cell} at {made.corner.name}"
    if not made.kit.mismatch_section:
        raise HandError(f"{where}: sigma of Vth is not measured in {made.kit.name} ({threshold.NO_MISMATCH}), so "
                        "there is no hand estimate")
    if made.corner.temperature != threshold.REFERENCE_TEMPERATURE:
        raise HandError(f"{where}: sigma_Vth and gm/Id are taken at {threshold.REFERENCE_TEMPERATURE} C only")
    if len(made.inputs) != 1 or len(made.outputs) != 1 or made.tables[made.outputs[0]] != 0b01:
        raise HandError(f"{where}: not an inverter, the hand estimate needs one input and an output that is its "
                        "inverse")
    if not threshold.positive(load):
        raise HandError(f"{where}: load {load!r} is not a positive capacitance")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise HandError(f"{where}: {samples!r} samples, at least 2 are needed for a sigma")

    drawn = pull_down(made)
    flavour, width = drawn.devices[0]
    swept, level = figures(made, record, flavour.model)
    scaled = swept["sigma_vth"] * math.sqrt(swept["width"] * swept["length"] / (width * flavour.length))

    # Drawn device rather than the swept one scaled, because sky130's mismatch carries width and area
    # terms beyond Pelgrom's law (31.5 mV at 0.65/0.15 um against 24.7 mV scaled from 1 um), while
    # ihp-sg13g2 follows it (13.4 mV either way)
    label = f"{made.cell}_{made.corner.name}"
    def sigma_vth_of():
        return threshold.device_sigma(workers.run, drawn, flavour, width, deck_name=f"handestimate_vth_{label}")

    def delays_of():
        gm_over_id = threshold.gm_over_id(workers.run, drawn, flavour.model, made.supply,
                                          deck_name=f"handestimate_gm_{label}")
        return gm_over_id, sample_delays(workers, made, load, samples, seed, width, flavour.length, gm_over_id,
                                         level)

    try:
        sigma_vth, (gm_over_id, (delays, deck_path)) = guard.each(lambda task: task(), [sigma_vth_of, delays_of])
    except threshold.ThresholdError as error:
        raise HandError(f"{where}: {error}") from None

    estimate = gm_over_id * sigma_vth
    measured = statistics.sigma_log(delays, what=f"ln(delay) of {where}")
    return HandEstimate(made.cell, made.corner.name, samples, seed, flavour.model, width, flavour.length, sigma_vth,
                        gm_over_id, estimate, measured, measured / estimate, str(deck_path), scaled)


def sample_delays(workers, made, load, samples, seed, width, length, gm_over_id, level):
    """Falling delays of every sample, from a window stretched by count while a measure fails.

    The first window comes from a rough on-current, the criterion current grown by gm/Id over the
    drive above threshold.
    """
    current = threshold.criterion(width, length) * math.exp(gm_over_id * (made.supply - level))
    expected = load * made.supply / current

    def attempt(batch):
        output_time = window.output_time(expected, batch["deck"])
        with spice.naming(f"{made.cell} at {made.corner.name}, hand estimate deck"):
            text, names = deck(made, load, samples, seed, bench.START + EDGE + output_time, output_time / made.steps)
        result = workers.run(text, made.kit.init_lines(), names, f"handestimate_{made.cell}_{made.corner.name}")
        missed = [name for name in names if name in result.failed or name not in result.measures]
        return {"deck": None if missed else [result.measures[name] for name in names]}, (result, len(missed))

    found, pending, (result, missed) = window.stretched({"deck": 1.0}, attempt)
    if pending:
        raise HandError(f"{made.cell} at {made.corner.name}: {missed} of {samples} delay measures did not trigger "
                        f"after {window.EXTENSIONS} window extensions; deck {result.deck}")
    return found["deck"], result.deck


def check(found):
    """A hand estimate whose measured sigma lies within LOW to HIGH times the estimate."""
    if not LOW <= found.ratio <= HIGH:
        raise HandError(f"{found.cell} at {found.corner}: sigma of ln(delay) is {found.ratio:.3f} x the hand "
                        f"estimate ({found.measured:.4g} measured against {found.estimate:.4g}), outside {LOW} to "
                        f"{HIGH}; deck {found.deck}")
