import pytest

from poplin.spice import settings

PS = 1e-12


# PASS RULE

@pytest.mark.parametrize("ours, fine", [(100.21, 100.0), (99.79, 100.0), (100.0, 100.21), (100.0, 99.79)])
def test_just_past_relative_bound_fails(ours, fine):
    assert not settings.passes(ours * PS, fine * PS)


@pytest.mark.parametrize("ours, fine", [(100.19, 100.0), (99.81, 100.0), (100.0, 100.19), (100.0, 99.81)])
def test_inside_relative_bound_passes(ours, fine):
    assert settings.passes(ours * PS, fine * PS)


@pytest.mark.parametrize("ours, fine", [(10.11, 10.0), (9.89, 10.0), (10.0, 10.11), (10.0, 9.89)])
def test_just_past_absolute_bound_fails(ours, fine):
    assert not settings.passes(ours * PS, fine * PS)


@pytest.mark.parametrize("ours, fine", [(10.09, 10.0), (9.91, 10.0), (10.0, 10.09), (10.0, 9.91)])
def test_inside_absolute_bound_passes(ours, fine):
    assert settings.passes(ours * PS, fine * PS)


@pytest.mark.parametrize("ours, fine", [(None, 10 * PS), (10 * PS, None), (None, None),
                                        (float("nan"), 10 * PS)])
def test_missing_measurement_fails(ours, fine):
    assert not settings.passes(ours, fine)


def test_missing_measurement_fails_the_point():
    spec = {"name": "timing_A_rise_none", "outputs": {"Y": "fall"}, "points": [{"id": 0, "slew": 5.0, "load": 1.0}]}
    ours = {"variant": "ours", "values": {0: {"delay_Y": 10 * PS, "transition_Y": None}},
            "growths": {0: 0}, "error": None, "cpu": 1.0}
    fine = {"variant": "fine", "values": {0: {"delay_Y": 10 * PS, "transition_Y": 12 * PS}},
            "growths": {0: 0}, "error": None, "cpu": 2.0}
    row, = settings.compare("CELL", "tt", spec, ours, fine)
    assert row["result"] == "FAIL"
    assert "transition not measured" in row["note"]


def test_failed_run_fails_the_point():
    spec = {"name": "timing_A_rise_none", "outputs": {"Y": "fall"}, "points": [{"id": 0, "slew": 5.0, "load": 1.0}]}
    ours = {"variant": "ours", "values": {0: {"delay_Y": 10 * PS, "transition_Y": 12 * PS}},
            "growths": {0: 0}, "error": None, "cpu": 1.0}
    fine = {"variant": "fine", "values": {0: {"delay_Y": 10 * PS, "transition_Y": 12 * PS}},
            "growths": {0: 0}, "error": "timestep too small", "cpu": 2.0}
    row, = settings.compare("CELL", "tt", spec, ours, fine)
    assert row["result"] == "FAIL"


# TRAN AND OPTIONS

def test_tran_with_tmax():
    line = settings.refine_tran("tran 3.125e-14 5.682e-11 0 3.125e-13")
    assert line == "tran 3.125e-15 5.682e-11 0 3.125e-14"


def test_tran_without_tmax_takes_the_smaller_of_tstep_and_a_fiftieth():
    assert settings.refine_tran("tran 1p 1n") == "tran 1e-13 1e-09 0 1e-13"
    assert settings.refine_tran(".tran 10p 100p uic") == ".tran 1e-12 1e-10 0 2e-13 uic"


def test_deck_rewrite():
    text = ("* deck\n.options itl1=100 reltol=1e-3\n.control\ntran 1e-14 1e-10 0 1e-13\n"
            "meas tran d0 trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=last\n.endc\n")
    lines = settings.fine(text).splitlines()
    assert lines[1] == ".options itl1=100 reltol=1e-5 abstol=1e-12 vntol=1e-8 chgtol=1e-18"
    assert lines[3] == "tran 1e-15 1e-10 0 1e-14"
    assert lines[4].startswith("meas tran d0")


def test_fine_deck_raises_the_point_limit_with_the_step():
    text = ("* deck\n.options itl1=100\n.control\noptran 1 1 1 0 1e-09 0\nstop after 2000\n"
            "tran 1e-14 1e-10 0 1e-13\n.endc\n")
    lines = settings.fine(text).splitlines()
    assert lines[4] == "stop after 20000"
    assert settings.fine(text.replace("stop after 2000\n", "")).count("stop after") == 0


def test_deck_without_tran_is_refused():
    with pytest.raises(ValueError):
        settings.fine(".options itl1=100\n.control\nop\n.endc\n")


# POINTS

def test_chosen_points_are_the_grid_corners_and_centre():
    slews, loads = [5, 10, 20, 40, 80, 160, 320], [1, 2, 4, 8, 16, 32, 64, 128]
    points = [{"id": i * len(loads) + j, "slew": s, "load": c}
              for i, s in enumerate(slews) for j, c in enumerate(loads)]
    spec = {"name": "deck", "points": points}
    assert [p["id"] for p in settings.chosen_points(spec)] == [0, 7, 27, 48, 55]
    assert [p["id"] for p in settings.chosen_points(spec, [12])] == [0, 7, 12, 27, 48, 55]
    with pytest.raises(ValueError):
        settings.chosen_points(spec, [56])
