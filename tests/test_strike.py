"""Case list, judging and reading of the strike campaign and the write bench, without ngspice."""

from pathlib import Path

import pytest

from mosaic_warden.seu import campaign, strike, write
from mosaic_warden.seu.campaign import BAND, CampaignError, Case, Latch, Timing

ROOT = Path(__file__).resolve().parents[1]
CELL = "mw_dicelatch_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
VDD = 1.8


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.setenv("MOSAIC_ROOT", str(ROOT))


@pytest.fixture
def dice():
    return campaign.read_latch(CELL, SCHEMATIC)


def test_the_dice_latch_is_read_from_its_schematic(dice):
    # the stored value is that of N2 and N4, which hold DB = !D, and Q is !N4
    assert dice.nodes == {"N1": 0, "N2": 1, "N3": 0, "N4": 1}
    assert (dice.data, dice.enable, dice.output, dice.output_true, dice.data_true) == ("D", "GATE", "Q", False, False)
    assert dice.periphery == ("DB", "F2", "F4", "H2", "H4", "P2", "P2B", "P4", "P4B", "Q")
    assert dice.data_nets == ("DB",)
    assert dice.levels(1) == {"N1": 0, "N2": 1, "N3": 0, "N4": 1, "Q": 0}
    assert dice.data_level(1) == 0


def test_d_class_nodes_that_hold_two_states_fail(split_node_map):
    with pytest.raises(CampaignError, match=r"\(N2 N4\) must all hold one state"):
        campaign.read_latch(CELL, SCHEMATIC)


def test_case_counts_of_dice_and_of_sixteen_nodes(dice):
    cases = campaign.plan(dice)
    kinds = {kind: sum(case.kind == kind for case in cases) for kind in campaign.KINDS}
    assert kinds == {"single": 8, "pair": 12, "triple": 8, "periphery": 20}
    assert len(set(cases)) == len(cases)

    # the Hydra-DICE array has 16 + 120 + 560 storage sets, each at both values
    nodes = {f"N{index}": index % 2 for index in range(1, 17)}
    hydra = Latch("fk_hydra_1", ("D", "GATE", "Q"), nodes, "D", "GATE", "Q", True, ("Q",))
    storage = [case for case in campaign.plan(hydra) if case.kind != "periphery"]
    assert len(storage) == 1392


def test_a_latch_without_a_storage_node_in_the_netlist_fails(tmp_path):
    netlist = tmp_path / "cut.cdl"
    netlist.write_text(SCHEMATIC.read_text().replace(" N3 ", " N3X "))
    with pytest.raises(CampaignError, match="N3"):
        campaign.read_latch(CELL, netlist)


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(CampaignError, match="no extracted netlist"):
        campaign.read_latch(CELL, tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt mw_dicelatch_1 D GATE Q VGND VNB VPB VPWR\nXM1 N1 N2\n.ends\n")
    with pytest.raises(CampaignError, match="unreadable"):
        campaign.read_latch(CELL, garbled)


def test_cases_are_chosen_by_label_and_an_unknown_one_fails(dice):
    cases = campaign.plan(dice)
    picked = campaign.chosen(cases, ["n1+n3/0", "P2B/1"])
    assert [case.label for case in picked] == ["N1+N3/0", "P2B/1"]
    with pytest.raises(CampaignError, match="no case N5/0"):
        campaign.chosen(cases, ["N5/0"])


def test_batches_deal_every_case_once():
    cases = list(range(7))
    groups = campaign.batches(cases, 3)
    assert groups == [[0, 3, 6], [1, 4], [2, 5]]
    assert campaign.batches(cases, 20) == [[case] for case in cases]


def test_the_deck_arms_each_strike_at_a_breakpoint_with_the_stated_charge(dice, tmp_path):
    deck = campaign.Deck(dice, tmp_path / "header.spice", SCHEMATIC, VDD, 0)
    text, keys = deck.text([Case("pair", 0, ("N1", "N3"))])
    assert list(keys) == ["w", "q", "c0"]
    step = strike.CHARGE / (strike.TAU2 - strike.TAU1)
    assert f"alter @istrike_n1[exp] = [ 0 {step:.7g} 1.02e-09 5e-12 1.02e-09 1e-10 ]" in text
    assert f"alter @istrike_n1[exp] = [ 0 {-step:.7g} 1.02e-09 5e-12 1.02e-09 1e-10 ]" in text
    assert "alter @istrike_n2[exp] = [ 0 0 0 5e-12 0 1e-10 ]" in text
    assert "tran 1p 6.04e-09 0 10p" in text
    # GATE is low throughout, with a corner at the strike, where ngspice breaks
    assert "venable GATE 0 pwl(0 0 1.02e-09 0 6.04e-09 0)" in text
    # the hold state of 0 is the operating point, and D moves 1 ns before the strike; D = 1 writes 0
    assert ".nodeset v(xdut.n1)=1.8 v(xdut.n2)=0 v(xdut.n3)=1.8 v(xdut.n4)=0" in text
    assert "vdata D 0 pwl(0 1.8 2e-11 1.8 1.866667e-10 0)" in text
    # the first run writes 0 through D with GATE open, and reads the nodes before the strike time
    write = text.index('echo "C w"')
    assert text.index("alter @venable[pwl] = [ 0 1.8 2e-11 1.8 1.866667e-10 0 1.02e-09 0 ]") > write
    assert "alter @vdata[pwl] = [ 0 1.8 1.02e-09 1.8 ]" in text
    assert "meas tran wrote_n4_w find v(xdut.n4) at=1.01e-09" in text
    assert text.index("alter @venable[pwl] = [ 0 0 1.02e-09 0 6.04e-09 0 ]") < text.index('echo "C q"')
    # the sense comes from the quiet run
    assert "if $held_n1" in text and "let held_p2b = before_p2b_q gt 0.9" in text
    assert "istrike_q q 0 exp(" in text and "istrike_p2 xdut.p2 0 exp(" in text
    with pytest.raises(CampaignError, match="stored value 0 got the cases N1/1"):
        deck.text([Case("single", 1, ("N1",))])


def test_each_process_holds_one_stored_value(dice):
    cases = campaign.plan(dice)
    groups = campaign.value_batches(cases, 4)
    assert [value for value, _ in groups] == [0, 0, 1, 1]
    assert all(case.value == value for value, share in groups for case in share)
    assert sorted(case.label for _, share in groups for case in share) == sorted(case.label for case in cases)
    assert [value for value, _ in campaign.value_batches(cases, 1)] == [0, 1]


# judging one case

def figures(latch, case, **changed):
    """Measures of a case that recovered at once, with some values changed."""
    levels = latch.levels(case.value)
    values = {}
    for net, level in levels.items():
        values[f"before_{net.lower()}"] = level * VDD
        values[f"end_{net.lower()}"] = level * VDD
        values[f"back_{net.lower()}"] = None
        values[f"away_{net.lower()}"] = None
    values["reached"] = Timing().stop_ns * 1e-9
    held = {**levels, "P2B": 1}
    for net in case.nets:
        values[f"before_{net.lower()}"] = held[net] * VDD
        values[f"low_{net.lower()}"] = -0.9 if held[net] else 0.0
        values[f"high_{net.lower()}"] = VDD if held[net] else 2.7
    values["qlow_q"] = values["qhigh_q"] = levels["Q"] * VDD
    values.update(changed)
    return values, list(values), held


def verdict(latch, case, **changed):
    values, keys, held = figures(latch, case, **changed)
    return campaign.judge(latch, case, values, keys, held, VDD, Timing())


def test_a_case_that_ends_on_its_rails_passes(dice):
    result = verdict(dice, Case("single", 0, ("N1",)), back_n1=1.42e-9)
    assert result.status == "pass" and result.live
    assert result.restore_ns == pytest.approx(0.4)


def test_a_run_that_stopped_short_is_no_result(dice):
    stop = Timing().stop_ns * 1e-9
    assert verdict(dice, Case("single", 0, ("N1",)), reached=stop - 5e-12).status == "no result"
    assert verdict(dice, Case("single", 0, ("N1",)), reached=stop).status == "pass"


def test_a_node_just_past_the_band_loses_the_value_and_just_inside_it_does_not(dice):
    case = Case("single", 0, ("N2",))
    past, inside = (BAND * VDD) * 1.01, (BAND * VDD) * 0.99
    assert verdict(dice, case, end_n2=past).status == "lost"
    assert verdict(dice, case, end_n2=inside).status == "pass"
    assert verdict(dice, case, end_n1=VDD - past).status == "lost"
    assert verdict(dice, case, end_q=past).status == "lost"
    assert verdict(dice, case, end_n1=VDD - inside).status == "pass"


def test_a_node_off_its_rail_before_the_strike_fails_the_case(dice):
    case = Case("single", 0, ("N2",))
    assert verdict(dice, case, before_n3=VDD - BAND * VDD * 1.01).status == "unsettled"
    assert verdict(dice, case, before_n3=VDD - BAND * VDD * 0.99).status == "pass"


def test_a_struck_node_must_cross_half_the_supply_each_way(dice):
    held_one, held_zero = Case("single", 0, ("N1",)), Case("single", 0, ("N2",))
    assert verdict(dice, held_one, low_n1=0.89).live is True
    assert verdict(dice, held_one, low_n1=0.91).live is False
    assert verdict(dice, held_zero, high_n2=0.91).live is True
    assert verdict(dice, held_zero, high_n2=0.89).live is False
    # in a pair, one node short of the crossing makes the case dead
    pair = Case("pair", 0, ("N1", "N2"))
    assert verdict(dice, pair, low_n1=0.5, high_n2=0.89).live is False


def test_a_strike_of_the_wrong_sense_is_caught(dice):
    # N1 holds 1 and went up, not down
    result = verdict(dice, Case("single", 0, ("N1",)), low_n1=VDD, high_n1=2.9)
    assert result.status == "wrong sense" and not result.passed
    # N2 holds 0 and went down
    result = verdict(dice, Case("single", 0, ("N2",)), low_n2=-0.9, high_n2=0.0)
    assert result.status == "wrong sense"


def test_a_missing_measure_or_an_aborted_run_is_a_failure(dice):
    case = Case("single", 0, ("N1",))
    values, keys, held = figures(dice, case)
    del values["end_n3"]
    assert campaign.judge(dice, case, values, keys, held, VDD, Timing()).status == "no result"
    values, keys, held = figures(dice, case, low_n1=None)
    assert campaign.judge(dice, case, values, keys, held, VDD, Timing()).status == "no result"
    values, keys, held = figures(dice, case)
    result = campaign.judge(dice, case, values, keys, held, VDD, Timing(), "Timestep too small")
    assert result.status == "no result" and not result.passed


def test_the_restore_time_is_the_last_return_of_any_node(dice):
    case = Case("pair", 0, ("N1", "N2"))
    early_first = verdict(dice, case, back_n1=1.32e-9, back_n4=1.82e-9)
    late_first = verdict(dice, case, back_n1=1.82e-9, back_n4=1.32e-9)
    assert early_first.restore_ns == pytest.approx(0.8) == late_first.restore_ns
    # a node that went past its own rail counts from its return through the outer edge
    beyond = verdict(dice, case, back_n1=1.32e-9, away_n3=1.92e-9)
    assert beyond.restore_ns == pytest.approx(0.9)


def result(kind, passed, restore=None, live=True):
    return campaign.Result(Case(kind, 0, ("N1",)), "pass" if passed else "lost", live=live, restore_ns=restore)


def test_failures_count_every_kind_and_the_worst_restore_is_the_greatest():
    results = [result("single", False), result("pair", False), result("pair", False), result("triple", False),
               result("periphery", False), result("single", True, 0.3), result("pair", True, 0.7, live=False)]
    figures = campaign.summary(results)
    assert figures["failures"] == 5 == sum(figures[f"{kind}_failures"] for kind in campaign.KINDS)
    assert (figures["strikes"], figures["periphery_strikes"], figures["dead_strikes"]) == (6, 1, 1)
    assert figures["worst_restore_ns"] == 0.7
    assert campaign.summary(list(reversed(results)))["worst_restore_ns"] == 0.7


def test_no_restore_figure_when_no_case_passed():
    assert "worst_restore_ns" not in campaign.summary([result("pair", False)])


def test_the_quiet_run_must_hold_the_value(dice):
    values = {f"before_{net.lower()}": level * VDD for net, level in {**dice.levels(0), "F2": 0, "F4": 0, "H2": 1,
                                                                       "H4": 1, "P2": 0, "P2B": 1, "P4": 0,
                                                                       "P4B": 1, "DB": 1}.items()}
    values.update({f"move_{key[7:]}": value for key, value in values.items()})
    # D = 1 writes 0, and DB follows D from 0 to 1 when D moves
    values["move_db"] = 0.0
    values.update({f"end_{net.lower()}": level * VDD for net, level in dice.levels(0).items()})
    values["reached"] = Timing().stop_ns * 1e-9
    held = campaign.quiet_levels(dice, values, VDD, 0, "quiet")
    assert held["P2B"] == 1 and held["N1"] == 1 and held["F2"] == 0
    with pytest.raises(CampaignError, match="does not hold 0"):
        campaign.quiet_levels(dice, {**values, "end_n4": 0.5}, VDD, 0, "quiet")
    with pytest.raises(CampaignError, match="no level of P2"):
        campaign.quiet_levels(dice, {key: value for key, value in values.items() if key != "before_p2"}, VDD, 0, "q")
    with pytest.raises(CampaignError, match="did not reach"):
        campaign.quiet_levels(dice, {**values, "reached": 1e-9}, VDD, 0, "quiet")
    # a phase net just past the band when D moves: the latch had not closed
    with pytest.raises(CampaignError, match="P2 reads 0.1818 V when D moves"):
        campaign.quiet_levels(dice, {**values, "move_p2": BAND * VDD * 1.01}, VDD, 0, "quiet")
    assert campaign.quiet_levels(dice, {**values, "move_p2": BAND * VDD * 0.99}, VDD, 0, "quiet") == held
    # only a net that D drives may change rails when D moves, and it must still be on a rail
    with pytest.raises(CampaignError, match="P2 reads 1.8 V when D moves"):
        campaign.quiet_levels(dice, {**values, "move_p2": VDD}, VDD, 0, "quiet")
    with pytest.raises(CampaignError, match="DB reads 0.9 V when D moves"):
        campaign.quiet_levels(dice, {**values, "move_db": VDD / 2}, VDD, 0, "quiet")


def test_a_write_through_d_must_leave_the_node_map(dice):
    values = {f"wrote_{net.lower()}": level * VDD for net, level in dice.levels(0).items()}
    campaign.written_levels(dice, values, VDD, 0, "deck")
    with pytest.raises(CampaignError, match="after D wrote 0, N2 reads 1.62 V where the node map"):
        campaign.written_levels(dice, {**values, "wrote_n2": 0.9 * VDD}, VDD, 0, "deck")
    assert campaign.written_levels(dice, {**values, "wrote_n2": BAND * VDD * 0.99}, VDD, 0, "deck") is None
    with pytest.raises(CampaignError, match="Q reads nothing"):
        campaign.written_levels(dice, {key: value for key, value in values.items() if key != "wrote_q"}, VDD, 0, "d")


# reading ngspice's output

def test_the_output_gives_figures_times_and_aborted_runs():
    text = "\n".join(["elapsed time since last call (seconds) = 9.000", "C c0", "R c0 end_n1 1.8",
                      "R c0 back_n1 ", "elapsed time since last call (seconds) = 0.150", "C c1",
                      "doAnalyses: TRAN:  Timestep too small; time = 1.5e-09", "R c1 end_n1 ",
                      "elapsed time since last call (seconds) = 0.020", "R end"])
    output = campaign.read_output(text, "deck")
    assert output.figures == {"c0": {"end_n1": 1.8, "back_n1": None}, "c1": {"end_n1": None}}
    assert output.costs == {"c0": 0.15, "c1": 0.02}
    assert list(output.aborted) == ["c1"] and output.ended


def test_garbled_or_cut_output_fails():
    with pytest.raises(CampaignError, match="printed end_n1 as"):
        campaign.read_output("C c0\nR c0 end_n1 nan)\n", "deck")
    assert not campaign.read_output("C c0\nR c0 end_n1 1.8\n", "deck").ended


# the command's inputs

def test_the_command_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    for variable in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(variable, raising=False)
    assert campaign.main([CELL, "--dir", str(tmp_path)]) == 2
    assert "no netlist" in capsys.readouterr().err
    absent = ["--netlist", str(SCHEMATIC), "--header", str(tmp_path / "none.spice"), "--dir", str(tmp_path),
              "--vdd", "1.8"]
    assert campaign.main([CELL, *absent]) == 2
    assert "no such header" in capsys.readouterr().err
    assert write.main([CELL, *absent]) == 2
    assert campaign.main([CELL, "--corner", "tt_025C_1v80", "--vdd", "1.8"]) == 2
    assert "neither --header nor --vdd" in capsys.readouterr().err
    assert campaign.main([CELL, "--corner", "nokit_025C_1v80", "--dir", str(tmp_path)]) == 2
    assert "no corner nokit_025C_1v80" in capsys.readouterr().err
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    given = ["--netlist", str(SCHEMATIC), "--header", str(header), "--dir", str(tmp_path), "--vdd", "1.8"]
    assert campaign.main([CELL, *given, "--charge-fc", "0"]) == 2
    assert campaign.main([CELL, *given, "--cases", "N9/0"]) == 2


# the write bench

@pytest.fixture
def bench(dice, tmp_path):
    netlist = tmp_path / "cells.cdl"
    netlist.write_text(SCHEMATIC.read_text() + (ROOT / "cells" / "mw_inv_1" / "mw_inv_1.cdl").read_text())
    return write.Bench(dice, tmp_path / "header.spice", netlist, VDD)


def written(bench, value, **changed):
    before, after = bench.latch.levels(1 - value), bench.latch.levels(value)
    values = {}
    for net in before:
        values[f"before_{net.lower()}"] = before[net] * VDD
        values[f"end_{net.lower()}"] = after[net] * VDD
        values[f"t_{net.lower()}"] = 0.3e-9 if before[net] != after[net] else None
    values.update({"data_low": 0.0, "data_high": VDD, "reached": bench.stop_ns * 1e-9, **changed})
    return bench.judge(value, values, list(values))


def test_a_write_passes_on_its_rails_and_fails_just_past_the_band(bench):
    assert written(bench, 1).status == "pass"
    assert written(bench, 1).delay_ns == pytest.approx(0.3)
    assert written(bench, 1, end_n2=VDD * (1 - BAND * 1.01)).status == "not written"
    assert written(bench, 1, end_n2=VDD * (1 - BAND * 0.99)).status == "pass"
    assert written(bench, 0, end_q=VDD * BAND * 1.01).status == "not written"
    assert written(bench, 0, before_n1=VDD * BAND * 1.01).status == "unsettled"


def test_a_write_without_its_crossing_or_a_measure_is_no_result(bench):
    assert written(bench, 1, t_q=None).status == "no result"
    assert written(bench, 1, reached=bench.stop_ns * 1e-9 - 5e-12).status == "no result"
    values = {"data_low": 0.0}
    assert bench.judge(1, values, ["data_low", "end_q"]).status == "no result"
    assert bench.judge(1, {}, [], "Timestep too small").status == "no result"


def test_the_write_deck_drives_d_from_the_inverter(bench):
    text, keys = bench.text()
    assert list(keys) == ["w0", "w1"]
    assert "xdriver DI VGND VNB VPB VPWR D mw_inv_1" in text
    assert text.count("tran 1p ") == 2



def test_the_slowest_write_is_the_greatest_and_only_when_all_passed():
    quick, slow = write.WriteResult(0, "pass", 0.3), write.WriteResult(1, "pass", 0.4)
    assert write.summary([quick, slow])["slowest_write_ns"] == 0.4
    assert write.summary([slow, quick])["slowest_write_ns"] == 0.4
    figures = write.summary([quick, write.WriteResult(1, "not written")])
    assert figures == {"writes": 2, "failures": 1}


def test_the_write_bench_needs_the_driver_in_its_netlist(dice, tmp_path):
    with pytest.raises(CampaignError, match="no .subckt mw_inv_1"):
        write.Bench(dice, tmp_path / "header.spice", SCHEMATIC, VDD)


def test_a_model_section_is_read_into_cards_and_a_strange_one_fails(tmp_path):
    (tmp_path / "inner.spice").write_text("* inner\n")
    library = tmp_path / "models.lib.spice"
    library.write_text(".lib tt\n.param corner_factor=1\n.include inner.spice\n.lib models.lib.spice deep\n.endl tt\n"
                       ".lib deep\n.include inner.spice\n.endl deep\n"
                       ".lib odd\n.option scale=1e-6\n.endl odd\n.lib gone\n.include missing.spice\n.endl gone\n")
    cards = campaign.section_lines("tt", library)
    assert cards == [".param corner_factor=1", f'.include "{tmp_path / "inner.spice"}"',
                     f'.include "{tmp_path / "inner.spice"}"']
    for section, message in (("odd", "no .param"), ("gone", "missing"), ("ff", "no section ff")):
        with pytest.raises(campaign.NetlistError, match=message):
            campaign.section_lines(section, library)
