# ----------------------------------------------------------------------------
# test_waveform.py : tests of the driver's edge shape and the edges decks draw from it
# ----------------------------------------------------------------------------

import math
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from toniq import bench, characterise, waveform
from toniq import kit as kits
from toniq.corners import Corner
from toniq.liberty import read
from toniq.waveform import MEASURED, SHARES, Driver, Shape, WaveformError

THRESHOLDS = {f"slew_lower_threshold_pct_{edge}": 20.0 for edge in ("rise", "fall")}
THRESHOLDS.update({f"slew_upper_threshold_pct_{edge}": 80.0 for edge in ("rise", "fall")})
HEADER = SimpleNamespace(thresholds=THRESHOLDS, slew_derate_from_library=1.0,
                         ramp_per_slew=lambda edge: 1.0 / 0.6)
# An edge whose 10 to 90 % and 20 to 80 % thresholds give other slews, with a derate
ODD = SimpleNamespace(thresholds={"slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
                                  "slew_lower_threshold_pct_fall": 30.0, "slew_upper_threshold_pct_fall": 70.0},
                      slew_derate_from_library=0.5, ramp_per_slew=lambda edge: 0.5 / 0.8)


def exponential(share, tau=1e-9):
    """Crossing time of an RC charge 1 - exp(-t / tau), a shape with a long top."""
    return -tau * math.log(1 - share)


# ----------------------------------------------------------------------------
# Shapes from crossings
# ----------------------------------------------------------------------------

def test_straight_ramp_gives_the_straight_shape():
    """Crossings of a straight ramp of 3 ns give times equal to the share over 0.6, the shape of straight()."""
    shape, slew = waveform.from_crossings(HEADER, "rise", {share: 3e-9 * share + 5e-9 for share in MEASURED})
    assert slew == pytest.approx(1.8e-9, rel=1e-12)
    assert shape.shares == SHARES
    assert shape.times == pytest.approx([share / 0.6 for share in SHARES], rel=1e-12)
    assert shape.duration == pytest.approx(waveform.straight(HEADER, "rise").at(slew).duration, rel=1e-12)


def test_exponential_by_hand():
    """An RC edge 1 - exp(-t / tau): its 20 to 80 % slew is tau ln 4, and each share lies at -tau ln(1 - share)
    after the start, counted from share 0 drawn out along the first measured interval."""
    shape, measured = waveform.from_crossings(HEADER, "rise", {share: exponential(share) for share in MEASURED})
    assert measured == pytest.approx(1e-9 * math.log(4), rel=1e-12)
    slew = math.log(4)  # ln(1 / 0.2) - ln(1 / 0.8), in tau
    first = exponential(0.01) / 1e-9 - (exponential(0.02) - exponential(0.01)) / 1e-9  # drawn out to share 0
    assert shape.at(0.5) == pytest.approx((math.log(2) - first) / slew, rel=1e-12)
    assert shape.at(0.8) - shape.at(0.2) == pytest.approx(1.0, rel=1e-12)
    # The top: 0.99 at ln(100), drawn out along the last interval to share 1
    last = math.log(100) + (math.log(100) - math.log(50))
    assert shape.duration == pytest.approx((last - first) / slew, rel=1e-12)


def test_fall_slew_is_taken_between_its_own_shares():
    """A fall edge's lower voltage threshold is its later share. With thresholds at 30 and 70 % and a derate
    of 0.5, one slew is the time between shares 0.3 and 0.7 over 0.5, so those shares lie half a slew apart."""
    shape, slew = waveform.from_crossings(ODD, "fall", {share: 2e-9 * share for share in MEASURED})
    # 0.3 to 0.7 of a 2 ns ramp is 0.8 ns, over a derate of 0.5 a slew of 1.6 ns
    assert slew == pytest.approx(1.6e-9, rel=1e-12)
    assert shape.at(0.7) - shape.at(0.3) == pytest.approx(0.5, rel=1e-12)
    rise, slew = waveform.from_crossings(ODD, "rise", {share: 2e-9 * share for share in MEASURED})
    assert slew == pytest.approx(3.2e-9, rel=1e-12)
    assert rise.at(0.9) - rise.at(0.1) == pytest.approx(0.5, rel=1e-12)


def test_fall_slew_shares_not_swapped():
    """Fall thresholds of 10 and 70 % of the supply are shares 0.3 and 0.9 of a fall; on an RC edge the slew
    is the time between those shares, which a swap to shares 0.1 and 0.7 would change."""
    header = SimpleNamespace(thresholds={"slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
                                         "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 70.0},
                             slew_derate_from_library=1.0)
    assert waveform.slew_shares(header, "fall") == pytest.approx((0.3, 0.9))
    _, slew = waveform.from_crossings(header, "fall", {share: exponential(share) for share in MEASURED})
    assert slew == pytest.approx(exponential(0.9) - exponential(0.3), rel=1e-12)
    assert slew != pytest.approx(exponential(0.7) - exponential(0.1), rel=0.05)


@pytest.mark.parametrize("broken, message", [
    ({share: share for share in MEASURED[1:]}, "crossings at shares"),
    ({**{share: share for share in MEASURED}, 0.5: 0.39}, "do not rise"),
    ({**{share: share for share in MEASURED}, 0.6: 0.5}, "do not rise"),
])
def test_broken_crossings_refused(broken, message):
    with pytest.raises(WaveformError, match=message):
        waveform.from_crossings(HEADER, "rise", broken)


# ----------------------------------------------------------------------------
# Lookup and corners of an edge
# ----------------------------------------------------------------------------

def test_at_off_the_shares_and_in_the_last_interval():
    shape = Shape((0.0, 0.5, 0.9, 1.0), (0.0, 1.0, 1.5, 3.0))
    assert shape.at(0.25) == pytest.approx(0.5)
    assert shape.at(0.8) == pytest.approx(1.0 + 0.5 * 0.3 / 0.4)
    assert shape.at(0.95) == pytest.approx(2.25)
    assert shape.at(1.0) == 3.0
    with pytest.raises(WaveformError, match="outside"):
        shape.at(1.01)


def test_points_of_a_fall_edge():
    shape = Shape((0.0, 0.5, 1.0), (0.0, 0.5, 2.0))
    flat = [value for point in shape.points(1e-9, 4e-9, 1.2, 0.0) for value in point]
    assert flat == pytest.approx([1e-9, 1.2, 2e-9, 0.6, 5e-9, 0.0], rel=1e-12)


@pytest.mark.parametrize("shares, times, message", [
    ((0.0, 1.0), (0.0,), "as many times"),
    ((0.0, 0.6, 0.5, 1.0), (0.0, 1.0, 2.0, 3.0), "shares do not rise"),
    ((0.0, 1.0), (0.0, float("nan")), "not a finite number"),
    ((0.1, 1.0), (0.0, 1.0), "runs from share 0"),
    ((0.0, 1.0), (0.5, 1.0), "runs from share 0"),
    ([0.0, 1.0], (0.0, 1.0), "are sequences"),
])
def test_garbled_shapes_refused(shares, times, message):
    with pytest.raises(WaveformError, match=message):
        Shape(shares, times)


# Two rows whose corners all differ: at 1 ns the edge's middle comes early, at 3 ns late
EARLY = Shape((0.0, 0.5, 1.0), (0.0, 0.5, 2.0))
LATE = Shape((0.0, 0.5, 1.0), (0.0, 1.5, 2.5))
TWO = Driver(((1e-9, EARLY), (3e-9, LATE)))


def test_driver_between_rows_by_hand():
    """At 2 ns, halfway, each share's time in seconds is the mean of the rows' (0.5 ns and 4.5 ns at the
    middle, 2 ns and 7.5 ns at the top), over 2 ns; in the last quarter of the interval the weights are
    1/4 and 3/4."""
    assert TWO.at(2e-9).times == pytest.approx((0.0, 2.5e-9 / 2e-9, 4.75e-9 / 2e-9), rel=1e-12)
    at = 2.5e-9
    middle, top = 0.25 * 0.5e-9 + 0.75 * 4.5e-9, 0.25 * 2e-9 + 0.75 * 7.5e-9
    assert TWO.at(at).times == pytest.approx((0.0, middle / at, top / at), rel=1e-12)
    assert TWO.duration(at) == pytest.approx(top, rel=1e-12)


def test_driver_beyond_rows_keeps_the_end_shapes():
    assert TWO.at(0.2e-9) == EARLY
    assert TWO.at(9e-9) == LATE
    assert TWO.duration(9e-9) == pytest.approx(22.5e-9, rel=1e-12)


@pytest.mark.parametrize("slew", [0.3e-9, 1e-9, 1.7e-9, 2.9e-9, 3e-9, 8e-9])
def test_slew_of_inverts_duration(slew):
    assert TWO.slew_of(TWO.duration(slew)) == pytest.approx(slew, rel=1e-12)


def test_driver_table_has_a_row_at_each_slew():
    """One row at each slew given, once and rising, each the edge a deck drives there."""
    rows = TWO.table([2e-9, 0.5e-9, 2e-9, 9e-9])
    assert [slew for slew, _ in rows] == [0.5e-9, 2e-9, 9e-9]
    assert rows[0][1] == pytest.approx([0.0, 0.25e-9, 1e-9], rel=1e-12)
    assert rows[1][1] == pytest.approx([0.0, 2.5e-9, 4.75e-9], rel=1e-12)
    assert rows[2][1] == pytest.approx([0.0, 13.5e-9, 22.5e-9], rel=1e-12)
    with pytest.raises(WaveformError, match="positive slews"):
        TWO.table([])
    with pytest.raises(WaveformError, match="positive slews"):
        TWO.table([1e-9, float("nan")])
    with pytest.raises(WaveformError, match="positive slews"):
        TWO.table([1e-9, "2e-9"])


# Three rows, so that the last interval lies past the first
THREE = Driver(((1e-9, EARLY), (3e-9, LATE), (7e-9, Shape((0.0, 0.5, 1.0), (0.0, 0.8, 1.2)))))


def test_driver_in_the_last_interval_and_off_the_shares():
    """At 6 ns, three quarters of the way from 3 to 7 ns, the middle share lies at (0.25 x 4.5 + 0.75 x
    5.6) ns and the top at (0.25 x 7.5 + 0.75 x 8.4) ns; share 0.3 lies 0.6 of the way to the middle."""
    shape = THREE.at(6e-9)
    middle, top = 0.25 * 4.5e-9 + 0.75 * 5.6e-9, 0.25 * 7.5e-9 + 0.75 * 8.4e-9
    assert shape.times == pytest.approx((0.0, middle / 6e-9, top / 6e-9), rel=1e-12)
    assert shape.at(0.3) == pytest.approx(0.6 * middle / 6e-9, rel=1e-12)
    assert THREE.slew_of(THREE.duration(6e-9)) == pytest.approx(6e-9, rel=1e-12)
    assert THREE.at(8e-9) == THREE.rows[-1][1]


@pytest.mark.parametrize("rows, message", [
    ((), "at least one row"),
    (((2e-9, EARLY), (1e-9, LATE)), "positive and rising"),
    (((0.0, EARLY),), "positive and rising"),
    (((1e-9, EARLY), (3e-9, Shape((0.0, 1.0), (0.0, 2.0)))), "different shares"),
    (((1e-9, LATE), (1.1e-9, Shape((0.0, 0.5, 1.0), (0.0, 0.5, 1.0)))), "last longer"),
    (((True, EARLY),), "positive and rising"),
    ([(1e-9, EARLY)], "at least one row"),
])
def test_garbled_drivers_refused(rows, message):
    with pytest.raises(WaveformError, match=message):
        Driver(rows)


def test_stored_form_round_trip_and_refusals():
    drivers = {"rise": TWO, "fall": Driver(((2e-9, Shape((0.0, 1.0), (0.0, 1.6))),))}
    assert waveform.from_json(waveform.to_json(drivers)) == drivers
    with pytest.raises(WaveformError, match="names the edges"):
        waveform.from_json({"rise": waveform.to_json(drivers)["rise"]})
    with pytest.raises(WaveformError, match="a list of rows"):
        waveform.from_json({"rise": {"shares": [0, 1]}, "fall": waveform.to_json(drivers)["fall"]})
    with pytest.raises(WaveformError, match="holds a slew and lists of shares and times"):
        waveform.from_json({"rise": [{"shares": [0, 1], "times": [0, 1]}], "fall": waveform.to_json(drivers)["fall"]})
    with pytest.raises(WaveformError, match="holds a slew and lists of shares and times"):
        waveform.from_json({"rise": [{"slew": 1e-9, "shares": 5, "times": [0, 1]}],
                            "fall": waveform.to_json(drivers)["fall"]})
    broken = waveform.to_json(drivers)
    broken["fall"][0]["times"] = [0.0, -1.0]
    with pytest.raises(WaveformError, match="do not rise"):
        waveform.from_json(broken)


# ----------------------------------------------------------------------------
# Edges of a bench
# ----------------------------------------------------------------------------

def test_bench_draws_each_edge_in_its_own_shape():
    made = SimpleNamespace(drivers={"rise": Driver(((1e-9, Shape((0.0, 0.5, 1.0), (0.0, 0.25, 2.0))),)),
                                    "fall": Driver(((1e-9, Shape((0.0, 0.5, 1.0), (0.0, 1.75, 2.0))),))})
    rise = [float(value) for value in bench.pwl(made.drivers, 0.0, 1.0, 8e-9).split()]
    fall = [float(value) for value in bench.pwl(made.drivers, 1.0, 0.0, 8e-9).split()]
    start = bench.START
    assert rise == pytest.approx([0, 0, start, 0, start + 1e-9, 0.5, start + 8e-9, 1.0], rel=1e-12, abs=1e-21)
    assert fall == pytest.approx([0, 1, start, 1, start + 7e-9, 0.5, start + 8e-9, 0.0], rel=1e-12, abs=1e-21)
    held = [float(value) for value in bench.pwl(made.drivers, 0.7, 0.7, 8e-9).split()]
    assert held == pytest.approx([0, 0.7, start, 0.7, start + 8e-9, 0.7], rel=1e-12, abs=1e-21)


# ----------------------------------------------------------------------------
# The measured driver against a second simulation
# ----------------------------------------------------------------------------

def test_driver_shape_against_a_second_simulation(tmp_path, monkeypatch):
    """The stage's sky130 fan-out 4 driver at the nominal corner against its two chains written out here,
    run on a fixed fine step with ngspice's crossing measure left out (wrdata) and read with numpy: shares
    0.5 and 0.95 lie within 1 % of a slew of the stage's, counted from share 0.2, in both edges, and the slew
    within 1 %."""
    monkeypatch.setattr(waveform, "FANOUTS", (4,))
    kit = kits.load("sky130")
    header, records = read.read(kit.liberty, cells=[kit.cell("inv_1")], cache_dir=tmp_path / "inventory")
    corner = Corner("tt", kit.nominal_supply, 27)
    inverter = characterise.setup(kit, corner, header, records[kit.cell("inv_1")], 250,
                                  characterise.straight_drivers(header))
    current, c1 = 1e-4, 2e-15
    drivers = characterise.measure_drivers(characterise.Workers(tmp_path / "work", 1), inverter, current, c1)
    ramp = 5 * c1 * 1.8 / current

    # The same chains, written out by hand
    instance = "X{name} {a} VGND VGND VPWR VPWR {y} sky130_fd_sc_hd__inv_1"
    lines = []
    for edge, stages in (("rise", 4), ("fall", 5)):
        for stage in range(1, stages + 1):
            before = "n0" if stage == 1 else f"{edge}{stage - 1}"
            lines.append(instance.format(name=f"{edge}{stage}", a=before, y=f"{edge}{stage}"))
            lines.append(f"C{edge}{stage} {edge}{stage} 0 {(4 if stage == stages else 3) * c1}")
    deck = "\n".join(["* second driver run", *kit.models(), f".include {kit.netlist}", ".temp 27",
                      "Vpower VPWR 0 1.8", "Vground VGND 0 0", f"Vin n0 0 PWL(0 0 1e-12 0 {1e-12 + ramp} 1.8)",
                      *lines, ".control", "set wr_singlescale", "tran 0.02p 1n 0 0.02p",
                      f"wrdata {tmp_path / 'edges.txt'} v(rise4) v(fall5)", ".endc", ".end"]) + "\n"
    (tmp_path / "second.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("\n".join(kit.init_lines()) + "\n")
    subprocess.run(["ngspice", "-b", "second.sp"], cwd=tmp_path, capture_output=True, timeout=600, check=True)
    data = np.loadtxt(tmp_path / "edges.txt")
    for edge, column in (("rise", 1), ("fall", 2)):
        moved = data[:, column] / 1.8 if edge == "rise" else 1 - data[:, column] / 1.8
        middle = int(np.argmax(moved >= 0.5))

        def crossing(share):
            if share < 0.5:
                index = middle - int(np.argmax(moved[middle::-1] < share))
            else:
                index = middle + int(np.argmax(moved[middle:] >= share)) - 1
            return float(np.interp(share, moved[index:index + 2], data[index:index + 2, 0]))

        slew = crossing(0.8) - crossing(0.2)
        shape = drivers[edge].rows[0][1]
        assert drivers[edge].rows[0][0] == pytest.approx(slew, rel=0.01), edge
        for share in (0.5, 0.95):
            second = (crossing(share) - crossing(0.2)) / slew
            assert second == pytest.approx(shape.at(share) - shape.at(0.2), abs=0.01), (edge, share)


def test_driver_deck_measures_each_share_on_its_own_crossing(tmp_path):
    """Without a simulation: each fan-out's deck times the rise at stage 4 and the fall at stage 5, levels at
    the share (rise) and at one less the share (fall) of the supply, the shares below one half at their last
    crossing and the others at their first, and loads the last stage with fan-out x C1 alone."""
    kit = kits.load("ihp-sg13g2")
    header, records = read.read(kit.liberty, cells=[kit.cell("inv_1")], cache_dir=tmp_path / "inventory")
    inverter = characterise.setup(kit, Corner("tt", 1.2, 27), header, records[kit.cell("inv_1")], 250,
                                  characterise.straight_drivers(header))
    decks = []

    def run(text, init_lines, wanted, name):
        decks.append(text)
        fanout = int(name.rsplit("_fo", 1)[1])
        measures = {f"{edge}_{index}": 1e-9 + fanout * value * 1e-9
                    for edge in ("rise", "fall") for index, value in enumerate(MEASURED)}
        return SimpleNamespace(measures=measures, failed=[], deck=tmp_path / name)

    drivers = characterise.measure_drivers(SimpleNamespace(run=run), inverter, 1e-4, 2e-15)
    assert len(decks) == len(waveform.FANOUTS)
    for fanout, text in zip(waveform.FANOUTS, decks):
        lines = text.splitlines()
        assert "meas tran rise_0 when v(rise4)=0.012 rise=LAST" in lines
        assert "meas tran rise_7 when v(rise4)=0.6 rise=1" in lines
        assert "meas tran fall_0 when v(fall5)=1.188 fall=LAST" in lines
        assert "meas tran fall_14 when v(fall5)=0.012 fall=1" in lines
        assert f"Crise4 rise4 0 {fanout * 2e-15:.9g}" in lines and f"Cfall5 fall5 0 {fanout * 2e-15:.9g}" in lines
    # Straight edges of 1 ns a fan-out: a row a fan-out at 0.6 ns a fan-out, each share at its own time
    for driver in drivers.values():
        assert [slew for slew, _ in driver.rows] == pytest.approx([0.6e-9 * fanout for fanout in waveform.FANOUTS])
        assert driver.rows[0][1].at(0.5) == pytest.approx(0.5 / 0.6, rel=1e-9)
