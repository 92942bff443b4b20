import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from poplin.char import states
from poplin.char.bound import first_and_last
from poplin.char.prepare import cache
from poplin.kit import asap7
from poplin.spice import deck, runner, settings
from poplin.study import CELLS, run_study
from poplin.study.states import cell_decks

# A hold runs in two decks. The hold run moves the inputs from a start to the held vector and reads
# the listed nodes at each hold time, and the measured deck starts from those voltages as it would
# from a static state. In one deck the whole hold would run at the edge's step ceiling of 0.75 ps.
# Driven nodes restart from their DC levels, so a hold carries the memory of the listed nodes and
# not an output that is still settling.

OUT = Path("build") / "study" / "holds"
NS = 1000.0

# Hold check: judged at 20 and 100 ns, settled when the last doubling moves no figure by more
# than the bound
CHECK_HOLDS_PS = (20 * NS, 25 * NS, 50 * NS, 100 * NS)
JUDGED_HOLDS_PS = (20 * NS, 100 * NS)
LAST_DOUBLING_PS = (50 * NS, 100 * NS)
HISTORY_HOLD_PS = 1 * NS

# A hold run is tried in this order and the first that finishes stands. A print step of 1 ps let
# ngspice fail with "timestep too small" during the input move on XOR2xp5 and AOI22xp5, and a
# trapezoidal run on FAx1 at ff can crawl for thousands of femtosecond steps while its listed
# nodes leak back from below ground.
HOLD_RUNGS = (("", "", None), ("fine", "", 0.01), ("gear", "method=gear", 0.01))
# FAx1 in DR18's state at each corner, and every deck of the NAND3xp33 state of DR19 at tt.
CHECKS = (("FAx1_ASAP7_75t_R", "ff", "timing_A_rise_B0CI0"),
          ("FAx1_ASAP7_75t_R", "tt", "timing_A_rise_B0CI0"),
          ("FAx1_ASAP7_75t_R", "ss", "timing_A_rise_B0CI0"),
          ("NAND3xp33_ASAP7_75t_R", "tt", "cap_A_fall_holding_B0C0"),
          ("NAND3xp33_ASAP7_75t_R", "tt", "cap_B_rise_holding_A1C0"),
          ("NAND3xp33_ASAP7_75t_R", "tt", "cap_C_rise_holding_A1B0"))


class HoldError(RuntimeError):
    pass


# STARTS

def predecessor_pair(found, key):
    """(first, second, volts) of the two other vectors with a static state whose voltages on the
    listed nodes of `key` lie farthest apart; the first such pair in vector order wins a tie."""
    listed = found[key]["listed_nodes"]
    if not listed:
        raise HoldError(f"vector {key} has no listed node")
    others = sorted(other for other, record in found.items() if other != key and not record["error"])
    best = None
    for position, first in enumerate(others):
        for second in others[position + 1:]:
            distance = max(abs(found[first]["voltages"][node] - found[second]["voltages"][node]) for node in listed)
            if best is None or distance > best[2]:
                best = (first, second, distance)
    if best is None:
        raise HoldError(f"vector {key} has fewer than two other vectors with a static state")
    return best


def bits(key):
    return [int(bit) for bit in key]


def vector_start(cell, found, other):
    """The cell in another vector's static state, with the inputs to move from its levels."""
    return {"name": f"from{other}", "from": dict(zip(cell["inputs"], bits(other))),
            "state": states.deck_state(found[other])}


def rail_start(found, key, level, vdd):
    """The held vector with its listed nodes held at one rail through the operating point (DR20)."""
    record = found[key]
    return {"name": "low" if level == 0 else "high", "from": None,
            "state": {"vector": key, "held": {node: level * vdd for node in record["listed_nodes"]},
                      "start": states.deck_state(record)["start"]}}


# RUNS

def point_load(spec, point):
    return point["load"] if "load" in point else spec["load"]


def hold_spec(spec, point, record, start, holds_ps):
    """The hold run of one start, with the load of the deck's point."""
    return {"kind": "hold", "name": f"hold_{record['vector']}_{start['name']}_{point_load(spec, point):g}fF",
            "cell": spec["cell"], "corner": spec["corner"], "netlist": spec["netlist"],
            "vector": bits(record["vector"]), "from": start["from"], "state": start["state"],
            "load": point_load(spec, point), "nodes": list(record["listed_nodes"]), "recipe": "none",
            "points": [{"id": index, "hold_ps": hold, "settle": 0.0} for index, hold in enumerate(holds_ps)]}


def hold_voltages(spec, points):
    """{hold in ps: {node: volts}} from a hold run's points; a missing node is an error."""
    found = {}
    for point in spec["points"]:
        values = points.get(point["id"]) or points.get(str(point["id"])) or {}
        voltages = {}
        for position, node in enumerate(spec["nodes"]):
            value = values.get(f"n{position}")
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise HoldError(f"{spec['name']}: no voltage for {node} after {point['hold_ps']:g} ps")
            voltages[node] = float(value)
        found[point["hold_ps"]] = voltages
    return found


def held_state(record, voltages):
    """The deck state after a hold: listed nodes at the voltages read, every other node started
    from the static state."""
    missing = [node for node in record["listed_nodes"] if node not in voltages]
    if missing:
        raise HoldError(f"vector {record['vector']}: the hold run lacks {', '.join(missing)}")
    return {"vector": record["vector"], "held": {node: voltages[node] for node in record["listed_nodes"]},
            "start": states.deck_state(record)["start"]}


def point_deck(spec, point, state, label):
    return dict(spec, name=f"{spec['name']}_p{point['id']}_{label}", points=[point], state=state)


CACHED_ONLY = False      # report from the cache alone; a run without a result there is not run


def run(spec, wanted, study):
    """{"status", "error", "points", "cpu_s"} of one run, in the study's own folder. A result from
    the cache keeps the CPU time it took."""
    store = cache()
    stored = runner.cached_record(spec, ".", store) if store is not None else None
    if stored is not None and runner.incomplete(stored["points"], spec, wanted) is None:
        return {"status": "converged", "error": None, "points": stored["points"], "cpu_s": stored.get("cpu_s", 0.0)}
    if CACHED_ONLY:
        return {"status": "not run", "error": "no result in the cache", "points": {}, "cpu_s": 0.0}
    # Several starts share one hold run, so two workers can run it at once. Each takes a folder of its own.
    folder = OUT / "run" / study / spec["corner"] / spec["cell"]["name"] / spec["name"] / f"worker{os.getpid()}"
    before = settings.children_cpu()
    try:
        points = runner.simulate(spec, ".", folder, store, wanted)
        record = {"status": "converged", "error": None, "points": {str(k): v for k, v in points.items()}}
    except runner.SimulationError as error:
        record = {"status": "failed", "error": str(error).splitlines()[0], "points": {}}
    record["cpu_s"] = settings.children_cpu() - before
    return record


def hold_wanted(spec):
    return [f"n{position}" for position in range(len(spec["nodes"]))]


def run_hold(spec, study):
    """The hold run on the first rung that finishes, with the CPU time of every rung tried."""
    cpu = 0.0
    for label, options, print_step in HOLD_RUNGS:
        rung = dict(spec, name="_".join(filter(None, (spec["name"], label))))
        if options:
            rung["options"] = options
        if print_step is not None:
            rung["print_step_ps"] = print_step
        record = run(rung, hold_wanted(spec), study)
        cpu += record["cpu_s"]
        if record["status"] == "converged":
            break
    return dict(record, method=label or "trap", cpu_s=cpu)


def run_start(job):
    """One start at one point: the hold run, then the deck after each hold. Returns
    {"hold": record, "decks": {hold in ps: record}, "voltages": {hold in ps: {node: volts}}}."""
    hold = run_hold(job["hold"], job["study"])
    result = {"hold": hold, "decks": {}, "voltages": {}}
    if hold["status"] != "converged":
        return result
    try:
        voltages = hold_voltages(job["hold"], hold["points"])
    except HoldError as error:
        result["hold"] = dict(hold, status="failed", error=str(error))
        return result
    result["voltages"] = {str(key): value for key, value in voltages.items()}
    for hold_ps, found in voltages.items():
        spec = point_deck(job["spec"], job["point"], held_state(job["record"], found),
                          f"{job['start']['name']}_{hold_ps / NS:g}ns")
        result["decks"][str(hold_ps)] = run(spec, deck.measures(spec), job["study"])
    return result


def run_static(job):
    spec = point_deck(job["spec"], job["point"], states.deck_state(job["record"]), "static")
    return run(spec, deck.measures(spec), job["study"])


def run_direct(job):
    """The second simulation of the two-deck hold: one deck that moves from the start's vector,
    holds and runs its edge, with every node carried by the transient."""
    start = job["start"]
    spec = dict(point_deck(job["spec"], job["point"], start["state"], f"{start['name']}_direct"),
                preroll={"from": start["from"], "hold_ps": job["hold_ps"]})
    return run(spec, deck.measures(spec), job["study"])


# PLANS

def deck_states(cell_name, corner, study):
    """(found states, cell, [(deck spec, its state's record)]) of every deck whose state has a listed node."""
    cell, found, specs, _ = cell_decks(cell_name, corner, OUT / "run" / study / corner / cell_name / "states")
    chosen = []
    for spec in specs:
        record = found[states.initial_vector(spec)]
        if record["listed"]:
            chosen.append((first_and_last(spec), record))
    return found, cell, chosen


def start_job(study, spec, point, record, start, holds_ps):
    return {"study": study, "spec": spec, "point": point, "record": record, "start": start,
            "hold": hold_spec(spec, point, record, start, holds_ps)}


def plan_history(cell_name, corner, first_only=False):
    """Jobs of every deck state with a listed node: the static deck and both predecessors at the
    first and last point, or at the first alone. A state without a static state is a row without runs."""
    found, cell, chosen = deck_states(cell_name, corner, "history")
    rows = []
    for spec, record in chosen:
        row = {"cell": cell_name, "corner": corner, "deck": spec["name"], "kind": spec["kind"],
               "vector": record["vector"], "listed": sorted(record["listed"]), "pair": None, "problem": None,
               "points": [point["id"] for point in spec["points"][:1 if first_only else None]], "jobs": []}
        if record["error"]:
            row["problem"] = f"vector {record['vector']} has no static state"
            rows.append(row)
            continue
        first, second, distance = predecessor_pair(found, record["vector"])
        row.update(pair=[first, second], pair_distance_v=distance)
        for point in spec["points"][:len(row["points"])]:
            row["jobs"].append({"point": point["id"],
                                "static": {"study": "history", "spec": spec, "point": point, "record": record},
                                "starts": [start_job("history", spec, point, record, vector_start(cell, found, other),
                                                     (HISTORY_HOLD_PS,)) for other in (first, second)]})
        rows.append(row)
    return rows


def plan_check(cell_name, corner, deck_name):
    found, cell, chosen = deck_states(cell_name, corner, "check")
    matches = [(spec, record) for spec, record in chosen if spec["name"] == deck_name]
    if not matches:
        raise HoldError(f"{cell_name} at {corner} has no deck {deck_name} whose state has a listed node")
    spec, record = matches[0]
    if record["error"]:
        raise HoldError(f"{cell_name} at {corner}: vector {record['vector']} has no static state")
    first, second, _ = predecessor_pair(found, record["vector"])
    vdd = asap7.CORNERS[corner].vdd
    starts = [vector_start(cell, found, first), vector_start(cell, found, second),
              rail_start(found, record["vector"], 0, vdd), rail_start(found, record["vector"], 1, vdd)]
    jobs = [{"point": point["id"], "static": {"study": "check", "spec": spec, "point": point, "record": record},
             "starts": [start_job("check", spec, point, record, start, CHECK_HOLDS_PS) for start in starts]}
            for point in spec["points"]]
    # The second simulation: the first predecessor at the last point, held 20 ns in one deck.
    direct = {"study": "check", "spec": spec, "point": spec["points"][-1], "record": record, "start": starts[0],
              "hold_ps": JUDGED_HOLDS_PS[0]}
    return {"cell": cell_name, "corner": corner, "deck": spec["name"], "kind": spec["kind"],
            "vector": record["vector"], "listed": sorted(record["listed"]), "jobs": jobs, "direct": direct}


# FIGURES

def figure_moves(spec, point, reference, record):
    """Moves at one point of a run against a reference run, largest share of the bound first;
    a failed or incomplete run on either side is an error."""
    for name, run_record in (("reference", reference), ("run", record)):
        if run_record is None:
            raise HoldError(f"{spec['name']}: the {name} has no result")
        if run_record["status"] != "converged":
            verb = "was not run" if run_record["status"] == "not run" else "failed"
            raise HoldError(f"{spec['name']}: the {name} {verb}: {run_record['error']}")
    try:
        return states.proof_moves(dict(spec, points=[point]), reference["points"], record["points"])
    except states.StateError as error:
        raise HoldError(str(error)) from None


def worst(moves):
    """The largest move (point, measure, move, %, bound, share) of a list sorted largest first."""
    return moves[0] if moves else None


def settled(last_doubling_moves):
    """True when the last doubling of a hold moved no figure by more than the bound."""
    return bool(last_doubling_moves) and last_doubling_moves[0][5] <= 1.0


def describe(item, kind):
    unit = "ps" if kind == "timing" else "fF"
    share = f" ({item[3]:+.3f} %)" if item[3] is not None else ""
    return f"{item[1]} {item[2]:+.4f} {unit}{share}"


def max_distance(voltages, reference):
    return max(abs(voltages[node] - reference[node]) for node in reference)


# HOLD CHECK REPORT

def start_verdict(spec, point, static, result):
    """One start at one point: its shares against the static state at each hold, the share of its
    last doubling, and its verdict (pass, miss, not settled). A failed run raises HoldError."""
    if result["hold"]["status"] != "converged":
        raise HoldError(f"{spec['name']} point {point['id']}: hold run failed: {result['hold']['error']}")
    missing = [hold for hold in CHECK_HOLDS_PS if str(hold) not in result["decks"]]
    if missing:
        raise HoldError(f"{spec['name']} point {point['id']}: no deck after a hold of "
                        f"{', '.join(f'{hold / NS:g} ns' for hold in missing)}")
    against = {hold: figure_moves(spec, point, static, result["decks"][str(hold)]) for hold in CHECK_HOLDS_PS}
    doubling = figure_moves(spec, point, result["decks"][str(LAST_DOUBLING_PS[0])],
                            result["decks"][str(LAST_DOUBLING_PS[1])])
    if not settled(doubling):
        verdict = "not settled"
    elif all(worst(against[hold])[5] <= 1.0 for hold in JUDGED_HOLDS_PS):
        verdict = "pass"
    else:
        verdict = "miss"
    return {"against": {str(hold): worst(moves) for hold, moves in against.items()},
            "doubling": worst(doubling), "verdict": verdict}


def check_rows(check, results):
    """Rows of one hold check, a row per start and point. A start whose runs failed or are missing
    is a row with the verdict failed."""
    record = check["jobs"][0]["static"]["record"]
    static_voltages = {node: record["voltages"][node] for node in record["listed_nodes"]}
    rows = []
    for job, found in zip(check["jobs"], results["jobs"]):
        spec, point = job["static"]["spec"], job["static"]["point"]
        for start_job_, result in zip(job["starts"], found["starts"]):
            try:
                row = start_verdict(spec, point, found["static"], result)
            except HoldError as error:
                row = {"verdict": "failed", "error": str(error)}
            row.update(start=start_job_["start"]["name"], point=point["id"], method=result["hold"].get("method"),
                       distance_mv={hold: 1e3 * max_distance(voltages, static_voltages)
                                    for hold, voltages in result["voltages"].items()})
            rows.append(row)
    return rows


def check_report(checks, lines):
    """Lines of the hold-check report; returns the number of misses and of starts or checks that
    could not be judged."""
    misses = 0
    for check in checks:
        lines += ["", f"### {check['cell']} at {check['corner']}, {check['deck']} (state {check['vector']}, "
                      f"listed {' '.join(check['listed'])})", ""]
        if check.get("error"):
            lines.append(f"FAIL {check['corner']}/{check['cell']}/{check['vector']}: {check['error']}")
            misses += 1
            continue
        lines += ["| start | point | " + " | ".join(f"{hold / NS:g} ns" for hold in CHECK_HOLDS_PS)
                  + " | last doubling | listed nodes from static, 20 / 100 ns (mV) | verdict |",
                  "|---|---|" + "---|" * len(CHECK_HOLDS_PS) + "---|---|---|"]
        for row in check["rows"]:
            distances = " / ".join(f"{row['distance_mv'][str(hold)]:.3f}" if str(hold) in row["distance_mv"] else "-"
                                   for hold in JUDGED_HOLDS_PS)
            if row["verdict"] == "failed":
                lines.append(f"| {row['start']} ({row['method']}) | {row['point']} | "
                             + " | ".join("-" for _ in CHECK_HOLDS_PS) + f" | - | {distances} | failed |")
                continue
            shares = " | ".join(f"{row['against'][str(hold)][5]:.2f} ({describe(row['against'][str(hold)], check['kind'])})"
                                for hold in CHECK_HOLDS_PS)
            lines.append(f"| {row['start']} ({row['method']}) | {row['point']} | {shares} | {row['doubling'][5]:.2f} | "
                         f"{distances} | {row['verdict']} |")
        lines += ["", f"{check.get('cpu_s', 0.0):.0f} CPU-s"]
        if check.get("direct_share") is not None:
            lines += ["", f"Second simulation, {check['direct_label']}: one deck holding 20 ns against the two "
                          f"decks, {check['direct_share']:.3f} of the bound ({check['direct_move']})"]
        elif check.get("direct_error"):
            lines += ["", f"Second simulation, {check['direct_label']}: {check['direct_error']}"]
        where = f"{check['corner']}/{check['cell']}/{check['vector']}"
        for row in check["rows"]:
            if row["verdict"] == "failed":
                misses += 1
                lines.append(f"FAIL hold {where} from {row['start']} at point {row['point']}: {row['error']}")
            elif row["verdict"] == "miss":
                misses += 1
                judged = max((row["against"][str(hold)] for hold in JUDGED_HOLDS_PS), key=lambda item: item[5])
                lines.append(f"MISS hold {where} from {row['start']} at point {row['point']}: "
                             f"{describe(judged, check['kind'])}, {judged[5]:.2f} of the bound")
            elif row["verdict"] == "not settled":
                lines.append(f"not settled {where} from {row['start']} at point {row['point']}: the last doubling "
                             f"moved {describe(row['doubling'], check['kind'])}, {row['doubling'][5]:.2f} of the bound")
    return misses


# HISTORY REPORT

def history_row(row, results):
    """The row's largest share against the static state over both predecessors and both points,
    and its largest share between the two predecessors."""
    out = {key: row[key] for key in ("cell", "corner", "deck", "kind", "vector", "listed", "pair", "problem")}
    out["points"] = row.get("points") or [job["point"] for job in row["jobs"]]
    out.update(worst=None, between=None, cpu_s=0.0)
    if row["problem"]:
        return out
    found = []
    between = []
    try:
        for job, result in zip(row["jobs"], results):
            spec, point = job["static"]["spec"], job["static"]["point"]
            out["cpu_s"] += result["static"]["cpu_s"]
            decks = []
            for start_job_, start_result in zip(job["starts"], result["starts"]):
                out["cpu_s"] += start_result["hold"]["cpu_s"]
                out["cpu_s"] += sum(record["cpu_s"] for record in start_result["decks"].values())
                if start_result["hold"]["status"] != "converged":
                    raise HoldError(f"hold run from {start_job_['start']['name']} failed: "
                                    f"{start_result['hold']['error']}")
                deck_record = start_result["decks"].get(str(HISTORY_HOLD_PS))
                moved = figure_moves(spec, point, result["static"], deck_record)
                found.append((*moved[0], start_job_["start"]["name"]))
                decks.append(deck_record)
            between.append(figure_moves(spec, point, decks[0], decks[1])[0])
    except HoldError as error:
        out["problem"] = str(error)
        return out
    out["worst"] = max(found, key=lambda item: item[5])
    out["between"] = max(between, key=lambda item: item[5])
    return out


def history_order(rows):
    """Rows with figures, largest share of the bound first; rows with a problem after them."""
    measured = sorted((row for row in rows if row["worst"] is not None), key=lambda row: -row["worst"][5])
    return measured + [row for row in rows if row["worst"] is None]


def largest_text(row):
    if row is None:
        return "- | - | -"
    item = row["worst"]
    return f"{describe(item, row['kind'])} at point {item[0]} | {item[5]:.2f} | {row['deck']} {item[6]}"


def ranked_lines(title, rows, top):
    lines = ["", title, "", "| cell | corner | deck | from | move | share of the bound | between the two vectors |",
             "|---|---|---|---|---|---|---|"]
    for row in rows[:top]:
        item = row["worst"]
        lines.append(f"| {row['cell']} | {row['corner']} | {row['deck']} | {item[6]} | "
                     f"{describe(item, row['kind'])} at point {item[0]} | {item[5]:.2f} | {row['between'][5]:.2f} |")
    return lines


def history_report(rows, lines, top=15):
    """Per cell and corner the largest delay or slew move and the largest charge move, then the
    largest moves of all and of timing alone; shares are of the study bound."""
    ordered = history_order(rows)
    measured = [row for row in ordered if row["worst"] is not None]
    lines += ["", f"Deck states with a listed node: {len(rows)}; measured {len(measured)}; "
                  f"{sum(row['cpu_s'] for row in rows):.0f} CPU-s", "",
              "| cell | corner | deck states | largest delay or slew move | share | deck, from | "
              "largest charge move | share | deck, from | CPU s |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    groups = {}
    for row in ordered:
        groups.setdefault((row["cell"], row["corner"]), []).append(row)
    summary = []
    for (cell, corner), group in groups.items():
        timing = next((row for row in group if row["worst"] is not None and row["kind"] == "timing"), None)
        charge = next((row for row in group if row["worst"] is not None and row["kind"] == "capacitance"), None)
        largest = max([row["worst"][5] for row in (timing, charge) if row is not None], default=-1.0)
        summary.append((largest, cell, corner, group, timing, charge))
    for _, cell, corner, group, timing, charge in sorted(summary, key=lambda item: -item[0]):
        lines.append(f"| {cell} | {corner} | {len(group)} | {largest_text(timing)} | {largest_text(charge)} | "
                     f"{sum(row['cpu_s'] for row in group):.0f} |")
    lines += ranked_lines(f"The {top} largest", measured, top)
    lines += ranked_lines(f"The {top} largest delay and slew moves",
                          [row for row in measured if row["kind"] == "timing"], top)
    first_only = sorted({(row["corner"], row["cell"]) for row in rows if len(row.get("points") or ()) == 1})
    for corner, cell in first_only:
        lines.append(f"first grid point only {corner}/{cell}")
    for row in ordered:
        if row["problem"]:
            lines.append(f"no figure {row['corner']}/{row['cell']}/{row['deck']}: {row['problem']}")


# MAIN

def write(name, text, data):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{name}.md").write_text(text)
    (OUT / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")


def command_check(arguments):
    checks = []
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        planned = []
        for cell_name, corner, deck_name in CHECKS:
            try:
                planned.append(plan_check(cell_name, corner, deck_name))
            except HoldError as error:
                planned.append({"cell": cell_name, "corner": corner, "deck": deck_name, "kind": "",
                                "vector": "-", "listed": [], "error": str(error)})
        futures = {}
        for check in planned:
            if "error" in check:
                continue
            futures[id(check)] = ([pool.submit(run_static, job["static"]) for job in check["jobs"]],
                                  [[pool.submit(run_start, start) for start in job["starts"]] for job in check["jobs"]],
                                  pool.submit(run_direct, check["direct"]))
        for check in planned:
            if "error" in check:
                checks.append(check)
                continue
            statics, starts, direct = futures[id(check)]
            results = {"jobs": [{"static": static.result(), "starts": [future.result() for future in group]}
                                for static, group in zip(statics, starts)]}
            entry = {key: check[key] for key in ("cell", "corner", "deck", "kind", "vector", "listed")}
            cpu = sum(job["static"]["cpu_s"] + sum(start["hold"]["cpu_s"]
                                                   + sum(d["cpu_s"] for d in start["decks"].values())
                                                   for start in job["starts"]) for job in results["jobs"])
            direct_record = direct.result()
            entry["cpu_s"] = cpu + direct_record["cpu_s"]
            entry["rows"] = check_rows(check, results)
            entry["direct_label"] = (f"from {check['direct']['start']['name']} at point "
                                     f"{check['direct']['point']['id']}")
            try:
                last = results["jobs"][-1]["starts"][0]["decks"].get(str(JUDGED_HOLDS_PS[0]))
                moved = figure_moves(check["jobs"][-1]["static"]["spec"], check["direct"]["point"], direct_record,
                                     last)[0]
                entry.update(direct_share=moved[5], direct_move=describe(moved, check["kind"]))
            except HoldError as error:
                entry["direct_error"] = str(error)
            checks.append(entry)
    return checks


def command_history(arguments):
    targets = [(cell, corner) for cell in arguments.cells for corner in arguments.corners]
    first_only = [f"{corner}/{cell}" in arguments.first_point_only for cell, corner in targets]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        planned = [row for rows in pool.map(plan_history, *zip(*targets), first_only) for row in rows]
        # The long FAx1 decks go first so that they do not finish last.
        order = sorted(range(len(planned)), key=lambda index: not planned[index]["cell"].startswith("FAx1"))
        futures = {index: ([pool.submit(run_static, job["static"]) for job in planned[index]["jobs"]],
                           [[pool.submit(run_start, start) for start in job["starts"]]
                            for job in planned[index]["jobs"]]) for index in order}
        rows, kept = [], []
        for index, row in enumerate(planned):
            statics, starts = futures[index]
            results = [{"static": static.result(), "starts": [future.result() for future in group]}
                       for static, group in zip(statics, starts)]
            rows.append(history_row(row, results))
            kept.append(results)
    return rows, second_simulation(planned, rows, kept)


def second_simulation(planned, rows, kept):
    """The largest move once more in one deck that holds 1 ns after its predecessor and carries
    every node through the transient, against the two decks."""
    measured = [index for index, row in enumerate(rows) if row["worst"] is not None]
    if not measured:
        return {"error": "no row has figures"}
    index = max(measured, key=lambda position: rows[position]["worst"][5])
    row, item = rows[index], rows[index]["worst"]
    position = next(number for number, job in enumerate(planned[index]["jobs"]) if str(job["point"]) == str(item[0]))
    job = planned[index]["jobs"][position]
    which = next(number for number, start in enumerate(job["starts"]) if start["start"]["name"] == item[6])
    two = kept[index][position]["starts"][which]["decks"][str(HISTORY_HOLD_PS)]
    one = run_direct(dict(job["starts"][which], hold_ps=HISTORY_HOLD_PS))
    label = f"{row['corner']}/{row['cell']}/{row['deck']} from {item[6]} at point {item[0]}"
    try:
        moved = figure_moves(job["static"]["spec"], job["static"]["point"], one, two)[0]
        against = figure_moves(job["static"]["spec"], job["static"]["point"], kept[index][position]["static"], one)
    except HoldError as error:
        return {"label": label, "error": str(error)}
    return {"label": label, "share": moved[5], "move": describe(moved, row["kind"]),
            "one_deck": describe(next(entry for entry in against if entry[1] == item[1]), row["kind"]),
            "cpu_s": one["cpu_s"]}


def report(checks, history):
    """Writes check.md or history.md (and its .json) for what was run; 1 when a hold check misses
    or could not run."""
    failed = 0
    text = ""
    if checks is not None:
        lines = ["# Hold check", "",
                 "Share of the study bound by which the figures after each hold differ from those of the static "
                 "state (largest measure), the share moved by the last doubling, and the largest distance of a "
                 "listed node from its static voltage."]
        failed += check_report(checks, lines)
        part = "\n".join(lines) + "\n"
        write("check", part, {"checks": checks})
        text += part
    if history is not None:
        rows, second = history
        lines = ["# History sensitivity"]
        history_report(rows, lines)
        if "share" in second:
            lines += ["", f"Second simulation, {second['label']}: one deck holding 1 ns gives {second['one_deck']} "
                          f"against the static state; one deck against the two decks, {second['share']:.2f} of the "
                          f"bound ({second['move']})"]
        else:
            lines += ["", f"Second simulation, {second.get('label', '-')}: {second['error']}"]
        part = "\n".join(lines) + "\n"
        write("history", part, {"history": rows, "history_second": second})
        text += part
    print(text, end="")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m poplin.study.holds")
    parser.add_argument("what", choices=("check", "history", "both"))
    parser.add_argument("--cells", nargs="+", default=[f"{base}_ASAP7_75t_R" for base in CELLS])
    parser.add_argument("--corners", nargs="+", default=list(asap7.CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--first-point-only", nargs="+", default=[], metavar="CORNER/CELL",
                        help="history at the first grid point alone for these")
    parser.add_argument("--rows", type=Path, help="write the report again from a check.json or history.json of an earlier run")
    parser.add_argument("--cached", action="store_true", help="report from the run cache alone, running nothing")
    arguments = parser.parse_args(argv)
    global CACHED_ONLY
    CACHED_ONLY = arguments.cached
    if arguments.rows:
        saved = json.loads(arguments.rows.read_text())
        history = (saved["history"], saved.get("history_second", {"error": "not saved"})) if "history" in saved else None
        return report(saved.get("checks"), history)
    checks = command_check(arguments) if arguments.what in ("check", "both") else None
    history = command_history(arguments) if arguments.what in ("history", "both") else None
    return report(checks, history)


if __name__ == "__main__":
    sys.exit(run_study(main, "holds", (HoldError,)))
