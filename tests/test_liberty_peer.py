import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from poplin.liberty import parse, parse_file
from shipped import kit_folder

from poplin.liberty.peer import (PeerError, check_file, compare, family_and_flavour, main, read_list,
                                 read_text, result_name, summarise)

CASES = Path(__file__).parent / "cases" / "liberty" / "peer"
BAD = Path(__file__).parent / "cases" / "liberty" / "bad"
CI_LIST = Path(__file__).parent / "cases" / "peer_files.txt"


def kit_names() -> list[str]:
    names = sorted(path.name for path in kit_folder().iterdir() if path.name.endswith((".lib", ".lib.gz")))
    assert names, "no Liberty files in the kit folder"
    return names


def disagreements(ours: str, theirs: str) -> list:
    """Our parse of one case against the peer's parse of another."""
    text = read_text(CASES / ours)
    return compare(parse(text), parse_liberty(read_text(CASES / theirs)), text).disagreements


# TREE COMPARE

def test_case_agrees_with_itself():
    tally = compare(parse_file(CASES / "base.lib"), parse_liberty(read_text(CASES / "base.lib")))
    assert tally.disagreements == []
    assert (tally.groups, tally.attributes, tally.values) == (8, 25, 38)


def test_value_differs_in_both_orders():
    for ours, theirs, our_value, peer_value in (("base.lib", "other_value.lib", "0.5", "0.6"),
                                                ("other_value.lib", "base.lib", "0.6", "0.5")):
        found = disagreements(ours, theirs)
        assert len(found) == 1
        assert found[0].path == "library (peer_base) / cell (INVx1_ASAP7_75t_R) / pin (A)"
        assert (found[0].item, found[0].ours, found[0].peer) == ("attribute capacitance", our_value, peer_value)
        assert found[0].line == 25


def test_attribute_only_we_have():
    found = disagreements("extra_attribute.lib", "base.lib")
    assert len(found) == 1
    assert found[0].path.endswith("pin (Y) / timing ()")
    assert (found[0].item, found[0].ours, found[0].peer) == ("attribute max_transition", "320", "has none")
    assert found[0].line == 33


def test_attribute_only_the_peer_has():
    found = disagreements("base.lib", "extra_attribute.lib")
    assert len(found) == 1
    assert found[0].path.endswith("pin (Y) / timing ()")
    assert (found[0].item, found[0].ours, found[0].peer) == ("attribute max_transition", "has none", "320")
    assert found[0].line == 30


def test_repeated_attribute_is_placed_on_its_own_line():
    found = disagreements("repeated_attribute.lib", "base.lib")
    assert [(item.item, item.ours, item.peer, item.line) for item in found] == [
        ("attribute capacitance", "0.5", "has none", 26)]


def test_group_on_one_side_only():
    found = disagreements("extra_group.lib", "base.lib")
    assert [(item.item, item.ours, item.peer, item.line) for item in found] == [
        ("group pin (B)", "has it", "has none", 27)]

    found = disagreements("base.lib", "extra_group.lib")
    assert [(item.item, item.ours, item.peer, item.line) for item in found] == [
        ("group pin (B)", "has none", "has it", 20)]


def test_numbers_written_differently_agree():
    tally = compare(parse_file(CASES / "base.lib"), parse_liberty(read_text(CASES / "written_differently.lib")))
    assert tally.disagreements == []
    assert tally.attributes == 25


def test_number_differs_in_last_digit():
    found = disagreements("base.lib", "last_digit.lib")
    assert [(item.item, item.ours, item.peer) for item in found] == [("attribute area", "0.04374", "0.04375")]

    found = disagreements("table_last_digit.lib", "base.lib")
    assert [(item.item, item.line) for item in found] == [("attribute values", 36)]
    assert found[0].path.endswith("timing () / cell_rise (delay_template_2x2)")


def test_string_differs_in_case():
    found = disagreements("base.lib", "case.lib")
    assert [(item.item, item.ours, item.peer) for item in found] == [
        ("attribute direction", "input", "Input"), ("attribute related_pin", '"A"', '"a"')]


def test_quoted_against_bare():
    found = disagreements("base.lib", "bare_word.lib")
    assert [(item.item, item.ours, item.peer) for item in found] == [("attribute related_pin", '"A"', "A")]

    # The peer drops the quotes of a define, so these agree
    assert disagreements("base.lib", "quoted_define.lib") == []
    assert disagreements("quoted_define.lib", "base.lib") == []


# ONE FILE

def test_file_agrees():
    result = check_file(CASES / "base.lib")
    assert result.passed
    assert result.line().startswith("pass base.lib: 8 groups, 25 attributes, 38 values, 0 disagreements, ours ")


def test_construct_the_peer_cannot_read_fails_with_its_line():
    result = check_file(CASES / "peer_cannot_read.lib")
    assert not result.passed
    assert result.errors == ["peer cannot read, line 6: UnexpectedToken(\"'(' | ':'\", ';')"]
    assert result.line().startswith("FAIL peer_cannot_read.lib: 0 groups")


def test_semicolon_after_a_group_of_attributes():
    result = check_file(CASES / "semicolon_after_group.lib")
    assert result.passed, result.line()


def test_missing_file_fails(tmp_path):
    out = tmp_path / "missing.txt"
    assert main([str(CASES / "missing.lib"), "--out", str(out)]) == 1
    line = out.read_text()
    assert line.startswith("FAIL missing.lib: 0 groups")
    assert "ours cannot read, no line: cannot read the file" in line


def test_garbled_and_truncated_files_fail(tmp_path):
    for name, line in (("garbled.lib", 3), ("truncated.lib", 27)):
        result = check_file(CASES / name)
        assert not result.passed
        assert result.errors[0].startswith(f"ours cannot read, line {line}: ")
        assert result.errors[1].startswith("peer cannot read, line ")
        assert main([str(CASES / name), "--out", str(tmp_path / "out.txt")]) == 1


def without_times(line: str) -> str:
    return re.sub(r"ours [\d.]+ s, peer [\d.]+ s", "ours T s, peer T s", line)


def test_byte_not_utf8_fails_on_both_sides(tmp_path):
    out = tmp_path / "not_utf8.txt"
    assert main([str(BAD / "not_utf8.lib"), "--out", str(out)]) == 1
    assert without_times(out.read_text()) == (
        "FAIL not_utf8.lib: 0 groups, 0 attributes, 0 values, 0 disagreements, ours T s, peer T s; "
        "ours cannot read, line 7: byte 0xb0 is not UTF-8; peer input cannot be read, line 7: byte 0xb0 is not UTF-8\n")


def test_repeated_cell_fails(tmp_path):
    out = tmp_path / "repeated_cell.txt"
    assert main([str(BAD / "repeated_cell.lib"), "--out", str(out)]) == 1
    line = out.read_text()
    assert without_times(line) == (
        "FAIL repeated_cell.lib: 6 groups, 6 attributes, 12 values, 0 disagreements, ours T s, peer T s; "
        "line 12: cell (INVx1_POPLIN) is repeated, first at line 3\n")
    assert summarise(tmp_path)[1] == ["repeated_cell.lib: line 12: cell (INVx1_POPLIN) is repeated, first at line 3"]


def test_deep_nesting_fails_with_our_line():
    result = check_file(BAD / "deep.lib")
    assert not result.passed
    assert result.errors[0] == "ours cannot read, line 65: a group opens here at depth 65, past the nesting limit of 64"
    assert result.errors[1].startswith("peer cannot read, line ")


def test_result_line_is_written_and_replaced(tmp_path):
    out = tmp_path / "base.txt"
    out.write_text("FAIL base.lib: stale\n")
    assert main([str(CASES / "base.lib"), "--out", str(out)]) == 0
    assert out.read_text().startswith("pass base.lib: ")

    out = tmp_path / "other_value.txt"
    assert main([str(CASES / "other_value.lib"), "--out", str(out)]) == 0
    assert result_name("other_value.lib") == out.name


def test_small_shipped_file_agrees():
    name = min((name for name in kit_names() if "INVBUF" in name),
               key=lambda name: (kit_folder() / name).stat().st_size)
    result = check_file(kit_folder() / name)
    assert result.line().startswith(f"pass {name}: "), result.line()
    assert result.tally.groups > 500 and result.tally.attributes > 2000


# SUMMARY

PASS_LINE = ("pass {name}: 8 groups, 25 attributes, 38 values, 0 disagreements, "
             "ours 0.25 s, peer 0.50 s")
FAIL_LINE = ("FAIL {name}: 8 groups, 24 attributes, 37 values, 1 disagreements, "
             "ours 0.25 s, peer 0.50 s; first at line 25: library (peer_base): attribute area: ours 1, peer 2")


def write_results(folder: Path, lines: dict[str, str]) -> None:
    folder.mkdir(exist_ok=True)
    for name, line in lines.items():
        (folder / result_name(name)).write_text(line.format(name=name) + "\n")


def test_summary_totals(tmp_path):
    write_results(tmp_path, {"a.lib": PASS_LINE, "b.lib.gz": PASS_LINE})
    totals, failures = summarise(tmp_path, ["a.lib", "b.lib.gz"])
    assert failures == []
    assert totals == ["2 files, 2 pass, 0 fail", "66 items (16 groups, 50 attributes), 76 values",
                      "0 disagreements", "CPU ours 0.5 s, peer 1.0 s, both 1.5 s (0.8 s on 2 cores)"]
    assert main(["--summary", str(tmp_path)]) == 0


def test_summary_fails_on_a_fail_line(tmp_path):
    write_results(tmp_path, {"a.lib": PASS_LINE, "b.lib": FAIL_LINE})
    totals, failures = summarise(tmp_path)
    assert failures == ["b.lib: first at line 25: library (peer_base): attribute area: ours 1, peer 2"]
    assert totals[2] == "1 disagreements"
    assert main(["--summary", str(tmp_path)]) == 1


def test_summary_fails_on_a_missing_line(tmp_path):
    write_results(tmp_path, {"a.lib": PASS_LINE})
    (tmp_path / "list.txt").write_text("a.lib\nb.lib\n")
    folder = tmp_path / "results"
    write_results(folder, {"a.lib": PASS_LINE})
    assert summarise(folder, ["a.lib", "b.lib"])[1] == [f"b.lib: no result line in {folder}"]
    assert main(["--summary", str(folder), "--expect", str(tmp_path / "list.txt")]) == 1

    (folder / "c.txt").write_text("")
    assert summarise(folder)[1] == ["c.txt: not one result line"]


def test_summary_fails_on_an_unparsed_line(tmp_path):
    write_results(tmp_path, {"a.lib": PASS_LINE, "b.lib": "pass {name}: 8 groups"})
    assert summarise(tmp_path)[1] == ["b.txt: not one result line"]

    write_results(tmp_path, {"b.lib": PASS_LINE + "\n" + PASS_LINE})
    assert summarise(tmp_path)[1] == ["b.txt: not one result line"]

    # A pass with disagreements, a FAIL without a reason and a line under another name
    for line in (PASS_LINE.replace("0 disagreements", "1 disagreements"),
                 FAIL_LINE.split(";")[0].replace("1 disagreements", "0 disagreements"),
                 PASS_LINE.replace("{name}", "c.lib")):
        write_results(tmp_path, {"b.lib": line})
        assert summarise(tmp_path)[1][0].startswith("b.txt: result line does not hold together")


def test_summary_of_nothing_fails(tmp_path):
    with pytest.raises(PeerError, match="no result lines"):
        summarise(tmp_path)
    with pytest.raises(PeerError, match="is not a folder"):
        summarise(tmp_path / "absent")
    assert main(["--summary", str(tmp_path / "absent")]) == 1


def test_garbled_list_fails(tmp_path):
    listed = tmp_path / "list.txt"
    for text, message in (("", "empty"), ("a.lib\na.lib\n", "twice"), ("lib/a.lib\n", "not a file name")):
        listed.write_text(text)
        with pytest.raises(PeerError, match=message):
            read_list(listed)
    with pytest.raises(PeerError, match="cannot read the list"):
        read_list(tmp_path / "absent.txt")
    with pytest.raises(PeerError, match="no Liberty files"):
        read_list(tmp_path)


def test_list_of_a_folder(tmp_path):
    for name in ("b.lib.gz", "a.lib", "notes.txt"):
        (tmp_path / name).write_text("")
    assert read_list(tmp_path) == ["a.lib", "b.lib.gz"]


# FIXED CI LIST

def test_family_and_flavour():
    assert family_and_flavour("asap7sc7p5t_AO_LVT_FF_nldm_211120.lib.gz") == ("AO", "LVT")
    assert family_and_flavour("asap7sc7p5t_DFFHQNV2X_SLVT_TT_nldm_FAKE.lib") == ("DFFHQNV2X", "SLVT")
    assert family_and_flavour("fakeram7_64x21.lib") == ("fakeram7", None)
    for name in ("asap7sc7p5t_AO.lib", "fakeram.lib"):
        with pytest.raises(PeerError, match="not a name of the form"):
            family_and_flavour(name)


def test_ci_list_covers_every_family_and_flavour():
    listed = read_list(CI_LIST)
    shipped = kit_names()
    assert set(listed) <= set(shipped), sorted(set(listed) - set(shipped))

    kinds = [family_and_flavour(name) for name in shipped]
    chosen = [family_and_flavour(name) for name in listed]
    missing_families = {family for family, _ in kinds} - {family for family, _ in chosen}
    missing_flavours = {flavour for _, flavour in kinds} - {flavour for _, flavour in chosen} - {None}
    assert not missing_families, sorted(missing_families)
    assert not missing_flavours, sorted(missing_flavours)
