import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from poplin import config
from poplin.char import nodes, plan as planning, states
from poplin.char.bound import first_and_last
from poplin.char.prepare import cache, function_of, prepare, write_if_changed
from poplin.kit import asap7, header as kit_header
from poplin.study import run_study, study_parser, write_report
from poplin.study.tolerance import run, worst_move, fine_transform

OUT = Path("build") / "study" / "floor"
# The kit's netlist as it was prepared before the floor, and the floored one the flow uses. Both are
# solved with the reference at ground and run with the step ceiling, as every deck was before, so
# that the floor is the only change.
VARIANTS = {"kit": None, "floored": asap7.RESISTOR_FLOOR_OHM}
# The deck and point where the fine reference missed at every current tolerance (DR37), run on both
# netlists at ngspice's own 1e-12 A.
PAIR = ("ss", "FAx1_ASAP7_75t_R", "timing_B_rise_A0CI1")
PAIR_DELAY = "delay_CON"
PAIR_ABSTOL = "1e-12"


def unplanned(spec):
    """The spec with its planned step limits removed, so that it runs with the step ceiling."""
    return dict(spec, points=[{key: value for key, value in point.items() if key != "step"}
                              for point in spec["points"]])


def cell_jobs(cell_name, corner):
    """[(variant, spec)] of every timing and capacitance deck at its first and last point, from the
    static states solved on each variant's netlist."""
    plan, view, flow_netlist, shipped = prepare(cell_name, corner, config.load())
    cell, table, arcs = function_of(plan, view, corner, flow_netlist)
    jobs = []
    for variant, floor in VARIANTS.items():
        prepared = asap7.load_cell(cell_name, floor=floor)
        netlist = OUT / "netlist" / f"{cell_name}_{variant}.sp"
        write_if_changed(netlist, prepared.netlist)
        circuit = nodes.read_circuit(prepared.netlist, cell_name)
        found = states.cell_states(cell, circuit, corner, str(netlist), plan.loads[0],
                                   OUT / "run" / corner / cell_name / variant / "states", cache(),
                                   reference="ground")
        problems = states.failures(found)
        if problems:
            raise states.StateError(f"{cell_name} at {corner} on the {variant} netlist: " + "; ".join(problems))
        specs = planning.deck_specs(plan, cell, corner, str(netlist), kit_header.thresholds(shipped), table, arcs)
        jobs += [(variant, states.attach(unplanned(first_and_last(spec)), found)) for spec in specs]
    return jobs


def run_job(variant, spec, fine=False):
    folder = OUT / "run" / spec["corner"] / spec["cell"]["name"] / spec["name"] / (variant + ("_fine" if fine else ""))
    if fine:
        spec = dict(spec, points=spec["points"][:1])
        return run(spec, folder, fine_transform(PAIR_ABSTOL))
    return run(spec, folder)


# REPORT

def rows_of(jobs, results):
    """One row per deck: the largest move of the floored netlist against the kit's."""
    specs = {(variant, spec["corner"], spec["cell"]["name"], spec["name"]): spec for variant, spec in jobs}
    rows = []
    for (variant, corner, cell_name, name), spec in specs.items():
        if variant != "kit":
            continue
        kit = results[("kit", corner, cell_name, name)]
        floored = results[("floored", corner, cell_name, name)]
        row = {"cell": cell_name, "corner": corner, "deck": name, "kind": spec["kind"], "share": None,
               "worst": None, "error": None}
        failed = [f"{label}: {record['error']}" for label, record in (("kit", kit), ("floored", floored))
                  if record["status"] != "finished"]
        if failed:
            row["error"] = "; ".join(failed)
        else:
            row["share"], *row["worst"] = worst_move(spec, floored["points"], kit["points"])
        rows.append(row)
    return rows


def describe(worst, kind):
    point, measure, move, percent, limit = worst
    unit = "ps" if kind == "timing" else "fF"
    share = f" ({percent:+.4f} %)" if percent is not None else ""
    return f"{measure} at point {point} {move:+.5f} {unit}{share}, bound {limit:.4f} {unit}"


def report(rows, pair):
    lines = ["| cell | corner | decks | largest share of the bound | deck | move |", "|---|---|---|---|---|---|"]
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["corner"]), []).append(row)
    for (cell_name, corner), group in groups.items():
        compared = [row for row in group if row["share"] is not None]
        worst = max(compared, key=lambda row: row["share"], default=None)
        text = (f"{worst['share']:.4f} | {worst['deck']} | {describe(worst['worst'], worst['kind'])}" if worst
                else "- | - | -")
        lines.append(f"| {cell_name} | {corner} | {len(group)} | {text} |")
    over = [row for row in rows if row["share"] is not None and row["share"] > 0.1]
    lines += ["", f"Decks moved by the floor by more than a tenth of the bound: {len(over)}"]
    for row in sorted(over, key=lambda row: -row["share"]):
        lines.append(f"- {row['corner']}/{row['cell']}/{row['deck']}: {describe(row['worst'], row['kind'])}, "
                     f"{row['share']:.3f} of the bound")
    lines += ["", f"{PAIR[0]}/{PAIR[1]}/{PAIR[2]}, CON delay at the first point (ps)", "",
              f"| netlist | ours, adopted settings | fine reference at {PAIR_ABSTOL} A | share of the bound |",
              "|---|---|---|---|"]
    for variant, entry in pair.items():
        lines.append(f"| {variant} | {entry['ours']} | {entry['fine']} | {entry['share']} |")
    for row in rows:
        if row["error"]:
            lines.append(f"MISS run {row['corner']}/{row['cell']}/{row['deck']}: {row['error']}")
    write_report(OUT, lines)
    return 1 if any(row["error"] for row in rows) else 0


def pair_rows(jobs, results, fine):
    found = {}
    for variant in VARIANTS:
        spec = next(spec for label, spec in jobs
                    if label == variant and (spec["corner"], spec["cell"]["name"], spec["name"]) == PAIR)
        ours, best = results[(variant, *PAIR)], fine[variant]
        entry = {"ours": "-", "fine": "-", "share": "-"}
        if ours["status"] == "finished":
            entry["ours"] = f"{ours['points'][str(spec['points'][0]['id'])][PAIR_DELAY] * 1e12:.4f}"
        if best["status"] == "finished":
            entry["fine"] = f"{best['points'][str(spec['points'][0]['id'])][PAIR_DELAY] * 1e12:.4f}"
        else:
            entry["fine"] = f"{best['status']}: {best['error']}"
        if ours["status"] == best["status"] == "finished":
            entry["share"] = f"{worst_move(dict(spec, points=spec['points'][:1]), ours['points'], best['points'])[0]:.3f}"
        found[variant] = entry
    return found


def main(argv=None):
    parser = study_parser("python3 -m poplin.study.floor")
    arguments = parser.parse_args(argv)
    if arguments.rows:
        saved = json.loads(arguments.rows.read_text())
        return report(saved["rows"], saved["pair"])

    targets = [(cell, corner) for cell in arguments.cells for corner in arguments.corners]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = [job for found in pool.map(cell_jobs, *zip(*targets)) for job in found]
        jobs.sort(key=lambda job: not job[1]["cell"]["name"].startswith("FAx1"))
        futures = {(variant, spec["corner"], spec["cell"]["name"], spec["name"]): pool.submit(run_job, variant, spec)
                   for variant, spec in jobs}
        paired = {variant: pool.submit(run_job, variant, spec, True) for variant, spec in jobs
                  if (spec["corner"], spec["cell"]["name"], spec["name"]) == PAIR}
        results = {key: future.result() for key, future in futures.items()}
        fine = {variant: future.result() for variant, future in paired.items()}
    rows = rows_of(jobs, results)
    pair = pair_rows(jobs, results, fine) if fine else {}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "rows.json").write_text(json.dumps({"rows": rows, "pair": pair}, indent=1) + "\n")
    return report(rows, pair)


if __name__ == "__main__":
    sys.exit(run_study(main, "floor"))
