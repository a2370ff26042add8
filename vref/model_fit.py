# =============================================================================
# model_fit.py  Parameters of the real-number model from block runs
# =============================================================================
"""Fits of the block-run sweeps to the forms that model/vref_model.sv uses.

    resistor      R(T)  = R0 (1 + tc1 dT + tc2 dT^2),        dT = T - T0
    thermal law   y(T)  = y0 x^xti exp(ea/VT0 (1 - 1/x)),   x = T/T0
    emission      NF(T) = NF0 (1 + tnf dT),  from dVBE = NF VT ln(density ratio)

The thermal law is the saturation-current form of the kit's card. It serves
the collector-substrate leakage and the current gain.
"""

import math

import numpy as np

from vref.fit import BOLTZMANN_OVER_Q, KELVIN, T0


class ModelFitError(ValueError):
    """A block run cannot give a model parameter."""


def _sweep(celsius, values, name, positive=True):
    celsius = np.asarray(celsius, dtype=float)
    values = np.asarray(values, dtype=float)
    if celsius.ndim != 1 or celsius.shape != values.shape:
        raise ModelFitError(f"{name}: temperatures and values must be equal-length lists")
    if celsius.size < 3:
        raise ModelFitError(f"{name}: {celsius.size} points cannot fix three parameters")
    if not (np.all(np.isfinite(celsius)) and np.all(np.isfinite(values))):
        raise ModelFitError(f"{name}: a point is not a number")
    if positive and np.any(values <= 0):
        raise ModelFitError(f"{name}: a value is not positive")
    return celsius, values


def fit_resistor(celsius, ohms, name="resistor"):
    """R0, tc1 and tc2 of a resistance swept over temperature."""
    celsius, ohms = _sweep(celsius, ohms, name)
    delta = celsius + KELVIN - T0
    tc2, tc1, r0 = np.polyfit(delta, ohms, 2)
    return float(r0), float(tc1 / r0), float(tc2 / r0)


def resistor(r0, tc1, tc2, celsius):
    delta = np.asarray(celsius, dtype=float) + KELVIN - T0
    return r0 * (1 + tc1 * delta + tc2 * delta ** 2)


def fit_thermal_law(celsius, values, name="thermal law"):
    """y0, xti and ea (eV) of y = y0 x^xti exp(ea/VT0 (1 - 1/x)); linear in ln y."""
    celsius, values = _sweep(celsius, values, name)
    x = (celsius + KELVIN) / T0
    basis = np.column_stack([np.ones_like(x), np.log(x), (1 - 1 / x) / (BOLTZMANN_OVER_Q * T0)])
    (log_y0, xti, ea), *_ = np.linalg.lstsq(basis, np.log(values), rcond=None)
    return float(math.exp(log_y0)), float(xti), float(ea)


def thermal_law(y0, xti, ea, celsius):
    x = (np.asarray(celsius, dtype=float) + KELVIN) / T0
    return y0 * x ** xti * np.exp(ea / (BOLTZMANN_OVER_Q * T0) * (1 - 1 / x))


def fit_leakage(celsius, current, floor_share=4.0, name="leakage"):
    """Thermal law of a junction leakage above the simulator's floor.

    At the cold end the leakage is far below the conductance that ngspice puts
    across every junction (gmin), so the lowest current of the sweep is taken
    as that floor and subtracted. Only points above FLOOR_SHARE times the floor
    enter the fit.
    """
    celsius, current = _sweep(celsius, current, name)
    floor = float(np.min(current))
    keep = current > floor_share * floor
    if np.count_nonzero(keep) < 3:
        raise ModelFitError(f"{name}: fewer than three points rise above {floor_share:g} times the floor "
                            f"of {floor:.3g} A")
    return fit_thermal_law(celsius[keep], current[keep] - floor, name)


def fit_emission(celsius, dvbe, density_ratio, name="emission coefficient"):
    """NF0 and tnf from dVBE = NF0 (1 + tnf dT) VT ln(density ratio)."""
    celsius, dvbe = _sweep(celsius, dvbe, name)
    ratio = np.broadcast_to(np.asarray(density_ratio, dtype=float), celsius.shape)
    if np.any(ratio <= 1):
        raise ModelFitError(f"{name}: the density ratio must exceed 1")
    kelvin = celsius + KELVIN
    emission = dvbe / (BOLTZMANN_OVER_Q * kelvin * np.log(ratio))
    slope, nf0 = np.polyfit(kelvin - T0, emission, 1)
    return float(nf0), float(slope / nf0)


def at_nominal(celsius, values, name):
    """The value of a sweep at 27 C, interpolated between its two nearest points."""
    celsius, values = _sweep(celsius, values, name, positive=False)
    if not celsius.min() <= 27.0 <= celsius.max():
        raise ModelFitError(f"{name}: the sweep does not cover 27 C")
    order = np.argsort(celsius)
    return float(np.interp(27.0, celsius[order], values[order]))


def write_parameters(path, parameters, source):
    """One 'name value' line a parameter, after a header naming the generator."""
    lines = [f"# Parameters of vref_model, written by {source}; do not edit"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ModelFitError(f"parameter {name} is not a finite number")
        lines.append(f"{name:<18} {value:.10g}")
    path.write_text("\n".join(lines) + "\n")
    return path
