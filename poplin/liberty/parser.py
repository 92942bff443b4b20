import gc
import gzip
import os
import re
import zlib
from contextlib import contextmanager
from pathlib import Path

from lark import Lark, Token, Transformer, Tree, UnexpectedInput

from .model import Attr, Group, Value

_GRAMMAR = Path(__file__).with_name("liberty.lark")
_EDGE = " \t\r\n\f\\"
_SEPARATORS = _EDGE + ","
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


def _words(text: str) -> list[str]:
    return text.replace(",", " ").replace("\\", " ").split()


def _arguments(text: str) -> list[Value]:
    # Split on quotes where no string holds a backslash, and on separators
    # where there are no strings; the token is already checked, so only an
    # escape or a mix of strings and bare words needs the pattern.
    if '"' not in text:
        return [Value(word, False) for word in _words(text)]
    pieces = text.split('"')
    between = "".join(pieces[::2])
    if not between.strip(_SEPARATORS) and text.count("\\") == between.count("\\"):
        return [Value(string, True) for string in pieces[1::2]]
    return [Value(arg[1:-1], True) if arg[0] == '"' else Value(arg, False)
            for arg in _ARGUMENT.findall(text)]


def _new_group(kind: str, args: list[Value]) -> Group:
    return Group(kind, [value.text for value in args], None, [value.quoted for value in args])


def _head_group(kind: str, text: str) -> Group:
    if '"' not in text:
        words = _words(text)
        return Group(kind, words, None, [False] * len(words))
    return _new_group(kind, _arguments(text))


def _items(token: str) -> list:
    outer = []
    items = outer
    stack = []
    for name, args, end, quoted, bare in _PART.findall(token):
        if not name:
            items = stack.pop()
        elif not end:
            if quoted:
                items.append(Attr(name, [Value(quoted[1:-1], True)], False))
            else:
                items.append(Attr(name, [Value(_bare_text(bare), False)], False))
        elif end[-1] == ";":
            items.append(Attr(name, _arguments(args), True))
        else:
            group = _head_group(name, args)
            items.append(group)
            stack.append(items)
            items = group.items
    return outer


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
        return children[0], children[1]  # the name token keeps its line for errors

    def group(self, children):
        head = children[0]
        if isinstance(head, Token):
            match = _HEAD.match(head)
            group = _head_group(match[1], match[2])
        else:
            group = _new_group(str(head[0]), head[1])
        items = group.items
        for child in children[1:]:
            if isinstance(child, list):
                items.extend(child)
            else:
                items.append(child)
        return group

    def whole(self, children):
        return _items(children[0])

    def complex(self, children):
        name, values = children[0]
        return Attr(str(name), values, True)

    def simple(self, children):
        token = children[1]
        if token.type == "STRING":
            return Attr(str(children[0]), [Value(token[1:-1], True)], False)
        return Attr(str(children[0]), [Value(_bare_text(token), False)], False)


# NESTING DEPTH
# Real libraries nest under ten levels. The writer and the peer compare recurse on
# every level, so a file past 64 is refused here instead of ending in a RecursionError.
# The parser builds the tree from the leaves up, so the depth is counted as the lexer
# reads each brace. Groups inside a whole-statement token are counted only near the limit.

DEPTH_LIMIT = 64
_TOKEN_LEVELS = 4  # levels one NEST token can hold


class _TooDeep(Exception):
    def __init__(self, line: int):
        super().__init__(line)
        self.line = line


class _Depth:
    def __init__(self):
        self.open = 0

    def _enter(self, line: int) -> None:
        self.open += 1
        if self.open > DEPTH_LIMIT:
            raise _TooDeep(line)

    def head(self, token):
        self._enter(_token_line(token))
        return token

    def brace(self, token):
        self._enter(token.line)
        return token

    def close(self, token):
        self.open -= 1
        return token

    def whole(self, token):
        if self.open + _TOKEN_LEVELS <= DEPTH_LIMIT:
            return token
        level = self.open
        for match in _PART.finditer(token):
            if not match[1]:
                level -= 1
            elif match[3] and match[3][-1] == "{":
                level += 1
                if level > DEPTH_LIMIT:
                    raise _TooDeep(token.line + token.count("\n", 0, match.start(1)))
        return token


_depth = _Depth()
_parser = Lark(_GRAMMAR.read_text(), parser="lalr", lexer="contextual",
               transformer=_Build(), maybe_placeholders=False,
               lexer_callbacks={"GROUP_OPEN": _depth.head, "LBRACE": _depth.brace,
                                "_GROUP_CLOSE": _depth.close, "NEST": _depth.whole,
                                "LEAF_GROUP": _depth.whole})


# STATEMENT SPLITTING
# Tokens that hold whole statements are split again with patterns made from
# the grammar's own terminals, so the two cannot drift apart. Each match is a
# group head, a statement or a closing brace.

def _piece(name: str) -> str:
    return _parser.get_terminal(name).pattern.to_regexp()


_B = f"(?:{_piece('BLANK')})?+"  # _GAP in the grammar
_QUOTED = _piece("STRING")
_ARGS = rf'\(([^")]*+(?:{_QUOTED}[^")]*+)*+)\)'
_ARGUMENT = re.compile(f"{_QUOTED}|{_piece('ARG')}")
_HEAD = re.compile(rf"{_B}({_piece('NAME')}){_B}{_ARGS}{_B}\{{")
_PART = re.compile(rf"{_B}(?:({_piece('NAME')}){_B}(?:{_ARGS}({_B}\{{|[ \t]*;)"
                   rf"|:[ \t]*(?:({_QUOTED})|({_piece('VALUE')}))(?:[ \t]*;)?)|\}})")


# ERRORS
# A parse error is put in the terms of its likely cause, which is often some
# lines before the place where the grammar fails: a string without its
# closing quote pairs with the next quote, and a stray "}" closes the library.

_BINARY = re.compile("[\x00\ufffd]")
_AFTER_STRING = re.compile(r'[ \t]*(?:[,);"}\\/\r\n]|$)')
_SCAN = re.compile(r'/\*[\s\S]*?\*/|//[^\n]*|"[^"\\]*(?:\\[\s\S][^"\\]*)*"|["}]')


def _line_of(text: str, position: int) -> int:
    return text.count("\n", 0, position) + 1


def _line_text(text: str, line: int) -> str:
    start = 0
    for _ in range(line - 1):
        start = text.find("\n", start) + 1
        if not start:
            return ""
    end = text.find("\n", start)
    return text[start:end if end >= 0 else len(text)].strip()


def _shown(text: str) -> str:
    text = text.strip(_EDGE).split("\n")[0]
    return repr(text[:40] + "..." if len(text) > 40 else text)


def _token_line(token) -> int:
    text = str(token)
    return token.line + text[:len(text) - len(text.lstrip(_EDGE))].count("\n")


def _group_name(head) -> tuple[str, int]:
    if isinstance(head, Token):
        match = _HEAD.match(head)
        return f"{match[1]} ({match[2].strip(_EDGE)})", _token_line(head)
    name, values = head
    return f"{name} ({', '.join(value.text for value in values)})", name.line


def _open_groups(stack) -> list[tuple[str, int]]:
    # A group head is reduced to _open only once the token after its "{" is
    # read, so a head at the end of the input is still a bare token.
    heads = []
    for index, item in enumerate(stack):
        if isinstance(item, Tree) and item.data == "_open":
            heads.append(item.children[0])
        elif isinstance(item, Token) and item.type == "GROUP_OPEN":
            heads.append(item)
        elif isinstance(item, Token) and item.type == "LBRACE" and index:
            if isinstance(stack[index - 1], tuple):
                heads.append(stack[index - 1])
    return [_group_name(head) for head in heads]


def _describe(error: UnexpectedInput, text: str) -> tuple[str, int]:
    token = getattr(error, "token", None)
    if token is None:
        position, end = error.pos_in_stream, error.pos_in_stream + 1
    elif token.type == "$END":
        position = end = len(text)
    else:
        position, end = token.start_pos, token.end_pos
    ended = token is not None and token.type == "$END"
    last_line = text.rstrip().count("\n") + 1
    if ended:
        line = last_line
    else:
        line = _line_of(text, position) if token is None else _token_line(token)
    state = getattr(error, "state", None)
    stack = state.value_stack if state is not None else []

    line_end = text.find("\n", end)
    binary = _BINARY.search(text, 0, line_end if line_end >= 0 else len(text))
    if binary:
        return "binary data, not Liberty text", _line_of(text, binary.start())

    if ended and not stack:
        if not text.strip():
            return "no library group, the input is empty", last_line
        return "no library group, the input holds only comments", last_line

    # Quotes and braces outside comments, up to the error
    strings = []
    last_brace = None
    for match in _SCAN.finditer(text, 0, position):
        found = match[0]
        if found == "}":
            last_brace = match.start()
        elif len(found) > 1:
            strings.append(match)

    # A string without its closing quote pairs with the next quote, so the
    # string found spans lines and what follows it was meant to be quoted.
    for match in strings:
        if "\n" in match[0] and not _AFTER_STRING.match(text, match.end()):
            return (f"a string opens here and runs on to line {_line_of(text, match.end())}, "
                    f"so its closing quote is probably missing"), _line_of(text, match.start())
    if token is None and text.startswith("/*", position):
        return "a comment opens here and is never closed", line
    if token is None and text.startswith('"', position):
        return "a string opens here and is never closed", line

    if len(stack) == 1 and isinstance(stack[0], Group):
        if token is not None and token.type == "_GROUP_CLOSE":
            return "a '}' with no group open", line
        if last_brace is not None:
            return (f"the library group closes here, but {_shown(text[position:end])} follows at line "
                    f"{line}, so this '}}' is probably a stray"), _line_of(text, last_brace)
        return f"unexpected {_shown(text[position:end])} after the library group", line

    groups = _open_groups(stack)
    if ended:
        found = "the end of input"
    elif token is not None:
        found = _shown(text[position:end])
    else:
        found = repr(getattr(error, "char", text[position:end]))
    if not groups:
        return f"not Liberty text, found {found} where a group such as library (name) {{ should begin", line
    if ended:
        group, opened = groups[-1]
        return f"end of input inside {group}, which opens at line {opened}", line
    if token is not None:
        return f"unexpected {found}", line
    return f"unexpected {found} at column {error.column} in {_line_text(text, line)[:60]!r}", line


def parse(text: str, source: str | None = None) -> Group:
    # Pause the cyclic collector while the tree is built: the tree holds no
    # cycles, and collector passes over the new objects cost a fifth of the time.
    collecting = gc.isenabled()
    gc.disable()
    _depth.open = 0
    try:
        return _parser.parse(text)
    except UnexpectedInput as error:
        message, line = _describe(error, text)
        raise LibertyError(message, line, source) from None
    except _TooDeep as error:
        raise LibertyError(f"a group opens here at depth {DEPTH_LIMIT + 1}, past the nesting limit "
                           f"of {DEPTH_LIMIT}", error.line, source) from None
    finally:
        if collecting:
            gc.enable()


# LIBRARY CHECKS

_OPENING = re.compile(r'/\*[\s\S]*?\*/|//[^\n]*|"[^"\\]*(?:\\[\s\S][^"\\]*)*"|\{')


def _opening_lines(tree: Group, text: str, wanted: list[Group]) -> list[int | None]:
    # The n-th brace outside comments and strings opens the n-th group in pre-order
    order = {}
    count = 0
    pending = [tree]
    while pending:
        group = pending.pop()
        order[id(group)] = count
        count += 1
        pending.extend(reversed([item for item in group.items if isinstance(item, Group)]))
    braces = [match.start() for match in _OPENING.finditer(text) if match[0] == "{"]
    if len(braces) != count:
        return [None] * len(wanted)
    return [_line_of(text, braces[order[id(group)]]) for group in wanted]


def check_cells(library: Group, text: str, source: str | None = None) -> None:
    """A LibertyError at the second cell of a name that the library already holds."""
    first = {}
    for item in library.items:
        if not isinstance(item, Group) or item.kind != "cell":
            continue
        name = item.args[0] if item.args else ""
        if name not in first:
            first[name] = item
            continue
        earlier, line = _opening_lines(library, text, [first[name], item])
        where = f", first at line {earlier}" if earlier else ""
        raise LibertyError(f"cell ({name}) is repeated{where}", line, source)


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
    return (gzip.open if packed else open)(path, "rt", encoding="utf-8")


def _not_utf8(data: bytes, position: int, source: str) -> LibertyError:
    before = data[:position]
    line = before.count(b"\n") + before.count(b"\r") - before.count(b"\r\n") + 1
    return LibertyError(f"byte 0x{data[position]:02x} is not UTF-8", line, source)


def read_text(path) -> str:
    """The text of a plain or gzip Liberty file; a file that cannot be read is a LibertyError."""
    source = os.fspath(path)
    with _reading(source), open(path, "rb") as raw:
        data = raw.read()
        if data[:2] == b"\x1f\x8b":
            data = gzip.decompress(data)

    # Refuse bytes that are not UTF-8 rather than replace them, since a replaced
    # character would round trip unnoticed. Line ends are read as text mode reads them.
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise _not_utf8(data, error.start, source) from None
    if "\r" in text:
        text = text.replace("\r\n", "\n").replace("\r", "\n")
    return text


def parse_file(path) -> Group:
    return parse(read_text(path), os.fspath(path))


def read_header(path) -> Group:
    source = os.fspath(path)
    text = ""
    search_from = 0
    size = _CHUNK
    with _reading(source), _open_text(path) as stream:
        while True:
            # The stream cannot tell where a bad byte lies, so the whole file is read to name its line
            try:
                chunk = stream.read(size)
            except UnicodeDecodeError:
                read_text(path)
                raise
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
