"""The ngspice deck of one cell at one corner: every run of its characterisation in one .control block."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .logic import states
from .plan import FALL, LOADS_PF, RISE, SLEWS_NS, Cell, other

QUICK_NS = 0.05
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 100.0
START_NS = 0.2
LEAKAGE_GMIN = 1e-15


class NetlistError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    kind: str                   # edges, disable, capacitance, leakage
    unit: object = None
    pin: str = ""
    side: dict = field(default_factory=dict)
    slew: float = 0.0           # ns
    load: float = 0.0           # pF
    phase: int = 0
    window: tuple = ()          # (t1, t2, stop) in ns
    keys: tuple = ()


def ramp(slew_ns):
    """A straight ramp whose 20% to 80% time is the slew."""
    return slew_ns / 0.6


def ports_of(netlist, cell):
    """The port order of CELL's .subckt in an extracted netlist; fails naming the file."""
    path = Path(netlist)
    if not path.is_file():
        raise NetlistError(f"{path}: no extracted netlist; run `signoff extract signoff/mosaic.toml {cell}`")
    text = path.read_text(errors="replace")
    header = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not header:
        raise NetlistError(f"{path}: no .subckt {cell} in it")
    if not re.search(r"^\s*\.ends\b", text[header.end():], re.I | re.M):
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    devices = re.findall(r"^\s*[xXmM]\S*\s", text[header.end():], re.M)
    if not devices:
        raise NetlistError(f"{path}: .subckt {cell} holds no transistor")
    return header.group(1).split()


def models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise NetlistError(f"{path}: the kit's combined models are missing")
    return path


def section_lines(section, path=None):
    """The cards of one section of the kit's model library, with whole paths and inner sections written out.

    ngspice takes several seconds to read a section through .lib, and well under one through these cards.
    """
    path = Path(path or models())
    text = path.read_text(errors="replace")
    found = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text, re.M | re.S | re.I)
    if not found:
        raise NetlistError(f"{path}: no section {section}")
    lines = []
    for line in found.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".lib" and len(words) == 3:
            lines += section_lines(words[2], path.parent / words[1])
        elif words[0].lower() == ".include" and len(words) == 2:
            included = path.parent / words[1]
            if not included.is_file():
                raise NetlistError(f"{path}: section {section} includes {included}, which is missing")
            lines.append(f'.include "{included}"')
        elif words[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise NetlistError(f"{path}: section {section} holds {line.strip()!r}, which is no .param, .include or .lib")
    return lines


class Deck:
    def __init__(self, cell: Cell, netlist, corner):
        self.cell = cell
        self.netlist = Path(netlist).resolve()
        self.corner = corner
        self.vdd = float(corner["vdd"])
        self.ports = ports_of(self.netlist, cell.name)
        missing = set(cell.inputs + cell.outputs + ["VPWR", "VGND", "VPB", "VNB"]) - set(self.ports)
        if missing:
            raise NetlistError(f"{self.netlist}: .subckt {cell.name} lacks ports {sorted(missing)}")
        self.runs = []
        self.lines = []
        self.keep = []          # (run, key) kept for the side-state choice
        self.saved = set()      # inner nets that a run reads

    # sources

    def level(self, value):
        return self.vdd if value else 0.0

    def pulse(self, source, first, second=None, start=0.0, edge=0.0, width=1e3):
        """PULSE values for a source; a constant when second is None."""
        if second is None:
            second = first
        values = [first, second, start * 1e-9, max(edge, 1e-4) * 1e-9, max(edge, 1e-4) * 1e-9, width * 1e-9, 2e-6]
        self.lines.append(f"alter @{source}[pulse] = [ " + " ".join(f"{value:.6g}" for value in values) + " ]")

    def hold_inputs(self, levels):
        for pin in self.cell.inputs:
            if pin in levels:
                self.pulse(f"vin_{pin.lower()}", self.level(levels[pin]))

    def loads(self, load_pf):
        for output in self.cell.outputs:
            self.lines.append(f"alter c{output.lower()} = {load_pf * 1e-12:.6g}")

    def drive(self, output, volts, closed, until=None):
        """The source that pre-charges, holds or ramps a three-state output, through its switch."""
        name = output.lower()
        if output not in self.cell.three_state:
            return
        if isinstance(volts, tuple):
            self.pulse(f"vdrv_{name}", *volts)
        else:
            self.pulse(f"vdrv_{name}", volts)
        if not closed:
            self.pulse(f"vsw_{name}", 0.0)
        elif until is None:
            self.pulse(f"vsw_{name}", 1.0)
        else:
            self.pulse(f"vsw_{name}", 1.0, 0.0, until, 0.001)

    def open_all(self):
        for output in self.cell.three_state:
            self.drive(output, 0.0, False)

    # runs

    def new_run(self, **fields):
        run = Run(name=f"r{len(self.runs)}", **fields)
        self.runs.append(run)
        return run

    def tran(self, stop_ns, slew_ns):
        step = min(5e-3, max(1e-3, ramp(slew_ns) / 100))
        self.lines.append(f"tran 1p {stop_ns * 1e-9:.6g} 0 {step * 1e-9:.4g}")

    def measure(self, run, key, text):
        self.lines.append(f"meas tran {key}_{run.name} {text}")
        run.keys += (key,)

    def report(self, run):
        for key in run.keys:
            self.lines.append(f'echo "R {run.name} {key} $&{key}_{run.name}"')
        self.lines.append("destroy all")

    def crossing(self, edge, fraction=0.5):
        return f"val={fraction * self.vdd:.6g} {edge}=1"

    def edges_run(self, unit, slew, load, phase):
        """The unit's pin moves at t1 and back at t2; both output edges are measured."""
        half = ramp(slew) + SETTLE_NS + SETTLE_NS_PER_PF * load
        t1, t2 = START_NS, START_NS + half
        stop = t2 + half
        run = self.new_run(kind="edges", unit=unit, pin=unit.pin, side=unit.side, slew=slew, load=load,
                           phase=phase, window=(t1, t2, stop))
        self.hold_inputs(unit.side)
        self.loads(load)
        self.open_all()
        first, second = self.level(unit.start), self.level(1 - unit.start)
        self.pulse(f"vin_{unit.pin.lower()}", first, second, t1, ramp(slew), half - ramp(slew))
        pin_edges = (RISE, FALL) if unit.start == 0 else (FALL, RISE)
        out = unit.output.lower()
        if unit.kind == "three_state":
            # the output starts at the other rail, held there until just before the enabling edge
            self.drive(unit.output, self.level(unit.first_edge == FALL), True, t1 - 0.05)
            out_edges = (unit.first_edge,)
        else:
            out_edges = (unit.first_edge, other(unit.first_edge))
        self.tran(stop, slew)
        pin = unit.pin.lower()
        for half_index, out_edge in enumerate(out_edges):
            low, high = (0.2, 0.8) if out_edge == RISE else (0.8, 0.2)
            self.measure(run, f"d{half_index}",
                         f"trig v({pin}) {self.crossing(pin_edges[half_index])} targ v({out}) {self.crossing(out_edge)}")
            self.measure(run, f"s{half_index}",
                         f"trig v({out}) {self.crossing(out_edge, low)} targ v({out}) {self.crossing(out_edge, high)}")
            start, end = (t1, t2) if half_index == 0 else (t2, stop)
            for supply in ("vpwr", "vpb"):
                self.measure(run, f"q{half_index}{supply}", f"integ i({supply}) from={start * 1e-9:.6g} to={end * 1e-9:.6g}")
            self.measure(run, f"v{half_index}", f"find v({out}) at={(end - 0.001) * 1e-9:.6g}")
            if phase == 1:
                self.keep.append((run, f"d{half_index}"))
                self.lines.append(f"let keep[{len(self.keep) - 1}] = d{half_index}_{run.name}")
        self.report(run)
        return run

    def disable_run(self, unit, slew):
        """The output held at VDD/2 while enabled; delay until the current it drives there is a tenth."""
        t1 = START_NS + 0.5
        stop = t1 + ramp(slew) + 1.0
        run = self.new_run(kind="disable", unit=unit, pin=unit.pin, side=unit.side, slew=slew, window=(t1, stop, stop))
        self.hold_inputs(unit.side)
        self.loads(LOADS_PF[0])
        on, off = self.level(1 - unit.start), self.level(unit.start)
        self.pulse(f"vin_{unit.pin.lower()}", on, off, t1, ramp(slew), 1e3)
        self.drive(unit.output, self.vdd / 2, True)
        self.tran(stop, slew)
        out = unit.output.lower()
        self.lines.append(f"meas tran ion_{run.name} find i(vdrv_{out}) at={(t1 - 0.01) * 1e-9:.6g}")
        self.lines.append(f"let tenth_{run.name} = ion_{run.name} / 10")
        edge = FALL if unit.start == 0 else RISE
        after = f"td={t1 * 1e-9:.6g}"
        self.measure(run, "d0", f"trig v({unit.pin.lower()}) {self.crossing(edge)} {after} "
                                f"targ i(vdrv_{out}) val=$&tenth_{run.name} cross=1 {after}")
        self.lines.append(f'echo "R {run.name} ion $&ion_{run.name}"')
        self.report(run)
        return run

    def capacitance_run(self, pin, side, output=None):
        """Charge over swing at a pin: an input with the others held, or a disabled three-state output."""
        half = ramp(QUICK_NS) + SETTLE_NS
        t1, t2 = START_NS, START_NS + half
        stop = t2 + half
        run = self.new_run(kind="capacitance", pin=output or pin, side=side, slew=QUICK_NS, load=LOADS_PF[0],
                           window=(t1, t2, stop))
        self.hold_inputs(side)
        self.loads(LOADS_PF[0])
        self.open_all()
        if output:
            self.loads(0.0)
            self.drive(output, (0.0, self.vdd, t1, ramp(QUICK_NS), half - ramp(QUICK_NS)), True)
            source = f"vdrv_{output.lower()}"
        else:
            self.pulse(f"vin_{pin.lower()}", 0.0, self.vdd, t1, ramp(QUICK_NS), half - ramp(QUICK_NS))
            source = f"vin_{pin.lower()}"
        self.tran(stop, QUICK_NS)
        self.measure(run, "qr", f"integ i({source}) from={t1 * 1e-9:.6g} to={t2 * 1e-9:.6g}")
        self.measure(run, "qf", f"integ i({source}) from={t2 * 1e-9:.6g} to={stop * 1e-9:.6g}")
        self.report(run)
        return run

    def leakage_run(self, levels):
        run = self.new_run(kind="leakage", side=levels)
        self.hold_inputs(levels)
        self.loads(LOADS_PF[0])
        self.open_all()
        self.lines.append("op")
        self.lines.append(f"let lk_{run.name} = -(i(vpwr) + i(vpb)) * {self.vdd:.6g}")
        run.keys += ("lk",)
        self.report(run)
        return run

    # the whole deck

    def points(self):
        return [(slew, load) for slew in SLEWS_NS for load in LOADS_PF]

    def search_points(self):
        return [(SLEWS_NS[0], LOADS_PF[0]), (SLEWS_NS[-1], LOADS_PF[-1])]

    def contested(self):
        """(arc, edge, candidates) where more than one side state can make the edge."""
        return [(arc, edge, candidates) for arc in self.cell.arcs if arc.timing_type == "combinational"
                for edge, candidates in arc.candidates.items() if len(candidates) > 1]

    def build(self):
        cell = self.cell
        # leakage of every input state, then pin capacitance. At the default gmin of 1e-12 the
        # simulator's own junction conductances carry more current than the devices leak.
        self.lines.append(f"option gmin={LEAKAGE_GMIN:g}")
        for levels in states(cell.inputs):
            self.leakage_run(levels)
        self.lines.append("option gmin=1e-12")
        for pin in cell.inputs:
            for side in states([name for name in cell.inputs if name != pin]):
                self.capacitance_run(pin, side)
        for output in cell.three_state:
            for levels in states(cell.inputs):
                if not cell.enabled(output, levels):
                    self.capacitance_run(output, levels, output=output)
        # side-state search at two table points
        contested_units = {unit.name for _, _, candidates in self.contested() for unit, _ in candidates}
        search = {}
        for unit in cell.units:
            if unit.name in contested_units:
                for slew, load in self.search_points():
                    search[unit.name, slew, load] = self.edges_run(unit, slew, load, phase=1)
        body_search = list(self.lines)
        self.lines = []
        # choice: a unit is swept if it is the slowest for some edge at either point
        flags = {unit.name: index for index, unit in enumerate(cell.units)}
        for arc, edge, candidates in self.contested():
            for slew, load in self.search_points():
                slots = [self._slot(search[unit.name, slew, load], half) for unit, half in candidates]
                for (unit, _), slot in zip(candidates, slots):
                    others = [other_slot for other_slot in slots if other_slot != slot]
                    condition = " & ".join(f"(keep[{slot}] >= keep[{other_slot}])" for other_slot in others)
                    self.lines += [f"if {condition}", f"  let need[{flags[unit.name]}] = 1", "end"]
        for unit in cell.units:
            if unit.name not in contested_units:
                self.lines.append(f"let need[{flags[unit.name]}] = 1")
        choice = list(self.lines)
        self.lines = []
        sweep = []
        for unit in cell.units:
            self.lines = []
            for slew, load in self.points():
                self.edges_run(unit, slew, load, phase=2)
            if unit.kind == "three_state":
                for slew in SLEWS_NS:
                    self.disable_run(unit, slew)
            sweep += [f"if need[{flags[unit.name]}] > 0", *("  " + line for line in self.lines), "end"]
        self.lines = []
        body = body_search + choice + sweep
        return self._text(body)

    def source_line(self, pin):
        return f"vin_{pin.lower()} {pin} 0 pulse(0 0 0 1p 1p 1u 2u)"

    def _slot(self, run, half):
        return self.keep.index((run, f"d{half}"))

    def _text(self, body):
        cell = self.cell
        corner = self.corner
        lines = [f"* {cell.name} characterisation at {corner['name']}",
                 f'.lib "{models()}" {corner["process"]}',
                 f'.include "{self.netlist}"',
                 f".temp {corner['temp']}",
                 ".option noinit",
                 f"vpwr VPWR 0 {self.vdd}", f"vpb VPB 0 {self.vdd}", "vgnd VGND 0 0", "vnb VNB 0 0"]
        for pin in cell.inputs:
            lines.append(self.source_line(pin))
        for output in cell.outputs:
            lines.append(f"c{output.lower()} {output} 0 1f")
        for output in cell.three_state:
            name = output.lower()
            lines += [f"vdrv_{name} drv_{name} 0 pulse(0 0 0 1p 1p 1u 2u)",
                      f"vsw_{name} sw_{name} 0 pulse(0 0 0 1p 1p 1u 2u)",
                      f"s_{name} {output} drv_{name} sw_{name} 0 switch"]
        if cell.three_state:
            lines.append(".model switch sw vt=0.5 vh=0.1 ron=1 roff=1e15")
        lines.append(f"xdut {' '.join(self.ports)} {cell.name}")
        save = sorted({f"v({pin})" for pin in cell.inputs + cell.outputs}
                      | {f"i(vin_{pin.lower()})" for pin in cell.inputs}
                      | {f"i(vdrv_{output.lower()})" for output in cell.three_state} | {"i(vpwr)", "i(vpb)"}
                      | self.saved)
        lines += [".control", "set num_threads=1", f"save {' '.join(save)}",
                  # ngspice reads a one-element vector as a scalar, which cannot be indexed
                  f"let keep = vector({max(2, len(self.keep))}) * 0 - 1",
                  f"let need = vector({max(2, len(cell.units))}) * 0"]
        lines += body
        lines += ['echo "R end"', "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"
