#!/usr/bin/env python3
# =============================================================================
# trim_tc.py  Production trim and temperature sweep of one sample
# =============================================================================
"""Command bench: the production trim of one sample, then its drift."""

import re
import sys

import numpy as np

from vref import spicerun, tc, trim
from vref.macro import circuit, corner_nodesets, highest_vce, load_sweep, sweep_commands
from vref.target import VR0_TYPICAL

# Agreement between analyses
REPRODUCE_V = 1e-6
LAW_LIMIT   = 1e-3

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
# One ngspice session measures VREF at mid code, picks the code, moves the
# pins there with alterparam and reset, and runs the sweeps. The chosen code
# is solved from the corner's mid-code nodesets, except that the trim
# decoder's nets follow the code. With the decoder's nets left at mid code,
# 2 of the first 10 samples at fast_hot (codes 12 and 15) found no operating
# point. A DC sweep that carried the pins from mid code in steps stopped on
# 25 of 75 samples as the pins crossed half the supply (time step too small
# in the core).
DECODER = "xdut.xloop.xtrim."
TOP_TAP = "xdut.xloop.t0"
END_TAP = "xdut.xloop.c1"


def tap_expression(level, index, taps):
    """Voltage of selector node s<level>_<index> as a parameter expression of the code's bits."""
    if level < 0:
        return f"{taps[index]:.6g}"
    upper = tap_expression(level - 1, 2 * index, taps)
    lower = tap_expression(level - 1, 2 * index + 1, taps)
    return f"(level{level} ? {upper} : {lower})"


def code_nodesets(source):
    """The corner's mid-code nodesets, with the decoder's nets following parameters level0 to level4."""
    volts = {node: float(value) for node, value in
             re.findall(r"(?m)^\.nodeset v\(([^)]*)\)=(\S+)\s*$", source.read_text())}
    names = [TOP_TAP, END_TAP] + [f"{DECODER}{kind}{bit}" for kind in ("buf", "inv") for bit in range(5)]
    names += [f"{DECODER}tap{index}" for index in range(1, trim.CODES - 1)]
    missing = [name for name in names if name not in volts]
    if missing:
        raise spicerun.SimulationError(f"{source.name} gives no nodeset for {missing[0]}")

    # TRIMn high pulls invN low and selects the upper tap of each pair
    logic = [volts[f"{DECODER}{kind}{bit}"] for kind in ("buf", "inv") for bit in range(5)]
    high, low = max(logic), min(logic)
    taps = [volts[TOP_TAP]] + [volts[f"{DECODER}tap{index}"] for index in range(1, trim.CODES - 1)]
    taps.append(volts[END_TAP])
    following = {}
    for bit in range(5):
        following[f"{DECODER}buf{bit}"] = f"{{level{bit} ? {high:.6g} : {low:.6g}}}"
        following[f"{DECODER}inv{bit}"] = f"{{level{bit} ? {low:.6g} : {high:.6g}}}"
    for level in range(4):
        for index in range(trim.CODES >> (level + 1)):
            following[f"{DECODER}s{level}_{index}"] = f"{{{tap_expression(level, index, taps)}}}"

    levels = trim.bits(trim.MID_CODE)
    lines = [f"* Nodesets of {source.name}, the decoder's following the code, written by trim_tc",
             ".param " + " ".join(f"level{bit}={level}" for bit, level in enumerate(levels))]
    for node, value in volts.items():
        lines.append(f".nodeset v({node})={following.get(node, f'{value:.6g}')}")
    path = spicerun.run_folder() / "code_nodesets.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


def pins():
    """Pin sources at the levels in parameters level0 to level4, which code_nodesets defines."""
    lines = []
    for bit in range(5):
        lines.append(f"vtrim{bit} pin{bit} 0 {{vdd*level{bit}}}")
        lines.append(f"rtrim{bit} pin{bit} trim{bit} 1k")
    return lines


def control():
    chosen = "\n".join(f"let level{bit} = floor(code_chosen / {2 ** bit}) % 2\n"
                       f"alterparam level{bit} = $&level{bit}" for bit in range(5))
    middle = "\n".join(f"alterparam level{bit} = {level}" for bit, level in enumerate(trim.bits(trim.MID_CODE)))
    return f"""
.control
* Tester's measurement and code
option temp=27
op
let vref_mid = v(vref)
print vref_mid
{trim.code_commands("vref_mid", "code_chosen", VR0_TYPICAL)}print code_chosen

* Chosen code and the sweeps
{chosen}
reset
{sweep_commands()}
* Mid code again, after both resets
{middle}
reset
option temp=27
op
let vref_mid_again = v(vref)
print vref_mid_again
.endc
"""


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def check_code(text, chosen):
    code = spicerun.value(text, "code_chosen")
    if code != chosen.code:
        raise spicerun.SimulationError(f"the deck moved to code {code:g}, the trim law gives {chosen.code}")


def check_reproduced(again, vref_mid):
    # The sample's mismatch must survive alterparam and reset
    if abs(again - vref_mid) > REPRODUCE_V:
        raise spicerun.SimulationError(f"mid code after the resets gives {again:.9f} V, "
                                       f"{(again - vref_mid) * 1e6:.3f} uV from the measurement")


def check_law(trimmed, chosen):
    # A false operating point at the chosen code (op-amp inputs balanced,
    # VREF a few percent off) lies far outside the law's spread of steps
    if abs(trimmed / chosen.predicted - 1) > LAW_LIMIT:
        raise spicerun.SimulationError(f"the operating point at code {chosen.code} gives {trimmed:.9f} V, "
                                       f"{(trimmed / chosen.predicted - 1) * 100:+.3f} % from the trim law")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    deck = circuit(pins(), code_nodesets(corner_nodesets())) + control()
    text = spicerun.run("trim_tc", deck)

    # Tester's measurement and code
    vref_mid = trim.read_measurement(text, "vref_mid")
    print(f"vref_untrimmed_v = {vref_mid:.7f}")
    print(f"untrimmed_error_pct = {(vref_mid / VR0_TYPICAL - 1) * 100:.4f}")

    chosen = trim.choose_code(vref_mid, VR0_TYPICAL)
    check_code(text, chosen)
    check_reproduced(spicerun.value(text, "vref_mid_again"), vref_mid)
    print(f"code = {chosen.code}")

    trimmed = spicerun.value(text, "vref_27c")
    check_law(trimmed, chosen)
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
