import itertools

import pytest

from poplin.char import function, plan
from poplin.config import CellPlan

THRESHOLDS = {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
              "lower_rise": 10, "upper_rise": 90, "lower_fall": 10, "upper_fall": 90, "derate": 1}


def nand3():
    inputs = ["A", "B", "C"]
    cell = {"name": "NAND3xp33_ASAP7_75t_R", "ports": ["VSS", "VDD", *inputs, "Y"],
            "inputs": inputs, "outputs": ["Y"]}
    table = {"Y": {bits: int(not all(bits)) for bits in itertools.product((0, 1), repeat=3)}}
    return cell, table


def xor2():
    cell = {"name": "XOR2xp5_ASAP7_75t_R", "ports": ["VSS", "VDD", "A", "B", "Y"],
            "inputs": ["A", "B"], "outputs": ["Y"]}
    return cell, {"Y": {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}}


@pytest.fixture
def cell_plan():
    return CellPlan("NAND3xp33_ASAP7_75t_R", "NAND3xp33", "R", "SIMPLE",
                    slews=(20.0, 40.0), loads=(1.44, 2.88, 5.76), settle_ps_per_ff=10.0,
                    capacitance_slews=(20.0, 30.0, 40.0), transition_ps_per_ff=5.9)


# SIDE STATES

def test_side_states_nand3():
    cell, table = nand3()
    switching, holding = plan.side_states(cell, "A", table)
    assert switching == [{"B": 1, "C": 1}]
    assert holding == [{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}]


def test_side_states_xor2_never_hold():
    cell, table = xor2()
    switching, holding = plan.side_states(cell, "B", table)
    assert switching == [{"A": 0}, {"A": 1}]
    assert holding == []
    assert plan.nearest_holding({"A": 0}, holding) is None


def test_side_states_single_input():
    cell = {"name": "BUFx8_ASAP7_75t_R", "ports": ["VSS", "VDD", "A", "Y"], "inputs": ["A"],
            "outputs": ["Y"]}
    switching, holding = plan.side_states(cell, "A", {"Y": {(0,): 0, (1,): 1}})
    assert (switching, holding) == ([{}], [])


def test_nearest_holding_unequal():
    far = {"B": 0, "C": 0}
    near = {"B": 1, "C": 0}
    assert plan.nearest_holding({"B": 1, "C": 1}, [far, near]) == near
    assert plan.nearest_holding({"B": 1, "C": 1}, [near, far]) == near


def test_nearest_holding_tie_by_tag():
    first = {"B": 0, "C": 1}
    second = {"B": 1, "C": 0}
    assert plan.nearest_holding({"B": 1, "C": 1}, [second, first]) == first
    assert plan.nearest_holding({"B": 1, "C": 1}, [first, second]) == first


def test_state_tag():
    assert plan.state_tag({"C": 1, "B": 0}) == "B0C1"
    assert plan.state_tag({}) == "none"


def test_output_edge():
    assert plan.output_edge("rise", "positive_unate") == "rise"
    assert plan.output_edge("rise", "negative_unate") == "fall"
    assert plan.output_edge("fall", "negative_unate") == "rise"


# GRID

def test_grid_points(cell_plan):
    points = plan.grid_points(cell_plan, THRESHOLDS)
    assert [point["id"] for point in points] == [0, 1, 2, 3, 4, 5]
    assert (points[4]["slew"], points[4]["load"]) == (40.0, 2.88)
    assert points[0]["settle"] == pytest.approx(69.4)  # 30 + 20 / 0.8 + 10 * 1.44
    assert points[5]["settle"] == pytest.approx(137.6)  # 30 + 40 / 0.8 + 10 * 5.76


def test_grid_points_derate(cell_plan):
    thresholds = dict(THRESHOLDS, lower_rise=20, upper_rise=80, derate=0.6)
    points = plan.grid_points(cell_plan, thresholds)
    assert points[0]["settle"] == pytest.approx(64.4)  # 30 + 20 * 0.6 / 0.6 + 10 * 1.44


# SPECS

def test_timing_specs(cell_plan):
    cell, table = nand3()
    arcs = function.arcs(cell, table)
    specs = plan.timing_specs(cell_plan, cell, "tt", "build/netlist/cell.sp", THRESHOLDS, arcs)
    assert [spec["name"] for spec in specs] == [
        f"timing_{pin}_{edge}_{tag}"
        for pin, tag in (("A", "B1C1"), ("B", "A1C1"), ("C", "A1B1")) for edge in ("rise", "fall")]
    first = specs[0]
    assert (first["edge"], first["outputs"], first["side"]) == ("rise", {"Y": "fall"}, {"B": 1, "C": 1})
    assert len(first["points"]) == 6


def test_timing_specs_non_unate():
    cell, table = xor2()
    cell_plan = CellPlan(cell["name"], "XOR2xp5", "R", "SIMPLE", (20.0,), (1.44,), 10.0, (20.0,), 5.9)
    specs = plan.timing_specs(cell_plan, cell, "tt", "x.sp", THRESHOLDS, function.arcs(cell, table))
    edges = {spec["name"]: spec["outputs"] for spec in specs if spec["pin"] == "A"}
    assert edges == {"timing_A_rise_B0": {"Y": "rise"}, "timing_A_fall_B0": {"Y": "fall"},
                     "timing_A_rise_B1": {"Y": "fall"}, "timing_A_fall_B1": {"Y": "rise"}}


def full_adder():
    inputs = ["A", "B", "CI"]
    cell = {"name": "FAx1_ASAP7_75t_R", "ports": ["VSS", "VDD", *inputs, "CON", "SN"],
            "inputs": inputs, "outputs": ["CON", "SN"]}
    vectors = list(itertools.product((0, 1), repeat=3))
    table = {"CON": {bits: int(sum(bits) < 2) for bits in vectors},
             "SN": {bits: int(sum(bits) % 2 == 0) for bits in vectors}}
    return cell, table


def test_full_adder_plans_24_shared_timing_decks():
    cell, table = full_adder()
    cell_plan = CellPlan(cell["name"], "FAx1", "R", "SIMPLE", (20.0, 40.0), (0.72, 1.44), 60.0, (20.0,), 5.9)
    specs = plan.timing_specs(cell_plan, cell, "tt", "x.sp", THRESHOLDS, function.arcs(cell, table))
    assert len(specs) == 24
    assert len({spec["name"] for spec in specs}) == 24
    assert all("SN" in spec["outputs"] for spec in specs)
    assert sum("CON" in spec["outputs"] for spec in specs) == 12
    both = next(spec for spec in specs if spec["name"] == "timing_A_rise_B1CI0")
    assert both["outputs"] == {"CON": "fall", "SN": "rise"}
    alone = next(spec for spec in specs if spec["name"] == "timing_A_rise_B0CI0")
    assert alone["outputs"] == {"SN": "fall"}


def test_capacitance_specs(cell_plan):
    cell, table = nand3()
    specs = plan.capacitance_specs(cell_plan, cell, "tt", "x.sp", THRESHOLDS, table)
    assert len(specs) == 24  # 3 pins, 4 side states, 2 edges
    for_a = [spec["name"] for spec in specs if spec["pin"] == "A"]
    assert for_a[:4] == ["cap_A_rise_switching_B1C1", "cap_A_fall_switching_B1C1",
                         "cap_A_rise_holding_B0C0", "cap_A_fall_holding_B0C0"]
    spec = specs[0]
    assert spec["load"] == 1.44
    assert spec["points"] == [{"id": 0, "slew": 20.0, "settle": 20.0},
                              {"id": 1, "slew": 30.0, "settle": 20.0},
                              {"id": 2, "slew": 40.0, "settle": 20.0}]


def test_walk_spec(cell_plan):
    cell, _ = nand3()
    spec = plan.walk_spec(cell_plan, cell, "tt", "x.sp")
    assert (spec["kind"], spec["load"], len(spec["vectors"])) == ("walk", 1.44, 8)


def test_full_adder_of_the_kit_plans_24_timing_decks_a_corner(tmp_path):
    # The truth table from the transient walk of FAx1_ASAP7_75t_R at tt, as the plan step takes it.
    from poplin import config
    from poplin.kit import asap7
    from poplin.spice import runner
    data = config.load()
    cell_plan = config.cell_plan(data, "FAx1_ASAP7_75t_R")
    view = asap7.load_cell("FAx1_ASAP7_75t_R")
    cell = plan.cell_dict(view)
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(view.netlist)
    spec = function.walk_spec(cell, "tt", str(netlist), cell_plan.loads[0])
    values = runner.simulate(spec, ".", tmp_path / "walk", None, cell["outputs"], use_cache=False)
    table = function.truth_table(cell, values, asap7.CORNERS["tt"].vdd)
    specs = plan.timing_specs(cell_plan, cell, "tt", str(netlist), THRESHOLDS, function.arcs(cell, table))
    assert len(specs) == 24
    assert sum("CON" in spec["outputs"] for spec in specs) == 12
    assert all(len(spec["points"]) == 56 for spec in specs)
