# ----------------------------------------------------------------------------
# test_convergence.py : tests of the step count choice
# ----------------------------------------------------------------------------

import pytest

from toniq import convergence
from toniq.convergence import LIMIT, choose, worst_change

ABOVE = LIMIT * 1.0001
BELOW = LIMIT * 0.9999


# ----------------------------------------------------------------------------
# Step count choice
# ----------------------------------------------------------------------------

def test_choose_unequal_moves():
    assert choose({125: 0.001, 250: 0.004}) == 125
    assert choose({125: 0.004, 250: 0.001}) == 125
    assert choose({125: 0.02, 250: 0.004, 500: 0.001}) == 250
    assert choose({125: 0.02, 250: 0.001, 500: 0.004}) == 250


def test_choose_just_past_limit():
    assert choose({125: ABOVE, 250: BELOW, 500: BELOW}) == 250
    assert choose({125: LIMIT, 250: BELOW}) == 250
    assert choose({125: BELOW, 250: BELOW}) == 125


def test_choose_later_failure():
    assert choose({125: 0.001, 250: ABOVE, 500: 0.001}) == 500


def test_choose_nothing_passes():
    with pytest.raises(ValueError):
        choose({125: 0.02, 250: ABOVE})
    with pytest.raises(ValueError):
        choose({125: 0.001, 250: ABOVE})


def test_choose_empty():
    with pytest.raises(ValueError):
        choose({})


# ----------------------------------------------------------------------------
# Largest move
# ----------------------------------------------------------------------------

def test_worst_change_both_orders():
    fine = {"first": 100.0, "second": 200.0}
    assert worst_change({"first": 110.0, "second": 201.0}, fine) == pytest.approx(0.1, rel=1e-9, abs=0)
    assert worst_change({"first": 101.0, "second": 180.0}, fine) == pytest.approx(0.1, rel=1e-9, abs=0)
    assert worst_change({"first": 99.0, "second": 200.0}, fine) == pytest.approx(0.01, rel=1e-9, abs=0)


def test_worst_change_mismatched_keys():
    with pytest.raises(ValueError):
        worst_change({"first": 1.0}, {"first": 1.0, "second": 2.0})
    with pytest.raises(ValueError):
        worst_change({"first": 1.0, "second": 2.0}, {"first": 1.0})


def test_worst_change_nothing_measured():
    # A study that measured no figure gives no move, not a NaN that max() would then pass over
    with pytest.raises(ValueError):
        worst_change({}, {})


@pytest.mark.parametrize("order", [1, -1])
def test_corner_count_names_the_cells_that_need_it(order):
    """mux2_1 needs 500 steps at the corner while inv_1 converges at 125; either listing order."""
    rows = [("ihp-sg13g2", "tt_027C_0v382", "inv_1", 125, 0.002), ("ihp-sg13g2", "tt_027C_0v382", "inv_1", 250, 0.001),
            ("ihp-sg13g2", "tt_027C_0v382", "mux2_1", 125, 0.0321), ("ihp-sg13g2", "tt_027C_0v382", "mux2_1", 250, 0.004)]
    corners = {("ihp-sg13g2", "tt_027C_0v382"): convergence.choose({125: 0.0321, 250: 0.004})}
    assert corners == {("ihp-sg13g2", "tt_027C_0v382"): 250}
    assert convergence.setting_cells(rows[::order], corners) == {("ihp-sg13g2", "tt_027C_0v382"): ["mux2_1"]}


def test_montecarlo_section_lists_each_cell_count(tmp_path, monkeypatch):
    from toniq import convergencereport
    report = tmp_path / "convergence.md"
    report.write_text("# Time-step convergence\n\n## 1. Method\n")
    monkeypatch.setattr(convergencereport, "REPORT", report)
    key = ("sky130", "tt_027C_0v765", "sky130_fd_sc_hd__mux2_1")
    study = convergence.Study([(*key, 250, 0.0225), (*key, 500, 0.004)], {250: 0.0225, 500: 0.004}, 500, {}, {},
                              {key: 500})
    convergencereport.write_montecarlo_section({"name": "ci"}, "RUN", study)
    text = report.read_text()
    assert text.startswith("# Time-step convergence\n\n## 1. Method\n\n## 4. Monte Carlo\n")
    assert "| sky130 | tt_027C_0v765 | sky130_fd_sc_hd__mux2_1 | 500 |" in text
    assert "Chosen: 500 steps per window for Monte Carlo, over every cell." in text


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_change_in_both_orders(order):
    import numpy as np
    coarse = {"a": np.array([100e-12, 200e-12]), "b": np.array([1e-9, 1e-9])}
    fine = {"a": np.array([101e-12, 200e-12]), "b": np.array([1e-9, 1.02e-9])}
    keys = list(coarse)[::order]
    move = convergence.worst_sample_change({key: coarse[key] for key in keys}, {key: fine[key] for key in keys})
    assert move == pytest.approx(0.02 / 1.02, rel=1e-9)
