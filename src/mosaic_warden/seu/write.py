"""Write bench of a latch: each value over the opposite stored state, with D driven by mw_inv_1."""

import argparse
import json
import os
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import campaign
from .campaign import BAND, CampaignError
from .sizing import off_rail, pwl, seconds

COMMAND = "mosaic-warden write"
DRIVER = "mw_inv_1"
DRIVER_PINS = ("A", "Y", "VGND", "VNB", "VPB", "VPWR")

SLEW_NS = 0.1
# at ss_100C_1v60 the phase nets are within 10% of their rails 0.45 ns after GATE starts to fall
GATE_FALL_NS = 0.02
D_MOVE_NS = 0.7
OPEN_NS = D_MOVE_NS + 1.0
PULSE_NS = 1.0
SETTLE_NS = 2.0
MAX_STEP_PS = 10


@dataclass
class WriteResult:
    value: int
    status: str                 # pass, not written, unsettled, no result
    delay_ns: float | None = None
    nodes_ns: float | None = None
    worst_offset_v: float | None = None
    data_sag_v: float | None = None
    note: str = ""

    @property
    def passed(self):
        return self.status == "pass"


class Bench:
    def __init__(self, latch, header, netlist, vdd):
        self.latch = latch
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        ports, _, _ = campaign.subckt_nets(netlist, DRIVER)
        missing = [pin for pin in DRIVER_PINS if pin not in [port.upper() for port in ports]]
        if missing:
            raise CampaignError(f"{netlist}: .subckt {DRIVER} lacks ports {' '.join(missing)}")
        self.driver_ports = ports
        self.ramp_ns = SLEW_NS / 0.6
        self.close_ns = OPEN_NS + PULSE_NS
        self.judge_ns = self.close_ns + self.ramp_ns + SETTLE_NS
        self.stop_ns = self.judge_ns + 0.02

    def probe(self, net):
        return self.latch.probe(net)

    def case_lines(self, value, case_id):
        """Store the complement with GATE high, close, move D, then open GATE for the write."""
        vdd, ramp = self.vdd, self.ramp_ns
        # the driver inverts, so its input starts at the level D moves to
        level = self.latch.data_level(value)
        driver_input = [(0, level * vdd), (D_MOVE_NS, level * vdd), (D_MOVE_NS + ramp, (1 - level) * vdd)]
        gate = [(0, vdd), (GATE_FALL_NS, vdd), (GATE_FALL_NS + ramp, 0.0), (OPEN_NS, 0.0), (OPEN_NS + ramp, vdd),
                (self.close_ns, vdd), (self.close_ns + ramp, 0.0), (self.stop_ns, 0.0)]
        lines = [f'echo "C {case_id}"', f"alter @vinput[pwl] = [ {pwl(driver_input)} ]",
                 f"alter @venable[pwl] = [ {pwl(gate)} ]",
                 f"tran 1p {seconds(self.stop_ns)} 0 {MAX_STEP_PS}p"]
        keys = []

        def measure(key, text):
            lines.append(f"meas tran {key}_{case_id} {text}")
            keys.append(key)

        latch = self.latch
        judged = [*latch.nodes, latch.output]
        for net in judged:
            measure(f"before_{net.lower()}", f"find {self.probe(net)} at={seconds(OPEN_NS - 0.01)}")
            measure(f"end_{net.lower()}", f"find {self.probe(net)} at={seconds(self.judge_ns)}")
        after = latch.levels(value)
        half = f"val={vdd / 2:.6g}"
        start = f"td={seconds(OPEN_NS - 0.01)}"
        for net in judged:
            edge = "rise" if after[net] else "fall"
            measure(f"t_{net.lower()}", f"trig {self.probe(latch.enable)} {half} rise=1 {start} "
                                        f"targ {self.probe(net)} {half} {edge}=1 {start}")
        window = f"from={seconds(OPEN_NS)} to={seconds(self.close_ns + ramp)}"
        measure("data_low", f"min {self.probe(latch.data)} {window}")
        measure("data_high", f"max {self.probe(latch.data)} {window}")
        lines.append(f"let reached_{case_id} = time[length(time) - 1]")
        keys.append("reached")
        lines += [f'echo "R {case_id} {key} $&{key}_{case_id}"' for key in keys]
        lines.append("destroy all")
        return lines, keys

    def text(self):
        latch = self.latch
        body, keys = [], {}
        for value in (0, 1):
            lines, measured = self.case_lines(value, f"w{value}")
            body += lines
            keys[f"w{value}"] = (value, measured)
        driver = {"A": "DI", "Y": latch.data}
        driver_nets = " ".join(driver.get(port.upper(), port) for port in self.driver_ports)
        probes = sorted({self.probe(net) for net in [*latch.nodes, latch.output, latch.data, latch.enable]})
        lines = [f"* {COMMAND}: {latch.name}, D driven by {DRIVER}",
                 f'.include "{self.header}"',
                 f'.include "{self.netlist}"',
                 ".option noinit",
                 f"vpwr VPWR 0 {self.vdd:g}", f"vpb VPB 0 {self.vdd:g}", "vgnd VGND 0 0", "vnb VNB 0 0",
                 "vinput DI 0 pwl(0 0 1 0)",
                 f"venable {latch.enable} 0 pwl(0 0 1 0)",
                 f"xdriver {driver_nets} {DRIVER}",
                 f"xdut {' '.join(latch.ports)} {latch.name}",
                 ".control", "set num_threads=1", f"save {' '.join(probes)}", *body,
                 'echo "R end"', "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n", keys

    def judge(self, value, figures, keys, aborted=None):
        latch, vdd = self.latch, self.vdd
        if aborted:
            return WriteResult(value, "no result", note=f"ngspice: {aborted}")
        absent = [key for key in keys if figures.get(key) is None and not key.startswith("t_")]
        if absent:
            return WriteResult(value, "no result", note=f"no {', '.join(absent[:3])}")
        if not campaign.reached(figures["reached"], self.stop_ns):
            return WriteResult(value, "no result", note=f"the run stopped at {figures['reached'] * 1e9:.4g} ns")
        judged = [*latch.nodes, latch.output]
        before, after = latch.levels(1 - value), latch.levels(value)
        sag = vdd - figures["data_low"] if latch.data_level(value) else figures["data_high"]
        settled = max(off_rail(figures[f"before_{net.lower()}"], before[net], vdd) for net in judged)
        if settled > BAND * vdd:
            return WriteResult(value, "unsettled", data_sag_v=sag,
                               note=f"a node was {settled:.3g} V off the stored {1 - value} before GATE opened")
        offsets = {net: off_rail(figures[f"end_{net.lower()}"], after[net], vdd) for net in judged}
        worst = max(offsets.values())
        if worst > BAND * vdd:
            return WriteResult(value, "not written", worst_offset_v=worst, data_sag_v=sag,
                               note=", ".join(f"{net} {figures[f'end_{net.lower()}']:.3g} V" for net in judged
                                              if offsets[net] > BAND * vdd))
        times = [figures[f"t_{net.lower()}"] for net in latch.nodes if before[net] != after[net]]
        delay = figures[f"t_{latch.output.lower()}"]
        if delay is None or None in times:
            return WriteResult(value, "no result", worst_offset_v=worst, data_sag_v=sag,
                               note="the nodes ended written but a 50% crossing was not measured")
        return WriteResult(value, "pass", delay * 1e9, max(times) * 1e9, worst, sag)

    def run(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        text, keys = self.text()
        path = folder / "deck.sp"
        path.write_text(text)
        text, returncode, log = campaign.ngspice(path)
        output = campaign.read_output(text, path)
        problems = []
        if returncode != 0:
            problems.append(f"{log}: ngspice exited {returncode}")
        if not output.ended:
            problems.append(f"{log}: ngspice stopped before the end of its deck")
        results = [self.judge(value, output.figures.get(case_id, {}), measured, output.aborted.get(case_id))
                   for case_id, (value, measured) in keys.items()]
        return results, problems


def summary(results):
    """The printed figures; the slowest write only when every write passed."""
    failures = sum(not result.passed for result in results)
    figures = {"writes": len(results), "failures": failures}
    if not failures:
        figures["slowest_write_ns"] = max(result.delay_ns for result in results)
    return figures


def figure(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def table(latch, results, vdd, corner):
    lines = [f"# Generated by `{COMMAND} {latch.name}` at {corner}, VDD {vdd:g} V",
             f"# D driven by {DRIVER}; GATE open {PULSE_NS:g} ns; judged {SETTLE_NS:g} ns after GATE closes "
             f"to {BAND * 100:g}% of VDD",
             "write  status       GATE->Q (ns)  GATE->nodes (ns)  worst offset (V)  D sag (V)  note"]
    for result in results:
        lines.append(f"{result.value:<6} {result.status:<12} {figure(result.delay_ns):<13} "
                     f"{figure(result.nodes_ns):<17} {figure(result.worst_offset_v):<17} "
                     f"{figure(result.data_sag_v):<10} {result.note}".rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="write bench of a latch with D driven by mw_inv_1")
    parser.add_argument("cell")
    campaign.add_inputs(parser, f"extracted netlists of the cell and {DRIVER}")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        netlist, header, folder, vdd = campaign.inputs(args, [args.cell, DRIVER])
        latch = campaign.read_latch(args.cell, netlist)
        results, problems = Bench(latch, header, netlist, vdd).run(folder / "writes")
    except (CampaignError, ValueError) as error:
        print(f"write: {error}", file=sys.stderr)
        return 2
    corner = args.corner or os.environ.get("SIGNOFF_CORNER", "the header's corner")
    (folder / "writes.txt").write_text(table(latch, results, vdd, corner))
    (folder / "writes.json").write_text(json.dumps(
        {"generated_by": f"{COMMAND} {args.cell}", "corner": corner, "vdd": vdd,
         "writes": [asdict(result) for result in results]}, indent=1) + "\n")
    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    problems += [f"write {result.value}: no result, {result.note}" for result in results if result.status == "no result"]
    for problem in problems:
        print(f"write: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
