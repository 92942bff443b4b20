import math
import re
from numbers import Real

_LIST_SEPARATOR = re.compile(r"[\s,\\]+")


def number_text(x: float, digits: int = 6) -> str:
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"cannot write {x} as a Liberty number")
    text = "%.*g" % (digits, x)
    text = text.replace("e+", "e")
    if text == "-0":
        return "0"
    return text


def _scalar_text(value) -> str:
    if isinstance(value, str):
        return value
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, Real):
        return number_text(value)
    raise TypeError(f"cannot write {type(value).__name__} as a Liberty value")


# VALUE

class Value:
    __slots__ = ("text", "quoted")

    def __init__(self, text: str, quoted: bool = False):
        self.text = text
        self.quoted = quoted

    @property
    def number(self) -> float:
        return float(self.text)

    @property
    def numbers(self) -> list[float]:
        return [float(part) for part in _LIST_SEPARATOR.split(self.text) if part]

    def __eq__(self, other):
        if not isinstance(other, Value):
            return NotImplemented
        return self.text == other.text and self.quoted == other.quoted

    def __repr__(self):
        return f"Value({self.text!r}, quoted={self.quoted})"


# ATTRIBUTE

class Attr:
    __slots__ = ("name", "values", "complex")

    def __init__(self, name: str, values: list[Value], complex: bool = False):
        self.name = name
        self.values = values
        self.complex = complex

    @staticmethod
    def simple(name: str, value, quoted: bool = False) -> "Attr":
        return Attr(name, [Value(_scalar_text(value), quoted)], complex=False)

    @staticmethod
    def complex_(name: str, *values, quoted: bool = False) -> "Attr":
        items = []
        for value in values:
            if isinstance(value, (str, bool, Real)):
                items.append(Value(_scalar_text(value), quoted))
            else:
                items.append(Value(", ".join(number_text(x) for x in value), True))
        return Attr(name, items, complex=True)

    def __eq__(self, other):
        if not isinstance(other, Attr):
            return NotImplemented
        return (self.name == other.name and self.complex == other.complex
                and self.values == other.values)

    def __repr__(self):
        kind = "complex" if self.complex else "simple"
        return f"Attr({self.name!r}, {self.values!r}, {kind})"


# GROUP

class Group:
    __slots__ = ("kind", "args", "arg_quoted", "items")

    def __init__(self, kind: str, args=None, items=None, arg_quoted=None):
        self.kind = kind
        self.args = [_scalar_text(arg) for arg in args or ()]
        self.arg_quoted = list(arg_quoted or ())
        self.items = list(items or ())

    def quoted_arg(self, index: int) -> bool:
        return index < len(self.arg_quoted) and bool(self.arg_quoted[index])

    def add(self, item):
        self.items.append(item)
        return item

    def groups(self, kind: str) -> list["Group"]:
        return [item for item in self.items if isinstance(item, Group) and item.kind == kind]

    def group(self, kind: str, arg: str | None = None) -> "Group":
        for item in self.items:
            if isinstance(item, Group) and item.kind == kind:
                if arg is None or (item.args and item.args[0] == arg):
                    return item
        wanted = kind if arg is None else f"{kind} ({arg})"
        raise KeyError(f"no group {wanted} in {self.kind} ({', '.join(self.args)})")

    def attr(self, name: str) -> Attr | None:
        for item in self.items:
            if isinstance(item, Attr) and item.name == name:
                return item
        return None

    def value(self, name: str) -> Value | None:
        found = self.attr(name)
        if found is None or not found.values:
            return None
        return found.values[0]

    def __eq__(self, other):
        if not isinstance(other, Group):
            return NotImplemented
        if self.kind != other.kind or self.args != other.args:
            return False
        for index in range(len(self.args)):
            if self.quoted_arg(index) != other.quoted_arg(index):
                return False
        return self.items == other.items

    def __repr__(self):
        return f"Group({self.kind!r}, {self.args!r}, {len(self.items)} items)"
