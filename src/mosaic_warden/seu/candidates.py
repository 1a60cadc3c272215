"""Off current of every (W, L) candidate in every model section, before the sizing runs pick among them."""

import argparse
import json
import math
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..build import root
from ..characterise.deck import NetlistError, section_lines

COMMAND = "python -m mosaic_warden.seu.candidates"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (25.0, 100.0)
VOLTS = 1.8
GMIN = 1e-15
FACTOR = 10.0
JOBS = 2

# the finger widths a row cell can draw, at the lengths our PCells draw
WIDTHS = (0.42, 0.5, 0.55)
GRID = {PFET: (WIDTHS, tech.LENGTHS), NFET: (WIDTHS, tech.LENGTHS)}


class CandidateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    model: str
    width: float
    length: float

    @property
    def label(self):
        kind = "pfet_01v8_hvt" if self.model == PFET else "nfet_01v8"
        return f"{kind} {self.width:g}/{self.length:g}"


@dataclass
class Outcome:
    candidate: Candidate
    currents: dict = field(default_factory=dict)    # (section, temp) -> off current in A
    stopped: dict = field(default_factory=dict)     # section -> the line that stopped ngspice
    outliers: list = field(default_factory=list)    # (section, temp, current, neighbours' median)

    @property
    def kept(self):
        return not self.stopped and not self.outliers


def grid(spec=GRID):
    return [Candidate(model, width, length) for model, (widths, lengths) in spec.items()
            for width in widths for length in lengths]


# one deck for each candidate and section, because a model that fails its parameter check stops ngspice

def deck(candidate, section, cards, temps=TEMPS):
    """Channel off current with the full supply across: gate and source on one rail, drain on the other."""
    if candidate.model == PFET:
        device = f"xdut d vdd vdd vdd {PFET} w={candidate.width:g} l={candidate.length:g}"
        drain = "vd d 0 0"
    else:
        device = f"xdut d 0 0 0 {NFET} w={candidate.width:g} l={candidate.length:g}"
        drain = "vd vdd d 0"
    lines = [f"* made by `{COMMAND}`: {candidate.label} off current, section {section}",
             *cards, f".option gmin={GMIN:g}", f"vdd vdd 0 {VOLTS:g}", drain, device,
             ".control", "set num_threads=1"]
    for temp in temps:
        lines += [f"option temp={temp:g}", "op", f'echo "R {temp:g} $&i(vd)"']
    lines += ['echo "R end"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


STOP = re.compile(r"fatal|error|abort|too small|singular", re.I)


def read(text, returncode, temps, where):
    """({temp: current}, first stopping line or None) of one deck's output."""
    currents = {}
    for line in text.splitlines():
        match = re.match(r"^R (\S+) ?(\S*)$", line)
        if not match or match.group(1) == "end":
            continue
        # a run that stopped prints nothing after the key
        if not match.group(2):
            continue
        try:
            temp = float(match.group(1))
            currents[temp] = abs(float(match.group(2)))
        except ValueError:
            raise CandidateError(f"{where}: unreadable line {line.strip()!r}") from None
    stop = next((line.strip() for line in text.splitlines() if STOP.search(line)), None)
    if returncode != 0 or stop or not re.search(r"^R end$", text, re.M) or set(currents) != set(temps):
        return {}, stop or f"ngspice exited {returncode} with {len(currents)} of {len(temps)} currents"
    return currents, None


def run_one(candidate, section, cards, folder, temps=TEMPS):
    name = f"{'p' if candidate.model == PFET else 'n'}_{candidate.width:g}_{candidate.length:g}_{section}"
    path = folder / f"{name}.sp"
    path.write_text(deck(candidate, section, cards, temps))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CandidateError("ngspice is not on PATH") from None
    (folder / f"{name}.log").write_text(done.stdout)
    return read(done.stdout, done.returncode, temps, path)


def neighbours(candidate, candidates):
    """Candidates one step away in width at the same length, or in length at the same width."""
    widths = sorted({item.width for item in candidates if item.model == candidate.model})
    lengths = sorted({item.length for item in candidates if item.model == candidate.model})
    found = []
    for axis, values in (("width", widths), ("length", lengths)):
        index = values.index(getattr(candidate, axis))
        for step in (-1, 1):
            if 0 <= index + step < len(values):
                moved = {"width": candidate.width, "length": candidate.length, axis: values[index + step]}
                found.append(Candidate(candidate.model, moved["width"], moved["length"]))
    return [item for item in found if item in candidates]


def judge(outcomes, factor=FACTOR):
    """Mark every current more than factor away from the median of its neighbours' at the same point.

    A current with no neighbour within the factor is marked first, and left out of its neighbours'
    medians, so that one wild candidate does not condemn the good ones beside it.
    """
    by_candidate = {outcome.candidate: outcome for outcome in outcomes}

    def around(outcome, point, excluded):
        return [by_candidate[item].currents[point] for item in neighbours(outcome.candidate, by_candidate)
                if point in by_candidate[item].currents and (item, point) not in excluded]

    def far(current, other):
        return current > other * factor or current < other / factor

    wild = set()
    for outcome in outcomes:
        for point, current in outcome.currents.items():
            others = around(outcome, point, set())
            if others and all(far(current, other) for other in others):
                wild.add((outcome.candidate, point))

    for outcome in outcomes:
        outcome.outliers = []
        if outcome.stopped:
            continue
        for point, current in sorted(outcome.currents.items()):
            others = around(outcome, point, wild - {(outcome.candidate, point)})
            if not others:
                outcome.outliers.append((*point, current, None))
                continue
            median = math.exp(statistics.median(math.log(max(value, 1e-30)) for value in others))
            if far(current, median):
                outcome.outliers.append((*point, current, median))
    return outcomes


def screen(candidates, folder, sections=SECTIONS, temps=TEMPS, jobs=JOBS, path=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hs\n")
    try:
        cards = {section: section_lines(section, path) for section in sections}
    except NetlistError as error:
        raise CandidateError(str(error)) from None
    outcomes = {candidate: Outcome(candidate) for candidate in candidates}
    work = [(candidate, section) for candidate in candidates for section in sections]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(lambda item: run_one(item[0], item[1], cards[item[1]], folder, temps), work))
    for (candidate, section), (currents, stop) in zip(work, done):
        if stop:
            outcomes[candidate].stopped[section] = stop
        for temp, current in currents.items():
            outcomes[candidate].currents[(section, temp)] = current
    return judge(list(outcomes.values()))


def records(outcomes):
    return [{"model": outcome.candidate.model, "w": outcome.candidate.width, "l": outcome.candidate.length,
             "kept": outcome.kept,
             "off_pa": {f"{section} {temp:g}C": current * 1e12 for (section, temp), current in outcome.currents.items()},
             "stopped": outcome.stopped,
             "outliers": [{"point": f"{section} {temp:g}C", "off_pa": current * 1e12,
                           "neighbours_pa": None if median is None else median * 1e12}
                          for section, temp, current, median in outcome.outliers]}
            for outcome in outcomes]


def table(outcomes, sections=SECTIONS, temps=TEMPS):
    points = [(section, temp) for section in sections for temp in temps]
    lines = [f"# Generated by `{COMMAND}`",
             f"# off current in pA, {VOLTS:g} V across the channel, gmin {GMIN:g}; a candidate is dropped when a "
             f"section stops ngspice or a current lies more than {FACTOR:g} times from its neighbours' median",
             "candidate                  kept  " + " ".join(f"{section} {temp:g}C".rjust(10) for section, temp in points)]
    for outcome in outcomes:
        row = " ".join((f"{outcome.currents[point] * 1e12:10.3g}" if point in outcome.currents else "   stopped")
                       for point in points)
        lines.append(f"{outcome.candidate.label:<26} {'yes' if outcome.kept else 'NO ':<5} {row}")
    return "\n".join(lines) + "\n"


def kept_sizes(path):
    """{(model, w, l): kept} of a screen's results.json; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise CandidateError(f"{path}: no candidate screen; run `{COMMAND}` first")
    try:
        data = json.loads(path.read_text())
        return {(item["model"], float(item["w"]), float(item["l"])): bool(item["kept"]) for item in data["candidates"]}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise CandidateError(f"{path}: unreadable candidate screen ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="off current of MOS candidates in every model section")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at once (default {JOBS})")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = root() / "build" / "sizing" / "candidates"
    try:
        outcomes = screen(grid(), folder, jobs=args.jobs)
    except CandidateError as error:
        print(f"candidates: {error}", file=sys.stderr)
        return 2
    (folder / "results.json").write_text(json.dumps({"generated_by": COMMAND, "factor": FACTOR,
                                                     "candidates": records(outcomes)}, indent=1) + "\n")
    text = table(outcomes)
    (folder / "results.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
