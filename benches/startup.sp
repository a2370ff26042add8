startup: VREF after supply ramps and restarts from held states
* =============================================================================
* startup.sp  Start-up from ramps and held states, mid code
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
.param ramp      = 10u
.param hold_low  = 0
.param hold_bias = 0
.param hold_high = 0
.param release   = 50u

* -----------------------------------------------------------------------------
* Supply, trim pins and load
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10
vhigh   high   0 pwl(0 0 {ramp} {vdd})
rtrim4 high trim4 1k
rtrim3 0    trim3 1k
rtrim2 0    trim2 1k
rtrim1 0    trim1 1k
rtrim0 0    trim0 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready vref_top
cload vref 0 10p
cready ready 0 50f

* -----------------------------------------------------------------------------
* Holds on inner nets, opened at release
* -----------------------------------------------------------------------------
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
vholdlow  holdlow  0 pwl(0 {hold_low}  {release} {hold_low}  {release + 0.1u} 0)
vholdbias holdbias 0 pwl(0 {hold_bias} {release} {hold_bias} {release + 0.1u} 0)
vholdhigh holdhigh 0 pwl(0 {hold_high} {release} {hold_high} {release + 0.1u} 0)
slow   vref             0   holdlow  0 hold
snbias xdut.xloop.nbias 0   holdbias 0 hold
sq3c   xdut.xloop.q3c   vdd holdbias 0 hold
svcas  xdut.xloop.vcas  0   holdbias 0 hold
shigh  vref             vdd holdhigh 0 hold

.save v(vref) v(supply) v(ready)

* -----------------------------------------------------------------------------
* Cases and figures
* -----------------------------------------------------------------------------
* A case is judged on the extremes of VREF over its last 10 us, so a part left
* ringing or at a second operating point shows as a large error. Each final
* value is used below, so a run that stops early voids the bench. After each
* restart VREF's error is also taken wherever READY is high.
* The step limit is 0.2 us, one print step. Against 0.1 us it moved the
* settling and state errors by under 0.01 % (scratch runs at the three
* corners, against the CI run of commit a1a0ecb).
.control
set ready_errors = ( )

* 10 us ramp, also the settled reference
tran 0.2u 200u 0 0.2u
set reference = $curplot
meas tran settled_v avg v(vref) from=190u to=200u
let deviation = 100 * abs(v(vref) / settled_v - 1)
meas tran settle_error_pct find deviation at=30u
meas tran ramp10us_peak_pct max deviation from=190u to=200u
set worst = "$&ramp10us_peak_pct"
wrdata ramp10us.txt v(supply) v(vref)

* 1 ms ramp. With ngspice's default truncation error control the loop's
* abrupt take-over near VDD = 1.8 V needed a 0.2 us step limit; with trtol=1
* and the reset, the step is ngspice's own.
alterparam ramp = 1m
reset
tran 1u 1.1m
let deviation = 100 * abs(v(vref) / {$reference}.settled_v - 1)
meas tran ramp1ms_final_v find v(vref) at=1.1m
meas tran ramp1ms_peak_pct max deviation from=1.09m to=1.1m
let final_error = 100 * abs(ramp1ms_final_v / {$reference}.settled_v - 1)
compose errors values $worst $&ramp1ms_peak_pct $&final_error
let worst_now = vecmax(errors)
set worst = "$&worst_now"

* VREF held low
alterparam ramp = 10u
alterparam hold_low = 1
reset
tran 0.2u 150u 0 0.2u
let deviation = 100 * abs(v(vref) / {$reference}.settled_v - 1)
meas tran held_low_final_v find v(vref) at=150u
meas tran held_low_peak_pct max deviation from=140u to=150u
meas tran held_low_supply find v(supply) at=150u
let ready_error = deviation * (v(ready) gt 0.5 * held_low_supply)
meas tran held_low_ready_pct max ready_error from=50u to=150u
set ready_errors = ( $ready_errors $&held_low_ready_pct )
let final_error = 100 * abs(held_low_final_v / {$reference}.settled_v - 1)
compose errors values $worst $&held_low_peak_pct $&final_error
let worst_now = vecmax(errors)
set worst = "$&worst_now"

* Bias off
alterparam hold_low = 0
alterparam hold_bias = 1
reset
tran 0.2u 150u 0 0.2u
let deviation = 100 * abs(v(vref) / {$reference}.settled_v - 1)
meas tran bias_off_final_v find v(vref) at=150u
meas tran bias_off_peak_pct max deviation from=140u to=150u
meas tran bias_off_supply find v(supply) at=150u
let ready_error = deviation * (v(ready) gt 0.5 * bias_off_supply)
meas tran bias_off_ready_pct max ready_error from=50u to=150u
set ready_errors = ( $ready_errors $&bias_off_ready_pct )
let final_error = 100 * abs(bias_off_final_v / {$reference}.settled_v - 1)
compose errors values $worst $&bias_off_peak_pct $&final_error
let worst_now = vecmax(errors)
set worst = "$&worst_now"

* VREF held high
alterparam hold_bias = 0
alterparam hold_high = 1
reset
tran 0.2u 150u 0 0.2u
let deviation = 100 * abs(v(vref) / {$reference}.settled_v - 1)
meas tran held_high_final_v find v(vref) at=150u
meas tran held_high_peak_pct max deviation from=140u to=150u
meas tran held_high_supply find v(supply) at=150u
let ready_error = deviation * (v(ready) gt 0.5 * held_high_supply)
meas tran held_high_ready_pct max ready_error from=50u to=150u
set ready_errors = ( $ready_errors $&held_high_ready_pct )
let final_error = 100 * abs(held_high_final_v / {$reference}.settled_v - 1)
compose errors values $worst $&held_high_peak_pct $&final_error
let worst_now = vecmax(errors)
set worst = "$&worst_now"

echo "worst_state_error_pct = $worst"
compose restart_ready values $ready_errors
let restart_ready_worst = vecmax(restart_ready)
echo "restart_ready_error_pct = $&restart_ready_worst"
.endc
.end
