"""Strike campaign of a latch on its extracted netlist, run by signoff as a bench command."""

import argparse
import itertools
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..build import BuildError, root
from ..characterise.deck import NetlistError, ports_of, section_lines
from ..characterise.plan import Cell
from ..config import ConfigError, corners
from ..devices import DeviceError, transistors, written_nodes
from . import strike
from .sizing import SUPPLIES, off_rail, pwl, seconds

COMMAND = "mosaic-warden strike"

BAND = 0.10
SLEW_NS = 0.1
D_MOVE_NS = 0.02
STRIKE_NS = D_MOVE_NS + 1.0
DURING_NS = 1.0
SETTLE_NS = 5.0
LOOK_NS = 0.01
MAX_STEP_PS = 10
KINDS = ("single", "pair", "triple", "periphery")
SIZES = {1: "single", 2: "pair", 3: "triple"}


class CampaignError(RuntimeError):
    pass


# the latch under test

@dataclass(frozen=True)
class Latch:
    name: str
    ports: tuple
    nodes: dict                 # storage node -> 1 when it holds the stored value, 0 when its complement
    data: str
    enable: str
    output: str
    output_true: bool           # Q follows the stored value
    periphery: tuple
    data_true: bool = True      # D writes its own level as the stored value
    data_nets: tuple = ()       # inner nets driven by a transistor gated by D, which move when D moves

    def levels(self, value):
        """Written level of every storage node and of the output while VALUE is stored."""
        levels = {node: value if true else 1 - value for node, true in self.nodes.items()}
        levels[self.output] = value if self.output_true else 1 - value
        return levels

    def data_level(self, value):
        """The level of D that writes VALUE."""
        return value if self.data_true else 1 - value

    def strikeable(self):
        return (*self.nodes, *self.periphery)

    def probe(self, net):
        """The net's voltage in a deck that instantiates the cell as xdut."""
        if net.upper() in (port.upper() for port in self.ports):
            return f"v({net.lower()})"
        return f"v(xdut.{net.lower()})"


def subckt_nets(path, name):
    """The port order, every net of the cell's transistors in upper case, and the transistors."""
    try:
        ports = ports_of(path, name)
        found = transistors(path, name)
    except (NetlistError, DeviceError) as error:
        raise CampaignError(str(error)) from None
    nets = {net.upper() for device in found for net in (device.drain, device.gate, device.source)}
    return ports, nets, found


def read_latch(name, netlist):
    try:
        cell = Cell(name)
    except (BuildError, ValueError) as error:
        raise CampaignError(str(error)) from None
    if cell.latch is None or len(cell.outputs) != 1:
        raise CampaignError(f"cells/{name}/cell.toml: the campaign strikes a latch with one output")
    ports, nets, devices = subckt_nets(netlist, name)
    upper = [port.upper() for port in ports]
    missing = [pin for pin in [*cell.inputs, *cell.outputs, *SUPPLIES] if pin.upper() not in upper]
    if missing:
        raise CampaignError(f"{netlist}: .subckt {name} lacks ports {' '.join(missing)}")
    absent = [node for node in cell.latch.nodes if node.upper() not in nets]
    if absent:
        raise CampaignError(f"{netlist}: storage nodes {' '.join(absent)} are on no transistor")

    # the stored value is the level of the D-class nodes, the ones a transmission gate writes
    latch = cell.latch
    found = written_nodes(((device.gate.upper(), device.channel()) for device in devices),
                          {node.upper() for node in latch.nodes})
    written = {node for node in latch.nodes if node.upper() in found}
    held = {latch.nodes[node] for node in written}
    if len(held) != 1:
        raise CampaignError(f"{netlist}: the nodes written through a transmission gate ({' '.join(sorted(written))}) "
                            f"must all hold one state of cells/{name}/cell.toml")
    data_state = held.pop()
    other_state = latch.state_b if data_state == latch.state else latch.state
    stored = {data_state: 1, other_state: 0}
    output = cell.outputs[0]
    if cell.functions[output]({**stored, **dict.fromkeys(cell.inputs, 0)}) \
            == cell.functions[output]({data_state: 0, other_state: 1, **dict.fromkeys(cell.inputs, 0)}):
        raise CampaignError(f"cells/{name}/cell.toml: {output} does not follow the stored value")
    output_true = bool(cell.functions[output]({**stored, **dict.fromkeys(cell.inputs, 0)}))

    # every inner net that is no storage node, and the output
    inner = sorted(nets - set(upper) - {node.upper() for node in latch.nodes}, key=natural)
    periphery = (*inner, output)
    # D carries the latch's state IQ, which the D-class nodes hold or complement
    driven = {net for device in devices if device.gate.upper() == latch.data_in.upper()
              for net in device.channel()} - {"VPWR", "VGND"}
    return Latch(name, tuple(ports), {node: stored[state] for node, state in latch.nodes.items()},
                 latch.data_in, latch.enable, output, output_true, periphery, data_true=data_state == latch.state,
                 data_nets=tuple(net for net in periphery if net.upper() in driven))


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


# cases

@dataclass(frozen=True)
class Case:
    kind: str                   # single, pair, triple, periphery, quiet (no strike) or write (through D)
    value: int                  # the value stored when struck
    nets: tuple = ()

    @property
    def label(self):
        return f"{'+'.join(self.nets) or 'none'}/{self.value}"


def plan(latch):
    """Every single, pair and triple of storage nodes, then every periphery net alone, each for both values."""
    cases = []
    for size in (1, 2, 3):
        for nets in itertools.combinations(latch.nodes, size):
            cases += [Case(SIZES[size], value, nets) for value in (0, 1)]
    for net in latch.periphery:
        cases += [Case("periphery", value, (net,)) for value in (0, 1)]
    return cases


def chosen(cases, labels):
    """The cases named by label (N1+N3/0), in the order given; an unknown label fails."""
    known = {case.label.upper(): case for case in cases}
    picked = []
    for label in labels:
        case = known.get(label.upper())
        if case is None:
            raise CampaignError(f"no case {label}; a case is written as N1+N3/0 (struck nets, then the stored value)")
        picked.append(case)
    return picked


def batches(cases, count):
    """Cases dealt round the processes, so that each holds every kind."""
    count = max(1, min(count, len(cases)))
    return [cases[index::count] for index in range(count)]


def value_batches(cases, jobs):
    """(value, cases) of each process: every process holds one stored value, so that its operating point is
    that value's hold state."""
    groups = []
    for value in (0, 1):
        share = [case for case in cases if case.value == value]
        if share:
            groups += [(value, group) for group in batches(share, max(1, jobs // 2))]
    return groups


# the deck

@dataclass
class Timing:
    strike_ns: float = STRIKE_NS

    @property
    def ramp_ns(self):
        return SLEW_NS / 0.6

    @property
    def judge_ns(self):
        return self.strike_ns + SETTLE_NS

    @property
    def stop_ns(self):
        return self.judge_ns + 0.02

    @property
    def look_ns(self):
        return self.strike_ns - LOOK_NS


class Deck:
    """One ngspice process over cases of one stored value: the quiet run, then each case."""

    def __init__(self, latch, header, netlist, vdd, value, charge=strike.CHARGE, title=COMMAND):
        self.latch = latch
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        self.value = value
        self.charge = charge
        self.title = title
        self.timing = Timing()

    def probe(self, net):
        return self.latch.probe(net)

    def source_name(self, net):
        return f"istrike_{net.lower()}"

    def sign_name(self, net):
        return f"held_{net.lower()}"

    def waveforms(self):
        """GATE low throughout, with a corner at the strike so that ngspice breaks there, and D moving from the
        level that writes the stored value to its complement."""
        timing, vdd = self.timing, self.vdd
        level = self.latch.data_level(self.value)
        gate = [(0, 0.0), (timing.strike_ns, 0.0), (timing.stop_ns, 0.0)]
        data = [(0, level * vdd), (D_MOVE_NS, level * vdd), (D_MOVE_NS + timing.ramp_ns, (1 - level) * vdd)]
        return gate, data

    def source_lines(self):
        gate, data = self.waveforms()
        return [f"vdata {self.latch.data} 0 pwl({pwl(data)})", f"venable {self.latch.enable} 0 pwl({pwl(gate)})"]

    def write_lines(self):
        """The stored value written through D, GATE open from the start and closing, D still.

        Every other run starts from a .nodeset of the node map in cell.toml, so this run shows that
        the map is what a write through D leaves behind.
        """
        timing, vdd, latch = self.timing, self.vdd, self.latch
        level = latch.data_level(self.value) * vdd
        gate = [(0, vdd), (D_MOVE_NS, vdd), (D_MOVE_NS + timing.ramp_ns, 0.0), (timing.strike_ns, 0.0)]
        lines = ['echo "C w"', f"alter @venable[pwl] = [ {pwl(gate)} ]",
                 f"alter @vdata[pwl] = [ {pwl([(0, level), (timing.strike_ns, level)])} ]",
                 *[strike.alter(self.source_name(net), strike.quiet()) for net in latch.strikeable()],
                 f"tran 1p {seconds(timing.strike_ns)} 0 {MAX_STEP_PS}p"]
        keys = []
        for net in [*latch.nodes, latch.output]:
            lines.append(f"meas tran wrote_{net.lower()}_w find {self.probe(net)} at={seconds(timing.look_ns)}")
            keys.append(f"wrote_{net.lower()}")
        lines += [f'echo "R w {key} $&{key}_w"' for key in keys]
        gate, data = self.waveforms()
        lines += [f"alter @venable[pwl] = [ {pwl(gate)} ]", f"alter @vdata[pwl] = [ {pwl(data)} ]", "destroy all"]
        return lines, keys

    def strike_lines(self, case):
        """Quiet every source, then arm the struck ones by the level their net had in the quiet run."""
        lines = []
        struck = set(case.nets)
        for net in self.latch.strikeable():
            name = self.source_name(net)
            if net not in struck:
                lines.append(strike.alter(name, strike.quiet()))
                continue
            start = self.timing.strike_ns * 1e-9
            lines += [f"if ${self.sign_name(net)}",
                      "  " + strike.alter(name, strike.values(start, True, self.charge)),
                      "else",
                      "  " + strike.alter(name, strike.values(start, False, self.charge)),
                      "end"]
        return lines

    def case_lines(self, case, case_id):
        timing = self.timing
        lines = [f'echo "C {case_id}"', *self.strike_lines(case),
                 f"tran 1p {seconds(timing.stop_ns)} 0 {MAX_STEP_PS}p"]
        keys = []

        def measure(key, text):
            lines.append(f"meas tran {key}_{case_id} {text}")
            keys.append(key)

        judged = [*self.latch.nodes, self.latch.output]
        look, judge = seconds(timing.look_ns), seconds(timing.judge_ns)
        watched = judged if case.kind != "quiet" else [*judged, *self.latch.periphery]
        for net in dict.fromkeys([*watched, *case.nets]):
            measure(f"before_{net.lower()}", f"find {self.probe(net)} at={look}")
        if case.kind == "quiet":
            for net in watched:
                measure(f"move_{net.lower()}", f"find {self.probe(net)} at={seconds(D_MOVE_NS - LOOK_NS)}")
        for net in judged:
            measure(f"end_{net.lower()}", f"find {self.probe(net)} at={judge}")
        if case.kind != "quiet":
            during = f"from={seconds(timing.strike_ns)} to={seconds(timing.strike_ns + DURING_NS)}"
            for net in case.nets:
                measure(f"low_{net.lower()}", f"min {self.probe(net)} {during}")
                measure(f"high_{net.lower()}", f"max {self.probe(net)} {during}")
            window = f"from={seconds(timing.strike_ns)} to={judge}"
            measure(f"qlow_{self.latch.output.lower()}", f"min {self.probe(self.latch.output)} {window}")
            measure(f"qhigh_{self.latch.output.lower()}", f"max {self.probe(self.latch.output)} {window}")
            levels = self.latch.levels(case.value)
            after = f"td={seconds(timing.strike_ns)}"
            for net in judged:
                # back through the band's inner edge, and down from past the rail itself
                inner, outer = ((1 - BAND, "rise"), (1 + BAND, "fall")) if levels[net] else ((BAND, "fall"), (-BAND, "rise"))
                measure(f"back_{net.lower()}", f"when {self.probe(net)}={inner[0] * self.vdd:.6g} {inner[1]}=last {after}")
                measure(f"away_{net.lower()}", f"when {self.probe(net)}={outer[0] * self.vdd:.6g} {outer[1]}=last {after}")
        lines.append(f"let reached_{case_id} = time[length(time) - 1]")
        keys.append("reached")
        for key in keys:
            lines.append(f'echo "R {case_id} {key} $&{key}_{case_id}"')
        if case.kind == "quiet":
            half = self.vdd / 2
            for net in self.latch.strikeable():
                lines += [f"let {self.sign_name(net)} = before_{net.lower()}_{case_id} gt {half:.6g}",
                          f"set {self.sign_name(net)} = $&{self.sign_name(net)}"]
        lines += ["rusage everything", "destroy all"]
        return lines, keys

    def text(self, cases):
        """The deck and {case id: (case, measure keys)}; the write through D comes first, as w, then the quiet
        run, as q."""
        latch = self.latch
        other = [case.label for case in cases if case.value != self.value]
        if other:
            raise CampaignError(f"a deck of stored value {self.value} got the cases {', '.join(other)}")
        body, measured = self.write_lines()
        keys = {"w": (Case("write", self.value), measured)}
        for index, case in enumerate([Case("quiet", self.value), *cases]):
            case_id = f"c{index - 1}" if index else "q"
            lines, measured = self.case_lines(case, case_id)
            body += lines
            keys[case_id] = (case, measured)

        # the operating point is the hold state of the stored value, which the node set picks
        levels = latch.levels(self.value)
        nodeset = " ".join(f"v(xdut.{node.lower()})={levels[node] * self.vdd:g}" for node in latch.nodes)
        lines = [f"* {self.title}: {latch.name}, stored {self.value}, {len(cases)} strike cases",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"',
                 ".option noinit",
                 f"vpwr VPWR 0 {self.vdd:g}", f"vpb VPB 0 {self.vdd:g}", "vgnd VGND 0 0", "vnb VNB 0 0",
                 *self.source_lines(),
                 f"xdut {' '.join(latch.ports)} {latch.name}",
                 f".nodeset {nodeset}"]
        # the sources sit on the flattened names (xdut.n1), which ngspice joins to the cell's own nets
        lines += [strike.source(self.source_name(net), self.probe(net)[2:-1], strike.quiet())
                  for net in latch.strikeable()]
        probes = sorted({self.probe(net) for net in [*latch.strikeable(), *latch.nodes, latch.output]})
        # rusage before the first case, so that each case's own time is the elapsed time since the last call
        lines += [".control", "set num_threads=1", f"save {' '.join(probes)}", "rusage everything", *body,
                  'echo "R end"', "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n", keys


# reading a run

LINE = re.compile(r"^R (\w+) (\w+) ?(.*)$")
SINCE = re.compile(r"^elapsed time since last call \(seconds\) = (\S+)")


ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted", re.I)


@dataclass
class Output:
    figures: dict = field(default_factory=dict)     # case id -> {key: value or None}
    costs: dict = field(default_factory=dict)       # case id -> seconds from its start to its end
    aborted: dict = field(default_factory=dict)     # case id -> the first line that stopped its run
    ended: bool = False


def read_output(text, where):
    """Figures, time and aborted runs of each case from 'C id', 'R id key value' and rusage lines."""
    output = Output()
    current = timed = None
    for line in text.splitlines():
        if line.startswith("C "):
            current = timed = line[2:].strip()
            continue
        if current is not None and ABORTED.search(line):
            output.aborted.setdefault(current, line.strip())
        since = SINCE.match(line.strip())
        if since and timed is not None:
            try:
                output.costs[timed] = float(since.group(1))
            except ValueError:
                raise CampaignError(f"{where}: elapsed time {since.group(1)!r} is no number") from None
            timed = None
            continue
        match = LINE.match(line)
        if not match:
            continue
        case_id, key, value = match.groups()
        value = value.strip()
        if not value:
            output.figures.setdefault(case_id, {})[key] = None
            continue
        try:
            output.figures.setdefault(case_id, {})[key] = float(value)
        except ValueError:
            raise CampaignError(f"{where}: case {case_id} printed {key} as {value!r}") from None
    output.ended = bool(re.search(r"^R end$", text, re.M))
    return output


OPTIONAL = ("back_", "away_")


def missing(figures, keys):
    """Measures that a case needs and did not print, or printed empty."""
    return [key for key in keys
            if key not in figures or figures[key] is None and not key.startswith(OPTIONAL)]


# judging

@dataclass
class Result:
    case: Case
    status: str                 # pass, lost, unsettled, no result, wrong sense
    live: bool | None = None
    restore_ns: float | None = None
    q_glitch: bool | None = None
    worst_offset_v: float | None = None
    peaks: dict = field(default_factory=dict)
    note: str = ""
    cost_s: float | None = None

    @property
    def passed(self):
        return self.status == "pass"


def reached(last, stop_ns):
    """Whether a run got to its stop time, within a thousandth of a step."""
    return last is not None and last >= stop_ns * 1e-9 - MAX_STEP_PS * 1e-15


def written_levels(latch, figures, vdd, value, where):
    """The storage nodes and the output after a write of VALUE through D must sit at the node map's levels."""
    for net, level in latch.levels(value).items():
        volts = figures.get(f"wrote_{net.lower()}")
        if volts is None or off_rail(volts, level, vdd) > BAND * vdd:
            shown = "nothing" if volts is None else f"{volts:.4g} V"
            raise CampaignError(f"{where}: after D wrote {value}, {net} reads {shown} where the node map of the "
                                f"cell definition puts {level}")


def quiet_levels(latch, figures, vdd, value, where):
    """Level of each strikeable net in the settled hold state; the storage nodes must sit on their rails."""
    levels = latch.levels(value)
    if not reached(figures.get("reached"), Timing().stop_ns):
        raise CampaignError(f"{where}: the quiet run of value {value} did not reach its stop time")
    held = {}
    for net in latch.strikeable():
        volts, moving = figures.get(f"before_{net.lower()}"), figures.get(f"move_{net.lower()}")
        if volts is None or moving is None:
            raise CampaignError(f"{where}: the quiet run of value {value} printed no level of {net}")
        held[net] = int(volts > vdd / 2)
        # every net must be settled on the same rail when D moves as when the strike comes, but a net that D
        # drives only on a rail at each moment
        first = int(moving > vdd / 2) if net in latch.data_nets else held[net]
        if off_rail(moving, first, vdd) > BAND * vdd or off_rail(volts, held[net], vdd) > BAND * vdd:
            raise CampaignError(f"{where}: without a strike {net} reads {moving:.4g} V when D moves and "
                                f"{volts:.4g} V before the strike time, so the latch had not settled on {value}")
    for net, level in levels.items():
        for moment in ("move", "before", "end"):
            volts = figures.get(f"{moment}_{net.lower()}")
            if volts is None or off_rail(volts, level, vdd) > BAND * vdd:
                shown = "nothing" if volts is None else f"{volts:.4g} V"
                raise CampaignError(f"{where}: without a strike {net} should hold {level} but reads {shown} "
                                    f"({moment} the strike time), so the latch does not hold {value}")
    return held


def judge(latch, case, figures, keys, held, vdd, timing, aborted=None):
    """The verdict of one case from its measures and the quiet run's levels."""
    if aborted:
        return Result(case, "no result", note=f"ngspice: {aborted}")
    absent = missing(figures, keys)
    if absent:
        return Result(case, "no result", note=f"no {', '.join(absent[:3])}")
    if not reached(figures["reached"], timing.stop_ns):
        return Result(case, "no result", note=f"the run stopped at {figures['reached'] * 1e9:.4g} ns")
    levels = latch.levels(case.value)
    judged = [*latch.nodes, latch.output]

    # sense and reach of the strike on each struck net
    live, peaks = True, {}
    for net in case.nets:
        key = net.lower()
        before, lowest, highest = figures[f"before_{key}"], figures[f"low_{key}"], figures[f"high_{key}"]
        if not strike.moved_toward(held[net], before, lowest, highest):
            return Result(case, "wrong sense",
                          note=f"{net} holds {held[net]} and moved away from {1 - held[net]} "
                               f"(before {before:.3g} V, lowest {lowest:.3g} V, highest {highest:.3g} V)")
        peaks[net] = lowest if held[net] else highest
        live &= peaks[net] < vdd / 2 if held[net] else peaks[net] > vdd / 2

    settled = max(off_rail(figures[f"before_{net.lower()}"], levels[net], vdd) for net in judged)
    offsets = {net: off_rail(figures[f"end_{net.lower()}"], levels[net], vdd) for net in judged}
    worst = max(offsets.values())
    low, high = figures[f"qlow_{latch.output.lower()}"], figures[f"qhigh_{latch.output.lower()}"]
    glitch = low < vdd / 2 if levels[latch.output] else high > vdd / 2
    result = Result(case, "pass", live=live, q_glitch=glitch, worst_offset_v=worst, peaks=peaks)
    if settled > BAND * vdd:
        result.status, result.note = "unsettled", f"a node was {settled:.3g} V off its rail before the strike"
        return result
    if worst > BAND * vdd:
        result.status = "lost"
        result.note = ", ".join(f"{net} {figures[f'end_{net.lower()}']:.3g} V" for net in judged
                                if offsets[net] > BAND * vdd)
        return result

    # the last return into the band, 0 when a node never left it
    returns = [figures[f"{edge}_{net.lower()}"] for net in judged for edge in ("back", "away")
               if figures.get(f"{edge}_{net.lower()}") is not None]
    result.restore_ns = max([(moment * 1e9 - timing.strike_ns) for moment in returns], default=0.0)
    return result


def summary(results):
    """The figures that the bench prints."""
    storage = [result for result in results if result.case.kind != "periphery"]
    figures = {"strikes": len(storage),
               "periphery_strikes": sum(result.case.kind == "periphery" for result in results),
               "dead_strikes": sum(result.live is False for result in storage)}
    for kind in KINDS:
        figures[f"{kind}_failures"] = sum(not result.passed for result in results if result.case.kind == kind)
    figures["failures"] = sum(not result.passed for result in results)
    restores = [result.restore_ns for result in results if result.passed]
    if restores:
        figures["worst_restore_ns"] = max(restores)
    return figures


# running

def run_batch(deck, cases, folder):
    """One ngspice process over some cases; its log and deck stay in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    text, keys = deck.text(cases)
    path = folder / "deck.sp"
    path.write_text(text)
    text, returncode, log = ngspice(path)
    return keys, read_output(text, path), returncode, log


def spiceinit(folder):
    """ngspice reads only the run folder's start-up file, so signoff's lines go into it first."""
    lines = ["set ngbehavior=hsa"]
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and (Path(given) / ".spiceinit").is_file():
        lines = (Path(given) / ".spiceinit").read_text().splitlines()
    (folder / ".spiceinit").write_text("\n".join([*lines, "set num_threads=1"]) + "\n")


def ngspice(path):
    """Run a deck in its folder; (both streams as one text, exit status, log)."""
    spiceinit(path.parent)
    try:
        # line-buffered, so that a message on stderr never lands inside a printed line
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=path.parent,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CampaignError("stdbuf or ngspice is not on PATH") from None
    log = path.parent / "ngspice.log"
    log.write_text(done.stdout)
    if done.returncode == 127:
        raise CampaignError(f"{path}: ngspice could not be started: {done.stdout.strip()[:200]}")
    return done.stdout, done.returncode, log


def campaign(latch, cases, header, netlist, vdd, folder, jobs, charge=strike.CHARGE):
    """Results of every case, and the process time of the whole run."""
    groups = value_batches(cases, jobs)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def run(index):
        value, share = groups[index]
        return run_batch(Deck(latch, header, netlist, vdd, value, charge), share, folder / f"batch{index}")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(run, range(len(groups))))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    results, problems = [], []
    for (value, _), (keys, output, returncode, log) in zip(groups, done):
        where = str(log)
        if returncode != 0:
            problems.append(f"{log}: ngspice exited {returncode}")
        if not output.ended:
            problems.append(f"{log}: ngspice stopped before the end of its deck")
        for case_id, run in (("w", "write through D"), ("q", "quiet run")):
            if case_id in output.aborted:
                raise CampaignError(f"{where}: the {run} of value {value} stopped: {output.aborted[case_id]}")
        written_levels(latch, output.figures.get("w", {}), vdd, value, where)
        held = quiet_levels(latch, output.figures.get("q", {}), vdd, value, where)
        for case_id, (case, measured) in keys.items():
            if case.kind in ("write", "quiet"):
                continue
            result = judge(latch, case, output.figures.get(case_id, {}), measured, held, vdd,
                           Timing(), output.aborted.get(case_id))
            result.cost_s = output.costs.get(case_id)
            results.append(result)
    order = {case: index for index, case in enumerate(cases)}
    results.sort(key=lambda result: order[result.case])
    return results, cpu, problems


def table(latch, results, cpu, vdd, charge, corner):
    costs = [result.cost_s for result in results if result.cost_s is not None]
    lines = [f"# Generated by `{COMMAND} {latch.name}` at {corner}, VDD {vdd:g} V",
             f"# strike {charge * 1e15:g} fC, tau1 {strike.TAU1 * 1e12:g} ps, tau2 {strike.TAU2 * 1e12:g} ps; "
             f"judged {SETTLE_NS:g} ns after the strike to {BAND * 100:g}% of VDD",
             f"# time per case in ngspice: mean {sum(costs) / len(costs):.3f} s, greatest {max(costs):.3f} s "
             f"over {len(costs)} cases" if costs else "# time per case in ngspice: not read",
             f"# ngspice processes, model loading included: {cpu:.1f} s of CPU, {cpu / max(1, len(results)):.3f} s "
             f"per case",
             "kind       case             status       live  Q glitch  peak (V)              restore (ns)  note"]
    for result in results:
        peaks = " ".join(f"{net}:{volts:.2f}" for net, volts in result.peaks.items())
        live = {True: "yes", False: "DEAD", None: "-"}[result.live]
        glitch = {True: "yes", False: "no", None: "-"}[result.q_glitch]
        restore = "-" if result.restore_ns is None else f"{result.restore_ns:.3f}"
        lines.append(f"{result.case.kind:<10} {result.case.label:<16} {result.status:<12} {live:<5} {glitch:<9} "
                     f"{peaks:<21} {restore:<13} {result.note}".rstrip())
    return "\n".join(lines) + "\n"


def records(results):
    """The per-case table as plain data."""
    return [{"kind": result.case.kind, "case": result.case.label, "nets": list(result.case.nets),
             "value": result.case.value, "status": result.status, "live": result.live,
             "q_glitch": result.q_glitch, "restore_ns": result.restore_ns, "peaks_v": result.peaks,
             "worst_offset_v": result.worst_offset_v, "seconds": result.cost_s, "note": result.note}
            for result in results]


def setting(value, variable, what):
    found = value or os.environ.get(variable)
    if not found:
        raise CampaignError(f"no {what}: give it as an option or run under signoff, which sets {variable}")
    return found


def add_inputs(parser, netlist_help):
    parser.add_argument("--netlist", help=f"{netlist_help} (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="models, temperature and vdd (default $SIGNOFF_HEADER)")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--corner", help="a corner of the specification, in place of signoff's header and supply; "
                                         "the netlists then come from build/extracted")


def inputs(args, cells):
    """(netlist, header, run folder, vdd) from the options, else from signoff's variables.

    With --corner the header is written into the run folder from the kit's model section, and the
    cells' extracted netlists are joined into one file there.
    """
    if not args.corner:
        netlist = Path(setting(args.netlist, "SIGNOFF_NETLIST", "netlist"))
        header = Path(setting(args.header, "SIGNOFF_HEADER", "header"))
        folder = Path(setting(args.dir, "SIGNOFF_DIR", "run folder"))
        vdd = float(setting(args.vdd, "SIGNOFF_VDD", "supply"))
        if not header.is_file():
            raise CampaignError(f"{header}: no such header")
        return netlist, header, folder, vdd
    if args.header or args.vdd:
        raise CampaignError("--corner sets the header and the supply, so it takes neither --header nor --vdd")
    try:
        known = corners(root())
    except ConfigError as error:
        raise CampaignError(str(error)) from None
    if not known:
        raise CampaignError(f"{root() / 'signoff' / 'mosaic.toml'}: no [[corner]]")
    corner = known.get(args.corner)
    if corner is None:
        raise CampaignError(f"no corner {args.corner} in the specification")
    folder = Path(args.dir or root() / "build" / "seu" / cells[0] / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cards = section_lines(corner.process)
    except NetlistError as error:
        raise CampaignError(str(error)) from None
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {args.corner}", *cards, f".temp {corner.temp:g}",
                                  f".param vdd={corner.vdd:g}"]) + "\n")
    if args.netlist:
        netlist = Path(args.netlist)
    else:
        extracted = [root() / "build" / "extracted" / f"{cell}.spice" for cell in cells]
        absent = [str(path) for path in extracted if not path.is_file()]
        if absent:
            raise CampaignError(f"{', '.join(absent)}: no extracted netlist; run make extracted")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(path.read_text() for path in extracted))
    return netlist, header, folder, corner.vdd


def cores():
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="strike campaign of a latch on its extracted netlist")
    parser.add_argument("cell")
    add_inputs(parser, "extracted netlist of the cell")
    parser.add_argument("--jobs", type=int, default=0, help="ngspice processes (default: one per core)")
    parser.add_argument("--charge-fc", type=float, default=strike.CHARGE * 1e15, help="charge of every strike")
    parser.add_argument("--cases", help="comma-separated cases to run alone, as N1+N3/0")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        netlist, header, folder, vdd = inputs(args, [args.cell])
        if args.charge_fc <= 0:
            raise CampaignError(f"a strike of {args.charge_fc:g} fC carries no charge")
        latch = read_latch(args.cell, netlist)
        cases = plan(latch)
        if args.cases:
            cases = chosen(cases, args.cases.split(","))
        charge = args.charge_fc * 1e-15
        results, cpu, problems = campaign(latch, cases, header, netlist, vdd, folder / "strikes",
                                          args.jobs or cores(), charge)
    except (CampaignError, ValueError) as error:
        print(f"strike: {error}", file=sys.stderr)
        return 2
    corner = args.corner or os.environ.get("SIGNOFF_CORNER", "the header's corner")
    figures = summary(results)
    (folder / "strikes.txt").write_text(table(latch, results, cpu, vdd, charge, corner))
    (folder / "strikes.json").write_text(json.dumps(
        {"generated_by": f"{COMMAND} {args.cell}", "corner": corner, "vdd": vdd, "charge_fc": charge * 1e15,
         "cpu_s": cpu, "figures": figures, "cases": records(results)}, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    unjudged = [result for result in results if result.status in ("no result", "wrong sense")]
    for result in unjudged:
        problems.append(f"case {result.case.label}: {result.status}, {result.note}")
    for problem in problems:
        print(f"strike: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
