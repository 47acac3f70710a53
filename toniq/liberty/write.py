# ----------------------------------------------------------------------------
# write.py : median Liberty from measured tables
# ----------------------------------------------------------------------------

import numpy as np

from toniq import arcs as arcs_module
from toniq import function

THRESHOLDS = [f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
              for edge in ("rise", "fall")]
TIME_UNITS = {1e-9: "1ns", 1e-12: "1ps"}
CAPACITANCE_UNITS = {1e-12: "pf", 1e-15: "ff"}


class WriteError(RuntimeError):
    pass


def unit_name(table, value, what):
    for scale, name in table.items():
        if abs(value - scale) <= 1e-6 * scale:
            return name
    raise WriteError(f"{what} unit {value} is not one the writer knows")


def numbers(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def template_name(slews, loads):
    return f"toniq_delay_{len(slews)}x{len(loads)}"


def templates(records):
    """One template for each table shape, because ABC wants a table's indices as long as its template's."""
    shapes = sorted({(len(edge["slews"]), len(edge["loads"])) for record in records for arc in record["arcs"]
                     for edge in arc["edges"].values()})
    lines = []
    for rows, columns in shapes:
        lines += [f"  lu_table_template (toniq_delay_{rows}x{columns}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{", ".join(str(index + 1) for index in range(rows))}");',
                  f'    index_2 ("{", ".join(str(index + 1) for index in range(columns))}");', "  }"]
    return lines


def table(name, slews, loads, values, time_unit, capacitance_unit, indent):
    pad = " " * indent
    rows = [f'"{numbers(row, time_unit)}"' for row in np.asarray(values, dtype=float)]
    joined = (", \\\n" + pad + "         ").join(rows)
    return "\n".join([
        f"{pad}{name} ({template_name(slews, loads)}) {{",
        f'{pad}  index_1 ("{numbers(slews, time_unit)}");',
        f'{pad}  index_2 ("{numbers(loads, capacitance_unit)}");',
        f"{pad}  values ({joined});",
        f"{pad}}}"])


def default_tables(edge):
    """The default group's tables: per entry, the slowest side state's delay and its transition."""
    delays = [np.asarray(values, dtype=float) for values in edge["delay"]]
    transitions = [np.asarray(values, dtype=float) for values in edge["transition"]]
    delay, transition, _ = arcs_module.slowest(delays, transitions)
    return delay, transition


def timing_group(arc, state_index, time_unit, capacitance_unit):
    """One timing group; state_index None gives the default group over every side state."""
    lines = ["      timing () {", f'        related_pin : "{arc["related"]}";',
             f"        timing_sense : {arc['sense']};", f"        timing_type : {arc['timing_type']};"]
    if state_index is not None and len(arc["states"]) > 1:
        state = tuple(tuple(pair) for pair in arc["states"][state_index])
        lines += [f'        when : "{arcs_module.when(state)}";', f'        sdf_cond : "{arcs_module.sdf_cond(state)}";']
    for edge_name in ("rise", "fall"):
        edge = arc["edges"][edge_name]
        if state_index is None:
            delay, transition = default_tables(edge)
        else:
            delay, transition = edge["delay"][state_index], edge["transition"][state_index]
        lines.append(table(f"cell_{edge_name}", edge["slews"], edge["loads"], delay, time_unit, capacitance_unit, 8))
        lines.append(table(f"{edge_name}_transition", edge["slews"], edge["loads"], transition, time_unit,
                           capacitance_unit, 8))
    lines.append("      }")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def largest_index(record, pin, side, axis, attribute):
    """The largest AXIS index over every table of the arcs whose SIDE is PIN."""
    indices = [value for arc in record["arcs"] if arc[side] == pin for edge in arc["edges"].values()
               for value in edge[axis]]
    if not indices:
        kind = "input" if side == "related" else "output"
        raise WriteError(f"{record['cell']}: {kind} {pin} is in no arc, so it has no {attribute}")
    return max(indices)


def slowest_rows(record, output, arc, edge_name):
    """The loads and, for each side state, the transitions at the table's largest input slew."""
    where = f"{record['cell']}: output {output} {edge_name} transition from {arc['related']}"
    try:
        edge = arc["edges"][edge_name]
        loads = np.asarray(edge["loads"], dtype=float)
        tables = np.asarray(edge["transition"], dtype=float)
        shape = (len(arc["states"]), len(edge["slews"]), len(loads))
    except (KeyError, TypeError, ValueError):
        raise WriteError(f"{where}: the transition tables or their axes are missing or not numbers") from None
    if loads.ndim != 1 or len(loads) < 2 or not np.all(loads > 0) or not np.all(np.diff(loads) > 0):
        raise WriteError(f"{where}: the loads are not two or more rising positive numbers")
    if tables.shape != shape or not np.all(np.isfinite(tables)) or not np.all(tables > 0):
        raise WriteError(f"{where}: not {shape[1]} x {shape[2]} positive numbers for each of {shape[0]} states")
    return loads, tables[:, -1, :]


def crossing(loads, row, limit):
    """The load at which a row first reaches LIMIT, interpolated as OpenSTA's lookup does.

    The row is extended linearly past either end, as OpenSTA extrapolates there too. None means that it
    never reaches the limit, and zero or less that it is at or past the limit at every positive load.
    """
    if row[0] >= limit:
        index = 0
    else:
        reached = np.nonzero(row[1:] >= limit)[0]
        index = reached[0] if len(reached) else len(row) - 2
    rise = row[index + 1] - row[index]
    if rise <= 0:
        return 0.0 if row[0] >= limit else None
    return loads[index] + (limit - row[index]) / rise * (loads[index + 1] - loads[index])


def max_capacitance(record, output, max_transition):
    """The largest load index of the output, or the smaller load at which its slowest transition at the
    largest input slew reaches MAX_TRANSITION.

    The slowest transition is the largest over every arc, edge and side state, so it first reaches the limit
    at the least of the loads at which each table's own row does, and the tables need no common load axis.
    """
    limit = largest_index(record, output, "output", "loads", "max_capacitance")
    for arc in (arc for arc in record["arcs"] if arc["output"] == output):
        for edge_name in ("rise", "fall"):
            loads, rows = slowest_rows(record, output, arc, edge_name)
            for row in rows:
                load = crossing(loads, row, max_transition)
                if load is not None and load <= 0:
                    raise WriteError(f"{record['cell']}: output {output} {edge_name} transition from "
                                     f"{arc['related']} reaches max_transition {max_transition:.4g} s at every "
                                     "positive load")
                if load is not None:
                    limit = min(limit, load)
    return limit


def library_max_transition(name, records):
    """The least max_transition of any input, because an output can drive every input of the library."""
    limits = [largest_index(record, pin, "related", "slews", "max_transition") for record in records
              for pin in record["inputs"]]
    if not limits:
        raise WriteError(f"{name}: no cell has an input, so the library has no max_transition")
    return min(limits)


def pg_pins(kit):
    lines = [f"    pg_pin ({kit.power}) {{ voltage_name : {kit.power}; pg_type : primary_power; }}",
             f"    pg_pin ({kit.ground}) {{ voltage_name : {kit.ground}; pg_type : primary_ground; }}"]
    for body, rail in sorted(kit.bodies.items()):
        kind = "nwell" if rail == "power" else "pwell"
        lines.append(f"    pg_pin ({body}) {{ voltage_name : {body}; pg_type : {kind}; }}")
    return lines


def cell(record, kit, area, time_unit, capacitance_unit, library_transition):
    if area is None or not area > 0:
        raise WriteError(f"{record['cell']}: no area")
    lines = [f"  cell ({record['cell']}) {{", f"    area : {area:.6g};"]
    lines += pg_pins(kit)
    for pin in record["inputs"]:
        caps = record["pins"].get(pin)
        if not caps:
            raise WriteError(f"{record['cell']}: input {pin} has no measured capacitance")
        rise, fall = caps["rise"] / capacitance_unit, caps["fall"] / capacitance_unit
        max_transition = largest_index(record, pin, "related", "slews", "max_transition") / time_unit
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      related_power_pin : {kit.power};", f"      related_ground_pin : {kit.ground};",
                  f"      capacitance : {0.5 * (rise + fall):.6g};",
                  f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
                  f"      max_transition : {max_transition:.6g};", "    }"]
    for output in record["outputs"]:
        expression = function.parse(record["functions"][output], pins=record["inputs"], cell=record["cell"])
        limit = max_capacitance(record, output, library_transition) / capacitance_unit
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f"      related_power_pin : {kit.power};", f"      related_ground_pin : {kit.ground};",
                  f'      function : "{function.to_liberty(expression)}";',
                  f"      max_capacitance : {limit:.6g};"]
        for arc in (arc for arc in record["arcs"] if arc["output"] == output):
            if len(arc["states"]) > 1:
                lines += [timing_group(arc, index, time_unit, capacitance_unit) for index in range(len(arc["states"]))]
            lines.append(timing_group(arc, None, time_unit, capacitance_unit))
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def library(name, kit, corner, header, records, areas, view="median"):
    """A whole Liberty library for one kit, corner and view.

    The least input max_transition is written as default_max_transition and bounds every output's
    max_capacitance.
    """
    time_unit, capacitance_unit = header.time_unit, header.capacitance_unit
    max_transition = library_max_transition(name, records)
    voltages = {kit.power: corner.supply, kit.ground: 0.0}
    voltages.update({body: voltages[kit.power if rail == "power" else kit.ground] for body, rail in kit.bodies.items()})
    lines = [
        f"/* {name}.lib: {view} view of {kit.library} at {corner.name}, generated by toniq liberty from its own",
        "   ngspice runs on the kit's transistor netlists; regenerate it rather than editing it. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        f'  time_unit : "{unit_name(TIME_UNITS, time_unit, "time")}";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        f"  capacitive_load_unit (1, {unit_name(CAPACITANCE_UNITS, capacitance_unit, 'capacitance')});",
        "  nom_process : 1;",
        f"  nom_voltage : {corner.supply:.6g};",
        f"  nom_temperature : {corner.temperature:.6g};",
    ]
    lines += [f"  {key} : {header.thresholds[key]:.6g};" for key in THRESHOLDS]
    lines += [f"  slew_derate_from_library : {header.slew_derate_from_library:.6g};",
              f"  default_max_transition : {max_transition / time_unit:.6g};",
              f"  default_operating_conditions : {corner.name};",
              f"  operating_conditions ({corner.name}) {{",
              "    process : 1;", f"    voltage : {corner.supply:.6g};", f"    temperature : {corner.temperature:.6g};",
              "  }"]
    lines += [f"  voltage_map ({rail}, {value:.6g});" for rail, value in voltages.items()]
    lines += templates(records)
    for record in sorted(records, key=lambda item: item["cell"]):
        lines.append(cell(record, kit, areas.get(record["cell"]), time_unit, capacitance_unit, max_transition))
    lines.append("}")
    return "\n".join(lines) + "\n"
