import argparse
import csv
import math
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from poplin import config
from poplin.kit import asap7
from poplin.spice import deck, runner, spec as deck_spec
from poplin.spice.numbers import spice_number

BUILD = Path("build")
OUT = BUILD / "settings"
PS = 1e-12

RELATIVE_BOUND = 0.002
ABSOLUTE_BOUND_PS = 0.1
REFINE = 10.0
# The reference leaves abstol at the ngspice default of 1e-12. Tighter values stop some decks
# with "timestep too small" at a source branch, some once the output has settled, even with itl4
# raised to 100, and where they ran they moved no delay or transition by more than 0.002 ps.
FINE_OPTIONS = {"reltol": "1e-5", "abstol": "1e-12", "vntol": "1e-8", "chgtol": "1e-18"}

TRAN = re.compile(r"^(\s*\.?tran)\s+(.*)$", re.I)
STOP = re.compile(r"^(\s*stop after)\s+(\d+)\s*$", re.I)
OPTIONS = re.compile(r"^(\s*\.options?)\b(.*)$", re.I)


# PASS RULE

def bound(fine):
    return max(RELATIVE_BOUND * abs(fine), ABSOLUTE_BOUND_PS * PS)


def measured(value):
    return value is not None and math.isfinite(value)


def passes(ours, fine):
    if not (measured(ours) and measured(fine)):
        return False
    return abs(ours - fine) <= bound(fine)


# FINE REFERENCE

def refine_tran(line):
    match = TRAN.match(line)
    if not match:
        raise ValueError(f"not a tran line: {line!r}")
    words = match.group(2).split()
    numbers = []
    for word in words:
        try:
            numbers.append(spice_number(word))
        except ValueError:
            break
    if len(numbers) < 2:
        raise ValueError(f"tran line without step and stop time: {line!r}")

    step, stop = numbers[0], numbers[1]
    start = numbers[2] if len(numbers) > 2 else 0.0
    # Without tmax ngspice limits the step to tstep, or to a fiftieth of the window when that
    # is smaller, so the fine line names that limit explicitly before dividing it.
    limit = numbers[3] if len(numbers) > 3 else min(step, (stop - start) / 50.0)
    values = [step / REFINE, stop, start, limit / REFINE]
    return " ".join([match.group(1)] + [f"{value:.6g}" for value in values] + words[len(numbers):])


def refine_options(line, options, last=True):
    match = OPTIONS.match(line)
    kept = [word for word in match.group(2).split() if word.split("=")[0].lower() not in options]
    if last:
        kept += [f"{name}={value}" for name, value in options.items()]
    return " ".join([match.group(1)] + kept)


def fine(text, options=FINE_OPTIONS):
    lines = text.split("\n")
    option_lines = [i for i, line in enumerate(lines) if OPTIONS.match(line)]
    tran_lines = [i for i, line in enumerate(lines) if TRAN.match(line)]
    if not option_lines:
        raise ValueError("deck has no .options line")
    if not tran_lines:
        raise ValueError("deck has no tran line")

    for i in option_lines:
        lines[i] = refine_options(lines[i], options, last=i == option_lines[-1])
    for i in tran_lines:
        lines[i] = refine_tran(lines[i])
    # The point limit grows with the step it was set for, or every fine run would stop at it.
    for i, line in enumerate(lines):
        match = STOP.match(line)
        if match:
            lines[i] = f"{match.group(1)} {int(match.group(2)) * int(REFINE)}"
    return "\n".join(lines)


# POINTS

def chosen_points(spec, extra=()):
    """The four corners and the centre of the slew x load grid, plus any point ids asked for."""
    slews = sorted({p["slew"] for p in spec["points"]})
    loads = sorted({p["load"] for p in spec["points"]})
    wanted = {(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]),
              (slews[-1], loads[-1]), (slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2])}
    ids = {p["id"] for p in spec["points"] if (p["slew"], p["load"]) in wanted}
    known = {p["id"] for p in spec["points"]}
    unknown = sorted(set(extra) - known)
    if unknown:
        raise ValueError(f"{spec['name']} has no point {', '.join(map(str, unknown))}")
    ids |= set(extra)
    return [p for p in spec["points"] if p["id"] in ids]


def timing_specs(corner, cell):
    folder = BUILD / "plan" / corner / cell / "specs"
    specs = [deck_spec.read(path) for path in sorted(folder.glob("*.json"))]
    return [spec for spec in specs if spec["kind"] == "timing" and not spec["name"].startswith("proof_")]


# RUNS

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(spec, variant, options=FINE_OPTIONS, folder=None, transform=None):
    """Runs the chosen points of one deck as rendered or as the fine reference, growing the
    window of a point that did not cross the way the runner does. A transform (a study's extra
    echo lines) rewrites each text last, and a value named steps is summed over the windows."""
    folder = folder or OUT / "run" / spec["corner"] / spec["cell"]["name"] / spec["name"] / variant
    netlist = str(Path(spec["netlist"]).resolve())
    model_card = str(asap7.model_card(spec["corner"]))
    values, growths, steps, error = {}, {}, {}, None
    pending = spec["points"]
    before = children_cpu()
    try:
        for attempt in range(runner.RETRIES + 1):
            if not pending:
                break
            text = deck.render(runner.grown(spec, pending, attempt), netlist, model_card)
            if variant == "fine":
                text = fine(text, options)
            if transform is not None:
                text = transform(text)
            found = runner.run_ngspice(text, folder / f"window{attempt}", spec["name"])
            for point in pending:
                result = found.get(point["id"]) or {}
                if "steps" in result:
                    steps[point["id"]] = steps.get(point["id"], 0) + int(result["steps"] or 0)
                if not runner.missing(result, deck.measures(spec)):
                    values[point["id"]] = {name: result[name] for name in deck.measures(spec)}
                    growths[point["id"]] = attempt
            pending = [p for p in pending if p["id"] not in values]
    except (runner.SimulationError, ValueError) as failure:
        lines = str(failure).splitlines()
        causes = [line.strip() for line in lines[1:] if re.search(r"too small|op failed|aborted", line, re.I)]
        error = "; ".join(lines[:1] + causes[:1])
    return {"spec": spec["name"], "variant": variant, "values": values, "growths": growths, "steps": steps,
            "error": error, "cpu": children_cpu() - before}


# COMPARISON

def compare(cell, corner, spec, ours, reference):
    rows = []
    count = len(spec["points"])
    for point, output in ((point, output) for point in spec["points"] for output in sorted(spec["outputs"])):
        index = point["id"]
        row = {"cell": cell, "corner": corner, "deck": spec["name"], "output": output, "point": index,
               "slew_ps": point["slew"], "load_ff": point["load"]}
        notes = [f"{run['variant']} run failed: {run['error']}" for run in (ours, reference) if run["error"]]
        good = not notes
        for name in deck.TIMING_MEASURES:
            mine = ours["values"].get(index, {}).get(deck.measure_name(name, output))
            best = reference["values"].get(index, {}).get(deck.measure_name(name, output))
            row[f"{name}_ours_ps"] = mine / PS if measured(mine) else None
            row[f"{name}_fine_ps"] = best / PS if measured(best) else None
            if measured(mine) and measured(best):
                row[f"{name}_diff_ps"] = (mine - best) / PS
                row[f"{name}_diff_pct"] = 100.0 * (mine - best) / abs(best) if best else None
            else:
                row[f"{name}_diff_ps"] = row[f"{name}_diff_pct"] = None
                if not notes:
                    notes.append(f"{name} not measured")
            good = good and passes(mine, best)
        row["growths_ours"] = ours["growths"].get(index)
        row["growths_fine"] = reference["growths"].get(index)
        row["cpu_ours_s"] = ours["cpu"] / count
        row["cpu_fine_s"] = reference["cpu"] / count
        row["result"] = "pass" if good else "FAIL"
        row["note"] = "; ".join(notes)
        rows.append(row)
    return rows


def summarise(rows):
    groups = {}
    for row in rows:
        groups.setdefault((row["cell"], row["corner"]), []).append(row)
    summary = []
    for (cell, corner), group in groups.items():
        entry = {"cell": cell, "corner": corner, "points": len(group),
                 "failed": sum(row["result"] != "pass" for row in group)}
        for name in deck.TIMING_MEASURES:
            diffs = [abs(row[f"{name}_diff_ps"]) for row in group if row[f"{name}_diff_ps"] is not None]
            shares = [abs(row[f"{name}_diff_pct"]) for row in group if row[f"{name}_diff_pct"] is not None]
            entry[f"{name}_worst_ps"] = max(diffs, default=None)
            entry[f"{name}_worst_pct"] = max(shares, default=None)
        entry["cpu_ours_s"] = sum(row["cpu_ours_s"] for row in group) / len(group)
        entry["cpu_fine_s"] = sum(row["cpu_fine_s"] for row in group) / len(group)
        summary.append(entry)
    return summary


# REPORT

def shown(value, digits=3):
    if value is None:
        return "-"
    if isinstance(value, float):
        return f"{value:.{digits}f}"
    return str(value)


def table(rows, columns):
    cells = [[shown(row[name]) for name in columns] for row in rows]
    widths = [max([len(name)] + [len(line[i]) for line in cells]) for i, name in enumerate(columns)]
    lines = ["  ".join(name.rjust(width) for name, width in zip(columns, widths))]
    lines += ["  ".join(value.rjust(width) for value, width in zip(line, widths)) for line in cells]
    return "\n".join(lines)


POINT_COLUMNS = ["cell", "corner", "deck", "output", "point", "slew_ps", "load_ff",
                 "delay_ours_ps", "delay_fine_ps", "delay_diff_ps", "delay_diff_pct",
                 "transition_ours_ps", "transition_fine_ps", "transition_diff_ps", "transition_diff_pct",
                 "growths_ours", "growths_fine", "cpu_ours_s", "cpu_fine_s", "result", "note"]
SUMMARY_COLUMNS = ["cell", "corner", "points", "failed", "delay_worst_ps", "delay_worst_pct",
                   "transition_worst_ps", "transition_worst_pct", "cpu_ours_s", "cpu_fine_s"]


def write_csv(path, rows, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: "" if row[name] is None else row[name] for name in columns})


# MAIN

def main(argv=None):
    data = config.load()
    parser = argparse.ArgumentParser(prog="python3 -m poplin.spice.settings")
    parser.add_argument("--cells", nargs="+", default=config.cells(data, "sample"))
    parser.add_argument("--corners", nargs="+", default=list(data["corners"]))
    parser.add_argument("--points", nargs="*", type=int, default=[],
                        help="grid point ids to run besides the corners and the centre")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--abstol", default=FINE_OPTIONS["abstol"], help="abstol of the fine reference")
    parser.add_argument("--csv", type=Path, default=OUT / "settings.csv")
    arguments = parser.parse_args(argv)

    problems, decks = [], []
    for cell in arguments.cells:
        for corner in arguments.corners:
            if corner not in asap7.CORNERS:
                problems.append(f"unknown corner {corner}")
                continue
            specs = timing_specs(corner, cell)
            if not specs:
                problems.append(f"no timing specs for {cell} at {corner}; run make sample first")
            for spec in specs:
                try:
                    decks.append((cell, corner, dict(spec, points=chosen_points(spec, arguments.points))))
                except ValueError as error:
                    problems.append(str(error))
    if problems:
        print("\n".join(f"settings: {problem}" for problem in problems), file=sys.stderr)
        return 1

    options = dict(FINE_OPTIONS, abstol=arguments.abstol)

    # Fine runs go first because they are the long ones.
    jobs = [(spec, variant) for variant in ("fine", "ours") for _, _, spec in decks]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {(spec["corner"], spec["cell"]["name"], spec["name"], variant):
                   pool.submit(run_deck, spec, variant, options) for spec, variant in jobs}
        runs = {key: future.result() for key, future in futures.items()}

    rows = []
    for cell, corner, spec in decks:
        key = (corner, cell, spec["name"])
        rows += compare(cell, corner, spec, runs[key + ("ours",)], runs[key + ("fine",)])
    summary = summarise(rows)
    write_csv(arguments.csv, rows, POINT_COLUMNS)
    write_csv(arguments.csv.with_name(arguments.csv.stem + "_summary.csv"), summary, SUMMARY_COLUMNS)

    print(table(rows, POINT_COLUMNS))
    print()
    print(table(summary, SUMMARY_COLUMNS))
    failed = [row for row in rows if row["result"] != "pass"]
    print(f"\n{len(rows) - len(failed)} of {len(rows)} points pass "
          f"(|ours - fine| <= max({RELATIVE_BOUND:.1%} of fine, {ABSOLUTE_BOUND_PS} ps))")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
