import json
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from poplin import config
from poplin.char import function, nodes, plan as planning, states
from poplin.char.bound import first_and_last, moves
from poplin.char.prepare import cache, function_of, prepare
from poplin.kit import asap7, header as kit_header
from poplin.spice import deck, runner, settings
from poplin.study import CELLS, run_study, study_parser, write_report

OUT = Path("build") / "study" / "tolerance"
FAILED = OUT / "failed"  # failed and crawled runs by deck key
CACHED_ONLY = False      # a report from the run cache alone counts a run without a result as not run
# Current tolerances tried, tightest first. The fine reference tries them in the same order.
CANDIDATES = ("1e-12", "1e-11", "1e-10", "1e-9")
# The fine reference of FAx1's timing decks at the last grid point (320 ps, 92.16 fF) took 300 to
# more than 1,000 CPU-s a deck in a first run, and four times more with each window growth, so it
# runs at the first point alone there. Those last points are compared between candidates instead.
FIRST_POINT_ONLY = {("FAx1", "timing")}


def options(abstol):
    return f"abstol={abstol}"


def cpu_now():
    return settings.children_cpu()


# RUNS

def run(spec, folder, transform=None):
    """One deck through the cache: status, first error line, points and the CPU seconds of the
    run that made the result (kept with a cached result). The run cache keeps only finished runs,
    so a failed or crawled run is kept under the study's own folder by the same key and is not run
    again."""
    before = cpu_now()
    key = deck_key(spec, transform)
    failed = FAILED / f"{key}.json"
    if failed.is_file():
        return json.loads(failed.read_text())
    if CACHED_ONLY:
        record = cache().get(key)
        if record is None or runner.incomplete(record["points"], spec, deck.measures(spec)):
            return {"status": "not run", "error": "no result in the cache", "points": {}, "cpu_s": 0.0}
    try:
        points = runner.simulate(spec, ".", folder, cache(), deck.measures(spec), transform=transform)
    except runner.SimulationError as error:
        message = str(error)
        status = "crawled" if "interrupted" in message.lower() else "failed"
        result = {"status": status, "error": message.splitlines()[0], "points": {}, "cpu_s": cpu_now() - before}
        failed.parent.mkdir(parents=True, exist_ok=True)
        failed.write_text(json.dumps(result, indent=1) + "\n")
        return result
    record = cache().get(key) or {}
    return {"status": "finished", "error": None, "points": {str(k): v for k, v in points.items()},
            "cpu_s": record.get("cpu_s", cpu_now() - before)}


def deck_key(spec, transform=None):
    text = runner.rendered(spec, ".")[0]
    return runner.deck_key(transform(text) if transform else text)


def fine_transform(abstol):
    chosen = dict(settings.FINE_OPTIONS, abstol=abstol)
    return lambda text: settings.fine(text, chosen)


def solve_cell(cell_name, corner, abstol):
    """The function walk and the static states of one cell and corner at one tolerance."""
    cell_plan, view, netlist, _ = prepare(cell_name, corner, config.load())
    circuit = nodes.read_circuit(view.netlist, view.name)
    cell = planning.cell_dict(view)
    _, base_table, _ = function_of(cell_plan, view, corner, netlist)
    folder = OUT / "run" / corner / cell_name / f"abstol{abstol}"

    before = cpu_now()
    walk = dict(planning.walk_spec(cell_plan, cell, corner, str(netlist)), options=options(abstol))
    result = {"cell": cell_name, "corner": corner, "abstol": abstol, "walk": "finished", "walk_error": None}
    try:
        points = runner.simulate(walk, ".", folder / "walk", cache(), view.outputs)
        if function.truth_table(cell, points, asap7.CORNERS[corner].vdd) != base_table:
            result.update(walk="differs", walk_error="truth table differs from the flow's walk")
    except (runner.SimulationError, function.FunctionError) as error:
        result.update(walk="failed", walk_error=str(error).splitlines()[0])
    result["walk_cpu_s"] = cpu_now() - before

    before = cpu_now()
    result["states"] = states.cell_states(cell, circuit, corner, str(netlist), cell_plan.loads[0],
                                          folder / "states", cache(), options(abstol))
    result["states_cpu_s"] = cpu_now() - before
    return result


def cell_specs(cell_name, corner):
    """Every timing and capacitance deck of one cell and corner, at its first and last grid point."""
    data = config.load()
    cell_plan, view, netlist, shipped = prepare(cell_name, corner, data)
    cell, table, arcs = function_of(cell_plan, view, corner, netlist)
    specs = planning.deck_specs(cell_plan, cell, corner, str(netlist), kit_header.thresholds(shipped), table, arcs)
    return [first_and_last(spec) for spec in specs]


def candidate_spec(spec, abstol, found):
    """The deck at one tolerance from that tolerance's static state, or None without a state."""
    record = found[states.initial_vector(spec)]
    if record["error"]:
        return None
    return dict(spec, options=options(abstol), state=states.deck_state(record))


def run_candidate(spec, abstol):
    if spec is None:
        return {"status": "no state", "error": "the vector before the edge has no static state", "points": {},
                "cpu_s": 0.0}
    folder = OUT / "run" / spec["corner"] / spec["cell"]["name"] / spec["name"] / f"abstol{abstol}"
    return run(spec, folder)


def first_point_only(spec):
    return (spec["cell"]["name"].split("_")[0], spec["kind"]) in FIRST_POINT_ONLY


def fine_spec(spec):
    return dict(spec, points=spec["points"][:1]) if first_point_only(spec) else spec


def run_fine(specs, coarse):
    """The fine reference of one deck: the tightest tolerance at which the deck's own run finished
    and the fine run finishes too. A fine run where the deck's own run did not finish is not tried,
    because a crawl of the fine run costs ten times that of the deck."""
    notes = []
    for abstol in CANDIDATES:
        spec = specs[abstol] and fine_spec(specs[abstol])
        if coarse[abstol]["status"] != "finished":
            notes.append(f"{abstol}: not tried, the deck's own run {coarse[abstol]['status']}")
            continue
        folder = OUT / "run" / spec["corner"] / spec["cell"]["name"] / spec["name"] / f"fine{abstol}"
        record = run(spec, folder, fine_transform(abstol))
        if record["status"] == "finished":
            return dict(record, ran_at=abstol, notes=notes)
        notes.append(f"{abstol}: {record['status']}, {record['error']}")
    return {"status": "failed", "error": "no tolerance finished", "points": {}, "cpu_s": 0.0, "ran_at": None,
            "notes": notes}


# COMPARISON

def worst_move(spec, points, reference):
    """(share of the bound, point, measure, move, move in %, bound) of the largest move of a deck's
    figures against its reference, at the points the reference has; a figure missing on either side
    is an error."""
    shares = deck.charge_share_map(spec["thresholds"], spec["edge"])
    found = moves(spec, points, reference, shares, asap7.CORNERS[spec["corner"]].vdd)
    if not found or any(item[2] is None for item in found):
        raise ValueError(f"{spec['name']}: a figure of the deck or of its reference is missing")
    worst = max(found, key=lambda item: abs(item[2]) / item[4])
    return (abs(worst[2]) / worst[4], *worst[:5])


def deck_row(spec, coarse, fine):
    """Each candidate against the fine reference, and at every point against the tightest candidate
    that finished (the spread), which is the move the tolerance alone makes. Where the fine reference
    has the first point alone, the spread is the only comparison at the last point."""
    row = {"cell": spec["cell"]["name"], "corner": spec["corner"], "deck": spec["name"], "kind": spec["kind"],
           "fine_at": fine.get("ran_at"), "fine_notes": fine.get("notes", []), "fine_cpu_s": fine["cpu_s"],
           "first_point_only": first_point_only(spec), "candidates": {}}
    finished = [abstol for abstol in CANDIDATES if coarse[abstol]["status"] == "finished"]
    for abstol in CANDIDATES:
        run_record = coarse[abstol]
        entry = {"status": run_record["status"], "error": run_record["error"], "cpu_s": run_record["cpu_s"],
                 "share": None, "worst": None, "spread": None, "spread_worst": None}
        if run_record["status"] == "finished" and fine["status"] == "finished":
            share, *worst = worst_move(spec, run_record["points"], fine["points"])
            entry.update(share=share, worst=worst)
        if run_record["status"] == "finished":
            spread, *worst = worst_move(spec, run_record["points"], coarse[finished[0]]["points"])
            entry.update(spread=spread, spread_worst=[*worst, finished[0]])
        row["candidates"][abstol] = entry
    return row


def common_misses(deck_rows):
    """Decks outside the rule at every candidate that was compared on them. The tolerance does not
    put these outside, so they are misses of the deck's other settings."""
    found = set()
    for row in deck_rows:
        shares = [entry["share"] for entry in row["candidates"].values() if entry["share"] is not None]
        if shares and min(shares) > 1.0:
            found.add((row["corner"], row["cell"], row["deck"]))
    return found


def summarise(abstol, solves, deck_rows):
    """Counts and the worst figure of one candidate over every cell and corner, over all decks and over
    the decks that some candidate brings within the rule."""
    mine = [solve for solve in solves if solve["abstol"] == abstol]
    vectors = [record for solve in mine for record in solve["states"].values()]
    entries = [(row, row["candidates"][abstol]) for row in deck_rows]
    compared = [(row, entry) for row, entry in entries if entry["share"] is not None]
    worst = max(compared, key=lambda pair: pair[1]["share"], default=None)
    common = common_misses(deck_rows)
    own = [(row, entry) for row, entry in compared if (row["corner"], row["cell"], row["deck"]) not in common]
    worst_own = max(own, key=lambda pair: pair[1]["share"], default=None)
    summary = {
        "abstol": abstol,
        "walks": len(mine), "walks_finished": sum(solve["walk"] == "finished" for solve in mine),
        "vectors": len(vectors), "vectors_solved": sum(not record["error"] for record in vectors),
        "decks": len(entries), "decks_finished": sum(entry["status"] == "finished" for _, entry in entries),
        "decks_crawled": sum(entry["status"] == "crawled" for _, entry in entries),
        "decks_without_state": sum(entry["status"] == "no state" for _, entry in entries),
        "compared": len(compared), "within": sum(entry["share"] <= 1.0 for _, entry in compared),
        "worst_share": worst[1]["share"] if worst else None,
        "worst_deck": f"{worst[0]['corner']}/{worst[0]['cell']}/{worst[0]['deck']}" if worst else None,
        "worst": worst[1]["worst"] if worst else None,
        "common_misses": len(common),
        "worst_share_own": worst_own[1]["share"] if worst_own else None,
        "worst_deck_own": f"{worst_own[0]['corner']}/{worst_own[0]['cell']}/{worst_own[0]['deck']}" if worst_own else None,
        "worst_own": worst_own[1]["worst"] if worst_own else None,
        "cpu_s": sum(entry["cpu_s"] for _, entry in entries)
        + sum(solve["walk_cpu_s"] + solve["states_cpu_s"] for solve in mine),
    }
    spreads = [(row, entry) for row, entry in entries if entry["spread"] is not None]
    widest = max(spreads, key=lambda pair: pair[1]["spread"], default=None)
    summary.update(spread_share=widest[1]["spread"] if widest else None,
                   spread_deck=f"{widest[0]['corner']}/{widest[0]['cell']}/{widest[0]['deck']}" if widest else None,
                   spread_worst=widest[1]["spread_worst"] if widest else None)
    summary["complete"] = (summary["walks_finished"] == summary["walks"]
                           and summary["vectors_solved"] == summary["vectors"]
                           and summary["decks_finished"] == summary["decks"]
                           and summary["compared"] == summary["decks"])
    return summary


def pick(summaries):
    """The candidate whose every walk, solve and deck finished and was compared, with every figure
    within the rule, least worst share first and the tighter tolerance on a tie; None when none is."""
    eligible = [s for s in summaries if s["complete"] and s["worst_share"] is not None and s["worst_share"] <= 1.0]
    if not eligible:
        return None
    return min(eligible, key=lambda s: (s["worst_share"], float(s["abstol"])))["abstol"]


def pick_past_common_misses(summaries):
    """As pick, with the worst share taken over the decks that some candidate brings within the rule,
    for a study where every candidate misses the same decks; None when no candidate qualifies."""
    eligible = [s for s in summaries if s["complete"] and s["worst_share_own"] is not None
                and s["worst_share_own"] <= 1.0]
    if not eligible:
        return None
    return min(eligible, key=lambda s: (s["worst_share_own"], float(s["abstol"])))["abstol"]


# REPORT

def cpu_per_point(deck_rows, abstol):
    """CPU seconds per grid point of the finished decks of each cell and corner (two points a deck)."""
    groups = {}
    for row in deck_rows:
        entry = row["candidates"][abstol]
        if entry["status"] == "finished":
            groups.setdefault((row["cell"], row["corner"]), []).append(entry["cpu_s"] / 2.0)
    return {key: sum(values) / len(values) for key, values in groups.items()}


def shown(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def describe(worst, kind):
    if not worst:
        return "-"
    point, measure, move, percent, limit = worst
    unit = "ps" if kind == "timing" else "fF"
    share = f" ({percent:+.3f} %)" if percent is not None else ""
    return f"{measure} at point {point} {move:+.4f} {unit}{share}, bound {limit:.4f} {unit}"


def report(solves, deck_rows):
    summaries = [summarise(abstol, solves, deck_rows) for abstol in CANDIDATES]
    chosen = pick(summaries)
    past = pick_past_common_misses(summaries)
    kinds = {f"{row['corner']}/{row['cell']}/{row['deck']}": row["kind"] for row in deck_rows}
    lines = ["| abstol (A) | walks finished | vectors solved | decks finished | crawled | without a state | "
             "decks within the rule | worst share of the bound | worst deck | worst move | CPU s |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in summaries:
        lines.append(f"| {s['abstol']} | {s['walks_finished']} of {s['walks']} | {s['vectors_solved']} of "
                     f"{s['vectors']} | {s['decks_finished']} of {s['decks']} | {s['decks_crawled']} | "
                     f"{s['decks_without_state']} | {s['within']} of {s['compared']} | {shown(s['worst_share'])} | "
                     f"{s['worst_deck'] or '-'} | {describe(s['worst'], kinds.get(s['worst_deck']))} | "
                     f"{s['cpu_s']:.0f} |")
    lines += ["", f"Adopted by the rule: {chosen or 'none, no candidate finished every run within the rule'}", "",
              f"Decks outside the rule at every candidate compared on them: {summaries[0]['common_misses']}", "",
              "| abstol (A) | worst share over the other decks | deck | move |", "|---|---|---|---|"]
    for s in summaries:
        lines.append(f"| {s['abstol']} | {shown(s['worst_share_own'])} | {s['worst_deck_own'] or '-'} | "
                     f"{describe(s['worst_own'], kinds.get(s['worst_deck_own']))} |")
    lines += ["", f"Within the rule past those decks: {past or 'none'}", ""]
    lines += ["Largest move of any figure against the tightest candidate that finished the deck", "",
              "| abstol (A) | largest share of the bound | deck | move |", "|---|---|---|---|"]
    for s in summaries:
        worst = s["spread_worst"]
        against = f" against {worst[5]}" if worst else ""
        lines.append(f"| {s['abstol']} | {shown(s['spread_share'])} | {s['spread_deck'] or '-'} | "
                     f"{describe(worst[:5] if worst else None, kinds.get(s['spread_deck']))}{against} |")
    lines.append("")

    at = {}
    for row in deck_rows:
        at[row["fine_at"]] = at.get(row["fine_at"], 0) + 1
    lines.append("Fine reference ran at: " + ", ".join(f"{key or 'no tolerance'} on {count} decks"
                                                      for key, count in sorted(at.items(), key=str)))
    lines += ["", "| deck | fine reference ran at | tolerances passed over |", "|---|---|---|"]
    for row in deck_rows:
        if row["fine_at"] != CANDIDATES[0]:
            lines.append(f"| {row['corner']}/{row['cell']}/{row['deck']} | {row['fine_at'] or 'none'} | "
                         f"{'; '.join(row['fine_notes'])} |")

    lines += ["", "CPU seconds per point, first and last grid points of every deck",
              "", "| cell | corner | " + " | ".join(f"abstol {a}" for a in CANDIDATES) + " |",
              "|---|---|" + "---|" * len(CANDIDATES)]
    per_point = {abstol: cpu_per_point(deck_rows, abstol) for abstol in CANDIDATES}
    keys = sorted({key for table in per_point.values() for key in table},
                  key=lambda key: (CELLS.index(key[0].split("_")[0]), key[1]))
    for key in keys:
        lines.append(f"| {key[0]} | {key[1]} | "
                     + " | ".join(shown(per_point[a].get(key), 2) for a in CANDIDATES) + " |")

    lines += [""]
    for solve in solves:
        if solve["walk"] != "finished":
            lines.append(f"MISS walk {solve['corner']}/{solve['cell']} at {solve['abstol']}: {solve['walk_error']}")
        for key, record in sorted(solve["states"].items()):
            if record["error"]:
                lines.append(f"MISS state {solve['corner']}/{solve['cell']}/{key} at {solve['abstol']}: "
                             f"{record['error']}")
    common = common_misses(deck_rows)
    for row in deck_rows:
        name = f"{row['corner']}/{row['cell']}/{row['deck']}"
        every = " (outside at every candidate)" if (row["corner"], row["cell"], row["deck"]) in common else ""
        for abstol, entry in row["candidates"].items():
            if entry["status"] != "finished":
                lines.append(f"MISS run {name} at {abstol}: {entry['status']}, {entry['error']}")
            elif entry["share"] is not None and entry["share"] > 1.0:
                lines.append(f"MISS figure {name} at {abstol}: {describe(entry['worst'], row['kind'])}, "
                             f"{entry['share']:.2f} of the bound{every}")
        if row["fine_at"] is None:
            lines.append(f"MISS reference {name}: {'; '.join(row['fine_notes'])}")
    write_report(OUT, lines)
    return 0 if chosen or past else 1


def save(solves, deck_rows):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "rows.json").write_text(json.dumps({"solves": solves, "decks": deck_rows}, indent=1) + "\n")


# MAIN

def main(argv=None):
    parser = study_parser("python3 -m poplin.study.tolerance")
    parser.add_argument("--cached", action="store_true",
                        help="report from the run cache alone; a deck run without a result counts as not run")
    arguments = parser.parse_args(argv)
    global CACHED_ONLY, OUT
    CACHED_ONLY = arguments.cached
    if CACHED_ONLY:
        OUT = OUT / "cached"

    if arguments.rows:
        saved = json.loads(arguments.rows.read_text())
        return report(saved["solves"], saved["decks"])

    targets = [(cell, corner) for cell in arguments.cells for corner in arguments.corners]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        planned = dict(zip(targets, pool.map(cell_specs, *zip(*targets))))
        solve_futures = [pool.submit(solve_cell, cell, corner, abstol)
                         for cell, corner in targets for abstol in CANDIDATES]
        solves = [future.result() for future in solve_futures]
        found = {(s["cell"], s["corner"], s["abstol"]): s["states"] for s in solves}

        # FAx1 decks first, because they are the long ones.
        decks = sorted(((cell, corner, spec) for (cell, corner), specs in planned.items() for spec in specs),
                       key=lambda item: not item[0].startswith("FAx1"))
        specs, coarse, waiting = {}, {}, {}
        for cell, corner, spec in decks:
            key = (corner, cell, spec["name"])
            specs[key] = {a: candidate_spec(spec, a, found[(cell, corner, a)]) for a in CANDIDATES}
            for abstol in CANDIDATES:
                waiting[pool.submit(run_candidate, specs[key][abstol], abstol)] = (key, abstol)
        fine = {}
        for future in as_completed(list(waiting)):
            key, abstol = waiting[future]
            coarse.setdefault(key, {})[abstol] = future.result()
            if len(coarse[key]) == len(CANDIDATES):
                fine[key] = pool.submit(run_fine, specs[key], coarse[key])
        fine = {key: future.result() for key, future in fine.items()}

    deck_rows = []
    for cell, corner, spec in decks:
        key = (corner, cell, spec["name"])
        deck_rows.append(deck_row(spec, coarse[key], fine[key]))
    save(solves, deck_rows)
    return report(solves, deck_rows)


if __name__ == "__main__":
    sys.exit(run_study(main, "tolerance"))
