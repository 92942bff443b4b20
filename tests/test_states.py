import pytest

from poplin.char import nodes, plan as planning, states
from poplin.char.nodes import NodeError
from poplin.char.states import StateError
from poplin.kit import asap7
from poplin.spice import deck

from test_deck import CELL, MODEL, NETLIST, make_spec

# A two-input NAND written for these tests: the stack node m sits between the A and B devices,
# and a PM_ network joins m to its second name N_M0_S.
NAND2 = """
.subckt PM_NAND2%M vss 2 3 1
c1 4 vss 0.0007f
r1 2 4 0.2
r2 3 4 0.2
r3 4 1 0.1
.ends

.subckt NAND2 VSS VDD A B Y
N0 Y A N_M0_S VSS nmos_rvt L=2e-08 nfin=3
N1 N_M1_D B VSS VSS nmos_rvt L=2e-08 nfin=3
N2 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
N3 Y B VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_NAND2%M vss N_M0_S N_M1_D N_M_1 PM_NAND2%M
cc_1 N_M_1 A 0.01f
.ends
"""


def nand2():
    return nodes.read_circuit(NAND2, "NAND2")


# NETS

def test_resistor_network_joins_names():
    circuit = nand2()
    assert circuit.nets["N_M0_S"] == circuit.nets["N_M1_D"] == circuit.nets["N_M_1"] == "N_M_1"
    assert circuit.nodes["N_M_1"] == ["xdut.n_m0_s", "xdut.n_m1_d", "xdut.n_m_1", "xdut.x_pm_nand2%m.4"]
    assert circuit.nodes["Y"] == ["y"]
    assert circuit.nets["VSS"] == "VSS" and "vss" in circuit.nodes["VSS"]


def test_unknown_model_and_subcircuit_fail():
    with pytest.raises(NodeError, match="neither nmos nor pmos"):
        nodes.read_circuit(NAND2.replace("pmos_rvt L=2e-08 nfin=2\nN3", "res L=2e-08 nfin=2\nN3"), "NAND2")
    with pytest.raises(NodeError, match="unknown subcircuit"):
        nodes.read_circuit(NAND2.replace("N_M_1 PM_NAND2%M", "N_M_1 PM_OTHER"), "NAND2")
    with pytest.raises(NodeError, match="not in the netlist"):
        nodes.read_circuit(NAND2, "NAND3")


# SWITCH-LEVEL PASS

@pytest.mark.parametrize("vector, listed", [
    ([0, 0], {"N_M_1": "floating"}),
    ([0, 1], {}),
    ([1, 0], {"N_M_1": "threshold"}),
    ([1, 1], {}),
])
def test_listed_nets_of_nand2(vector, listed):
    known, found = nodes.levels(nand2(), ["A", "B"], vector)
    assert found == listed
    assert known["Y"] == int(vector != [1, 1])


def test_fight_and_bad_vector_fail():
    shorted = NAND2.replace("N3 Y B VDD VDD pmos_rvt", "N3 Y B VDD VDD pmos_rvt L=2e-08 nfin=2\nN4 Y A VSS VSS nmos_rvt")
    with pytest.raises(NodeError, match="pulled both ways"):
        nodes.levels(nodes.read_circuit(shorted, "NAND2"), ["A", "B"], [1, 0])
    with pytest.raises(NodeError, match="does not match"):
        nodes.levels(nand2(), ["A", "B"], [1])
    with pytest.raises(NodeError, match="not 0 or 1"):
        nodes.levels(nand2(), ["A", "B"], [1, 2])


def kit_circuit(name, floor=asap7.RESISTOR_FLOOR_OHM):
    view = asap7.load_cell(name, floor=floor)
    return view, nodes.read_circuit(view.netlist, view.name)


def test_nand3_floating_and_threshold_nodes():
    view, circuit = kit_circuit("NAND3xp33_ASAP7_75t_R")
    _, listed = nodes.levels(circuit, view.inputs, [1, 0, 0])
    assert listed == {"N_7_1": "threshold", "N_8_1": "floating"}
    _, listed = nodes.levels(circuit, view.inputs, [1, 0, 1])
    assert listed == {"N_7_1": "threshold"}


def test_bufx8_has_no_listed_node():
    view, circuit = kit_circuit("BUFx8_ASAP7_75t_R")
    for vector in ([0], [1]):
        assert nodes.levels(circuit, view.inputs, vector)[1] == {}


def test_fax1_state_000_has_four_floating_nodes():
    view, circuit = kit_circuit("FAx1_ASAP7_75t_R")
    known, listed = nodes.levels(circuit, view.inputs, [0, 0, 0])
    assert sorted(net for net, kind in listed.items() if kind == "floating") == ["N_12_1", "N_13_1", "N_14_1",
                                                                                  "N_7_1"]
    assert listed["N_10_1"] == "threshold"
    assert known["CON"] == 1 and known["SN"] == 1


# REFERENCE
# A cell written for these tests: a NAND2 on A and B beside a NOR2 on C and D. With A=B=0 the NAND's
# stack node floats between off NMOS devices, and with C=D=1 the NOR's between off PMOS devices.
BOTH = """
.subckt BOTH VSS VDD A B C D Y Z
N0 Y A NS VSS nmos_rvt L=2e-08 nfin=3
N1 NS B VSS VSS nmos_rvt L=2e-08 nfin=3
N2 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
N3 Y B VDD VDD pmos_rvt L=2e-08 nfin=2
N4 PS C VDD VDD pmos_rvt L=2e-08 nfin=2
N5 Z D PS VDD pmos_rvt L=2e-08 nfin=2
N6 Z C VSS VSS nmos_rvt L=2e-08 nfin=3
N7 Z D VSS VSS nmos_rvt L=2e-08 nfin=3
.ends
"""


def both():
    return nodes.read_circuit(BOTH, "BOTH")


@pytest.mark.parametrize("vector, side", [([0, 0, 0, 0], "ground"), ([1, 1, 1, 1], "vdd"), ([1, 1, 0, 0], "ground"),
                                          ([1, 0, 0, 0], "ground")])
def test_reference_follows_the_floating_nets(vector, side):
    circuit = both()
    _, listed = nodes.levels(circuit, ["A", "B", "C", "D"], vector)
    assert states.reference_side(circuit, listed) == side


def test_floating_nets_on_both_sides_fail_by_name():
    circuit = both()
    _, listed = nodes.levels(circuit, ["A", "B", "C", "D"], [0, 0, 1, 1])
    assert listed == {"NS": "floating", "PS": "floating"}
    with pytest.raises(StateError, match=r"NS \(NMOS\), PS \(PMOS\)"):
        states.reference_side(circuit, listed)
    record = states.vector_state({"name": "BOTH", "inputs": ["A", "B", "C", "D"], "outputs": ["Y", "Z"],
                                  "ports": circuit.ports}, circuit, "tt", "both.sp", 0.36, [0, 0, 1, 1],
                                 "unused", None)
    assert record["solves"] == 0 and record["voltages"] == {}
    assert record["error"].startswith("BOTH at tt, vector 0011: floating nets on both sides")
    assert states.failures({"0011": record}) == [f"vector 0011: {record['error']}"]


def test_net_that_both_kinds_reach_fails_by_name():
    gate = BOTH.replace("N5 Z D PS VDD pmos_rvt", "N5 NS D PS VDD pmos_rvt")
    circuit = nodes.read_circuit(gate, "BOTH")
    _, listed = nodes.levels(circuit, ["A", "B", "C", "D"], [0, 0, 1, 0])
    assert listed.get("NS") == "floating"
    with pytest.raises(StateError, match=r"NS \(both\)"):
        states.reference_side(circuit, listed)


def test_reference_at_vdd_moves_every_source_and_node_set():
    spec = states.state_spec(CELL, "tt", NETLIST, 0.36, [1, 0, 1], "free", {"xdut.n_7_1": 0.65}, reference="vdd")
    text = deck.render(spec, NETLIST, MODEL)
    assert "vvdd vdd 0 0\n" in text and "vvss vss 0 -0.7\n" in text
    assert "va a 0 0\n" in text and "vb b 0 -0.7\n" in text
    assert ".nodeset v(xdut.n_7_1)=-0.05" in text
    ground = deck.render(states.state_spec(CELL, "tt", NETLIST, 0.36, [1, 0, 1], "free", {"xdut.n_7_1": 0.65}),
                         NETLIST, MODEL)
    assert "vvdd vdd 0 0.7\n" in ground and "vvss vss 0 0\n" in ground and ".nodeset v(xdut.n_7_1)=0.65" in ground


def test_only_an_operating_point_takes_the_reference_at_vdd():
    with pytest.raises(ValueError, match="only an operating point"):
        deck.render(make_spec("timing", outputs={"Y": "fall"}, reference="vdd"), NETLIST, MODEL)
    with pytest.raises(ValueError, match="unknown reference 'vss'"):
        deck.render(dict(states.state_spec(CELL, "tt", NETLIST, 0.36, [1, 0, 1], "free", {}), reference="vss"),
                    NETLIST, MODEL)


def test_voltages_read_back_to_ground():
    log = LOG.replace("= 2.6e-02", "= -6.74e-01").replace("vdd = 7e-01", "vdd = 0").replace("vss = 0", "vss = -7e-01")
    voltages = states.read_voltages(log, nand2(), shift=-0.7)
    assert voltages["xdut.n_m_1"] == pytest.approx(0.026)
    assert voltages["vdd"] == pytest.approx(0.7) and voltages["vss"] == pytest.approx(0.0)


# STARTS AND PROOF

def test_starts_cover_both_rails_and_each_net_alone():
    assert states.starts({}) == [("free", {})]
    assert states.starts({"M": "floating"}) == [("free", {}), ("low", {"M": 0}), ("high", {"M": 1})]
    labels = [label for label, _ in states.starts({"M": "floating", "N": "threshold"})]
    assert labels == ["free", "low", "high", "M_high", "M_low", "N_high", "N_low"]
    assert dict(states.starts({"M": "floating", "N": "threshold"}))["M_high"] == {"M": 1, "N": 0}


@pytest.mark.parametrize("first, second", [(0.0104, 0.0100), (0.0100, 0.0104)])
def test_spread_takes_the_widest_node_in_either_order(first, second):
    solutions = [{"xdut.m": first, "xdut.n": 0.5}, {"xdut.m": second, "xdut.n": 0.5001}]
    gap, node = states.spread(solutions)
    assert node == "xdut.m" and gap == pytest.approx(0.0004)
    solutions = [{"xdut.m": 0.3, "xdut.n": first}, {"xdut.m": 0.3001, "xdut.n": second}]
    assert states.spread(solutions)[1] == "xdut.n"


@pytest.mark.parametrize("first, second", [(0.0101, 0.0104), (0.0104, 0.0101)])
def test_farthest_solution_in_either_order(first, second):
    saved = {"xdut.m": 0.0100, "xdut.n": 0.5}
    index, distance = states.farthest(saved, [{"xdut.m": first, "xdut.n": 0.5}, {"xdut.m": second, "xdut.n": 0.5}])
    assert index == [first, second].index(0.0104) and distance == pytest.approx(0.0004)


def test_failed_search_is_a_failed_row():
    records = {"100": {"vector": "100", "error": "deck state_100_low failed in ngspice"},
               "101": {"vector": "101", "error": None}}
    assert states.failures(records) == ["vector 100: deck state_100_low failed in ngspice"]


# PRINTED OPERATING POINT

LOG = """Circuit: * state
xdut.n_m0_s = 2.6e-02
xdut.n_m1_d = 2.6e-02
xdut.n_m_1 = 2.6e-02
xdut.x_pm_nand2%m.4 = 2.6e-02
n.xdut.n0#di = 1e-05
va#branch = 1e-12
a = 7e-01
b = 0
vdd = 7e-01
vss = 0
y = 7e-01
poplin 0 solved 1
"""


def test_read_voltages_takes_every_node():
    voltages = states.read_voltages(LOG, nand2())
    assert voltages["xdut.n_m_1"] == pytest.approx(0.026)
    assert "va#branch" not in voltages and "n.xdut.n0#di" not in voltages


@pytest.mark.parametrize("log, message", [
    (LOG.replace("xdut.n_m1_d = 2.6e-02\n", ""), "no voltage printed for xdut.n_m1_d"),
    (LOG.replace("xdut.n_m_1 = 2.6e-02", "xdut.n_m_1 = nan?x"), "unparsed node voltage"),
    (LOG.replace("poplin 0 solved 1\n", ""), "no end line"),
    (LOG + "Transient op started\n", "transient operating point"),
], ids=["missing", "garbled", "no_end", "transient_op"])
def test_read_voltages_refuses(log, message):
    with pytest.raises(StateError, match=message):
        states.read_voltages(log, nand2())


def test_missing_states_file_fails(tmp_path):
    with pytest.raises(StateError, match="is missing"):
        states.read_states(tmp_path / "states.json")
    (tmp_path / "states.json").write_text("{")
    with pytest.raises(StateError, match="does not read"):
        states.read_states(tmp_path / "states.json")


# DECK STATES

RECORD = {"vector": "011", "listed": {"M": "floating"}, "listed_nodes": ["xdut.m", "xdut.x_pm%m.1"],
          "error": None, "voltages": {"a": 0.0, "xdut.m": 0.026, "xdut.x_pm%m.1": 0.0261, "xdut.n_y": 0.7},
          "alternate": {"start": "high", "distance_v": 0.0002,
                        "voltages": {"a": 0.0, "xdut.m": 0.0262, "xdut.x_pm%m.1": 0.0262, "xdut.n_y": 0.7}}}
BARE = {"vector": "111", "listed": {}, "listed_nodes": [], "error": None,
        "voltages": {"a": 0.7, "xdut.n_y": 0.0}, "alternate": None}


def test_deck_state_holds_listed_nodes_and_starts_the_rest():
    state = states.deck_state(RECORD)
    assert state == {"vector": "011", "held": {"xdut.m": 0.026, "xdut.x_pm%m.1": 0.0261},
                     "start": {"xdut.n_y": 0.7}}
    assert states.deck_state(RECORD, alternate=True)["held"] == {"xdut.m": 0.0262, "xdut.x_pm%m.1": 0.0262}
    with pytest.raises(StateError, match="no static state"):
        states.deck_state(dict(RECORD, error="op failed"))
    with pytest.raises(StateError, match="no alternate solution"):
        states.deck_state(BARE, alternate=True)


@pytest.mark.parametrize("edge, vector", [("rise", "011"), ("fall", "111")])
def test_deck_takes_the_vector_before_its_edge(edge, vector):
    spec = make_spec("timing", edge=edge, outputs={"Y": "fall"})
    assert states.initial_vector(spec) == vector
    attached = states.attach(spec, {"011": RECORD, "111": BARE})
    assert attached["state"]["vector"] == vector
    with pytest.raises(StateError, match="no static state for vector"):
        states.attach(spec, {})


def test_state_lines_in_rendered_deck():
    spec = dict(make_spec("timing", outputs={"Y": "fall"}), state=states.deck_state(RECORD))
    lines = deck.render(spec, NETLIST, MODEL).splitlines()
    assert ".ic v(xdut.m)=0.026" in lines and ".ic v(xdut.x_pm%m.1)=0.0261" in lines
    assert ".nodeset v(xdut.n_y)=0.7" in lines
    assert lines.index(".ic v(xdut.m)=0.026") < lines.index(".control")
    plain = deck.render(make_spec("timing", outputs={"Y": "fall"}), NETLIST, MODEL)
    assert ".ic" not in plain and ".nodeset" not in plain


# PROOF

def test_proof_run_takes_first_and_last_point_from_the_alternate():
    spec = make_spec("timing", outputs={"Y": "fall"})
    proof = states.proof_spec(spec, {"011": RECORD})
    assert proof["name"] == "proof_" + spec["name"]
    assert proof["points"] == [spec["points"][0], spec["points"][-1]]
    assert proof["state"]["held"]["xdut.m"] == 0.0262
    assert states.proof_spec(make_spec("timing", edge="fall", outputs={"Y": "rise"}), {"111": BARE}) is None


def timing_points(spec, first, last):
    ids = [spec["points"][0]["id"], spec["points"][-1]["id"]]
    return {ids[0]: {"delay_Y": first[0], "transition_Y": first[1]}, ids[1]: {"delay_Y": last[0], "transition_Y": last[1]}}


def test_proof_share_just_past_a_tenth_fails():
    spec = make_spec("timing", outputs={"Y": "fall"})
    # Both figures are small, so the bound is the 0.1 ps floor and a tenth of it is 0.01 ps.
    deck_points = timing_points(spec, (10e-12, 12e-12), (20e-12, 24e-12))
    inside = timing_points(spec, (10.0099e-12, 12e-12), (20e-12, 24e-12))
    outside = timing_points(spec, (10.0101e-12, 12e-12), (20e-12, 24e-12))
    assert states.proof_failures({"deck": states.proof_moves(spec, deck_points, inside)}) == []
    failed = states.proof_failures({"deck": states.proof_moves(spec, deck_points, outside)})
    assert len(failed) == 1 and "delay_Y at point 0" in failed[0] and "0.10 of the bound" in failed[0]


@pytest.mark.parametrize("first, last", [(0.03e-12, 0.05e-12), (0.05e-12, 0.03e-12)])
def test_proof_takes_the_largest_move_in_either_order(first, last):
    spec = make_spec("timing", outputs={"Y": "fall"})
    deck_points = timing_points(spec, (10e-12, 12e-12), (20e-12, 24e-12))
    proof = timing_points(spec, (10e-12 + first, 12e-12), (20e-12, 24e-12 + last))
    worst = states.proof_moves(spec, deck_points, proof)[0]
    assert worst[1] == ("delay_Y" if first > last else "transition_Y")
    assert worst[5] == pytest.approx(0.5)


def test_proof_with_a_missing_figure_fails():
    spec = make_spec("timing", outputs={"Y": "fall"})
    deck_points = timing_points(spec, (10e-12, 12e-12), (20e-12, 24e-12))
    proof = timing_points(spec, (10e-12, 12e-12), (20e-12, 24e-12))
    del proof[spec["points"][-1]["id"]]
    with pytest.raises(StateError, match="lacks point"):
        states.proof_moves(spec, deck_points, proof)
    proof = timing_points(spec, (10e-12, None), (20e-12, 24e-12))
    with pytest.raises(StateError, match="is missing"):
        states.proof_moves(spec, deck_points, proof)


# AGAINST NGSPICE

def test_nand3_stack_node_state_at_tt(tmp_path):
    """DR19 put the floating stack node of state 100 at 26.42 mV, solved from a node set at either
    rail with abstol 1e-15; the proof here runs from both rails with the project's own search."""
    view, circuit = kit_circuit("NAND3xp33_ASAP7_75t_R")
    netlist = tmp_path / "nand3.sp"
    netlist.write_text(view.netlist)
    record = states.vector_state(planning.cell_dict(view), circuit, "tt", str(netlist), 0.36, [1, 0, 0],
                                 tmp_path, None)
    assert record["error"] is None and record["solves"] == 7
    assert record["voltages"]["xdut.n_8_1"] == pytest.approx(0.02642, abs=0.0001)
    assert record["alternate"]["distance_v"] < 0.001


def test_deck_holds_the_saved_state_up_to_its_edge(tmp_path):
    """A second simulation: a timing deck started from the state of vector 101 keeps the node behind
    the threshold drop at its saved voltage, 1 ps in and 1 ps before the edge at 10 ps."""
    from poplin.spice import runner
    view, circuit = kit_circuit("NAND3xp33_ASAP7_75t_R")
    netlist = tmp_path / "nand3.sp"
    netlist.write_text(view.netlist)
    cell = planning.cell_dict(view)
    record = states.vector_state(cell, circuit, "tt", str(netlist), 0.36, [1, 0, 1], tmp_path, None)
    spec = dict(make_spec("timing", outputs={"Y": "fall"}), cell=cell, pin="B", side={"A": 1, "C": 1},
                netlist=str(netlist), points=[{"id": 0, "slew": 20.0, "load": 0.36, "settle": 60.0}])
    spec = states.attach(spec, {"101": record})
    text = deck.render(spec, str(netlist), str(asap7.model_card("tt")))
    probe = ("meas tran early find v(xdut.n_7_1) at=1e-12\nmeas tran late find v(xdut.n_7_1) at=9e-12\n"
             'echo "poplin 9 early $&early late $&late"\ndestroy all')
    text = text.replace("destroy all", probe, 1)
    found = runner.run_ngspice(text, tmp_path / "run", "held")[9]
    saved = record["voltages"]["xdut.n_7_1"]
    assert 0.6 < saved < 0.7
    assert found["early"] == pytest.approx(saved, abs=1e-5)
    assert found["late"] == pytest.approx(saved, abs=1e-5)


# STUDY REPORT

def study_rows(first_share, second_share):
    from poplin.study import states as study

    def deck_row(name, share):
        move = ("55", "delay_Y", share * 0.9, 0.2, 0.9, share)
        return {"cell": "NAND3xp33_ASAP7_75t_R", "corner": "tt", "deck": name, "kind": "timing",
                "vector": "100", "listed": ["N_8_1"], "moves": [move], "proof": [move], "problems": [],
                "cpu_s": 1.0}

    state = {"cell": "NAND3xp33_ASAP7_75t_R", "corner": "tt", "vector": "100", "listed": {"N_8_1": "floating"},
             "solves": 3, "refined": 3, "spread_v": 0.0001, "worst_node": "xdut.n_8_1", "error": None,
             "alternate": "high", "distance_v": 0.0001}
    return study, [state], [deck_row("first", first_share), deck_row("second", second_share)]


@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_study_ranks_and_misses_the_larger_proof_share(first, second, tmp_path, monkeypatch, capsys):
    study, state_rows, deck_rows = study_rows(first, second)
    monkeypatch.setattr(study, "OUT", tmp_path)
    assert study.report(state_rows, deck_rows, {("NAND3xp33_ASAP7_75t_R", "tt"): 1.0}) == 1
    text = capsys.readouterr().out
    worse = "first" if first > second else "second"
    assert f"MISS proof tt/NAND3xp33_ASAP7_75t_R/{worse}" in text
    assert text.count("MISS proof") == 1
    assert f"0.200 ({worse})" in text


def test_study_counts_a_failed_run_and_a_failed_state(tmp_path, monkeypatch, capsys):
    study, state_rows, deck_rows = study_rows(0.01, 0.02)
    monkeypatch.setattr(study, "OUT", tmp_path)
    assert study.report(state_rows, deck_rows, {}) == 0
    deck_rows[0].update(moves=None, problems=["today: deck timing_x failed in ngspice"])
    assert study.report(state_rows, deck_rows, {}) == 0
    assert "today's search fails on tt/NAND3xp33_ASAP7_75t_R/first" in capsys.readouterr().out
    deck_rows[0].update(proof=None, problems=["alternate: deck timing_x failed in ngspice"])
    assert study.report(state_rows, deck_rows, {}) == 1
    assert "MISS run tt/NAND3xp33_ASAP7_75t_R/first" in capsys.readouterr().out
    state_rows[0]["error"] = "deck state_100_low failed in ngspice"
    study.report(state_rows, deck_rows[1:], {})
    assert "MISS state tt/NAND3xp33_ASAP7_75t_R/100" in capsys.readouterr().out


def test_study_fails_a_proof_run_that_crawls_to_its_point_limit(tmp_path, monkeypatch, capsys):
    study, state_rows, deck_rows = study_rows(0.01, 0.02)
    monkeypatch.setattr(study, "OUT", tmp_path)
    deck_rows[1].update(proof=None, problems=["alternate: FAx1_ASAP7_75t_R at ss: deck proof_second failed in "
                                              "ngspice (exit 0): tran simulation interrupted"])
    assert study.report(state_rows, deck_rows, {}) == 1
    text = capsys.readouterr().out
    assert "MISS run tt/NAND3xp33_ASAP7_75t_R/second" in text and "interrupted" in text
    assert "1 of 2 deck states proven" in text


@pytest.mark.parametrize("name, vector, chosen, pin, edge, side", [
    ("NAND3xp33_ASAP7_75t_R", [0, 0, 0], "ground", "A", "rise", {"B": 0, "C": 0}),
    ("FAx1_ASAP7_75t_R", [0, 0, 0], "ground", "A", "rise", {"B": 0, "CI": 0}),
    ("FAx1_ASAP7_75t_R", [1, 1, 1], "vdd", "A", "fall", {"B": 1, "CI": 1}),
])
def test_reference_choice_at_ff_is_proven(tmp_path, name, vector, chosen, pin, edge, side):
    """Solved with both references, the chosen one gives the narrower spread over the starts, and a
    capacitance deck of the state moves by at most a tenth of the bound from its alternate solution,
    at the first and last slew of the grid."""
    from poplin import config
    from poplin.spice import runner
    view, circuit = kit_circuit(name)
    netlist = tmp_path / "cell.sp"
    netlist.write_text(view.netlist)
    cell = planning.cell_dict(view)
    plan = config.cell_plan(config.load(), name)
    _, listed = nodes.levels(circuit, cell["inputs"], vector)
    assert states.reference_side(circuit, listed) == chosen
    records = {reference: states.vector_state(cell, circuit, "ff", str(netlist), plan.loads[0], vector,
                                              tmp_path / reference, None, reference=reference)
               for reference in ("ground", "vdd")}
    other = "vdd" if chosen == "ground" else "ground"
    assert records[chosen]["error"] is None and records[chosen]["reference"] == chosen
    assert records[chosen]["spread_v"] < records[other]["spread_v"]

    slews = plan.capacitance_slews
    spec = dict(make_spec("capacitance", edge=edge), name=f"cap_{pin}_{edge}", cell=cell, corner="ff",
                netlist=str(netlist), pin=pin, side=side, load=plan.loads[0],
                points=[{"id": 0, "slew": slews[0], "settle": 20.0},
                        {"id": len(slews) - 1, "slew": slews[-1], "settle": 20.0}])
    found = {states.vector_text(vector): records[chosen]}
    spec = states.attach(spec, found)
    proof = states.proof_spec(spec, found)
    wanted = ["whole", "first", "second"]
    points = runner.simulate(spec, ".", tmp_path / "deck", None, wanted, use_cache=False)
    proof_points = runner.simulate(proof, ".", tmp_path / "proof", None, wanted, use_cache=False)
    moves = states.proof_moves(spec, points, proof_points)
    assert moves[0][5] <= states.PROOF_SHARE, moves[0]


def test_fax1_vector_001_solves_at_the_adopted_tolerance(tmp_path):
    """FAx1 R at tt, vector 001: on the netlist without the resistor floor, Newton, dynamic gmin and
    source stepping all failed from one start with ngspice's 1e-12 A, and every start converges at the
    adopted tolerance. With the floor every start converges at either tolerance."""
    view, circuit = kit_circuit("FAx1_ASAP7_75t_R", floor=None)
    netlist = tmp_path / "fax1.sp"
    netlist.write_text(view.netlist)
    cell = planning.cell_dict(view)
    failed = states.vector_state(cell, circuit, "tt", str(netlist), 0.72, [0, 0, 1], tmp_path / "old", None,
                                 options="abstol=1e-12")
    assert failed["error"] is not None
    floored = tmp_path / "floored.sp"
    floored.write_text(kit_circuit("FAx1_ASAP7_75t_R")[0].netlist)
    for path, options in ((netlist, ""), (floored, ""), (floored, "abstol=1e-12")):
        record = states.vector_state(cell, circuit, "tt", str(path), 0.72, [0, 0, 1], tmp_path / path.stem / options,
                                     None, options=options)
        assert record["error"] is None
        assert record["solves"] == len(states.starts(record["listed"]))
        assert record["search"]["stepped"] == 0 and 0 < record["search"]["newton"] < 100
