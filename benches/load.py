#!/usr/bin/env python3
# =============================================================================
# load.py  Load regulation of VREF at mid code
# =============================================================================
"""Command bench: settled VREF before and after a load current is drawn from it.

One transient powers the macro up, as vref.settled does, and then steps the
load on with a 1 us edge. VREF is taken over the last 10 us before the edge
and over the last 10 us of the run, and must stay within 1 uV in each.
"""

import sys

import numpy as np

from vref import macro, settled, spicerun

# Load step of 1 uA. M6, the op-amp's output device, stands at 4.0 uA at
# slow_cold, 4.5 uA at typ and 5.2 uA at fast_hot, so the step stays small
# against it; at slow_cold 0.5 uA moved VREF by 52 % of the 1 uA change.
LOAD_A  = 1e-6
LOAD_AT = settled.STOP
EDGE    = 1e-6
STOP    = LOAD_AT + 50e-6
WINDOW  = 10e-6

# The stepped load current and the run, after the macro of vref.macro
LOAD = """
iload vref 0 pwl(0 0 {load_at:g} 0 {load_end:g} {load:g})

.control
tran {step:g} {stop:g} {kept:g}
set filetype=binary
write load.raw v(vref)
.endc
"""


def settled_level(time, vref, end):
    """Mean VREF over the WINDOW before END, refused if it moves by more than 1 uV."""
    kept = (time >= end - WINDOW) & (time <= end)
    if np.count_nonzero(kept) < 2:
        raise spicerun.SimulationError(f"load.raw holds no points before {end * 1e6:g} us")
    if np.ptp(vref[kept]) > settled.DRIFT_V:
        raise spicerun.SimulationError(f"VREF moves by {np.ptp(vref[kept]) * 1e6:.3f} uV before "
                                       f"{end * 1e6:g} us")
    return float(np.mean(vref[kept]))


def main():
    ramp = f"pwl(0 0 {settled.RAMP:g} {{vdd}})"
    deck = macro.powered(ramp) + LOAD.format(load_at=LOAD_AT, load_end=LOAD_AT + EDGE, load=LOAD_A,
                                             step=settled.STEP, stop=STOP, kept=LOAD_AT - WINDOW)
    spicerun.run("load", deck)
    raw = spicerun.run_folder() / "load.raw"
    variables, values = settled.read_raw(raw)
    names = [vector for vector, _ in variables]
    if "v(vref)" not in names:
        raise spicerun.SimulationError("load.raw holds no v(vref)")
    time, vref = values[:, 0], values[:, names.index("v(vref)")]
    if abs(time[-1] - STOP) > settled.STEP:
        raise spicerun.SimulationError(f"load.raw ends at {time[-1] * 1e6:g} us, not {STOP * 1e6:g} us")

    unloaded = settled_level(time, vref, LOAD_AT)
    loaded = settled_level(time, vref, STOP)
    change_ppm = (loaded / unloaded - 1) * 1e6
    raw.unlink()

    print(f"vref_unloaded_v = {unloaded:.9f}")
    print(f"vref_loaded_v = {loaded:.9f}")
    print(f"load_step_ua = {LOAD_A * 1e6:g}")
    print(f"load_regulation_ppm = {change_ppm:.3f}")
    print(f"load_regulation_abs_ppm = {abs(change_ppm):.3f}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"load: {error}", file=sys.stderr)
        sys.exit(1)
