from .model import Group
from .table import TableError, check_tables, templates_by_name


class MergeError(ValueError):
    pass


def _header(library):
    return [item for item in library.items
            if not (isinstance(item, Group) and item.kind in ("cell", "lu_table_template"))]


def merge(libraries, name):
    """One library from per-cell libraries with equal headers and distinct cells. Templates of
    the same name must be equal; each is written once, in order of first use. Every table
    must fit its index."""
    if not libraries:
        raise MergeError("nothing to merge")
    first = libraries[0]
    header = _header(first)
    merged = Group("library", [name])
    for item in header:
        merged.add(item)

    templates = {}
    cells = {}
    for library in libraries:
        try:
            check_tables(library, templates_by_name(library))
        except TableError as error:
            raise MergeError(str(error)) from None
        if _header(library) != header:
            raise MergeError(f"library {library.args[0]} has another header than {first.args[0]}")
        for template in library.groups("lu_table_template"):
            known = templates.get(template.args[0])
            if known is None:
                templates[template.args[0]] = template
            elif known != template:
                raise MergeError(f"template {template.args[0]} differs between libraries")
        for cell in library.groups("cell"):
            if cell.args[0] in cells:
                raise MergeError(f"cell {cell.args[0]} is in more than one library")
            cells[cell.args[0]] = cell

    for template in templates.values():
        merged.add(template)
    for cell_name in sorted(cells):
        merged.add(cells[cell_name])
    return merged
