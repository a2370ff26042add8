# =============================================================================
# test_model_fit.py  Fits of the model's block-run parameters
# =============================================================================

import numpy as np
import pytest

from vref import model_fit
from vref.fit import BOLTZMANN_OVER_Q, KELVIN

CELSIUS = np.arange(-40.0, 126.0, 5.0)


def test_resistor_known_answer():
    ohms = model_fit.resistor(12150.0, 1.4e-4, 4e-7, CELSIUS)
    r0, tc1, tc2 = model_fit.fit_resistor(CELSIUS, ohms)
    assert r0 == pytest.approx(12150.0, rel=1e-9)
    assert tc1 == pytest.approx(1.4e-4, rel=1e-6)
    assert tc2 == pytest.approx(4e-7, rel=1e-6)


def test_resistor_sign_of_coefficient():
    ohms = model_fit.resistor(1000.0, -9.5e-4, 0.0, CELSIUS)
    _, tc1, _ = model_fit.fit_resistor(CELSIUS, ohms)
    assert tc1 == pytest.approx(-9.5e-4, rel=1e-6)


def test_thermal_law_known_answer():
    values = model_fit.thermal_law(2.5e-15, 3.3, 1.12, CELSIUS)
    y0, xti, ea = model_fit.fit_thermal_law(CELSIUS, values)
    assert y0 == pytest.approx(2.5e-15, rel=1e-6)
    assert xti == pytest.approx(3.3, rel=1e-6)
    assert ea == pytest.approx(1.12, rel=1e-6)


def test_falling_gain_gives_a_negative_energy():
    values = model_fit.thermal_law(620.0, 0.0, -0.046, CELSIUS)
    y0, _, ea = model_fit.fit_thermal_law(CELSIUS, values)
    assert y0 == pytest.approx(620.0, rel=1e-6)
    assert ea == pytest.approx(-0.046, rel=1e-5)


def test_leakage_above_the_floor():
    floor = 1.06e-12
    current = model_fit.thermal_law(3e-15, 3.0, 1.1, CELSIUS) + floor
    i0, xti, ea = model_fit.fit_leakage(CELSIUS, current)
    hot = model_fit.thermal_law(i0, xti, ea, 125.0)
    assert hot == pytest.approx(model_fit.thermal_law(3e-15, 3.0, 1.1, 125.0), rel=0.02)


def test_leakage_lost_in_the_floor_fails():
    with pytest.raises(model_fit.ModelFitError, match="rise above"):
        model_fit.fit_leakage(CELSIUS, np.full(CELSIUS.shape, 1.06e-12))


def test_emission_known_answer():
    kelvin = CELSIUS + KELVIN
    emission = 1.018 * (1 + 1.5e-4 * (kelvin - 300.15))
    dvbe = emission * BOLTZMANN_OVER_Q * kelvin * np.log(16.0)
    nf0, tnf = model_fit.fit_emission(CELSIUS, dvbe, 16.0)
    assert nf0 == pytest.approx(1.018, rel=1e-9)
    assert tnf == pytest.approx(1.5e-4, rel=1e-6)


def test_emission_is_scaled_by_the_density_ratio():
    kelvin = CELSIUS + KELVIN
    dvbe = BOLTZMANN_OVER_Q * kelvin * np.log(16.0)
    nf0, _ = model_fit.fit_emission(CELSIUS, dvbe, 8.0)
    assert nf0 == pytest.approx(np.log(16.0) / np.log(8.0), rel=1e-9)


def test_at_nominal_interpolates_in_either_order():
    values = CELSIUS * 2.0 + 1.0
    assert model_fit.at_nominal(CELSIUS, values, "line") == pytest.approx(55.0)
    assert model_fit.at_nominal(CELSIUS[::-1], values[::-1], "line") == pytest.approx(55.0)


@pytest.mark.parametrize("celsius, values", [
    ([], []),
    ([25.0, 30.0], [1.0, 2.0]),
    ([25.0, 30.0, 35.0], [1.0, float("nan"), 2.0]),
    ([25.0, 30.0, 35.0], [1.0, 2.0]),
    ([25.0, 30.0, 35.0], [1.0, -2.0, 3.0]),
])
def test_bad_sweeps_fail(celsius, values):
    with pytest.raises(model_fit.ModelFitError):
        model_fit.fit_resistor(celsius, values)


def test_sweep_off_27c_fails():
    with pytest.raises(model_fit.ModelFitError, match="27 C"):
        model_fit.at_nominal([30.0, 40.0, 50.0], [1.0, 2.0, 3.0], "share")


def test_parameter_file(tmp_path):
    path = model_fit.write_parameters(tmp_path / "p.params", {"vg0": 0.98, "tnf": 1.7e-4}, "a test")
    lines = path.read_text().split("\n")
    assert lines[0].startswith("# Parameters of vref_model, written by a test")
    assert lines[1].split() == ["vg0", "0.98"]
    assert float(lines[2].split()[1]) == pytest.approx(1.7e-4)
    with pytest.raises(model_fit.ModelFitError):
        model_fit.write_parameters(tmp_path / "q.params", {"vg0": float("inf")}, "a test")
