import re

import pytest

from mosaic_warden import build
from conftest import ROOT


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setenv("MOSAIC_ROOT", str(tmp_path))
    (tmp_path / "cells" / "mw_case_1").mkdir(parents=True)
    return tmp_path


HEADER = 'name = "mw_case_1"\nfunction = "x"\ncounterpart = "k"\nsite = "unithd"\n'


def write(project, text):
    path = project / "cells" / "mw_case_1" / "cell.toml"
    path.write_text(text)
    return path


def test_missing_definition_names_the_file(project):
    with pytest.raises(build.BuildError, match="cells/mw_none_1/cell.toml: no such cell definition"):
        build.definition("mw_none_1")


def test_garbled_definition_names_the_file(project):
    write(project, 'name = "mw_case_1"\npins = {A = \n')
    with pytest.raises(build.BuildError, match="mw_case_1/cell.toml"):
        build.definition("mw_case_1")


def test_definition_without_pins_fails(project):
    write(project, HEADER)
    with pytest.raises(build.BuildError, match="missing key 'pins'"):
        build.definition("mw_case_1")


def test_definition_with_a_wrong_direction_fails(project):
    write(project, HEADER + '[pins]\nA = "sideways"\n')
    with pytest.raises(build.BuildError, match="direction 'sideways'"):
        build.definition("mw_case_1")


def test_lef_without_gds_fails(project):
    write(project, HEADER + '[pins]\nA = "input"\n')
    with pytest.raises(build.BuildError, match="no GDS"):
        build.lef("mw_case_1")


def test_layout_script_without_build_fails(project):
    write(project, HEADER + '[pins]\nA = "input"\n')
    (project / "cells" / "mw_case_1" / "mw_case_1.py").write_text("SITES = 1\n")
    with pytest.raises(build.BuildError, match="no build\\(\\) function"):
        build.gds("mw_case_1", project / "out.gds")


@pytest.fixture
def double_frame(project):
    """An empty double-height frame as a cell of its own, with the project's LEF script."""
    import shutil

    from mosaic_warden.pcells.cell import RowCell

    (project / "magic").mkdir()
    shutil.copy(ROOT / "magic" / "lef.tcl", project / "magic" / "lef.tcl")
    write(project, 'name = "mw_case_1"\nfunction = "x"\ncounterpart = "k"\nsite = "mw_dbl"\n[pins]\n')
    path = project / "build" / "gds" / "mw_case_1.gds"
    path.parent.mkdir(parents=True)
    RowCell("mw_case_1", 3, rows=2).write(str(path))
    return path


def test_double_frame_lef_has_one_vgnd_pin_on_both_outer_rails(double_frame):
    text = build.lef("mw_case_1").read_text()
    assert "SITE mw_dbl ;" in text
    assert "SIZE 1.380 BY 5.440 ;" in text
    assert len(re.findall(r"^\s*PIN VGND$", text, re.M)) == 1
    block = re.search(r"PIN VGND\n(.*?)END VGND", text, re.S).group(1)
    rails = [float(y1) + float(y2) for y1, y2 in
             re.findall(r"LAYER met1 ;\s*RECT \S+ (\S+) \S+ (\S+) ;", block)]
    # one rail at the bottom edge and one at the top, each centred on it
    assert sorted(rails) == pytest.approx([0.0, 2 * 5.44])
    vpwr = re.search(r"PIN VPWR\n(.*?)END VPWR", text, re.S).group(1)
    assert re.findall(r"LAYER met1 ;\s*RECT \S+ (\S+) \S+ (\S+) ;", vpwr) == [("2.480", "2.960")]
