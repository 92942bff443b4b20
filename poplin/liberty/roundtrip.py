import argparse
import os
import re
import sys
import time
from pathlib import Path

from .compare import first_difference
from .model import Attr, Group
from .parser import LibertyError, check_cells, parse, read_text
from .results import record, stem
from .writer import write

_LINE = re.compile(r"(pass|FAIL) (\S+): (.*)")


class RoundTripError(RuntimeError):
    pass


def count_items(group: Group) -> tuple[int, int]:
    groups, attributes = 1, 0
    stack = [group]
    while stack:
        for item in stack.pop().items:
            if isinstance(item, Attr):
                attributes += 1
            else:
                groups += 1
                stack.append(item)
    return groups, attributes


# ONE FILE

def round_trip(path, rewrite=None, canonical=False) -> str:
    """Parse, write and parse again; the verdict line. With canonical, the written text must also
    equal the file's bytes, which holds for files our writer made."""
    source = os.fspath(path)
    name = Path(path).name
    try:
        text = read_text(path)
        started = time.process_time()
        first = parse(text, source)
        parsed = time.process_time()
        check_cells(first, text, source)
        written = write(first)
        wrote = time.process_time()
        again = parse(written, "rewrite of " + source)
        reparsed = time.process_time()
    except (LibertyError, ValueError) as error:
        return f"FAIL {name}: {error}"
    except RecursionError:
        return f"FAIL {name}: groups nest too deep for Python's recursion limit"

    if rewrite is not None:
        Path(rewrite).parent.mkdir(parents=True, exist_ok=True)
        Path(rewrite).write_text(written, encoding="utf-8")

    difference = first_difference(first, again)
    if difference is not None:
        return f"FAIL {name}: rewrite differs at {difference}"
    if canonical:
        raw = Path(path).read_bytes()
        ours = written.encode("utf-8")
        if raw != ours:
            line = next(index for index, (a, b) in enumerate(zip(ours.split(b"\n") + [None],
                                                                   raw.split(b"\n") + [None])) if a != b)
            return f"FAIL {name}: rewrite is not byte-identical from line {line + 1}"
    groups, attributes = count_items(first)
    return (f"pass {name}: {groups} groups, {attributes} attributes, {len(text) / 1e6:.2f} MB, "
            f"read {parsed - started:.2f} s, write {wrote - parsed:.2f} s, reread {reparsed - wrote:.2f} s")


# SUMMARY

def read_line(path: Path) -> tuple[str, str, str]:
    try:
        text = path.read_text()
    except OSError as error:
        raise RoundTripError(f"{path}: cannot read the result ({error.strerror or error})") from None
    lines = text.splitlines()
    match = _LINE.fullmatch(lines[0]) if len(lines) == 1 else None
    if match is None:
        raise RoundTripError(f"{path}: not one result line")
    return match.groups()


def summarise(folder, expected: list[str]) -> tuple[list[str], list[str]]:
    """Totals and failures over the result lines of folder, one per expected stem."""
    if not expected:
        raise RoundTripError(f"no files to expect in {folder}")
    failures = []
    groups = attributes = 0
    megabytes = seconds = 0.0
    for name in expected:
        path = Path(folder, name + ".txt")
        if not path.exists():
            failures.append(f"{name}: no result in {folder}")
            continue
        verdict, file_name, rest = read_line(path)
        if verdict != "pass":
            failures.append(f"{file_name}: {rest}")
            continue
        numbers = re.fullmatch(r"(\d+) groups, (\d+) attributes, ([\d.]+) MB, read ([\d.]+) s, "
                               r"write ([\d.]+) s, reread ([\d.]+) s", rest)
        if numbers is None:
            raise RoundTripError(f"{path}: unparsed result {rest!r}")
        groups += int(numbers[1])
        attributes += int(numbers[2])
        megabytes += float(numbers[3])
        seconds += sum(float(numbers[index]) for index in (4, 5, 6))
    totals = [f"{len(expected)} files, {len(expected) - len(failures)} pass, {len(failures)} fail",
              f"{megabytes:.1f} MB, {groups} groups, {attributes} attributes",
              f"{seconds:.1f} CPU s in parse, write and parse again"]
    return totals, failures


def liberty_files(folder) -> list[Path]:
    folder = Path(folder)
    if not folder.is_dir():
        raise RoundTripError(f"{folder} is not a folder")
    return sorted(path for path in folder.rglob("*") if path.name.endswith((".lib", ".lib.gz")))


# COMMAND

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m poplin.liberty.roundtrip")
    parser.add_argument("files", nargs="*", type=Path)
    parser.add_argument("--out", type=Path, help="result line for one file, written even when it fails")
    parser.add_argument("--rewrite", type=Path, help="where to keep the written text")
    parser.add_argument("--canonical", action="store_true", help="the rewrite must equal the file's bytes")
    parser.add_argument("--summary", type=Path, help="folder of result lines")
    parser.add_argument("--expect", type=Path, help="folder of Liberty files each with a result line")
    args = parser.parse_args(argv)

    try:
        if args.summary is not None:
            if args.expect is None or args.files:
                parser.error("--summary needs --expect and no files")
            expected = [stem(path.relative_to(args.expect)) for path in liberty_files(args.expect)]
            if len(set(expected)) != len(expected):
                raise RoundTripError(f"{args.expect} holds two files of one name")
            totals, failures = summarise(args.summary, expected)
            print(f"round trip of {args.expect}: " + "; ".join(totals))
            for failure in failures:
                print("FAIL " + failure)
            return 1 if failures else 0

        if not args.files:
            parser.error("no Liberty file given")
        if len(args.files) > 1 and (args.out or args.rewrite):
            parser.error("--out and --rewrite take one file")
        status = 0
        for path in args.files:
            line = round_trip(path, args.rewrite, args.canonical)
            print(line)
            if args.out is not None:
                record(line, args.out)
            elif line.startswith("FAIL"):
                status = 1
        return status
    except RoundTripError as error:
        print(f"poplin: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
