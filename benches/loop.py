#!/usr/bin/env python3
# =============================================================================
# loop.py  Loop gain and phase margin of both loops
# =============================================================================
"""Command bench: loop gain of the main and the curvature loop, by Tian's method.

T = (Tv Ti - 1)/(Tv + Ti + 2) from one voltage run and one current run at
each break. The circuit is powered up first, and the AC runs start from that
settled state, held by large inductors (vref.settled says why and how it is
checked).
"""

import sys

from vref import macro, settled, spicerun

# Macro with Tian probes at both breaks. Each voltage probe is 0 V at DC, so
# both loops stay closed at the operating point. The driving side of each
# break (amp_out, ota_out) takes the current.
PROBES = """
.subckt loopdut vdd vss vref t0 t1 t2 t3 t4 ready
xloop  vdd vss amp_out vref ota_out fgate t0 t1 t2 t3 t4 ready vref_loop
vmain  vref    amp_out dc 0 ac 0
imain  vss     amp_out dc 0 ac 0
vcurv  fgate   ota_out dc 0 ac 0
icurv  vss     ota_out dc 0 ac 0
.ends loopdut
"""

# Nodes that a voltage source of the bench sets: the supply, the high pin
# level and the driving side of each probe, which its 0 V source ties to the
# held node on the other side
DRIVEN = macro.POWERED_DRIVEN | {"xdut.amp_out", "xdut.ota_out"}

def loop_gain(title, probe, drive, held, plot, gain, prefix):
    """Tian's loop gain at one break, from plots acPLOT (voltage) and acPLOT+1 (current)."""
    return f"""
* {title}
alter @v.xdut.v{probe}[acmag] = 1
ac dec 40 1 1g
alter @v.xdut.v{probe}[acmag] = 0
alter @i.xdut.i{probe}[acmag] = 1
ac dec 40 1 1g
alter @i.xdut.i{probe}[acmag] = 0
let tv = -ac{plot}.v({drive})/ac{plot}.v({held})
let ix = -ac{plot + 1}.i(v.xdut.v{probe})
let ti = (1 - ix)/ix
let gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
meas ac {gain} find gain_db at=1k
meas ac {prefix}ugf_hz when gain_db=0 fall=1
meas ac {prefix}ugf_phase_deg find gain_deg when gain_db=0 fall=1
meas ac {prefix}ugf_last_hz when gain_db=0 fall=LAST
meas ac {prefix}ugf_last_phase_deg find gain_deg when gain_db=0 fall=LAST
let {prefix}pm = min(180 + {prefix}ugf_phase_deg, 180 + {prefix}ugf_last_phase_deg)
echo "{prefix}pm_deg = $&{prefix}pm"
"""


# The inner loop of the current-buffer compensation can lift the main loop's
# gain above 0 dB again near a few MHz, so each margin is taken at the first
# and the last falling crossing, and the smaller one is the loop's.
ANALYSES = (loop_gain("main loop, amp_out to vref", "main", "xdut.amp_out", "vref", 1,
                      "loop_gain_1k_db", "")
            + loop_gain("curvature loop, ota_out to fgate", "curv", "xdut.ota_out", "xdut.fgate", 3,
                        "curvature_gain_1k_db", "curvature_"))

FIGURES = ("loop_gain_1k_db", "ugf_hz", "ugf_phase_deg", "ugf_last_hz", "ugf_last_phase_deg", "pm_deg",
           "curvature_gain_1k_db", "curvature_ugf_hz", "curvature_ugf_phase_deg", "curvature_ugf_last_hz",
           "curvature_ugf_last_phase_deg", "curvature_pm_deg")


def main():
    circuit = macro.powered(dut="loopdut") + PROBES
    text, worst = settled.held_run("loop", circuit, macro.powered("", dut="loopdut") + PROBES, DRIVEN,
                                   "set noaskquit\n" + ANALYSES)
    print(f"pin_current_max_na = {worst * 1e9:.4f}")
    for name in FIGURES:
        print(f"{name} = {spicerun.value(text, name):.6g}")
    return 0

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
