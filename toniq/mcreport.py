# ----------------------------------------------------------------------------
# mcreport.py : Monte Carlo statistics and sigma check reports
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from toniq import statistics
from toniq.samples import FIGURES, SEED_BASE
from toniq.statistics import StatisticsError

NS       = 1e-9
FF       = 1e-15
COMMAND  = "toniq report --report"
VERDICTS = ("pass", "fail", "listed miss")
NO_LOG   = "n/a, a value at or below zero"
SKEW_COVERAGE = ("Skewness is given with its BCa interval for reading only, and no check rests on it, because that "
                 "interval held the true skewness in only 85.5, 84.0 and 64.0 % of 400 lognormal draws of 100 at "
                 "log-sigmas of 0.2, 0.3 and 0.5 (tests/test_coverage.py).")


class MonteCarloReportError(StatisticsError):
    """Report input that is missing or does not match, named with its kit, corner or cell."""


@dataclass(frozen=True)
class Check:
    kit:      str
    corner:   str
    name:     str
    measured: str
    bound:    str
    verdict:  str

    def __post_init__(self):
        if self.verdict not in VERDICTS:
            raise MonteCarloReportError(f"check {self.name!r} of {self.kit} at {self.corner}: verdict "
                                        f"{self.verdict!r} is not one of {', '.join(VERDICTS)}")


# ----------------------------------------------------------------------------
# Statistics of a cell
# ----------------------------------------------------------------------------

def _where(samples):
    plan = samples.plan
    return f"{plan.kit} at {plan.corner}, {plan.cell}"


def _summary(samples, edge, label, figure):
    column = edge.column(label, figure)
    return statistics.summarise(samples.figures(edge, label, figure), what=f"{_where(samples)}, column {column}")


def statistics_of(samples):
    """Summary of every edge, point and figure, keyed (edge name, point label, figure)."""
    return {(edge.name, point.label, figure): _summary(samples, edge, point.label, figure)
            for edge in samples.plan.edges for point in edge.points for figure in FIGURES}


def _middle_statistics(samples):
    return {(edge.name, edge.middle, "delay"): _summary(samples, edge, edge.middle, "delay")
            for edge in samples.plan.edges}


def _ratio(value, median):
    return value / median if median > 0 else None


@dataclass(frozen=True)
class Widest:
    """The edge with the largest delay p99 / median at its middle point, the bounds of that ratio from
    the order-statistic interval of p99 (an open side stays None), and the runner-up where the two
    ranges overlap."""
    edge:      object
    ratio:     float
    low:       float | None
    high:      float | None
    runner_up: object = None
    runner_up_ratio: float | None = None


def _ratio_bounds(summary):
    interval = summary.p99_interval
    return tuple(None if side is None else side / summary.median for side in (interval.low, interval.high))


def _overlap(one, other):
    """Whether two ranges with open sides (None) share a value."""
    below = one[0] is None or other[1] is None or one[0] <= other[1]
    above = other[0] is None or one[1] is None or other[0] <= one[1]
    return below and above


def worst_edge(samples, table):
    """The edge with the largest delay p99 / median at its middle point, the first on a tie, and the
    runner-up where its range of that ratio overlaps the widest one's.

    An edge whose median there is at or below zero has no ratio and is passed over.
    """
    ranked = []
    for position, edge in enumerate(samples.plan.edges):
        key = (edge.name, edge.middle, "delay")
        if key not in table:
            raise MonteCarloReportError(f"{_where(samples)}: no delay statistics of {edge.name} at {edge.middle}")
        ratio = _ratio(table[key].p99, table[key].median)
        if ratio is not None:
            ranked.append((-ratio, position, edge, table[key]))
    if not ranked:
        raise MonteCarloReportError(f"{_where(samples)}: no arc edge has a median delay above zero at its middle "
                                    "point, so none has a p99 / median")
    ranked.sort(key=lambda item: item[:2])
    (ratio, _, edge, summary), *rest = ranked
    bounds = _ratio_bounds(summary)
    widest = Widest(edge, -ratio, *bounds)
    if rest and _overlap(bounds, _ratio_bounds(rest[0][3])):
        widest = Widest(edge, -ratio, *bounds, rest[0][2], -rest[0][0])
    return widest


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _checked(found, not_measured, checks):
    if not found:
        raise MonteCarloReportError("no Monte Carlo samples: no kit and corner was sampled")
    for kit, corner, cells in found:
        if not cells:
            raise MonteCarloReportError(f"{kit} at {corner}: no sampled cells")
        for samples in cells:
            plan = samples.plan
            if (plan.kit, plan.corner) != (kit, corner):
                raise MonteCarloReportError(f"{plan.cell}: sampled for {plan.kit} at {plan.corner}, but listed under "
                                            f"{kit} at {corner}")
        names = [samples.plan.cell for samples in cells]
        if len(set(names)) != len(names):
            raise MonteCarloReportError(f"{kit} at {corner}: a cell is listed twice")
        if kit in not_measured:
            raise MonteCarloReportError(f"kit {kit} is both sampled and listed as not measured")
    for check in checks:
        if not isinstance(check, Check):
            raise MonteCarloReportError(f"sigma check {check!r} is not a Check")


# ----------------------------------------------------------------------------
# Number formats
# ----------------------------------------------------------------------------

def in_ns(value):
    """Four significant digits in ns, never in exponent form."""
    value /= NS
    if value == 0:
        return "0"
    places = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def _interval_ns(interval):
    return f"{in_ns(interval.low)} to {in_ns(interval.high)}"


def _order_ns(interval):
    """An order-statistic interval, with an open side and the count that would close it."""
    low = "open" if interval.low is None else in_ns(interval.low)
    high = "open" if interval.high is None else in_ns(interval.high)
    closing = f" (closed at {interval.closing} samples)" if interval.closing else ""
    return f"{low} to {high}{closing}"


def _bounds(low, high):
    return f"{'open' if low is None else f'{low:.3f}'} to {'open' if high is None else f'{high:.3f}'}"


def _percent(value, median):
    ratio = _ratio(value, median)
    return "n/a" if ratio is None else f"{100 * ratio:.2f}"


def _table_lines(head, rows):
    lines = ["| " + " | ".join(head) + " |", "| " + " | ".join("---" for _ in head) + " |"]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return lines


def _state(edge):
    return edge.when if edge.when is not None else "one state"


def _banner(name, description):
    return ["<!-- ----------------------------------------------------------------------------",
            f"     {name} : {description}",
            "     ---------------------------------------------------------------------------- -->"]


def _not_measured_lines(not_measured):
    return [f"Sigma of {kit} is not measured, because {reason.rstrip('.')}." for kit, reason in not_measured.items()]


# ----------------------------------------------------------------------------
# Full report
# ----------------------------------------------------------------------------

PLACES = {"inner": "unseen", "last": "unseen"}


def _point_rows(edge, point, table):
    rows = []
    for figure in FIGURES:
        summary = table[(edge.name, point.label, figure)]
        if summary.sigma_log is None:
            logarithm = interval = NO_LOG
        else:
            logarithm = f"{summary.sigma_log:.4f}"
            interval = f"{summary.sigma_log_interval.low:.4f} to {summary.sigma_log_interval.high:.4f}"
        label = f"{point.label} (middle)" if point.label == edge.middle else point.label
        skew = summary.skewness_interval
        rows.append([edge.name, _state(edge), label, PLACES.get(point.label, "subgrid"), in_ns(point.slew),
                     f"{point.load / FF:.2f}", figure, in_ns(getattr(point, figure)), in_ns(summary.median),
                     _interval_ns(summary.median_interval), in_ns(summary.sigma),
                     _percent(summary.sigma, summary.median), logarithm, interval, f"{summary.skewness:.3f}",
                     f"{skew.low:.3f} to {skew.high:.3f}", in_ns(summary.p01), _order_ns(summary.p01_interval),
                     in_ns(summary.p99), _order_ns(summary.p99_interval)])
    return rows


SAMPLED = ("Every delay arc of a sampled cell was run at both output edges in each side state that is the slowest "
           "at one of its points or more, with the mismatch models of the kit.")


def _opening(description, title, run, commit):
    """Banner, title, the run that generated the report and the method heading."""
    return [*_banner("montecarlo.md", description), "", f"# {title}", "",
            f"Generated by `{COMMAND}` in run {run}, at commit {commit}.", "", "## 1. Method", ""]


def build_report(found, run, commit, not_measured, checks):
    """build/report/montecarlo.md: every statistic of every kit, corner, cell, arc edge and point."""
    _checked(found, not_measured, checks)
    lines = [
        *_opening("Monte Carlo statistics of every sampled point", "Monte Carlo statistics", run, commit),
        f"{SAMPLED} Samples are drawn plainly, one deck a sample, and sample k of seed set S "
        f"runs under seed {SEED_BASE} S + k. Each arc edge is sampled at the points of a subgrid of its nominal "
        "table (sIlJ, the slew and load positions on the subgrid) and at two unseen points off the subgrid (inner "
        "and last, halfway along the table interval nearest the log midpoint of the first and the last subgrid "
        "cell, or along the last interval where the subgrid is one cell). The middle point of an axis is its "
        "geometric centre, the square root of its first and last index, which is a table point whatever "
        "refinement adds, and an edge's middle point is the sampled point nearest it (the subgrid's centre on "
        "a 3 x 3 subgrid, the inner unseen point on a 2 x 2 one, half a table interval from it). The nominal "
        "value is that of the characterised table at a table point and that of a nominal run of its own at an "
        "unseen point.",
        "",
        f"Sigma is the sample standard deviation (ddof 1) and skewness is the adjusted Fisher-Pearson G1. The 1st "
        "and 99th percentiles (p01 and p99) are Harrell-Davis estimates. The median, sigma of ln and skewness "
        f"take {100 * statistics.LEVEL:.0f} % BCa bootstrap intervals (scipy.stats.bootstrap, "
        f"{statistics.RESAMPLES} resamples, generator seed {statistics.SEED}). Sigma's interval is taken on ln, "
        "where it holds its level, and is not given where a value of the sample is at or below zero. "
        f"{SKEW_COVERAGE} The percentiles take distribution-free order-statistic intervals from the binomial, "
        "because no bootstrap resample can pass the largest sample. A side that the sample count cannot close is "
        "printed open, with the count that would close it. Sigma / median is not given where the median is at "
        "or below zero.",
        "",
        "## 2. Samples",
        "",
        "The seed set and sample count of every sampled cell are listed in the following table.",
        "",
    ]
    rows = [[kit, corner, samples.plan.cell, samples.plan.seed_set, samples.plan.samples,
             f"{samples.plan.seeds[0]} to {samples.plan.seeds[-1]}", samples.plan.steps, len(samples.plan.edges)]
            for kit, corner, cells in found for samples in cells]
    lines += _table_lines(["Kit", "Corner", "Cell", "Seed set", "Samples", "Seeds", "Steps per window", "Arc edges"],
                          rows)
    if not_measured:
        lines += ["", *_not_measured_lines(not_measured)]

    # Statistics of every point
    lines += ["", "## 3. Statistics"]
    for section, (kit, corner, cells) in enumerate(found, 1):
        lines += ["", f"### 3.{section} {kit} at {corner}"]
        for number, samples in enumerate(cells, 1):
            table = statistics_of(samples)
            cell = samples.plan.cell
            lines += ["", f"#### 3.{section}.{number} {cell}", "",
                      f"The delay and transition statistics of {cell} at {corner} are listed in the following table, "
                      f"one row a figure at each point, from {samples.plan.samples} samples.", ""]
            rows = [row for edge in samples.plan.edges for point in edge.points
                    for row in _point_rows(edge, point, table)]
            lines += _table_lines(["Arc edge", "Side state", "Point", "Place", "Slew (ns)", "Load (fF)", "Figure",
                                   "Nominal (ns)", "Median (ns)", "Median interval (ns)", "Sigma (ns)",
                                   "Sigma / median (%)", "Sigma of ln", "Sigma of ln interval", "Skewness",
                                   "Skewness interval", "p01 (ns)", "p01 interval (ns)", "p99 (ns)",
                                   "p99 interval (ns)"], rows)

    lines += ["", "## 4. Sigma checks", "", *_check_lines(checks)]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Summary report
# ----------------------------------------------------------------------------

def _check_lines(checks):
    if not checks:
        return ["No sigma check was given for this run."]
    lines = ["Every sigma check of the run is listed in the following table, with its verdict.", ""]
    return lines + _table_lines(["Kit", "Corner", "Check", "Measured", "Bound", "Verdict"],
                                [[check.kit, check.corner, check.name, check.measured, check.bound, check.verdict]
                                 for check in checks])


def summary_report(found, run, commit, not_measured, checks):
    """reports/montecarlo.md: the worst arc edge of every cell, the typical spread and the sigma checks."""
    _checked(found, not_measured, checks)
    lines = [
        *_opening("Monte Carlo spread of the sampled cells", "Monte Carlo spread", run, commit),
        f"{SAMPLED} Samples are drawn plainly, one deck a sample, seed {SEED_BASE} S + k for "
        "sample k of seed set S. All figures are of the delay at the middle point of each arc edge, the sampled "
        "point nearest the geometric centre of its table's axes. Sigma is taken with ddof 1, skewness is the adjusted Fisher-Pearson G1 and "
        "p99 is the Harrell-Davis 99th percentile. The worst edge of a cell is the one with the largest "
        "p99 / median, the first in plan order on a tie, and an edge whose median is at or below zero is passed "
        "over. Its range of p99 / median is the order-statistic interval of p99 over the median, open where the "
        "sample count cannot close it, and the runner-up is named where its range overlaps, because the pick "
        "is then not decided by the samples. Every point, the transition and every interval are given in "
        "build/report/montecarlo.md of the same run.",
        "",
        "## 2. Worst arc edges",
    ]
    for section, (kit, corner, cells) in enumerate(found, 1):
        rows, ratios, count = [], [], 0
        for samples in cells:
            table = _middle_statistics(samples)
            for edge in samples.plan.edges:
                summary = table[(edge.name, edge.middle, "delay")]
                ratio = _ratio(summary.sigma, summary.median)
                count += 1
                if ratio is not None:
                    ratios.append(ratio)
            widest = worst_edge(samples, table)
            worst = widest.edge
            summary = table[(worst.name, worst.middle, "delay")]
            runner_up = (f"{widest.runner_up.name} ({_state(widest.runner_up)}), {widest.runner_up_ratio:.3f}"
                         if widest.runner_up else "none, the ranges do not overlap")
            rows.append([samples.plan.cell, worst.name, _state(worst), worst.middle, samples.plan.samples,
                         in_ns(summary.median), _percent(summary.sigma, summary.median), f"{summary.skewness:.3f}",
                         f"{widest.ratio:.3f}", _bounds(widest.low, widest.high), runner_up])
        lines += ["", f"### 2.{section} {kit} at {corner}", "",
                  f"The worst arc edge of every sampled cell of {kit} at {corner} is listed in the following table.",
                  ""]
        lines += _table_lines(["Cell", "Arc edge", "Side state", "Point", "Samples", "Median delay (ns)",
                               "Sigma / median (%)", "Skewness", "p99 / median", "p99 / median range",
                               "Runner-up"], rows)
        if ratios:
            skipped = count - len(ratios)
            note = f", leaving out {skipped} with a median at or below zero" if skipped else ""
            lines += ["", f"The median of sigma / median over all {count} sampled arc edges of {kit} at {corner}, "
                      f"each at its middle point, is {100 * float(np.median(ratios)):.2f} %{note}."]
        else:
            lines += ["", f"No sampled arc edge of {kit} at {corner} has a median delay above zero, so no median "
                      "of sigma / median is given."]

    lines += ["", "## 3. Sigma checks", "", *_check_lines(checks)]
    lines += ["", "## 4. Kits not measured", ""]
    lines += _not_measured_lines(not_measured) or ["Sigma of every kit of the profile is measured."]
    return "\n".join(lines) + "\n"
