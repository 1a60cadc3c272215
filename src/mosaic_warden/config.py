"""Corners of the signoff configuration."""

import tomllib
from dataclasses import dataclass


class ConfigError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(project):
    """The [[corner]] tables of signoff/mosaic.toml and the files it includes, merged by name."""
    path = project / "signoff" / "mosaic.toml"
    tables, queue = {}, [path]
    while queue:
        current = queue.pop(0)
        if not current.is_file():
            raise ConfigError(f"{current}: no such signoff configuration")
        try:
            data = tomllib.loads(current.read_text())
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{current}: {error}") from error
        for table in data.get("corner", []):
            if "name" not in table:
                raise ConfigError(f"{current}: a [[corner]] without a name")
            tables.setdefault(table["name"], {}).update(table)
        include = data.get("include", [])
        queue += [project / name for name in ([include] if isinstance(include, str) else include)]
    found = {}
    for name, table in tables.items():
        try:
            found[name] = Corner(name, table["process"], float(table["vdd"]), float(table["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise ConfigError(f"{path}: corner {name} has no usable {error}") from error
    return found
