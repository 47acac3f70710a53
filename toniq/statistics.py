# ----------------------------------------------------------------------------
# statistics.py : Monte Carlo sample statistics and their intervals
# ----------------------------------------------------------------------------

import math
import warnings
from dataclasses import dataclass, fields
from functools import lru_cache
from operator import index

import numpy as np
from scipy import stats
from scipy.stats import DegenerateDataWarning

RESAMPLES     = 2000
SEED          = 20261220        # bootstrap generator seed (numpy default_rng)
BATCH         = 500             # resamples evaluated at a time
LEVEL         = 0.95
PERCENTILES   = (0.01, 0.99)
SKEW_LEAST    = 3               # samples that the adjusted skewness G1 needs
LEAST_SAMPLES = 10              # samples that summarise needs


class StatisticsError(ValueError):
    pass


def _shown(value, limit=60):
    text = repr(value)
    return text if len(text) <= limit else text[:limit - 3] + "..."


def _whole(value, name, least):
    try:
        number = index(value)
    except TypeError:
        raise StatisticsError(f"{name} {_shown(value)} is not a whole number") from None
    if isinstance(value, bool) or number < least:
        raise StatisticsError(f"{name} {_shown(value)} is not a whole number of at least {least}")
    return number


def _fraction(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise StatisticsError(f"{name} {_shown(value)} is not a number")
    if not 0.0 < float(value) < 1.0:
        raise StatisticsError(f"{name} {_shown(value)} lies outside (0, 1)")
    return float(value)


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise StatisticsError(f"interval {name} {_shown(value)} is not a number")
    if not math.isfinite(value):
        raise StatisticsError(f"interval {name} {value} is not finite")
    return float(value)


# ----------------------------------------------------------------------------
# Intervals
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Interval:
    low:  float
    high: float

    def __post_init__(self):
        for name in ("low", "high"):
            object.__setattr__(self, name, _finite(getattr(self, name), name))
        if self.low > self.high:
            raise StatisticsError(f"interval low {self.low} lies above its high {self.high}")

    def contains(self, value):
        return self.low <= value <= self.high

    def width(self):
        return self.high - self.low


@dataclass(frozen=True)
class OrderInterval:
    """Bounds taken at sample ranks (1-based, sorted sample). A side that no rank can close is None."""
    low:       float | None
    high:      float | None
    low_rank:  int | None
    high_rank: int | None
    closing:   int | None       # least sample count that closes both sides, None once both are closed

    def __post_init__(self):
        for side in ("low", "high"):
            value, rank = getattr(self, side), getattr(self, f"{side}_rank")
            if (value is None) != (rank is None):
                raise StatisticsError(f"interval {side} {_shown(value)} and its rank {_shown(rank)} "
                                      "must both be given or both be open")
            if value is not None:
                object.__setattr__(self, side, _finite(value, side))
                object.__setattr__(self, f"{side}_rank", _whole(rank, f"interval {side} rank", 1))

        both = self.low is not None and self.high is not None
        if both and self.low > self.high:
            raise StatisticsError(f"interval low {self.low} lies above its high {self.high}")
        if both and self.low_rank >= self.high_rank:
            raise StatisticsError(f"interval low rank {self.low_rank} is not below its high rank {self.high_rank}")

        if both and self.closing is not None:
            raise StatisticsError(f"interval closing count {_shown(self.closing)} is given, but both sides are closed")
        if not both:
            object.__setattr__(self, "closing", _whole(self.closing, "interval closing count", 1))

    def contains(self, value):
        above = self.low is None or self.low <= value
        below = self.high is None or value <= self.high
        return above and below


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def values_of(values, what):
    """A checked 1-D float array of at least two finite samples."""
    if values is None:
        raise StatisticsError(f"{what}: no samples (None)")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise StatisticsError(f"{what}: samples do not form an array ({error})") from None
    if array.dtype.kind not in "iuf":
        raise StatisticsError(f"{what}: samples are not numbers: {_shown(values)}")
    if array.ndim != 1:
        raise StatisticsError(f"{what}: samples must lie on one axis, got shape {array.shape}")
    if array.size == 0:
        raise StatisticsError(f"{what}: no samples")
    if array.size == 1:
        raise StatisticsError(f"{what}: one sample only, statistics need at least 2")

    sample = array.astype(float)
    bad = np.flatnonzero(~np.isfinite(sample))
    if bad.size:
        raise StatisticsError(f"{what}: {bad.size} of {sample.size} samples are NaN or inf "
                              f"(first at index {bad[0]}: {sample[bad[0]]})")
    return sample


# ----------------------------------------------------------------------------
# Point estimates
# ----------------------------------------------------------------------------

def median(values, what="values"):
    return float(np.median(values_of(values, what)))


def spread(values):
    """Sample sigma (ddof 1) along the last axis; every sigma here, of a sample or of its resamples, is
    taken by it."""
    return np.std(values, axis=-1, ddof=1)


def sigma(values, what="values"):
    return float(spread(values_of(values, what)))


def _logarithm(sample, what):
    low = np.flatnonzero(sample <= 0)
    if low.size:
        raise StatisticsError(f"{what}: ln is not defined, {low.size} of {sample.size} samples are at or "
                              f"below zero (least {sample.min()})")
    return np.log(sample)


def sigma_log(values, what="values"):
    return sigma(_logarithm(values_of(values, what), what), what)


def skewness(values, what="values"):
    """Adjusted Fisher-Pearson skewness G1."""
    sample = values_of(values, what)
    if sample.size < SKEW_LEAST:
        raise StatisticsError(f"{what}: skewness needs at least {SKEW_LEAST} samples, got {sample.size}")
    if np.ptp(sample) == 0:
        raise StatisticsError(f"{what}: skewness is not defined, every sample equals {sample[0]}")
    return float(stats.skew(sample, bias=False))


def hd_weights(count, quantile):
    """Harrell-Davis weights of the sorted sample, Beta((n+1)q, (n+1)(1-q)) CDF differences."""
    count = _whole(count, "Harrell-Davis sample count", 1)
    quantile = _fraction(quantile, "Harrell-Davis quantile")
    edges = np.arange(count + 1) / count
    return np.diff(stats.beta.cdf(edges, (count + 1) * quantile, (count + 1) * (1 - quantile)))


def harrell_davis(values, quantile, what="values"):
    sample = np.sort(values_of(values, what))
    return float(sample @ hd_weights(sample.size, quantile))


# ----------------------------------------------------------------------------
# Order-statistic intervals
# ----------------------------------------------------------------------------

def _closes(count, quantile, tail):
    lowest = stats.binom.sf(0, count, quantile)
    highest = stats.binom.cdf(count - 1, count, quantile)
    return lowest >= 1 - tail and highest >= 1 - tail


def _closing(quantile, tail):
    """Least count at which the first and the last rank both close their sides."""
    count = max(1, math.ceil(max(math.log(tail) / math.log(quantile), math.log(tail) / math.log(1 - quantile))))

    # Settle the rounding of the logarithms on the binomial itself
    while count > 1 and _closes(count - 1, quantile, tail):
        count -= 1
    while not _closes(count, quantile, tail):
        count += 1
    return count


@lru_cache(maxsize=256)
def _ranks(count, quantile, level):
    tail = (1 - level) / 2
    ranks = np.arange(1, count + 1)
    lows = ranks[stats.binom.sf(ranks - 1, count, quantile) >= 1 - tail]
    highs = ranks[stats.binom.cdf(ranks - 1, count, quantile) >= 1 - tail]
    low_rank = int(lows[-1]) if lows.size else None
    high_rank = int(highs[0]) if highs.size else None

    closed = low_rank is not None and high_rank is not None
    return low_rank, high_rank, None if closed else _closing(quantile, tail)


def order_ranks(count, quantile, level=LEVEL):
    """Ranks (1-based) of the distribution-free two-sided interval of a quantile, and the closing count.

    The low rank is the largest r with P(Bin(n, q) >= r) >= 1 - tail, the high rank the smallest s with
    P(Bin(n, q) <= s - 1) >= 1 - tail, where the tail is half of 1 - LEVEL. A side with no such rank is None.
    """
    count = _whole(count, "order-statistic sample count", 1)
    quantile = _fraction(quantile, "order-statistic quantile")
    level = _fraction(level, "order-statistic level")
    return _ranks(count, quantile, level)


def order_interval(values, quantile, what="values"):
    sample = np.sort(values_of(values, what))
    low_rank, high_rank, closing = order_ranks(sample.size, quantile)
    return OrderInterval(low=None if low_rank is None else float(sample[low_rank - 1]),
                         high=None if high_rank is None else float(sample[high_rank - 1]),
                         low_rank=low_rank, high_rank=high_rank, closing=closing)


# ----------------------------------------------------------------------------
# Bootstrap
# ----------------------------------------------------------------------------

def _group_table(groups, count, what):
    try:
        table = np.asarray(groups)
    except (TypeError, ValueError):
        raise StatisticsError(f"{what}: bootstrap groups must be index lists of one size") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 1 or table.dtype.kind not in "iu":
        raise StatisticsError(f"{what}: bootstrap groups must be at least 2 index lists of one size, "
                              f"got {_shown(groups)}")
    if not np.array_equal(np.sort(table, axis=None), np.arange(count)):
        raise StatisticsError(f"{what}: bootstrap groups must hold each of the {count} sample indices "
                              f"exactly once")
    return table


def _units(sample, groups, what):
    """Samples as a (units x unit size) array, one resampling unit a row.

    Without groups every sample is its own unit, placed in sorted order so that the draw depends on the
    values and not on their order.
    """
    if groups is None:
        return sample[np.argsort(sample, kind="stable")][:, np.newaxis]
    return sample[_group_table(groups, sample.size, what)]


def bootstrap(values, statistic, groups=None, what="values"):
    """BCa intervals of the figures of STATISTIC, drawn over whole resampling units.

    STATISTIC maps pooled samples (one resample along the last axis) to a dict of figure name and array
    over the leading axes. GROUPS, when given, are index lists of one size drawn whole (antithetic pairs).
    """
    sample = values_of(values, what)
    columns = tuple(_units(sample, groups, what).T)
    names = []

    # Units are drawn by scipy as paired columns, then pooled again for the statistic
    def pooled(*drawn, axis=-1):
        merged = np.concatenate(drawn, axis=-1)
        figures = statistic(merged)
        if not isinstance(figures, dict) or not figures:
            raise StatisticsError(f"{what}: bootstrap statistic gave {_shown(figures)}, not a dict of figures")
        names[:] = list(figures)
        stack = [np.asarray(figure, dtype=float) for figure in figures.values()]
        for name, figure in zip(names, stack):
            if figure.shape != merged.shape[:-1]:
                raise StatisticsError(f"{what}: bootstrap statistic gave {name} of shape {figure.shape} for "
                                      f"resamples of shape {merged.shape}")
        return np.stack(stack)

    # Batches of BATCH resamples keep the working arrays in cache, which takes about a third off the time of
    # 100 samples. The draw is the same as in one batch.
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always", DegenerateDataWarning)
        result = stats.bootstrap(columns, pooled, n_resamples=RESAMPLES, batch=BATCH, paired=True, vectorized=True,
                                 confidence_level=LEVEL, method="BCa", rng=np.random.default_rng(SEED))

    # Pass on other warnings, and refuse a degenerate interval
    degenerate = False
    for warning in caught:
        if issubclass(warning.category, DegenerateDataWarning):
            degenerate = True
        else:
            warnings.warn_explicit(warning.message, warning.category, warning.filename, warning.lineno)
    lows = np.atleast_1d(result.confidence_interval.low)
    highs = np.atleast_1d(result.confidence_interval.high)
    bad = [name for name, low, high in zip(names, lows, highs) if not (np.isfinite(low) and np.isfinite(high))]
    if degenerate or bad:
        raise StatisticsError(f"{what}: no BCa interval of {', '.join(bad or names)}, the resamples or the "
                              "jackknife are degenerate (too few distinct values)")

    intervals = {}
    for name, low, high in zip(names, lows, highs):
        try:
            intervals[name] = Interval(low, high)
        except StatisticsError as error:
            raise StatisticsError(f"{what}: BCa {name} {error}") from None
    return intervals


# ----------------------------------------------------------------------------
# Summary of one arc and point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Summary:
    count:              int
    units:              int                 # resampling units, samples or groups
    median:             float
    median_interval:    Interval
    sigma:              float
    sigma_log:          float | None        # None where a value is at or below zero
    sigma_log_interval: Interval | None
    skewness:           float
    skewness_interval:  Interval
    p01:                float
    p99:                float
    p01_interval:       OrderInterval
    p99_interval:       OrderInterval

    def to_json(self):
        record = {}
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, (Interval, OrderInterval)):
                value = {part.name: getattr(value, part.name) for part in fields(value)}
            record[field.name] = value
        return record

    @staticmethod
    def from_json(data, what="summary record"):
        if not isinstance(data, dict):
            raise StatisticsError(f"{what}: not a mapping but {type(data).__name__}")
        names = [field.name for field in fields(Summary)]
        missing = [name for name in names if name not in data]
        unknown = sorted(set(data) - set(names), key=str)
        if missing or unknown:
            raise StatisticsError(f"{what}: missing fields {missing}, unknown fields {unknown}")

        # Counts
        def whole(name, least):
            value = data[name]
            if isinstance(value, bool) or not isinstance(value, int) or value < least:
                raise StatisticsError(f"{what}: {name} {_shown(value)} is not a whole number of at least {least}")
            return value

        count = whole("count", LEAST_SAMPLES)
        units = whole("units", 2)
        if units > count or count % units:
            raise StatisticsError(f"{what}: {units} units do not split {count} samples evenly")

        # Numbers and intervals
        def number(name):
            value = data[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StatisticsError(f"{what}: {name} {_shown(value)} is not a finite number")
            return float(value)

        def interval(name):
            value = data[name]
            if not (isinstance(value, dict) and set(value) == {"low", "high"}):
                raise StatisticsError(f"{what}: {name} {_shown(value)} is not a low and high pair")
            try:
                return Interval(value["low"], value["high"])
            except StatisticsError as error:
                raise StatisticsError(f"{what}: {name}: {error}") from None

        def order(name):
            value = data[name]
            parts = [part.name for part in fields(OrderInterval)]
            if not (isinstance(value, dict) and set(value) == set(parts)):
                raise StatisticsError(f"{what}: {name} {_shown(value)} does not hold exactly {', '.join(parts)}")
            try:
                found = OrderInterval(**value)
            except StatisticsError as error:
                raise StatisticsError(f"{what}: {name}: {error}") from None
            for rank in (found.low_rank, found.high_rank):
                if rank is not None and rank > count:
                    raise StatisticsError(f"{what}: {name} rank {rank} lies outside 1 to {count}")
            if found.closing is not None and found.closing <= count:
                raise StatisticsError(f"{what}: {name} closing count {found.closing} is not above {count}")
            return found

        if number("sigma") < 0:
            raise StatisticsError(f"{what}: sigma {data['sigma']} is below zero")

        # Logarithm pair
        if (data["sigma_log"] is None) != (data["sigma_log_interval"] is None):
            raise StatisticsError(f"{what}: sigma_log and sigma_log_interval must be given together")
        logarithm = data["sigma_log"] is not None
        if logarithm and number("sigma_log") < 0:
            raise StatisticsError(f"{what}: sigma_log {data['sigma_log']} is below zero")

        return Summary(count=count, units=units,
                       median=number("median"), median_interval=interval("median_interval"),
                       sigma=number("sigma"),
                       sigma_log=number("sigma_log") if logarithm else None,
                       sigma_log_interval=interval("sigma_log_interval") if logarithm else None,
                       skewness=number("skewness"), skewness_interval=interval("skewness_interval"),
                       p01=number("p01"), p99=number("p99"),
                       p01_interval=order("p01_interval"), p99_interval=order("p99_interval"))


def summarise(values, what="values", groups=None):
    """Point estimates and intervals of one sample.

    Median, sigma of ln and skewness take BCa intervals from one bootstrap over the resampling units
    (GROUPS, or every sample alone). The 1st and 99th percentiles take order-statistic intervals.
    Sigma of ln stays None when a value is at or below zero.
    """
    sample = values_of(values, what)
    if sample.size < LEAST_SAMPLES:
        raise StatisticsError(f"{what}: {sample.size} samples, a summary needs at least {LEAST_SAMPLES}")
    if np.ptp(sample) == 0:
        raise StatisticsError(f"{what}: every sample equals {sample[0]}, so no spread or interval can be taken")
    low_quantile, high_quantile = PERCENTILES
    units = sample.size if groups is None else _group_table(groups, sample.size, what).shape[0]
    positive = bool(np.all(sample > 0))

    def figures(pooled):
        # The median partitions POOLED in place, which leaves the other figures as they were
        found = {"median": np.median(pooled, axis=-1, overwrite_input=True)}
        if positive:
            found["sigma_log"] = spread(np.log(pooled))
        found["skewness"] = stats.skew(pooled, axis=-1, bias=False)
        return found

    intervals = bootstrap(sample, figures, groups, what)

    return Summary(count=sample.size, units=units,
                   median=median(sample, what), median_interval=intervals["median"],
                   sigma=sigma(sample, what),
                   sigma_log=sigma_log(sample, what) if positive else None,
                   sigma_log_interval=intervals["sigma_log"] if positive else None,
                   skewness=skewness(sample, what), skewness_interval=intervals["skewness"],
                   p01=harrell_davis(sample, low_quantile, what), p99=harrell_davis(sample, high_quantile, what),
                   p01_interval=order_interval(sample, low_quantile, what),
                   p99_interval=order_interval(sample, high_quantile, what))
