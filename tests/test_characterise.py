# ----------------------------------------------------------------------------
# test_characterise.py : tests of capacitance, edges and cell axes
# ----------------------------------------------------------------------------

import dataclasses
import json
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import refuse_simulation
from toniq import arcs, bench, characterise, grid, jobs, spice, window
from toniq import kit as kits
from toniq.corners import Corner, parse
from toniq.liberty import model, read
from toniq.liberty.read import LibertyError
from toniq.spice import SpiceError

CELLS = ["sg13g2_inv_1", "sg13g2_inv_8", "sg13g2_buf_1", "sg13g2_nand4_1"]
SUPPLY = 1.2
STEPS = 1000


# ----------------------------------------------------------------------------
# Cell set-up
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return kits.load("ihp-sg13g2")


@pytest.fixture(scope="module")
def library(kit, tmp_path_factory):
    return read.read(kit.liberty, cells=CELLS, cache_dir=tmp_path_factory.mktemp("inventory"))


@pytest.fixture(scope="module")
def cells(kit, library):
    header, records = library
    corner = Corner("tt", SUPPLY, 27)
    return {name: characterise.setup(kit, corner, header, records[name], STEPS, characterise.straight_drivers(header)) for name in CELLS}


def first_arc(made):
    output = made.outputs[0]
    return arcs.combinational_arcs(made.inputs, output, made.tables[output])[0]


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

def test_capacitance_output_short_of_the_rail(kit, library, tmp_path):
    """At 0.31 V and 125 C nand4_1's output settles 1.7 % of the supply above ground, so the run must
    end near the settled level, not near the rail."""
    header, records = library
    made = characterise.setup(kit, Corner("tt", 0.31, 125), header, records["sg13g2_nand4_1"], 250,
                              characterise.straight_drivers(header))
    switched = characterise.switchings(made, "A")[0]
    caps = characterise.capacitance(characterise.Workers(tmp_path, 1), made, "A", 1e-9, 1e-7, switched=switched)
    assert caps["rise"] == pytest.approx(3.16e-15, rel=0.05, abs=0)
    assert caps["fall"] == pytest.approx(3.14e-15, rel=0.05, abs=0)


def test_capacitance_output_that_never_switches(cells, tmp_path):
    """An output named as switched that stays put is refused, not measured."""
    made = cells["sg13g2_buf_1"]
    unswitched = characterise.Switching({}, "VDD", False)
    with pytest.raises(SpiceError, match=r"sg13g2_buf_1 pin A: output VDD settles only 0 V apart .* does not switch"):
        characterise.capacitance(characterise.Workers(tmp_path, 1), made, "A", 50e-12, 200e-12, switched=unswitched)


def test_capacitance_of_plain_capacitor(cells, tmp_path):
    workers = characterise.Workers(tmp_path, 1)
    caps = characterise.capacitance(workers, cells["sg13g2_inv_1"], "A", 50e-12, 200e-12, dut="Cpin A 0 10f")
    assert caps["rise"] == pytest.approx(10e-15, rel=0.02, abs=0)
    assert caps["fall"] == pytest.approx(10e-15, rel=0.02, abs=0)


# Slew axis 6 ps to 60 ns, so the smallest ramp is 10 ps and the middle one 1 ns
LATE_REFERENCE = {"c1": 2.1e-15, "slew_low": 6e-12, "slew_high": 60e-9, "reference_time": 40e-12}

# Pin with 10 fF on it and 5 fF behind 6 kohm (30 ps), and an ideal inverting output
LATE_PIN = """Cdirect A 0 10f
Rlate A late 6k
Clate late 0 5f
Bout Y 0 V={vdd}-v(A)"""


def test_capacitance_late_charge_inside_the_middle_ramp(cells, tmp_path):
    """Charge that lands after the output has settled but inside the middle slew's ramp.

    Each capacitor holds C x 1.2 V at the end, 12 fC and 6 fC, so the whole pin reads 15 fF. The
    output settles with the ramp, so the window ends with the ramp. A ramp of length T charges
    the 5 fF to 1 - (RC / T)(1 - exp(-T / RC)) of the swing by its end. The 10 ps ramp gets 0.150
    of it and reads 10.75 fF, 28 % short; the 1 ns ramp gets 0.970 and reads 14.85 fF.
    """
    made = cells["sg13g2_inv_1"]
    slews, _ = characterise.axes(made, LATE_REFERENCE)
    middle = characterise.middle_slew(slews)
    assert middle == pytest.approx(600e-12, rel=1e-9, abs=0)
    switched = characterise.Switching({}, "Y", True)
    workers = characterise.Workers(tmp_path, 1)
    smallest = characterise.capacitance(workers, made, "A", made.ramp(slews[0], "rise"), 100e-12, dut=LATE_PIN,
                                        switched=switched)
    ramps = {edge: made.ramp(middle, edge) for edge in characterise.EDGES}
    chosen = characterise.capacitance(workers, made, "A", ramps, 100e-12, dut=LATE_PIN, switched=switched)
    for edge in characterise.EDGES:
        assert smallest[edge] == pytest.approx(10.75e-15, rel=0.03, abs=0)
        assert chosen[edge] == pytest.approx(15e-15, rel=0.02, abs=0)


# Pin with 10 fF to ground and 2 fF to an ideal inverting output that switches at 30 % of the supply
MILLER_PIN = """Cdirect A 0 10f
Cmiller A Y 2f
Bout Y 0 V={vdd}/(1+exp((v(A)-0.3*{vdd})/(0.005*{vdd})))"""


def test_charges_of_plain_capacitor(cells, tmp_path):
    """A capacitor holds its whole charge when the edge ends and half of it at the 50 % threshold, so both
    figures read its value."""
    workers = characterise.Workers(tmp_path, 1)
    charges = characterise.pin_charges(workers, cells["sg13g2_inv_1"], "A", [characterise.Switching({})],
                                       {"rise": 50e-12, "fall": 80e-12}, {"rise": 1e-9, "fall": 2e-9},
                                       dut="Cpin A 0 10f")[0]
    for kind in ("fast", "early"):
        for edge in characterise.EDGES:
            assert charges[kind][edge] == pytest.approx(10e-15, rel=0.02, abs=0)


def test_fast_charge_of_late_pin(cells, tmp_path):
    """By hand (as above), a 10 ps edge has charged the 5 fF behind 30 ps to 0.150 of the swing when it ends, so
    the fast charge reads 10.75 fF and the whole edge 15 fF."""
    workers = characterise.Workers(tmp_path, 1)
    charges = characterise.pin_charges(workers, cells["sg13g2_inv_1"], "A", [characterise.Switching({})],
                                       {"rise": 10e-12, "fall": 10e-12}, dut=LATE_PIN)[0]
    assert sorted(charges) == ["fast"]
    for edge in characterise.EDGES:
        assert charges["fast"][edge] == pytest.approx(10.75e-15, rel=0.03, abs=0)


def test_charges_of_miller_pin(cells, tmp_path):
    """The output turns at 30 % of the supply, so a rising input has already drawn the coupled charge at its
    50 % threshold and a falling one has not.

    By hand, over a swing V: an edge that has ended has drawn 10 fF x V + 2 fF x 2 V, 14 fF on either edge. Up
    to the threshold a rise draws 10 fF x V/2 + 2 fF x 3V/2 over V/2, 16 fF, and a fall 10 fF x V/2 + 2 fF x
    V/2 over V/2, 12 fF.
    """
    made = cells["sg13g2_inv_1"]
    switched = characterise.Switching({}, "Y", True)
    workers = characterise.Workers(tmp_path, 1)
    charges = characterise.pin_charges(workers, made, "A", [switched], {"rise": 1e-9, "fall": 1e-9},
                                       {"rise": 1e-9, "fall": 1e-9}, dut=MILLER_PIN)[0]
    assert charges["fast"]["rise"] == pytest.approx(14e-15, rel=0.02, abs=0)
    assert charges["fast"]["fall"] == pytest.approx(14e-15, rel=0.02, abs=0)
    assert charges["early"]["rise"] == pytest.approx(16e-15, rel=0.02, abs=0)
    assert charges["early"]["fall"] == pytest.approx(12e-15, rel=0.02, abs=0)
    written = characterise.written_capacitance(charges, {"rise": 1.0, "fall": 1.0})
    assert written == {"rise": charges["early"]["rise"], "fall": charges["fast"]["fall"]}


@pytest.mark.parametrize("fast, early, scale, expected", [
    (10.0, 12.0, 1.1, 12.0),
    (12.0, 10.0, 1.1, 13.2),
    (10.0, 11.0, 1.2, 12.0),
    (10.0, 12.1, 1.2, 12.1),
])
def test_written_capacitance_takes_the_larger(fast, early, scale, expected):
    """Either figure can be the larger, the fast one only after its scale, and each edge is taken alone."""
    charges = {"fast": {"rise": fast, "fall": early}, "early": {"rise": early, "fall": fast}}
    written = characterise.written_capacitance(charges, {"rise": scale, "fall": 1.0})
    assert written["rise"] == pytest.approx(expected, rel=1e-12)
    assert written["fall"] == pytest.approx(max(fast, early), rel=1e-12)


@pytest.mark.parametrize("charges, scale, words", [
    ({"fast": {"rise": 1.0}, "early": {"rise": 1.0, "fall": 1.0}}, {"rise": 1.0, "fall": 1.0}, "no fast charge"),
    ({"fast": {"rise": 1.0, "fall": 1.0}}, {"rise": 1.0, "fall": 1.0}, "no early charge"),
    ({"fast": {"rise": 1.0, "fall": 1.0}, "early": {"rise": 1.0, "fall": 1.0}}, {"rise": 1.0}, "not a positive"),
    ({"fast": {"rise": 1.0, "fall": 1.0}, "early": {"rise": 1.0, "fall": 1.0}}, {"rise": 1.0, "fall": 0.0},
     "not a positive"),
    ({"fast": {"rise": 1.0, "fall": 1.0}, "early": {"rise": 1.0, "fall": 1.0}}, {"rise": "1", "fall": 1.0},
     "not a positive"),
])
def test_written_capacitance_refuses_missing_figures(charges, scale, words):
    with pytest.raises(SpiceError, match=words):
        characterise.written_capacitance(charges, scale)


@pytest.mark.parametrize("states, fast, early, words", [
    ([characterise.Switching({})], {"rise": 5e-11, "fall": 5e-11}, {"rise": 1e-9}, r"early ramps for \['rise'\]"),
    ([characterise.Switching({})], {"fall": 5e-11}, {"rise": 1e-9, "fall": 1e-9}, r"fast ramps for \['fall'\]"),
    ([characterise.Switching({})], None, None, r"fast ramps for \[\]"),
    ([], {"rise": 5e-11, "fall": 5e-11}, None, "no side state"),
])
def test_charges_refuse_missing_ramps_or_states(cells, tmp_path, states, fast, early, words):
    with pytest.raises(SpiceError, match=r"sg13g2_inv_1 pin A: " + words):
        characterise.pin_charges(characterise.Workers(tmp_path, 1), cells["sg13g2_inv_1"], "A", states, fast, early,
                                 dut="Cpin A 0 10f")


def test_capacitance_scale_takes_each_edge_alone():
    """Whole over fast for each edge, with the edges unequal in both orders."""
    scale = characterise.capacitance_scale({"rise": 2e-15, "fall": 3e-15}, {"rise": 1e-15, "fall": 2e-15}, "here")
    assert scale == pytest.approx({"rise": 2.0, "fall": 1.5}, rel=1e-12)
    scale = characterise.capacitance_scale({"rise": 3e-15, "fall": 2e-15}, {"rise": 2e-15, "fall": 1e-15}, "here")
    assert scale == pytest.approx({"rise": 1.5, "fall": 2.0}, rel=1e-12)


@pytest.mark.parametrize("whole, fast, words", [
    ({"rise": 2e-15, "fall": 2e-15}, {"rise": 1e-15, "fall": 0.0}, "not positive"),
    ({"rise": 2e-15, "fall": 2e-15}, {"rise": 1e-15, "fall": -1e-15}, "not positive"),
    ({"rise": 0.0, "fall": 2e-15}, {"rise": 1e-15, "fall": 1e-15}, "not positive"),
    ({"rise": 2e-15, "fall": float("nan")}, {"rise": 1e-15, "fall": 1e-15}, "not positive"),
    ({"rise": 2e-15}, {"rise": 1e-15, "fall": 1e-15}, "not for rise and fall"),
])
def test_capacitance_scale_refuses_what_no_run_gives(whole, fast, words):
    with pytest.raises(SpiceError, match="inv_1 pin A: .*" + words):
        characterise.capacitance_scale(whole, fast, "inv_1 pin A")


def test_charge_step_is_the_shorter_of_window_and_slew(kit, library):
    """The step is the window over the step count where that is shorter, and a tenth of the edge's own slew
    where that is, each edge reading its own driver (the fall thresholds differ, so the two slews do)."""
    header, records = library
    thresholds = dict(header.thresholds, slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)
    odd = dataclasses.replace(header, thresholds=thresholds)
    made = characterise.setup(kit, Corner("tt", SUPPLY, 27), odd, records["sg13g2_inv_1"], STEPS,
                              characterise.straight_drivers(odd))
    ramp = 100e-12
    slews = {edge: made.drivers[edge].slew_of(ramp) for edge in characterise.EDGES}
    assert slews["rise"] != slews["fall"]
    for edge in characterise.EDGES:
        short = 0.5 * slews[edge] / 10 * made.steps
        assert characterise.edge_step(made, short, edge, ramp) == pytest.approx(short / made.steps, rel=1e-12)
        long = 2 * slews[edge] / 10 * made.steps
        assert characterise.edge_step(made, long, edge, ramp) == pytest.approx(slews[edge] / 10, rel=1e-12)


# ----------------------------------------------------------------------------
# Timing edges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, sense", [("sg13g2_inv_1", "negative_unate"), ("sg13g2_buf_1", "positive_unate")])
def test_input_edge(cells, cell, sense):
    made = cells[cell]
    arc = first_arc(made)
    assert arc.sense == sense
    state = arc.side_states[0]
    inverted = {"rise": "fall", "fall": "rise"}
    for edge in ("rise", "fall"):
        expected = edge if sense == "positive_unate" else inverted[edge]
        assert characterise.Edge(made, arc, edge).input_edge(state) == expected


def test_measure_never_triggers(cells, tmp_path, monkeypatch):
    made = cells["sg13g2_inv_1"]
    threshold = characterise.Setup.threshold

    def unreachable(self, kind, edge):
        return 2 * self.supply if kind == "output" else threshold(self, kind, edge)

    monkeypatch.setattr(characterise.Setup, "threshold", unreachable)
    workers = characterise.Workers(tmp_path, 1)
    runs = []
    original = workers.run
    monkeypatch.setattr(workers, "run", lambda *arguments: runs.append(1) or original(*arguments))
    edge = characterise.Edge(made, first_arc(made), "fall", reference=50e-12, reference_load=10e-15)
    with pytest.raises(SpiceError) as error:
        edge.measure(workers, [(50e-12, 10e-15)])
    assert ".sp" in str(error.value)
    assert "did not trigger" in str(error.value)
    assert len(runs) == window.EXTENSIONS + 1


# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------

REFERENCE = {"c1": 2.1e-15, "slew_low": 12e-12, "slew_high": 230e-12, "reference_time": 40e-12,
             "capacitance_scale": {"rise": 1.0, "fall": 1.0}}


def test_axes_drive(cells):
    slews_1, loads_1 = characterise.axes(cells["sg13g2_inv_1"], REFERENCE)
    slews_8, loads_8 = characterise.axes(cells["sg13g2_inv_8"], REFERENCE)
    assert np.array_equal(slews_1, slews_8)
    assert slews_1[0] == pytest.approx(REFERENCE["slew_low"], rel=1e-12, abs=0)
    assert slews_1[-1] == pytest.approx(REFERENCE["slew_high"], rel=1e-12, abs=0)
    assert loads_1[0] == loads_8[0] == pytest.approx(REFERENCE["c1"], rel=1e-12, abs=0)
    assert loads_1[-1] == pytest.approx(32 * REFERENCE["c1"], rel=1e-12, abs=0)
    assert loads_8[-1] == pytest.approx(256 * REFERENCE["c1"], rel=1e-12, abs=0)


@pytest.mark.parametrize("count, index", [(7, 3), (4, 1), (1, 0)])
def test_middle_slew(count, index):
    """The middle point of an odd axis, the lower middle of an even one."""
    slews = [1e-11 * 2 ** position for position in range(count)]
    assert characterise.middle_slew(slews) == slews[index]


def test_capacitance_ramps_at_the_ends_of_the_axis(kit, library, tmp_path, monkeypatch):
    """Every input's charge run gets the smallest slew's ramp for each edge for the fast charge, and the largest
    slew's for the charge to the threshold, and the record names the smallest slew. The fall thresholds differ
    from the rise ones, so that the two ramps differ. The written figure scales each edge's fast charge by the
    corner's own scale for that edge."""
    header, records = library
    thresholds = dict(header.thresholds, slew_lower_threshold_pct_fall=10.0, slew_upper_threshold_pct_fall=90.0)
    odd = dataclasses.replace(header, thresholds=thresholds)
    made = characterise.setup(kit, Corner("tt", SUPPLY, 27), odd, records["sg13g2_nand4_1"], STEPS,
                              characterise.straight_drivers(odd))
    seen, late = {}, {}

    def recorded(workers, made, pin, states, fast, early=None, dut=None):
        seen[pin] = fast
        late[pin] = early
        return [{"fast": {"rise": 1e-15, "fall": 2e-15}, "early": {"rise": 1e-15, "fall": 1e-15}} for _ in states]

    monkeypatch.setattr(characterise, "pin_charges", recorded)
    reference = dict(REFERENCE, capacitance_scale={"rise": 1.5, "fall": 0.25})
    cell = characterise.cell_tables(FixedWorkers(tmp_path), made, reference)
    slews, _ = characterise.axes(made, reference)
    smallest = {"rise": slews[0] / 0.6, "fall": slews[0] / 0.8}
    assert {edge: made.ramp(slews[0], edge) for edge in characterise.EDGES} == pytest.approx(smallest, rel=1e-12,
                                                                                            abs=0)
    assert seen == {pin: pytest.approx(smallest, rel=1e-12, abs=0) for pin in ["A", "B", "C", "D"]}
    largest = {"rise": slews[-1] / 0.6, "fall": slews[-1] / 0.8}
    assert late == {pin: pytest.approx(largest, rel=1e-12, abs=0) for pin in ["A", "B", "C", "D"]}
    for pin in ["A", "B", "C", "D"]:
        assert cell.pin(pin).rise_capacitance == pytest.approx(1.5e-15, rel=1e-12)
        assert cell.pin(pin).fall_capacitance == pytest.approx(1e-15, rel=1e-12)
    assert cell.capacitance_slew == slews[0]
    assert model.from_json(json.loads(json.dumps(model.to_json(cell)))) == cell


def test_axes_error_names_cell_and_corner(cells):
    reversed_slews = dict(REFERENCE, slew_high=0.5 * REFERENCE["slew_low"])
    with pytest.raises(SpiceError, match=r"sg13g2_inv_1 at tt_027C_1v20: no axes from the corner's reference"):
        characterise.axes(cells["sg13g2_inv_1"], reversed_slews)


# ----------------------------------------------------------------------------
# Delay against a second simulation
# ----------------------------------------------------------------------------

SLEW = 50e-12
LOAD = 10e-15

# Port order of the netlist's .subckt line: Y A VDD VSS
INVERTER = """* sg13g2_inv_1 delay
.lib {models} mos_tt
.include {netlist}
.temp 27
Vdd vdd 0 {supply}
Vss vss 0 0
Va a 0 PWL(0 {low} 100p {low} {end} {high})
X1 y a vdd vss sg13g2_inv_1
Cload y 0 {load}
.tran 0.05p 1n
.measure tran delay trig v(a) val={middle} {input}=1 targ v(y) val={middle} {output}=1
.end
"""


def second_delay(kit, edge, folder):
    rising = edge == "fall"
    text = INVERTER.format(models=kit.model_library, netlist=kit.netlist, supply=SUPPLY,
                           low=0 if rising else SUPPLY, high=SUPPLY if rising else 0,
                           end=100e-12 + SLEW / 0.6, load=LOAD, middle=SUPPLY / 2,
                           input="rise" if rising else "fall", output=edge)
    folder.mkdir()
    (folder / "inverter.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit) + "\n")
    process = subprocess.run(["ngspice", "-b", "inverter.sp"], cwd=folder, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    found = re.search(r"^delay\s*=\s*(\S+)", process.stdout, re.M)
    assert process.returncode == 0 and found, process.stdout + process.stderr
    return float(found[1])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_against_second_simulation(kit, cells, tmp_path, edge):
    made = cells["sg13g2_inv_1"]
    measure = characterise.Edge(made, first_arc(made), edge, reference=50e-12, reference_load=LOAD)
    delay = measure.measure(characterise.Workers(tmp_path / "runs", 1), [(SLEW, LOAD)])[0][0].delay
    assert delay > 10e-12
    assert delay == pytest.approx(second_delay(kit, edge, tmp_path / "second"), rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# Select arc of mux2_1 against a second simulation
# ----------------------------------------------------------------------------

SELECT_STATES = {"positive_unate": (("A0", 0), ("A1", 1)), "negative_unate": (("A0", 1), ("A1", 0))}
OPPOSITE      = {"rise": "fall", "fall": "rise"}
RAMP_START    = 100e-12

# One copy of the cell for each side state and output edge, so that sky130's slow .lib load
# is paid once for all four delays
SELECT_DECK = """* {cell} select delay
.lib {models} {section}
.include {netlist}
.temp 27
Vpower power 0 {supply}
{copies}
.tran 0.5p 1n 0 0.5p
.end
"""

SELECT_COPY = """
Va0_{tag} a0_{tag} 0 {a0}
Va1_{tag} a1_{tag} 0 {a1}
Vs_{tag} s_{tag} 0 PWL(0 {before} {begin} {before} {finish} {after})
X{tag} {nodes} {cell}
Cload_{tag} x_{tag} 0 {load}
.measure tran delay_{tag} trig v(s_{tag}) val={trigger} {input}=1 targ v(x_{tag}) val={target} {output}=1"""


def copy_nodes(kit, ports, tag):
    """Nodes of one copy in the netlist's port order, with the bodies tied as the kit describes."""
    rails = {kit.power: "power", kit.ground: "0"}
    rails.update({pin: "power" if side == "power" else "0" for pin, side in kit.bodies.items()})
    nodes = []
    for port in ports:
        if port in rails:
            nodes.append(rails[port])
        elif port in ("A0", "A1", "S", "X"):
            nodes.append(f"{port.lower()}_{tag}")
        else:
            pytest.fail(f"{kit.netlist}: port {port} of the mux is neither a supply, a body nor a pin")
    return " ".join(nodes)


def second_select_delays(kit, cell, header, folder):
    """S->X delay in every side state and output edge from a deck of its own, keyed by (sense, edge)."""
    supply = kit.nominal_supply
    thresholds = header.thresholds
    ports = spice.subckt_ports(kit.netlist, cell)
    copies = []
    for sense, state in SELECT_STATES.items():
        levels = dict(state)
        for output in characterise.EDGES:
            input_edge = output if sense == "positive_unate" else OPPOSITE[output]
            span = (thresholds[f"slew_upper_threshold_pct_{input_edge}"]
                    - thresholds[f"slew_lower_threshold_pct_{input_edge}"]) / 100
            ramp = SLEW * header.slew_derate_from_library / span
            rising = input_edge == "rise"
            tag = f"{sense[:3]}_{output}"
            copies.append(SELECT_COPY.format(
                tag=tag, cell=cell, nodes=copy_nodes(kit, ports, tag), load=f"{LOAD:.9g}",
                a0=f"{supply * levels['A0']:.9g}", a1=f"{supply * levels['A1']:.9g}",
                before=0 if rising else supply, after=supply if rising else 0,
                begin=f"{RAMP_START:.9g}", finish=f"{RAMP_START + ramp:.9g}",
                trigger=f"{thresholds[f'input_threshold_pct_{input_edge}'] / 100 * supply:.9g}", input=input_edge,
                target=f"{thresholds[f'output_threshold_pct_{output}'] / 100 * supply:.9g}", output=output))
    text = SELECT_DECK.format(cell=cell, models=kit.model_library, section=kit.nominal_section,
                              netlist=kit.netlist, supply=supply, copies="\n".join(copies))
    (folder / "select.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit) + "\n")
    process = subprocess.run(["ngspice", "-b", "select.sp"], cwd=folder, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, timeout=600)
    found = dict(re.findall(r"^delay_(\w+)\s*=\s*([-+0-9.eE]+)\s", process.stdout, re.M))
    assert process.returncode == 0 and len(found) == 4, process.stdout + process.stderr
    return {(sense, output): float(found[f"{sense[:3]}_{output}"])
            for sense in SELECT_STATES for output in characterise.EDGES}


def mux_setup(name, cache):
    """The kit's mux2_1 at its nominal supply and 27 C, with the Liberty header."""
    kit = kits.load(name)
    cell = kit.cell("mux2_1")
    header, records = read.read(kit.liberty, cells=[cell], cache_dir=cache)
    return characterise.setup(kit, Corner("tt", kit.nominal_supply, 27), header, records[cell], STEPS,
                              characterise.straight_drivers(header)), header


@pytest.fixture(scope="module", params=["sky130", "ihp-sg13g2"])
def mux(request, liberty_cache, tmp_path_factory):
    made, header = mux_setup(request.param, liberty_cache)
    return made, second_select_delays(made.kit, made.cell, header, tmp_path_factory.mktemp("second"))


def select_arc(made):
    return next(arc for arc in arcs.combinational_arcs(made.inputs, "X", made.tables["X"]) if arc.related == "S")


@pytest.mark.parametrize("edge", characterise.EDGES)
def test_select_delay_against_second_simulation(mux, tmp_path, edge):
    """The slower side state of S->X at 50 ps and 10 fF is the same in both decks, and there the
    delays agree within 1 %."""
    made, second = mux
    arc = select_arc(made)
    assert dict(zip(arc.side_states, arc.state_senses)) == {state: sense for sense, state in SELECT_STATES.items()}
    measure = characterise.Edge(made, arc, edge, reference=50e-12, reference_load=LOAD)
    figures = measure.measure(characterise.Workers(tmp_path, 1), [(SLEW, LOAD)])[0]
    product = {sense: figure.delay for sense, figure in zip(arc.state_senses, figures)}
    own = {sense: second[sense, edge] for sense in SELECT_STATES}
    slower = max(product, key=product.get)
    assert max(own, key=own.get) == slower, f"{made.cell} {edge}: product {product}, second deck {own}"
    assert product[slower] > 10e-12
    assert product[slower] == pytest.approx(own[slower], rel=0.01, abs=0)


def test_side_level_not_logic(liberty_cache):
    made, _ = mux_setup("ihp-sg13g2", liberty_cache)
    job = jobs.ArcJob("0_0", "S", "X", (("A0", 2), ("A1", 0)), "rise", "rise", SLEW, LOAD, 1e-9, 1e-12)
    with pytest.raises(SpiceError, match=made.cell) as error:
        bench.deck(made, [job])
    assert "A0" in str(error.value)


# ----------------------------------------------------------------------------
# Bad cells and decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, words", [("!(A", "does not parse"), ("!B", "does not parse")])
def test_bad_function_names_liberty(kit, library, text, words):
    header, records = library
    record = records["sg13g2_inv_1"]
    pins = dict(record.pins, Y=dataclasses.replace(record.pins["Y"], function=text))
    with pytest.raises(LibertyError, match=f"{re.escape(str(kit.liberty))}: cell sg13g2_inv_1, output Y: .*{words}"):
        characterise.setup(kit, Corner("tt", SUPPLY, 27), header, dataclasses.replace(record, pins=pins), STEPS,
                           characterise.straight_drivers(header))


def load_on_input(tmp_path, monkeypatch):
    """A bench whose loads hang on the cell's first input instead of the output."""
    monkeypatch.setattr(bench, "load_line", lambda pin: f"Cload_{pin} A 0 {{load_{pin}}}")


def test_missing_load_names_decks(kit, library, tmp_path, monkeypatch):
    """An arc deck with its load off the output gives slews that barely grow; the reference names the deck."""
    load_on_input(tmp_path, monkeypatch)
    header, records = library
    inverter = characterise.setup(kit, Corner("tt", SUPPLY, 27), header, records["sg13g2_inv_1"], 250,
                                  characterise.straight_drivers(header))
    with pytest.raises(SpiceError, match=r"transition .* so the load is not on the output; deck .*sg13g2_inv_1_A_Y_"
                                         r"(rise|fall)\.sp"):
        characterise.reference(characterise.Workers(tmp_path / "runs", 2), inverter, 5e-15, 50e-15)


def test_missing_load_found_at_reduced_supply(tmp_path, monkeypatch):
    """At 0.76 V the inverter's rise and fall transitions differ by about 15 times at C1 alone, so a
    check that took the slower edge at 32 x C1 over the faster at C1 passed a deck without its load."""
    load_on_input(tmp_path, monkeypatch)
    sky130 = kits.load("sky130")
    header, records = read.read(sky130.liberty, cells=["sky130_fd_sc_hd__inv_1"], cache_dir=tmp_path / "inventory")
    inverter = characterise.setup(sky130, Corner("tt", 0.76, 27), header, records["sky130_fd_sc_hd__inv_1"], 250,
                                  characterise.straight_drivers(header))
    with pytest.raises(SpiceError, match=r"so the load is not on the output; deck .*sky130_fd_sc_hd__inv_1_A_Y_"):
        characterise.reference(characterise.Workers(tmp_path / "runs", 2), inverter, 5e-15, 50e-15)


class FirstRun(Exception):
    pass


def test_first_run_times_follow_the_corner(kit, library, tmp_path, monkeypatch):
    """The first ramp and settling time scale with supply over inv_1's weaker on-current."""
    header, records = library
    seen = {}

    def first_capacitance(workers, made, pin, ramp, settle, dut=None, switched=None):
        seen[made.corner.name] = (ramp, settle)
        raise FirstRun

    monkeypatch.setattr(characterise, "capacitance", first_capacitance)
    currents = {}
    for supply, temperature in ((SUPPLY, 27), (0.31, -40)):
        inverter = characterise.setup(kit, Corner("tt", supply, temperature), header, records["sg13g2_inv_1"], 250,
                                      characterise.straight_drivers(header))
        workers = characterise.Workers(tmp_path / inverter.corner.name, 2)
        currents[inverter.corner.name] = characterise.on_current(workers, inverter)
        with pytest.raises(FirstRun):
            characterise.reference(workers, inverter, 5e-15, 50e-15)
    for name, current in currents.items():
        supply = parse(name).supply
        assert seen[name] == pytest.approx((5e-15 * supply / current, 50e-15 * supply / current), rel=1e-12)

    # Measured ratio about 2 x 10^4, so a time fixed in seconds would be far off
    assert seen["tt_n40C_0v31"][0] > 1000 * seen["tt_027C_1v20"][0]


def test_reference_rerun_needs_no_simulation(kit, library, tmp_path, monkeypatch):
    """Runs whose first window was too short are cached with the rest, so a re-run simulates nothing."""
    header, records = library
    inverter = characterise.setup(kit, Corner("tt", SUPPLY, 27), header, records["sg13g2_inv_1"], 250,
                                  characterise.straight_drivers(header))
    cache = tmp_path / "cache"
    seen = {}
    whole_of, charges_of = characterise.capacitances, characterise.pin_charges

    def whole_spy(workers, made, pin, ramp, settle, states, dut=None):
        found = whole_of(workers, made, pin, ramp, settle, states, dut)
        seen["whole"] = (ramp, found[0]) if isinstance(ramp, dict) else seen.get("whole")
        return found

    def fast_spy(workers, made, pin, states, fast, early=None, dut=None):
        found = charges_of(workers, made, pin, states, fast, early, dut)
        seen["fast"] = (fast, found[0]["fast"])
        return found

    monkeypatch.setattr(characterise, "capacitances", whole_spy)
    monkeypatch.setattr(characterise, "pin_charges", fast_spy)
    first = characterise.reference(characterise.Workers(tmp_path / "first", 2, cache=cache), inverter, 5e-15, 1e-15)
    assert any(json.loads(entry.read_text())["failed"] for entry in cache.iterdir())

    # The scale is the whole edge at the middle slew over the fast edge at the smallest, edge by edge
    slews = grid.slew_axis(first["slew_low"], first["slew_high"])
    (whole_ramps, whole), (fast_ramps, fast) = seen["whole"], seen["fast"]
    for edge in characterise.EDGES:
        assert whole_ramps[edge] == pytest.approx(inverter.ramp(slews[3], edge), rel=1e-12)
        assert fast_ramps[edge] == pytest.approx(inverter.ramp(slews[0], edge), rel=1e-12)
        assert first["capacitance_scale"][edge] == pytest.approx(whole[edge] / fast[edge], rel=1e-12)
    refuse_simulation(monkeypatch)
    again = characterise.reference(characterise.Workers(tmp_path / "again", 2, cache=cache), inverter, 5e-15, 1e-15)
    assert again == first


# ----------------------------------------------------------------------------
# Stored records
# ----------------------------------------------------------------------------

def whole_record(cell):
    """The smallest stored cell that the liberty stage takes: one input, one arc, 2 x 2 tables."""
    table = {"index_1": [1e-11, 1e-10], "index_2": [1e-15, 1e-14], "values": [[1e-11, 2e-11], [3e-11, 4e-11]]}
    group = {"related_pin": "A", "timing_type": "combinational", "timing_sense": "negative_unate", "when": None,
             "sdf_cond": None, **{name: json.loads(json.dumps(table))
                                  for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}
    return {"cell": cell, "corner": "tt_027C_1v20", "supply": 1.2, "temperature": 27, "capacitance_slew": 1e-11,
            "pins": [{"name": "A", "direction": "input", "rise_capacitance": 1e-15, "fall_capacitance": 1e-15,
                      "states": [{"when": None, "rise": 1e-15, "fall": 1e-15}]},
                     {"name": "Y", "direction": "output", "function": "!A", "timing": [group]}],
            "refinement": [{"related_pin": "A", "output": "Y", "edge": edge, "unresolved": []}
                           for edge in ("rise", "fall")]}


def test_whole_record_taken():
    model.check(whole_record("sg13g2_inv_1"))


def broken(change):
    record = json.loads(json.dumps(whole_record("sg13g2_inv_1")))
    change(record)
    return record


def group_of(record):
    return record["pins"][1]["timing"][0]


def rise_of(record):
    return group_of(record)["cell_rise"]


@pytest.mark.parametrize("record, words", [
    ([1, 2], "not a cell record"),
    (float("nan"), "not a cell record"),
    ({}, "no pins"),
    (broken(lambda record: record.pop("pins")), "no pins"),
    (broken(lambda record: record.pop("capacitance_slew")), "capacitance_slew is None, not a positive number"),
    (broken(lambda record: record.update(capacitance_slew=0.0)), "capacitance_slew is 0.0, not a positive"),
    (broken(lambda record: record.update(capacitance_slew="1e-11")), "capacitance_slew is '1e-11', not a positive"),
    (broken(lambda record: record["pins"][0].pop("rise_capacitance")), "input A has no positive rise and fall"),
    (broken(lambda record: record["pins"][0].update(fall_capacitance=0.0)), "input A has no positive"),
    (broken(lambda record: group_of(record).update(timing_sense="unate")), "timing_sense 'unate' is not one of"),
    (broken(lambda record: group_of(record).pop("cell_fall")), "cell_fall: a table is not a mapping"),
    (broken(lambda record: group_of(record).update(related_pin="B")), "timing group from B, which is not an input"),
    (broken(lambda record: rise_of(record).update(index_1=[1e-10, 1e-11])), "cell_rise: index_1 is not two or more"),
    (broken(lambda record: rise_of(record).update(index_2=[1e-15])), "cell_rise: index_2 is not two or more"),
    (broken(lambda record: rise_of(record).update(index_1=[1e-11, 5e-11, 1e-10])), "cell_rise: values are not 3 x 2"),
    (broken(lambda record: rise_of(record)["values"][1].__setitem__(0, float("nan"))), "values are not 2 x 2 finite"),
    (broken(lambda record: rise_of(record)["values"][1].__setitem__(0, "3e-11")), "values are not 2 x 2 finite"),
    (broken(lambda record: group_of(record)["rise_transition"]["values"][0].__setitem__(1, 0.0)),
     "rise_transition: values are not 2 x 2 positive"),
    (broken(lambda record: record["refinement"][0].update(unresolved=["cell slew 1e-11..2e-11 s: too coarse"])),
     "refinement of A->Y rise: unresolved entry"),
    (broken(lambda record: record["refinement"][0].update(edge="up")), "refinement of A->Y: edge 'up'"),
])
def test_record_not_whole(record, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        model.check(record)


def test_negative_delay_taken():
    """A delay below zero is physical where the input ramps slowly, so it is kept."""
    model.check(broken(lambda record: rise_of(record)["values"][0].__setitem__(0, -2e-12)))


SCALE = {"rise": 1.02, "fall": 1.1}


@pytest.mark.parametrize("data, words", [
    ({}, "c1 is None"),
    ({"c1": "2e-15", "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11}, "c1 is '2e-15'"),
    ({"c1": 2e-15, "slew_low": 5e-10, "slew_high": 1e-11, "reference_time": 4e-11}, "slew_low 5e-10 is not below"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 0}, "reference_time is 0"),
    ([], "not a corner reference"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11}, "capacitance_scale is None"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11,
      "capacitance_scale": {"rise": 1.0}}, "capacitance_scale is {'rise': 1.0}"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11,
      "capacitance_scale": {"rise": 1.0, "fall": -1.0}}, "not a positive number for rise and fall"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11,
      "capacitance_scale": {"rise": 1.0, "fall": 0.0}}, "not a positive number for rise and fall"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11,
      "capacitance_scale": {"rise": "1.0", "fall": 1.0}}, "not a positive number for rise and fall"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11,
      "capacitance_scale": {"rise": float("nan"), "fall": 1.0}}, "not a positive number for rise and fall"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11,
      "capacitance_scale": {"rise": True, "fall": 1.0}}, "not a positive number for rise and fall"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11,
      "capacitance_scale": [1.0, 1.0]}, "capacitance_scale is [1.0, 1.0]"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11, "capacitance_scale": SCALE},
     "its driver waveform"),
    ({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11, "capacitance_scale": SCALE,
      "waveform": {"rise": [{"slew": 1.0, "shares": [0, 1], "times": [0, 1]}]}}, "its driver waveform"),
])
def test_reference_not_whole(data, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        characterise.check_reference(data)
    row = [{"slew": 1.0, "shares": [0, 1], "times": [0, 1.6]}]
    characterise.check_reference({"c1": 2e-15, "slew_low": 1e-11, "slew_high": 5e-10, "reference_time": 4e-11,
                                  "capacitance_scale": SCALE, "waveform": {"rise": row, "fall": row}})


# ----------------------------------------------------------------------------
# Slew derate
# ----------------------------------------------------------------------------

DERATE = 0.6
MEASURED_DELAY = 42e-12
MEASURED_TRANSITION = 30e-12


class FixedWorkers:
    """Workers that keep every deck and answer each measure with the same delay and transition."""

    def __init__(self, folder):
        self.folder = folder
        self.decks = []

    def run(self, text, init_lines, wanted, name):
        self.decks.append(text)
        measures = {key: MEASURED_DELAY if key.startswith("delay_") else MEASURED_TRANSITION for key in wanted}
        return spice.Result(deck=self.folder / f"{name}.sp", measures=measures)


def test_transition_divided_by_slew_derate(kit, library, tmp_path):
    header, records = library
    derated = dataclasses.replace(header, slew_derate_from_library=DERATE)
    made = characterise.setup(kit, Corner("tt", SUPPLY, 27), derated, records["sg13g2_inv_1"], STEPS,
                              characterise.straight_drivers(derated))
    arc = first_arc(made)
    workers = FixedWorkers(tmp_path)
    edge = characterise.Edge(made, arc, "fall", reference=50e-12, reference_load=10e-15)
    ((figures,),) = edge.run_points(workers, [(SLEW, LOAD)])
    assert (figures.delay, figures.transition) == pytest.approx((MEASURED_DELAY, 50e-12), rel=1e-12, abs=0)

    # Input ramp of the deck at the derated slope
    input_edge = edge.input_edge(arc.side_states[0])
    span = (derated.thresholds[f"slew_upper_threshold_pct_{input_edge}"]
            - derated.thresholds[f"slew_lower_threshold_pct_{input_edge}"]) / 100
    ramp = SLEW * DERATE / span
    assert ramp == pytest.approx(SLEW * derated.ramp_per_slew(input_edge), rel=1e-12, abs=0)
    assert ramp != pytest.approx(SLEW * header.ramp_per_slew(input_edge), rel=0.1, abs=0)
    assert len(workers.decks) == 1
    end = bench.START + float(spice.number(ramp))
    assert f"alter @Vin_A[pwl] = [ 0 0 {spice.number(bench.START)} 0 {end!r} {spice.number(SUPPLY)} ]\n" in workers.decks[0]


# ----------------------------------------------------------------------------
# Refinement left open
# ----------------------------------------------------------------------------

def open_entry(ratio):
    return f"cell slew 1e-11..2e-11 s, load 1e-15..2e-15 F: error {ratio} x tolerance with both axes full at 12 points"


@pytest.mark.parametrize("first, second", [(1.04, 1.23), (1.23, 1.04)])
def test_unresolved_takes_the_worst(first, second):
    record = whole_record("sg13g2_inv_1")
    record["refinement"][0]["unresolved"] = [open_entry(first)]
    record["refinement"][1]["unresolved"] = [open_entry(second)]
    count, worst = characterise.unresolved([model.from_json(record)])
    assert count == 2
    assert worst[0] == 1.23
    assert worst[2] == "A->Y " + ("fall" if second > first else "rise")


def test_unresolved_none():
    assert characterise.unresolved([model.from_json(whole_record("sg13g2_inv_1"))]) == (0, None)


# ----------------------------------------------------------------------------
# Values a deck cannot hold
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [float("inf"), float("nan")])
def test_non_finite_value_names_deck_and_cell(value, cells, tmp_path):
    """A window or load that is not finite stops before ngspice, naming the cell, corner and deck."""
    made = cells["sg13g2_inv_1"]
    arc = first_arc(made)
    job = jobs.ArcJob("0_0", arc.related, arc.output, arc.side_states[0], "rise", "fall", 1e-11, value, 1e-9, 1e-12)
    workers = characterise.Workers(tmp_path, 1)
    with pytest.raises(SpiceError, match=rf"^sg13g2_inv_1 at tt_027C_1v20, deck inv_bad: non-finite value {value} "
                                         "in a deck$"):
        bench.run(workers, made, [job], "inv_bad")


# ----------------------------------------------------------------------------
# Window estimate from the points already run
# ----------------------------------------------------------------------------

PS_ = 1e-12
FF_ = 1e-15


def timed(times):
    """An edge whose measured points have the given output times (delay plus transition)."""
    edge = characterise.Edge(made=None, arc=None, edge="fall", reference=1e-9, reference_load=1e-15)
    edge.measured = {point: [jobs.ArcFigures(0.6 * value, 0.4 * value)] for point, value in times.items()}
    return edge


# Corners 10, 40, 70 and 100 ps, all different, on uneven axes
GRID = {(20 * PS_, 2 * FF_): 10 * PS_, (20 * PS_, 20 * FF_): 40 * PS_, (2000 * PS_, 2 * FF_): 70 * PS_,
        (2000 * PS_, 20 * FF_): 100 * PS_}


def test_estimate_interpolates_the_run_grid_bilinearly():
    """Off the grid in both axes: the table's own bilinear value, not a plane's."""
    edge = timed(GRID)
    slew, load = 520 * PS_, 11 * FF_
    t, u = (520 - 20) / 1980, (11 - 2) / 18
    expected = (1 - t) * (1 - u) * 10 + (1 - t) * u * 40 + t * (1 - u) * 70 + t * u * 100
    assert edge.estimate(slew, load) == pytest.approx(expected * PS_, rel=1e-12)
    assert edge.estimate(20 * PS_, 20 * FF_) == 40 * PS_


def test_estimate_in_the_last_interval_of_a_larger_grid():
    times = {(slew, load): (slew / PS_ + 3 * load / FF_ + slew * load / (PS_ * FF_ * 100)) * PS_
             for slew in (20 * PS_, 200 * PS_, 2000 * PS_) for load in (2 * FF_, 6 * FF_, 20 * FF_)}
    edge = timed(times)
    slew, load = 1500 * PS_, 15 * FF_
    t, u = (1500 - 200) / 1800, (15 - 6) / 14
    corner = {key: value / PS_ for key, value in times.items()}
    expected = ((1 - t) * (1 - u) * corner[200 * PS_, 6 * FF_] + t * (1 - u) * corner[2000 * PS_, 6 * FF_]
                + (1 - t) * u * corner[200 * PS_, 20 * FF_] + t * u * corner[2000 * PS_, 20 * FF_])
    assert edge.estimate(slew, load) == pytest.approx(expected * PS_, rel=1e-12)


@pytest.mark.parametrize("probe_first", [True, False])
def test_full_grid_drops_points_off_it(probe_first):
    """A probe at a grid cell's centre leaves a slew and a load with one point only; both are dropped."""
    probe = {(200 * PS_, 6 * FF_): 33 * PS_}
    times = {**probe, **GRID} if probe_first else {**GRID, **probe}
    slews, loads, values = characterise.full_grid(times)
    assert (slews, loads) == ([20 * PS_, 2000 * PS_], [2 * FF_, 20 * FF_])
    assert values == [[10 * PS_, 40 * PS_], [70 * PS_, 100 * PS_]]


def test_no_full_grid_falls_back_to_the_nearest_point():
    times = {(20 * PS_, 2 * FF_): 10 * PS_, (2000 * PS_, 20 * FF_): 100 * PS_}
    assert characterise.full_grid(times) is None
    assert timed(times).estimate(25 * PS_, 4 * FF_) == pytest.approx(10 * PS_ * 2, rel=1e-12)
