"""The Liberty file of a corner, from each listed cell's characterisation."""

import json
import re
import tomllib
from pathlib import Path

from ..build import root
from .liberty import LibertyError, write
from .run import CharacterisationError, corners


def listed_cells():
    path = root() / "signoff" / "mosaic.toml"
    return tomllib.loads(path.read_text())["library"]["cells"]


def area(cell):
    path = root() / "build" / "lef" / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"{path}: no LEF, so no area for {cell}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyError(f"{path}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: mosaic-warden liberty CORNER")
    corner_name = argv[0]
    corner = corners().get(corner_name)
    if corner is None:
        raise SystemExit(f"mosaic-warden liberty: no corner {corner_name!r} in the specification")
    figures = []
    try:
        for cell in listed_cells():
            path = root() / "build" / "characterise" / corner_name / f"{cell}.json"
            if not path.is_file():
                raise CharacterisationError(f"{path}: not characterised; run `mosaic-warden characterise {cell} {corner_name}`")
            figures.append(json.loads(path.read_text()))
        text = write(figures, corner, {item["cell"]: area(item["cell"]) for item in figures},
                     f"mosaic-warden liberty {corner_name}")
    except (CharacterisationError, LibertyError) as error:
        raise SystemExit(f"mosaic-warden liberty: {error}")
    out = root() / "build" / "lib" / f"mosaic_warden__{corner_name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0
