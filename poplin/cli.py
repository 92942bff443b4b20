import argparse
import hashlib
import json
import sys

from poplin import config, pending
from poplin.char import assemble, checks, function, nodes, paths, plan as planning, states
from poplin.char.prepare import (BUILD, WriteError, cache, function_of, plan_folder, prepare,
                                  write_all, write_if_changed)
from poplin.kit import asap7, header as kit_header
from poplin.liberty import LibertyError, parse_file, write
from poplin.liberty.merge import MergeError, merge
from poplin.spice import deck, runner, spec as deck_spec


def split_target(target):
    corner, _, cell = target.partition("/")
    if not cell:
        raise config.ConfigError(f"expected CORNER/CELL, got {target!r}")
    if corner not in asap7.CORNERS:
        raise config.ConfigError(f"unknown corner {corner!r} in {target!r} "
                                 f"(known: {', '.join(asap7.CORNERS)})")
    return corner, cell


def static_states(cell_plan, view, corner, netlist):
    """Every vector's static state, written to the plan; a vector that fails stops the plan."""
    circuit = nodes.read_circuit(view.netlist, view.name)
    found = states.cell_states(planning.cell_dict(view), circuit, corner, str(netlist), cell_plan.loads[0],
                               BUILD / "run" / corner / view.name / "states", cache())
    write_if_changed(plan_folder(corner, view.name) / "states.json", states.states_text(found))
    problems = states.failures(found)
    if problems:
        raise states.StateError(f"{view.name} at {corner} has vectors without a static state:\n  "
                                + "\n  ".join(problems))
    return found


def deck_specs(cell_plan, view, corner, netlist, shipped, table, arcs, found):
    cell = planning.cell_dict(view)
    specs = planning.deck_specs(cell_plan, cell, corner, str(netlist), kit_header.thresholds(shipped), table, arcs)
    digest = asap7.file_digest(netlist)
    specs = [states.attach(spec, found) for spec in specs]
    for spec in specs:
        deck_spec.check(spec, f"deck spec {spec.get('name')} of {corner}/{view.name}")
        spec["netlist_digest"] = digest
        spec["settings"] = deck.settings_text(spec)
    return specs


def proof_specs(specs, found):
    proofs = [states.proof_spec(spec, found) for spec in specs]
    return [proof for proof in proofs if proof is not None]


def check_proofs(corner, cell_name, specs, proofs, results):
    """Every proof run against its deck; a deck whose figures move by more than the share stops
    the cell, and the largest share of each deck goes into the provenance."""
    by_name = {spec["name"]: spec for spec in specs}
    moves = {}
    for proof in proofs:
        name = proof["name"][len("proof_"):]
        moves[name] = states.proof_moves(by_name[name], results[name], results[proof["name"]])
    problems = states.proof_failures(moves)
    if problems:
        raise states.StateError(f"{cell_name} at {corner}: decks whose static state is not proven:\n  "
                                + "\n  ".join(problems))
    return {name: round(found[0][5], 4) for name, found in sorted(moves.items())}


def spec_text(spec):
    return json.dumps(spec, indent=1, sort_keys=True) + "\n"


def spec_digest(spec):
    return hashlib.sha256(spec_text(spec).encode()).hexdigest()


def deck_key(spec):
    """The run cache's key of the deck as the code renders it now."""
    return runner.deck_key(runner.rendered(spec, ".")[0])


def read_result(path, spec):
    """A deck result made from exactly this spec and rendered as the code renders it now;
    SimulationError names the path otherwise."""
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise runner.SimulationError(f"{path} does not read as JSON ({error})") from None
    if not isinstance(record, dict) or record.get("spec") != spec_digest(spec):
        raise runner.SimulationError(f"{path} was not made from the current plan of "
                                     f"{spec['corner']}/{spec['cell']['name']}; plan and run the decks again")
    # A change of the deck templates or their code leaves the spec as it was, so the result also
    # names the deck it was run from.
    if record.get("deck") != deck_key(spec):
        raise runner.SimulationError(f"{path} was run from another rendering of its deck; plan and run the "
                                     f"decks of {spec['corner']}/{spec['cell']['name']} again")
    return record


def remove_stale_results(folder, specs):
    """Removes every result not made from one of these specs, so that make runs its deck again."""
    by_name = {spec["name"]: spec for spec in specs}
    for path in (folder / "results").glob("*.json"):
        try:
            if path.stem not in by_name:
                raise runner.SimulationError(f"{path} has no spec")
            read_result(path, by_name[path.stem])
        except runner.SimulationError:
            path.unlink()


def command_plan(arguments):
    data = config.load(arguments.list)
    corner, cell_name = split_target(arguments.target)
    cell_plan, view, netlist, shipped = prepare(cell_name, corner, data)
    cell, table, arcs = function_of(cell_plan, view, corner, netlist)
    found = static_states(cell_plan, view, corner, netlist)
    specs = deck_specs(cell_plan, view, corner, netlist, shipped, table, arcs, found)
    specs += proof_specs(specs, found)
    folder = plan_folder(corner, cell_name)
    names = []
    for spec in specs:
        write_if_changed(folder / "specs" / f"{spec['name']}.json", spec_text(spec))
        names.append(spec["name"])
    for stale in (folder / "specs").glob("*.json"):
        if stale.stem not in names:
            stale.unlink()

    remove_stale_results(folder, specs)

    results = " ".join(f"{folder}/results/{name}.json" for name in names)
    makefile = (
        f"all: {results}\n\n"
        f"{folder}/results/%.json: {folder}/specs/%.json\n"
        f"\t$(PYTHON) -m poplin.cli run $< $@\n"
    )
    write_if_changed(folder / "decks.mk", makefile)


def command_run(arguments):
    spec = deck_spec.read(arguments.spec)
    folder = BUILD / "run" / spec["corner"] / spec["cell"]["name"] / spec["name"]
    points = runner.simulate(spec, ".", folder, cache(), deck.measures(spec))
    write_if_changed(arguments.out, json.dumps({"spec": spec_digest(spec), "deck": deck_key(spec),
                                                "points": {str(k): v for k, v in points.items()}},
                                               indent=1, sort_keys=True) + "\n")


# CELL LIBRARY

def load_results(corner, cell_name, specs):
    """Deck results that were made from exactly these specs, point for point."""
    folder = plan_folder(corner, cell_name)
    results = {}
    for spec in specs:
        path = folder / "results" / f"{spec['name']}.json"
        if not path.is_file():
            raise runner.SimulationError(f"{path} is missing; run the decks of {corner}/{cell_name} first")
        record = read_result(path, spec)
        problem = runner.incomplete(record.get("points"), spec, deck.measures(spec))
        if problem is not None:
            raise runner.SimulationError(f"{path} {problem}")
        results[spec["name"]] = {int(k): v for k, v in record["points"].items()}
    return results


def planned_specs(corner, cell_name):
    folder = plan_folder(corner, cell_name)
    return [deck_spec.read(path) for path in sorted((folder / "specs").glob("*.json"))]


def command_cell(arguments):
    data = config.load(arguments.list)
    corner, cell_name = split_target(arguments.target)
    cell_plan, view, netlist, shipped = prepare(cell_name, corner, data)
    table = function.read_table(plan_folder(corner, cell_name) / "function.json")
    arcs = function.arcs(planning.cell_dict(view), table)
    found = states.read_states(plan_folder(corner, cell_name) / "states.json")
    specs = deck_specs(cell_plan, view, corner, netlist, shipped, table, arcs, found)
    proofs = proof_specs(specs, found)
    results = load_results(corner, cell_name, specs + proofs)
    shares = check_proofs(corner, cell_name, specs, proofs, results)
    library, provenance = assemble.cell_library(cell_plan, view, corner, shipped, table, arcs,
                                                specs, results)
    provenance["state_proof"] = shares
    out = BUILD / "cells" / corner
    write_if_changed(out / f"{cell_name}.lib", write(library))
    write_if_changed(out / f"{cell_name}.json", json.dumps(provenance, indent=1, sort_keys=True) + "\n")


def per_cell_file(path, cell_name):
    """A per-cell library, which must hold exactly the cell its file is named after."""
    if not path.is_file():
        raise MergeError(f"{path} is missing; build the cell first")
    library = parse_file(path)
    found = [cell.args[0] if cell.args else "" for cell in library.groups("cell")]
    if found.count(cell_name) > 1:
        raise MergeError(f"{path}: cell {cell_name} is in the file {found.count(cell_name)} times")
    if found != [cell_name]:
        raise MergeError(f"{path}: holds {', '.join(found) or 'no cell'} where the per-cell file "
                         f"of {cell_name} holds that cell alone")
    return library


def command_merge(arguments):
    data = config.load(arguments.list)
    names = config.cells(data, arguments.which)
    libraries = {}
    for corner in data["corners"]:
        families = {}
        for cell_name in names:
            cell_plan = config.cell_plan(data, cell_name)
            families.setdefault((cell_plan.family, cell_plan.flavour), []).append(cell_name)
        for (family, flavour), cell_names in sorted(families.items()):
            shipped = kit_header.shipped_header(family, flavour, corner)
            name = f"{kit_header.library_name(shipped)}_poplin"
            parts = []
            for cell_name in cell_names:
                path = BUILD / "cells" / corner / f"{cell_name}.lib"
                parts.append((path, per_cell_file(path, cell_name)))
            merged = merge(parts, name=name, header=assemble.library_header(name, shipped))
            libraries[BUILD / "lib" / corner / f"{name}.lib"] = write(merged)

    # Every input is read and merged, and every output written beside its target, before the
    # first library is replaced, so a failure leaves the libraries of an earlier merge as they were.
    write_all(libraries)


CHECKS = ("scalar", "series", "unseen", "kit", "paths")


def command_check(arguments):
    data = config.load(arguments.list)
    names = config.cells(data, arguments.which)
    only = set(CHECKS)
    if arguments.only is not None:
        only = set(arguments.only.split(","))
        unknown = sorted(only - set(CHECKS))
        if unknown:
            raise checks.CheckError(f"unknown check {', '.join(map(repr, unknown))} in --only "
                                    f"(known: {', '.join(CHECKS)})")
    families = {}
    for cell_name in names:
        cell_plan = config.cell_plan(data, cell_name)
        families[cell_name] = (cell_plan.family, cell_plan.flavour)
    rows = []
    for corner in data["corners"]:
        for cell_name in names:
            if "scalar" in only:
                rows += checks.scalar_rows(corner, cell_name)
            if "series" in only:
                rows += checks.series_rows(corner, cell_name)
            if "unseen" in only:
                rows += checks.unseen_rows(corner, cell_name, cache())
        if "kit" in only:
            rows += checks.kit_rows(corner, names, families)
        if "paths" in only:
            libraries = sorted((BUILD / "lib" / corner).glob("*.lib"))
            rows += paths.path_rows(paths.read_chain(arguments.chain), corner, libraries)
    lines = [row.line() for row in rows]
    failed = [row for row in rows if not row.passed]
    lines.append(f"{len(rows) - len(failed)} passed, {len(failed)} failed")
    write_if_changed(BUILD / "checks" / f"{arguments.which}.txt", "\n".join(lines) + "\n")
    print("\n".join(line for line in lines if arguments.verbose or not line.startswith("pass ")))
    return 1 if failed or not rows else 0


def command_pending(arguments):
    rows = pending.read_rows(arguments.file)
    for key, reason in rows:
        print(f"{key}  {reason}")
    print(f"{len(rows)} open rows in {arguments.file}")
    blocked = pending.accuracy_rows(rows)
    for key, _ in blocked:
        print(f"poplin: accuracy check {key} stands on the pending list", file=sys.stderr)
    return 1 if blocked else 0


def command_budget(arguments):
    data = config.load(arguments.list)
    names = config.cells(data, arguments.which)
    print("| cell | corner | decks | points | CPU s | s per point | timing points | s per timing point | "
          "timing points grown | window growths |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for cell_name in names:
        for corner in data["corners"]:
            specs = planned_specs(corner, cell_name)
            if not specs:
                raise runner.SimulationError(f"{corner}/{cell_name} has no planned decks; plan it first")
            decks = points = timing_points = grown = growths = 0
            cpu = timing_cpu = 0.0
            for spec in specs:
                record = runner.cached_record(spec, ".", cache())
                if record is None or "cpu_s" not in record or not isinstance(record.get("growths"), dict):
                    raise SystemExit(f"poplin: no timed cache record with its growths for {spec['name']} "
                                     f"of {cell_name}")
                decks += 1
                points += len(record["points"])
                cpu += record["cpu_s"]
                if spec["kind"] == "timing":
                    timing_points += len(record["points"])
                    timing_cpu += record["cpu_s"]
                    grown += len(record["growths"])
                    growths += sum(record["growths"].values())
            per_timing = f"{timing_cpu / timing_points:.3f}" if timing_points else "-"
            print(f"| {cell_name} | {corner} | {decks} | {points} | {cpu:.1f} | {cpu / points:.3f} | {timing_points} | "
                  f"{per_timing} | {grown} | {growths} |")


def command_list(arguments):
    data = config.load(arguments.list)
    print(" ".join(config.cells(data, arguments.which)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="poplin")
    parser.add_argument("--list", default=config.DEFAULT_LIST, help="cell list (cells/asap7.toml)")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("plan", help="prepare the netlist, walk the function, write deck specs")
    step.add_argument("target", help="CORNER/CELL")
    step.set_defaults(handler=command_plan)

    step = commands.add_parser("run", help="run one deck spec through the cache")
    step.add_argument("spec")
    step.add_argument("out")
    step.set_defaults(handler=command_run)

    step = commands.add_parser("cell", help="write one cell's Liberty at one corner")
    step.add_argument("target", help="CORNER/CELL")
    step.set_defaults(handler=command_cell)

    step = commands.add_parser("merge", help="merge per-cell files into one library per shipped library")
    step.add_argument("which", choices=["default", "sample"])
    step.set_defaults(handler=command_merge)

    step = commands.add_parser("check", help="own checks of the written libraries")
    step.add_argument("which", choices=["default", "sample"])
    step.add_argument("--only", help="comma list of scalar, series, unseen, kit, paths")
    step.add_argument("--chain", default="sta/chain.toml", help="timed path description")
    step.add_argument("-v", "--verbose", action="store_true")
    step.set_defaults(handler=command_check)

    step = commands.add_parser("pending", help="print the pending list, failing on an accuracy row")
    step.add_argument("file", nargs="?", default="signoff/pending")
    step.set_defaults(handler=command_pending)

    step = commands.add_parser("budget", help="points and CPU time per cell and corner, from the cache")
    step.add_argument("which", choices=["default", "sample"])
    step.set_defaults(handler=command_budget)

    step = commands.add_parser("list", help="print a cell list")
    step.add_argument("which", choices=["default", "sample"])
    step.set_defaults(handler=command_list)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments) or 0
    except (asap7.KitError, config.ConfigError, runner.SimulationError, kit_header.HeaderError,
            function.FunctionError, assemble.AssemblyError, MergeError, checks.CheckError,
            LibertyError, pending.PendingError, nodes.NodeError, states.StateError, deck_spec.SpecError,
            WriteError) as error:
        print(f"poplin: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
