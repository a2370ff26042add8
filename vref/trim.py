# =============================================================================
# trim.py  Production trim-code calculator
# =============================================================================
"""One measurement of VREF at 27 C at mid code gives the trim code.

VREF(code) = VREF(15.5) (1 + STEP (code - 15.5)), so the code nearest the
target is 15.5 + (target / VREF(15.5) - 1) / STEP, rounded and held to the
five-bit range. A code held at an end whose predicted residue exceeds the
limit is a failure, because the part cannot be trimmed.
"""

import math
import re
from dataclasses import dataclass

# Trim law
MID_CODE = 16
CODES = 32
STEP = 0.00135
RESIDUE_LIMIT = 0.003

# Plausible untrimmed VREF, relative to the target
WINDOW = 0.10


class TrimError(ValueError):
    """The measurement cannot give a trim code."""


@dataclass
class Trim:
    code: int
    predicted: float
    residue: float
    clamped: bool


def predicted_vref(measured_mid, code, step=STEP):
    centre = measured_mid / (1 + step * (MID_CODE - 15.5))
    return centre * (1 + step * (code - 15.5))


def choose_code(measured_mid, target, step=STEP):
    """The code that brings VREF nearest the target, from VREF measured at mid code."""
    for name, value in (("measurement", measured_mid), ("target", target), ("step", step)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"the {name} is not a number: {value!r}")
    if target <= 0 or step <= 0:
        raise TrimError("target and step must be positive")
    if abs(measured_mid / target - 1) > WINDOW:
        raise TrimError(f"VREF of {measured_mid} V is more than {WINDOW:.0%} from the target {target} V")

    centre = measured_mid / (1 + step * (MID_CODE - 15.5))
    ideal = 15.5 + (target / centre - 1) / step
    code = min(max(int(math.floor(ideal + 0.5)), 0), CODES - 1)
    predicted = predicted_vref(measured_mid, code, step)
    residue = predicted / target - 1
    clamped = code != int(math.floor(ideal + 0.5))
    if clamped and abs(residue) > RESIDUE_LIMIT:
        raise TrimError(f"code {code} is held at the end of the range and leaves {residue:+.3%}")
    return Trim(code, predicted, residue, clamped)


def read_measurement(text, name="vref_mid"):
    """The value of a line 'name = number' in a measurement log; exactly one is expected."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text or "")
    if len(found) != 1:
        raise TrimError(f"expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise TrimError(f"'{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"'{found[0]}' is not a finite number")
    return value


def bits(code):
    """TRIM0..TRIM4 levels of a code, TRIM4 the most significant."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(5)]


def code_commands(measured, code, target, step=STEP):
    """ngspice control lines that give vector CODE the code choose_code picks from vector MEASURED.

    The window and residue checks stay with choose_code, which the bench runs
    on the printed measurement and compares with this code.
    """
    return f"""let trim_centre = {measured} / (1 + {step!r} * ({MID_CODE} - 15.5))
let {code} = floor(15.5 + ({target!r} / trim_centre - 1) / {step!r} + 0.5)
if {code} lt 0
  let {code} = 0
end
if {code} gt {CODES - 1}
  let {code} = {CODES - 1}
end
"""
