"""Liberty libraries from the characteriser's results, and a reader of the tables they hold."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from char import characterise, tables


class LibertyError(Exception):
    pass


def _numbers(values, digits=5):
    return ", ".join(f"{value:.{digits}f}" for value in values)


def _table(kind, template, slews, loads, grid, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_numbers(row)}"' for row in grid)
    return (f"{pad}{kind} ({template}) {{\n"
            f'{pad}  index_1 ("{_numbers(slews)}");\n'
            f'{pad}  index_2 ("{_numbers(loads)}");\n'
            f"{pad}  values ( \\\n{rows});\n"
            f"{pad}}}\n")


def _condition(levels):
    terms = [name if value else f"!{name}" for name, value in levels.items()]
    return " & ".join(terms)


def arc_tables(result, arc_index):
    """Delay, slew and energy grids of one arc, each point from its slowest side state."""
    arc = result["arcs"][arc_index]
    slews, loads = result["slews"], result["loads"]
    grids = {name: [[0.0] * len(loads) for _ in slews] for name in
             ("delay1", "delay2", "slew1", "slew2", "energy1", "energy2")}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            for edge in ("1", "2"):
                candidates = []
                for s in range(len(arc["states"])):
                    point = result["points"][characterise.point_key(arc_index, s, slew, load)]
                    candidates.append((point["delay" + edge], point))
                delay, point = tables.slowest(candidates)
                grids["delay" + edge][i][j] = delay
                grids["slew" + edge][i][j] = point["slew" + edge]
                grids["energy" + edge][i][j] = point["energy" + edge]
    return grids


def capacitances(result, vdd):
    """Rise and fall capacitance of each input pin, charge over swing, in pF, at the second slew and first load."""
    found = {}
    slew, load = result["slews"][1], result["loads"][0]
    for a, arc in enumerate(result["arcs"]):
        if arc["pin"] in found:
            continue
        point = result["points"][characterise.point_key(a, 0, slew, load)]
        found[arc["pin"]] = (-point["charge1"] / vdd * 1e12, point["charge2"] / vdd * 1e12)
    return found


def cell_text(result, area, function):
    """One cell group; `function` is the cell's logic.Function."""
    vdd = result["vdd"]
    name = result["cell"]
    lines = [f"  cell ({name}) {{", f"    area : {area:.4f};"]
    leakages = {levels: max(value, 0.0) for levels, value in result["leakage"].items()}
    lines.append(f"    cell_leakage_power : {sum(leakages.values()) / len(leakages):.6f};")
    for levels_text, value in sorted(leakages.items()):
        if not levels_text:
            continue
        levels = {}
        for term in levels_text.split():
            pin, level = term.split("=")
            levels[pin] = int(level)
        lines.append("    leakage_power () {")
        if levels:
            lines.append(f'      when : "{_condition(levels)}";')
        lines += [f"      value : {value:.6f};", "    }"]
    for pg, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        if pg not in result["ports"]:
            continue
        lines += [f"    pg_pin ({pg}) {{", f"      pg_type : {kind};", f"      voltage_name : {pg};", "    }"]

    caps = capacitances(result, vdd)
    for pin in function.inputs:
        rise, fall = caps[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {(rise + fall) / 2:.6f};",
                  f"      rise_capacitance : {rise:.6f};", f"      fall_capacitance : {fall:.6f};",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;", "    }"]
    for output, expression in function.outputs.items():
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{expression.text}";',
                  f"      max_capacitance : {result['loads'][-1]:.6f};",
                  "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
        for a, arc in enumerate(result["arcs"]):
            if arc["output"] != output:
                continue
            grids = arc_tables(result, a)
            rise, fall = ("1", "2") if arc["positive"] else ("2", "1")
            sense = "positive_unate" if arc["positive"] else "negative_unate"
            lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";', f"        timing_sense : {sense};",
                      "        timing_type : combinational;"]
            body = ""
            for kind, grid in (("cell_rise", grids["delay" + rise]), ("rise_transition", grids["slew" + rise]),
                               ("cell_fall", grids["delay" + fall]), ("fall_transition", grids["slew" + fall])):
                body += _table(kind, "delay_template", result["slews"], result["loads"], grid, 8)
            lines += [body.rstrip("\n"), "      }", "      internal_power () {",
                      f'        related_pin : "{arc["pin"]}";']
            body = ""
            for kind, grid in (("rise_power", grids["energy" + rise]), ("fall_power", grids["energy" + fall])):
                body += _table(kind, "energy_template", result["slews"], result["loads"], grid, 8)
            lines += [body.rstrip("\n"), "      }"]
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def library_text(template, corner, results, areas, functions, command):
    """A whole library: header, templates and every cell of one corner."""
    if not results:
        raise LibertyError(f"no results for {template} at {corner.name}")
    slews, loads = tables.SLEWS_NS, tables.LOADS_PF_PER_DRIVE
    voltage = f"{corner.vdd:.2f}".replace(".", "v")
    temperature = f"{int(round(corner.temp)):03d}C" if corner.temp >= 0 else f"n{int(round(-corner.temp)):02d}C"
    name = f"{template}__{corner.name}_{temperature}_{voltage}"
    lines = [f"/* generated by '{command}'; edit char/, not this file */",
             "/* delays 50 % to 50 %, slews 20 % to 80 %, driven by a straight input ramp;",
             "   energies are per transition, less leakage and the load's C V^2 */",
             f"library ({name}) {{",
             "  technology (cmos);", "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;", f"  nom_voltage : {corner.vdd:.2f};", f"  nom_temperature : {corner.temp:g};",
             f"  operating_conditions ({corner.name}) {{", "    process : 1;", f"    voltage : {corner.vdd:.2f};",
             f"    temperature : {corner.temp:g};", "  }", f"  default_operating_conditions : {corner.name};",
             f"  voltage_map (VPWR, {corner.vdd:.2f});", "  voltage_map (VGND, 0.00);",
             f"  voltage_map (VPB, {corner.vdd:.2f});", "  voltage_map (VNB, 0.00);",
             "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_rise : 80;",
             "  slew_lower_threshold_pct_fall : 20;", "  slew_upper_threshold_pct_fall : 80;",
             "  slew_derate_from_library : 1.0;",
             f"  default_max_transition : {slews[-1]:.5f};",
             "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0;", "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
             "  lu_table_template (delay_template) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{_numbers(slews)}");', f'    index_2 ("{_numbers(loads)}");', "  }",
             "  power_lut_template (energy_template) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{_numbers(slews)}");', f'    index_2 ("{_numbers(loads)}");', "  }"]
    text = "\n".join(lines) + "\n"
    for result in sorted(results, key=lambda r: r["cell"]):
        text += cell_text(result, areas[result["cell"]], functions[result["function"]])
    return text + "}\n"


def write_whole(target, text):
    """Writes through a partial file, so that a failed run leaves no half view."""
    partial = Path(target).with_suffix(".partial")
    partial.write_text(text)
    partial.replace(target)


FIGURES = ("delay1", "delay2", "slew1", "slew2", "energy1", "energy2", "charge1", "charge2")


def read_result(path, cell, corner):
    """One result.json of the characteriser, refused where a key, a table point or a figure is missing."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no result for {cell} at {corner}")
    try:
        result = json.loads(path.read_text())
    except ValueError as error:
        raise LibertyError(f"{path}: garbled ({error})") from error
    if not isinstance(result, dict):
        raise LibertyError(f"{path}: garbled (not an object)")
    missing = [key for key in ("cell", "function", "corner", "vdd", "ports", "slews", "loads", "points",
                               "leakage", "arcs") if key not in result]
    if missing:
        raise LibertyError(f"{path}: lacks {', '.join(missing)}")
    if (result["cell"], result["corner"]) != (cell, corner):
        raise LibertyError(f"{path}: holds {result['cell']} at {result['corner']}, not {cell} at {corner}")
    if result["arcs"] and len(result["slews"]) < 2:
        raise LibertyError(f"{path}: fewer than two slews")
    try:
        for a, arc in enumerate(result["arcs"]):
            for s in range(len(arc["states"])):
                for slew in result["slews"]:
                    for load in result["loads"]:
                        key = characterise.point_key(a, s, slew, load)
                        if key not in result["points"]:
                            raise LibertyError(f"{path}: no point {key}")
                        for name in FIGURES:
                            value = result["points"][key].get(name)
                            if not isinstance(value, (int, float)) or not math.isfinite(value):
                                raise LibertyError(f"{path}: {key} has no number {name}")
    except (KeyError, TypeError, AttributeError) as error:
        raise LibertyError(f"{path}: garbled ({error!r})") from error
    return result


def lef_area(path):
    if not Path(path).is_file():
        raise LibertyError(f"{path}: no LEF")
    match = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(path).read_text())
    if not match:
        raise LibertyError(f"{path}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


# a reader of the groups, attributes and tables of a Liberty file

_TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|\[\]]+)|([(){}:;,]))')


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.children = []

    def groups(self, kind):
        return [child for child in self.children if child.kind == kind]


def parse(text, path="liberty"):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = []
    position = 0
    while True:
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"{path}: cannot read '{text[position:position + 30].strip()}'")
            break
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()

    def value(token):
        return token[1:-1] if token.startswith('"') else token

    def statements(i, group):
        while i < len(tokens) and tokens[i] != "}":
            name = tokens[i]
            if i + 1 >= len(tokens):
                raise LibertyError(f"{path}: '{name}' at the end")
            if tokens[i + 1] == ":":
                if i + 3 >= len(tokens) or tokens[i + 3] != ";":
                    raise LibertyError(f"{path}: attribute {name} lacks its ';'")
                group.attributes[name] = value(tokens[i + 2])
                i += 4
                continue
            if tokens[i + 1] != "(":
                raise LibertyError(f"{path}: '{name}' is followed by '{tokens[i + 1]}'")
            arguments, i = [], i + 2
            while i < len(tokens) and tokens[i] != ")":
                if tokens[i] != ",":
                    arguments.append(value(tokens[i]))
                i += 1
            if i + 1 >= len(tokens):
                raise LibertyError(f"{path}: {name} ( is never closed")
            if tokens[i + 1] == ";":
                group.complex[name] = arguments
                i += 2
            elif tokens[i + 1] == "{":
                child = Group(name, arguments)
                i = statements(i + 2, child)
                if i >= len(tokens):
                    raise LibertyError(f"{path}: group {name} is never closed")
                group.children.append(child)
                i += 1
            else:
                raise LibertyError(f"{path}: {name}(...) is followed by '{tokens[i + 1]}'")
        return i

    root = Group("file", [])
    end = statements(0, root)
    if end != len(tokens):
        raise LibertyError(f"{path}: an unmatched '}}'")
    libraries = root.groups("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: {len(libraries)} library groups, not one")
    return libraries[0]


def _floats(text, path):
    try:
        return [float(part) for part in text.split(",")]
    except ValueError as error:
        raise LibertyError(f"{path}: a garbled number in '{text}'") from error


def read_tables(path):
    """{cell: {(related_pin, output, kind): (index_1, index_2, values)}}"""
    if not Path(path).is_file():
        raise LibertyError(f"{path}: no such library")
    library = parse(Path(path).read_text(), path)
    found = {}
    for cell in library.groups("cell"):
        tables_of_cell = found.setdefault(cell.arguments[0], {})
        for pin in cell.groups("pin"):
            for group in pin.groups("timing") + pin.groups("internal_power"):
                related = group.attributes.get("related_pin")
                for table in group.children:
                    try:
                        index_1 = _floats(table.complex["index_1"][0], path)
                        index_2 = _floats(table.complex["index_2"][0], path)
                        values = [_floats(row, path) for row in table.complex["values"]]
                    except KeyError as error:
                        raise LibertyError(f"{path}: {cell.arguments[0]} {table.kind} lacks {error}") from error
                    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
                        raise LibertyError(f"{path}: {cell.arguments[0]} {table.kind} does not fit its index")
                    tables_of_cell[(related, pin.arguments[0], table.kind)] = (index_1, index_2, values)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes one Liberty library for each corner")
    parser.add_argument("--config", required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--work", required=True, help="the characteriser's run folders")
    parser.add_argument("--lef", required=True, help="folder of the cells' LEF, for the area")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    from char import logic
    functions = logic.load(characterise.ROOT / "cells/library.toml")
    template = Path(arguments.config).stem
    cells = characterise.read_cells(arguments.config)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in characterise.read_corners(arguments.limits):
        results, areas = [], {}
        for cell in cells:
            result = read_result(Path(arguments.work) / corner.name / cell / "result.json", cell, corner.name)
            if result["function"] not in functions:
                raise LibertyError(f"cells/library.toml has no function {result['function']}")
            results.append(result)
            areas[cell] = lef_area(Path(arguments.lef) / f"{cell}.lef")
        command = f"make lib (char/liberty.py for {template} at {corner.name})"
        text = library_text(template, corner, results, areas, functions, command)
        target = out / f"{corner.name}.lib"
        write_whole(target, text)
        print(f"liberty: {target}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LibertyError, characterise.CharError, characterise.logic.LogicError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        sys.exit(1)
