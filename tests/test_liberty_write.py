from pathlib import Path

from poplin.liberty import Attr, Group, Value, parse, parse_file, write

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
