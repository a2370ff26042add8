ramp1us: VREF over a 1 us supply ramp from 0 V
* =============================================================================
* ramp1us.sp  Start-up from a 1 us supply ramp, every node discharged
* =============================================================================
.include ../spice/vref_top.spice
.include ../spice/vref_core.spice
.include ../spice/vref_opamp.spice
.include ../spice/vref_trim.spice
.include ../spice/vref_curv.spice
.include ../spice/vref_bias.spice
.include ../spice/vref_startup.spice
.option method=gear reltol=1e-4 klu

* -----------------------------------------------------------------------------
* Supply, trim pins and load
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 10
vhigh   high   0 pwl(0 0 1u {vdd})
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
* Figures
* -----------------------------------------------------------------------------
* The final value is the mean over 50 to 60 us; the error is taken 20 us
* after the ramp ends. trtol=1, as in the 10 us ramp: with ngspice's default
* the slow_cold run stopped 0.21 us into the ramp with a time step too small
* in a Q1 unit, before any node of the macro is up.
.option trtol=1
.control
tran 0.1u 60u 0 0.1u
meas tran final_v avg v(vref) from=50u to=60u
let overshoot = 100 * (v(vref) / final_v - 1)
let error = 100 * abs(v(vref) / final_v - 1)
meas tran peak_pct max overshoot
meas tran settle_pct find error at=21u
meas tran supply_final find v(vdd) at=60u
let ready_half = 0.5 * supply_final
let ready_error = error * (v(ready) gt ready_half)
meas tran ready_error_pct max ready_error
* Highest VCE of every npn13G2 over the whole run: the core's Q1, Q2 and Q3,
* the Qc group and the supply monitor's Q1 and Q2
let vce_q1 = v(xdut.xloop.xcore.q1c) - v(xdut.xloop.e)
let vce_q2 = v(xdut.xloop.xcore.q2c) - v(xdut.xloop.xcore.e2)
let vce_q3 = v(xdut.xloop.xcore.q3col) - v(xdut.xloop.xcore.e3)
let vce_qc = v(xdut.xloop.xcurv.qc) - v(xdut.xloop.xcurv.ec)
let vce_m1 = v(xdut.xloop.xstart.q1c) - v(xdut.xloop.xstart.et)
let vce_m2 = v(xdut.xloop.xstart.q2c) - v(xdut.xloop.xstart.e2)
compose vce_all values vecmax(vce_q1) vecmax(vce_q2) vecmax(vce_q3) vecmax(vce_qc) vecmax(vce_m1) vecmax(vce_m2)
let vce_max = vecmax(vce_all)
echo "vce_max_v = $&vce_max"
.endc
.end
