import os
from pathlib import Path

import pytest

from mosaic_warden.characterise import library, liberty, specify
from mosaic_warden.characterise.deck import Deck, NetlistError, ports_of
from mosaic_warden.characterise.logic import Function, FunctionError
from mosaic_warden.characterise.plan import FALL, RISE, Cell, other
from mosaic_warden.characterise.run import (SETTLED, CharacterisationError, assemble, corners, read_output,
                                            simulate, slowest)

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "characterise"
TT = "tt_025C_1v80"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.setenv("MOSAIC_ROOT", str(ROOT))


# functions

def test_function_forms():
    mux = Function("(A0 & !S) | (A1 & S)")
    assert mux.names == ["A0", "A1", "S"]
    assert [mux(dict(A0=a0, A1=a1, S=s)) for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1)] == [0, 0, 0, 1, 1, 0, 1, 1]
    assert Function("(TE')")({"TE": 1}) == 0
    assert Function("A ^ B")({"A": 1, "B": 1}) == 0


@pytest.mark.parametrize("text", ["", "(A & B", "A &", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


# arcs and senses

def test_mux_arcs():
    cell = Cell("mw_mux2_1")
    senses = {(arc.pin, arc.timing_type): arc.sense for arc in cell.arcs}
    assert senses == {("A0", "combinational"): "positive_unate", ("A1", "combinational"): "positive_unate",
                      ("S", "combinational"): "non_unate"}
    select = next(arc for arc in cell.arcs if arc.pin == "S")
    assert {unit.side["A0"] for unit, _ in select.candidates[RISE]} == {0, 1}


def test_three_state_arcs():
    cell = Cell("mw_einvp_1")
    arcs = {(arc.pin, arc.timing_type): arc for arc in cell.arcs}
    assert arcs["A", "combinational"].sense == "negative_unate"
    assert arcs["TE", "three_state_enable"].sense == "positive_unate"
    assert arcs["TE", "three_state_disable"].sense == "negative_unate"
    # a disable rise is 0 to Z: the output was driven low, so A was 1
    (unit, half), = arcs["TE", "three_state_disable"].candidates[RISE]
    assert unit.side == {"A": 1} and half == 1


# the slowest side state

def test_slowest_in_both_orders():
    assert slowest({"first": 2.0, "second": 1.0}) == ["first"]
    assert slowest({"first": 1.0, "second": 2.0}) == ["second"]
    assert slowest({"first": 1.0, "second": 1.0}) == ["first", "second"]
    with pytest.raises(CharacterisationError):
        slowest({})


def synthetic(deck, delays, swept):
    """What ngspice would print for the deck, with each unit half's delay fixed and every edge settled."""
    vdd, measured = deck.vdd, {}
    for run in deck.runs:
        if run.kind == "leakage":
            measured[run.name] = {"lk": 1e-11}
        elif run.kind == "capacitance":
            measured[run.name] = {"qr": -2e-15 * vdd, "qf": 2e-15 * vdd}
        elif run.kind == "edges" and (run.phase == 1 or run.unit.name in swept):
            values = {}
            for half, edge in enumerate((run.unit.first_edge, other(run.unit.first_edge))):
                values |= {f"d{half}": delays[run.unit.name, half] * 1e-9, f"s{half}": 5e-11,
                           f"q{half}vpwr": -1e-15, f"q{half}vpb": 0.0, f"v{half}": vdd if edge == RISE else 0.0}
            measured[run.name] = values
    return measured


def mux_deck():
    return Deck(Cell("mw_mux2_1"), CASES / "mw_mux2_1.spice", corners()[TT])


def select_delays(slow_first):
    """A0 and A1 arcs: u0 and u2 slower than u1 and u3, or the other way round; S: fixed."""
    slow, fast = (0.2, 0.1) if slow_first else (0.1, 0.2)
    delays = {}
    for unit, delay in (("u0", slow), ("u1", fast), ("u2", slow), ("u3", fast)):
        delays[unit, 0] = delays[unit, 1] = delay
    delays |= {("u4", 0): 0.3, ("u4", 1): 0.1, ("u5", 0): 0.2, ("u5", 1): 0.25}
    return delays


@pytest.mark.parametrize("slow_first", [True, False])
def test_side_state_choice_picks_the_slowest(slow_first):
    deck = mux_deck()
    deck.build()
    swept = {"u0", "u2"} if slow_first else {"u1", "u3"}
    swept |= {"u4", "u5"}
    figures = assemble(deck, synthetic(deck, select_delays(slow_first), swept), "case")
    tables = {(arc["pin"], edge): table for arc in figures["arcs"] for edge, table in arc["tables"].items()}
    assert set(figures["swept"]) == swept
    expected = "u0" if slow_first else "u1"
    assert tables["A0", RISE]["picked"][0][0] == expected
    assert tables["A0", RISE]["delay"][2][3] == pytest.approx(0.2)
    assert tables["S", RISE]["picked"][0][0] == "u4" and tables["S", RISE]["delay"][0][0] == pytest.approx(0.3)
    assert tables["S", FALL]["picked"][0][0] == "u5" and tables["S", FALL]["delay"][0][0] == pytest.approx(0.2)


def test_sweep_against_the_choice_fails():
    deck = mux_deck()
    deck.build()
    measured = synthetic(deck, select_delays(True), {"u1", "u2", "u4", "u5"})
    with pytest.raises(CharacterisationError, match="side-state choice"):
        assemble(deck, measured, "case")


@pytest.mark.parametrize("off, fails", [(SETTLED * 0.8, False), (SETTLED * 1.2, True)])
def test_an_edge_must_settle_in_its_window(off, fails):
    deck = mux_deck()
    deck.build()
    swept = {"u0", "u2", "u4", "u5"}
    measured = synthetic(deck, select_delays(True), swept)
    run = next(run for run in deck.runs if run.kind == "edges" and run.phase == 2 and run.unit.name == "u0")
    measured[run.name]["v0"] = deck.vdd * (1 - off)
    if fails:
        with pytest.raises(CharacterisationError, match="window is too short"):
            assemble(deck, measured, "case")
    else:
        assemble(deck, measured, "case")


def test_energy_takes_out_the_load_on_a_rising_output():
    deck = mux_deck()
    deck.build()
    figures = assemble(deck, synthetic(deck, select_delays(True), {"u0", "u2", "u4", "u5"}), "case")
    arc = next(arc for arc in figures["arcs"] if arc["pin"] == "A0")
    load = figures["loads_pf"][4]
    drawn = deck.vdd * 1e-15 * 1e12
    # 10 pW of leakage over the window is below 1e-7 pJ
    assert arc["tables"][FALL]["energy"][0][4] == pytest.approx(drawn, abs=1e-6)
    assert arc["tables"][RISE]["energy"][0][4] == pytest.approx(drawn - load * deck.vdd ** 2, abs=1e-6)


# netlists

@pytest.mark.parametrize("name, message", [("absent.spice", "no extracted netlist"), ("no_ends.spice", "no .ends"),
                                           ("other_cell.spice", "no .subckt mw_mux2_1")])
def test_bad_netlist_is_named(name, message):
    with pytest.raises(NetlistError, match=message) as error:
        ports_of(CASES / name, "mw_mux2_1")
    assert name in str(error.value)


def test_netlist_without_a_port_fails():
    with pytest.raises(NetlistError, match=r"missing_port.spice.*\['X'\]"):
        Deck(Cell("mw_mux2_1"), CASES / "missing_port.spice", corners()[TT])


def test_ngspice_failure_names_the_files(tmp_path):
    with pytest.raises(CharacterisationError) as error:
        simulate("mw_einvp_1", TT, CASES / "broken_device.spice", tmp_path)
    assert "broken_device.spice" in str(error.value) and "deck.sp" in str(error.value)


def test_output_reading():
    assert read_output("R r0 lk 1.5e-09\nR end\n", "deck")["r0"]["lk"] == 1.5e-09
    with pytest.raises(CharacterisationError, match="measure failed"):
        read_output("R r3 d0 \nR end\n", "deck")
    with pytest.raises(CharacterisationError, match="before the end"):
        read_output("R r0 lk 1.5e-09\n", "deck")


def test_unknown_corner_fails():
    with pytest.raises(CharacterisationError, match="no corner"):
        simulate("mw_einvp_1", "nokit_corner", CASES / "mw_mux2_1.spice")


# Liberty

def test_liberty_faults_name_the_file():
    with pytest.raises(liberty.LibertyError, match="garbled.lib"):
        liberty.parse(CASES / "garbled.lib")
    with pytest.raises(liberty.LibertyError, match="absent.lib"):
        liberty.parse(CASES / "absent.lib")


def test_written_liberty_reads_back():
    deck = mux_deck()
    deck.build()
    figures = assemble(deck, synthetic(deck, select_delays(True), {"u0", "u2", "u4", "u5"}), "case")
    text = liberty.write([figures], corners()[TT], {"mw_mux2_1": 11.2608}, "test")
    path = Path(os.environ.get("TMPDIR", "/tmp")) / "mosaic_warden_readback.lib"
    path.write_text(text)
    cell = liberty.parse(path).one("cell", "mw_mux2_1")
    path.unlink()
    timing = next(group for group in cell.one("pin", "X").all("timing") if group.attrs["related_pin"] == "S")
    assert timing.attrs["timing_sense"] == "non_unate"
    assert timing.one("cell_rise").numbers("values")[0][0] == pytest.approx(0.3)
    assert len(cell.all("leakage_power")) == 8


@pytest.mark.parametrize("size, area", [("11.960 BY 2.720", 11.96 * 2.72), ("12.420 BY 5.440", 12.42 * 5.44)])
def test_area_of_a_single_and_a_double_height_cell(tmp_path, monkeypatch, size, area):
    (tmp_path / "build" / "lef").mkdir(parents=True)
    site = "unithd" if size.endswith("2.720") else "mw_dbl"
    (tmp_path / "build" / "lef" / "mw_case_1.lef").write_text(
        f"MACRO mw_case_1\n  CLASS CORE ;\n  SIZE {size} ;\n  SITE {site} ;\nEND mw_case_1\n")
    monkeypatch.setenv("MOSAIC_ROOT", str(tmp_path))
    assert library.area("mw_case_1") == pytest.approx(area)


def test_lef_without_a_size_names_the_file(tmp_path, monkeypatch):
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "mw_case_1.lef").write_text("MACRO mw_case_1\n  SIZE 12.420 ;\nEND mw_case_1\n")
    monkeypatch.setenv("MOSAIC_ROOT", str(tmp_path))
    with pytest.raises(liberty.LibertyError, match="mw_case_1.lef: no SIZE"):
        library.area("mw_case_1")
    with pytest.raises(liberty.LibertyError, match="mw_case_2.lef: no LEF"):
        library.area("mw_case_2")


# specify

def test_specify_order_of_a_three_state_path():
    cell = liberty.parse(CASES / "specify.lib").one("cell", "mw_einvp_1")
    found = {(source, output): delays for source, output, delays in specify.paths(cell)}
    assert found["A", "Z"] == (0.211, 0.122)
    # 0-1, 1-0, 0-z, z-1, 1-z, z-0
    assert found["TE", "Z"] == (0.233, 0.144, 0.055, 0.233, 0.066, 0.144)


def test_specify_fill_replaces_the_old_block():
    model = (ROOT / "cells" / "mw_einvp_1" / "mw_einvp_1.v").read_text()
    block = "  specify\n    (A => Z) = (1.000, 2.000);\n  endspecify\n"
    once = specify.fill(model, block, "mw_einvp_1", "test")
    twice = specify.fill(once, block, "mw_einvp_1", "test")
    assert once == twice
    assert once.count("specify\n") == 2 and once.startswith("// Generated by `test`")
    with pytest.raises(specify.SpecifyError):
        specify.fill("module a; endmodule\nmodule b; endmodule\n", block, "mw_einvp_1", "test")
