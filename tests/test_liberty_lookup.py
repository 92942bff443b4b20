from pathlib import Path

import pytest

from poplin.liberty import lookup, parse_file

CASES = Path(__file__).parent / "cases" / "liberty"

SLEW = [5, 10, 20]
LOAD = [1, 2, 4]
TABLE = [
    [1, 2, 5],
    [3, 7, 8],
    [6, 9, 15],
]


@pytest.mark.parametrize("x, y, expected", [
    (10, 2, 7),
    (20, 4, 15),
    (10, 3, 7.5),
    (7.5, 1.5, 3.25),
    (12.5, 3.5, 9.1875),
    (30, 0, 7),
    (0, 5, 4.5),
])
def test_bilinear(x, y, expected):
    assert lookup(SLEW, LOAD, TABLE, x, y) == pytest.approx(expected)


@pytest.mark.parametrize("x, expected", [(10, 6), (15, 7.5), (2, 2.8), (30, 12)])
def test_one_dimension(x, expected):
    assert lookup(SLEW, None, [4, 6, 9], x) == pytest.approx(expected)


def test_single_point_axis():
    assert lookup([5], [1, 2, 4], [[1, 2, 5]], 99, 3) == pytest.approx(3.5)
    assert lookup([7], None, [4], 1) == 4


def test_table_from_liberty():
    timing = parse_file(CASES / "small.lib").group("cell").group("pin", "Y").group("timing")
    table = timing.group("cell_rise")
    rows = [value.numbers for value in table.attr("values").values]
    index_1 = table.attr("index_1").values[0].numbers
    index_2 = table.attr("index_2").values[0].numbers
    assert lookup(index_1, index_2, rows, 15, 3) == pytest.approx(16.5)


def test_bad_tables():
    with pytest.raises(ValueError):
        lookup(SLEW, LOAD, TABLE[:2], 5, 1)
    with pytest.raises(ValueError):
        lookup([5, 5, 20], LOAD, TABLE, 5, 1)
