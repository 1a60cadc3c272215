"""Sizing runs of a DICE latch on its schematic: writes from a real driver and single strikes."""

import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..build import BuildError, definition, root
from ..characterise.deck import NetlistError, models
from ..characterise.logic import Function, FunctionError
from ..devices import contested_pairs, passes, written_nodes
from . import strike
from .candidates import CandidateError, kept_sizes

COMMAND = "python -m mosaic_warden.seu.sizing"
DRIVER = "mw_inv_1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
RAILS = ("VPWR", "VGND")

BAND = 0.10
SLEW_NS = 0.1
RAMP_NS = SLEW_NS / 0.6
GATE_FALL_NS = 1.0
D_MOVE_NS = 2.0
OPEN_NS = 3.0
PULSE_NS = 1.0
STRIKE_NS = 3.0
SETTLE_NS = 5.0
MAX_STEP_PS = 10
JOBS = 2


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    section: str
    vdd: float
    temp: float


# sf is the strong-NMOS, weak-PMOS section of this kit and fs the weak-NMOS one
WEAK_NMOS = "fs"
POINTS = [Point("tt_025C_1v80", "tt", 1.8, 25), Point("ss_100C_1v60", "ss", 1.6, 100),
          Point("sf_025C_1v80", "sf", 1.8, 25), Point("sf_100C_1v60", "sf", 1.6, 100),
          Point("fs_025C_1v80", "fs", 1.8, 25), Point("fs_100C_1v60", "fs", 1.6, 100)]

# each alternative changes one device group: (group, change, description)
VARIANTS = {"chosen": (None, None, "the chosen sizes"),
            "tg_pmos_l0p15": ("tg_pmos", {"l": "0.15"}, "transmission-gate PMOS of L 0.15 um"),
            "phase_pmos_l0p15": ("phase_pmos", {"l": "0.15"}, "phase-inverter PMOS of L 0.15 um"),
            "cce_pmos_l0p15": ("cce_pmos", {"l": "0.15"}, "CCE PMOS of L 0.15 um"),
            "input_pmos_2_fingers": ("input_pmos", "two fingers", "twice the input inverter's PMOS fingers"),
            "gating_2_fingers": ("gating", "two fingers", "footers and headers of two fingers"),
            "tg_pmos_l0p35": ("tg_pmos", {"l": "0.35"}, "transmission-gate PMOS of L 0.35 um"),
            "cce_pmos_l0p35": ("cce_pmos", {"l": "0.35"}, "CCE PMOS of L 0.35 um"),
            "cce_nmos_l0p35": ("cce_nmos", {"l": "0.35"}, "CCE NMOS of L 0.35 um"),
            "footer_l0p35": ("footers", {"l": "0.35"}, "footers of L 0.35 um"),
            "header_l0p35": ("headers", {"l": "0.35"}, "headers of L 0.35 um"),
            "input_pmos_l0p35": ("input_pmos", {"l": "0.35"}, "input-inverter PMOS of L 0.35 um"),
            "output_pmos_l0p35": ("output_pmos", {"l": "0.35"}, "output-inverter PMOS of L 0.35 um")}


# netlists

@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple         # drain, gate, source, body
    model: str
    params: tuple       # (key, value) as written

    @property
    def gate(self):
        return self.nets[1]

    @property
    def channel(self):
        return {self.nets[0], self.nets[2]}

    def line(self):
        return " ".join([self.name, *self.nets, self.model, *(f"{key}={value}" for key, value in self.params)])


@dataclass(frozen=True)
class Netlist:
    path: Path
    name: str
    ports: tuple
    devices: tuple

    def nets(self):
        return {net for device in self.devices for net in device.nets}

    def text(self, first_line):
        lines = [first_line, f".SUBCKT {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines.append(f".ENDS {self.name}")
        return "\n".join(lines) + "\n"


def read_device(path, number, words):
    where = f"{path} line {number}"
    positional = [word for word in words if "=" not in word]
    if words[:len(positional)] != positional:
        raise SizingError(f"{where}: {words[0]} has a parameter before its model")
    if len(positional) != 6:
        raise SizingError(f"{where}: {words[0]} names {len(positional) - 2} nets and a model, a MOS needs 4 nets")
    model = positional[5]
    if model not in (NFET, PFET):
        raise SizingError(f"{where}: {words[0]} is a {model}, not {NFET} or {PFET}")
    params = []
    for word in words[6:]:
        key, _, value = word.partition("=")
        try:
            float(value)
        except ValueError:
            raise SizingError(f"{where}: {words[0]} has {word!r}, not a number") from None
        params.append((key.lower(), value))
    keys = {key for key, _ in params}
    if not {"w", "l"} <= keys:
        raise SizingError(f"{where}: {words[0]} lacks {' and '.join(sorted({'w', 'l'} - keys))}")
    return Device(words[0], tuple(positional[1:5]), model, tuple(params))


def read_netlist(path, name):
    """The one .subckt NAME of a schematic; anything else in the file is an error naming it."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such netlist")
    joined = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise SizingError(f"{path} line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
            continue
        joined.append((number, line))

    ports, devices, inside = None, [], False
    for number, line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise SizingError(f"{path} line {number}: a second .subckt")
            if len(words) < 2 or words[1] != name:
                raise SizingError(f"{path} line {number}: .subckt {' '.join(words[1:2])} where {name} was expected")
            ports, inside = tuple(words[2:]), True
        elif keyword == ".ends":
            if not inside or words[1:] not in ([], [name]):
                raise SizingError(f"{path} line {number}: {line!r} closes no .subckt {name}")
            inside = False
        elif inside and keyword.startswith("x"):
            devices.append(read_device(path, number, words))
        else:
            raise SizingError(f"{path} line {number}: unexpected {line!r}")
    if ports is None:
        raise SizingError(f"{path}: no .subckt {name}")
    if inside:
        raise SizingError(f"{path}: .subckt {name} has no .ends")
    if not devices:
        raise SizingError(f"{path}: .subckt {name} holds no transistor")
    return Netlist(path, name, ports, tuple(devices))


def require_ports(netlist, wanted):
    missing = [port for port in wanted if port not in netlist.ports]
    if missing:
        raise SizingError(f"{netlist.path}: .subckt {netlist.name} lacks ports {' '.join(missing)}")


# the latch's roles, from its definition and its netlist

@dataclass(frozen=True)
class Latch:
    """A latch whose stored value is the level of its D-class nodes, the ones its transmission gates write."""
    nodes: tuple
    data_nodes: tuple
    data: str
    enable: str
    output: str
    data_true: bool = True      # the data pin writes its own level onto the D-class nodes
    output_true: bool = True    # the output carries the level of the D-class nodes
    recovers: int = 1           # the most storage nodes struck together that the core restores

    def levels(self, value):
        """Level of every storage node and of the output while VALUE is stored."""
        levels = {node: value if node in self.data_nodes else 1 - value for node in self.nodes}
        levels[self.output] = value if self.output_true else 1 - value
        return levels

    def data_level(self, value):
        """The data pin's level that writes VALUE."""
        return value if self.data_true else 1 - value

    def pairs(self):
        """Same-class pairs of storage nodes, the ones that lose the value when both flip; none in a core
        that restores any two."""
        if self.recovers >= 2:
            return []
        classes = [list(self.data_nodes), [node for node in self.nodes if node not in self.data_nodes]]
        return [(first, second) for group in classes
                for index, first in enumerate(group) for second in group[index + 1:]]


def latch_of(cell, netlist):
    try:
        data = definition(cell)
    except BuildError as error:
        raise SizingError(str(error)) from None
    where = root() / "cells" / cell / "cell.toml"
    latch = data.get("latch")
    if not latch or not all(key in latch for key in ("nodes", "data_in", "enable")):
        raise SizingError(f"{where}: no [latch] with nodes, data_in and enable")
    outputs = [pin for pin, direction in data["pins"].items() if direction == "output"]
    if len(outputs) != 1:
        raise SizingError(f"{where}: {len(outputs)} outputs, the bench drives a latch with one")
    require_ports(netlist, [*data["pins"], *SUPPLIES])
    nodes = tuple(latch["nodes"])
    absent = [node for node in nodes if node not in netlist.nets()]
    if absent:
        raise SizingError(f"{netlist.path}: storage nodes {' '.join(absent)} are on no device")
    data_in = latch["data_in"]
    written = written_nodes(((device.gate.upper(), {net.upper() for net in device.channel})
                             for device in netlist.devices), {node.upper() for node in nodes})
    data_nodes = tuple(node for node in nodes if node.upper() in written)
    if not data_nodes:
        raise SizingError(f"{netlist.path}: no storage node is written through a transmission gate")

    # which state the D-class nodes hold, and so the levels of the data pin and the output
    try:
        state, state_b = latch["state"]
        held = {latch["nodes"][node] for node in data_nodes}
        others = {latch["nodes"][node] for node in nodes if node not in data_nodes}
        function = Function(data["outputs"][outputs[0]]["function"])
    except (KeyError, TypeError, ValueError, FunctionError) as error:
        raise SizingError(f"{where}: no usable state, node map or output function ({error})") from None
    if len(held) != 1 or others - {state, state_b} or held & others:
        raise SizingError(f"{where}: the D-class nodes {' '.join(data_nodes)} must hold one state and the other "
                          f"nodes the other")
    data_true = held == {state}
    try:
        output_true = bool(function({state: 1, state_b: 0})) == data_true
    except (KeyError, FunctionError) as error:
        raise SizingError(f"{where}: output {outputs[0]} is no function of {state} alone ({error})") from None
    recovers = latch.get("recovers", 1)
    if isinstance(recovers, bool) or not isinstance(recovers, int) or recovers < 1:
        raise SizingError(f"{where}: recovers must be a whole number of at least 1, not {recovers!r}")
    return Latch(nodes, data_nodes, data_in, latch["enable"], outputs[0], data_true, output_true, recovers)


def cce_devices(netlist, nodes):
    """Transistors with their gate on a storage node and their channel on another."""
    return [device for device in netlist.devices if device.gate in nodes and device.channel & set(nodes)]


def gating_devices(netlist, nodes):
    """Footers and headers: rail transistors on the inner sources of the CCEs."""
    cce = cce_devices(netlist, nodes)
    inner = {net for device in cce for net in device.channel} - set(nodes) - set(SUPPLIES)
    return [device for device in netlist.devices
            if device not in cce and device.channel & inner and device.channel & set(RAILS)]


def group(netlist, latch, name):
    """The devices of one group, found by their place in the circuit."""
    upper = {node.upper() for node in latch.nodes}
    passing = [device for device in netlist.devices
               if passes(device.gate.upper(), {net.upper() for net in device.channel}, upper)]
    if name == "tg_pmos":
        return [device for device in passing if device.model == PFET]
    if name == "cce_pmos":
        return [device for device in cce_devices(netlist, latch.nodes) if device.model == PFET]
    if name == "cce_nmos":
        return [device for device in cce_devices(netlist, latch.nodes) if device.model == NFET]
    if name == "phase_pmos":
        phases = {device.gate for device in passing if device.model == NFET}
        return [device for device in netlist.devices
                if device.model == PFET and device.nets[0] in phases and device.nets[2] in RAILS]
    if name == "input_pmos":
        return [device for device in netlist.devices if device.model == PFET and device.gate == latch.data]
    if name == "gating":
        return gating_devices(netlist, latch.nodes)
    if name == "footers":
        return [device for device in gating_devices(netlist, latch.nodes) if device.model == NFET]
    if name == "headers":
        return [device for device in gating_devices(netlist, latch.nodes) if device.model == PFET]
    if name == "output_pmos":
        return [device for device in netlist.devices
                if device.model == PFET and device.gate in latch.nodes and latch.output in device.channel]
    raise SizingError(f"no device group {name!r}")


def variant(netlist, latch, name):
    """The netlist with one of the alternative sizings."""
    if name not in VARIANTS:
        raise SizingError(f"no sizing variant {name!r}")
    group_name, change, _ = VARIANTS[name]
    if group_name is None:
        return netlist
    devices = list(netlist.devices)
    members = group(netlist, latch, group_name)
    if not members:
        raise SizingError(f"{netlist.path}: variant {name} finds no device of group {group_name}")
    if change == "two fingers":
        for device in members:
            devices.insert(devices.index(device) + 1,
                           Device(f"{device.name}_2", device.nets, device.model, device.params))
    else:
        devices = [Device(device.name, device.nets, device.model,
                          tuple((key, change.get(key, value)) for key, value in device.params))
                   if device in members else device for device in devices]
    return Netlist(netlist.path, netlist.name, netlist.ports, tuple(devices))


# cases and their judging

@dataclass(frozen=True)
class Case:
    kind: str                   # write or strike
    value: int                  # the value written, or the value stored when struck
    node: str = ""              # the struck nodes, joined by +
    discharge: bool | None = None   # the strike's sense, taken from the node's level when None

    @property
    def nodes(self):
        return tuple(self.node.split("+")) if self.node else ()

    def label(self):
        if self.kind == "write":
            return f"write {self.value}"
        return f"strike {self.node}, stored {self.value}"


def contested(netlist, latch, value):
    """Pairs of storage nodes that leave one node held by one device against two, for the stored value."""
    nodes = set(latch.nodes)
    cce = [("p" if device.model == PFET else "n", device.gate, next(iter(device.channel & nodes)))
           for device in cce_devices(netlist, latch.nodes)]
    levels = {node: level for node, level in latch.levels(value).items() if node in nodes}
    return contested_pairs(cce, levels)


def contested_triples(netlist, latch):
    """Every triple that holds a contested pair, for both stored values, each once."""
    cases = []
    for value in (0, 1):
        seen = set()
        for first, second in contested(netlist, latch, value):
            for third in latch.nodes:
                triple = tuple(node for node in latch.nodes if node in {first, second, third})
                if third in (first, second) or triple in seen:
                    continue
                seen.add(triple)
                cases.append(Case("strike", value, "+".join(triple)))
    return cases


def plan(latch, netlist=None, point=None):
    """Writes and single strikes everywhere, and the contested triples in the weak-NMOS section."""
    cases = [Case("write", value) for value in (0, 1)]
    cases += [Case("strike", value, node) for node in latch.nodes for value in (0, 1)]
    if netlist is not None and point is not None and point.section == WEAK_NMOS:
        cases += contested_triples(netlist, latch)
    return cases


def off_rail(volts, level, vdd):
    return abs(volts - (vdd if level else 0.0))


def on_rail(volts, level, vdd):
    return off_rail(volts, level, vdd) <= BAND * vdd


def judge_write(latch, value, figures, vdd, where):
    after = latch.levels(value)
    held = all(on_rail(figures[f"before_{net.lower()}"], 1 - level, vdd) for net, level in after.items())
    offsets = {net: off_rail(figures[f"end_{net.lower()}"], level, vdd) for net, level in after.items()}
    passed = held and max(offsets.values()) <= BAND * vdd
    node_times = [figures[f"t_{node.lower()}"] for node in latch.data_nodes]
    output_time = figures[f"t_{latch.output.lower()}"]
    if passed and (None in node_times or output_time is None):
        raise SizingError(f"{where}: write {value} ended on its rails but a 50% crossing was not measured")
    return {"kind": "write", "value": value, "pass": passed, "held_before": held,
            "nodes_ps": None if None in node_times else max(node_times) * 1e12,
            "output_ps": None if output_time is None else output_time * 1e12,
            "worst_offset_v": max(offsets.values()),
            "end_v": {net: figures[f"end_{net.lower()}"] for net in after}}


def judge_strike(latch, node, value, figures, vdd, where, strike_ns=STRIKE_NS):
    levels = latch.levels(value)
    struck = node.split("+")
    peaks, live = {}, True
    for each in struck:
        held = levels[each]
        key = each.lower()
        before, lowest, highest = figures[f"before_{key}"], figures[f"low_{key}"], figures[f"high_{key}"]
        if not strike.moved_toward(held, before, lowest, highest):
            raise SizingError(f"{where}: the strike on {each}, which holds {held}, did not move it toward {1 - held} "
                              f"(before {before:.4g} V, lowest {lowest:.4g} V, highest {highest:.4g} V): "
                              f"the strike has the wrong sense or missed the node")
        peaks[each] = lowest if held else highest
        live &= peaks[each] < vdd / 2 if held else peaks[each] > vdd / 2

    # excursion of each node toward its other rail
    excursions = {}
    for other in latch.nodes:
        if levels[other]:
            excursions[other] = max(0.0, vdd - figures[f"low_{other.lower()}"])
        else:
            excursions[other] = max(0.0, figures[f"high_{other.lower()}"])
    others = {other: excursion for other, excursion in excursions.items() if other not in struck}
    farthest = max(others, key=others.get)
    pairs = latch.pairs()
    pair_margin = vdd / 2 - max(min(excursions[first], excursions[second]) for first, second in pairs) \
        if pairs else None

    offsets = {net: off_rail(figures[f"end_{net.lower()}"], level, vdd) for net, level in levels.items()}
    passed = max(offsets.values()) <= BAND * vdd

    # restore time to the last return into the band, 0 when a node never left it
    restores = []
    for each in struck:
        if off_rail(peaks[each], levels[each], vdd) <= BAND * vdd:
            restores.append(0.0)
        elif offsets[each] <= BAND * vdd:
            back = figures[f"back_{each.lower()}"]
            if back is None:
                raise SizingError(f"{where}: {each} left its band and ended in it, but its return was not measured")
            restores.append((back - strike_ns * 1e-9) * 1e12)
        else:
            restores.append(None)
    first = struck[0]
    return {"kind": "strike", "node": node, "size": len(struck), "value": value, "held": levels[first],
            "live": live, "pass": passed, "peak_v": peaks[first], "peaks_v": peaks,
            "live_margin_v": min(off_rail(peaks[each], levels[each], vdd) for each in struck) - vdd / 2,
            "others_v": others[farthest], "others_node": farthest,
            "pair_margin_v": pair_margin, "restore_ps": latest(restores),
            "excursion_v": excursions, "worst_offset_v": max(offsets.values()),
            "end_v": {net: figures[f"end_{net.lower()}"] for net in levels}}


def summarise(point, variant_name, results):
    vdd = point.vdd
    writes = [result for result in results if result["kind"] == "write"]
    strikes = [result for result in results if result["kind"] == "strike"]
    singles = [result for result in strikes if result["size"] == 1]
    triples = [result for result in strikes if result["size"] == 3]
    margins = [result["pair_margin_v"] for result in singles if result["pair_margin_v"] is not None]
    return {"point": point.name, "section": point.section, "vdd": vdd, "temp": point.temp, "variant": variant_name,
            "failures": sum(not result["pass"] for result in results),
            "dead": sum(not result["live"] for result in strikes),
            "pair_margin_pct": min(margins) / vdd * 100 if margins else None,
            "contest_margin_pct": contest_margin(singles, vdd) / vdd * 100,
            "live_margin_pct": min(result["live_margin_v"] for result in strikes) / vdd * 100,
            "slowest_write_ps": latest([result["nodes_ps"] for result in writes]),
            "slowest_output_ps": latest([result["output_ps"] for result in writes]),
            "longest_restore_ps": latest([result["restore_ps"] for result in strikes]),
            "triples": len(triples),
            "triple_failures": sum(not result["pass"] for result in triples),
            "triple_dead": sum(not result["live"] for result in triples),
            "longest_triple_restore_ps": latest([result["restore_ps"] for result in triples]) if triples else None,
            "cases": results}


def contest_margin(strikes, vdd):
    """VDD/2 less the largest excursion of the other nodes over the strikes that discharge a node.

    There the struck node's PMOS neighbour pushes a node holding 0 against its NMOS, which must
    hold it. A charging strike pushes a node holding 1 against a PMOS, which may lose without
    the value being lost, so those cases count in the pair margin only.
    """
    excursions = [result["others_v"] for result in strikes if result["held"] == 1]
    if not excursions:
        raise SizingError("no strike discharged a node, so there is no contest margin")
    return vdd / 2 - max(excursions)


def latest(times):
    """The greatest time, or none when one of them never happened."""
    return None if None in times else max(times)


def worst_point(summaries):
    """The summary with the most failing cases, then the least contest margin."""
    if not summaries:
        raise SizingError("no operating point was run")
    return max(summaries, key=lambda summary: (summary["failures"], -summary["contest_margin_pct"]))


# the deck of one operating point

def seconds(ns):
    return f"{ns * 1e-9:.7g}"


def pwl(points_ns_volts):
    return " ".join(f"{seconds(ns)} {volts:.6g}" for ns, volts in points_ns_volts)


class Bench:
    def __init__(self, cell, point, netlist_path, driver_path, folder, variant_name="chosen", command=COMMAND,
                 charge=strike.CHARGE):
        self.cell = cell
        self.charge = charge
        self.point = point
        self.folder = Path(folder)
        self.variant = variant_name
        self.command = command
        self.committed = read_netlist(netlist_path, cell)
        self.latch = latch_of(cell, self.committed)
        self.netlist = variant(self.committed, self.latch, variant_name)
        self.netlist_path = Path(netlist_path).resolve()
        driver_path = Path(driver_path)
        if not driver_path.is_file():
            raise SizingError(f"{driver_path}: the schematic of the driver {DRIVER} is missing")
        self.driver = read_netlist(driver_path, DRIVER)
        require_ports(self.driver, ["A", "Y", *SUPPLIES])
        self.driver_path = driver_path.resolve()
        self.deck_path = self.folder / "deck.sp"

    def probe(self, net):
        return f"v(xdut.{net.lower()})" if net in self.latch.nodes else f"v({net.lower()})"

    def strike_name(self, node):
        return f"istrike_{node.lower()}"

    def measure(self, lines, keys, case_id, key, text):
        lines.append(f"meas tran {key}_{case_id} {text}")
        keys.append(key)

    def case_lines(self, case, case_id):
        """Control lines of one case, and (required, optional) measure keys."""
        latch, vdd = self.latch, self.point.vdd
        lines, required, optional = [], [], []
        nets = [*latch.nodes, latch.output]
        half = f"val={vdd / 2:.6g}"
        gate_fall = [(0, vdd), (GATE_FALL_NS, vdd), (GATE_FALL_NS + RAMP_NS, 0.0)]

        # the driver inverts, so its input starts at the level D moves to
        if case.kind == "write":
            first = latch.data_level(case.value)
            gate = gate_fall + [(OPEN_NS, 0.0), (OPEN_NS + RAMP_NS, vdd), (OPEN_NS + PULSE_NS, vdd),
                                (OPEN_NS + PULSE_NS + RAMP_NS, 0.0)]
            judge = OPEN_NS + PULSE_NS + RAMP_NS / 2 + SETTLE_NS
            look = OPEN_NS - 0.05
        else:
            first = 1 - latch.data_level(case.value)
            # the strike time is a PWL point so that ngspice breaks there, which it does not at an EXP delay
            judge = STRIKE_NS + SETTLE_NS
            gate = gate_fall + [(STRIKE_NS, 0.0), (judge + 0.02, 0.0)]
            look = STRIKE_NS - 0.01
        stop = judge + 0.02
        driver_input = [(0, first * vdd), (D_MOVE_NS, first * vdd), (D_MOVE_NS + RAMP_NS, (1 - first) * vdd)]
        lines.append(f"alter @vdi[pwl] = [ {pwl(driver_input)} ]")
        lines.append(f"alter @vgate[pwl] = [ {pwl(gate)} ]")
        for node in latch.nodes:
            if case.kind == "strike" and node in case.nodes:
                discharge = latch.levels(case.value)[node] == 1 if case.discharge is None else case.discharge
                numbers = strike.values(STRIKE_NS * 1e-9, discharge, self.charge)
                lines.append(strike.alter(self.strike_name(node), numbers))
            else:
                lines.append(strike.alter(self.strike_name(node), strike.quiet()))
        lines.append(f"tran 1p {seconds(stop)} 0 {MAX_STEP_PS}p")

        for net in nets:
            self.measure(lines, required, case_id, f"before_{net.lower()}",
                         f"find {self.probe(net)} at={seconds(look)}")
            self.measure(lines, required, case_id, f"end_{net.lower()}", f"find {self.probe(net)} at={seconds(judge)}")
        if case.kind == "write":
            after = latch.levels(case.value)
            start = f"td={seconds(OPEN_NS - 0.5)}"
            for net in [*latch.data_nodes, latch.output]:
                edge = "rise" if after[net] else "fall"
                self.measure(lines, optional, case_id, f"t_{net.lower()}",
                             f"trig {self.probe(latch.enable)} {half} rise=1 {start} "
                             f"targ {self.probe(net)} {half} {edge}=1 {start}")
        else:
            window = f"from={seconds(STRIKE_NS)} to={seconds(judge)}"
            for node in latch.nodes:
                self.measure(lines, required, case_id, f"low_{node.lower()}", f"min {self.probe(node)} {window}")
                self.measure(lines, required, case_id, f"high_{node.lower()}", f"max {self.probe(node)} {window}")
            for node in case.nodes:
                held = latch.levels(case.value)[node]
                edge, level = ("rise", 1 - BAND) if held else ("fall", BAND)
                self.measure(lines, optional, case_id, f"back_{node.lower()}",
                             f"when {self.probe(node)}={level * vdd:.6g} {edge}=last td={seconds(STRIKE_NS)}")
        for key in required + optional:
            lines.append(f'echo "R {case_id} {key} $&{key}_{case_id}"')
        lines.append("destroy all")
        return lines, required, optional

    def deck(self, cases):
        point, latch = self.point, self.latch
        body, keys = [], {}
        for index, case in enumerate(cases):
            lines, required, optional = self.case_lines(case, f"c{index}")
            body += lines
            keys[f"c{index}"] = (case, required, optional)
        driver = {"A": "DI", "Y": latch.data}
        cell_ports = " ".join(self.netlist.ports)
        probes = sorted({self.probe(net) for net in [*latch.nodes, latch.output, latch.enable, latch.data]})
        lines = [f"* made by `{self.command}`: {self.cell}, {VARIANTS[self.variant][2]}, at {point.name} "
                 f"({point.section}, {point.vdd:g} V, {point.temp:g} C)",
                 f'.lib "{self.model_path()}" {point.section}',
                 f'.include "{self.driver_path}"',
                 f'.include "{self.netlist_file()}"',
                 f".temp {point.temp:g}",
                 ".option noinit",
                 f"vpwr VPWR 0 {point.vdd:g}", f"vpb VPB 0 {point.vdd:g}", "vgnd VGND 0 0", "vnb VNB 0 0",
                 "vdi DI 0 pwl(0 0 1 0)",
                 f"vgate {latch.enable} 0 pwl(0 0 1 0)",
                 f"xdrv {' '.join(driver.get(port, port) for port in self.driver.ports)} {DRIVER}",
                 f"xdut {cell_ports} {self.cell}"]
        # strike sources sit on the flattened names (xdut.n1), which ngspice joins to the cell's own nets
        lines += [strike.source(self.strike_name(node), f"xdut.{node.lower()}", strike.quiet())
                  for node in latch.nodes]
        lines += [".control", "set num_threads=1", f"save {' '.join(probes)}", *body,
                  'echo "R end"', "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n", keys

    def model_path(self):
        try:
            return models()
        except NetlistError as error:
            raise SizingError(f"{self.deck_path}: {error}") from None

    def netlist_file(self):
        if self.variant == "chosen":
            return self.netlist_path
        return (self.folder / f"{self.cell}.cdl").resolve()

    def run(self, cases):
        self.folder.mkdir(parents=True, exist_ok=True)
        if self.variant != "chosen":
            self.netlist_file().write_text(self.netlist.text(
                f"* made by `{self.command}`: {self.cell} with {VARIANTS[self.variant][2]}, from {self.netlist_path}"))
        text, keys = self.deck(cases)
        self.deck_path.write_text(text)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hs\n")
        try:
            result = subprocess.run(["ngspice", "-b", self.deck_path.name], cwd=self.folder,
                                    capture_output=True, text=True)
        except FileNotFoundError:
            raise SizingError(f"{self.deck_path}: ngspice is not on PATH") from None
        log = self.folder / "ngspice.log"
        log.write_text(result.stdout + result.stderr)
        optional = {f"{key}_{case_id}" for case_id, (_, _, case_keys) in keys.items() for key in case_keys}
        check_log(result.stdout + result.stderr, result.returncode, self.deck_path, log, optional)
        figures = read_output(result.stdout, self.deck_path, keys)
        results = []
        for case_id, (case, _, _) in keys.items():
            where = f"{self.deck_path} case {case_id} ({case.label()})"
            if case.kind == "write":
                results.append(judge_write(self.latch, case.value, figures[case_id], self.point.vdd, where))
            else:
                results.append(judge_strike(self.latch, case.node, case.value, figures[case_id], self.point.vdd, where))
        return results


FAILED = re.compile(r"Error: (?:measure\s+(\w+)|&(\w+): no such variable)")


def check_log(text, returncode, deck_path, log, optional):
    """A non-zero exit or any error line fails, except a measure allowed to miss its event."""
    if returncode != 0:
        raise SizingError(f"{deck_path}: ngspice exited {returncode}; see {log}")
    for line in text.splitlines():
        if not re.search(r"error|could not|cannot|too small|singular|abort", line, re.I):
            continue
        match = FAILED.search(line)
        if match and (match.group(1) or match.group(2)).lower() in optional:
            continue
        raise SizingError(f"{deck_path}: ngspice reported {line.strip()!r}; see {log}")


def read_output(text, deck_path, keys):
    """{case: {key: value}} from the 'R case key value' lines; only optional keys may be empty."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^R (c\d+) (\w+) ?(.*)$", line)
        if not match:
            continue
        case_id, key, value = match.groups()
        value = value.strip()
        if not value:
            found.setdefault(case_id, {})[key] = None
            continue
        try:
            found.setdefault(case_id, {})[key] = float(value)
        except ValueError:
            raise SizingError(f"{deck_path}: case {case_id} printed {key} as {value!r}") from None
    if not re.search(r"^R end$", text, re.M):
        raise SizingError(f"{deck_path}: ngspice stopped before the end of the deck")
    for case_id, (case, required, optional) in keys.items():
        printed = found.get(case_id, {})
        for key in required + optional:
            if key not in printed:
                raise SizingError(f"{deck_path}: case {case_id} ({case.label()}) printed no {key}")
        for key in required:
            if printed[key] is None:
                raise SizingError(f"{deck_path}: case {case_id} ({case.label()}): measure {key} failed")
    return found


# the whole sweep

def run_jobs(jobs, workers=None):
    """Run (bench, cases) pairs, at most JOBS ngspice processes at once."""
    with ThreadPoolExecutor(max_workers=workers or JOBS) as pool:
        futures = [pool.submit(bench.run, cases) for bench, cases in jobs]
        return [future.result() for future in futures]


def screened(netlist, sizes, name):
    """Fail on a device whose (model, W, L) the candidate screen dropped or never opened."""
    for device in netlist.devices:
        params = dict(device.params)
        key = (device.model, float(params["w"]), float(params["l"]))
        if key not in sizes:
            raise SizingError(f"{netlist.path}: {device.name} ({name}) is {params['w']}/{params['l']}, "
                              f"which the candidate screen did not open")
        if not sizes[key]:
            raise SizingError(f"{netlist.path}: {device.name} ({name}) is {params['w']}/{params['l']}, "
                              f"which the candidate screen dropped")


def run_folder(cell, charge):
    """build/sizing/CELL, or CELL__NfC for a charge other than the campaign's."""
    name = cell if math.isclose(charge, strike.CHARGE) else f"{cell}__{charge * 1e15:g}fC"
    return root() / "build" / "sizing" / name


def sweep(cell, driver_path, points, command, candidates, charge=strike.CHARGE, alternatives=True):
    folder = run_folder(cell, charge)
    netlist_path = root() / "cells" / cell / f"{cell}.cdl"
    try:
        sizes = kept_sizes(candidates)
    except CandidateError as error:
        raise SizingError(str(error)) from None

    def bench(point, variant_name, part=""):
        name = (point.name if variant_name == "chosen" else f"{variant_name}__{point.name}") + part
        made = Bench(cell, point, netlist_path, driver_path, folder / name, variant_name, command, charge)
        screened(made.netlist, sizes, VARIANTS[variant_name][2])
        return made

    # the contested triples run in their own decks, beside the point's writes and single strikes
    chosen = [bench(point, "chosen") for point in points]
    cases = plan(chosen[0].latch)
    jobs = [(item, cases) for item in chosen]
    for item in chosen:
        triples = plan(item.latch, item.netlist, item.point)[len(cases):]
        if triples:
            jobs.append((bench(item.point, "chosen", "__triples"), triples))
    outcomes = run_jobs(jobs)
    found = {item.point.name: [] for item in chosen}
    for (item, _), results in zip(jobs, outcomes):
        found[item.point.name] += results
    summaries = [summarise(item.point, "chosen", found[item.point.name]) for item in chosen]
    worst = worst_point(summaries)
    point = next(item for item in points if item.name == worst["point"])
    if alternatives:
        others = [bench(point, name) for name in VARIANTS if name != "chosen"]
        summaries += [summarise(point, item.variant, results)
                      for item, results in zip(others, run_jobs([(item, cases) for item in others]))]
    return {"generated_by": command, "cell": cell, "driver": str(driver_path), "worst_point": worst["point"],
            "band_pct": BAND * 100, "charge_fc": charge * 1e15, "tau1_ps": strike.TAU1 * 1e12,
            "tau2_ps": strike.TAU2 * 1e12, "summaries": summaries}


def figure(value, digits=0, unit=""):
    if value is None:
        return "none"
    return f"{value:.{digits}f}{unit}"


def table(outcome):
    lines = [f"# Generated by `{outcome['generated_by']}`",
             f"{outcome['cell']}, driver {outcome['driver']}, strikes of {outcome['charge_fc']:g} fC, "
             f"worst point {outcome['worst_point']}", ""]
    for summary in outcome["summaries"]:
        lines.append(f"{summary['point']} {summary['variant']}: {summary['failures']} failing, "
                     f"{summary['dead']} dead, contest margin {summary['contest_margin_pct']:.1f}%, "
                     f"pair margin {figure(summary['pair_margin_pct'], 1, '%')}, "
                     f"live margin {summary['live_margin_pct']:.1f}% "
                     f"of VDD, longest restore {figure(summary['longest_restore_ps'])} ps")
        if summary["triples"]:
            lines.append(f"  contested triples: {summary['triples']}, {summary['triple_failures']} failing, "
                         f"{summary['triple_dead']} dead, longest restore "
                         f"{figure(summary['longest_triple_restore_ps'])} ps")
        for case in summary["cases"]:
            verdict = "pass" if case["pass"] else "FAIL"
            if case["kind"] == "write":
                lines.append(f"  write {case['value']}  {verdict}  nodes {figure(case['nodes_ps'])} ps  "
                             f"Q {figure(case['output_ps'])} ps  worst offset {case['worst_offset_v']:.3f} V")
            elif case["size"] == 1:
                live = "live" if case["live"] else "DEAD"
                pair = "" if case["pair_margin_v"] is None else f"pair margin {case['pair_margin_v']:.3f} V  "
                lines.append(f"  {case['node']} stored {case['value']}  {verdict}  {live}  "
                             f"peak {case['peak_v']:.3f} V  others {case['others_v']:.3f} V ({case['others_node']})  "
                             f"{pair}restore {figure(case['restore_ps'])} ps")
            else:
                live = "live" if case["live"] else "DEAD"
                lines.append(f"  {case['node']} stored {case['value']}  {verdict}  {live}  "
                             f"others {case['others_v']:.3f} V ({case['others_node']})  "
                             f"restore {figure(case['restore_ps'])} ps")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="sizing runs of a DICE latch on its schematic")
    parser.add_argument("cell")
    parser.add_argument("--driver", help=f"schematic of {DRIVER} (default cells/{DRIVER}/{DRIVER}.cdl)")
    parser.add_argument("--points", help="comma-separated operating points (default all six)")
    parser.add_argument("--candidates", help="results.json of the candidate screen "
                                             "(default build/sizing/candidates/results.json)")
    parser.add_argument("--charge-fc", type=float, default=strike.CHARGE * 1e15,
                        help="strike charge in fC (default the campaign's); another goes to build/sizing/CELL__NfC")
    parser.add_argument("--chosen-only", action="store_true", help="leave out the alternative sizings")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    command = " ".join([COMMAND, *(sys.argv[1:] if argv is None else argv)])
    driver = Path(args.driver) if args.driver else root() / "cells" / DRIVER / f"{DRIVER}.cdl"
    points = POINTS
    if args.points:
        named = {point.name: point for point in POINTS}
        unknown = [name for name in args.points.split(",") if name not in named]
        if unknown:
            print(f"sizing: no operating point {', '.join(unknown)}; known: {', '.join(named)}", file=sys.stderr)
            return 2
        points = [named[name] for name in args.points.split(",")]
    try:
        if not driver.is_file():
            raise SizingError(f"{driver}: the schematic of the driver {DRIVER} is missing")
        candidates = Path(args.candidates) if args.candidates \
            else root() / "build" / "sizing" / "candidates" / "results.json"
        if not args.charge_fc > 0:
            raise SizingError(f"the strike charge must be positive, not {args.charge_fc:g} fC")
        outcome = sweep(args.cell, driver, points, command, candidates, args.charge_fc * 1e-15,
                        not args.chosen_only)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    folder = run_folder(args.cell, args.charge_fc * 1e-15)
    first = json.dumps({"generated_by": outcome["generated_by"]})[:-1]
    rest = json.dumps({key: value for key, value in outcome.items() if key != "generated_by"}, indent=1)
    (folder / "results.json").write_text(first + ",\n" + rest[2:] + "\n")
    text = table(outcome)
    (folder / "results.txt").write_text(text)
    sys.stdout.write(text)
    chosen = [summary for summary in outcome["summaries"] if summary["variant"] == "chosen"]
    return 1 if any(summary["failures"] for summary in chosen) else 0


if __name__ == "__main__":
    sys.exit(main())
