import argparse
import copy
import hashlib
import json
import resource
import sys
from pathlib import Path

from poplin import config
from poplin.char import function, plan as planning
from poplin.char.bound import first_and_last, moves
from poplin.char.prepare import prepare
from poplin.kit import asap7, header as kit_header
from poplin.spice import deck, runner, spec as deck_spec

OUT = Path("build") / "convergence"
FLAVOURS = ("R", "L", "SL")
WALK_RECIPES = tuple(deck.RECIPES)
OP_RECIPES = tuple(name for name, recipe in deck.RECIPES.items() if recipe.transient_op or name == "none")
# Every timing and capacitance deck runs without a recipe, with the adopted one and with the two
# shunts, which change the circuit. A recipe that adds only a transient operating point renders a
# different deck but takes the same path wherever the search converges without it, so the other
# candidates run only where it fails.
DECK_RECIPES = ("none", "tranop-step", "shunt-tranop-step", "fine-shunt-tranop-step")
# long-step is studied on walks and operating points only, to keep the study's time down.
FAILING_RECIPES = tuple(name for name in OP_RECIPES if name not in DECK_RECIPES + ("long-step",))

# The reference holds the deck's state this long before the measured edge: a fixed part
# for the internal nodes and two settle windows for the loaded outputs.
HOLD_FIXED_PS = 1000.0
HOLD_SETTLES = 2.0

class StudyError(RuntimeError):
    pass


# JOBS

def job_name(spec):
    """Recipes that render the same deck share one run."""
    text = runner.rendered(spec, ".")[0]
    return hashlib.sha256(text.encode()).hexdigest()[:20]


def run_job(spec_path, out_path):
    spec = deck_spec.read(spec_path)
    folder = OUT / "run" / Path(spec_path).stem
    wanted = spec["cell"]["outputs"] if spec["kind"] in ("walk", "op") else deck.measures(spec)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {"status": "converged", "error": None, "points": {}}
    try:
        points = runner.simulate(spec, ".", folder, None, wanted, use_cache=False)
        record["points"] = {str(k): v for k, v in points.items()}
    except runner.SimulationError as error:
        lines = str(error).splitlines()
        record.update(status="failed", error=lines[0])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record["cpu_s"] = round(after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, 3)
    Path(out_path).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


# PLAN

def cell_names(data):
    return [f"{base}_ASAP7_75t_{flavour}" for base in data["cell"] for flavour in FLAVOURS]


def setup(data, cell_name, corner):
    cell_plan, view, netlist, shipped = prepare(cell_name, corner, data)
    return cell_plan, planning.cell_dict(view), str(netlist), kit_header.thresholds(shipped)


def write_jobs(cases, phase):
    """Writes one spec per distinct deck and a makefile that runs each once."""
    folder = OUT / "jobs"
    folder.mkdir(parents=True, exist_ok=True)
    names = set()
    for case in cases:
        case.setdefault("jobs", {})
        for recipe_name, spec in case["runs"].items():
            name = job_name(spec)
            case["jobs"][recipe_name] = name
            if name not in names:
                names.add(name)
                path = folder / f"{name}.json"
                if not path.is_file():
                    path.write_text(json.dumps(spec, indent=1, sort_keys=True) + "\n")
    results = " ".join(f"{OUT}/results/{name}.json" for name in sorted(names))
    makefile = (f"all: {results}\n\n"
                f"{OUT}/results/%.json: {OUT}/jobs/%.json\n"
                f"\t@mkdir -p {OUT}/results\n"
                f"\t$(PYTHON) -m poplin.study.convergence run $< $@\n")
    (OUT / f"{phase}.mk").write_text(makefile)
    for case in cases:
        case.pop("runs")
    (OUT / f"{phase}.json").write_text(json.dumps(cases, indent=1, sort_keys=True) + "\n")
    print(f"convergence: {len(cases)} {phase} cases, {len(names)} distinct runs")


def plan_walks(data, cells, corners):
    cases = []
    for cell_name in cells:
        for corner in corners:
            cell_plan, cell, netlist, _ = setup(data, cell_name, corner)
            walk = function.walk_spec(cell, corner, netlist, cell_plan.loads[0])
            cases.append({"kind": "walk", "cell": cell_name, "corner": corner, "deck": "walk",
                          "runs": {name: dict(walk, recipe=name) for name in WALK_RECIPES}})
            for vector in function.vectors(cell["inputs"]):
                op = {"kind": "op", "name": "op", "cell": cell, "corner": corner, "netlist": netlist,
                      "vector": vector, "load": cell_plan.loads[0], "points": [{"id": 0, "settle": 0.0}]}
                cases.append({"kind": "op", "cell": cell_name, "corner": corner,
                              "deck": "op_" + "".join(map(str, vector)),
                              "runs": {name: dict(op, recipe=name) for name in OP_RECIPES}})
    write_jobs(cases, "walks")


PARTIAL = False          # a partial report counts a run without a result as failed


def result(name):
    path = OUT / "results" / f"{name}.json"
    if not path.is_file():
        if PARTIAL:
            return {"status": "not run", "error": "no result", "points": {}, "cpu_s": 0.0}
        raise StudyError(f"{path} is missing; run the study's makefiles in order")
    return json.loads(path.read_text())


def walk_table(case, cell, vdd):
    """The truth table of the first candidate whose walk converged, the adopted one first."""
    for name in (deck.ADOPTED, *DECK_RECIPES[1:], *FAILING_RECIPES):
        record = result(case["jobs"][name]) if name in case["jobs"] else None
        if record and record["status"] == "converged":
            points = {int(k): v for k, v in record["points"].items()}
            return function.truth_table(cell, points, vdd)
    return None


def chosen(cell_name, corner, flavours, targets):
    if flavours is None and targets is None:
        return True
    return (asap7.split_name(cell_name)[1] in (flavours or ())
            or f"{corner}/{cell_name}" in (targets or ()))


def plan_decks(data, flavours=None, targets=None):
    cases = []
    for walk in json.loads((OUT / "walks.json").read_text()):
        if walk["kind"] != "walk" or not chosen(walk["cell"], walk["corner"], flavours, targets):
            continue
        cell_name, corner = walk["cell"], walk["corner"]
        cell_plan, cell, netlist, thresholds = setup(data, cell_name, corner)
        table = walk_table(walk, cell, asap7.CORNERS[corner].vdd)
        if table is None:
            print(f"convergence: {cell_name} at {corner} has no truth table from the adopted walk; "
                  "its decks are not planned", file=sys.stderr)
            continue
        arcs = function.arcs(cell, table)
        for spec in planning.deck_specs(cell_plan, cell, corner, netlist, thresholds, table, arcs):
            spec = first_and_last(spec)
            cases.append({"kind": spec["kind"], "cell": cell_name, "corner": corner, "deck": spec["name"],
                          "spec": spec,
                          "runs": {name: dict(spec, recipe=name) for name in DECK_RECIPES}})
    write_jobs(cases, "decks")


def initial_vector(spec):
    level = 0 if spec["edge"] == "rise" else 1
    return {**spec["side"], spec["pin"]: level}


def nearest(state, candidates, inputs):
    """The converging vector that differs from the state in the fewest inputs."""
    def distance(vector):
        return (sum(vector[i] != state[pin] for i, pin in enumerate(inputs)), vector)
    return min(candidates, key=distance) if candidates else None


def converging_vectors():
    found = {}
    for case in json.loads((OUT / "walks.json").read_text()):
        if case["kind"] == "op" and result(case["jobs"]["none"])["status"] == "converged":
            vector = [int(bit) for bit in case["deck"][len("op_"):]]
            found.setdefault((case["cell"], case["corner"]), []).append(vector)
    return found


def reference_spec(spec, vector):
    hold = HOLD_FIXED_PS + HOLD_SETTLES * max(point["settle"] for point in spec["points"])
    first = dict(zip(spec["cell"]["inputs"], vector))
    return dict(copy.deepcopy(spec), recipe="none", preroll={"from": first, "hold_ps": hold})


def plan_references():
    cases = json.loads((OUT / "decks.json").read_text())
    vectors = converging_vectors()
    references = []
    for case in cases:
        if result(case["jobs"]["none"])["status"] == "converged":
            continue
        spec = case["spec"]
        state = initial_vector(spec)
        vector = nearest(state, vectors.get((case["cell"], case["corner"]), []), spec["cell"]["inputs"])
        entry = {"kind": case["kind"], "cell": case["cell"], "corner": case["corner"], "deck": case["deck"],
                 "state": state, "from": vector,
                 "runs": {name: dict(spec, recipe=name) for name in FAILING_RECIPES}}
        if vector is not None:
            entry["runs"]["reference"] = reference_spec(spec, vector)
        references.append(entry)
    write_jobs(references, "references")


# REPORT

def state_text(state):
    return "".join(f"{pin}{value}" for pin, value in sorted(state.items()))


def compare_case(case, reference_record, reference_name, record=None):
    """A study row for one recipe on one deck case, the adopted one unless its record is given."""
    spec = case["spec"]
    adopted = record or result(case["jobs"][deck.ADOPTED])
    row = {"cell": case["cell"], "corner": case["corner"], "deck": case["deck"], "kind": case["kind"],
           "reference": reference_name, "worst": None, "passed": False, "note": ""}
    if adopted["status"] != "converged":
        row["note"] = f"recipe failed: {adopted['error']}"
        return row
    if reference_record is None:
        row["note"] = "no reference: no input vector converges without the recipe"
        return row
    if reference_record["status"] != "converged":
        row["note"] = f"reference failed: {reference_record['error']}"
        return row
    shares = deck.charge_share_map(spec["thresholds"], spec.get("edge", "rise"))
    found = moves(spec, adopted["points"], reference_record["points"], shares,
                  asap7.CORNERS[case["corner"]].vdd)
    row["passed"] = bool(found) and all(item[5] for item in found)
    measured = [item for item in found if item[2] is not None]
    if len(measured) < len(found):
        row["note"] = "a measure is missing"
    if measured:
        row["worst"] = max(measured, key=lambda item: abs(item[2]) / item[4])
    return row


def walk_rows(walks):
    rows = []
    tables = {}
    for case in walks:
        if case["kind"] != "op":
            continue
        record = result(case["jobs"][deck.ADOPTED])
        tables.setdefault((case["cell"], case["corner"]), {})[case["deck"][len("op_"):]] = record
    for case in walks:
        if case["kind"] != "walk":
            continue
        adopted = result(case["jobs"][deck.ADOPTED])
        row = {"cell": case["cell"], "corner": case["corner"], "deck": "walk", "kind": "walk",
               "reference": "operating point of each vector", "worst": None, "passed": False, "note": ""}
        ops = tables.get((case["cell"], case["corner"]), {})
        if adopted["status"] != "converged":
            row["note"] = f"adopted recipe failed: {adopted['error']}"
        elif not ops or any(record["status"] != "converged" for record in ops.values()):
            row["note"] = "an operating point of a vector failed"
        else:
            vdd = asap7.CORNERS[case["corner"]].vdd
            differ = []
            for index, key in enumerate(sorted(ops)):
                for out, level in adopted["points"][str(index)].items():
                    settled = ops[key]["points"]["0"][out]
                    if (level > vdd / 2) != (settled > vdd / 2) or abs(level - settled) > 0.1 * vdd:
                        differ.append(f"{out} at {key}")
            row["passed"] = not differ
            row["note"] = "levels differ: " + ", ".join(differ) if differ else ""
        rows.append(row)
    return rows


def report(arguments):
    global PARTIAL
    PARTIAL = arguments.partial
    walks = json.loads((OUT / "walks.json").read_text())
    decks = json.loads((OUT / "decks.json").read_text())
    planned = OUT / "references.json"
    if not planned.is_file() and not PARTIAL:
        raise StudyError(f"{planned} is missing; plan the references first")
    references = {(case["cell"], case["corner"], case["deck"]): case
                  for case in (json.loads(planned.read_text()) if planned.is_file() else [])}

    # Convergence of every recipe
    counts = {}
    for case in walks + decks + list(references.values()):
        for recipe_name, name in case["jobs"].items():
            if recipe_name == "reference":
                continue
            record = result(name)
            entry = counts.setdefault((case["kind"], recipe_name),
                                      {"cases": 0, "run": 0, "converged": 0, "cpu_s": 0.0})
            entry["cases"] += 1
            entry["run"] += record["status"] != "not run"
            entry["converged"] += record["status"] == "converged"
            entry["cpu_s"] += record["cpu_s"]

    # Each recipe against its reference
    rows = walk_rows(walks)
    candidates = {}
    for case in decks:
        key = (case["cell"], case["corner"], case["deck"])
        if key in references:
            entry = references[key]
            name = entry["jobs"].get("reference")
            record = result(name) if name else None
            label = (f"settled from {''.join(map(str, entry['from']))}" if entry["from"] is not None
                     else "none")
            rows.append(compare_case(case, record, label))
            for recipe_name in FAILING_RECIPES:
                if recipe_name in entry["jobs"]:
                    row = compare_case(case, record, label, result(entry["jobs"][recipe_name]))
                    candidates.setdefault(recipe_name, []).append(row)
            candidates.setdefault(deck.ADOPTED, []).append(rows[-1])
        else:
            rows.append(compare_case(case, result(case["jobs"]["none"]), "run without the recipe"))
    reference_cpu = sum(result(case["jobs"]["reference"])["cpu_s"]
                        for case in references.values() if "reference" in case["jobs"])

    lines = ["| deck kind | recipe | cases | run | converged | CPU s |", "|---|---|---|---|---|---|"]
    for (kind, recipe_name), entry in sorted(counts.items()):
        lines.append(f"| {kind} | {recipe_name} | {entry['cases']} | {entry['run']} | {entry['converged']} | "
                     f"{entry['cpu_s']:.0f} |")
    lines += ["", f"Reference runs: {sum('reference' in c['jobs'] for c in references.values())}, "
                  f"{reference_cpu:.0f} CPU-s", ""]

    by_reference = {}
    for row in rows:
        group = by_reference.setdefault((row["kind"], row["reference"].split(" from ")[0]), [])
        group.append(row)
    lines += ["| deck kind | reference | cases | passed | worst move |", "|---|---|---|---|---|"]
    for (kind, reference_name), group in sorted(by_reference.items()):
        worst = [row["worst"] for row in group if row["worst"] is not None]
        text = "-"
        if worst:
            item = max(worst, key=lambda item: abs(item[2]) / item[4])
            unit = "ps" if kind == "timing" else "fF"
            share = f" ({item[3]:+.3f} %)" if item[3] is not None else ""
            text = f"{item[1]} {item[2]:+.4f} {unit}{share}, bound {item[4]:.4f} {unit}"
        lines.append(f"| {kind} | {reference_name} | {len(group)} | {sum(r['passed'] for r in group)} | {text} |")

    lines += ["", "| recipe | states that need one | passed against the settled reference | worst move |",
              "|---|---|---|---|"]
    for recipe_name, group in sorted(candidates.items()):
        worst = [(row["worst"], row["kind"]) for row in group if row["worst"] is not None]
        text = "-"
        if worst:
            item, kind = max(worst, key=lambda pair: abs(pair[0][2]) / pair[0][4])
            text = describe(item, kind)
        lines.append(f"| {recipe_name} | {len(group)} | {sum(r['passed'] for r in group)} | {text} |")

    failed = [row for row in rows if not row["passed"]]
    lines += ["", f"{len(rows) - len(failed)} of {len(rows)} study rows of the adopted recipe pass"]
    for row in failed:
        lines.append(f"FAIL {row['cell']} {row['corner']} {row['deck']} ({row['reference']}): "
                     f"{row['note'] or describe(row['worst'], row['kind'])}")
    text = "\n".join(lines) + "\n"
    (OUT / "study.md").write_text(text)
    (OUT / "rows.json").write_text(json.dumps(rows, indent=1) + "\n")
    print(text, end="")
    return 1 if failed else 0


def describe(worst, kind):
    if worst is None:
        return "no comparison"
    unit = "ps" if kind == "timing" else "fF"
    return f"{worst[1]} at point {worst[0]} moved {worst[2]:+.4f} {unit}, bound {worst[4]:.4f} {unit}"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m poplin.study.convergence")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("walks", help="plan the walks and operating points of every cell")
    step.add_argument("--cells", nargs="+")
    step.add_argument("--corners", nargs="+")
    step = commands.add_parser("decks", help="plan every timing and capacitance deck at its first and last point")
    step.add_argument("--flavours", nargs="+", help="only the cells of these flavours")
    step.add_argument("--targets", nargs="+", help="and these CORNER/CELL")
    commands.add_parser("references", help="plan a settled reference for every deck that needs the recipe")
    step = commands.add_parser("report", help="write the study's table")
    step.add_argument("--partial", action="store_true", help="count runs without a result as failed")
    step = commands.add_parser("run", help="run one study job")
    step.add_argument("spec")
    step.add_argument("out")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "run":
            run_job(arguments.spec, arguments.out)
            return 0
        data = config.load()
        if arguments.command == "walks":
            cells = arguments.cells or cell_names(data)
            corners = arguments.corners or list(data["corners"])
            plan_walks(data, cells, corners)
        elif arguments.command == "decks":
            plan_decks(data, arguments.flavours, arguments.targets)
        elif arguments.command == "references":
            plan_references()
        else:
            return report(arguments)
    except (StudyError, runner.SimulationError, asap7.KitError, config.ConfigError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
