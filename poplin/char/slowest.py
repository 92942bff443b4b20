import argparse
import sys
from collections import Counter

from poplin.liberty import parser, table as liberty_table
from poplin.liberty.parser import LibertyError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class SlowestError(ValueError):
    pass


def state_tables(output_pin, related_pin, templates):
    """{when string: {table kind: values}} of the conditional arcs from one input to one output."""
    found = {}
    for timing in output_pin.groups("timing"):
        related = timing.value("related_pin")
        when = timing.value("when")
        if related is None or related.text != related_pin or when is None:
            continue
        if when.text in found:
            raise SlowestError(f"pin {output_pin.args[0]}: the arc from {related_pin} when "
                               f"{when.text!r} is written twice")
        found[when.text] = {kind: liberty_table.read_table(timing.group(kind), templates).values
                            for kind in TABLES if timing.groups(kind)}
    return found


def slowest_counts(states, kind):
    """How many entries of one table each state is the greatest at, and the least and greatest lead
    of the greatest over the next, in per cent. A tie goes to the first state in name order, so the
    counts add up to the table's size."""
    lacking = sorted(when for when, tables in states.items() if kind not in tables)
    if lacking:
        raise SlowestError(f"no conditional {kind} table when {lacking[0]!r}")
    tables = {when: tables[kind] for when, tables in states.items()}
    sizes = {len(values) for values in tables.values()}
    if len(sizes) != 1:
        raise SlowestError(f"the {kind} tables differ in size ({', '.join(map(str, sorted(sizes)))})")
    names = sorted(tables)
    counts = Counter()
    leads = []
    for index in range(sizes.pop()):
        ranked = sorted(names, key=lambda when: (-tables[when][index], names.index(when)))
        counts[ranked[0]] += 1
        first, second = tables[ranked[0]][index], tables[ranked[1]][index] if len(ranked) > 1 else None
        if second is not None and second > 0:
            leads.append((first - second) / second * 100)
    return counts, (min(leads), max(leads)) if leads else None


def report(library):
    """One line per cell, output, input and table: the state that sets each entry of the
    default arc, with its count of entries."""
    templates = liberty_table.templates_by_name(library)
    lines = []
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            if pin.value("direction") is None or pin.value("direction").text != "output":
                continue
            related = sorted({t.value("related_pin").text for t in pin.groups("timing")
                              if t.value("related_pin") is not None})
            for input_pin in related:
                states = state_tables(pin, input_pin, templates)
                if len(states) < 2:
                    continue
                for kind in (kind for kind in TABLES if any(kind in t for t in states.values())):
                    counts, lead = slowest_counts(states, kind)
                    shown = ", ".join(f"{when} {count}" for when, count in
                                      sorted(counts.items(), key=lambda item: (-item[1], item[0])))
                    ahead = f" (ahead of the next by {lead[0]:.2f} to {lead[1]:.2f} %)" if lead else ""
                    lines.append(f"{cell.args[0]} {input_pin}-{pin.args[0]} {kind}: {shown}{ahead}")
    return lines


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m poplin.char.slowest")
    arguments.add_argument("library", nargs="+")
    options = arguments.parse_args(argv)
    try:
        for path in options.library:
            lines = report(parser.parse_file(path))
            if not lines:
                raise SlowestError(f"{path} has no arc with several side states")
            print("\n".join(lines))
    except (SlowestError, LibertyError, liberty_table.TableError, OSError) as error:
        print(f"slowest: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
