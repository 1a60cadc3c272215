import tomllib
from pathlib import Path

import pytest

from mosaic_warden import devices

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "devices"
DICE = ROOT / "cells" / "mw_dicelatch_1"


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

