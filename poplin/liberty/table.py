import re
from bisect import bisect_right
from functools import lru_cache
from math import isfinite, prod
from numbers import Real
from typing import NamedTuple

from .model import Attr, Group


class TableError(ValueError):
    pass


def _check_axis(axis, name: str) -> None:
    if len(axis) == 0:
        raise TableError(f"{name} is empty")
    for low, high in zip(axis, axis[1:]):
        if not low < high:
            raise TableError(f"{name} is not strictly increasing at {low}, {high}")


def _interval(axis, x: float) -> int:
    # Same choice as OpenSTA: the end intervals serve points off the grid,
    # which gives linear extrapolation rather than clamping.
    last = len(axis) - 1
    if last == 0 or x <= axis[0]:
        return 0
    if x >= axis[last]:
        return last - 1
    return bisect_right(axis, x) - 1


def _fraction(axis, index: int, x: float) -> float:
    low = axis[index]
    return (x - low) / (axis[index + 1] - low)


def _numbers(row, what: str) -> list[float]:
    if isinstance(row, (str, bytes)) or not hasattr(row, "__iter__"):
        raise TableError(f"{what} is not a list of numbers: {row!r}")
    numbers = []
    for value in row:
        if not isinstance(value, (Real, str)) or isinstance(value, bool):
            raise TableError(f"{what} holds {value!r}, not a number")
        numbers.append(float(value))
    return numbers


def interpolate(axes, values, point) -> float:
    """Multilinear value of a table at point. values is flat, in the row order of
    Liberty (the last axis fastest), and a single-point axis is constant."""
    if len(point) != len(axes):
        raise TableError(f"a table on {_count(len(axes), 'axis', 'axes')} takes as many "
                         f"coordinates, not {len(point)}")
    for number, axis in enumerate(axes, 1):
        _check_axis(axis, f"axis {number}")
    if len(values) != prod(len(axis) for axis in axes):
        shape = " by ".join(str(len(axis)) for axis in axes)
        raise TableError(f"table has {len(values)} values for {shape} points")
    return _interpolate(axes, values, point)


def _interpolate(axes, values, point) -> float:
    if not axes:
        return values[0]
    axis, rest = axes[0], axes[1:]
    size = len(values) // len(axis)

    def slab(index):
        return _interpolate(rest, values[index * size:(index + 1) * size], point[1:])

    if len(axis) == 1:
        return slab(0)
    index = _interval(axis, point[0])
    t = _fraction(axis, index, point[0])
    return (1 - t) * slab(index) + t * slab(index + 1)


def lookup(index_1, index_2, values, x: float, y: float | None = None) -> float:
    index_1 = _numbers(index_1, "index_1")
    _check_axis(index_1, "index_1")

    # 1-D
    if index_2 is None:
        row = _numbers(values, "a table on index_1 alone")
        if len(row) != len(index_1):
            raise TableError(f"table has {len(row)} values for {len(index_1)} index_1 points")
        return interpolate([index_1], row, (x,))

    # 2-D
    index_2 = _numbers(index_2, "index_2")
    _check_axis(index_2, "index_2")
    rows = [_numbers(row, f"row {number}") for number, row in enumerate(values, 1)]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise TableError(f"table is not {len(index_1)} x {len(index_2)}")
    if y is None:
        raise TableError("a 2-D lookup needs y")
    return interpolate([index_1, index_2], [value for row in rows for value in row], (x, y))


# NUMBER LISTS
# Possessive quantifiers halve the time of a match. No number needs a
# character given back, so they accept the same text.

_NUMBER = r"[-+]?+(?:[0-9]++\.?+[0-9]*+|\.[0-9]++)(?:[eE][-+]?+[0-9]++)?+"
_SEPARATOR = r"[ \t\r\n\f\v,\\]"
_NUMBER_LIST = re.compile(rf"{_SEPARATOR}*+{_NUMBER}(?:{_SEPARATOR}++{_NUMBER})*+{_SEPARATOR}*+")
_COMMA_LIST = re.compile(rf" ?{_NUMBER}(?:, ?{_NUMBER})*+")
_SEPARATORS = re.compile(f"{_SEPARATOR}+")
_EDGE = " \t\r\n\f\v,\\"
_ONE_NUMBER = re.compile(_NUMBER)


def is_number(text: str) -> bool:
    """A Liberty number that is also finite as a double (1e999 is not)."""
    return _ONE_NUMBER.fullmatch(text) is not None and isfinite(float(text))


def _row_lengths(values: Attr) -> list[int]:
    rows = [value.text for value in values.values]

    # Rows in the usual form, numbers parted by a comma and a space, are
    # matched as one text and counted by their commas.
    if _COMMA_LIST.fullmatch(",".join(rows)):
        return [row.count(",") + 1 for row in rows]

    if not "".join(rows).strip(_EDGE):
        raise TableError("values is empty")
    lengths = []
    for number, row in enumerate(rows, 1):
        if not _NUMBER_LIST.fullmatch(row):
            raise TableError(f"values row {number} is not a list of numbers: {row!r}")
        lengths.append(len(_SEPARATORS.split(row.strip(_EDGE))))
    return lengths


def _list_text(attr: Attr) -> str:
    if len(attr.values) == 1:
        return attr.values[0].text
    return ",".join(value.text for value in attr.values)


@lru_cache(maxsize=1024)
def _axis_values(text: str, name: str) -> tuple[float, ...]:
    if text.strip(_EDGE) and not _NUMBER_LIST.fullmatch(text):
        raise TableError(f"{name} is not a list of numbers: {text!r}")
    axis = tuple(float(part) for part in _SEPARATORS.split(text) if part)
    _check_axis(axis, name)
    return axis


# TABLE SHAPE
# A table has as many axes as the highest index_N that it or its template
# declares. A template declares an axis by its index_N or its variable_N, and
# an axis that nothing gives values for has no point count.

class Axis(NamedTuple):
    points: int | None
    name: str
    source: str
    values: tuple[float, ...] | None


_INDEX = re.compile(r"index_([1-9][0-9]*)")
_DECLARED = re.compile(r"(index|variable)_([1-9][0-9]*)")


def _unknown(number: int) -> Axis:
    return Axis(None, f"index_{number}", "", None)


_UNKNOWN = [_unknown(1), _unknown(2)]


def _count(count: int, noun: str, plural: str | None = None) -> str:
    return f"{count} {noun}" if count == 1 else f"{count} {plural or noun + 's'}"


def _points(axis: Axis) -> str:
    return f"{axis.points} {axis.name} points{axis.source}"


def _axis(index: Attr | None, number: int, source: str = "") -> Axis:
    name = f"index_{number}"
    if index is None:
        return Axis(None, name, source, None)
    values = _axis_values(_list_text(index), f"{name}{source}")
    return Axis(len(values), name, source, values)


def _template_axes(template: Group | None) -> list[Axis] | None:
    if template is None:
        return None
    source = f" of template {template.args[0]}"
    declared = {}
    for item in template.items:
        match = _DECLARED.fullmatch(item.name) if isinstance(item, Attr) else None
        if match is None:
            continue
        number = int(match[2])
        if match[1] == "index" and declared.get(number) is None:
            declared[number] = item
        else:
            declared.setdefault(number, None)
    return [_axis(declared.get(number), number, source) for number in range(1, max(declared, default=0) + 1)]


def _row_count(shape: list[Axis]) -> int | None:
    if len(shape) == 1:
        return 1
    counts = [axis.points for axis in shape[:-1]]
    return None if None in counts else prod(counts)


def _problem(shape: list[Axis], lengths: list[int]) -> str | None:
    last = shape[-1]
    rows = _row_count(shape)
    if len(shape) == 1 and len(lengths) != 1:
        return f"values has {_count(len(lengths), 'row')} for a table on {last.name} alone"
    if len(shape) == 1 and last.points is not None and lengths[0] != last.points:
        return f"values has {_count(lengths[0], 'number')} for {_points(last)}"
    if rows is not None and len(lengths) != rows:
        return f"values has {_count(len(lengths), 'row')} for {' by '.join(map(_points, shape[:-1]))}"
    for number, length in enumerate(lengths, 1):
        if last.points is not None and length != last.points:
            return f"values row {number} has {_count(length, 'number')} for {_points(last)}"
        if last.points is None and length != lengths[0]:
            return f"values row {number} has {_count(length, 'number')}, row 1 has {lengths[0]}"
    return None


def _shapes(own: list[Axis | None], template: list[Axis] | None) -> list[list[Axis]]:
    """Shapes the table may take. Missing indexes come from the template. A table on
    fewer axes than its template may be one row per point of its own axes with the
    next axes from the template. Without a template it may have one more axis."""
    while own and own[-1] is None:
        own = own[:-1]
    if not own:
        return [template or _UNKNOWN]
    filled = [axis or (template[k] if template and k < len(template) else _unknown(k + 1))
              for k, axis in enumerate(own)]
    if template is None:
        return [filled, filled + [_unknown(len(own) + 1)]]
    if len(template) > len(own):
        return [filled, filled + template[len(own):]]
    return [filled]


def templates_by_name(library: Group) -> dict:
    """Table templates of a library. A name given to two different templates maps to None, as
    a template that cannot be found."""
    templates = {}
    for item in library.items:
        if isinstance(item, Group) and item.kind.endswith("_template") and item.args:
            known = templates.get(item.args[0], item)
            templates[item.args[0]] = item if known is item or known == item else None
    return templates


def _shape(group: Group, templates: dict) -> tuple[list[Axis], Attr]:
    """The axes that the values of group fit, from its own index or its template's. Raises
    TableError when they fit none."""
    values = None
    own = {}
    for item in group.items:
        if isinstance(item, Attr):
            if item.name == "values":
                values = item
            elif item.name.startswith("index_"):
                match = _INDEX.fullmatch(item.name)
                if match is not None:
                    own[int(match[1])] = item
    if values is None:
        raise TableError("table has no values")
    lengths = _row_lengths(values)
    axes = [None if own.get(number) is None else _axis(own[number], number)
            for number in range(1, max(own, default=0) + 1)]

    # Own index on every axis
    if axes and None not in axes and lengths == [axes[-1].points] * prod(axis.points for axis in axes[:-1]):
        return axes, values

    template = _template_axes(templates.get(group.args[0]) if group.args else None)
    shapes = _shapes(axes, template)
    problems = [_problem(shape, lengths) for shape in shapes]
    for shape, problem in zip(shapes, problems):
        if problem is None:
            return shape, values
    fitting = [problem for shape, problem in zip(shapes, problems)
               if _row_count(shape) in (None, len(lengths))]
    raise TableError((fitting or problems)[0])


def check_table(group: Group, templates: dict) -> None:
    """Raise TableError unless the values of group are numbers in the shape of its index,
    or of its template's index where the group has none of its own."""
    _shape(group, templates)


class Table(NamedTuple):
    axes: list[tuple[float, ...]]
    names: list[str]
    values: list[float]

    def lookup(self, *point: float) -> float:
        return interpolate(self.axes, self.values, point)


def read_table(group: Group, templates: dict) -> Table:
    """Axes and values of a table of any number of axes, in the shape that check_table
    accepts. A table with no index anywhere and one value is a scalar with no axes."""
    shape, values = _shape(group, templates)
    numbers = [number for value in values.values for number in value.numbers]
    if all(axis.points is None for axis in shape) and len(numbers) == 1:
        return Table([], [], numbers)
    for axis in shape:
        if axis.values is None:
            raise TableError(f"{axis.name} has no points in the table or its template")
    return Table([axis.values for axis in shape], [axis.name for axis in shape], numbers)


def group_path(trail: list[Group]) -> str:
    return " / ".join(f"{group.kind} ({', '.join(group.args)})" if group.args else group.kind
                      for group in trail)


def check_tables(group: Group, templates: dict, trail: list[Group] | None = None) -> None:
    """check_table on every table under group; the error names the path to the table."""
    trail = (trail or []) + [group]
    if group.attr("values") is not None:
        try:
            check_table(group, templates)
        except TableError as error:
            raise TableError(f"{group_path(trail)}: {error}") from None
    for item in group.items:
        if isinstance(item, Group):
            check_tables(item, templates, trail)
