import pytest

from poplin.char import assemble, function
from poplin.config import CellPlan

# An AND2-like truth table: A follows Y only with B=1; B follows only with A=1.
AND2 = {"name": "AND2", "ports": ["VSS", "VDD", "A", "B", "Y"], "inputs": ["A", "B"], "outputs": ["Y"]}
AND2_TABLE = {"Y": {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}}

# XOR2: both side states of A switch Y, with opposite senses.
XOR2 = {"name": "XOR2", "ports": ["VSS", "VDD", "A", "B", "Y"], "inputs": ["A", "B"], "outputs": ["Y"]}
XOR2_TABLE = {"Y": {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}}


def runs(switching, holding=None):
    """{(role, tag): {slew: (whole, first, second)}} from per-slew whole values."""
    out = {("switching", tag): {slew: (value, value * 0.9, value * 1.1) for slew, value in values.items()}
           for tag, values in switching.items()}
    for tag, values in (holding or {}).items():
        out[("holding", tag)] = {slew: (value, value, value) for slew, value in values.items()}
    return out


# PIN CAPACITANCE

def test_largest_switching_value_over_slews_and_states_in_both_orders():
    first = {"B0": {5.0: 0.30, 20.0: 0.52}, "B1": {5.0: 0.31, 20.0: 0.50}}
    second = {"B0": {5.0: 0.30, 20.0: 0.50}, "B1": {5.0: 0.31, 20.0: 0.52}}
    for switching, state in ((first, "B0"), (second, "B1")):
        by_edge = {("A", edge): runs(switching) for edge in ("rise", "fall")}
        written, record = assemble.pin_capacitance(XOR2, "A", XOR2_TABLE, by_edge, (5.0, 20.0))
        assert written["rise"]["value"] == 0.52
        assert record["rise"]["slew_ps"] == 20.0
        assert assemble.state_tag(record["rise"]["side"]) == state
        assert written["rise"]["miller"] is None


def test_range_spans_switching_and_holding_states():
    by_edge = {("A", edge): runs({"B1": {5.0: 0.40, 20.0: 0.55}}, {"B0": {5.0: 0.28, 20.0: 0.29}})
               for edge in ("rise", "fall")}
    written, record = assemble.pin_capacitance(AND2, "A", AND2_TABLE, by_edge, (5.0, 20.0))
    assert written["rise"]["range"] == (0.28, 0.55)
    # Miller part at the scalar's slew: 0.55 - 0.29
    assert written["rise"]["miller"] == pytest.approx(0.26)
    assert record["rise"]["held_side"] == {"B": 0}


def test_receiver_tables_take_the_largest_state_per_slew():
    switching = {"B0": {5.0: 0.30, 20.0: 0.50}, "B1": {5.0: 0.40, 20.0: 0.45}}
    by_edge = {("A", edge): runs(switching) for edge in ("rise", "fall")}
    written, _ = assemble.pin_capacitance(XOR2, "A", XOR2_TABLE, by_edge, (5.0, 20.0))
    assert written["rise"]["receiver"][0] == pytest.approx([0.36, 0.45])
    assert written["rise"]["receiver"][1] == pytest.approx([0.44, 0.55])


# TIMING TABLES

def plan():
    return CellPlan("XOR2", "XOR2", "R", "SIMPLE", (5.0, 20.0), (1.0, 2.0), 10.0, (5.0, 20.0), 3.4)


THRESHOLDS = {"derate": 1.0}


def timing_results(delays_b0, delays_b1):
    """Four points per deck; delay in seconds and transition twice the delay."""
    specs, results = {}, {}
    for tag, delays in (("B0", delays_b0), ("B1", delays_b1)):
        for edge in ("rise", "fall"):
            name = f"timing_A_{edge}_{tag}"
            specs[name] = {"name": name, "thresholds": THRESHOLDS, "outputs": {"Y": "rise"},
                           "points": [{"id": index} for index in range(4)]}
            results[name] = {index: {"delay_Y": value * 1e-12, "transition_Y": 2 * value * 1e-12}
                             for index, value in enumerate(delays)}
    return specs, results


def test_slowest_state_point_by_point_in_both_orders():
    arc = function.arcs(XOR2, XOR2_TABLE)[0]
    for b0, b1 in (([10, 20, 30, 40], [11, 19, 31, 39]), ([11, 19, 31, 39], [10, 20, 30, 40])):
        specs, results = timing_results(b0, b1)
        per_state, whole = assemble.timing_tables(plan(), arc, specs, results, 1.0)
        delay, transition = whole["rise"]
        assert sum(delay, []) == pytest.approx([11, 20, 31, 40])
        assert sum(transition, []) == pytest.approx([22, 40, 62, 80])
        assert sum(per_state["B0"]["rise"][0], []) == pytest.approx(b0)


def test_missing_delay_fails():
    arc = function.arcs(XOR2, XOR2_TABLE)[0]
    specs, results = timing_results([10, 20, 30, 40], [11, 19, 31, 39])
    results["timing_A_rise_B0"][2]["delay_Y"] = None
    with pytest.raises(ValueError):
        assemble.timing_tables(plan(), arc, specs, results, 1.0)


def test_non_unate_arc_takes_both_output_edges_from_each_input_edge():
    arc = function.arcs(XOR2, XOR2_TABLE)[0]
    specs, results = timing_results([10, 20, 30, 40], [11, 19, 31, 39])
    # Output edges of B0 follow the input; B1 inverts it, so its rising input gives the output fall.
    results["timing_A_rise_B0"] = {i: {"delay_Y": v * 1e-12, "transition_Y": 2e-12}
                                   for i, v in enumerate([1, 2, 3, 4])}
    results["timing_A_fall_B1"] = {i: {"delay_Y": v * 1e-12, "transition_Y": 3e-12}
                                   for i, v in enumerate([5, 1, 7, 1])}
    per_state, whole = assemble.timing_tables(plan(), arc, specs, results, 1.0)
    assert set(per_state["B0"]) == set(per_state["B1"]) == {"rise", "fall"}
    assert sum(whole["rise"][0], []) == pytest.approx([5, 2, 7, 4])
    assert sum(whole["rise"][1], []) == pytest.approx([3, 3, 3, 3])
    assert sum(whole["fall"][0], []) == pytest.approx([11, 20, 31, 40])
    group = assemble.timing_group(plan(), arc, arc.sense, whole, None, [5.0, 20.0], [1.0, 2.0])
    assert arc.sense == "non_unate"
    assert group.value("timing_sense").text == "non_unate"
    assert [item.kind for item in group.items if hasattr(item, "kind")] == [
        "cell_rise", "rise_transition", "cell_fall", "fall_transition"]


FULL_ADDER = {"name": "FAx1", "ports": ["VSS", "VDD", "A", "B", "CI", "CON", "SN"],
              "inputs": ["A", "B", "CI"], "outputs": ["CON", "SN"]}
VECTORS = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
FULL_ADDER_TABLE = {"CON": {bits: int(sum(bits) < 2) for bits in VECTORS},
                    "SN": {bits: int(sum(bits) % 2 == 0) for bits in VECTORS}}


def shared_results(sn_b1ci0, sn_b0ci1):
    """Decks of pin A shared by both outputs: CON at 100 ps and more wherever it toggles, SN as given
    in two states and at 1 ps in the others."""
    specs, results = {}, {}
    for tag in ("B0CI0", "B0CI1", "B1CI0", "B1CI1"):
        for edge in ("rise", "fall"):
            name = f"timing_A_{edge}_{tag}"
            outputs = {"SN": "fall" if edge == "rise" else "rise"}
            sn = {"B1CI0": sn_b1ci0, "B0CI1": sn_b0ci1}.get(tag, [1, 1, 1, 1])
            if tag in ("B0CI1", "B1CI0"):
                outputs = {"CON": outputs["SN"], "SN": edge}
                sn = [value + 0.5 for value in sn] if edge == "fall" else sn
            specs[name] = {"name": name, "thresholds": THRESHOLDS, "outputs": outputs,
                           "points": [{"id": index} for index in range(4)]}
            results[name] = {}
            for index in range(4):
                record = {"delay_SN": sn[index] * 1e-12, "transition_SN": 3e-12}
                if "CON" in outputs:
                    record.update(delay_CON=(100 + index) * 1e-12, transition_CON=50e-12)
                results[name][index] = record
    return specs, results


def test_two_outputs_read_their_own_figures_from_shared_decks_in_both_orders():
    arcs = {(arc.output, arc.pin): arc for arc in function.arcs(FULL_ADDER, FULL_ADDER_TABLE)}
    assert len(arcs[("SN", "A")].states) == 4 and len(arcs[("CON", "A")].states) == 2
    for first, second in (([10, 20, 30, 40], [11, 19, 31, 39]), ([11, 19, 31, 39], [10, 20, 30, 40])):
        specs, results = shared_results(first, second)
        per_state, whole = assemble.timing_tables(plan(), arcs[("SN", "A")], specs, results, 1.0)
        # B1CI0 and B0CI1 give a rising SN from a rising A; the default takes the slower state
        assert sum(whole["rise"][0], []) == pytest.approx([11, 20, 31, 40])
        assert sum(whole["fall"][0], []) == pytest.approx([11.5, 20.5, 31.5, 40.5])
        assert sum(per_state["B1CI0"]["rise"][0], []) == pytest.approx(first)
        assert sum(per_state["B1CI0"]["fall"][0], []) == pytest.approx([v + 0.5 for v in first])
        carry_states, carry = assemble.timing_tables(plan(), arcs[("CON", "A")], specs, results, 1.0)
        assert set(carry_states) == {"B0CI1", "B1CI0"}
        assert sum(carry["fall"][0], []) == pytest.approx([100, 101, 102, 103])
        assert sum(carry["fall"][1], []) == pytest.approx([50, 50, 50, 50])


def test_deck_without_the_output_fails_by_name():
    arcs = {(arc.output, arc.pin): arc for arc in function.arcs(FULL_ADDER, FULL_ADDER_TABLE)}
    specs, results = shared_results([10, 20, 30, 40], [11, 19, 31, 39])
    specs["timing_A_rise_B1CI0"]["outputs"] = {"SN": "rise"}
    with pytest.raises(assemble.AssemblyError, match="deck timing_A_rise_B1CI0 does not measure CON"):
        assemble.timing_tables(plan(), arcs[("CON", "A")], specs, results, 1.0)


def test_when_strings_of_a_three_input_cell():
    arcs = {(arc.output, arc.pin): arc for arc in function.arcs(FULL_ADDER, FULL_ADDER_TABLE)}
    assert [function.when_string(side) for side, _ in arcs[("SN", "B")].states] == [
        "!A * !CI", "!A * CI", "A * !CI", "A * CI"]
    assert [function.when_string(side) for side, _ in arcs[("CON", "CI")].states] == ["!A * B", "A * !B"]


def test_template_name_carries_loads_off_the_doubling_grid():
    doubling = CellPlan("X", "X", "R", "SIMPLE", (5.0, 20.0), (0.36, 0.72, 1.44), 10.0, (5.0,), 3.4)
    extra = CellPlan("X", "X", "R", "SIMPLE", (5.0, 20.0), (0.36, 0.72, 1.08, 1.44), 10.0, (5.0,), 3.4)
    assert assemble.delay_template_name(doubling) == "delay_template_2x3_0p36"
    assert assemble.delay_template_name(extra) == "delay_template_2x4_0p36_1p08"
