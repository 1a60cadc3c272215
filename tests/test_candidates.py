import json

import pytest

from mosaic_warden.seu.candidates import (FACTOR, NFET, PFET, Candidate, CandidateError, Outcome, judge, kept_sizes,
                                          neighbours, read, screen)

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
