# ----------------------------------------------------------------------------
# samples.py : Monte Carlo samples of one cell at one corner
# ----------------------------------------------------------------------------

import csv
import io
import math
import re
from dataclasses import dataclass

import numpy as np

from toniq.bench import EDGES

FIGURES     = ("delay", "transition")
SEED_BASE   = 10000
MOST        = 9999                 # samples a seed set can hold without reaching the next one's seeds
SEED_SETS   = 214747               # ngspice keeps the low 32 bits of a seed, so every seed stays below 2^31
UNSEEN      = ("inner", "last")
SUBGRID     = re.compile(r"s(\d)l(\d)")
SENSES      = ("positive_unate", "negative_unate")
SAMPLINGS   = ("plain",)
TIMING_TYPE = "combinational"
STAMP       = ("kit", "corner", "cell", "profile", "subgrid", "sampling", "seed_set", "samples")


class SamplesError(ValueError):
    pass


def seed_of(seed_set, sample):
    """Seed of sample K (1 to 9999) of seed set S: 10000 S + K."""
    if not (isinstance(seed_set, int) and not isinstance(seed_set, bool) and 1 <= seed_set <= SEED_SETS):
        raise SamplesError(f"seed set {seed_set!r} is not a whole number from 1 to {SEED_SETS}")
    if not (isinstance(sample, int) and not isinstance(sample, bool) and 1 <= sample <= MOST):
        raise SamplesError(f"sample {sample!r} is not a whole number from 1 to {MOST}")
    return SEED_BASE * seed_set + sample


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _positive(value):
    return _number(value) and value > 0


# ----------------------------------------------------------------------------
# Plan of a cell
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class GroupKey:
    """A timing group of an output pin: related pin, timing type and when (None for one side state)."""
    related_pin: str
    timing_type: str
    when:        str | None


@dataclass(frozen=True)
class Point:
    """One Monte Carlo point of an arc edge, with the nominal values there: the table's at a table point,
    a nominal run's of its own (DIRECT) at an unseen point, where the table would only interpolate."""
    label:      str          # sIlJ on the subgrid (slew and load position), inner or last off it
    slew:       float
    load:       float
    delay:      float
    transition: float
    direct:     bool = False

    def __post_init__(self):
        if not (isinstance(self.label, str) and (SUBGRID.fullmatch(self.label) or self.label in UNSEEN)):
            raise SamplesError(f"point label {self.label!r} is neither sIlJ nor one of {', '.join(UNSEEN)}")
        if self.direct is not (self.label in UNSEEN):
            raise SamplesError(f"point {self.label}: nominal values must come from a run of their own at an unseen "
                               f"point and from the table elsewhere (direct is {self.direct!r})")
        if not (_positive(self.slew) and _positive(self.load)):
            raise SamplesError(f"point {self.label}: slew {self.slew!r} and load {self.load!r} are not both above 0")
        if not (_number(self.delay) and _positive(self.transition)):
            raise SamplesError(f"point {self.label}: nominal delay {self.delay!r} or transition "
                               f"{self.transition!r} is not a number")

    @property
    def unseen(self):
        return self.label in UNSEEN


@dataclass(frozen=True)
class SampledEdge:
    """One output edge of one arc, sampled in its slowest side state at every point."""
    related:    str
    output:     str
    edge:       str
    when:       str | None   # the side state sampled; None for an arc with one side state
    sense:      str          # that state's timing sense
    input_edge: str
    middle:     str          # label of the point nearest the axes' geometric centre
    points:     tuple
    slowest:    tuple = ()   # labels of the points at which this state is the arc edge's slowest
    timing_type: str = TIMING_TYPE

    def __post_init__(self):
        where = f"{self.related}->{self.output} {self.edge}"
        if self.edge not in EDGES or self.input_edge not in EDGES:
            raise SamplesError(f"{where}: edges {self.edge!r} and {self.input_edge!r} are not rise or fall")
        if self.sense not in SENSES:
            raise SamplesError(f"{where}: sense {self.sense!r} is not one of {', '.join(SENSES)}")
        if (self.sense == "negative_unate") == (self.edge == self.input_edge):
            raise SamplesError(f"{where}: a {self.sense} state cannot move the output {self.edge} from an "
                               f"input {self.input_edge}")
        if not self.points or not all(isinstance(point, Point) for point in self.points):
            raise SamplesError(f"{where}: no points")
        labels = [point.label for point in self.points]
        if len(set(labels)) != len(labels):
            raise SamplesError(f"{where}: a point label is used twice")
        if self.middle not in labels:
            raise SamplesError(f"{where}: middle point {self.middle!r} is not one of its points")
        if not isinstance(self.slowest, tuple) or any(label not in labels for label in self.slowest):
            raise SamplesError(f"{where}: slowest points {self.slowest!r} are not among its points")
        if self.timing_type != TIMING_TYPE:
            raise SamplesError(f"{where}: timing type {self.timing_type!r} is not sampled")

    @property
    def group(self):
        """The key of the timing group sampled, as the cell model keys it."""
        return GroupKey(self.related, self.timing_type, self.when)

    @property
    def arc(self):
        return f"{self.related}->{self.output}" + (f" when {self.when}" if self.when else "")

    @property
    def name(self):
        return f"{self.arc} {self.edge}"

    def column(self, label, figure):
        return f"{self.arc}/{self.edge}/{label}/{figure}"

    def point(self, label):
        return next(point for point in self.points if point.label == label)


@dataclass(frozen=True)
class Plan:
    """What one cell samples at one corner: its edges and points, the seed set and the sample count, and
    the profile, subgrid and sampling that made it."""
    kit:      str
    corner:   str
    cell:     str
    seed_set: int
    samples:  int
    steps:    int
    edges:    tuple
    profile:  str
    subgrid:  int
    sampling: str

    def __post_init__(self):
        for name in ("kit", "corner", "cell", "profile"):
            if not isinstance(getattr(self, name), str) or not getattr(self, name):
                raise SamplesError(f"plan has no {name}")
        if not (isinstance(self.samples, int) and not isinstance(self.samples, bool) and 2 <= self.samples <= MOST):
            raise SamplesError(f"{self.cell}: sample count {self.samples!r} is not from 2 to {MOST}")
        if self.subgrid not in (2, 3) or isinstance(self.subgrid, bool):
            raise SamplesError(f"{self.cell}: subgrid {self.subgrid!r} is neither 2 nor 3")
        if self.sampling not in SAMPLINGS:
            raise SamplesError(f"{self.cell}: sampling {self.sampling!r} is not one of {', '.join(SAMPLINGS)}")
        if not (isinstance(self.steps, int) and self.steps >= 2):
            raise SamplesError(f"{self.cell}: step count {self.steps!r} is not a whole number of at least 2")
        seed_of(self.seed_set, 1)
        if not self.edges or not all(isinstance(edge, SampledEdge) for edge in self.edges):
            raise SamplesError(f"{self.cell}: no sampled edges")
        names = [edge.name for edge in self.edges]
        if len(set(names)) != len(names):
            raise SamplesError(f"{self.cell}: an arc edge is sampled twice")

    @property
    def seeds(self):
        return tuple(seed_of(self.seed_set, sample) for sample in range(1, self.samples + 1))

    @property
    def stamp(self):
        return {name: getattr(self, name) for name in STAMP}

    def expect(self, where, **wanted):
        """Refuse a plan whose stamp differs from what its path and profile say (WANTED)."""
        for name, value in wanted.items():
            if getattr(self, name) != value:
                raise SamplesError(f"{where}: the samples are of {name} {getattr(self, name)!r}, not {value!r}")

    def edge_of(self, output, group, edge):
        """The sampled edge of a timing group of an output."""
        found = [sampled for sampled in self.edges
                 if (sampled.output, sampled.group, sampled.edge) == (output, group, edge)]
        if len(found) != 1:
            raise SamplesError(f"{self.cell}: {len(found)} sampled {edge} edges of {output} in {group}, not one")
        return found[0]

    def columns(self):
        return [edge.column(point.label, figure) for edge in self.edges for point in edge.points for figure in FIGURES]


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class CellSamples:
    """Every sample's figures of one plan: VALUES maps a column to one value a sample, in seed order."""
    plan:   Plan
    values: dict

    def __post_init__(self):
        wanted = self.plan.columns()
        if sorted(self.values) != sorted(wanted):
            missing = sorted(set(wanted) - set(self.values)) or sorted(set(self.values) - set(wanted))
            raise SamplesError(f"{self.plan.cell}: samples and plan differ in column {missing[0]}")
        for column, found in self.values.items():
            found = np.asarray(found, dtype=float)
            if found.shape != (self.plan.samples,) or not np.all(np.isfinite(found)):
                raise SamplesError(f"{self.plan.cell}: column {column} does not hold {self.plan.samples} finite values")
            if column.endswith("/transition") and not np.all(found > 0):
                raise SamplesError(f"{self.plan.cell}: column {column} holds a transition at or below zero")
            self.values[column] = found

    def figures(self, edge, label, figure):
        return self.values[edge.column(label, figure)]

    def of(self, output, group, edge, label, figure):
        """Every sample's FIGURE of a timing group's output EDGE at one point."""
        return self.figures(self.plan.edge_of(output, group, edge), label, figure)


# ----------------------------------------------------------------------------
# Stored form
# ----------------------------------------------------------------------------

def plan_json(plan):
    return {**plan.stamp, "steps": plan.steps,
            "edges": [{"related": edge.related, "output": edge.output, "timing_type": edge.timing_type,
                       "edge": edge.edge, "when": edge.when, "sense": edge.sense, "input_edge": edge.input_edge,
                       "middle": edge.middle, "slowest": list(edge.slowest),
                       "points": [{"label": point.label, "slew": point.slew, "load": point.load,
                                   "delay": point.delay, "transition": point.transition, "direct": point.direct}
                                  for point in edge.points]}
                      for edge in plan.edges]}


def plan_from_json(data):
    """A plan as stored; anything missing or of the wrong kind is a SamplesError."""
    try:
        edges = tuple(SampledEdge(item["related"], item["output"], item["edge"], item["when"], item["sense"],
                                  item["input_edge"], item["middle"],
                                  tuple(Point(point["label"], point["slew"], point["load"], point["delay"],
                                              point["transition"], point["direct"]) for point in item["points"]),
                                  tuple(item["slowest"]), item["timing_type"])
                      for item in data["edges"])
        return Plan(data["kit"], data["corner"], data["cell"], data["seed_set"], data["samples"], data["steps"], edges,
                    data["profile"], data["subgrid"], data["sampling"])
    except (KeyError, TypeError) as error:
        raise SamplesError(f"plan is not whole ({type(error).__name__}: {error})") from None


def check_plan(data):
    plan_from_json(data)


def stamp_line(plan):
    return "# " + " ".join(f"{name}={value}" for name, value in plan.stamp.items())


def csv_text(samples):
    """The plan's stamp, then one row a sample (its number and seed), one column a measure."""
    columns = samples.plan.columns()
    stream = io.StringIO()
    stream.write(stamp_line(samples.plan) + "\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(["sample", "seed", *columns])
    for index, seed in enumerate(samples.plan.seeds):
        writer.writerow([index + 1, seed, *(repr(float(samples.values[column][index])) for column in columns)])
    return stream.getvalue()


def from_csv(text, plan, where):
    """Samples of PLAN from their CSV text; a missing, extra or garbled row or column is a SamplesError.

    The last row must end in a newline, because a file cut inside its last number still parses (3.097151e-10
    read as 3.097151 s).
    """
    if not text.endswith("\n"):
        raise SamplesError(f"{where}: the last row does not end in a newline, so the file may be cut short")
    first, _, text = text.partition("\n")
    if first != stamp_line(plan):
        raise SamplesError(f"{where}: the stamp line '{first[:120]}' is not the plan's '{stamp_line(plan)}'")
    rows = list(csv.reader(io.StringIO(text)))
    columns = plan.columns()
    if not rows or rows[0] != ["sample", "seed", *columns]:
        raise SamplesError(f"{where}: the header is not that of the plan's {len(columns)} measures")
    body = rows[1:]
    if len(body) != plan.samples:
        raise SamplesError(f"{where}: {len(body)} sample rows, not {plan.samples}")
    values = {column: [] for column in columns}
    for number, (row, seed) in enumerate(zip(body, plan.seeds), start=1):
        if len(row) != len(columns) + 2 or row[:2] != [str(number), str(seed)]:
            raise SamplesError(f"{where}: row {number} is not sample {number} with seed {seed} and every measure")
        for column, text_value in zip(columns, row[2:]):
            try:
                values[column].append(float(text_value))
            except ValueError:
                raise SamplesError(f"{where}: row {number}, {column}: '{text_value}' is not a number") from None
    try:
        return CellSamples(plan, values)
    except SamplesError as error:
        raise SamplesError(f"{where}: {error}") from None
