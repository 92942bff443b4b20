import itertools
import json
from pathlib import Path
from dataclasses import dataclass, field

SETTLED_LOW = 0.1        # share of VDD an output must settle below, or above 1 - this
HOLD_PS = 400.0
EDGE_PS = 10.0


class FunctionError(RuntimeError):
    pass


def vectors(inputs):
    return [list(bits) for bits in itertools.product((0, 1), repeat=len(inputs))]


def walk_spec(cell, corner, netlist, load):
    return {
        "kind": "walk", "name": "walk", "cell": cell, "corner": corner, "netlist": netlist,
        "vectors": vectors(cell["inputs"]), "hold_ps": HOLD_PS, "edge_ps": EDGE_PS, "load": load,
        "points": [{"id": index, "slew": EDGE_PS, "settle": HOLD_PS}
                   for index in range(2 ** len(cell["inputs"]))],
    }


def truth_table(cell, walk_results, vdd):
    """{output: {input vector tuple: 0 or 1}} from the levels at the end of each vector."""
    table = {out: {} for out in cell["outputs"]}
    for index, vector in enumerate(vectors(cell["inputs"])):
        values = walk_results.get(index)
        if values is None:
            raise FunctionError(f"{cell['name']}: the walk printed nothing for vector {vector}")
        for out in cell["outputs"]:
            level = values.get(out)
            if level is None:
                raise FunctionError(f"{cell['name']}: {out} not read at vector {vector}")
            share = level / vdd
            if share < SETTLED_LOW:
                table[out][tuple(vector)] = 0
            elif share > 1 - SETTLED_LOW:
                table[out][tuple(vector)] = 1
            else:
                raise FunctionError(f"{cell['name']}: {out} settled at {level:.3f} V "
                                    f"({share:.0%} of VDD) for inputs {vector}")
    return table


def table_text(table):
    record = {"table": {out: {"".join(map(str, k)): v for k, v in column.items()}
                        for out, column in table.items()}}
    return json.dumps(record, indent=1, sort_keys=True) + "\n"


def _table_problem(record):
    if not isinstance(record, dict) or not isinstance(record.get("table"), dict) or not record["table"]:
        return "no table of outputs"
    widths = set()
    for out, column in record["table"].items():
        if not isinstance(column, dict) or not column:
            return f"output {out} has no column"
        width = len(next(iter(column)))
        widths.add(width)
        if len(widths) > 1:
            return f"output {out} has vectors of {width} inputs, unlike the other outputs"
        if len(column) != 2 ** width:
            return f"output {out} has {len(column)} vectors, not {2 ** width}"
        for key, value in column.items():
            if len(key) != width or set(key) - {"0", "1"}:
                return f"output {out} has vector {key!r}"
            if value not in (0, 1) or isinstance(value, bool):
                return f"output {out} has level {json.dumps(value)} at vector {key}"
    return None


def read_table(path):
    """The truth table of a plan; a file that is missing or not one is a FunctionError."""
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"{path} is missing; plan the cell first")
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise FunctionError(f"{path} does not read as JSON ({error}); plan the cell again") from None
    problem = _table_problem(record)
    if problem is not None:
        raise FunctionError(f"{path} is not a truth table ({problem}); plan the cell again")
    return {out: {tuple(int(bit) for bit in key): value for key, value in column.items()}
            for out, column in record["table"].items()}


# LIBERTY FUNCTION

def function_string(inputs, column):
    """Sum of products over the minterms where the output is 1, reduced by merging
    terms that differ in one input (Quine-McCluskey without the cover step beyond primes)."""
    ones = [vector for vector, value in sorted(column.items()) if value]
    if not ones:
        return "0"
    if len(ones) == len(column):
        return "1"
    terms = {tuple(v) for v in ones}
    primes = set()
    while terms:
        merged = set()
        used = set()
        for first, second in itertools.combinations(sorted(terms, key=str), 2):
            differ = [i for i, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differ) == 1 and "-" not in (first[differ[0]], second[differ[0]]):
                term = list(first)
                term[differ[0]] = "-"
                merged.add(tuple(term))
                used.update((first, second))
        primes |= terms - used
        terms = merged
    cover = _cover(sorted(primes, key=str), [tuple(v) for v in ones])
    products = []
    for term in cover:
        factors = [(name if bit == 1 else f"!{name}") for name, bit in zip(inputs, term) if bit != "-"]
        products.append("(" + " * ".join(factors) + ")" if len(factors) > 1 else factors[0])
    return " + ".join(products)


def _covers(term, minterm):
    return all(bit == "-" or bit == value for bit, value in zip(term, minterm))


def _cover(primes, minterms):
    """Smallest set of primes that covers every minterm, by exhaustive search (cells have few inputs)."""
    for size in range(1, len(primes) + 1):
        for choice in itertools.combinations(primes, size):
            if all(any(_covers(term, m) for term in choice) for m in minterms):
                return sorted(choice, key=lambda t: [("-", 1, 0).index(b) for b in t])
    return primes


# ARCS

@dataclass
class Arc:
    output: str
    pin: str
    sense: str                               # positive_unate, negative_unate, non_unate
    states: list = field(default_factory=list)   # [(side dict, state sense)]


def arcs(cell, table):
    inputs = cell["inputs"]
    found = []
    for out in cell["outputs"]:
        column = table[out]
        for position, pin in enumerate(inputs):
            others = [name for name in inputs if name != pin]
            states = []
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low = [side.get(name, 0) for name in inputs]
                high = list(low)
                low[position], high[position] = 0, 1
                at_low, at_high = column[tuple(low)], column[tuple(high)]
                if at_low != at_high:
                    states.append((side, "positive_unate" if at_high else "negative_unate"))
            if not states:
                continue
            senses = {sense for _, sense in states}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append(Arc(out, pin, sense, states))
    return found


def when_string(side):
    return " * ".join(name if value else f"!{name}" for name, value in sorted(side.items()))
