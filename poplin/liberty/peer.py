import argparse
import bisect
import difflib
import functools
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import ArithExpression, EscapedString, NameBitSelection, WithUnit

from .model import Attr, Group, Value
from .parser import LibertyError, check_cells, parse, parse_file, read_text
from .results import record, stem

SHOWN = 10  # disagreements printed per file
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_IS_NUMBER = re.compile(_NUMBER)
_WITH_UNIT = re.compile(rf"({_NUMBER})([A-Za-z]+)")
_BUS = re.compile(r"([^\s\[\]]+)\s*\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\]")
_LIST_SEPARATOR = re.compile(r"[\s,\\]+")
_BRACES = re.compile(r'"[^"\\]*(?:\\[\s\S][^"\\]*)*"|/\*[\s\S]*?\*/|//[^\n]*|[{}]')
_RESULT = re.compile(r"(pass|FAIL) (\S+): (\d+) groups, (\d+) attributes, (\d+) values, "
                     r"(\d+) disagreements, ours ([\d.]+) s, peer ([\d.]+) s(?:; (.+))?")
_KIT_PREFIX = "asap7sc7p5t_"
_WARM_UP = 'library (warm) {\n  a : 1;\n  b ("1", 2);\n  g (x) { c : d; }\n}\n'


class PeerError(RuntimeError):
    pass


# AGREEMENT
# The peer keeps a group's child groups, attributes and defines in three lists, so each
# list is compared in file order and the order of a group against an attribute is not.
# Groups agree on kind and arguments, attributes on name, form (simple or complex) and
# every value, and defines on their three names as text, since the peer drops their quotes.
# Every value of both sides is brought to one form below, and equal forms agree. Bare
# numbers compare by value (1.0 and 1 agree), a number with a unit by value and unit, and
# a quoted list whose every piece is a number (a table or an index) piece by piece. Other
# quoted text and bare words must be the same text, case included. A quoted value never
# agrees with a bare one, because the peer keeps quotes everywhere but in a define. The
# peer keeps a bare value holding spaces as an arithmetic expression with its words
# joined by single spaces, so our spaces are collapsed the same way.

def _bare(text: str) -> tuple:
    if _IS_NUMBER.fullmatch(text):
        return ("number", float(text))
    match = _WITH_UNIT.fullmatch(text)
    if match:
        return ("unit", float(match[1]), match[2])
    match = _BUS.fullmatch(text)
    if match:
        return ("bus", match[1], int(match[2]), None if match[3] is None else int(match[3]))
    if any(character.isspace() for character in text):
        return ("expression", " ".join(text.split()))
    return ("word", text)


def _quoted(text: str) -> tuple:
    pieces = [piece for piece in _LIST_SEPARATOR.split(text) if piece]
    if pieces and all(_IS_NUMBER.fullmatch(piece) for piece in pieces):
        return ("numbers", tuple(float(piece) for piece in pieces))
    return ("string", text)


def our_form(value: Value) -> tuple:
    return _quoted(value.text) if value.quoted else _bare(value.text)


def peer_form(value) -> tuple:
    if isinstance(value, EscapedString):
        return _quoted(value.value)
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return ("number", float(value))
    if isinstance(value, WithUnit):
        return ("unit", float(value.value), value.unit)
    if isinstance(value, NameBitSelection):
        return ("bus", str(value.name), int(value.sel1), None if value.sel2 is None else int(value.sel2))
    if isinstance(value, ArithExpression):
        return ("expression", " ".join(value.value.split()))
    if isinstance(value, str):
        return _bare(value)
    return ("unknown", repr(value))


def same_value(ours: Value, theirs) -> bool:
    if isinstance(theirs, EscapedString) and ours.quoted and ours.text == theirs.value:
        return True
    return our_form(ours) == peer_form(theirs)


# TEXT OF ITEMS

def _shorten(text: str, size: int = 72) -> str:
    text = " ".join(text.split())
    return text if len(text) <= size else text[:size - 3] + "..."


def _our_text(value: Value) -> str:
    return f'"{value.text}"' if value.quoted else value.text


def our_label(group: Group) -> str:
    args = [_our_text(Value(arg, group.quoted_arg(index))) for index, arg in enumerate(group.args)]
    return f"{group.kind} ({', '.join(args)})"


def peer_label(group) -> str:
    return f"{group.group_name} ({', '.join(str(arg) for arg in group.args)})"


def _our_values(attr: Attr) -> str:
    values = ", ".join(_our_text(value) for value in attr.values)
    return _shorten(f"({values})" if attr.complex else values)


def _peer_values(value) -> str:
    if isinstance(value, list):
        return _shorten("(" + ", ".join(str(part) for part in value) + ")")
    return _shorten(str(value))


# TREE COMPARE

@dataclass
class Disagreement:
    path: str
    item: str
    ours: str
    peer: str
    group: Group | None = None  # our group that holds the item
    attr: Attr | None = None
    line: int | None = None

    def __str__(self):
        where = f"line {self.line}" if self.line else "line unknown"
        return f"{where}: {self.path}: {self.item}: ours {self.ours}, peer {self.peer}"


@dataclass
class Tally:
    groups: int = 0
    attributes: int = 0
    values: int = 0
    disagreements: list[Disagreement] = field(default_factory=list)


def _our_group_key(group: Group) -> tuple:
    args = tuple(our_form(Value(arg, group.quoted_arg(index))) for index, arg in enumerate(group.args))
    return group.kind, args


def _peer_group_key(group) -> tuple:
    return group.group_name, tuple(peer_form(arg) for arg in group.args)


def _is_define(attr: Attr) -> bool:
    return attr.name == "define" and attr.complex and len(attr.values) == 3


def _align(ours: list, theirs: list) -> list[tuple[int | None, int | None]]:
    if ours == theirs:
        return [(index, index) for index in range(len(ours))]
    pairs = []
    matcher = difflib.SequenceMatcher(None, ours, theirs, autojunk=False)
    for operation, first, last, peer_first, peer_last in matcher.get_opcodes():
        if operation == "equal":
            pairs.extend(zip(range(first, last), range(peer_first, peer_last)))
            continue
        pairs.extend((index, None) for index in range(first, last))
        pairs.extend((None, index) for index in range(peer_first, peer_last))
    return pairs


def _compare_groups(ours: Group, theirs, path: str, tally: Tally) -> None:
    groups = [item for item in ours.items if isinstance(item, Group)]
    pairs = _align([_our_group_key(group) for group in groups],
                   [_peer_group_key(group) for group in theirs.groups])
    for index, peer_index in pairs:
        if peer_index is None:
            tally.disagreements.append(Disagreement(
                path, f"group {our_label(groups[index])}", "has it", "has none", groups[index]))
        elif index is None:
            tally.disagreements.append(Disagreement(
                path, f"group {peer_label(theirs.groups[peer_index])}", "has none", "has it", ours))
        else:
            group = groups[index]
            tally.groups += 1
            tally.values += len(group.args)
            _compare_inside(group, theirs.groups[peer_index], f"{path} / {our_label(group)}", tally)


def _compare_attributes(ours: Group, theirs, path: str, tally: Tally) -> None:
    attrs = [item for item in ours.items if isinstance(item, Attr) and not _is_define(item)]
    pairs = _align([(attr.name, attr.complex) for attr in attrs],
                   [(attr.name, isinstance(attr.value, list)) for attr in theirs.attributes])
    for index, peer_index in pairs:
        if peer_index is None:
            attr = attrs[index]
            tally.disagreements.append(Disagreement(
                path, f"attribute {attr.name}", _our_values(attr), "has none", ours, attr))
            continue
        peer_attr = theirs.attributes[peer_index]
        if index is None:
            tally.disagreements.append(Disagreement(
                path, f"attribute {peer_attr.name}", "has none", _peer_values(peer_attr.value), ours))
            continue

        attr = attrs[index]
        peer_values = peer_attr.value if attr.complex else [peer_attr.value]
        pairs_of_values = list(zip(attr.values, peer_values))
        tally.attributes += 1
        tally.values += len(pairs_of_values)
        if len(attr.values) != len(peer_values) or not all(
                same_value(value, peer_value) for value, peer_value in pairs_of_values):
            tally.disagreements.append(Disagreement(
                path, f"attribute {attr.name}", _our_values(attr), _peer_values(peer_attr.value), ours, attr))


def _compare_defines(ours: Group, theirs, path: str, tally: Tally) -> None:
    defines = [item for item in ours.items if isinstance(item, Attr) and _is_define(item)]
    pairs = _align([tuple(value.text for value in define.values) for define in defines],
                   [(define.attribute_name, define.group_name, define.attribute_type)
                    for define in theirs.defines])
    for index, peer_index in pairs:
        if peer_index is None:
            define = defines[index]
            tally.disagreements.append(Disagreement(
                path, "define", _our_values(define), "has none", ours, define))
        elif index is None:
            define = theirs.defines[peer_index]
            tally.disagreements.append(Disagreement(path, "define", "has none", str(define), ours))
        else:
            tally.attributes += 1
            tally.values += 3


def _compare_inside(ours: Group, theirs, path: str, tally: Tally) -> None:
    _compare_attributes(ours, theirs, path, tally)
    _compare_defines(ours, theirs, path, tally)
    _compare_groups(ours, theirs, path, tally)


def compare(ours: Group, theirs, text: str | None = None) -> Tally:
    """Every group, attribute and define of the two trees; the counts of agreeing items and
    the disagreements, in file order within each group. With our source text, each
    disagreement gets its line."""
    tally = Tally()
    if _our_group_key(ours) != _peer_group_key(theirs):
        tally.disagreements.append(Disagreement(
            "top", "group", our_label(ours), peer_label(theirs), ours))
    else:
        tally.groups += 1
        tally.values += len(ours.args)
        _compare_inside(ours, theirs, our_label(ours), tally)

    if text is not None and tally.disagreements:
        lines = Lines(text, ours)
        for disagreement in tally.disagreements:
            lines.place(disagreement)
    return tally


# SOURCE LINES

class Lines:
    """Lines of our groups and attributes in the source text. The n-th opening brace outside
    strings and comments is the n-th group of our tree in pre-order."""

    def __init__(self, text: str, tree: Group):
        self.text = text
        self.newlines = [match.start() for match in re.finditer("\n", text)]
        opens, closes, stack = [], [], []
        for match in _BRACES.finditer(text):
            if match.group() == "{":
                stack.append(len(opens))
                opens.append(match.start())
                closes.append(len(text))
            elif match.group() == "}" and stack:
                closes[stack.pop()] = match.start()

        order = []
        pending = [tree]
        while pending:
            group = pending.pop()
            order.append(group)
            pending.extend(reversed([item for item in group.items if isinstance(item, Group)]))
        self.spans = {}
        if len(order) == len(opens):
            self.spans = {id(group): (opens[index], closes[index]) for index, group in enumerate(order)}

    def line(self, position: int) -> int:
        return bisect.bisect_left(self.newlines, position) + 1

    def group_line(self, group: Group) -> int | None:
        span = self.spans.get(id(group))
        return None if span is None else self.line(span[0])

    def attr_line(self, group: Group, attr: Attr) -> int | None:
        span = self.spans.get(id(group))
        if span is None:
            return None
        namesakes = [item for item in group.items if isinstance(item, Attr) and item.name == attr.name]
        ordinal = next(index for index, item in enumerate(namesakes) if item is attr)

        # Search the group's own text, between its child groups
        start = span[0] + 1
        pieces = []
        for item in group.items:
            child = self.spans.get(id(item)) if isinstance(item, Group) else None
            if child is not None:
                pieces.append((start, child[0]))
                start = child[1] + 1
        pieces.append((start, span[1]))

        pattern = re.compile(rf"(?<![\w.]){re.escape(attr.name)}\s*[:(]")
        seen = 0
        for first, last in pieces:
            for match in pattern.finditer(self.text, first, last):
                if seen == ordinal:
                    return self.line(match.start())
                seen += 1
        return self.group_line(group)

    def place(self, disagreement: Disagreement) -> None:
        if disagreement.group is None:
            return
        if disagreement.attr is not None:
            disagreement.line = self.attr_line(disagreement.group, disagreement.attr)
        else:
            disagreement.line = self.group_line(disagreement.group)


# ONE FILE

@dataclass
class Result:
    name: str
    tally: Tally = field(default_factory=Tally)
    ours_seconds: float = 0.0
    peer_seconds: float = 0.0
    errors: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.errors and not self.tally.disagreements

    def line(self) -> str:
        tally = self.tally
        verdict = "pass" if self.passed else "FAIL"
        line = (f"{verdict} {self.name}: {tally.groups} groups, {tally.attributes} attributes, "
                f"{tally.values} values, {len(tally.disagreements)} disagreements, "
                f"ours {self.ours_seconds:.2f} s, peer {self.peer_seconds:.2f} s")
        notes = list(self.errors)
        if tally.disagreements:
            notes.append(f"first at {tally.disagreements[0]}")
        return line + ("; " + _shorten("; ".join(notes), 400) if notes else "")


def _our_error(error: LibertyError) -> str:
    where = f"line {error.line}" if error.line else "no line"
    text = str(error)
    if error.source or error.line:
        text = text.split(": ", 1)[-1]
    return f"{where}: {_shorten(text, 120)}"


def _peer_error(error: Exception) -> str:
    # The peer counts lines from zero and wraps the first error in its own
    line = getattr(error, "line_num", None)
    where = "no line" if line is None else f"line {line + 1}"
    inner = getattr(error, "e", None)
    text = repr(inner) if isinstance(inner, Exception) else str(error) or repr(error)
    return f"{where}: {_shorten(text, 120)}"


@functools.cache
def _warm_up() -> None:
    # Parse a tiny library before timing anything: lark builds its lexer on the first
    # parse, which would otherwise add 0.2 s to the first file's time.
    parse(_WARM_UP)


def check_file(path) -> Result:
    """Parse one file with both parsers and compare the trees. Either parser failing is an
    error of the result, with the line where it stopped."""
    result = Result(Path(path).name)
    _warm_up()

    started = time.process_time()
    try:
        ours = parse_file(path)
    except LibertyError as error:
        ours = None
        result.errors.append(f"ours cannot read, {_our_error(error)}")
    result.ours_seconds = time.process_time() - started

    started = time.process_time()
    text = None
    try:
        text = read_text(path)
        theirs = parse_liberty(text)
    except LibertyError as error:
        theirs = None
        result.errors.append(f"peer input cannot be read, {_our_error(error)}")
    except Exception as error:  # every raise of the peer is a listed miss
        theirs = None
        result.errors.append(f"peer cannot read, {_peer_error(error)}")
    result.peer_seconds = time.process_time() - started

    if ours is not None and text is not None:
        try:
            check_cells(ours, text, str(path))
        except LibertyError as error:
            result.errors.append(_our_error(error))

    if ours is not None and theirs is not None:
        result.tally = compare(ours, theirs, text)
    return result


# KIT FILES

def family_and_flavour(name: str) -> tuple[str, str | None]:
    """Family and threshold flavour of a shipped ASAP7 file name. Standard cell files are
    asap7sc7p5t_FAMILY_FLAVOUR_..., memory models are FAMILY_SIZE.lib with no flavour."""
    if name.startswith(_KIT_PREFIX):
        parts = name[len(_KIT_PREFIX):].split("_")
        if len(parts) < 3:
            raise PeerError(f"{name}: not a name of the form {_KIT_PREFIX}FAMILY_FLAVOUR_...")
        return parts[0], parts[1]
    family, _, rest = name.partition("_")
    if not family or not rest:
        raise PeerError(f"{name}: not a name of the form FAMILY_SIZE.lib")
    return family, None


def read_list(path) -> list[str]:
    """File names from a list, one a line, or the Liberty files of a folder."""
    path = Path(path)
    if path.is_dir():
        names = sorted(item.name for item in path.iterdir() if item.name.endswith((".lib", ".lib.gz")))
        if not names:
            raise PeerError(f"{path}: no Liberty files in the folder")
        return names
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PeerError(f"{path}: cannot read the list ({error.strerror or error})") from None
    names = [line.strip() for line in lines if line.strip()]
    bad = [name for name in names if "/" in name or " " in name]
    if bad:
        raise PeerError(f"{path}: not a file name: {bad[0]!r}")
    if not names:
        raise PeerError(f"{path}: the list is empty")
    if len(set(names)) != len(names):
        raise PeerError(f"{path}: a file is listed twice")
    return names


# SUMMARY

def result_name(name: str) -> str:
    return stem(name) + ".txt"


def summarise(folder, expected: list[str] | None = None) -> tuple[list[str], list[str]]:
    """Totals and failures over the result lines in folder. A result that is not exactly one
    parsed line, a FAIL and an expected file without a line are each a failure."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PeerError(f"{folder} is not a folder")
    paths = sorted(folder.glob("*.txt"))
    if not paths:
        raise PeerError(f"no result lines in {folder}")

    failures = []
    seen = set()
    files = passed = groups = attributes = values = disagreements = 0
    ours_seconds = peer_seconds = 0.0
    for path in paths:
        try:
            lines = path.read_text(errors="replace").splitlines()
        except OSError as error:
            failures.append(f"{path.name}: cannot read the result ({error.strerror or error})")
            continue
        match = _RESULT.fullmatch(lines[0]) if len(lines) == 1 else None
        if match is None:
            failures.append(f"{path.name}: not one result line")
            continue
        verdict, name, *counts, ours, peer, note = match.groups()
        count = [int(number) for number in counts]
        consistent = (verdict == "pass") == (count[3] == 0 and note is None)
        if result_name(name) != path.name or not consistent:
            failures.append(f"{path.name}: result line does not hold together: {lines[0]}")
            continue

        seen.add(name)
        files += 1
        groups += count[0]
        attributes += count[1]
        values += count[2]
        disagreements += count[3]
        ours_seconds += float(ours)
        peer_seconds += float(peer)
        if verdict == "pass":
            passed += 1
        else:
            failures.append(f"{name}: {note}")

    for name in expected or ():
        if name not in seen:
            failures.append(f"{name}: no result line in {folder}")

    total = ours_seconds + peer_seconds
    totals = [f"{files} files, {passed} pass, {files - passed} fail",
              f"{groups + attributes} items ({groups} groups, {attributes} attributes), {values} values",
              f"{disagreements} disagreements",
              f"CPU ours {ours_seconds:.1f} s, peer {peer_seconds:.1f} s, "
              f"both {total:.1f} s ({total / 2:.1f} s on 2 cores)"]
    return totals, failures


# COMMAND

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m poplin.liberty.peer")
    parser.add_argument("file", nargs="?", type=Path, help="Liberty file to compare")
    parser.add_argument("--out", type=Path, help="result line for the file, written even when it fails")
    parser.add_argument("--summary", type=Path, help="folder of result lines")
    parser.add_argument("--expect", type=Path,
                        help="list of file names, or a folder of Liberty files, that must each have a result line")
    args = parser.parse_args(argv)

    try:
        if args.summary is not None:
            if args.file is not None or args.out is not None:
                parser.error("--summary takes no file and no --out")
            expected = read_list(args.expect) if args.expect is not None else None
            totals, failures = summarise(args.summary, expected)
            print(f"peer compare of {args.summary}: " + "; ".join(totals))
            for failure in failures:
                print("FAIL " + failure)
            return 1 if failures else 0

        if args.file is None:
            parser.error("no Liberty file given")
        if args.expect is not None:
            parser.error("--expect goes with --summary")
        if args.out is not None:
            args.out.unlink(missing_ok=True)

        result = check_file(args.file)
        line = result.line()
        print(line)
        for disagreement in result.tally.disagreements[:SHOWN]:
            print(f"  {disagreement}")
        if len(result.tally.disagreements) > SHOWN:
            print(f"  and {len(result.tally.disagreements) - SHOWN} more")
        if args.out is not None:
            record(line, args.out)
        return 0 if result.passed else 1
    except PeerError as error:
        print(f"poplin: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
