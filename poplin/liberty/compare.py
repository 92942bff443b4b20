from .model import Attr, Group, Value


def _value_text(value: Value) -> str:
    return f'"{value.text}"' if value.quoted else value.text


def label(group: Group) -> str:
    args = ", ".join(f'"{arg}"' if group.quoted_arg(index) else arg for index, arg in enumerate(group.args))
    return f"{group.kind} ({args})"


def describe(item) -> str:
    if item is None:
        return "nothing"
    if isinstance(item, Group):
        return label(item)
    values = ", ".join(_value_text(value) for value in item.values)
    return f"{item.name} ({values})" if item.complex else f"{item.name} : {values}"


def _same_head(ours: Group, theirs: Group) -> bool:
    if ours.kind != theirs.kind or ours.args != theirs.args:
        return False
    return all(ours.quoted_arg(index) == theirs.quoted_arg(index) for index in range(len(ours.args)))


def first_difference(ours: Group, theirs: Group) -> str | None:
    """Path and items of the first place where two trees differ, or None when they are equal."""
    if not _same_head(ours, theirs):
        return f"top group: {label(ours)} against {label(theirs)}"
    trail = [label(ours)]
    stack = [(ours.items, theirs.items, 0)]
    while stack:
        left, right, index = stack.pop()
        for position in range(index, max(len(left), len(right))):
            mine = left[position] if position < len(left) else None
            other = right[position] if position < len(right) else None
            if isinstance(mine, Group) and isinstance(other, Group) and _same_head(mine, other):
                stack.append((left, right, position + 1))
                stack.append((mine.items, other.items, 0))
                trail.append(label(mine))
                break
            if isinstance(mine, Attr) and isinstance(other, Attr) and mine == other:
                continue
            where = " / ".join(trail)
            return f"{where}: item {position + 1} is {describe(mine)} against {describe(other)}"
        else:
            trail.pop()
    return None
