# ----------------------------------------------------------------------------
# jobs.py : measurement jobs that a cell bench deck holds
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from toniq.bench import Drive, held
from toniq.spice import number

FINISH = 0.01             # share of its settled swing that an output has left to go when it is done
RAMP_STEPS = 10


# ----------------------------------------------------------------------------
# Delay and transition
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ArcFigures:
    delay: float
    transition: float


@dataclass(frozen=True)
class ArcJob:
    """One output edge of one arc in one side state at one table point."""
    tag:         str
    related:     str
    output:      str
    state:       tuple
    input_edge:  str
    output_edge: str
    slew:        float
    load:        float
    stop:        float
    step:        float

    template = "cell"
    kind = "arc"

    def control(self, made):
        drive = Drive(held(made, self.state, self.related, self.input_edge, made.ramp(self.slew, self.input_edge)),
                      {self.output: self.load})
        edge, output = self.output_edge, self.output
        first, second = ("slew_lower", "slew_upper") if edge == "rise" else ("slew_upper", "slew_lower")
        return [drive,
            f"tran {number(self.step)} {number(self.stop)} 0 {number(self.step)}",
            f"meas tran delay_{self.tag} trig v({self.related}) val={number(made.threshold('input', self.input_edge))} "
            f"{self.input_edge}=1 targ v({output}) val={number(made.threshold('output', edge))} {edge}=1",
            f"meas tran transition_{self.tag} trig v({output}) val={number(made.threshold(first, edge))} "
            f"{edge}=1 targ v({output}) val={number(made.threshold(second, edge))} {edge}=1"]

    def loaded(self):
        return {self.output}

    def measures(self):
        return [f"delay_{self.tag}", f"transition_{self.tag}"]

    def read(self, made, measures):
        return ArcFigures(measures[f"delay_{self.tag}"],
                          measures[f"transition_{self.tag}"] / made.header.slew_derate_from_library)


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Settled:
    start: float
    end: float
    finish: float


@dataclass(frozen=True)
class SettleJob:
    """When an output switched by a ramp on PIN has 1 % of its settled swing left to go.

    The settled levels are the DC operating points at the input's two levels, carried across
    plots as ngspice variables.
    """
    tag:           str
    pin:           str
    state:         tuple
    edge:          str
    output:        str
    output_rises:  bool
    ramp:          float
    stop:          float
    step:          float

    template = "cell"
    kind = "settle"

    def control(self, made):
        start, end = made.level(self.edge != "rise"), made.level(self.edge == "rise")
        tag, output = self.tag, self.output
        lines = [Drive(held(made, self.state) | {self.pin: (start, start, self.ramp)})]
        lines += ["op", f"let start_{tag} = v({output})", f"print start_{tag}",
                  f"set started_{tag} = \"$&start_{tag}\""]
        lines += [Drive(held(made, self.state) | {self.pin: (end, end, self.ramp)})]
        lines += ["op", f"let end_{tag} = v({output})", f"print end_{tag}",
                  f"let target_{tag} = end_{tag} + {number(FINISH)} * ($started_{tag} - end_{tag})",
                  f"set aim_{tag} = \"$&target_{tag}\""]
        lines += [Drive(held(made, self.state, self.pin, self.edge, self.ramp))]
        lines += [f"tran {number(self.step)} {number(self.stop)} 0 {number(self.step)}",
                  f"meas tran finish_{tag} when v({output})=$aim_{tag} {'rise' if self.output_rises else 'fall'}=1"]
        return lines

    def loaded(self):
        return set()

    def measures(self):
        return [f"start_{self.tag}", f"end_{self.tag}", f"finish_{self.tag}"]

    def read(self, made, measures):
        return Settled(*(measures[name] for name in self.measures()))


@dataclass(frozen=True)
class ChargeJob:
    """Charge into PIN from its source over a ramp, integrated to STOP; capacitance is its size over the supply."""
    tag:   str
    pin:   str
    state: tuple
    edge:  str
    ramp:  float
    stop:  float
    step:  float

    template = "cell"
    kind = "capacitance"

    def control(self, made):
        return [Drive(held(made, self.state, self.pin, self.edge, self.ramp)),
            f"tran {number(self.step)} {number(self.stop)} 0 {number(self.step)}",
            f"meas tran charge_{self.tag} integ i(Vin_{self.pin}) from=0 to={number(self.stop)}"]

    def loaded(self):
        return set()

    def measures(self):
        return [f"charge_{self.tag}"]

    def read(self, made, measures):
        return abs(measures[f"charge_{self.tag}"]) / made.supply


@dataclass(frozen=True)
class EarlyChargeJob(ChargeJob):
    """Charge into PIN from its source until PIN crosses its edge's delay threshold; capacitance is its size
    over that part of the swing."""

    def control(self, made):
        level = number(made.threshold("input", self.edge))
        return [Drive(held(made, self.state, self.pin, self.edge, self.ramp)),
                f"tran {number(self.step)} {number(self.stop)} 0 {number(self.step)}",
                f"meas tran cross_{self.tag} when v({self.pin})={level} {self.edge}=1",
                f"meas tran early_{self.tag} integ i(Vin_{self.pin}) from=0 to=$&cross_{self.tag}"]

    def measures(self):
        return [f"early_{self.tag}"]

    def read(self, made, measures):
        level = made.threshold("input", self.edge)
        return abs(measures[f"early_{self.tag}"]) / (level if self.edge == "rise" else made.supply - level)
