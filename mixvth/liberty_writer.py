import math
import re

from mixvth import arcs as arc_plan
from mixvth.cells import BODIES, RAILS, evaluate
from mixvth.errors import BuildError

PG_TYPES = {
    RAILS["p"]: ("primary_power", BODIES["p"]),
    RAILS["n"]: ("primary_ground", BODIES["n"]),
    BODIES["p"]: ("nwell", None),
    BODIES["n"]: ("pwell", None),
}
TIME = "{:.5f}"
CAPACITANCE = "{:.6f}"
ENERGY = "{:.6f}"
LEAKAGE = "{:.6g}"


def _liberty_expression(text):
    return re.sub(r"~", "!", " ".join(text.split()))


def _row(values, form):
    return ", ".join(form.format(value) for value in values)


def _table(group, template, slews, loads, grid, form, indent):
    lines = [f"{indent}{group} (\"{template}\") {{", f"{indent}    index_1 (\"{_row(slews, '{:.5f}')}\");"]
    if loads is not None:
        lines.append(f"{indent}    index_2 (\"{_row(loads, '{:.6f}')}\");")
        rows = [_row(row, form) for row in grid]
    else:
        rows = [_row(grid, form)]
    lines.append(f"{indent}    values (" + ", \\\n".join(
        (f"\"{row}\"" if index == 0 else f"{indent}        \"{row}\"") for index, row in enumerate(rows)) + ");")
    lines.append(f"{indent}}}")
    return lines


def _check_grid(grid, cell, what):
    rows = grid if isinstance(grid[0], list) else [grid]
    for row in rows:
        if any(value is None for value in row):
            raise BuildError(f"{cell}: {what} has a grid point that was not measured")


# LIMITS

def limits(loads, transitions, limit, own=0.0, where="output"):
    """max_capacitance and max_transition of an output, the way the kit writes them.

    The limit load is where the slowest transition over every table and slew first
    reaches the limit, on straight lines between load points, and max_transition is
    the slowest transition up to that load. A three-state output has its own
    capacitance taken off the load, as each three-state output of the kit has.
    """
    loads = list(loads)
    if len(loads) < 2 or any(not math.isfinite(load) or load <= 0 for load in loads) or loads != sorted(set(loads)):
        raise BuildError(f"{where}: load index {loads} is not two or more rising positive loads")
    if not transitions:
        raise BuildError(f"{where}: has no transition table to take limits from")

    # Slowest transition at each load
    slowest = [0.0] * len(loads)
    for table, grid in enumerate(transitions):
        if not grid:
            raise BuildError(f"{where}: transition table {table} is empty")
        for row in grid:
            if not isinstance(row, (list, tuple)) or len(row) != len(loads):
                raise BuildError(
                    f"{where}: transition table {table} has a row {row} where {len(loads)} loads need entries")
            for index, value in enumerate(row):
                number = isinstance(value, (int, float)) and not isinstance(value, bool)
                if not number or not math.isfinite(value) or value <= 0:
                    raise BuildError(f"{where}: transition table {table} holds {value}, which is no transition")
                slowest[index] = max(slowest[index], value)

    # Load at the limit
    if slowest[0] > limit:
        raise BuildError(f"{where}: transition {slowest[0]:g} ns at the first load {loads[0]:g} pF "
                         f"is past the limit of {limit:g} ns")
    reach = next((index for index, value in enumerate(slowest) if value >= limit), None)
    if reach is None:
        raise BuildError(f"{where}: transition reaches {slowest[-1]:g} ns at the last load {loads[-1]:g} pF, "
                         f"short of the limit of {limit:g} ns; extend the load index")
    if reach == 0:
        load, reached = loads[0], slowest[0]
    else:
        low, high = slowest[reach - 1], slowest[reach]
        share = (limit - low) / (high - low)
        load = loads[reach - 1] + share * (loads[reach] - loads[reach - 1])
        reached = max(slowest[:reach] + [low + share * (high - low)])
    if load - own <= 0:
        raise BuildError(f"{where}: own capacitance {own:g} pF is not below the limit load {load:g} pF")
    return load - own, reached


# HEADER

def header(name, corner, slews, size):
    points = ", ".join(str(index + 1) for index in range(size))
    return [
        f"library (\"{name}\") {{",
        "    technology (\"cmos\");",
        "    delay_model : \"table_lookup\";",
        "    time_unit : \"1ns\";",
        "    voltage_unit : \"1V\";",
        "    current_unit : \"1mA\";",
        "    leakage_power_unit : \"1nW\";",
        "    pulling_resistance_unit : \"1kohm\";",
        "    capacitive_load_unit (1, \"pf\");",
        "    input_threshold_pct_rise : 50;",
        "    input_threshold_pct_fall : 50;",
        "    output_threshold_pct_rise : 50;",
        "    output_threshold_pct_fall : 50;",
        "    slew_lower_threshold_pct_rise : 20;",
        "    slew_lower_threshold_pct_fall : 20;",
        "    slew_upper_threshold_pct_rise : 80;",
        "    slew_upper_threshold_pct_fall : 80;",
        "    slew_derate_from_library : 1;",
        "    default_max_transition : " + TIME.format(slews[-1]) + ";",
        "    nom_process : 1;",
        f"    nom_temperature : {corner.temp:g};",
        f"    nom_voltage : {corner.vdd:g};",
        f"    operating_conditions (\"{corner.name}\") {{",
        "        process : 1;",
        f"        temperature : {corner.temp:g};",
        f"        voltage : {corner.vdd:g};",
        "    }",
        f"    default_operating_conditions : \"{corner.name}\";",
        f"    voltage_map (\"{RAILS['p']}\", {corner.vdd:g});",
        f"    voltage_map (\"{BODIES['p']}\", {corner.vdd:g});",
        f"    voltage_map (\"{RAILS['n']}\", 0);",
        f"    voltage_map (\"{BODIES['n']}\", 0);",
        "    lu_table_template (\"delay_template\") {",
        "        variable_1 : input_net_transition;",
        "        variable_2 : total_output_net_capacitance;",
        f"        index_1 (\"{points}\");",
        f"        index_2 (\"{points}\");",
        "    }",
        "    power_lut_template (\"energy_template\") {",
        "        variable_1 : input_transition_time;",
        "        variable_2 : total_output_net_capacitance;",
        f"        index_1 (\"{points}\");",
        f"        index_2 (\"{points}\");",
        "    }",
        "    power_lut_template (\"input_energy_template\") {",
        "        variable_1 : input_transition_time;",
        f"        index_1 (\"{points}\");",
        "    }",
    ]


# CELLS

def cell_lines(figures, area, slews):
    entry, cell = figures.entry, figures.cell
    loads = figures.loads
    lines = [f"    cell (\"{cell}\") {{", f"        area : {area:.4f};"]

    leakage = figures.leakage
    if not leakage:
        raise BuildError(f"{cell}: no leakage was measured")
    lines.append(f"        cell_leakage_power : {LEAKAGE.format(sum(leakage.values()) / len(leakage))};")
    for vector, power in leakage.items():
        if vector:
            lines += [
                "        leakage_power () {",
                f"            when : \"{arc_plan.condition(vector)}\";",
                f"            value : {LEAKAGE.format(power)};",
                "        }",
            ]

    for port in entry["ports"]:
        if port in PG_TYPES:
            kind, bias = PG_TYPES[port]
            lines += [f"        pg_pin (\"{port}\") {{", f"            pg_type : {kind};", f"            voltage_name : \"{port}\";"]
            if bias and bias in entry["ports"]:
                lines.append(f"            related_bias_pin : \"{bias}\";")
            lines.append("        }")

    related = [f"            related_power_pin : \"{RAILS['p']}\";", f"            related_ground_pin : \"{RAILS['n']}\";"]
    for pin in entry["inputs"]:
        capacitance = figures.capacitance.get(pin)
        if not capacitance or set(capacitance) != {"rise", "fall"}:
            raise BuildError(f"{cell}: pin {pin} has no measured capacitance")
        lines += [
            f"        pin (\"{pin}\") {{",
            "            direction : input;",
            *related,
            f"            capacitance : {CAPACITANCE.format((capacitance['rise'] + capacitance['fall']) / 2)};",
            f"            rise_capacitance : {CAPACITANCE.format(capacitance['rise'])};",
            f"            fall_capacitance : {CAPACITANCE.format(capacitance['fall'])};",
            f"            max_transition : {TIME.format(slews[-1])};",
        ]
        energy = figures.input_energy.get(pin)
        if energy:
            lines += ["            internal_power () {", f"                when : \"{arc_plan.condition(energy['side'])}\";"]
            for edge in ("rise", "fall"):
                _check_grid(energy[edge], cell, f"input energy of {pin}")
                lines += _table(f"{edge}_power", "input_energy_template", slews, None, energy[edge], ENERGY, " " * 16)
            lines.append("            }")
        lines.append("        }")

    for output in entry["outputs"]:
        enable = entry.get("three_state", {}).get(output)
        own = 0.0
        if enable:
            off = figures.output_capacitance.get(output)
            if not off:
                raise BuildError(f"{cell}: three-state output {output} has no measured capacitance")
            own = (off["rise"] + off["fall"]) / 2
        groups = []
        for index, arc in enumerate(figures.arcs):
            if arc.output == output:
                groups += _timing_lines(figures, index, arc, slews, loads)
        for index, arc in enumerate(figures.arcs):
            if arc.output == output and arc.kind != arc_plan.DISABLE:
                groups += _power_lines(figures, index, arc, slews, loads)

        transitions = [
            figures.tables[(index, edge)]["slew"]
            for index, arc in enumerate(figures.arcs) if arc.output == output and arc.kind != arc_plan.DISABLE
            for edge in ("rise", "fall")
        ]
        most_load, most_transition = limits(loads, transitions, slews[-1], own, f"{cell}: output {output}")
        lines += [
            f"        pin (\"{output}\") {{",
            "            direction : output;",
            *related,
            f"            function : \"{_liberty_expression(entry['function'][output])}\";",
            f"            max_capacitance : {CAPACITANCE.format(most_load)};",
            f"            max_transition : {TIME.format(most_transition)};",
        ]
        if enable:
            lines += [
                f"            three_state : \"{_liberty_expression(enable)}\";",
                f"            capacitance : {CAPACITANCE.format(own)};",
            ]
        lines += groups
        lines.append("        }")
    lines.append("    }")
    return lines


def _edges(figures, index, cell, arc):
    found = {edge: figures.tables.get((index, edge)) for edge in ("rise", "fall")}
    for edge, table in found.items():
        if table is None:
            raise BuildError(f"{cell}: arc {arc.pin} to {arc.output} ({arc.kind}) has no {edge} table")
    return found


def _timing_lines(figures, index, arc, slews, loads):
    tables = _edges(figures, index, figures.cell, arc)
    lines = [
        "            timing () {",
        f"                related_pin : \"{arc.pin}\";",
        f"                timing_sense : {arc.sense};",
        f"                timing_type : {arc.kind};",
    ]
    if arc.when:
        lines.append(f"                when : \"{arc.when}\";")
    indent = " " * 16
    for edge in ("rise", "fall"):
        _check_grid(tables[edge]["delay"], figures.cell, f"{arc.pin} {edge} delay")
        lines += _table(f"cell_{edge}", "delay_template", slews, loads, tables[edge]["delay"], TIME, indent)
        if arc.kind != arc_plan.DISABLE:
            _check_grid(tables[edge]["slew"], figures.cell, f"{arc.pin} {edge} transition")
            lines += _table(f"{edge}_transition", "delay_template", slews, loads, tables[edge]["slew"], TIME, indent)
        else:
            # A disabled output has no transition of its own, but OpenSTA wants the group.
            lines += [f"{indent}{edge}_transition (\"scalar\") {{", f"{indent}    values (\"0\");", f"{indent}}}"]
    lines.append("            }")
    return lines


def _power_lines(figures, index, arc, slews, loads):
    """Output energy of an arc; an enable arc also takes its disable's energy, by output level."""
    tables = _edges(figures, index, figures.cell, arc)
    energy = {edge: tables[edge]["energy"] for edge in ("rise", "fall")}
    if arc.kind == arc_plan.ENABLE:
        disable = next(
            position for position, other in enumerate(figures.arcs)
            if other.kind == arc_plan.DISABLE and other.pin == arc.pin and other.output == arc.output
        )
        off = _edges(figures, disable, figures.cell, figures.arcs[disable])
        return (_power_group(figures, arc, 1, energy["rise"], off["fall"]["energy"], slews, loads)
                + _power_group(figures, arc, 0, off["rise"]["energy"], energy["fall"], slews, loads))
    lines = ["            internal_power () {", f"                related_pin : \"{arc.pin}\";"]
    if arc.when:
        lines.append(f"                when : \"{arc.when}\";")
    for edge in ("rise", "fall"):
        _check_grid(energy[edge], figures.cell, f"{arc.pin} {edge} energy")
        lines += _table(f"{edge}_power", "energy_template", slews, loads, energy[edge], ENERGY, " " * 16)
    lines.append("            }")
    return lines


def _power_group(figures, arc, level, rise, fall, slews, loads):
    """Energy of an enable pin at one output level: enabling to it and disabling from it."""
    lines = ["            internal_power () {", f"                related_pin : \"{arc.pin}\";",
             f"                when : \"{_level_condition(figures, arc, level)}\";"]
    for edge, grid in (("rise", rise), ("fall", fall)):
        _check_grid(grid, figures.cell, f"{arc.pin} {edge} energy")
        lines += _table(f"{edge}_power", "energy_template", slews, loads, grid, ENERGY, " " * 16)
    lines.append("            }")
    return lines


def _level_condition(figures, arc, level):
    """The side state of an enable arc in which the enabled output is at this level."""
    entry, cell = figures.entry, figures.cell
    data = [pin for pin in entry["inputs"] if pin != arc.pin]
    if len(data) != 1:
        raise BuildError(f"{cell}: enable energy of {arc.pin} is written for one data input, not {len(data)}")
    function, enable = entry["function"][arc.output], entry["three_state"][arc.output]
    found = []
    for side in arc.sides:
        for on in (0, 1):
            levels = dict(side, **{arc.pin: on})
            if not evaluate(enable, levels) and int(evaluate(function, levels)) == level:
                found.append(side)
    if len(found) != 1:
        raise BuildError(f"{cell}: {len(found)} side states of {arc.pin} drive {arc.output} to {level}, "
                         f"so its enable energy at {level} has no single condition")
    return arc_plan.condition(found[0])


# LIBRARY

def library_text(name, corner, slews, cells, areas, generator):
    size = len(slews)
    lines = [f"/* {generator}; do not edit. */"] + header(name, corner, slews, size)
    for figures in cells:
        if figures.cell not in areas:
            raise BuildError(f"{figures.cell}: no area")
        lines += cell_lines(figures, areas[figures.cell], slews)
    lines.append("}")
    return "\n".join(lines) + "\n"
