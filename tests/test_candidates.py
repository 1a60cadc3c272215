import json
import re
import subprocess

import pytest

from mosaic_warden.characterise.deck import section_lines
from mosaic_warden.seu.candidates import (FACTOR, GMIN, NFET, PFET, Candidate, CandidateError, Outcome, judge,
                                          kept_sizes, neighbours, read, screen)
from mosaic_warden.seu.sizing import read_netlist

from conftest import ROOT

CELL = "mw_dicelatch_1"

POINT = ("tt", 25.0)


def grid(currents):
    """Outcomes of PMOS candidates from {(w, l): current at one point}."""
    return [Outcome(Candidate(PFET, w, l), {POINT: current}) for (w, l), current in currents.items()]


def flat(centre):
    """A 3 x 3 grid at 1 pA with the middle candidate at CENTRE."""
    currents = {(w, l): 1e-12 for w in (0.42, 0.5, 0.55) for l in (0.15, 0.35, 0.5)}
    currents[(0.5, 0.35)] = centre
    return grid(currents)


def middle(outcomes):
    return next(outcome for outcome in outcomes if outcome.candidate == Candidate(PFET, 0.5, 0.35))


@pytest.mark.parametrize("centre, kept", [
    (FACTOR * 1.01e-12, False), (FACTOR * 0.99e-12, True),
    (1e-12 / FACTOR / 1.01, False), (1e-12 / FACTOR * 1.01, True)])
def test_outlier_rule_at_its_limit(centre, kept):
    assert middle(judge(flat(centre))).kept is kept


def test_a_high_outlier_does_not_condemn_its_neighbours():
    outcomes = judge(flat(9.7e-6))
    assert [outcome.candidate for outcome in outcomes if not outcome.kept] == [Candidate(PFET, 0.5, 0.35)]


def test_neighbours_are_one_step_in_width_or_length():
    candidates = {outcome.candidate for outcome in flat(1e-12)}
    found = neighbours(Candidate(PFET, 0.42, 0.15), candidates)
    assert sorted((item.width, item.length) for item in found) == [(0.42, 0.35), (0.5, 0.15)]


def test_a_stopped_section_drops_the_candidate():
    outcomes = flat(1e-12)
    middle(outcomes).stopped["ss"] = "Fatal: Dsub is negative"
    assert not middle(judge(outcomes)).kept


def test_output_of_a_stopped_run():
    currents, stop = read("R 25 \nFatal: Dsub = -0.05 is negative.\n", 1, (25.0, 100.0), "deck.sp")
    assert currents == {} and stop.startswith("Fatal")


def test_output_that_misses_a_temperature_stops():
    currents, stop = read("R 25 1e-12\nR end\n", 0, (25.0, 100.0), "deck.sp")
    assert currents == {} and "1 of 2" in stop


def test_garbled_output_fails():
    with pytest.raises(CandidateError, match="deck.sp: unreadable line"):
        read("R 25 lots\nR end\n", 0, (25.0,), "deck.sp")


def test_screen_results_missing_or_garbled_fail(tmp_path):
    with pytest.raises(CandidateError, match="no candidate screen"):
        kept_sizes(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"candidates": [{"model": PFET, "w": "wide"}]}))
    with pytest.raises(CandidateError, match="unreadable candidate screen"):
        kept_sizes(garbled)


def test_the_ss_section_drops_a_long_narrow_pmos(tmp_path):
    # finding R13: a 0.42 um hvt PMOS stops ngspice at L 0.45 and reads microamperes at L 0.4
    candidates = [Candidate(PFET, w, l) for w in (0.42, 0.5) for l in (0.35, 0.4, 0.45)]
    outcomes = {outcome.candidate: outcome for outcome in screen(candidates, tmp_path, ("ss",), (25.0,), jobs=2)}
    assert "ss" in outcomes[Candidate(PFET, 0.42, 0.45)].stopped
    assert outcomes[Candidate(PFET, 0.42, 0.4)].currents[("ss", 25.0)] > 1e-6
    assert not outcomes[Candidate(PFET, 0.42, 0.4)].kept
    assert outcomes[Candidate(PFET, 0.42, 0.35)].kept
    assert outcomes[Candidate(PFET, 0.5, 0.4)].kept


def test_an_nmos_leaks_far_less_than_a_pmos(tmp_path):
    outcomes = screen([Candidate(NFET, 0.42, 0.15), Candidate(PFET, 0.42, 0.15)], tmp_path, ("tt",), (25.0,), jobs=2)
    nmos, pmos = (outcome.currents[("tt", 25.0)] for outcome in outcomes)
    assert pmos > 20 * nmos


def test_the_latch_leaks_what_its_off_devices_add_up_to(tmp_path):
    # state D = 0, GATE = 0, Q = 1: N2 and N4 hold 0, DB, P2B and P4B hold 1, P2 and P4 hold 0
    netlist = read_netlist(ROOT / "cells" / CELL / f"{CELL}.cdl", CELL)
    sizes = {device.name: (device.model, float(dict(device.params)["w"]), float(dict(device.params)["l"]))
             for device in netlist.devices}
    # PMOS with the gate high and the drain low: the second phase inverters, the transmission gates on N2 and
    # N4, and the CCE PMOS that pull N2 and N4 up; NMOS with the gate low across the supply
    pmos = ["XMI2P", "XMI4P", "XMT2P", "XMT4P", "XMC12P", "XMC34P"]
    nmos = ["XMD1N", "XMD2N", "XMI2BN", "XMI4BN", "XMT2N", "XMT4N", "XMC12N", "XMC34N", "XMO1N", "XMO2N"]
    candidates = sorted({Candidate(*sizes[name]) for name in pmos + nmos}, key=lambda item: item.label)
    outcomes = {outcome.candidate: outcome for outcome in screen(candidates, tmp_path, ("tt",), (25.0,), jobs=2)}
    added = sum(outcomes[Candidate(*sizes[name])].currents[("tt", 25.0)] for name in pmos + nmos)

    deck = "\n".join([
        "* latch leakage in one hold state", *section_lines("tt"), ".temp 25", f".option gmin={GMIN:g}",
        f'.include "{ROOT / "cells" / CELL / f"{CELL}.cdl"}"',
        "vpwr vpwr 0 1.8", "vd d 0 0", "vg g 0 0", f"x1 d g q 0 0 vpwr vpwr {CELL}",
        ".nodeset v(x1.n1)=1.8 v(x1.n2)=0 v(x1.n3)=1.8 v(x1.n4)=0",
        ".control", "op", 'echo "R $&i(vpwr) $&v(q)"', ".endc", ".end"]) + "\n"
    (tmp_path / "latch.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "latch.sp"], cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"^R (\S+) (\S+)$", done.stdout, re.M)
    assert match, done.stdout + done.stderr
    current, q = -float(match.group(1)), float(match.group(2))
    assert q > 1.7
    assert current == pytest.approx(added, rel=0.05)
    # one device class fewer would be off by about a fifth
    assert abs(current - (added - outcomes[Candidate(*sizes["XMI2P"])].currents[("tt", 25.0)] * 2)) > 0.1 * current


def test_an_off_pmos_leaks_into_a_low_drain_whatever_its_source(tmp_path):
    # the hvt PMOS's off current at 25 C flows from the well into a low terminal under a high gate
    deck = "\n".join([
        "* hvt PMOS, gate high, drain low, source high or low", *section_lines("tt"), ".temp 25",
        f".option gmin={GMIN:g}", "vdd vdd 0 1.8", "vhigh dh 0 0", "vlow dl 0 0", "vsource sl 0 0",
        f"xhigh dh vdd vdd vdd {PFET} w=0.55 l=0.15", f"xlow dl vdd sl vdd {PFET} w=0.55 l=0.15",
        ".control", "op", 'echo "R $&i(vhigh) $&i(vlow) $&i(vsource)"', ".endc", ".end"]) + "\n"
    (tmp_path / "pmos.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "pmos.sp"], cwd=tmp_path, capture_output=True, text=True)
    match = re.search(r"^R (\S+) (\S+) (\S+)$", done.stdout, re.M)
    assert match, done.stdout + done.stderr
    high, low, source = (abs(float(value)) for value in match.groups())
    assert high == pytest.approx(1.43e-12, rel=0.01)
    assert low == pytest.approx(high, rel=0.01) and source == pytest.approx(high, rel=0.01)
