"""The ngspice decks of a latch: delay tables, setup, hold and pulse-width searches, and stored-state leakage."""

from dataclasses import dataclass, field

from .deck import LEAKAGE_GMIN, QUICK_NS as QUICK, SETTLE_NS, SETTLE_NS_PER_PF, Deck, ramp
from .logic import states
from .plan import FALL, LOADS_PF, RISE, SLEWS_NS

CONSTRAINT_SLEWS_NS = (0.01, 0.5, 1.5)
PUSH_OUT = 0.10          # setup and pulse width: the delay may grow by this share
GLITCH = 0.10            # hold: the stored output may move by this share of VDD
SETTLED = 0.10           # an output within this share of VDD of its rail has settled
RESOLUTION_NS = 0.002
SEARCH_WIDTH_NS = 0.025
MAX_STEP_NS = 0.01
# a hold run judges the peak of a glitch on Q some 50 ps wide, which a 10 ps cap can step over
GLITCH_STEP_NS = 0.002
PRE_NS = 0.6              # room for a negative setup or hold
POST_NS = 1.0
SEARCH_RUNS = 40
REFERENCE_GAP_NS = 2.0
PAIRS = 10               # points of every input's PWL source
START_NS = 0.3


@dataclass
class Search:
    name: str
    kind: str               # setup, hold, pulse
    edge: str               # setup and hold: D's edge; pulse: the value written
    related_slew: float     # GATE, ns
    slew: float             # D, ns
    floor_ns: float = 0.0
    keys: tuple = field(default=("value", "phase", "count", "floor"))


class LatchDeck(Deck):
    """One deck for every transient run of a latch; its searches run as loops inside ngspice."""

    def __init__(self, cell, netlist, corner):
        super().__init__(cell, netlist, corner)
        if cell.latch is None:
            raise ValueError(f"{cell.name} has no [latch] in its cell.toml")
        self.latch = cell.latch
        self.enable, self.data = cell.latch.enable, cell.latch.data_in
        self.output, = cell.outputs
        self.searches = []
        self.saved |= {f"v(xdut.{node.lower()})" for node in cell.latch.nodes}

    # sources

    def source_line(self, pin):
        pairs = " ".join(f"{index * 1e-3:g} 0" for index in range(PAIRS))
        return f"vin_{pin.lower()} {pin} 0 pwl({pairs})"

    def waveform(self, pin, start, events):
        """PWL of one input: events are (time, level, slew), time in ns or ('gap', ns) for gap + ns."""
        points, level = [(0.0, start)], start
        for time, new, slew in events:
            half = ramp(slew) / 2
            if isinstance(time, tuple):
                points += [(("gap", time[1] - half), level), (("gap", time[1] + half), new)]
            else:
                points += [(time - half, level), (time + half, new)]
            level = new
        while len(points) < PAIRS:
            points.append((1e6 + len(points), level))
        if len(points) > PAIRS:
            raise ValueError(f"{pin}: {len(points)} PWL points, at most {PAIRS}")
        tokens = []
        for index, (time, volts) in enumerate(points):
            if isinstance(time, tuple):
                name = f"w{pin.lower()}{index}"
                self.lines.append(f"let {name} = gap + {time[1] * 1e-9:.6g}")
                tokens.append(f"$&{name}")
            else:
                tokens.append(f"{time * 1e-9:.6g}")
            tokens.append(f"{self.level(volts):.6g}")
        self.lines.append(f"alter @vin_{pin.lower()}[pwl] = [ {' '.join(tokens)} ]")

    def tran(self, stop_ns, slew_ns):
        self.tran_until(stop_ns, slew_ns)

    def tran_until(self, stop, slew, step=MAX_STEP_NS):
        """A transient to stop (ns, or ('gap', ns)); the PWL corners are breakpoints, so the cap can be loose."""
        if isinstance(stop, tuple):
            self.lines.append(f"let tstop = abs(gap) + {stop[1] * 1e-9:.6g}")
            self.lines.append("let tend = tstop - 1e-12")
            self.lines.append(f"tran 1p $&tstop 0 {step * 1e-9:.4g}")
        else:
            self.lines.append(f"tran 1p {stop * 1e-9:.6g} 0 {step * 1e-9:.4g}")

    def half(self):
        return f"{0.5 * self.vdd:.6g}"

    # delay tables

    def follow_run(self, slew, load):
        """Transparent: D up and down again with the enable held high."""
        half = ramp(slew) + SETTLE_NS + SETTLE_NS_PER_PF * load
        t1, t2 = START_NS + ramp(slew), START_NS + ramp(slew) + half
        stop = t2 + half
        run = self.new_run(kind="follow", pin=self.data, side={self.enable: 1}, slew=slew, load=load, window=(t1, t2, stop))
        self.loads(load)
        self.waveform(self.enable, 1, [])
        self.waveform(self.data, 0, [(t1, 1, slew), (t2, 0, slew)])
        self.tran(stop, slew)
        self.edge_measures(run, self.data, (RISE, FALL), (RISE, FALL), [(t1 - ramp(slew) / 2, t2 - ramp(slew) / 2),
                                                                          (t2 - ramp(slew) / 2, stop)])
        self.report(run)
        return run

    def open_run(self, edge, slew, load):
        """The enable rises over a stored opposite value, and the output takes D's value."""
        value = 1 if edge == RISE else 0
        settle = SETTLE_NS + SETTLE_NS_PER_PF * load
        fall = START_NS + ramp(slew)
        moved = fall + ramp(slew) + 0.3
        rise = moved + 0.3 + ramp(slew)
        stop = rise + ramp(slew) + settle
        run = self.new_run(kind="open", pin=self.enable, side={self.data: value}, slew=slew, load=load,
                           window=(rise - ramp(slew) / 2, stop, stop))
        self.loads(load)
        self.waveform(self.enable, 1, [(fall, 0, slew), (rise, 1, slew)])
        self.waveform(self.data, 1 - value, [(moved, value, QUICK)])
        self.tran(stop, slew)
        self.edge_measures(run, self.enable, (RISE,), (edge,), [(rise - ramp(slew) / 2, stop)], after=moved)
        self.report(run)
        return run

    def edge_measures(self, run, pin, pin_edges, out_edges, windows, after=None):
        out = self.output.lower()
        delay_after = f" td={after * 1e-9:.6g}" if after is not None else ""
        for index, (pin_edge, out_edge, (start, end)) in enumerate(zip(pin_edges, out_edges, windows)):
            low, high = (0.2, 0.8) if out_edge == RISE else (0.8, 0.2)
            self.measure(run, f"d{index}", f"trig v({pin.lower()}) {self.crossing(pin_edge)}{delay_after} "
                                           f"targ v({out}) {self.crossing(out_edge)}{delay_after}")
            self.measure(run, f"s{index}", f"trig v({out}) {self.crossing(out_edge, low)}{delay_after} "
                                           f"targ v({out}) {self.crossing(out_edge, high)}{delay_after}")
            for supply in ("vpwr", "vpb"):
                self.measure(run, f"q{index}{supply}", f"integ i({supply}) from={start * 1e-9:.6g} to={end * 1e-9:.6g}")
            self.measure(run, f"v{index}", f"find v({out}) at={(end - 0.001) * 1e-9:.6g}")

    # enable pin: capacitance and its own energy, the output standing

    def enable_run(self, value, slew):
        """The enable falls and rises again over D equal to the stored value; charge and supply energy of each edge."""
        half = ramp(slew) + SETTLE_NS
        t1 = START_NS + ramp(slew)
        t2 = t1 + half
        stop = t2 + half
        run = self.new_run(kind="enable", pin=self.enable, side={self.data: value}, slew=slew, window=(t1, t2, stop))
        self.loads(LOADS_PF[0])
        self.waveform(self.data, value, [])
        self.waveform(self.enable, 1, [(t1, 0, slew), (t2, 1, slew)])
        self.tran(stop, slew)
        source = f"vin_{self.enable.lower()}"
        for key, (start, end) in (("f", (t1 - ramp(slew) / 2, t2 - ramp(slew) / 2)), ("r", (t2 - ramp(slew) / 2, stop))):
            self.measure(run, f"q{key}", f"integ i({source}) from={start * 1e-9:.6g} to={end * 1e-9:.6g}")
            for supply in ("vpwr", "vpb"):
                self.measure(run, f"e{key}{supply}", f"integ i({supply}) from={start * 1e-9:.6g} to={end * 1e-9:.6g}")
        self.measure(run, "v", f"find v({self.output.lower()}) at={(stop - 0.001) * 1e-9:.6g}")
        self.report(run)
        return run

    def data_capacitance_run(self, enabled, stored):
        """D up and down: transparent, or closed over a stored value."""
        half = ramp(QUICK) + SETTLE_NS
        t1 = START_NS + 2 * ramp(QUICK) + 0.5
        t2 = t1 + half
        stop = t2 + half
        side = {self.enable: enabled} | ({} if enabled else {"stored": stored})
        run = self.new_run(kind="capacitance", pin=self.data, side=side, slew=QUICK, window=(t1, t2, stop))
        self.loads(LOADS_PF[0])
        if enabled:
            self.waveform(self.enable, 1, [])
            self.waveform(self.data, 0, [(t1, 1, QUICK), (t2, 0, QUICK)])
        else:
            self.waveform(self.enable, 1, [(START_NS + ramp(QUICK), 0, QUICK)])
            events = [(START_NS + 2 * ramp(QUICK) + 0.2, 0, QUICK)] if stored else []
            self.waveform(self.data, stored, events + [(t1, 1, QUICK), (t2, 0, QUICK)])
        self.tran(stop, QUICK)
        source = f"vin_{self.data.lower()}"
        self.measure(run, "qr", f"integ i({source}) from={(t1 - ramp(QUICK)) * 1e-9:.6g} to={(t2 - ramp(QUICK)) * 1e-9:.6g}")
        self.measure(run, "qf", f"integ i({source}) from={(t2 - ramp(QUICK)) * 1e-9:.6g} to={stop * 1e-9:.6g}")
        self.report(run)
        return run

    # searches

    def search(self, search, evaluate, seed):
        """The least gap that passes, bracketed from seed (a vector name) and halved down to the resolution."""
        self.searches.append(search)
        width = SEARCH_WIDTH_NS * 1e-9
        self.lines += [f"let lo = {seed} - {width:.6g}", f"let hi = {seed} + {width:.6g}", f"let step = {width:.6g}",
                       "let phase = 0", "let count = 0",
                       "while phase lt 3",
                       "  if phase eq 0", "    let gap = hi", "  end",
                       "  if phase eq 1", "    let gap = lo", "  end",
                       "  if phase eq 2", "    let gap = (lo + hi) / 2", "  end",
                       "  let atfloor = 0",
                       f"  if gap lt {search.floor_ns * 1e-9:.6g}", f"    let gap = {search.floor_ns * 1e-9:.6g}",
                       "    let atfloor = 1", "  end"]
        body, self.lines = self.lines, []
        evaluate(search)
        body += ["  " + line for line in self.lines]
        self.lines = body
        self.lines += ["  destroy all",
                       "  if phase eq 2",
                       "    if ok gt 0", "      let hi = gap", "    else", "      let lo = gap", "    end",
                       f"    if hi - lo lt {RESOLUTION_NS * 1e-9:.6g}", "      let phase = 3", "    end",
                       "  end",
                       "  if phase eq 1",
                       "    if ok gt 0",
                       "      if atfloor gt 0", "        let hi = gap", "        let lo = gap", "        let phase = 3",
                       "      else", "        let hi = lo", "        let lo = lo - step", "        let step = step * 2", "      end",
                       "    else", "      let phase = 2", "    end",
                       "  end",
                       "  if phase eq 0",
                       "    if ok gt 0", "      let phase = 1",
                       "    else", "      let lo = hi", "      let hi = hi + step", "      let step = step * 2", "    end",
                       "  end",
                       "  let count = count + 1",
                       f"  if count gt {SEARCH_RUNS}", "    let phase = 4", "  end",
                       "end",
                       f"let floorhit = hi le {search.floor_ns * 1e-9:.6g}",
                       f'echo "R {search.name} value $&hi"', f'echo "R {search.name} phase $&phase"',
                       f'echo "R {search.name} count $&count"', f'echo "R {search.name} floor $&floorhit"',
                       f"let seed_{search.name} = hi"]

    def reference(self, name, evaluate_delay):
        """The delay with the constrained event far from the enable edge; stored as vector name."""
        self.lines.append(f"let gap = {REFERENCE_GAP_NS * 1e-9:.6g}")
        evaluate_delay()
        self.lines += [f"let {name} = delay", "destroy all", f'echo "R {name} delay $&{name}"']

    def setup_run(self, value, slew, related, limit=None):
        # D's 50% at a fixed time, GATE's falling 50% a gap after it
        moved = START_NS + 2 * ramp(related) + ramp(slew) + PRE_NS
        closing = ("gap", moved)
        self.waveform(self.data, 1 - value, [(moved, value, slew)])
        self.waveform(self.enable, 1, [(closing, 0, related)])
        self.tran_until(("gap", moved + ramp(related) + ramp(slew) + POST_NS), max(slew, related))
        edge = "rise" if value else "fall"
        self.stores(value, f"trig v({self.data.lower()}) val={self.half()} {edge}=1", limit)

    def stores(self, value, trigger, limit):
        """The delay from trigger to Q taking the value, Q and the storage nodes at the end, and whether all are
        within limits."""
        edge = "rise" if value else "fall"
        self.lines += ["let delay = 1",
                       f"meas tran delay {trigger} targ v({self.output.lower()}) val={self.half()} {edge}=1",
                       "let qend = -1",
                       f"meas tran qend find v({self.output.lower()}) at=$&tend"]
        held = self.nodes_hold(value)
        if limit is not None:
            self.lines.append(f"let ok = (delay gt 0) and (delay lt {limit}) and "
                              f"(abs(qend - {self.level(value):.6g}) lt {SETTLED * self.vdd:.6g}) and {held}")

    def nodes_hold(self, value):
        """Read every storage node at the end of the run; the test that each holds its level while IQ = value.

        Q alone can read as written while the nodes are still in a slow contest that later throws the value
        back, so a write counts only when every node has settled.
        """
        tests = []
        for node, holds in self.latch.nodes.items():
            level = value if holds == self.latch.state else 1 - value
            name = f"end{node.lower()}"
            self.lines += [f"let {name} = -9", f"meas tran {name} find v(xdut.{node.lower()}) at=$&tend"]
            tests.append(f"(abs({name} - {self.level(level):.6g}) lt {SETTLED * self.vdd:.6g})")
        return " and ".join(tests)

    def hold_run(self, value, slew, related):
        closing = START_NS + 2 * ramp(related) + ramp(slew) + PRE_NS
        self.waveform(self.enable, 1, [(closing, 0, related)])
        self.waveform(self.data, 1 - value, [(("gap", closing), value, slew)])
        self.tran_until(("gap", closing + ramp(related) + ramp(slew) + POST_NS), max(slew, related), GLITCH_STEP_NS)
        out = self.output.lower()
        start = f"from={(closing - ramp(related)) * 1e-9:.6g}"
        held = self.nodes_hold(1 - value)
        if value:
            # the stored 0 must stay low
            self.lines += ["let qx = 9", f"meas tran qx max v({out}) {start} to=$&tend",
                           f"let ok = (qx lt {GLITCH * self.vdd:.6g}) and {held}"]
        else:
            self.lines += ["let qx = -9", f"meas tran qx min v({out}) {start} to=$&tend",
                           f"let ok = (qx gt {(1 - GLITCH) * self.vdd:.6g}) and {held}"]

    def pulse_run(self, value, related, limit=None):
        fall = START_NS + ramp(related)
        moved = fall + ramp(related) + 0.3
        rise = moved + ramp(QUICK) + 0.3 + ramp(related)
        self.waveform(self.enable, 1, [(fall, 0, related), (rise, 1, related), (("gap", rise), 0, related)])
        self.waveform(self.data, 1 - value, [(moved, value, QUICK)])
        self.tran_until(("gap", rise + ramp(related) + POST_NS), related)
        self.stores(value, f"trig v({self.enable.lower()}) val={self.half()} rise=1 td={(rise - ramp(related)) * 1e-9:.6g}", limit)

    def constraint_searches(self):
        self.loads(LOADS_PF[0])
        seeds = {"setup": 0.1e-9, "hold": 0.0}
        for kind in ("setup", "hold"):
            for edge in (RISE, FALL):
                value = 1 if edge == RISE else 0
                previous = None
                for row, related in enumerate(CONSTRAINT_SLEWS_NS):
                    for column, slew in enumerate(CONSTRAINT_SLEWS_NS):
                        name = f"{kind}{edge[0]}{row}{column}"
                        search = Search(name, kind, edge, related, slew,
                                        floor_ns=-(PRE_NS + ramp(related) + ramp(slew) / 2))
                        if previous is None:
                            seed = f"{seeds[kind]:.6g}"
                        else:
                            seed = f"seed_{previous}"
                        if kind == "setup":
                            self.reference(f"ref{name}", lambda: self.setup_run(value, slew, related))
                            limit = f"{1 + PUSH_OUT:g} * ref{name}"
                            self.search(search, lambda s, value=value, limit=limit: self.setup_run(value, s.slew, s.related_slew, limit), seed)
                        else:
                            self.search(search, lambda s, value=value: self.hold_run(value, s.slew, s.related_slew), seed)
                        # the next row starts from the first point of this one
                        previous = name if column < len(CONSTRAINT_SLEWS_NS) - 1 else f"{kind}{edge[0]}{row}0"

    def pulse_searches(self):
        self.loads(LOADS_PF[0])
        previous = None
        for row, related in enumerate(CONSTRAINT_SLEWS_NS):
            for value in (1, 0):
                name = f"pulse{value}{row}"
                search = Search(name, "pulse", RISE if value else FALL, related, QUICK,
                                floor_ns=ramp(related) + RESOLUTION_NS)
                self.reference(f"ref{name}", lambda: self.pulse_run(value, related))
                limit = f"{1 + PUSH_OUT:g} * ref{name}"
                seed = f"seed_{previous}" if previous else "0.2e-9"
                self.search(search, lambda s, value=value, limit=limit: self.pulse_run(value, s.related_slew, limit), seed)
                previous = name

    def build(self):
        for slew in SLEWS_NS:
            for load in LOADS_PF:
                self.follow_run(slew, load)
                for edge in (RISE, FALL):
                    self.open_run(edge, slew, load)
        for slew in SLEWS_NS:
            for value in (0, 1):
                self.enable_run(value, slew)
        for enabled, stored in ((1, 0), (0, 0), (0, 1)):
            self.data_capacitance_run(enabled, stored)
        self.constraint_searches()
        self.pulse_searches()
        return self._text(self.lines)

    def _text(self, body):
        scratch = ["lo", "hi", "step", "phase", "count", "gap", "ok", "atfloor", "delay", "qend", "qx", "tstop", "tend", "floorhit"]
        scratch += [f"end{node.lower()}" for node in self.latch.nodes]
        names = {f"w{pin.lower()}{index}" for pin in self.cell.inputs for index in range(PAIRS)}
        names |= {f"seed_{search.name}" for search in self.searches} | {f"ref{search.name}" for search in self.searches}
        # scratch vectors live in the const plot, so that destroying each run's plot keeps them
        head = [f"let {name} = 0" for name in scratch + sorted(names)]
        return super()._text(head + body)



def leakage_deck(cell, netlist_path, ports, corner, models_path):
    """One operating point for every input and stored state, each state its own copy of the cell.

    Nodesets put each copy's storage nodes and output at the state's levels; the run fails if a copy
    settles elsewhere.
    """
    latch, vdd = cell.latch, float(corner["vdd"])
    output, = cell.outputs
    lines = [f"* {cell.name} leakage of every input and stored state at {corner['name']}",
             f'.lib "{models_path}" {corner["process"]}', f'.include "{netlist_path}"', f".temp {corner['temp']}",
             ".option noinit"]
    found = []
    for levels in states(cell.inputs):
        stored_values = [levels[latch.data_in]] if levels[latch.enable] else [0, 1]
        for stored in stored_values:
            index = len(found)
            state = {**levels, output: stored}
            found.append(state)
            nets = {port: f"{port}_{index}" for port in ports}
            lines += [f"vpwr_{index} {nets['VPWR']} 0 {vdd}", f"vpb_{index} {nets['VPB']} 0 {vdd}",
                      f"vgnd_{index} {nets['VGND']} 0 0", f"vnb_{index} {nets['VNB']} 0 0"]
            lines += [f"vin_{pin.lower()}_{index} {nets[pin]} 0 {vdd * levels[pin]:g}" for pin in cell.inputs]
            lines.append(f"x{index} {' '.join(nets[port] for port in ports)} {cell.name}")
            for node, holds in latch.nodes.items():
                level = stored if holds == latch.state else 1 - stored
                lines.append(f".nodeset v(x{index}.{node.lower()})={vdd * level:g}")
            lines.append(f".nodeset v({nets[output]})={vdd * stored:g}")
    prints = []
    for index in range(len(found)):
        prints.append(f"let lk{index} = -(i(vpwr_{index}) + i(vpb_{index})) * {vdd:.6g}")
        prints.append(f'echo "R s{index} lk $&lk{index}"')
        prints.append(f"let out{index} = v({output.lower()}_{index})")
        prints.append(f'echo "R s{index} out $&out{index}"')
        for node in latch.nodes:
            prints.append(f"let {node.lower()}_{index} = v(x{index}.{node.lower()})")
            prints.append(f'echo "R s{index} {node.lower()} $&{node.lower()}_{index}"')
    lines += [".control", "set num_threads=1", f"option gmin={LEAKAGE_GMIN:g}", "op", *prints, 'echo "R end"',
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", found


def lost_nets(latch, output, state, levels, vdd):
    """[(net, volts)] of the storage nodes and output that are off the state's levels."""
    lost = []
    for net, volts in levels.items():
        holds = latch.nodes.get(net, latch.state)
        want = state[output] if holds == latch.state else 1 - state[output]
        if abs(volts - vdd * want) > SETTLED * vdd:
            lost.append((net, volts))
    return lost


def search_result(search, measured, deck_path, error):
    """A search's converged value in ns; a search that ran out of runs, or a constraint that reached its floor, fails."""
    try:
        found = measured[search.name]
        value, phase, count, floor = (found[key] for key in ("value", "phase", "count", "floor"))
    except KeyError:
        raise error(f"{deck_path}: search {search.name} printed no result") from None
    if phase != 3:
        raise error(f"{deck_path}: search {search.name} did not converge in {count:g} runs")
    if floor and search.kind != "pulse":
        raise error(f"{deck_path}: search {search.name} reached its floor of {search.floor_ns:g} ns")
    return value * 1e9


def pulse_width(values, related):
    """The least pulse that writes either value; a pulse is no shorter than its own edges."""
    return max(*values, ramp(related))


def run_window(run, half):
    """The energy window of a run's measured edge, in ns: from the start of the input's ramp."""
    t1, t2, stop = run.window
    if run.kind == "open":
        return t1, t2
    lead = ramp(run.slew) / 2
    return (t1 - lead, t2 - lead) if half == 0 else (t2 - lead, stop)


def assemble(deck, measured, deck_path, leakage_states, leakage_measured, leakage_path, error):
    """Figures of a latch as plain data, in the units of the combinational cells' figures."""
    cell, vdd, latch = deck.cell, deck.vdd, deck.latch
    output = deck.output

    def value(run_name, key, path=deck_path, found=measured):
        try:
            return found[run_name][key]
        except KeyError:
            raise error(f"{path}: {run_name} gave no {key}") from None

    figures = {"cell": cell.name, "corner": deck.corner["name"], "vdd": vdd, "temp": deck.corner["temp"],
               "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF), "constraint_slews_ns": list(CONSTRAINT_SLEWS_NS)}

    # leakage: each copy must have kept its state
    leakage = []
    for index, state in enumerate(leakage_states):
        run = f"s{index}"
        levels = {output: value(run, "out", leakage_path, leakage_measured)}
        levels |= {node: value(run, node.lower(), leakage_path, leakage_measured) for node in latch.nodes}
        lost = lost_nets(latch, output, state, levels, vdd)
        if lost:
            raise error(f"{leakage_path}: state {state} settled with {lost[0][0]} at {lost[0][1]:.3g} V")
        leakage.append({"state": state, "nw": value(run, "lk", leakage_path, leakage_measured) * 1e9})
    figures["leakage"] = leakage

    def leak(levels):
        for entry in leakage:
            if all(entry["state"][pin] == level for pin, level in levels.items()):
                return entry["nw"] * 1e-9
        raise error(f"{leakage_path}: no leakage state {levels}")

    def energy(run, key, start, end, after, rising_load=0.0):
        drawn = -vdd * (value(run.name, f"{key}vpwr") + value(run.name, f"{key}vpb"))
        return (drawn - leak(after) * (end - start) * 1e-9 - rising_load * 1e-12 * vdd ** 2) * 1e12

    def settled(run, key, target):
        level = value(run.name, key)
        if abs(level - vdd * target) > SETTLED * vdd:
            raise error(f"{deck_path}: run {run.name} ({run.kind}) ended at {level:.3g} V, short of {vdd * target:g} V")

    # capacitance, the largest over states and slews, in pF
    capacitance = {pin: {"rise": 0.0, "fall": 0.0} for pin in cell.inputs}
    pin_energy = {RISE: {}, FALL: {}}
    for run in deck.runs:
        if run.kind == "capacitance":
            for key, edge in (("qr", RISE), ("qf", FALL)):
                capacitance[run.pin][edge] = max(capacitance[run.pin][edge], abs(value(run.name, key)) / vdd * 1e12)
        if run.kind == "enable":
            stored = run.side[latch.data_in]
            settled(run, "v", stored)
            t1, t2, stop = run.window
            half = ramp(run.slew) / 2
            for key, edge, start, end, level in (("f", FALL, t1 - half, t2 - half, 0), ("r", RISE, t2 - half, stop, 1)):
                capacitance[run.pin][edge] = max(capacitance[run.pin][edge], abs(value(run.name, f"q{key}")) / vdd * 1e12)
                after = {latch.data_in: stored, latch.enable: level, output: stored}
                joules = energy(run, f"e{key}", start, end, after)
                pin_energy[edge][run.slew] = max(pin_energy[edge].get(run.slew, joules), joules)
    figures["capacitance"] = capacitance
    figures["pin_energy"] = {latch.enable: {edge: [pin_energy[edge][slew] for slew in SLEWS_NS] for edge in (RISE, FALL)}}

    # delay, slew and energy tables
    follow = {(run.slew, run.load): run for run in deck.runs if run.kind == "follow"}
    opening = {(run.side[latch.data_in], run.slew, run.load): run for run in deck.runs if run.kind == "open"}
    data_arc = {"output": output, "pin": latch.data_in, "timing_type": "combinational", "sense": "positive_unate", "tables": {}}
    enable_arc = {"output": output, "pin": latch.enable, "timing_type": "rising_edge", "sense": "non_unate", "tables": {}}
    for edge, index in ((RISE, 0), (FALL, 1)):
        level = 1 if edge == RISE else 0
        for arc, pick in ((data_arc, lambda slew, load: (follow[slew, load], index)),
                          (enable_arc, lambda slew, load: (opening[level, slew, load], 0))):
            tables = {"delay": [], "slew": [], "energy": []}
            for slew in SLEWS_NS:
                rows = {"delay": [], "slew": [], "energy": []}
                for load in LOADS_PF:
                    run, half = pick(slew, load)
                    settled(run, f"v{half}", level)
                    start, end = run_window(run, half)
                    after = {latch.data_in: level, latch.enable: 1, output: level}
                    rows["delay"].append(value(run.name, f"d{half}") * 1e9)
                    rows["slew"].append(value(run.name, f"s{half}") * 1e9)
                    rows["energy"].append(energy(run, f"q{half}", start, end, after, load if edge == RISE else 0.0))
                for key in tables:
                    tables[key].append(rows[key])
            arc["tables"][edge] = tables
    figures["arcs"] = [data_arc, enable_arc]

    # constraints and pulse width, in ns
    results = {search.name: search_result(search, measured, deck_path, error) for search in deck.searches}
    size = len(CONSTRAINT_SLEWS_NS)
    constraints = []
    for kind in ("setup", "hold"):
        entry = {"pin": latch.data_in, "related": latch.enable, "timing_type": f"{kind}_falling", "tables": {}}
        for edge in (RISE, FALL):
            entry["tables"][edge] = [[results[f"{kind}{edge[0]}{row}{column}"] for column in range(size)] for row in range(size)]
        constraints.append(entry)
    figures["constraints"] = constraints
    figures["pulse"] = {"pin": latch.enable, "high": [pulse_width([results[f"pulse1{row}"], results[f"pulse0{row}"]], related)
                                                      for row, related in enumerate(CONSTRAINT_SLEWS_NS)]}
    figures["searches"] = {search.name: {"ns": results[search.name], "runs": value(search.name, "count")} for search in deck.searches}
    return figures
