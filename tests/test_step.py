import re

import pytest

from poplin import config
from poplin.char import plan as planning, states
from poplin.spice import deck, runner, settings
from poplin.study import step

from test_deck import CELL, MODEL, NETLIST, THRESHOLDS


# STEP LIMIT

@pytest.mark.parametrize("transition, expected", [
    (14.7, 0.75),        # just below the switch-over: the ceiling
    (15.0, 0.75),        # at it both branches give the ceiling
    (15.3, 0.765),       # just past it: the transition over twenty
    (300.0, 15.0),
])
def test_step_branches_at_the_switch_over(transition, expected):
    assert deck.step_limit(10000.0, transition) == pytest.approx(expected)


def test_settle_caps_both_branches():
    assert deck.step_limit(50.0, 1.0) == pytest.approx(0.5)
    assert deck.step_limit(600.0, 400.0) == pytest.approx(6.0)
    assert deck.step_limit(1.0, 0.0) == pytest.approx(deck.STEP_FLOOR_PS)


def test_count_moves_the_switch_over():
    assert deck.step_limit(10000.0, 15.3, steps=40) == pytest.approx(0.75)
    assert deck.step_limit(10000.0, 30.4, steps=40) == pytest.approx(0.76)


def test_point_without_a_planned_step_keeps_the_ceiling_rule():
    point = {"id": 0, "slew": 5.0, "load": 1.0, "settle": 100.0}
    ramp = deck.Ramp(5.0, "rise", deck.Thresholds(), 0.7)
    assert deck.transient(point, ramp).split()[-1] == deck.seconds(6.25 / 20)
    assert deck.transient(dict(point, step=2.5), ramp).split()[-1] == deck.seconds(2.5)


# ONE STEP FOR A POINT

def nand3_plan():
    return config.cell_plan(config.load(), "NAND3xp33_ASAP7_75t_R")


def planned_spec():
    """The NAND3xp33 deck of A falling with B=C=1, planned on the cell list's grid, with a state."""
    arc = type("Arc", (), {"output": "Y", "pin": "A", "states": [({"B": 1, "C": 1}, "negative_unate")]})
    specs = planning.timing_specs(nand3_plan(), CELL, "tt", NETLIST, THRESHOLDS, [arc])
    spec = next(spec for spec in specs if spec["edge"] == "fall")
    record = {"vector": "111", "listed": {"N_7_1": "threshold"}, "listed_nodes": ["xdut.n_7_1"], "error": None,
              "voltages": {"xdut.n_7_1": 0.61, "xdut.n_8_1": 0.0},
              "alternate": {"start": "low", "distance_v": 0.0001, "voltages": {"xdut.n_7_1": 0.6101,
                                                                                 "xdut.n_8_1": 0.0}}}
    found = {"111": record}
    return states.attach(spec, found), found


def tran_of(text, point):
    """The tran line of one point: the one after the alter lines of its input."""
    lines = text.splitlines()
    echo = next(k for k, line in enumerate(lines) if line.startswith(f'echo "poplin {point} '))
    return next(line for line in reversed(lines[:echo]) if line.startswith("tran "))


def test_point_55_has_one_tran_line_in_the_deck_its_proof_and_the_studies():
    spec, found = planned_spec()
    last = spec["points"][-1]
    assert last["id"] == 55 and last["load"] == 46.08 and last["slew"] == 320.0
    assert last["step"] > deck.STEP_CEILING_PS

    line = tran_of(deck.render(spec, NETLIST, MODEL), 55)
    proof = states.proof_spec(spec, found)
    assert [point["id"] for point in proof["points"]] == [0, 55]
    assert tran_of(deck.render(proof, NETLIST, MODEL), 55) == line

    settings_spec = dict(spec, points=settings.chosen_points(spec))
    assert tran_of(deck.render(settings_spec, NETLIST, MODEL), 55) == line
    plan = nand3_plan()
    study_spec = step.ruled(dict(spec, points=step.subset(spec, plan)), plan, f"transition{deck.TRANSITION_STEPS}")
    assert tran_of(deck.render(study_spec, NETLIST, MODEL), 55) == line

    # A retry grows the window and nothing else.
    retry = runner.grown(spec, [last], 1)
    grown = tran_of(deck.render(retry, NETLIST, MODEL), 55).split()
    words = line.split()
    assert grown[:2] == words[:2] and grown[3:] == words[3:]
    ramp = deck.Ramp(320.0, "fall", deck.Thresholds(**THRESHOLDS), 0.7)
    assert float(grown[2]) == pytest.approx((ramp.end + last["settle"] * runner.GROWTH) * 1e-12)


def test_step_is_the_rule_of_the_point_itself():
    spec, _ = planned_spec()
    plan = nand3_plan()
    for point in spec["points"]:
        assert point["step"] == deck.step_limit(point["settle"], plan.transition_ps_per_ff * point["load"])
    small = [point["step"] for point in spec["points"] if point["load"] == 0.36]
    assert max(small) <= deck.STEP_CEILING_PS


def test_planned_step_must_be_positive():
    from poplin.spice import spec as deck_spec
    spec, _ = planned_spec()
    spec["points"][3]["step"] = 0
    with pytest.raises(deck_spec.SpecError, match="point 3 has step 0"):
        deck.render(spec, NETLIST, MODEL)


# STUDY

def test_subset_brackets_every_switch_over():
    plan = nand3_plan()
    loads = step.subset_loads(plan)
    assert loads[-1] == max(plan.loads)
    for steps in (10, 20, 40):
        past = [load for load in plan.loads if load > step.switch_load(plan, steps)][0]
        assert past in loads
    assert any(load <= step.switch_load(plan, step.SWITCH_RULE) for load in loads)


def run(rule, values, cpu=1.0, error=None):
    return {"rule": rule, "cell": "X", "corner": "ff", "deck": "timing_y", "error": error, "cpu_s": cpu,
            "points": {"0": {"slew": 5.0, "load": 1.0, "step": 1.0}},
            "values": {"0": {"delay_Y": values[0] * 1e-12, "transition_Y": values[1] * 1e-12}} if values else {},
            "growths": {"0": 0} if values else {}, "steps": {"0": 100}}


def runs(transition10, transition20, transition40):
    return [run("fine", (50.0, 40.0), cpu=10.0), run("ceiling", (50.0, 40.0), cpu=4.0),
            run("transition10", transition10, cpu=1.0), run("transition20", transition20, cpu=2.0),
            run("transition40", transition40, cpu=3.0)]


def test_study_adopts_the_cheapest_rule_within_the_bound():
    # 0.2 % of 40 ps is 0.08 ps, below 0.1 ps, so the bound on the transition is 0.1 ps.
    rows = step.summary_rows(runs((50.0, 40.11), (50.0, 40.09), (50.0, 40.0)))
    assert step.adopted(rows) == "transition20"
    rows = step.summary_rows(runs((50.0, 40.09), (50.0, 40.11), (50.0, 40.0)))
    assert step.adopted(rows) == "transition10"


def test_study_takes_the_worse_measure_in_either_order():
    delay_worse = step.shares(run("x", (50.3, 40.05)), run("fine", (50.0, 40.0)))["0"]
    transition_worse = step.shares(run("x", (50.05, 40.3)), run("fine", (50.0, 40.0)))["0"]
    assert delay_worse[1] == "delay_Y" and delay_worse[0] == pytest.approx(3.0)
    assert transition_worse[1] == "transition_Y" and transition_worse[0] == pytest.approx(3.0)


def test_study_adopts_nothing_when_a_run_fails(tmp_path, monkeypatch, capsys):
    found = runs((50.0, 40.0), (50.0, 40.0), (50.0, 40.0))
    found[2] = run("transition10", None, error="deck timing_y failed in ngspice")
    found[3] = run("transition20", None, error="deck timing_y failed in ngspice")
    found[4]["values"]["0"]["transition_Y"] = 41e-12
    monkeypatch.setattr(step, "OUT", tmp_path)
    assert step.report(found) == 1
    text = capsys.readouterr().out
    assert "Adopted by the rule: none" in text
    assert "MISS run ff/X: timing_y transition10: deck timing_y failed" in text


def test_steps_are_counted_after_every_tran():
    text = 'tran 1e-13 1e-10 0 1e-12\nmeas tran d0 x\necho "poplin 0 delay $&d0"\ndestroy all\n' \
           'tran 1e-13 2e-10 0 1e-12\necho "poplin 1 delay $&d1"'
    counted = step.step_echoes(step.counted(text))
    assert re.findall(r"let steps\d = length\(time\)", counted) == ["let steps0 = length(time)",
                                                                     "let steps1 = length(time)"]
    assert 'echo "poplin 0 steps $&steps0"' in counted and 'echo "poplin 1 steps $&steps1"' in counted


# INPUT EDGE

def test_planned_deck_writes_its_edge_in_pieces_on_one_line():
    spec, _ = planned_spec()
    text = deck.render(spec, NETLIST, MODEL)
    alters = [line for line in text.splitlines() if line.startswith("alter @va[pwl]")]
    assert len(alters) == 56
    for line, point in zip(alters, spec["points"]):
        words = [float(word) for word in line.split("= [")[1].split("]")[0].split()]
        pairs = list(zip(words[0::2], words[1::2]))
        ramp = deck.Ramp(point["slew"], "fall", deck.Thresholds(**THRESHOLDS), 0.7)
        edge = [pair for pair in pairs if ramp.start * 1e-12 <= pair[0] <= ramp.end * 1e-12 * 1.000001]
        assert len(edge) == deck.EDGE_SEGMENTS + 1
        for time, volts in edge:
            share = (time * 1e12 - ramp.start) / ramp.full
            assert volts == pytest.approx(0.7 * (1 - share), abs=1e-5)


def test_deck_without_planned_steps_keeps_its_edge_whole():
    spec, _ = planned_spec()
    plain = dict(spec, points=[{key: value for key, value in point.items() if key != "step"}
                               for point in spec["points"]])
    text = deck.render(plain, NETLIST, MODEL)
    assert "alter @va[pwl] = [ 0 0.7 1e-11 0.7 1.625e-11 0 1 0 ]" in text


def test_deck_that_mixes_planned_and_unplanned_points_fails():
    spec, _ = planned_spec()
    del spec["points"][4]["step"]
    with pytest.raises(ValueError, match="some points have a planned step"):
        deck.render(spec, NETLIST, MODEL)
