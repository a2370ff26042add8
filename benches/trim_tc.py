#!/usr/bin/env python3
# =============================================================================
# trim_tc.py  Production trim and temperature sweep of one sample
# =============================================================================
"""Command bench: the production trim of one sample, then its drift."""

import re
import sys
from dataclasses import dataclass

import numpy as np

from vref import settled as settled_state
from vref import spicerun, tc, trim
from vref.macro import circuit, corner_nodesets, held_pins, highest_vce, load_sweep, sweep
from vref.target import VR0_TYPICAL

# Agreement between processes and analyses
REPRODUCE_V = 1e-6
SETTLED_V   = 20e-6
DRIFT_V     = 1e-6

# Code change: the pins ramp in 1 us from 1 us on, and the last microsecond
# of 31 us is kept. Edges of 10 ns stopped a fast_hot sample at code 0 with a
# time step too small in the npn array, so the ramp is kept slow. With the
# drawn core's wiring, VREF still moved by 1.2 uV at 11 us at fast_hot.
EDGE_AT     = 1e-6
EDGE        = 1e-6
KEPT_FROM   = 30e-6
STOP        = 31e-6
TIME_STEP   = 20e-9

# The step is held to 10 ns. With ngspice's own step, one of 120 further
# samples at slow_cold stopped 1.4 us into the code change with a time step
# too small in Q3.
STEP_LIMIT  = 10e-9

@dataclass
class Settled:
    """Node voltages at the end of the code change, and VREF over the kept window."""
    nodes: dict
    vref: np.ndarray


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def switched_pins(before, after):
    pins = []
    for bit, (old, new) in enumerate(zip(trim.bits(before), trim.bits(after))):
        pins.append(f"vtrim{bit} pin{bit} 0 dc {{vdd*{old}}} "
                    f"pwl(0 {{vdd*{old}}} {EDGE_AT:g} {{vdd*{old}}} {EDGE_AT + EDGE:g} {{vdd*{new}}})")
        pins.append(f"rtrim{bit} pin{bit} trim{bit} 1k")
    return pins


# -----------------------------------------------------------------------------
# Processes
# -----------------------------------------------------------------------------

def measure():
    """First process: VREF at 27 C at mid code."""
    deck = circuit(held_pins(trim.MID_CODE), corner_nodesets()) + """
.control
option temp=27
op
let vref_mid = v(vref)
print vref_mid
.endc
"""
    text = spicerun.run("trim_measure", deck)
    return trim.read_measurement(text, "vref_mid")


def change_code(code):
    """Second process: mid code again, then the pins switched to the code in a transient."""
    deck = circuit(switched_pins(trim.MID_CODE, code), corner_nodesets()) + f"""
.control
option temp=27
op
let vref_mid_again = v(vref)
print vref_mid_again
option noinit
tran {TIME_STEP:g} {STOP:g} {KEPT_FROM:g} {STEP_LIMIT:g}
set filetype=binary
write settled.raw
.endc
"""
    text = spicerun.run("trim_change", deck)
    raw = spicerun.run_folder() / "settled.raw"
    settled = read_settled(raw)
    check_drift(settled)

    # The raw file holds every node over the kept window, about 1.5 MB a
    # sample, so it is removed once read. settled.inc keeps the final state.
    raw.unlink()
    return text, settled


# -----------------------------------------------------------------------------
# Settled state
# -----------------------------------------------------------------------------

def read_settled(path):
    """The last point of every node voltage in a binary raw file, and VREF over all points."""
    variables, values = settled_state.read_raw(path)
    if len(values) < 2:
        raise spicerun.SimulationError(f"{path.name} holds {len(values)} points")
    if abs(values[-1, 0] - STOP) > TIME_STEP:
        raise spicerun.SimulationError(f"{path.name} ends at {values[-1, 0] * 1e6:g} us, not {STOP * 1e6:g} us")

    nodes, vref = {}, None
    for (name, kind), column in zip(variables, values.T):
        if kind != "voltage":
            continue
        node = settled_state.node_name(name)
        nodes[node] = float(column[-1])
        if node == "vref":
            vref = column.copy()
    if vref is None:
        raise spicerun.SimulationError(f"{path.name} holds no v(vref)")
    return Settled(nodes, vref)


def write_nodesets(code, settled):
    """Nodesets of the sample at its code, from its own transient, on the corner file's nodes."""
    # An operating point solved straight after the code change, from the
    # corner's mid-code nodesets, can fail far from mid code. The sweep process
    # starts from this sample's own settled state instead. The nodesets are
    # released before the solution, which must agree with the transient.
    # They name the nodes that the corner's file names, with this sample's
    # values. Nodesets on every node of the drawn core (its resistor chains
    # and device terminals) stopped the operating point at fast_hot in gmin
    # and source stepping, where these nodes alone solve at once.
    wanted = set(re.findall(r"(?m)^\.nodeset v\(([^)]*)\)", corner_nodesets().read_text()))
    lines = [f"* Settled state of this sample at code {code}, written by trim_tc"]
    for node, volts in settled.nodes.items():
        if node in wanted:
            lines.append(f".nodeset v({node})={volts:.10g}")
    missing = wanted - set(settled.nodes)
    if missing:
        raise spicerun.SimulationError(f"the code change gives no value for {len(missing)} nodes, "
                                       f"such as {sorted(missing)[0]}")
    path = spicerun.run_folder() / "settled.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def check_reproduced(name, again, vref_mid):
    if abs(again - vref_mid) > REPRODUCE_V:
        raise spicerun.SimulationError(f"the {name} process gives {again:.9f} V at mid code, "
                                       f"{(again - vref_mid) * 1e6:.3f} uV from the first")


def check_drift(settled):
    drift = float(np.ptp(settled.vref))
    if drift > DRIFT_V:
        raise spicerun.SimulationError(f"VREF still moves by {drift * 1e6:.3f} uV at the end of the code change")


def check_settled(settled, trimmed):
    if abs(settled.vref[-1] - trimmed) > SETTLED_V:
        raise spicerun.SimulationError(f"the operating point at the chosen code gives {trimmed:.9f} V, "
                                       f"{(trimmed - settled.vref[-1]) * 1e6:.3f} uV from the settled transient")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    # Tester's measurement and code
    vref_mid = measure()
    print(f"vref_untrimmed_v = {vref_mid:.7f}")
    print(f"untrimmed_error_pct = {(vref_mid / VR0_TYPICAL - 1) * 100:.4f}")

    chosen = trim.choose_code(vref_mid, VR0_TYPICAL)
    print(f"code = {chosen.code}")

    # Code change, then the sweeps from the settled state
    text, settled = change_code(chosen.code)
    check_reproduced("second", spicerun.value(text, "vref_mid_again"), vref_mid)

    text = sweep(chosen.code, write_nodesets(chosen.code, settled))
    trimmed = spicerun.value(text, "vref_27c")
    check_settled(settled, trimmed)
    print(f"trimmed_error_pct = {(trimmed / VR0_TYPICAL - 1) * 100:.4f}")

    hot = load_sweep("hot.txt")
    cold = load_sweep("cold.txt")
    if abs(hot[1][0] - cold[1][0]) > REPRODUCE_V:
        raise spicerun.SimulationError(f"the two sweeps start {abs(hot[1][0] - cold[1][0]) * 1e6:.3f} uV apart")

    # Box over every swept point
    points = {tc.NOMINAL: trimmed}
    headroom = [spicerun.value(text, "ec_headroom_27")]
    vce = [highest_vce(np.loadtxt(spicerun.run_folder() / "vce27.txt", ndmin=2), 1), hot[3], cold[3]]
    for celsius, volts, room, _ in (hot, cold):
        headroom += list(room)
        for temperature, value in zip(celsius, volts):
            points[round(float(temperature), 6)] = float(value)

    celsius = sorted(points)
    volts = [points[temperature] for temperature in celsius]
    print(f"tc_ppm = {tc.box_tc_ppm(celsius, volts, grid=tc.sweep_temperatures()):.3f}")
    print(f"peak_to_peak_mv = {tc.peak_to_peak_mv(celsius, volts):.4f}")
    print(f"ec_headroom_v = {min(headroom):.4f}")
    print(f"vce_max_v = {max(vce):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, trim.TrimError, tc.SweepError, OSError, ValueError) as error:
        print(f"trim_tc: {error}", file=sys.stderr)
        sys.exit(1)
