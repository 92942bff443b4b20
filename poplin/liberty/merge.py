from .compare import describe, first_difference
from .model import Attr, Group
from .table import TableError, check_tables, is_number, templates_by_name


class MergeError(ValueError):
    pass


# Attributes that hold numbers alone, besides those a library declares float or integer with define
NUMERIC = frozenset((
    "area", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "min_capacitance",
    "max_transition", "min_transition", "max_fanout", "fanout_load", "cell_leakage_power", "value",
    "rise_capacitance_range", "fall_capacitance_range",
))


def _header(library):
    return [item for item in library.items
            if not (isinstance(item, Group) and item.kind in ("cell", "lu_table_template"))]


def header_difference(found, expected):
    """The first header item of found that is not the one of expected, or None."""
    ours, theirs = _header(found), _header(expected)
    for position in range(max(len(ours), len(theirs))):
        mine = ours[position] if position < len(ours) else None
        other = theirs[position] if position < len(theirs) else None
        if mine == other:
            continue
        if isinstance(mine, Group) and isinstance(other, Group) and describe(mine) == describe(other):
            return first_difference(other, mine).replace(" against ", " where the file has ")
        return f"item {position + 1} is {describe(mine)} where {describe(other)} is expected"
    return None


def numeric_names(library):
    declared = {item.values[0].text for item in library.items
                if isinstance(item, Attr) and item.name == "define"
                and len(item.values) == 3 and item.values[2].text in ("float", "integer")}
    return NUMERIC | declared


def _check_numbers(group, names, trail, source):
    for item in group.items:
        if isinstance(item, Group):
            _check_numbers(item, names, trail + [item], source)
        elif item.name in names:
            for value in item.values:
                if value.quoted or not is_number(value.text):
                    where = " ".join(f"{step.kind} {step.args[0]}" if step.args else step.kind
                                     for step in trail)
                    raise MergeError(f"{source}: {where} {item.name} {value.text!r} is not a number")


def check_numbers(library, source):
    """Every attribute that holds a number must read as a finite Liberty number."""
    names = numeric_names(library)
    for cell in library.groups("cell"):
        _check_numbers(cell, names, [cell], source)


def merge(parts, name, header):
    """One library from (source, per-cell library) pairs. Each part must carry exactly the header
    items of header, templates of one name must be equal, and each is written once, in order of
    first use. Every table must fit its index and every numeric attribute read as a number."""
    if not parts:
        raise MergeError("nothing to merge")
    merged = Group("library", [name])
    for item in _header(header):
        merged.add(item)

    templates = {}
    cells = {}
    for source, library in parts:
        difference = header_difference(library, header)
        if difference is not None:
            raise MergeError(f"{source}: header is not that of {name} ({difference})")
        try:
            check_tables(library, templates_by_name(library))
        except TableError as error:
            raise MergeError(f"{source}: {error}") from None
        check_numbers(library, source)
        for template in library.groups("lu_table_template"):
            known = templates.get(template.args[0])
            if known is None:
                templates[template.args[0]] = (source, template)
            elif known[1] != template:
                raise MergeError(f"{source}: template {template.args[0]} differs from the one in {known[0]}")
        for cell in library.groups("cell"):
            known = cells.get(cell.args[0])
            if known is not None:
                where = f"twice in {source}" if known[0] == source else f"in both {known[0]} and {source}"
                raise MergeError(f"cell {cell.args[0]} is {where}")
            cells[cell.args[0]] = (source, cell)

    for _, template in templates.values():
        merged.add(template)
    for cell_name in sorted(cells):
        merged.add(cells[cell_name][1])
    return merged
