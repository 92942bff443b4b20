import pytest

from poplin.char import plan as planning, states
from poplin.kit import asap7
from poplin.spice import deck, runner
from poplin.study import holds
from poplin.study.holds import HoldError

from test_deck import MODEL, NETLIST, make_spec

NS = holds.NS


def record(vector, listed_nodes, voltages, error=None):
    return {"vector": vector, "listed": {"M": "floating"} if listed_nodes else {}, "listed_nodes": listed_nodes,
            "voltages": voltages, "error": error, "alternate": None}


def found_states():
    """Vector 11 holds node m; the others leave it at 0.1, 0.5 and 0.2 V."""
    return {"11": record("11", ["xdut.m"], {"xdut.m": 0.03, "xdut.y": 0.0}),
            "00": record("00", [], {"xdut.m": 0.1, "xdut.y": 0.7}),
            "01": record("01", [], {"xdut.m": 0.5, "xdut.y": 0.7}),
            "10": record("10", [], {"xdut.m": 0.2, "xdut.y": 0.7})}


# STARTS

@pytest.mark.parametrize("swap", [False, True])
def test_predecessor_pair_takes_the_farthest_in_either_order(swap):
    found = found_states()
    if swap:
        found["00"]["voltages"]["xdut.m"], found["01"]["voltages"]["xdut.m"] = 0.5, 0.1
    first, second, distance = holds.predecessor_pair(found, "11")
    assert (first, second) == ("00", "01") and distance == pytest.approx(0.4)


def test_predecessor_pair_skips_failed_vectors_and_needs_two():
    found = found_states()
    found["01"]["error"] = "no operating point"
    assert holds.predecessor_pair(found, "11")[:2] == ("00", "10")
    found["10"]["error"] = "no operating point"
    with pytest.raises(HoldError, match="fewer than two"):
        holds.predecessor_pair(found, "11")
    with pytest.raises(HoldError, match="no listed node"):
        holds.predecessor_pair(found_states(), "00")


def test_rail_start_holds_every_listed_node_at_the_rail():
    start = holds.rail_start(found_states(), "11", 1, 0.7)
    assert start["name"] == "high" and start["from"] is None
    assert start["state"]["held"] == {"xdut.m": 0.7} and start["state"]["start"] == {"xdut.y": 0.0}


# HOLD DECK

def hold_spec():
    spec = make_spec("timing", outputs={"Y": "fall"})
    start = holds.vector_start(spec["cell"], found_states(), "01")
    return holds.hold_spec(spec, spec["points"][-1], found_states()["11"], start, (20 * NS, 100 * NS))


def test_hold_deck_moves_from_the_start_and_reads_each_hold():
    spec = hold_spec()
    spec["vector"] = [1, 1, 1]
    spec["from"] = {"A": 0, "B": 1, "C": 1}
    text = deck.render(spec, NETLIST, MODEL)
    assert "va a 0 pwl(0 0 1e-11 0 2e-11 0.7 1 0.7)" in text
    assert "vb b 0 pwl(0 0.7 1e-11 0.7 2e-11 0.7 1 0.7)" in text
    # Vector 01 drives m, so the start sets it and holds nothing.
    assert ".nodeset v(xdut.m)=0.5" in text and ".nodeset v(xdut.y)=0.7" in text and ".ic" not in text
    assert "tran 1e-12 1.0002e-07 0 1e-11" in text and "stop after 100021" in text
    assert "meas tran h0n0 find v(xdut.m) at=2.002e-08" in text
    assert "meas tran h1n0 find v(xdut.m) at=1.0002e-07" in text
    assert 'echo "poplin 1 n0 $&h1n0"' in text
    assert "cload_y y 0 2.88e-15" in text


def test_hold_voltages_map_back_to_nodes_and_refuse_a_missing_one():
    spec = hold_spec()
    found = holds.hold_voltages(spec, {"0": {"n0": 0.11}, "1": {"n0": 0.04}})
    assert found == {20 * NS: {"xdut.m": 0.11}, 100 * NS: {"xdut.m": 0.04}}
    with pytest.raises(HoldError, match="no voltage for xdut.m after 100000 ps"):
        holds.hold_voltages(spec, {"0": {"n0": 0.11}, "1": {"n0": None}})
    with pytest.raises(HoldError, match="lacks xdut.m"):
        holds.held_state(found_states()["11"], {"xdut.other": 0.1})


# VERDICTS

def timing(delay, transition=20e-12, point="1"):
    return {"status": "converged", "error": None, "cpu_s": 0.1,
            "points": {point: {"delay_Y": delay, "transition_Y": transition}}}


def start_result(delays):
    """A start whose decks after 20, 25, 50 and 100 ns give these delays."""
    return {"hold": {"status": "converged", "error": None, "cpu_s": 0.1},
            "decks": {str(hold): timing(delay) for hold, delay in zip(holds.CHECK_HOLDS_PS, delays)},
            "voltages": {}}


def verdict(delays, static=10e-12):
    spec = make_spec("timing", outputs={"Y": "fall"})
    return holds.start_verdict(spec, spec["points"][-1], timing(static), start_result(delays))


def test_hold_still_moving_after_its_last_doubling_is_not_settled():
    # Small figures, so the bound is the 0.1 ps floor.
    assert verdict((10e-12, 10e-12, 10e-12, 10.101e-12))["verdict"] == "not settled"
    assert verdict((10e-12, 10e-12, 9.95e-12, 10.049e-12))["verdict"] == "pass"


def test_settled_hold_just_past_the_bound_is_a_miss():
    assert verdict((10e-12, 10.101e-12, 10.101e-12, 10.101e-12))["verdict"] == "miss"
    assert verdict((10.101e-12, 10e-12, 10e-12, 10e-12))["verdict"] == "miss"
    result = verdict((10.099e-12, 10.099e-12, 10.099e-12, 10.099e-12))
    assert result["verdict"] == "pass" and result["against"][str(100 * NS)][5] == pytest.approx(0.99)


def test_failed_or_missing_hold_run_fails_the_check():
    spec = make_spec("timing", outputs={"Y": "fall"})
    point = spec["points"][-1]
    failed = start_result((10e-12,) * 4)
    failed["hold"] = {"status": "failed", "error": "deck hold_11 failed in ngspice", "cpu_s": 0.1}
    with pytest.raises(HoldError, match="hold run failed"):
        holds.start_verdict(spec, point, timing(10e-12), failed)
    missing = start_result((10e-12,) * 4)
    del missing["decks"][str(50 * NS)]
    with pytest.raises(HoldError, match="no deck after a hold of 50 ns"):
        holds.start_verdict(spec, point, timing(10e-12), missing)
    broken = start_result((10e-12,) * 4)
    broken["decks"][str(20 * NS)] = {"status": "failed", "error": "crawled", "points": {}, "cpu_s": 1.0}
    with pytest.raises(HoldError, match="the run failed: crawled"):
        holds.start_verdict(spec, point, timing(10e-12), broken)
    with pytest.raises(HoldError, match="lacks point"):
        holds.start_verdict(spec, point, timing(10e-12, point="0"), start_result((10e-12,) * 4))


def test_check_that_could_not_run_is_counted_as_failed():
    lines = []
    failed = holds.check_report([{"cell": "NAND3xp33_ASAP7_75t_R", "corner": "tt", "deck": "cap_x", "kind": "",
                                  "vector": "100", "listed": [], "error": "hold run failed"}], lines)
    assert failed == 1 and any(line.startswith("FAIL tt/NAND3xp33_ASAP7_75t_R/100") for line in lines)


# HISTORY

def history(name, share):
    move = ("1", "delay_Y", share * 0.1, 0.1, 0.1, share, "from01")
    return {"cell": "NAND3xp33_ASAP7_75t_R", "corner": "tt", "deck": name, "kind": "timing", "vector": "100",
            "listed": ["N_8_1"], "pair": ["101", "110"], "problem": None, "worst": move,
            "between": move[:6], "cpu_s": 1.0}


@pytest.mark.parametrize("first, second", [(0.3, 2.5), (2.5, 0.3)])
def test_history_table_puts_the_larger_move_first(first, second):
    rows = [history("one", first), history("two", second), dict(history("three", 9.0), worst=None,
                                                                problem="vector 100 has no static state")]
    ordered = holds.history_order(rows)
    assert [row["worst"][5] for row in ordered[:2]] == [2.5, 0.3] and ordered[2]["deck"] == "three"
    lines = []
    holds.history_report(rows, lines)
    header = next(index for index, line in enumerate(lines) if line.startswith("| cell | corner | deck states"))
    table = lines[header + 2:lines.index("", header)]
    larger = "one" if first > second else "two"
    assert len(table) == 1 and "| 2.50 |" in table[0] and f"| {larger} from01 |" in table[0]
    largest = lines.index("The 15 largest")
    assert "| 2.50 |" in lines[largest + 4] and "| 0.30 |" in lines[largest + 5]
    assert any(line.startswith("no figure tt/NAND3xp33_ASAP7_75t_R/three") for line in lines)


def test_history_summary_keeps_timing_and_charge_apart():
    rows = [history("timing", 0.4), dict(history("cap", 3.0), kind="capacitance")]
    lines = []
    holds.history_report(rows, lines)
    header = next(index for index, line in enumerate(lines) if line.startswith("| cell | corner | deck states"))
    row = lines[header + 2]
    assert "| 0.40 | timing from01 |" in row and "| 3.00 | cap from01 |" in row
    timing = lines.index("The 15 largest delay and slew moves")
    assert "| timing |" in lines[timing + 4] and len(lines) == timing + 5


def test_history_row_with_a_failed_hold_has_a_problem_and_no_figure():
    spec = make_spec("timing", outputs={"Y": "fall"})
    point = spec["points"][-1]
    row = {"cell": "c", "corner": "tt", "deck": spec["name"], "kind": "timing", "vector": "11", "listed": ["M"],
           "pair": ["00", "01"], "problem": None,
           "jobs": [{"point": point["id"], "static": {"spec": spec, "point": point}, "starts": [{"start": {"name": "from00"}},
                                                                         {"start": {"name": "from01"}}]}]}
    good = start_result((10e-12,) * 4)
    good["decks"][str(holds.HISTORY_HOLD_PS)] = timing(10.05e-12)
    bad = dict(good, hold={"status": "failed", "error": "crawled", "cpu_s": 0.1})
    out = holds.history_row(row, [{"static": dict(timing(10e-12), cpu_s=0.1), "starts": [good, bad]}])
    assert out["worst"] is None and "from01 failed: crawled" in out["problem"]
    out = holds.history_row(row, [{"static": dict(timing(10e-12), cpu_s=0.1), "starts": [good, good]}])
    assert out["worst"][5] == pytest.approx(0.5) and out["worst"][6] == "from00"
    assert out["between"][5] == pytest.approx(0.0)
    lines = []
    holds.history_report([out], lines)
    assert "first grid point only tt/c" in lines


def test_two_workers_run_one_hold_in_folders_of_their_own(tmp_path, monkeypatch):
    folders = []

    def simulate(spec, root, folder, store, wanted):
        folders.append(folder)
        return {0: {"n0": 0.1}}
    monkeypatch.setattr(holds, "OUT", tmp_path)
    monkeypatch.setattr(holds, "cache", lambda: None)
    monkeypatch.setattr(runner, "simulate", simulate)
    spec = dict(make_spec("hold"), name="hold_100_from110", nodes=["xdut.n_8_1"], points=[{"id": 0, "hold_ps": 1e3}])
    for worker in (101, 102):
        monkeypatch.setattr(holds.os, "getpid", lambda worker=worker: worker)
        assert holds.run(spec, ["n0"], "history")["status"] == "converged"
    assert folders[0] != folders[1] and folders[0].parent == folders[1].parent


# AGAINST NGSPICE

def test_two_decks_agree_with_one_deck_that_holds(tmp_path, monkeypatch):
    """A second simulation of the hold: NAND3xp33 at tt, stack node state 100 entered from 110 and
    held 2 ns, then pin B rising at 20 ps into 1.44 fF. One deck that carries every node through
    the transient and two decks that carry only the listed nodes agree within a tenth of the bound."""
    monkeypatch.setattr(holds, "OUT", tmp_path)
    monkeypatch.setattr(holds, "cache", lambda: None)
    view = asap7.load_cell("NAND3xp33_ASAP7_75t_R")
    from poplin.char import nodes
    circuit = nodes.read_circuit(view.netlist, view.name)
    netlist = tmp_path / "nand3.sp"
    netlist.write_text(view.netlist)
    cell = planning.cell_dict(view)
    found = {key: states.vector_state(cell, circuit, "tt", str(netlist), 0.36, [int(b) for b in key], tmp_path, None)
             for key in ("100", "110")}
    spec = dict(make_spec("timing", outputs={"Y": "fall"}), cell=cell, pin="B", side={"A": 1, "C": 0},
                name="timing_Y_B_rise_A1C0", netlist=str(netlist),
                points=[{"id": 0, "slew": 20.0, "load": 1.44, "settle": 60.0}])
    # B rising with C low leaves Y high: the charge deck measures the same edge without a delay.
    spec = dict(spec, kind="capacitance", role="holding", load=1.44)
    point = spec["points"][0]
    start = holds.vector_start(cell, found, "110")
    job = {"study": "test", "spec": spec, "point": point, "record": found["100"], "start": start,
           "hold": holds.hold_spec(spec, point, found["100"], start, (2 * NS,))}
    monkeypatch.setattr(runner, "simulate", _uncached(runner.simulate))
    two = holds.run_start(job)
    one = holds.run_direct(dict(job, hold_ps=2 * NS))
    moved = holds.figure_moves(spec, point, one, two["decks"][str(2 * NS)])
    assert two["voltages"][str(2 * NS)]["xdut.n_8_1"] != pytest.approx(found["100"]["voltages"]["xdut.n_8_1"],
                                                                       abs=0.001)
    assert moved[0][5] <= 0.1


def _uncached(simulate):
    def run(spec, root, folder, cache, wanted, use_cache=True):
        return simulate(spec, root, folder, None, wanted, use_cache=False)
    return run


def test_hold_run_takes_the_first_rung_that_finishes(monkeypatch):
    tried = []

    def run(spec, wanted, study):
        tried.append((spec["name"], spec.get("options"), spec.get("print_step_ps")))
        failed = spec.get("options") != "method=gear"
        return {"status": "failed" if failed else "converged", "error": "crawled" if failed else None,
                "points": {}, "cpu_s": 2.0}

    monkeypatch.setattr(holds, "run", run)
    spec = hold_spec()
    record = holds.run_hold(spec, "test")
    assert tried == [(spec["name"], None, None), (spec["name"] + "_fine", None, 0.01),
                     (spec["name"] + "_gear", "method=gear", 0.01)]
    assert record["status"] == "converged" and record["method"] == "gear" and record["cpu_s"] == 6.0
    tried.clear()
    monkeypatch.setattr(holds, "HOLD_RUNGS", holds.HOLD_RUNGS[:2])
    record = holds.run_hold(spec, "test")
    assert len(tried) == 2 and record["status"] == "failed" and record["method"] == "fine"


def test_print_step_of_a_hold_run():
    spec = dict(hold_spec(), print_step_ps=0.01)
    assert "tran 1e-14 1.0002e-07 0 1e-11" in deck.render(spec, NETLIST, MODEL)


def test_cached_report_counts_a_run_missing_from_the_cache_as_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(holds, "cache", lambda: runner.Cache(tmp_path / "cache"))
    monkeypatch.setattr(holds, "CACHED_ONLY", True)
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt NAND3xp33_ASAP7_75t_R VSS VDD A B C Y\n.ends\n")
    spec = make_spec("timing", outputs={"Y": "fall"}, netlist=str(netlist))
    record = holds.run(spec, ["delay_Y", "transition_Y"], "test")
    assert record["status"] == "not run" and record["error"] == "no result in the cache"
    with pytest.raises(HoldError, match="the run was not run: no result in the cache"):
        holds.figure_moves(spec, spec["points"][0], timing(10e-12, point="0"), record)


def test_failed_start_is_a_failed_row_beside_the_others():
    spec = make_spec("timing", outputs={"Y": "fall"})
    point = spec["points"][-1]
    record = found_states()["11"]
    starts = [{"start": {"name": "from00"}}, {"start": {"name": "low"}}]
    check = {"cell": "c", "corner": "tt", "deck": spec["name"], "kind": "timing", "vector": "11", "listed": ["M"],
             "jobs": [{"static": {"spec": spec, "point": point, "record": record}, "starts": starts}]}
    good = start_result((10e-12,) * 4)
    good["voltages"] = {str(hold): {"xdut.m": 0.03} for hold in holds.CHECK_HOLDS_PS}
    bad = dict(start_result((10e-12,) * 4), hold={"status": "failed", "error": "crawled", "cpu_s": 0.1,
                                                  "method": "gear"})
    rows = holds.check_rows(check, {"jobs": [{"static": timing(10e-12), "starts": [good, bad]}]})
    assert [row["verdict"] for row in rows] == ["pass", "failed"]
    lines = []
    failed = holds.check_report([dict(check, rows=rows, cpu_s=1.0)], lines)
    assert failed == 1
    assert any(line.startswith("FAIL hold tt/c/11 from low at point 1: ") and "crawled" in line for line in lines)
    assert any(line.startswith("| from00 (None) | 1 | 0.00") and line.endswith("| pass |") for line in lines)


def test_second_simulation_takes_the_largest_move(monkeypatch):
    spec = make_spec("timing", outputs={"Y": "fall"})
    point = spec["points"][-1]

    def planned_row():
        return {"jobs": [{"point": point["id"], "static": {"spec": spec, "point": point},
                          "starts": [{"start": {"name": "from00"}}, {"start": {"name": "from01"}}]}]}

    def kept(delays):
        return [{"static": timing(10e-12), "starts": [{"decks": {str(holds.HISTORY_HOLD_PS): timing(delay)}}
                                                     for delay in delays]}]

    small, large = history("small", 0.3), history("large", 2.5)
    large["worst"] = ("1", "delay_Y", 0.25, 2.5, 0.1, 2.5, "from01")
    ran = []
    monkeypatch.setattr(holds, "run_direct", lambda job: ran.append(job["start"]["name"]) or timing(10.26e-12))
    second = holds.second_simulation([planned_row(), planned_row()], [small, large],
                                     [kept((10.03e-12, 10e-12)), kept((10e-12, 10.25e-12))])
    assert ran == ["from01"] and "large from from01 at point 1" in second["label"]
    assert second["share"] == pytest.approx(0.1) and "+0.2600 ps" in second["one_deck"]
