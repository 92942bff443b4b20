import re
from bisect import bisect_right
from functools import lru_cache
from math import prod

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


def _lookup_1d(axis, values, x: float) -> float:
    if len(axis) == 1:
        return float(values[0])
    index = _interval(axis, x)
    t = _fraction(axis, index, x)
    return (1 - t) * values[index] + t * values[index + 1]


def lookup(index_1, index_2, values, x: float, y: float | None = None) -> float:
    index_1 = [float(v) for v in index_1]
    _check_axis(index_1, "index_1")

    # 1-D
    if index_2 is None:
        row = [float(v) for v in values]
        if len(row) != len(index_1):
            raise ValueError(f"table has {len(row)} values for {len(index_1)} index_1 points")
        return _lookup_1d(index_1, row, x)

    # 2-D
    index_2 = [float(v) for v in index_2]
    _check_axis(index_2, "index_2")
    rows = [[float(v) for v in row] for row in values]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise ValueError(f"table is not {len(index_1)} x {len(index_2)}")
    if y is None:
        raise ValueError("a 2-D lookup needs y")

    if len(index_1) == 1:
        return _lookup_1d(index_2, rows[0], y)
    if len(index_2) == 1:
        return _lookup_1d(index_1, [row[0] for row in rows], x)

    i = _interval(index_1, x)
    j = _interval(index_2, y)
    u = _fraction(index_1, i, x)
    v = _fraction(index_2, j, y)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


# NUMBER LISTS
# Possessive quantifiers halve the time of a match. No number needs a
# character given back, so they accept the same text.

_NUMBER = r"[-+]?+(?:[0-9]++\.?+[0-9]*+|\.[0-9]++)(?:[eE][-+]?+[0-9]++)?+"
_SEPARATOR = r"[ \t\r\n\f\v,\\]"
_NUMBER_LIST = re.compile(rf"{_SEPARATOR}*+{_NUMBER}(?:{_SEPARATOR}++{_NUMBER})*+{_SEPARATOR}*+")
_COMMA_LIST = re.compile(rf" ?{_NUMBER}(?:, ?{_NUMBER})*+")
_SEPARATORS = re.compile(f"{_SEPARATOR}+")
_EDGE = " \t\r\n\f\v,\\"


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
def _axis_points(text: str, name: str) -> int:
    if text.strip(_EDGE) and not _NUMBER_LIST.fullmatch(text):
        raise TableError(f"{name} is not a list of numbers: {text!r}")
    axis = [float(part) for part in _SEPARATORS.split(text) if part]
    _check_axis(axis, name)
    return len(axis)


# TABLE SHAPE
# An axis is a tuple of point count, index name and source. The count is None
# for an index that a template names without giving its values.

_AXES = ("index_1", "index_2", "index_3")
_AXIS_NUMBER = {name: number for number, name in enumerate(_AXES)}
_UNKNOWN = [(None, "index_1", ""), (None, "index_2", "")]


def _count(count: int, noun: str) -> str:
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def _points(axis) -> str:
    points, name, source = axis
    return f"{points} {name} points{source}"


def _template_axes(template: Group | None) -> list | None:
    if template is None:
        return None
    source = f" of template {template.args[0]}"
    axes = []
    for number, name in enumerate(_AXES, 1):
        index = template.attr(name)
        if index is None and template.attr(f"variable_{number}") is None:
            break
        points = None if index is None else _axis_points(_list_text(index), f"{name}{source}")
        axes.append((points, name, source))
    return axes


def _row_count(shape) -> int | None:
    if len(shape) == 1:
        return 1
    counts = [points for points, _, _ in shape[:-1]]
    return None if None in counts else prod(counts)


def _problem(shape, lengths: list[int]) -> str | None:
    points, name, _ = shape[-1]
    rows = _row_count(shape)
    if len(shape) == 1 and len(lengths) != 1:
        return f"values has {_count(len(lengths), 'row')} for a table on {name} alone"
    if len(shape) == 1 and points is not None and lengths[0] != points:
        return f"values has {_count(lengths[0], 'number')} for {_points(shape[0])}"
    if rows is not None and len(lengths) != rows:
        return f"values has {_count(len(lengths), 'row')} for {' by '.join(map(_points, shape[:-1]))}"
    for number, length in enumerate(lengths, 1):
        if points is not None and length != points:
            return f"values row {number} has {_count(length, 'number')} for {_points(shape[-1])}"
        if points is None and length != lengths[0]:
            return f"values row {number} has {_count(length, 'number')}, row 1 has {lengths[0]}"
    return None


def _shapes(own: list, template: list | None) -> list:
    """Shapes the table may take, each a list of axes. Missing indexes come from the
    template. A table on index_1 alone may be one row, or one row per index_1 point
    with index_2 from the template."""
    while own and own[-1] is None:
        own = own[:-1]
    if not own:
        return [template or _UNKNOWN]
    filled = [axis or (template[k] if template and k < len(template) else (None, _AXES[k], ""))
              for k, axis in enumerate(own)]
    if template is None and len(own) < len(_AXES):
        return [filled, filled + [(None, _AXES[len(own)], "")]]
    if template is not None and len(template) > len(own):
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


def check_table(group: Group, templates: dict) -> None:
    """Raise TableError unless the values of group are numbers in the shape of its index,
    or of its template's index where the group has none of its own."""
    values = None
    own = [None, None, None]
    for item in group.items:
        if isinstance(item, Attr):
            if item.name == "values":
                values = item
            elif item.name in _AXIS_NUMBER:
                own[_AXIS_NUMBER[item.name]] = item
    lengths = _row_lengths(values)
    points = [None if index is None else _axis_points(_list_text(index), name)
              for index, name in zip(own, _AXES)]

    # Own index of one or two axes
    first, second, third = points
    if first is not None and third is None:
        if second is None and lengths == [first]:
            return
        if second is not None and lengths == [second] * first:
            return

    axes = [None if count is None else (count, name, "") for count, name in zip(points, _AXES)]
    template = _template_axes(templates.get(group.args[0]) if group.args else None)
    shapes = _shapes(axes, template)
    problems = [_problem(shape, lengths) for shape in shapes]
    if None in problems:
        return
    fitting = [problem for shape, problem in zip(shapes, problems)
               if _row_count(shape) in (None, len(lengths))]
    raise TableError((fitting or problems)[0])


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
