import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from poplin import config
from poplin.char import nodes, plan as planning, states
from poplin.char.bound import first_and_last
from poplin.char.prepare import cache, function_of, prepare
from poplin.kit import header as kit_header
from poplin.spice import deck, runner, settings
from poplin.study import run_study, study_parser, write_report

OUT = Path("build") / "study" / "states"
VARIANTS = ("today", "static", "alternate")


# STATES

def cell_decks(cell_name, corner, folder):
    """(cell, static states of every vector, every timing and capacitance deck, CPU seconds of the
    state solves) of one cell at one corner."""
    cell_plan, view, netlist, shipped = prepare(cell_name, corner, config.load())
    circuit = nodes.read_circuit(view.netlist, view.name)
    cell = planning.cell_dict(view)
    before = settings.children_cpu()
    found = states.cell_states(cell, circuit, corner, str(netlist), cell_plan.loads[0], folder, cache())
    state_cpu = settings.children_cpu() - before
    _, table, arcs = function_of(cell_plan, view, corner, netlist)
    specs = planning.deck_specs(cell_plan, cell, corner, str(netlist), kit_header.thresholds(shipped), table, arcs)
    return cell, found, specs, state_cpu


def plan_cell(cell_name, corner):
    """Static states of every vector, and the deck jobs of each state with a listed node."""
    cell, found, specs, state_cpu = cell_decks(cell_name, corner, OUT / "run" / corner / cell_name / "states")
    jobs = []
    for spec in specs:
        record = found[states.initial_vector(spec)]
        if not record["listed"] or record["error"]:
            continue
        spec = first_and_last(spec)
        jobs.append({"cell": cell_name, "corner": corner, "deck": spec["name"], "kind": spec["kind"],
                     "vector": record["vector"], "listed": sorted(record["listed"]),
                     "specs": {"today": spec, "static": dict(spec, state=states.deck_state(record)),
                               "alternate": dict(spec, state=states.deck_state(record, alternate=True))}})
    rows = []
    for record in found.values():
        row = {"cell": cell_name, "corner": corner, **{key: record.get(key) for key in
               ("vector", "listed", "solves", "refined", "spread_v", "worst_node", "error", "search")}}
        alternate = record["alternate"] or {}
        row.update(alternate=alternate.get("start"), distance_v=alternate.get("distance_v"))
        rows.append(row)
    return rows, jobs, state_cpu


# DECKS

def run_variant(spec, variant):
    folder = OUT / "run" / spec["corner"] / spec["cell"]["name"] / spec["name"] / variant
    before = settings.children_cpu()
    try:
        points = runner.simulate(spec, ".", folder, cache(), deck.measures(spec))
        record = {"status": "converged", "error": None, "points": {str(k): v for k, v in points.items()}}
    except runner.SimulationError as error:
        record = {"status": "failed", "error": str(error).splitlines()[0], "points": {}}
    record.update(variant=variant, cpu_s=settings.children_cpu() - before)
    return record


def compare(job, ours, reference):
    """Moves of one variant against another at every point and measure, largest share first."""
    failed = [f"{run['variant']}: {run['error']}" for run in (ours, reference) if run["status"] != "converged"]
    if failed:
        return None, failed
    try:
        return states.proof_moves(job["specs"]["today"], reference["points"], ours["points"]), []
    except states.StateError as error:
        return None, [str(error)]


def worst_ratio(moves):
    return abs(moves[0][2]) / moves[0][4] if moves else None


def describe(item, kind):
    unit = "ps" if kind == "timing" else "fF"
    share = f" ({item[3]:+.3f} %)" if item[3] is not None else ""
    return f"{item[1]} at point {item[0]} {item[2]:+.4f} {unit}{share}, bound {item[4]:.4f} {unit}"


# REPORT

def millivolts(value):
    return "-" if value is None else f"{value * 1e3:.4f}"


def state_table(state_rows, cpu):
    lines = ["| cell | corner | vectors | with listed nodes | failed | largest spread (mV) | node | "
             "largest alternate distance (mV) | CPU s |", "|---|---|---|---|---|---|---|---|---|"]
    groups = {}
    for row in state_rows:
        groups.setdefault((row["cell"], row["corner"]), []).append(row)
    for (cell, corner), group in groups.items():
        solved = [row for row in group if not row["error"]]
        widest = max(solved, key=lambda row: row["spread_v"], default=None)
        distances = [row["distance_v"] for row in solved if row["distance_v"] is not None]
        cpu_text = f"{cpu[(cell, corner)]:.1f}" if (cell, corner) in cpu else "-"
        lines.append(f"| {cell} | {corner} | {len(group)} | {sum(bool(r['listed']) for r in group)} | "
                     f"{len(group) - len(solved)} | {millivolts(widest and widest['spread_v'])} | "
                     f"{widest['worst_node'] if widest else '-'} | {millivolts(max(distances, default=None))} | "
                     f"{cpu_text} |")
    return lines


def search_table(state_rows):
    """Largest search counts over every solve of the vectors of each cell and corner."""
    lines = ["| cell | corner | solves | largest Newton iterations of a solve without steps | solves with gmin "
             "or source steps | fallback starts | largest iterations of any solve | largest gmin steps | "
             "largest source steps |", "|---|---|---|---|---|---|---|---|---|"]
    groups = {}
    for row in state_rows:
        if row.get("search"):
            groups.setdefault((row["cell"], row["corner"]), []).append(row["search"])
    for (cell, corner), found in groups.items():
        lines.append(f"| {cell} | {corner} | {sum(item['solves'] for item in found)} | "
                     f"{max(item['newton'] for item in found)} | {sum(item['stepped'] for item in found)} | "
                     f"{sum(item['fallbacks'] for item in found)} | {max(item['iterations'] for item in found)} | "
                     f"{max(item['gmin_steps'] for item in found)} | {max(item['source_steps'] for item in found)} |")
    return lines


def deck_rows_of(jobs, runs):
    rows = []
    for job in jobs:
        key = (job["corner"], job["cell"], job["deck"])
        moved, problems = compare(job, runs[key + ("static",)], runs[key + ("today",)])
        proof, proof_problems = compare(job, runs[key + ("alternate",)], runs[key + ("static",)])
        rows.append({"cell": job["cell"], "corner": job["corner"], "deck": job["deck"], "kind": job["kind"],
                     "vector": job["vector"], "listed": job["listed"], "moves": moved, "proof": proof,
                     "problems": list(dict.fromkeys(problems + proof_problems)),
                     "cpu_s": sum(runs[key + (variant,)]["cpu_s"] for variant in VARIANTS)})
    return rows


def summary_table(deck_rows):
    """Largest move against today's decks and largest proof share, per cell and corner."""
    lines = ["| cell | corner | deck states | largest move against today | largest proof share | CPU s |",
             "|---|---|---|---|---|---|"]
    groups = {}
    for row in deck_rows:
        groups.setdefault((row["cell"], row["corner"]), []).append(row)
    for (cell, corner), group in groups.items():
        moved = [row for row in group if row["moves"]]
        proved = [row for row in group if row["proof"]]
        move = max(moved, key=lambda row: worst_ratio(row["moves"]), default=None)
        proof = max(proved, key=lambda row: worst_ratio(row["proof"]), default=None)
        move_text = f"{move['deck']}: {describe(move['moves'][0], move['kind'])}" if move else "-"
        proof_text = f"{worst_ratio(proof['proof']):.3f} ({proof['deck']})" if proof else "-"
        lines.append(f"| {cell} | {corner} | {len(group)} | {move_text} | {proof_text} | "
                     f"{sum(row['cpu_s'] for row in group):.0f} |")
    return lines


def report(state_rows, deck_rows, cpu):
    failed_states = [row for row in state_rows if row["error"]]
    lines = state_table(state_rows, cpu)
    lines += ["", f"{len(state_rows) - len(failed_states)} of {len(state_rows)} vectors solved from every start"]
    for row in failed_states:
        lines.append(f"MISS state {row['corner']}/{row['cell']}/{row['vector']}: {row['error']}")
    lines += [""] + search_table(state_rows)
    lines += [""] + summary_table(deck_rows)

    over = [row for row in deck_rows if row["moves"] and worst_ratio(row["moves"]) > 1.0]
    lines += ["", f"Deck states with a listed node: {len(deck_rows)}, "
                  f"{sum(r['cpu_s'] for r in deck_rows):.0f} CPU-s for three runs of two points each", "",
              f"Moves of the static state against today's decks over 0.2 % or 0.1 ps (0.001 fF): {len(over)}", "",
              "| cell | corner | deck | listed nodes | largest move |", "|---|---|---|---|---|"]
    for row in sorted(over, key=lambda r: -worst_ratio(r["moves"])):
        lines.append(f"| {row['cell']} | {row['corner']} | {row['deck']} | {' '.join(row['listed'])} | "
                     f"{describe(row['moves'][0], row['kind'])} |")

    ranked = sorted((row for row in deck_rows if row["proof"]), key=lambda r: -worst_ratio(r["proof"]))
    unproven = [row for row in ranked if worst_ratio(row["proof"]) > states.PROOF_SHARE]
    lines += ["", "Decks run from the alternate solution against the saved state, largest share of the bound",
              "", "| cell | corner | deck | share of bound | move |", "|---|---|---|---|---|"]
    for row in ranked[:10]:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['deck']} | {worst_ratio(row['proof']):.3f} | "
                     f"{describe(row['proof'][0], row['kind'])} |")
    # A deck of today's search that fails is a finding of the study, not a miss of the static state.
    failed = [row for row in deck_rows if any(not problem.startswith("today:") for problem in row["problems"])]
    today = [row for row in deck_rows if any(problem.startswith("today:") for problem in row["problems"])]
    lines += ["", f"{len(ranked) - len(unproven)} of {len(deck_rows)} deck states proven within "
                  f"{states.PROOF_SHARE:g} of the bound; {len(failed)} have a failed run from a static state, "
                  f"and today's search fails on {len(today)}"]
    for row in today:
        lines.append(f"today's search fails on {row['corner']}/{row['cell']}/{row['deck']}: "
                     f"{'; '.join(row['problems'])}")
    for row in unproven:
        lines.append(f"MISS proof {row['corner']}/{row['cell']}/{row['deck']}: "
                     f"{describe(row['proof'][0], row['kind'])}, {worst_ratio(row['proof']):.2f} of the bound")
    for row in failed:
        lines.append(f"MISS run {row['corner']}/{row['cell']}/{row['deck']}: {'; '.join(row['problems'])}")
    write_report(OUT, lines)
    (OUT / "rows.json").write_text(json.dumps({"states": state_rows, "decks": deck_rows,
                                               "cpu": [[*key, value] for key, value in cpu.items()]},
                                              indent=1) + "\n")
    return 1 if failed_states or unproven or failed else 0


# MAIN

def main(argv=None):
    parser = study_parser("python3 -m poplin.study.states")
    arguments = parser.parse_args(argv)

    if arguments.rows:
        saved = json.loads(arguments.rows.read_text())
        cpu = {(cell, corner): value for cell, corner, value in saved.get("cpu", [])}
        return report(saved["states"], saved["decks"], cpu)

    targets = [(cell, corner) for cell in arguments.cells for corner in arguments.corners]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        planned = dict(zip(targets, pool.map(plan_cell, *zip(*targets))))
        state_rows = [row for rows, _, _ in planned.values() for row in rows]
        jobs = [job for _, found, _ in planned.values() for job in found]
        cpu = {key: value[2] for key, value in planned.items()}
        # The long FAx1 decks go first so that they do not finish last.
        order = sorted(((job, variant) for job in jobs for variant in VARIANTS),
                       key=lambda pair: not pair[0]["cell"].startswith("FAx1"))
        futures = {(job["corner"], job["cell"], job["deck"], variant):
                   pool.submit(run_variant, job["specs"][variant], variant) for job, variant in order}
        runs = {key: future.result() for key, future in futures.items()}
    return report(state_rows, deck_rows_of(jobs, runs), cpu)


if __name__ == "__main__":
    sys.exit(run_study(main, "states"))
