import pytest

from poplin.char import plan as planning
from poplin.config import CellPlan
from poplin.liberty import parse
from poplin.spice import runner
from poplin.study import grid

THRESHOLDS = {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
              "lower_rise": 10, "upper_rise": 90, "lower_fall": 10, "upper_fall": 90, "derate": 1}
CELL = "XOR2xp5_ASAP7_75t_R"
PS = 1e-12

# A 2 x 3 grid whose table corners all differ; each axis is its own last interval at its midpoints.
SLEWS = (10.0, 20.0)
LOADS = (1.0, 2.0, 4.0)
DELAY = [[1, 2, 5], [3, 7, 13]]


def cell_plan(slews=SLEWS, loads=LOADS):
    return CellPlan(CELL, "XOR2xp5", "R", "SIMPLE", tuple(slews), tuple(loads), 10.0, (5.0,), 3.4)


def table(kind, values, scale=1.0):
    rows = ", ".join(f'"{", ".join(f"{v * scale:g}" for v in row)}"' for row in values)
    return (f"{kind} (t2x3) {{ index_1 (\"{', '.join(f'{s * scale:g}' for s in SLEWS)}\"); "
            f"index_2 (\"{', '.join(f'{c:g}' for c in LOADS)}\"); values ({rows}); }}")


def group(when, values=DELAY, scale=1.0, kinds=("cell_rise", "rise_transition")):
    line = f'when : "{when}";' if when else ""
    return (f'timing () {{ related_pin : "A"; timing_sense : positive_unate; {line} '
            + " ".join(table(kind, values, scale) for kind in kinds) + " }")


def library(groups, time_unit="1ps", scale=1.0):
    thresholds = " ".join(f"{name} : {value};" for name, value in (
        ("input_threshold_pct_rise", 50), ("input_threshold_pct_fall", 50), ("output_threshold_pct_rise", 50),
        ("output_threshold_pct_fall", 50), ("slew_lower_threshold_pct_rise", 10),
        ("slew_upper_threshold_pct_rise", 90), ("slew_lower_threshold_pct_fall", 10),
        ("slew_upper_threshold_pct_fall", 90), ("slew_derate_from_library", 1)))
    text = (f'library (test) {{ time_unit : "{time_unit}"; capacitive_load_unit (1, ff); {thresholds} '
            f"lu_table_template (t2x3) {{ variable_1 : input_net_transition; "
            f"variable_2 : total_output_net_capacitance; }} "
            f"cell ({CELL}) {{ pin (A) {{ direction : input; }} pin (Y) {{ direction : output; "
            + " ".join(groups) + " } } }")
    found = parse(text)
    return found, found.groups("cell")[0]


def spec(side, edge, output_edge):
    return {"name": f"timing_A_{edge}_{planning.state_tag(side)}", "kind": "timing", "pin": "A",
            "side": side, "edge": edge, "outputs": {"Y": output_edge}, "thresholds": THRESHOLDS,
            "cell": {"name": CELL}, "corner": "tt"}


def result(points, delay_ps, transition_ps=20.0):
    return {"error": None, "points": {str(p["id"]): {"delay_Y": delay_ps * PS, "transition_Y": transition_ps * PS}
                                      for p in points}}


def compare(lib, specs, results, plan=None):
    found, cell = lib
    return grid.compare(CELL, "tt", found, cell, specs, results, plan or cell_plan(), "test.lib")


def at(rows, slew, load, quantity="cell_rise", when=None):
    return next(r for r in rows if r["slew"] == slew and r["load"] == load and r["quantity"] == quantity
                and r["when"] == when)


# OFF-GRID POINTS

def test_off_grid_points_of_a_small_grid():
    plan = cell_plan((5.0, 10.0, 20.0), (1.0, 2.0, 4.0, 8.0))
    points = grid.off_grid(plan, THRESHOLDS)
    # 5 x 7 points of the refined grid, less the 3 x 4 of the grid
    assert len(points) == 5 * 7 - 3 * 4
    assert len({p["id"] for p in points}) == len(points)
    pairs = {(p["slew"], p["load"]) for p in points}
    assert len(pairs) == len(points)
    assert not pairs & {(s, c) for s in plan.slews for c in plan.loads}
    assert (15.0, 8.0) in pairs and (20.0, 6.0) in pairs and (15.0, 6.0) in pairs and (7.5, 1.0) in pairs
    assert {grid.intervals(plan, p) for p in points if p["slew"] == 15.0 and p["load"] == 6.0} == {(1, 2)}
    assert grid.intervals(plan, {"slew": 10.0, "load": 1.5}) == (None, 0)
    # Settle as grid_points takes it on the refined grid.
    refined = cell_plan(sorted({s for s, _ in pairs} | set(plan.slews)), sorted({c for _, c in pairs} | set(plan.loads)))
    settle = {(p["slew"], p["load"]): p["settle"] for p in planning.grid_points(refined, THRESHOLDS)}
    assert all(p["settle"] == settle[(p["slew"], p["load"])] for p in points)


def test_grid_spec_keeps_the_deck_and_replaces_its_points():
    planned = dict(spec({"B": 0}, "rise", "rise"), state={"vector": "00"}, points=[{"id": 0}])
    copied = grid.grid_spec(planned, cell_plan())
    assert copied["state"] == planned["state"] and planned["points"] == [{"id": 0}]
    assert len(copied["points"]) == 3 * 5 - 2 * 3


# BOUND

def test_bound_crosses_from_two_picoseconds_to_five_percent_at_forty():
    assert grid.bound_ps(39.9) == 2.0
    assert grid.bound_ps(40.1) == pytest.approx(2.005)
    assert grid.bound_ps(-100.0) == pytest.approx(5.0)


@pytest.mark.parametrize("direct, bound", [(10.0, 2.0), (100.0, 5.0)])
def test_share_just_inside_and_just_past_the_bound(direct, bound):
    assert grid.share(direct + bound * 0.999, direct) < 1.0
    assert grid.share(direct - bound * 0.999, direct) < 1.0
    assert grid.share(direct + bound * 1.001, direct) > 1.0
    assert grid.share(direct - bound * 1.001, direct) > 1.0


# PICKS

@pytest.mark.parametrize("first, second", [(10.0, 12.0), (12.0, 10.0)])
def test_slowest_takes_the_greater_state_in_either_order(first, second):
    assert grid.measure.worst({"b0": first, "b1": second}) == (12.0, "b1" if second > first else "b0")


@pytest.mark.parametrize("first, second", [(0.4, 1.3), (1.3, 0.4)])
def test_worst_takes_the_larger_share_in_either_order(first, second):
    rows = [{"share": first, "n": 0}, {"share": None, "n": 1}, {"share": second, "n": 2}]
    assert grid.worst(rows)["n"] == (2 if second > first else 0)
    assert grid.worst([{"share": None}]) is None


# COMPARISON

@pytest.mark.parametrize("b0, b1", [(10.0, 12.0), (12.0, 10.0)])
def test_default_arc_is_compared_with_the_slower_state_in_either_order(b0, b1):
    specs = [spec({"B": 0}, "rise", "rise"), spec({"B": 1}, "fall", "rise")]
    points = grid.off_grid(cell_plan(), THRESHOLDS)
    results = {specs[0]["name"]: result(points, b0), specs[1]["name"]: result(points, b1)}
    rows = compare(library([group("!B"), group("B"), group(None)]), specs, results)
    default = at(rows, 15.0, 3.0)
    assert default["direct"] == pytest.approx(12.0)
    assert default["deck"] == (specs[1] if b1 > b0 else specs[0])["name"]
    assert at(rows, 15.0, 3.0, when="!B")["direct"] == pytest.approx(b0)
    assert at(rows, 15.0, 3.0, when="B")["direct"] == pytest.approx(b1)
    # two state groups and the default, two tables each, at 9 points
    assert len(rows) == 3 * 2 * 9


def test_bilinear_lookup_off_the_grid_and_in_the_last_interval_by_hand():
    specs = [spec({}, "rise", "rise")]
    points = grid.off_grid(cell_plan(), THRESHOLDS)
    rows = compare(library([group(None)]), specs, {specs[0]["name"]: result(points, 6.75)})
    # (10, 2) = 2, (10, 4) = 5, (20, 2) = 7, (20, 4) = 13: the mean at the middle of the last interval
    last = at(rows, 15.0, 3.0)
    assert last["table"] == pytest.approx(6.75) and last["last_slew"] and last["last_load"]
    assert last["share"] == pytest.approx(0.0, abs=1e-12)
    # slew 15 and load 1.5 half way: rows 1.5 and 5 at load 1.5
    assert at(rows, 15.0, 1.5)["table"] == pytest.approx((1.5 + 5.0) / 2)
    assert at(rows, 10.0, 3.0)["table"] == pytest.approx(3.5) and not at(rows, 10.0, 3.0)["last_slew"]
    assert at(rows, 15.0, 1.0)["table"] == pytest.approx(2.0) and not at(rows, 15.0, 1.0)["last_load"]


def test_table_in_nanoseconds_is_compared_in_picoseconds():
    specs = [spec({}, "rise", "rise")]
    points = grid.off_grid(cell_plan(), THRESHOLDS)
    rows = compare(library([group(None, scale=1e-3)], time_unit="1ns"), specs,
                   {specs[0]["name"]: result(points, 7.0, transition_ps=6.75)})
    assert at(rows, 15.0, 3.0)["table"] == pytest.approx(6.75)
    assert at(rows, 15.0, 3.0, quantity="rise_transition")["direct"] == pytest.approx(6.75)
    assert at(rows, 15.0, 3.0)["share"] == pytest.approx(0.25 / 2.0)


def test_missing_liberty_group_names_it():
    specs = [spec({"B": 0}, "rise", "rise"), spec({"B": 1}, "fall", "rise")]
    with pytest.raises(grid.GridError, match=r"test.lib: no timing group related_pin A of pin Y when 'B' "
                                             r"for deck timing_A_fall_B1"):
        compare(library([group("!B"), group(None)]), specs, {})
    with pytest.raises(grid.GridError, match="without when"):
        compare(library([group("!B"), group("B")]), specs, {})


def test_missing_table_names_it():
    specs = [spec({}, "rise", "rise")]
    points = grid.off_grid(cell_plan(), THRESHOLDS)
    with pytest.raises(grid.GridError, match="without when has 0 rise_transition tables"):
        compare(library([group(None, kinds=("cell_rise",))]), specs, {specs[0]["name"]: result(points, 5.0)})


def test_missing_deck_spec_names_it():
    specs = [spec({"B": 0}, "rise", "rise"), spec({"B": 1}, "fall", "rise")]
    falls = group("!B", kinds=("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    with pytest.raises(grid.GridError, match=r"when '!B' has fall tables and no deck spec timing_A_\*\.json"):
        compare(library([falls, group("B"), group(None)]), specs, {})


def test_missing_files_are_named(tmp_path):
    with pytest.raises(grid.GridError, match=f"{tmp_path}/cells/tt/{CELL}.lib is missing"):
        grid.read_library("tt", CELL, tmp_path)
    with pytest.raises(grid.GridError, match=f"no timing deck spec timing_\\*.json under {tmp_path}/plan/tt/{CELL}/specs"):
        grid.read_specs("tt", CELL, tmp_path)


def test_a_planned_deck_off_the_cell_list_grid_is_refused():
    planned = dict(spec({}, "rise", "rise"), points=[{"id": 0, "slew": 10.0, "load": 1.0}])
    with pytest.raises(grid.GridError, match="deck timing_A_rise_none does not run the 2 x 3 grid"):
        grid.check_grid(planned, cell_plan(), "x.json")


def test_a_failed_direct_run_is_a_failed_row(monkeypatch, tmp_path):
    def fail(*_, **__):
        raise runner.SimulationError("XOR2xp5_ASAP7_75t_R at tt: deck timing_A_rise_none failed in ngspice\nlog")

    monkeypatch.setattr(grid, "OUT", tmp_path)
    monkeypatch.setattr(runner, "cached_record", lambda *_: None)
    monkeypatch.setattr(runner, "simulate", fail)
    planned = grid.grid_spec(spec({}, "rise", "rise"), cell_plan())
    deck = grid.run_deck(planned)
    assert deck["error"].endswith("failed in ngspice") and deck["points"] == {}
    rows = compare(library([group(None)]), [planned], {planned["name"]: deck})
    assert rows and all(r["share"] is None and r["direct"] is None and "failed in ngspice" in r["error"]
                        for r in rows)
    summary = grid.summarise(rows)[(CELL, "tt")]
    assert summary["failed"] == len(rows) and summary["worst"] is None
    assert grid.report(rows, [deck]) == 1
    assert "FAILED tt/XOR2xp5_ASAP7_75t_R/timing_A_rise_none" in (tmp_path / "report.md").read_text()


def test_a_share_past_the_bound_is_a_figure_not_a_failure(monkeypatch, tmp_path):
    monkeypatch.setattr(grid, "OUT", tmp_path)
    specs = [spec({}, "rise", "rise")]
    points = grid.off_grid(cell_plan(), THRESHOLDS)
    rows = compare(library([group(None)]), specs, {specs[0]["name"]: result(points, 60.0)})
    deck = {"deck": specs[0]["name"], "cell": CELL, "corner": "tt", "points_run": len(points), "cached": False,
            "error": None, "cpu_s": 9.0}
    assert grid.report(rows, [deck]) == 0
    text = (tmp_path / "report.md").read_text()
    # 60 ps against at most 13 ps: every row past the bound, none failed
    assert "| XOR2xp5_ASAP7_75t_R | tt | 18 | 0 | 18 |" in text
    assert f"| {specs[0]['name']} Y cell_rise (default arc of 1) |" in text
