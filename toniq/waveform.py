# ----------------------------------------------------------------------------
# waveform.py : the input edge of every deck, a real driver's normalised shape
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

# Shares of the swing at which a shape is stored: the measured ones, and the rails that each end of the
# shape is drawn out to along its last measured interval
SHARES = (0.0, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 1.0)
MEASURED = SHARES[1:-1]
EDGES = ("rise", "fall")
# Reference drivers: for each fan-out, two chains of inv_1 from one rising input, SAMPLED[edge] stages long,
# whose last stage makes that edge into a capacitor of FANOUT x C1. A lightly loaded driver's edge follows
# its input, a heavily loaded one's is its own, so the shape is kept for each fan-out at the slew it made.
FANOUTS = (1, 4, 16, 32)
SAMPLED = {"rise": 4, "fall": 5}
# Time steps over a chain's window, which is sized from an on-current estimate that may be several times
# too long, so the count is set far above a table's
POINTS = 4000


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Shape
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Shape:
    """An input edge as the times (in slews, from 0 at the first share) at which it has moved each share
    of its swing; one slew is the time between the header's slew thresholds over its derate."""
    shares: tuple
    times: tuple

    def __post_init__(self):
        check(self.shares, self.times)

    @property
    def duration(self):
        """Whole edge, rail to rail, in slews."""
        return self.times[-1]

    def at(self, share):
        """Time, in slews, at which the edge has moved SHARE of its swing."""
        if not 0.0 <= share <= 1.0:
            raise WaveformError(f"share {share!r} lies outside 0 to 1")
        for (s0, t0), (s1, t1) in zip(zip(self.shares, self.times), zip(self.shares[1:], self.times[1:])):
            if share <= s1:
                return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
        return self.times[-1]

    def points(self, start, ramp, low, high):
        """(time, voltage) corners of an edge from LOW to HIGH that starts at START and lasts RAMP seconds."""
        return [(start + ramp * time / self.duration, low + (high - low) * share)
                for share, time in zip(self.shares, self.times)]


@dataclass(frozen=True)
class Driver:
    """The shapes of one edge at the slews that real drivers made them, slews rising. At a slew between
    two rows each share's time (in seconds) is interpolated linearly in the slew; beyond the ends the end
    row's shape holds. A Liberty file gets a row at every slew index of its tables (table)."""
    rows: tuple

    def __post_init__(self):
        if not isinstance(self.rows, tuple) or not self.rows:
            raise WaveformError("a driver waveform needs at least one row")
        slews = [slew for slew, _ in self.rows]
        if not all(isinstance(slew, (int, float)) and not isinstance(slew, bool) and math.isfinite(slew) and slew > 0
                   for slew in slews) \
                or any(later <= earlier for earlier, later in zip(slews, slews[1:])):
            raise WaveformError(f"a driver waveform's slews must be positive and rising: {slews}")
        if len({shape.shares for _, shape in self.rows}) != 1:
            raise WaveformError("the rows of a driver waveform are stored at different shares")
        ends = [slew * shape.duration for slew, shape in self.rows]
        if any(later <= earlier for earlier, later in zip(ends, ends[1:])):
            raise WaveformError(f"a driver waveform's edges must last longer at a larger slew: {ends}")

    @property
    def shares(self):
        return self.rows[0][1].shares

    def at(self, slew):
        """The shape, in slews, of the edge whose slew is SLEW."""
        if not slew > 0:
            raise WaveformError(f"slew {slew!r} gives no edge")
        if slew <= self.rows[0][0]:
            return self.rows[0][1]
        for (s0, shape0), (s1, shape1) in zip(self.rows, self.rows[1:]):
            if slew <= s1:
                weight = (slew - s0) / (s1 - s0)
                times = [(1 - weight) * s0 * t0 + weight * s1 * t1 for t0, t1 in zip(shape0.times, shape1.times)]
                return Shape(shape0.shares, tuple(time / slew for time in times))
        return self.rows[-1][1]

    def duration(self, slew):
        """Rail-to-rail time (s) of the edge whose slew is SLEW."""
        return slew * self.at(slew).duration

    def slew_of(self, ramp):
        """The slew whose edge lasts RAMP seconds rail to rail; the inverse of duration, which rises with the
        slew in pieces linear between and beyond the rows."""
        if not ramp > 0:
            raise WaveformError(f"an edge of {ramp!r} s has no slew")
        ends = [slew * shape.duration for slew, shape in self.rows]
        if ramp <= ends[0]:
            return ramp / self.rows[0][1].duration
        for (s0, _), (s1, _), e0, e1 in zip(self.rows, self.rows[1:], ends, ends[1:]):
            if ramp <= e1:
                return s0 + (s1 - s0) * (ramp - e0) / (e1 - e0)
        return ramp / self.rows[-1][1].duration

    def points(self, start, ramp, low, high):
        """(time, voltage) corners of an edge from LOW to HIGH that starts at START and lasts RAMP seconds."""
        return self.at(self.slew_of(ramp)).points(start, ramp, low, high)

    def table(self, slews):
        """Rows (slew, times in seconds), one at each of SLEWS, each the edge that a deck at that slew
        drives, so that a reader that takes the nearest row, or interpolates between rows, drives the
        very edge of a table's measurement at every slew index."""
        # Checked before sorting, so that a slew of another type is refused rather than raising in sorted
        slews = list(slews)
        if not slews or not all(isinstance(slew, float) and math.isfinite(slew) and slew > 0 for slew in slews):
            raise WaveformError(f"driver waveform rows need positive slews, not {slews[:4]}")
        slews = sorted(set(slews))
        return [(slew, [slew * time for time in self.at(slew).times]) for slew in slews]


def check(shares, times):
    """Shares from 0 to 1 and times from 0, both rising, as many of each, all finite."""
    if not isinstance(shares, tuple) or not isinstance(times, tuple):
        raise WaveformError(f"a shape's shares and times are sequences, not {type(shares).__name__} and "
                            f"{type(times).__name__}")
    if len(shares) != len(times) or len(shares) < 2:
        raise WaveformError(f"a shape needs as many times as shares, at least two ({len(shares)} shares, "
                            f"{len(times)} times)")
    for name, values in (("share", shares), ("time", times)):
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in values):
            raise WaveformError(f"a {name} of the shape is not a finite number: {list(values)}")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise WaveformError(f"the shape's {name}s do not rise: {list(values)}")
    if shares[0] != 0.0 or shares[-1] != 1.0 or times[0] != 0.0:
        raise WaveformError(f"a shape runs from share 0 at time 0 to share 1, not {shares[0]} at {times[0]} "
                            f"to {shares[-1]}")


def straight(header, edge):
    """A straight ramp, rail to rail, whose slew is one, at every slew."""
    return Driver(((1.0, Shape((0.0, 1.0), (0.0, header.ramp_per_slew(edge)))),))


def slew_shares(header, edge):
    """Shares of the swing at the header's two slew thresholds of EDGE, earlier first."""
    lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    return (lower, upper) if edge == "rise" else (1 - upper, 1 - lower)


def from_crossings(header, edge, crossings):
    """The shape of an edge and its slew (s) from the times (s) at which it crossed each share of MEASURED;
    each end is drawn out to its rail along the last measured interval, and the time is counted in the
    edge's own slews."""
    if sorted(crossings) != sorted(MEASURED):
        raise WaveformError(f"{edge} edge: crossings at shares {sorted(crossings)}, not {list(MEASURED)}")
    times = [crossings[share] for share in MEASURED]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{edge} edge: crossing times {times} do not rise with the share, so the edge is "
                            "not monotonic")
    first = times[0] - (times[1] - times[0]) * MEASURED[0] / (MEASURED[1] - MEASURED[0])
    last = times[-1] + (times[-1] - times[-2]) * (1 - MEASURED[-1]) / (MEASURED[-1] - MEASURED[-2])
    absolute = [first, *times, last]
    raw = Shape(SHARES, tuple(time - first for time in absolute))
    lower, upper = slew_shares(header, edge)
    slew = (raw.at(upper) - raw.at(lower)) / header.slew_derate_from_library
    return Shape(SHARES, tuple(time / slew for time in raw.times)), slew


# ----------------------------------------------------------------------------
# Stored form
# ----------------------------------------------------------------------------

def to_json(drivers):
    return {edge: [{"slew": slew, "shares": list(shape.shares), "times": list(shape.times)}
                   for slew, shape in drivers[edge].rows] for edge in EDGES}


def from_json(data):
    if not isinstance(data, dict) or sorted(data) != sorted(EDGES):
        raise WaveformError(f"a driver waveform names the edges rise and fall, not {data!r:.80}")
    drivers = {}
    for edge in EDGES:
        if not isinstance(data[edge], list):
            raise WaveformError(f"the {edge} waveform is a list of rows, not {data[edge]!r:.80}")
        rows = []
        for item in data[edge]:
            if not isinstance(item, dict) or sorted(item) != ["shares", "slew", "times"] \
                    or not isinstance(item["shares"], list) or not isinstance(item["times"], list):
                raise WaveformError(f"a row of the {edge} waveform holds a slew and lists of shares and times, "
                                    f"not {item!r:.80}")
            rows.append((item["slew"], Shape(tuple(item["shares"]), tuple(item["times"]))))
        drivers[edge] = Driver(tuple(rows))
    return drivers
