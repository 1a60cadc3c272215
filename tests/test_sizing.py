import json
import re
import subprocess

import pytest

from mosaic_warden.seu import strike
from mosaic_warden.seu.candidates import kept_sizes
from mosaic_warden.devices import contested_pairs
from mosaic_warden.seu.sizing import (PFET, POINTS, STRIKE_NS, Bench, Case, Latch, Netlist, SizingError, check_log,
                                      contest_margin, contested, contested_triples, gating_devices, group,
                                      judge_strike, judge_write, latch_of, latest, plan, read_netlist, read_output,
                                      run_folder, screened, variant, worst_point, main)

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "sizing"
CELL = "mw_dicelatch_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
STAND_IN = CASES / "mw_inv_1.cdl"
DICE = Latch(("N1", "N2", "N3", "N4"), ("N2", "N4"), "D", "GATE", "Q")
VDD = 1.8
TT = next(point for point in POINTS if point.name == "tt_025C_1v80")

# hand figures: t* = 5 x 100 x ln 20 / 95 = 15.767 ps, and
# 50 fC / 95 ps x (exp(-0.15767) - exp(-3.1534)) = 0.52632 mA x (0.85413 - 0.04271) = 0.42707 mA
PEAK_TIME_PS = 15.767
PEAK_MA = 0.42707


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.setenv("MOSAIC_ROOT", str(ROOT))


# the strike source in ngspice

@pytest.fixture(scope="module")
def strike_alone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("strike")
    deck = "\n".join(["* strike source into a held node",
                      strike.source("istrike", "n", strike.values(0.1e-9, discharge=True)),
                      "vsense n 0 0",
                      ".control", "set num_threads=1", "tran 0.05p 1.5n 0 0.05p",
                      "meas tran charge integ i(vsense) from=0 to=1.5n",
                      "meas tran peak min i(vsense)",
                      "meas tran moment min_at i(vsense)",
                      'echo "R $&charge $&peak $&moment"', ".endc", ".end"]) + "\n"
    (folder / "strike.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "strike.sp"], cwd=folder, capture_output=True, text=True)
    match = re.search(r"^R (\S+) (\S+) (\S+)$", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return [float(value) for value in match.groups()]


def test_strike_carries_its_charge(strike_alone):
    charge = -strike_alone[0]
    assert charge == pytest.approx(50e-15, rel=0.01)


def test_strike_peak_is_the_formula(strike_alone):
    _, peak, moment = strike_alone
    assert -peak * 1e3 == pytest.approx(PEAK_MA, rel=0.01)
    assert (moment - 0.1e-9) * 1e12 == pytest.approx(PEAK_TIME_PS, rel=0.05)
    assert strike.peak_current() * 1e3 == pytest.approx(PEAK_MA, rel=1e-4)


def test_wrong_sense_is_caught(tmp_path):
    bench = Bench(CELL, TT, SCHEMATIC, STAND_IN, tmp_path)
    with pytest.raises(SizingError, match=r"deck\.sp case c0 .*N2, which holds 1, did not move it toward 0"):
        bench.run([Case("strike", 1, "N2", discharge=False)])


# judging

def strike_figures(**changed):
    """N2 struck while 1 is stored: N2 holds 1 and falls to 0.2 V, N3 is pushed to 0.3 V."""
    levels = DICE.levels(1)
    figures = {}
    for net, level in levels.items():
        rail = VDD * level
        figures[f"before_{net.lower()}"] = rail
        figures[f"end_{net.lower()}"] = rail
        figures[f"low_{net.lower()}"] = rail - 0.05 if level else 0.0
        figures[f"high_{net.lower()}"] = rail if level else 0.05
    figures.update(low_n2=0.2, high_n3=0.3, back_n2=(STRIKE_NS + 0.4) * 1e-9)
    figures.update(changed)
    return figures


def write_figures(**changed):
    """1 written over 0."""
    figures = {}
    for net, level in DICE.levels(1).items():
        figures[f"before_{net.lower()}"] = VDD * (1 - level)
        figures[f"end_{net.lower()}"] = VDD * level
    figures.update(t_n2=100e-12, t_n4=150e-12, t_q=200e-12)
    figures.update(changed)
    return figures


def strike_on_n2(figures):
    return judge_strike(DICE, "N2", 1, figures, VDD, "deck.sp case c0")


@pytest.mark.parametrize("net, volts, passed", [
    ("end_n3", 0.11 * VDD, False), ("end_n3", 0.09 * VDD, True),
    ("end_n4", 0.89 * VDD, False), ("end_n4", 0.91 * VDD, True),
    ("end_q", 0.89 * VDD, False), ("end_q", 0.91 * VDD, True)])
def test_strike_pass_rule_at_its_limit(net, volts, passed):
    assert strike_on_n2(strike_figures(**{net: volts}))["pass"] is passed


@pytest.mark.parametrize("net, volts, passed", [
    ("end_n1", 0.11 * VDD, False), ("end_n1", 0.09 * VDD, True),
    ("end_q", 0.89 * VDD, False), ("end_q", 0.91 * VDD, True),
    ("before_n2", 0.11 * VDD, False), ("before_n2", 0.09 * VDD, True)])
def test_write_pass_rule_at_its_limit(net, volts, passed):
    assert judge_write(DICE, 1, write_figures(**{net: volts}), VDD, "deck.sp case c1")["pass"] is passed


@pytest.mark.parametrize("lowest, live", [(0.49 * VDD, True), (0.51 * VDD, False)])
def test_live_at_half_vdd(lowest, live):
    assert strike_on_n2(strike_figures(low_n2=lowest))["live"] is live


@pytest.mark.parametrize("lowest, restore", [(0.89 * VDD, 400.0), (0.91 * VDD, 0.0)])
def test_restore_counts_only_a_node_that_left_its_band(lowest, restore):
    assert strike_on_n2(strike_figures(low_n2=lowest))["restore_ps"] == pytest.approx(restore)


def test_restore_missing_after_a_return_fails():
    with pytest.raises(SizingError, match="deck.sp case c0: N2 left its band"):
        strike_on_n2(strike_figures(back_n2=None))


@pytest.mark.parametrize("n3, n1, farthest", [(0.3, 0.5, "N1"), (0.5, 0.3, "N3")])
def test_largest_excursion_of_the_others(n3, n1, farthest):
    result = strike_on_n2(strike_figures(high_n3=n3, high_n1=n1))
    assert result["others_node"] == farthest
    assert result["others_v"] == pytest.approx(0.5)


@pytest.mark.parametrize("n1, n3, n4, margin", [(0.3, 0.6, 0.5, 0.4), (0.6, 0.3, 0.5, 0.4), (0.7, 0.8, 0.5, 0.2)])
def test_pair_margin_takes_the_closest_pair(n1, n3, n4, margin):
    result = strike_on_n2(strike_figures(high_n1=n1, high_n3=n3, low_n4=VDD - n4))
    assert result["pair_margin_v"] == pytest.approx(margin)


@pytest.mark.parametrize("times, last", [([300.0, 500.0], 500.0), ([500.0, 300.0], 500.0), ([300.0, None], None)])
def test_latest_time(times, last):
    assert latest(times) == last


@pytest.mark.parametrize("n2, n4", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_write_time_is_the_later_node(n2, n4):
    assert judge_write(DICE, 1, write_figures(t_n2=n2, t_n4=n4), VDD, "deck")["nodes_ps"] == pytest.approx(150)


def test_contest_margin_takes_the_largest_discharge_excursion():
    cases = [{"held": 1, "others_v": 0.3}, {"held": 1, "others_v": 0.6}, {"held": 0, "others_v": 1.7}]
    assert contest_margin(cases, VDD) == pytest.approx(0.3)
    assert contest_margin(cases[::-1], VDD) == pytest.approx(0.3)


def test_worst_point_order():
    tight = {"point": "tight", "failures": 0, "contest_margin_pct": 10.0}
    loose = {"point": "loose", "failures": 0, "contest_margin_pct": 30.0}
    failing = {"point": "failing", "failures": 1, "contest_margin_pct": 40.0}
    assert worst_point([tight, loose])["point"] == "tight"
    assert worst_point([loose, tight])["point"] == "tight"
    assert worst_point([tight, failing])["point"] == "failing"
    assert worst_point([failing, tight])["point"] == "failing"


# ngspice output

def keys_of_one_strike():
    case = Case("strike", 1, "N2")
    required = sorted(key for key in strike_figures() if key != "back_n2")
    return {"c0": (case, required, ["back_n2"])}


def output(figures):
    lines = [f"R c0 {key} {'' if value is None else f'{value:.6g}'}" for key, value in figures.items()]
    return "\n".join(lines + ["R end"]) + "\n"


def test_output_reads_back():
    assert read_output(output(strike_figures()), "deck.sp", keys_of_one_strike())["c0"]["low_n2"] == 0.2


def test_missing_measure_fails():
    figures = strike_figures()
    del figures["end_n3"]
    with pytest.raises(SizingError, match=r"deck\.sp: case c0 \(strike N2, stored 1\) printed no end_n3"):
        read_output(output(figures), "deck.sp", keys_of_one_strike())


def test_failed_required_measure_fails():
    with pytest.raises(SizingError, match=r"deck\.sp: .*measure low_n2 failed"):
        read_output(output(strike_figures(low_n2=None)), "deck.sp", keys_of_one_strike())


def test_deck_that_stops_early_fails():
    text = output(strike_figures()).replace("R end\n", "")
    with pytest.raises(SizingError, match=r"deck\.sp: ngspice stopped before the end"):
        read_output(text, "deck.sp", keys_of_one_strike())


def test_log_errors():
    allowed = "Error: measure  back_n2_c0  when(WHEN) : out of interval\nError: &back_n2_c0: no such variable.\n"
    check_log(allowed, 0, "deck.sp", "ngspice.log", {"back_n2_c0"})
    with pytest.raises(SizingError, match=r"deck\.sp: ngspice reported .*low_n2_c0"):
        check_log("Error: measure  low_n2_c0  min : out of interval\n", 0, "deck.sp", "ngspice.log", {"back_n2_c0"})
    with pytest.raises(SizingError, match=r"deck\.sp: ngspice exited 1"):
        check_log("", 1, "deck.sp", "ngspice.log", set())


# netlists

def test_garbled_netlist_fails_naming_the_file(tmp_path):
    with pytest.raises(SizingError, match=re.escape(f"{CASES / 'garbled.cdl'} line 4: XMC23P names 3 nets")):
        Bench(CELL, TT, CASES / "garbled.cdl", STAND_IN, tmp_path)


def test_missing_driver_fails_naming_the_file(tmp_path):
    with pytest.raises(SizingError, match=re.escape(f"{tmp_path / 'mw_inv_1.cdl'}: the schematic of the driver")):
        Bench(CELL, TT, SCHEMATIC, tmp_path / "mw_inv_1.cdl", tmp_path)


def test_roles_and_variants():
    netlist = read_netlist(SCHEMATIC, CELL)
    latch = latch_of(CELL, netlist)
    assert latch.data_nodes == ("N2", "N4")
    # the input inverter writes DB = !D, so D = 0 stores 1 on N2 and N4 and Q is 0
    assert (latch.data_true, latch.output_true) == (False, False)
    assert latch.levels(1) == {"N1": 0, "N2": 1, "N3": 0, "N4": 1, "Q": 0}
    assert latch.data_level(1) == 0
    assert sorted(device.name for device in gating_devices(netlist, latch.nodes)) == ["XMF2", "XMF4", "XMH2", "XMH4"]

    def changed(name):
        before = {device.name: device.params for device in netlist.devices}
        after = {device.name: device.params for device in variant(netlist, latch, name).devices}
        return sorted(set(after) ^ set(before)), sorted(key for key in before if key in after and before[key] != after[key])

    assert changed("chosen") == ([], [])
    assert changed("tg_pmos_l0p15") == ([], ["XMT2P", "XMT4P"])
    assert changed("phase_pmos_l0p15") == ([], ["XMI2P", "XMI4P"])
    assert changed("cce_pmos_l0p15") == ([], ["XMC12P", "XMC23P", "XMC34P", "XMC41P"])
    assert changed("input_pmos_2_fingers") == (["XMDP_2"], [])
    assert changed("gating_2_fingers") == (["XMF2_2", "XMF4_2", "XMH2_2", "XMH4_2"], [])
    shorter = {device.name: dict(device.params)["l"] for device in variant(netlist, latch, "tg_pmos_l0p15").devices}
    assert (shorter["XMT2P"], shorter["XMT2N"]) == ("0.15", "0.15")


def test_a_variant_without_its_group_fails(tmp_path):
    netlist = read_netlist(SCHEMATIC, CELL)
    latch = latch_of(CELL, netlist)
    bare = Netlist(netlist.path, netlist.name, netlist.ports,
                   tuple(device for device in netlist.devices if not device.name.startswith(("XMF", "XMH"))))
    with pytest.raises(SizingError, match="finds no device of group gating"):
        variant(bare, latch, "gating_2_fingers")
    with pytest.raises(SizingError, match="no sizing variant 'cce_pmos_0p55'"):
        variant(netlist, latch, "cce_pmos_0p55")


def test_d_class_nodes_of_two_states_fail(split_node_map):
    with pytest.raises(SizingError, match="D-class nodes N2 N4 must hold one state"):
        latch_of(CELL, read_netlist(SCHEMATIC, CELL))


def screen_file(path, sizes):
    entries = [{"model": model, "w": w, "l": l, "kept": kept} for (model, w, l), kept in sizes.items()]
    path.write_text(json.dumps({"candidates": entries}))
    return path


def test_a_device_the_screen_dropped_or_never_opened_fails(tmp_path):
    netlist = read_netlist(SCHEMATIC, CELL)
    used = {(device.model, float(dict(device.params)["w"]), float(dict(device.params)["l"]))
            for device in netlist.devices}
    sizes = kept_sizes(screen_file(tmp_path / "all.json", dict.fromkeys(used, True)))
    screened(netlist, sizes, "the chosen sizes")
    dropped = {**sizes, (PFET, 0.55, 0.5): False}
    with pytest.raises(SizingError, match=r"XMT2P .* 0.55/0.5, which the candidate screen dropped"):
        screened(netlist, dropped, "the chosen sizes")
    unopened = {key: kept for key, kept in sizes.items() if key != (PFET, 0.55, 0.35)}
    with pytest.raises(SizingError, match=r"XMI2P .* 0.55/0.35, which the candidate screen did not open"):
        screened(netlist, unopened, "the chosen sizes")


# the Hydra-DICE latch

HYDRA = "mw_hydralatch_1"
HYDRA_SCHEMATIC = ROOT / "cells" / HYDRA / f"{HYDRA}.cdl"

# pairs that leave one node with two flipped neighbours, by the value on the D-class nodes, as the
# skew list gives them
SKEW_LIST = {0: {("N1", "N9"), ("N8", "N16"), ("N4", "N12"), ("N5", "N13")},
             1: {("N2", "N4"), ("N13", "N15"), ("N1", "N3"), ("N14", "N16")}}


@pytest.fixture(scope="module")
def hydra():
    netlist = read_netlist(HYDRA_SCHEMATIC, HYDRA)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("MOSAIC_ROOT", str(ROOT))
        return netlist, latch_of(HYDRA, netlist)


@pytest.mark.parametrize("value", [0, 1])
def test_contested_pairs_of_the_hydra_latch_are_the_skew_list(hydra, value):
    netlist, latch = hydra
    assert set(contested(netlist, latch, value)) == SKEW_LIST[value]


def test_the_dice_latch_has_no_contested_pair():
    netlist = read_netlist(SCHEMATIC, CELL)
    latch = latch_of(CELL, netlist)
    assert contested(netlist, latch, 0) == contested(netlist, latch, 1) == []


def test_contested_triples(hydra):
    netlist, latch = hydra
    cases = contested_triples(netlist, latch)
    assert len(cases) == 112
    for value in (0, 1):
        triples = [case.nodes for case in cases if case.value == value]
        assert len(triples) == len(set(triples)) == 56
        assert all(any(set(pair) <= set(triple) for pair in SKEW_LIST[value]) for triple in triples)
    assert plan(latch, netlist, next(point for point in POINTS if point.section == "fs"))[-112:] == cases
    assert len(plan(latch, netlist, TT)) == 2 + 32


@pytest.mark.parametrize("holders, contested_node", [(1, True), (2, False)])
def test_a_node_is_contested_only_with_one_holder(holders, contested_node):
    # M holds 0 through NMOS gated by H1 (and H2); A and B hold 1 and gate the PMOS that would pull M up
    levels = {"M": 0, "A": 1, "B": 1, "H1": 1, "H2": 1}
    cce = [("p", "A", "M"), ("p", "B", "M")] + [("n", f"H{index}", "M") for index in range(1, holders + 1)]
    assert contested_pairs(cce, levels) == ([("A", "B")] if contested_node else [])
    assert contested_pairs(cce[::-1], levels) == ([("A", "B")] if contested_node else [])


def test_a_pusher_that_is_already_on_is_no_threat():
    levels = {"M": 0, "A": 1, "B": 0, "H": 1}
    assert contested_pairs([("p", "A", "M"), ("p", "B", "M"), ("n", "H", "M")], levels) == []


def triple_figures(**changed):
    """N1, N9 and N3 struck while 0 is stored: N1, N9 and N3 hold 1 and fall to 0.3 V."""
    levels = {**dict.fromkeys(("N1", "N3", "N9"), 1), "N5": 0, "Q": 0}
    latch = Latch(("N1", "N3", "N5", "N9"), ("N5",), "D", "GATE", "Q", recovers=3)
    figures = {}
    for net, level in levels.items():
        rail = VDD * level
        figures.update({f"before_{net.lower()}": rail, f"end_{net.lower()}": rail,
                        f"low_{net.lower()}": rail - 0.05 if level else 0.0,
                        f"high_{net.lower()}": rail if level else 0.05})
    figures.update(low_n1=0.3, low_n9=0.3, low_n3=0.3, high_n5=0.4,
                   back_n1=(STRIKE_NS + 0.4) * 1e-9, back_n9=(STRIKE_NS + 0.6) * 1e-9, back_n3=(STRIKE_NS + 0.5) * 1e-9)
    figures.update(changed)
    return latch, figures


def strike_on_triple(**changed):
    latch, figures = triple_figures(**changed)
    assert latch.levels(0)["N1"] == 1 and latch.pairs() == []
    return judge_strike(latch, "N1+N9+N3", 0, figures, VDD, "deck.sp case c0")


def test_a_triple_restores_when_its_last_node_returns():
    result = strike_on_triple()
    assert (result["pass"], result["live"], result["size"]) == (True, True, 3)
    assert result["restore_ps"] == pytest.approx(600)
    assert result["others_node"] == "N5" and result["pair_margin_v"] is None
    assert strike_on_triple(back_n9=(STRIKE_NS + 0.4) * 1e-9, back_n1=(STRIKE_NS + 0.6) * 1e-9)["restore_ps"] \
        == pytest.approx(600)


@pytest.mark.parametrize("lowest, live", [(0.49 * VDD, True), (0.51 * VDD, False)])
def test_a_triple_is_live_only_when_every_struck_node_crosses(lowest, live):
    assert strike_on_triple(low_n9=lowest)["live"] is live


@pytest.mark.parametrize("volts, passed", [(0.89 * VDD, False), (0.91 * VDD, True)])
def test_a_triple_fails_on_a_struck_node_left_off_its_rail(volts, passed):
    result = strike_on_triple(end_n3=volts)
    assert result["pass"] is passed
    assert (result["restore_ps"] is None) is not passed


def test_hydra_groups(hydra):
    netlist, latch = hydra
    assert (latch.recovers, latch.pairs()) == (3, [])
    sizes = {name: len(group(netlist, latch, name)) for name in
             ("tg_pmos", "cce_pmos", "cce_nmos", "footers", "headers", "input_pmos", "output_pmos", "phase_pmos")}
    assert sizes == {"tg_pmos": 8, "cce_pmos": 24, "cce_nmos": 24, "footers": 4, "headers": 4, "input_pmos": 2,
                     "output_pmos": 1, "phase_pmos": 3}


@pytest.mark.parametrize("recovers", ["3", 0, True])
def test_a_garbled_recovers_fails(tmp_path, monkeypatch, recovers):
    folder = tmp_path / "cells" / HYDRA
    folder.mkdir(parents=True)
    text = (ROOT / "cells" / HYDRA / "cell.toml").read_text().replace("recovers = 3", f"recovers = {recovers!r}"
                                                                       .replace("True", "true").replace("'", '"'))
    (folder / "cell.toml").write_text(text)
    monkeypatch.setenv("MOSAIC_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="recovers must be a whole number"):
        latch_of(HYDRA, read_netlist(HYDRA_SCHEMATIC, HYDRA))


def test_the_bench_strikes_with_its_stated_charge(tmp_path):
    bench = Bench(CELL, TT, SCHEMATIC, STAND_IN, tmp_path, charge=80e-15)
    lines, _, _ = bench.case_lines(Case("strike", 1, "N2"), "c0")
    armed = [line for line in lines if line.startswith("alter @istrike_n2")]
    assert armed == [strike.alter("istrike_n2", strike.values(STRIKE_NS * 1e-9, True, 80e-15))]
    assert strike.values(STRIKE_NS * 1e-9, True, 80e-15)[1] == pytest.approx(80e-15 / 95e-12)


@pytest.mark.parametrize("charge, name", [(50e-15, CELL), (50.00000000000001e-15, CELL), (80e-15, f"{CELL}__80fC")])
def test_a_run_at_another_charge_has_its_own_folder(charge, name):
    assert run_folder(CELL, charge).name == name


def test_a_charge_that_is_not_positive_fails(capsys):
    assert main([CELL, "--charge-fc", "0", "--points", "tt_025C_1v80"]) == 2
    assert "the strike charge must be positive" in capsys.readouterr().err
