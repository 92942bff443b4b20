import shutil
from collections import Counter
from pathlib import Path

import pytest

from shipped import kit_folder

from poplin.liberty import parse, parse_file, write
from poplin.liberty.sta_compare import (CompareError, Run, cell_plan, compare, differences,
                                        library_plan, main, messages_table, prelude, read_dump,
                                        read_messages, read_result, summary, table_points,
                                        tcl_word)

CASES = Path(__file__).parent / "cases" / "liberty" / "sta"


def case(name: str) -> Path:
    return CASES / f"{name}.lib"


def rewrite_of(path: Path, folder: Path) -> Path:
    rewrite = folder / path.name
    rewrite.write_text(write(parse_file(path)))
    return rewrite


def run(first, second, folder: Path, **options):
    return compare(first, second, work=folder / "work", **options)


def fake_script(folder: Path, body: str) -> Path:
    script = folder / "fake.tcl"
    script.write_text("source $env(POPLIN_STA_PRELUDE)\n" + body + "\n")
    return script


# WHOLE COMPARE

def test_equal_rewrite_passes(tmp_path):
    result = run(case("base"), rewrite_of(case("base"), tmp_path), tmp_path, own=True)
    assert result.passed, result.problems
    dump = result.original.dump
    assert dump.kinds["cell"] == 3
    assert dump.kinds["port"] == 9
    assert dump.arcs == 18
    assert dump.kinds["pincap"] == 5 * 4
    assert result.line().startswith("pass base: cells=3 pins=9 arcs=18 values=211 delays=90 checks=0 ")


@pytest.mark.parametrize("changed", ["cap", "swapped", "table"])
def test_one_changed_value_fails_in_both_orders(changed, tmp_path):
    for first, second in ((case("base"), case(changed)), (case(changed), case("base"))):
        result = run(first, second, tmp_path)
        assert not result.passed
        assert not any("messages" in problem for problem in result.problems)
        assert result.line().startswith("FAIL ")


def test_capacitance_change_is_named(tmp_path):
    problems = run(case("base"), case("cap"), tmp_path).problems
    assert "pincap INVx1_SMALL A fall max: original 0.6199999801, rewrite 0.6200999977" in problems


def test_swapped_rise_and_fall_show_only_in_the_probe(tmp_path):
    problems = run(case("base"), case("swapped"), tmp_path).problems
    assert problems and all(problem.startswith("pincap INVx1_SMALL A ") for problem in problems)


def test_table_corner_change_is_the_only_difference(tmp_path):
    problems = run(case("base"), case("table"), tmp_path).problems
    assert problems == ["delay INVx1_SMALL A Y combinational  v ^ 5 1: original 10, rewrite 10.00100007"]


def test_own_library_with_a_warning_fails(tmp_path):
    rewrite = rewrite_of(case("warned"), tmp_path)
    assert run(case("warned"), rewrite, tmp_path).passed
    result = run(case("warned"), rewrite, tmp_path, own=True)
    assert not result.passed
    assert result.problems == ["messages from the original: Warning-1279:1",
                               "messages from the rewrite: Warning-1279:1"]


@pytest.mark.parametrize("first, second", [("warned", "warned_twice"), ("warned_twice", "warned"),
                                           ("warned", "base"), ("base", "warned")])
def test_one_more_or_one_fewer_message_fails(first, second, tmp_path):
    result = run(case(first), case(second), tmp_path)
    assert len(result.problems) == 1
    assert result.problems[0].startswith("messages differ: ")


def test_missing_file_fails(tmp_path):
    for first, second in ((case("base"), tmp_path / "none.lib"), (tmp_path / "none.lib", case("base"))):
        result = run(first, second, tmp_path)
        assert not result.passed
        assert "none.lib is missing" in result.problems[0]
        assert result.line().startswith("FAIL ")


def test_scratch_folder_is_kept_only_on_failure(tmp_path):
    assert compare(case("base"), case("base")).work is None
    failed = compare(case("base"), case("table"))
    assert (failed.work / "rewrite" / "dump.tsv").is_file()
    shutil.rmtree(failed.work)


def test_zero_arcs_fail(tmp_path):
    result = run(case("no_timing"), case("no_timing"), tmp_path, own=True)
    assert "no arcset rows in the original" in result.problems
    assert "no delay rows in the original" in result.problems


def test_unparsed_dump_line_fails(tmp_path):
    script = fake_script(tmp_path, 'set out [open $dump w]\nputs $out "delay\\tINV"\nputs $out "end\\t2"\nclose $out')
    result = run(case("base"), case("base"), tmp_path, script=script)
    assert not result.passed
    assert "original dump line 1 cannot be read" in result.problems[0]


def test_failing_or_crashing_sta_fails(tmp_path):
    for body, code in (("error broken", "1"), ("exec kill -SEGV [pid]", "-11")):
        result = run(case("base"), case("base"), tmp_path, script=fake_script(tmp_path, body))
        assert not result.passed
        assert f"exited with {code}" in result.problems[0]


def test_old_dump_is_never_read_again(tmp_path):
    assert run(case("base"), case("base"), tmp_path).passed
    result = run(case("base"), case("base"), tmp_path, script=fake_script(tmp_path, "# no dump"))
    assert result.problems == ["OpenSTA on the original wrote no dump"]


def test_dump_without_end_row_fails(tmp_path):
    script = fake_script(tmp_path, 'set out [open $dump w]\nputs $out "cell\\tINV\\t1"\nclose $out')
    result = run(case("base"), case("base"), tmp_path, script=script)
    assert "has no end row" in result.problems[0]


# SHIPPED FILES

def test_shipped_simple_file_draws_the_known_warnings(tmp_path):
    simple = min(kit_folder().glob("asap7sc7p5t_SIMPLE_*.lib.gz"), key=lambda path: path.stat().st_size)
    result = run(simple, rewrite_of(simple, tmp_path), tmp_path)
    assert result.passed, result.problems
    assert result.original.messages == Counter({"Warning-1212": 10})


def test_shipped_memory_with_buses_and_checks_passes(tmp_path):
    memory = kit_folder() / "fakeram7_64x21.lib"
    result = run(memory, rewrite_of(memory, tmp_path), tmp_path, own=True)
    assert result.passed, result.problems
    roles = {key[4] for key in result.original.dump.values if key[0] == "delay"}
    assert {"setup", "hold", "Reg Clk to Q"} <= roles
    pins = 1 + 1 + 6 + 21  # we_in, ce_in, addr_in and wd_in bits
    assert result.original.dump.checks == pins * 2 * 2 * 5  # setup and hold, rise and fall, 5 points


# DUMP AND MESSAGES

ROWS = ("library\tlib\t1ps\t1fF\ncell\tINV\t0.044\nport\tINV\tA\tinput\t\t\t0.5\t0.6\n"
        "arcset\tINV\tA\tY\tcombinational\t\t2\n")


def test_dump_rows_are_read():
    dump = read_dump(ROWS + "delay\tINV\tA\tY\tcombinational\t\t^\tv\t5\t1\t8\nend\t6\n")
    assert dump.kinds == Counter({"library": 1, "cell": 1, "port": 1, "arcset": 1, "delay": 1})
    assert dump.arcs == 2
    assert dump.value_count == 4


@pytest.mark.parametrize("bad", ["delay\tINV\tA\tY\n", "width\tINV\n", "port\tINV\tA\tinput\t\t\t0.5\tnan\n",
                                 "arcset\tINV\tA\tY\tcombinational\t\ttwo\n"])
def test_garbled_dump_rows_fail(bad):
    with pytest.raises(CompareError):
        read_dump(ROWS + bad + "end\t6\n")


def test_dump_end_row_must_count_the_rows():
    with pytest.raises(CompareError, match="says 7"):
        read_dump(ROWS + "end\t7\n")
    with pytest.raises(CompareError, match="no end row"):
        read_dump(ROWS)


def test_arc_set_without_a_value_fails():
    dump = read_dump(ROWS + "delay\tINV\tA\tY\tcombinational\t\t^\tv\t5\t1\t8\nend\t6\n")
    unread = read_dump(ROWS + "delay\tINV\tB\tY\tcombinational\t\t^\tv\t5\t1\t8\nend\t6\n")
    found = differences(Run(dump, Counter(), 0), Run(unread, Counter(), 0), own=False)
    assert "arc set without a value in the rewrite: INV A Y combinational " in found


def test_repeated_arc_sets_are_numbered():
    dump = read_dump(ROWS + "arcset\tINV\tA\tY\tcombinational\t\t2\n"
                     "delay\tINV\tA\tY\tcombinational\t\t^\tv\t5\t1\t8\nend\t7\n")
    assert dump.arcs == 4
    assert ("arcset", "INV", "A", "Y", "combinational", "", "2", 2) in dump.values


def test_messages_are_counted_by_id():
    text = ("Warning 1212: a.lib line 3, timing group from output port.\n"
            "Warning 1212: a.lib line 9, timing group from output port.\n"
            "Error 1570: a.lib, syntax error\nWarning: no id\n\nsomething else\n")
    assert read_messages(text) == Counter({"Warning-1212": 2, "Error-1570": 1, "Warning-none": 1,
                                           "output": 1})


# LOOKUP PLAN

TABLES = parse("""library (plan) {
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (width_7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (other) {
    variable_1 : output_net_length;
    index_1 ("1, 2");
  }
  cell (X) {
    delay (delay_7x7) { values ("1"); }
    own (delay_7x7) { index_1 ("1, 2"); values ("1"); }
    width (width_7) { values ("1"); }
    single (width_7) { index_1 ("7"); values ("1"); }
    free (other) { values ("1"); }
  }
}""")
TEMPLATES = {group.args[0]: group for group in TABLES.items if group.kind == "lu_table_template"}
CELL = TABLES.group("cell")


def test_table_points_are_corners_and_one_middle():
    points = table_points(CELL.group("delay"), TEMPLATES)
    assert points == {(("from", "5"), ("load", "0.72")), (("from", "5"), ("load", "46.08")),
                      (("from", "320"), ("load", "0.72")), (("from", "320"), ("load", "46.08")),
                      (("from", "60"), ("load", "8.64"))}


def test_table_own_index_replaces_the_template():
    points = table_points(CELL.group("own"), TEMPLATES)
    assert {dict(point)["from"] for point in points} == {"1", "2", "1.5"}


def test_one_dimension_and_one_point_tables():
    assert table_points(CELL.group("width"), TEMPLATES) == {(("to", "5"),), (("to", "320"),), (("to", "60"),)}
    assert table_points(CELL.group("single"), TEMPLATES) == {(("to", "7"),)}


def test_table_on_free_variables_is_read_once():
    assert table_points(CELL.group("free"), TEMPLATES) == {()}


def test_plan_never_sets_a_pin_two_ways():
    library = parse_file(case("base"))
    for name, entries in library_plan(library):
        seen = Counter()
        for entry in entries:
            assert not entry["slews"].keys() & entry["loads"].keys()
            for pair in entry["pairs"]:
                seen[pair] += 1
        assert seen and all(count == 5 for count in seen.values()), name


def test_plan_for_a_check_sets_both_transitions():
    cell = parse("""cell (FF) { pin (D) { direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (check) { index_1 ("1, 3"); index_2 ("2, 4"); values ("1, 1", "1, 1"); } } } }""")
    template = parse("""lu_table_template (check) { variable_1 : constrained_pin_transition;
      variable_2 : related_pin_transition; }""")
    entries = cell_plan(cell, {"check": template})
    assert {(entry["slews"]["CLK"], entry["slews"]["D"]) for entry in entries} == {
        ("2", "1"), ("4", "1"), ("2", "3"), ("4", "3"), ("3", "2")}
    assert all(entry["pairs"] == [("CLK", "D")] and not entry["loads"] for entry in entries)


def test_tcl_words_are_escaped():
    assert tcl_word("D[3]") == "D\\[3\\]"
    assert tcl_word("a b") == "a\\ b"
    assert tcl_word("") == "{}"
    text = prelude("x.lib", "d.tsv", "w", [("C", [{"slews": {"D[0]": "5"}, "loads": {}, "pairs": [("D[0]", "Q")]}])])
    assert "set plan {C {{{D\\[0\\] 5} {} {{D\\[0\\] Q}}}}}" in text


# RESULT LINES, SUMMARY AND COMMAND

PASS = ("pass a: cells=1 pins=2 arcs=3 values=4 delays=2 checks=1 messages=none differences=0 "
        "cpu=1.00 sta=0.50\n")


def write_results(folder: Path, lines: dict) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    for name, line in lines.items():
        (folder / f"{name}.txt").write_text(line)
    return folder


def test_summary_passes_when_every_line_passes(tmp_path):
    folder = write_results(tmp_path / "results", {"a": PASS, "b": PASS.replace(" a:", " b:")})
    text, ok = summary(folder)
    assert ok
    assert text == "pass 2 files: cells=2 pins=4 arcs=6 values=8 delays=4 checks=2 differences=0 cpu=2.0 sta=1.0"


@pytest.mark.parametrize("line", ["FAIL a: differences=1 cpu=0.1 sta=0.0 first: x\n", "", "garbled\n",
                                  PASS.replace(" arcs=3", ""), PASS + PASS])
def test_summary_fails_on_a_bad_line(tmp_path, line):
    folder = write_results(tmp_path / "results", {"a": line, "b": PASS.replace(" a:", " b:")})
    text, ok = summary(folder)
    assert not ok


def test_summary_fails_on_a_missing_line(tmp_path):
    folder = write_results(tmp_path / "results", {"a": PASS})
    expect = tmp_path / "libs"
    expect.mkdir()
    (expect / "a.lib.gz").write_bytes(b"")
    (expect / "b.lib").write_text("")
    text, ok = summary(folder, expect)
    assert not ok
    assert "b: no result line" in text
    assert not summary(tmp_path / "empty")[1]


def test_result_line_is_read():
    verdict, name, fields = read_result(PASS)
    assert (verdict, name, fields["arcs"], fields["messages"]) == ("pass", "a", "3", "none")


def test_messages_table_names_its_command(tmp_path):
    line = PASS.replace("messages=none", "messages=Warning-1212:10")
    folder = write_results(tmp_path / "results", {"a": line})
    text = messages_table(folder, "make it")
    assert "```\nmake it\n```" in text
    assert "| Warning 1212 (10) | 1 |" in text
    assert "| a | pass | Warning 1212 (10) |" in text


def test_command_writes_the_line_and_exits(tmp_path, capsys):
    out = tmp_path / "out" / "base.txt"
    assert main([str(case("base")), str(rewrite_of(case("base"), tmp_path)), "--own", "--out", str(out)]) == 0
    assert out.read_text().startswith("pass base: ")
    assert main([str(case("base")), str(case("table")), "--out", str(out), "--work", str(tmp_path / "work")]) == 1
    assert out.read_text().startswith("FAIL base: ")
    assert "original 10, rewrite 10.00100007" in capsys.readouterr().out
    assert main(["--summary", str(out.parent)]) == 1
