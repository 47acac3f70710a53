# ----------------------------------------------------------------------------
# characterise.py : nominal delay, slew and capacitance tables
# ----------------------------------------------------------------------------

import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from toniq import arcs as arcs_module
from toniq import function, grid, spice
from toniq.liberty.read import LibertyError
from toniq.spice import SpiceError, number

# Profile keys that shape every table, so tables made under other values are not reused
SHAPING = ("process", "steps_per_window", "refine_relative", "refine_absolute", "max_points", "reference_ramp_load",
           "reference_settle_load")

EXTENSIONS = 3
RAMP_STEPS = 10
FINISH = 0.01             # share of its settled swing that an output has left to go when it is done
GROWTH = 4.0
EXTENSION_FACTOR = 4.0
WINDOW_MARGIN = 3.0
START = 1e-12
EDGES = ("rise", "fall")


# ----------------------------------------------------------------------------
# Worker folders
# ----------------------------------------------------------------------------

class Workers:
    """One run folder for each worker thread, and at most SLOTS ngspice runs at once."""

    def __init__(self, root, slots, cache=None):
        self.root = Path(root)
        self.cache = cache
        self.local = threading.local()
        self.lock = threading.Lock()
        self.slots = threading.Semaphore(slots)
        self.count = 0

    def folder(self):
        if not hasattr(self.local, "folder"):
            with self.lock:
                self.local.folder = self.root / f"w{self.count}"
                self.count += 1
        return self.local.folder

    def run(self, text, init_lines, wanted, name):
        with self.slots:
            return spice.run(text, self.folder(), init_lines, wanted=wanted, cache=self.cache, name=name)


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
        return slew * self.header.ramp_per_slew(edge)


def setup(kit, corner, header, record, steps):
    """Everything the decks of one cell need: ports, inputs, outputs and truth tables."""
    made = Setup(kit, corner, header, record.name, record.pins, steps)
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
# Timing edges
# ----------------------------------------------------------------------------

@dataclass
class Edge:
    """One output edge of one arc over all its side states; the unit a refinement works on."""
    made: Setup
    arc: object
    edge: str
    measured: dict = field(default_factory=dict)
    pilot: dict = field(default_factory=dict)
    reference: float = 0.0
    reference_load: float = 0.0
    last_deck: Path = None

    @property
    def states(self):
        return self.arc.side_states

    def input_edge(self, state):
        if self.arc.state_sense(state) == "positive_unate":
            return self.edge
        return "fall" if self.edge == "rise" else "rise"

    def estimate(self, slew, load):
        """Expected output time (delay plus transition) at a point, for sizing its window.

        Measured points give a least-squares plane in slew and load, which is what NLDM tables
        nearly are. With fewer than three points the nearest one is scaled by load, and with
        none the corner's reference inverter stands in, scaled and with a margin.
        """
        known = {**self.pilot, **self.measured}
        if not known:
            return self.reference * max(1.0, load / self.reference_load) * EXTENSION_FACTOR
        times = {point: max(abs(figures[index]) + figures[index + 1] for index in range(0, len(figures), 2))
                 for point, figures in known.items()}
        if len(times) >= 3:
            rows = np.array([[1.0, point[0], point[1]] for point in times])
            solution, *_ = np.linalg.lstsq(rows, np.array(list(times.values())), rcond=None)
            fitted = float(solution @ np.array([1.0, slew, load]))
            return max(fitted, min(times.values()))
        nearest = min(times, key=lambda point: math.hypot(math.log(point[0] / slew), math.log(point[1] / load)))
        return times[nearest] * max(1.0, load / nearest[1])

    def window(self, slew, load, stretch):
        """End of the run and its time step: the step counts steps over the output's time alone.

        Counting them over the whole window let a long input ramp coarsen the step, so that
        sky130 inv_8's fall transition at 0.61 V and -40 C (slew 3.2 us, ramp in a 27 us window)
        moved 0.83 % when the count was doubled from 250.
        """
        ramp = max(self.made.ramp(slew, edge) for edge in EDGES)
        output_time = WINDOW_MARGIN * self.estimate(slew, load) * stretch
        return START + ramp + output_time, output_time / self.made.steps

    def deck(self, jobs):
        """A deck running every (state, point, window) of JOBS, with measures named by job."""
        made = self.made
        side = [pin for pin in made.inputs if pin != self.arc.related]
        parameters = " ".join(f"level_{pin}=0" for pin in side)
        stimulus = [f".param start={number(START)} low=0 high={number(made.supply)} {parameters}".rstrip()]
        stimulus += [f"Vside_{pin} {pin} 0 {{level_{pin}}}" for pin in side]
        stimulus.append(f"Vrelated {self.arc.related} 0 PWL(0 {{low}} {{start}} {{low}} {{start+ramp}} {{high}})")
        points, wanted = [], []
        for tag, state, slew, load, (stop, step) in jobs:
            levels = dict(state)
            rising = self.input_edge(state) == "rise"
            lines = [f"alterparam level_{pin}={number(made.level(levels[pin]))}" for pin in side]
            lines += [f"alterparam low={number(made.level(not rising))}", f"alterparam high={number(made.level(rising))}",
                      f"alterparam ramp={number(made.ramp(slew, self.input_edge(state)))}",
                      f"alterparam load={number(load)}", "reset",
                      f"tran {number(step)} {number(stop)} 0 {number(step)}"]
            output, related = self.arc.output, self.arc.related
            input_edge = self.input_edge(state)
            lines.append(f"meas tran delay_{tag} trig v({related}) val={number(made.threshold('input', input_edge))} "
                         f"{input_edge}=1 targ v({output}) val={number(made.threshold('output', self.edge))} {self.edge}=1")
            first, second = ("slew_lower", "slew_upper") if self.edge == "rise" else ("slew_upper", "slew_lower")
            lines.append(f"meas tran transition_{tag} trig v({output}) val={number(made.threshold(first, self.edge))} "
                         f"{self.edge}=1 targ v({output}) val={number(made.threshold(second, self.edge))} {self.edge}=1")
            points.append("\n".join(lines))
            wanted += [f"delay_{tag}", f"transition_{tag}"]
        text = spice.render("arc", **common(made), related=self.arc.related, output=self.arc.output, edge=self.edge,
                            first_ramp=number(made.ramp(jobs[0][2], "rise")), first_load=number(jobs[0][3]),
                            stimulus="\n".join(stimulus), points="\n\n".join(points))
        return text, wanted

    def measure(self, workers, points):
        """Delay and transition of every side state at POINTS; a measure that never triggers stops the run.

        The first call on an edge runs the corners of its points once in loose windows, so
        that every later window, these corners' included, is sized from a measured plane.
        """
        if not self.measured and not self.pilot:
            slews, loads = sorted({point[0] for point in points}), sorted({point[1] for point in points})
            corners = sorted({(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])})
            self.pilot = dict(zip(corners, self.run_points(workers, corners)))
        figures = self.run_points(workers, points)
        self.measured.update(zip(points, figures))
        return figures

    def run_points(self, workers, points):
        made = self.made
        pending = {(index, position): 1.0 for index in range(len(self.states)) for position in range(len(points))}
        found = {}
        for attempt in range(EXTENSIONS + 1):
            jobs = []
            for (index, position), stretch in pending.items():
                slew, load = points[position]
                jobs.append((f"{index}_{position}", self.states[index], slew, load, self.window(slew, load, stretch)))
            text, wanted = self.deck(jobs)
            name = f"{made.cell}_{self.arc.related}_{self.arc.output}_{self.edge}"
            result = workers.run(text, made.kit.init_lines(), wanted, name)
            self.last_deck = result.deck
            for key in list(pending):
                tag = f"{key[0]}_{key[1]}"
                if f"delay_{tag}" in result.failed or f"transition_{tag}" in result.failed:
                    pending[key] *= EXTENSION_FACTOR
                    continue
                derate = made.header.slew_derate_from_library
                found[key] = (result.measures[f"delay_{tag}"], result.measures[f"transition_{tag}"] / derate)
                del pending[key]
            if not pending:
                break
        if pending:
            missing = ", ".join(f"state {key[0]} point {points[key[1]]}" for key in sorted(pending))
            raise SpiceError(f"{made.cell} {self.arc.related}->{self.arc.output} {self.edge}: measure did not trigger "
                             f"after {EXTENSIONS} window extensions at {missing}; deck {result.deck}")
        return [np.array([value for index in range(len(self.states)) for value in found[index, position]])
                for position in range(len(points))]


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Switching:
    """Side levels under which a pin moves an output, that output, and whether it inverts."""
    levels: dict
    output: str = None
    inverting: bool = False


def switching(made, pin):
    """The pin's first arc, so that the output swings during the capacitance run."""
    for output in made.outputs:
        for arc in arcs_module.combinational_arcs(made.inputs, output, made.tables[output]):
            if arc.related == pin:
                state = arc.side_states[0]
                return Switching(dict(state), output, arc.state_sense(state) == "negative_unate")
    return Switching({})


def capacitance_deck(made, pin, ramps, stops, dut=None, switched=None, finish=False):
    """Charge into PIN over a rising and a falling ramp, each edge with its ramp and window.

    With FINISH the deck only finds when the switched output has 1 % of its settled swing left
    to go. The time step is bounded by a tenth of the ramp as well as by the window, because a
    step longer than the ramp leaves trapezoidal ringing on the source current, which moved
    the integrated charge by 30 % from one half of the window to the other at 0.76 V in sky130.
    """
    switched = switched or Switching({})
    side = [other for other in made.inputs if other != pin]
    stimulus = "\n".join(f"Vside_{other} {other} 0 {number(made.level(switched.levels.get(other, 0)))}"
                         for other in side)
    points, wanted = [], []
    for edge in EDGES:
        rising = edge == "rise"
        stop = stops[edge]
        step = min(stop / made.steps, ramps[edge] / RAMP_STEPS)
        lines = [f"alterparam ramp={number(ramps[edge])}", f"alterparam low={number(made.level(not rising))}",
                 f"alterparam high={number(made.level(rising))}", "reset",
                 f"tran {number(step)} {number(stop)} 0 {number(step)}"]
        if finish:
            # Settled output at the start and end levels of the input, then the crossing that
            # leaves 1 % of that swing to go; ngspice variables carry the target across plots.
            output = switched.output
            start, end = made.level(not rising), made.level(rising)
            lines = [f"alterparam low={number(start)}", f"alterparam high={number(start)}", "reset", "op",
                     f"let start_{edge} = v({output})", f"print start_{edge}", f"set started_{edge} = \"$&start_{edge}\"",
                     f"alterparam low={number(end)}", f"alterparam high={number(end)}", "reset", "op",
                     f"let end_{edge} = v({output})", f"print end_{edge}",
                     f"let target_{edge} = end_{edge} + {number(FINISH)} * ($started_{edge} - end_{edge})",
                     f"set aim_{edge} = \"$&target_{edge}\""] + lines
            output_rises = rising != switched.inverting
            lines.append(f"meas tran finish_{edge} when v({output})=$aim_{edge} {'rise' if output_rises else 'fall'}=1")
            wanted += [f"start_{edge}", f"end_{edge}", f"finish_{edge}"]
        else:
            lines.append(f"meas tran charge_{edge} integ i(Vpin) from=0 to={number(stop)}")
            wanted.append(f"charge_{edge}")
        points.append("\n".join(lines))
    values = common(made)
    values.update(pin=pin, ramp=number(ramps[EDGES[0]]), start=number(START), stimulus=stimulus,
                  dut=dut or f"Xdut {values['ports']} {made.cell}", points="\n\n".join(points))
    return spice.render("capacitance", **values), wanted


def capacitance(workers, made, pin, ramp, settle, dut=None, switched=None):
    """Rise and fall capacitance of an input as charge over swing on the source that drives it.

    RAMP is one time for both edges or a time for each edge. The charge is integrated until
    the ramp has ended and the switched output has 1 % of its settled swing left to go,
    because the output's swing couples back through the gate and lands late. The settled
    levels come from the DC operating points at the input's two levels, not from the rails,
    because at 0.31 V and 125 C sg13g2 nand4_1 settles 1.7 % of the supply above ground. A
    first run finds that time, in a window stretched until it does. The charge that keeps
    flowing after it is left out: at low supply internal nodes settle by subthreshold leakage
    for microseconds, which no driver sees during its edge.
    """
    name = f"{made.cell}_{pin}_capacitance"
    ramps = dict(ramp) if isinstance(ramp, dict) else dict.fromkeys(EDGES, ramp)
    ends = {edge: START + ramps[edge] for edge in EDGES}
    stops = {edge: ends[edge] + settle for edge in EDGES}
    if switched and switched.output:
        for _ in range(EXTENSIONS + 1):
            text, wanted = capacitance_deck(made, pin, ramps, stops, dut, switched, finish=True)
            result = workers.run(text, made.kit.init_lines(), wanted, f"{name}_finish")
            for edge in EDGES:
                swing = abs(result.measures[f"end_{edge}"] - result.measures[f"start_{edge}"])
                if swing < 0.5 * made.supply:
                    raise SpiceError(f"{made.cell} pin {pin}: output {switched.output} settles only {swing:.3g} V "
                                     f"apart at the input's two levels ({edge}), so it does not switch; "
                                     f"deck {result.deck}")
            if not result.failed:
                break
            stops = {edge: ends[edge] + (stop - ends[edge]) * EXTENSION_FACTOR for edge, stop in stops.items()}
        else:
            raise SpiceError(f"{made.cell} pin {pin}: output {switched.output} did not come within 1 % of its "
                             f"settled level after {EXTENSIONS} window extensions; deck {result.deck}")
        stops = {edge: max(ends[edge], result.measures[f"finish_{edge}"]) for edge in EDGES}

    text, wanted = capacitance_deck(made, pin, ramps, stops, dut, switched)
    result = workers.run(text, made.kit.init_lines(), wanted, name)
    if result.failed:
        raise SpiceError(f"{made.cell} pin {pin}: capacitance measure failed in {result.deck}")
    return {edge: abs(result.measures[f"charge_{edge}"]) / made.supply for edge in EDGES}


# ----------------------------------------------------------------------------
# Corner reference
# ----------------------------------------------------------------------------

def on_current(workers, inverter):
    """The weaker of inv_1's pull-up and pull-down currents with its output held at half supply."""
    values = common(inverter)
    text = spice.render("drive", **values, input=inverter.inputs[0], output=inverter.outputs[0])
    result = workers.run(text, inverter.kit.init_lines(), ["pull_up", "pull_down"], f"{inverter.cell}_drive")
    currents = [result.measures.get(name) for name in ("pull_up", "pull_down")]
    if result.failed or not all(isinstance(value, float) and value > 0 for value in currents):
        raise SpiceError(f"{inverter.cell} at {inverter.corner.name}: on-currents {currents} are not both above "
                         f"zero; deck {result.deck}")
    return min(currents)


def reference(workers, inverter, ramp_load, settle_load):
    """C1, and inv_1's output slews driving C1 and 32 x C1, which set every grid at the corner.

    The first runs know no time scale yet. Their ramp and settling time are the times that
    the inverter's weaker on-current takes to swing RAMP_LOAD and SETTLE_LOAD through the
    supply, which spans five decades from 1.8 V at 27 C to 0.61 V at -40 C in sky130.
    C1 is measured with that ramp, not at a slew of the axes, because the axes are made from C1.
    """
    current = on_current(workers, inverter)
    ramp = ramp_load * inverter.supply / current
    settle = settle_load * inverter.supply / current
    pin = inverter.inputs[0]
    caps = capacitance(workers, inverter, pin, ramp, settle, switched=switching(inverter, pin))
    c1 = 0.5 * (caps["rise"] + caps["fall"])
    arc = arcs_module.combinational_arcs(inverter.inputs, inverter.outputs[0], inverter.tables[inverter.outputs[0]])[0]
    edges = [Edge(inverter, arc, edge, reference=settle, reference_load=c1) for edge in EDGES]

    # Input slew equal to the inverter's own output slew at C1, by a few fixed-point steps
    slew = ramp / inverter.header.ramp_per_slew("rise")
    for _ in range(4):
        figures = [edge.measure(workers, [(slew, c1)])[0] for edge in edges]
        slew = 0.5 * (figures[0][1] + figures[1][1])
    low = min(figure[1] for figure in figures)
    delay = max(abs(figure[0]) + figure[1] for figure in figures)
    figures = [edge.measure(workers, [(low, 32 * c1)])[0] for edge in edges]
    high = max(figure[1] for figure in figures)

    # A transition grows about in step with the whole load, so one that barely moves from
    # C1 to 32 x C1 means the deck never loaded the output. Each edge is held to its own
    # growth at one input slew, because at low supply the rise and fall transitions differ
    # by up to 118 times at C1 alone.
    for edge, loaded in zip(edges, figures):
        unloaded = edge.measure(workers, [(low, c1)])[0]
        if loaded[1] < GROWTH * unloaded[1]:
            raise SpiceError(f"{inverter.cell} at {inverter.corner.name}: {edge.edge} transition {loaded[1]:.3g} s "
                             f"at 32 x C1 is less than {GROWTH:g} x its {unloaded[1]:.3g} s at C1, so the load is "
                             f"not on the output; deck {edge.last_deck}")
    return {"c1": c1, "slew_low": low, "slew_high": high, "reference_time": delay,
            "inverter_capacitance": caps, "on_current": current, "first_ramp": ramp, "first_settle": settle}


# ----------------------------------------------------------------------------
# Cell tables
# ----------------------------------------------------------------------------

def axes(made, corner_reference):
    """Start axes of a cell: loads from C1 to 32 x C1 x drive, slews from the inverter's."""
    try:
        loads = grid.load_axis(corner_reference["c1"], grid.drive_of(made.cell))
        slews = grid.slew_axis(corner_reference["slew_low"], corner_reference["slew_high"])
    except ValueError as error:
        raise SpiceError(f"{made.cell} at {made.corner.name}: no axes from the corner's reference "
                         f"(C1 {corner_reference['c1']:.4g} F, slews {corner_reference['slew_low']:.4g} to "
                         f"{corner_reference['slew_high']:.4g} s): {error}") from None
    return slews, loads


def middle_slew(slews):
    """The middle point of a slew axis, the lower of the two middle points on an even count."""
    return float(slews[(len(slews) - 1) // 2])


def cell_tables(workers, made, corner_reference, limits=None, progress=None):
    """Every arc of a cell: side states, refined tables and input capacitances, as plain data."""
    limits = limits or {}
    slews, loads = axes(made, corner_reference)
    record = {"cell": made.cell, "corner": made.corner.name, "inputs": made.inputs, "outputs": made.outputs,
              "functions": {name: made.pins[name].function for name in made.outputs}, "pins": {}, "arcs": []}

    # Capacitance at the middle slew
    # The charge that lands within the window grows with the ramp (sg13g2 nand4_1 pin B falling
    # at 0.305 V and -40 C reads 2.87 fF at the smallest and middle slews, 2.95 fF at the
    # largest). The middle slew stands for the axis, and the record names it.
    slew = middle_slew(slews)
    ramps = {edge: made.ramp(slew, edge) for edge in EDGES}
    settle = WINDOW_MARGIN * corner_reference["reference_time"]
    record["capacitance_slew"] = slew
    for pin in made.inputs:
        record["pins"][pin] = capacitance(workers, made, pin, ramps, settle, switched=switching(made, pin))
    entries, edges = [], []
    for output in made.outputs:
        for arc in arcs_module.combinational_arcs(made.inputs, output, made.tables[output]):
            entries.append({"related": arc.related, "output": output, "sense": arc.sense,
                            "timing_type": arc.timing_type, "edges": {},
                            "states": [[list(pair) for pair in state] for state in arc.side_states]})
            edges += [(entries[-1], Edge(made, arc, name, reference=corner_reference["reference_time"],
                                         reference_load=corner_reference["c1"])) for name in EDGES]

    if progress:
        progress.plan(len(edges), "arc edges")

    def refine(edge):
        refined = grid.refine(slews, loads, lambda points: edge.measure(workers, points),
                              relative=limits.get("relative", 0.025), absolute=limits.get("absolute", 1e-12),
                              max_points=limits.get("max_points", 12))
        if progress:
            progress.step()
        return refined

    # One thread for each edge, so that every core stays busy on wide cells
    with ThreadPoolExecutor(max_workers=len(edges)) as pool:
        results = list(pool.map(refine, [edge for _, edge in edges]))
    for (entry, edge), refined in zip(edges, results):
        entry["edges"][edge.edge] = {
            "slews": list(map(float, refined.slews)), "loads": list(map(float, refined.loads)),
            "delay": refined.values[:, :, 0::2].transpose(2, 0, 1).tolist(),
            "transition": refined.values[:, :, 1::2].transpose(2, 0, 1).tolist(),
            "unresolved": list(refined.unresolved)}
    record["arcs"] = entries
    return record




# ----------------------------------------------------------------------------
# Refinement left open
# ----------------------------------------------------------------------------

_UNRESOLVED = re.compile(r": error ([0-9.eE+-]+) x tolerance\b")


def unresolved(records):
    """Grid cells still above the refinement rule: their count and the worst, as (ratio, cell, arc, entry)."""
    found = []
    for record in records:
        for arc in record["arcs"]:
            for edge_name, edge in arc["edges"].items():
                for entry in edge.get("unresolved", []):
                    ratio = _UNRESOLVED.search(entry) if isinstance(entry, str) else None
                    if ratio is None:
                        raise ValueError(f"{record['cell']} {arc['related']}->{arc['output']} {edge_name}: "
                                         f"unresolved entry {entry!r} gives no error")
                    found.append((float(ratio[1]), record["cell"],
                                  f"{arc['related']}->{arc['output']} {edge_name}", entry))
    return len(found), max(found, default=None)


# ----------------------------------------------------------------------------
# Stored records
# ----------------------------------------------------------------------------

SENSES = ("positive_unate", "negative_unate", "non_unate")


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def _axis(values):
    return (isinstance(values, list) and len(values) >= 2 and all(map(_positive, values))
            and all(low < high for low, high in zip(values, values[1:])))


def _table(values, shape, positive):
    array = np.asarray(values, dtype=object)
    if array.shape != shape:
        return False
    numbers = list(array.ravel())
    finite = all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                 for value in numbers)
    return finite and (not positive or all(value > 0 for value in numbers))


def check_reference(data):
    """A corner reference as stored: C1, both slews in order and the reference time, all positive."""
    if not isinstance(data, dict):
        raise ValueError("not a corner reference")
    for key in ("c1", "slew_low", "slew_high", "reference_time"):
        if not _positive(data.get(key)):
            raise ValueError(f"{key} is {data.get(key)!r}, not a positive number")
    if not data["slew_low"] < data["slew_high"]:
        raise ValueError(f"slew_low {data['slew_low']} is not below slew_high {data['slew_high']}")


def check_record(record):
    """A cell record as stored, whole enough for the Liberty writer; what is wrong is named."""
    if not isinstance(record, dict):
        raise ValueError("not a cell record")
    for key, kind in (("cell", str), ("inputs", list), ("outputs", list), ("functions", dict), ("pins", dict),
                      ("arcs", list)):
        if not isinstance(record.get(key), kind):
            raise ValueError(f"{key} is missing or not a {kind.__name__}")
    if not _positive(record.get("capacitance_slew")):
        raise ValueError(f"capacitance_slew is {record.get('capacitance_slew')!r}, not a positive number")
    for pin in record["inputs"]:
        caps = record["pins"].get(pin)
        if not isinstance(caps, dict) or not all(_positive(caps.get(edge)) for edge in EDGES):
            raise ValueError(f"input {pin} has no positive rise and fall capacitance")
    for arc in record["arcs"]:
        where = f"arc {arc.get('related')}->{arc.get('output')}" if isinstance(arc, dict) else "an arc"
        if (not isinstance(arc, dict) or arc.get("related") not in record["inputs"]
                or arc.get("output") not in record["outputs"] or arc.get("sense") not in SENSES
                or not isinstance(arc.get("states"), list) or not arc["states"]
                or not isinstance(arc.get("edges"), dict) or set(arc["edges"]) != set(EDGES)):
            raise ValueError(f"{where}: pins, sense, states or edges are not those of a stored arc")
        for name, edge in arc["edges"].items():
            if not isinstance(edge, dict) or not _axis(edge.get("slews")) or not _axis(edge.get("loads")):
                raise ValueError(f"{where} {name}: an axis is not rising positive numbers")
            shape = (len(arc["states"]), len(edge["slews"]), len(edge["loads"]))
            if not _table(edge.get("delay"), shape, positive=False):
                raise ValueError(f"{where} {name}: delay is not {shape[1]} x {shape[2]} finite numbers for each "
                                 f"of {shape[0]} states")
            if not _table(edge.get("transition"), shape, positive=True):
                raise ValueError(f"{where} {name}: transition is not {shape[1]} x {shape[2]} positive numbers for "
                                 f"each of {shape[0]} states")
            entries = edge.get("unresolved")
            if not isinstance(entries, list) or not all(isinstance(entry, str) and _UNRESOLVED.search(entry)
                                                        for entry in entries):
                raise ValueError(f"{where} {name}: unresolved is not a list of grid cells with their error")
