from pathlib import Path

import pytest

from poplin.liberty import Attr, Group, Value, number_text, parse_file

CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.mark.parametrize("x, digits, text", [
    (0.1, 6, "0.1"),
    (0.1 + 0.2, 6, "0.3"),
    (2, 6, "2"),
    (-40.0, 6, "-40"),
    (3.14159265, 3, "3.14"),
    (123456789, 6, "1.23457e08"),
    (1e6, 6, "1e06"),
    (1.5e-5, 6, "1.5e-05"),
    (-0.0, 6, "0"),
    (-1e-12, 6, "-1e-12"),
])
def test_number_text(x, digits, text):
    assert number_text(x, digits) == text


def test_number_text_rejects_non_finite():
    with pytest.raises(ValueError):
        number_text(float("nan"))


def test_value_numbers():
    assert Value("0.7").number == 0.7
    assert Value("5, 10, 20", True).numbers == [5.0, 10.0, 20.0]
    assert Value("", True).numbers == []
    with pytest.raises(ValueError):
        Value("1ps").number


def test_attr_builders():
    assert Attr.simple("area", 0.04374) == Attr("area", [Value("0.04374")])
    assert Attr.simple("when", "!A", quoted=True).values == [Value("!A", True)]
    assert Attr.simple("dont_use", True).values == [Value("true")]

    table = Attr.complex_("values", [1, 2.5], [3, 1e-3])
    assert table.complex
    assert table.values == [Value("1, 2.5", True), Value("3, 0.001", True)]

    rail = Attr.complex_("voltage_map", "VDD", 0.7)
    assert rail.values == [Value("VDD"), Value("0.7")]
    assert Attr.complex_("define", "a", "b", "c", quoted=True).values[2] == Value("c", True)


def test_group_access():
    library = parse_file(CASES / "small.lib")
    cell = library.group("cell", "INVx1_POPLIN")
    assert [pin.args for pin in cell.groups("pin")] == [["A"], ["Y"]]
    assert library.group("cell").args == ["INVx1_POPLIN"]
    assert library.value("time_unit") == Value("1ps", True)
    assert library.attr("capacitive_load_unit").values == [Value("1"), Value("ff")]
    assert library.attr("no_such_attribute") is None
    assert library.value("no_such_attribute") is None

    with pytest.raises(KeyError, match="cell \\(NANDx9\\)"):
        library.group("cell", "NANDx9")

    pin = Group("pin", ["Z"])
    assert cell.add(pin) is pin
    assert cell.groups("pin")[-1] is pin


def test_equality_is_sensitive():
    first = parse_file(CASES / "small.lib")
    assert first == parse_file(CASES / "small.lib")

    changed = parse_file(CASES / "small.lib")
    changed.group("cell").group("pin", "A").value("capacitance").text = "0.56"
    assert changed != first

    dropped = parse_file(CASES / "small.lib")
    leakage = dropped.group("cell").groups("leakage_power")[0]
    leakage.items = [item for item in leakage.items if getattr(item, "name", None) != "when"]
    assert dropped != first

    unquoted = parse_file(CASES / "small.lib")
    unquoted.value("time_unit").quoted = False
    assert unquoted != first

    argument = parse_file(CASES / "small.lib")
    argument.group("operating_conditions").arg_quoted = [False]
    assert argument != first
