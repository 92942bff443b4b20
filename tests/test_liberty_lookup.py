from pathlib import Path

import pytest

from poplin.liberty import TableError, interpolate, lookup, parse, parse_file, read_table
from poplin.liberty.table import templates_by_name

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
    with pytest.raises(ValueError, match=r"index_1 alone holds \[4, 6, 9\], not a number"):
        lookup(SLEW, None, [[4, 6, 9]], 10)
    with pytest.raises(ValueError, match="row 2 is not a list of numbers"):
        lookup(SLEW, LOAD, [[1, 2, 5], 3, [6, 9, 15]], 5, 1)


# TABLES OF THREE AND FOUR AXES

CCSN = parse_file(CASES / "tables" / "ccsn.lib")
TEMPLATES = templates_by_name(CCSN)
NOISE = CCSN.group("cell").group("pin", "A").group("ccsn_first_stage")
TIMING = CCSN.group("cell").group("pin", "Y").group("timing")


def test_four_axis_vector_reads_along_time():
    table = read_table(NOISE.group("propagated_noise_low").group("vector"), TEMPLATES)
    assert table.names == ["index_1", "index_2", "index_3", "index_4"]
    assert [len(axis) for axis in table.axes] == [1, 1, 1, 5]

    # halfway between 2.74 and 2.78 ns, and in the last interval
    assert table.lookup(0.54, 5.35, 0.001, 2.76) == pytest.approx((0.0234 + 0.0292) / 2)
    assert table.lookup(0.54, 5.35, 0.001, 2.945) == pytest.approx((0.0231 + 0.0142) / 2)
    assert table.lookup(9, 9, 9, 3.0) == pytest.approx(0.0142)


def test_three_axis_vector_reads_along_time():
    table = read_table(NOISE.group("output_voltage_rise").group("vector"), TEMPLATES)
    assert table.names == ["index_1", "index_2", "index_3"]
    assert table.lookup(0.01, 0.001, 0.028) == pytest.approx(0.28)


def test_three_axis_table_off_grid_on_every_axis():
    # Corners 10 to 58 all differ. At (12.5, 3.25, 3): u = 0.5, v = 0.75 and
    # w = 0.5 in the last index_3 interval; along index_3 the pairs give 14.5, 23,
    # 37 and 51, along index_2 20.875 and 47.5, along index_1 34.1875.
    table = read_table(TIMING.group("cell_rise"), TEMPLATES)
    assert table.axes == [(0.005, 0.02), (0.001, 0.004), (0.001, 0.002, 0.004)]
    assert table.lookup(0.0125, 0.00325, 0.003) == pytest.approx(34.1875)

    # first index_3 interval: 11, 16.5, 31.5 and 40, then 15.125 and 37.875
    assert table.lookup(0.0125, 0.00325, 0.0015) == pytest.approx(26.5)
    assert table.lookup(0.02, 0.004, 0.004) == 58
    assert table.lookup(0.005, 0.001, 0.001) == 10


def test_three_axis_table_takes_missing_index_from_template():
    table = read_table(TIMING.group("cell_fall"), TEMPLATES)
    assert table.axes == [(0.005, 0.01, 0.02), (0.001, 0.004), (0.001, 0.003)]
    assert table.lookup(0.01, 0.004, 0.003) == 31
    assert table.lookup(0.015, 0.001, 0.002) == pytest.approx(((20 + 23) / 2 + (28 + 32) / 2) / 2)


def test_two_axis_table_reads_as_lookup_does():
    group = NOISE.group("dc_current")
    table = read_table(group, TEMPLATES)
    rows = [value.numbers for value in group.attr("values").values]
    for x, y in ((0.175, 0.35), (0.6, 0.1), (0.9, -0.2)):
        assert table.lookup(x, y) == pytest.approx(lookup(*table.axes, rows, x, y))


def test_reader_refuses_axis_without_points():
    library = parse("""library (x) {
  lu_table_template (ccsn_pnlh) { variable_1 : a; variable_2 : b; variable_3 : c; variable_4 : time; }
  cell (A) { pin (A) { vector (ccsn_pnlh) { index_1 ("1"); index_2 ("2"); index_3 ("3"); values ("1, 2, 3"); } } }
}
""")
    vector = library.group("cell").group("pin").group("vector")
    with pytest.raises(TableError, match="index_4 has no points in the table or its template"):
        read_table(vector, templates_by_name(library))


def test_reader_refuses_misshapen_and_empty_tables():
    library = parse_file(CASES / "tables" / "ccsn_short_row.lib")
    vector = library.group("cell").group("pin").group("ccsn_first_stage").group(
        "propagated_noise_low").group("vector")
    with pytest.raises(TableError, match="values row 1 has 4 numbers for 5 index_4 points"):
        read_table(vector, templates_by_name(library))
    with pytest.raises(TableError, match="table has no values"):
        read_table(parse("cell_rise (t) { index_1 (\"1, 2\"); }"), {})


def test_scalar_table_has_no_axes():
    table = read_table(parse("cell_rise (scalar) { values (\"0.5\"); }"), {})
    assert table.axes == [] and table.lookup() == 0.5


def test_interpolate_refuses_wrong_point_or_size():
    with pytest.raises(TableError, match="takes as many coordinates, not 2"):
        interpolate([[1, 2], [1, 2], [1, 2]], list(range(8)), (1, 2))
    with pytest.raises(TableError, match="7 values for 2 by 2 by 2 points"):
        interpolate([[1, 2], [1, 2], [1, 2]], list(range(7)), (1, 2, 3))
    with pytest.raises(TableError, match="axis 2 is not strictly increasing"):
        interpolate([[1, 2], [2, 1]], list(range(4)), (1, 2))
