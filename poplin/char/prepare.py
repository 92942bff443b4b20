import os
from pathlib import Path

from poplin import config
from poplin.char import assemble, function, plan as planning
from poplin.kit import asap7, header as kit_header
from poplin.spice import runner

# The set-up every step shares, the command line and the studies alike: the build folder, the
# cell's netlist, view and header, the run cache and the function walk.

BUILD = Path("build")
WANTED = {
    "timing": ["delay", "transition"],
    "capacitance": list(assemble.CHARGE),
    "series": ["ret_first", "ret_last"],
}


def write_if_changed(path, text):
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + f".tmp{os.getpid()}")
    temporary.write_text(text)
    temporary.replace(path)
    return True


def plan_folder(corner, cell):
    return BUILD / "plan" / corner / cell


def cache():
    return runner.Cache(BUILD / "cache")


def prepare(cell_name, corner, data):
    cell_plan = config.cell_plan(data, cell_name)
    view = asap7.load_cell(cell_name)
    netlist = BUILD / "netlist" / f"{cell_name}.sp"
    write_if_changed(netlist, view.netlist)
    shipped = kit_header.shipped_header(cell_plan.family, cell_plan.flavour, corner)
    return cell_plan, view, netlist, shipped


def function_of(cell_plan, view, corner, netlist):
    cell = planning.cell_dict(view)
    spec = planning.walk_spec(cell_plan, cell, corner, str(netlist))
    folder = plan_folder(corner, view.name)
    results = runner.simulate(spec, ".", BUILD / "run" / corner / view.name / "walk", cache(),
                              wanted=view.outputs)
    table = function.truth_table(cell, results, asap7.CORNERS[corner].vdd)
    arcs = function.arcs(cell, table)
    if not arcs:
        raise SystemExit(f"poplin: {view.name} has no output that follows an input")
    write_if_changed(folder / "function.json", function.table_text(table))
    return cell, table, arcs
