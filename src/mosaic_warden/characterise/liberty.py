"""Liberty reading and writing."""

import re
from pathlib import Path


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, name, args=()):
        self.name = name
        self.args = list(args)
        self.attrs = {}
        self.groups = []

    def all(self, name, arg=None):
        return [group for group in self.groups
                if group.name == name and (arg is None or (group.args and group.args[0] == arg))]

    def one(self, name, arg=None):
        found = self.all(name, arg)
        if len(found) != 1:
            raise LibertyError(f"{self.name}({', '.join(self.args)}): {len(found)} groups {name}({arg or ''})")
        return found[0]

    def numbers(self, attr):
        """A complex attribute such as index_1 or values as a list of float lists."""
        rows = [[float(item) for item in text.replace("\\", "").split(",") if item.strip()]
                for text in self.attrs[attr]]
        return rows

    def __repr__(self):
        return f"Group({self.name!r}, {self.args!r})"


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"]+', re.S)


def tokens(text, path):
    position = 0
    line = 1
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        token = match.group()
        position = match.end()
        if token[0].isspace() or token.startswith(("/*", "//", "\\")):
            line += token.count("\n")
            continue
        yield token, line
        line += token.count("\n")
    if position != len(text):
        raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(path):
    """The library group of a Liberty file; raises LibertyError naming the file on any fault."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    stream = list(tokens(path.read_text(), path))
    position = 0

    def expect(kind):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"{path}: ends early, {kind!r} expected")
        token, line = stream[position]
        if token != kind:
            raise LibertyError(f"{path}:{line}: {kind!r} expected, found {token!r}")
        position += 1

    def statement(parent):
        nonlocal position
        name, line = stream[position]
        position += 1
        if position >= len(stream):
            raise LibertyError(f"{path}:{line}: ends after {name!r}")
        token, line = stream[position]
        if token == ":":
            position += 1
            parts = []
            while position < len(stream) and stream[position][0] != ";":
                parts.append(unquote(stream[position][0]))
                position += 1
            expect(";")
            parent.attrs[name] = " ".join(parts)
            return
        if token != "(":
            raise LibertyError(f"{path}:{line}: ':' or '(' expected after {name!r}, found {token!r}")
        position += 1
        args = []
        while position < len(stream) and stream[position][0] != ")":
            token, line = stream[position]
            if token != ",":
                args.append(unquote(token))
            position += 1
        expect(")")
        if position < len(stream) and stream[position][0] == "{":
            position += 1
            group = Group(name, args)
            while position < len(stream) and stream[position][0] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if position < len(stream) and stream[position][0] == ";":
                position += 1
            parent.attrs[name] = args

    top = Group("file")
    if not stream:
        raise LibertyError(f"{path}: empty Liberty file")
    while position < len(stream):
        statement(top)
    libraries = top.all("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: {len(libraries)} library groups")
    return libraries[0]


# writing

def _numbers(values):
    return ", ".join(f"{value:.7g}" for value in values)


def _table(lines, indent, name, template, slews, loads, rows):
    pad = " " * indent
    lines.append(f'{pad}{name} ("{template}") {{')
    lines.append(f'{pad}    index_1("{_numbers(slews)}");')
    if loads is not None:
        lines.append(f'{pad}    index_2("{_numbers(loads)}");')
    body = [f'"{_numbers(row)}"' for row in rows]
    lines.append(f"{pad}    values(" + f", \\\n{pad}           ".join(body) + ");")
    lines.append(f"{pad}}}")


def _scalar(lines, indent, name, value):
    pad = " " * indent
    lines += [f'{pad}{name} ("scalar") {{', f'{pad}    values("{value:.7g}");', f"{pad}}}"]


def _constraints(lines, figures, pin):
    """A latch's setup and hold on its data pin; the pulse width and own energy of its enable."""
    steps = figures.get("constraint_slews_ns", [])
    for entry in figures.get("constraints", []):
        if entry["pin"] != pin:
            continue
        lines += ["            timing () {", f'                related_pin : "{entry["related"]}";',
                  f'                timing_type : "{entry["timing_type"]}";']
        for edge in ("rise", "fall"):
            _table(lines, 16, f"{edge}_constraint", f"constraint_{len(steps)}x{len(steps)}", steps, steps,
                   entry["tables"][edge])
        lines.append("            }")
    pulse = figures.get("pulse")
    if pulse and pulse["pin"] == pin:
        output = figures["arcs"][0]["output"]
        lines += ["            timing () {", f'                related_pin : "{pin}";', f'                related_output_pin : "{output}";',
                  '                timing_type : "min_pulse_width";']
        _table(lines, 16, "rise_constraint", f"pulse_{len(steps)}", steps, None, [pulse["high"]])
        lines.append("            }")
    energy = figures.get("pin_energy", {}).get(pin)
    if energy:
        lines.append("            internal_power () {")
        for edge in ("rise", "fall"):
            _table(lines, 16, f"{edge}_power", f"energy_{len(figures['slews_ns'])}", figures["slews_ns"], None, [energy[edge]])
        lines.append("            }")


def write(cells, corner, areas, command):
    """Liberty text for a corner from the figures of each cell (run.assemble) and the cells' definitions."""
    from .logic import when
    from .plan import Cell

    name = f"mosaic_warden__{corner['name']}"
    vdd = float(corner["vdd"])
    first = cells[0]
    slews, loads = first["slews_ns"], first["loads_pf"]
    size = f"{len(slews)}x{len(loads)}"
    lines = [f"/* Generated by `{command}` from the extracted netlists; do not edit. */",
             f'library ("{name}") {{',
             '    technology ("cmos");',
             '    delay_model : "table_lookup";',
             '    time_unit : "1ns";',
             '    voltage_unit : "1V";',
             '    current_unit : "1mA";',
             '    leakage_power_unit : "1nW";',
             '    pulling_resistance_unit : "1kohm";',
             '    capacitive_load_unit (1, "pf");',
             '    input_threshold_pct_rise : 50;',
             '    input_threshold_pct_fall : 50;',
             '    output_threshold_pct_rise : 50;',
             '    output_threshold_pct_fall : 50;',
             '    slew_lower_threshold_pct_rise : 20;',
             '    slew_lower_threshold_pct_fall : 20;',
             '    slew_upper_threshold_pct_rise : 80;',
             '    slew_upper_threshold_pct_fall : 80;',
             '    slew_derate_from_library : 1;',
             '    default_max_transition : 1.5;',
             f'    nom_process : 1;',
             f'    nom_voltage : {vdd:g};',
             f'    nom_temperature : {float(corner["temp"]):g};',
             f'    default_operating_conditions : "{corner["name"]}";',
             f'    operating_conditions ("{corner["name"]}") {{',
             f'        process : 1;',
             f'        voltage : {vdd:g};',
             f'        temperature : {float(corner["temp"]):g};',
             '    }',
             f'    voltage_map ("VPWR", {vdd:g});',
             f'    voltage_map ("VPB", {vdd:g});',
             '    voltage_map ("VGND", 0);',
             '    voltage_map ("VNB", 0);',
             f'    lu_table_template ("delay_{size}") {{',
             '        variable_1 : input_net_transition;',
             '        variable_2 : total_output_net_capacitance;',
             f'        index_1 ("{_numbers(slews)}");',
             f'        index_2 ("{_numbers(loads)}");',
             '    }',
             f'    lu_table_template ("disable_{len(slews)}") {{',
             '        variable_1 : input_net_transition;',
             f'        index_1 ("{_numbers(slews)}");',
             '    }',
             f'    power_lut_template ("energy_{size}") {{',
             '        variable_1 : input_transition_time;',
             '        variable_2 : total_output_net_capacitance;',
             f'        index_1 ("{_numbers(slews)}");',
             f'        index_2 ("{_numbers(loads)}");',
             '    }']
    latches = [item for item in cells if item.get("constraints")]
    if latches:
        steps = latches[0]["constraint_slews_ns"]
        if any(item["constraint_slews_ns"] != steps for item in latches):
            raise LibertyError("the latches' constraint tables have different indices")
        lines += [f'    lu_table_template ("constraint_{len(steps)}x{len(steps)}") {{',
                  '        variable_1 : related_pin_transition;',
                  '        variable_2 : constrained_pin_transition;',
                  f'        index_1 ("{_numbers(steps)}");',
                  f'        index_2 ("{_numbers(steps)}");',
                  '    }',
                  f'    lu_table_template ("pulse_{len(steps)}") {{',
                  '        variable_1 : related_pin_transition;',
                  f'        index_1 ("{_numbers(steps)}");',
                  '    }',
                  f'    power_lut_template ("energy_{len(slews)}") {{',
                  '        variable_1 : input_transition_time;',
                  f'        index_1 ("{_numbers(slews)}");',
                  '    }']
    for figures in sorted(cells, key=lambda item: item["cell"]):
        cell = Cell(figures["cell"])
        if (figures["slews_ns"], figures["loads_pf"]) != (slews, loads):
            raise LibertyError(f"{cell.name}: its tables have other indices than {first['cell']}'s")
        order = [pin for pin in cell.inputs + cell.outputs if pin in figures["leakage"][0]["state"]]
        states = sorted(figures["leakage"], key=lambda entry: [entry["state"][pin] for pin in order])
        mean = sum(entry["nw"] for entry in states) / len(states)
        lines += [f'    cell ("{cell.name}") {{', f"        area : {areas[cell.name]:.4f};",
                  f"        cell_leakage_power : {mean:.6g};"]
        for entry in states:
            levels = {pin: entry["state"][pin] for pin in order}
            lines += ["        leakage_power () {", f"            value : {entry['nw']:.6g};",
                      f'            when : "{when(levels)}";', "        }"]
        if cell.latch:
            lines += [f'        latch ("{cell.latch.state}", "{cell.latch.state_b}") {{',
                      f'            enable : "{cell.latch.enable}";', f'            data_in : "{cell.latch.data_in}";', "        }"]
        for pin, kind, bias in (("VGND", "primary_ground", "VNB"), ("VPWR", "primary_power", "VPB")):
            lines += [f'        pg_pin ("{pin}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{pin}";',
                      f'            related_bias_pin : "{bias}";', "        }"]
        for pin, kind in (("VNB", "pwell"), ("VPB", "nwell")):
            lines += [f'        pg_pin ("{pin}") {{', f'            pg_type : "{kind}";', f'            voltage_name : "{pin}";',
                      '            physical_connection : "device_layer";', "        }"]
        for pin in cell.inputs:
            load = figures["capacitance"][pin]
            lines += [f'        pin ("{pin}") {{', '            direction : "input";']
            if cell.latch:
                lines.append(f'            clock : "{"true" if pin == cell.latch.enable else "false"}";')
            lines += [f"            capacitance : {max(load['rise'], load['fall']):.6g};",
                      f"            rise_capacitance : {load['rise']:.6g};",
                      f"            fall_capacitance : {load['fall']:.6g};",
                      '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
            _constraints(lines, figures, pin)
            lines.append("        }")
        for output in cell.outputs:
            lines += [f'        pin ("{output}") {{', '            direction : "output";',
                      f'            function : "{cell.functions[output].text}";']
            if output in cell.three_state:
                load = figures["capacitance"][output]
                lines += [f'            three_state : "{cell.three_state[output].text}";',
                          f"            capacitance : {max(load['rise'], load['fall']):.6g};",
                          f"            rise_capacitance : {load['rise']:.6g};",
                          f"            fall_capacitance : {load['fall']:.6g};"]
            lines += [f"            max_capacitance : {loads[-1]:.6g};", f"            max_transition : {slews[-1]:.6g};",
                      '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
            for arc in figures["arcs"]:
                if arc["output"] != output:
                    continue
                lines += ["            timing () {", f'                related_pin : "{arc["pin"]}";',
                          f'                timing_sense : "{arc["sense"]}";', f'                timing_type : "{arc["timing_type"]}";']
                for edge in ("rise", "fall"):
                    tables = arc["tables"].get(edge)
                    if tables is None:
                        continue
                    if arc["timing_type"] == "three_state_disable":
                        _table(lines, 16, f"cell_{edge}", f"disable_{len(slews)}", slews, None,
                               [[row[0] for row in tables["delay"]]])
                        _scalar(lines, 16, f"{edge}_transition", 0.0)
                    else:
                        _table(lines, 16, f"cell_{edge}", f"delay_{size}", slews, loads, tables["delay"])
                        _table(lines, 16, f"{edge}_transition", f"delay_{size}", slews, loads, tables["slew"])
                lines.append("            }")
            for arc in figures["arcs"]:
                if arc["output"] != output or arc["timing_type"] == "three_state_disable":
                    continue
                lines += ["            internal_power () {", f'                related_pin : "{arc["pin"]}";']
                for edge in ("rise", "fall"):
                    tables = arc["tables"].get(edge)
                    if tables is not None:
                        _table(lines, 16, f"{edge}_power", f"energy_{size}", slews, loads, tables["energy"])
                lines.append("            }")
            lines.append("        }")
        lines.append("    }")
    lines.append("}")
    return "\n".join(lines) + "\n"
