overshoot: VREF above its final value over supply ramps and dips
* =============================================================================
* overshoot.sp  Power-up overshoot and npn VCE over supply ramps and dips
* =============================================================================
.include ../spice/vref_top.spice
.include ../spice/vref_core.spice
.include ../spice/vref_opamp.spice
.include ../spice/vref_trim.spice
.include ../spice/vref_curv.spice
.include ../spice/vref_bias.spice
.include ../spice/vref_startup.spice
.include vr0.inc
.option method=gear reltol=1e-4 klu trtol=1

* -----------------------------------------------------------------------------
* Case settings
* -----------------------------------------------------------------------------
* A dip falls from tdip in one edge, holds vlow for 20 us and returns in one
* edge of 1 us, or with slope = 1 at the 10 us ramp's slope. The ramp cases
* put it after the end of the run.
.param ramp = 10u
.param tdip = 1
.param vlow = 1.5
.param slope = 0
.param edge = {slope > 0.5 ? 10u * (vdd - vlow) / vdd : 1u}

* -----------------------------------------------------------------------------
* Supply, trim pins and load
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip + edge} {vlow} {tdip + edge + 20u} {vlow} {tdip + 2*edge + 20u} {vdd})
rsupply supply vdd 10
vhigh   high   0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip + edge} {vlow} {tdip + edge + 20u} {vlow} {tdip + 2*edge + 20u} {vdd})
rtrim4 high trim4 1k
rtrim3 0    trim3 1k
rtrim2 0    trim2 1k
rtrim1 0    trim1 1k
rtrim0 0    trim0 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready vref_top
cload vref 0 10p
cready ready 0 50f

.save v(vref) v(vdd) v(ready)
+ v(xdut.xloop.xcore.q1c) v(xdut.xloop.e)
+ v(xdut.xloop.xcore.q2c) v(xdut.xloop.xcore.e2)
+ v(xdut.xloop.xcore.q3col) v(xdut.xloop.xcore.e3)
+ v(xdut.xloop.xcurv.qc) v(xdut.xloop.xcurv.ec)
+ v(xdut.xloop.xstart.q1c) v(xdut.xloop.xstart.et)
+ v(xdut.xloop.xstart.q2c) v(xdut.xloop.xstart.e2)

* -----------------------------------------------------------------------------
* Cases and figures
* -----------------------------------------------------------------------------
* Each case is judged against its own final value, the mean over its last
* 10 us. The highest VCE of every npn13G2, the core's Q1, Q2 and Q3, the Qc group
* and the supply monitor's Q1 and Q2, is kept over all cases.
* The step limit is 0.2 us, one print step. Against 0.1 us it moved no peak
* by more than 0.02 % of VREF and no VCE by more than 1 mV, and took a
* quarter less CPU time (scratch runs at the three corners, against the CI
* run of commit a1a0ecb).
.control
set vces = ( )

* 10 us ramp
tran 0.2u 100u 0 0.2u
meas tran final10 avg v(vref) from=90u to=100u
let overshoot = 100 * (v(vref) / final10 - 1)
meas tran ramp10us_peak_pct max overshoot
let vce_q1 = v(xdut.xloop.xcore.q1c) - v(xdut.xloop.e)
let vce_q2 = v(xdut.xloop.xcore.q2c) - v(xdut.xloop.xcore.e2)
let vce_q3 = v(xdut.xloop.xcore.q3col) - v(xdut.xloop.xcore.e3)
let vce_qc = v(xdut.xloop.xcurv.qc) - v(xdut.xloop.xcurv.ec)
let vce_m1 = v(xdut.xloop.xstart.q1c) - v(xdut.xloop.xstart.et)
let vce_m2 = v(xdut.xloop.xstart.q2c) - v(xdut.xloop.xstart.e2)
meas tran vce10_q1 max vce_q1
meas tran vce10_q2 max vce_q2
meas tran vce10_q3 max vce_q3
meas tran vce10_qc max vce_qc
meas tran vce10_m1 max vce_m1
meas tran vce10_m2 max vce_m2
set vces = ( $vces $&vce10_q1 $&vce10_q2 $&vce10_q3 $&vce10_qc $&vce10_m1 $&vce10_m2 )

* 100 us ramp
alterparam ramp = 100u
reset
tran 0.2u 300u 0 0.2u
meas tran final100 avg v(vref) from=290u to=300u
let overshoot = 100 * (v(vref) / final100 - 1)
meas tran ramp100us_peak_pct max overshoot
let vce_q1 = v(xdut.xloop.xcore.q1c) - v(xdut.xloop.e)
let vce_q2 = v(xdut.xloop.xcore.q2c) - v(xdut.xloop.xcore.e2)
let vce_q3 = v(xdut.xloop.xcore.q3col) - v(xdut.xloop.xcore.e3)
let vce_qc = v(xdut.xloop.xcurv.qc) - v(xdut.xloop.xcurv.ec)
let vce_m1 = v(xdut.xloop.xstart.q1c) - v(xdut.xloop.xstart.et)
let vce_m2 = v(xdut.xloop.xstart.q2c) - v(xdut.xloop.xstart.e2)
meas tran vce100_q1 max vce_q1
meas tran vce100_q2 max vce_q2
meas tran vce100_q3 max vce_q3
meas tran vce100_qc max vce_qc
meas tran vce100_m1 max vce_m1
meas tran vce100_m2 max vce_m2
set vces = ( $vces $&vce100_q1 $&vce100_q2 $&vce100_q3 $&vce100_qc $&vce100_m1 $&vce100_m2 )

* Dips to 1.5 V and to 2.0 V from 100 us with 1 us edges, each after a 10 us ramp
alterparam ramp = 10u
alterparam tdip = 100u
alterparam vlow = 1.5
reset
tran 0.2u 250u 0 0.2u
meas tran final_dip15 avg v(vref) from=240u to=250u
let overshoot = 100 * (v(vref) / final_dip15 - 1)
meas tran dip15_peak_pct max overshoot from=100u to=250u
set dip15 = "$&dip15_peak_pct"
let vce_q1 = v(xdut.xloop.xcore.q1c) - v(xdut.xloop.e)
let vce_q2 = v(xdut.xloop.xcore.q2c) - v(xdut.xloop.xcore.e2)
let vce_q3 = v(xdut.xloop.xcore.q3col) - v(xdut.xloop.xcore.e3)
let vce_qc = v(xdut.xloop.xcurv.qc) - v(xdut.xloop.xcurv.ec)
let vce_m1 = v(xdut.xloop.xstart.q1c) - v(xdut.xloop.xstart.et)
let vce_m2 = v(xdut.xloop.xstart.q2c) - v(xdut.xloop.xstart.e2)
meas tran vce_dip15_q1 max vce_q1
meas tran vce_dip15_q2 max vce_q2
meas tran vce_dip15_q3 max vce_q3
meas tran vce_dip15_qc max vce_qc
meas tran vce_dip15_m1 max vce_m1
meas tran vce_dip15_m2 max vce_m2
set vces = ( $vces $&vce_dip15_q1 $&vce_dip15_q2 $&vce_dip15_q3 $&vce_dip15_qc $&vce_dip15_m1 $&vce_dip15_m2 )

alterparam vlow = 2.0
reset
tran 0.2u 250u 0 0.2u
meas tran final_dip20 avg v(vref) from=240u to=250u
let overshoot = 100 * (v(vref) / final_dip20 - 1)
meas tran dip20_peak_pct max overshoot from=100u to=250u
set dip20 = "$&dip20_peak_pct"
let vce_q1 = v(xdut.xloop.xcore.q1c) - v(xdut.xloop.e)
let vce_q2 = v(xdut.xloop.xcore.q2c) - v(xdut.xloop.xcore.e2)
let vce_q3 = v(xdut.xloop.xcore.q3col) - v(xdut.xloop.xcore.e3)
let vce_qc = v(xdut.xloop.xcurv.qc) - v(xdut.xloop.xcurv.ec)
let vce_m1 = v(xdut.xloop.xstart.q1c) - v(xdut.xloop.xstart.et)
let vce_m2 = v(xdut.xloop.xstart.q2c) - v(xdut.xloop.xstart.e2)
meas tran vce_dip20_q1 max vce_q1
meas tran vce_dip20_q2 max vce_q2
meas tran vce_dip20_q3 max vce_q3
meas tran vce_dip20_qc max vce_qc
meas tran vce_dip20_m1 max vce_m1
meas tran vce_dip20_m2 max vce_m2
set vces = ( $vces $&vce_dip20_q1 $&vce_dip20_q2 $&vce_dip20_q3 $&vce_dip20_qc $&vce_dip20_m1 $&vce_dip20_m2 )

* The same dips with edges at the slope of the 10 us ramp
alterparam vlow = 1.5
alterparam slope = 1
reset
tran 0.2u 250u 0 0.2u
meas tran final_slope15 avg v(vref) from=240u to=250u
let overshoot = 100 * (v(vref) / final_slope15 - 1)
meas tran slope15_peak_pct max overshoot from=100u to=250u
set slope15 = "$&slope15_peak_pct"
let vce_q1 = v(xdut.xloop.xcore.q1c) - v(xdut.xloop.e)
let vce_q2 = v(xdut.xloop.xcore.q2c) - v(xdut.xloop.xcore.e2)
let vce_q3 = v(xdut.xloop.xcore.q3col) - v(xdut.xloop.xcore.e3)
let vce_qc = v(xdut.xloop.xcurv.qc) - v(xdut.xloop.xcurv.ec)
let vce_m1 = v(xdut.xloop.xstart.q1c) - v(xdut.xloop.xstart.et)
let vce_m2 = v(xdut.xloop.xstart.q2c) - v(xdut.xloop.xstart.e2)
meas tran vce_slope15_q1 max vce_q1
meas tran vce_slope15_q2 max vce_q2
meas tran vce_slope15_q3 max vce_q3
meas tran vce_slope15_qc max vce_qc
meas tran vce_slope15_m1 max vce_m1
meas tran vce_slope15_m2 max vce_m2
set vces = ( $vces $&vce_slope15_q1 $&vce_slope15_q2 $&vce_slope15_q3 $&vce_slope15_qc $&vce_slope15_m1 $&vce_slope15_m2 )

alterparam vlow = 2.0
reset
tran 0.2u 250u 0 0.2u
meas tran final_slope20 avg v(vref) from=240u to=250u
let overshoot = 100 * (v(vref) / final_slope20 - 1)
meas tran slope20_peak_pct max overshoot from=100u to=250u
let vce_q1 = v(xdut.xloop.xcore.q1c) - v(xdut.xloop.e)
let vce_q2 = v(xdut.xloop.xcore.q2c) - v(xdut.xloop.xcore.e2)
let vce_q3 = v(xdut.xloop.xcore.q3col) - v(xdut.xloop.xcore.e3)
let vce_qc = v(xdut.xloop.xcurv.qc) - v(xdut.xloop.xcurv.ec)
let vce_m1 = v(xdut.xloop.xstart.q1c) - v(xdut.xloop.xstart.et)
let vce_m2 = v(xdut.xloop.xstart.q2c) - v(xdut.xloop.xstart.e2)
meas tran vce_slope20_q1 max vce_q1
meas tran vce_slope20_q2 max vce_q2
meas tran vce_slope20_q3 max vce_q3
meas tran vce_slope20_qc max vce_qc
meas tran vce_slope20_m1 max vce_m1
meas tran vce_slope20_m2 max vce_m2
set vces = ( $vces $&vce_slope20_q1 $&vce_slope20_q2 $&vce_slope20_q3 $&vce_slope20_qc $&vce_slope20_m1 $&vce_slope20_m2 )

* Worst of the cases
compose dips values $slope15 $&slope20_peak_pct
let dip_peak = vecmax(dips)
compose fast_dips values $dip15 $dip20
let dip_fast_peak = vecmax(fast_dips)
compose vce_all values $vces
let vce_max = vecmax(vce_all)
echo "dip_peak_pct = $&dip_peak"
echo "dip_fast_peak_pct = $&dip_fast_peak"
echo "vce_max_v = $&vce_max"
.endc
.end
