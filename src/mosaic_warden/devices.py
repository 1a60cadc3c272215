"""Core, gating and periphery transistors of a latch schematic."""

from dataclasses import dataclass
from pathlib import Path

RAILS = {"VPWR", "VGND"}


class DeviceError(ValueError):
    pass


def passes(gate, channel, nodes):
    """Whether a transistor is a transmission-gate device: its channel joins a storage node to a net that is
    neither a storage node nor a rail, and its gate is on no storage node. All names in upper case."""
    return gate not in nodes and bool(channel & nodes) and bool(channel - nodes - RAILS)


def written_nodes(pairs, nodes):
    """The storage nodes that a transmission-gate device writes, from (gate, channel) pairs in upper case."""
    return {node for gate, channel in pairs if passes(gate, channel, nodes) for node in channel & nodes}


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    model: str

    def channel(self):
        return {self.drain.upper(), self.source.upper()}


@dataclass(frozen=True)
class Groups:
    core: tuple
    gating: tuple
    periphery: tuple

    def counts(self):
        return {"core": len(self.core), "gating": len(self.gating), "periphery": len(self.periphery)}


def transistors(path, cell):
    """The transistors of subckt cell in a CDL or SPICE file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path}: no such schematic")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))

    found, inside, closed = [], False, False
    for number, line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if head == ".ends":
            closed |= inside
            inside = False
            continue
        if not inside:
            continue
        if head[0] in "xm" and len(fields) >= 6 and fields[5].startswith("sky130_fd_pr__") \
                and all("=" in field for field in fields[6:]):
            found.append(Transistor(fields[0], fields[1], fields[2], fields[3], fields[5]))
        elif head[0] in "cr" and len(fields) == 4:
            pass
        else:
            raise DeviceError(f"{path}:{number}: unreadable line: {line.strip()}")
    if not closed:
        raise DeviceError(f"{path}: no complete .subckt {cell}")
    if not found:
        raise DeviceError(f"{path}: {cell} has no transistors")
    return found


@dataclass(frozen=True)
class Pair:
    """One CCE: a PMOS with its gate on node a and its channel on node b, and an NMOS with its gate on b and its
    channel on a."""
    a: str
    b: str
    pmos: str
    nmos: str


def polarity(device):
    model = device.model.lower()
    if "pfet" in model:
        return "p"
    if "nfet" in model:
        return "n"
    raise DeviceError(f"{device.name}: model {device.model} is neither an nfet nor a pfet")


def cce_pairs(devices, nodes):
    """The CCEs among devices, each transistor in at most one pair, matched in file order."""
    nodes = {node.upper() for node in nodes}
    kinds = {device.name: polarity(device) for device in devices}
    used, pairs = set(), []
    for pmos in devices:
        a = pmos.gate.upper()
        if kinds[pmos.name] != "p" or a not in nodes:
            continue
        for b in sorted(pmos.channel() & nodes - {a}):
            nmos = next((device for device in devices if kinds[device.name] == "n" and device.name not in used
                         and device.gate.upper() == b and a in device.channel()), None)
            if nmos is not None:
                used.add(nmos.name)
                pairs.append(Pair(a, b, pmos.name, nmos.name))
                break
    return pairs


def groups(cdl_path, cell):
    """Sort the transistors of a cell's schematic; cell is its cell.toml definition.

    The core holds every CCE transistor (gate on one storage node, channel on another) and every
    transmission-gate transistor (channel between the net that writes a storage node and that node). A gating device
    sits between a core transistor's far terminal and a rail. A cell without [latch] has no core.
    """
    devices = transistors(cdl_path, cell["name"])
    latch = cell.get("latch")
    if latch is None:
        return Groups((), (), tuple(device.name for device in devices))

    # storage nodes
    try:
        nodes = {node.upper() for node in latch["nodes"]}
    except (KeyError, TypeError, AttributeError) as error:
        raise DeviceError(f"{cdl_path}: the [latch] table of {cell['name']} has no usable {error}") from error
    nets = set().union(*(device.channel() | {device.gate.upper()} for device in devices))
    missing = sorted(nodes - nets)
    if missing:
        raise DeviceError(f"{cdl_path}: storage node {missing[0]} of {cell['name']} is on no transistor")

    def cross_coupled(device):
        gate = device.gate.upper()
        return gate in nodes and bool(device.channel() & (nodes - {gate}))

    cce = [device for device in devices if cross_coupled(device)]
    core = [device for device in devices if device in cce or passes(device.gate.upper(), device.channel(), nodes)]

    # footers and headers sit on the inner sources of the CCEs
    ends = set().union(*(device.channel() for device in cce)) - nodes - RAILS
    gating = [device for device in devices if device not in core
              and device.channel() & ends and device.channel() & RAILS]
    periphery = [device for device in devices if device not in core and device not in gating]
    return Groups(*(tuple(device.name for device in group) for group in (core, gating, periphery)))


def check_core(found, expected, cdl_path):
    """Fail when the core does not hold the expected number of transistors."""
    if len(found.core) != expected:
        raise DeviceError(f"{cdl_path}: the core has {len(found.core)} transistors, expected {expected}")


def contested_pairs(cce, levels):
    """Pairs of storage nodes whose flip leaves a node held by one device against two.

    cce holds (kind, gate, node) for each CCE transistor, kind "n" or "p", node the storage node on its
    channel; levels gives every storage node's level in the stored state. A node is contested when one
    device holds it and at least two devices, now off, would push it to the other rail once their gate
    nodes flip. Pairs come in the order of levels, each as (gate, gate) in that order.
    """
    order = list(levels)
    pairs = []
    for node in order:
        level = levels[node]
        holding = "n" if level == 0 else "p"
        pushing = "p" if level == 0 else "n"
        holders = [gate for kind, gate, drain in cce
                   if drain == node and kind == holding and levels[gate] == (1 if kind == "n" else 0)]
        pushers = sorted({gate for kind, gate, drain in cce
                          if drain == node and kind == pushing and levels[gate] == (1 if kind == "p" else 0)},
                         key=order.index)
        if len(holders) == 1 and len(pushers) >= 2:
            pairs += [(first, second) for index, first in enumerate(pushers) for second in pushers[index + 1:]]
    return pairs
