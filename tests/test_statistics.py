# ----------------------------------------------------------------------------
# test_statistics.py : sample statistics and bootstrap intervals
# ----------------------------------------------------------------------------

import json
import math
import statistics as reference
from collections import Counter

import numpy as np
import pytest
from scipy.stats import beta

from toniq.statistics import (Interval, StatisticsError, Summary, bootstrap, harrell_davis, hd_weights, median,
                              sigma, sigma_log, skewness, summarise, values_of)

WHAT = "delay of inv_1 A fall at s1l1"

NORMAL_MEAN  = 1.0
NORMAL_SIGMA = 0.1
LOG_MEDIAN   = 2e-9
LOG_SIGMA    = 0.25
Z_99         = 2.326

NORMAL    = np.random.default_rng(2026).normal(NORMAL_MEAN, NORMAL_SIGMA, 20000)
LOGNORMAL = np.random.default_rng(1220).lognormal(math.log(LOG_MEDIAN), LOG_SIGMA, 20000)
SKEWED    = np.sort(np.random.default_rng(17).lognormal(0.0, 0.6, 60))


def hd_by_hand(values, quantile):
    ordered = sorted(values)
    count = len(ordered)
    a, b = (count + 1) * quantile, (count + 1) * (1 - quantile)
    weights = [beta.cdf(i / count, a, b) - beta.cdf((i - 1) / count, a, b) for i in range(1, count + 1)]
    return sum(weight * value for weight, value in zip(weights, ordered)), weights


# ----------------------------------------------------------------------------
# Sigma
# ----------------------------------------------------------------------------

def test_sigma_by_hand():
    values = [1.0, 2.0, 3.0, 4.0, 9.0]
    expected = reference.stdev(values)
    assert sigma(values) == pytest.approx(expected, rel=1e-12), f"sigma of {values}: {sigma(values)} against {expected}"

    rows = sigma([values, values[::-1]], rows=True)
    assert rows == pytest.approx([expected, expected], rel=1e-12), f"sigma of rows {rows} against {expected}"

    summary = summarise(values, resamples=50)
    assert summary.sigma == pytest.approx(expected, rel=1e-12), \
        f"sigma of the summary {summary.sigma} against {expected}"


def test_sigma_of_normal_sample():
    value = sigma(NORMAL)
    assert value == pytest.approx(NORMAL_SIGMA, rel=0.02), f"sigma of the normal sample {value} against {NORMAL_SIGMA}"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the draw of seed 31 has a sample sigma of 0.0882, and its interval (0.0766 to 0.0987) "
                          "misses 0.1, which a 95 % interval does for about one draw in twenty")
def test_sigma_interval_contains_true_sigma():
    sample = np.random.default_rng(31).normal(NORMAL_MEAN, NORMAL_SIGMA, 100)
    found = summarise(sample, WHAT).sigma_interval
    assert found.contains(NORMAL_SIGMA), f"sigma of 100 normal samples: interval {found} misses {NORMAL_SIGMA}"


def test_sigma_interval_coverage():
    # The percentile interval of sigma runs short of 95 % at 100 samples (185 of these 200 draws), so 170 are asked
    draws = np.random.default_rng(5).normal(NORMAL_MEAN, NORMAL_SIGMA, (200, 100))
    hits = sum(summarise(draw, WHAT).sigma_interval.contains(NORMAL_SIGMA) for draw in draws)
    assert hits >= 170, f"sigma of 100 normal samples: {hits} of 200 intervals hold {NORMAL_SIGMA}"


def test_sigma_log_of_lognormal():
    value = sigma_log(LOGNORMAL)
    assert value == pytest.approx(LOG_SIGMA, rel=0.02), f"sigma of ln(lognormal) {value} against {LOG_SIGMA}"

    summary = summarise(LOGNORMAL[:100], WHAT, logarithm=True)
    assert summary.sigma_log == pytest.approx(sigma(np.log(LOGNORMAL[:100])), rel=1e-12), \
        f"sigma of ln in the summary {summary.sigma_log}"
    assert summary.sigma_log_interval.contains(summary.sigma_log), \
        f"sigma of ln {summary.sigma_log} outside its interval {summary.sigma_log_interval}"


@pytest.mark.parametrize("values", [[1.0, 0.0, 2.0], [1.0, -1e-12, 2.0]])
def test_sigma_log_rejects_values_at_or_below_zero(values):
    with pytest.raises(StatisticsError, match=f"{WHAT}: ln is not defined"):
        sigma_log(values, WHAT)
    assert summarise(values, WHAT, logarithm=True, resamples=50).sigma_log is None
    assert summarise(values, WHAT, logarithm=True, resamples=50).sigma_log_interval is None


def test_sigma_log_of_smallest_positive_values():
    values = [5e-324, 1e-300, 1e-12]
    assert math.isfinite(sigma_log(values)), f"sigma of ln {values}"
    assert summarise(values, logarithm=True, resamples=50).sigma_log is not None
    assert summarise(values, logarithm=False, resamples=50).sigma_log is None


# ----------------------------------------------------------------------------
# Median and percentiles
# ----------------------------------------------------------------------------

def test_median_of_normal_sample():
    # Standard error of the median is 1.25 sigma / sqrt(n), 0.0009 here
    assert median(NORMAL) == pytest.approx(NORMAL_MEAN, abs=0.004)
    assert median(NORMAL) == pytest.approx(float(np.mean(NORMAL)), abs=0.004)


def test_lognormal_percentiles_and_median():
    # A quantile estimate's standard error is sqrt(q (1 - q) / n) / phi(z_q) in units of s, which at 20,000
    # values is 0.026 s at the 1st and 99th percentiles and 0.009 s at the median. For s = 0.25 the bounds of
    # 3 % and 1 % are over four standard errors.
    low = LOG_MEDIAN * math.exp(-Z_99 * LOG_SIGMA)
    high = LOG_MEDIAN * math.exp(Z_99 * LOG_SIGMA)
    assert harrell_davis(LOGNORMAL, 0.01) == pytest.approx(low, rel=0.03)
    assert harrell_davis(LOGNORMAL, 0.99) == pytest.approx(high, rel=0.03)
    assert harrell_davis(LOGNORMAL, 0.5) == pytest.approx(LOG_MEDIAN, rel=0.01)
    assert median(LOGNORMAL) == pytest.approx(LOG_MEDIAN, rel=0.01)


@pytest.mark.parametrize("values", [[3.0, 1.0, 7.0], [3.0, 1.0, 7.0, 4.5]])
@pytest.mark.parametrize("quantile", [0.01, 0.3, 0.99])
def test_harrell_davis_by_hand(values, quantile):
    expected, weights = hd_by_hand(values, quantile)
    assert hd_weights(len(values), quantile) == pytest.approx(weights, rel=1e-12)
    assert harrell_davis(values, quantile) == pytest.approx(expected, rel=1e-12)

    # The hand value must tell a swapped quantile and a doubled value apart
    swapped, _ = hd_by_hand(values, 1 - quantile)
    assert harrell_davis(values, quantile) != pytest.approx(swapped, rel=1e-3)
    assert harrell_davis(values, quantile) != pytest.approx(2 * expected, rel=1e-3)


@pytest.mark.parametrize("count", [1, 2, 100, 2000])
@pytest.mark.parametrize("quantile", [0.01, 0.99])
def test_hd_weights_sum_to_one(count, quantile):
    weights = hd_weights(count, quantile)
    assert weights.shape == (count,)
    assert np.all(weights >= 0)
    assert weights.sum() == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("count, quantile", [(0, 0.5), (2.0, 0.5), (True, 0.5), (3, 0.0), (3, 1.0), (3, -0.2),
                                             (3, "0.5"), (3, math.nan)])
def test_hd_weights_reject(count, quantile):
    with pytest.raises(StatisticsError, match="Harrell-Davis"):
        hd_weights(count, quantile)


def test_order_does_not_matter():
    forward, backward = SKEWED, SKEWED[::-1].copy()
    assert median(forward) == median(backward)
    for quantile in (0.01, 0.99):
        assert harrell_davis(forward, quantile) == harrell_davis(backward, quantile)
    assert summarise(forward, WHAT, logarithm=True) == summarise(backward, WHAT, logarithm=True)


@pytest.mark.parametrize("values", [SKEWED, -SKEWED])
def test_percentiles_straddle_median(values):
    summary = summarise(values, WHAT)
    assert summary.p01 < summary.median < summary.p99
    assert summary.p01_interval.high < summary.p99_interval.low


def test_median_of_even_count():
    assert median([4.0, 1.0, 3.0, 2.0]) == 2.5


# ----------------------------------------------------------------------------
# Skewness
# ----------------------------------------------------------------------------

RIGHT = [1.0, 1.0, 1.2, 2.0, 10.0]
LEFT  = [-10.0, -2.0, -1.2, -1.0, -1.0]


def g1_by_hand(values):
    count = len(values)
    mean = sum(values) / count
    second = sum((value - mean) ** 2 for value in values) / count
    third = sum((value - mean) ** 3 for value in values) / count
    return third / second ** 1.5 * math.sqrt(count * (count - 1)) / (count - 2)


@pytest.mark.parametrize("values, sign", [(RIGHT, 1), (RIGHT[::-1], 1), (LEFT, -1), (LEFT[::-1], -1)])
def test_skewness_sign(values, sign):
    found = skewness(values)
    assert math.copysign(1, found) == sign
    assert found == pytest.approx(g1_by_hand(values), rel=1e-12)


def test_skewness_limits():
    with pytest.raises(StatisticsError, match="at least 3"):
        skewness([1.0, 2.0], WHAT)
    assert skewness([1.0, 2.0, 4.0]) > 0
    with pytest.raises(StatisticsError, match=f"{WHAT}: skewness is not defined"):
        skewness([2e-9, 2e-9, 2e-9], WHAT)
    with pytest.raises(StatisticsError, match=WHAT):
        summarise([2e-9] * 10, WHAT)


# ----------------------------------------------------------------------------
# Intervals
# ----------------------------------------------------------------------------

def test_interval_contains():
    interval = Interval(1.0, 2.0)
    assert interval.contains(1.0) and interval.contains(2.0)
    assert interval.contains(math.nextafter(1.0, 2.0)) and interval.contains(math.nextafter(2.0, 1.0))
    assert not interval.contains(math.nextafter(1.0, 0.0))
    assert not interval.contains(math.nextafter(2.0, 3.0))
    assert interval.width() == 1.0
    assert Interval(3.0, 3.0).width() == 0.0


@pytest.mark.parametrize("low, high", [(2.0, 1.0), (math.nextafter(1.0, 2.0), 1.0), (math.nan, 1.0),
                                       (0.0, math.inf), ("0.1", 1.0), (None, 1.0), (True, 1.0)])
def test_interval_rejects(low, high):
    with pytest.raises(StatisticsError, match="interval"):
        Interval(low, high)


# ----------------------------------------------------------------------------
# Bootstrap
# ----------------------------------------------------------------------------

def row_medians(rows):
    return np.median(rows, axis=1)


def test_bootstrap_repeatable():
    sample = LOGNORMAL[:100]
    first = bootstrap(sample, row_medians, what=WHAT)
    assert bootstrap(sample, row_medians, what=WHAT) == first
    assert bootstrap(sample, row_medians, seed=1, what=WHAT) != first
    assert first.contains(median(sample))


def test_bootstrap_level():
    sample = LOGNORMAL[:100]
    wide = bootstrap(sample, row_medians, level=0.99)
    narrow = bootstrap(sample, row_medians, level=0.5)
    assert narrow.low >= wide.low and narrow.high <= wide.high
    assert narrow.width() < wide.width()


def test_summary_intervals_match_bootstrap():
    sample = LOGNORMAL[:100]
    summary = summarise(sample, WHAT, logarithm=True)
    pairs = [
        (summary.median_interval,    bootstrap(sample, row_medians)),
        (summary.sigma_interval,     bootstrap(sample, lambda rows: sigma(rows, rows=True))),
        (summary.p01_interval,       bootstrap(sample, lambda rows: np.sort(rows, axis=1) @ hd_weights(100, 0.01))),
        (summary.p99_interval,       bootstrap(sample, lambda rows: np.sort(rows, axis=1) @ hd_weights(100, 0.99))),
        (summary.sigma_log_interval, bootstrap(sample, lambda rows: sigma(np.log(rows), rows=True))),
    ]

    # The summary sorts its rows once, which moves a sum by a rounding step
    for found, expected in pairs:
        assert (found.low, found.high) == pytest.approx((expected.low, expected.high), rel=1e-12)


def multiplicities(sample, groups):
    drawn = []

    def keep(rows):
        drawn.append(rows)
        return rows.mean(axis=1)

    bootstrap(sample, keep, resamples=200, groups=groups, what=WHAT)
    return [Counter(row.tolist()).values() for row in drawn[0]]


def test_bootstrap_groups_keep_pairs():
    values = np.arange(1.0, 21.0)
    sample = np.repeat(values, 2)
    pairs = [[2 * i, 2 * i + 1] for i in range(values.size)]
    assert all(count % 2 == 0 for row in multiplicities(sample, pairs) for count in row)

    # Drawn plainly, the same sample splits pairs
    assert any(count % 2 for row in multiplicities(sample, None) for count in row)


@pytest.mark.parametrize("groups", [
    [[0, 1], [2, 4]],            # index past the sample
    [[0, 1], [1, 2]],            # index twice, one left out
    [[0, 1, 2], [3]],            # unequal sizes
    [[0, 1, 2, 3]],              # one group
    [[0.0, 1.0], [2.0, 3.0]],    # not indices
    "pairs",
])
def test_bootstrap_rejects_bad_groups(groups):
    with pytest.raises(StatisticsError, match=WHAT):
        bootstrap([1.0, 2.0, 3.0, 4.0], lambda rows: rows.mean(axis=1), groups=groups, what=WHAT)


@pytest.mark.parametrize("statistic", [
    lambda rows: rows.mean(),
    lambda rows: rows,
    lambda rows: np.full(rows.shape[0], np.nan),
])
def test_bootstrap_rejects_bad_statistic(statistic):
    with pytest.raises(StatisticsError, match=WHAT):
        bootstrap([1.0, 2.0, 3.0], statistic, resamples=20, what=WHAT)


@pytest.mark.parametrize("options, word", [
    ({"resamples": 0}, "resample count"), ({"resamples": 10.0}, "resample count"), ({"seed": -1}, "seed"),
    ({"level": 1.0}, "level"), ({"level": 0.0}, "level"),
])
def test_bootstrap_rejects_bad_options(options, word):
    with pytest.raises(StatisticsError, match=word):
        bootstrap([1.0, 2.0, 3.0], row_medians, **options)


def test_bootstrap_smallest_options():
    assert bootstrap([1.0, 2.0], row_medians, resamples=1, seed=0).width() == 0.0


# ----------------------------------------------------------------------------
# Bad samples
# ----------------------------------------------------------------------------

CALLS = {
    "values_of":     lambda values: values_of(values, WHAT),
    "median":        lambda values: median(values, WHAT),
    "sigma":         lambda values: sigma(values, WHAT),
    "sigma_log":     lambda values: sigma_log(values, WHAT),
    "skewness":      lambda values: skewness(values, WHAT),
    "harrell_davis": lambda values: harrell_davis(values, 0.01, WHAT),
    "bootstrap":     lambda values: bootstrap(values, row_medians, resamples=20, what=WHAT),
    "summarise":     lambda values: summarise(values, WHAT, logarithm=True, resamples=20),
}

BAD = {
    "empty":      ([],                        "no samples"),
    "one":        ([1e-9],                    "one sample"),
    "nan":        ([1e-9, math.nan, 2e-9],    "NaN or inf"),
    "inf":        ([1e-9, 2e-9, -math.inf],   "NaN or inf"),
    "garbled":    ("1.2e-9x",                 "not numbers"),
    "in list":    ([1e-9, "1.2e-9x", 3e-9],   "not numbers"),
    "none":       (None,                      "None"),
    "none in":    ([1e-9, None, 3e-9],        "not numbers"),
    "ragged":     ([[1e-9], [2e-9, 3e-9]],    "array"),
    "2-D":        ([[1e-9, 2e-9], [3e-9, 4e-9]], "one axis"),
}


@pytest.mark.parametrize("call", CALLS.values(), ids=CALLS.keys())
@pytest.mark.parametrize("values, words", BAD.values(), ids=BAD.keys())
def test_bad_samples(call, values, words):
    with pytest.raises(StatisticsError) as raised:
        call(values)
    assert str(raised.value).startswith(f"{WHAT}: ")
    assert words in str(raised.value)


def test_two_samples_are_enough():
    assert values_of([2, 1], WHAT).tolist() == [2.0, 1.0]
    assert sigma([1e-9, 3e-9]) == pytest.approx(math.sqrt(2) * 1e-9, rel=1e-12), "sigma of two samples"


# ----------------------------------------------------------------------------
# Summary records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("logarithm", [True, False])
def test_summary_round_trip(logarithm):
    summary = summarise(SKEWED, WHAT, logarithm=logarithm)
    assert (summary.sigma_log is not None) == logarithm
    assert Summary.from_json(json.loads(json.dumps(summary.to_json()))) == summary


def garbled(change):
    record = summarise(SKEWED, WHAT, logarithm=True).to_json()
    change(record)
    return record


@pytest.mark.parametrize("record, words", [
    (garbled(lambda record: record.pop("p99")),                             "missing fields ['p99']"),
    (garbled(lambda record: record.update(p01="6.1e-10")),                  "p01 '6.1e-10' is not a finite"),
    (garbled(lambda record: record.update(median=None)),                    "median None"),
    (garbled(lambda record: record.update(sigma=-1e-12)),                   "below zero"),
    (garbled(lambda record: record.update(count=2)),                        "count 2"),
    (garbled(lambda record: record.update(count=True)),                     "count True"),
    (garbled(lambda record: record.update(extra=1)),                        "unknown fields ['extra']"),
    (garbled(lambda record: record.update(median_interval=[1.0, 2.0])),     "median_interval"),
    (garbled(lambda record: record.update(p99_interval={"low": 2.0, "high": 1.0})), "p99_interval"),
    (garbled(lambda record: record.update(sigma_log_interval=None)),        "together"),
    ([1, 2, 3],                                                             "not a mapping"),
])
def test_summary_rejects_garbled(record, words):
    with pytest.raises(StatisticsError, match="summary record") as raised:
        Summary.from_json(record)
    assert words in str(raised.value)
