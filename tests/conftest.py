import os
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
KIT_GDS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
CELLS = tomllib.loads((ROOT / "signoff" / "mosaic.toml").read_text())["library"]["cells"]


@pytest.fixture(scope="session")
def kit_gds():
    if not KIT_GDS.is_file():
        pytest.fail(f"the kit's GDS is missing: {KIT_GDS} (is PDK_ROOT set?)")
    return KIT_GDS


@pytest.fixture(scope="session")
def built_cells(tmp_path_factory):
    """Each cell's GDS drawn afresh by its layout script into a scratch folder."""
    from mosaic_warden import build

    folder = tmp_path_factory.mktemp("gds")
    old = os.environ.get("MOSAIC_ROOT")
    os.environ["MOSAIC_ROOT"] = str(ROOT)
    try:
        return {cell: build.gds(cell, folder / f"{cell}.gds") for cell in CELLS}
    finally:
        if old is None:
            os.environ.pop("MOSAIC_ROOT")
        else:
            os.environ["MOSAIC_ROOT"] = old


@pytest.fixture
def split_node_map(tmp_path, monkeypatch):
    """A project root whose DICE latch puts N2 and N4, both written from DB, in two different states."""
    folder = tmp_path / "cells" / "mw_dicelatch_1"
    folder.mkdir(parents=True)
    text = (ROOT / "cells" / "mw_dicelatch_1" / "cell.toml").read_text()
    (folder / "cell.toml").write_text(text.replace('N4 = "IQ_N"', 'N4 = "IQ"'))
    monkeypatch.setenv("MOSAIC_ROOT", str(tmp_path))
    return tmp_path
