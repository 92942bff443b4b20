import json
import re
import resource
from pathlib import Path

from poplin.char import function, nodes
from poplin.char.bound import first_and_last, moves
from poplin.kit import asap7
from poplin.spice import deck, runner

# A state is proven when every deck that starts from it gives the same figures, within this share
# of the study bound, from the solution that lies farthest from the saved one.
PROOF_SHARE = 0.1

# Newton stops once a step is under reltol of the node voltage, and a node held only by leakage
# creeps, so solutions from different starts land up to reltol x VDD apart (0.7 mV at tt). Each
# solution is solved again from itself with the voltage test tightened, one rung at a time, at the
# current tolerance of the solve. Where a rung does not converge the last solution stands and the
# proof judges it.
REFINE_LADDER = ("reltol=1e-4", "reltol=1e-5")
INSTANCE = "xdut"
PRINTED = re.compile(r"^(\S+) = (\S+)$")
ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.M)


class StateError(RuntimeError):
    pass


# STARTS

def starts(listed):
    """Named starting levels of the listed nets: the free solve first, then all low, all high,
    and where there are several, each net alone at the other rail."""
    found = [("free", {})]
    if not listed:
        return found
    found += [("low", {net: 0 for net in listed}), ("high", {net: 1 for net in listed})]
    if len(listed) > 1:
        for net in listed:
            found.append((f"{net}_high", {other: int(other == net) for other in listed}))
            found.append((f"{net}_low", {other: int(other != net) for other in listed}))
    return found


def start_voltages(circuit, known, chosen, vdd):
    """Node set of one solve: driven nets at their rail, chosen listed nets at theirs. Port
    nodes are left to their sources."""
    levels = dict(known, **chosen)
    return {node: level * vdd for net, level in levels.items()
            for node in circuit.nodes[net] if node.startswith(INSTANCE + ".")}


def vector_text(vector):
    return "".join(str(bit) for bit in vector)


def state_spec(cell, corner, netlist, load, vector, label, start, options="", reference="ground"):
    spec = {"kind": "state", "name": f"state_{vector_text(vector)}_{label}", "cell": cell,
            "corner": corner, "netlist": netlist, "vector": list(vector), "load": load,
            "recipe": "none", "options": options, "state": {"start": start},
            "points": [{"id": 0, "settle": 0.0}]}
    if reference != "ground":
        spec["reference"] = reference
    return spec


# REFERENCE
# A floating net sits near the rail of the devices around it: between off NMOS devices near
# ground, between off PMOS devices near VDD. Its vector is solved with the reference on that rail.
# Nets held through a threshold drop do not choose, because FAx1 at ff holds one at 699 mV beside
# floating nets at 12 to 39 mV in vector 000.

def reference_side(circuit, listed):
    """"ground" or "vdd" for a vector's listed nets; StateError names the nets when its floating
    nets lie on both sides or on a net that devices of both kinds reach."""
    sides = {"n": [], "p": []}
    mixed = []
    for net, how in sorted(listed.items()):
        if how != "floating":
            continue
        kinds = nodes.channel_kinds(circuit, net)
        if len(kinds) == 1:
            sides[kinds.pop()].append(net)
        else:
            mixed.append(net)
    if mixed or (sides["n"] and sides["p"]):
        where = [f"{net} (NMOS)" for net in sides["n"]] + [f"{net} (PMOS)" for net in sides["p"]]
        where += [f"{net} (both)" for net in mixed]
        raise StateError(f"floating nets on both sides, so no reference serves them all: {', '.join(where)}")
    return "vdd" if sides["p"] else "ground"


# SOLVES

def read_voltages(log, circuit, shift=0.0):
    """Every node voltage of a printed operating point, checked against the cell's nodes and read
    back to a ground reference (less the shift of the deck's sources)."""
    if "poplin 0 solved" not in log:
        raise StateError("the operating point printed no end line")
    if re.search(r"transient op", log, re.I):
        raise StateError("the operating point fell back to a transient operating point")
    voltages = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if not match or "#" in match.group(1):
            continue
        try:
            voltages[match.group(1)] = float(match.group(2))
        except ValueError:
            raise StateError(f"unparsed node voltage: {line.strip()!r}") from None
    expected = {node for names in circuit.nodes.values() for node in names}
    missing = sorted(expected - set(voltages))
    if missing:
        raise StateError(f"no voltage printed for {', '.join(missing[:4])}"
                         f"{' and more' if len(missing) > 4 else ''}")
    return {node: voltages[node] - shift for node in sorted(expected)}


def search_counts(log):
    """Newton iterations in all, gmin steps and source steps of one operating point."""
    match = ITERATIONS.search(log)
    if not match:
        raise StateError("the operating point printed no iteration count")
    return {"iterations": int(match.group(1)), "gmin_steps": log.count("Trying gmin"),
            "source_steps": log.count("Supplies reduced to")}


def solve(spec, circuit, folder, cache):
    """(node voltages, search counts) of one state spec, through the cache when one is given."""
    text = runner.rendered(spec, ".")[0]
    key = runner.deck_key(text)
    if cache is not None:
        record = cache.get(key)
        if (record is not None and isinstance(record["points"].get("0"), dict)
                and isinstance(record.get("search"), dict)):
            return record["points"]["0"], record["search"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    label = f"{spec['cell']['name']} at {spec['corner']}"
    log = runner.run_log(text, Path(folder) / spec["name"], spec["name"], label=label)
    try:
        voltages = read_voltages(log, circuit, deck.offset(spec))
        counts = search_counts(log)
    except StateError as error:
        raise StateError(f"{label}: {spec['name']}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    if cache is not None:
        cache.put(key, {"deck": spec["name"], "cell": spec["cell"]["name"], "corner": spec["corner"],
                        "cpu_s": round(cpu, 3), "search": counts, "points": {"0": voltages}})
    return voltages, counts


def inside(voltages):
    return {node: volts for node, volts in voltages.items() if node.startswith(INSTANCE + ".")}


def solve_start(cell, circuit, corner, netlist, load, vector, label, known, chosen, folder, cache, options="",
                reference="ground"):
    """(voltages, rungs of the refinement it passed, search counts of each converged solve) of one
    start. Newton starts from the driven nets at their rails, and where that fails, from the listed
    nets alone. The options (a study's current tolerance) go on every solve after the search settings."""
    vdd = asap7.CORNERS[corner].vdd
    attempts = [start_voltages(circuit, known, chosen, vdd), start_voltages(circuit, {}, chosen, vdd)]
    for attempt, start in enumerate(attempts):
        name = label if not attempt else f"{label}_listed"
        spec = state_spec(cell, corner, netlist, load, vector, name, start, options, reference)
        try:
            first, counts = solve(spec, circuit, folder, cache)
            break
        except (StateError, runner.SimulationError):
            if attempt == len(attempts) - 1:
                raise
    solution, rungs, searches = first, 0, [dict(counts, fallback=bool(attempt))]
    for rung, tightened in enumerate(REFINE_LADDER, 1):
        finer = dict(spec, name=f"{spec['name']}_refined{rung}", options=f"{options} {tightened}".strip(),
                     state={"start": inside(solution)})
        try:
            solution, counts = solve(finer, circuit, folder, cache)
        except (StateError, runner.SimulationError):
            break
        rungs = rung
        searches.append(dict(counts, fallback=False))
    return solution, rungs, searches


def tally(searches):
    """The largest counts over several solves. A solve that took no gmin or source step converged
    in its first Newton search, whose iterations itl1 bounds."""
    direct = [item["iterations"] for item in searches if not item["gmin_steps"] and not item["source_steps"]]
    return {"solves": len(searches),
            "newton": max(direct, default=0),
            "stepped": sum(bool(item["gmin_steps"] or item["source_steps"]) for item in searches),
            "fallbacks": sum(item["fallback"] for item in searches),
            "iterations": max((item["iterations"] for item in searches), default=0),
            "gmin_steps": max((item["gmin_steps"] for item in searches), default=0),
            "source_steps": max((item["source_steps"] for item in searches), default=0)}


def spread(solutions):
    """(largest spread in volts over every node, the node) across several solutions."""
    worst = (0.0, None)
    for node in sorted(solutions[0]):
        values = [solution[node] for solution in solutions]
        gap = max(values) - min(values)
        if gap > worst[0] or worst[1] is None:
            worst = (gap, node)
    return worst


def farthest(saved, solutions):
    """(index, largest node distance in volts) of the solution farthest from the saved one."""
    best = (None, -1.0)
    for index, solution in enumerate(solutions):
        distance = max(abs(solution[node] - saved[node]) for node in saved)
        if distance > best[1]:
            best = (index, distance)
    return best


def vector_state(cell, circuit, corner, netlist, load, vector, folder, cache, options="", reference=None):
    """The static state of one vector: the free solve's voltages, with the solution of another
    start that lies farthest from them for the proof. The reference is chosen from the vector's
    floating nets unless a study names one."""
    known, listed = nodes.levels(circuit, cell["inputs"], vector)
    record = {"vector": vector_text(vector), "listed": listed,
              "listed_nodes": sorted(node for net in listed for node in circuit.nodes[net]),
              "reference": reference, "solves": 0, "refined": 0, "spread_v": None, "worst_node": None,
              "error": None, "voltages": {}, "alternate": None, "search": None}
    if reference is None:
        try:
            record["reference"] = reference_side(circuit, listed)
        except StateError as error:
            record["error"] = f"{cell['name']} at {corner}, vector {record['vector']}: {error}"
            return record
    solutions, labels, searches = [], [], []
    for label, chosen in starts(listed):
        try:
            solution, refined, counts = solve_start(cell, circuit, corner, netlist, load, vector, label, known,
                                                    chosen, folder, cache, options, record["reference"])
        except (StateError, runner.SimulationError) as error:
            record["error"] = str(error).splitlines()[0]
            return record
        solutions.append(solution)
        labels.append(label)
        searches += counts
        record["solves"] += 1
        record["refined"] += refined
    gap, node = spread(solutions)
    record.update(spread_v=gap, worst_node=node, voltages=solutions[0], search=tally(searches))
    if listed:
        index, distance = farthest(solutions[0], solutions[1:])
        record["alternate"] = {"start": labels[index + 1], "distance_v": distance,
                               "voltages": solutions[index + 1]}
    return record


def cell_states(cell, circuit, corner, netlist, load, folder, cache, options="", reference=None):
    return {vector_text(vector): vector_state(cell, circuit, corner, netlist, load, vector, folder, cache, options,
                                              reference)
            for vector in function.vectors(cell["inputs"])}


def failures(states):
    """One line per vector whose search failed."""
    return [f"vector {key}: {record['error']}" for key, record in sorted(states.items()) if record["error"]]


# DECK STATES

def initial_vector(spec):
    """The input vector a deck holds before its edge."""
    level = 0 if spec["edge"] == "rise" else 1
    levels = dict(spec["side"], **{spec["pin"]: level})
    return vector_text(levels[pin] for pin in spec["cell"]["inputs"])


def deck_state(record, alternate=False):
    """Listed nodes held at their saved voltages (or at the alternate solution's), every other node
    of the cell started there."""
    if record.get("error"):
        raise StateError(f"vector {record.get('vector')} has no static state: {record['error']}")
    voltages = record["voltages"]
    if alternate:
        if not record.get("alternate"):
            raise StateError(f"vector {record.get('vector')} has no alternate solution")
        voltages = record["alternate"]["voltages"]
    listed = set(record["listed_nodes"])
    held = inside(voltages)
    return {"vector": record["vector"],
            "held": {node: volts for node, volts in held.items() if node in listed},
            "start": {node: volts for node, volts in held.items() if node not in listed}}


def attach(spec, states):
    """The spec with the static state of the vector it holds before its edge."""
    key = initial_vector(spec)
    if key not in states:
        raise StateError(f"{spec['name']}: no static state for vector {key}")
    return dict(spec, state=deck_state(states[key]))


# PROOF
# Each deck whose state has a listed node runs its first and last points once more, started from
# the alternate solution. The two runs must agree within a tenth of the bound of the study.

def proof_spec(spec, states):
    """The proof run of a deck, or None when its state has no listed node."""
    record = states[initial_vector(spec)]
    if not record["listed"]:
        return None
    return dict(first_and_last(spec), name=f"proof_{spec['name']}",
                state=deck_state(record, alternate=True))


def proof_moves(spec, points, proof_points):
    """(point, measure, move, move in %, bound, share of the bound) at the first and last point of a
    deck against its proof run, largest share first. A missing figure on either side is an error."""
    shares = deck.charge_share_map(spec["thresholds"], spec["edge"])
    wanted = [str(spec["points"][0]["id"]), str(spec["points"][-1]["id"])]
    points = {str(key): value for key, value in points.items()}
    proof_points = {str(key): value for key, value in proof_points.items()}
    if any(key not in points or key not in proof_points for key in wanted):
        raise StateError(f"{spec['name']}: the deck or its proof run lacks point {' or '.join(wanted)}")
    found = moves(spec, proof_points, {key: points[key] for key in wanted}, shares,
                              asap7.CORNERS[spec["corner"]].vdd)
    if any(item[2] is None for item in found):
        raise StateError(f"{spec['name']}: a figure of the deck or of its proof run is missing")
    return sorted(((*item[:5], abs(item[2]) / item[4]) for item in found), key=lambda item: -item[5])


def proof_failures(moves_by_deck, share=PROOF_SHARE):
    """One line per deck whose proof run moved a figure by more than the share of the bound."""
    lines = []
    for name, moves in sorted(moves_by_deck.items()):
        point, measure, move, _, bound, used = moves[0]
        if used > share:
            lines.append(f"{name}: {measure} at point {point} moved {move:+.5g} from the alternate "
                         f"solution, {used:.2f} of the bound {bound:.5g}")
    return lines


def states_text(states):
    return json.dumps(states, indent=1, sort_keys=True) + "\n"


def read_states(path):
    path = Path(path)
    if not path.is_file():
        raise StateError(f"{path} is missing; plan the cell first")
    try:
        states = json.loads(path.read_text())
    except ValueError as error:
        raise StateError(f"{path} does not read as JSON ({error}); plan the cell again") from None
    if not isinstance(states, dict) or not states:
        raise StateError(f"{path} holds no states")
    return states
