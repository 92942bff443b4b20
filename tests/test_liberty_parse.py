import gzip
import re
import zlib
from pathlib import Path

import pytest

from poplin.liberty import Attr, Group, LibertyError, Value, parse, parse_file, read_header
from poplin.liberty.parser import DEPTH_LIMIT, check_cells, read_text

CASES = Path(__file__).parent / "cases" / "liberty"


def test_small_library():
    library = parse_file(CASES / "small.lib")
    assert library.kind == "library" and library.args == ["poplin_small"]

    assert library.value("delay_model") == Value("table_lookup")
    assert library.value("leakage_power_unit") == Value("1pW")
    assert library.value("nom_voltage") == Value("0.7")
    assert library.value("nom_temperature").number == -40.0
    assert library.value("default_max_transition").number == 320.0
    assert library.value("vdd_scaled").text == "0.7*1.0"
    assert library.value("input_threshold").text == "0.5 * VDD"
    assert library.attr("define") == Attr("define", [Value("drive_class"), Value("cell"), Value("string")], True)

    conditions = library.group("operating_conditions")
    assert conditions.args == ["PVT_0P7V_25C"] and conditions.quoted_arg(0)

    cell = library.group("cell", "INVx1_POPLIN")
    assert cell.items[0] == Attr("area", [Value("0.04374")])
    assert cell.items[1] == Attr("drive_class", [Value("x1", True)])
    assert cell.group("pin", "Y").value("function") == Value("!A", True)

    table = cell.group("pin", "Y").group("timing").group("cell_rise")
    assert [value.numbers for value in table.attr("values").values] == [
        [10, 12, 16], [11, 13, 17], [14, 16, 20]]
    assert library.group("cell", "BUFx2_POPLIN").group("bus").group("pin").args == ["D[3:0]"]


def test_layout_does_not_matter():
    assert parse_file(CASES / "spread.lib") == parse_file(CASES / "compact.lib")


def test_no_space_needed():
    tree = parse('library(x){a:1;b(2,"c");g(){}}')
    assert tree == Group("library", ["x"], [
        Attr("a", [Value("1")]),
        Attr("b", [Value("2"), Value("c", True)], True),
        Group("g"),
    ])


def test_every_truncation_fails():
    lines = (CASES / "small.lib").read_text().splitlines(keepends=True)
    for count in range(len(lines) - 1):
        with pytest.raises(LibertyError):
            parse("".join(lines[:count]))


@pytest.mark.parametrize("bad, line", [
    ("      direction input;\n", 42),
    ("      capacitance : 0.55 {\n", 43),
    ("      pin (B {\n", 42),
    ('      function : "!A" "B";\n', 47),
])
def test_garbled_line_fails_with_its_line(bad, line):
    lines = (CASES / "small.lib").read_text().splitlines(keepends=True)
    lines[line - 1] = bad
    with pytest.raises(LibertyError, match=f"line {line}\\b"):
        parse("".join(lines))


def test_unclosed_comment_fails():
    with pytest.raises(LibertyError):
        parse("library (x) {\n  /* never closed\n  a : 1;\n}\n")


def test_error_is_value_error_with_source(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (x) {\n  a : 1;\n")
    with pytest.raises(ValueError, match="broken.lib, line 2"):
        parse_file(path)


def test_gzip_file(tmp_path):
    path = tmp_path / "small.lib.gz"
    path.write_bytes(gzip.compress((CASES / "small.lib").read_bytes()))
    assert parse_file(path) == parse_file(CASES / "small.lib")


def test_header_stops_at_first_cell():
    library = parse_file(CASES / "small.lib")
    first_cell = library.items.index(library.group("cell"))
    header = read_header(CASES / "small.lib")
    assert header.kind == "library" and header.args == ["poplin_small"]
    assert header.items == library.items[:first_cell]


def test_header_skips_cell_in_comment_and_string(tmp_path):
    path = tmp_path / "decoy.lib.gz"
    text = ('library (decoy) {\n  /* old layout:\n  cell (FAKE) { */\n  comment : "cell (NOT) {";\n'
            "  time_unit : 1ps;\n  cell (REAL) {\n    area : 1;\n  }\n}\n")
    path.write_bytes(gzip.compress(text.encode()))
    header = read_header(path)
    assert [item.name for item in header.items] == ["comment", "time_unit"]


def test_header_without_cells(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) {\n  time_unit : 1ps;\n}\n")
    assert read_header(path) == parse_file(path)


# DAMAGED FILES

def truncated(data: bytes) -> bytes:
    return data[:len(data) // 2]


def middle_flipped(data: bytes) -> bytes:
    damaged = bytearray(data)
    damaged[len(data) // 2] ^= 0xFF
    return bytes(damaged)


def stream_flipped(data: bytes) -> bytes:
    # The first byte after the 10-byte gzip header starts the deflate stream.
    damaged = bytearray(data)
    damaged[10] ^= 0xFF
    return bytes(damaged)


@pytest.mark.parametrize("reader", [parse_file, read_header])
@pytest.mark.parametrize("damage, error", [
    (truncated, EOFError),
    (middle_flipped, gzip.BadGzipFile),
    (stream_flipped, zlib.error),
])
def test_damaged_gzip_names_the_file(tmp_path, reader, damage, error):
    packed = gzip.compress((CASES / "small.lib").read_bytes())
    with pytest.raises(error):
        gzip.decompress(damage(packed))

    path = tmp_path / "small.lib.gz"
    path.write_bytes(damage(packed))
    with pytest.raises(LibertyError, match=re.escape(f"{path}: compressed file is truncated or corrupt (")):
        reader(path)


def test_header_of_file_cut_after_it(tmp_path):
    text = (CASES / "small.lib").read_text()
    first_cell = text.index("  cell (")
    cells = text[first_cell:text.rindex("}")]
    packed = gzip.compress((text[:first_cell] + cells * 2000 + "}\n").encode())
    path = tmp_path / "long.lib.gz"
    path.write_bytes(packed[:len(packed) * 9 // 10])

    assert read_header(path) == read_header(CASES / "small.lib")
    with pytest.raises(LibertyError, match=re.escape(f"{path}: compressed file is truncated or corrupt (")):
        parse_file(path)


@pytest.mark.parametrize("reader", [parse_file, read_header])
def test_missing_file_names_the_file(tmp_path, reader):
    path = tmp_path / "missing.lib"
    problem = f"{path}: cannot read the file (No such file or directory)"
    with pytest.raises(LibertyError, match=re.escape(problem)):
        reader(path)


@pytest.mark.parametrize("reader", [parse_file, read_header])
def test_unreadable_file_names_the_file(tmp_path, reader):
    with pytest.raises(LibertyError, match=re.escape(f"{tmp_path}: cannot read the file (Is a directory)")):
        reader(tmp_path)


# WHOLE-GROUP TOKENS

DEEP = """library (deep) {
  cell (A) {
    area : 1;
    bus (D) {
      pin (D[0]) {
        direction : input;
        timing () {
          related_pin : "CLK";
          cell_rise (delay_2x2) {
            index_1 ("5, 10");
            values ("1, 2", \\
              "3, 4");
          }
        }
      }
    }
    pin (Y) {
      timing () {
        cell_fall (delay_2x2) {
          values ("5, 6", "7, 8");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("edit", [
    ("area : 1;", "area : 1; /* note */"),
    ('related_pin : "CLK";', 'related_pin : "CLK"; // note'),
    ("values (\"5, 6\", \"7, 8\");", "values (\"5, 6\", \"7, 8\")\n"),
    ("    bus (D) {", "    bus (D) /* note */ {"),
])
def test_layout_inside_a_cell_does_not_matter(edit):
    tree = parse(DEEP)
    assert tree.group("cell").group("bus").group("pin").group("timing").group("cell_rise").attr(
        "values").values == [Value("1, 2", True), Value("3, 4", True)]
    assert parse(DEEP.replace(*edit)) == tree


def test_semicolon_after_a_group():
    assert parse("library (x) { g () { h () { } }; }") == parse("library (x) { g () { h () { } } }")
    assert parse("library (x) { g () { /* c */ h () { } }; }") == parse("library (x) { g () { h () { } } }")
    assert parse("library (x) { g () { a : 1; }; }") == parse("library (x) { g () { a : 1; } }")


@pytest.mark.parametrize("statement, values", [
    ('a ("1, 2", \\\n    "3, 4");', [Value("1, 2", True), Value("3, 4", True)]),
    ('a (x, "y z", 3);', [Value("x"), Value("y z", True), Value("3")]),
    ('a (1 2 , 3);', [Value("1"), Value("2"), Value("3")]),
    ('a ("say \\"hi\\"", "\\\\");', [Value('say \\"hi\\"', True), Value("\\\\", True)]),
    ('a ("x\\\\" , y\\\n, "");', [Value("x\\\\", True), Value("y"), Value("", True)]),
    ("a ();", []),
])
def test_arguments_in_every_token(statement, values):
    layouts = [
        f"library (x) {{\n  {statement}\n}}",
        f"library (x) {{\n  g () {{\n    {statement}\n  }}\n}}",
        f"library (x) {{\n  g () {{\n    h () {{\n      {statement}\n    }}\n  }}\n}}",
        f"library (x) {{\n  {statement.replace(';', ' /* c */ ;')}\n}}",
    ]
    for text in layouts:
        found = parse(text)
        while isinstance(found.items[0], Group):
            found = found.items[0]
        assert found.items == [Attr("a", values, True)], text
    head = f"library (x) {{\n  g {statement[2:-1]} {{\n    h () {{ }}\n  }}\n}}"
    group = parse(head).items[0]
    assert group.args == [value.text for value in values]
    assert [group.quoted_arg(index) for index in range(len(values))] == [value.quoted for value in values]


# BAD FILES

BAD = CASES / "bad"


@pytest.mark.parametrize("name, line, problem", [
    ("empty.lib", 1, "no library group, the input is empty"),
    ("blank.lib", 1, "no library group, the input is empty"),
    ("comments.lib", 4, "no library group, the input holds only comments"),
    ("truncated.lib", 7, "end of input inside pin (A), which opens at line 5"),
    ("unclosed_string.lib", 9, "a string opens here and runs on to line 11, so its closing quote"),
    ("unclosed_row.lib", 9, "a string opens here and runs on to line 10, so its closing quote"),
    ("unclosed_last_string.lib", 6, "a string opens here and is never closed"),
    ("unclosed_comment.lib", 3, "a comment opens here and is never closed"),
    ("stray_brace.lib", 6, "the library group closes here, but 'cell (BUFx2_POPLIN) {' follows at line 7"),
    ("extra_brace.lib", 7, "a '}' with no group open"),
    ("zero_filled.lib", 4, "binary data, not Liberty text"),
    ("random.lib.gz", 1, "byte 0xb4 is not UTF-8"),
    ("not_utf8.lib", 7, "byte 0xb0 is not UTF-8"),
    ("deep.lib", 65, "a group opens here at depth 65, past the nesting limit of 64"),
    ("inverter.sp", 1, "not Liberty text, found '* poplin_bad: an inverter netlist given ...' where a group"),
    ("library.json", 1, "not Liberty text, found '{' where a group such as library (name) { should begin"),
])
def test_bad_file_names_the_file_and_line(name, line, problem):
    path = BAD / name
    with pytest.raises(LibertyError) as caught:
        parse_file(path)
    assert str(caught.value).startswith(f"{path}, line {line}: {problem}")
    assert (caught.value.source, caught.value.line) == (str(path), line)


def test_bad_text_names_the_line_without_a_source():
    text = (BAD / "unclosed_row.lib").read_text()
    with pytest.raises(LibertyError, match=r"^line 9: a string opens here"):
        parse(text)


# NESTING DEPTH

def nested(levels: int, head: str, last: str | None = None) -> str:
    """A chain of groups that is levels deep with the library, each head on its own line."""
    heads = [head] * (levels - 1)
    if last is not None:
        heads[-1] = last
    return "library (poplin_deep) {\n" + "".join(heads) + "  depth : 1;\n" + "}\n" * levels


def depth(group: Group) -> int:
    inner = [depth(item) for item in group.items if isinstance(item, Group)]
    return 1 + max(inner, default=0)


# The last four levels lex as one token, every brace after a comment is a token of
# its own, a comment inside each group leaves only heads, and the last a leaf token.
LAYOUTS = [("group () {\n", None), ("group () /* note */ {\n", None),
           ("group () { // note\n", None), ("group () { // note\n", "group () {\n")]


@pytest.mark.parametrize("head, last", LAYOUTS)
def test_depth_limit(head, last):
    with pytest.raises(LibertyError) as caught:
        parse(nested(DEPTH_LIMIT + 1, head, last), "deep.lib")
    assert str(caught.value) == f"deep.lib, line {DEPTH_LIMIT + 1}: a group opens here at depth " \
                                f"{DEPTH_LIMIT + 1}, past the nesting limit of {DEPTH_LIMIT}"
    assert depth(parse(nested(DEPTH_LIMIT, head, last))) == DEPTH_LIMIT


@pytest.mark.parametrize("head, last", LAYOUTS)
def test_depth_counts_closed_groups_out(head, last):
    chain = nested(DEPTH_LIMIT, head, last)
    inner = chain[chain.index("\n") + 1:chain.rindex("}")]
    tree = parse(chain.replace(inner, inner * 3))
    assert depth(tree) == DEPTH_LIMIT and len(tree.items) == 3


def test_depth_of_a_truncated_chain():
    text = nested(DEPTH_LIMIT, "group () {\n")
    with pytest.raises(LibertyError, match=f"^line {DEPTH_LIMIT + 1}: end of input inside group \\(\\)"):
        parse(text[:text.index("}")])


# ENCODING

def test_utf8_text_is_kept(tmp_path):
    path = tmp_path / "degree.lib"
    path.write_bytes('library (x) {\n  comment : "25°C, grün";\n}\n'.encode())
    assert parse_file(path).value("comment") == Value("25°C, grün", True)


@pytest.mark.parametrize("ending", [b"\n", b"\r\n", b"\r"])
def test_byte_not_utf8_names_its_line(tmp_path, ending):
    data = (BAD / "not_utf8.lib").read_bytes().replace(b"\n", ending)
    for path in (tmp_path / "latin.lib", tmp_path / "latin.lib.gz"):
        path.write_bytes(gzip.compress(data) if path.suffix == ".gz" else data)
        for reader in (read_text, parse_file, read_header):
            with pytest.raises(LibertyError) as caught:
                reader(path)
            assert str(caught.value) == f"{path}, line 7: byte 0xb0 is not UTF-8"


def test_truncated_gzip_with_a_byte_not_utf8(tmp_path):
    path = tmp_path / "latin.lib.gz"
    path.write_bytes(gzip.compress((BAD / "not_utf8.lib").read_bytes())[:-12])
    with pytest.raises(LibertyError, match="compressed file is truncated or corrupt"):
        read_text(path)


# REPEATED CELLS

def test_repeated_cell_names_both_lines():
    path = BAD / "repeated_cell.lib"
    text = read_text(path)
    with pytest.raises(LibertyError) as caught:
        check_cells(parse(text), text, str(path))
    assert str(caught.value) == f"{path}, line 12: cell (INVx1_POPLIN) is repeated, first at line 3"


def test_cell_names_that_differ_pass():
    text = (BAD / "repeated_cell.lib").read_text().replace("cell (INVx1_POPLIN)", "cell (INVX1_POPLIN)", 1)
    check_cells(parse(text), text)
    check_cells(parse_file(CASES / "small.lib"), read_text(CASES / "small.lib"))


def test_quoted_and_bare_cell_are_one_cell():
    text = 'library (x) {\n  cell ("A") {\n  }\n  cell (A) {\n  }\n}\n'
    with pytest.raises(LibertyError, match="^line 4: cell \\(A\\) is repeated, first at line 2$"):
        check_cells(parse(text), text)


def test_repeated_cell_lines_skip_braces_in_comments_and_strings():
    text = ('library (x) {\n  /* cell (A) { */\n  comment : "{ {";\n  // {\n  cell (A) {\n'
            '    pin (Y) {\n    }\n  }\n  cell (A) {\n  }\n}\n')
    with pytest.raises(LibertyError, match="^line 9: cell \\(A\\) is repeated, first at line 5$"):
        check_cells(parse(text), text)
