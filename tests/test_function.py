import itertools
import re

import pytest

from poplin.char import function
from poplin.char.function import FunctionError

VDD = 0.7


def cell(inputs, outputs=("Y",), name="CELL"):
    return {"name": name, "ports": ["VSS", "VDD", *inputs, *outputs], "inputs": list(inputs),
            "outputs": list(outputs)}


def column(inputs, rule):
    return {bits: int(rule(*bits)) for bits in itertools.product((0, 1), repeat=len(inputs))}


def evaluate(expression, inputs, bits):
    python = re.sub(r"!", " not ", expression).replace("*", " and ").replace("+", " or ")
    return int(bool(eval(python, {"__builtins__": {}}, dict(zip(inputs, bits)))))


TABLES = {
    "NAND3": (("A", "B", "C"), lambda a, b, c: not (a and b and c)),
    "XOR2": (("A", "B"), lambda a, b: a != b),
    "MAJ": (("A", "B", "C"), lambda a, b, c: a + b + c >= 2),
    "AOI22": (("A1", "A2", "B1", "B2"), lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2))),
    "MAJI": (("A", "B", "C"), lambda a, b, c: a + b + c < 2),
    "XNOR3": (("A", "B", "CI"), lambda a, b, ci: (a + b + ci + 1) % 2),
    "AO21": (("A1", "A2", "B"), lambda a1, a2, b: (a1 and a2) or b),
}


# TRUTH TABLE

def walk(inputs, rule, high=0.69, low=0.01):
    return {index: {"Y": high if rule(*bits) else low}
            for index, bits in enumerate(itertools.product((0, 1), repeat=len(inputs)))}


def test_truth_table_nand3():
    inputs, rule = TABLES["NAND3"]
    table = function.truth_table(cell(inputs), walk(inputs, rule), VDD)
    assert table == {"Y": column(inputs, rule)}


def test_truth_table_settled_levels():
    inputs, rule = TABLES["XOR2"]
    # 0.062 V is 8.9 % of VDD and 0.64 V is 91.4 %
    table = function.truth_table(cell(inputs), walk(inputs, rule, high=0.64, low=0.062), VDD)
    assert table["Y"] == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}


@pytest.mark.parametrize("level", [0.08, 0.35, 0.62])  # 11 %, 50 %, 89 % of VDD
def test_truth_table_unsettled_output(level):
    inputs, rule = TABLES["XOR2"]
    results = walk(inputs, rule)
    results[2]["Y"] = level
    with pytest.raises(FunctionError, match=r"inputs \[1, 0\]"):
        function.truth_table(cell(inputs), results, VDD)


def test_truth_table_missing_vector():
    inputs, rule = TABLES["NAND3"]
    results = walk(inputs, rule)
    del results[5]
    with pytest.raises(FunctionError, match=r"nothing for vector \[1, 0, 1\]"):
        function.truth_table(cell(inputs), results, VDD)


def test_truth_table_missing_output():
    inputs, rule = TABLES["XOR2"]
    results = walk(inputs, rule)
    results[3] = {"Y": None}
    with pytest.raises(FunctionError, match="Y not read"):
        function.truth_table(cell(inputs), results, VDD)


# LIBERTY FUNCTION

@pytest.mark.parametrize("name, products", [
    ("NAND3", 3), ("XOR2", 2), ("MAJ", 3), ("AOI22", 4), ("MAJI", 3), ("XNOR3", 4), ("AO21", 2),
])
def test_function_string(name, products):
    inputs, rule = TABLES[name]
    text = function.function_string(list(inputs), column(inputs, rule))
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        assert evaluate(text, inputs, bits) == int(rule(*bits)), (text, bits)
    assert len(text.split(" + ")) == products


@pytest.mark.parametrize("inputs, rule, expected", [
    (("A",), lambda a: a, "A"),
    (("A",), lambda a: not a, "!A"),
    (("A", "B"), lambda a, b: a and b, "(A * B)"),
    (("A", "B"), lambda a, b: 0, "0"),
    (("A", "B"), lambda a, b: 1, "1"),
])
def test_function_string_small(inputs, rule, expected):
    assert function.function_string(list(inputs), column(inputs, rule)) == expected


# ARCS

def test_arcs_nand3():
    inputs, rule = TABLES["NAND3"]
    found = function.arcs(cell(inputs), {"Y": column(inputs, rule)})
    assert [(arc.pin, arc.sense) for arc in found] == [
        ("A", "negative_unate"), ("B", "negative_unate"), ("C", "negative_unate")]
    assert found[0].states == [({"B": 1, "C": 1}, "negative_unate")]


def test_arcs_xor2_non_unate():
    inputs, rule = TABLES["XOR2"]
    found = function.arcs(cell(inputs), {"Y": column(inputs, rule)})
    assert [(arc.pin, arc.sense) for arc in found] == [("A", "non_unate"), ("B", "non_unate")]
    assert found[0].states == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]


def test_arcs_aoi22_side_states():
    inputs, rule = TABLES["AOI22"]
    found = function.arcs(cell(inputs), {"Y": column(inputs, rule)})
    a1 = next(arc for arc in found if arc.pin == "A1")
    assert a1.sense == "negative_unate"
    assert [side for side, _ in a1.states] == [
        {"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B1": 1, "B2": 0}]


def test_when_strings_of_aoi22_a1():
    inputs, rule = TABLES["AOI22"]
    found = function.arcs(cell(inputs), {"Y": column(inputs, rule)})
    a1 = next(arc for arc in found if arc.pin == "A1")
    assert [function.when_string(side) for side, _ in a1.states] == [
        "A2 * !B1 * !B2", "A2 * !B1 * B2", "A2 * B1 * !B2"]
    assert {sense for _, sense in a1.states} == {"negative_unate"}


def test_arcs_maji_side_states():
    inputs, rule = TABLES["MAJI"]
    found = function.arcs(cell(inputs), {"Y": column(inputs, rule)})
    assert [(arc.pin, arc.sense) for arc in found] == [
        ("A", "negative_unate"), ("B", "negative_unate"), ("C", "negative_unate")]
    assert [function.when_string(side) for side, _ in found[1].states] == ["!A * C", "A * !C"]


def test_arcs_leave_out_unused_input():
    found = function.arcs(cell(("A", "B")), {"Y": column(("A", "B"), lambda a, b: a)})
    assert [(arc.pin, arc.sense) for arc in found] == [("A", "positive_unate")]
    assert found[0].states == [({"B": 0}, "positive_unate"), ({"B": 1}, "positive_unate")]


def test_arcs_per_output():
    inputs = ("A", "B")
    table = {"Y": column(inputs, lambda a, b: a and b), "Z": column(inputs, lambda a, b: not a)}
    found = function.arcs(cell(inputs, ("Y", "Z")), table)
    assert [(arc.output, arc.pin, arc.sense) for arc in found] == [
        ("Y", "A", "positive_unate"), ("Y", "B", "positive_unate"), ("Z", "A", "negative_unate")]


def test_when_string():
    assert function.when_string({"B": 1, "A": 0, "C": 1}) == "!A * B * C"
    assert function.when_string({"B2": 0}) == "!B2"


# WALK SPEC

def test_walk_spec():
    spec = function.walk_spec(cell(("A", "B", "C")), "tt", "build/netlist/CELL.sp", 0.72)
    assert spec["vectors"][:3] == [[0, 0, 0], [0, 0, 1], [0, 1, 0]]
    assert [point["id"] for point in spec["points"]] == list(range(8))
    assert spec["load"] == 0.72
