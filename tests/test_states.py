import pytest

from poplin.char import nodes, plan as planning, states
from poplin.char.nodes import NodeError
from poplin.char.states import StateError
from poplin.kit import asap7
from poplin.spice import deck

from test_deck import MODEL, NETLIST, make_spec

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


def kit_circuit(name):
    view = asap7.load_cell(name)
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


def test_proof_just_past_the_tolerance_fails():
    tolerance = states.VOLTAGE_TOLERANCE
    assert states.proven(tolerance * 0.999)
    assert not states.proven(tolerance * 1.001)
    records = {"100": {"vector": "100", "error": None, "proven": False, "spread_v": tolerance * 1.001,
                       "worst_node": "xdut.n_8_1"},
               "101": {"vector": "101", "error": None, "proven": True, "spread_v": tolerance * 0.999,
                       "worst_node": "xdut.n_7_1"}}
    assert states.failures(records) == [f"vector 100: solutions differ by {tolerance * 1.001e3:.3f} mV at "
                                        f"xdut.n_8_1, over the {tolerance * 1e3:g} mV tolerance"]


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
          "proven": True, "error": None,
          "voltages": {"a": 0.0, "xdut.m": 0.026, "xdut.x_pm%m.1": 0.0261, "xdut.n_y": 0.7}}


def test_deck_state_holds_listed_nodes_and_starts_the_rest():
    state = states.deck_state(RECORD)
    assert state == {"vector": "011", "held": {"xdut.m": 0.026, "xdut.x_pm%m.1": 0.0261},
                     "start": {"xdut.n_y": 0.7}}
    with pytest.raises(StateError, match="no proven static state"):
        states.deck_state(dict(RECORD, proven=False))
    with pytest.raises(StateError, match="no proven static state"):
        states.deck_state(dict(RECORD, error="op failed"))


@pytest.mark.parametrize("edge, vector", [("rise", "011"), ("fall", "111")])
def test_deck_takes_the_vector_before_its_edge(edge, vector):
    spec = make_spec("timing", edge=edge, output="Y", output_edge="fall")
    assert states.initial_vector(spec) == vector
    attached = states.attach(spec, {"011": RECORD, "111": dict(RECORD, vector="111")})
    assert attached["state"]["vector"] == vector
    with pytest.raises(StateError, match="no static state for vector"):
        states.attach(spec, {})


def test_state_lines_in_rendered_deck():
    spec = dict(make_spec("timing", output="Y", output_edge="fall"), state=states.deck_state(RECORD))
    lines = deck.render(spec, NETLIST, MODEL).splitlines()
    assert ".ic v(xdut.m)=0.026" in lines and ".ic v(xdut.x_pm%m.1)=0.0261" in lines
    assert ".nodeset v(xdut.n_y)=0.7" in lines
    assert lines.index(".ic v(xdut.m)=0.026") < lines.index(".control")
    plain = deck.render(make_spec("timing", output="Y", output_edge="fall"), NETLIST, MODEL)
    assert ".ic" not in plain and ".nodeset" not in plain


# AGAINST NGSPICE

def test_nand3_stack_node_state_at_tt(tmp_path):
    """DR19 put the floating stack node of state 100 at 26.42 mV, solved from a node set at either
    rail with abstol 1e-15; the proof here runs from both rails with the project's own search."""
    view, circuit = kit_circuit("NAND3xp33_ASAP7_75t_R")
    netlist = tmp_path / "nand3.sp"
    netlist.write_text(view.netlist)
    record = states.vector_state(planning.cell_dict(view), circuit, "tt", str(netlist), 0.36, [1, 0, 0],
                                 tmp_path, None)
    assert record["error"] is None and record["proven"]
    assert record["solves"] == 7
    assert record["voltages"]["xdut.n_8_1"] == pytest.approx(0.02642, abs=0.0001)
    assert record["spread_v"] < states.VOLTAGE_TOLERANCE
