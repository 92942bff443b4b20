import re

import pytest

from poplin.char import function
from poplin.spice import deck
from poplin.spice.deck import Ramp, Thresholds

THRESHOLDS = {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
              "lower_rise": 10, "upper_rise": 90, "lower_fall": 10, "upper_fall": 90, "derate": 1}
UNEVEN = Thresholds(lower_rise=20, upper_rise=90, lower_fall=20, upper_fall=90)
CELL = {"name": "NAND3xp33_ASAP7_75t_R", "ports": ["VSS", "VDD", "A", "B", "C", "Y"],
        "inputs": ["A", "B", "C"], "outputs": ["Y"]}
NETLIST = "build/netlist/NAND3xp33_ASAP7_75t_R.sp"
MODEL = "models/7nm_TT.pm"


def make_spec(kind, edge="rise", **extra):
    spec = {
        "kind": kind, "name": f"{kind}_A_{edge}_B1C1", "cell": CELL, "corner": "tt",
        "netlist": NETLIST, "thresholds": THRESHOLDS,
        "pin": "A", "edge": edge, "side": {"B": 1, "C": 1}, "load": 1.44,
        "points": [{"id": 0, "slew": 20.0, "load": 1.44, "settle": 60.0},
                   {"id": 1, "slew": 40.0, "load": 2.88, "settle": 90.0}],
    }
    spec.update(extra)
    return spec


def lines_of(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def source_lines(text, pin):
    return [line for line in text.splitlines() if line.split()[:1] == [f"v{pin}"]]


# RAMP

def test_ramp_full_length():
    ramp = Ramp(20.0, "rise", Thresholds(), 0.7)
    assert ramp.full == pytest.approx(25.0)  # 20 / 0.8
    assert ramp.end == pytest.approx(35.0)   # starts at 10


def test_ramp_time_at_rise():
    ramp = Ramp(20.0, "rise", Thresholds(), 0.7)
    assert ramp.time_at(10) == pytest.approx(12.5)  # 10 + 0.1 * 25
    assert ramp.time_at(50) == pytest.approx(22.5)
    assert ramp.time_at(90) == pytest.approx(32.5)


def test_ramp_time_at_fall():
    ramp = Ramp(20.0, "fall", Thresholds(), 0.7)
    assert ramp.time_at(90) == pytest.approx(12.5)  # 90 % is reached a tenth of the way down
    assert ramp.time_at(10) == pytest.approx(32.5)


def test_ramp_derate():
    ramp = Ramp(20.0, "rise", Thresholds(derate=0.5), 0.7)
    assert ramp.full == pytest.approx(12.5)  # 20 * 0.5 / 0.8
    assert ramp.time_at(90) - ramp.time_at(10) == pytest.approx(10.0)


def test_ramp_uneven_thresholds():
    ramp = Ramp(35.0, "fall", UNEVEN, 0.7)
    assert ramp.full == pytest.approx(50.0)  # 35 / 0.7


def test_ramp_pwl():
    assert Ramp(20.0, "rise", Thresholds(), 0.7).pwl() == "0 0 1e-11 0 3.5e-11 0.7 1 0.7"
    assert Ramp(20.0, "fall", Thresholds(), 0.7).pwl() == "0 0.7 1e-11 0.7 3.5e-11 0 1 0"


# CHARGE WINDOWS

def window_times(windows):
    return [windows[part][:2] for part in ("whole", "first", "second")]


def test_charge_windows_rise():
    # full ramp 50 ps from 10 ps: 20 % at 20, 50 % at 35, 90 % at 55
    windows = deck.charge_windows(Ramp(35.0, "rise", UNEVEN, 0.7), UNEVEN, "rise")
    assert window_times(windows) == [
        pytest.approx((20.0, 55.0)), pytest.approx((20.0, 35.0)), pytest.approx((35.0, 55.0))]


def test_charge_windows_fall():
    # 90 % at 15, 50 % at 35, 20 % at 50
    windows = deck.charge_windows(Ramp(35.0, "fall", UNEVEN, 0.7), UNEVEN, "fall")
    assert window_times(windows) == [
        pytest.approx((15.0, 50.0)), pytest.approx((15.0, 35.0)), pytest.approx((35.0, 50.0))]


@pytest.mark.parametrize("edge, first, second", [("rise", 0.3, 0.4), ("fall", 0.4, 0.3)])
def test_charge_window_shares(edge, first, second):
    # the part of the swing a window covers, positive on either edge as capacitance_ff takes it
    windows = deck.charge_windows(Ramp(35.0, edge, UNEVEN, 0.7), UNEVEN, edge)
    shares = {part: share for part, (_, _, share) in windows.items()}
    assert shares == {"whole": pytest.approx(0.7), "first": pytest.approx(first),
                      "second": pytest.approx(second)}


# TIMING DECK

def test_timing_deck():
    text = deck.render(make_spec("timing", outputs={"Y": "fall"}), NETLIST, MODEL)
    assert f'.include "{MODEL}"' in text and f'.include "{NETLIST}"' in text
    assert "xdut vss vdd a b c y NAND3xp33_ASAP7_75t_R" in text
    assert len(lines_of(text, "tran ")) == 2
    assert source_lines(text, "a") == ["va a 0 pwl(0 0 1e-11 0 3.5e-11 0.7 1 0.7)"]
    assert source_lines(text, "b") == ["vb b 0 pwl(0 0.7 1 0.7)"]
    assert source_lines(text, "c") == ["vc c 0 pwl(0 0.7 1 0.7)"]
    assert [line.split()[2] for line in lines_of(text, "meas ")] == ["d0_y", "t0_y", "d1_y", "t1_y"]
    assert "alter @va[pwl] = [ 0 0 1e-11 0 6e-11 0.7 1 0.7 ]" in text  # 40 / 0.8 = 50 ps
    assert "alter cload_y = 2.88e-15" in text


def test_timing_deck_thresholds():
    text = deck.render(make_spec("timing", outputs={"Y": "fall"}), NETLIST, MODEL)
    delay, transition = lines_of(text, "meas ")[:2]
    assert delay == "meas tran d0_y trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=last"
    # a falling output crosses 90 % (0.63 V) before 10 % (0.07 V)
    assert transition == "meas tran t0_y trig v(y) val=0.63 fall=last targ v(y) val=0.07 fall=last"
    assert 'echo "poplin 0 delay_Y $&d0_y transition_Y $&t0_y"' in text
    assert deck.measures(make_spec("timing", outputs={"Y": "fall"})) == ["delay_Y", "transition_Y"]


FULL_ADDER = {"name": "FAx1_ASAP7_75t_R", "ports": ["VSS", "VDD", "A", "B", "CI", "CON", "SN"],
              "inputs": ["A", "B", "CI"], "outputs": ["CON", "SN"]}


def test_two_output_deck_loads_both_and_measures_each_toggling_output():
    shared = make_spec("timing", cell=FULL_ADDER, side={"B": 1, "CI": 0}, outputs={"CON": "fall", "SN": "rise"})
    text = deck.render(shared, NETLIST, MODEL)
    assert lines_of(text, "cload_") == ["cload_con con 0 1.44e-15", "cload_sn sn 0 1.44e-15"]
    assert lines_of(text, "alter cload_") == ["alter cload_con = 1.44e-15", "alter cload_sn = 1.44e-15",
                                              "alter cload_con = 2.88e-15", "alter cload_sn = 2.88e-15"]
    assert "meas tran d0_con trig v(a) val=0.35 rise=1 targ v(con) val=0.35 fall=last" in text
    assert "meas tran t0_sn trig v(sn) val=0.07 rise=last targ v(sn) val=0.63 rise=last" in text
    assert 'echo "poplin 1 delay_CON $&d1_con transition_CON $&t1_con delay_SN $&d1_sn transition_SN $&t1_sn"' in text
    assert deck.measures(shared) == ["delay_CON", "transition_CON", "delay_SN", "transition_SN"]

    # CON holds when B and CI differ, and is loaded but not measured
    alone = deck.render(dict(shared, side={"B": 0, "CI": 0}, outputs={"SN": "fall"}), NETLIST, MODEL)
    assert lines_of(alone, "cload_") == ["cload_con con 0 1.44e-15", "cload_sn sn 0 1.44e-15"]
    assert [line.split()[2] for line in lines_of(alone, "meas ")] == ["d0_sn", "t0_sn", "d1_sn", "t1_sn"]


def test_split_measure():
    assert deck.split_measure("transition_CON") == ("transition", "CON")
    for name in ("transition", "slew_Y", "delay_"):
        with pytest.raises(ValueError, match="is not a timing measure"):
            deck.split_measure(name)


def test_timing_deck_window():
    text = deck.render(make_spec("timing", outputs={"Y": "fall"}), NETLIST, MODEL)
    stops = [float(line.split()[2]) for line in lines_of(text, "tran ")]
    assert stops == [pytest.approx(95e-12), pytest.approx(150e-12)]  # 10 + 25 + 60, 10 + 50 + 90


def test_options_hold_search_limits():
    text = deck.render(make_spec("timing", outputs={"Y": "fall"}, options="gmin=1e-15"),
                       NETLIST, MODEL)
    assert lines_of(text, ".options") == [f".options itl1=100 itl2=50 itl4=10 abstol={deck.ABSTOL} gmin=1e-15"]


# CAPACITANCE DECKS

def test_capacitance_deck():
    text = deck.render(make_spec("capacitance", role="switching"), NETLIST, MODEL)
    assert len(lines_of(text, "tran ")) == 2
    for pin in "abc":
        assert len(source_lines(text, pin)) == 1
    assert [line.split()[2] for line in lines_of(text, "meas ")] == [
        "qwhole0", "qfirst0", "qsecond0", "qwhole1", "qfirst1", "qsecond1"]
    assert "meas tran qfirst0 integ i(va) from=1.25e-11 to=2.25e-11" in text
    assert 'echo "poplin 1 whole $&qwhole1 first $&qfirst1 second $&qsecond1"' in text
    assert "itl1=100 itl2=50 itl4=10" in lines_of(text, ".options")[0]


def test_capacitance_deck_fall_windows():
    text = deck.render(make_spec("capacitance", edge="fall", role="holding"), NETLIST, MODEL)
    assert "va a 0 pwl(0 0.7 1e-11 0.7 3.5e-11 0 1 0)" in text
    # 90 % at 12.5 ps, 50 % at 22.5 ps, 10 % at 32.5 ps
    assert "meas tran qfirst0 integ i(va) from=1.25e-11 to=2.25e-11" in text
    assert "meas tran qsecond0 integ i(va) from=2.25e-11 to=3.25e-11" in text


@pytest.mark.parametrize("edge, first, last", [("rise", "0.07", "0.63"), ("fall", "0.63", "0.07")])
def test_series_deck(edge, first, last):
    text = deck.render(make_spec("series", edge=edge), NETLIST, MODEL)
    assert len(lines_of(text, "tran ")) == 1
    assert len(source_lines(text, "a")) == 1 and source_lines(text, "a")[0].startswith("va a ret pwl(")
    assert source_lines(text, "b") == ["vb b 0 pwl(0 0.7 1 0.7)"]
    assert "cseries ret 0 1e-13" in text
    assert "rseries ret 0 1e+08" in text
    assert "meas tran r0 find v(ret) at=0" in text
    assert 'echo "poplin 0 ret_start $&r0 ret_first $&ra ret_last $&rb"' in text
    assert f"meas tran ra find v(ret) when v(a)={first} {edge}=1" in text
    assert f"meas tran rb find v(ret) when v(a)={last} {edge}=1" in text
    assert "itl1=100 itl2=50 itl4=10" in lines_of(text, ".options")[0]


# FUNCTION WALK DECK

def test_walk_deck():
    spec = function.walk_spec(CELL, "tt", "build/netlist/NAND3xp33_ASAP7_75t_R.sp", 1.44)
    text = deck.render(spec, NETLIST, MODEL)
    assert len(lines_of(text, "tran ")) == 1
    for pin in "abc":
        assert len(source_lines(text, pin)) == 1
    measures = lines_of(text, "meas ")
    assert [line.split()[2] for line in measures] == [f"wy{index}" for index in range(8)]
    assert measures[0] == "meas tran wy0 find v(y) at=3.9e-10"  # 400 ps hold less the 10 ps edge
    assert 'echo "poplin 7 Y $&wy7"' in text
    assert "itl1=100 itl2=50 itl4=10" in lines_of(text, ".options")[0]


def test_walk_deck_levels():
    spec = function.walk_spec(CELL, "tt", "x.sp", 1.44)
    text = deck.render(spec, NETLIST, MODEL)
    levels = re.search(r"pwl\((.*)\)", source_lines(text, "a")[0]).group(1).split()[1::2]
    # A is the first input, so it is low for vectors 0 to 3 and high for 4 to 7
    assert levels == ["0"] * 8 + ["0.7"] * 8


def test_capacitance_edges_start_at_the_same_time_at_every_point():
    text = deck.render(make_spec("capacitance", role="switching"), NETLIST, MODEL)
    ramps = [line for line in text.splitlines() if line.startswith("alter @va[pwl]")]
    assert [line.split()[6] for line in ramps] == ["1e-11", "1e-11"]
    second = [line for line in text.splitlines() if line.startswith("meas tran qwhole1")][0]
    assert "from=1.5e-11 to=5.5e-11" in second   # 10 + 5 to 10 + 45 ps of a 50 ps ramp
