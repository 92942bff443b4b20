import itertools
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from poplin import config
from poplin.char import nodes, plan as planning, states
from poplin.char.prepare import cache, function_of, prepare
from poplin.kit import asap7, header as kit_header
from poplin.spice import deck, runner, settings
from poplin.study import run_study, study_parser, write_report

OUT = Path("build") / "study" / "step"

# Rules compared: the step ceiling as it was (no planned step) and the transition rule at three
# counts of steps per expected output transition. The fine reference is the ceiling deck with a
# tenth of its step and the fine tolerances, so it does not depend on the rule it judges.
RULES = {"ceiling": None, "transition10": 10, "transition20": 20, "transition40": 40}
SWITCH_RULE = 20         # the rule whose switch-over load brackets the subset from below

# FAx1's fine runs at its large loads cost hundreds of CPU-s each, so FAx1 takes for each output and
# output edge the first deck in name order that measures it; every other cell takes all of its timing decks.
ONE_DECK_PER_EDGE = ("FAx1",)
# The five signed-off cells are measured at ff, where their transitions lie nearest the lower bound
# of the step rule and where the settings check found their worst shares. FAx1 at every corner.
TARGETS = [("NAND3xp33_ASAP7_75t_R", "ff"), ("BUFx8_ASAP7_75t_R", "ff"), ("AOI22xp5_ASAP7_75t_R", "ff"),
           ("XOR2xp5_ASAP7_75t_R", "ff"), ("MAJIxp5_ASAP7_75t_R", "ff"),
           ("FAx1_ASAP7_75t_R", "tt"), ("FAx1_ASAP7_75t_R", "ss"), ("FAx1_ASAP7_75t_R", "ff")]


# POINTS

def switch_load(plan, steps):
    """The load above which a rule with this count follows the transition instead of the ceiling."""
    return deck.STEP_CEILING_PS * steps / plan.transition_ps_per_ff


def subset_loads(plan):
    """The last grid load at or below the switch-over of SWITCH_RULE, the first grid load past the
    switch-over of every transition rule, and the largest load."""
    loads = sorted(plan.loads)
    chosen = {loads[-1]}
    below = [load for load in loads if load <= switch_load(plan, SWITCH_RULE)]
    if below:
        chosen.add(below[-1])
    for steps in RULES.values():
        if steps is not None:
            past = [load for load in loads if load > switch_load(plan, steps)]
            if past:
                chosen.add(past[0])
    return sorted(chosen)


def subset(spec, plan):
    """The deck's points at the first, middle and last slew and the subset loads."""
    slews = sorted(plan.slews)
    wanted_slews = {slews[0], slews[len(slews) // 2], slews[-1]}
    wanted_loads = set(subset_loads(plan))
    return [point for point in spec["points"] if point["slew"] in wanted_slews and point["load"] in wanted_loads]


def ruled(spec, plan, rule):
    """The spec with every point's step set by one rule; the ceiling rule plans no step."""
    steps = RULES[rule]
    points = []
    for point in spec["points"]:
        point = {key: value for key, value in point.items() if key != "step"}
        if steps is not None:
            point["step"] = deck.step_limit(point["settle"], plan.transition_ps_per_ff * point["load"], steps)
        points.append(point)
    return dict(spec, points=points)


def chosen_decks(cell_name, specs):
    timing = sorted((spec for spec in specs if spec["kind"] == "timing"), key=lambda spec: spec["name"])
    if cell_name.split("_")[0] not in ONE_DECK_PER_EDGE:
        return timing
    first = {}
    for spec in timing:
        for output, edge in spec["outputs"].items():
            first.setdefault((output, edge), spec)
    chosen = {spec["name"]: spec for spec in first.values()}
    return [chosen[name] for name in sorted(chosen)]


def cell_jobs(cell_name, corner):
    """(rule, spec) jobs of one cell and corner: every chosen deck from its static state at the subset."""
    data = config.load()
    plan, view, netlist, shipped = prepare(cell_name, corner, data)
    cell, table, arcs = function_of(plan, view, corner, netlist)
    circuit = nodes.read_circuit(view.netlist, view.name)
    found = states.cell_states(cell, circuit, corner, str(netlist), plan.loads[0],
                               OUT / "run" / corner / cell_name / "states", cache())
    problems = states.failures(found)
    if problems:
        raise states.StateError(f"{cell_name} at {corner}: " + "; ".join(problems))
    specs = planning.deck_specs(plan, cell, corner, str(netlist), kit_header.thresholds(shipped), table, arcs)
    jobs = []
    for spec in chosen_decks(cell_name, specs):
        spec = states.attach(dict(spec, points=subset(spec, plan)), found)
        jobs += [(rule, ruled(spec, plan, rule)) for rule in RULES]
        jobs.append(("fine", ruled(spec, plan, "ceiling")))
    return jobs


# RUNS
# Every tran line is followed by a count of the time points it took, which the flow's decks do not
# carry, so these runs do not share the run cache.
TRAN = re.compile(r"^tran .*$", re.M)


def counted(text):
    count = itertools.count()
    return TRAN.sub(lambda match: f"{match.group(0)}\nlet steps{next(count)} = length(time)", text)


def step_echoes(text):
    """Each point's echo line followed by the count of its own tran."""
    lines, index = [], 0
    for line in text.split("\n"):
        lines.append(line)
        found = re.match(r'^echo "poplin (\d+) ', line)
        if found:
            lines.append(f'echo "poplin {found.group(1)} steps $&steps{index}"')
            index += 1
    return "\n".join(lines)


def run_rule(rule, spec):
    """One deck at one rule, its windows grown as the runner grows them: values, growths and steps
    per point, its CPU seconds and the first error line. A run is kept under the key of its first
    deck text and not run again."""
    netlist = str(Path(spec["netlist"]).resolve())
    model_card = str(asap7.model_card(spec["corner"]))
    text = deck.render(spec, netlist, model_card)
    kept = OUT / "runs" / f"{runner.deck_key(settings.fine(text) if rule == 'fine' else text)}.json"
    if kept.is_file():
        return json.loads(kept.read_text())
    record = measured(rule, spec)
    kept.parent.mkdir(parents=True, exist_ok=True)
    kept.write_text(json.dumps(record, indent=1) + "\n")
    return record


def measured(rule, spec):
    folder = OUT / "run" / spec["corner"] / spec["cell"]["name"] / spec["name"] / rule
    run = settings.run_deck(spec, rule, folder=folder, transform=lambda text: step_echoes(counted(text)))
    error = run["error"]
    missed = [str(point["id"]) for point in spec["points"] if point["id"] not in run["values"]]
    if missed and not error:
        error = f"not measured at points {', '.join(missed)}"
    return {"rule": rule, "cell": spec["cell"]["name"], "corner": spec["corner"], "deck": spec["name"],
            "points": {str(point["id"]): {"slew": point["slew"], "load": point["load"],
                                          "step": point.get("step")} for point in spec["points"]},
            "values": {str(key): value for key, value in run["values"].items()},
            "growths": {str(key): value for key, value in run["growths"].items()},
            "steps": {str(key): value for key, value in run["steps"].items()},
            "cpu_s": run["cpu"], "error": error}


# COMPARISON

def shares(run, fine):
    """{point: (share of the bound, measure, ours, fine)} of the larger share at each point; a point
    that either run lacks has no entry."""
    found = {}
    for key, values in run["values"].items():
        reference = fine["values"].get(key)
        if reference is None:
            continue
        worst = None
        for name in sorted(values):
            share = abs(values[name] - reference[name]) / settings.bound(reference[name])
            if worst is None or share > worst[0]:
                worst = (share, name, values[name], reference[name])
        found[key] = worst
    return found


def summary_rows(runs):
    """One row per cell, corner and rule."""
    by_deck = {}
    for run in runs:
        by_deck.setdefault((run["cell"], run["corner"], run["deck"]), {})[run["rule"]] = run
    groups = {}
    for (cell, corner, name), decks in by_deck.items():
        fine = decks["fine"]
        for rule in RULES:
            run = decks[rule]
            group = groups.setdefault((cell, corner, rule), {"cell": cell, "corner": corner, "rule": rule,
                                                             "points": 0, "compared": 0, "within": 0,
                                                             "worst": None, "cpu_s": 0.0, "steps": 0,
                                                             "growths": 0, "errors": [], "fine_cpu_s": 0.0})
            count = len(run["points"])
            group["points"] += count
            group["cpu_s"] += run["cpu_s"]
            group["fine_cpu_s"] += fine["cpu_s"]
            group["steps"] += sum(run["steps"].values())
            group["growths"] += sum(run["growths"].values())
            for failed in (run, fine):
                if failed["error"]:
                    group["errors"].append(f"{name} {failed['rule']}: {failed['error']}")
            for key, (share, measure, ours, best) in shares(run, fine).items():
                group["compared"] += 1
                group["within"] += share <= 1.0
                point = run["points"][key]
                if group["worst"] is None or share > group["worst"]["share"]:
                    group["worst"] = {"share": share, "deck": name, "point": key, "measure": measure,
                                      "ours_ps": ours / settings.PS, "fine_ps": best / settings.PS,
                                      "slew": point["slew"], "load": point["load"]}
    return list(groups.values())


def adopted(rows):
    """The transition rule that passes every compared point of every cell and corner with no error, the
    one with the fewest CPU seconds; None when none does."""
    totals = {}
    for row in rows:
        if RULES[row["rule"]] is None:
            continue
        entry = totals.setdefault(row["rule"], {"cpu_s": 0.0, "good": True})
        entry["cpu_s"] += row["cpu_s"]
        entry["good"] = entry["good"] and not row["errors"] and row["compared"] == row["points"] \
            and row["within"] == row["compared"]
    good = [(entry["cpu_s"], rule) for rule, entry in totals.items() if entry["good"]]
    return min(good)[1] if good else None


# REPORT

def report(runs):
    rows = summary_rows(runs)
    lines = ["| cell | corner | rule | points | within the rule | worst share | worst point | CPU s per point | "
             "steps per point | growths | fine CPU s per point |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        worst = row["worst"]
        where = (f"{worst['deck']} {worst['measure']} at {worst['slew']:g} ps, {worst['load']:g} fF: "
                 f"{worst['ours_ps']:.3f} against {worst['fine_ps']:.3f} ps") if worst else "-"
        lines.append(f"| {row['cell']} | {row['corner']} | {row['rule']} | {row['points']} | {row['within']} of "
                     f"{row['compared']} | {worst['share']:.3f} | {where} | {row['cpu_s'] / row['points']:.3f} | "
                     f"{row['steps'] / row['points']:.0f} | {row['growths']} | "
                     f"{row['fine_cpu_s'] / row['points']:.2f} |" if worst else
                     f"| {row['cell']} | {row['corner']} | {row['rule']} | {row['points']} | 0 of 0 | - | - | "
                     f"{row['cpu_s'] / row['points']:.3f} | {row['steps'] / row['points']:.0f} | {row['growths']} | "
                     f"{row['fine_cpu_s'] / row['points']:.2f} |")
    chosen = adopted(rows)
    total = sum(run["cpu_s"] for run in runs)
    fine = sum(run["cpu_s"] for run in runs if run["rule"] == "fine")
    lines += ["", f"Adopted by the rule: {chosen or 'none, no transition rule kept every point within the rule'}",
              "", f"CPU of the study: {total:.0f} s, {fine:.0f} s of it in the fine reference"]
    for row in rows:
        for error in row["errors"]:
            lines.append(f"MISS run {row['corner']}/{row['cell']}: {error}")
        if row["worst"] and row["within"] < row["compared"]:
            lines.append(f"MISS figure {row['corner']}/{row['cell']} {row['rule']}: "
                         f"{row['compared'] - row['within']} points outside the rule")
    write_report(OUT, lines)
    return 0 if chosen else 1


def main(argv=None):
    parser = study_parser("python3 -m poplin.study.step")
    parser.add_argument("--targets", nargs="+", help="CORNER/CELL pairs in place of the fixed list")
    arguments = parser.parse_args(argv)
    if arguments.rows:
        return report(json.loads(arguments.rows.read_text()))
    targets = TARGETS
    if arguments.targets:
        targets = [(target.split("/", 1)[1], target.split("/", 1)[0]) for target in arguments.targets]

    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = [job for found in pool.map(cell_jobs, *zip(*targets)) for job in found]
        # The fine runs and FAx1 first, because they are the long ones.
        jobs.sort(key=lambda job: (job[0] != "fine", not job[1]["cell"]["name"].startswith("FAx1")))
        runs = list(pool.map(run_rule, *zip(*jobs)))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "rows.json").write_text(json.dumps(runs, indent=1) + "\n")
    return report(runs)


if __name__ == "__main__":
    sys.exit(run_study(main, "step"))
