# ----------------------------------------------------------------------------
# statistics.py : Monte Carlo sample statistics and bootstrap intervals
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields
from operator import index

import numpy as np
from scipy import stats

RESAMPLES   = 2000
SEED        = 20261220          # bootstrap generator seed (numpy default_rng)
LEVEL       = 0.95
PERCENTILES = (0.01, 0.99)
SKEW_LEAST  = 3                 # samples that the adjusted skewness G1 needs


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


# ----------------------------------------------------------------------------
# Intervals
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Interval:
    low:  float
    high: float

    def __post_init__(self):
        for name in ("low", "high"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise StatisticsError(f"interval {name} {_shown(value)} is not a number")
            if not math.isfinite(value):
                raise StatisticsError(f"interval {name} {value} is not finite")
            object.__setattr__(self, name, float(value))
        if self.low > self.high:
            raise StatisticsError(f"interval low {self.low} lies above its high {self.high}")

    def contains(self, value):
        return self.low <= value <= self.high

    def width(self):
        return self.high - self.low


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


def _stack(rows, what):
    stack = np.asarray(rows, dtype=float)
    if stack.ndim != 2 or stack.shape[1] < 2:
        raise StatisticsError(f"{what}: resamples must be rows of at least 2 values, got shape {stack.shape}")
    return stack


# ----------------------------------------------------------------------------
# Point estimates
# ----------------------------------------------------------------------------

def median(values, what="values"):
    return float(np.median(values_of(values, what)))


def sigma(values, what="values", rows=False):
    """Sample sigma (ddof 1), or one sigma a row of a stack of resamples when ROWS is set.

    Resamples and ln(values) take their sigma from here as well.
    """
    sample = _stack(values, what) if rows else values_of(values, what)
    spread = np.std(sample, axis=-1, ddof=1)
    return spread if rows else float(spread)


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


def _resampled(sample, resamples, seed, groups, what):
    """Rows of resamples, drawn plainly or as whole groups.

    A plain sample is sorted before the draw, so the rows depend on the values and not on their order.
    """
    resamples = _whole(resamples, "bootstrap resample count", 1)
    seed = _whole(seed, "bootstrap seed", 0)
    generator = np.random.default_rng(seed)
    if groups is None:
        ordered = np.sort(sample)
        return ordered[generator.integers(0, ordered.size, size=(resamples, ordered.size))]

    table = _group_table(groups, sample.size, what)
    chosen = generator.integers(0, table.shape[0], size=(resamples, table.shape[0]))
    return sample[table[chosen].reshape(resamples, sample.size)]


def _interval(estimates, resamples, level, what):
    estimates = np.asarray(estimates, dtype=float)
    if estimates.shape != (resamples,):
        raise StatisticsError(f"{what}: bootstrap statistic gave shape {estimates.shape} for "
                              f"{resamples} resamples")
    if not np.all(np.isfinite(estimates)):
        raise StatisticsError(f"{what}: bootstrap statistic gave NaN or inf")
    tail = (1 - level) / 2
    low, high = np.quantile(estimates, (tail, 1 - tail))
    return Interval(float(low), float(high))


def bootstrap(values, statistic, resamples=RESAMPLES, seed=SEED, level=LEVEL, groups=None, what="values"):
    """Percentile interval of STATISTIC, which maps rows of resamples to one value a row.

    GROUPS, when given, are index lists of one size that are drawn whole (antithetic pairs).
    """
    sample = values_of(values, what)
    level = _fraction(level, "bootstrap level")
    rows = _resampled(sample, resamples, seed, groups, what)
    return _interval(statistic(rows), rows.shape[0], level, what)


# ----------------------------------------------------------------------------
# Summary of one arc and point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Summary:
    count:              int
    median:             float
    sigma:              float
    skewness:           float
    p01:                float
    p99:                float
    median_interval:    Interval
    sigma_interval:     Interval
    p01_interval:       Interval
    p99_interval:       Interval
    sigma_log:          float | None = None        # None where ln is not defined or not asked for
    sigma_log_interval: Interval | None = None

    def to_json(self):
        record = {}
        for field in fields(self):
            value = getattr(self, field.name)
            record[field.name] = {"low": value.low, "high": value.high} if isinstance(value, Interval) else value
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

        count = data["count"]
        if isinstance(count, bool) or not isinstance(count, int) or count < SKEW_LEAST:
            raise StatisticsError(f"{what}: count {_shown(count)} is not a whole number of at least {SKEW_LEAST}")
        if number("sigma") < 0:
            raise StatisticsError(f"{what}: sigma {data['sigma']} is below zero")

        # Logarithm pair
        if (data["sigma_log"] is None) != (data["sigma_log_interval"] is None):
            raise StatisticsError(f"{what}: sigma_log and sigma_log_interval must be given together")
        logarithm = data["sigma_log"] is not None
        if logarithm and number("sigma_log") < 0:
            raise StatisticsError(f"{what}: sigma_log {data['sigma_log']} is below zero")

        return Summary(count=count, median=number("median"), sigma=number("sigma"), skewness=number("skewness"),
                       p01=number("p01"), p99=number("p99"),
                       median_interval=interval("median_interval"), sigma_interval=interval("sigma_interval"),
                       p01_interval=interval("p01_interval"), p99_interval=interval("p99_interval"),
                       sigma_log=number("sigma_log") if logarithm else None,
                       sigma_log_interval=interval("sigma_log_interval") if logarithm else None)


def summarise(values, what="values", logarithm=False, resamples=RESAMPLES, seed=SEED):
    """Point estimates and bootstrap intervals of one sample, all intervals from one set of resamples.

    LOGARITHM adds sigma of ln(values), which stays None when a value is at or below zero.
    """
    sample = values_of(values, what)
    low_quantile, high_quantile = PERCENTILES

    # Point estimates
    centre = median(sample, what)
    spread = sigma(sample, what)
    skew = skewness(sample, what)
    p01 = harrell_davis(sample, low_quantile, what)
    p99 = harrell_davis(sample, high_quantile, what)

    # Resampled estimates
    rows = np.sort(_resampled(sample, resamples, seed, None, what), axis=1)
    count = rows.shape[0]
    median_interval = _interval(np.median(rows, axis=1), count, LEVEL, what)
    sigma_interval = _interval(sigma(rows, what, rows=True), count, LEVEL, what)
    p01_interval = _interval(rows @ hd_weights(sample.size, low_quantile), count, LEVEL, what)
    p99_interval = _interval(rows @ hd_weights(sample.size, high_quantile), count, LEVEL, what)

    # Spread of ln(values)
    log_sigma = log_interval = None
    if logarithm and np.all(sample > 0):
        log_sigma = sigma_log(sample, what)
        log_interval = _interval(sigma(np.log(rows), what, rows=True), count, LEVEL, what)

    return Summary(count=sample.size, median=centre, sigma=spread, skewness=skew, p01=p01, p99=p99,
                   median_interval=median_interval, sigma_interval=sigma_interval,
                   p01_interval=p01_interval, p99_interval=p99_interval,
                   sigma_log=log_sigma, sigma_log_interval=log_interval)
