from poplin import config
from poplin.char import function, measure
from poplin.char.plan import EDGES, nearest_holding, output_edge, side_states, state_tag, timing_name
from poplin.kit import asap7, header as kit_header
from poplin.liberty import Attr, Group, number_text
from poplin.spice.deck import CHARGE_PARTS, Thresholds, charge_shares, measure_name

MILLER = ("miller_rise_capacitance", "miller_fall_capacitance")


class AssemblyError(RuntimeError):
    pass


def tag(number):
    return number_text(number).replace(".", "p")


def delay_template_name(plan):
    """Named by its size and first load, and by every load off the doubling grid, so that two
    cells of one library share a template only where their indices agree."""
    first = plan.loads[0]
    doubling = set(config.doubling_loads(first, len(plan.loads)))
    extras = "".join(f"_{tag(load)}" for load in plan.loads if load not in doubling)
    return f"delay_template_{len(plan.slews)}x{len(plan.loads)}_{tag(first)}{extras}"


def receiver_template_name(plan):
    return f"receiver_template_{len(plan.capacitance_slews)}"


def femtofarad(shipped):
    """Library capacitance units per fF."""
    return 1e-15 / kit_header.capacitance_scale(shipped)


def picosecond(shipped):
    """Library time units per ps."""
    return 1e-12 / kit_header.time_scale(shipped)


def templates(plan, shipped):
    slews = [s * picosecond(shipped) for s in plan.slews]
    loads = [c * femtofarad(shipped) for c in plan.loads]
    delay = Group("lu_table_template", [delay_template_name(plan)], [
        Attr.simple("variable_1", "input_net_transition"),
        Attr.simple("variable_2", "total_output_net_capacitance"),
        Attr.complex_("index_1", slews, quoted=True),
        Attr.complex_("index_2", loads, quoted=True),
    ])
    receiver = Group("lu_table_template", [receiver_template_name(plan)], [
        Attr.simple("variable_1", "input_net_transition"),
        Attr.complex_("index_1", [s * picosecond(shipped) for s in plan.capacitance_slews], quoted=True),
    ])
    return [delay, receiver]


def library_header(name, shipped):
    library = Group("library", [name])
    for item in kit_header.copy_items(shipped):
        library.add(item)
    for attribute in MILLER:
        library.add(Attr.complex_("define", attribute, "pin", "float"))
    return library


def table(kind, template, rows, index_1, index_2=None):
    group = Group(kind, [template])
    group.add(Attr.complex_("index_1", index_1, quoted=True))
    if index_2 is not None:
        group.add(Attr.complex_("index_2", index_2, quoted=True))
        group.add(Attr("values", [Attr.complex_("v", row, quoted=True).values[0] for row in rows],
                       complex=True))
    else:
        group.add(Attr.complex_("values", rows, quoted=True))
    return group


# PIN CAPACITANCE

def capacitance_results(cell, truth, specs, results, vdd, thresholds):
    """Per pin and edge: {(role, state tag): {slew: (whole, first, second)}} in fF."""
    out = {}
    for spec in specs:
        if spec["kind"] != "capacitance":
            continue
        points = results[spec["name"]]
        edge = spec["edge"]
        shares = charge_shares(Thresholds(**thresholds), edge)
        values = {}
        for point in spec["points"]:
            record = points[point["id"]]
            values[point["slew"]] = tuple(measure.capacitance_ff(record[part], share, vdd, edge)
                                          for part, share in zip(CHARGE_PARTS, shares))
        out.setdefault((spec["pin"], spec["edge"]), {})[(spec["role"], state_tag(spec["side"]))] = values
    return out


def pin_capacitance(cell, pin, truth, by_edge, slews):
    """The written items of one input pin and the record of where each scalar came from."""
    switching, holding = side_states(cell, pin, truth)
    written = {}
    record = {}
    for edge in EDGES:
        runs = by_edge[(pin, edge)]
        switch_values = {}
        for side in switching:
            for slew in slews:
                switch_values[(slew, state_tag(side))] = runs[("switching", state_tag(side))][slew][0]
        value, (slew, state) = measure.worst(switch_values)
        every = [whole for runs_by_slew in runs.values() for whole, _, _ in runs_by_slew.values()]
        side = next(s for s in switching if state_tag(s) == state)
        held_side = nearest_holding(side, holding)
        miller = None
        if held_side is not None:
            miller = value - runs[("holding", state_tag(held_side))][slew][0]
        receiver = []
        for part in (1, 2):
            receiver.append([max(runs[("switching", state_tag(s))][x][part] for s in switching) for x in slews])
        written[edge] = {"value": value, "range": (min(every), max(every)), "miller": miller,
                         "receiver": receiver}
        record[edge] = {"value": value, "slew_ps": slew, "side": side,
                        "held_side": held_side, "miller": miller}
    return written, record


# TIMING TABLES

def timing_tables(plan, arc, specs, results, time_factor):
    """Per state and for the arc as a whole: {output edge: (delay rows, transition rows)}, the
    whole taking the slowest state point by point."""
    per_state = {}
    for side, sense in arc.states:
        tables = {}
        for edge in EDGES:
            name = timing_name(arc.pin, edge, side)
            spec = specs[name]
            points = results[name]
            if arc.output not in spec["outputs"]:
                raise AssemblyError(f"deck {name} does not measure {arc.output}")
            delay_key, transition_key = (measure_name(measure, arc.output) for measure in ("delay", "transition"))
            delay = [[0.0] * len(plan.loads) for _ in plan.slews]
            transition = [[0.0] * len(plan.loads) for _ in plan.slews]
            for point in spec["points"]:
                row, column = divmod(point["id"], len(plan.loads))
                record = points[point["id"]]
                delay[row][column] = measure.picoseconds(record.get(delay_key)) * time_factor
                transition[row][column] = (measure.picoseconds(record.get(transition_key)) * time_factor
                                           / spec["thresholds"]["derate"])
            tables[output_edge(edge, sense)] = (delay, transition)
        per_state[state_tag(side)] = tables
    whole = {}
    for out_edge in EDGES:
        candidates = [t[out_edge] for t in per_state.values() if out_edge in t]
        if not candidates:
            continue
        delay = [[max(c[0][r][k] for c in candidates) for k in range(len(plan.loads))]
                 for r in range(len(plan.slews))]
        transition = [[max(c[1][r][k] for c in candidates) for k in range(len(plan.loads))]
                      for r in range(len(plan.slews))]
        whole[out_edge] = (delay, transition)
    return per_state, whole


def timing_group(plan, arc, sense, tables, when, slews, loads):
    group = Group("timing", [])
    group.add(Attr.simple("related_pin", arc.pin, quoted=True))
    group.add(Attr.simple("timing_sense", sense))
    group.add(Attr.simple("timing_type", "combinational"))
    if when:
        group.add(Attr.simple("when", when, quoted=True))
    template = delay_template_name(plan)
    for out_edge, delay_kind, transition_kind in (("rise", "cell_rise", "rise_transition"),
                                                  ("fall", "cell_fall", "fall_transition")):
        if out_edge not in tables:
            continue
        delay, transition = tables[out_edge]
        group.add(table(delay_kind, template, delay, slews, loads))
        group.add(table(transition_kind, template, transition, slews, loads))
    return group


# CELL

def cell_group(plan, view, corner, shipped, truth, arcs, specs, results):
    time_factor = picosecond(shipped)
    scale = femtofarad(shipped)
    vdd = asap7.CORNERS[corner].vdd
    thresholds = kit_header.thresholds(shipped)
    cell = {"name": view.name, "ports": view.ports, "inputs": view.inputs, "outputs": view.outputs}
    slews = [s * time_factor for s in plan.slews]
    loads = [c * scale for c in plan.loads]
    spec_by_name = {spec["name"]: spec for spec in specs}
    caps = capacitance_results(cell, truth, specs, results, vdd, thresholds)

    group = Group("cell", [view.name])
    group.add(Attr.simple("area", number_text(view.area)))
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        group.add(Group("pg_pin", [name], [
            Attr.simple("voltage_name", name, quoted=True),
            Attr.simple("pg_type", kind),
        ]))

    provenance = {"cell": view.name, "corner": corner, "load_ff": plan.loads[0], "pins": {}}
    for pin in view.inputs:
        written, record = pin_capacitance(cell, pin, truth, caps, plan.capacitance_slews)
        provenance["pins"][pin] = record
        rise, fall = written["rise"], written["fall"]
        node = Group("pin", [pin])
        node.add(Attr.simple("direction", "input"))
        node.add(Attr.simple("related_power_pin", "VDD"))
        node.add(Attr.simple("related_ground_pin", "VSS"))
        node.add(Attr.simple("capacitance", number_text(max(rise["value"], fall["value"]) * scale)))
        node.add(Attr.simple("rise_capacitance", number_text(rise["value"] * scale)))
        node.add(Attr.simple("fall_capacitance", number_text(fall["value"] * scale)))
        node.add(Attr.complex_("rise_capacitance_range", *[number_text(v * scale) for v in rise["range"]]))
        node.add(Attr.complex_("fall_capacitance_range", *[number_text(v * scale) for v in fall["range"]]))
        for attribute, entry in zip(MILLER, (rise, fall)):
            if entry["miller"] is not None:
                node.add(Attr.simple(attribute, number_text(entry["miller"] * scale)))
        receiver = Group("receiver_capacitance", [])
        for part in (1, 2):
            for edge, entry in (("rise", rise), ("fall", fall)):
                receiver.add(table(f"receiver_capacitance{part}_{edge}", receiver_template_name(plan),
                                   [v * scale for v in entry["receiver"][part - 1]],
                                   [s * time_factor for s in plan.capacitance_slews]))
        node.add(receiver)
        group.add(node)

    for out in view.outputs:
        node = Group("pin", [out])
        node.add(Attr.simple("direction", "output"))
        node.add(Attr.simple("function", function.function_string(view.inputs, truth[out]), quoted=True))
        node.add(Attr.simple("related_power_pin", "VDD"))
        node.add(Attr.simple("related_ground_pin", "VSS"))
        for arc in (a for a in arcs if a.output == out):
            per_state, whole = timing_tables(plan, arc, spec_by_name, results, time_factor)
            if len(arc.states) > 1:
                for side, sense in arc.states:
                    node.add(timing_group(plan, arc, sense, per_state[state_tag(side)],
                                          function.when_string(side), slews, loads))
            node.add(timing_group(plan, arc, arc.sense, whole, None, slews, loads))
        group.add(node)
    return group, provenance


def cell_library(plan, view, corner, shipped, truth, arcs, specs, results):
    library = library_header(f"{kit_header.library_name(shipped)}_{view.name}", shipped)
    for template in templates(plan, shipped):
        library.add(template)
    cell, provenance = cell_group(plan, view, corner, shipped, truth, arcs, specs, results)
    library.add(cell)
    return library, provenance
