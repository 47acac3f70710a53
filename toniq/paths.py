# ----------------------------------------------------------------------------
# paths.py : timed chains in OpenSTA against ngspice
# ----------------------------------------------------------------------------

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from toniq import bench, files, guard, spice, window
from toniq.kit import ROOT
from toniq.spice import SpiceError, number

LIMIT = 0.10
SOURCE = "a"
SINK = "y"
HELD = {"b": 1, "c": 0}
SCRIPT = ROOT / "sta" / "path.tcl"
DESIGNS = ROOT / "designs"
ARRIVAL = re.compile(r"^\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s+data arrival time\s*$", re.I)
COMPLAINT = re.compile(r"\b(warning|error)\b", re.I)
EDGES = ("rise", "fall")
# Timed designs of each kit (designs/STEM_KIT.v), the start slews of the corner's axis that each runs at,
# and its sink's load in C1, at every corner: the chain of named cells and the chains of one inverting cell at
# fan-out 1 (whose last stage drives one inv_1 input of the design and nothing else) at both ends of the
# axis, and the fan-out chains of one non-inverting cell at the smallest slew, where the input edge weighs
# least against the stages
TIMED = (("chain",         ("slew_low", "slew_high"), 16),
         ("fanout_mux2",   ("slew_low",),             16),
         ("fanout_buf",    ("slew_low",),             16),
         ("fanout1_inv",   ("slew_low", "slew_high"),  0),
         ("fanout1_nand2", ("slew_low", "slew_high"),  0))


class PathError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Structural Verilog
# ----------------------------------------------------------------------------

@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: list
    path: Path = None


def read_netlist(path):
    """Module, ports and cell instances of a flat structural netlist with named connections."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"netlist {path} does not exist")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    module = re.search(r"\bmodule\s+(\w+)", text)
    if not module:
        raise PathError(f"{path}: no module")
    inputs = re.findall(r"\binput\s+(\w+)\s*;", text)
    outputs = re.findall(r"\boutput\s+(\w+)\s*;", text)
    instances = []
    for cell, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(((?:\s*\.\w+\s*\(\s*\w+\s*\)\s*,?)+)\s*\)\s*;", text, re.M):
        if cell in ("module", "input", "output", "wire"):
            continue
        instances.append((cell, name, dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body))))
    if not instances or not inputs or not outputs:
        raise PathError(f"{path}: no instances, inputs or outputs were read")
    return Netlist(module[1], inputs, outputs, instances, path)


def check_cells(path, netlist, cells, profile_name):
    """Every cell a design instantiates must be one the profile characterises, or no library holds it."""
    missing = sorted({cell for cell, _, _ in netlist.instances} - set(cells))
    if missing:
        raise PathError(f"{path} instantiates {', '.join(missing)}, which profile {profile_name} does not "
                        "characterise; add the cells to the profile or run a stage without that design")


def check_held(netlist, held, source):
    """Every input but SOURCE is held at 0 or 1, and nothing else is held."""
    design = netlist.path or f"module {netlist.top}"
    if not isinstance(held, dict):
        raise PathError(f"{design}: held levels must map each side input to 0 or 1, not {held!r}")
    for port, level in held.items():
        if port == source or port not in netlist.inputs:
            raise PathError(f"{design}: held port {port} is not a side input of module {netlist.top}")
        if type(level) is not int or level not in (0, 1):
            raise PathError(f"{design}: port {port} is held at {level!r}, not at 0 or 1")
    if loose := [port for port in netlist.inputs if port != source and port not in held]:
        raise PathError(f"{design}: input {', '.join(loose)} is neither the timed input nor held")


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def sta_arrivals(library, netlist_path, netlist, slew, load, held, source, sink, header, folder):
    """Arrival at SINK for each of its edges, in seconds, and the edge of SOURCE that launches each; any
    warning or error from OpenSTA fails."""
    check_held(netlist, held, source)
    if shutil.which("sta") is None:
        raise PathError("sta is not on PATH")
    folder = Path(folder)
    script = folder / "path.tcl"
    levels = " ".join(f"{port} {level}" for port, level in held.items())
    settings = {"lib": library, "netlist": netlist_path, "top": netlist.top, "held": levels,
                "from": source, "to": sink, "slew": f"{slew / header.time_unit:.9g}",
                "load": f"{load / header.capacitance_unit:.9g}"}
    files.write_text(script, "".join(f"set {key} {{{value}}}\n" for key, value in settings.items())
                     + f"source {SCRIPT}\n")
    process = guard.call("sta", ["-no_init", "-no_splash", "-exit", str(script)], script, cwd=folder,
                         log=folder / "sta.log", error=PathError)
    output = process.output
    if process.returncode != 0:
        raise PathError(f"OpenSTA exited with {process.returncode} (log {folder / 'sta.log'})")
    if complaints := [line.strip() for line in output.splitlines() if COMPLAINT.search(line)]:
        raise PathError(f"OpenSTA complained on {library}: {complaints[0]} (log {folder / 'sta.log'})")
    if "No paths found" in output:
        raise PathError(f"OpenSTA found no path from {source} to {sink} of {netlist_path} on {library}; the held "
                        f"levels {held} block the path or select a side state that no when group covers, or an arc "
                        f"without a when group shares its output with when groups (log {folder / 'sta.log'})")
    return parse_arrivals(output, header, source)


class Arrivals(dict):
    """Arrival at the sink by its edge (s), with the edge of the timed input that launches each."""

    def __init__(self, times, launched):
        super().__init__(times)
        self.launched = dict(launched)

    def expected(self, slew):
        """Expected output time after each input edge: the arrival that it launches plus the input slew."""
        if sorted(self.launched.values()) != sorted(EDGES):
            raise PathError(f"OpenSTA launched the sink's edges from input edges {self.launched}, not one from each")
        return {self.launched[edge]: self[edge] + slew for edge in EDGES}


def parse_arrivals(output, header, source=SOURCE):
    found, launched, edge = {}, {}, None
    launch = re.compile(rf"\s([\^v])\s+{re.escape(source)} \(in\)\s*$")
    for line in output.splitlines():
        if line.startswith("edge "):
            edge = line.split()[1]
        elif (match := launch.search(line)) and edge:
            launched[edge] = "rise" if match[1] == "^" else "fall"
        elif (match := ARRIVAL.match(line)) and edge:
            found[edge] = float(match[1]) * header.time_unit
            edge = None
    if set(found) != set(EDGES):
        raise PathError(f"OpenSTA printed an arrival for {sorted(found)} only, not for both edges")
    if set(launched) != set(EDGES):
        raise PathError(f"OpenSTA printed the edge of input {source} for {sorted(launched)} only, not for both "
                        "edges of the sink")
    return Arrivals(found, launched)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def instance_lines(kit, netlist):
    lines = []
    for cell, name, pins in netlist.instances:
        nodes = []
        for port in spice.subckt_ports(kit.netlist, cell):
            if port in pins:
                nodes.append(pins[port])
            elif port in (kit.power, kit.ground) or port in kit.bodies:
                nodes.append(bench.node_of(kit, port))
            else:
                raise PathError(f"instance {name} of {cell} leaves port {port} unconnected")
        lines.append(f"X{name} {' '.join(nodes)} {cell}")
    return "\n".join(lines)


def chain_deck(kit, corner, header, drivers, netlist, slew, load, held, source, sink, steps, expected, stretches):
    """The chain's deck and the names of its measures, for each input edge of STRETCHES in the shape that
    DRIVERS give it (the library's driver waveforms) and in its own window, which EXPECTED (the output time
    that each input edge is expected to take) and its stretch give after the ramp."""
    supply = corner.supply
    stimulus = "\n".join(f"Vheld_{port} {port} 0 {number(supply if level else 0)}" for port, level in held.items())
    points, wanted = [], []
    for edge in EDGES:
        if edge not in stretches:
            continue
        rising = edge == "rise"
        ramp = drivers[edge].duration(slew)
        stop, step = window.span(ramp, expected[edge], steps, stretches[edge])
        level = number(header.thresholds[f"input_threshold_pct_{edge}"] / 100 * supply)
        edge_pwl = bench.pwl(drivers, 0.0 if rising else supply, supply if rising else 0.0, ramp)
        lines = [f"alter @Vfrom[pwl] = [ {edge_pwl} ]",
                 f"tran {number(step)} {number(stop)} 0 {number(step)}"]
        for output_edge in EDGES:
            target = number(header.thresholds[f"output_threshold_pct_{output_edge}"] / 100 * supply)
            lines.append(f"meas tran path_{edge}_{output_edge} trig v({source}) val={level} {edge}=1 "
                         f"targ v({sink}) val={target} {output_edge}=1")
            wanted.append(f"path_{edge}_{output_edge}")
        points.append("\n".join(lines))
    text = spice.render("path", top=netlist.top, kit=kit.name, corner=corner.name,
                        models="\n".join(kit.models()), netlist=str(kit.netlist),
                        temperature=number(corner.temperature), supply=number(supply),
                        start=number(bench.START),
                        supplies=bench.supplies(kit),
                        stimulus=stimulus, source=source, instances=instance_lines(kit, netlist), sink=sink,
                        load=number(load), points="\n\n".join(points))
    return text, wanted


def spice_arrivals(workers, kit, corner, header, drivers, netlist, slew, load, held, source, sink, steps, expected):
    """Delay from SOURCE to SINK for each edge of SINK, from a transistor-level run of the whole chain.

    EXPECTED gives each input edge's expected output time, and each edge runs in a window of its own, so
    that the step of a fast edge is not set by a slow one.
    """
    check_held(netlist, held, source)
    if sorted(expected) != sorted(EDGES):
        raise PathError(f"path {netlist.top}: expected output times for {sorted(expected)}, not for rise and fall")

    def attempt(batch):
        with spice.naming(f"path {netlist.top} at {corner.name}, deck path_{netlist.top}"):
            text, wanted = chain_deck(kit, corner, header, drivers, netlist, slew, load, held, source, sink, steps,
                                      expected, batch)
        result = workers.run(text, kit.init_lines(), wanted, f"path_{netlist.top}")
        found = {}
        for edge in batch:
            seen = [output_edge for output_edge in EDGES if f"path_{edge}_{output_edge}" in result.measures]
            found[edge] = (seen[0], result.measures[f"path_{edge}_{seen[0]}"]) if len(seen) == 1 else None
        return found, result

    found, pending, result = window.stretched(dict.fromkeys(EDGES, 1.0), attempt)
    if pending:
        raise SpiceError(f"path {netlist.top}: the output did not make one edge for the input's {min(pending)} edge "
                         f"after {window.EXTENSIONS} window extensions; deck {result.deck}")
    arrivals = dict(found.values())
    if len(arrivals) != 2:
        raise SpiceError(f"path {netlist.top}: both input edges made the output {found['rise'][0]}; deck "
                         f"{result.deck}")
    return arrivals


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def line(kit_name, corner_name, row, limit=LIMIT):
    """One printed row of a timed path, with its limit and verdict."""
    verdict = "pass" if abs(row["error"]) <= limit else "FAIL"
    return (f"path {kit_name} {corner_name} {row['design']:11s} {row['edge']:4s} slew {row['slew'] * 1e12:8.2f} ps "
            f"load {row['load'] * 1e15:6.2f} fF  OpenSTA {row['sta'] * 1e12:9.2f} ps  "
            f"ngspice {row['spice'] * 1e12:9.2f} ps  error {100 * row['error']:+6.2f} %  "
            f"limit {100 * limit:.0f} %  {verdict}")


def split_misses(results, out):
    """Misses that fail the run, and left-out corners where nothing missed.

    RESULTS holds (kit, corner, misses) for each design at each corner, OUT the corners of each kit that
    signoff/pending leaves out of the written libraries. A miss at a left-out corner does not fail the run;
    a left-out corner all of whose designs pass must have its row removed.
    """
    failed, missed_out, timed_out = [], set(), set()
    for kit_name, corner_name, misses in results:
        if corner_name in out.get(kit_name, ()):
            timed_out.add((kit_name, corner_name))
            if misses:
                missed_out.add((kit_name, corner_name))
        else:
            failed += misses
    return failed, sorted(timed_out - missed_out)


def compare(sta, spice_values, limit=LIMIT):
    """Relative error of each output edge's arrival, and whether every one is within LIMIT."""
    rows = []
    for edge in EDGES:
        if edge not in sta or edge not in spice_values:
            raise PathError(f"no {edge} arrival to compare")
        reference = spice_values[edge]
        if not reference > 0:
            raise PathError(f"ngspice path delay for {edge} is {reference}, which can't be compared")
        rows.append({"edge": edge, "sta": sta[edge], "spice": reference, "error": (sta[edge] - reference) / reference})
    return rows, all(abs(row["error"]) <= limit for row in rows)
