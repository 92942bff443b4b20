import pytest

from poplin.char import states
from poplin.char.states import StateError
from poplin.spice import deck, runner
from poplin.study import tolerance

from test_deck import make_spec


def summary(abstol, share, complete=True):
    return {"abstol": abstol, "complete": complete, "worst_share": share}


def timing_spec():
    return dict(make_spec("timing", outputs={"Y": "fall"}), name="timing_Y_A_rise_B1C1")


def figures(delay_ps, transition_ps):
    return {"0": {"delay_Y": delay_ps * 1e-12, "transition_Y": transition_ps * 1e-12},
            "1": {"delay_Y": 20e-12, "transition_Y": 15e-12}}


# PICK

@pytest.mark.parametrize("first, second", [(0.30, 0.60), (0.60, 0.30)])
def test_pick_takes_the_smaller_worst_error_in_either_order(first, second):
    chosen = tolerance.pick([summary("1e-11", first), summary("1e-10", second)])
    assert chosen == ("1e-11" if first < second else "1e-10")


def test_pick_takes_the_tighter_tolerance_on_a_tie():
    assert tolerance.pick([summary("1e-10", 0.4), summary("1e-11", 0.4)]) == "1e-11"


def test_pick_refuses_a_share_just_past_the_rule():
    assert tolerance.pick([summary("1e-10", 1.001)]) is None
    assert tolerance.pick([summary("1e-10", 1.001), summary("1e-9", 0.999)]) == "1e-9"


def test_pick_refuses_a_candidate_with_an_unfinished_run():
    assert tolerance.pick([summary("1e-12", 0.1, complete=False), summary("1e-10", 0.5)]) == "1e-10"
    assert tolerance.pick([summary("1e-12", 0.1, complete=False)]) is None


# FIGURES

@pytest.mark.parametrize("first, last", [(10.05, 20.15), (10.15, 20.05)])
def test_worst_move_takes_the_largest_share_in_either_order(first, last):
    spec = timing_spec()
    ours = {"0": {"delay_Y": first * 1e-12, "transition_Y": 15e-12}, "1": {"delay_Y": last * 1e-12, "transition_Y": 15e-12}}
    share, point, measure, move, _, limit = tolerance.worst_move(spec, ours, figures(10.0, 15.0))
    assert measure == "delay_Y"
    assert point == ("1" if last > 20.1 else "0")
    assert limit == pytest.approx(0.1)
    assert move == pytest.approx(0.15)
    assert share == pytest.approx(1.5)


def test_worst_move_with_a_missing_figure_fails():
    ours = figures(10.0, 15.0)
    del ours["1"]["transition_Y"]
    with pytest.raises(ValueError, match="missing"):
        tolerance.worst_move(timing_spec(), ours, figures(10.0, 15.0))


def test_charge_move_in_femtofarads():
    spec = dict(make_spec("capacitance"), name="cap_A_rise_switching_B1C1")
    shares = deck.charge_shares(deck.Thresholds(**spec["thresholds"]), "rise")
    charge = {name: 0.5e-15 * share * 0.7 for name, share in zip(("whole", "first", "second"), shares)}
    moved = dict(charge, first=charge["first"] + 0.0015e-15 * shares[1] * 0.7)
    share, point, measure, move, _, limit = tolerance.worst_move(spec, {"0": moved, "1": charge},
                                                                 {"0": charge, "1": charge})
    assert (point, measure) == ("0", "first")
    assert move == pytest.approx(0.0015)
    assert limit == pytest.approx(0.001)
    assert share == pytest.approx(1.5)


# RUNS

def test_a_crawl_is_a_crawled_run_and_is_not_run_again(monkeypatch, tmp_path):
    calls = []

    def crawl(*arguments, **keywords):
        calls.append(1)
        raise runner.SimulationError("deck timing_x failed in ngspice (exit 0): tran simulation interrupted\nlog: x")
    monkeypatch.setattr(runner, "simulate", crawl)
    monkeypatch.setattr(tolerance, "deck_key", lambda spec, transform=None: "k" + spec["name"])
    monkeypatch.setattr(tolerance, "FAILED", tmp_path)
    record = tolerance.run(timing_spec(), "unused")
    assert record["status"] == "crawled"
    assert record["points"] == {}
    assert tolerance.run(timing_spec(), "unused") == record
    assert len(calls) == 1


def test_fine_reference_passes_over_a_tolerance_whose_deck_did_not_finish(monkeypatch):
    tried = []

    def fake_run(spec, folder, transform=None):
        tried.append(spec["options"])
        return {"status": "finished", "error": None, "points": figures(10.0, 15.0), "cpu_s": 1.0}
    monkeypatch.setattr(tolerance, "run", fake_run)
    spec = timing_spec()
    specs = {abstol: dict(spec, options=tolerance.options(abstol)) for abstol in tolerance.CANDIDATES}
    coarse = {abstol: {"status": "finished"} for abstol in tolerance.CANDIDATES}
    coarse["1e-12"] = {"status": "crawled"}
    fine = tolerance.run_fine(specs, coarse)
    assert fine["ran_at"] == "1e-11"
    assert tried == ["abstol=1e-11"]
    assert fine["notes"] == ["1e-12: not tried, the deck's own run crawled"]


def test_fine_reference_with_no_finished_run_fails(monkeypatch):
    monkeypatch.setattr(tolerance, "run", lambda *a, **k: {"status": "failed", "error": "op failed",
                                                            "points": {}, "cpu_s": 0.0})
    spec = timing_spec()
    specs = {abstol: dict(spec, options=tolerance.options(abstol)) for abstol in tolerance.CANDIDATES}
    coarse = {abstol: {"status": "finished"} for abstol in tolerance.CANDIDATES}
    fine = tolerance.run_fine(specs, coarse)
    assert fine["status"] == "failed" and fine["ran_at"] is None
    assert len(fine["notes"]) == len(tolerance.CANDIDATES)


def test_fine_transform_keeps_the_fine_tolerances_and_sets_abstol():
    text = deck.render(dict(timing_spec(), options="abstol=1e-10"), "n.sp", "m.pm")
    fine = tolerance.fine_transform("1e-11")(text)
    line = next(line for line in fine.splitlines() if line.startswith(".options"))
    assert line.count("abstol=") == 1 and "abstol=1e-11" in line
    assert "reltol=1e-5" in line and "vntol=1e-8" in line


def test_fine_reference_of_fax1_timing_runs_the_first_point_alone():
    spec = dict(timing_spec(), cell=dict(timing_spec()["cell"], name="FAx1_ASAP7_75t_R"))
    assert [p["id"] for p in tolerance.fine_spec(spec)["points"]] == [0]
    capacitance = dict(make_spec("capacitance"), cell=spec["cell"])
    assert len(tolerance.fine_spec(capacitance)["points"]) == 2
    assert len(tolerance.fine_spec(timing_spec())["points"]) == 2


def test_last_point_without_a_fine_reference_is_compared_with_the_tightest_finished_candidate():
    spec = dict(timing_spec(), cell=dict(timing_spec()["cell"], name="FAx1_ASAP7_75t_R"))
    finished = lambda delay: {"status": "finished", "error": None, "cpu_s": 1.0,
                              "points": {"0": {"delay_Y": 10e-12, "transition_Y": 15e-12},
                                         "1": {"delay_Y": delay * 1e-12, "transition_Y": 15e-12}}}
    coarse = {"1e-12": {"status": "crawled", "error": "interrupted", "cpu_s": 9.0, "points": {}},
              "1e-11": finished(20.0), "1e-10": finished(20.15), "1e-9": finished(20.05)}
    fine = {"status": "finished", "ran_at": "1e-11", "notes": [], "cpu_s": 5.0,
            "points": {"0": {"delay_Y": 10e-12, "transition_Y": 15e-12}}}
    row = tolerance.deck_row(spec, coarse, fine)
    assert row["first_point_only"]
    assert row["candidates"]["1e-10"]["share"] == pytest.approx(0.0)
    assert row["candidates"]["1e-10"]["spread"] == pytest.approx(1.5)
    assert row["candidates"]["1e-9"]["spread"] == pytest.approx(0.5)
    assert row["candidates"]["1e-10"]["spread_worst"][-1] == "1e-11"
    assert row["candidates"]["1e-12"]["spread"] is None


# REPORT

def deck_row(statuses, shares, fine_at="1e-12"):
    candidates = {}
    for abstol, status, share in zip(tolerance.CANDIDATES, statuses, shares):
        candidates[abstol] = {"status": status, "error": None if status == "finished" else "interrupted",
                              "cpu_s": 2.0, "share": share, "spread": None, "spread_worst": None,
                              "worst": ["0", "delay_Y", share * 0.1, share * 0.1, 0.1] if share is not None else None}
    return {"cell": "NAND3xp33_ASAP7_75t_R", "corner": "tt", "deck": "timing_Y_A_rise_B1C1", "kind": "timing",
            "fine_at": fine_at, "fine_notes": [], "fine_cpu_s": 20.0, "first_point_only": False,
            "candidates": candidates}


def solve_row(abstol, error=None):
    return {"cell": "NAND3xp33_ASAP7_75t_R", "corner": "tt", "abstol": abstol, "walk": "finished",
            "walk_error": None, "walk_cpu_s": 1.0, "states_cpu_s": 1.0,
            "states": {"100": {"error": error}, "101": {"error": None}}}


def test_report_adopts_the_candidate_that_finishes_within_the_rule(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tolerance, "OUT", tmp_path)
    solves = [solve_row(abstol) for abstol in tolerance.CANDIDATES]
    rows = [deck_row(["crawled", "finished", "finished", "finished"], [None, 0.8, 0.3, 1.2])]
    assert tolerance.report(solves, rows) == 0
    text = capsys.readouterr().out
    assert "Adopted by the rule: 1e-10" in text
    assert "MISS run tt/NAND3xp33_ASAP7_75t_R/timing_Y_A_rise_B1C1 at 1e-12: crawled" in text
    assert "MISS figure tt/NAND3xp33_ASAP7_75t_R/timing_Y_A_rise_B1C1 at 1e-9" in text


def test_report_with_a_failed_vector_adopts_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tolerance, "OUT", tmp_path)
    solves = [solve_row(abstol, error="op failed") for abstol in tolerance.CANDIDATES]
    rows = [deck_row(["finished"] * 4, [0.1, 0.1, 0.1, 0.1])]
    assert tolerance.report(solves, rows) == 1
    text = capsys.readouterr().out
    assert "Adopted by the rule: none" in text
    assert "Within the rule past those decks: none" in text
    assert "MISS state tt/NAND3xp33_ASAP7_75t_R/100 at 1e-12: op failed" in text


@pytest.mark.parametrize("order", [1, -1])
def test_decks_outside_at_every_candidate_are_kept_apart(order, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tolerance, "OUT", tmp_path)
    solves = [solve_row(abstol) for abstol in tolerance.CANDIDATES]
    common = deck_row(["finished"] * 4, [2.70, 2.74, 2.74, 2.75])
    other = dict(deck_row(["finished"] * 4, [0.5, 0.8, 0.3, 0.9][::order]), deck="timing_Y_B_rise_A1C1")
    rows = [common, other]
    assert tolerance.common_misses(rows) == {("tt", "NAND3xp33_ASAP7_75t_R", "timing_Y_A_rise_B1C1")}
    summaries = [tolerance.summarise(abstol, solves, rows) for abstol in tolerance.CANDIDATES]
    assert tolerance.pick(summaries) is None
    assert tolerance.pick_past_common_misses(summaries) == ("1e-10" if order == 1 else "1e-11")
    assert tolerance.report(solves, rows) == 0
    text = capsys.readouterr().out
    assert "Decks outside the rule at every candidate compared on them: 1" in text
    assert "2.74 of the bound (outside at every candidate)" in text


def test_a_deck_outside_at_one_candidate_only_rules_that_candidate_out():
    solves = [solve_row(abstol) for abstol in tolerance.CANDIDATES]
    rows = [deck_row(["finished"] * 4, [0.5, 0.4, 1.01, 0.9])]
    assert tolerance.common_misses(rows) == set()
    summaries = [tolerance.summarise(abstol, solves, rows) for abstol in tolerance.CANDIDATES]
    assert tolerance.pick(summaries) == "1e-11"
    rows = [deck_row(["finished"] * 4, [1.5, 1.4, 1.01, 0.9])]
    summaries = [tolerance.summarise(abstol, solves, rows) for abstol in tolerance.CANDIDATES]
    assert tolerance.pick(summaries) == "1e-9"


def test_report_without_a_reference_adopts_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tolerance, "OUT", tmp_path)
    solves = [solve_row(abstol) for abstol in tolerance.CANDIDATES]
    rows = [deck_row(["finished"] * 4, [None] * 4, fine_at=None)]
    assert tolerance.report(solves, rows) == 1
    assert "MISS reference tt/NAND3xp33_ASAP7_75t_R/timing_Y_A_rise_B1C1" in capsys.readouterr().out


# SEARCH COUNTS

def test_search_counts_read_from_the_log():
    log = ("Trying gmin =   1.0000E-03 Note: One successful gmin step\n"
           "Trying gmin =   1.0000E-04 Note: One successful gmin step\n"
           "Supplies reduced to   0.0000% \nTotal iterations = 321\n")
    assert states.search_counts(log) == {"iterations": 321, "gmin_steps": 2, "source_steps": 1}


@pytest.mark.parametrize("log", ["poplin 0 solved 1\n", "Total iterations = many\n"])
def test_search_counts_without_an_iteration_line_fail(log):
    with pytest.raises(StateError, match="iteration count"):
        states.search_counts(log)


@pytest.mark.parametrize("order", [1, -1])
def test_tally_keeps_newton_apart_from_stepped_solves(order):
    searches = [{"iterations": 12, "gmin_steps": 0, "source_steps": 0, "fallback": False},
                {"iterations": 31, "gmin_steps": 0, "source_steps": 0, "fallback": False},
                {"iterations": 900, "gmin_steps": 14, "source_steps": 3, "fallback": True}][::order]
    counts = states.tally(searches)
    assert counts == {"solves": 3, "newton": 31, "stepped": 1, "fallbacks": 1, "iterations": 900,
                      "gmin_steps": 14, "source_steps": 3}


# ENTRY POINT

def test_a_known_failure_is_one_line_and_exit_one(capsys):
    from poplin.study import run_study

    def fails():
        raise StateError("vector 001 has no static state")
    assert run_study(fails, "tolerance") == 1
    assert capsys.readouterr().err == "tolerance: vector 001 has no static state\n"
    assert run_study(lambda: 0, "tolerance") == 0
    with pytest.raises(KeyError):
        run_study(lambda: {}["missing"], "tolerance")
