import math
import re
import shutil
from pathlib import Path

import pytest

from mosaic_warden import compare

CASES = Path(__file__).parent / "cases" / "compare"
MUX = "(A0 & !S) | (A1 & S)"


def make_project(folder):
    (folder / "cells" / "fk_inv_1").mkdir(parents=True)
    (folder / "build" / "extracted").mkdir(parents=True)
    (folder / "signoff").mkdir()
    shutil.copy(CASES / "fk_inv_1.toml", folder / "cells" / "fk_inv_1" / "cell.toml")
    shutil.copy(CASES / "mosaic.toml", folder / "signoff" / "mosaic.toml")
    for name in ("fk_inv_1", "fk_inv_2"):
        shutil.copy(CASES / f"{name}.spice", folder / "build" / "extracted" / f"{name}.spice")
    return folder


@pytest.fixture
def project(tmp_path):
    return make_project(tmp_path)


def make_latch_project(folder):
    (folder / "cells" / "fk_latch_1").mkdir(parents=True)
    (folder / "build" / "extracted").mkdir(parents=True)
    (folder / "signoff").mkdir()
    shutil.copy(CASES / "fk_latch_1.toml", folder / "cells" / "fk_latch_1" / "cell.toml")
    shutil.copy(CASES / "mosaic.toml", folder / "signoff" / "mosaic.toml")
    shutil.copy(CASES / "fk_latch_2.spice", folder / "build" / "extracted" / "fk_latch_2.spice")
    # our latch stands outside build/extracted, as a schematic would
    shutil.copy(CASES / "fk_latch_1.spice", folder / "fk_latch_1.spice")
    return folder


TT = compare.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def figures(delay):
    return {"delay_ps": delay, "slew_ps": 1.0, "energy_fj": 1.0}


# logic and cases

def test_expression_follows_the_mux_truth_table():
    function = compare.expression(MUX, ["A0", "A1", "S"], "mux")
    for state in compare.states_of(["A0", "A1", "S"]):
        assert function(state) == bool(state["A1"] if state["S"] else state["A0"])


def test_expression_with_an_unknown_pin_names_the_file():
    with pytest.raises(compare.CompareError, match="cell.toml: unknown pin B"):
        compare.expression("A & B", ["A"], "cells/x/cell.toml")


def test_expression_with_a_dangling_operator_fails():
    with pytest.raises(compare.CompareError, match="unexpected end"):
        compare.expression("A &", ["A"], "where")


def test_mux_has_every_arc_edge_in_each_side_state():
    function = compare.expression(MUX, ["A0", "A1", "S"], "mux")
    found = compare.cases(["A0", "A1", "S"], "X", function, lambda state: True)
    assert len(found) == 12
    assert {case.arc() for case in found} == {
        (pin, "X", "combinational", edge) for pin in ("A0", "A1", "S") for edge in ("rise", "fall")}
    s_rise = [case for case in found if case.pin == "S" and case.edge == "rise"]
    assert {(case.state(), case.input_edge) for case in s_rise} == {("A0=0 A1=1", "rise"), ("A0=1 A1=0", "fall")}


def test_tri_state_inverter_has_enable_arcs_only_towards_on():
    inputs = ["A", "TE"]
    function = compare.expression("!A", inputs, "einvp")
    off = compare.expression("!TE", inputs, "einvp")
    found = compare.cases(inputs, "Z", function, lambda state: not off(state))
    enable = sorted((case.edge, case.state(), case.input_edge) for case in found if case.kind == "enable")
    assert enable == [("fall", "A=1", "rise"), ("rise", "A=0", "rise")]
    assert sorted((case.edge, case.state()) for case in found if case.pin == "A") == [
        ("fall", "TE=1"), ("rise", "TE=1")]


@pytest.mark.parametrize("delays", [(120.0, 80.0), (80.0, 120.0)])
def test_slowest_side_state_is_picked_in_either_order(delays):
    first = compare.Case("A0", "X", "combinational", "rise", "rise", (("A1", 0), ("S", 0)))
    second = compare.Case("A0", "X", "combinational", "rise", "rise", (("A1", 1), ("S", 0)))
    picks = compare.slowest([(first, figures(delays[0])), (second, figures(delays[1]))])
    case, values = picks[first.arc()]
    assert values["delay_ps"] == 120.0
    assert case is (first if delays[0] > delays[1] else second)


def test_slowest_keeps_arcs_and_edges_apart():
    rise = compare.Case("A", "Z", "combinational", "rise", "fall", (("TE", 1),))
    fall = compare.Case("A", "Z", "combinational", "fall", "rise", (("TE", 1),))
    picks = compare.slowest([(rise, figures(10.0)), (fall, figures(20.0))])
    assert picks[rise.arc()][1]["delay_ps"] == 10.0
    assert picks[fall.arc()][1]["delay_ps"] == 20.0


# inputs

def test_missing_netlist_names_the_file(project):
    (project / "build" / "extracted" / "fk_inv_2.spice").unlink()
    with pytest.raises(compare.CompareError, match="fk_inv_2.spice: no such netlist"):
        compare.run("fk_inv_1", project=project)


def test_truncated_netlist_names_the_file(project):
    path = project / "build" / "extracted" / "fk_inv_1.spice"
    path.write_text("\n".join(path.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(compare.CompareError, match="fk_inv_1.spice: no complete .subckt"):
        compare.run("fk_inv_1", project=project)


def test_garbled_line_names_the_file_and_line(project):
    path = project / "build" / "extracted" / "fk_inv_1.spice"
    path.write_text(path.read_text().replace("Cint Y VGND 2f", "Cint Y VGND"))
    with pytest.raises(compare.CompareError, match="fk_inv_1.spice:6: unreadable line"):
        compare.run("fk_inv_1", project=project)


def test_netlist_with_a_missing_port_fails(project):
    path = project / "build" / "extracted" / "fk_inv_2.spice"
    path.write_text(path.read_text().replace(".subckt fk_inv_2 Y A", ".subckt fk_inv_2 Y B"))
    with pytest.raises(compare.CompareError, match="fk_inv_2.spice: ports"):
        compare.run("fk_inv_1", project=project)


def test_unknown_corner_fails(project):
    with pytest.raises(compare.CompareError, match="no corner nokit_025C_1v80"):
        compare.run("fk_inv_1", "nokit_025C_1v80", project=project)


def test_corner_is_merged_from_the_configuration_and_its_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "mosaic.toml").write_text(
        'include = "signoff/limits.toml"\n[[corner]]\nname = "ss_100C_1v60"\nlib = ["x.lib"]\n')
    (tmp_path / "signoff" / "limits.toml").write_text(
        '[[corner]]\nname = "ss_100C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n')
    assert compare.corners(tmp_path) == {"ss_100C_1v60": compare.Corner("ss_100C_1v60", "ss", 1.6, 100.0)}


def test_corner_without_a_supply_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "mosaic.toml").write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(compare.CompareError, match="mosaic.toml: corner tt_025C_1v80 has no usable 'vdd'"):
        compare.corners(tmp_path)


def test_extracted_netlist_is_read_with_its_transistors():
    ports, transistors = compare.subckt(CASES / "magic_inv.spice", "fk_inv_1", ["A", "Y", *compare.SUPPLIES])
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert transistors == 2


def test_netlist_of_another_cell_fails():
    with pytest.raises(compare.CompareError, match="magic_inv.spice: subckt is fk_inv_1, expected fk_inv_2"):
        compare.subckt(CASES / "magic_inv.spice", "fk_inv_2", ["A", "Y", *compare.SUPPLIES])


# latches

def test_latch_arcs_are_d_with_gate_high_and_gate_rising():
    found = compare.latch_cases("D", "GATE", "Q")
    assert [(case.pin, case.kind, case.edge, case.input_edge, case.state()) for case in found] == [
        ("D", "combinational", "rise", "rise", "GATE=1"),
        ("D", "combinational", "fall", "fall", "GATE=1"),
        ("GATE", "rising_edge", "rise", "rise", "D=1"),
        ("GATE", "rising_edge", "fall", "rise", "D=0"),
    ]


def test_latch_leakage_states_hold_both_values_only_while_closed():
    found = [compare.state_text(state) for state in compare.latch_states(["D", "GATE"], "D", "GATE", "Q")]
    assert found == ["D=0 GATE=0 Q=0", "D=0 GATE=0 Q=1", "D=0 GATE=1 Q=0",
                     "D=1 GATE=0 Q=0", "D=1 GATE=0 Q=1", "D=1 GATE=1 Q=1"]


def latch_deck():
    cells = [("fk_latch_1", CASES / "fk_latch_1.spice", ["D", "GATE", "Q", *compare.SUPPLIES])]
    inner = {"fk_latch_1": compare.inner_nets(CASES / "fk_latch_1.spice", cells[0][2])}
    states = compare.latch_states(["D", "GATE"], "D", "GATE", "Q")
    timed = compare.latch_cases("D", "GATE", "Q")
    return compare.deck(cells, timed, states, TT, ["D", "GATE"], "Q", "/pdk", ("D", "GATE"), inner)


def test_every_latch_copy_starts_with_gate_high_and_no_op():
    text = latch_deck()
    gates = [line.split(maxsplit=3)[3] for line in text.splitlines() if re.match(r"v\w+_gate ", line)]
    assert len(gates) == 6 + 4
    assert all(gate == "1.8" or gate.startswith("pwl(0 1.8 ") for gate in gates)
    control = text.split(".control")[1].splitlines()
    assert "op" not in control


def test_gate_arc_closes_then_moves_d_then_opens():
    lines = latch_deck().splitlines()
    gate = next(line for line in lines if line.startswith("vot2_gate "))
    data = next(line for line in lines if line.startswith("vot2_d "))
    assert gate.endswith(f"pwl(0 1.8 {compare.LATCH_CLOSE_NS:g}n 1.8 0.666667n 0 "
                         f"{compare.LATCH_START_NS:g}n 0 2.16667n 1.8)")
    assert data.endswith(f"pwl(0 0 {compare.LATCH_MOVE_NS:g}n 0 1.16667n 1.8)")
    assert compare.LATCH_CLOSE_NS + 0.1 / 0.6 < compare.LATCH_MOVE_NS
    assert compare.LATCH_MOVE_NS + 0.1 / 0.6 < compare.LATCH_START_NS


def test_inner_nets_leave_out_the_ports():
    assert compare.inner_nets(CASES / "fk_latch_1.spice", ["D", "GATE", "Q", *compare.SUPPLIES]) == [
        "m", "mb", "kp", "kn"]


LEAKY = [("fk_latch_1", None, None)]
ONE_STATE = [{"D": 0, "GATE": 0, "Q": 1}]


@pytest.mark.parametrize("offset, fails", [(0.035, False), (0.037, True)])
def test_output_just_past_the_settled_band_fails_naming_the_log(offset, fails):
    values = {"ol0_q": 1.8 - offset}
    if fails:
        with pytest.raises(compare.CompareError, match="tran.log: fk_latch_1 Q is at 1.76 V in leakage state D=0 GATE=0 Q=1"):
            compare.settled_nets(values, "tran.log", LEAKY, ONE_STATE, TT, "Q", {"fk_latch_1": []})
    else:
        assert compare.settled_nets(values, "tran.log", LEAKY, ONE_STATE, TT, "Q", {"fk_latch_1": []}) == {
            "v(ol0_q)": 1.8 - offset}


@pytest.mark.parametrize("tran, op, fails", [
    (0.0, 0.035, False), (0.0, 0.037, True), (1.8, 1.763, True), (1.76, 1.7, False), (2.13, 1.8, False),
])
def test_op_must_keep_every_net_the_tran_left_at_a_rail(tran, op, fails):
    settled = {"v(ol0_q)": 1.8, "v(xol0.m)": tran}
    values = {"i(vol0_vpwr)": -1e-12, "i(vol0_vpb)": 0.0, "v(ol0_q)": 1.8, "v(xol0.m)": op}
    if fails:
        with pytest.raises(compare.CompareError, match="leak.log: fk_latch_1 leaves leakage state D=0 GATE=0 Q=1"):
            compare.latch_leakage(values, "leak.log", LEAKY, ONE_STATE, TT, settled)
    else:
        leakage = compare.latch_leakage(values, "leak.log", LEAKY, ONE_STATE, TT, settled)
        assert leakage["fk_latch_1", 0] == pytest.approx(1.8e-12)


def test_missing_leakage_current_names_the_log():
    settled = {"v(ol0_q)": 1.8}
    with pytest.raises(compare.CompareError, match="leak.log: measurement i\\(vol0_vpb\\) failed or is missing"):
        compare.latch_leakage({"i(vol0_vpwr)": 0.0, "v(ol0_q)": 1.8}, "leak.log", LEAKY, ONE_STATE, TT, settled)


def test_latch_with_a_third_input_fails_naming_the_definition(tmp_path):
    project = make_latch_project(tmp_path)
    path = project / "cells" / "fk_latch_1" / "cell.toml"
    path.write_text(path.read_text().replace('Q = "output"', 'Q = "output"\nRESET_B = "input"'))
    with pytest.raises(compare.CompareError, match="cell.toml: the bench drives a latch with inputs"):
        compare.run("fk_latch_1", project=project, netlist=project / "fk_latch_1.spice")


def test_latch_with_an_inverted_output_fails_naming_the_definition(tmp_path):
    project = make_latch_project(tmp_path)
    path = project / "cells" / "fk_latch_1" / "cell.toml"
    path.write_text(path.read_text().replace('function = "IQ"', 'function = "IQ_N"'))
    with pytest.raises(compare.CompareError, match="cell.toml: outputs.Q.function must be the stored state IQ"):
        compare.run("fk_latch_1", project=project, netlist=project / "fk_latch_1.spice")


def test_missing_netlist_given_on_the_command_line_names_it(tmp_path, monkeypatch, capsys):
    project = make_latch_project(tmp_path)
    monkeypatch.setenv("MOSAIC_ROOT", str(project))
    assert compare.main(["fk_latch_1", "--netlist", str(project / "none.spice")]) == 1
    assert "none.spice: no such netlist" in capsys.readouterr().err


@pytest.fixture(scope="module")
def latched(tmp_path_factory):
    project = make_latch_project(tmp_path_factory.mktemp("latched"))
    return compare.run("fk_latch_1", project=project, netlist=project / "fk_latch_1.spice")


@pytest.mark.parametrize("cell, ohms, farads_int, watts", [
    ("fk_latch_1", 10e3, 2e-15, 1.8 ** 2 / 1e9),
    ("fk_latch_2", 20e3, 1e-15, 1.8 ** 2 / 2e9),
])
def test_switch_latch_matches_the_hand_calculation(latched, cell, ohms, farads_int, watts):
    tau = ohms * (compare.LOAD_FF * 1e-15 + farads_int)
    rows = {(row["pin"], row["edge"]): row[cell] for row in latched["arcs"]}
    assert set(rows) == {(pin, edge) for pin in ("D", "GATE") for edge in ("rise", "fall")}
    for (pin, edge), figures_of in rows.items():
        assert figures_of["delay_ps"] == pytest.approx(tau * math.log(2) * 1e12, rel=0.03)
        assert figures_of["slew_ps"] == pytest.approx(tau * math.log(4) * 1e12, rel=0.03)
        if edge == "rise":
            assert figures_of["energy_fj"] == pytest.approx(farads_int * 1.8 ** 2 * 1e15, rel=0.03)
        else:
            assert abs(figures_of["energy_fj"]) < 0.03
    assert len(latched["leakage"]) == 6
    for state in latched["leakage"]:
        assert state[cell] == pytest.approx(watts * 1e12, rel=0.01)


def test_latch_result_names_the_netlist_it_ran_on(latched):
    assert latched["generated_by"] == ("python -m mosaic_warden.compare fk_latch_1 --corner tt_025C_1v80 "
                                       "--netlist fk_latch_1.spice")
    assert latched["netlists"] == {"fk_latch_1": "fk_latch_1.spice",
                                   "fk_latch_2": "build/extracted/fk_latch_2.spice"}


def test_latch_that_does_not_hold_fails_naming_the_log(tmp_path):
    project = make_latch_project(tmp_path)
    path = project / "fk_latch_1.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith(("S5", "S7"))) + "\n")
    with pytest.raises(compare.CompareError, match=r"ngspice\.log: fk_latch_1 Q is at \S+ V in leakage state D=0 GATE=0 Q=1"):
        compare.run("fk_latch_1", project=project, netlist=path)


# simulated against a hand calculation

@pytest.fixture(scope="module")
def switched(tmp_path_factory):
    return compare.run("fk_inv_1", project=make_project(tmp_path_factory.mktemp("switched")))


@pytest.mark.parametrize("cell, ohms, farads_int, watts", [
    ("fk_inv_1", 10e3, 2e-15, 1.8 ** 2 / 1e9),
    ("fk_inv_2", 20e3, 1e-15, 1.8 ** 2 / 2e9),
])
def test_switch_cell_matches_the_hand_calculation(switched, cell, ohms, farads_int, watts):
    tau = ohms * (compare.LOAD_FF * 1e-15 + farads_int)
    rows = {row["edge"]: row[cell] for row in switched["arcs"]}
    assert set(rows) == {"rise", "fall"}
    for edge in ("rise", "fall"):
        assert rows[edge]["delay_ps"] == pytest.approx(tau * math.log(2) * 1e12, rel=0.03)
        assert rows[edge]["slew_ps"] == pytest.approx(tau * math.log(4) * 1e12, rel=0.03)
    # only the inner capacitor's charge is left once the load and the leakage are taken off
    assert rows["rise"]["energy_fj"] == pytest.approx(farads_int * 1.8 ** 2 * 1e15, rel=0.03)
    assert abs(rows["fall"]["energy_fj"]) < 0.03
    for state in switched["leakage"]:
        assert state[cell] == pytest.approx(watts * 1e12, rel=0.01)


def test_result_names_its_command_and_conditions(switched, tmp_path):
    assert switched["generated_by"] == "python -m mosaic_warden.compare fk_inv_1 --corner tt_025C_1v80"
    assert (switched["slew_ns"], switched["load_ff"]) == (compare.SLEW_NS, compare.LOAD_FF)
    json_path, text_path = compare.write(switched, tmp_path)
    assert json_path.read_text().splitlines()[0].startswith('{"generated_by": "python -m mosaic_warden.compare')
    assert text_path.read_text().startswith("# Generated by `python -m mosaic_warden.compare fk_inv_1")


def test_output_that_never_rises_fails_naming_the_log(project):
    shutil.copy(CASES / "stuck.spice", project / "build" / "extracted" / "fk_inv_2.spice")
    with pytest.raises(compare.CompareError, match=r"deck\.sp: ngspice failed, see \S+ngspice\.log:\nError: measure"):
        compare.run("fk_inv_1", project=project)


def test_command_line_reports_a_missing_definition(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("MOSAIC_ROOT", str(tmp_path))
    assert compare.main(["fk_none_1"]) == 1
    assert "cells/fk_none_1/cell.toml: no such cell definition" in capsys.readouterr().err
