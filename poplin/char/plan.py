import itertools

from poplin.char import function
from poplin.spice import deck

EDGES = ("rise", "fall")
SETTLE_FLOOR_PS = 30.0
CAPACITANCE_SETTLE_PS = 20.0


def cell_dict(view):
    return {"name": view.name, "ports": list(view.ports), "inputs": list(view.inputs),
            "outputs": list(view.outputs)}


def settle_ps(plan, slew, load, derate=1.0, span=0.8):
    """Time after the input edge that the output needs to finish; a window too short for a
    point is grown by the runner."""
    return SETTLE_FLOOR_PS + slew * derate / span + plan.settle_ps_per_ff * load


def timing_point(plan, index, slew, load, thresholds):
    """One point of a timing deck with its settle time and its step limit."""
    span = (thresholds["upper_rise"] - thresholds["lower_rise"]) / 100.0
    settle = settle_ps(plan, slew, load, thresholds["derate"], span)
    return {"id": index, "slew": slew, "load": load, "settle": settle,
            "step": deck.step_limit(settle, plan.transition_ps_per_ff * load)}


def grid_points(plan, thresholds):
    return [timing_point(plan, slew_index * len(plan.loads) + load_index, slew, load, thresholds)
            for slew_index, slew in enumerate(plan.slews) for load_index, load in enumerate(plan.loads)]


def output_edge(input_edge, sense):
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def state_tag(side):
    return "".join(f"{name}{value}" for name, value in sorted(side.items())) or "none"


def toggling_outputs(arcs, pin, side, edge):
    """{output: output edge} of every output that follows the pin in one side state."""
    found = {}
    for arc in arcs:
        if arc.pin != pin:
            continue
        for state, sense in arc.states:
            if state == side:
                found[arc.output] = output_edge(edge, sense)
    return found


def timing_name(pin, edge, side):
    return f"timing_{pin}_{edge}_{state_tag(side)}"


def timing_specs(plan, cell, corner, netlist, thresholds, arcs):
    """One deck per input pin, side state and input edge, measuring every output that toggles in it."""
    keys = []
    for arc in arcs:
        for side, _ in arc.states:
            if (arc.pin, side) not in keys:
                keys.append((arc.pin, side))
    keys.sort(key=lambda key: (cell["inputs"].index(key[0]), state_tag(key[1])))
    specs = []
    for pin, side in keys:
        for edge in EDGES:
            specs.append({
                "kind": "timing",
                "name": timing_name(pin, edge, side),
                "cell": cell, "corner": corner, "netlist": netlist, "thresholds": thresholds,
                "pin": pin, "edge": edge, "side": side,
                "outputs": toggling_outputs(arcs, pin, side, edge),
                "points": grid_points(plan, thresholds),
            })
    return specs


# CAPACITANCE STATES

def side_states(cell, pin, table):
    """Side states of a pin split into those where some output follows it and those that hold
    every output."""
    inputs = cell["inputs"]
    others = [name for name in inputs if name != pin]
    switching, holding = [], []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low = tuple(0 if name == pin else side[name] for name in inputs)
        high = tuple(1 if name == pin else side[name] for name in inputs)
        toggles = any(table[out][low] != table[out][high] for out in cell["outputs"])
        (switching if toggles else holding).append(side)
    return switching, holding


def nearest_holding(side, holding):
    """The holding state that differs from a switching state in the fewest side inputs."""
    if not holding:
        return None
    return min(holding, key=lambda other: (sum(side[n] != other[n] for n in side), state_tag(other)))


def capacitance_specs(plan, cell, corner, netlist, thresholds, table):
    specs = []
    for pin in cell["inputs"]:
        switching, holding = side_states(cell, pin, table)
        for role, states in (("switching", switching), ("holding", holding)):
            for side in states:
                for edge in EDGES:
                    specs.append({
                        "kind": "capacitance",
                        "name": f"cap_{pin}_{edge}_{role}_{state_tag(side)}",
                        "role": role,
                        "cell": cell, "corner": corner, "netlist": netlist, "thresholds": thresholds,
                        "pin": pin, "edge": edge, "side": side, "load": plan.loads[0],
                        "points": [{"id": index, "slew": slew, "settle": CAPACITANCE_SETTLE_PS}
                                   for index, slew in enumerate(plan.capacitance_slews)],
                    })
    return specs


def walk_spec(plan, cell, corner, netlist):
    return function.walk_spec(cell, corner, netlist, plan.loads[0])


def deck_specs(plan, cell, corner, netlist, thresholds, table, arcs):
    """Every timing and capacitance deck of one cell at one corner."""
    return (timing_specs(plan, cell, corner, netlist, thresholds, arcs)
            + capacitance_specs(plan, cell, corner, netlist, thresholds, table))
