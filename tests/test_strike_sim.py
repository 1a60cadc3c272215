"""The strike source, the campaign and the write bench in ngspice, against our own hand-written deck."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mosaic_warden.seu import campaign, strike, write
from test_second_deck import DeckError, deck_text, read_figures

ROOT = Path(__file__).resolve().parents[1]
CELL = "mw_dicelatch_1"
CORNER = "tt_025C_1v80"
VDD = 1.8
NETLISTS = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in (CELL, "mw_inv_1")]
DECK = "dice_strike.sp"
CASES = ["N1/0", "N1+N2/0", "N1+N3/0", "N1+N4/0", "P2B/1"]

# Restore times and the write delay come from the same netlist and models in both decks, so what
# is left between them is the step grid of one latch against six in one run.
TIME_TOLERANCE = 0.02


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.setenv("MOSAIC_ROOT", str(ROOT))
    for netlist in NETLISTS:
        if not netlist.is_file():
            pytest.fail(f"{netlist}: no extracted netlist (run make extracted)")


def run_main(main, arguments, capsys):
    status = main(arguments)
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}, captured.err


# the source alone

def test_one_source_injects_its_charge_and_peaks_as_the_formula_says(tmp_path):
    start = campaign.STRIKE_NS * 1e-9
    deck = "\n".join([
        "* one strike source into a held node",
        "vhold node 0 0",
        "vmeter node inner 0",
        strike.source("istrike", "inner", strike.values(start, True)),
        # the same breakpoint and step cap as the campaign
        f"vmark mark 0 pwl(0 0 {start:.7g} 0 {campaign.Timing().stop_ns * 1e-9:.7g} 0)",
        ".control",
        f"tran 1p {campaign.Timing().stop_ns * 1e-9:.7g} 0 {campaign.MAX_STEP_PS}p",
        f"meas tran charge integ i(vmeter) from=0 to={campaign.Timing().judge_ns * 1e-9:.7g}",
        "meas tran peak max i(vmeter)",
        'echo "charge = $&charge"',
        'echo "peak = $&peak"',
        ".endc",
        ".end"]) + "\n"
    (tmp_path / "source.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "source.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = read_figures(done.stdout, tmp_path / "source.sp")

    tau1, tau2, charge = 5e-12, 100e-12, 50e-15
    moment = tau1 * tau2 * math.log(tau2 / tau1) / (tau2 - tau1)
    peak = charge / (tau2 - tau1) * (math.exp(-moment / tau2) - math.exp(-moment / tau1))
    assert figures["charge"] == pytest.approx(charge, rel=0.01)
    assert figures["peak"] == pytest.approx(peak, rel=0.01)
    # a factor of two or the other sense is far outside
    assert abs(figures["charge"] - 2 * charge) > 0.5 * charge and figures["peak"] > 0


# the campaign on a few cases

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("strikes")
    done = subprocess.run([sys.executable, "-m", "mosaic_warden.seu.campaign", CELL, "--corner", CORNER,
                           "--dir", str(folder), "--jobs", "2", "--cases", ",".join(CASES)],
                          cwd=ROOT, env=dict(os.environ, MOSAIC_ROOT=str(ROOT)), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {record["case"]: record for record in json.loads((folder / "strikes.json").read_text())["cases"]}


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second_deck")
    (folder / DECK).write_text(deck_text(DECK, {}))
    done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=dict(os.environ, MOSAIC_ROOT=str(ROOT)),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{DECK}.log").write_text(log)
    if done.returncode != 0:
        raise DeckError(f"{DECK}: ngspice exited with {done.returncode}, see {folder / DECK}.log")
    for line in log.splitlines():
        # only a node that never left its band may miss its crossing
        if "error" in line.lower() and "_back_" not in line and "_away_" not in line:
            raise DeckError(f"{DECK}: {line.strip()}")
    return read_figures(log, DECK)


def restore(hand, prefix):
    crossings = [hand[f"{prefix}_{edge}_{net}"] for edge in ("back", "away") for net in ("n1", "n2", "n3", "n4", "q")]
    return max(crossings) * 1e9 - campaign.STRIKE_NS


def test_verdicts_agree_with_the_hand_written_deck(cases, hand):
    # Q is !N4, so it holds the complement of the stored value, as N1 does
    def kept(prefix, value):
        return abs(hand[f"{prefix}_end_n1"] - (1 - value) * VDD) < 0.1 * VDD and \
            abs(hand[f"{prefix}_end_q"] - (1 - value) * VDD) < 0.1 * VDD

    assert (cases["N1/0"]["status"], kept("s1", 0)) == ("pass", True)
    assert (cases["N1+N2/0"]["status"], kept("s12", 0)) == ("pass", True)
    assert (cases["N1+N3/0"]["status"], kept("s13", 0)) == ("lost", False)
    assert (cases["N1+N4/0"]["status"], kept("s14", 0)) == ("lost", False)
    assert cases["P2B/1"]["status"] == "pass"
    assert hand["p2b_end_n4"] > 0.9 * VDD and hand["p2b_end_q"] < 0.1 * VDD


def test_restore_times_agree_with_the_hand_written_deck(cases, hand):
    ours = {"N1/0": cases["N1/0"]["restore_ns"], "P2B/1": cases["P2B/1"]["restore_ns"]}
    theirs = {"N1/0": restore(hand, "s1"), "P2B/1": restore(hand, "p2b")}
    for case in ours:
        assert ours[case] == pytest.approx(theirs[case], rel=TIME_TOLERANCE)
    # the two cases are far enough apart that a swap would show
    assert abs(theirs["N1/0"] - theirs["P2B/1"]) > 2 * TIME_TOLERANCE * theirs["P2B/1"]


def test_peaks_agree_with_the_hand_written_deck(cases, hand):
    assert cases["N1/0"]["peaks_v"]["N1"] == pytest.approx(hand["s1_low_n1"], abs=0.02)
    assert cases["P2B/1"]["peaks_v"]["P2B"] == pytest.approx(hand["p2b_low"], abs=0.02)


def test_a_strike_too_weak_to_cross_half_the_supply_is_dead(tmp_path, hand, capsys):
    status, printed, _ = run_main(campaign.main, [CELL, "--corner", CORNER, "--dir", str(tmp_path), "--jobs", "1",
                                                  "--charge-fc", "2", "--cases", "N1/0"], capsys)
    assert status == 0
    assert printed["dead_strikes"] == 1 and printed["failures"] == 0
    record = json.loads((tmp_path / "strikes.json").read_text())["cases"][0]
    assert record["live"] is False
    assert record["peaks_v"]["N1"] == pytest.approx(hand["weak_low_n1"], abs=0.02)
    assert hand["weak_low_n1"] > VDD / 2


def stopped_run(tmp_path, capsys, breaker, cases):
    """The campaign at tt with one of our hand-written sources that stop ngspice added to the header."""
    header = tmp_path / "header.spice"
    cards = "\n".join(campaign.section_lines("tt"))
    header.write_text(f"* tt\n{cards}\n.temp 25\n.include \"{ROOT / 'tests' / 'cases' / 'strike' / breaker}\"\n")
    status, printed, err = run_main(campaign.main, [CELL, "--netlist", str(NETLISTS[0]), "--header", str(header),
                                                    "--dir", str(tmp_path), "--vdd", "1.8", "--jobs", "1",
                                                    "--cases", cases], capsys)
    records = json.loads((tmp_path / "strikes.json").read_text())["cases"]
    return status, printed, err, [record["status"] for record in records]


def test_a_case_whose_run_stops_counts_as_a_failure(tmp_path, capsys):
    # stops ngspice when N2 rises past 2 V, which only a strike on N2 does
    status, printed, err, statuses = stopped_run(tmp_path, capsys, "nonconvergent.sp", "N1/0,N2/0")
    assert status == 1
    assert printed["single_failures"] == 1 and printed["failures"] == 1
    assert "case N2/0: no result" in err and "Timestep too small" in err
    assert statuses == ["pass", "no result"]


def test_a_run_that_stops_after_the_judging_time_is_no_pass(tmp_path, capsys):
    # every measure of N1/0 is taken before its run stops 15 ps short of the end
    status, printed, err, statuses = stopped_run(tmp_path, capsys, "late_stop.sp", "N1/0,N2/0")
    assert status == 1
    assert printed["failures"] == 1
    assert statuses == ["no result", "pass"]


def test_a_strike_of_the_wrong_sense_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    patch = ROOT / "tests" / "faults" / "strike_wrong_sign.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    done = subprocess.run([sys.executable, "-m", "mosaic_warden.seu.campaign", CELL, "--corner", CORNER,
                           "--dir", str(tmp_path / "run"), "--jobs", "1", "--cases", "N1/0,N2/1"],
                          cwd=ROOT, env=dict(os.environ, MOSAIC_ROOT=str(ROOT), PYTHONPATH=str(copy / "src")),
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "case N1/0: wrong sense" in done.stderr and "case N2/1: wrong sense" in done.stderr
    assert "failures = 2" in done.stdout


def test_the_write_bench_agrees_with_the_hand_written_deck(tmp_path, hand, capsys):
    status, printed, _ = run_main(write.main, [CELL, "--corner", CORNER, "--dir", str(tmp_path)], capsys)
    assert status == 0 and printed["failures"] == 0
    records = json.loads((tmp_path / "writes.json").read_text())["writes"]
    one = next(record for record in records if record["value"] == 1)
    assert one["delay_ns"] == pytest.approx(hand["w_delay"] * 1e9, rel=TIME_TOLERANCE)
    assert hand["w_end_q"] < 0.1 * VDD and hand["w_end_n4"] > 0.9 * VDD
