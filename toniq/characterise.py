# ----------------------------------------------------------------------------
# characterise.py : nominal delay, slew and capacitance tables
# ----------------------------------------------------------------------------

import math
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from toniq import arcs as arcs_module
from toniq import bench, grid, guard, jobs, spice, waveform, window
from toniq.layout import reference_path, table_path
from toniq.bench import EDGES, START, Setup, common, setup
from toniq.liberty import model
from toniq.tables import bilinear
from toniq.spice import SpiceError, number

# Profile keys that shape every table, so tables made under other values are not reused
SHAPING = ("process", "steps_per_window", "corner_steps", "cell_steps", "refine_relative", "refine_absolute",
           "max_points", "reference_ramp_load", "reference_settle_load")

GROWTH = 4.0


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
        """One deck; a failure stops every other run of the pool, and a run queued after it never starts."""
        with self.slots:
            if guard.stopped():
                raise SpiceError(f"deck {name} not started: the run was stopped")
            try:
                return spice.run(text, self.folder(), init_lines, wanted=wanted, cache=self.cache, name=name)
            except BaseException as error:
                guard.fail(error)
                raise


# ----------------------------------------------------------------------------
# Timing edges
# ----------------------------------------------------------------------------

@dataclass
class Edge:
    """One output edge of one arc over all its side states; the unit a refinement works on.

    MEASURED and PILOT hold, for each point, one ArcFigures for each side state.
    """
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

        A point already run takes its own time. Otherwise the largest full grid of points already run is
        interpolated bilinearly, as the table itself will be: a least-squares plane through the four
        corners put sky130 inv_1's fall at 0.612 V and -40 C at 6.7 times its output time at the smallest
        slew into the largest load, which coarsened the step there sevenfold. With no full grid the nearest
        point is scaled by load, and with no point the corner's reference inverter stands in, scaled and
        with a margin.
        """
        known = {**self.pilot, **self.measured}
        if not known:
            return self.reference * max(1.0, load / self.reference_load) * window.FACTOR
        times = {point: max(abs(state.delay) + state.transition for state in states) for point, states in known.items()}
        if (slew, load) in times:
            return times[slew, load]
        grid = full_grid(times)
        if grid is not None:
            slews, loads, values = grid
            return max(bilinear(slews, loads, values, slew, load), min(times.values()))
        nearest = min(times, key=lambda point: math.hypot(math.log(point[0] / slew), math.log(point[1] / load)))
        return times[nearest] * max(1.0, load / nearest[1])

    def window(self, slew, load, stretch):
        """End of the run and its time step."""
        ramp = max(self.made.ramp(slew, edge) for edge in EDGES)
        return window.span(ramp, self.estimate(slew, load), self.made.steps, stretch)

    def job(self, index, position, slew, load, stretch):
        state = self.states[index]
        stop, step = self.window(slew, load, stretch)
        return jobs.ArcJob(f"{index}_{position}", self.arc.related, self.arc.output, state, self.input_edge(state),
                           self.edge, slew, load, stop, step)

    def measure(self, workers, points):
        """Delay and transition of every side state at POINTS; a measure that never triggers stops the run.

        The first call on an edge runs the corners of its points once in loose windows, so
        that every later window is sized from the measured grid.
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
        name = f"{made.cell}_{self.arc.related}_{self.arc.output}_{self.edge}"
        found, pending, result = stretched(workers, made, pending,
                                           lambda key, stretch: self.job(*key, *points[key[1]], stretch), name)
        self.last_deck = result.deck
        if pending:
            missing = ", ".join(f"state {key[0]} point {points[key[1]]}" for key in sorted(pending))
            raise SpiceError(f"{made.cell} {self.arc.related}->{self.arc.output} {self.edge}: measure did not trigger "
                             f"after {window.EXTENSIONS} window extensions at {missing}; deck {result.deck}")
        return [[found[index, position] for index in range(len(self.states))] for position in range(len(points))]


def full_grid(times):
    """The largest grid of slews and loads whose every point is in TIMES, as axes and a value table, or
    None where no grid of two points a side is full. The slew or load with the most missing points is
    dropped first, the lower one on a tie."""
    slews = sorted({point[0] for point in times})
    loads = sorted({point[1] for point in times})
    while len(slews) >= 2 and len(loads) >= 2:
        missing = {("slew", value): sum((value, load) not in times for load in loads) for value in slews}
        missing.update({("load", value): sum((slew, value) not in times for slew in slews) for value in loads})
        worst = max(missing.values())
        if worst == 0:
            return slews, loads, [[times[slew, load] for load in loads] for slew in slews]
        kind, value = next(key for key, count in missing.items() if count == worst)
        (slews if kind == "slew" else loads).remove(value)
    return None


def stretched(workers, made, pending, job_of, name, extra=None):
    """Arc jobs of one deck under the window rule: PENDING maps a key to its first stretch, and JOB_OF
    makes the job of a key at a stretch."""
    def attempt(batch):
        jobs_of = {key: job_of(key, stretch) for key, stretch in batch.items()}
        results, result = bench.run(workers, made, list(jobs_of.values()), name, extra=extra)
        return {key: results[job.tag] for key, job in jobs_of.items()}, result

    return window.stretched(pending, attempt)


def flat(states):
    """One point's figures as the refinement takes them: every state's delay, then every state's transition."""
    return np.array([state.delay for state in states] + [state.transition for state in states])


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Switching:
    """Side levels under which a pin moves an output, that output, and whether it inverts."""
    levels: dict
    output: str = None
    inverting: bool = False

    @property
    def state(self):
        return tuple(sorted(self.levels.items()))

    @property
    def when(self):
        return arcs_module.when(self.state) or None


def switchings(made, pin):
    """Every side state of every arc of the pin, so that an output swings during each capacitance run."""
    found = []
    for output in made.outputs:
        for arc in arcs_module.combinational_arcs(made.inputs, output, made.tables[output]):
            if arc.related == pin:
                found += [Switching(dict(state), output, arc.state_sense(state) == "negative_unate")
                          for state in arc.side_states]
    return found or [Switching({})]


def edge_step(made, stop, edge, ramp):
    """Time step of a charge run: the window over the step count, and at most a tenth of the input edge's slew.

    A step longer than the input edge's slew leaves trapezoidal ringing on the source current, which
    moved the integrated charge by 30 % from one half of the window to the other at 0.76 V in sky130
    (with a straight ramp, whose rail-to-rail time was then the bound).
    """
    return min(stop / made.steps, made.drivers[edge].slew_of(ramp) / jobs.RAMP_STEPS)


def capacitances(workers, made, pin, ramp, settle, states, dut=None):
    """Rise and fall capacitance of an input in each side state of STATES, as the whole edge's charge over
    the supply on the source that drives it.

    RAMP is one time for both edges or a time for each edge. The charge is integrated until
    the ramp has ended and the switched output has 1 % of its settled swing left to go,
    because the output's swing couples back through the gate and lands late. The settled
    levels come from the DC operating points at the input's two levels, not from the rails,
    because at 0.31 V and 125 C sg13g2 nand4_1 settles 1.7 % of the supply above ground. A
    first run finds that time, in a window stretched until it does. The charge that keeps
    flowing after it is left out: at low supply internal nodes settle by subthreshold leakage
    for microseconds, which no driver sees during its edge.
    """
    if not states:
        raise SpiceError(f"{made.cell} pin {pin}: no side state to measure the capacitance in")
    name = f"{made.cell}_{pin}_capacitance"
    ramps = dict(ramp) if isinstance(ramp, dict) else dict.fromkeys(EDGES, ramp)
    ends = {edge: START + ramps[edge] for edge in EDGES}
    stops = {(index, edge): ends[edge] + settle for index in range(len(states)) for edge in EDGES}

    # Settling of the switched output
    def attempt(batch):
        settle_jobs = {}
        for (index, edge), stretch in sorted(batch.items()):
            switched = states[index]
            stop = ends[edge] + settle * stretch
            settle_jobs[index, edge] = jobs.SettleJob(f"{index}_{edge}", pin, switched.state, edge, switched.output,
                                                      (edge == "rise") != switched.inverting, ramps[edge], stop,
                                                      edge_step(made, stop, edge, ramps[edge]))
        text, wanted = bench.deck(made, list(settle_jobs.values()), dut)
        result = workers.run(text, made.kit.init_lines(), wanted, f"{name}_finish")
        finished = {}
        for key, job in settle_jobs.items():
            start, end = result.measures.get(f"start_{job.tag}"), result.measures.get(f"end_{job.tag}")
            if start is None or end is None or abs(end - start) < 0.5 * made.supply:
                raise SpiceError(f"{made.cell} pin {pin}: output {job.output} settles only "
                                 f"{abs((end or 0) - (start or 0)):.3g} V apart at the input's two levels "
                                 f"({job.edge}, side state {states[key[0]].when}), so it does not switch; "
                                 f"deck {result.deck}")
            if f"finish_{job.tag}" not in result.failed:
                finished[key] = max(ends[key[1]], result.measures[f"finish_{job.tag}"])
        return finished, result

    switching = {key: 1.0 for key in stops if states[key[0]].output}
    if switching:
        finished, pending, result = window.stretched(switching, attempt)
        if pending:
            raise SpiceError(f"{made.cell} pin {pin}: output {states[min(pending)[0]].output} did not come within "
                             f"1 % of its settled level after {window.EXTENSIONS} window extensions; deck "
                             f"{result.deck}")
        stops.update(finished)

    # Charge over the ramp and the settling
    batch = {key: jobs.ChargeJob(f"{key[0]}_{key[1]}", pin, states[key[0]].state, key[1], ramps[key[1]], stop,
                                 edge_step(made, stop, key[1], ramps[key[1]])) for key, stop in stops.items()}
    results, result = bench.run(workers, made, list(batch.values()), name, dut)
    if any(value is None for value in results.values()):
        raise SpiceError(f"{made.cell} pin {pin}: capacitance measure failed in {result.deck}")
    return [{edge: results[batch[index, edge].tag] for edge in EDGES} for index in range(len(states))]


def pin_charges(workers, made, pin, states, fast, early=None, dut=None):
    """Two charge figures of an input in each side state, all in one deck: FAST, the charge drawn until a
    fast input edge has ended, over the supply, and EARLY, the charge drawn until the input crosses its delay
    threshold, over that part of the swing. FAST and EARLY give the ramp of each edge; without EARLY only the
    fast figure is taken."""
    if not states:
        raise SpiceError(f"{made.cell} pin {pin}: no side state to measure the capacitance in")
    for label, ramps in (("fast", fast), ("early", early)):
        if (ramps is not None or label == "fast") and sorted(ramps or {}) != sorted(EDGES):
            raise SpiceError(f"{made.cell} pin {pin}: {label} ramps for {sorted(ramps or {})}, not for rise and "
                             "fall")
    batch = {}
    for index, switched in enumerate(states):
        for edge in EDGES:
            stop = START + fast[edge]
            batch[index, edge, "fast"] = jobs.ChargeJob(f"{index}_{edge}_fast", pin, switched.state, edge,
                                                        fast[edge], stop, edge_step(made, stop, edge, fast[edge]))
            if early is not None:
                stop = START + early[edge]
                batch[index, edge, "early"] = jobs.EarlyChargeJob(f"{index}_{edge}_early", pin, switched.state, edge,
                                                                  early[edge], stop,
                                                                  edge_step(made, stop, edge, early[edge]))
    name = f"{made.cell}_{pin}_charges"
    results, result = bench.run(workers, made, list(batch.values()), name, dut)
    if any(value is None for value in results.values()):
        raise SpiceError(f"{made.cell} pin {pin}: capacitance measure failed in {result.deck}")
    kinds = ("fast", "early") if early is not None else ("fast",)
    return [{kind: {edge: results[batch[index, edge, kind].tag] for edge in EDGES} for kind in kinds}
            for index in range(len(states))]


def capacitance_scale(whole, fast, where):
    """The reference inverter's whole-edge charge over its charge during the fast edge, for each edge."""
    if sorted(whole) != sorted(EDGES) or sorted(fast) != sorted(EDGES):
        raise SpiceError(f"{where}: whole-edge and fast charges for {sorted(whole)} and {sorted(fast)}, not for rise "
                         "and fall")
    if not all(_positive(whole[edge]) and _positive(fast[edge]) for edge in EDGES):
        raise SpiceError(f"{where}: whole-edge charge {whole} or fast charge {fast} is not positive, so no "
                         "capacitance scale")
    return {edge: whole[edge] / fast[edge] for edge in EDGES}


def written_capacitance(charges, scale):
    """The capacitance written for one side state: for each edge the larger of its fast charge scaled to the
    reference inverter and its charge to the delay threshold."""
    for kind in ("fast", "early"):
        if sorted(charges.get(kind, {})) != sorted(EDGES):
            raise SpiceError(f"no {kind} charge for both edges: {charges}")
    if sorted(scale) != sorted(EDGES) or not all(_positive(scale[edge]) for edge in EDGES):
        raise SpiceError(f"capacitance scale {scale} is not a positive number for each edge")
    return {edge: max(charges["fast"][edge] * scale[edge], charges["early"][edge]) for edge in EDGES}


def capacitance(workers, made, pin, ramp, settle, dut=None, switched=None):
    """Rise and fall capacitance of an input in one side state."""
    return capacitances(workers, made, pin, ramp, settle, [switched or Switching({})], dut)[0]


# ----------------------------------------------------------------------------
# Corner reference
# ----------------------------------------------------------------------------

def on_current(workers, inverter):
    """The weaker of inv_1's pull-up and pull-down currents with its output held at half supply."""
    with spice.naming(f"{inverter.cell} at {inverter.corner.name}, deck {inverter.cell}_drive"):
        values = common(inverter)
    text = spice.render("drive", **values, input=inverter.inputs[0], output=inverter.outputs[0])
    result = workers.run(text, inverter.kit.init_lines(), ["pull_up", "pull_down"], f"{inverter.cell}_drive")
    currents = [result.measures.get(name) for name in ("pull_up", "pull_down")]
    if result.failed or not all(isinstance(value, float) and value > 0 for value in currents):
        raise SpiceError(f"{inverter.cell} at {inverter.corner.name}: on-currents {currents} are not both above "
                         f"zero; deck {result.deck}")
    return min(currents)


def measure_drivers(workers, inverter, current, c1):
    """The edges that real drivers make: for each fan-out of waveform.FANOUTS two chains of the corner's
    inv_1 from one input, each inner stage loaded by the next and by FANOUT - 1 inputs' worth of C1, and the
    last stage, whose edge is timed at each share of the swing, by FANOUT x C1 alone, as a table's load is.
    Each chain's window and first ramp are the time that CURRENT, inv_1's weaker on-current, takes to swing
    FANOUT + 1 inputs of C1 through the supply, a stage."""
    kit = inverter.kit
    ports = spice.subckt_ports(kit.netlist, inverter.cell)
    source, sink = inverter.inputs[0], inverter.outputs[0]

    def instance(name, node_in, node_out):
        nodes = [node_in if port == source else node_out if port == sink else bench.node_of(kit, port)
                 for port in ports]
        return f"X{name} {' '.join(nodes)} {inverter.cell}"

    rows = {edge: [] for edge in EDGES}
    for fanout in waveform.FANOUTS:
        chain = []
        for edge, stages in waveform.SAMPLED.items():
            nodes = ["n0"] + [f"{edge}{stage}" for stage in range(1, stages + 1)]
            for stage in range(1, stages + 1):
                chain.append(instance(f"{edge}{stage}", nodes[stage - 1], nodes[stage]))
                load = fanout if stage == stages else fanout - 1
                if load:
                    chain.append(f"C{edge}{stage} {nodes[stage]} 0 {number(load * c1)}")
        names = {(edge, share): f"{edge}_{index}" for edge in EDGES for index, share in enumerate(waveform.MEASURED)}
        stage_time = (fanout + 1) * c1 * inverter.supply / current
        deck = f"{inverter.cell}_waveform_fo{fanout}"

        def attempt(batch):
            allowed = window.output_time(max(waveform.SAMPLED.values()) * stage_time, batch["chain"])
            stop, step = START + stage_time + allowed, allowed / waveform.POINTS
            points = [f"tran {number(step)} {number(stop)} 0 {number(step)}"]
            # The lower shares at the edge's last crossing and the upper ones at its first, so that a
            # coupled bump before or after the edge is not taken for it (sky130 at 1.8 V, fan-out 1, crossed
            # share 0.01 of its fall about 7 slews early)
            for (edge, share), name in names.items():
                level = share if edge == "rise" else 1 - share
                points.append(f"meas tran {name} when v({edge}{waveform.SAMPLED[edge]})="
                              f"{number(level * inverter.supply)} {edge}={'LAST' if share < 0.5 else 1}")
            with spice.naming(f"{inverter.cell} at {inverter.corner.name}, deck {deck}"):
                text = spice.render("waveform", **common(inverter), start=number(START),
                                    end=number(START + stage_time), chain="\n".join(chain),
                                    points="\n".join(points))
            result = workers.run(text, kit.init_lines(), list(names.values()), deck)
            crossings = None if result.failed else {key: result.measures[name] for key, name in names.items()}
            return {"chain": crossings}, result

        found, pending, result = window.stretched({"chain": 1.0}, attempt)
        if pending:
            raise SpiceError(f"{inverter.cell} at {inverter.corner.name}: a fan-out {fanout} chain made no whole "
                             f"edge at its last stage after {window.EXTENSIONS} window extensions; deck {result.deck}")
        for edge in EDGES:
            try:
                rows[edge].append(waveform.from_crossings(inverter.header, edge, {
                    share: found["chain"][edge, share] for share in waveform.MEASURED})[::-1])
            except waveform.WaveformError as error:
                raise SpiceError(f"{inverter.cell} at {inverter.corner.name}: {error}; deck {result.deck}") from None
    try:
        return {edge: waveform.Driver(tuple(sorted(rows[edge], key=lambda row: row[0]))) for edge in EDGES}
    except waveform.WaveformError as error:
        raise SpiceError(f"{inverter.cell} at {inverter.corner.name}: driver waveforms of fan-outs "
                         f"{list(waveform.FANOUTS)}: {error}") from None


def reference(workers, inverter, ramp_load, settle_load):
    """C1, the driver waveforms, and inv_1's output slews driving C1 and 32 x C1, which set every grid at
    the corner. INVERTER's straight ramps are replaced by the driver waveforms once they are measured.

    The first runs know no time scale yet. Their ramp and settling time are the times that
    the inverter's weaker on-current takes to swing RAMP_LOAD and SETTLE_LOAD through the
    supply, which spans five decades from 1.8 V at 27 C to 0.61 V at -40 C in sky130.
    C1 is measured with that ramp, straight, not at a slew of the axes, because the axes are made from C1.
    """
    current = on_current(workers, inverter)
    ramp = ramp_load * inverter.supply / current
    settle = settle_load * inverter.supply / current
    pin = inverter.inputs[0]
    inverter.drivers = straight_drivers(inverter.header)
    caps = capacitance(workers, inverter, pin, ramp, settle, switched=switchings(inverter, pin)[0])
    c1 = 0.5 * (caps["rise"] + caps["fall"])
    inverter.drivers = measure_drivers(workers, inverter, current, c1)
    arc = arcs_module.combinational_arcs(inverter.inputs, inverter.outputs[0], inverter.tables[inverter.outputs[0]])[0]
    edges = [Edge(inverter, arc, edge, reference=settle, reference_load=c1) for edge in EDGES]

    # Input slew equal to the inverter's own output slew at C1, by a few fixed-point steps
    slew = inverter.drivers["rise"].slew_of(ramp)
    for _ in range(4):
        figures = [edge.measure(workers, [(slew, c1)])[0][0] for edge in edges]
        slew = 0.5 * (figures[0].transition + figures[1].transition)
    low = min(figure.transition for figure in figures)
    delay = max(abs(figure.delay) + figure.transition for figure in figures)
    figures = [edge.measure(workers, [(low, 32 * c1)])[0][0] for edge in edges]
    high = max(figure.transition for figure in figures)

    # A transition grows about in step with the whole load, so one that barely moves from
    # C1 to 32 x C1 means the deck never loaded the output. Each edge is held to its own
    # growth at one input slew, because at low supply the rise and fall transitions differ
    # by up to 118 times at C1 alone.
    for edge, loaded in zip(edges, figures):
        unloaded = edge.measure(workers, [(low, c1)])[0][0]
        if loaded.transition < GROWTH * unloaded.transition:
            raise SpiceError(f"{inverter.cell} at {inverter.corner.name}: {edge.edge} transition "
                             f"{loaded.transition:.3g} s at 32 x C1 is less than {GROWTH:g} x its "
                             f"{unloaded.transition:.3g} s at C1, so the load is "
                             f"not on the output; deck {edge.last_deck}")

    # Share of inv_1's whole-edge charge that it draws during the fastest edge of the axis, which scales
    # every pin's fast charge at the corner
    slews = grid.slew_axis(low, high)
    switched = switchings(inverter, pin)[0]
    whole = capacitances(workers, inverter, pin, {edge: inverter.ramp(middle_slew(slews), edge) for edge in EDGES},
                         window.output_time(delay), [switched])[0]
    fast = pin_charges(workers, inverter, pin, [switched], {edge: inverter.ramp(slews[0], edge) for edge in EDGES})
    scale = capacitance_scale(whole, fast[0]["fast"], f"{inverter.cell} pin {pin} at {inverter.corner.name}")
    return {"c1": c1, "slew_low": low, "slew_high": high, "reference_time": delay,
            "inverter_capacitance": caps, "on_current": current, "first_ramp": ramp, "first_settle": settle,
            "capacitance_scale": scale, "waveform": waveform.to_json(inverter.drivers)}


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
    """The middle point of a slew axis, its geometric centre."""
    return model.middle(slews)


def cell_tables(workers, made, corner_reference, limits=None, progress=None):
    """Every arc of a cell in every side state, refined, with the input capacitances, as a library cell."""
    limits = limits or {}
    slews, loads = axes(made, corner_reference)

    # Capacitance in every side state of every arc of the pin
    # Each edge writes the larger of the charge during the fastest edge of the axis, weighed against inv_1's by
    # the corner's scale, and the charge to the delay threshold at the largest slew, where a gate's own
    # switching lands earliest in its input's edge.
    fast = {edge: made.ramp(slews[0], edge) for edge in EDGES}
    early = {edge: made.ramp(slews[-1], edge) for edge in EDGES}
    pins = []
    for pin in made.inputs:
        states = switchings(made, pin)
        measured = [written_capacitance(charges, corner_reference["capacitance_scale"])
                    for charges in pin_charges(workers, made, pin, states, fast, early)]
        found = tuple(model.StateCapacitance(state.when, value["rise"], value["fall"])
                      for state, value in zip(states, measured))
        largest = model.largest_capacitance(found)
        pins.append(model.Pin(pin, "input", rise_capacitance=largest.rise, fall_capacitance=largest.fall,
                              states=found))

    found_arcs = [arc for output in made.outputs
                  for arc in arcs_module.combinational_arcs(made.inputs, output, made.tables[output])]
    edges = [Edge(made, arc, name, reference=corner_reference["reference_time"], reference_load=corner_reference["c1"])
             for arc in found_arcs for name in EDGES]
    if progress:
        progress.plan(len(edges), "arc edges")

    def refine(edge):
        refined = grid.refine(slews, loads, lambda points: [flat(states) for states in edge.measure(workers, points)],
                              relative=limits.get("relative", 0.025), absolute=limits.get("absolute", 1e-12),
                              max_points=limits.get("max_points", 12))
        if progress:
            progress.step()
        return refined

    # One thread for each edge, so that every core stays busy on wide cells
    refined = dict(zip(((edge.arc, edge.edge) for edge in edges), guard.each(refine, edges)))

    timing = {output: [] for output in made.outputs}
    refinement = []
    for arc in found_arcs:
        timing[arc.output] += timing_groups(arc, {edge: refined[arc, edge] for edge in EDGES})
        refinement += [model.Refinement(arc.related, arc.output, edge, tuple(refined[arc, edge].unresolved))
                       for edge in EDGES]
    pins += [model.Pin(output, "output", function=made.pins[output].function, timing=tuple(timing[output]))
             for output in made.outputs]
    return model.Cell(made.cell, made.corner.name, slews[0], tuple(pins), tuple(refinement))


def timing_groups(arc, refined):
    """The library groups of one arc from the refined grids of its two edges."""
    count = len(arc.side_states)
    states = []
    for index, levels in enumerate(arc.side_states):
        tables = {}
        for edge, found in refined.items():
            slews, loads = list(map(float, found.slews)), list(map(float, found.loads))
            tables[f"cell_{edge}"] = model.Table(slews, loads, found.values[:, :, index])
            tables[f"{edge}_transition"] = model.Table(slews, loads, found.values[:, :, count + index], positive=True)
        states.append(model.SideState(levels, arc.state_senses[index], tables))
    return model.arc_groups(arc.related, arc.timing_type, arc.sense, states)


# ----------------------------------------------------------------------------
# Refinement left open
# ----------------------------------------------------------------------------

def unresolved(cells):
    """Grid cells still above the refinement rule: their count and the worst, as (ratio, cell, arc, entry)."""
    found = []
    for cell in cells:
        for item in cell.refinement:
            found += [(ratio, cell.name, f"{item.related_pin}->{item.output} {item.edge}", entry)
                      for ratio, entry in zip(item.ratios(), item.unresolved)]
    return len(found), max(found, default=None)


# ----------------------------------------------------------------------------
# Stored corner reference
# ----------------------------------------------------------------------------

def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def check_reference(data):
    """A corner reference as stored: C1, both slews in order, the reference time and the capacitance scale of
    each edge, all positive."""
    if not isinstance(data, dict):
        raise ValueError("not a corner reference")
    for key in ("c1", "slew_low", "slew_high", "reference_time"):
        if not _positive(data.get(key)):
            raise ValueError(f"{key} is {data.get(key)!r}, not a positive number")
    if not data["slew_low"] < data["slew_high"]:
        raise ValueError(f"slew_low {data['slew_low']} is not below slew_high {data['slew_high']}")
    scale = data.get("capacitance_scale")
    if not isinstance(scale, dict) or sorted(scale) != sorted(EDGES) or not all(map(_positive, scale.values())):
        raise ValueError(f"capacitance_scale is {scale!r}, not a positive number for rise and fall")
    try:
        waveform.from_json(data.get("waveform"))
    except waveform.WaveformError as error:
        raise ValueError(f"its driver waveform: {error}") from None


def straight_drivers(header):
    """Straight ramps of both edges, for the reference inverter's runs before its drivers are measured."""
    return {edge: waveform.straight(header, edge) for edge in EDGES}


def drivers_of(corner_reference):
    """The driver waveforms (waveform.Driver by edge) that a corner reference stores."""
    return waveform.from_json(corner_reference["waveform"])


# ----------------------------------------------------------------------------
# Stored records and their place
# ----------------------------------------------------------------------------

HINT = "run toniq characterise first"


def place(corner):
    return {"corner": corner.name, "supply": corner.supply, "temperature": corner.temperature}


def stored_cell(cell, corner):
    """A cell's record as stored, with the supply and temperature of its corner beside the names."""
    return {**model.to_json(cell), **place(corner)}


def stored_reference(found, corner):
    return {**found, **place(corner)}


def check_place(data, corner, cell=None):
    """A stored record must name the cell and corner of its path, and that corner's supply and temperature."""
    if cell is not None and data.get("cell") != cell:
        raise ValueError(f"it holds cell {data.get('cell')!r}, not {cell} of its path")
    for key, value in place(corner).items():
        if data.get(key) != value or isinstance(data.get(key), bool):
            raise ValueError(f"its {key} is {data.get(key)!r}, not {value!r} of corner {corner.name} of its path")


def _state_name(state):
    return repr(arcs_module.when(state)) if state else "without when"


def check_states(cell):
    """Every when of a stored cell exactly as arcs.when writes its side state, and each input's capacitance held
    once for each side state of each of its arcs, as cell_tables measures them.

    A state written in another order would otherwise pass here and stop the Monte Carlo stage, which
    matches states by string, and an input with a state left out would report too small a spread.
    """
    inputs = cell.inputs
    switched = {name: [] for name in inputs}
    for pin in cell.pins:
        if pin.direction != "output":
            continue
        found = model.check_conditions(cell, pin)
        for arc in found.values():
            switched[arc.related] += arc.side_states

    # Capacitance of each side state
    for pin in cell.pins:
        if pin.direction != "input":
            continue
        where = f"{cell.name}: input {pin.name}"
        expected = switched[pin.name] or [()]
        stored = []
        for item in pin.states:
            if item.when is None:
                if () not in expected:
                    raise ValueError(f"{where}: a capacitance has no when, but the pin switches an output only in "
                                     f"side states {', '.join(map(_state_name, expected))}")
                stored.append(())
                continue
            try:
                stored.append(arcs_module.named_state(item.when, expected))
            except ValueError as error:
                raise ValueError(f"{where}: capacitance {error}") from None
        for state in expected + stored:
            if state not in stored:
                raise ValueError(f"{where} has no capacitance in side state {_state_name(state)}, which its arcs have")
            count = stored.count(state)
            if count != expected.count(state):
                raise ValueError(f"{where} holds {count} capacitance{'s' if count > 1 else ''} in side state "
                                 f"{_state_name(state)}, not {expected.count(state)}, one for each arc that has it")


def read_cell(run, kit, corner, name):
    """The stored tables of one cell at one corner, from a run that passed with the same settings."""
    def checked(data):
        cell = model.from_json(data)
        check_place(data, corner, name)
        check_states(cell)
    return model.from_json(run.read_json(table_path(kit, corner, name), HINT, checked, SHAPING))


def read_reference(run, kit, corner):
    def checked(data):
        check_reference(data)
        check_place(data, corner)
    return run.read_json(reference_path(kit, corner), HINT, checked, SHAPING)
