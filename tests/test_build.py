import pytest

from mosaic_warden import build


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
