# ----------------------------------------------------------------------------
# test_statistics.py : sample statistics and their intervals
# ----------------------------------------------------------------------------

import json
import math
import statistics as reference
import warnings
from collections import Counter
from dataclasses import replace

import numpy as np
import pytest
from scipy import stats
from scipy.stats import DegenerateDataWarning, beta, norm

from toniq import statistics
from toniq.statistics import (LEAST_SAMPLES, RESAMPLES, SEED, Interval, OrderInterval, StatisticsError, Summary,
                              bootstrap, harrell_davis, hd_weights, median, order_interval, order_ranks, sigma,
                              sigma_log, skewness, summarise, values_of)

WHAT = "delay of inv_1 A fall at s1l1"

NORMAL_MEAN  = 1.0
NORMAL_SIGMA = 0.1
LOG_MEDIAN   = 2e-9
LOG_SIGMA    = 0.25
Z_99         = 2.326

NORMAL    = np.random.default_rng(2026).normal(NORMAL_MEAN, NORMAL_SIGMA, 20000)
LOGNORMAL = np.random.default_rng(1220).lognormal(math.log(LOG_MEDIAN), LOG_SIGMA, 20000)
SKEWED    = np.sort(np.random.default_rng(17).lognormal(0.0, 0.6, 60))
SPREAD    = np.linspace(1e-9, 3e-9, LEAST_SAMPLES)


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

    longer = values + [5.0, 6.0, 7.0, 8.0, 10.0]
    summary = summarise(longer)
    assert summary.sigma == pytest.approx(reference.stdev(longer), rel=1e-12), \
        f"sigma of the summary {summary.sigma} against {reference.stdev(longer)}"


def test_sigma_of_normal_sample():
    value = sigma(NORMAL)
    assert value == pytest.approx(NORMAL_SIGMA, rel=0.02), f"sigma of the normal sample {value} against {NORMAL_SIGMA}"


# ln of these samples is the normal draw of the same seed, so sigma of ln is that draw's sigma
def exp_normal(seed, shape):
    return np.exp(np.random.default_rng(seed).normal(NORMAL_MEAN, NORMAL_SIGMA, shape))


# The draw of seed 31 has a sample sigma of 0.0882. Its old percentile interval of sigma missed 0.1, and the
# BCa interval of sigma of ln (0.0781 to 0.1006) holds it by a small margin.
def test_sigma_log_interval_contains_true_sigma():
    found = summarise(exp_normal(31, 100), WHAT).sigma_log_interval
    assert found.contains(NORMAL_SIGMA), f"sigma of ln of 100 samples: interval {found} misses {NORMAL_SIGMA}"


def test_sigma_log_interval_coverage():
    # A quick guard at 200 draws, which hold 187 today. The bar of 178 (89 %) is four binomial standard
    # deviations below 95 %. The coverage runs in test_coverage.py are the measure.
    hits = sum(summarise(draw, WHAT).sigma_log_interval.contains(NORMAL_SIGMA) for draw in exp_normal(5, (200, 100)))
    assert hits >= 178, f"sigma of ln of 100 samples: {hits} of 200 intervals hold {NORMAL_SIGMA}"


def test_sigma_log_of_lognormal():
    value = sigma_log(LOGNORMAL)
    assert value == pytest.approx(LOG_SIGMA, rel=0.02), f"sigma of ln(lognormal) {value} against {LOG_SIGMA}"

    summary = summarise(LOGNORMAL[:100], WHAT)
    assert summary.sigma_log == pytest.approx(sigma(np.log(LOGNORMAL[:100])), rel=1e-12), \
        f"sigma of ln in the summary {summary.sigma_log}"
    assert summary.sigma_log_interval.contains(summary.sigma_log), \
        f"sigma of ln {summary.sigma_log} outside its interval {summary.sigma_log_interval}"


@pytest.mark.parametrize("low", [0.0, -1e-12])
def test_sigma_log_rejects_values_at_or_below_zero(low):
    values = [1.0, low, 2.0]
    with pytest.raises(StatisticsError, match=f"{WHAT}: ln is not defined"):
        sigma_log(values, WHAT)

    summary = summarise(values + list(np.linspace(3.0, 9.0, LEAST_SAMPLES - 3)), WHAT)
    assert summary.sigma_log is None and summary.sigma_log_interval is None


def test_sigma_log_of_smallest_positive_values():
    values = [5e-324, 1e-300, 1e-12]
    assert math.isfinite(sigma_log(values)), f"sigma of ln {values}"
    summary = summarise(values + list(np.geomspace(1e-11, 1e-3, LEAST_SAMPLES - 3)))
    assert summary.sigma_log is not None and summary.sigma_log_interval.contains(summary.sigma_log)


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
    assert summarise(forward, WHAT) == summarise(backward, WHAT)


@pytest.mark.parametrize("values", [SKEWED, -SKEWED])
def test_percentiles_straddle_median(values):
    summary = summarise(values, WHAT)
    assert summary.p01 < summary.median < summary.p99
    assert summary.p01_interval.high < summary.median < summary.p99_interval.low


def test_median_of_even_count():
    assert median([4.0, 1.0, 3.0, 2.0]) == 2.5


# ----------------------------------------------------------------------------
# Order-statistic intervals
# ----------------------------------------------------------------------------

def binomial_at_most(count, chance, most):
    return sum(math.comb(count, k) * chance ** k * (1 - chance) ** (count - k) for k in range(most + 1))


def test_p99_ranks_at_100_samples():
    # Misses of the 99th percentile are Bin(100, 0.01). At most 3 misses has 0.9816, at most 2 has 0.9206,
    # so the 97th sample is the lowest rank that holds 97.5 %.
    assert binomial_at_most(100, 0.01, 3) == pytest.approx(0.98163, abs=1e-5)
    assert binomial_at_most(100, 0.01, 2) == pytest.approx(0.92063, abs=1e-5)

    # The largest sample lies above p99 with 1 - 0.99^100 = 0.634 only, and 368 samples first reach 97.5 %
    assert 1 - 0.99 ** 100 == pytest.approx(0.63397, abs=1e-5)
    assert 1 - 0.99 ** 368 >= 0.975 > 1 - 0.99 ** 367

    assert order_ranks(100, 0.99) == (97, None, 368)
    assert order_ranks(100, 0.01) == (None, 4, 368)


def test_ranks_at_400_samples():
    # Misses of p99 are Bin(400, 0.01): at most 8 has 0.979 and at most 7 has 0.951, so the lower rank is 392.
    # One miss or more has 1 - 0.99^400 = 0.982 and two or more 0.910, so the upper rank is 400.
    assert binomial_at_most(400, 0.01, 8) >= 0.975 > binomial_at_most(400, 0.01, 7)
    assert 1 - binomial_at_most(400, 0.01, 0) >= 0.975 > 1 - binomial_at_most(400, 0.01, 1)

    assert order_ranks(400, 0.99) == (392, 400, None)
    assert order_ranks(400, 0.01) == (1, 9, None)


@pytest.mark.parametrize("count", [100, 400])
@pytest.mark.parametrize("quantile", [0.01, 0.5, 0.99])
def test_ranks_match_quantile_test(count, quantile):
    ranks = np.arange(1.0, count + 1)
    expected = stats.quantile_test(ranks, p=quantile).confidence_interval(0.95)
    low_rank, high_rank, _ = order_ranks(count, quantile)
    assert (math.nan if low_rank is None else low_rank) == pytest.approx(expected.low, nan_ok=True)
    assert (math.nan if high_rank is None else high_rank) == pytest.approx(expected.high, nan_ok=True)


@pytest.mark.parametrize("quantile", [0.01, 0.5, 0.99])
def test_closing_count_is_least(quantile):
    closing = order_ranks(5, quantile)[2]
    assert None not in order_ranks(closing, quantile)[:2]
    assert None in order_ranks(closing - 1, quantile)[:2]
    assert order_ranks(closing, quantile)[2] is None


def test_order_interval_takes_ranked_samples():
    sample = np.random.default_rng(3).permutation(np.arange(1.0, 401.0)) * 1e-11
    found = order_interval(sample, 0.99, WHAT)
    assert (found.low, found.high) == pytest.approx((392e-11, 400e-11), rel=1e-12)
    assert (found.low_rank, found.high_rank, found.closing) == (392, 400, None)

    found = order_interval(sample[:100], 0.01, WHAT)
    assert found.high == np.sort(sample[:100])[3] and found.low is None and found.closing == 368


def test_order_interval_contains():
    upper_open = OrderInterval(low=2.0, high=None, low_rank=97, high_rank=None, closing=368)
    assert upper_open.contains(2.0) and upper_open.contains(1e300)
    assert not upper_open.contains(math.nextafter(2.0, 0.0))

    lower_open = OrderInterval(low=None, high=2.0, low_rank=None, high_rank=4, closing=368)
    assert lower_open.contains(-1e300) and lower_open.contains(2.0)
    assert not lower_open.contains(math.nextafter(2.0, 3.0))

    closed = OrderInterval(low=1.0, high=2.0, low_rank=1, high_rank=9, closing=None)
    assert closed.contains(1.0) and closed.contains(2.0)
    assert not closed.contains(math.nextafter(1.0, 0.0)) and not closed.contains(math.nextafter(2.0, 3.0))


@pytest.mark.parametrize("fields, words", [
    ({"low": 2.0, "high": 1.0, "low_rank": 1, "high_rank": 9, "closing": None}, "above"),
    ({"low": 1.0, "high": 2.0, "low_rank": 9, "high_rank": 9, "closing": None}, "rank 9 is not below"),
    ({"low": None, "high": 2.0, "low_rank": 3, "high_rank": 4, "closing": 368}, "open"),
    ({"low": 1.0, "high": None, "low_rank": 97, "high_rank": 100, "closing": 368}, "open"),
    ({"low": 1.0, "high": 2.0, "low_rank": 1, "high_rank": 9, "closing": 368}, "both sides are closed"),
    ({"low": 1.0, "high": None, "low_rank": 97, "high_rank": None, "closing": None}, "closing count"),
    ({"low": 1.0, "high": None, "low_rank": 0, "high_rank": None, "closing": 368}, "rank"),
    ({"low": 1.0, "high": None, "low_rank": 97.0, "high_rank": None, "closing": 368}, "rank"),
    ({"low": 1.0, "high": None, "low_rank": True, "high_rank": None, "closing": 368}, "rank"),
    ({"low": math.nan, "high": None, "low_rank": 97, "high_rank": None, "closing": 368}, "not finite"),
    ({"low": "1.0", "high": None, "low_rank": 97, "high_rank": None, "closing": 368}, "not a number"),
])
def test_order_interval_rejects(fields, words):
    with pytest.raises(StatisticsError, match="interval") as raised:
        OrderInterval(**fields)
    assert words in str(raised.value)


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


def test_skewness_in_summary():
    summary = summarise(SKEWED, WHAT)
    assert summary.skewness == pytest.approx(g1_by_hand(list(SKEWED)), rel=1e-12)
    assert summary.skewness_interval.contains(summary.skewness)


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
# BCa intervals
# ----------------------------------------------------------------------------

FIGURES = {
    "median":    np.median,
    "sigma_log": lambda values: np.std(np.log(values), ddof=1),
    "skewness":  lambda values: stats.skew(values, bias=False),
}


def bca_by_hand(values, figure, bias_scale=1.0):
    """BCa bounds (Efron and Tibshirani, eq. 14.10 to 14.15) on scipy's draw of the sorted sample."""
    ordered = np.sort(values)
    count = ordered.size
    draws = np.random.default_rng(SEED).integers(0, count, (RESAMPLES, count))
    spread = np.array([figure(ordered[row]) for row in draws])
    estimate = figure(ordered)
    bias = norm.ppf((np.sum(spread < estimate) + np.sum(spread <= estimate)) / (2 * RESAMPLES)) * bias_scale

    # Acceleration from the jackknife
    leave = np.array([figure(np.delete(ordered, i)) for i in range(count)])
    influence = leave.mean() - leave
    acceleration = np.sum(influence ** 3) / (6 * np.sum(influence ** 2) ** 1.5)

    tails = [norm.cdf(bias + (bias + z) / (1 - acceleration * (bias + z))) for z in norm.ppf([0.025, 0.975])]
    return tuple(np.quantile(spread, tails)), acceleration


@pytest.mark.parametrize("name", FIGURES)
def test_bca_by_hand(name):
    sample = LOGNORMAL[:100]
    found = getattr(summarise(sample, WHAT), f"{name}_interval")
    expected, acceleration = bca_by_hand(sample, FIGURES[name])
    assert (found.low, found.high) == pytest.approx(expected, rel=1e-9), f"BCa {name} against the hand figure"

    # The median of an even count leaves out one of two middle values, so its jackknife is symmetric
    if name == "median":
        assert acceleration == pytest.approx(0.0, abs=1e-12)

    # A doubled bias correction must move the bounds by more than the tolerance above
    doubled, _ = bca_by_hand(sample, FIGURES[name], bias_scale=2.0)
    assert (found.low, found.high) != pytest.approx(doubled, rel=1e-3)


@pytest.mark.parametrize("name", FIGURES)
def test_bca_matches_scipy_called_alone(name):
    sample = LOGNORMAL[:100]
    found = getattr(summarise(sample, WHAT), f"{name}_interval")
    figure = FIGURES[name]
    expected = stats.bootstrap((np.sort(sample),), figure, vectorized=False, n_resamples=RESAMPLES, method="BCa",
                               rng=np.random.default_rng(SEED)).confidence_interval
    assert (found.low, found.high) == pytest.approx((expected.low, expected.high), rel=1e-9)


def row_medians(pooled):
    return {"median": np.median(pooled, axis=-1)}


def test_bootstrap_repeatable():
    sample = LOGNORMAL[:100]
    first = bootstrap(sample, row_medians, what=WHAT)
    assert bootstrap(sample, row_medians, what=WHAT) == first
    assert first["median"].contains(median(sample))
    assert first["median"] == summarise(sample, WHAT).median_interval


@pytest.mark.parametrize("statistic, words", [
    (lambda pooled: pooled.mean(),                                    "not a dict"),
    (lambda pooled: {},                                               "not a dict"),
    (lambda pooled: {"mean": pooled},                                 "shape"),
    (lambda pooled: {"mean": np.full(pooled.shape[:-1], np.nan)},     "no BCa interval of mean"),
])
def test_bootstrap_rejects_bad_statistic(statistic, words):
    with pytest.raises(StatisticsError, match=WHAT) as raised:
        bootstrap(SPREAD, statistic, what=WHAT)
    assert words in str(raised.value)


@pytest.mark.parametrize("values, words", [
    ([2e-9] * 19 + [3e-9],                   "no BCa interval of skewness"),
    ([1.0] * 10 + [2.0] * 10,                "no BCa interval of sigma_log"),
    pytest.param([1e-9] * 10 + [2e-9] * 10, "no BCa interval of sigma_log", marks=pytest.mark.xfail(
        strict=True, raises=pytest.fail.Exception,
        reason="at 1e-9 and 2e-9 the flat jackknife of sigma of ln is left with rounding noise, so BCa returns "
               "0.3538 to 0.3556 about a sigma of ln of 0.3556 instead of failing")),
    (np.round(np.random.default_rng(1).normal(10.0, 1.0, 100)), "no BCa interval of median"),
])
def test_degenerate_jackknife_fails(values, words):
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        with pytest.raises(StatisticsError, match=WHAT) as raised:
            summarise(values, WHAT)
    assert words in str(raised.value)


def test_degenerate_warning_fails(monkeypatch):
    bootstrap_of_scipy = stats.bootstrap

    def warned(*args, **options):
        result = bootstrap_of_scipy(*args, **options)
        warnings.warn(DegenerateDataWarning("degenerate"))
        return result

    monkeypatch.setattr(statistics.stats, "bootstrap", warned)
    with pytest.raises(StatisticsError, match=f"{WHAT}: no BCa interval"):
        summarise(SKEWED, WHAT)


# ----------------------------------------------------------------------------
# Resampling units
# ----------------------------------------------------------------------------

def multiplicities(sample, groups):
    drawn = []

    # Resamples are whole rows of the sample's length, jackknife rows are shorter
    def keep(pooled):
        if pooled.ndim == 2 and pooled.shape[1] == len(sample):
            drawn.extend(pooled.tolist())
        return row_medians(pooled)

    bootstrap(sample, keep, groups=groups, what=WHAT)
    assert len(drawn) == RESAMPLES
    return [Counter(row).values() for row in drawn]


def test_pair_table_draws_whole_pairs():
    values = np.arange(1.0, 21.0)
    sample = np.repeat(values, 2)
    pairs = [[2 * i, 2 * i + 1] for i in range(values.size)]
    assert all(count % 2 == 0 for row in multiplicities(sample, pairs) for count in row)

    # Drawn plainly, the same sample splits pairs
    assert any(count % 2 for row in multiplicities(sample, None) for count in row)


PAIRED = 50
PAIRS  = np.column_stack([np.arange(PAIRED), np.arange(PAIRED) + PAIRED])


def test_antithetic_pairs_narrow_the_median():
    # Antithetic in the underlying normal variable, as the Monte Carlo decks draw them
    spread = np.random.default_rng(7).normal(0.0, 1.0, PAIRED)
    delay = LOG_MEDIAN * np.exp(LOG_SIGMA * np.concatenate([spread, -spread]))

    plain = summarise(delay, WHAT)
    paired = summarise(delay, WHAT, groups=PAIRS)
    assert (plain.units, paired.units) == (2 * PAIRED, PAIRED)
    assert paired.median_interval.width() < 0.1 * plain.median_interval.width(), \
        f"median interval of antithetic pairs {paired.median_interval} against {plain.median_interval} drawn plainly"
    assert paired.median_interval.contains(paired.median)


def test_exact_antithetic_pairs_are_refused():
    # Every draw of whole pairs a, 2m - a has the median m, so the jackknife is flat and BCa has no interval
    half = np.random.default_rng(7).normal(NORMAL_MEAN, NORMAL_SIGMA, PAIRED)
    sample = np.concatenate([half, 2 * NORMAL_MEAN - half])
    assert summarise(sample, WHAT).median_interval.width() > 0
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        with pytest.raises(StatisticsError, match=f"{WHAT}: no BCa interval of median"):
            summarise(sample, WHAT, groups=PAIRS)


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
        bootstrap([1.0, 2.0, 3.0, 4.0], row_medians, groups=groups, what=WHAT)


@pytest.mark.parametrize("change", [
    lambda table: table[:, ::-1][:-1],                         # one pair left out
    lambda table: np.where(table == 3, 4, table),              # index twice
    lambda table: table.astype(float),                         # not indices
    lambda table: table.reshape(-1),                           # one axis
    lambda table: np.hstack([table, table[:, :1]]),            # unequal use
])
def test_summarise_rejects_garbled_pair_table(change):
    with pytest.raises(StatisticsError, match=f"{WHAT}: bootstrap groups"):
        summarise(np.linspace(1.0, 2.0, 2 * PAIRED), WHAT, groups=change(PAIRS))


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
    "order":         lambda values: order_interval(values, 0.99, WHAT),
    "bootstrap":     lambda values: bootstrap(values, row_medians, what=WHAT),
    "summarise":     lambda values: summarise(values, WHAT),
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


def test_bad_sample_of_full_length():
    values = list(SPREAD)
    values[4] = math.nan
    with pytest.raises(StatisticsError, match=f"{WHAT}: 1 of {LEAST_SAMPLES} samples are NaN"):
        summarise(values, WHAT)


def test_two_samples_are_enough_for_sigma():
    assert values_of([2, 1], WHAT).tolist() == [2.0, 1.0]
    assert sigma([1e-9, 3e-9]) == pytest.approx(math.sqrt(2) * 1e-9, rel=1e-12), "sigma of two samples"


def test_least_samples():
    # Below about 6 samples some resamples are all one value and their skewness is NaN
    assert LEAST_SAMPLES >= 6
    summary = summarise(SPREAD, WHAT)
    assert summary.count == LEAST_SAMPLES and summary.units == LEAST_SAMPLES
    with pytest.raises(StatisticsError, match=f"{WHAT}: {LEAST_SAMPLES - 1} samples, a summary needs at least "
                                              f"{LEAST_SAMPLES}"):
        summarise(SPREAD[:-1], WHAT)


@pytest.mark.parametrize("count", [LEAST_SAMPLES, 100])
def test_equal_values_fail(count):
    with pytest.raises(StatisticsError, match=f"{WHAT}: every sample equals 2e-09"):
        summarise([2e-9] * count, WHAT)


# ----------------------------------------------------------------------------
# Summary records
# ----------------------------------------------------------------------------

HALVES = np.column_stack([np.arange(30), np.arange(30) + 30])


@pytest.mark.parametrize("values, groups", [(SKEWED, None), (SKEWED - 1.0, None), (SKEWED, HALVES)])
def test_summary_round_trip(values, groups):
    summary = summarise(values, WHAT, groups=groups)
    assert (summary.sigma_log is not None) == bool(np.all(values > 0))
    assert Summary.from_json(json.loads(json.dumps(summary.to_json()))) == summary


def test_summary_field_order():
    assert list(summarise(SKEWED, WHAT).to_json()) == [
        "count", "units", "median", "median_interval", "sigma", "sigma_log", "sigma_log_interval", "skewness",
        "skewness_interval", "p01", "p99", "p01_interval", "p99_interval"]


def garbled(change):
    record = summarise(SKEWED, WHAT).to_json()
    change(record)
    return record


def side(name, **parts):
    return lambda record: record[name].update(parts)


@pytest.mark.parametrize("record, words", [
    (garbled(lambda record: record.pop("p99")),                             "missing fields ['p99']"),
    (garbled(lambda record: record.update(extra=1)),                        "unknown fields ['extra']"),
    (garbled(lambda record: record.update(count=LEAST_SAMPLES - 1)),        f"count {LEAST_SAMPLES - 1}"),
    (garbled(lambda record: record.update(count=True)),                     "count True"),
    (garbled(lambda record: record.update(count=60.0)),                     "count 60.0"),
    (garbled(lambda record: record.update(units=1)),                        "units 1"),
    (garbled(lambda record: record.update(units="60")),                     "units '60'"),
    (garbled(lambda record: record.update(units=7)),                        "do not split"),
    (garbled(lambda record: record.update(units=120)),                      "do not split"),
    (garbled(lambda record: record.update(median=None)),                    "median None"),
    (garbled(lambda record: record.update(median=math.nan)),                "median nan"),
    (garbled(lambda record: record.update(median_interval=[1.0, 2.0])),     "median_interval"),
    (garbled(lambda record: record.update(sigma=-1e-12)),                   "below zero"),
    (garbled(lambda record: record.update(sigma="0.1")),                    "sigma '0.1'"),
    (garbled(lambda record: record.update(sigma_log=-0.1)),                 "below zero"),
    (garbled(lambda record: record.update(sigma_log=None)),                 "together"),
    (garbled(lambda record: record.update(sigma_log_interval=None)),        "together"),
    (garbled(side("sigma_log_interval", low=math.inf)),                     "sigma_log_interval"),
    (garbled(lambda record: record.update(skewness=None)),                  "skewness None"),
    (garbled(lambda record: record.update(skewness_interval={"low": 1.0})), "skewness_interval"),
    (garbled(side("skewness_interval", low=3.0, high=1.0)),                 "skewness_interval"),
    (garbled(lambda record: record.update(p01="6.1e-10")),                  "p01 '6.1e-10' is not a finite"),
    (garbled(lambda record: record.update(p99=math.inf)),                   "p99 inf"),
    (garbled(side("p01_interval", high_rank=61)),                           "rank 61 lies outside 1 to 60"),
    (garbled(side("p01_interval", high_rank=0)),                            "p01_interval"),
    (garbled(side("p01_interval", high=None)),                              "p01_interval"),
    (garbled(side("p01_interval", closing=60)),                             "closing count 60 is not above 60"),
    (garbled(side("p01_interval", closing=None)),                           "p01_interval"),
    (garbled(side("p01_interval", extra=1)),                                "p01_interval"),
    (garbled(side("p99_interval", low_rank=58.0)),                          "p99_interval"),
    (garbled(side("p99_interval", high=1.0, high_rank=60, closing=None)),   "above its high"),
    (garbled(lambda record: record.update(p99_interval={"low": 1.0, "high": 2.0})), "p99_interval"),
    ([1, 2, 3],                                                             "not a mapping"),
])
def test_summary_rejects_garbled(record, words):
    with pytest.raises(StatisticsError, match="summary record") as raised:
        Summary.from_json(record)
    assert words in str(raised.value)


def test_every_field_is_checked():
    record = summarise(SKEWED, WHAT).to_json()
    for name in record:
        broken = dict(record, **{name: "garbled"})
        with pytest.raises(StatisticsError, match=f"summary record: {name}"):
            Summary.from_json(broken)


def test_summary_replace_keeps_types():
    summary = summarise(SKEWED, WHAT)
    assert replace(summary, units=30).units == 30
    assert isinstance(summary.p99_interval.low_rank, int) and isinstance(summary.count, int)
