import pytest

from poplin.study import floor

from test_deck import CELL, THRESHOLDS


def spec(name, kind="timing"):
    return {"kind": kind, "name": name, "cell": CELL, "corner": "tt", "thresholds": THRESHOLDS, "edge": "rise",
            "outputs": {"Y": "fall"},
            "points": [{"id": 0, "slew": 5.0, "load": 0.36, "settle": 40.0},
                       {"id": 55, "slew": 320.0, "load": 46.08, "settle": 900.0}]}


def finished(first, last):
    return {"status": "finished", "error": None, "cpu_s": 1.0,
            "points": {"0": {"delay_Y": first * 1e-12, "transition_Y": 10e-12},
                       "55": {"delay_Y": last * 1e-12, "transition_Y": 400e-12}}}


def results(moves):
    jobs, found = [], {}
    for name, (first, last) in moves.items():
        for variant in floor.VARIANTS:
            jobs.append((variant, spec(name)))
        found[("kit", "tt", CELL["name"], name)] = finished(20.0, 500.0)
        found[("floored", "tt", CELL["name"], name)] = finished(20.0 + first, 500.0 + last)
    return jobs, found


@pytest.mark.parametrize("first, second", [((0.011, 0.0), (0.0, 0.0)), ((0.0, 0.0), (0.011, 0.0))])
def test_largest_move_in_either_order(first, second, tmp_path, monkeypatch, capsys):
    # 0.011 ps at a 20 ps delay is 0.11 of the 0.1 ps bound, just past a tenth.
    jobs, found = results({"timing_a": first, "timing_b": second})
    rows = floor.rows_of(jobs, found)
    monkeypatch.setattr(floor, "OUT", tmp_path)
    assert floor.report(rows, {}) == 0
    text = capsys.readouterr().out
    moved = "timing_a" if first[0] else "timing_b"
    assert f"| {CELL['name']} | tt | 2 | 0.1100 | {moved} |" in text
    assert "more than a tenth of the bound: 1" in text


def test_move_within_a_tenth_is_not_listed(tmp_path, monkeypatch, capsys):
    jobs, found = results({"timing_a": (0.009, 0.0)})
    monkeypatch.setattr(floor, "OUT", tmp_path)
    floor.report(floor.rows_of(jobs, found), {})
    assert "more than a tenth of the bound: 0" in capsys.readouterr().out


def test_failed_run_is_a_miss(tmp_path, monkeypatch, capsys):
    jobs, found = results({"timing_a": (0.0, 0.0)})
    found[("floored", "tt", CELL["name"], "timing_a")] = {"status": "crawled", "error": "interrupted", "points": {},
                                                          "cpu_s": 1.0}
    monkeypatch.setattr(floor, "OUT", tmp_path)
    assert floor.report(floor.rows_of(jobs, found), {}) == 1
    assert "MISS run tt/NAND3xp33_ASAP7_75t_R/timing_a: floored: interrupted" in capsys.readouterr().out


def test_missing_figure_fails():
    jobs, found = results({"timing_a": (0.0, 0.0)})
    del found[("floored", "tt", CELL["name"], "timing_a")]["points"]["55"]["delay_Y"]
    with pytest.raises(ValueError, match="missing"):
        floor.rows_of(jobs, found)


def test_planned_steps_are_removed():
    planned = spec("timing_a")
    planned["points"][1]["step"] = 9.8
    assert all("step" not in point for point in floor.unplanned(planned)["points"])
    assert planned["points"][1]["step"] == 9.8
