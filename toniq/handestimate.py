# ----------------------------------------------------------------------------
# handestimate.py : hand estimate of an inverter's delay sigma
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from toniq import guard, statistics, threshold

LOW, HIGH = 0.67, 1.5        # bounds of measured / estimate


class HandError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """The drawn pull-down device and its figures at the corner."""
    model:      str
    width:      float        # as drawn, metres
    length:     float
    sigma_vth:  float        # of the drawn device, volts
    gm_over_id: float        # at VGS = VDS = the corner supply, 1/V
    sigma_vth_scaled: float  # swept device's, scaled to the drawn W and L by Pelgrom's law, volts

    @property
    def estimate(self):
        return self.gm_over_id * self.sigma_vth


@dataclass(frozen=True)
class HandEstimate:
    cell:       str
    corner:     str
    edge:       str
    point:      str          # label of the stage's point, the smallest slew into the largest load
    samples:    int
    device:     str
    width:      float
    length:     float
    sigma_vth:  float
    gm_over_id: float
    estimate:   float        # gm_over_id x sigma_vth
    measured:   float        # the stage's own sigma of ln(delay) there
    ratio:      float        # measured / estimate
    sigma_vth_scaled: float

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
    """The swept device's mismatch figures, from the threshold record."""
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
    return swept


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def device(workers, made, record):
    """gm/Id x sigma_Vth of the inverter's pull-down device as drawn, the hand estimate of the sigma of
    ln(delay) where the on-current sets the delay.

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

    drawn = pull_down(made)
    flavour, width = drawn.devices[0]
    swept = figures(made, record, flavour.model)
    scaled = swept["sigma_vth"] * math.sqrt(swept["width"] * swept["length"] / (width * flavour.length))

    # Drawn device rather than the swept one scaled, because sky130's mismatch carries width and area
    # terms beyond Pelgrom's law (31.5 mV at 0.65/0.15 um against 24.7 mV scaled from 1 um), while
    # ihp-sg13g2 follows it (13.4 mV either way)
    label = f"{made.cell}_{made.corner.name}"
    tasks = [lambda: threshold.device_sigma(workers.run, drawn, flavour, width, deck_name=f"handestimate_vth_{label}"),
             lambda: threshold.gm_over_id(workers.run, drawn, flavour.model, made.supply,
                                          deck_name=f"handestimate_gm_{label}")]
    try:
        sigma_vth, gm_over_id = guard.each(lambda task: task(), tasks)
    except threshold.ThresholdError as error:
        raise HandError(f"{where}: {error}") from None
    return Device(flavour.model, width, flavour.length, sigma_vth, gm_over_id, scaled)


def held(drawn, delays, cell, corner, edge, point):
    """The stage's own sigma of ln(DELAYS), taken by toniq/statistics.py, against the hand estimate."""
    measured = statistics.sigma_log(delays, what=f"ln(delay) of {cell} {edge} at {point}, {corner}")
    return HandEstimate(cell, corner, edge, point, len(delays), drawn.model, drawn.width, drawn.length,
                        drawn.sigma_vth, drawn.gm_over_id, drawn.estimate, measured, measured / drawn.estimate,
                        drawn.sigma_vth_scaled)


def check(found):
    """A hand estimate whose measured sigma lies within LOW to HIGH times the estimate."""
    if not LOW <= found.ratio <= HIGH:
        raise HandError(f"{found.cell} {found.edge} at {found.point}, {found.corner}: the stage's sigma of ln(delay) "
                        f"is {found.ratio:.3f} x the hand estimate ({found.measured:.4g} measured against "
                        f"{found.estimate:.4g}), outside {LOW} to {HIGH}")
