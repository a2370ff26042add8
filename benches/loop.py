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
from pathlib import Path

from vref import settled, spicerun

ROOT = Path(__file__).resolve().parent.parent

# Macro with Tian probes at both breaks. Each voltage probe is 0 V at DC, so
# both loops stay closed at the operating point. The driving side of each
# break (amp_out, ota_out) takes the current. SUPPLY_WAVE is the power-up ramp.
CIRCUIT = """
.include "{root}/spice/vref_top.spice"
.subckt loopdut vdd vss vref t0 t1 t2 t3 t4
xloop  vdd vss amp_out vref ota_out fgate t0 t1 t2 t3 t4 vref_loop
vmain  vref    amp_out dc 0 ac 0
imain  vss     amp_out dc 0 ac 0
vcurv  fgate   ota_out dc 0 ac 0
icurv  vss     ota_out dc 0 ac 0
.ends loopdut

vsupply supply 0     dc {{vdd}} SUPPLY_WAVE
rsupply supply vdd   10
vhigh   high   0     dc {{vdd}} SUPPLY_WAVE
rtrim4  high   trim4 1k
rtrim3  0      trim3 1k
rtrim2  0      trim2 1k
rtrim1  0      trim1 1k
rtrim0  0      trim0 1k
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 loopdut
cload vref 0 10p
"""

# Nodes that a voltage source of the bench sets: the supply, the high pin
# level and the driving side of each probe, which its 0 V source ties to the
# held node on the other side
DRIVEN = {"supply", "high", "xdut.amp_out", "xdut.ota_out"}

ANALYSES = """
* main loop, amp_out to vref
alter @v.xdut.vmain[acmag] = 1
ac dec 40 1 1g
alter @v.xdut.vmain[acmag] = 0
alter @i.xdut.imain[acmag] = 1
ac dec 40 1 1g
alter @i.xdut.imain[acmag] = 0
let tv = -ac1.v(xdut.amp_out)/ac1.v(vref)
let ix = -ac2.i(v.xdut.vmain)
let ti = (1 - ix)/ix
let tm = (tv*ti - 1)/(tv + ti + 2)
let tm_db = db(tm)
let tm_deg = 180/pi*cph(tm)
meas ac loop_gain_1k_db find tm_db at=1k
* The inner loop of the current-buffer compensation can lift the gain above
* 0 dB again near a few MHz, so the margin is taken at the first and the last
* falling crossing, and the smaller one is the loop's.
meas ac ugf_hz when tm_db=0 fall=1
meas ac ugf_phase_deg find tm_deg when tm_db=0 fall=1
meas ac ugf_last_hz when tm_db=0 fall=LAST
meas ac ugf_last_phase_deg find tm_deg when tm_db=0 fall=LAST
let pm_first = 180 + ugf_phase_deg
let pm_last = 180 + ugf_last_phase_deg
let pm = min(pm_first, pm_last)
echo "pm_deg = $&pm"

* curvature loop, ota_out to fgate
alter @v.xdut.vcurv[acmag] = 1
ac dec 40 1 1g
alter @v.xdut.vcurv[acmag] = 0
alter @i.xdut.icurv[acmag] = 1
ac dec 40 1 1g
let tv = -ac3.v(xdut.ota_out)/ac3.v(xdut.fgate)
let ix = -ac4.i(v.xdut.vcurv)
let ti = (1 - ix)/ix
let tc = (tv*ti - 1)/(tv + ti + 2)
let tc_db = db(tc)
let tc_deg = 180/pi*cph(tc)
meas ac curvature_gain_1k_db find tc_db at=1k
meas ac curvature_ugf_hz when tc_db=0 fall=1
meas ac curvature_ugf_phase_deg find tc_deg when tc_db=0 fall=1
meas ac curvature_ugf_last_hz when tc_db=0 fall=LAST
meas ac curvature_ugf_last_phase_deg find tc_deg when tc_db=0 fall=LAST
let cpm = min(180 + curvature_ugf_phase_deg, 180 + curvature_ugf_last_phase_deg)
echo "curvature_pm_deg = $&cpm"
"""

FIGURES = ("loop_gain_1k_db", "ugf_hz", "ugf_phase_deg", "ugf_last_hz", "ugf_last_phase_deg", "pm_deg",
           "curvature_gain_1k_db", "curvature_ugf_hz", "curvature_ugf_phase_deg", "curvature_ugf_last_hz",
           "curvature_ugf_last_phase_deg", "curvature_pm_deg")


def main():
    circuit = CIRCUIT.format(root=ROOT)
    nodes = settled.power_up("loop_power_up", circuit)
    (spicerun.run_folder() / "pins.inc").write_text(settled.pins(nodes, DRIVEN))

    deck = circuit.replace("SUPPLY_WAVE", "") + """
.include pins.inc
.control
set noaskquit
op
set filetype=binary
write loop_op.raw
""" + ANALYSES + """
.endc
"""
    text = spicerun.run("loop_ac", deck)
    worst = settled.check_pins("loop_op")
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
