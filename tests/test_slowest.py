import pytest

from poplin.char import slowest
from poplin.liberty import parser

TEMPLATE = """library (demo) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  cell (AOI) {
    pin (A1) { direction : input; }
    pin (Y) {
      direction : output;
%s
    }
  }
}
"""


def arc(when, values, kind="cell_rise"):
    when_line = f'when : "{when}";' if when else ""
    return (f'timing () {{ related_pin : "A1"; {when_line} '
            f'{kind} (delay_2x2) {{ values ("{values[0]}, {values[1]}", "{values[2]}, {values[3]}"); }} }}')


def library(*arcs):
    return parser.parse(TEMPLATE % "\n".join(arcs))


def states(*arcs):
    cell = library(*arcs).groups("cell")[0]
    from poplin.liberty import table
    return slowest.state_tables(cell.group("pin", "Y"), "A1", table.templates_by_name(library(*arcs)))


def test_slower_state_counted_in_both_orders():
    first = ("A2 * !B1", [10, 21, 30, 39])
    second = ("A2 * B1", [11, 20, 31, 40])
    for one, two in ((first, second), (second, first)):
        counts, lead = slowest.slowest_counts(states(arc(*one), arc(*two)), "cell_rise")
        assert counts == {"A2 * B1": 3, "A2 * !B1": 1}
        assert lead == pytest.approx((100 * 1 / 39, 100 * 1 / 10))


def test_tie_goes_to_the_first_name():
    counts, lead = slowest.slowest_counts(states(arc("B", [1, 2, 3, 4]), arc("!B", [1, 2, 3, 4])),
                                          "cell_rise")
    assert counts == {"!B": 4}
    assert lead == (0.0, 0.0)


def test_default_arc_is_left_out():
    found = states(arc("B", [1, 2, 3, 4]), arc(None, [9, 9, 9, 9]))
    assert list(found) == ["B"]


def test_missing_table_fails():
    found = states(arc("B", [1, 2, 3, 4]), arc("!B", [1, 2, 3, 4], kind="cell_fall"))
    with pytest.raises(slowest.SlowestError, match="no conditional cell_fall table when 'B'"):
        slowest.slowest_counts(found, "cell_fall")
    with pytest.raises(slowest.SlowestError, match="no conditional cell_rise table when '!B'"):
        slowest.slowest_counts(found, "cell_rise")


def test_repeated_state_fails():
    with pytest.raises(slowest.SlowestError, match="written twice"):
        states(arc("B", [1, 2, 3, 4]), arc("B", [1, 2, 3, 4]))


def test_report_lines():
    lines = slowest.report(library(arc("B", [1, 5, 3, 4]), arc("!B", [2, 2, 2, 2]),
                                   arc(None, [2, 5, 3, 4])))
    assert lines[0] == "AOI A1-Y cell_rise: B 3, !B 1 (ahead of the next by 50.00 to 150.00 %)"
    assert len(lines) == 1


def test_file_without_conditional_arcs_fails(tmp_path, capsys):
    path = tmp_path / "one.lib"
    path.write_text(TEMPLATE % arc(None, [1, 2, 3, 4]))
    assert slowest.main([str(path)]) == 1
    assert "has no arc with several side states" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) { cell (A { }")
    assert slowest.main([str(path)]) == 1
    assert capsys.readouterr().err.startswith("slowest: ")
