# ----------------------------------------------------------------------------
# bench.py : one-cell bench and its decks of jobs
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from toniq import function, spice
from toniq.liberty.read import LibertyError
from toniq.spice import SpiceError, number

START = 1e-12
EDGES = ("rise", "fall")


# ----------------------------------------------------------------------------
# Cell set-up
# ----------------------------------------------------------------------------

@dataclass
class Setup:
    kit: object
    corner: object
    header: object
    cell: str
    pins: dict
    steps: int
    drivers: dict
    ports: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)

    @property
    def supply(self):
        return self.corner.supply

    def level(self, value):
        return self.supply if value else 0.0

    def threshold(self, kind, edge):
        return self.header.thresholds[f"{kind}_threshold_pct_{edge}"] / 100 * self.supply

    def ramp(self, slew, edge):
        """Rail-to-rail time of the input edge whose slew is SLEW."""
        return self.drivers[edge].duration(slew)


def setup(kit, corner, header, record, steps, drivers):
    """Everything the decks of one cell need: ports, inputs, outputs, truth tables and the driver waveform
    of each input edge (waveform.Driver by edge)."""
    if sorted(drivers) != sorted(EDGES):
        raise SpiceError(f"{record.name}: driver waveforms for {sorted(drivers)}, not for rise and fall")
    made = Setup(kit, corner, header, record.name, record.pins, steps, dict(drivers))
    made.ports = spice.subckt_ports(kit.netlist, record.name)
    signals = [name for name in made.ports if name not in (kit.power, kit.ground, *kit.bodies)]
    for name in signals:
        pin = record.pins.get(name)
        if pin is None:
            raise SpiceError(f"{record.name}: netlist port {name} is not a pin of the Liberty cell")
        (made.inputs if pin.direction == "input" else made.outputs).append(name)
    for name in made.outputs:
        pin = record.pins[name]
        if not pin.function:
            raise SpiceError(f"{record.name}: output {name} has no function")
        try:
            tree = function.parse(pin.function, pins=made.inputs, cell=record.name)
        except function.FunctionError as error:
            raise LibertyError(f"{kit.liberty}: cell {record.name}, output {name}: function "
                               f"{pin.function!r} does not parse ({error})") from None
        made.tables[name] = function.truth_table(tree, made.inputs)
    return made


def node_of(kit, port):
    if port in kit.bodies:
        return kit.power if kit.bodies[port] == "power" else kit.ground
    return port


def supplies(kit):
    return "\n".join([f"Vpower {kit.power} 0 {{vdd}}", f"Vground {kit.ground} 0 0"])


def instance_ports(made):
    return " ".join(node_of(made.kit, port) for port in made.ports)


def common(made):
    return {
        "models": "\n".join(made.kit.models()),
        "netlist": str(made.kit.netlist),
        "temperature": number(made.corner.temperature),
        "supply": number(made.supply),
        "corner": made.corner.name,
        "cell": made.cell,
        "supplies": supplies(made.kit),
        "ports": instance_ports(made),
    }


# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Drive:
    """What one job sets on the bench: each input's start level, end level and ramp (its rail-to-rail
    time), and each output's load. An input left out stays low and an output left out is unloaded. An input
    that moves follows the bench's shape of its edge.

    The settings are altered on the loaded circuit (alter of each source's PWL vector and each load's
    value), not by alterparam and reset: a reset re-reads the whole circuit with its models, which cost
    about 25 ms a job in sky130 at 0.765 V against 12 ms for the transient itself at 125 steps, and the
    measures came out bit for bit the same (48 jobs of nand4_1 in each kit, nominal and mismatch models).
    """
    inputs: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)

    def lines(self, made, loaded):
        unknown = sorted(set(self.inputs) - set(made.inputs)) + sorted(set(self.loads) - set(loaded))
        if unknown:
            raise SpiceError(f"{made.cell}: a job drives {', '.join(unknown)}, which the bench does not have")
        lines = []
        for pin in made.inputs:
            low, high, ramp = self.inputs.get(pin, (0.0, 0.0, START))
            lines.append(f"alter @Vin_{pin}[pwl] = [ {pwl(made.drivers, low, high, ramp)} ]")
        return lines + [f"alter Cload_{pin} = {number(self.loads.get(pin, 0.0))}" for pin in loaded]


def pwl(drivers, low, high, ramp):
    """PWL pairs of an input held at LOW, then moving to HIGH over RAMP in the shape that DRIVERS (waveform.Driver
    by edge) give its edge."""
    # The edge's end as ngspice summed start and ramp from their printed values, written whole
    end = START + float(number(ramp))
    corners = [(START, low), (end, high)]
    if low != high:
        corners = drivers["rise" if high > low else "fall"].points(START, float(number(ramp)), low, high)
        corners[-1] = (end, high)
    return " ".join([f"0 {number(low)}", *(f"{time!r} {number(level)}" for time, level in corners)])


def held(made, state, pin=None, edge=None, ramp=START):
    """Inputs at the levels of STATE, and PIN ramping from one rail to the other on EDGE."""
    for name, level in state:
        if level not in (0, 1) or isinstance(level, bool):
            raise SpiceError(f"{made.cell}: side input {name} has level {level!r}, not 0 or 1")
    inputs = {name: (made.level(level), made.level(level), START) for name, level in state}
    if pin is not None:
        rising = edge == "rise"
        inputs[pin] = (made.level(not rising), made.level(rising), ramp)
    return inputs


# ----------------------------------------------------------------------------
# Decks of jobs
# ----------------------------------------------------------------------------

def load_line(pin):
    return f"Cload_{pin} {pin} 0 {{load_{pin}}}"


def deck(made, jobs, dut=None, extra=None):
    """One deck of the cell's bench holding every job of JOBS, each with its own tags; all must share the
    bench template. EXTRA fills or replaces template values (the mismatch models and seed of a sample)."""
    if not jobs:
        raise SpiceError(f"{made.cell}: a deck with no job")
    templates = {job.template for job in jobs}
    if len(templates) != 1:
        raise SpiceError(f"{made.cell}: jobs of templates {sorted(templates)} in one deck")
    tags = [job.tag for job in jobs]
    if len(set(tags)) != len(tags):
        raise SpiceError(f"{made.cell}: a job tag is used twice in one deck")

    # Only outputs that a job loads get a capacitor, because a lone one of zero farads leaves its node
    # floating when a test puts a plain capacitor in place of the cell
    loaded = [pin for pin in made.outputs if any(pin in job.loaded() for job in jobs)]
    parameters = [f"low_{pin}=0 high_{pin}=0 ramp_{pin}={number(START)}" for pin in made.inputs]
    parameters += [f"load_{pin}=0" for pin in loaded]
    inputs = [f"Vin_{pin} {pin} 0 PWL(0 {{low_{pin}}} {{start}} {{low_{pin}}} {{start+ramp_{pin}}} {{high_{pin}}})"
              for pin in made.inputs]
    points = []
    for job in jobs:
        points.append("\n".join(line for item in job.control(made)
                                for line in (item.lines(made, loaded) if isinstance(item, Drive) else [item])))
    values = common(made)
    values.update(kind=", ".join(sorted({job.kind for job in jobs})), start=number(START),
                  parameters=" ".join(parameters), inputs="\n".join(inputs),
                  loads="\n".join(load_line(pin) for pin in loaded), dut=dut or f"Xdut {values['ports']} {made.cell}",
                  points="\n\n".join(points))
    values.update(extra or {})
    wanted = [name for job in jobs for name in job.measures()]
    return spice.render(templates.pop(), **values), wanted


def run(workers, made, jobs, name, dut=None, extra=None):
    """Every job of JOBS in one deck; each job's figures, or None where one of its measures failed."""
    with spice.naming(f"{made.cell} at {made.corner.name}, deck {name}"):
        text, wanted = deck(made, jobs, dut, extra)
    result = workers.run(text, made.kit.init_lines(), wanted, name)
    found = {}
    for job in jobs:
        names = job.measures()
        if any(measure in result.failed for measure in names):
            found[job.tag] = None
        else:
            found[job.tag] = job.read(made, {measure: result.measures[measure] for measure in names})
    return found, result
