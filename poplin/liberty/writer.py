from .model import Attr, Group, Value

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


def _write_group(group: Group, depth: int, out: list[str]) -> None:
    pad = _INDENT * depth
    args = ", ".join(f'"{arg}"' if group.quoted_arg(index) else arg
                     for index, arg in enumerate(group.args))
    out.append(f"{pad}{group.kind} ({args}) {{\n")
    inner = pad + _INDENT
    for item in group.items:
        if isinstance(item, Group):
            _write_group(item, depth + 1, out)
        else:
            _write_attr(item, inner, out)
    out.append(f"{pad}}}\n")


def write(group: Group) -> str:
    out: list[str] = []
    _write_group(group, 0, out)
    return "".join(out)
