# =============================================================================
# test_tc.py  Box-method temperature coefficient
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from vref import tc

CASES = Path(__file__).parent / "cases"


def load(name):
    data = np.loadtxt(CASES / name, delimiter=",", comments="#")
    return data[:, 0], data[:, 1]


def test_linear_ramp_gives_its_slope():
    celsius, volts = load("ramp.csv")
    expected = 100e-6 * 165 / (1.0 + 100e-6 * 67) / 165 * 1e6
    assert tc.box_tc_ppm(celsius, volts) == pytest.approx(expected, rel=1e-9)


def test_swapped_extremes_give_the_same_worst_case():
    rising = tc.box_tc_ppm(*load("ramp.csv"))
    falling = tc.box_tc_ppm(*load("ramp_swapped.csv"))
    assert falling == pytest.approx(rising, rel=1e-12)


def test_order_of_points_does_not_matter():
    celsius, volts = load("ramp.csv")
    order = np.argsort(-volts)
    assert tc.box_tc_ppm(celsius[order], volts[order]) == pytest.approx(tc.box_tc_ppm(celsius, volts))


def test_missing_cold_sweep_fails():
    with pytest.raises(tc.SweepError):
        tc.box_tc_ppm(*load("ramp_cold_missing.csv"))


def test_missing_nominal_point_fails():
    celsius, volts = load("ramp.csv")
    keep = celsius != 27
    with pytest.raises(tc.SweepError):
        tc.box_tc_ppm(celsius[keep], volts[keep])


def test_empty_sweep_fails():
    with pytest.raises(tc.SweepError):
        tc.box_tc_ppm([], [])


def test_ramp_at_sweep_steps_gives_its_slope():
    celsius, volts = load("ramp_5c.csv")
    expected = 100e-6 * 165 / (1.0 + 100e-6 * 67) / 165 * 1e6
    assert tc.box_tc_ppm(celsius, volts, grid=tc.sweep_temperatures()) == pytest.approx(expected, rel=1e-9)


def test_swapped_extremes_at_sweep_steps_give_the_same_worst_case():
    grid = tc.sweep_temperatures()
    rising = tc.box_tc_ppm(*load("ramp_5c.csv"), grid=grid)
    falling = tc.box_tc_ppm(*load("ramp_5c_swapped.csv"), grid=grid)
    assert falling == pytest.approx(rising, rel=1e-12)


def test_every_point_enters_the_box():
    celsius, volts = load("ramp_5c.csv")
    bent = volts.copy()
    bent[celsius == 60] += 0.02
    expected = 0.03 / (1.0 + 100e-6 * 67) / 165 * 1e6
    assert tc.box_tc_ppm(celsius, bent) == pytest.approx(expected, rel=1e-9)
    assert tc.peak_to_peak_mv(celsius, bent) == pytest.approx(30.0, rel=1e-9)


def test_missing_cold_sweep_fails_against_the_grid():
    with pytest.raises(tc.SweepError):
        tc.box_tc_ppm(*load("ramp_5c_cold_missing.csv"), grid=tc.sweep_temperatures())


def test_missing_inner_point_fails_against_the_grid():
    celsius, volts = load("ramp_5c.csv")
    keep = celsius != 60
    assert tc.box_tc_ppm(celsius[keep], volts[keep]) > 0
    with pytest.raises(tc.SweepError, match="60"):
        tc.box_tc_ppm(celsius[keep], volts[keep], grid=tc.sweep_temperatures())


def test_sweep_points_are_every_5_c_and_27():
    points = tc.sweep_temperatures()
    assert points[0] == -40 and points[-1] == 125
    assert len(points) == 35
    assert 27 in points and 115 in points
    assert np.all(np.diff(points) > 0)
    assert set(np.diff([point for point in points if point != 27])) == {5}
