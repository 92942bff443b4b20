import json

import pytest

from poplin import config
from poplin.char import bound, function, plan as planning
from poplin.kit import asap7
from poplin.spice import deck, runner, settings
from poplin.study import convergence
from poplin.spice.runner import SimulationError

from test_deck import MODEL, NETLIST, make_spec

ADOPTED_LINE = "optran 1 1 1 1e-11 2e-09 0"
OPTIONS_LINE = f".options itl1=100 itl2=50 itl4=10 abstol={deck.ABSTOL}"


# SETTINGS IN EVERY DECK KIND

def control_lines(text):
    lines = text.splitlines()
    start = lines.index(".control")
    return lines[start + 1:lines.index(".endc")]


@pytest.mark.parametrize("kind, extra", [
    ("timing", {"outputs": {"Y": "fall"}}),
    ("capacitance", {"role": "switching"}),
    ("series", {}),
])
def test_recipe_in_cell_decks(kind, extra):
    text = deck.render(make_spec(kind, **extra), NETLIST, MODEL)
    assert control_lines(text)[0] == ADOPTED_LINE
    assert OPTIONS_LINE in text.splitlines()


def test_recipe_in_walk_and_op():
    cell = make_spec("timing")["cell"]
    walk = function.walk_spec(cell, "tt", NETLIST, 0.36)
    text = deck.render(walk, NETLIST, MODEL)
    assert control_lines(text)[0] == ADOPTED_LINE
    # 8 vectors of 400 ps in 0.75 ps steps need 4,267 points
    assert control_lines(text)[1:4] == ["stop after 42667", "set wr_singlescale", "tran 7.5e-14 3.2e-09 0 7.5e-13"]
    op = {"kind": "op", "name": "op", "cell": cell, "corner": "tt", "netlist": NETLIST, "vector": [1, 0, 1], "load": 0.36,
          "points": [{"id": 0, "settle": 0.0}]}
    text = deck.render(op, NETLIST, MODEL)
    assert control_lines(text)[0] == ADOPTED_LINE and control_lines(text)[2] == "op"
    assert OPTIONS_LINE in text.splitlines()
    assert OPTIONS_LINE in deck.render(walk, NETLIST, MODEL).splitlines()


def test_tolerance_in_state_and_hold_decks():
    cell = make_spec("timing")["cell"]
    state = {"kind": "state", "name": "state_101_free", "cell": cell, "corner": "tt", "netlist": NETLIST,
             "vector": [1, 0, 1],
             "load": 0.36, "recipe": "none", "state": {"start": {}}, "points": [{"id": 0, "settle": 0.0}]}
    assert OPTIONS_LINE in deck.render(state, NETLIST, MODEL).splitlines()
    hold = {"kind": "hold", "name": "hold_101", "cell": cell, "corner": "tt", "netlist": NETLIST,
            "vector": [1, 0, 1], "load": 0.36,
            "nodes": ["xdut.n_7_1"], "points": [{"id": 0, "hold_ps": 1000.0}]}
    assert OPTIONS_LINE in deck.render(hold, NETLIST, MODEL).splitlines()


def test_a_later_tolerance_replaces_the_adopted_one_on_the_same_line():
    text = deck.render(make_spec("timing", outputs={"Y": "fall"}, options="abstol=1e-12 reltol=1e-4"),
                       NETLIST, MODEL)
    assert ".options itl1=100 itl2=50 itl4=10 abstol=1e-12 reltol=1e-4" in text.splitlines()


def test_ngspice_takes_the_tolerance_of_the_options_line(tmp_path):
    # ngspice keeps the first value of a name repeated on one .options line, so the merged line
    # must hold each name once for a later value to count.
    deck_text = "\n".join(["* tolerance", f".options {deck.options_line({'options': 'abstol=3e-11'})}",
                           "r1 a 0 1k", "v1 a 0 1", ".control", "op", "option", ".endc", ".end", ""])
    (tmp_path / "t.sp").write_text(deck_text)
    import subprocess
    result = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, check=False)
    assert "abstol      (current) = 3e-11" in result.stdout + result.stderr


def test_recipe_in_fine_reference():
    text = settings.fine(deck.render(make_spec("timing", outputs={"Y": "fall"}), NETLIST, MODEL))
    assert control_lines(text)[0] == ADOPTED_LINE
    line = next(line for line in text.splitlines() if line.startswith(".options"))
    assert line.count("abstol=") == 1 and line.endswith("reltol=1e-5 abstol=1e-12 vntol=1e-8 chgtol=1e-18")


def test_recipe_in_timed_path(monkeypatch, tmp_path):
    from poplin.char import paths
    netlist = tmp_path / "netlist" / "INVx1_ASAP7_75t_R.sp"
    netlist.parent.mkdir()
    netlist.write_text(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    monkeypatch.setattr(asap7, "model_card", lambda corner: tmp_path / "card.pm")
    chain = {"top": "t", "instances": [("INVx1_ASAP7_75t_R", "u1", {"A": "a", "Y": "y"})],
             "net_load_ff": {"y": 1.0}}
    lines, _ = paths.chain_deck(chain, "tt", build=tmp_path)
    assert OPTIONS_LINE in lines


def test_point_limit_follows_the_longest_transient():
    text = "tran 1e-14 1e-10 0 1e-13\nmeas tran x\ntran 1e-14 3e-10 0 2e-13\n"
    assert deck.point_limit(text) == "\nstop after 15000"   # 10 x 300 ps / 0.2 ps
    assert deck.point_limit('op\necho "poplin 0"') == ""


def test_point_limit_interrupts_by_name(tmp_path):
    text = deck.render(make_spec("timing", outputs={"Y": "fall"}), NETLIST, MODEL)
    limited = text.replace("stop after 2000", "stop after 3")
    assert limited != text
    with pytest.raises(SimulationError, match="interrupted"):
        runner.run_ngspice(limited.replace('.include "models/7nm_TT.pm"\n', "").replace(
            f'.include "{NETLIST}"\n', ".subckt NAND3xp33_ASAP7_75t_R vss vdd a b c y\nr1 a y 1k\n.ends\n"),
            tmp_path, "limited")


def test_no_recipe_deselects_transient_op():
    text = deck.render(make_spec("timing", outputs={"Y": "fall"}, recipe="none"), NETLIST, MODEL)
    assert control_lines(text)[0] == "optran 1 1 1 0 1e-09 0"


def test_unknown_recipe_fails():
    with pytest.raises(ValueError, match="unknown recipe 'nokit'"):
        deck.render(make_spec("timing", outputs={"Y": "fall"}, recipe="nokit"), NETLIST, MODEL)


# PREROLL

def test_preroll_moves_every_input_from_its_first_vector():
    spec = make_spec("timing", outputs={"Y": "fall"},
                     preroll={"from": {"A": 1, "B": 0, "C": 1}, "hold_ps": 500.0})
    text = deck.render(spec, NETLIST, MODEL)
    sources = {line.split()[0]: line for line in text.splitlines() if line[:2] in ("va", "vb", "vc")}
    # A falls to 0 at 10 to 20 ps and rises from 520 ps; B rises to 0.7 V; C stays at 0.7 V
    assert sources["va"] == "va a 0 pwl(0 0.7 1e-11 0.7 2e-11 0 5.2e-10 0 5.45e-10 0.7 1 0.7)"
    assert sources["vb"] == "vb b 0 pwl(0 0 1e-11 0 2e-11 0.7 1 0.7)"
    assert sources["vc"] == "vc c 0 pwl(0 0.7 1e-11 0.7 2e-11 0.7 1 0.7)"
    stops = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
    assert stops == [pytest.approx(605e-12), pytest.approx(660e-12)]  # 520 + 25 + 60, 520 + 50 + 90


def test_preroll_move_takes_the_pieces_of_a_planned_edge():
    spec = make_spec("timing", outputs={"Y": "fall"},
                     preroll={"from": {"A": 1, "B": 0, "C": 1}, "hold_ps": 500.0})
    spec["points"] = [dict(point, step=27.0) for point in spec["points"]]
    text = deck.render(spec, NETLIST, MODEL)
    sources = {line.split()[0]: line for line in text.splitlines() if line[:2] in ("va", "vb", "vc")}
    # B rises from 10 to 20 ps in ten pieces of 1 ps and 0.07 V, as the edge of A does from 520 ps
    assert sources["vb"].startswith("vb b 0 pwl(0 0 1e-11 0 1.1e-11 0.07 1.2e-11 0.14 ")
    assert sources["vb"].endswith(" 1.9e-11 0.63 2e-11 0.7 1 0.7)")
    assert len(sources["vb"].split()) - 3 == 2 * (2 + 10 + 1)
    assert sources["va"].startswith("va a 0 pwl(0 0.7 1e-11 0.7 1.1e-11 0.63 ")
    assert len(sources["va"].split()) - 3 == 2 * (2 + 10 + 1 + 10 + 1)
    assert len(sources["vc"].split()) - 3 == 2 * (2 + 10 + 1)


def test_capacitance_windows_follow_the_preroll():
    spec = make_spec("capacitance", role="switching", preroll={"from": {"A": 0, "B": 1, "C": 1}, "hold_ps": 500.0})
    text = deck.render(spec, NETLIST, MODEL)
    first = [line for line in text.splitlines() if line.startswith("meas tran qwhole0")][0]
    assert "from=5.225e-10 to=5.425e-10" in first  # 520 + 2.5 to 520 + 22.5


# STUDY RULES

@pytest.mark.parametrize("value, reference, unit_bound, passed", [
    (100.19, 100.0, 0.1, True),     # inside 0.2 % of 100
    (100.21, 100.0, 0.1, False),    # just past 0.2 %
    (99.79, 100.0, 0.1, False),
    (10.09, 10.0, 0.1, True),       # inside 0.1 ps, where 0.2 % is smaller
    (10.11, 10.0, 0.1, False),
    (0.4009, 0.4, 0.001, True),     # inside 0.001 fF
    (0.4011, 0.4, 0.001, False),
    (None, 0.4, 0.001, False),
    (0.4, float("nan"), 0.001, False),
])
def test_bound(value, reference, unit_bound, passed):
    assert bound.within(value, reference, unit_bound) is passed


def test_moves_in_picoseconds_and_femtofarads():
    found = bound.moves({"kind": "timing", "outputs": {"Y": "fall"}},
                        {"0": {"delay_Y": 10.11e-12, "transition_Y": 20e-12}},
                        {"0": {"delay_Y": 10e-12, "transition_Y": 20e-12}})
    assert [(name, passed) for _, name, _, _, _, passed in found] == [("delay_Y", False), ("transition_Y", True)]
    assert found[0][2] == pytest.approx(0.11)
    # 0.8 of a 0.7 V swing: a charge of 0.56 fC is 1 fF
    shares = {"whole": 0.8, "first": 0.4, "second": 0.4}
    found = bound.moves({"kind": "capacitance"}, {"0": {"whole": 0.5611e-15, "first": 0.28e-15, "second": 0.28e-15}},
                              {"0": {"whole": 0.56e-15, "first": 0.28e-15, "second": 0.28e-15}}, shares, 0.7)
    assert found[0][2] == pytest.approx(0.001964, rel=1e-3)
    assert [passed for *_, passed in found] == [True, True, True]
    found = bound.moves({"kind": "capacitance"}, {"0": {"whole": 0.5613e-15, "first": None, "second": 0.28e-15}},
                              {"0": {"whole": 0.56e-15, "first": 0.28e-15, "second": 0.28e-15}}, shares, 0.7)
    assert [passed for *_, passed in found] == [False, False, True]


def test_nearest_converging_vector_in_both_orders():
    inputs = ["A", "B", "CI"]
    state = {"A": 0, "B": 1, "CI": 0}
    near, far = [0, 0, 0], [1, 0, 1]
    assert convergence.nearest(state, [near, far], inputs) == near
    assert convergence.nearest(state, [far, near], inputs) == near
    assert convergence.nearest(state, [], inputs) is None


def write_result(folder, name, record):
    (folder / "results").mkdir(parents=True, exist_ok=True)
    (folder / "results" / f"{name}.json").write_text(json.dumps(record))


def deck_case():
    spec = make_spec("timing", outputs={"Y": "fall"})
    return {"kind": "timing", "cell": "NAND3xp33_ASAP7_75t_R", "corner": "tt", "deck": spec["name"],
            "spec": spec, "jobs": {deck.ADOPTED: "adopted", "none": "none"}}


def test_row_without_reference_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence, "OUT", tmp_path)
    write_result(tmp_path, "adopted", {"status": "converged", "cpu_s": 1.0,
                                       "points": {"0": {"delay_Y": 1e-11, "transition_Y": 2e-11}}})
    row = convergence.compare_case(deck_case(), None, "none")
    assert not row["passed"]
    assert row["note"] == "no reference: no input vector converges without the recipe"
    row = convergence.compare_case(deck_case(), {"status": "failed", "error": "deck x failed"}, "settled")
    assert not row["passed"] and row["note"] == "reference failed: deck x failed"


def test_row_against_reference(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence, "OUT", tmp_path)
    write_result(tmp_path, "adopted", {"status": "converged", "cpu_s": 1.0,
                                       "points": {"0": {"delay_Y": 10.05e-12, "transition_Y": 20e-12}}})
    reference = {"status": "converged", "points": {"0": {"delay_Y": 10e-12, "transition_Y": 20e-12}}}
    assert convergence.compare_case(deck_case(), reference, "settled")["passed"]
    reference["points"]["0"]["delay_Y"] = 9.89e-12
    row = convergence.compare_case(deck_case(), reference, "settled")
    assert not row["passed"] and row["worst"][1] == "delay_Y"


def test_missing_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence, "OUT", tmp_path)
    with pytest.raises(convergence.StudyError, match="missing"):
        convergence.result("absent")


def test_garbled_job_fails(tmp_path):
    spec = tmp_path / "job.json"
    spec.write_text("{ not json")
    with pytest.raises(ValueError):
        convergence.run_job(spec, tmp_path / "out.json")
    assert not (tmp_path / "out.json").exists()


# NGSPICE CASES

def kit_cell(name, corner, floor=asap7.RESISTOR_FLOOR_OHM):
    data = config.load()
    cell_plan = config.cell_plan(data, name)
    view = asap7.load_cell(name, floor=floor)
    return cell_plan, planning.cell_dict(view), view.netlist


def write_netlist(tmp_path, text):
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "netlist.sp"
    path.write_text(text)
    return str(path)


def test_stalled_state_fails_by_name_without_recipe(tmp_path):
    # FAx1 R at tt with A on a ramp, B=1 and CI=0: the operating point that once hung for minutes
    # in ngspice's own transient operating point. On the netlist without the resistor floor and at
    # ngspice's own current tolerance of 1e-12 A its search runs out and fails by name; at the adopted
    # tolerance it converges without a recipe. With the floor it converges at 1e-12 A as well.
    _, cell, netlist = kit_cell("FAx1_ASAP7_75t_R", "tt", floor=None)
    spec = {"kind": "timing", "name": "timing_A_rise_B1CI0", "cell": cell, "corner": "tt",
            "netlist": write_netlist(tmp_path, netlist), "thresholds": make_spec("timing")["thresholds"],
            "outputs": {"CON": "fall", "SN": "rise"}, "pin": "A", "edge": "rise", "side": {"B": 1, "CI": 0},
            "points": [{"id": 0, "slew": 5.0, "load": 0.72, "settle": 79.5}], "recipe": "none",
            "options": "abstol=1e-12"}
    text = deck.render(spec, spec["netlist"], str(asap7.model_card("tt")))
    with pytest.raises(SimulationError) as caught:
        runner.run_ngspice(text, tmp_path / "none", spec["name"], label="FAx1_ASAP7_75t_R at tt")
    first = str(caught.value).splitlines()[0]
    assert first.startswith("FAx1_ASAP7_75t_R at tt: deck timing_A_rise_B1CI0 failed in ngspice")

    floored = write_netlist(tmp_path / "floored", kit_cell("FAx1_ASAP7_75t_R", "tt")[2])
    for name, options, path in (("adopted", "abstol=1e-12", spec["netlist"]), ("tolerance", "", spec["netlist"]),
                                ("floor", "abstol=1e-12", floored)):
        recipe = deck.ADOPTED if name == "adopted" else "none"
        text = deck.render(dict(spec, recipe=recipe, options=options), path, str(asap7.model_card("tt")))
        values = runner.run_ngspice(text, tmp_path / name, spec["name"])
        assert all(values[0][name] > 0 for name in deck.measures(spec))


@pytest.mark.parametrize("target", ["tt/NAND3xp33_ASAP7_75t_L", "ff/AOI22xp5_ASAP7_75t_R",
                                    "ff/AOI22xp5_ASAP7_75t_SL", "ff/FAx1_ASAP7_75t_R",
                                    "ff/FAx1_ASAP7_75t_SL", "ff/XOR2xp5_ASAP7_75t_SL"])
def test_failing_walks_converge_with_recipe(tmp_path, target):
    corner, name = target.split("/")
    cell_plan, cell, netlist = kit_cell(name, corner)
    spec = function.walk_spec(cell, corner, write_netlist(tmp_path, netlist), cell_plan.loads[0])
    values = runner.simulate(spec, ".", tmp_path / "walk", None, cell["outputs"], use_cache=False)
    table = function.truth_table(cell, values, asap7.CORNERS[corner].vdd)
    assert len(table[cell["outputs"][0]]) == 2 ** len(cell["inputs"])


def test_row_of_failed_recipe_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence, "OUT", tmp_path)
    reference = {"status": "converged", "points": {"0": {"delay_Y": 10e-12, "transition_Y": 20e-12}}}
    record = {"status": "failed", "error": "deck y failed in ngspice: tran simulation interrupted", "points": {}}
    row = convergence.compare_case(deck_case(), reference, "settled", record)
    assert not row["passed"] and row["note"] == "recipe failed: deck y failed in ngspice: tran simulation interrupted"


def test_spice_imports_neither_the_command_line_nor_the_characterisation():
    """The decks and the runner sit below the steps they serve: nothing in poplin/spice imports
    poplin.cli or poplin.char, at the top of a module or inside a function."""
    import ast
    from pathlib import Path
    folder = Path(deck.__file__).parent
    found = []
    for path in sorted(folder.glob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            names = []
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [node.module or ""] + [f"{node.module}.{alias.name}" for alias in node.names]
            found += [f"{path.name}: {name}" for name in names
                      if name in ("poplin.cli", "poplin.char") or name.startswith("poplin.char.")]
    assert list(folder.glob("*.py")) and found == []
