import tomllib
from dataclasses import dataclass
from pathlib import Path

from poplin.kit import asap7

DEFAULT_LIST = Path(__file__).resolve().parent.parent / "cells" / "asap7.toml"


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class CellPlan:
    name: str
    base: str
    flavour: str
    family: str
    slews: tuple
    loads: tuple
    settle_ps_per_ff: float
    capacitance_slews: tuple


def load(path=DEFAULT_LIST):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"cell list {path} does not exist")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    asap7.check_kit(data.get("kit", ""))
    return data


def cell_plan(data, cell):
    base, flavour = asap7.split_name(cell)
    entry = data.get("cell", {}).get(base)
    if entry is None:
        raise ConfigError(f"{base} has no entry in the cell list")
    first = float(entry["first_load_ff"])
    loads = tuple(round(first * 2 ** step, 6) for step in range(int(data["load_steps"])))
    return CellPlan(cell, base, flavour, entry["family"], tuple(float(s) for s in data["slews_ps"]),
                    loads, float(entry["settle_ps_per_ff"]),
                    tuple(float(s) for s in data["capacitance_slews_ps"]))


def cells(data, which):
    if which not in ("default", "sample"):
        raise ConfigError(f"no cell list named {which!r}")
    return list(data[which])
