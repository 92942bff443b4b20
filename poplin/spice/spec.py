import json
import math
from pathlib import Path

from poplin.kit import asap7


class SpecError(ValueError):
    pass


# POINT FIELDS BY DECK KIND

# Fields that must be positive, and fields that may also be zero. A deck kind that does not list
# load here takes one load for the whole deck at the top of the spec.
POSITIVE = {
    "timing": ("slew", "load", "settle"),
    "capacitance": ("slew", "settle"),
    "series": ("slew", "settle"),
    "walk": ("slew", "settle"),
    "hold": ("hold_ps",),
    "state": (),
    "op": (),
}
NOT_NEGATIVE = {"state": ("settle",), "op": ("settle",)}
# Fields a point may leave out, positive where given: a timing point's planned step limit in ps.
OPTIONAL_POSITIVE = {"timing": ("step",)}


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _field(owner, name, where, positive, source):
    if name not in owner:
        raise SpecError(f"{source}: {where} has no {name}")
    value = owner[name]
    if not _number(value) or value < 0 or (positive and value == 0):
        wanted = "a positive finite number" if positive else "a finite number, zero or more"
        raise SpecError(f"{source}: {where} has {name} {json.dumps(value)}, not {wanted}")


def _outputs(spec, cell, source):
    """A timing deck measures at least one of the cell's outputs, each with its edge."""
    outputs = spec.get("outputs")
    if not isinstance(outputs, dict) or not outputs:
        raise SpecError(f"{source}: no outputs to measure")
    known = cell.get("outputs")
    for output, edge in outputs.items():
        if isinstance(known, list) and output not in known:
            raise SpecError(f"{source}: output {output!r} is not an output of {cell['name']}")
        if edge not in ("rise", "fall"):
            raise SpecError(f"{source}: output {output} has edge {json.dumps(edge)}, not rise or fall")


def check(spec, source):
    """The spec itself when its shape serves a deck; SpecError names the source and the point."""
    if not isinstance(spec, dict):
        raise SpecError(f"{source}: a deck spec is a JSON object, not {type(spec).__name__}")
    for name in ("name", "kind", "corner", "netlist"):
        if not isinstance(spec.get(name), str) or not spec[name]:
            raise SpecError(f"{source}: no {name} string")
    kind = spec["kind"]
    if kind not in POSITIVE:
        raise SpecError(f"{source}: unknown deck kind {kind!r} (known: {', '.join(POSITIVE)})")
    if spec["corner"] not in asap7.CORNERS:
        raise SpecError(f"{source}: unknown corner {spec['corner']!r}")
    cell = spec.get("cell")
    if not isinstance(cell, dict) or not isinstance(cell.get("name"), str):
        raise SpecError(f"{source}: no cell with a name")
    if "load" not in POSITIVE[kind]:
        _field(spec, "load", "the deck", True, source)
    if kind == "timing":
        _outputs(spec, cell, source)

    points = spec.get("points")
    if not isinstance(points, list) or not points:
        raise SpecError(f"{source}: no points")
    seen = set()
    for position, point in enumerate(points):
        if not isinstance(point, dict):
            raise SpecError(f"{source}: point {position + 1} of {len(points)} is not an object")
        index = point.get("id")
        if isinstance(index, bool) or not isinstance(index, int) or index < 0:
            raise SpecError(f"{source}: point {position + 1} of {len(points)} has id "
                            f"{json.dumps(index)}, not a whole number")
        if index in seen:
            raise SpecError(f"{source}: point id {index} is used twice")
        seen.add(index)
        for name in POSITIVE[kind]:
            _field(point, name, f"point {index}", True, source)
        for name in NOT_NEGATIVE.get(kind, ()):
            _field(point, name, f"point {index}", False, source)
        for name in OPTIONAL_POSITIVE.get(kind, ()):
            if name in point:
                _field(point, name, f"point {index}", True, source)
    return spec


def read(path):
    """A deck spec file, read and checked; SpecError names the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"cannot read deck spec {path} ({getattr(error, 'strerror', None) or error})") from None
    try:
        spec = json.loads(text)
    except ValueError as error:
        raise SpecError(f"{path} does not read as JSON ({error})") from None
    return check(spec, path)
