import copy
import json
import statistics
from dataclasses import dataclass
from pathlib import Path

from poplin.char import function, measure, states
from poplin.char.plan import EDGES, side_states, state_tag
from poplin.kit import asap7, header as kit_header
from poplin.liberty import TableError, lookup, parse_file, read_table
from poplin.liberty.table import templates_by_name
from poplin.spice import deck, runner, spec as deck_spec
from poplin.spice.deck import CHARGE_PARTS, Thresholds, charge_shares

SCALAR_BOUND = 0.005          # written scalar against its own rerun
SERIES_BOUND = 0.02           # written scalar against the series-capacitor transient
MILLER_FF = 0.005            # floor on the Miller part against the series-capacitor pair
SERIES_LIFT_V = 0.001        # return node at the operating point, against a 10 % threshold of 63 to 77 mV
UNSEEN_PCT = 5.0              # receiver tables against direct runs at unseen slews
UNSEEN_FF = 0.02
KIT_MEDIAN_PCT = 25.0         # pin capacitance against the shipped tables



class CheckError(RuntimeError):
    pass


@dataclass
class Row:
    check: str
    item: str
    ours: float
    other: float
    unit: str                 # of ours and other
    error: float              # signed
    bound: float
    error_unit: str           # of error and bound
    passed: bool
    detail: str = ""

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict} {self.check} {self.item}: {self.ours:.6g} {self.unit} against {self.other:.6g} "
                f"{self.unit}, error {self.error:+.4g} {self.error_unit} (bound {self.bound:g} {self.error_unit}) "
                f"{self.detail}").rstrip()


# BOUNDS

def relative(ours, other):
    if other == 0:
        raise CheckError("reference value is zero")
    return (ours - other) / other


def within_relative(ours, other, bound):
    return abs(relative(ours, other)) <= bound


def within_unseen(ours, other, percent=UNSEEN_PCT, absolute_ff=UNSEEN_FF):
    """5 % or 0.02 fF, whichever is larger."""
    return abs(ours - other) <= max(abs(other) * percent / 100.0, absolute_ff)


def median_abs_pct(errors):
    if not errors:
        raise CheckError("no pin to take a median over")
    return statistics.median(abs(e) * 100.0 for e in errors)


# WRITTEN LIBRARY

def find_cell(corner, cell_name, build="build"):
    for path in sorted(Path(build, "lib", corner).glob("*.lib")):
        library = parse_file(path)
        for cell in library.groups("cell"):
            if cell.args[0] == cell_name:
                return library, cell
    raise CheckError(f"{cell_name} is in no library under {build}/lib/{corner}")


def written_capacitance_ff(library, cell, pin, attribute):
    value = cell.group("pin", pin).value(attribute)
    if value is None:
        raise CheckError(f"{cell.args[0]} pin {pin} has no {attribute}")
    return value.number * kit_header.capacitance_scale(library) / 1e-15


def provenance(corner, cell_name, build="build"):
    path = Path(build, "cells", corner, f"{cell_name}.json")
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    return json.loads(path.read_text())


def base_spec(corner, cell_name, build="build"):
    specs = sorted(Path(build, "plan", corner, cell_name, "specs").glob("cap_*.json"))
    if not specs:
        raise CheckError(f"no capacitance specs for {cell_name} at {corner}")
    return deck_spec.read(specs[0])


def with_state(spec, build="build"):
    """The spec started from the static state of the vector it holds before its edge."""
    path = Path(build, "plan", spec["corner"], spec["cell"]["name"], "states.json")
    try:
        return states.attach(spec, states.read_states(path))
    except states.StateError as error:
        raise CheckError(str(error)) from None


def capacitance_run(base, pin, edge, side, slews, name, cache, use_cache, build="build"):
    spec = copy.deepcopy(base)
    spec.update(name=name, pin=pin, edge=edge, side=side, role="check",
                points=[{"id": index, "slew": slew, "settle": base["points"][0]["settle"]}
                        for index, slew in enumerate(slews)])
    spec = with_state(spec, build)
    folder = Path(build, "run", spec["corner"], spec["cell"]["name"], "checks", name)
    points = runner.simulate(spec, ".", folder, cache, list(CHARGE_PARTS), use_cache=use_cache)
    vdd = asap7.CORNERS[spec["corner"]].vdd
    shares = charge_shares(Thresholds(**spec["thresholds"]), edge)
    return {slew: tuple(measure.capacitance_ff(points[index][part], share, vdd, edge)
                        for part, share in zip(CHARGE_PARTS, shares))
            for index, slew in enumerate(slews)}


# SCALAR RERUN

def scalar_rows(corner, cell_name, build="build"):
    """Each written rise and fall capacitance against a fresh run of its own edge, slew and side
    state, in a single-point deck that bypasses the cache."""
    library, cell = find_cell(corner, cell_name, build)
    record = provenance(corner, cell_name, build)
    base = base_spec(corner, cell_name, build)
    rows = []
    for pin, edges in sorted(record["pins"].items()):
        for edge in EDGES:
            source = edges[edge]
            written = written_capacitance_ff(library, cell, pin, f"{edge}_capacitance")
            rerun = capacitance_run(base, pin, edge, source["side"], [source["slew_ps"]],
                                    f"scalar_{pin}_{edge}", None, False, build)[source["slew_ps"]][0]
            rows.append(Row("scalar", f"{cell_name}/{corner}/{pin}/{edge}", written, rerun, "fF",
                            relative(written, rerun) * 100, SCALAR_BOUND * 100, "%",
                            within_relative(written, rerun, SCALAR_BOUND),
                            f"at {source['slew_ps']:g} ps, {state_tag(source['side'])}"))
    return rows


# SERIES CAPACITOR

def widest_pin_edge(record):
    """The pin and edge whose rise and fall values differ most, so that a swap shows."""
    best = None
    for pin, edges in sorted(record["pins"].items()):
        gap = abs(edges["rise"]["value"] - edges["fall"]["value"]) / max(edges["rise"]["value"],
                                                                       edges["fall"]["value"])
        edge = "rise" if edges["rise"]["value"] >= edges["fall"]["value"] else "fall"
        if best is None or gap > best[0]:
            best = (gap, pin, edge)
    return best[1], best[2]


def series_capacitance(base, pin, edge, side, slew, name, build="build"):
    spec = copy.deepcopy(base)
    spec.update(kind="series", name=name, pin=pin, edge=edge, side=side,
                points=[{"id": 0, "slew": slew, "settle": base["points"][0]["settle"]}])
    spec = with_state(spec, build)
    folder = Path(build, "run", spec["corner"], spec["cell"]["name"], "checks", name)
    points = runner.simulate(spec, ".", folder, None, deck.measures(spec), use_cache=False)
    lift = points[0]["ret_start"]
    if abs(lift) > SERIES_LIFT_V:
        raise CheckError(f"{spec['cell']['name']} at {spec['corner']}: deck {name}: the pin's leakage holds the "
                         f"series return at {lift * 1e3:.3g} mV before the edge, past {SERIES_LIFT_V * 1e3:g} mV")
    thresholds = spec["thresholds"]
    share = (thresholds["upper_" + edge] - thresholds["lower_" + edge]) / 100
    return measure.series_capacitance_ff(points[0]["ret_first"], points[0]["ret_last"], share,
                                         asap7.CORNERS[spec["corner"]].vdd, edge)


def series_rows(corner, cell_name, build="build"):
    """The written scalar, and the Miller part where the pin has a holding state, against the
    series-capacitor transient of the same edge, slew and side states."""
    library, cell = find_cell(corner, cell_name, build)
    record = provenance(corner, cell_name, build)
    base = base_spec(corner, cell_name, build)
    pin, edge = widest_pin_edge(record)
    source = record["pins"][pin][edge]
    slew = source["slew_ps"]
    where = f"at {slew:g} ps, {state_tag(source['side'])}"
    switching = series_capacitance(base, pin, edge, source["side"], slew, f"series_{pin}_{edge}", build)
    written = written_capacitance_ff(library, cell, pin, f"{edge}_capacitance")
    rows = [Row("series", f"{cell_name}/{corner}/{pin}/{edge}", written, switching, "fF",
                relative(written, switching) * 100, SERIES_BOUND * 100, "%",
                within_relative(written, switching, SERIES_BOUND),
                where)]
    if source["held_side"] is not None:
        held = series_capacitance(base, pin, edge, source["held_side"], slew,
                                  f"series_{pin}_{edge}_held", build)
        miller = written_capacitance_ff(library, cell, pin, f"miller_{edge}_capacitance")
        second = switching - held
        rows.append(Row("series", f"{cell_name}/{corner}/{pin}/miller_{edge}", miller, second, "fF",
                        relative(miller, second) * 100, SERIES_BOUND * 100, "%", within_miller(miller, second),
                        f"{where}, held {state_tag(source['held_side'])}, floor {MILLER_FF:g} fF"))
    return rows


def within_miller(ours, other, share=SERIES_BOUND, absolute_ff=MILLER_FF):
    """A difference of two runs, so an absolute floor covers the error of each."""
    return abs(ours - other) <= max(abs(other) * share, absolute_ff)


# UNSEEN SLEWS

def midpoints(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def receiver_table(library, cell, pin, part, edge):
    name = f"receiver_capacitance{part}_{edge}"
    group = cell.group("pin", pin).group("receiver_capacitance").group(name)
    try:
        table = read_table(group, templates_by_name(library))
    except TableError as error:
        raise CheckError(f"{cell.args[0]} pin {pin} {name}: {error}") from None
    if table.names != ["index_1"]:
        raise CheckError(f"{cell.args[0]} pin {pin} {name} is on {', '.join(table.names) or 'no axis'}, "
                         "not on index_1 alone")
    return list(table.axes[0]), table.values


def unseen_rows(corner, cell_name, cache, build="build"):
    library, cell = find_cell(corner, cell_name, build)
    base = base_spec(corner, cell_name, build)
    truth = function.read_table(Path(build, "plan", corner, cell_name, "function.json"))
    cap_scale = kit_header.capacitance_scale(library) / 1e-15
    time_scale = kit_header.time_scale(library) / 1e-12
    rows = []
    for pin in base["cell"]["inputs"]:
        switching, _ = side_states(base["cell"], pin, truth)
        for edge in EDGES:
            index, _ = receiver_table(library, cell, pin, 1, edge)
            slews = midpoints([x * time_scale for x in index])
            direct = [capacitance_run(base, pin, edge, side, slews,
                                      f"unseen_{pin}_{edge}_{state_tag(side)}", cache, True, build)
                      for side in switching]
            for part in (1, 2):
                index, values = receiver_table(library, cell, pin, part, edge)
                for slew in slews:
                    ours = lookup(index, None, values, slew / time_scale) * cap_scale
                    other = max(run[slew][part] for run in direct)
                    rows.append(Row("unseen", f"{cell_name}/{corner}/{pin}/receiver{part}_{edge}/{slew:g}ps",
                                    ours, other, "fF", ours - other,
                                    max(abs(other) * UNSEEN_PCT / 100, UNSEEN_FF), "fF",
                                    within_unseen(ours, other)))
    return rows


# KIT MEDIAN

def kit_rows(corner, cell_names, families, build="build"):
    """Written rise and fall capacitance against the shipped tables, one median per shipped
    library (flavour) at this corner."""
    rows = []
    groups = {}
    for cell_name in cell_names:
        groups.setdefault(families[cell_name], []).append(cell_name)
    for (family, flavour), names in sorted(groups.items()):
        shipped = parse_file(asap7.shipped_library(family, flavour, corner))
        shipped_scale = kit_header.capacitance_scale(shipped) / 1e-15
        errors = []
        for cell_name in names:
            library, cell = find_cell(corner, cell_name, build)
            kit_cell = next((c for c in shipped.groups("cell") if c.args[0] == cell_name), None)
            if kit_cell is None:
                raise CheckError(f"{cell_name} is not in the shipped {family} {flavour} library")
            for pin in cell.groups("pin"):
                if pin.value("direction").text != "input":
                    continue
                for attribute in ("rise_capacitance", "fall_capacitance"):
                    ours = written_capacitance_ff(library, cell, pin.args[0], attribute)
                    kit_value = kit_cell.group("pin", pin.args[0]).value(attribute)
                    if kit_value is None:
                        raise CheckError(f"shipped {cell_name} pin {pin.args[0]} has no {attribute}")
                    errors.append(relative(ours, kit_value.number * shipped_scale))
        median = median_abs_pct(errors)
        rows.append(Row("kit_median", f"{family}_{flavour}/{corner}", median, KIT_MEDIAN_PCT, "%",
                        median, KIT_MEDIAN_PCT, "%", median <= KIT_MEDIAN_PCT, f"over {len(errors)} values"))
    return rows
