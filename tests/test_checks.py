import json
import re

import pytest

from poplin.char import checks
from poplin.liberty import parse


# SCALAR AND SERIES BOUNDS

def test_scalar_bound_just_inside_and_just_past():
    assert checks.within_relative(1.00499, 1.0, checks.SCALAR_BOUND)
    assert not checks.within_relative(1.00501, 1.0, checks.SCALAR_BOUND)
    assert not checks.within_relative(0.99499, 1.0, checks.SCALAR_BOUND)


def test_series_bound_catches_factor_two_and_swap():
    # rise and fall of one pin 12 % apart: the swapped value is far outside 2 %
    rise, fall = 0.969, 0.859
    assert checks.within_relative(rise * 1.019, rise, checks.SERIES_BOUND)
    assert not checks.within_relative(rise * 1.021, rise, checks.SERIES_BOUND)
    assert not checks.within_relative(fall, rise, checks.SERIES_BOUND)
    assert not checks.within_relative(2 * rise, rise, checks.SERIES_BOUND)


SERIES_BASE = {"kind": "capacitance", "name": "cap_A_rise_switching_none", "cell": {"name": "FAx1_ASAP7_75t_R"},
               "corner": "ss", "thresholds": {"lower_rise": 10, "upper_rise": 90}, "points": [{"id": 0, "settle": 20.0}]}


@pytest.mark.parametrize("lift, fails", [(0.00099, False), (-0.00099, False), (0.00101, True), (-0.00101, True),
                                         (0.0701, True)])
def test_series_return_lifted_by_leakage_fails(monkeypatch, lift, fails):
    monkeypatch.setattr(checks, "with_state", lambda spec, build: spec)
    # 0.8 of 0.63 V on 100 fF: a step of 5.04 mV is 1 fF
    found = {0: {"ret_start": lift, "ret_first": lift, "ret_last": lift - 0.00504}}
    monkeypatch.setattr(checks.runner, "simulate", lambda *args, **kwargs: found)
    run = lambda: checks.series_capacitance(SERIES_BASE, "CI", "rise", {"A": 0, "B": 0}, 240.0, "series_CI_rise")
    if fails:
        with pytest.raises(checks.CheckError, match="deck series_CI_rise: the pin's leakage holds the series return at"):
            run()
    else:
        assert run() == pytest.approx(1.0)


def test_relative_needs_a_reference():
    with pytest.raises(checks.CheckError):
        checks.relative(1.0, 0.0)


# UNSEEN SLEWS

def test_unseen_percentage_bound_on_large_values():
    # 5 % of 1.0 fF is 0.05 fF, larger than 0.02 fF
    assert checks.within_unseen(1.049, 1.0)
    assert not checks.within_unseen(1.051, 1.0)
    assert not checks.within_unseen(0.949, 1.0)


def test_unseen_absolute_bound_on_small_values():
    # 5 % of 0.2 fF is 0.01 fF, so 0.02 fF applies
    assert checks.within_unseen(0.219, 0.2)
    assert not checks.within_unseen(0.221, 0.2)
    assert not checks.within_unseen(0.179, 0.2)


def test_midpoints():
    assert checks.midpoints([5, 10, 20, 320]) == [7.5, 15, 170]


# KIT MEDIAN

def test_median_of_three_rows_worked_by_hand():
    # |+10 %|, |-30 %|, |+20 %| sorted 10, 20, 30: median 20 %
    assert checks.median_abs_pct([0.10, -0.30, 0.20]) == pytest.approx(20.0)


def test_median_just_past_the_bound():
    assert checks.median_abs_pct([0.2499, -0.2499, 0.30]) <= checks.KIT_MEDIAN_PCT
    assert checks.median_abs_pct([0.2501, -0.2501, 0.10]) > checks.KIT_MEDIAN_PCT


def test_median_of_nothing_fails():
    with pytest.raises(checks.CheckError):
        checks.median_abs_pct([])


# SERIES PIN CHOICE

def record(values):
    return {"pins": {pin: {"rise": {"value": rise}, "fall": {"value": fall}}
                     for pin, (rise, fall) in values.items()}}


def test_widest_pin_edge_in_both_orders():
    assert checks.widest_pin_edge(record({"A": (1.0, 1.01), "B": (0.9, 1.2)})) == ("B", "fall")
    assert checks.widest_pin_edge(record({"A": (0.9, 1.2), "B": (1.0, 1.01)})) == ("A", "fall")
    assert checks.widest_pin_edge(record({"A": (1.3, 1.0), "B": (1.0, 1.01)})) == ("A", "rise")


# MISSING INPUTS

def test_missing_library_fails(tmp_path):
    with pytest.raises(checks.CheckError):
        checks.find_cell("tt", "NAND3xp33_ASAP7_75t_R", build=tmp_path)


def test_missing_provenance_fails(tmp_path):
    with pytest.raises(checks.CheckError):
        checks.provenance("tt", "NAND3xp33_ASAP7_75t_R", build=tmp_path)


def test_garbled_provenance_fails(tmp_path):
    path = tmp_path / "cells" / "tt" / "NAND3xp33_ASAP7_75t_R.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "NAND3')
    with pytest.raises(json.JSONDecodeError):
        checks.provenance("tt", "NAND3xp33_ASAP7_75t_R", build=tmp_path)


# MILLER PART

def test_miller_floor_and_share():
    # 2 % of 0.12 fF is 0.0024 fF, so the 0.005 fF floor applies
    assert checks.within_miller(0.1249, 0.12)
    assert not checks.within_miller(0.1251, 0.12)
    assert not checks.within_miller(0.1149, 0.12)
    # 2 % of 0.5 fF is 0.01 fF
    assert checks.within_miller(0.5099, 0.5)
    assert not checks.within_miller(0.5101, 0.5)


RECEIVER = """library (x) {{
  lu_table_template (receiver_7) {{ variable_1 : input_net_transition; index_1 ("5, 10, 20"); }}
  cell (INVx1) {{
    pin (A) {{
      receiver_capacitance () {{
        receiver_capacitance1_rise (receiver_7) {{ {table} }}
      }}
    }}
  }}
}}
"""


def receiver(table):
    library = parse(RECEIVER.format(table=table))
    return checks.receiver_table(library, library.group("cell"), "A", 1, "rise")


def test_receiver_table_reads_one_axis_from_template_or_own_index():
    assert receiver('values ("0.4, 0.5, 0.7");') == ([5, 10, 20], [0.4, 0.5, 0.7])
    assert receiver('index_1 ("5, 40"); values ("0.4, 0.9");') == ([5, 40], [0.4, 0.9])


@pytest.mark.parametrize("table, problem", [
    ('index_2 ("1, 2"); values ("0.4, 0.5", "0.5, 0.6", "0.7, 0.8");', "is on index_1, index_2, not on index_1 alone"),
    ('values ("0.4, 0.5");', "values has 2 numbers for 3 index_1 points of template receiver_7"),
    ('values ("0.4, x, 0.7");', "not a list of numbers"),
], ids=["two_axes", "short", "garbled"])
def test_receiver_table_refuses_other_shapes(table, problem):
    with pytest.raises(checks.CheckError, match=re.escape(f"INVx1 pin A receiver_capacitance1_rise") + ".*"
                       + re.escape(problem)):
        receiver(table)
