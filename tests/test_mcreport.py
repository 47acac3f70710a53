# ----------------------------------------------------------------------------
# test_mcreport.py : tests of the Monte Carlo reports and histograms
# ----------------------------------------------------------------------------

import re

import matplotlib.pyplot as plt
import numpy as np
import pytest

from test_cellreport import table_under
from toniq import histograms, mcreport
from toniq.files import OutputError
from toniq.mcreport import Check, MonteCarloReportError
from toniq.samples import UNSEEN, CellSamples, Plan, Point, SampledEdge
from toniq.statistics import LEAST_SAMPLES, StatisticsError

PS      = 1e-12
FF      = 1e-15
NS      = 1e-9
KIT     = "ihp-sg13g2"
CORNER  = "tt_027C_1v20"
CELL    = "sg13g2_nand2_1"
SKIPPED = "sky130"
REASON  = "its kit description names no mismatch section"
LABELS  = ("s0l0", "s0l1", "s1l0", "s1l1", "inner", "last")
COUNT   = 100
PNG     = b"\x89PNG\r\n\x1a\n"


# ----------------------------------------------------------------------------
# Hand-built samples
# ----------------------------------------------------------------------------

def sampled_edge(related, edge="rise", when=None, middle="inner"):
    """A negative-unate arc edge into Y with six points, delays from 100 ps up."""
    points = tuple(Point(label, (20 + 10 * index) * PS, (2 + index) * FF, (100 + 10 * index) * PS,
                         (40 + 5 * index) * PS, label in UNSEEN) for index, label in enumerate(LABELS))
    return SampledEdge(related, "Y", edge, when, "negative_unate", "fall" if edge == "rise" else "rise", middle,
                       points)


def make_samples(specs, cell=CELL, kit=KIT, corner=CORNER, count=COUNT, changes=None):
    """SPECS holds (edge, sigma of ln, generator seed); each edge's values depend on its own seed alone,
    so the same edge gets the same values in any plan order."""
    values = {}
    for edge, spread, seed in specs:
        generator = np.random.default_rng(seed)
        for point in edge.points:
            values[edge.column(point.label, "delay")] = point.delay * generator.lognormal(0.0, spread, count)
            values[edge.column(point.label, "transition")] = point.transition * generator.lognormal(0.0, spread,
                                                                                                    count)
    values.update(changes or {})
    plan = Plan(kit, corner, cell, 1, count, 500, tuple(edge for edge, _, _ in specs), "ci", 2, "plain")
    return CellSamples(plan, values)


def one_cell(**options):
    return make_samples([(sampled_edge("A"), 0.05, 1), (sampled_edge("B", "fall"), 0.08, 2)], **options)


def both(found, not_measured=None, checks=()):
    not_measured = {} if not_measured is None else not_measured
    return (mcreport.build_report(found, "RUN", "COMMIT", not_measured, list(checks)),
            mcreport.summary_report(found, "RUN", "COMMIT", not_measured, list(checks)))


def point_row(text, edge, label, figure):
    return next(row for row in table_under(text, "#### 3.1.1 ")
                if (row["Arc edge"], row["Point"].split()[0], row["Figure"]) == (edge, label, figure))


# ----------------------------------------------------------------------------
# Worst edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("wide_first", [True, False])
def test_worst_edge_in_both_orders(wide_first):
    """B->Y fall has the wider spread, so the larger p99 / median, whether it is sampled first or last."""
    narrow, wide = (sampled_edge("A"), 0.03, 1), (sampled_edge("B", "fall"), 0.15, 2)
    samples = make_samples([wide, narrow] if wide_first else [narrow, wide])
    table = mcreport.statistics_of(samples)
    assert mcreport.worst_edge(samples, table).edge.name == "B->Y fall"
    summary = table_under(both([(KIT, CORNER, [samples])])[1], "### 2.1 ")
    assert [(row["Cell"], row["Arc edge"], row["Point"]) for row in summary] == [(CELL, "B->Y fall", "inner")]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_edge_tie_takes_the_first(order):
    """Two edges with the same values at every point tie, and the first in plan order is taken."""
    samples = make_samples([(sampled_edge(name), 0.1, 7) for name in order])
    assert mcreport.worst_edge(samples, mcreport.statistics_of(samples)).edge.related == order[0]


def test_worst_edge_passes_over_a_zero_median():
    """A->Y has a median delay of exactly zero at its middle point, so it has no ratio, however wide it is."""
    values = np.linspace(-50, 50, 101) * PS
    samples = make_samples([(sampled_edge("A"), 0.5, 1), (sampled_edge("B"), 0.01, 2)], count=101,
                           changes={"A->Y/rise/inner/delay": values})
    table = mcreport.statistics_of(samples)
    assert table[("A->Y rise", "inner", "delay")].median == 0
    assert mcreport.worst_edge(samples, table).edge.name == "B->Y rise"
    assert point_row(both([(KIT, CORNER, [samples])])[0], "A->Y rise", "inner", "delay")["Sigma / median (%)"] == "n/a"


def test_worst_edge_without_a_positive_median_fails():
    samples = make_samples([(sampled_edge("A"), 0.1, 1)], changes={"A->Y/rise/inner/delay": -np.arange(1, 101) * PS})
    with pytest.raises(MonteCarloReportError, match=f"{KIT} at {CORNER}, {CELL}: no arc edge has a median delay "
                                                    "above zero"):
        both([(KIT, CORNER, [samples])])


def test_worst_edge_without_its_statistics_fails():
    samples = one_cell()
    table = mcreport.statistics_of(samples)
    del table[("B->Y fall", "inner", "delay")]
    with pytest.raises(MonteCarloReportError, match=f"{CELL}: no delay statistics of B->Y fall at inner"):
        mcreport.worst_edge(samples, table)


# ----------------------------------------------------------------------------
# Figures by hand
# ----------------------------------------------------------------------------

def test_sigma_over_median_and_p99_by_hand():
    """Sigma / median against numpy, to catch a factor of 2; p99 between the 98th and 100th order statistics."""
    samples = one_cell()
    values = samples.values["A->Y/rise/inner/delay"]
    expected = 100 * np.std(values, ddof=1) / np.median(values)
    full, summary = both([(KIT, CORNER, [samples])])

    row = point_row(full, "A->Y rise", "inner", "delay")
    assert abs(float(row["Sigma / median (%)"]) - expected) <= 0.005 + 1e-9
    assert 3.5 < expected < 6.5
    ordered = np.sort(values) / NS
    assert ordered[97] < float(row["p99 (ns)"]) < ordered[99]
    assert float(row["Median (ns)"]) == pytest.approx(np.median(values) / NS, rel=1e-3)
    assert (row["Nominal (ns)"], row["Place"], row["Point"]) == ("0.1400", "unseen", "inner (middle)")
    assert point_row(full, "A->Y rise", "s1l1", "delay")["Place"] == "subgrid"

    worst = table_under(summary, "### 2.1 ")[0]
    values = samples.values["B->Y/fall/inner/delay"]
    assert worst["Arc edge"] == "B->Y fall"
    assert abs(float(worst["Sigma / median (%)"]) - 100 * np.std(values, ddof=1) / np.median(values)) <= 0.005 + 1e-9
    assert float(worst["p99 / median"]) == pytest.approx(mcreport.statistics_of(samples)[
        ("B->Y fall", "inner", "delay")].p99 / np.median(values), abs=5e-4)


def test_median_over_edges_by_hand():
    """The corner line is the median of sigma / median over every edge of every cell, at the middle points."""
    cells = [make_samples([(sampled_edge("A"), 0.02, 1), (sampled_edge("B"), 0.09, 2)], cell="sg13g2_nand2_1"),
             make_samples([(sampled_edge("A"), 0.05, 3)], cell="sg13g2_inv_1")]
    ratios = [np.std(values, ddof=1) / np.median(values)
              for samples in cells for edge in samples.plan.edges
              for values in [samples.figures(edge, edge.middle, "delay")]]
    text = both([(KIT, CORNER, cells)])[1]
    found = re.search(rf"over all 3 sampled arc edges of {KIT} at {CORNER}, each at its middle point, is "
                      r"(\d+\.\d\d) %\.", text)
    assert found and abs(float(found.group(1)) - 100 * np.median(ratios)) <= 0.005 + 1e-9


@pytest.mark.parametrize("least, logarithm", [(0.0, False), (-1 * PS, False), (1e-3 * PS, True)])
def test_sigma_of_ln_needs_every_delay_above_zero(least, logarithm):
    """One delay of the sample at 0, just below it and just above it."""
    values = np.linspace(100, 150, COUNT) * PS
    values[17] = least
    samples = one_cell(changes={"A->Y/rise/s0l1/delay": values})
    row = point_row(both([(KIT, CORNER, [samples])])[0], "A->Y rise", "s0l1", "delay")
    summary = mcreport.statistics_of(samples)[("A->Y rise", "s0l1", "delay")]
    if logarithm:
        assert float(row["Sigma of ln"]) == pytest.approx(summary.sigma_log, abs=5e-5)
    else:
        assert summary.sigma_log is None
        assert row["Sigma of ln"] == "n/a, a value at or below zero"
        assert not re.search(r"\d", row["Sigma of ln"] + row["Sigma of ln interval"])


def test_transition_has_its_sigma_of_ln():
    row = point_row(both([(KIT, CORNER, [one_cell()])])[0], "A->Y rise", "inner", "transition")
    summary = mcreport.statistics_of(one_cell())[("A->Y rise", "inner", "transition")]
    assert float(row["Sigma of ln"]) == pytest.approx(summary.sigma_log, abs=5e-5)
    assert row["Sigma of ln interval"] == f"{summary.sigma_log_interval.low:.4f} to {summary.sigma_log_interval.high:.4f}"


def test_every_point_and_figure_has_a_row():
    samples = one_cell()
    rows = table_under(both([(KIT, CORNER, [samples])])[0], "#### 3.1.1 ")
    assert len(rows) == len(samples.plan.edges) * len(LABELS) * 2
    assert len(mcreport.statistics_of(samples)) == len(rows)


# ----------------------------------------------------------------------------
# Run, seeds, kits and checks
# ----------------------------------------------------------------------------

def test_reports_name_run_commit_and_seeds():
    full, summary = both([(KIT, CORNER, [one_cell()])])
    for text in (full, summary):
        assert re.search(r"^Generated by `[^`]+` in run RUN, at commit COMMIT\.$", text, re.M)
        assert "one deck a sample" in text and "seed 10000 S + k" in text
    row = table_under(full, "## 2. ")[0]
    assert (row["Cell"], row["Seed set"], row["Samples"], row["Seeds"]) == (CELL, "1", "100", "10001 to 10100")


def test_reports_are_deterministic():
    """Two calls on one input, and a call on samples drawn again from the same seeds, give the same text."""
    found = [(KIT, CORNER, [one_cell()])]
    checks = [Check(KIT, CORNER, "sigma against a second seed set", "3.1 %", "10 %", "pass")]
    first = both(found, {SKIPPED: REASON}, checks)
    assert both(found, {SKIPPED: REASON}, checks) == first
    assert both([(KIT, CORNER, [one_cell()])], {SKIPPED: REASON}, checks) == first


def test_not_measured_kit_named_without_a_number():
    full, summary = both([(KIT, CORNER, [one_cell()])], {SKIPPED: REASON})
    for text in (full, summary):
        lines = [line for line in text.splitlines() if SKIPPED in line]
        assert lines == [f"Sigma of {SKIPPED} is not measured, because {REASON}."]
        assert not re.search(r"\d", lines[0].replace(SKIPPED, ""))
        assert f"### 2.2 {SKIPPED}" not in text and f"### 3.2 {SKIPPED}" not in text


def test_checks_table():
    checks = [Check(KIT, CORNER, "sigma against a second seed set", "3.1 %", "10 %", "pass"),
              Check(KIT, CORNER, "mean against nominal", "12 %", "5 %", "listed miss")]
    full, summary = both([(KIT, CORNER, [one_cell()])], checks=checks)
    for text, heading in ((full, "## 4. "), (summary, "## 3. ")):
        assert [(row["Check"], row["Verdict"]) for row in table_under(text, heading)] == [
            ("sigma against a second seed set", "pass"), ("mean against nominal", "listed miss")]
    assert "No sigma check was given for this run." in both([(KIT, CORNER, [one_cell()])])[1]


def test_unknown_verdict_fails():
    with pytest.raises(MonteCarloReportError, match=f"of {KIT} at {CORNER}: verdict 'passed' is not one of"):
        Check(KIT, CORNER, "sigma", "3 %", "10 %", "passed")


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("writer", [mcreport.build_report, mcreport.summary_report])
def test_empty_found_fails(writer):
    with pytest.raises(ValueError, match="no Monte Carlo samples: no kit and corner was sampled"):
        writer([], "RUN", "COMMIT", {SKIPPED: REASON}, [])


def test_corner_without_cells_fails():
    with pytest.raises(MonteCarloReportError, match=f"{KIT} at {CORNER}: no sampled cells"):
        both([(KIT, CORNER, [])])


def test_cell_under_another_corner_fails():
    with pytest.raises(MonteCarloReportError, match=f"{CELL}: sampled for {KIT} at {CORNER}, but listed under "
                                                    f"{KIT} at tt_027C_0v612"):
        both([(KIT, "tt_027C_0v612", [one_cell()])])


def test_sampled_kit_listed_as_not_measured_fails():
    with pytest.raises(MonteCarloReportError, match=f"kit {KIT} is both sampled and listed as not measured"):
        both([(KIT, CORNER, [one_cell()])], {KIT: REASON})


@pytest.mark.parametrize("count", [LEAST_SAMPLES - 1, LEAST_SAMPLES])
def test_least_sample_count(count):
    """A plan of one sample fewer than every statistic needs stops on its first column, and one of that
    count is reported."""
    if count < LEAST_SAMPLES:
        with pytest.raises(StatisticsError, match=re.escape(f"{KIT} at {CORNER}, {CELL}, column A->Y/rise/s0l0/"
                                                            f"delay: {count} samples, a summary needs at least")):
            both([(KIT, CORNER, [one_cell(count=count)])])
    else:
        assert point_row(both([(KIT, CORNER, [one_cell(count=count)])])[0], "A->Y rise", "last", "delay")


def test_column_without_spread_names_kit_corner_cell_and_column():
    samples = one_cell(changes={"B->Y/fall/last/transition": np.full(COUNT, 50 * PS)})
    with pytest.raises(StatisticsError, match=re.escape(f"{KIT} at {CORNER}, {CELL}, column B->Y/fall/last/"
                                                        "transition: every sample equals")):
        mcreport.build_report([(KIT, CORNER, [samples])], "RUN", "COMMIT", {}, [])


# ----------------------------------------------------------------------------
# Histograms
# ----------------------------------------------------------------------------

def test_draw_writes_one_picture_an_edge(tmp_path):
    folder = tmp_path / "montecarlo" / KIT / CORNER
    samples = make_samples([(sampled_edge("A"), 0.05, 1), (sampled_edge("B", "fall", middle="s1l1"), 0.08, 2)])
    written = histograms.draw(samples, folder, "RUN")
    assert [path.name for path in written] == [f"{CELL}_A_Y_rise.png", f"{CELL}_B_Y_fall.png"]
    assert sorted(path.name for path in folder.iterdir()) == sorted(path.name for path in written)
    assert all(path.read_bytes().startswith(PNG) and path.stat().st_size > 1000 for path in written)
    assert plt.get_fignums() == []


def test_draw_replaces_other_characters(tmp_path):
    samples = make_samples([(sampled_edge("A[0]"), 0.05, 1)], cell="sg13g2.test-cell")
    assert [path.name for path in histograms.draw(samples, tmp_path, "RUN")] == ["sg13g2_test_cell_A_0__Y_rise.png"]


def test_draw_refuses_two_edges_of_one_name(tmp_path):
    samples = make_samples([(sampled_edge("A[0]"), 0.05, 1), (sampled_edge("A_0_"), 0.05, 2)])
    with pytest.raises(OutputError, match=f"{CELL} at {CORNER}: two arc edges give the same histogram name"):
        histograms.draw(samples, tmp_path, "RUN")
    assert list(tmp_path.iterdir()) == []


def test_draw_stops_on_a_bad_column_without_leftovers(tmp_path):
    """The second edge's middle delays have no spread: the first picture stays, and no temporary file."""
    samples = one_cell(changes={"B->Y/fall/inner/delay": np.full(COUNT, 80 * PS)})
    with pytest.raises(StatisticsError, match=re.escape(f"{KIT} at {CORNER}, {CELL}, column B->Y/fall/inner/delay")):
        histograms.draw(samples, tmp_path, "RUN")
    assert [path.name for path in tmp_path.iterdir()] == [f"{CELL}_A_Y_rise.png"]
    assert plt.get_fignums() == []


# ----------------------------------------------------------------------------
# Widest edge and its runner-up
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("one, other, overlap", [
    ((1.0, 2.0), (1.5, 3.0), True), ((1.5, 3.0), (1.0, 2.0), True),
    ((1.0, 2.0), (2.5, 3.0), False), ((2.5, 3.0), (1.0, 2.0), False),
    ((1.0, None), (5.0, 6.0), True), ((5.0, 6.0), (1.0, None), True),
    ((None, 2.0), (2.5, None), False), ((2.5, None), (None, 2.0), False),
])
def test_ranges_with_open_sides_overlap(one, other, overlap):
    assert mcreport._overlap(one, other) == overlap


def test_runner_up_named_while_p99_is_open():
    """At 100 samples p99 has no upper bound, so the widest edge is never decided and its runner-up is named."""
    samples = make_samples([(sampled_edge("A"), 0.03, 1), (sampled_edge("B", "fall"), 0.3, 2)])
    widest = mcreport.worst_edge(samples, mcreport.statistics_of(samples))
    assert widest.edge.name == "B->Y fall" and widest.high is None and widest.runner_up.name == "A->Y rise"
    row = table_under(both([(KIT, CORNER, [samples])])[1], "### 2.1 ")[0]
    assert row["p99 / median range"].endswith("to open") and row["Runner-up"].startswith("A->Y rise (one state), ")


@pytest.mark.parametrize("wide_first", [True, False])
def test_no_runner_up_once_the_ranges_part(wide_first):
    """At 400 samples both sides close, and log-sigmas of 0.03 and 0.3 leave the ranges apart."""
    narrow, wide = (sampled_edge("A"), 0.03, 1), (sampled_edge("B", "fall"), 0.3, 2)
    samples = make_samples([wide, narrow] if wide_first else [narrow, wide], count=400)
    table = mcreport.statistics_of(samples)
    widest = mcreport.worst_edge(samples, table)
    summary = table[("B->Y fall", "inner", "delay")]
    assert widest.edge.name == "B->Y fall" and widest.runner_up is None
    assert widest.low == pytest.approx(summary.p99_interval.low / summary.median, rel=1e-12)
    assert widest.high == pytest.approx(summary.p99_interval.high / summary.median, rel=1e-12)
    row = table_under(both([(KIT, CORNER, [samples])])[1], "### 2.1 ")[0]
    assert row["Runner-up"] == "none, the ranges do not overlap"
