import pytest

from poplin.char import measure
from poplin.char.measure import MeasureError

VDD = 0.7


# INPUT CAPACITANCE

def test_capacitance_rise():
    # 0.168 fC drawn from the source over 0.8 * 0.7 = 0.56 V: 0.168 / 0.56 = 0.3 fF
    assert measure.capacitance_ff(-0.168e-15, 0.8, VDD, "rise") == pytest.approx(0.3)


def test_capacitance_fall():
    # the pin gives the charge back, so it flows into the source's + node
    assert measure.capacitance_ff(0.168e-15, 0.8, VDD, "fall") == pytest.approx(0.3)


def test_capacitance_half_window():
    # 0.084 fC over 0.4 * 0.7 = 0.28 V
    assert measure.capacitance_ff(-0.084e-15, 0.4, VDD, "rise") == pytest.approx(0.3)


def test_capacitance_keeps_sign():
    assert measure.capacitance_ff(0.168e-15, 0.8, VDD, "rise") == pytest.approx(-0.3)


def test_capacitance_not_measured():
    with pytest.raises(MeasureError, match="charge"):
        measure.capacitance_ff(None, 0.8, VDD, "rise")


@pytest.mark.parametrize("share", [0.0, -0.8])
def test_capacitance_share_not_positive(share):
    with pytest.raises(MeasureError, match="swing share"):
        measure.capacitance_ff(-0.168e-15, share, VDD, "rise")


def test_series_capacitance_rise():
    # 1.7 mV on 100 fF is 0.17 fC; 0.17 / 0.56 = 0.30357 fF
    value = measure.series_capacitance_ff(0.0, -1.7e-3, 0.8, VDD, "rise")
    assert value == pytest.approx(0.30357, abs=1e-5)


def test_series_capacitance_fall():
    # the return node rises by 1.7 mV
    value = measure.series_capacitance_ff(-2.0e-3, -0.3e-3, 0.8, VDD, "fall")
    assert value == pytest.approx(0.30357, abs=1e-5)


def test_series_capacitance_other_capacitor():
    # 1.7 mV on 50 fF is 0.085 fC
    value = measure.series_capacitance_ff(0.0, -1.7e-3, 0.8, VDD, "rise", series_ff=50.0)
    assert value == pytest.approx(0.151786, abs=1e-6)


@pytest.mark.parametrize("first, last", [(None, -1.7e-3), (0.0, None)])
def test_series_capacitance_not_measured(first, last):
    with pytest.raises(MeasureError, match="not measured"):
        measure.series_capacitance_ff(first, last, 0.8, VDD, "rise")


# WORST STATE

def test_worst_unequal():
    assert measure.worst({"A0": 0.31, "A1": 0.42}) == (0.42, "A1")
    assert measure.worst({"A1": 0.42, "A0": 0.31}) == (0.42, "A1")
    assert measure.worst({"A0": 0.42, "A1": 0.31}) == (0.42, "A0")
    assert measure.worst({"A1": 0.31, "A0": 0.42}) == (0.42, "A0")


def test_worst_tie_takes_first_sorted():
    assert measure.worst({"B1C1": 0.5, "B0C1": 0.5}) == (0.5, "B0C1")
    assert measure.worst({(40.0, "B1"): 0.5, (20.0, "B1"): 0.5}) == (0.5, (20.0, "B1"))


def test_worst_empty():
    with pytest.raises(MeasureError, match="no values"):
        measure.worst({})


# TIME

def test_picoseconds():
    assert measure.picoseconds(12.5e-12) == pytest.approx(12.5)
    assert measure.picoseconds(0.0) == 0.0


def test_picoseconds_not_measured():
    with pytest.raises(MeasureError, match="not measured"):
        measure.picoseconds(None)


def test_picoseconds_negative():
    with pytest.raises(MeasureError, match="negative"):
        measure.picoseconds(-1e-12)
