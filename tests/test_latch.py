import json
import math
import re
import subprocess

import pytest

from mosaic_warden.characterise import latch, liberty, specify
from mosaic_warden.characterise.deck import models, ramp
from mosaic_warden.characterise.plan import Cell
from mosaic_warden.characterise.run import CharacterisationError, corners, read_output, run_deck

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "characterise"
TT = "tt_025C_1v80"
CELL = "mw_dicelatch_1"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.setenv("MOSAIC_ROOT", str(ROOT))


@pytest.fixture
def deck():
    return latch.LatchDeck(Cell(CELL), CASES / "latch_rc.spice", corners()[TT])


# definition

def test_latch_definition_reads_its_storage():
    cell = Cell(CELL)
    assert (cell.latch.enable, cell.latch.data_in, cell.latch.state) == ("GATE", "D", "IQ")
    # N2 and N4 are written from DB = !D, so N1 and N3 hold IQ
    assert sorted(node for node, holds in cell.latch.nodes.items() if holds == "IQ") == ["N1", "N3"]
    assert cell.units == [] and cell.arcs == []


def test_latch_without_nodes_fails(tmp_path, monkeypatch):
    folder = tmp_path / "cells" / CELL
    folder.mkdir(parents=True)
    text = (ROOT / "cells" / CELL / "cell.toml").read_text()
    (folder / "cell.toml").write_text(re.sub(r"\[latch.nodes\][^\[]*", "", text))
    monkeypatch.setenv("MOSAIC_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="latch"):
        Cell(CELL)


# waveforms

def test_waveform_points_rise_in_time(deck):
    deck.lines = []
    deck.waveform("GATE", 1, [(1.0, 0, 0.5), (3.0, 1, 0.01), (("gap", 3.0), 0, 0.01)])
    lets = [line for line in deck.lines if line.startswith("let ")]
    alter = deck.lines[-1]
    assert alter.startswith("alter @vin_gate[pwl]")
    tokens = alter.split("[ ")[1].rstrip(" ]").split()
    assert len(tokens) == 2 * latch.PAIRS
    times = [float(token) for token in tokens[0::2] if not token.startswith("$")]
    assert times == sorted(times)
    # the gap-relative pair is the rise at 3.0 ns plus gap, ramp 0.01 / 0.6 ns
    assert lets == [f"let wgate5 = gap + {(3.0 - ramp(0.01) / 2) * 1e-9:.6g}", f"let wgate6 = gap + {(3.0 + ramp(0.01) / 2) * 1e-9:.6g}"]


def test_waveform_with_too_many_events_fails(deck):
    with pytest.raises(ValueError, match="PWL points"):
        deck.waveform("D", 0, [(float(time), time % 2, 0.01) for time in range(1, 7)])


# the search, on a circuit with a known answer

def rc_search(deck, seed_ns):
    """The least GATE pulse that charges Q to VDD/2 through 1 kohm into 0.501 pF (0.5 pF and the deck's 1 fF)."""
    deck.lines = []

    def evaluate(search):
        deck.waveform("D", 0, [])
        deck.waveform("GATE", 0, [(0.5, 1, 0.01), (("gap", 0.5), 0, 0.01)])
        deck.tran_until(("gap", 1.0), 0.01)
        deck.lines += ["let qx = 0", f"meas tran qx find v(q) when v(gate)={0.5 * deck.vdd:g} fall=1",
                       f"let ok = qx gt {0.5 * deck.vdd:g}"]

    search = latch.Search("rc", "pulse", "rise", 0.01, 0.01, floor_ns=0.05)
    deck.search(search, evaluate, f"{seed_ns * 1e-9:g}")
    return search


def rc_boundary():
    """The pulse in closed form: the RC response to straight ramps, summed, reaches VDD/2 at GATE's falling 50%."""
    rc, edge, vdd = 0.501, ramp(0.01), 1.8

    def at_fall(gap):
        ramps = [(0.5 - edge / 2, vdd / edge), (0.5 + edge / 2, -vdd / edge),
                 (0.5 + gap - edge / 2, -vdd / edge), (0.5 + gap + edge / 2, vdd / edge)]
        end = 0.5 + gap
        return sum(slope * ((end - start) - rc * (1 - math.exp(-(end - start) / rc))) for start, slope in ramps if end > start)

    low, high = 0.1, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if at_fall(middle) < vdd / 2 else (low, middle)
    return high


@pytest.mark.parametrize("seed_ns", [0.1, 1.2])
def test_search_finds_a_known_boundary_from_either_side(deck, tmp_path, seed_ns):
    search = rc_search(deck, seed_ns)
    measured, path = run_deck(deck._text(deck.lines), tmp_path, "search", "latch_rc.spice")
    found = latch.search_result(search, measured, path, CharacterisationError)
    expected = rc_boundary()
    assert 0.35 < expected < 0.36
    assert expected - 0.001 <= found <= expected + latch.RESOLUTION_NS + 0.001
    assert measured["rc"]["count"] <= latch.SEARCH_RUNS


def test_search_result_faults():
    setup = latch.Search("setupr00", "setup", "rise", 0.01, 0.01, floor_ns=-0.6)
    good = {"setupr00": {"value": 2e-11, "phase": 3, "count": 9, "floor": 0}}
    assert latch.search_result(setup, good, "deck.sp", CharacterisationError) == pytest.approx(0.02)
    for broken, words in (({"setupr00": {**good["setupr00"], "phase": 4}}, "did not converge"),
                          ({"setupr00": {**good["setupr00"], "floor": 1}}, "floor"),
                          ({"setupr00": {"value": 2e-11}}, "no result"),
                          ({}, "no result")):
        with pytest.raises(CharacterisationError, match=words):
            latch.search_result(setup, broken, "deck.sp", CharacterisationError)
    pulse = latch.Search("pulse10", "pulse", "rise", 0.5, 0.05, floor_ns=ramp(0.5) + 0.001)
    at_floor = {"pulse10": {"value": (ramp(0.5) + 0.001) * 1e-9, "phase": 3, "count": 2, "floor": 1}}
    assert latch.search_result(pulse, at_floor, "deck.sp", CharacterisationError) == pytest.approx(ramp(0.5) + 0.001)


@pytest.mark.parametrize("values", [(0.08, 0.07), (0.07, 0.08)])
def test_pulse_width_is_the_longer_of_both_values(values):
    assert latch.pulse_width(list(values), 0.01) == 0.08


def test_pulse_width_is_no_shorter_than_its_edges():
    assert latch.pulse_width([0.3, 0.2], 1.5) == ramp(1.5)


# stored-state leakage

def test_leakage_deck_sets_every_state():
    cell = Cell(CELL)
    text, found = latch.leakage_deck(cell, CASES / "latch_rc.spice", ["D", "GATE", "Q", "VGND", "VNB", "VPB", "VPWR"],
                                     corners()[TT], models())
    assert len(found) == 6
    assert {tuple(sorted(state.items())) for state in found if state["GATE"]} == {
        (("D", 0), ("GATE", 1), ("Q", 0)), (("D", 1), ("GATE", 1), ("Q", 1))}
    # state 1 is D = 0, GATE = 0, Q = 1: N1 and N3 hold IQ = 1, N2 and N4 its complement
    assert ".nodeset v(x1.n1)=1.8" in text and ".nodeset v(x1.n2)=0" in text and ".nodeset v(Q_1)=1.8" in text


@pytest.mark.parametrize("volts, lost", [(1.8 * 0.91, False), (1.8 * 0.89, True)])
def test_a_state_just_off_its_level_is_lost(volts, lost):
    cell = Cell(CELL)
    levels = {"Q": 1.8, "N1": volts, "N2": 0.0, "N3": 1.8, "N4": 0.0}
    found = latch.lost_nets(cell.latch, "Q", {"D": 0, "GATE": 0, "Q": 1}, levels, 1.8)
    assert bool(found) == lost


# the sixteen nodes of the Hydra-DICE latch

HYDRA = "mw_hydralatch_1"
HYDRA_NETLIST = ROOT / "cells" / HYDRA / f"{HYDRA}.cdl"
# the D-class nodes, written from DB, hold IQ_N
D_CLASS = {"n2", "n4", "n5", "n7", "n10", "n12", "n13", "n15"}


def test_hydra_write_reads_all_sixteen_nodes():
    deck = latch.LatchDeck(Cell(HYDRA), HYDRA_NETLIST, corners()[TT])
    deck.lines = []
    deck.setup_run(1, 0.01, 0.01, "1.1 * ref")
    ok = next(line for line in deck.lines if line.startswith("let ok"))
    nodes = [f"n{number}" for number in range(1, 17)]
    for node in nodes:
        level = 0 if node in D_CLASS else 1.8
        assert f"meas tran end{node} find v(xdut.{node}) at=$&tend" in deck.lines
        assert f"(abs(end{node} - {level:g}) lt 0.18)" in ok
    text = deck._text(deck.lines)
    assert all(f"v(xdut.{node})" in text and f"let end{node} = 0" in text for node in nodes)


def test_hydra_hold_keeps_all_sixteen_nodes():
    deck = latch.LatchDeck(Cell(HYDRA), HYDRA_NETLIST, corners()[TT])
    deck.lines = []
    deck.hold_run(0, 0.01, 0.01)
    ok = next(line for line in deck.lines if line.startswith("let ok"))
    # D falling after the close must leave IQ = 1, so the D-class nodes stay low
    assert ok.count("(abs(end") == 16
    assert "(abs(endn10 - 0) lt 0.18)" in ok and "(abs(endn16 - 1.8) lt 0.18)" in ok


def test_hydra_leakage_deck_sets_all_sixteen_nodes():
    cell = Cell(HYDRA)
    ports = ["D", "GATE", "Q", "VGND", "VNB", "VPB", "VPWR"]
    text, found = latch.leakage_deck(cell, HYDRA_NETLIST, ports, corners()[TT], models())
    assert len(found) == 6
    # state 1 is D = 0, GATE = 0, Q = 1
    assert found[1] == {"D": 0, "GATE": 0, "Q": 1}
    for number in range(1, 17):
        level = 0 if f"n{number}" in D_CLASS else 1.8
        assert f".nodeset v(x1.n{number})={level:g}" in text
        assert f'echo "R s1 n{number} $&n{number}_1"' in text
    assert text.count(".nodeset") == 6 * 17


@pytest.mark.parametrize("volts, lost", [(1.8 * 0.91, False), (1.8 * 0.89, True)])
def test_the_last_of_sixteen_nodes_just_off_its_level_is_lost(volts, lost):
    cell = Cell(HYDRA)
    levels = {"Q": 1.8, **{node: (0.0 if node.lower() in D_CLASS else 1.8) for node in cell.latch.nodes}}
    levels["N16"] = volts
    found = latch.lost_nets(cell.latch, "Q", {"D": 0, "GATE": 0, "Q": 1}, levels, 1.8)
    assert found == ([("N16", volts)] if lost else [])


# Liberty and specify

@pytest.fixture
def latch_lib(tmp_path):
    figures = json.loads((CASES / "latch_figures.json").read_text())
    text = liberty.write([figures], corners()[TT], {CELL: 40.0}, "test")
    path = tmp_path / "latch.lib"
    path.write_text(text)
    return path


def test_liberty_of_a_latch(latch_lib):
    cell = liberty.parse(latch_lib).one("cell", CELL)
    assert cell.one("latch").attrs == {"enable": "GATE", "data_in": "D"}
    whens = sorted(group.attrs["when"] for group in cell.all("leakage_power"))
    assert whens == sorted(["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"])
    data = cell.one("pin", "D")
    kinds = {timing.attrs["timing_type"]: timing for timing in data.all("timing")}
    assert set(kinds) == {"setup_falling", "hold_falling"}
    assert kinds["setup_falling"].one("rise_constraint").numbers("values")[0][1] == pytest.approx(0.084375)
    gate = cell.one("pin", "GATE")
    assert gate.attrs["clock"] == "true"
    assert gate.one("timing").attrs["timing_type"] == "min_pulse_width"
    types = sorted(timing.attrs["timing_type"] for timing in cell.one("pin", "Q").all("timing"))
    assert types == ["combinational", "rising_edge"]


def test_specify_of_a_latch(latch_lib):
    block = specify.specify_block(liberty.parse(latch_lib).one("cell", CELL))
    assert "(posedge GATE => (Q +: D)) = (0.265, 0.204);" in block
    assert "$setuphold(negedge GATE, posedge D, 0.020, 0.000);" in block
    assert "$setuphold(negedge GATE, negedge D, -0.027, 0.039);" in block
    assert "$width(posedge GATE, 0.080);" in block


def test_specify_with_a_setup_and_no_hold_fails(latch_lib, tmp_path):
    text = latch_lib.read_text()
    start = text.index('timing_type : "hold_falling"')
    broken = text[:start] + 'timing_type : "hold_rising"' + text[start + len('timing_type : "hold_falling"'):]
    path = tmp_path / "broken.lib"
    path.write_text(broken)
    with pytest.raises(specify.SpecifyError, match="hold"):
        specify.specify_block(liberty.parse(path).one("cell", CELL))


def test_a_write_counts_only_when_every_storage_node_has_settled(deck):
    deck.lines = []
    deck.setup_run(1, 0.01, 0.01, "1.1 * ref")
    text = "\n".join(deck.lines)
    for node in ("n1", "n2", "n3", "n4"):
        assert f"meas tran end{node} find v(xdut.{node}) at=$&tend" in text
    ok = next(line for line in deck.lines if line.startswith("let ok"))
    # D = 1 writes IQ = 1, which N1 and N3 hold; N2 and N4 hold its complement
    assert "(abs(endn1 - 1.8) lt 0.18)" in ok and "(abs(endn3 - 1.8) lt 0.18)" in ok
    assert "(abs(endn2 - 0) lt 0.18)" in ok and "(abs(endn4 - 0) lt 0.18)" in ok
    assert "v(xdut.n2)" in deck._text(deck.lines)


def test_hold_keeps_every_storage_node_of_the_old_value(deck):
    deck.lines = []
    deck.hold_run(1, 0.01, 0.01)
    ok = next(line for line in deck.lines if line.startswith("let ok"))
    # D rising after the close must leave IQ = 0: N2 and N4 high
    assert "(abs(endn2 - 1.8) lt 0.18)" in ok and "(abs(endn1 - 0) lt 0.18)" in ok
