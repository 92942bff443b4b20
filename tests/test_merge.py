import re
from pathlib import Path

import pytest

from poplin.liberty import Attr, Group, parse, parse_file, write
from poplin.liberty.merge import MergeError, merge as merge_parts


def library(name, cells, threshold="50", template_index="5, 10", table=""):
    text = f"""library ({name}) {{
  time_unit : "1ps";
  input_threshold_pct_rise : {threshold};
  lu_table_template (delay_template_2) {{
    variable_1 : input_net_transition;
    index_1 ("{template_index}");
  }}
"""
    for cell in cells:
        text += f"""  cell ({cell}) {{
    area : 1;
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        {table}
      }}
    }}
  }}
"""
    return parse(text + "}\n")


def parts(*libraries):
    return [(f"{part.args[0]}.lib", part) for part in libraries]


def merge(pieces, name, header=None):
    return merge_parts(pieces, name, header=header or pieces[0][1])


def test_merge_keeps_header_template_and_cells():
    merged = merge(parts(library("one", ["NAND3xp33_ASAP7_75t_R"]), library("two", ["BUFx8_ASAP7_75t_R"])), "both")
    assert merged.args == ["both"]
    assert [cell.args[0] for cell in merged.groups("cell")] == ["BUFx8_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R"]
    assert len(merged.groups("lu_table_template")) == 1
    assert merged.value("input_threshold_pct_rise").text == "50"


def test_merge_keeps_arc_strings():
    merged = merge(parts(library("one", ["NAND3xp33_ASAP7_75t_R"])), "both")
    timing = merged.group("cell").group("pin", "Y").group("timing")
    for name, text in (("related_pin", "A"), ("timing_sense", "negative_unate"),
                       ("timing_type", "combinational"), ("when", "B")):
        assert timing.value(name).text == text
    assert merged.group("cell").group("pin", "Y").value("function").text == "!A"


def test_merge_is_byte_stable():
    both = parts(library("one", ["NAND3xp33_ASAP7_75t_R"]), library("two", ["BUFx8_ASAP7_75t_R"]))
    assert write(merge(both, "both")) == write(merge(both, "both"))


def test_header_difference_fails():
    problem = ("two.lib: header is not that of both (item 2 is input_threshold_pct_rise : 40 "
               "where input_threshold_pct_rise : 50 is expected)")
    with pytest.raises(MergeError, match=re.escape(problem) + "$"):
        merge(parts(library("one", ["A1"]), library("two", ["B1"], threshold="40")), "both")


def test_template_difference_fails():
    with pytest.raises(MergeError, match="^two.lib: template delay_template_2 differs from the one in one.lib$"):
        merge(parts(library("one", ["A1"]), library("two", ["B1"], template_index="5, 20")), "both")


def test_repeated_cell_fails():
    with pytest.raises(MergeError, match="^cell A1 is in both one.lib and two.lib$"):
        merge(parts(library("one", ["A1"]), library("two", ["A1"])), "both")


def test_nothing_to_merge_fails():
    with pytest.raises(MergeError):
        merge([], "both", header=library("one", []))


def test_merge_keeps_well_formed_table():
    table = 'cell_rise (delay_template_2) { values ("4, 6"); }'
    merged = merge(parts(library("one", ["A1"], table=table)), "both")
    timing = merged.group("cell").group("pin", "Y").group("timing")
    assert timing.group("cell_rise").value("values").text == "4, 6"


def test_merge_refuses_empty_table():
    table = 'cell_rise (delay_template_2) { index_1 ("5, 10"); values (); }'
    problem = "library (one) / cell (A1) / pin (Y) / timing / cell_rise (delay_template_2): values is empty"
    with pytest.raises(MergeError, match=re.escape(problem)):
        merge(parts(library("one", ["A1"], table=table)), "both")


TABLES = Path(__file__).parent / "cases" / "liberty" / "tables"


def test_merge_keeps_tables_of_three_and_four_axes():
    library = parse_file(TABLES / "ccsn.lib")
    merged = merge(parts(library), "ccsn_cases")
    assert merged == library
    assert parse(write(merged)) == merged


@pytest.mark.parametrize("name, problem", [
    ("ccsn_short_row", "values row 1 has 4 numbers for 5 index_4 points"),
    ("ccsn_long_row", "values row 1 has 6 numbers for 5 index_4 points"),
])
def test_merge_refuses_misshapen_four_axis_vector(name, problem):
    path = (f"library ({name}) / cell (NOISEx1) / pin (A) / ccsn_first_stage / propagated_noise_low / "
            f"vector (ccsn_pnlh): {problem}")
    with pytest.raises(MergeError, match=re.escape(path) + "$"):
        merge(parts(parse_file(TABLES / f"{name}.lib")), name)
