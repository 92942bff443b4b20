import re
from itertools import product
from pathlib import Path

import pytest

from poplin.liberty import Attr, Group, LibertyError, Value, parse, parse_file, write

CASES = Path(__file__).parent / "cases" / "liberty"


def test_layout():
    table = Group("cell_rise", ["delay_3x3"], [
        Attr.complex_("index_1", [5, 10]),
        Attr.complex_("values", [1, 2], [3, 4]),
    ])
    library = Group("library", ["demo"], [
        Attr.simple("time_unit", "1ps", quoted=True),
        Attr.simple("nom_voltage", 0.7),
        Attr.complex_("capacitive_load_unit", 1, "ff"),
        Group("operating_conditions", ["typical"], arg_quoted=[True]),
        Group("cell", ["INVx1"], [Group("leakage_power", [], [Attr.simple("when", "!A", quoted=True)]), table]),
    ])
    assert write(library) == (
        "library (demo) {\n"
        '  time_unit : "1ps";\n'
        "  nom_voltage : 0.7;\n"
        "  capacitive_load_unit (1, ff);\n"
        '  operating_conditions ("typical") {\n'
        "  }\n"
        "  cell (INVx1) {\n"
        "    leakage_power () {\n"
        '      when : "!A";\n'
        "    }\n"
        "    cell_rise (delay_3x3) {\n"
        '      index_1 ("5, 10");\n'
        "      values ( \\\n"
        '        "1, 2", \\\n'
        '        "3, 4" \\\n'
        "      );\n"
        "    }\n"
        "  }\n"
        "}\n"
    )


def test_canonical_form_of_small_library():
    text = write(parse_file(CASES / "small.lib"))
    assert text == (CASES / "small.canonical.lib").read_text()
    assert write(parse(text)) == text


def test_round_trip_of_own_files():
    for path in sorted(CASES.glob("*.lib")):
        tree = parse_file(path)
        assert parse(write(tree)) == tree, path.name


def test_continued_value_is_written_on_one_line():
    tree = parse("library (x) {\n  note : a \\\n    b;\n}\n")
    assert tree.value("note") == Value("a b")
    assert write(tree) == "library (x) {\n  note : a b;\n}\n"


# TABLE SHAPE

def library_with_table(table: str) -> Group:
    return parse(f"""library (shapes) {{
  lu_table_template (delay_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("1, 2, 4");
  }}
  cell (INVx1) {{
    pin (Y) {{
      timing () {{
        {table}
      }}
    }}
  }}
}}
""")


TABLE_PATH = re.escape("library (shapes) / cell (INVx1) / pin (Y) / timing / cell_rise (") + r"\w+\): "


@pytest.mark.parametrize("table, problem", [
    ('cell_rise (delay_3x3) { index_1 ("5, 10, 20"); index_2 ("1, 2, 4"); values (); }',
     "values is empty"),
    ('cell_rise (delay_3x3) { index_1 (""); index_2 ("1, 2"); values ("1, 2"); }',
     "index_1 is empty"),
    ('cell_rise (delay_3x3) { index_1 ("5, 10, 20"); index_2 ("1, 2, 4"); '
     'values ("1, 2, 3", "4, 5, 6", "7, 8"); }',
     "values row 3 has 2 numbers for 3 index_2 points"),
    ('cell_rise (delay_3x3) { index_1 ("5, 10, 20"); values ("4, 6"); }',
     "values has 2 numbers for 3 index_1 points"),
    ('cell_rise (delay_3x3) { values ("1, 2, 3", "4, 5, 6"); }',
     "values has 2 rows for 3 index_1 points of template delay_3x3"),
    ('cell_rise (delay_3x3) { values ("1, 2, 3", "4, 5, 6", "7, 8"); }',
     "values row 3 has 2 numbers for 3 index_2 points of template delay_3x3"),
    ('cell_rise (scalar) { values ("1, 2", "3"); }',
     "values row 2 has 1 number, row 1 has 2"),
    ('cell_rise (delay_3x3) { index_1 ("5, 10, 20"); values ("4, six, 9"); }',
     "values row 1 is not a list of numbers: '4, six, 9'"),
    ('cell_rise (delay_3x3) { index_1 ("5, 20, 10"); values ("4, 6, 9"); }',
     "index_1 is not strictly increasing at 20.0, 10.0"),
], ids=["empty_values", "empty_index", "ragged", "one_dimension_count", "template_rows",
        "template_row_length", "unknown_template_ragged", "not_numeric", "not_increasing"])
def test_writer_refuses_bad_table(table, problem):
    with pytest.raises(LibertyError, match=TABLE_PATH + re.escape(problem)):
        write(library_with_table(table))


@pytest.mark.parametrize("table", [
    'cell_rise (delay_3x3) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); }',
    'cell_rise (delay_3x3) { index_1 ("5, 10"); values ("1, 2, 4", "4, 5, 6"); }',
    'cell_rise (delay_3x3) { index_1 ("5, 10, 20"); values ("4, 6, 9"); }',
    'cell_rise (scalar) { values ("0.5"); }',
], ids=["template_shape", "own_first_index", "one_dimension", "scalar"])
def test_writer_accepts_well_formed_table(table):
    library = library_with_table(table)
    assert parse(write(library)) == library


def test_number_lists_read_as_float_does():
    # Every text of up to five characters from this alphabet, against float()
    texts = ["".join(letters) for length in range(6) for letters in product("05.e-+, ", repeat=length)]
    wrong = []
    for text in texts:
        parts = [part for part in re.split("[ ,]+", text) if part]
        try:
            [float(part) for part in parts]
            numeric = bool(parts)
        except ValueError:
            numeric = False

        count = len(parts) if numeric else 1
        for points, fits in ((count, numeric), (count + 1, False)):
            index = ", ".join(str(point) for point in range(1, points + 1))
            table = Group("cell_rise", ["scalar"], [Attr("index_1", [Value(index, True)], True),
                                                    Attr("values", [Value(text, True)], True)])
            try:
                write(table)
                accepted = True
            except LibertyError:
                accepted = False
            if accepted != fits:
                wrong.append((text, points))
    assert not wrong, wrong[:10]


# TABLES OF THREE AND FOUR AXES

TABLES = CASES / "tables"


def test_ccs_noise_vectors_and_three_axis_tables_round_trip():
    library = parse_file(TABLES / "ccsn.lib")
    assert parse(write(library)) == library


@pytest.mark.parametrize("name, path, problem", [
    ("ccsn_short_row", "cell (NOISEx1) / pin (A) / ccsn_first_stage / propagated_noise_low / vector (ccsn_pnlh)",
     "values row 1 has 4 numbers for 5 index_4 points"),
    ("ccsn_long_row", "cell (NOISEx1) / pin (A) / ccsn_first_stage / propagated_noise_low / vector (ccsn_pnlh)",
     "values row 1 has 6 numbers for 5 index_4 points"),
    ("three_axis_ragged", "cell (NOISEx1) / pin (Y) / timing / cell_rise (delay_2x2x3)",
     "values row 3 has 2 numbers for 3 index_3 points of template delay_2x2x3"),
])
def test_writer_refuses_misshapen_tables_of_three_and_four_axes(name, path, problem):
    with pytest.raises(LibertyError, match=re.escape(f"library ({name}) / {path}: {problem}") + "$"):
        write(parse_file(TABLES / f"{name}.lib"))


@pytest.mark.parametrize("table, problem", [
    ('cell_rise (delay_2x2x3) { values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); }',
     "values has 3 rows for 2 index_1 points of template delay_2x2x3 by 2 index_2 points of template delay_2x2x3"),
    ('cell_rise (delay_2x2x3) { index_3 ("1, 2"); values ("1, 2, 3", "4, 5, 6", "7, 8, 9", "1, 2, 3"); }',
     "values row 1 has 3 numbers for 2 index_3 points"),
    ('cell_rise (delay_2x2x3) { index_4 ("1, 2"); values ("1, 2", "3, 4"); }',
     "values has 2 rows for 2 index_1 points of template delay_2x2x3 by 2 index_2 points of template "
     "delay_2x2x3 by 3 index_3 points of template delay_2x2x3"),
], ids=["template_rows", "own_last_axis", "axis_past_template"])
def test_writer_judges_three_axis_tables_against_every_axis(table, problem):
    library = parse(f"""library (shapes) {{
  lu_table_template (delay_2x2x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("5, 20");
    index_2 ("1, 4");
    index_3 ("1, 2, 4");
  }}
  cell (INVx1) {{ pin (Y) {{ timing () {{ {table} }} }} }}
}}
""")
    with pytest.raises(LibertyError, match=TABLE_PATH + re.escape(problem) + "$"):
        write(library)
