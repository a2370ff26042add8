* =============================================================================
* ramp1ms.inc  Slow supply ramp of 1 ms, shared by the ramp1ms benches
* =============================================================================
.include ../spice/vref_top.spice
.include ../spice/vref_core.spice
.include ../spice/vref_opamp.spice
.include ../spice/vref_trim.spice
.include ../spice/vref_curv.spice
.include ../spice/vref_bias.spice
.include ../spice/vref_startup.spice
.option method=gear reltol=1e-4 klu trtol=1

* -----------------------------------------------------------------------------
* Supply, trim pins and load
* -----------------------------------------------------------------------------
* The load on VREF comes on over the first 10 us, as a load powered from the
* same supply would: drawn at 0 V of supply, it pulled VREF below ground and
* the drawn op-amp's junctions then left the first operating point without a
* solution at slow_cold.
.param load = 0
vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply vdd 10
vhigh   high   0 pwl(0 0 1m {vdd})
rtrim4 high trim4 1k
rtrim3 0    trim3 1k
rtrim2 0    trim2 1k
rtrim1 0    trim1 1k
rtrim0 0    trim0 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready vref_top
cload vref 0 10p
cready ready 0 50f
iload vref 0 pwl(0 0 10u {load})

.save v(vref) v(vdd) v(ready)
+ v(xdut.xloop.xcore.q1c) v(xdut.xloop.e)
+ v(xdut.xloop.xcore.q2c) v(xdut.xloop.xcore.e2)
+ v(xdut.xloop.xcore.q3col) v(xdut.xloop.xcore.e3)
+ v(xdut.xloop.xcurv.qc) v(xdut.xloop.xcurv.ec)
+ v(xdut.xloop.xstart.q1c) v(xdut.xloop.xstart.et)
+ v(xdut.xloop.xstart.q2c) v(xdut.xloop.xstart.e2)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* The deck that includes this file sets the vector load first. VREF is
* judged against its mean over the last 10 us: its peak above it, the lowest
* supply from which it stays within 1 %, and its error while READY is high.
* The highest VCE of every npn13G2 over the ramp is kept: the core's Q1, Q2 and
* Q3, the Qc group and the supply monitor's Q1 and Q2.
.control
alterparam load = $&load
reset
tran 1u 1.3m
meas tran final_v avg v(vref) from=1.29m to=1.3m
let overshoot = 100 * (v(vref) / final_v - 1)
meas tran peak_pct max overshoot
let error = 100 * abs(v(vref) / final_v - 1)
meas tran within_time when error=1 cross=LAST
meas tran vdd_within_1pct_v find v(vdd) at=within_time
meas tran supply_final find v(vdd) at=1.3m
let ready_half = 0.5 * supply_final
let ready_error = error * (v(ready) gt ready_half)
meas tran ready_error_pct max ready_error
let vce_q1 = v(xdut.xloop.xcore.q1c) - v(xdut.xloop.e)
let vce_q2 = v(xdut.xloop.xcore.q2c) - v(xdut.xloop.xcore.e2)
let vce_q3 = v(xdut.xloop.xcore.q3col) - v(xdut.xloop.xcore.e3)
let vce_qc = v(xdut.xloop.xcurv.qc) - v(xdut.xloop.xcurv.ec)
let vce_m1 = v(xdut.xloop.xstart.q1c) - v(xdut.xloop.xstart.et)
let vce_m2 = v(xdut.xloop.xstart.q2c) - v(xdut.xloop.xstart.e2)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
meas tran vce_q3_max max vce_q3
meas tran vce_qc_max max vce_qc
meas tran vce_m1_max max vce_m1
meas tran vce_m2_max max vce_m2
compose vce_all values $&vce_q1_max $&vce_q2_max $&vce_q3_max $&vce_qc_max $&vce_m1_max $&vce_m2_max
let vce_max = vecmax(vce_all)
echo "vce_max_v = $&vce_max"
.endc
