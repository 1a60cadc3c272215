import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
BENCH = ROOT / "tests" / "cases" / "block" / "readout_tb.v"


def simulate(netlist, folder):
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (KIT_VERILOG / name).is_file():
            pytest.fail(f"{KIT_VERILOG / name}: the kit's Verilog is missing (is PDK_ROOT set?)")
    models = sorted(str(path) for path in (ROOT / "cells").glob("mw_*/mw_*_[0-9].v"))
    binary = folder / "readout.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary),
                               str(KIT_VERILOG / "primitives.v"), str(KIT_VERILOG / "sky130_fd_sc_hd.v"),
                               *models, str(netlist), str(BENCH)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr[-2000:]
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    summary = re.search(r"reads=(\d+) errors=(\d+) floating=(\d+)", result.stdout)
    assert summary, f"{BENCH}: no summary line\n{result.stdout[-2000:]}"
    return [int(value) for value in summary.groups()], result.stdout


def test_every_bit_reads_back_over_the_bus(tmp_path):
    (reads, errors, floating), output = simulate(ROOT / "block" / "readout.v", tmp_path)
    assert (reads, errors, floating) == (8, 0, 0), output


def test_a_driver_left_off_is_caught(tmp_path):
    netlist = (ROOT / "block" / "readout.v").read_text()
    broken = netlist.replace(".TE(enable[2])", ".TE(1'b0)")
    assert broken != netlist
    path = tmp_path / "readout.v"
    path.write_text(broken)
    (reads, errors, floating), _ = simulate(path, tmp_path)
    assert errors == 4 and floating > 0


def test_a_status_latch_left_open_is_caught(tmp_path):
    netlist = (ROOT / "block" / "readout.v").read_text()
    broken = netlist.replace("mw_dicelatch_1 status_latch (.D(bus), .GATE(clk)", "mw_dicelatch_1 status_latch (.D(bus), .GATE(1'b0)")
    assert broken != netlist
    path = tmp_path / "readout.v"
    path.write_text(broken)
    (reads, errors, floating), _ = simulate(path, tmp_path)
    assert errors == 8 and floating == 0
