import argparse
import copy
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from poplin import config
from poplin.char import function, plan as planning
from poplin.char.prepare import prepare
from poplin.kit import asap7, header as kit_header
from poplin.spice import deck, runner
from poplin.spice.settings import table, write_csv

OUT = Path("build") / "study"
CELL = "NAND3xp33_ASAP7_75t_R"
DECKS = ("cap_A_rise_switching_B1C1", "cap_A_fall_switching_B1C1")
RENDERINGS = ("interpolated", "breakpoints")
TARGET_FF = 0.0001       # a tenth of the 0.001 fF bound of a deck comparison


# DECKS

def interpolated(text):
    """The deck as it was rendered before the window source, with every window end interpolated."""
    return "\n".join(line for line in text.split("\n") if deck.WINDOW_SOURCE not in line)


def planned_specs(corner, slews):
    """The two switching decks of pin A at the chosen slews, from our own walk of the cell."""
    data = config.load()
    cell_plan, view, netlist, shipped = prepare(CELL, corner, data)
    cell = planning.cell_dict(view)
    walk = planning.walk_spec(cell_plan, cell, corner, str(netlist))
    results = runner.simulate(walk, ".", OUT / "charge_noise" / corner / "walk", None, cell["outputs"],
                              use_cache=False)
    table_of = function.truth_table(cell, results, asap7.CORNERS[corner].vdd)
    specs = planning.capacitance_specs(cell_plan, cell, corner, str(netlist), kit_header.thresholds(shipped),
                                       table_of)
    chosen = {spec["name"]: spec for spec in specs if spec["name"] in DECKS}
    missing = [name for name in DECKS if name not in chosen]
    if missing:
        raise SystemExit(f"charge_noise: {CELL} at {corner} plans no {', '.join(missing)}")
    for spec in chosen.values():
        spec["points"] = [point for point in spec["points"] if point["slew"] in slews]
        if len(spec["points"]) != len(slews):
            raise SystemExit(f"charge_noise: {spec['name']} lacks one of the slews {slews}")
    return [chosen[name] for name in DECKS]


# RUNS

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_case(case):
    """One deck with its edge moved, in one rendering: {point id: charges}, error, CPU seconds."""
    spec, rendering, folder = case["spec"], case["rendering"], case["folder"]
    netlist = str(Path(spec["netlist"]).resolve())
    text = deck.render(spec, netlist, str(asap7.model_card(spec["corner"])))
    if rendering == "interpolated":
        text = interpolated(text)
    before = children_cpu()
    try:
        found, error = runner.run_ngspice(text, folder, spec["name"]), None
    except runner.SimulationError as failure:
        found, error = {}, str(failure).splitlines()[0]
    return found, error, children_cpu() - before


def cases(specs, moves):
    for spec in specs:
        for rendering in RENDERINGS:
            for move in moves:
                moved = dict(copy.deepcopy(spec), edge_start_ps=deck.START_PS + move)
                folder = OUT / "charge_noise" / spec["corner"] / spec["name"] / f"{rendering}_{move:g}"
                yield {"spec": moved, "rendering": rendering, "move": move, "folder": folder}


# MOVES

def charge_rows(case, found):
    spec = case["spec"]
    vdd = asap7.CORNERS[spec["corner"]].vdd
    thresholds = deck.Thresholds(**spec["thresholds"])
    shares = dict(zip(deck.CHARGE_PARTS, deck.charge_shares(thresholds, spec["edge"])))
    rows = []
    for point in spec["points"]:
        values = found.get(point["id"], {})
        for part in deck.CHARGE_PARTS:
            charge = values.get(part)
            rows.append({"corner": spec["corner"], "edge": spec["edge"], "rendering": case["rendering"],
                         "move_ps": case["move"], "slew_ps": point["slew"], "window": part,
                         "charge_c": charge,
                         "charge_ff": None if charge is None else charge / (shares[part] * vdd * deck.FF)})
    return rows


def largest_moves(rows):
    """Per corner, edge, slew and window, the largest move of each rendering against its own unmoved
    edge, and the change from the interpolated rendering to the one with breakpoints at that edge."""
    charges = {(row["corner"], row["edge"], row["slew_ps"], row["window"], row["rendering"], row["move_ps"]):
               row["charge_ff"] for row in rows}
    found = {}
    for (corner, edge, slew, window, rendering, move), charge in charges.items():
        key = (corner, edge, slew, window)
        entry = found.setdefault(key, {"corner": corner, "edge": edge, "slew_ps": slew, "window": window,
                                       **{name: 0.0 for name in RENDERINGS}})
        base = charges[key + (rendering, 0.0)]
        if charge is None or base is None or entry[rendering] is None:
            entry[rendering] = None
        else:
            entry[rendering] = max(entry[rendering], abs(charge - base))
    for key, entry in found.items():
        old, new = (charges[key + (name, 0.0)] for name in RENDERINGS)
        entry["change"] = None if old is None or new is None else new - old
    return list(found.values())


def per_slew(moves):
    """The largest move over both edges and every window, per corner and slew."""
    found = {}
    for row in moves:
        entry = found.setdefault((row["corner"], row["slew_ps"]),
                                 {"corner": row["corner"], "slew_ps": row["slew_ps"],
                                  **{name: 0.0 for name in RENDERINGS}})
        for name in RENDERINGS:
            entry[name] = None if None in (entry[name], row[name]) else max(entry[name], row[name])
    return list(found.values())


FORMATS = {"slew_ps": "{:g}", "change": "{:+.6f}", **{name: "{:.6f}" for name in RENDERINGS}}


def shown(rows):
    """Rows as printed: moves in fF to six places, a missing value as a dash."""
    return [{name: "-" if value is None else FORMATS.get(name, "{}").format(value)
             for name, value in row.items()} for row in rows]


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poplin.study.charge_noise")
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=list(asap7.CORNERS))
    parser.add_argument("--slews", nargs="+", type=float, default=[5.0, 10.0, 320.0])
    parser.add_argument("--moves", nargs="+", type=float, default=[0.0, 1.0, 2.0, 3.0, 5.0, 10.0],
                        help="edge start moves in ps, 0 among them")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--csv", type=Path, default=OUT / "charge_noise.csv")
    arguments = parser.parse_args(argv)
    if 0.0 not in arguments.moves:
        parser.error("--moves must hold 0, the unmoved edge")

    before = children_cpu()
    specs = [spec for corner in arguments.corners for spec in planned_specs(corner, arguments.slews)]
    cpu = {"walk": children_cpu() - before, **{name: 0.0 for name in RENDERINGS}}
    jobs = list(cases(specs, arguments.moves))
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(run_case, jobs))

    rows, errors = [], []
    for case, (found, error, seconds) in zip(jobs, results):
        rows += charge_rows(case, found)
        cpu[case["rendering"]] += seconds
        if error:
            errors.append(f"{case['spec']['name']} {case['rendering']} moved {case['move']:g} ps: {error}")
    write_csv(arguments.csv, rows, list(rows[0]))

    moves = largest_moves(rows)
    print(table(shown(moves), ["corner", "edge", "slew_ps", "window", *RENDERINGS, "change"]))
    print()
    print(table(shown(per_slew(moves)), ["corner", "slew_ps", *RENDERINGS]))
    print(f"\nLargest move of a charge over edge moves of {', '.join(f'{m:g}' for m in arguments.moves)} ps, "
          "in fF of charge / (share x VDD); change is breakpoints less interpolated at the unmoved edge.")
    print(f"{len(jobs)} decks. ngspice CPU: walks {cpu['walk']:.1f} s, "
          + ", ".join(f"{name} {cpu[name]:.1f} s" for name in RENDERINGS) + f". Rows in {arguments.csv}")
    above = [row for row in moves if row["breakpoints"] is None or row["breakpoints"] > TARGET_FF]
    for error in errors:
        print(f"charge_noise: {error}", file=sys.stderr)
    if above:
        print(f"{len(above)} of {len(moves)} window moves with breakpoints exceed {TARGET_FF} fF")
    return 1 if errors or above else 0


if __name__ == "__main__":
    sys.exit(main())
