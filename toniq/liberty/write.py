# ----------------------------------------------------------------------------
# write.py : median Liberty from measured tables
# ----------------------------------------------------------------------------

import numpy as np

from toniq import arcs, function
from toniq.liberty import model
from toniq.liberty.model import EDGES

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


def groups_of(cells):
    return [group for cell in cells for pin in cell.pins for group in pin.timing]


def templates(cells):
    """One template for each table shape, because ABC wants a table's indices as long as its template's."""
    shapes = sorted({(len(group.delay(edge).index_1), len(group.delay(edge).index_2)) for group in groups_of(cells)
                     for edge in EDGES})
    lines = []
    for rows, columns in shapes:
        lines += [f"  lu_table_template (toniq_delay_{rows}x{columns}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{", ".join(str(index + 1) for index in range(rows))}");',
                  f'    index_2 ("{", ".join(str(index + 1) for index in range(columns))}");', "  }"]
    return lines


def table(name, values, time_unit, capacitance_unit, indent):
    pad = " " * indent
    rows = [f'"{numbers(row, time_unit)}"' for row in values.values]
    joined = (", \\\n" + pad + "         ").join(rows)
    return "\n".join([
        f"{pad}{name} ({template_name(values.index_1, values.index_2)}) {{",
        f'{pad}  index_1 ("{numbers(values.index_1, time_unit)}");',
        f'{pad}  index_2 ("{numbers(values.index_2, capacitance_unit)}");',
        f"{pad}  values ({joined});",
        f"{pad}}}"])


def timing_group(group, inputs, time_unit, capacitance_unit):
    lines = ["      timing () {", f'        related_pin : "{group.related_pin}";',
             f"        timing_sense : {group.timing_sense};", f"        timing_type : {group.timing_type};"]
    if group.when is not None:
        others = [pin for pin in inputs if pin != group.related_pin]
        when = function.to_liberty(function.parse(group.when, pins=others, attribute="when"))
        lines += [f'        when : "{when}";', f'        sdf_cond : "{group.sdf_cond}";']
    for edge in EDGES:
        lines.append(table(f"cell_{edge}", group.delay(edge), time_unit, capacitance_unit, 8))
        lines.append(table(f"{edge}_transition", group.transition(edge), time_unit, capacitance_unit, 8))
    lines.append("      }")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def largest_index(cell, pin, side, axis, attribute):
    """The largest AXIS (index_1 or index_2) over every table of the groups whose SIDE (related or output)
    is PIN."""
    indices = [value for output in cell.pins for group in output.timing
               if (group.related_pin if side == "related" else output.name) == pin
               for edge in EDGES for value in getattr(group.delay(edge), axis)]
    if not indices:
        kind = "input" if side == "related" else "output"
        raise WriteError(f"{cell.name}: {kind} {pin} is in no arc, so it has no {attribute}")
    return max(indices)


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


def max_capacitance(cell, output, max_transition):
    """The largest load index of the output, or the smaller load at which its slowest transition at the
    largest input slew reaches MAX_TRANSITION.

    The slowest transition is the largest over every group, edge and side state, so it first reaches the
    limit at the least of the loads at which each table's own row does, and the tables need no common load
    axis. The default group's transitions are those of its slowest delay, so the state groups are the ones
    that count where an arc has them.
    """
    limit = largest_index(cell, output, "output", "index_2", "max_capacitance")
    for group in cell.pin(output).timing:
        for edge in EDGES:
            transition = group.transition(edge)
            load = crossing(np.array(transition.index_2), np.array(transition.values[-1]), max_transition)
            if load is not None and load <= 0:
                raise WriteError(f"{cell.name}: output {output} {edge} transition from {group.related_pin} "
                                 f"reaches max_transition {max_transition:.4g} s at every positive load")
            if load is not None:
                limit = min(limit, load)
    return limit


def library_max_transition(name, cells):
    """The least max_transition of any input, because an output can drive every input of the library."""
    limits = [largest_index(cell, pin, "related", "index_1", "max_transition") for cell in cells
              for pin in cell.inputs]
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


# ----------------------------------------------------------------------------
# Driver waveform
# ----------------------------------------------------------------------------

WAVEFORM_TEMPLATE = "toniq_driver_waveform"


def waveform_name(edge):
    return f"toniq_driver_{edge}"


def driver_waveforms(cells, drivers, time_unit):
    """The input edges of every table, one named normalized_driver_waveform an edge with a row at every slew
    index of the file's tables (waveform.Driver.table), each with its own template. Slews that print alike
    are written once."""
    if sorted(drivers) != sorted(EDGES):
        raise WriteError(f"driver waveforms for {sorted(drivers)}, not for rise and fall")
    printed = {f"{index / time_unit:.6g}": float(index) for group in groups_of(cells) for edge in EDGES
               for index in group.delay(edge).index_1}
    if not printed:
        raise WriteError("no table, so no slew index for the driver waveforms")
    lines = []
    for edge in EDGES:
        rows = drivers[edge].table(list(printed.values()))
        shares = drivers[edge].shares
        template = f"{WAVEFORM_TEMPLATE}_{edge}"
        lines += [f"  lu_table_template ({template}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : normalized_voltage;",
                  f'    index_1 ("{", ".join(str(index + 1) for index in range(len(rows)))}");',
                  f'    index_2 ("{", ".join(str(index + 1) for index in range(len(shares)))}");', "  }",
                  f"  normalized_driver_waveform ({template}) {{",
                  f'    driver_waveform_name : "{waveform_name(edge)}";',
                  f'    index_1 ("{numbers([slew for slew, _ in rows], time_unit)}");',
                  f'    index_2 ("{", ".join(f"{share:.6g}" for share in shares)}");',
                  f'    values ({", ".join(chr(34) + numbers(times, time_unit) + chr(34) for _, times in rows)});', "  }"]
    return lines


def cell_text(cell, kit, area, time_unit, capacitance_unit, library_transition):
    if area is None or not area > 0:
        raise WriteError(f"{cell.name}: no area")
    lines = [f"  cell ({cell.name}) {{", f"    area : {area:.6g};"]
    lines += pg_pins(kit)
    for pin in (pin for pin in cell.pins if pin.direction == "input"):
        rise, fall = pin.rise_capacitance / capacitance_unit, pin.fall_capacitance / capacitance_unit
        max_transition = largest_index(cell, pin.name, "related", "index_1", "max_transition") / time_unit
        lines += [f"    pin ({pin.name}) {{", "      direction : input;",
                  f"      related_power_pin : {kit.power};", f"      related_ground_pin : {kit.ground};",
                  f"      capacitance : {0.5 * (rise + fall):.6g};",
                  f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
                  f"      max_transition : {max_transition:.6g};",
                  *(f'      driver_waveform_{edge} : "{waveform_name(edge)}";' for edge in EDGES), "    }"]
    for pin in (pin for pin in cell.pins if pin.direction == "output"):
        expression = function.parse(pin.function, pins=cell.inputs, cell=cell.name)
        try:
            model.check_conditions(cell, pin)
        except model.ModelError as error:
            raise WriteError(str(error)) from None
        limit = max_capacitance(cell, pin.name, library_transition) / capacitance_unit
        lines += [f"    pin ({pin.name}) {{", "      direction : output;",
                  f"      related_power_pin : {kit.power};", f"      related_ground_pin : {kit.ground};",
                  f'      function : "{function.to_liberty(expression)}";',
                  f"      max_capacitance : {limit:.6g};"]
        lines += [timing_group(group, cell.inputs, time_unit, capacitance_unit) for group in pin.timing]
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def library(name, kit, corner, header, cells, areas, drivers, view="median"):
    """A whole Liberty library for one kit, corner and view, whose tables were measured with the input edges
    of DRIVERS (waveform.Driver by edge), each input pin naming them as its driver waveforms.

    The least input max_transition is written as default_max_transition and bounds every output's
    max_capacitance.
    """
    time_unit, capacitance_unit = header.time_unit, header.capacitance_unit
    max_transition = library_max_transition(name, cells)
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
    lines += templates(cells)
    lines += driver_waveforms(cells, drivers, time_unit)
    for cell in sorted(cells, key=lambda item: item.name):
        lines.append(cell_text(cell, kit, areas.get(cell.name), time_unit, capacitance_unit, max_transition))
    lines.append("}")
    return "\n".join(lines) + "\n"
