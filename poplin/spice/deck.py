import math
from dataclasses import dataclass
from importlib import resources
from string import Template

from poplin.kit import asap7
from poplin.spice import spec as deck_spec

PS = 1e-12
FF = 1e-15

START_PS = 10.0          # input held at its first level before the edge
PREROLL_EDGE_PS = 10.0   # input edges that carry a reference deck from its first vector
SERIES_C_FF = 100.0
TIMING_MEASURES = ("delay", "transition")
CHARGE_PARTS = ("whole", "first", "second")
MEASURES = {"capacitance": list(CHARGE_PARTS), "series": ["ret_start", "ret_first", "ret_last"]}
# The return resistor carries the pin's leakage at the operating point. At 1e10 Ohm the 7 nA into
# FAx1 CI at ss lifted the pin by 70 mV, past the 10 % threshold, and on the other cells a smaller
# lift put the read charge 0.1 to 0.65 % above the integrated one. At 1e8 Ohm the time constant is
# still 10 us against a window of at most 430 ps.
SERIES_R = 1e8


# SEARCH SETTINGS AND RECIPES
# The operating point is searched by Newton (itl1 iterations), then ngspice's dynamic gmin
# stepping and Gillespie's source stepping (steps of itl2 iterations each), then a transient
# operating point when the recipe names one. Every time point of a transient gets itl4
# iterations. ngspice raises any of these counts below 100 to 100 (NIiter), so itl2 and itl4
# bound at 100, while itl2 still sets the thresholds at which a gmin or source step grows or
# shrinks. ngspice's own transient operating point runs 10 us in 100 ns steps, which kept one
# FAx1 deck busy for more than nine minutes, so every deck names its own or none.
#
# Newton meets the current test only once every node's current is under abstol. At ngspice's
# 1e-12 A it did not on FAx1's nodes that only leakage holds, where operating points failed and
# transients crawled to their point limit, so the current tolerance is a measured setting.
ABSTOL = "1e-11"
SEARCH_OPTIONS = f"itl1=100 itl2=50 itl4=10 abstol={ABSTOL}"
INITIAL_NEWTON = 1       # optran's first three fields: Newton first, dynamic gmin, Gillespie
GMIN_STEPPING = 1
SOURCE_STEPPING = 1

# No option bounds the time points of a transient, and one whose step collapses to a few
# femtoseconds can run for many minutes. A breakpoint (stop after N) interrupts every transient
# of a deck after this many times the points its window needs at the largest step.
POINT_LIMIT = 10


@dataclass(frozen=True)
class Recipe:
    name: str
    options: str = ""                 # added to the .options line
    transient_op: tuple = None        # (step, final time, supply ramp) in ps, None leaves it out
    walk_step_ps: float = None        # largest step of the function walk, None for the walk's edge time

    def search_line(self):
        step, final, ramp = self.transient_op or (0.0, 1000.0, 0.0)
        return (f"optran {INITIAL_NEWTON} {GMIN_STEPPING} {SOURCE_STEPPING} "
                f"{seconds(step)} {seconds(final)} {seconds(ramp)}")


RECIPES = {recipe.name: recipe for recipe in (
    Recipe("none"),
    Recipe("shunt", options="rshunt=1e12"),
    Recipe("step", walk_step_ps=0.75),
    Recipe("tranop", transient_op=(10.0, 2000.0, 0.0)),
    Recipe("tranop-step", transient_op=(10.0, 2000.0, 0.0), walk_step_ps=0.75),
    Recipe("long-step", transient_op=(100.0, 10000.0, 0.0), walk_step_ps=0.75),
    Recipe("ramp-step", transient_op=(10.0, 2000.0, 200.0), walk_step_ps=0.75),
    Recipe("shunt-tranop-step", options="rshunt=1e12", transient_op=(10.0, 2000.0, 0.0), walk_step_ps=0.75),
    Recipe("fine-shunt-tranop-step", options="rshunt=1e15", transient_op=(10.0, 2000.0, 0.0), walk_step_ps=0.75),
)}
ADOPTED = "tranop-step"


def point_limit(points_text):
    """The stop line for the transients of a deck, or nothing for a deck without one."""
    needed = []
    for line in points_text.splitlines():
        words = line.split()
        if words[:1] == ["tran"]:
            needed.append(float(words[2]) / float(words[4]))
    if not needed:
        return ""
    return f"\nstop after {math.ceil(POINT_LIMIT * max(needed))}"


def settings_text(spec):
    """Every setting a deck takes from its recipe, so that a plan changes when they do."""
    chosen = recipe(spec)
    return f"{options_line(spec)}; {chosen.search_line()}; walk step {chosen.walk_step_ps}"


def recipe(spec):
    name = spec.get("recipe", ADOPTED)
    if name not in RECIPES:
        raise ValueError(f"unknown recipe {name!r} (known: {', '.join(RECIPES)})")
    return RECIPES[name]


@dataclass(frozen=True)
class Thresholds:
    input_rise: float = 50.0
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    lower_rise: float = 10.0
    upper_rise: float = 90.0
    lower_fall: float = 10.0
    upper_fall: float = 90.0
    derate: float = 1.0

    def lower(self, edge):
        return self.lower_rise if edge == "rise" else self.lower_fall

    def upper(self, edge):
        return self.upper_rise if edge == "rise" else self.upper_fall

    def input(self, edge):
        return self.input_rise if edge == "rise" else self.input_fall

    def output(self, edge):
        return self.output_rise if edge == "rise" else self.output_fall


def template(name):
    return Template(resources.files("poplin.spice").joinpath("templates", name).read_text())


def substitute(name, fields):
    fields = dict(fields, search=fields["search"] + point_limit(fields["points"]))
    return template(name).substitute(fields)


def seconds(value_ps):
    return f"{value_ps * PS:.6g}"


def farads(value_ff):
    return f"{value_ff * FF:.6g}"


# STIMULUS

class Ramp:
    """A straight input edge whose lower-to-upper threshold time is the index slew times the derate."""

    def __init__(self, slew_ps, edge, thresholds, vdd, start_ps=START_PS):
        self.edge = edge
        self.vdd = vdd
        self.start = start_ps
        span = (thresholds.upper(edge) - thresholds.lower(edge)) / 100.0
        self.full = slew_ps * thresholds.derate / span
        self.end = start_ps + self.full

    def level(self, fraction):
        return fraction * self.vdd

    def time_at(self, percent):
        share = percent / 100.0
        if self.edge == "fall":
            share = 1.0 - share
        return self.start + self.full * share

    def pwl(self, first=None, segments=1):
        """The edge, after a move from the level `first` (share of VDD) when the deck has a preroll,
        written as this many equal straight segments."""
        low, high = (0.0, self.vdd) if self.edge == "rise" else (self.vdd, 0.0)
        corners = "".join(f"{seconds(self.start + self.full * k / segments)} {low + (high - low) * k / segments:.6g} "
                          for k in range(1, segments))
        return (f"{lead(first, low / self.vdd, self.vdd, segments)}{seconds(self.start)} {low:g} {corners}"
                f"{seconds(self.end)} {high:g} 1 {high:g}")


def lead(first, level, vdd, segments=1):
    """The preroll's move from the level `first` to `level` (shares of VDD), in as many pieces as the
    deck writes its edge: a planned step can pass over a move in one piece as it can over the edge."""
    if first is None:
        return f"0 {level * vdd:g} "
    corners = "".join(f"{seconds(START_PS + PREROLL_EDGE_PS * k / segments)} "
                      f"{(first + (level - first) * k / segments) * vdd:.6g} " for k in range(1, segments))
    return (f"0 {first * vdd:g} {seconds(START_PS)} {first * vdd:g} {corners}"
            f"{seconds(START_PS + PREROLL_EDGE_PS)} {level * vdd:g} ")


def level_source(pin, value, vdd, first=None, shift=0.0, segments=1):
    if shift:
        return f"v{pin.lower()} {pin.lower()} 0 {value * vdd + shift:g}"
    return f"v{pin.lower()} {pin.lower()} 0 pwl({lead(first, value, vdd, segments)}1 {value * vdd:g})"


# A reference deck starts at another input vector, whose operating point converges without
# the recipe, and moves to the deck's state a hold time ahead of the measured edge.

def preroll(spec):
    """(first level of each input, start of the measured edge in ps)."""
    roll = spec.get("preroll")
    if roll is None:
        return {}, START_PS
    return roll["from"], START_PS + PREROLL_EDGE_PS + roll["hold_ps"]


def input_sources(spec, first_ramp, vdd, segments=1):
    firsts, _ = preroll(spec)
    pin = spec["pin"].lower()
    sources = [f"v{pin} {pin} 0 pwl({first_ramp.pwl(firsts.get(spec['pin']), segments)})"]
    sources += [level_source(name, value, vdd, firsts.get(name), segments=segments)
                for name, value in sorted(spec["side"].items())]
    return sources


def instance(cell):
    return " ".join(port.lower() for port in cell["ports"]) + " " + cell["name"]


def loads(cell, value_ff):
    return "\n".join(f"cload_{out.lower()} {out.lower()} 0 {farads(value_ff)}" for out in cell["outputs"])


def options_line(spec):
    """The search settings, then the recipe's and the spec's options, each name once with its
    last value. ngspice keeps the first value of a name repeated on one .options line, so a
    later setting could not override an earlier one otherwise."""
    merged = {}
    for text in (SEARCH_OPTIONS, recipe(spec).options, spec.get("options", "")):
        for word in text.split():
            name = word.split("=")[0].lower()
            merged[name] = word
    return " ".join(merged.values())


# STATIC STATE
# A deck that has a static state holds its listed nodes at their saved voltages through the
# operating point (.ic without uic) and starts every other node from its saved voltage
# (.nodeset), so no deck searches on its own. A node set is released once it has served as the
# start, while .ic stays until the transient begins.

def state_lines(spec, shift=0.0):
    state = spec.get("state")
    if not state:
        return ""
    lines = [f".ic v({node})={volts + shift:.9g}" for node, volts in sorted(state.get("held", {}).items())]
    lines += [f".nodeset v({node})={volts + shift:.9g}" for node, volts in sorted(state.get("start", {}).items())]
    return "\n".join(lines) + "\n" if lines else ""


# REFERENCE
# A state solve can put the circuit's reference on the VDD rail: every source moves down by VDD, so
# nets that sit near VDD are solved near 0 V, where the rounding of their currents is far below the
# leakage that holds them. Only operating points take it, and their voltages are read back up.
REFERENCES = ("ground", "vdd")


def offset(spec):
    """Volts added to every source and node set of the deck: 0, or -VDD with the reference at VDD."""
    reference = spec.get("reference", "ground")
    if reference not in REFERENCES:
        raise ValueError(f"{spec['name']}: unknown reference {reference!r} (known: {', '.join(REFERENCES)})")
    if reference == "vdd" and spec["kind"] not in ("state", "op"):
        raise ValueError(f"{spec['name']}: only an operating point takes its reference at VDD")
    return -asap7.CORNERS[spec["corner"]].vdd if reference == "vdd" else 0.0


def common(spec, netlist_path, model_card):
    corner = asap7.CORNERS[spec["corner"]]
    shift = offset(spec)
    return {
        "title": f"{spec['name']} {spec['cell']['name']} {spec['corner']}",
        "model_card": model_card,
        "netlist": netlist_path,
        "temperature": f"{corner.temperature:g}",
        "options": options_line(spec),
        "search": recipe(spec).search_line(),
        "instance": instance(spec["cell"]),
        "vdd": f"{corner.vdd + shift:g}",
        "vss": f"{shift:g}",
        "state": state_lines(spec, shift),
    }


# STEP LIMIT
# A step of settle/100 alone left transitions at large slews and small loads up to 1.3 ps long
# against a fine reference, so the step is held below 0.75 ps until the point's expected output
# transition spans more than TRANSITION_STEPS such steps, and then follows the transition. A deck
# with planned steps writes its input edge as EDGE_SEGMENTS straight pieces: ngspice cuts its step at
# every PWL corner, which carries the edge. With the edge in one piece, steps of 3.2 to 6 ps ended
# in "timestep too small" inside the 10 ps edge of a NAND3xp33 deck at ff.
STEP_FLOOR_PS = 0.05
STEP_CEILING_PS = 0.75
TRANSITION_STEPS = 20
EDGE_SEGMENTS = 10


def step_limit(settle_ps, transition_ps, steps=TRANSITION_STEPS):
    """Largest step of a timing point from its settle time and the lower bound of its output
    transition; fixed when the point is planned, so a retry or a rerun of the point takes the same."""
    return max(STEP_FLOOR_PS, min(settle_ps / 100.0, max(STEP_CEILING_PS, transition_ps / steps)))


def ceiling_step(point, ramp):
    """The step of a point without a planned one (capacitance and series decks)."""
    return max(STEP_FLOOR_PS, min(ramp.full / 20.0, point["settle"] / 100.0, STEP_CEILING_PS))


def transient(point, ramp):
    stop = ramp.end + point["settle"]
    step = point.get("step") or ceiling_step(point, ramp)
    return f"tran {seconds(step / 10)} {seconds(stop)} 0 {seconds(step)}"


# TIMING

def edge_segments(spec):
    """Pieces of the input edge: EDGE_SEGMENTS where the deck's points carry planned steps, else one.
    A deck must not mix the two, because every alter of the source keeps its number of corners."""
    planned = {"step" in point for point in spec["points"]}
    if len(planned) > 1:
        raise ValueError(f"{spec['name']}: some points have a planned step and some do not")
    return EDGE_SEGMENTS if planned == {True} else 1


def render_timing(spec, netlist_path, model_card):
    cell = spec["cell"]
    vdd = asap7.CORNERS[spec["corner"]].vdd
    thresholds = Thresholds(**spec["thresholds"])
    pin = spec["pin"].lower()
    edge = spec["edge"]
    firsts, start = preroll(spec)
    segments = edge_segments(spec)
    sources = input_sources(spec, Ramp(spec["points"][0]["slew"], edge, thresholds, vdd, start), vdd, segments)

    in_level = thresholds.input(edge) / 100 * vdd
    lines = []
    for point in spec["points"]:
        ramp = Ramp(point["slew"], edge, thresholds, vdd, start)
        index = point["id"]
        lines += [
            f"alter @v{pin}[pwl] = [ {ramp.pwl(firsts.get(spec['pin']), segments)} ]",
            *(f"alter cload_{o.lower()} = {farads(point['load'])}" for o in cell["outputs"]),
            transient(point, ramp),
        ]
        echo = [f"poplin {index}"]
        for output, out_edge in sorted(spec["outputs"].items()):
            out = output.lower()
            out_level = thresholds.output(out_edge) / 100 * vdd
            lower = thresholds.lower(out_edge) / 100 * vdd
            upper = thresholds.upper(out_edge) / 100 * vdd
            slew_from, slew_to = (lower, upper) if out_edge == "rise" else (upper, lower)
            lines += [
                # The last crossing is taken so that a glitch ahead of the real edge is passed over.
                f"meas tran d{index}_{out} trig v({pin}) val={in_level:g} {edge}=1 "
                f"targ v({out}) val={out_level:g} {out_edge}=last",
                f"meas tran t{index}_{out} trig v({out}) val={slew_from:g} {out_edge}=last "
                f"targ v({out}) val={slew_to:g} {out_edge}=last",
            ]
            echo.append(f"delay_{output} $&d{index}_{out} transition_{output} $&t{index}_{out}")
        lines += [f'echo "{" ".join(echo)}"', "destroy all"]
    fields = common(spec, netlist_path, model_card)
    fields.update(sources="\n".join(sources), loads=loads(cell, spec["points"][0]["load"]),
                  points="\n".join(lines))
    return substitute("cell.sp", fields)


def measure_name(measure, output):
    """Key of one output's delay or transition in a timing deck's results."""
    return f"{measure}_{output}"


def split_measure(name):
    """(delay or transition, output) of a timing result key."""
    measure, _, output = name.partition("_")
    if measure not in TIMING_MEASURES or not output:
        raise ValueError(f"{name!r} is not a timing measure")
    return measure, output


def measures(spec):
    """Names of the values a timing, capacitance or series deck echoes at each point."""
    if spec["kind"] == "timing":
        return [measure_name(measure, output) for output in sorted(spec["outputs"]) for measure in TIMING_MEASURES]
    return list(MEASURES[spec["kind"]])


# CAPACITANCE

def charge_windows(ramp, thresholds, edge):
    """Lower-to-upper threshold window and its two halves split at the delay threshold, each
    in the order the edge crosses them, with the share of the swing it covers."""
    lower, upper, middle = thresholds.lower(edge), thresholds.upper(edge), thresholds.input(edge)
    first, last = (lower, upper) if edge == "rise" else (upper, lower)
    return {
        "whole": (ramp.time_at(first), ramp.time_at(last), abs(last - first) / 100.0),
        "first": (ramp.time_at(first), ramp.time_at(middle), abs(middle - first) / 100.0),
        "second": (ramp.time_at(middle), ramp.time_at(last), abs(last - middle) / 100.0),
    }


def charge_shares(thresholds, edge):
    """Shares of the swing covered by the whole, first and second charge windows."""
    windows = charge_windows(Ramp(1.0, edge, thresholds, 1.0), thresholds, edge)
    return tuple(windows[part][2] for part in CHARGE_PARTS)


def charge_share_map(thresholds, edge):
    """{charge part: share of the swing} for a deck's thresholds (a spec's dict) and edge."""
    return dict(zip(CHARGE_PARTS, charge_shares(Thresholds(**thresholds), edge)))


def edge_setup(spec):
    return (spec["cell"], asap7.CORNERS[spec["corner"]].vdd, Thresholds(**spec["thresholds"]),
            spec["pin"].lower(), spec["edge"])


# Every charge window opens and closes on a time point of its transient. ngspice makes each corner
# of a PWL source a breakpoint, even where the source stays at 0 V, so a spare source holds a corner
# at every window end and is altered with the input at each point. Between time points integ
# interpolates the current at the ends, which put charges at 5 and 7.5 ps slew up to 0.0003 fF off
# a finer run.
WINDOW_SOURCE = "vcharge_window"


def window_marks(windows):
    """PWL pairs at 0 V with a corner at every window end, each written as its measures write it."""
    times = {"0"} | {seconds(time) for begin, stop, _ in windows.values() for time in (begin, stop)}
    return " ".join(f"{time} 0" for time in sorted(times, key=float))


def edge_start(spec):
    """First levels of the inputs and the start of the measured edge in ps. A study may move the
    start with edge_start_ps on a deck without a preroll."""
    firsts, start = preroll(spec)
    moved = spec.get("edge_start_ps")
    if moved is None:
        return firsts, start
    if spec.get("preroll") is not None:
        raise ValueError(f"{spec['name']}: edge_start_ps does not apply to a deck with a preroll")
    return firsts, float(moved)


def render_capacitance(spec, netlist_path, model_card):
    cell, vdd, thresholds, pin, edge = edge_setup(spec)
    firsts, start = edge_start(spec)
    first_ramp = Ramp(spec["points"][0]["slew"], edge, thresholds, vdd, start)
    marks = window_marks(charge_windows(first_ramp, thresholds, edge))
    sources = input_sources(spec, first_ramp, vdd) + [f"{WINDOW_SOURCE} charge_window 0 pwl({marks})"]
    lines = []
    for point in spec["points"]:
        ramp = Ramp(point["slew"], edge, thresholds, vdd, start)
        index = point["id"]
        windows = charge_windows(ramp, thresholds, edge)
        lines += [f"alter @v{pin}[pwl] = [ {ramp.pwl(firsts.get(spec['pin']))} ]",
                  f"alter @{WINDOW_SOURCE}[pwl] = [ {window_marks(windows)} ]",
                  transient(point, ramp)]
        echo = [f"poplin {index}"]
        for part, (begin, stop, _) in windows.items():
            lines.append(f"meas tran q{part}{index} integ i(v{pin}) from={seconds(begin)} to={seconds(stop)}")
            echo.append(f"{part} $&q{part}{index}")
        lines += [f'echo "{" ".join(echo)}"', "destroy all"]
    fields = common(spec, netlist_path, model_card)
    fields.update(sources="\n".join(sources), loads=loads(cell, spec["load"]), points="\n".join(lines))
    return substitute("cell.sp", fields)


def render_series(spec, netlist_path, model_card):
    cell, vdd, thresholds, pin, edge = edge_setup(spec)
    point = spec["points"][0]
    ramp = Ramp(point["slew"], edge, thresholds, vdd)
    sources = [level_source(name, value, vdd) for name, value in sorted(spec["side"].items())]
    first, last = (thresholds.lower(edge), thresholds.upper(edge))
    if edge == "fall":
        first, last = last, first
    direction = edge
    lines = [
        transient(point, ramp),
        f"meas tran r0 find v(ret) at=0",
        f"meas tran ra find v(ret) when v({pin})={first / 100 * vdd:g} {direction}=1",
        f"meas tran rb find v(ret) when v({pin})={last / 100 * vdd:g} {direction}=1",
        f'echo "poplin 0 ret_start $&r0 ret_first $&ra ret_last $&rb"',
    ]
    fields = common(spec, netlist_path, model_card)
    fields.update(
        sources="\n".join(sources),
        drive=f"v{pin} {pin} ret pwl({ramp.pwl()})",
        series_c=farads(SERIES_C_FF), series_r=f"{SERIES_R:g}",
        series_tau=f"{SERIES_C_FF * FF * SERIES_R * 1e6:g} us",
        loads=loads(cell, spec["load"]), points="\n".join(lines))
    return substitute("series.sp", fields)


# FUNCTION WALK

def render_walk(spec, netlist_path, model_card):
    cell = spec["cell"]
    vdd = asap7.CORNERS[spec["corner"]].vdd
    inputs = cell["inputs"]
    hold, edge = spec["hold_ps"], spec["edge_ps"]
    vectors = spec["vectors"]
    sources = []
    for position, pin in enumerate(inputs):
        points = []
        for index, vector in enumerate(vectors):
            level = vector[position] * vdd
            start = index * hold
            points.append(f"{seconds(start + (edge if index else 0))} {level:g}")
            points.append(f"{seconds(start + hold)} {level:g}")
        sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    stop = len(vectors) * hold
    step = recipe(spec).walk_step_ps or edge
    lines = [f"tran {seconds(step / 10)} {seconds(stop)} 0 {seconds(step)}"]
    for index in range(len(vectors)):
        at = seconds((index + 1) * hold - edge)
        echo = [f"poplin {index}"]
        for out in cell["outputs"]:
            name = out.lower()
            lines.append(f"meas tran w{name}{index} find v({name}) at={at}")
            echo.append(f"{out} $&w{name}{index}")
        lines.append(f'echo "{" ".join(echo)}"')
    fields = common(spec, netlist_path, model_card)
    fields.update(sources="\n".join(sources), loads=loads(cell, spec["load"]), points="\n".join(lines))
    return substitute("cell.sp", fields)


# OPERATING POINT

def operating_point(spec, netlist_path, model_card, points):
    cell = spec["cell"]
    vdd = asap7.CORNERS[spec["corner"]].vdd
    shift = offset(spec)
    sources = [level_source(pin, value, vdd, shift=shift) for pin, value in zip(cell["inputs"], spec["vector"])]
    fields = common(spec, netlist_path, model_card)
    fields.update(sources="\n".join(sources), loads=loads(cell, spec["load"]), points=points)
    return substitute("cell.sp", fields)


def render_op(spec, netlist_path, model_card):
    echo = " ".join(f"{out} $&v({out.lower()})" for out in spec["cell"]["outputs"])
    return operating_point(spec, netlist_path, model_card, f'op\necho "poplin 0 {echo}"')


# ngdebug makes ngspice print each gmin and source step of the search, and rusage the Newton
# iterations, so that a plan can count them.
def render_state(spec, netlist_path, model_card):
    """One operating point from the node set in spec["state"]; every node voltage is printed."""
    return operating_point(spec, netlist_path, model_card,
                           'set ngdebug\nop\nrusage totiter\nprint all\necho "poplin 0 solved 1"')


# HOLD
# A hold run starts the cell in one state (a predecessor vector's static state, or the listed nodes
# held at a rail through the operating point), moves the inputs to the held vector with the
# preroll's edge and reads the listed nodes at each hold time after the move. The inputs are flat
# after the move, so the run takes steps up to HOLD_STEP_PS; the measured edge runs in a deck of
# its own that starts from the voltages read here.
HOLD_STEP_PS = 10.0


def hold_end_ps(hold_ps):
    """Time in a hold run at which a hold of this length ends: where a preroll deck's edge starts."""
    return START_PS + PREROLL_EDGE_PS + hold_ps


def render_hold(spec, netlist_path, model_card):
    cell = spec["cell"]
    vdd = asap7.CORNERS[spec["corner"]].vdd
    firsts = spec.get("from") or {}
    sources = [level_source(pin, value, vdd, firsts.get(pin)) for pin, value in zip(cell["inputs"], spec["vector"])]
    stop = hold_end_ps(max(point["hold_ps"] for point in spec["points"]))
    first = spec.get("print_step_ps", HOLD_STEP_PS / 10)
    lines = [f"tran {seconds(first)} {seconds(stop)} 0 {seconds(HOLD_STEP_PS)}"]
    for point in spec["points"]:
        index = point["id"]
        at = seconds(hold_end_ps(point["hold_ps"]))
        echo = [f"poplin {index}"]
        for position, node in enumerate(spec["nodes"]):
            lines.append(f"meas tran h{index}n{position} find v({node}) at={at}")
            echo.append(f"n{position} $&h{index}n{position}")
        lines.append(f'echo "{" ".join(echo)}"')
    fields = common(spec, netlist_path, model_card)
    fields.update(sources="\n".join(sources), loads=loads(cell, spec["load"]), points="\n".join(lines))
    return substitute("cell.sp", fields)


RENDERERS = {
    "hold": render_hold,
    "op": render_op,
    "state": render_state,
    "timing": render_timing,
    "capacitance": render_capacitance,
    "series": render_series,
    "walk": render_walk,
}


def render(spec, netlist_path, model_card):
    deck_spec.check(spec, f"deck spec {spec.get('name') if isinstance(spec, dict) else ''}".strip())
    return RENDERERS[spec["kind"]](spec, netlist_path, model_card)
