import argparse
import sys
from pathlib import Path

from poplin import config
from poplin.char import nodes
from poplin.char.states import StateError
from poplin.kit import asap7
from poplin.spice import runner

CELLS = ("NAND3xp33", "BUFx8", "AOI22xp5", "XOR2xp5", "MAJIxp5", "FAx1")
STUDY_ERRORS = (asap7.KitError, config.ConfigError, nodes.NodeError, StateError, runner.SimulationError)


def run_study(main, name, errors=()):
    """The exit status of a study's main, with a known failure printed as one line on stderr."""
    try:
        return main()
    except STUDY_ERRORS + tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


def write_report(folder, lines):
    """The report's lines as report.md in the study's folder, printed as well."""
    text = "\n".join(lines) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.md").write_text(text)
    print(text, end="")
    return text


def study_parser(prog):
    """The arguments every cell study takes: the R cells of the specification, every corner, a job
    count and the rows of an earlier run."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--cells", nargs="+", default=[f"{base}_ASAP7_75t_R" for base in CELLS])
    parser.add_argument("--corners", nargs="+", default=list(asap7.CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--rows", type=Path, help="write the report again from a rows.json of an earlier run")
    return parser
