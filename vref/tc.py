# =============================================================================
# tc.py  Box-method temperature coefficient
# =============================================================================
"""Box-method temperature coefficient of a VREF(T) sweep.

TC = (VREF_max - VREF_min) / (VREF(27 C) (T_max - T_min)), in ppm/C, over a
sweep that must reach both ends of the range and hold a point at 27 C. Every
point of the sweep inside the range enters the box.
"""

import math

import numpy as np

LOW = -40.0
HIGH = 125.0
NOMINAL = 27.0
STEP = 5.0
REACH = 0.01


class SweepError(ValueError):
    """The sweep cannot give a temperature coefficient."""


def box_tc_ppm(celsius, volts, low=LOW, high=HIGH, grid=None):
    """Box TC of the sweep; with a grid, every grid temperature must be swept."""
    celsius = np.asarray(celsius, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if celsius.size == 0 or celsius.shape != volts.shape or celsius.ndim != 1:
        raise SweepError("the sweep is missing or its lists differ in length")
    if not (np.all(np.isfinite(celsius)) and np.all(np.isfinite(volts))):
        raise SweepError("a point of the sweep is not a number")
    if np.any(volts <= 0):
        raise SweepError("a VREF of the sweep is not positive")
    if celsius.min() > low + REACH or celsius.max() < high - REACH:
        raise SweepError(f"the sweep spans {celsius.min():g} to {celsius.max():g} C, not {low:g} to {high:g} C")
    if grid is not None:
        absent = missing(celsius, grid)
        if absent:
            raise SweepError(f"the sweep misses {', '.join(f'{point:g}' for point in absent)} C")
    nominal = np.flatnonzero(np.abs(celsius - NOMINAL) < REACH)
    if nominal.size == 0:
        raise SweepError("the sweep has no point at 27 C")
    inside = (celsius >= low - REACH) & (celsius <= high + REACH)
    span = volts[inside].max() - volts[inside].min()
    return float(span / (volts[nominal[0]] * (high - low)) * 1e6)


def peak_to_peak_mv(celsius, volts, low=LOW, high=HIGH):
    celsius = np.asarray(celsius, dtype=float)
    volts = np.asarray(volts, dtype=float)
    inside = (celsius >= low - REACH) & (celsius <= high + REACH)
    if not inside.any():
        raise SweepError("no point of the sweep lies in the range")
    return float(np.ptp(volts[inside]) * 1e3)


def missing(celsius, wanted):
    """The temperatures of wanted that no point of the sweep meets."""
    celsius = np.asarray(celsius, dtype=float)
    return [float(point) for point in wanted if not np.any(np.abs(celsius - point) < REACH)]


def sweep_temperatures(step=STEP, extra=(NOMINAL,)):
    """-40 to 125 C in steps, plus the trim temperature."""
    count = int(math.floor((HIGH - LOW) / step + 1e-9))
    points = [LOW + step * index for index in range(count + 1)]
    if points[-1] < HIGH:
        points.append(HIGH)
    return sorted(set(points) | set(extra))
