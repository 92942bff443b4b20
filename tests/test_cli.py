import gzip
import json
import os
from pathlib import Path

import pytest

from poplin import cli
from poplin.kit import asap7
from poplin.kit.asap7 import KitError
from poplin.spice.runner import SimulationError

CASES = Path(__file__).parent / "cases"
LISTS = CASES / "cell_lists"
CELL = "NAND3xp33_ASAP7_75t_R"


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


def written(root):
    return sorted(str(path.relative_to(root)) for path in root.rglob("*.lib"))


# TARGETS

def test_unknown_corner(project, capsys):
    assert cli.main(["plan", f"xx/{CELL}"]) == 1
    assert capsys.readouterr().err == (f"poplin: unknown corner 'xx' in 'xx/{CELL}' "
                                       "(known: tt, ss, ff)\n")


def test_target_without_cell(project, capsys):
    assert cli.main(["cell", "tt"]) == 1
    assert "expected CORNER/CELL, got 'tt'" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["negative_slew", "empty_slews", "empty_sample"])
def test_bad_list_writes_nothing(project, capsys, case):
    path = LISTS / f"{case}.toml"
    for arguments in (["plan", f"tt/{CELL}"], ["cell", f"tt/{CELL}"], ["merge", "sample"]):
        assert cli.main(["--list", str(path), *arguments]) == 1
        assert capsys.readouterr().err.startswith(f"poplin: {path}: ")
    assert list(project.iterdir()) == []


# KIT FILES

def test_kit_without_model_cards(project, monkeypatch, capsys):
    kit = project / "pdk" / "asap7"
    kit.mkdir(parents=True)
    (kit / "netlist").symlink_to(Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist")
    monkeypatch.setenv("PDK_ROOT", str(project / "pdk"))
    with pytest.raises(KitError, match=r"model card \S+/pdk/asap7/models/ngspice/7nm_SS.pm does not exist"):
        asap7.model_card("ss")
    with pytest.raises(KitError, match=r"OSDI model \S+/bsimcmg.osdi does not exist"):
        asap7.osdi_path()
    assert cli.main(["plan", f"tt/{CELL}"]) == 1
    assert "does not exist" in capsys.readouterr().err


# DECK RESULTS

def specs():
    return [{"name": name, "kind": "timing", "corner": "tt", "cell": {"name": CELL}, "outputs": {"Y": "fall"},
             "points": [{"id": 0}, {"id": 1}]}
            for name in ("timing_one", "timing_two")]


@pytest.fixture
def rendered(monkeypatch):
    """Deck keys that stand for the rendering of each spec, so that these specs need no netlist."""
    monkeypatch.setattr(cli, "deck_key", lambda spec: f"key of {spec['name']}")


def write_result(spec, points, digest=None, deck=None):
    folder = cli.plan_folder("tt", CELL) / "results"
    folder.mkdir(parents=True, exist_ok=True)
    record = {"spec": digest or cli.spec_digest(spec), "deck": deck or cli.deck_key(spec), "points": points}
    (folder / f"{spec['name']}.json").write_text(json.dumps(record))
    return folder / f"{spec['name']}.json"


def measured(*ids):
    return {str(index): {"delay_Y": 1e-11, "transition_Y": 2e-12} for index in ids}


def test_results_of_the_plan(project, rendered):
    for spec in specs():
        write_result(spec, measured(0, 1))
    results = cli.load_results("tt", CELL, specs())
    assert results["timing_two"][1] == {"delay_Y": 1e-11, "transition_Y": 2e-12}


@pytest.mark.parametrize("damage, words", [
    ("missing", "is missing; run the decks of tt/NAND3xp33_ASAP7_75t_R first"),
    ("stale", "was not made from the current plan of tt/NAND3xp33_ASAP7_75t_R"),
    ("short", "lacks points 1 of the deck"),
    ("extra", "holds points 2 that the deck does not have"),
    ("garbled", "does not read as JSON"),
    ("rendered", "was run from another rendering of its deck"),
])
def test_results_not_of_the_plan(project, rendered, damage, words):
    first, second = specs()
    write_result(first, measured(0, 1))
    if damage == "stale":
        path = write_result(second, measured(0, 1), digest="0" * 64)
    elif damage == "short":
        path = write_result(second, measured(0))
    elif damage == "extra":
        path = write_result(second, measured(0, 1, 2))
    elif damage == "rendered":
        path = write_result(second, measured(0, 1), deck="key of an older template")
    else:
        path = cli.plan_folder("tt", CELL) / "results" / "timing_two.json"
        if damage == "garbled":
            path.write_text('{"spec": "')
    with pytest.raises(SimulationError) as caught:
        cli.load_results("tt", CELL, [first, second])
    assert str(caught.value).startswith(f"{path} {words}")


def test_stale_results_are_removed(project, rendered):
    first, second = specs()
    kept = write_result(first, measured(0, 1))
    stale = write_result(second, measured(0, 1), digest="0" * 64)
    other = write_result(dict(first, name="timing_gone"), measured(0, 1))
    cli.remove_stale_results(cli.plan_folder("tt", CELL), [first, second])
    assert (kept.is_file(), stale.exists(), other.exists()) == (True, False, False)
    rerendered = write_result(second, measured(0, 1), deck="key of an older template")
    cli.remove_stale_results(cli.plan_folder("tt", CELL), [first, second])
    assert (kept.is_file(), rerendered.exists()) == (True, False)


# MERGE

def test_merge_writes_nothing_when_one_corner_fails(project, capsys):
    buffer = "BUFx8_ASAP7_75t_R"
    good = project / "build" / "cells" / "tt" / f"{buffer}.lib"
    good.parent.mkdir(parents=True)
    good.write_text((CASES / "merge" / "tt" / f"{buffer}.lib").read_text())
    assert cli.main(["--list", str(LISTS / "buffer.toml"), "merge", "sample"]) == 1
    assert capsys.readouterr().err == f"poplin: build/cells/ss/{buffer}.lib is missing; build the cell first\n"
    assert written(project / "build") == [f"cells/tt/{buffer}.lib"]


# SHIPPED LIBERTY

def test_truncated_shipped_library(project, monkeypatch, capsys):
    platform = project / "flow" / "platforms" / "asap7"
    (platform / "lib" / "NLDM").mkdir(parents=True)
    (platform / "lef").symlink_to(Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "lef")
    packed = gzip.compress((CASES / "liberty" / "small.lib").read_bytes())
    shipped = platform / "lib" / "NLDM" / "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"
    shipped.write_bytes(packed[:len(packed) // 2])
    monkeypatch.setenv("FLOW_HOME", str(project / "flow"))
    assert cli.main(["plan", f"tt/{CELL}"]) == 1
    message = capsys.readouterr().err
    assert message.startswith(f"poplin: {shipped}: ")
    assert len(message.splitlines()) == 1
    assert written(project) == []


# BUDGET

def budget_records(growths):
    timing = {"name": "timing_one", "kind": "timing"}
    capacitance = {"name": "cap_one", "kind": "capacitance"}
    records = {"timing_one": {"cpu_s": 3.0, "growths": growths, "points": {"0": {}, "1": {}, "2": {}}},
               "cap_one": {"cpu_s": 2.0, "growths": {"0": 1}, "points": {"0": {}}}}
    return [timing, capacitance], records


@pytest.mark.parametrize("growths, grown, total", [({}, 0, 0), ({"0": 1, "2": 3}, 2, 4), ({"2": 3, "0": 1}, 2, 4)])
def test_budget_counts_window_growths_of_timing_points(project, monkeypatch, capsys, growths, grown, total):
    from poplin.spice import runner
    found, records = budget_records(growths)
    monkeypatch.setattr(cli, "planned_specs", lambda corner, cell: found)
    monkeypatch.setattr(runner, "cached_record", lambda spec, root, store: records[spec["name"]])
    assert cli.main(["--list", str(LISTS / "good.toml"), "budget", "sample"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith(f"| {CELL} |")]
    assert rows[0] == f"| {CELL} | tt | 2 | 4 | 5.0 | 1.250 | 3 | 1.000 | {grown} | {total} |"
    assert len(rows) == 3


def test_budget_refuses_a_record_without_its_growths(project, monkeypatch):
    from poplin.spice import runner
    found, records = budget_records({})
    del records["cap_one"]["growths"]
    monkeypatch.setattr(cli, "planned_specs", lambda corner, cell: found)
    monkeypatch.setattr(runner, "cached_record", lambda spec, root, store: records[spec["name"]])
    with pytest.raises(SystemExit, match="no timed cache record with its growths for cap_one"):
        cli.main(["--list", str(LISTS / "good.toml"), "budget", "sample"])
