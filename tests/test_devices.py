import tomllib
from pathlib import Path

import pytest

from mosaic_warden import devices

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "devices"
DICE = ROOT / "cells" / "mw_dicelatch_1"
HYDRA = ROOT / "cells" / "mw_hydralatch_1"


def definition(path):
    return tomllib.loads(Path(path).read_text())


@pytest.fixture
def dice():
    return definition(DICE / "cell.toml")


# counts

def test_dice_has_twelve_core_four_gating_and_fourteen_periphery(dice):
    found = devices.groups(DICE / "mw_dicelatch_1.cdl", dice)
    assert found.counts() == {"core": 12, "gating": 4, "periphery": 14}
    # the transmission gates are written from DB, and the input inverter that drives DB is periphery
    assert {"XMT2N", "XMT2P", "XMT4N", "XMT4P"} <= set(found.core)
    assert {"XMD1N", "XMD2N", "XMDP"} <= set(found.periphery)
    assert sorted(found.gating) == ["XMF2", "XMF4", "XMH2", "XMH4"]
    devices.check_core(found, 12, DICE / "mw_dicelatch_1.cdl")


def test_dice_without_one_cce_has_a_core_of_ten(dice):
    path = CASES / "dice_one_cce_less.cdl"
    found = devices.groups(path, dice)
    assert found.counts()["core"] == 10
    with pytest.raises(devices.DeviceError, match="dice_one_cce_less.cdl: the core has 10 transistors, expected 12"):
        devices.check_core(found, 12, path)


# the core recounted from the schematic's structure

def grid_neighbours(columns):
    """Storage nodes N1, N2, ... laid out row by row; neighbours share a side."""
    def test(a, b):
        first, second = int(a[1:]) - 1, int(b[1:]) - 1
        return abs(first // columns - second // columns) + abs(first % columns - second % columns) == 1
    return test


def ring_neighbours(size):
    def test(a, b):
        return (int(a[1:]) - int(b[1:])) % size in (1, size - 1)
    return test


def recount(path, cell):
    """(CCE pairs, transmission-gate transistors, groups) of a latch schematic."""
    found = devices.groups(path, cell)
    nodes = set(cell["latch"]["nodes"])
    listed = devices.transistors(path, cell["name"])
    pairs = devices.cce_pairs(listed, nodes)
    gates = [device.name for device in listed if devices.passes(device.gate.upper(), device.channel(), nodes)]
    return pairs, gates, found


@pytest.mark.parametrize("folder, neighbours, links, passing, counts", [
    (HYDRA, grid_neighbours(4), 24, 16, {"core": 64, "gating": 8, "periphery": 19}),
    (DICE, ring_neighbours(4), 4, 4, {"core": 12, "gating": 4, "periphery": 14}),
])
def test_core_is_the_cce_pairs_and_transmission_gates(folder, neighbours, links, passing, counts):
    cell = definition(folder / "cell.toml")
    path = folder / f"{folder.name}.cdl"
    pairs, gates, found = recount(path, cell)

    # one CCE on every pair of neighbouring nodes, and none elsewhere
    nodes = sorted(cell["latch"]["nodes"])
    expected = {frozenset((a, b)) for a in nodes for b in nodes if a < b and neighbours(a, b)}
    joined = [frozenset((pair.a, pair.b)) for pair in pairs]
    assert len(expected) == links
    assert len(joined) == links and set(joined) == expected

    assert len(gates) == passing
    core = [name for pair in pairs for name in (pair.pmos, pair.nmos)] + gates
    assert sorted(found.core) == sorted(core)
    assert found.counts() == counts
    devices.check_core(found, 2 * links + passing, path)


def test_hydra_without_one_cce_has_a_core_of_sixty_two():
    cell = definition(HYDRA / "cell.toml")
    path = CASES / "hydra_one_cce_less.cdl"
    pairs, gates, found = recount(path, cell)
    assert len(pairs) == 23 and len(gates) == 16
    assert found.counts() == {"core": 62, "gating": 8, "periphery": 19}
    assert frozenset(("N6", "N7")) not in {frozenset((pair.a, pair.b)) for pair in pairs}
    with pytest.raises(devices.DeviceError, match="hydra_one_cce_less.cdl: the core has 62 transistors, expected 64"):
        devices.check_core(found, 64, path)


def transistor(name, drain, gate, source, kind):
    return devices.Transistor(name, drain, gate, source, f"sky130_fd_pr__{kind}fet_01v8")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_pair_is_found_in_either_file_order(order):
    both = [transistor("P", "B", "A", "VPWR", "p"), transistor("N", "A", "B", "VGND", "n")]
    pairs = devices.cce_pairs([both[index] for index in order], {"A", "B"})
    assert pairs == [devices.Pair("A", "B", "P", "N")]


@pytest.mark.parametrize("nmos, paired", [
    (("A", "B", "F"), True),       # gate on B, channel on A
    (("B", "A", "F"), False),      # turned round: gate on A
    (("C", "B", "F"), False),      # channel on a third net
])
def test_the_nmos_must_mirror_the_pmos(nmos, paired):
    listed = [transistor("P", "B", "A", "VPWR", "p"), transistor("N", *nmos, "n")]
    assert bool(devices.cce_pairs(listed, {"A", "B"})) == paired


def test_two_pmos_do_not_share_one_nmos():
    listed = [transistor("P1", "B", "A", "VPWR", "p"), transistor("P2", "B", "A", "H", "p"),
              transistor("N1", "A", "B", "F", "n")]
    assert [pair.pmos for pair in devices.cce_pairs(listed, {"A", "B"})] == ["P1"]


def test_a_device_of_neither_polarity_fails():
    listed = [devices.Transistor("R1", "A", "B", "VGND", "sky130_fd_pr__res_generic_po")]
    with pytest.raises(devices.DeviceError, match="R1: model sky130_fd_pr__res_generic_po is neither"):
        devices.cce_pairs(listed, {"A", "B"})


def test_cell_without_a_latch_has_no_core():
    mux = ROOT / "cells" / "mw_mux2_1"
    found = devices.groups(mux / "mw_mux2_1.cdl", definition(mux / "cell.toml"))
    assert found.counts() == {"core": 0, "gating": 0, "periphery": 10}


def test_footer_must_reach_a_rail_and_a_cce_needs_two_nodes():
    found = devices.groups(CASES / "wrapped.cdl", definition(CASES / "fk_keep_1.toml"))
    assert found.core == ("MT1", "XT2", "XC1P", "XC1N")
    assert found.gating == ("XF",)
    assert found.periphery == ("XP", "XS")


@pytest.mark.parametrize("expected", [11, 13])
def test_core_one_off_either_way_fails(dice, expected):
    found = devices.groups(DICE / "mw_dicelatch_1.cdl", dice)
    with pytest.raises(devices.DeviceError, match=f"the core has 12 transistors, expected {expected}"):
        devices.check_core(found, expected, DICE / "mw_dicelatch_1.cdl")


# inputs that fail

def test_missing_schematic_names_the_file(dice, tmp_path):
    with pytest.raises(devices.DeviceError, match="none.cdl: no such schematic"):
        devices.groups(tmp_path / "none.cdl", dice)


def test_schematic_without_its_ends_names_the_file(dice, tmp_path):
    path = tmp_path / "cut.cdl"
    path.write_text((DICE / "mw_dicelatch_1.cdl").read_text().replace(".ENDS mw_dicelatch_1", ""))
    with pytest.raises(devices.DeviceError, match="cut.cdl: no complete .subckt mw_dicelatch_1"):
        devices.groups(path, dice)


def test_garbled_transistor_names_the_file_and_line(dice, tmp_path):
    path = tmp_path / "garbled.cdl"
    text = (DICE / "mw_dicelatch_1.cdl").read_text()
    path.write_text(text.replace("XMF2 F2 P2B VGND VNB sky130_fd_pr__nfet_01v8", "XMF2 F2 P2B VGND sky130_fd_pr__nfet_01v8"))
    number = next(index for index, line in enumerate(text.splitlines(), 1) if line.startswith("XMF2"))
    with pytest.raises(devices.DeviceError, match=f"garbled.cdl:{number}: unreadable line"):
        devices.groups(path, dice)


def test_storage_node_missing_from_the_schematic_names_the_file(dice):
    dice["latch"]["nodes"]["N5"] = "IQ"
    with pytest.raises(devices.DeviceError, match="mw_dicelatch_1.cdl: storage node N5"):
        devices.groups(DICE / "mw_dicelatch_1.cdl", dice)


def test_latch_without_nodes_names_the_file(dice):
    del dice["latch"]["nodes"]
    with pytest.raises(devices.DeviceError, match="mw_dicelatch_1.cdl: the \\[latch\\] table"):
        devices.groups(DICE / "mw_dicelatch_1.cdl", dice)

