"""Liberty writer for the characterised cells, in the kit's conventions and units."""

import re
from pathlib import Path

from . import kit

VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
    "pulse": ("constrained_pin_transition", None),
    "power": ("input_transition_time", "total_output_net_capacitance"),
    "passive": ("input_transition_time", None),
}
TEMPLATE_GROUPS = {"power": "power_lut_template", "passive": "power_lut_template"}

TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_constraint", "fall_constraint")
POWER_ORDER = ("rise_power", "fall_power")

# the reset flip-flop, at either drive strength
RESET_FLOP = {
    "footprint": "dfrbp",
    "pins": {
        "Q": {"direction": "output", "function": "IQ"},
        "Q_N": {"direction": "output", "function": "IQN"},
        "CLK": {"direction": "input", "clock": True},
        "D": {"direction": "input", "nextstate_type": "data"},
        "RESET_B": {"direction": "input"},
    },
    "ff": {"names": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
}

# Cell views that the measurements do not give
CELL_VIEWS = {
    "sg13g2_dfrbp_1": RESET_FLOP,
    "sg13g2_dfrbp_2": RESET_FLOP,
    "sg13g2_sdfbbp_1": {
        "footprint": "sdfbbp",
        "pins": {
            **RESET_FLOP["pins"],
            "SCD": {"direction": "input", "nextstate_type": "scan_in"},
            "SCE": {"direction": "input", "nextstate_type": "scan_enable"},
            "SET_B": {"direction": "input"},
        },
        # what Q and Q_N do with both asserted is measured, and joins the group from the results
        "ff": {"names": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "(SCE*SCD)+(!SCE*D)", "clear": "!RESET_B",
               "preset": "!SET_B"},
    },
    "sg13g2_dlhq_1": {
        "footprint": "dlhq",
        "pins": {
            "Q": {"direction": "output", "function": "IQ"},
            "D": {"direction": "input"},
            "GATE": {"direction": "input", "clock": True},
        },
        "latch": {"names": ("IQ", "IQN"), "data_in": "D", "enable": "GATE"},
    },
    "sg13g2_dllrq_1": {
        "footprint": "dllrq",
        "pins": {
            "Q": {"direction": "output", "function": "IQ"},
            "D": {"direction": "input"},
            "GATE_N": {"direction": "input", "clock": True},
            "RESET_B": {"direction": "input"},
        },
        "latch": {"names": ("IQ", "IQN"), "clear": "!RESET_B", "data_in": "D", "enable": "!GATE_N"},
    },
}

# Attributes of the state groups, in the order they are written
STATE_KEYS = {"ff": ("clear", "preset", "clear_preset_var1", "clear_preset_var2", "clocked_on", "next_state"),
              "latch": ("clear", "preset", "clear_preset_var1", "clear_preset_var2", "data_in", "enable")}


def _number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _index(values):
    return '"' + ", ".join(_number(v) for v in values) + '"'


def _table_kind(name, table):
    if name.endswith("_power"):
        return "power" if "index_2" in table else "passive"
    if "index_2" not in table:
        return "pulse"
    return "constraint" if name.endswith("_constraint") else "delay"


def _template_name(name, table):
    kind = _table_kind(name, table)
    if "index_2" in table:
        return f"{kind}_template_{len(table['index_1'])}x{len(table['index_2'])}"
    return f"{kind}_template_{len(table['index_1'])}"


def _template_groups(results):
    """The lines of one template for each kind and size of table, by name, indexed like the first such table."""
    found = {}
    for result in results:
        for arc in result["arcs"] + result.get("internal_power", []):
            for name, table in arc["tables"].items():
                found.setdefault(_template_name(name, table), (_table_kind(name, table), table))
    groups = {}
    for template, (kind, table) in found.items():
        variable_1, variable_2 = VARIABLES[kind]
        lines = [f"  {TEMPLATE_GROUPS.get(kind, 'lu_table_template')} ({template}) {{",
                 f"    variable_1 : {variable_1};"]
        if variable_2:
            lines.append(f"    variable_2 : {variable_2};")
        lines.append(f"    index_1 ({_index(table['index_1'])});")
        if variable_2:
            lines.append(f"    index_2 ({_index(table['index_2'])});")
        groups[template] = lines + ["  }"]
    return groups


def _templates(results):
    return [line for lines in _template_groups(results).values() for line in lines]


def header(library, corner_name, command, results):
    corner = kit.CORNERS[corner_name]
    lines = [
        f"/* Written by `{command}`; do not edit. */",
        f"library ({library}) {{",
        '  comment : "wisket characterisation of IHP SG13G2 cells in ngspice";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        "  default_max_transition : " + _number(kit.SLEW_INDEX[-1]) + ";",
        "  default_output_pin_cap : 0;",
        "  in_place_swap_mode : match_footprint;",
    ]
    for edge in ("fall", "rise"):
        lines.append(f"  input_threshold_pct_{edge} : {_number(kit.DELAY_LEVEL * 100)};")
    lines.append("  nom_process : 1;")
    lines.append(f"  nom_temperature : {_number(corner.temp)};")
    lines.append(f"  nom_voltage : {_number(corner.vdd)};")
    for edge in ("fall", "rise"):
        lines.append(f"  output_threshold_pct_{edge} : {_number(kit.DELAY_LEVEL * 100)};")
    lines.append("  slew_derate_from_library : 1;")
    for edge in ("fall", "rise"):
        lines.append(f"  slew_lower_threshold_pct_{edge} : {_number(kit.SLEW_LOW * 100)};")
    for edge in ("fall", "rise"):
        lines.append(f"  slew_upper_threshold_pct_{edge} : {_number(kit.SLEW_HIGH * 100)};")
    lines += [
        f"  operating_conditions ({library}) {{",
        "    process : 1;",
        f"    temperature : {_number(corner.temp)};",
        f"    voltage : {_number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {library};",
    ]
    lines += _templates(results)
    return lines


def _table_lines(name, table, indent):
    template = _template_name(name, table)
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f"{pad}  index_1 ({_index(table['index_1'])});"]
    if "index_2" in table:
        lines.append(f"{pad}  index_2 ({_index(table['index_2'])});")
        rows = [_index(row) for row in table["values"]]
    else:
        rows = [_index(table["values"])]
    lines.append(f"{pad}  values ( \\")
    for number, row in enumerate(rows):
        tail = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f"{pad}    {row}{tail}")
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def _timing_lines(arc):
    lines = ["      timing () {", f'        related_pin : "{arc["related_pin"]}";']
    if arc.get("timing_sense"):
        lines.append(f"        timing_sense : {arc['timing_sense']};")
    lines.append(f"        timing_type : {arc['timing_type']};")
    for name in TABLE_ORDER:
        if name in arc["tables"]:
            lines += _table_lines(name, arc["tables"][name], 8)
    unknown = set(arc["tables"]) - set(TABLE_ORDER)
    if unknown:
        raise ValueError(f"unknown table {sorted(unknown)} on {arc['pin']}")
    lines.append("      }")
    return lines


def _power_lines(group):
    lines = ["      internal_power () {"]
    if group["related_pin"]:
        lines.append(f'        related_pin : "{group["related_pin"]}";')
    if group.get("when"):
        lines.append(f'        when : "{group["when"]}";')
    for name in POWER_ORDER:
        if name in group["tables"]:
            lines += _table_lines(name, group["tables"][name], 8)
    unknown = set(group["tables"]) - set(POWER_ORDER)
    if unknown or not group["tables"]:
        raise ValueError(f"internal_power of {group['pin']} holds {sorted(unknown) or 'no table'}")
    lines.append("      }")
    return lines


def leakage_lines(result):
    """The cell's leakage in each measured state, and their mean as cell_leakage_power."""
    states = result.get("leakage")
    if not states:
        raise ValueError(f"{result['cell']} has no measured leakage")
    lines = [f"    cell_leakage_power : {_number(sum(s['value'] for s in states) / len(states))};"]
    for state in states:
        lines += ["    leakage_power () {", f"      value : {_number(state['value'])};",
                  f'      when : "{state["when"]}";', "    }"]
    return lines


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def max_capacitance(result, pin):
    """The largest load of an output's delay tables, where every one of them must end."""
    ends = set()
    for arc in result["arcs"]:
        if arc["pin"] != pin:
            continue
        for name in DELAY_TABLES:
            table = arc["tables"].get(name)
            if table is None:
                continue
            if not table.get("index_2"):
                raise ValueError(f"{result['cell']} pin {pin}: {name} has no load index")
            ends.add(max(table["index_2"]))
    if not ends:
        raise ValueError(f"{result['cell']} pin {pin} has no delay table")
    if len(ends) > 1:
        loads = ", ".join(f"{load:.12g}" for load in sorted(ends))
        raise ValueError(f"{result['cell']} pin {pin} has delay tables that end at different loads: {loads}")
    return ends.pop()


def cell_lines(result, area):
    """The cell group of one characterised cell."""
    name = result["cell"]
    view = CELL_VIEWS[name]
    lines = [f"  cell ({name}) {{", f"    area : {_number(area)};", f'    cell_footprint : "{view["footprint"]}";']
    lines += leakage_lines(result)
    for pin, attributes in view["pins"].items():
        lines.append(f"    pin ({pin}) {{")
        if attributes.get("clock"):
            lines.append("      clock : true;")
        lines.append(f'      direction : "{attributes["direction"]}";')
        if "function" in attributes:
            lines.append(f'      function : "{attributes["function"]}";')
        if attributes["direction"] == "output":
            lines.append(f"      max_capacitance : {_number(max_capacitance(result, pin))};")
        if "nextstate_type" in attributes:
            lines.append(f'      nextstate_type : "{attributes["nextstate_type"]}";')
        if attributes["direction"] == "input":
            caps = result["pins"].get(pin)
            if caps is None:
                raise ValueError(f"{name} pin {pin} has no measured capacitance")
            rise, fall = caps["rise_capacitance"], caps["fall_capacitance"]
            lines.append(f"      max_transition : {_number(kit.SLEW_INDEX[-1])};")
            lines.append(f"      capacitance : {_number((rise + fall) / 2)};")
            lines.append(f"      rise_capacitance : {_number(rise)};")
            lines.append(f"      fall_capacitance : {_number(fall)};")
        for arc in result["arcs"]:
            if arc["pin"] == pin:
                lines += _timing_lines(arc)
        for power in result.get("internal_power", []):
            if power["pin"] == pin:
                lines += _power_lines(power)
        lines.append("    }")
    group = "ff" if "ff" in view else "latch"
    state = dict(view[group], **result.get("state", {}))
    lines.append(f"    {group} ({state['names'][0]},{state['names'][1]}) {{")
    for key in STATE_KEYS[group]:
        if key in state:
            lines.append(f'      {key} : "{state[key]}";')
    lines.append("    }")
    lines.append("  }")
    return lines


def write(path, library, corner, results, areas, command):
    """Write a library of the given cell results, in the order given."""
    lines = header(library, corner, command, results)
    for result in results:
        lines += cell_lines(result, areas[result["cell"]])
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


WRITTEN_BY = re.compile(r"/\* Written by (.+); do not edit\. \*/")
TEMPLATE_NAME = re.compile(r"^  (?:lu_table_template|power_lut_template) \((\w+)\) \{$", re.MULTILINE)


def replace_cells(path, results, areas, command):
    """Write the groups of some cells again in a written library, and keep every other cell as it stands.

    The first line names the command that wrote the library and this one.
    Templates that the new groups need and the library lacks go in after its
    last template, and templates that no group uses any more stay.
    """
    path = Path(path)
    if not results:
        raise LibertyError(f"no cell to write again in {path}")
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    first, _, text = path.read_text().partition("\n")
    written = WRITTEN_BY.fullmatch(first)
    if not written:
        raise LibertyError(f"{path} does not begin by naming the command that wrote it")
    for result in results:
        try:
            old = cell_group(text, result["cell"])
        except ValueError as error:
            raise LibertyError(f"{path}: {error}") from None
        text = text.replace(old, "\n".join(cell_lines(result, areas[result["cell"]])), 1)
    have = set(TEMPLATE_NAME.findall(text))
    missing = [line for name, lines in _template_groups(results).items() if name not in have for line in lines]
    # a cell group was found above, so the first one is there
    cells = re.search(r"^  cell \(", text, re.MULTILINE)
    text = text[:cells.start()] + "".join(line + "\n" for line in missing) + text[cells.start():]
    names = " and ".join(", ".join(r["cell"] for r in results).rsplit(", ", 1))
    first = f"/* Written by {written.group(1)}, and the groups of {names} by `{command}`; do not edit. */"
    path.write_text(first + "\n" + text)
    return path


def cell_group(text, cell):
    """The text of one cell group, from its `cell (NAME) {` line to its closing brace."""
    match = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no cell group {cell}")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise ValueError(f"cell group {cell} is not closed")


class LibertyError(ValueError):
    """A Liberty file is missing, or one of its tables does not parse."""


def _numbers(path, number, text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise LibertyError(f"{path} line {number}: {text[:60]!r} is not a list of numbers") from None


def _finish_table(path, number, table):
    """Check a table's shape and index, and return it with numbers in place of text."""
    name = table["table"]
    for key in ("index_1", "values"):
        if key not in table:
            raise LibertyError(f"{path} line {number}: table {name} has no {key}")
    for key in ("index_1", "index_2"):
        index = table.get(key)
        if index is not None and (len(index) < 2 or any(b <= a for a, b in zip(index, index[1:]))):
            raise LibertyError(f"{path} line {number}: {key} of {name} does not rise through two points or more")
    rows, columns = len(table["index_1"]), len(table["index_2"]) if table.get("index_2") else None
    values = table["values"]
    if columns is None:
        if len(values) != 1 or len(values[0]) != rows:
            raise LibertyError(f"{path} line {number}: {name} has not {rows} values in one row")
        table["values"] = values[0]
    elif len(values) != rows or any(len(row) != columns for row in values):
        raise LibertyError(f"{path} line {number}: {name} has not {rows} rows of {columns} values")
    table.setdefault("index_2", None)
    return table


def _statements(path):
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    try:
        return list(kit.liberty_statements(path))
    except kit.KitError as error:
        raise LibertyError(str(error)) from None


def read_tables(path, cell):
    """Every timing table of one cell, each with its pin, related pin and timing type."""
    path = Path(path)
    statements = _statements(path)
    stack, tables, found = [], [], False
    timing = table = None
    for number, line in statements:
        inside = len(stack) >= 2 and stack[1] == ("cell", cell)
        if line == "}":
            if not stack:
                raise LibertyError(f"{path} line {number}: a brace closes no group")
            kind, _ = stack.pop()
            if table is not None and len(stack) == 4:
                timing["tables"].append(_finish_table(path, number, table))
                table = None
            elif timing is not None and kind == "timing":
                for key in ("related_pin", "timing_type"):
                    if not timing[key]:
                        raise LibertyError(f"{path} line {number}: a timing group of pin {timing['pin']} has no {key}")
                for entry in timing["tables"]:
                    entry.update(related_pin=timing["related_pin"], timing_type=timing["timing_type"])
                    tables.append(entry)
                timing = None
            continue
        group = kit.LIBERTY_GROUP.match(line)
        if group:
            kind, argument = group.group(1), group.group(2).strip('"')
            stack.append((kind, argument))
            if len(stack) == 2 and stack[1] == ("cell", cell):
                found = True
            elif inside and len(stack) == 4 and kind == "timing":
                timing = {"pin": stack[2][1], "related_pin": None, "timing_type": None, "tables": []}
            elif timing is not None and len(stack) == 5:
                if kind not in TABLE_ORDER:
                    raise LibertyError(f"{path} line {number}: unknown table {kind}")
                table = {"pin": timing["pin"], "table": kind}
            continue
        simple = kit.LIBERTY_SIMPLE.match(line)
        if simple:
            if timing is not None and len(stack) == 4 and simple.group(1) in ("related_pin", "timing_type"):
                timing[simple.group(1)] = simple.group(2).strip('"')
            continue
        complex_attribute = kit.LIBERTY_COMPLEX.match(line)
        if complex_attribute:
            key, text = complex_attribute.group(1), complex_attribute.group(2)
            if table is not None and key in ("index_1", "index_2"):
                if text.count('"') != 2:
                    raise LibertyError(f"{path} line {number}: {key} of {table['table']} is not one quoted list")
                table[key] = _numbers(path, number, text.strip().strip('"'))
            elif table is not None and key == "values":
                rows = re.findall(r'"([^"]*)"', text)
                if not rows or re.sub(r'"[^"]*"|[\s,]', "", text):
                    raise LibertyError(f"{path} line {number}: values of {table['table']} are not quoted rows")
                table["values"] = [_numbers(path, number, row) for row in rows]
            continue
        raise LibertyError(f"{path} line {number}: cannot parse {line[:60]!r}")
    if stack:
        raise LibertyError(f"{path}: the file ends inside a {stack[-1][0]} group")
    if not found:
        raise LibertyError(f"{path} has no cell {cell}")
    return tables


PIN_FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance")


def read_pins(path, cell):
    """Capacitance figures of each pin of one cell, in pF as the library writes them."""
    path = Path(path)
    statements = _statements(path)
    stack, pins, found = [], {}, False
    for number, line in statements:
        if line == "}":
            if not stack:
                raise LibertyError(f"{path} line {number}: a brace closes no group")
            stack.pop()
            continue
        group = kit.LIBERTY_GROUP.match(line)
        if group:
            stack.append((group.group(1), group.group(2).strip('"')))
            if len(stack) == 2 and stack[1] == ("cell", cell):
                found = True
            elif len(stack) == 3 and stack[1] == ("cell", cell) and group.group(1) == "pin":
                pins[stack[2][1]] = {}
            continue
        simple = kit.LIBERTY_SIMPLE.match(line)
        if simple and len(stack) == 3 and stack[1] == ("cell", cell) and stack[2][0] == "pin":
            key, value = simple.group(1), simple.group(2)
            if key in PIN_FIGURES:
                try:
                    pins[stack[2][1]][key] = float(value)
                except ValueError:
                    raise LibertyError(f"{path} line {number}: {key} {value!r} is not a number") from None
    if stack:
        raise LibertyError(f"{path}: the file ends inside a {stack[-1][0]} group")
    if not found:
        raise LibertyError(f"{path} has no cell {cell}")
    return pins
