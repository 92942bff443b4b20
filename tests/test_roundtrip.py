import copy
import gzip
from pathlib import Path

import pytest

from poplin.liberty import Attr, Group, Value, parse, write
from poplin.liberty import roundtrip
from poplin.liberty.compare import first_difference

CASES = Path(__file__).parent / "cases" / "liberty"
BAD = CASES / "bad"

TEXT = """library (x) {
  time_unit : "1ps";
  cell (A) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (t) {
          values ("1, 2");
        }
      }
    }
  }
  cell (B) {
    area : 1;
  }
}
"""


def changed(old: str, new: str) -> Group:
    assert TEXT.count(old) == 1
    return parse(TEXT.replace(old, new))


# TREE COMPARE

def test_equal_trees():
    assert first_difference(parse(TEXT), parse(TEXT)) is None


def test_attribute_value():
    found = first_difference(parse(TEXT), changed('values ("1, 2")', 'values ("1, 3")'))
    assert found == ('library (x) / cell (A) / pin (Y) / timing () / cell_rise (t): '
                     'item 1 is values ("1, 2") against values ("1, 3")')


def test_group_argument():
    found = first_difference(parse(TEXT), changed("cell (B)", "cell (C)"))
    assert found == "library (x): item 3 is cell (B) against cell (C)"


def test_order_of_two_groups():
    cell_b = "  cell (B) {\n    area : 1;\n  }\n"
    swapped = TEXT.replace(cell_b, "").replace("library (x) {\n", "library (x) {\n" + cell_b)
    found = first_difference(parse(TEXT), parse(swapped))
    assert found == 'library (x): item 1 is time_unit : "1ps" against cell (B)'


def test_quoted_against_bare_string():
    found = first_difference(parse(TEXT), changed('when : "B"', "when : B"))
    assert found.endswith('item 2 is when : "B" against when : B')
    found = first_difference(changed("cell (B)", 'cell ("B")'), parse(TEXT))
    assert found.endswith('item 3 is cell ("B") against cell (B)')


def test_complex_against_simple():
    found = first_difference(changed("area : 1;", "area (1);"), parse(TEXT))
    assert found.endswith("item 1 is area (1) against area : 1")


@pytest.mark.parametrize("order", [0, 1])
def test_item_on_one_side_only(order):
    trees = [parse(TEXT), changed("    area : 1;\n", "    area : 1;\n    pin (Z) {\n    }\n")]
    found = first_difference(trees[order], trees[1 - order])
    sides = ["nothing", "pin (Z)"] if order == 0 else ["pin (Z)", "nothing"]
    assert found == f"library (x) / cell (B): item 2 is {sides[0]} against {sides[1]}"


def test_top_group():
    assert first_difference(Group("library", ["x"]), Group("library", ["y"])) == \
        "top group: library (x) against library (y)"


def test_deep_difference_after_equal_groups():
    left = Group("a", [], [Group("b", [], [Group("c")]), Attr("d", [Value("1")])])
    right = Group("a", [], [Group("b", [], [Group("c")]), Attr("d", [Value("2")])])
    assert first_difference(left, right) == "a (): item 2 is d : 1 against d : 2"


# ONE FILE

def test_small_library_round_trips():
    line = roundtrip.round_trip(CASES / "small.lib")
    assert line.startswith("pass small.lib: ")


def test_canonical_needs_the_same_bytes():
    assert roundtrip.round_trip(CASES / "small.canonical.lib", canonical=True).startswith("pass")
    line = roundtrip.round_trip(CASES / "small.lib", canonical=True)
    assert line.startswith("FAIL small.lib: rewrite is not byte-identical from line 2")


def test_canonical_sees_line_endings(tmp_path):
    path = tmp_path / "crlf.lib"
    path.write_bytes((CASES / "small.canonical.lib").read_bytes().replace(b"\n", b"\r\n"))
    assert roundtrip.round_trip(path).startswith("pass")
    assert roundtrip.round_trip(path, canonical=True) == "FAIL crlf.lib: rewrite is not byte-identical from line 1"
    path.write_bytes((CASES / "small.canonical.lib").read_bytes() + b"\n")
    assert roundtrip.round_trip(path, canonical=True).startswith("FAIL crlf.lib: rewrite is not byte-identical")


def test_gzip_file_and_rewrite(tmp_path):
    packed = tmp_path / "small.lib.gz"
    packed.write_bytes(gzip.compress((CASES / "small.lib").read_bytes()))
    rewrite = tmp_path / "out" / "small.lib"
    assert roundtrip.round_trip(packed, rewrite).startswith("pass small.lib.gz")
    assert rewrite.read_text() == (CASES / "small.canonical.lib").read_text()


def test_writer_that_drops_an_item_fails(monkeypatch, tmp_path):
    def dropping(group):
        group = copy.deepcopy(group)
        timing = group.group("cell", "A").group("pin", "Y").group("timing")
        timing.items = [item for item in timing.items if getattr(item, "name", "") != "when"]
        return write(group)

    path = tmp_path / "when.lib"
    path.write_text(TEXT)
    monkeypatch.setattr(roundtrip, "write", dropping)
    assert roundtrip.round_trip(path) == ("FAIL when.lib: rewrite differs at library (x) / cell (A) / pin (Y) / "
                                          'timing (): item 2 is when : "B" against cell_rise (t)')


@pytest.mark.parametrize("content, message", [
    (None, "cannot read the file"),
    (b"library (x) {\n  a : 1;\n", "line 2"),
    (b"\x1f\x8b\x08\x00garbage", "compressed file is truncated or corrupt"),
])
def test_bad_file_fails(tmp_path, content, message):
    path = tmp_path / "bad.lib"
    if content is not None:
        path.write_bytes(content)
    line = roundtrip.round_trip(path)
    assert line.startswith("FAIL bad.lib: ") and message in line


def test_missing_file_with_out_writes_a_fail_line(tmp_path):
    out = tmp_path / "missing.txt"
    assert roundtrip.main([str(tmp_path / "missing.lib"), "--out", str(out)]) == 0
    assert out.read_text() == (f"FAIL missing.lib: {tmp_path / 'missing.lib'}: cannot read the file "
                               "(No such file or directory)\n")


# BAD INPUT

def test_deep_nesting_fails_with_its_line(tmp_path, capsys):
    path = BAD / "deep.lib"
    line = f"FAIL deep.lib: {path}, line 65: a group opens here at depth 65, past the nesting limit of 64"
    out = tmp_path / "deep.txt"
    assert roundtrip.main([str(path), "--out", str(out)]) == 0
    assert out.read_text() == line + "\n"
    assert capsys.readouterr().out == line + "\n"
    assert roundtrip.main([str(path)]) == 1


def test_nesting_at_the_limit_round_trips(tmp_path):
    path = tmp_path / "deep.lib"
    lines = (BAD / "deep.lib").read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:64]) + "".join(lines[-64:]))
    assert roundtrip.round_trip(path).startswith("pass deep.lib: 64 groups, 0 attributes")
    path.write_text("".join(lines[:65]) + "".join(lines[-65:]))
    assert roundtrip.round_trip(path) == (f"FAIL deep.lib: {path}, line 65: a group opens here at depth 65, "
                                          "past the nesting limit of 64")


def test_recursion_error_is_a_fail_line(monkeypatch):
    def recursing(group):
        raise RecursionError("maximum recursion depth exceeded")

    monkeypatch.setattr(roundtrip, "write", recursing)
    assert roundtrip.round_trip(CASES / "small.lib") == \
        "FAIL small.lib: groups nest too deep for Python's recursion limit"


def test_byte_not_utf8_fails_and_writes_no_rewrite(tmp_path, capsys):
    path = BAD / "not_utf8.lib"
    rewrite = tmp_path / "rewrite.lib"
    assert roundtrip.main([str(path), "--rewrite", str(rewrite)]) == 1
    assert capsys.readouterr().out == f"FAIL not_utf8.lib: {path}, line 7: byte 0xb0 is not UTF-8\n"
    assert not rewrite.exists()
    assert roundtrip.round_trip(path, canonical=True).startswith("FAIL not_utf8.lib: ")


def test_utf8_text_is_rewritten_byte_for_byte(tmp_path):
    text = (CASES / "small.canonical.lib").read_text()
    data = text.replace('time_unit : "1ps";', 'time_unit : "1ps";\n  comment : "25°C, grün";').encode()
    assert data != text.encode()
    path = tmp_path / "degree.lib"
    path.write_bytes(data)
    rewrite = tmp_path / "rewrite.lib"
    assert roundtrip.round_trip(path, rewrite, canonical=True).startswith("pass degree.lib: ")
    assert rewrite.read_bytes() == data


def test_repeated_cell_fails(capsys):
    path = BAD / "repeated_cell.lib"
    assert roundtrip.main([str(path)]) == 1
    assert capsys.readouterr().out == (f"FAIL repeated_cell.lib: {path}, line 12: cell (INVx1_POPLIN) "
                                       "is repeated, first at line 3\n")


# COMMAND AND SUMMARY

def test_command_status(tmp_path, capsys):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) {\n")
    assert roundtrip.main([str(CASES / "small.lib")]) == 0
    assert roundtrip.main([str(CASES / "small.lib"), str(bad)]) == 1

    out = tmp_path / "results" / "bad.txt"
    assert roundtrip.main([str(bad), "--out", str(out)]) == 0
    assert out.read_text().startswith("FAIL bad.lib: ")


def shipped_and_results(tmp_path, lines):
    shipped = tmp_path / "shipped"
    results = tmp_path / "results"
    shipped.mkdir()
    results.mkdir()
    for name, line in lines.items():
        (shipped / f"{name}.lib.gz").write_bytes(b"")
        if line is not None:
            (results / f"{name}.txt").write_text(line + "\n")
    return ["--summary", str(results), "--expect", str(shipped)]


PASS = "pass {0}.lib.gz: 3 groups, 4 attributes, 1.50 MB, read 0.10 s, write 0.02 s, reread 0.08 s"


def test_summary_of_passing_files(tmp_path, capsys):
    args = shipped_and_results(tmp_path, {"a": PASS.format("a"), "b": PASS.format("b")})
    assert roundtrip.main(args) == 0
    out = capsys.readouterr().out
    assert "2 files, 2 pass, 0 fail; 3.0 MB, 6 groups, 8 attributes; 0.4 CPU s" in out


@pytest.mark.parametrize("second, expected", [
    (None, "FAIL b: no result in"),
    ("FAIL b.lib.gz: rewrite differs at x", "FAIL b.lib.gz: rewrite differs at x"),
])
def test_summary_fails_on_missing_or_failed_file(tmp_path, capsys, second, expected):
    args = shipped_and_results(tmp_path, {"a": PASS.format("a"), "b": second})
    assert roundtrip.main(args) == 1
    assert expected in capsys.readouterr().out


@pytest.mark.parametrize("line", ["pass b.lib.gz: 3 groups", "garbage", ""])
def test_summary_fails_on_unparsed_line(tmp_path, capsys, line):
    args = shipped_and_results(tmp_path, {"a": PASS.format("a"), "b": line})
    assert roundtrip.main(args) == 1
    assert "poplin: " in capsys.readouterr().err


def test_summary_without_files_fails(tmp_path, capsys):
    args = shipped_and_results(tmp_path, {})
    assert roundtrip.main(args) == 1
    assert "no files to expect" in capsys.readouterr().err
    assert roundtrip.main(["--summary", str(tmp_path), "--expect", str(tmp_path / "none")]) == 1


def test_summary_of_files_in_subfolders(tmp_path, capsys):
    for corner in ("tt", "ss"):
        (tmp_path / "lib" / corner).mkdir(parents=True)
        (tmp_path / "lib" / corner / "cell.lib").write_text("")
        (tmp_path / "results" / corner).mkdir(parents=True)
        (tmp_path / "results" / corner / "cell.txt").write_text(PASS.format("cell") + "\n")
    args = ["--summary", str(tmp_path / "results"), "--expect", str(tmp_path / "lib")]
    assert roundtrip.main(args) == 0
    (tmp_path / "results" / "ss" / "cell.txt").unlink()
    assert roundtrip.main(args) == 1
    assert "FAIL ss/cell: no result in" in capsys.readouterr().out
