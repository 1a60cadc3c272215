"""Run one cell's deck in ngspice and turn what it prints into tables."""

import json
import re
import subprocess
from pathlib import Path

from ..build import root
from ..config import ConfigError, corners as configured
from .deck import LOADS_PF, SLEWS_NS, Deck, NetlistError, models
from .logic import states
from .plan import RISE, Cell, other

SETTLED = 0.05
TIE = 1e-5


class CharacterisationError(RuntimeError):
    pass


def corners():
    """{name: corner} of the signoff configuration and the specification it includes."""
    try:
        found = configured(root())
    except ConfigError as error:
        raise CharacterisationError(str(error)) from None
    if not found:
        raise CharacterisationError(f"{root() / 'signoff' / 'mosaic.toml'}: no [[corner]]")
    return {name: {"name": name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
            for name, corner in found.items()}


def slowest(values):
    """The keys whose value is the greatest; ties keep every such key."""
    if not values:
        raise CharacterisationError("no side state to choose from")
    top = max(values.values())
    return [key for key, value in values.items() if value == top]


def read_output(text, deck_path):
    """{run: {key: value}} from the deck's 'R run key value' lines; an empty value is a failed measure."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^R (\w+) (\w+) (.*)$", line)
        if not match:
            continue
        run, key, value = match.groups()
        value = value.strip()
        try:
            found.setdefault(run, {})[key] = float(value)
        except ValueError:
            raise CharacterisationError(f"{deck_path}: run {run} printed {key} as {value!r}, so that measure failed") from None
    if not re.search(r"^R end$", text, re.M):
        raise CharacterisationError(f"{deck_path}: ngspice stopped before the end of the deck")
    return found


def run_deck(text, folder, name, netlist):
    """Run one deck in ngspice in folder; returns {run: {key: value}}."""
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hs\n")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"error|could not|cannot", line, re.I) and "Error: measure" not in line]
    if result.returncode != 0 or errors:
        said = f"reported {errors[0].strip()!r}" if errors else f"exited {result.returncode}"
        raise CharacterisationError(f"{deck_path}: ngspice {said} on {netlist}; see {log}")
    return read_output(result.stdout, deck_path), deck_path


def simulate(cell_name, corner_name, netlist=None, folder=None):
    """Characterise one cell at one corner; returns the figures as plain data."""
    corner = corners().get(corner_name)
    if corner is None:
        raise CharacterisationError(f"no corner {corner_name!r} in the specification")
    netlist = Path(netlist or root() / "build" / "extracted" / f"{cell_name}.spice")
    folder = Path(folder or root() / "build" / "characterise" / corner_name / cell_name)
    folder.mkdir(parents=True, exist_ok=True)
    cell = Cell(cell_name)
    if cell.latch:
        from . import latch

        deck = latch.LatchDeck(cell, netlist, corner)
        leakage_text, leakage_states = latch.leakage_deck(cell, deck.netlist, deck.ports, corner, models())
        leakage, leakage_path = run_deck(leakage_text, folder, "leakage", netlist)
        measured, deck_path = run_deck(deck.build(), folder, "deck", netlist)
        return latch.assemble(deck, measured, deck_path, leakage_states, leakage, leakage_path, CharacterisationError)
    deck = Deck(cell, netlist, corner)
    measured, deck_path = run_deck(deck.build(), folder, "deck", netlist)
    return assemble(deck, measured, deck_path)


def assemble(deck, measured, deck_path):
    cell, vdd = deck.cell, deck.vdd

    def value(run, key):
        try:
            return measured[run.name][key]
        except KeyError:
            raise CharacterisationError(f"{deck_path}: run {run.name} ({run.kind} {run.pin or ''} {run.side}) "
                                        f"gave no {key}") from None

    figures = {"cell": cell.name, "corner": deck.corner["name"], "vdd": vdd, "temp": deck.corner["temp"],
               "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF)}

    # leakage of every input state, in nW
    leakage = {}
    for run in deck.runs:
        if run.kind == "leakage":
            leakage[tuple(sorted(run.side.items()))] = value(run, "lk") * 1e9
    figures["leakage"] = [{"state": dict(state), "nw": watts} for state, watts in leakage.items()]

    # pin capacitance, the largest over the other pins' states, in pF
    capacitance = {}
    for run in deck.runs:
        if run.kind == "capacitance":
            rise, fall = (abs(value(run, key)) / vdd * 1e12 for key in ("qr", "qf"))
            entry = capacitance.setdefault(run.pin, {"rise": 0.0, "fall": 0.0})
            entry["rise"], entry["fall"] = max(entry["rise"], rise), max(entry["fall"], fall)
    figures["capacitance"] = capacitance

    # the side-state choice, made again here from the two search points; ngspice compares full
    # precision and the printed values carry six digits, so near ties may go either way
    search = {(run.unit.name, run.slew, run.load): run for run in deck.runs if run.kind == "edges" and run.phase == 1}
    every = {unit.name for unit in cell.units}
    required, allowed = set(every), set(every)
    contested = deck.contested()
    if contested:
        uncontested = every - {unit.name for _, _, candidates in contested for unit, _ in candidates}
        required, allowed = set(uncontested), set(uncontested)
        for arc, edge, candidates in contested:
            for slew, load in deck.search_points():
                delays = {(unit.name, half): value(search[unit.name, slew, load], f"d{half}") for unit, half in candidates}
                top = max(delays.values())
                near = {name for (name, _), delay in delays.items() if delay >= top * (1 - TIE)}
                allowed |= near
                if len(near) == 1:
                    required |= near
    full, swept = {}, set()
    for run in deck.runs:
        if run.kind in ("edges", "disable") and run.phase != 1 and run.name in measured:
            swept.add(run.unit.name)
            full[run.kind, run.unit.name, run.slew, run.load] = run
    if not required <= swept <= allowed:
        raise CharacterisationError(f"{deck_path}: ngspice swept {sorted(swept)}, against the side-state choice "
                                    f"(at least {sorted(required)}, at most {sorted(allowed)})")
    for run in deck.runs:
        if run.kind in ("edges", "disable") and run.phase != 1 and run.unit.name in swept and run.name not in measured:
            raise CharacterisationError(f"{deck_path}: run {run.name} of swept {run.unit.name} printed nothing")
    figures["swept"] = sorted(swept, key=lambda name: int(name[1:]))
    figures["units"] = {unit.name: {"pin": unit.pin, "side": unit.side, "kind": unit.kind} for unit in cell.units}

    def leak_after(unit, half):
        levels = unit.levels(1 - unit.start if half == 0 else unit.start)
        return leakage[tuple(sorted(levels.items()))] * 1e-9

    def edge_figures(run, half, out_edge):
        delay, slew = value(run, f"d{half}"), value(run, f"s{half}")
        level = value(run, f"v{half}")
        target = vdd if out_edge == RISE else 0.0
        if abs(level - target) > SETTLED * vdd:
            raise CharacterisationError(f"{deck_path}: run {run.name} ended its window at {level:.3g} V, short of "
                                        f"{target:g} V; the window is too short")
        start, end = (run.window[0], run.window[1]) if half == 0 else (run.window[1], run.window[2])
        drawn = -vdd * (value(run, f"q{half}vpwr") + value(run, f"q{half}vpb"))
        energy = drawn - leak_after(run.unit, half) * (end - start) * 1e-9
        if out_edge == RISE:
            energy -= run.load * 1e-12 * vdd ** 2
        return delay * 1e9, slew * 1e9, energy * 1e12

    arcs = []
    for arc in cell.arcs:
        entry = {"output": arc.output, "pin": arc.pin, "timing_type": arc.timing_type, "sense": arc.sense, "tables": {}}
        for edge, candidates in sorted(arc.candidates.items()):
            delay_table, slew_table, energy_table, picked = [], [], [], []
            for slew in SLEWS_NS:
                delay_row, slew_row, energy_row, picked_row = [], [], [], []
                for load in LOADS_PF:
                    if arc.timing_type == "three_state_disable":
                        (unit, half), = candidates
                        run = full["disable", unit.name, slew, 0.0]
                        delay_row.append(value(run, "d0") * 1e9)
                        picked_row.append(unit.name)
                        continue
                    options = {}
                    for unit, half in candidates:
                        run = full.get(("edges", unit.name, slew, load))
                        if run is not None:
                            options[unit.name, half] = edge_figures(run, half, edge)
                    if not options:
                        raise CharacterisationError(f"{deck_path}: no swept side state for {arc.pin} to {arc.output} {edge}")
                    best = slowest({key: figures_[0] for key, figures_ in options.items()})[0]
                    delay, slew_value, energy = options[best]
                    delay_row.append(delay)
                    slew_row.append(slew_value)
                    energy_row.append(energy)
                    picked_row.append(best[0])
                delay_table.append(delay_row)
                slew_table.append(slew_row)
                energy_table.append(energy_row)
                picked.append(picked_row)
            entry["tables"][edge] = {"delay": delay_table, "slew": slew_table, "energy": energy_table, "picked": picked}
        arcs.append(entry)
    figures["arcs"] = arcs
    return figures


def main(argv):
    import argparse

    parser = argparse.ArgumentParser(prog="mosaic-warden characterise")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        figures = simulate(args.cell, args.corner, args.netlist)
    except (CharacterisationError, NetlistError, ValueError) as error:
        raise SystemExit(f"mosaic-warden characterise: {error}")
    out = Path(args.out or root() / "build" / "characterise" / args.corner / f"{args.cell}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(figures, indent=1) + "\n")
    print(f"wrote {out}")
    return 0
