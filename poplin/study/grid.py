import copy
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from poplin import config
from poplin.char import function, measure, plan as planning
from poplin.char.checks import midpoints
from poplin.kit import asap7, header as kit_header
from poplin.liberty import LibertyError, TableError, lookup, parse_file, read_table
from poplin.liberty.table import templates_by_name
from poplin.spice import deck as spice_deck, runner, settings, spec as deck_spec
from poplin.study import run_study, study_parser, write_report

OUT = Path("build") / "study" / "grid"
BUILD = Path("build")
CELLS = ("AOI22xp5_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R", "FAx1_ASAP7_75t_R")
# The specification's bound for points the tables never saw: 5 % of the direct value or 2 ps.
BOUND_PCT = 5.0
BOUND_PS = 2.0
# Table kinds of each output edge, delay first.
KINDS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
MEASURE_OF = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
              "fall_transition": "transition"}


class GridError(RuntimeError):
    pass


# POINTS

def off_grid(plan, thresholds):
    """Every point of the grid refined by its midpoints that is not a grid point, slew by slew in
    rising order: a midpoint slew at every load and load midpoint, a grid slew at every load
    midpoint. Settle and step as plan.grid_points takes them."""
    slew_mids, load_mids = midpoints(list(plan.slews)), midpoints(list(plan.loads))
    slews = sorted([(s, None) for s in plan.slews] + [(s, k) for k, s in enumerate(slew_mids)])
    loads = sorted([(c, None) for c in plan.loads] + [(c, k) for k, c in enumerate(load_mids)])
    points = []
    for slew, slew_interval in slews:
        for load, load_interval in loads:
            if slew_interval is None and load_interval is None:
                continue
            points.append(planning.timing_point(plan, len(points), slew, load, thresholds))
    return points


def intervals(plan, point):
    """(slew interval, load interval) of a point: the index of the grid interval whose midpoint it
    is on that axis, or None on a grid value."""
    def where(axis, value):
        found = [k for k, middle in enumerate(midpoints(list(axis))) if middle == value]
        return found[0] if found else None
    return where(plan.slews, point["slew"]), where(plan.loads, point["load"])


def grid_spec(spec, plan):
    """The planned deck, static state and settings unchanged, at the off-grid points."""
    return dict(copy.deepcopy(spec), points=off_grid(plan, spec["thresholds"]))


# BOUND

def bound_ps(direct):
    return max(abs(direct) * BOUND_PCT / 100.0, BOUND_PS)


def share(table, direct):
    return abs(table - direct) / bound_ps(direct)


def worst(rows):
    """The row of the largest share, None without a compared row; the first row on a tie."""
    found = None
    for row in rows:
        if row["share"] is not None and (found is None or row["share"] > found["share"]):
            found = row
    return found


# BUILT CELL

def library_path(corner, cell_name, build=BUILD):
    return Path(build, "cells", corner, f"{cell_name}.lib")


def spec_folder(corner, cell_name, build=BUILD):
    return Path(build, "plan", corner, cell_name, "specs")


def read_library(corner, cell_name, build=BUILD):
    """(library, cell group) of the per-cell Liberty file."""
    path = library_path(corner, cell_name, build)
    if not path.is_file():
        raise GridError(f"{path} is missing; build {corner}/{cell_name} first")
    library = parse_file(path)
    found = [cell for cell in library.groups("cell") if cell.args and cell.args[0] == cell_name]
    if len(found) != 1:
        raise GridError(f"{path} holds cell {cell_name} {len(found)} times, not once")
    return library, found[0]


def read_specs(corner, cell_name, build=BUILD):
    """The planned timing deck specs; each must name the netlist the plan digested."""
    folder = spec_folder(corner, cell_name, build)
    paths = sorted(folder.glob("timing_*.json"))
    if not paths:
        raise GridError(f"no timing deck spec timing_*.json under {folder}")
    specs = [deck_spec.read(path) for path in paths]
    for path, spec in zip(paths, specs):
        netlist = Path(spec["netlist"])
        if not netlist.is_file():
            raise GridError(f"{path}: netlist {netlist} is missing")
        if spec.get("netlist_digest") != asap7.file_digest(netlist):
            raise GridError(f"{path}: netlist {netlist} is not the one the plan was made from")
    return specs


def check_grid(spec, plan, source):
    """The planned deck runs the grid of the cell list, point for point."""
    expected = sorted((s, c) for s in plan.slews for c in plan.loads)
    found = sorted((point["slew"], point["load"]) for point in spec["points"])
    if found != expected:
        raise GridError(f"{source}: deck {spec['name']} does not run the {len(plan.slews)} x "
                        f"{len(plan.loads)} grid of the cell list")


def timing_groups(cell, library_name):
    """{(output, related pin, when or None): timing group} of a cell group."""
    groups = {}
    for pin in cell.groups("pin"):
        for group in pin.groups("timing"):
            related = group.value("related_pin")
            if related is None:
                raise GridError(f"{library_name}: a timing group of pin {pin.args[0]} has no related_pin")
            when = group.value("when")
            key = (pin.args[0], related.text, None if when is None else when.text)
            if key in groups:
                raise GridError(f"{library_name}: pin {pin.args[0]} has two timing groups {describe_group(key)}")
            groups[key] = group
    return groups


def describe_group(key):
    output, pin, when = key
    return f"related_pin {pin} of pin {output} " + (f"when {when!r}" if when else "without when")


def written_table(library, group, kind, plan, where):
    """(slews in ps, loads in fF, rows in ps) of one table of a timing group, on the cell list grid."""
    found = group.groups(kind)
    if len(found) != 1:
        raise GridError(f"{where} has {len(found)} {kind} tables, not one")
    try:
        table = read_table(found[0], templates_by_name(library))
    except TableError as error:
        raise GridError(f"{where} {kind}: {error}") from None
    if table.names != ["index_1", "index_2"]:
        raise GridError(f"{where} {kind} is on {', '.join(table.names) or 'no axis'}, not index_1 and index_2")
    ps = kit_header.time_scale(library) / 1e-12
    ff = kit_header.capacitance_scale(library) / 1e-15
    slews = [x * ps for x in table.axes[0]]
    loads = [c * ff for c in table.axes[1]]
    for axis, wanted, name in ((slews, plan.slews, "slews"), (loads, plan.loads, "loads")):
        if len(axis) != len(wanted) or any(abs(a - b) > 1e-6 * b for a, b in zip(axis, wanted)):
            raise GridError(f"{where} {kind} is not on the {name} of the cell list")
    columns = len(loads)
    rows = [[v * ps for v in table.values[r * columns:(r + 1) * columns]] for r in range(len(slews))]
    return slews, loads, rows


# COMPARISONS

def targets(cell_name, corner, specs, groups, library_name):
    """Each written timing group and output edge with the decks it is compared with: a state's group
    with its own deck, the default arc with every state of its arc. A group without decks or a deck
    without its group raises, naming it."""
    arcs = {}
    for spec in specs:
        for output in spec["outputs"]:
            arcs.setdefault((output, spec["pin"]), []).append(spec)
    found, used = [], set()
    for (output, pin), members in sorted(arcs.items()):
        sides = {planning.state_tag(spec["side"]) for spec in members}
        for edge in ("rise", "fall"):
            if len(sides) > 1:
                for spec in (s for s in members if s["outputs"][output] == edge):
                    key = (output, pin, function.when_string(spec["side"]))
                    if key not in groups:
                        raise GridError(f"{library_name}: no timing group {describe_group(key)} for deck "
                                        f"{spec['name']}")
                    found.append((key, edge, [spec]))
                    used.add(key)
            states = [s for s in members if s["outputs"][output] == edge]
            if states:
                key = (output, pin, None)
                if key not in groups:
                    raise GridError(f"{library_name}: no timing group {describe_group(key)} for decks "
                                    f"{', '.join(s['name'] for s in states)}")
                found.append((key, edge, states))
                used.add(key)
    folder = spec_folder(corner, cell_name)
    for key, group in sorted(groups.items(), key=lambda item: (item[0][0], item[0][1], item[0][2] or "")):
        edges = [edge for edge, kinds in KINDS.items() if any(group.groups(kind) for kind in kinds)]
        covered = {edge for k, edge, _ in found if k == key}
        for edge in edges:
            if edge not in covered:
                raise GridError(f"{library_name}: timing group {describe_group(key)} has {edge} tables and no "
                                f"deck spec timing_{key[1]}_*.json under {folder} with a {edge} edge on {key[0]}")
    return found


def direct_ps(record, name, derate):
    """A deck's measurement at one point in ps, the transition divided by the derate as the tables
    are written; MeasureError when it was not measured."""
    value = measure.picoseconds(None if record is None else record.get(name))
    return value / derate if spice_deck.split_measure(name)[0] == "transition" else value


def compare(cell_name, corner, library, cell, specs, results, plan, library_name):
    """One row per written table and off-grid point: the bilinear lookup against the direct run, or
    a failed row with the error of a deck that did not give its value."""
    derate = kit_header.thresholds(library)["derate"]
    groups = timing_groups(cell, library_name)
    rows = []
    for key, edge, decks in targets(cell_name, corner, specs, groups, library_name):
        output, pin, when = key
        points = off_grid(plan, decks[0]["thresholds"])
        for kind in KINDS[edge]:
            where = f"{library_name}: timing group {describe_group(key)}"
            slews, loads, table_rows = written_table(library, groups[key], kind, plan, where)
            for point in points:
                slew_interval, load_interval = intervals(plan, point)
                row = {"cell": cell_name, "corner": corner, "output": output, "pin": pin, "when": when,
                       "states": len(decks), "quantity": kind, "deck": None, "point": point["id"],
                       "slew": point["slew"], "load": point["load"],
                       "last_slew": slew_interval == len(plan.slews) - 2,
                       "last_load": load_interval == len(plan.loads) - 2,
                       "table": lookup(slews, loads, table_rows, point["slew"], point["load"]),
                       "direct": None, "bound": None, "share": None, "error": None}
                values, errors = {}, []
                for spec in decks:
                    result = results[spec["name"]]
                    if result["error"]:
                        errors.append(f"{spec['name']}: {result['error']}")
                        continue
                    try:
                        values[spec["name"]] = direct_ps(result["points"].get(str(point["id"])),
                                                          spice_deck.measure_name(MEASURE_OF[kind], output), derate)
                    except measure.MeasureError as error:
                        errors.append(f"{spec['name']} point {point['id']}: {error}")
                if errors:
                    row.update(error="; ".join(errors), deck=",".join(s["name"] for s in decks))
                else:
                    direct, deck = measure.worst(values)
                    row.update(deck=deck, direct=direct, bound=bound_ps(direct), share=share(row["table"], direct))
                rows.append(row)
    return rows


# RUNS

def cache():
    return runner.Cache(OUT / "cache")


def run_deck(spec):
    """One off-grid deck through the study's cache: {deck, cell, corner, points, error, cpu_s, cached}.
    The CPU seconds are those of the run that made the result, as the cache keeps them; a failed run
    counts the CPU of its own attempt."""
    store = cache()
    record = runner.cached_record(spec, ".", store)
    wanted = spice_deck.measures(spec)
    cached = record is not None and runner.incomplete(record["points"], spec, wanted) is None
    folder = OUT / "run" / spec["corner"] / spec["cell"]["name"] / spec["name"]
    before = settings.children_cpu()
    entry = {"deck": spec["name"], "cell": spec["cell"]["name"], "corner": spec["corner"],
             "points_run": len(spec["points"]), "cached": cached, "error": None, "points": {}}
    try:
        points = runner.simulate(spec, ".", folder, store, wanted)
    except runner.SimulationError as error:
        return dict(entry, error=str(error).splitlines()[0], cpu_s=settings.children_cpu() - before)
    record = runner.cached_record(spec, ".", store) or {}
    return dict(entry, points={str(k): v for k, v in points.items()},
                cpu_s=record.get("cpu_s", settings.children_cpu() - before))


def prepare_cell(cell_name, corner, data, build=BUILD):
    """(library, cell group, planned specs, off-grid specs, plan) of one built cell and corner."""
    plan = config.cell_plan(data, cell_name)
    library, cell = read_library(corner, cell_name, build)
    specs = read_specs(corner, cell_name, build)
    for spec in specs:
        check_grid(spec, plan, spec_folder(corner, cell_name, build) / f"{spec['name']}.json")
    name = str(library_path(corner, cell_name, build))
    # Every group is matched to its decks before a run starts.
    targets(cell_name, corner, specs, timing_groups(cell, name), name)
    return library, cell, specs, [grid_spec(spec, plan) for spec in specs], plan


# REPORT

def label(row):
    """The deck, the output pin and table kind, and the group: a state's own or the default arc, whose
    direct value is the slowest state's and names that state's deck."""
    group = f"when {row['when']}" if row["when"] else f"default arc of {row['states']}"
    return f"{row['deck']} {row['output']} {row['quantity']} ({group})"


def figure(row):
    if row is None:
        return "- | - | - | - | - | -"
    return (f"{row['share']:.3f} | {label(row)} | {row['slew']:g} | {row['load']:g} | {row['table']:.3f} | "
            f"{row['direct']:.3f}")


def summarise(rows):
    """Per cell and corner: rows, failed rows, rows past the bound and the worst rows overall and in
    the last slew and load intervals."""
    found = {}
    for row in rows:
        found.setdefault((row["cell"], row["corner"]), []).append(row)
    out = {}
    for key, mine in found.items():
        out[key] = {"rows": len(mine), "failed": sum(row["error"] is not None for row in mine),
                    "past": sum(row["share"] is not None and row["share"] > 1.0 for row in mine),
                    "worst": worst(mine), "last_slew": worst([r for r in mine if r["last_slew"]]),
                    "last_load": worst([r for r in mine if r["last_load"]])}
    return out


def order(cells, corners):
    return lambda key: (cells.index(key[0]) if key[0] in cells else len(cells), key[0],
                        corners.index(key[1]) if key[1] in corners else len(corners), key[1])


def report(rows, decks):
    summaries = summarise(rows)
    cells = list(dict.fromkeys(row["cell"] for row in rows))
    corners = list(asap7.CORNERS)
    keys = sorted(summaries, key=order(cells, corners))
    head = "| share | deck, output and quantity (table group) | slew (ps) | load (fF) | table (ps) | direct (ps) |"
    lines = ["# Grid study", "",
             f"Share = |table - direct| / max({BOUND_PCT:g} % of direct, {BOUND_PS:g} ps), at every off-grid point "
             "(slew and load midpoints) of every timing deck.", "",
             "| cell | corner | rows | failed | past the bound | worst share |", "|---|---|---|---|---|---|"]
    for key in keys:
        s = summaries[key]
        lines.append(f"| {key[0]} | {key[1]} | {s['rows']} | {s['failed']} | {s['past']} | "
                     f"{'-' if s['worst'] is None else format(s['worst']['share'], '.3f')} |")
    for title, field in (("Worst row", "worst"), ("Worst row in the last slew interval", "last_slew"),
                         ("Worst row in the last load interval", "last_load")):
        lines += ["", title, "", "| cell | corner " + head, "|---|---|---|---|---|---|---|---|"]
        for key in keys:
            lines.append(f"| {key[0]} | {key[1]} | {figure(summaries[key][field])} |")
    lines += ["", "Worst corner per cell", "", "| cell | corner | worst share |", "|---|---|---|"]
    for cell in cells:
        mine = [(key[1], summaries[key]["worst"]) for key in keys if key[0] == cell]
        corner, row = max(((c, r) for c, r in mine if r is not None), key=lambda pair: pair[1]["share"],
                          default=("-", None))
        lines.append(f"| {cell} | {corner} | {'-' if row is None else format(row['share'], '.3f')} |")

    groups = {}
    for deck in decks:
        groups.setdefault((deck["cell"], deck["corner"]), []).append(deck)
    lines += ["", "ngspice CPU, of the run that made each result", "",
              "| cell | corner | decks | points | from the cache | CPU s | CPU s per deck | CPU s per point |",
              "|---|---|---|---|---|---|---|---|"]
    total = 0.0
    for key in sorted(groups, key=order(cells, corners)):
        mine = groups[key]
        cpu = sum(deck["cpu_s"] for deck in mine)
        points = sum(deck["points_run"] for deck in mine)
        total += cpu
        lines.append(f"| {key[0]} | {key[1]} | {len(mine)} | {points} | {sum(d['cached'] for d in mine)} | "
                     f"{cpu:.1f} | {cpu / len(mine):.2f} | {cpu / points:.3f} |")
    lines += ["", f"Total ngspice CPU: {total:.1f} s over {len(decks)} decks.", ""]
    failed = [deck for deck in decks if deck["error"]]
    for deck in failed:
        lines.append(f"FAILED {deck['corner']}/{deck['cell']}/{deck['deck']}: {deck['error']}")
    failed_rows = sum(row["error"] is not None for row in rows)
    if failed_rows:
        lines.append(f"{failed_rows} rows failed.")
    write_report(OUT, lines)
    return 1 if failed or failed_rows else 0


def save(rows, decks):
    OUT.mkdir(parents=True, exist_ok=True)
    kept = [{key: value for key, value in deck.items() if key != "points"} for deck in decks]
    text = ('{"decks": [\n' + ",\n".join(json.dumps(deck) for deck in kept) + '\n],\n"rows": [\n'
            + ",\n".join(json.dumps(row) for row in rows) + "\n]}\n")
    (OUT / "rows.json").write_text(text)


# MAIN

def main(argv=None):
    parser = study_parser("python3 -m poplin.study.grid")
    parser.set_defaults(cells=list(CELLS))
    arguments = parser.parse_args(argv)
    if arguments.rows:
        saved = json.loads(arguments.rows.read_text())
        return report(saved["rows"], saved["decks"])

    data = config.load()
    prepared = {(cell, corner): prepare_cell(cell, corner, data)
                for cell in arguments.cells for corner in arguments.corners}
    # The slow corner first, so that its long decks do not finish last.
    jobs = sorted((spec for *_, grid, _ in prepared.values() for spec in grid),
                  key=lambda spec: spec["corner"] != "ss")
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        decks = list(pool.map(run_deck, jobs))
    results = {(deck["cell"], deck["corner"], deck["deck"]): deck for deck in decks}

    rows = []
    for (cell_name, corner), (library, cell, specs, _, plan) in prepared.items():
        mine = {name: result for (c, k, name), result in results.items() if (c, k) == (cell_name, corner)}
        rows += compare(cell_name, corner, library, cell, specs, mine, plan, str(library_path(corner, cell_name)))
    save(rows, decks)
    return report(rows, decks)


if __name__ == "__main__":
    sys.exit(run_study(main, "grid", (GridError, deck_spec.SpecError, LibertyError, TableError,
                                      kit_header.HeaderError)))
