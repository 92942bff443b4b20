import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from pathlib import Path

from .model import Group
from .parser import LibertyError, parse_file
from .results import record, stem

SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "compare_lib.tcl"
SHOWN = 10  # differences printed per file


class CompareError(RuntimeError):
    pass


# LOOKUP PLAN
# Each table variable says which pin of the arc it sets: the related pin's
# transition, the owner pin's transition or the owner pin's load. Variables
# OpenSTA cannot be given from a netlist are left free.

ROLES = {
    "input_net_transition": "from",
    "related_pin_transition": "from",
    "constrained_pin_transition": "to",
    "total_output_net_capacitance": "load",
}
_BUS_RANGE = re.compile(r"(.+)\[(\d+):(\d+)\]")


def _number_text(x: float) -> str:
    return "%.12g" % x


def _axis_points(numbers: list[float]) -> tuple[list[float], float]:
    corners = [numbers[0], numbers[-1]] if len(numbers) > 1 else [numbers[0]]
    if len(numbers) == 1:
        return corners, numbers[0]
    low = (len(numbers) - 1) // 2
    return corners, (numbers[low] + numbers[low + 1]) / 2


def _index(table: Group, template: Group | None, number: int) -> list[float] | None:
    for group in (table, template):
        if group is None:
            continue
        attr = group.attr(f"index_{number}")
        if attr is not None:
            numbers = [x for value in attr.values for x in value.numbers]
            if numbers:
                return numbers
    return None


def table_points(table: Group, templates: dict) -> set[tuple]:
    """The corners of a table and one point between grid points, each a tuple of
    (role, value text) pairs."""
    template = templates.get(table.args[0]) if table.args else None
    axes = []
    for number in (1, 2, 3):
        variable = template.value(f"variable_{number}") if template is not None else None
        index = _index(table, template, number)
        if variable is None or index is None:
            continue
        role = ROLES.get(variable.text)
        if role is not None:
            axes.append((role, *_axis_points(index)))
    if not axes:
        return {()}

    points = [()]
    for role, corners, _ in axes:
        points = [point + ((role, _number_text(x)),) for point in points for x in corners]
    points.append(tuple((role, _number_text(middle)) for role, _, middle in axes))
    return set(points)


def _bit_names(name: str) -> list[str]:
    match = _BUS_RANGE.fullmatch(name)
    if match is None:
        return [name]
    base, first, last = match[1], int(match[2]), int(match[3])
    step = 1 if last >= first else -1
    return [f"{base}[{bit}]" for bit in range(first, last + step, step)]


def _timing_owners(cell: Group):
    """Timing groups of a cell with the names of the pins that own them."""
    for item in cell.items:
        if not isinstance(item, Group) or item.kind not in ("pin", "bus", "bundle"):
            continue
        names = [bit for arg in item.args for bit in _bit_names(arg)]
        for timing in item.groups("timing"):
            yield names, timing
        for pin in item.groups("pin"):
            pin_names = [bit for arg in pin.args for bit in _bit_names(arg)]
            for timing in pin.groups("timing"):
                yield pin_names, timing


def _related(timing: Group) -> list[str]:
    names = []
    for attribute in ("related_pin", "related_bus_pins"):
        value = timing.value(attribute)
        if value is not None:
            names.extend(value.text.replace(",", " ").split())
    return names


def _fits(entry: dict, slews: dict, loads: dict) -> bool:
    for name, value in slews.items():
        if entry["slews"].get(name, value) != value or name in entry["loads"]:
            return False
    for name, value in loads.items():
        if entry["loads"].get(name, value) != value or name in entry["slews"]:
            return False
    return True


def cell_plan(cell: Group, templates: dict) -> list[dict]:
    """Netlist settings for one cell. Requirements that set no pin two ways share
    one instance, since an arc's value depends only on its own two pins."""
    requirements = []
    seen = set()
    for owners, timing in _timing_owners(cell):
        points = set()
        for table in timing.items:
            if isinstance(table, Group) and table.attr("values") is not None:
                points |= table_points(table, templates)
        points = points or {()}
        for related in _related(timing):
            for owner in owners:
                for point in sorted(points):
                    key = (related, owner, point)
                    if key in seen:
                        continue
                    seen.add(key)
                    slews, loads = {}, {}
                    for role, value in point:
                        if role == "from":
                            slews[related] = value
                        elif role == "to":
                            slews.setdefault(owner, value)
                        else:
                            loads[owner] = value
                    requirements.append((slews, loads, (related, owner)))

    entries = []
    for slews, loads, pair in requirements:
        entry = next((entry for entry in entries if _fits(entry, slews, loads)), None)
        if entry is None:
            entry = {"slews": {}, "loads": {}, "pairs": []}
            entries.append(entry)
        entry["slews"].update(slews)
        entry["loads"].update(loads)
        if pair not in entry["pairs"]:
            entry["pairs"].append(pair)
    return entries


def library_plan(library: Group) -> list[tuple[str, list[dict]]]:
    templates = {}
    for item in library.items:
        if isinstance(item, Group) and item.kind.endswith("_template") and item.args:
            templates.setdefault(item.args[0], item)
    return [(cell.args[0], cell_plan(cell, templates)) for cell in library.groups("cell") if cell.args]


# PRELUDE

_TCL_SPECIAL = re.compile(r'([\\{}\[\]$";\s])')


def tcl_word(text: str) -> str:
    if text == "":
        return "{}"
    return _TCL_SPECIAL.sub(r"\\\1", text)


def tcl_list(items) -> str:
    return " ".join(item if isinstance(item, _Nested) else tcl_word(item) for item in items)


class _Nested(str):
    pass


def _braced(items) -> _Nested:
    return _Nested("{" + tcl_list(items) + "}")


def prelude(liberty, dump, work, plan) -> str:
    cells = []
    for name, entries in plan:
        rows = []
        for entry in entries:
            slews = _braced([text for pair in entry["slews"].items() for text in pair])
            loads = _braced([text for pair in entry["loads"].items() for text in pair])
            pairs = _braced([_braced(pair) for pair in entry["pairs"]])
            rows.append(_braced([slews, loads, pairs]))
        cells += [name, _braced(rows)]
    return (f"set liberty {tcl_word(os.fspath(liberty))}\n"
            f"set dump {tcl_word(os.fspath(dump))}\n"
            f"set work {tcl_word(os.fspath(work))}\n"
            f"set plan {{{tcl_list(cells)}}}\n")


# DUMP
# Field counts, and how many trailing fields of each row are values.

ROWS = {
    "library": (4, 0),
    "cell": (3, 1),
    "port": (8, 2),
    "arcset": (7, 0),
    "pincap": (6, 1),
    "delay": (11, 1),
    "slew": (8, 1),
    "unset": (5, 0),
    "missing": (2, 0),
    "end": (2, 0),
}
_CHECK = re.compile(r"setup|hold|recovery|removal|width|period|skew|nochange")
_VALUE = re.compile(r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class Dump:
    def __init__(self):
        self.values = {}   # key -> value texts
        self.kinds = Counter()
        self.arcs = 0
        self.checks = 0
        self.arc_sets = set()
        self.read_sets = set()

    @property
    def value_count(self) -> int:
        return sum(len(values) for values in self.values.values())


def read_dump(text: str, source: str = "dump") -> Dump:
    dump = Dump()
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    ordinals = Counter()
    ended = False
    for number, line in enumerate(lines, 1):
        fields = line.split("\t")
        shape = ROWS.get(fields[0])
        if (ended or shape is None or len(fields) != shape[0]
                or fields[0] in ("arcset", "end") and not fields[-1].isdigit()):
            raise CompareError(f"{source} line {number} cannot be read: {line[:120]!r}")
        kind = fields[0]
        if kind == "end":
            if fields[1] != str(number):
                raise CompareError(f"{source} ends after {number} rows but says {fields[1]}")
            ended = True
            continue

        value_count = shape[1]
        key = tuple(fields[:len(fields) - value_count])
        values = tuple(fields[len(fields) - value_count:])
        for value in values:
            if not _VALUE.fullmatch(value):
                raise CompareError(f"{source} line {number} has no number in {value!r}")

        # Two arc sets may share pins, role and condition, so repeats are numbered.
        ordinals[key] += 1
        dump.values[key + (ordinals[key],)] = values
        dump.kinds[kind] += 1
        if kind == "arcset":
            dump.arcs += int(fields[6])
            dump.arc_sets.add(tuple(fields[1:6]))
        elif kind == "delay":
            dump.read_sets.add(tuple(fields[1:6]))
            if _CHECK.search(fields[4]):
                dump.checks += 1
    if not ended:
        raise CompareError(f"{source} has no end row, OpenSTA stopped early")
    return dump


# MESSAGES

_MESSAGE = re.compile(r"(Warning|Error)(?: (\d+))?: ")


def read_messages(text: str) -> Counter:
    """Messages by severity and id; any other line OpenSTA prints counts as
    output, since the script itself prints nothing."""
    found = Counter()
    for line in text.splitlines():
        if not line.strip():
            continue
        match = _MESSAGE.match(line)
        if match:
            found[f"{match[1]}-{match[2] or 'none'}"] += 1
        else:
            found["output"] += 1
    return found


def message_text(messages: Counter) -> str:
    if not messages:
        return "none"
    return ",".join(f"{key}:{messages[key]}" for key in sorted(messages))


# RUN

class Run:
    def __init__(self, dump: Dump, messages: Counter, cpu: float):
        self.dump = dump
        self.messages = messages
        self.cpu = cpu


def _child_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_sta(liberty, plan, work: Path, label: str, script=SCRIPT) -> Run:
    if not Path(liberty).is_file():
        raise CompareError(f"{liberty} is missing")
    if not Path(script).is_file():
        raise CompareError(f"{script} is missing")
    sta = shutil.which("sta")
    if sta is None:
        raise CompareError("sta is not on PATH")
    folder = work / label
    folder.mkdir(parents=True, exist_ok=True)
    dump_path = folder / "dump.tsv"
    prelude_path = folder / "prelude.tcl"
    dump_path.unlink(missing_ok=True)
    prelude_path.write_text(prelude(Path(liberty).resolve(), dump_path.resolve(), folder.resolve(), plan))

    environment = dict(os.environ, POPLIN_STA_PRELUDE=str(prelude_path.resolve()))
    before = _child_cpu()
    process = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                             env=environment, capture_output=True, text=True, errors="replace",
                             stdin=subprocess.DEVNULL)
    cpu = _child_cpu() - before
    output = process.stdout + process.stderr
    (folder / "sta.log").write_text(output)
    if process.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise CompareError(f"OpenSTA on the {label} exited with {process.returncode}: {last[0][:200]}")
    if not dump_path.is_file():
        raise CompareError(f"OpenSTA on the {label} wrote no dump")
    dump = read_dump(dump_path.read_text(), f"{label} dump")
    return Run(dump, read_messages(output), cpu)


# COMPARE

def differences(original: Run, rewrite: Run, own: bool) -> list[str]:
    found = []
    if own:
        for label, run in (("original", original), ("rewrite", rewrite)):
            if run.messages:
                found.append(f"messages from the {label}: {message_text(run.messages)}")
    elif original.messages != rewrite.messages:
        found.append(f"messages differ: original {message_text(original.messages)}, "
                     f"rewrite {message_text(rewrite.messages)}")

    for kind in ("cell", "port", "arcset", "delay"):
        if original.dump.kinds[kind] == 0:
            found.append(f"no {kind} rows in the original")
        if original.dump.kinds[kind] != rewrite.dump.kinds[kind]:
            found.append(f"{kind} rows: original {original.dump.kinds[kind]}, "
                         f"rewrite {rewrite.dump.kinds[kind]}")

    for label, run in (("original", original), ("rewrite", rewrite)):
        for arc_set in sorted(run.dump.arc_sets - run.dump.read_sets):
            found.append(f"arc set without a value in the {label}: {' '.join(arc_set)}")

    first, second = original.dump.values, rewrite.dump.values
    values = [f"only in the original: {' '.join(key[:-1])}" for key in first.keys() - second.keys()]
    values += [f"only in the rewrite: {' '.join(key[:-1])}" for key in second.keys() - first.keys()]
    values += [f"{' '.join(key[:-1])}: original {' '.join(first[key])}, rewrite {' '.join(second[key])}"
               for key in first.keys() & second.keys() if first[key] != second[key]]
    return found + sorted(values)


class Result:
    def __init__(self, name: str):
        self.name = name
        self.original = None
        self.rewrite = None
        self.problems = []
        self.cpu = 0.0
        self.work = None

    @property
    def passed(self) -> bool:
        return self.original is not None and self.rewrite is not None and not self.problems

    @property
    def sta_cpu(self) -> float:
        return sum(run.cpu for run in (self.original, self.rewrite) if run is not None)

    def line(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        fields = []
        if self.original is not None:
            dump = self.original.dump
            fields += [f"cells={dump.kinds['cell']}", f"pins={dump.kinds['port']}",
                       f"arcs={dump.arcs}", f"values={dump.value_count}",
                       f"delays={dump.kinds['delay'] - dump.checks}", f"checks={dump.checks}",
                       f"messages={message_text(self.original.messages)}"]
        fields += [f"differences={len(self.problems)}", f"cpu={self.cpu:.2f}", f"sta={self.sta_cpu:.2f}"]
        line = f"{verdict} {self.name}: {' '.join(fields)}"
        if self.problems:
            line += f" first: {self.problems[0]}"
        return line


def compare(original, rewrite, own=False, work=None, library: Group | None = None,
            script=SCRIPT) -> Result:
    """OpenSTA's view of two Liberty files, each read in its own process. The
    lookup points come from the original, or from its tree when given. Without
    work, OpenSTA's files go to a scratch folder that is kept only on failure."""
    result = Result(stem(Path(original).name))
    started = time.process_time()
    children = _child_cpu()
    scratch = work is None
    result.work = Path(tempfile.mkdtemp(prefix="stacompare-") if scratch else work)
    try:
        for path in (original, rewrite):
            if not Path(path).is_file():
                raise CompareError(f"{path} is missing")
        if library is None:
            library = parse_file(original)
        plan = library_plan(library)
        result.original = run_sta(original, plan, result.work, "original", script)
        result.rewrite = run_sta(rewrite, plan, result.work, "rewrite", script)
        result.problems = differences(result.original, result.rewrite, own)
    except (CompareError, LibertyError, OSError) as error:
        result.problems = [str(error)]
    finally:
        result.cpu = time.process_time() - started + _child_cpu() - children
        if scratch and (result.passed or not any(result.work.iterdir())):
            shutil.rmtree(result.work, ignore_errors=True)
            result.work = None
    return result


# SUMMARY

_RESULT = re.compile(r"(pass|FAIL) (\S+): (.*)")
_FIELD = re.compile(r"(\w+)=(\S+)")
_TOTALS = ("cells", "pins", "arcs", "values", "delays", "checks", "differences")


def read_result(text: str) -> tuple[str, str, dict]:
    lines = text.splitlines()
    if len(lines) != 1:
        raise CompareError(f"expected one result line, found {len(lines)}")
    match = _RESULT.fullmatch(lines[0])
    if match is None:
        raise CompareError(f"result line cannot be read: {lines[0][:120]!r}")
    fields = dict(_FIELD.findall(match[3].split(" first: ")[0]))
    if match[1] == "pass" and any(name not in fields for name in _TOTALS + ("messages", "cpu", "sta")):
        raise CompareError(f"result line lacks a field: {lines[0][:120]!r}")
    return match[1], match[2], fields


def expected_names(folder) -> set[str]:
    folder = Path(folder)
    if not folder.is_dir():
        raise CompareError(f"{folder} is missing")
    return {stem(path.name) for pattern in ("*.lib", "*.lib.gz") for path in folder.glob(pattern)}


def summary(folder, expect=None) -> tuple[str, bool]:
    folder = Path(folder)
    problems = []
    totals = Counter()
    cpu = sta = 0.0
    results = sorted(folder.glob("*.txt")) if folder.is_dir() else []
    names = set()
    for path in results:
        try:
            verdict, name, fields = read_result(path.read_text())
        except (CompareError, OSError) as error:
            problems.append(f"{path.name}: {error}")
            continue
        names.add(name)
        if verdict == "FAIL":
            problems.append(f"{path.name}: FAIL")
        try:
            for field in _TOTALS:
                totals[field] += int(fields.get(field, 0))
            cpu += float(fields.get("cpu", 0))
            sta += float(fields.get("sta", 0))
        except ValueError:
            problems.append(f"{path.name}: a count is not a number")
    if expect is not None:
        for name in sorted(expected_names(expect) - names):
            problems.append(f"{name}: no result line")
    if not results:
        problems.append(f"no result lines in {folder}")

    text = (f"{'pass' if not problems else 'FAIL'} {len(results)} files: "
            + " ".join(f"{field}={totals[field]}" for field in _TOTALS)
            + f" cpu={cpu:.1f} sta={sta:.1f}")
    return "\n".join([text] + problems), not problems


def _shown_messages(text: str) -> str:
    if text == "none":
        return "none"
    items = (item.rsplit(":", 1) for item in text.split(","))
    return ", ".join(f"{key.replace('-', ' ')} ({count})" for key, count in items)


def messages_table(folder, command: str) -> str:
    rows = []
    groups = Counter()
    for path in sorted(Path(folder).glob("*.txt")):
        verdict, name, fields = read_result(path.read_text())
        shown = _shown_messages(fields.get("messages", "unknown"))
        groups[shown] += 1
        rows.append(f"| {name} | {verdict} | {shown} |")
    if not rows:
        raise CompareError(f"no result lines in {folder}")
    return "\n".join([
        "# OpenSTA messages per shipped Liberty file",
        "",
        "Generated from the result lines of the OpenSTA compare by:",
        "",
        "```",
        command,
        "```",
        "",
        "A file passes only when its rewrite draws the same messages as the original, by id and count.",
        "",
        "| Messages (count) | Files |",
        "| --- | --- |",
        *(f"| {shown} | {count} |" for shown, count in sorted(groups.items())),
        "",
        "| File | Result | Messages (count) |",
        "| --- | --- | --- |",
        *rows,
        "",
    ])


# COMMAND

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m poplin.liberty.sta_compare",
                                     description="Compare OpenSTA's view of a Liberty file and its rewrite.")
    parser.add_argument("files", nargs="*", metavar="FILE", help="ORIGINAL REWRITE")
    parser.add_argument("--own", action="store_true", help="our own library: no message is allowed")
    parser.add_argument("--out", help="write the result line here")
    parser.add_argument("--work", help="keep OpenSTA's inputs, logs and dumps here")
    parser.add_argument("--summary", metavar="FOLDER", help="sum the result lines in FOLDER")
    parser.add_argument("--expect", metavar="FOLDER", help="with --summary, a result for every Liberty file here")
    parser.add_argument("--messages", metavar="FOLDER", help="print the message table for FOLDER")
    args = parser.parse_args(argv)

    if args.summary or args.messages:
        if args.files:
            parser.error("--summary and --messages take no files")
        try:
            if args.messages:
                command = "python -m poplin.liberty.sta_compare --messages " + args.messages
                sys.stdout.write(messages_table(args.messages, command))
                return 0
            text, ok = summary(args.summary, args.expect)
        except (CompareError, OSError) as error:
            print(f"FAIL {error}", file=sys.stderr)
            return 1
        print(text)
        return 0 if ok else 1

    if len(args.files) != 2:
        parser.error("give ORIGINAL and REWRITE")
    result = compare(args.files[0], args.files[1], own=args.own, work=args.work)
    line = result.line()
    if args.out:
        record(line, args.out)
    print(line)
    for problem in result.problems[:SHOWN]:
        print(f"  {problem}")
    if len(result.problems) > SHOWN:
        print(f"  and {len(result.problems) - SHOWN} more")
    if not result.passed and result.work is not None:
        print(f"  OpenSTA's inputs, logs and dumps are in {result.work}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
