"""What a cell needs measured: its arcs, the side states of each, and the runs that show them."""

from dataclasses import dataclass, field

from ..build import definition
from .logic import Function, states

SLEWS_NS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS_PF = (0.0005, 0.002, 0.008, 0.025, 0.07)
RISE, FALL = "rise", "fall"


def other(edge):
    return FALL if edge == RISE else RISE


@dataclass
class Unit:
    """One input toggled up and down again over a fixed side state; each half is one output edge."""
    kind: str                  # "comb" or "three_state"
    pin: str
    output: str
    side: dict
    start: int                 # the pin's level before its first edge
    first_edge: str            # the output's edge after the pin's first edge (for three_state: the driven value's edge)
    name: str = ""

    def levels(self, level):
        return {**self.side, self.pin: level}


@dataclass
class Arc:
    output: str
    pin: str
    timing_type: str           # combinational, three_state_enable, three_state_disable
    candidates: dict = field(default_factory=dict)   # output edge -> [(unit, half)], half 0 is the pin's first edge

    @property
    def sense(self):
        if self.timing_type == "three_state_enable":
            return "positive_unate" if self._enable_level() else "negative_unate"
        if self.timing_type == "three_state_disable":
            return "negative_unate" if self._enable_level() else "positive_unate"
        same = set()
        for edge, candidates in self.candidates.items():
            for unit, half in candidates:
                pin_edge = (RISE if unit.start == 0 else FALL) if half == 0 else (FALL if unit.start == 0 else RISE)
                same.add(pin_edge == edge)
        return {frozenset({True}): "positive_unate", frozenset({False}): "negative_unate"}.get(frozenset(same), "non_unate")

    def _enable_level(self):
        unit = next(unit for candidates in self.candidates.values() for unit, _ in candidates)
        return 1 - unit.start


@dataclass
class Latch:
    """A latch's storage as cell.toml gives it: state names, enable and data pins, and the storage nodes."""
    state: str
    state_b: str
    enable: str
    data_in: str
    nodes: dict                # storage node -> the state name it holds (IQ or IQ_N)

    @classmethod
    def read(cls, name, data, inputs):
        where = f"cells/{name}/cell.toml"
        try:
            state, state_b = data["state"]
            enable, data_in, nodes = data["enable"], data["data_in"], data["nodes"]
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{where}: [latch] needs state = [IQ, IQ_N], enable, data_in and [latch.nodes]") from None
        if {enable, data_in} - set(inputs) or enable == data_in:
            raise ValueError(f"{where}: the latch's enable and data_in must be two input pins")
        if not nodes or set(nodes.values()) - {state, state_b}:
            raise ValueError(f"{where}: each storage node must hold {state} or {state_b}")
        return cls(state, state_b, enable, data_in, dict(nodes))


class Cell:
    def __init__(self, name):
        data = definition(name)
        self.name = name
        self.data = data
        self.inputs = [pin for pin, direction in data["pins"].items() if direction == "input"]
        self.outputs = [pin for pin, direction in data["pins"].items() if direction == "output"]
        self.latch = Latch.read(name, data["latch"], self.inputs) if "latch" in data else None
        known = set(self.inputs) | ({self.latch.state, self.latch.state_b} if self.latch else set())
        self.functions, self.three_state = {}, {}
        for output in self.outputs:
            spec = data.get("outputs", {}).get(output, {})
            if "function" not in spec:
                raise ValueError(f"cells/{name}/cell.toml: output {output} has no function")
            self.functions[output] = Function(spec["function"])
            if "three_state" in spec:
                self.three_state[output] = Function(spec["three_state"])
            unknown = set(self.functions[output].names) - known
            if unknown:
                raise ValueError(f"cells/{name}/cell.toml: {output} depends on {sorted(unknown)}, which are no inputs")
        # a latch's arcs are planned by the latch deck
        self.units, self.arcs = ([], []) if self.latch else self._plan()

    def enabled(self, output, levels):
        return output not in self.three_state or not self.three_state[output](levels)

    def _plan(self):
        units, arcs = [], []
        for output in self.outputs:
            function = self.functions[output]
            for pin in self.inputs:
                others = [name for name in self.inputs if name != pin]
                arc = Arc(output, pin, "combinational")
                for side in states(others):
                    low, high = {**side, pin: 0}, {**side, pin: 1}
                    if not (self.enabled(output, low) and self.enabled(output, high)):
                        continue
                    if function(low) == function(high):
                        continue
                    edge = RISE if function(high) else FALL
                    unit = Unit("comb", pin, output, side, 0, edge)
                    units.append(unit)
                    arc.candidates.setdefault(edge, []).append((unit, 0))
                    arc.candidates.setdefault(other(edge), []).append((unit, 1))
                if arc.candidates:
                    arcs.append(arc)
                if output not in self.three_state:
                    continue
                enable = Arc(output, pin, "three_state_enable")
                disable = Arc(output, pin, "three_state_disable")
                for side in states(others):
                    low, high = {**side, pin: 0}, {**side, pin: 1}
                    if self.enabled(output, low) == self.enabled(output, high):
                        continue
                    on = 1 if self.enabled(output, high) else 0
                    edge = RISE if function({**side, pin: on}) else FALL
                    unit = Unit("three_state", pin, output, side, 1 - on, edge)
                    units.append(unit)
                    enable.candidates.setdefault(edge, []).append((unit, 0))
                    # a disable arc's rise is 0 to Z and its fall 1 to Z
                    disable.candidates.setdefault(other(edge) if edge == RISE else RISE, []).append((unit, 1))
                if enable.candidates:
                    arcs += [enable, disable]
        for number, unit in enumerate(units):
            unit.name = f"u{number}"
        return units, arcs
