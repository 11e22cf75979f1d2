import re
from pathlib import Path

from timingstrip.characterize import CharacterizeError
from timingstrip.characterize.model import PG_TYPES

BIAS = {"VGND": "VNB", "VPWR": "VPB"}
GROUNDED = ("VGND", "VNB")


def _number(value):
    return f"{value:.6g}" if abs(value) >= 1e-4 or value == 0 else f"{value:.4e}"


def _row(values):
    return ", ".join(f"{v:.6f}" for v in values)


def _table(kind, template, index, values, indent):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{']
    for number, axis in enumerate(index, 1):
        lines.append(f'{pad}  index_{number} ("{_row(axis)}");')
    rows = values if isinstance(values[0], list) else [values]
    body = f', \\\n{pad}    '.join(f'"{_row(r)}"' for r in rows)
    lines.append(f'{pad}  values ({body});')
    lines.append(f"{pad}}}")
    return lines


def header(library):
    corner = library["corner"]
    name = library["name"]
    vdd = corner["vdd"]
    lines = [
        f'library ("{name}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        '  capacitive_load_unit (1, "pf");',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_max_transition : 1.5;",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        f"  nom_process : 1;",
        f"  nom_voltage : {_number(vdd)};",
        f"  nom_temperature : {_number(corner['temp'])};",
        f'  operating_conditions ("{corner["name"]}") {{',
        f"    process : 1;",
        f"    voltage : {_number(vdd)};",
        f"    temperature : {_number(corner['temp'])};",
        "  }",
        f'  default_operating_conditions : "{corner["name"]}";',
        '  voltage_map ("VPWR", %s);' % _number(vdd),
        '  voltage_map ("VPB", %s);' % _number(vdd),
        '  voltage_map ("VGND", 0);',
        '  voltage_map ("VNB", 0);',
    ]
    return lines


def templates(cell):
    """Table templates of one cell, named after it, since each cell has its own axes."""
    name = cell["name"]
    lines = []
    for output in cell["outputs"].values():
        for arc in output["arcs"]:
            slews, loads = arc["slews"], arc["loads"]
            lines += [f'  lu_table_template ("delay_{name}") {{',
                      '    variable_1 : input_net_transition;',
                      '    variable_2 : total_output_net_capacitance;',
                      f'    index_1 ("{_row(slews)}");',
                      f'    index_2 ("{_row(loads)}");',
                      "  }",
                      f'  power_lut_template ("energy_{name}") {{',
                      '    variable_1 : input_transition_time;',
                      '    variable_2 : total_output_net_capacitance;',
                      f'    index_1 ("{_row(slews)}");',
                      f'    index_2 ("{_row(loads)}");',
                      "  }"]
            break
        break
    for pin in cell["inputs"].values():
        if pin.get("pulse"):
            lines += [f'  lu_table_template ("pulse_{name}") {{',
                      '    variable_1 : related_pin_transition;',
                      f'    index_1 ("{_row(pin["pulse"]["slews"])}");',
                      "  }"]
            break
    for pin in cell["inputs"].values():
        for constraint in pin.get("constraints", []):
            lines += [f'  lu_table_template ("constraint_{name}") {{',
                      '    variable_1 : related_pin_transition;',
                      f'    index_1 ("{_row(constraint["slews"])}");',
                      "  }"]
            return lines
    return lines


def pg_pins(cell):
    lines = []
    for port in cell["supplies"]:
        lines += [f'    pg_pin ("{port}") {{',
                  f'      pg_type : {PG_TYPES[port]};',
                  f'      voltage_name : "{port}";']
        if port in BIAS and BIAS[port] in cell["supplies"]:
            lines.append(f'      related_bias_pin : "{BIAS[port]}";')
        if port in ("VNB", "VPB"):
            lines.append("      physical_connection : device_layer;")
        lines.append("    }")
    return lines


def _pin_head(name, direction, power, ground):
    return [f'    pin ("{name}") {{', f"      direction : {direction};",
            f'      related_power_pin : "{power}";', f'      related_ground_pin : "{ground}";']


def cell_group(cell):
    name = cell["name"]
    lines = [f'  cell ("{name}") {{', f"    area : {cell['area']:.4f};"]
    if cell["physical"]:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if cell.get("leakage"):
        values = [value for _, value in cell["leakage"]]
        lines.append(f"    cell_leakage_power : {_number(sum(values) / len(values))};")
        for when, value in cell["leakage"]:
            lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_number(value)};", "    }"]
    for kind, state, clock, data in cell.get("sequential", []):
        if kind == "ff":
            lines += [f'    ff ("{state}", "{state}_N") {{', f'      clocked_on : "{clock}";',
                      f'      next_state : "{data}";', "    }"]
        else:
            lines += [f'    latch ("{state}", "{state}_N") {{', f'      enable : "{clock}";',
                      f'      data_in : "{data}";', "    }"]
    lines += pg_pins(cell)
    power = "VPWR" if "VPWR" in cell["supplies"] else None
    ground = "VGND" if "VGND" in cell["supplies"] else None
    for pin_name, pin in cell["inputs"].items():
        lines += _pin_head(pin_name, "input", power, ground)
        lines += [f"      capacitance : {pin['capacitance']:.6f};",
                  f"      rise_capacitance : {pin['rise_capacitance']:.6f};",
                  f"      fall_capacitance : {pin['fall_capacitance']:.6f};",
                  f"      max_transition : {_number(pin['max_transition'])};"]
        if pin.get("clock"):
            lines.append("      clock : true;")
        if pin.get("pulse"):
            pulse = pin["pulse"]
            lines += ["      timing () {",
                      f'        related_pin : "{pin_name}";',
                      "        timing_type : min_pulse_width;"]
            for kind, level in (("rise_constraint", "high"), ("fall_constraint", "low")):
                if level in pulse:
                    lines += _table(kind, f"pulse_{name}", [pulse["slews"]], pulse[level], 8)
            lines.append("      }")
        for constraint in pin.get("constraints", []):
            lines += ["      timing () {",
                      f'        related_pin : "{constraint["related"]}";',
                      f"        timing_type : {constraint['type']};"]
            lines += _table("rise_constraint", f"constraint_{name}", [constraint["slews"]], constraint["rise"], 8)
            lines += _table("fall_constraint", f"constraint_{name}", [constraint["slews"]], constraint["fall"], 8)
            lines.append("      }")
        lines.append("    }")
    for pin_name, pin in cell["outputs"].items():
        lines += _pin_head(pin_name, "output", power, ground)
        lines += [f'      function : "{pin["function"]}";',
                  f"      max_capacitance : {_number(pin['max_capacitance'])};"]
        for arc in pin["arcs"]:
            index = [arc["slews"], arc["loads"]]
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";']
            if arc.get("sense"):
                lines.append(f"        timing_sense : {arc['sense']};")
            lines.append(f"        timing_type : {arc.get('type', 'combinational')};")
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(kind, f"delay_{name}", index, arc[kind], 8)
            lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
            lines += _table("rise_power", f"energy_{name}", index, arc["rise_power"], 8)
            lines += _table("fall_power", f"energy_{name}", index, arc["fall_power"], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(library, generator):
    """Liberty text of one corner; the first line names the command that wrote it."""
    if not library.get("cells"):
        raise CharacterizeError(f"library {library.get('name')} has no cells")
    lines = [f"/* generated by {generator}; do not edit */"] + header(library)
    for cell in library["cells"]:
        lines += templates(cell)
    for cell in library["cells"]:
        lines += cell_group(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


# reading back, for the Verilog writer, the datasheet and tests

TOKENS = re.compile(r'(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"\\]+)', re.DOTALL)


def _tokens(text):
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return
        match = TOKENS.match(text, position)
        if not match:
            raise CharacterizeError(f"Liberty cannot be read at {text[position:position + 40]!r}")
        position = match.end()
        if match.group(1) or match.group(4):
            continue
        yield match.group(2) or match.group(3) or match.group(5)


def parse(text):
    """Liberty as nested groups: {"type", "name", "attributes": {key: value or list}, "groups": []}."""
    tokens = list(_tokens(text))
    at = 0

    def peek():
        if at >= len(tokens):
            raise CharacterizeError("Liberty ends early")
        return tokens[at]

    def take(expected=None):
        nonlocal at
        if at >= len(tokens):
            raise CharacterizeError("Liberty ends early")
        token = tokens[at]
        if expected is not None and token != expected:
            raise CharacterizeError(f"Liberty: expected {expected!r}, found {token!r}")
        at += 1
        return token

    def value(token):
        return token[1:-1] if token.startswith('"') else token

    def arguments():
        take("(")
        found = []
        while peek() != ")":
            token = take()
            if token != ",":
                found.append(value(token))
        take(")")
        return found

    def group_body(kind, names):
        group = {"type": kind, "name": names[0] if names else "", "attributes": {}, "groups": []}
        take("{")
        while peek() != "}":
            key = take()
            if peek() == ":":
                take(":")
                group["attributes"][key] = value(take())
                take(";")
            elif peek() == "(":
                args = arguments()
                if peek() == "{":
                    group["groups"].append(group_body(key, args))
                else:
                    take(";")
                    group["attributes"].setdefault(key, []).append(args)
            else:
                raise CharacterizeError(f"Liberty: {key!r} is followed by {peek()!r}")
        take("}")
        return group

    kind = take()
    library = group_body(kind, arguments())
    if at != len(tokens):
        raise CharacterizeError(f"Liberty: {len(tokens) - at} tokens after the library")
    return library


def numbers(args):
    """A table's index or values attribute as a list of rows of floats."""
    try:
        return [[float(v) for v in arg.split(",")] for arg in args]
    except ValueError:
        raise CharacterizeError(f"Liberty: table entry {args!r} is not a number") from None


def groups(group, kind, name=None):
    return [g for g in group["groups"] if g["type"] == kind and (name is None or g["name"] == name)]


def pin_timing(library, cell, pin, timing_type=None):
    """The one timing group of a cell's pin, of the given timing_type where one is named."""
    cells = groups(library, "cell", cell)
    if len(cells) != 1:
        raise CharacterizeError(f"the Liberty has {len(cells)} cells named {cell}")
    found = [t for p in groups(cells[0], "pin", pin) for t in groups(p, "timing")
             if timing_type is None or t["attributes"].get("timing_type") == timing_type]
    if len(found) != 1:
        raise CharacterizeError(f"{cell} pin {pin} has {len(found)} {timing_type or 'timing'} groups, not one")
    return found[0]


def table(group, kind):
    """The one table of a kind in a group, as (index axes, rows of values)."""
    found = groups(group, kind)
    if len(found) != 1:
        raise CharacterizeError(f"{group['type']} group has {len(found)} {kind} tables where one is expected")
    attributes = found[0]["attributes"]
    try:
        index = [numbers(attributes[f"index_{k}"][0])[0] for k in (1, 2) if f"index_{k}" in attributes]
        values = numbers(attributes["values"][0])
    except KeyError as error:
        raise CharacterizeError(f"{kind} table has no {error}") from None

    # axes must rise, and the values must fill them, since readers take the first row as the smallest slew
    for axis in index:
        if any(b <= a for a, b in zip(axis, axis[1:])):
            raise CharacterizeError(f"{kind} table: index {axis} does not rise")
    rows = len(index[0]) if len(index) == 2 else 1
    columns = len(index[-1]) if index else 0
    if len(values) != rows or any(len(row) != columns for row in values):
        raise CharacterizeError(f"{kind} table: values do not fill its {rows} by {columns} index")
    return index, values


def read(path):
    """A Liberty file parsed; a missing or unreadable file is an error."""
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError(f"{path}: Liberty missing")
    try:
        return parse(path.read_text())
    except CharacterizeError as error:
        raise CharacterizeError(f"{path}: {error}") from None


def transitions(library, cell):
    """Every rise_transition and fall_transition entry of a cell's delay arcs."""
    found = groups(library, "cell", cell)
    if len(found) != 1:
        raise CharacterizeError(f"the Liberty has {len(found)} cells named {cell}")
    values = []
    for pin in groups(found[0], "pin"):
        for timing in groups(pin, "timing"):
            if not groups(timing, "rise_transition") and not groups(timing, "fall_transition"):
                continue
            for kind in ("rise_transition", "fall_transition"):
                values += table(timing, kind)[1]
    if not values:
        raise CharacterizeError(f"{cell} has no transition tables")
    return values
