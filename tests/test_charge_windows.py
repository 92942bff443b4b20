import re
import struct

import pytest

from poplin import config
from poplin.char import plan as planning
from poplin.kit import asap7
from poplin.spice import deck, runner
from poplin.study import charge_noise

from test_deck import MODEL, NETLIST, make_spec

POINTS = [{"id": 0, "slew": 5.0, "settle": 20.0}, {"id": 1, "slew": 40.0, "settle": 20.0},
          {"id": 2, "slew": 320.0, "settle": 20.0}]


def corners(text):
    """Times of a PWL list that stays at 0 V."""
    words = text.split()
    assert all(float(level) == 0.0 for level in words[1::2])
    return words[0::2]


def window_ends_by_point(text):
    """For every transient, the corners of the window source and the starts and stops of its windows."""
    found, marks = [], None
    source = re.search(rf"^{deck.WINDOW_SOURCE} charge_window 0 pwl\((.*)\)$", text, re.M)
    assert source, "no window source"
    for line in text.splitlines():
        altered = re.match(rf"alter @{deck.WINDOW_SOURCE}\[pwl\] = \[ (.*) \]$", line)
        if altered:
            marks = corners(altered.group(1))
        elif line.startswith("tran "):
            assert marks is not None, "a transient runs before the window source is set"
            found.append({"marks": marks, "starts": set(), "stops": set()})
        elif line.startswith("meas tran q"):
            found[-1]["starts"].add(re.search(r" from=(\S+)", line).group(1))
            found[-1]["stops"].add(re.search(r" to=(\S+)", line).group(1))
        elif line == "destroy all":
            marks = None
    return corners(source.group(1)), found


# TEXT OF THE DECK

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("extra", [{}, {"edge_start_ps": 13.0},
                                   {"preroll": {"from": {"A": 1, "B": 0, "C": 1}, "hold_ps": 500.0}}])
def test_every_window_end_is_a_breakpoint(edge, extra):
    spec = make_spec("capacitance", edge=edge, role="switching", points=POINTS, **extra)
    first, found = window_ends_by_point(deck.render(spec, NETLIST, MODEL))
    assert len(found) == len(POINTS)
    for point in found:
        ends = point["starts"] | point["stops"]
        assert len(ends) == 3 and ends <= set(point["marks"])
        assert [float(time) for time in point["marks"]] == sorted({float(time) for time in point["marks"]})
    assert first == found[0]["marks"]


def test_falling_windows_cross_the_thresholds_in_reverse():
    spec = make_spec("capacitance", edge="fall", role="holding", points=POINTS[:1])
    text = deck.render(spec, NETLIST, MODEL)
    # 90 % at 10.625 ps, 50 % at 13.125 ps, 10 % at 15.625 ps
    assert "alter @vcharge_window[pwl] = [ 0 0 1.0625e-11 0 1.3125e-11 0 1.5625e-11 0 ]" in text
    assert "meas tran qfirst0 integ i(va) from=1.0625e-11 to=1.3125e-11" in text


def test_moved_edge_moves_its_windows():
    text = deck.render(make_spec("capacitance", role="switching", points=POINTS[:1], edge_start_ps=13.0),
                       NETLIST, MODEL)
    assert "alter @va[pwl] = [ 0 0 1.3e-11 0 1.925e-11 0.7 1 0.7 ]" in text
    assert "meas tran qwhole0 integ i(va) from=1.3625e-11 to=1.8625e-11" in text


def test_moved_edge_with_preroll_fails():
    spec = make_spec("capacitance", role="switching", edge_start_ps=13.0,
                     preroll={"from": {"A": 1, "B": 0, "C": 1}, "hold_ps": 500.0})
    with pytest.raises(ValueError, match="edge_start_ps"):
        deck.render(spec, NETLIST, MODEL)


def test_study_drops_only_the_window_source():
    text = deck.render(make_spec("capacitance", role="switching"), NETLIST, MODEL)
    old = charge_noise.interpolated(text)
    assert deck.WINDOW_SOURCE not in old
    assert len(text.splitlines()) - len(old.splitlines()) == 3   # the source and one alter per point


# TIME POINTS OF A RUN

def ordinal(value):
    """Position of a double among all doubles, so that a difference counts ulps."""
    return struct.unpack("<q", struct.pack("<d", value))[0]


def printed(path, column):
    values = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > column and words[0].isdigit():
            values.append(float(words[column]))
    return values


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_windows_end_on_time_points(tmp_path, edge):
    # ngspice can land a breakpoint some ulps before or after its corner. Its integ skips every point
    # before from= and interpolates at an end unless a point lies within 100 ulps of it, so a window is
    # read on its points when each start has a point up to 100 ulps after it and each stop one up to
    # 100 ulps either side. The ends are read back through ngspice, whose number parser rounds some
    # decimals apart from Python's.
    data = config.load()
    view = asap7.load_cell("NAND3xp33_ASAP7_75t_R")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(view.netlist)
    spec = make_spec("capacitance", edge=edge, role="switching", cell=planning.cell_dict(view),
                     netlist=str(netlist), load=config.cell_plan(data, view.name).loads[0], points=POINTS[:1])
    text = deck.render(spec, str(netlist), str(asap7.model_card("tt")))
    windows = window_ends_by_point(text)[1][0]
    ends = sorted(windows["starts"] | windows["stops"], key=float)
    readback = ["set numdgt=17", "print time > time.txt", f"let ends = vector({len(ends)})",
                *(f"let ends[{index}] = {end}" for index, end in enumerate(ends)), "print ends > ends.txt"]
    text = text.replace("destroy all", "\n".join(readback + ["destroy all"]))

    values = runner.run_ngspice(text, tmp_path / "run", spec["name"])
    assert set(values[0]) == {"whole", "first", "second"}
    times = [ordinal(time) for time in printed(tmp_path / "run" / "time.txt", 1)]
    parsed = dict(zip(ends, (ordinal(end) for end in printed(tmp_path / "run" / "ends.txt", 2))))
    assert len(parsed) == 3
    for end, position in parsed.items():
        after = min(time - position for time in times if time >= position)
        before = min(position - time for time in times if time <= position)
        nearest = after if end in windows["starts"] else min(after, before)
        assert nearest <= 100, f"window end {end} lies {nearest} ulps from a time point"
