"""Side-by-side bench: our cell and its kit counterpart, simulated together in ngspice."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from .build import BuildError, definition, root
from .characterise.logic import Function, FunctionError
from .config import ConfigError, Corner, corners as configured

SLEW_NS = 0.1
LOAD_FF = 5.0
START_NS = 0.5
WINDOW_NS = 4.0
TAIL_NS = 0.5
LATCH_CLOSE_NS = 0.5
LATCH_MOVE_NS = 1.0
LATCH_START_NS = 2.0
MAX_STEP_PS = 2
SETTLED = 0.02
OPTIONS = "gmin=1e-15 abstol=1e-15 reltol=1e-4"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
DEFAULT_CORNER = "tt_025C_1v80"

# ngspice lines that void a run
FAULTS = re.compile(r"^\s*(error|.*\baborted\b|.*timestep too small|.*singular matrix)", re.I)


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    pin: str
    output: str
    kind: str
    edge: str
    input_edge: str
    side: tuple

    def state(self):
        return " ".join(f"{pin}={value}" for pin, value in self.side)

    def arc(self):
        return (self.pin, self.output, self.kind, self.edge)


# logic expressions of cell.toml and Liberty

def expression(text, pins, where):
    """A Liberty-style function of cell.toml as a callable on a state, over the given pins only."""
    try:
        function = Function(text)
    except FunctionError as error:
        raise CompareError(f"{where}: {error}") from None
    unknown = [name for name in function.names if name not in pins]
    if unknown:
        raise CompareError(f"{where}: unknown pin {unknown[0]} in {text!r}")
    return lambda state: bool(function(state))


# what to simulate

def cases(inputs, output, function, enable):
    """Every edge of every arc: each side state and input edge that moves the output.

    An enable arc is an input edge that turns the output on; the output then starts at the
    rail opposite to the one it drives to. Edges that turn it off are not timed.
    """
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for values in product((0, 1), repeat=len(others)):
            side = tuple(zip(others, values))
            low, high = {**dict(side), pin: 0}, {**dict(side), pin: 1}
            on_low, on_high = enable(low), enable(high)
            if on_low and on_high:
                if function(low) == function(high):
                    continue
                for after, input_edge in ((high, "rise"), (low, "fall")):
                    edge = "rise" if function(after) else "fall"
                    found.append(Case(pin, output, "combinational", edge, input_edge, side))
            elif on_low != on_high:
                after = high if on_high else low
                edge = "rise" if function(after) else "fall"
                found.append(Case(pin, output, "enable", edge, "rise" if on_high else "fall", side))
    return found


def latch_cases(data, enable, output):
    """D through the open latch, then GATE rising over a stored opposite value with D already at the new one."""
    found = [Case(data, output, "combinational", edge, edge, ((enable, 1),)) for edge in ("rise", "fall")]
    found += [Case(enable, output, "rising_edge", edge, "rise", ((data, int(edge == "rise")),))
              for edge in ("rise", "fall")]
    return found


def latch_states(inputs, data, enable, output):
    """Every input state with each value the output can hold in it."""
    found = []
    for state in states_of(inputs):
        for stored in ([state[data]] if state[enable] else [0, 1]):
            found.append({**state, output: stored})
    return found


def slowest(measured):
    """Per arc and output edge, the case with the longest delay; ties keep the first."""
    picks = {}
    for case, figures in measured:
        key = case.arc()
        if key not in picks or figures["delay_ps"] > picks[key][1]["delay_ps"]:
            picks[key] = (case, figures)
    return picks


# inputs

def corners(project):
    try:
        return configured(project)
    except ConfigError as error:
        raise CompareError(str(error)) from error


def subckt(path, name, ports):
    """Check an extracted netlist; return its port order and its number of transistors."""
    if not path.is_file():
        raise CompareError(f"{path}: no such netlist; run signoff extract first")
    lines = path.read_text().splitlines()
    header, ends, elements, transistors = None, False, 0, 0
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if header is not None:
                raise CompareError(f"{path}:{number}: a second .subckt")
            header = fields[1:]
            continue
        if head == ".ends":
            ends = True
            continue
        if header is None or ends:
            raise CompareError(f"{path}:{number}: line outside the subckt: {line.strip()}")
        if head[0] in "xm" and len(fields) >= 6 and all("=" in field for field in fields[6:]):
            transistors += fields[5].startswith("sky130_fd_pr__")
        elif head[0] in "cr" and len(fields) == 4 and number_like(fields[3]):
            pass
        elif head[0] == "s" and len(fields) in (6, 7) or head == ".model" and len(fields) >= 3:
            pass
        else:
            raise CompareError(f"{path}:{number}: unreadable line: {line.strip()}")
        elements += 1
    if header is None or not ends:
        raise CompareError(f"{path}: no complete .subckt {name}")
    if header[0] != name:
        raise CompareError(f"{path}: subckt is {header[0]}, expected {name}")
    if sorted(header[1:]) != sorted(ports):
        raise CompareError(f"{path}: ports {' '.join(header[1:])}, expected {' '.join(ports)}")
    if elements == 0:
        raise CompareError(f"{path}: {name} is empty")
    return header[1:], transistors


def inner_nets(path, ports):
    """The nets of a checked netlist that are not ports, in order of first use."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "xXmMcCrRsS":
            continue
        count = 4 if fields[0][0] in "xXmMsS" else 2
        for net in fields[1:1 + count]:
            if net not in ports and net != "0":
                found.setdefault(net.lower())
    return list(found)


def number_like(text):
    return re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*", text) is not None


# the deck

def header(cells, corner, pdk, title):
    lines = [title, f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}"]
    lines += [f".include {netlist}" for _, netlist, _ in cells]
    return lines + [f".temp {corner.temp:g}", f".options {OPTIONS}", ""]


def instance(lines, prefix, cell, order, levels, vdd, inputs, output, loaded):
    """One copy of a cell with its own VPWR and VPB sources, so its supply charge reads alone."""
    nodes = {pin: f"{prefix}_{pin.lower()}" for pin in order}
    nodes["VGND"] = nodes["VNB"] = "0"
    for supply in ("VPWR", "VPB"):
        lines.append(f"v{prefix}_{supply.lower()} {nodes[supply]} 0 {vdd:g}")
    for pin in inputs:
        lines.append(f"v{prefix}_{pin.lower()} {nodes[pin]} 0 {levels[pin]}")
    if loaded:
        lines.append(f"c{prefix}_load {nodes[output]} 0 {LOAD_FF:g}f")
    lines.append(f"x{prefix} {' '.join(nodes[pin] for pin in order)} {cell}")
    return nodes


def deck(cells, timed, states, corner, inputs, output, pdk, latch=None, inner=None):
    """Every case and leakage state gets its own copy of the cell, so one op and one tran serve them all.

    A latch has no op of its own. Every copy starts transparent with GATE high and reaches its
    state in the tran, and the tran ends by reading every inner net of each leakage copy.
    """
    vdd = corner.vdd
    full_ns = SLEW_NS / 0.6
    start_ns = LATCH_START_NS if latch else START_NS
    end_ns = start_ns + WINDOW_NS
    stop_ns = end_ns + TAIL_NS
    lines = header(cells, corner, pdk, f"* side-by-side bench, {corner.name}, slew {SLEW_NS} ns, load {LOAD_FF} fF")
    printed, measures = [], []

    def steps(level, events):
        points = [f"0 {level:g}"]
        for time, new in events:
            points += [f"{time:g}n {level:g}", f"{time + full_ns:.6g}n {new:g}"]
            level = new
        return f"pwl({' '.join(points)})"

    # leakage states
    for tag, (cell, _, order) in zip("ok", cells):
        for index, state in enumerate(states):
            prefix = f"{tag}l{index}"
            levels = {pin: f"{vdd * state[pin]:g}" for pin in inputs}
            if latch:
                data, enable = latch
                stored = state[output]
                if not state[enable]:
                    levels[enable] = steps(vdd, [(LATCH_CLOSE_NS, 0)])
                if state[data] != stored:
                    levels[data] = steps(vdd * stored, [(LATCH_MOVE_NS, vdd * state[data])])
                measures.append(f"meas tran {prefix}_{output.lower()} find v({prefix}_{output.lower()}) at={stop_ns:g}n")
                measures += [f"meas tran {prefix}_n{number} find v(x{prefix}.{net}) at={stop_ns:g}n"
                             for number, net in enumerate(inner[cell])]
            else:
                printed += [f"i(v{prefix}_vpwr)", f"i(v{prefix}_vpb)"]
            instance(lines, prefix, cell, order, levels, vdd, inputs, output, False)

    # edges
    lines.append("")
    for tag, (cell, _, order) in zip("ok", cells):
        for index, case in enumerate(timed):
            prefix = f"{tag}t{index}"
            rising = case.input_edge == "rise"
            start, stop = (0.0, vdd) if rising else (vdd, 0.0)
            levels = {pin: f"{vdd * value:g}" for pin, value in case.side}
            levels[case.pin] = steps(start, [(start_ns, stop)])
            if case.kind == "rising_edge":
                # closed over the old value, D moves, then GATE opens
                data, enable = latch
                new = dict(case.side)[data]
                levels[enable] = steps(vdd, [(LATCH_CLOSE_NS, 0), (start_ns, vdd)])
                levels[data] = steps(vdd * (1 - new), [(LATCH_MOVE_NS, vdd * new)])
            nodes = instance(lines, prefix, cell, order, levels, vdd, inputs, output, True)
            out, into = f"v({nodes[output]})", f"v({nodes[case.pin]})"
            # a disabled output floats, so the initial op is told which rail it starts from
            if case.kind == "enable":
                lines.append(f".ic {out}={0 if case.edge == 'rise' else vdd:g}")
            first, last = (0.2, 0.8) if case.edge == "rise" else (0.8, 0.2)
            edge = case.edge
            measures += [
                f"meas tran {prefix}_delay trig {into} val={vdd / 2:g} {case.input_edge}=1 "
                f"targ {out} val={vdd / 2:g} {edge}=last",
                f"meas tran {prefix}_slew trig {out} val={vdd * first:g} {edge}=last "
                f"targ {out} val={vdd * last:g} {edge}=last",
                f"meas tran {prefix}_qpwr integ i(v{prefix}_vpwr) from={start_ns:g}n to={end_ns:g}n",
                f"meas tran {prefix}_qpb integ i(v{prefix}_vpb) from={start_ns:g}n to={end_ns:g}n",
                f"meas tran {prefix}_before find {out} at={start_ns:g}n",
                f"meas tran {prefix}_after find {out} at={end_ns:g}n",
            ]

    lines += ["", ".control", "set num_threads=1"]
    if not latch:
        lines.append("op")
    lines += [f"print {name}" for name in printed]
    lines.append(f"tran 1p {stop_ns:g}n 0 {MAX_STEP_PS:g}p")
    lines += measures
    lines += [f"print {measure.split()[2]}" for measure in measures]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cells, states, corner, inputs, output, pdk, inner, settled):
    """One op over every leakage copy of a latch, each of its nets set to where the tran left it.

    The supply current at the end of the tran is no leakage figure: stacked nets of a closed latch
    drift for microseconds, and their charging current swamps picoamperes. This op starts from the
    state the tran wrote, and the run fails if it leaves it.
    """
    vdd = corner.vdd
    lines = header(cells, corner, pdk, f"* latch leakage of the side-by-side bench, {corner.name}")
    printed = []
    for tag, (cell, _, order) in zip("ok", cells):
        for index, state in enumerate(states):
            prefix = f"{tag}l{index}"
            levels = {pin: f"{vdd * state[pin]:g}" for pin in inputs}
            nodes = instance(lines, prefix, cell, order, levels, vdd, inputs, output, False)
            probes = [f"v({nodes[output]})"] + [f"v(x{prefix}.{net})" for net in inner[cell]]
            lines += [f".nodeset {probe}={settled[probe]:.6g}" for probe in probes]
            printed += [f"i(v{prefix}_vpwr)", f"i(v{prefix}_vpb)"] + probes
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"print {name}" for name in printed]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, folder, name="deck", log_name="ngspice"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{log_name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError as error:
        raise CompareError("ngspice is not on PATH") from error
    log.write_text(result.stdout + result.stderr)
    faults = [line for line in (result.stdout + result.stderr).splitlines() if FAULTS.match(line)]
    if result.returncode != 0 or faults:
        shown = "\n".join(faults[:5]) or f"exit code {result.returncode}"
        raise CompareError(f"{path}: ngspice failed, see {log}:\n{shown}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values, log


# figures

def rounded(value):
    return float(f"{value:.6g}")


def getter(values, log):
    def get(name):
        if name not in values:
            raise CompareError(f"{log}: measurement {name} failed or is missing")
        return values[name]
    return get


def settled_nets(values, log, cells, states, corner, output, inner):
    """Where the tran left each leakage copy of a latch: {probe: volts}, its output checked."""
    get, vdd, found = getter(values, log), corner.vdd, {}
    for tag, (cell, _, _) in zip("ok", cells):
        for index, state in enumerate(states):
            prefix = f"{tag}l{index}"
            held = get(f"{prefix}_{output.lower()}")
            if abs(held - vdd * state[output]) > SETTLED * vdd:
                raise CompareError(f"{log}: {cell} {output} is at {held:.3g} V in leakage state {state_text(state)}")
            found[f"v({prefix}_{output.lower()})"] = held
            for number, net in enumerate(inner[cell]):
                found[f"v(x{prefix}.{net})"] = get(f"{prefix}_n{number}")
    return found


def latch_leakage(values, log, cells, states, corner, settled):
    """Leakage per copy from the op; a net the tran left at a rail must still be at it."""
    get, vdd, leakage = getter(values, log), corner.vdd, {}
    for tag, (cell, _, _) in zip("ok", cells):
        for index, state in enumerate(states):
            prefix = f"{tag}l{index}"
            for probe, volts in settled.items():
                if not probe.startswith((f"v({prefix}_", f"v(x{prefix}.")):
                    continue
                moved = abs(get(probe) - volts)
                at_rail = min(abs(volts), abs(vdd - volts)) < SETTLED * vdd
                if at_rail and moved > SETTLED * vdd:
                    raise CompareError(f"{log}: {cell} leaves leakage state {state_text(state)} in the op, "
                                       f"{probe} moves from {volts:.3g} V to {get(probe):.3g} V")
            leakage[cell, index] = -vdd * (get(f"i(v{prefix}_vpwr)") + get(f"i(v{prefix}_vpb)"))
    return leakage


def figures(values, log, cells, timed, states, corner, output, latch=None, leakage=None):
    """Leakage (from the op of the same deck unless given) and each case's delay, slew and energy."""
    vdd = corner.vdd
    get = getter(values, log)

    if leakage is None:
        leakage = {}
        for tag, (cell, _, _) in zip("ok", cells):
            for index, state in enumerate(states):
                current = get(f"i(v{tag}l{index}_vpwr)") + get(f"i(v{tag}l{index}_vpb)")
                leakage[cell, index] = -vdd * current

    measured = {cell: [] for cell, _, _ in cells}
    for tag, (cell, _, _) in zip("ok", cells):
        for index, case in enumerate(timed):
            prefix = f"{tag}t{index}"
            high = case.edge == "rise"
            before, after = get(f"{prefix}_before"), get(f"{prefix}_after")
            if abs(before - (0 if high else vdd)) > SETTLED * vdd:
                raise CompareError(f"{log}: {cell} {output} is at {before:.3g} V before the "
                                   f"{case.pin} edge with {case.state() or 'no side inputs'}")
            if abs(after - (vdd if high else 0)) > SETTLED * vdd:
                raise CompareError(f"{log}: {cell} {output} is at {after:.3g} V at the end of the "
                                   f"window after the {case.pin} edge with {case.state() or 'no side inputs'}")
            # energy: supply charge over the window, less leakage and the load's share
            final = {**dict(case.side), case.pin: int(case.input_edge == "rise")}
            if latch:
                final[output] = int(high)
            charge = -(get(f"{prefix}_qpwr") + get(f"{prefix}_qpb"))
            energy = vdd * charge - leakage[cell, states.index(final)] * WINDOW_NS * 1e-9
            if high:
                energy -= LOAD_FF * 1e-15 * vdd ** 2
            measured[cell].append((case, {
                "delay_ps": rounded(get(f"{prefix}_delay") * 1e12),
                "slew_ps": rounded(get(f"{prefix}_slew") * 1e12),
                "energy_fj": rounded(energy * 1e15),
            }))
    return leakage, measured


def states_of(inputs):
    return [dict(zip(inputs, values)) for values in product((0, 1), repeat=len(inputs))]


def state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


def command(cell, corner, netlist=None):
    text = f"python -m mosaic_warden.compare {cell} --corner {corner}"
    return text + f" --netlist {netlist}" if netlist else text


def definition_in(project, cell):
    """The cell definition of another project root than the working one."""
    old = os.environ.get("MOSAIC_ROOT")
    os.environ["MOSAIC_ROOT"] = str(project)
    try:
        return definition(cell)
    except BuildError as error:
        raise CompareError(str(error)) from error
    finally:
        if old is None:
            os.environ.pop("MOSAIC_ROOT")
        else:
            os.environ["MOSAIC_ROOT"] = old


def latch_pins(latch, inputs, output, table, where):
    """(data pin, enable pin) of a cell.toml [latch] table that the bench can drive."""
    try:
        state, pins = latch["state"], (latch["data_in"], latch["enable"])
    except (KeyError, TypeError) as error:
        raise CompareError(f"{where}: the [latch] table has no {error}") from None
    if sorted(pins) != sorted(inputs):
        raise CompareError(f"{where}: the bench drives a latch with inputs data_in and enable only, "
                           f"found {' '.join(inputs)}")
    if table.get("function") != state[0]:
        raise CompareError(f"{where}: outputs.{output}.function must be the stored state {state[0]}")
    return pins


def named_path(path, project):
    """A path as the result names it: inside the project relative to it, else absolute."""
    path = Path(os.path.abspath(path))
    try:
        return str(path.relative_to(os.path.abspath(project)))
    except ValueError:
        return str(path)


def run(cell, corner_name=DEFAULT_CORNER, project=None, out=None, netlist=None):
    """The bench for one cell; netlist stands in for our extracted netlist (the schematic, say)."""
    project = Path(project or root())
    data = definition_in(project, cell)
    where = project / "cells" / cell / "cell.toml"

    known = corners(project)
    if corner_name not in known:
        raise CompareError(f"no corner {corner_name} in signoff/mosaic.toml (known: {', '.join(known)})")
    corner = known[corner_name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CompareError("PDK_ROOT is not set")

    # pins and function
    inputs = [pin for pin, direction in data["pins"].items() if direction == "input"]
    outputs = [pin for pin, direction in data["pins"].items() if direction == "output"]
    if len(outputs) != 1:
        raise CompareError(f"{where}: the bench handles one output, found {len(outputs)}")
    output = outputs[0]
    table = data.get("outputs", {}).get(output, {})
    if "function" not in table:
        raise CompareError(f"{where}: no outputs.{output}.function")
    if "latch" in data:
        latch = latch_pins(data["latch"], inputs, output, table, where)
        timed = latch_cases(*latch, output)
        states = latch_states(inputs, *latch, output)
    else:
        latch = None
        function = expression(table["function"], inputs, where)
        disabled = expression(table["three_state"], inputs, where) if "three_state" in table else None
        enable = (lambda state: not disabled(state)) if disabled else (lambda state: True)
        timed = cases(inputs, output, function, enable)
        if not timed:
            raise CompareError(f"{where}: the function of {output} has no arc")
        states = states_of(inputs)

    # netlists
    ports = list(data["pins"]) + list(SUPPLIES)
    cells, devices, paths = [], {}, {}
    for name in (cell, data["counterpart"]):
        path, paths[name] = project / "build" / "extracted" / f"{name}.spice", f"build/extracted/{name}.spice"
        if name == cell and netlist is not None:
            path = Path(netlist)
            paths[name] = named_path(path, project)
        order, devices[name] = subckt(path, name, ports)
        cells.append((name, path.resolve(), order))

    folder = Path(out or project / "build" / "compare") / "run" / f"{cell}__{corner.name}"
    if latch:
        inner = {name: inner_nets(path, ports) for name, path, _ in cells}
        values, log = simulate(deck(cells, timed, states, corner, inputs, output, pdk, latch, inner), folder)
        settled = settled_nets(values, log, cells, states, corner, output, inner)
        held, held_log = simulate(leakage_deck(cells, states, corner, inputs, output, pdk, inner, settled),
                                  folder, "leakage", "leakage")
        leakage = latch_leakage(held, held_log, cells, states, corner, settled)
    else:
        values, log = simulate(deck(cells, timed, states, corner, inputs, output, pdk), folder)
        leakage = None
    leakage, measured = figures(values, log, cells, timed, states, corner, output, latch, leakage)

    # result
    names = [name for name, _, _ in cells]
    picks = {name: slowest(measured[name]) for name in names}
    arcs = []
    for key in dict.fromkeys(case.arc() for case in timed):
        pin, _, kind, edge = key
        row = {"pin": pin, "output": output, "kind": kind, "edge": edge}
        for name in names:
            case, values_of = picks[name][key]
            row[name] = {**values_of, "state": case.state(), "input_edge": case.input_edge}
        row["cases"] = [
            {"state": case.state(), "input_edge": case.input_edge,
             **{name: dict(measured[name])[case] for name in names}}
            for case in timed if case.arc() == key
        ]
        arcs.append(row)
    return {
        "generated_by": command(cell, corner.name, None if netlist is None else paths[cell]),
        "cell": cell,
        "counterpart": data["counterpart"],
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "slew_ns": SLEW_NS,
        "load_ff": LOAD_FF,
        "window_ns": WINDOW_NS,
        "options": OPTIONS,
        "netlists": paths,
        "devices": devices,
        "arcs": arcs,
        "leakage": [
            {"state": state_text(state),
             **{name: rounded(leakage[name, index] * 1e12) for name in names}}
            for index, state in enumerate(states)
        ],
    }


# output

def table(result):
    ours, kit = result["cell"], result["counterpart"]
    corner = result["corner"]["name"]
    lines = [f"# Generated by `{result['generated_by']}`",
             f"{ours} beside {kit}, {corner}, input slew {result['slew_ns']:g} ns, "
             f"load {result['load_ff']:g} fF",
             "",
             f"{'arc':<22}{'figure':<12}{ours:>14}{kit:>26}"]
    for row in result["arcs"]:
        label = f"{row['pin']} -> {row['output']} {row['edge']}"
        if row["kind"] == "enable":
            label += " (en)"
        for key, unit in (("delay_ps", "delay ps"), ("slew_ps", "slew ps"), ("energy_fj", "energy fJ")):
            lines.append(f"{label:<22}{unit:<12}{row[ours][key]:>14.4g}{row[kit][key]:>26.4g}")
        lines.append(f"{'':<22}{'state':<12}{row[ours]['state']:>14}{row[kit]['state']:>26}")
    lines += ["", f"{'leakage state':<22}{'pW':<12}{ours:>14}{kit:>26}"]
    for row in result["leakage"]:
        lines.append(f"{row['state']:<22}{'':<12}{row[ours]:>14.4g}{row[kit]:>26.4g}")
    return "\n".join(lines) + "\n"


def write(result, folder):
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"{result['cell']}__{result['corner']['name']}"
    first = json.dumps({"generated_by": result["generated_by"]})[:-1]
    rest = json.dumps({key: value for key, value in result.items() if key != "generated_by"}, indent=1)
    # the first line names the command, so the rest is dumped without its opening brace
    text = first + ",\n" + rest[2:] + "\n"
    (folder / f"{stem}.json").write_text(text)
    (folder / f"{stem}.txt").write_text(table(result))
    return folder / f"{stem}.json", folder / f"{stem}.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mosaic_warden.compare",
                                     description="our cell beside its kit counterpart in one ngspice run")
    parser.add_argument("cell")
    parser.add_argument("--corner", default=DEFAULT_CORNER)
    parser.add_argument("--netlist", help="our netlist instead of build/extracted/CELL.spice, e.g. the schematic")
    parser.add_argument("--out", help="folder of the result, default build/compare")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    began = time.monotonic()
    out = Path(args.out) if args.out else root() / "build" / "compare"
    try:
        result = run(args.cell, args.corner, out=out, netlist=args.netlist)
        paths = write(result, out)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(paths[1].read_text())
    print(f"wrote {paths[0]} and {paths[1]} in {time.monotonic() - began:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
