import pytest

from poplin.char.checks import CheckError
from poplin.paths import gate, model

CHAIN = model.read_list("tests/cases/chains/two.toml")[0]


def timed(rise, fall):
    return {"rise": {"max": [10.0, rise[0]], "min": [9.0, rise[1]]},
            "fall": {"max": [12.0, fall[0]], "min": [11.0, fall[1]]}}


def test_errors_at_the_output_for_each_edge_and_analysis():
    spice = {"rise": [9.5, 100.0], "fall": [11.5, 50.0]}
    errors = gate.path_errors(CHAIN, spice, timed((109.9, 90.1), (54.0, 46.0)))
    assert errors[("rise", "max")] == pytest.approx(0.099)
    assert errors[("rise", "min")] == pytest.approx(-0.099)
    assert errors[("fall", "max")] == pytest.approx(0.08)
    assert errors[("fall", "min")] == pytest.approx(-0.08)


def test_path_just_past_the_bound_fails_and_just_inside_passes():
    spice = {"rise": [9.5, 100.0], "fall": [11.5, 100.0]}
    rows = gate.path_rows(CHAIN, spice, timed((110.1, 90.1), (109.9, 89.9)))
    verdicts = {row.item: row.passed for row in rows}
    assert verdicts == {"tt_01/rise/max": False, "tt_01/rise/min": True,
                        "tt_01/fall/max": True, "tt_01/fall/min": False}


@pytest.mark.parametrize("spice, sta", [
    ({"rise": [9.5, 100.0]}, timed((100, 100), (100, 100))),                       # no fall run
    ({"rise": [100.0], "fall": [9.5, 100.0]}, timed((100, 100), (100, 100))),       # a stage missing
    ({"rise": [9.5, 100.0], "fall": [9.5, 100.0]}, {"rise": {"max": [1, 2]}}),      # no min path
    ({"rise": [9.5, 0.0], "fall": [9.5, 100.0]}, timed((100, 100), (100, 100))),    # zero arrival
])
def test_missing_figure_fails(spice, sta):
    with pytest.raises(CheckError):
        gate.path_errors(CHAIN, spice, sta)


def test_worst_in_both_orders():
    assert gate.worst({"a": 0.05, "b": -0.08}) == ("b", -0.08)
    assert gate.worst({"b": -0.08, "a": 0.05}) == ("b", -0.08)
    assert gate.worst({"a": 0.08, "b": -0.05}) == ("a", 0.08)
    with pytest.raises(CheckError):
        gate.worst({})


def test_median_and_summary():
    assert gate.median([0.03, -0.01, 0.12]) == 0.03
    assert gate.median([0.12, 0.03, -0.01, 0.02]) == pytest.approx(0.025)
    figures = gate.summary({"a": 0.03, "b": -0.11, "c": 0.101, "d": 0.02})
    assert (figures["min"], figures["max"], figures["past"], figures["count"]) == (-0.11, 0.101, 2, 4)
    with pytest.raises(CheckError):
        gate.median([])
