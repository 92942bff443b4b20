import json
import re
import shutil
from pathlib import Path

import pytest

from poplin import cli
from poplin.char import function, prepare
from poplin.liberty import parse
from poplin.liberty.merge import MergeError, merge
from poplin.liberty.table import is_number
from poplin.spice import deck, spec as deck_spec

CASES = Path(__file__).parent / "cases"
MERGE = CASES / "merge"
SPECS = CASES / "specs"
LISTS = CASES / "cell_lists"
BUFFER = "BUFx8_ASAP7_75t_R"
NAND = "NAND3xp33_ASAP7_75t_R"
LIBRARIES = {corner: f"build/lib/{corner}/asap7sc7p5t_INVBUF_RVT_{corner.upper()}_poplin.lib"
             for corner in ("tt", "ss", "ff")}


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


def files(root):
    return {str(path.relative_to(root)): path.read_bytes() for path in sorted(root.rglob("*")) if path.is_file()}


def one_error(capsys):
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1, error
    return error.rstrip("\n")


# MERGE

def per_cell_files(project, corners=("tt", "ss", "ff")):
    for corner in corners:
        target = project / "build" / "cells" / corner / f"{BUFFER}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(MERGE / corner / f"{BUFFER}.lib", target)


def merge_buffer():
    return cli.main(["--list", str(LISTS / "buffer.toml"), "merge", "sample"])


@pytest.fixture
def merged(project):
    per_cell_files(project)
    assert merge_buffer() == 0
    return files(project)


def test_merge_of_the_fixtures(merged):
    assert sorted(name for name in merged if name.startswith("build/lib/")) == sorted(LIBRARIES.values())
    text = merged[LIBRARIES["ss"]].decode()
    assert text.startswith("library (asap7sc7p5t_INVBUF_RVT_SS_poplin) {\n")
    assert "  nom_voltage : 0.63;\n" in text and f"  cell ({BUFFER}) {{\n" in text


def test_per_cell_file_of_another_corner(project, merged, capsys):
    shutil.copy(MERGE / "ss" / f"{BUFFER}.lib", project / "build" / "cells" / "tt" / f"{BUFFER}.lib")
    assert merge_buffer() == 1
    assert one_error(capsys) == (
        f"poplin: build/cells/tt/{BUFFER}.lib: header is not that of asap7sc7p5t_INVBUF_RVT_TT_poplin "
        "(item 20 is nom_temperature : 100 where nom_temperature : 25 is expected)")
    assert files(project) == dict(merged, **{f"build/cells/tt/{BUFFER}.lib":
                                             (MERGE / "ss" / f"{BUFFER}.lib").read_bytes()})


def test_operating_conditions_of_another_corner(project):
    per_cell_files(project)
    path = project / "build" / "cells" / "tt" / f"{BUFFER}.lib"
    path.write_text(path.read_text().replace("    temperature : 25;\n", "    temperature : 100;\n"))
    with pytest.raises(MergeError, match=r"operating_conditions \(PVT_0P7V_25C\): item 2 is "
                                             r"temperature : 25 where the file has temperature : 100\)$"):
        cli.command_merge(config_arguments())


def config_arguments():
    class Arguments:
        list = str(LISTS / "buffer.toml")
        which = "sample"
    return Arguments()


def test_capacitance_with_a_unit(project, merged, capsys):
    shutil.copy(MERGE / "bad" / "capacitance_with_unit.lib", project / "build" / "cells" / "tt" / f"{BUFFER}.lib")
    assert merge_buffer() == 1
    assert one_error(capsys) == (f"poplin: build/cells/tt/{BUFFER}.lib: cell {BUFFER} pin A "
                                 "capacitance '0.542055ff' is not a number")
    assert {name: merged[name] for name in LIBRARIES.values()} == {name: files(project)[name]
                                                                  for name in LIBRARIES.values()}


@pytest.mark.parametrize("text, passes", [
    ("0.5", True), (".5", True), ("5.", True), ("-1.5e-3", True), ("1e308", True),
    ("1e999", False), ("0.5ff", False), ("nan", False), ("inf", False), ("1_0", False), ("", False),
])
def test_numbers(text, passes):
    assert is_number(text) is passes


def test_number_checks_take_defined_floats():
    text = (MERGE / "tt" / f"{BUFFER}.lib").read_text()
    assert "define (miller_rise_capacitance, pin, float);" in text
    pin = "      fall_capacitance : 0.886789;\n"
    library = parse(text.replace(pin, pin + "      miller_rise_capacitance : 0.1x;\n"))
    with pytest.raises(MergeError, match=rf"^fixture: cell {BUFFER} pin A miller_rise_capacitance '0.1x' "
                                         "is not a number$"):
        merge([("fixture", library)], "x", header=library)
    library = parse(text.replace(pin, pin + "      miller_rise_capacitance : 0.1;\n"))
    assert merge([("fixture", library)], "x", header=library).args == ["x"]


def test_quoted_number_is_refused():
    text = (MERGE / "tt" / f"{BUFFER}.lib").read_text()
    library = parse(text.replace("    area : 0.17496;\n", '    area : "0.17496";\n'))
    with pytest.raises(MergeError, match=rf"fixture: cell {BUFFER} area '0.17496' is not a number"):
        merge([("fixture", library)], "x", header=library)


def test_cell_twice_in_a_per_cell_file(project, merged, capsys):
    shutil.copy(MERGE / "bad" / "cell_twice.lib", project / "build" / "cells" / "tt" / f"{BUFFER}.lib")
    assert merge_buffer() == 1
    assert one_error(capsys) == f"poplin: build/cells/tt/{BUFFER}.lib: cell {BUFFER} is in the file 2 times"


def test_another_cell_in_a_per_cell_file(project, capsys):
    per_cell_files(project)
    path = project / "build" / "cells" / "ff" / f"{BUFFER}.lib"
    path.write_text(path.read_text().replace(f"cell ({BUFFER})", "cell (BUFx4_ASAP7_75t_R)"))
    assert merge_buffer() == 1
    assert one_error(capsys) == (f"poplin: build/cells/ff/{BUFFER}.lib: holds BUFx4_ASAP7_75t_R where the "
                                 f"per-cell file of {BUFFER} holds that cell alone")


def test_cell_in_two_parts_names_both():
    library = parse((MERGE / "tt" / f"{BUFFER}.lib").read_text())
    with pytest.raises(MergeError, match=f"cell {BUFFER} is in both one.lib and two.lib$"):
        merge([("one.lib", library), ("two.lib", library)], "x", header=library)


def changed_per_cell_files(project):
    for corner in ("tt", "ss", "ff"):
        path = project / "build" / "cells" / corner / f"{BUFFER}.lib"
        path.write_text(path.read_text().replace("    area : 0.17496;\n", "    area : 0.175;\n"))


def refuse_writes(monkeypatch, folder_name=None):
    """Path.write_text fails as on a folder without write permission (the tests run as root)."""
    original = Path.write_text

    def write_text(path, *arguments, **keywords):
        if folder_name is None or path.parent.name == folder_name:
            raise PermissionError(13, "Permission denied", str(path))
        return original(path, *arguments, **keywords)
    monkeypatch.setattr(Path, "write_text", write_text)


def test_merge_replaces_all_libraries_or_none(project, merged, monkeypatch, capsys):
    changed_per_cell_files(project)
    refuse_writes(monkeypatch, "ff")
    assert merge_buffer() == 1
    assert one_error(capsys) == f"poplin: cannot write {LIBRARIES['ff']} (Permission denied)"
    now = files(project)
    assert {name: now[name] for name in LIBRARIES.values()} == {name: merged[name] for name in LIBRARIES.values()}
    assert not [name for name in now if ".tmp" in name]

    monkeypatch.undo()
    monkeypatch.chdir(project)
    assert merge_buffer() == 0
    assert all("  area : 0.175;\n" in (project / name).read_text() for name in LIBRARIES.values())


def test_read_only_build_with_one_library_deleted(project, merged, monkeypatch, capsys):
    (project / LIBRARIES["tt"]).unlink()
    refuse_writes(monkeypatch)
    assert merge_buffer() == 1
    assert one_error(capsys) == f"poplin: cannot write {LIBRARIES['tt']} (Permission denied)"
    assert files(project) == {name: text for name, text in merged.items() if name != LIBRARIES["tt"]}


def test_folder_in_the_way_of_a_library(project, merged, capsys):
    changed_per_cell_files(project)
    shutil.rmtree(project / "build" / "lib" / "ss")
    (project / "build" / "lib" / "ss").write_text("not a folder\n")
    assert merge_buffer() == 1
    assert one_error(capsys) == f"poplin: cannot write {LIBRARIES['ss']} (build/lib/ss is not a folder)"
    assert (project / LIBRARIES["tt"]).read_bytes() == merged[LIBRARIES["tt"]]


def test_write_all_is_whole_or_nothing(project, monkeypatch):
    (project / "one").mkdir()
    (project / "one" / "a.txt").write_text("old\n")
    refuse_writes(monkeypatch, "two")
    with pytest.raises(prepare.WriteError, match=r"^cannot write two/b.txt \(Permission denied\)$"):
        prepare.write_all({"one/a.txt": "new\n", "two/b.txt": "new\n"})
    assert files(project) == {"one/a.txt": b"old\n"}
    monkeypatch.undo()
    monkeypatch.chdir(project)
    assert prepare.write_all({"one/a.txt": "new\n", "two/b.txt": "new\n", "one/c.txt": ""}) == [
        Path("one/a.txt"), Path("one/c.txt"), Path("two/b.txt")]
    assert prepare.write_all({"one/a.txt": "new\n"}) == []


# CHECKS

@pytest.mark.parametrize("only, named", [("scalr", "'scalr'"), ("scalar,kits", "'kits'"), ("", "''")])
def test_unknown_check_is_refused_before_running(project, capsys, only, named):
    kept = project / "build" / "checks" / "sample.txt"
    kept.parent.mkdir(parents=True)
    kept.write_text("pass scalar\n1 passed, 0 failed\n")
    assert cli.main(["--list", str(LISTS / "good.toml"), "check", "sample", "--only", only]) == 1
    assert one_error(capsys) == (f"poplin: unknown check {named} in --only "
                                 "(known: scalar, series, unseen, kit, paths)")
    assert files(project) == {"build/checks/sample.txt": b"pass scalar\n1 passed, 0 failed\n"}


# CELL LIST

def test_list_naming_a_folder(project, capsys):
    assert cli.main(["--list", str(LISTS), "list", "default"]) == 1
    assert one_error(capsys) == (f"poplin: cell list {LISTS} is a folder; --list takes a TOML file "
                                 "such as cells/asap7.toml")


def test_list_that_does_not_exist(project, capsys):
    assert cli.main(["--list", "cases", "list", "default"]) == 1
    assert one_error(capsys) == "poplin: cell list cases does not exist"


# PLAN FILES

def test_truncated_function_table(project, capsys):
    folder = project / "build" / "plan" / "tt" / NAND
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plan" / "function_truncated.json", folder / "function.json")
    assert cli.main(["--list", str(LISTS / "good.toml"), "cell", f"tt/{NAND}"]) == 1
    error = one_error(capsys)
    assert error.startswith(f"poplin: build/plan/tt/{NAND}/function.json does not read as JSON (")
    assert error.endswith("); plan the cell again")


@pytest.mark.parametrize("record, problem", [
    ({"table": {"Y": {"00": 1, "01": 1, "10": 1}}}, "output Y has 3 vectors, not 4"),
    ({"table": {"Y": {"00": 1, "01": 1, "10": 1, "1x": 0}}}, "output Y has vector '1x'"),
    ({"table": {"Y": {"0": 1, "1": 2}}}, "output Y has level 2 at vector 1"),
    ({"table": {"Y": {"0": 1, "1": True}}}, "output Y has level true at vector 1"),
    ({"table": {"Y": {"0": 1, "1": 0}, "Z": {"00": 1, "01": 1, "10": 1, "11": 0}}},
     "output Z has vectors of 2 inputs, unlike the other outputs"),
    ({"table": {}}, "no table of outputs"),
    ([], "no table of outputs"),
])
def test_function_table_of_another_shape(tmp_path, record, problem):
    path = tmp_path / "function.json"
    path.write_text(json.dumps(record))
    with pytest.raises(function.FunctionError) as caught:
        function.read_table(path)
    assert str(caught.value) == f"{path} is not a truth table ({problem}); plan the cell again"


def test_function_table_reads_back(tmp_path):
    table = {"Y": {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}}
    (tmp_path / "function.json").write_text(function.table_text(table))
    assert function.read_table(tmp_path / "function.json") == table


# DECK SPECS

def run_spec(name):
    return cli.main(["run", str(SPECS / f"{name}.json"), "out.json"])


@pytest.mark.parametrize("name, problem", [
    ("load_with_unit", 'point 1 has load "46.08fF", not a positive finite number'),
    ("point_without_settle", "point 1 has no settle"),
    ("zero_slew", "point 0 has slew 0, not a positive finite number"),
    ("repeated_id", "point id 0 is used twice"),
])
def test_bad_spec_is_refused_before_running(project, capsys, name, problem):
    assert run_spec(name) == 1
    assert one_error(capsys) == f"poplin: {SPECS / name}.json: {problem}"
    assert files(project) == {}


def test_truncated_spec(project, capsys):
    assert run_spec("truncated") == 1
    assert one_error(capsys).startswith(f"poplin: {SPECS}/truncated.json does not read as JSON (")
    assert files(project) == {}


def test_missing_spec(project, capsys):
    assert run_spec("nothing") == 1
    assert one_error(capsys) == (f"poplin: cannot read deck spec {SPECS}/nothing.json "
                                 "(No such file or directory)")


def good_spec():
    return json.loads((SPECS / "good.json").read_text())


def test_good_spec_passes():
    assert deck_spec.read(SPECS / "good.json") == good_spec()


@pytest.mark.parametrize("change, problem", [
    (lambda spec: spec["points"][0].update(slew=1e-9), None),
    (lambda spec: spec["points"][0].update(slew=-5.0), "point 0 has slew -5.0, not a positive finite number"),
    (lambda spec: spec["points"][0].update(load=float("inf")), "point 0 has load Infinity, not a positive "
                                                               "finite number"),
    (lambda spec: spec["points"][0].update(settle=True), "point 0 has settle true, not a positive finite number"),
    (lambda spec: spec["points"][1].update(id=-1), "point 2 of 2 has id -1, not a whole number"),
    (lambda spec: spec["points"][1].update(id="1"), 'point 2 of 2 has id "1", not a whole number'),
    (lambda spec: spec["points"][1].pop("id"), "point 2 of 2 has id null, not a whole number"),
    (lambda spec: spec.update(points=[]), "no points"),
    (lambda spec: spec.update(points=[[]]), "point 1 of 1 is not an object"),
    (lambda spec: spec.update(kind="timeing"), "unknown deck kind 'timeing' (known: timing, capacitance, "
                                               "series, walk, hold, state, op)"),
    (lambda spec: spec.update(corner="nokit"), "unknown corner 'nokit'"),
    (lambda spec: spec.pop("cell"), "no cell with a name"),
    (lambda spec: spec.pop("netlist"), "no netlist string"),
])
def test_spec_shape(change, problem):
    spec = good_spec()
    change(spec)
    if problem is None:
        assert deck_spec.check(spec, "case") is spec
    else:
        with pytest.raises(deck_spec.SpecError) as caught:
            deck_spec.check(spec, "case")
        assert str(caught.value) == f"case: {problem}"


def test_deck_load_of_a_capacitance_spec():
    spec = dict(good_spec(), kind="capacitance", points=[{"id": 0, "slew": 5.0, "settle": 20.0}])
    with pytest.raises(deck_spec.SpecError, match="^case: the deck has no load$"):
        deck_spec.check(spec, "case")
    spec["load"] = 0.0
    with pytest.raises(deck_spec.SpecError, match="^case: the deck has load 0.0, not a positive finite number$"):
        deck_spec.check(spec, "case")
    spec["load"] = 2.88
    assert deck_spec.check(spec, "case") is spec


def test_state_spec_takes_a_zero_settle():
    spec = dict(good_spec(), kind="state", load=2.88, points=[{"id": 0, "settle": 0.0}])
    assert deck_spec.check(spec, "case") is spec
    spec["points"][0]["settle"] = -1.0
    with pytest.raises(deck_spec.SpecError, match="not a finite number, zero or more$"):
        deck_spec.check(spec, "case")


def test_every_render_checks_its_spec():
    spec = good_spec()
    spec["points"][1]["settle"] = 0
    with pytest.raises(deck_spec.SpecError, match="^deck spec timing_A_fall_none: point 1 has settle 0, "):
        deck.render(spec, "netlist.sp", "model.pm")


@pytest.mark.parametrize("outputs, words", [
    (None, "no outputs to measure"),
    ({}, "no outputs to measure"),
    (["Y"], "no outputs to measure"),
    ({"CON": "fall"}, "output 'CON' is not an output of BUFx8_ASAP7_75t_R"),
    ({"Y": "falling"}, 'output Y has edge "falling", not rise or fall'),
])
def test_timing_spec_names_the_outputs_it_measures(outputs, words):
    spec = good_spec()
    if outputs is None:
        del spec["outputs"]
    else:
        spec["outputs"] = outputs
    with pytest.raises(deck_spec.SpecError, match=f"^case: {re.escape(words)}$"):
        deck_spec.check(spec, "case")
