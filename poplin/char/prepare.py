import os
from pathlib import Path

from poplin import config
from poplin.char import function, plan as planning
from poplin.kit import asap7, header as kit_header
from poplin.spice import runner

# The set-up every step shares, the command line and the studies alike: the build folder, the
# cell's netlist, view and header, the run cache and the function walk.

BUILD = Path("build")


class WriteError(RuntimeError):
    pass


def _cannot_write(path, error):
    return WriteError(f"cannot write {path} ({error.strerror or error})")


def _unchanged(path, text):
    try:
        return path.is_file() and path.read_text() == text
    except (OSError, UnicodeDecodeError):
        return False


def _discard(temporary):
    try:
        temporary.unlink(missing_ok=True)
    except OSError:
        pass


def _temporary(path, text):
    """The text in a file beside path, to be moved over it."""
    temporary = path.with_name(path.name + f".tmp{os.getpid()}")
    for folder in reversed(path.parents):
        if folder.exists() and not folder.is_dir():
            raise WriteError(f"cannot write {path} ({folder} is not a folder)")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary.write_text(text)
    except OSError as error:
        _discard(temporary)
        raise _cannot_write(path, error) from None
    return temporary


def write_if_changed(path, text):
    path = Path(path)
    if _unchanged(path, text):
        return False
    temporary = _temporary(path, text)
    try:
        temporary.replace(path)
    except OSError as error:
        _discard(temporary)
        raise _cannot_write(path, error) from None
    return True


def write_all(texts):
    """Writes {path: text} whole or not at all. Every changed file is first written beside its
    target, so a folder that cannot be written stops the set before any target is replaced."""
    changed = {Path(path): text for path, text in texts.items() if not _unchanged(Path(path), text)}
    written = {}
    try:
        for path, text in changed.items():
            written[path] = _temporary(path, text)
    except WriteError:
        for temporary in written.values():
            _discard(temporary)
        raise
    for path, temporary in written.items():
        try:
            temporary.replace(path)
        except OSError as error:
            for left in written.values():
                _discard(left)
            raise _cannot_write(path, error) from None
    return sorted(written)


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
