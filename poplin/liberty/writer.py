from .model import Attr, Group, Value
from .parser import LibertyError
from .table import TableError, check_table, group_path, templates_by_name

_INDENT = "  "


def _text(value: Value) -> str:
    return f'"{value.text}"' if value.quoted else value.text


def _write_attr(attr: Attr, pad: str, out: list[str]) -> None:
    if not attr.complex:
        if len(attr.values) != 1:
            raise ValueError(f"simple attribute {attr.name} has {len(attr.values)} values, not 1")
        out.append(f"{pad}{attr.name} : {_text(attr.values[0])};\n")
    elif attr.name == "values" and len(attr.values) > 1:
        row_pad = pad + _INDENT
        out.append(f"{pad}values ( \\\n")
        out.append(", \\\n".join(row_pad + _text(value) for value in attr.values))
        out.append(f" \\\n{pad});\n")
    else:
        out.append(f"{pad}{attr.name} ({', '.join(_text(value) for value in attr.values)});\n")


def _write_group(group: Group, trail: list[Group], out: list[str], templates: dict) -> None:
    trail.append(group)
    pad = _INDENT * (len(trail) - 1)
    args = ", ".join(f'"{arg}"' if group.quoted_arg(index) else arg
                     for index, arg in enumerate(group.args))
    out.append(f"{pad}{group.kind} ({args}) {{\n")
    inner = pad + _INDENT
    table = False
    for item in group.items:
        if isinstance(item, Group):
            _write_group(item, trail, out, templates)
        else:
            _write_attr(item, inner, out)
            if item.name == "values":
                table = True
    if table:
        try:
            check_table(group, templates)
        except TableError as error:
            raise LibertyError(f"{group_path(trail)}: {error}") from None
    out.append(f"{pad}}}\n")
    trail.pop()


def write(group: Group) -> str:
    out: list[str] = []
    _write_group(group, [], out, templates_by_name(group))
    return "".join(out)
