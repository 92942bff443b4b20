import gc
import gzip
import os
import re
import zlib
from contextlib import contextmanager
from pathlib import Path

from lark import Lark, Token, Transformer, UnexpectedCharacters, UnexpectedInput, UnexpectedToken

from .model import Attr, Group, Value

_GRAMMAR = Path(__file__).with_name("liberty.lark")
_EDGE = " \t\r\n\f\\"
_CONTINUATION = re.compile(r"\s*\\[ \t]*\r?\n\s*")
_FIRST_CELL = re.compile(r"(?<![\w.$])cell\s*\(")
_CHUNK = 1 << 16


class LibertyError(ValueError):
    def __init__(self, message: str, line: int | None = None, source: str | None = None):
        where = ", ".join(part for part in (source, line and f"line {line}") if part)
        super().__init__(f"{where}: {message}" if where else message)
        self.line = line
        self.source = source


# TREE BUILDING

def _bare_text(text: str) -> str:
    if "\\" in text:
        text = _CONTINUATION.sub(" ", text)
    return text.rstrip(_EDGE)


def _arguments(text: str) -> list[Value]:
    return [Value(arg[1:-1], True) if arg[0] == '"' else Value(arg, False)
            for arg in _ARGUMENT.findall(text)]


def _statements(text: str, start: int, end: int) -> list[Attr]:
    attrs = []
    for match in _STATEMENT.finditer(text, start, end):
        name, args, quoted, bare = match.groups()
        if args is not None:
            attrs.append(Attr(name, _arguments(args), True))
        elif quoted is not None:
            attrs.append(Attr(name, [Value(quoted[1:-1], True)], False))
        else:
            attrs.append(Attr(name, [Value(_bare_text(bare), False)], False))
    return attrs


def _new_group(kind: str, args: list[Value], items: list) -> Group:
    return Group(kind, [value.text for value in args], items, [value.quoted for value in args])


def _leaf_group(token: str) -> Group:
    head = _HEAD.match(token)
    return _new_group(head[1], _arguments(head[2]), _statements(token, head.end(), len(token) - 1))


class _Build(Transformer):
    def start(self, children):
        return children[0]

    def args(self, tokens):
        values = []
        for token in tokens:
            if token.type == "STRINGS":
                values.extend(_arguments(token))
            else:
                values.append(Value(str(token), False))
        return values

    def head(self, children):
        return str(children[0]), children[1]

    def group(self, children):
        head = children[0]
        if isinstance(head, Token):
            match = _HEAD.match(head)
            kind, args = match[1], _arguments(match[2])
        else:
            kind, args = head
        items = []
        for child in children[1:]:
            if not isinstance(child, Token):
                items.append(child)
            elif child.type == "ATTRS":
                items.extend(_statements(child, 0, len(child)))
            else:
                items.append(_leaf_group(child))
        return _new_group(kind, args, items)

    def complex(self, children):
        name, values = children[0]
        return Attr(name, values, True)

    def simple(self, children):
        token = children[1]
        if token.type == "STRING":
            return Attr(str(children[0]), [Value(token[1:-1], True)], False)
        return Attr(str(children[0]), [Value(_bare_text(token), False)], False)


_parser = Lark(_GRAMMAR.read_text(), parser="lalr", lexer="contextual",
               transformer=_Build(), maybe_placeholders=False)


# STATEMENT SPLITTING
# Tokens that hold whole statements are split again with patterns made from
# the grammar's own terminals, so the two cannot drift apart.

def _piece(name: str) -> str:
    return _parser.get_terminal(name).pattern.to_regexp()


_B = f"(?:{_piece('BLANK')})?"
_QUOTED = _piece("STRING")
_ARGS = rf'\(((?:{_QUOTED}|[^")]++)*+)\)'
_ARGUMENT = re.compile(f"{_QUOTED}|{_piece('ARG')}")
_HEAD = re.compile(rf"{_B}({_piece('NAME')}){_B}{_ARGS}{_B}\{{")
_STATEMENT = re.compile(rf"{_B}({_piece('NAME')}){_B}(?:{_ARGS}[ \t]*;"
                        rf"|:[ \t]*(?:({_QUOTED})|({_piece('VALUE')}))(?:[ \t]*;)?)")


# ERRORS

def _token_line(token) -> int:
    text = str(token)
    return token.line + text[:len(text) - len(text.lstrip(_EDGE))].count("\n")


def _describe(error: UnexpectedInput, text: str) -> tuple[str, int | None]:
    if isinstance(error, UnexpectedToken):
        token = error.token
        if token.type == "$END" and not text.strip():
            return "no library group in empty input", 1
        if token.type == "$END":
            return "unexpected end of input, a group is not closed", text.rstrip().count("\n") + 1
        shown = str(token).strip(_EDGE).split("\n")[0]
        if len(shown) > 40:
            shown = shown[:40] + "..."
        return f"unexpected {shown!r}", _token_line(token)
    if isinstance(error, UnexpectedCharacters):
        lines = text.splitlines()
        line_text = lines[error.line - 1].strip() if 0 < error.line <= len(lines) else ""
        return f"unexpected {error.char!r} at column {error.column} in {line_text[:60]!r}", error.line
    return str(error).splitlines()[0], getattr(error, "line", None)


def parse(text: str, source: str | None = None) -> Group:
    # Pause the cyclic collector while the tree is built: the tree holds no
    # cycles, and collector passes over the new objects cost a fifth of the time.
    collecting = gc.isenabled()
    gc.disable()
    try:
        return _parser.parse(text)
    except UnexpectedInput as error:
        message, line = _describe(error, text)
        raise LibertyError(message, line, source) from None
    finally:
        if collecting:
            gc.enable()


# FILES

@contextmanager
def _reading(source: str):
    try:
        yield
    except (EOFError, zlib.error, gzip.BadGzipFile) as error:
        raise LibertyError(f"compressed file is truncated or corrupt ({error})", source=source) from None
    except OSError as error:
        raise LibertyError(f"cannot read the file ({error.strerror or error})", source=source) from None


def _open_text(path):
    with open(path, "rb") as raw:
        packed = raw.read(2) == b"\x1f\x8b"
    return (gzip.open if packed else open)(path, "rt", encoding="utf-8", errors="replace")


def parse_file(path) -> Group:
    source = os.fspath(path)
    with _reading(source), _open_text(path) as stream:
        text = stream.read()
    return parse(text, source)


def read_header(path) -> Group:
    source = os.fspath(path)
    text = ""
    search_from = 0
    size = _CHUNK
    with _reading(source), _open_text(path) as stream:
        while True:
            chunk = stream.read(size)
            text += chunk
            size *= 2

            # Try each cell in turn; a match inside a comment, a string or a
            # nested group leaves the header unparseable and is passed over.
            for match in _FIRST_CELL.finditer(text, search_from):
                search_from = match.end()
                try:
                    return parse(text[:match.start()] + "\n}\n", source)
                except LibertyError:
                    continue
            search_from = max(search_from, len(text) - 64)

            if not chunk:
                break

    library = parse(text, source)
    for index, item in enumerate(library.items):
        if isinstance(item, Group) and item.kind == "cell":
            del library.items[index:]
            break
    return library
