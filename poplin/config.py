import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from poplin.kit import asap7

DEFAULT_LIST = Path(__file__).resolve().parent.parent / "cells" / "asap7.toml"

LISTS = ("default", "sample")
KEYS = {"kit", "corners", "slews_ps", "capacitance_slews_ps", "load_steps", "cell", *LISTS}
CELL_KEYS = {"family", "first_load_ff", "settle_ps_per_ff", "transition_ps_per_ff"}
OPTIONAL_CELL_KEYS = {"extra_loads_ff"}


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
    transition_ps_per_ff: float


# VALIDATION

class _Checker:
    def __init__(self, path):
        self.path = path

    def fail(self, key, message):
        raise ConfigError(f"{self.path}: {key}: {message}")

    def table(self, data, key, known, required):
        unknown = sorted(set(data) - known)
        if unknown:
            self.fail(key or "top level", f"unknown key {unknown[0]!r} (known: {', '.join(sorted(known))})")
        for name in sorted(required):
            if name not in data:
                prefix = f"{key}." if key else ""
                self.fail(f"{prefix}{name}", "is missing")

    def number(self, key, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(key, f"{value!r} is not a number")
        if value <= 0:
            self.fail(key, f"{value!r} is not positive")
        return float(value)

    def non_empty_list(self, key, value):
        if not isinstance(value, list):
            self.fail(key, f"{value!r} is not a list")
        if not value:
            self.fail(key, "is empty")
        return value

    def grid(self, key, value):
        numbers = [self.number(key, item) for item in self.non_empty_list(key, value)]
        for low, high in zip(numbers, numbers[1:]):
            if not low < high:
                self.fail(key, f"is not strictly increasing at {low:g}, {high:g}")
        return numbers

    def names(self, key, value):
        for item in self.non_empty_list(key, value):
            if not isinstance(item, str):
                self.fail(key, f"{item!r} is not a name")
        duplicates = sorted({item for item in value if value.count(item) > 1})
        if duplicates:
            self.fail(key, f"{duplicates[0]} is listed twice")
        return value


def validate(data, path):
    check = _Checker(path)
    check.table(data, "", KEYS, KEYS)

    if not isinstance(data["kit"], str):
        check.fail("kit", f"{data['kit']!r} is not a name")
    try:
        asap7.check_kit(data["kit"])
    except asap7.KitError as error:
        check.fail("kit", str(error))

    for corner in check.names("corners", data["corners"]):
        if corner not in asap7.CORNERS:
            check.fail("corners", f"unknown corner {corner!r} (known: {', '.join(asap7.CORNERS)})")

    check.grid("slews_ps", data["slews_ps"])
    check.grid("capacitance_slews_ps", data["capacitance_slews_ps"])
    steps = data["load_steps"]
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        check.fail("load_steps", f"{steps!r} is not a positive whole number")

    entries = data["cell"]
    if not isinstance(entries, dict) or not entries:
        check.fail("cell", "holds no cell entries")
    for base, entry in entries.items():
        key = f"cell.{base}"
        if not isinstance(entry, dict):
            check.fail(key, "is not a table")
        check.table(entry, key, CELL_KEYS | OPTIONAL_CELL_KEYS, CELL_KEYS)
        if entry["family"] not in asap7.FAMILIES:
            check.fail(f"{key}.family", f"unknown family {entry['family']!r} "
                                        f"(known: {', '.join(asap7.FAMILIES)})")
        check.number(f"{key}.first_load_ff", entry["first_load_ff"])
        check.number(f"{key}.settle_ps_per_ff", entry["settle_ps_per_ff"])
        check.number(f"{key}.transition_ps_per_ff", entry["transition_ps_per_ff"])
        if "extra_loads_ff" in entry:
            doubling = doubling_loads(float(entry["first_load_ff"]), data["load_steps"])
            for load in check.grid(f"{key}.extra_loads_ff", entry["extra_loads_ff"]):
                if not doubling[0] < load < doubling[-1]:
                    check.fail(f"{key}.extra_loads_ff", f"{load:g} lies outside the load grid "
                                                        f"({doubling[0]:g} to {doubling[-1]:g} fF)")
                if round(load, 6) in doubling:
                    check.fail(f"{key}.extra_loads_ff", f"{load:g} is already on the load grid")

    for which in LISTS:
        for cell in check.names(which, data[which]):
            try:
                base, _ = asap7.split_name(cell)
            except asap7.KitError as error:
                check.fail(which, str(error))
            if base not in entries:
                check.fail(which, f"{cell} has no [cell.{base}] entry")


def load(path=DEFAULT_LIST):
    path = Path(path)
    if path.is_dir():
        raise ConfigError(f"cell list {path} is a folder; --list takes a TOML file such as cells/asap7.toml")
    if not path.exists():
        raise ConfigError(f"cell list {path} does not exist")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: does not read as TOML ({error})") from None
    except OSError as error:
        raise ConfigError(f"cannot read cell list {path} ({error.strerror or error})") from None
    validate(data, path)
    return data


def doubling_loads(first, steps):
    return tuple(round(first * 2 ** step, 6) for step in range(steps))


def cell_plan(data, cell):
    base, flavour = asap7.split_name(cell)
    entry = data["cell"].get(base)
    if entry is None:
        raise ConfigError(f"{base} has no entry in the cell list")
    loads = doubling_loads(float(entry["first_load_ff"]), data["load_steps"])
    loads = tuple(sorted(set(loads) | {round(float(load), 6) for load in entry.get("extra_loads_ff", ())}))
    return CellPlan(cell, base, flavour, entry["family"], tuple(float(s) for s in data["slews_ps"]),
                    loads, float(entry["settle_ps_per_ff"]),
                    tuple(float(s) for s in data["capacitance_slews_ps"]), float(entry["transition_ps_per_ff"]))


def cells(data, which):
    if which not in LISTS:
        raise ConfigError(f"no cell list named {which!r} (known: {', '.join(LISTS)})")
    return list(data[which])


# The Makefile reads its cell names here with the system Python, before the
# package's environment exists, so this path imports nothing outside the standard library.
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m poplin.config LIST [CELL_LIST_FILE]", file=sys.stderr)
        return 2
    try:
        print(" ".join(cells(load(*argv[1:]), argv[0])))
    except (ConfigError, asap7.KitError) as error:
        print(f"poplin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
