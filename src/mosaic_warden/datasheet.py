"""One-page datasheet of a cell: function, pins, layout picture, size and the side-by-side table."""

import argparse
import json
import math
import os
import struct
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

from .build import root
from .characterise.latch import GLITCH, PUSH_OUT
from .characterise.liberty import LibertyError, parse
from .compare import CompareError, definition_in
from .devices import DeviceError, groups

CORNER = "tt_025C_1v80"
OUR_LIBRARY = f"mosaic_warden__{CORNER}"
KIT_LIBRARY = f"sky130_fd_sc_hd__{CORNER}"
PICTURE = "layout.png"
PICTURE_WIDTH = 800
CAPACITANCE_UNITS = {"pf": 1000.0, "ff": 1.0}
TIME_UNITS = {"1ns": 1000.0, "1ps": 1.0}
FIGURES = ("delay_ps", "slew_ps", "energy_fj")
CONSTRAINT_SLEW_NS = 0.01


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Neighbour:
    """Another cell of ours that the sheet stands beside, with its own bench result and Liberty entry."""
    name: str
    result: dict
    liberty: tuple
    groups: object = None
    schematic: str = ""
    constraints: dict = None


def command(cell):
    return f"python -m mosaic_warden.datasheet {cell}"


def sig3(value):
    """Three significant figures, written without an exponent; below 0.001 (fJ, pW, ps) is 0."""
    if abs(value) < 1e-3:
        return "0"
    decimals = 2 - math.floor(math.log10(abs(value)))
    text = f"{round(value, decimals):.{max(decimals, 0)}f}"
    # rounding can carry into a new digit (99.96 to 100.0)
    if decimals > 0 and len(text.lstrip("-").replace(".", "").lstrip("0")) > 3:
        return sig3(float(text))
    return text


def area_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


# inputs

def liberty_cell(path, cell):
    """(area, {pin: (direction, capacitance in fF)}, the cell's group, ps per time unit)."""
    try:
        library = parse(path)
    except LibertyError as error:
        raise DatasheetError(str(error)) from error
    try:
        group = library.one("cell", cell)
    except LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from error
    unit = library.attrs.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or unit[1].lower() not in CAPACITANCE_UNITS:
        raise DatasheetError(f"{path}: no capacitive_load_unit in pf or ff")
    try:
        scale = float(unit[0]) * CAPACITANCE_UNITS[unit[1].lower()]
        area = float(group.attrs["area"])
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: cell {cell} has no readable area") from error
    pins = {}
    for pin in group.all("pin"):
        if not pin.args:
            raise DatasheetError(f"{path}: cell {cell} has a pin without a name")
        text = pin.attrs.get("capacitance")
        try:
            pins[pin.args[0]] = (pin.attrs.get("direction"), None if text is None else float(text) * scale)
        except ValueError as error:
            raise DatasheetError(f"{path}: pin {pin.args[0]} of {cell} has capacitance {text!r}") from error
    return area, pins, group, TIME_UNITS.get(str(library.attrs.get("time_unit")).replace(" ", "").lower())


def constraints(path, liberty, cell, latch):
    """Setup and hold of D's rise and fall and the high GATE pulse, in ps, at the first table point.

    Every table must start at CONSTRAINT_SLEW_NS on each of its axes.
    """
    _, _, group, scale = liberty
    data, enable = latch["data_in"], latch["enable"]
    if scale is None:
        raise DatasheetError(f"{path}: no time_unit of 1ns or 1ps")

    def timing(pin, kind):
        try:
            found = [entry for entry in group.one("pin", pin).all("timing")
                     if entry.attrs.get("timing_type") == kind and entry.attrs.get("related_pin") == enable]
        except LibertyError as error:
            raise DatasheetError(f"{path}: {error}") from error
        if len(found) != 1:
            raise DatasheetError(f"{path}: pin {pin} of {cell} has {len(found)} {kind} timing groups on {enable}")
        return found[0]

    def first(entry, name, what):
        try:
            table = entry.one(name)
            values = table.numbers("values")
            indices = [table.numbers(key)[0] for key in ("index_1", "index_2") if key in table.attrs]
            point = values[0][0]
        except (LibertyError, KeyError, IndexError, ValueError) as error:
            raise DatasheetError(f"{path}: {what} of {cell} has no readable {name} table") from error
        if not indices or any(abs(axis[0] - CONSTRAINT_SLEW_NS) > 1e-9 for axis in indices):
            raise DatasheetError(f"{path}: the {name} table of {what} of {cell} "
                                 f"does not start at {CONSTRAINT_SLEW_NS:g} ns")
        return point * scale

    found = {}
    for kind, label in (("setup_falling", "Setup"), ("hold_falling", "Hold")):
        entry = timing(data, kind)
        for edge in ("rise", "fall"):
            found[f"{label}, {data} {edge}"] = first(entry, f"{edge}_constraint", f"{kind} of {data}")
    found[f"{enable} pulse width"] = first(timing(enable, "min_pulse_width"), "rise_constraint",
                                           f"min_pulse_width of {enable}")
    return found


def bench(path, cell, counterpart):
    if not path.is_file():
        raise DatasheetError(f"{path}: no side-by-side result; run python -m mosaic_warden.compare {cell}")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error

    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool)

    try:
        if result["cell"] != cell or result["counterpart"] != counterpart:
            raise DatasheetError(f"{path}: holds {result['cell']} beside {result['counterpart']}, "
                                 f"expected {cell} beside {counterpart}")
        if result["corner"]["name"] != CORNER:
            raise DatasheetError(f"{path}: corner {result['corner']['name']}, expected {CORNER}")
        sound = all(number(result[key]) for key in ("slew_ns", "load_ff", "window_ns"))
        sound &= all(isinstance(result["devices"][name], int) for name in (cell, counterpart))
        sound &= isinstance(result["netlists"][cell], str)
        sound &= bool(result["arcs"]) and bool(result["leakage"])
        for row in result["arcs"]:
            sound &= all(isinstance(row[key], str) for key in ("pin", "output", "kind", "edge"))
            for name in (cell, counterpart):
                sound &= all(number(row[name][key]) for key in FIGURES)
                sound &= isinstance(row[name]["state"], str)
        for row in result["leakage"]:
            sound &= isinstance(row["state"], str) and number(row[cell]) and number(row[counterpart])
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a side-by-side result, no {error}") from error
    if not sound:
        raise DatasheetError(f"{path}: not a side-by-side result, a figure is not a number")
    return result


# the layout picture

def render(gds, out, lyp, note):
    import klayout.lay as lay

    if not gds.is_file():
        raise DatasheetError(f"{gds}: no GDS; run make views")
    if not lyp.is_file():
        raise DatasheetError(f"{lyp}: no KLayout layer properties")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: KLayout cannot read it ({error})") from error
    view.load_layer_props(str(lyp))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise DatasheetError(f"{gds}: the top cell is empty")
    box = box.enlarged(0.1, 0.1)
    height = round(PICTURE_WIDTH * box.height() / box.width())
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), PICTURE_WIDTH, height, 0, 0, 0, box, False)

    # a tEXt chunk after IHDR names the command, as the first line of a text file would
    image = out.read_bytes()
    if image[:8] != b"\x89PNG\r\n\x1a\n" or image[12:16] != b"IHDR":
        raise DatasheetError(f"{out}: KLayout wrote no PNG")
    body = b"tEXt" + b"Comment\0" + note.encode()
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    out.write_bytes(image[:33] + chunk + image[33:])
    return out


# worse figures

def worse(rows, noun, among, unit, more, by):
    """One sentence on the rows where ours is worse: (label, ours, kit) with figures as printed."""
    bad = [(label, ours, kit) for label, ours, kit in rows if float(ours) > float(kit)]
    if not bad:
        return f"No {noun} of ours is {more} than the kit's."
    if by == "ratio" and all(float(kit) > 0 for _, _, kit in bad):
        label, ours, kit = max(bad, key=lambda row: float(row[1]) / float(row[2]))
        ratio = float(ours) / float(kit)
        margin = f"{round(100 * (ratio - 1))}%" if ratio < 2 else f"{sig3(ratio)} times"
    else:
        label, ours, kit = max(bad, key=lambda row: float(row[1]) - float(row[2]))
        margin = f"{sig3(float(ours) - float(kit))} {unit}"
    count = f"all {len(rows)}" if len(bad) == len(rows) else f"{len(bad)} of {len(rows)}"
    return (f"Our {noun} is {more} than the kit's {among.format(count)}, by up to "
            f"{margin} ({label}: {ours} {unit} against {kit} {unit}).")


def pulse(ours, kit, enable):
    if float(ours) > float(kit):
        return f"Our {enable} pulse width is longer than the kit's, {ours} ps against {kit} ps."
    return f"Our {enable} pulse width is no longer than the kit's."


def larger(ours, kit):
    if float(ours) > float(kit):
        return f"Our cell is larger than the kit's, {ours} um2 against {kit} um2."
    return "Our cell is no larger than the kit's."


# the page

def arc_label(row):
    label = f"{row['pin']} → {row['output']} {row['edge']}"
    return label + " (enable)" if row["kind"] == "enable" else label


def bench_command(cell, result):
    """The command that made a bench result, and whether it ran on the extracted netlist."""
    netlist = result["netlists"][cell]
    extracted = netlist == f"build/extracted/{cell}.spice"
    return f"python -m mosaic_warden.compare {cell}" + ("" if extracted else f" --netlist {netlist}"), extracted


def beside(other, key, label, path):
    """The row of another cell's bench result that matches ours by key, or a failure naming its file."""
    for row in other.result[label]:
        if all(row[name] == value for name, value in key.items()):
            return row
    raise DatasheetError(f"{path}: no {label} row {' '.join(str(value) for value in key.values())} for {other.name}")


def page(cell, data, ours, kit, result, latch=None, others=(), paths=None):
    """The sheet as Markdown; latch is (device groups, schematic path, our and the kit's constraints), and others
    the cells of ours it also stands beside, with paths {name: their bench result's file}."""
    counterpart = data["counterpart"]
    our_area, our_pins = ours[:2]
    kit_area, kit_pins = kit[:2]
    paths = paths or {}
    netlist = result["netlists"][cell]
    our_command, extracted = bench_command(cell, result)
    run = (f"side-by-side bench, `{our_command}`, {CORNER}, "
           f"slew {result['slew_ns']:g} ns, load {result['load_ff']:g} fF")
    lines = [f"<!-- Generated by `{command(cell)}` -->", f"# {cell}", ""]

    # function
    outputs = data.get("outputs", {})
    if latch:
        table = data["latch"]
        output = next(pin for pin, entry in outputs.items() if entry.get("function") == table["state"][0])
        logic = (f"{output} follows {table['data_in']} while {table['enable']} is high and holds while "
                 f"{table['enable']} is low")
        lines += [f"{cell} is a {data['function']}. {logic}. "
                  f"It stands in for `{counterpart}` in a {data['site']} row.", ""]
    else:
        logic = [f"{pin} = {table['function']}" for pin, table in outputs.items() if "function" in table]
        logic += [f"{pin} at high impedance while {table['three_state']} is true"
                  for pin, table in outputs.items() if "three_state" in table]
        lines += [f"{cell} is a {data['function']}. Its logic is {', with '.join(logic)}. "
                  f"It stands in for `{counterpart}` in a {data['site']} row.", ""]
    lines += [f"![Layout of {cell}]({PICTURE})", "",
              f"The picture is `build/gds/{cell}.gds` as KLayout draws it with the sky130A layer "
              "properties.", ""]

    # pins
    lines += ["## Pins", "", "| Pin | Direction | Capacitance (fF) | Kit capacitance (fF) |"
              + "".join(f" {other.name} (fF) |" for other in others),
              "|---|---|---|---|" + "---|" * len(others)]
    capacitances = []
    for pin, direction in data["pins"].items():
        pair = [our_pins[pin][1], kit_pins.get(pin, (None, None))[1]]
        pair = ["" if value is None else sig3(value) for value in pair]
        if all(pair):
            capacitances.append((pin, *pair))
        theirs = [other.liberty[1].get(pin, (None, None))[1] for other in others]
        theirs = "".join(f" {'' if value is None else sig3(value)} |" for value in theirs)
        lines.append(f"| {pin} | {direction} | {pair[0]} | {pair[1]} |{theirs}")
    named = ", ".join(other.name for other in others)
    lines += ["", f"Our capacitances are those of our Liberty at {CORNER} (library {OUR_LIBRARY}"
              + (f", where {named} {'is' if len(others) == 1 else 'are'} read too" if others else "")
              + f"), and the kit's those of its own Liberty ({KIT_LIBRARY}), which was characterised by the "
              "kit's makers and not by our bench. VPWR, VGND, VPB and VNB are the supply and body "
              "pins, as in the kit.", ""]

    # size
    devices = result["devices"]
    lines += ["## Size", "", f"| | {cell} | {counterpart} |" + "".join(f" {other.name} |" for other in others),
              "|---|---|---|" + "---|" * len(others),
              f"| Area (um2) | {area_text(our_area)} | {area_text(kit_area)} |"
              + "".join(f" {area_text(other.liberty[0])} |" for other in others),
              f"| Transistors | {devices[cell]} | {devices[counterpart]} |"
              + "".join(f" {other.result['devices'][other.name]} |" for other in others), ""]
    if extracted:
        lines += [f"The areas are the `area` of each cell in its library at {CORNER} ({OUR_LIBRARY} and "
                  f"{KIT_LIBRARY}). The transistors are counted in the netlists of "
                  f"`signoff extract signoff/mosaic.toml {cell} {counterpart}`.", ""]
    else:
        lines += [f"The areas are the `area` of each cell in its library at {CORNER} ({OUR_LIBRARY} and "
                  f"{KIT_LIBRARY}). Our transistors are counted in `{netlist}`, the netlist the bench ran "
                  f"on in place of an extracted one, and the kit's in the netlist of "
                  f"`signoff extract signoff/mosaic.toml {counterpart}`.", ""]
    for other in others:
        their_command, on_extracted = bench_command(other.name, other.result)
        counted = ("in its extracted netlist" if on_extracted
                   else f"in `{other.result['netlists'][other.name]}`, the netlist its bench ran on")
        lines += [f"The area of {other.name} is its `area` in {OUR_LIBRARY}, and its transistors are counted "
                  f"{counted} (`{their_command}`).", ""]
    if latch:
        found, schematic = latch[:2]
        counts = found.counts()
        if others:
            theirs = [other.groups.counts() for other in others]
            lines += [f"| Group | {cell} |" + "".join(f" {other.name} |" for other in others),
                      "|---|---|" + "---|" * len(others)]
            lines += [f"| {label} | {counts[key]} |" + "".join(f" {entry[key]} |" for entry in theirs)
                      for key, label in (("core", "Core"), ("gating", "Gating"), ("periphery", "Periphery"))]
            lines.append("")
        else:
            lines += ["| Group | Transistors |", "|---|---|",
                      f"| Core | {counts['core']} |", f"| Gating | {counts['gating']} |",
                      f"| Periphery | {counts['periphery']} |", ""]
        elsewhere = "".join(f", and those of {other.name} in `{other.schematic}`, which holds "
                            f"{sum(other.groups.counts().values())}" for other in others)
        lines += [f"The groups are counted in the schematic `{schematic}`, which holds "
                  f"{sum(counts.values())} transistors{elsewhere}. The core is every transistor of a cross-coupled "
                  f"element (gate on one storage node, channel on another) and of the transmission gates "
                  f"that write the storage nodes. The gating devices are the footers and headers between a "
                  f"core transistor and a rail, which cut the holding devices off while the latch is "
                  f"transparent. The periphery is the rest: the stages at the pins and the phase "
                  f"inverters.", ""]

    # side by side
    window = result["window_ns"]
    both = "Both extracted netlists are" if extracted else "Both netlists are"
    same = "the same ngspice runs" if latch else "the same ngspice run"
    lines += ["## Beside the kit cell", "",
              f"Every figure in this section comes from the {run}. {both} "
              f"simulated in {same} with the same straight input ramp and load. Delay is "
              "taken from input 50% to output 50%, and slew is the output's 20% to 80% time. Each arc "
              "is timed in the side state that is slowest for that cell, given in the table. The "
              "inputs are ideal ramps, so an input's capacitance does not slow the cell's own arcs "
              "here. It slows the cell that drives it.", ""]
    for other in others:
        their_command, _ = bench_command(other.name, other.result)
        lines += [f"The {other.name} columns are that cell's own figures from its own run of the bench, "
                  f"`{their_command}`, at the same corner, slew, load and window. They were not simulated in the "
                  f"same ngspice run as ours.", ""]
    if latch:
        data_pin, enable = table["data_in"], table["enable"]
        lines += [f"Every copy of a latch in the run starts transparent, with {enable} high. The "
                  f"{data_pin} arcs are timed with {enable} high. A {enable} arc closes the latch over "
                  f"the old value, moves {data_pin} to the new one, and is timed from {enable}'s rising "
                  f"edge. Leakage is given for each input state with every value {output} can hold in it. "
                  f"Each copy reaches that state in the transient, and its leakage is then solved at the "
                  f"operating point that starts from there.", ""]
    headers = []
    for label, unit in (("Delay", "ps"), ("Slew", "ps"), ("Energy", "fJ")):
        headers += [f"{label} ({unit})", f"Kit {label.lower()} ({unit})"]
        headers += [f"{other.name} {label.lower()} ({unit})" for other in others]
    lines += [f"Energy is what VPWR and VPB deliver in the {window:g} ns from the start of the input "
              "ramp, less the leakage of the final state and, on a rising output, the load's C x VDD^2. "
              "The input source's energy is not counted. Where an input drives an inner node through "
              "a pass gate, that charge is not in the figure, and an energy can be negative.", "",
              "| Arc | Side state | " + " | ".join(headers) + " |", "|---|---|" + "---|" * len(headers)]
    timing = {key: [] for key in FIGURES}
    for row in result["arcs"]:
        label = arc_label(row)
        state = row[cell]["state"]
        if row[counterpart]["state"] != state:
            state += f" (kit: {row[counterpart]['state']})"
        arc = {key: row[key] for key in ("pin", "output", "kind", "edge")}
        matched = [beside(other, arc, "arcs", paths.get(other.name)) for other in others]
        for other, their in zip(others, matched):
            if their[other.name]["state"] != row[cell]["state"]:
                state += f" ({other.name}: {their[other.name]['state']})"
        cells = []
        for key in timing:
            pair = sig3(row[cell][key]), sig3(row[counterpart][key])
            timing[key].append((label, *pair))
            cells += [*pair, *(sig3(their[other.name][key]) for other, their in zip(others, matched))]
        lines.append(f"| {label} | {state or '–'} | {' | '.join(cells)} |")
    lines += ["", f"| {'State' if latch else 'Inputs'} | Leakage (pW) | Kit leakage (pW) |"
              + "".join(f" {other.name} leakage (pW) |" for other in others),
              "|---|---|---|" + "---|" * len(others)]
    leakage = []
    for row in result["leakage"]:
        pair = sig3(row[cell]), sig3(row[counterpart])
        leakage.append((row["state"], *pair))
        theirs = [beside(other, {"state": row["state"]}, "leakage", paths.get(other.name))[other.name]
                  for other in others]
        theirs = "".join(f" {sig3(value)} |" for value in theirs)
        lines.append(f"| {row['state']} | {pair[0]} | {pair[1]} |{theirs}")

    # constraints
    if latch:
        ours_at, kit_at = latch[2:]
        lines += ["", "## Timing constraints", "",
                  "| Constraint | Ours (ps) | Kit (ps) |" + "".join(f" {other.name} (ps) |" for other in others),
                  "|---|---|---|" + "---|" * len(others)]
        limits = []
        for label in ours_at:
            pair = sig3(ours_at[label]), sig3(kit_at[label])
            limits.append((label, *pair))
            theirs = "".join(f" {sig3(other.constraints[label])} |" for other in others)
            lines.append(f"| {label} | {pair[0]} | {pair[1]} |{theirs}")
        files = (f"Both columns come from the Liberty files at {CORNER} ({OUR_LIBRARY} and {KIT_LIBRARY})"
                 if not others else
                 f"The columns come from the Liberty files at {CORNER} ({OUR_LIBRARY}, which holds {named} too, "
                 f"and {KIT_LIBRARY})")
        lines += ["", f"{files}, read at a {enable} slew of {CONSTRAINT_SLEW_NS:g} ns and, for setup "
                  f"and hold, a {data_pin} slew of {CONSTRAINT_SLEW_NS:g} ns. Setup and hold are taken "
                  f"against {enable}'s falling edge, "
                  f"and the pulse width is the shortest high pulse on {enable} that still writes. Our "
                  f"characteriser puts setup and pulse width where the delay to {output} has grown by "
                  f"{PUSH_OUT:.0%}, and hold where the stored {output} moves by {GLITCH:.0%} of VDD. In both, "
                  f"every storage node must also sit within {GLITCH:.0%} of VDD of its level at the end of the "
                  f"run, as *Characterisation* (Latches) defines it. The kit's figures come from its makers' "
                  f"characterisation."]

    # where ours is worse
    sources = "the capacitances and constraints" if latch else "the capacitances"
    lines += ["", "## Where ours is worse", "",
              f"Figures are compared as printed above: {sources} from the two Liberty files, "
              f"and the rest from the {run}.", "",
              "- " + worse(capacitances, "pin capacitance", "on {} pins", "fF", "higher", "ratio"),
              "- " + worse(timing["delay_ps"], "delay", "on {} arc edges", "ps", "longer", "ratio"),
              "- " + worse(timing["slew_ps"], "output slew", "on {} arc edges", "ps", "longer", "ratio"),
              "- " + worse(timing["energy_fj"], "energy", "on {} arc edges", "fJ", "higher", "difference"),
              "- " + worse(leakage, "leakage", "in {} states" if latch else "in {} input states", "pW",
                           "higher", "ratio")]
    if latch:
        lines += ["- " + worse([row for row in limits if row[0].startswith("Setup")], "setup time",
                               "for {} edges of " + data_pin, "ps", "longer", "difference"),
                  "- " + worse([row for row in limits if row[0].startswith("Hold")], "hold time",
                               "for {} edges of " + data_pin, "ps", "longer", "difference"),
                  "- " + pulse(*limits[-1][1:], enable)]
    lines += ["- " + larger(area_text(our_area), area_text(kit_area)), ""]
    return "\n".join(lines)


def latch_table(data, where):
    """The [latch] table of cell.toml, checked against its pins and outputs."""
    table = data["latch"]
    try:
        state, pins = table["state"], (table["data_in"], table["enable"])
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{where}: the [latch] table has no {error}") from None
    if any(data["pins"].get(pin) != "input" for pin in pins):
        raise DatasheetError(f"{where}: data_in and enable of [latch] must be input pins")
    outputs = [pin for pin, entry in data.get("outputs", {}).items() if entry.get("function") == state[0]]
    if len(outputs) != 1:
        raise DatasheetError(f"{where}: no output whose function is the stored state {state[0]}")
    return table


def compared(data, where):
    """The cells of ours that cell.toml names in compare_with, in its order."""
    names = data.get("compare_with", [])
    if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
        raise DatasheetError(f"{where}: compare_with must be a list of cell names")
    if data["name"] in names:
        raise DatasheetError(f"{where}: compare_with names {data['name']} itself")
    twice = [name for name in names if names.count(name) > 1]
    if twice:
        raise DatasheetError(f"{where}: compare_with names {twice[0]} twice")
    return names


def neighbour(project, name, liberty, latch):
    """Another cell of ours from its own bench result and our Liberty; a latch sheet needs a latch beside it."""
    try:
        data = definition_in(project, name)
    except CompareError as error:
        raise DatasheetError(str(error)) from error
    path = project / "build" / "compare" / f"{name}__{CORNER}.json"
    result = bench(path, name, data["counterpart"])
    entry = liberty_cell(liberty, name)
    if latch is None:
        return Neighbour(name, result, entry), path
    if "latch" not in data:
        raise DatasheetError(f"{project / 'cells' / name / 'cell.toml'}: {name} is no latch, so it cannot stand "
                             f"beside one")
    table, found, schematic = latch_groups(project, name, data)
    return Neighbour(name, result, entry, found, schematic, constraints(liberty, entry, name, table)), path


def latch_groups(project, name, data):
    """A latch's table from its definition, and its device groups counted in its schematic."""
    table = latch_table(data, project / "cells" / name / "cell.toml")
    schematic = f"cells/{name}/{name}.cdl"
    try:
        found = groups(project / schematic, data)
    except DeviceError as error:
        raise DatasheetError(str(error)) from error
    return table, found, schematic


def write(cell, project=None, liberty=None, kit_liberty=None, out=None, bench_path=None):
    project = Path(project or root())
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise DatasheetError("PDK_ROOT is not set")
    try:
        data = definition_in(project, cell)
    except CompareError as error:
        raise DatasheetError(str(error)) from error
    counterpart = data["counterpart"]
    liberty = Path(liberty or project / "build" / "lib" / f"{OUR_LIBRARY}.lib")
    kit_liberty = Path(kit_liberty or Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
                       / f"{KIT_LIBRARY}.lib")
    out = Path(out or project / "build" / "datasheets" / cell)

    result = bench(Path(bench_path or project / "build" / "compare" / f"{cell}__{CORNER}.json"), cell, counterpart)
    ours = liberty_cell(liberty, cell)
    for pin, direction in data["pins"].items():
        if pin not in ours[1]:
            raise DatasheetError(f"{liberty}: no pin {pin} in {cell}")
        if ours[1][pin][1] is None and direction == "input":
            raise DatasheetError(f"{liberty}: input {pin} of {cell} has no capacitance")
    kit = liberty_cell(kit_liberty, counterpart)
    latch = None
    if "latch" in data:
        table, found, schematic = latch_groups(project, cell, data)
        latch = (found, schematic, constraints(liberty, ours, cell, table),
                 constraints(kit_liberty, kit, counterpart, table))
    others, paths = [], {}
    for name in compared(data, project / "cells" / cell / "cell.toml"):
        other, paths[name] = neighbour(project, name, liberty, latch)
        differ = [(key, result[key], other.result[key]) for key in ("slew_ns", "load_ff", "window_ns")
                  if result[key] != other.result[key]]
        if differ:
            key, mine, theirs = differ[0]
            raise DatasheetError(f"{paths[name]}: {key} {theirs:g}, against {mine:g} in the bench result of {cell}")
        others.append(other)
    text = page(cell, data, ours, kit, result, latch, others, paths)
    render(project / "build" / "gds" / f"{cell}.gds", out / PICTURE,
           Path(pdk) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp",
           f"Generated by {command(cell)}")
    (out / "datasheet.md").write_text(text)
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mosaic_warden.datasheet",
                                     description="write build/datasheets/CELL/datasheet.md and its picture")
    parser.add_argument("cell")
    parser.add_argument("--bench", help="side-by-side result, default build/compare/CELL__tt_025C_1v80.json")
    parser.add_argument("--liberty", help=f"our Liberty, default build/lib/{OUR_LIBRARY}.lib")
    parser.add_argument("--out", help="folder of the sheet, default build/datasheets/CELL")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        print(write(args.cell, liberty=args.liberty, out=args.out, bench_path=args.bench))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
