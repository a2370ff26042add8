ramp10us: VREF over a 10 us supply ramp, for the mismatch samples
* =============================================================================
* ramp10us.sp  Start-up from a 10 us supply ramp, mid code
* =============================================================================
.include ../spice/vref_top.spice
.include ../spice/vref_core.spice
.include ../spice/vref_opamp.spice
.include ../spice/vref_trim.spice
.include ../spice/vref_curv.spice
.include ../spice/vref_bias.spice
.include ../spice/vref_startup.spice
.include vr0.inc
.option method=gear reltol=1e-4 klu

* -----------------------------------------------------------------------------
* Supply, trim pins and load
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vhigh   high   0 pwl(0 0 10u {vdd})
rtrim4 high trim4 1k
rtrim3 0    trim3 1k
rtrim2 0    trim2 1k
rtrim1 0    trim1 1k
rtrim0 0    trim0 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready vref_top
cload vref 0 10p
cready ready 0 50f

.save v(vref) v(vdd) v(ready) v(xdut.xloop.xstart.reset)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* The final value is the mean over 50 to 60 us; the error is taken 20 us
* after the ramp ends, and the settling time runs from the ramp's end to the
* last time VREF is 1 % from final. The start-up time runs from the reset's
* release, READY's delay from the ramp's end, and READY's edge is taken
* from 10 % to 90 % of the supply on its last rise.
*
* With ngspice's default truncation error control (trtol=7) a step limit
* above 0.2 us stopped some samples at typ and slow_cold near 0.4 to 0.55 V
* of supply, before any node of the macro is up. With trtol=1 all 40 samples
* of each corner ran even with no step limit, and their peaks agreed with a
* 20 ns limit within 0.02 % of VREF. The step limit here is ngspice's own,
* one print step of 0.2 us. At 0.2 us against 0.1 us, 40 samples at fast_hot
* gave the same READY edge within 0.2 ns and error within 0.001 % (scratch
* run against the CI run of commit a1a0ecb).
.option trtol=1
.control
tran 0.2u 60u
meas tran final_v avg v(vref) from=50u to=60u
let overshoot = 100 * (v(vref) / final_v - 1)
let error = 100 * abs(v(vref) / final_v - 1)
meas tran ramp_peak_pct max overshoot
meas tran ramp_error_pct find error at=30u
meas tran within_time when error=1 cross=LAST
let settle_us = 1e6 * (within_time - 10u)
if settle_us < 0
  let settle_us = 0
end
echo "ramp_settle_us = $&settle_us"

meas tran released when v(xdut.xloop.xstart.reset)=1.5 fall=last
let release_settle_us = 1e6 * (within_time - released)
if release_settle_us < 0
  let release_settle_us = 0
end
echo "release_settle_us = $&release_settle_us"

meas tran supply_final find v(vdd) at=60u
let ready_low = 0.1 * supply_final
let ready_high = 0.9 * supply_final
let ready_half = 0.5 * supply_final
meas tran ready_at when v(ready)=$&ready_half rise=last
meas tran ready_from when v(ready)=$&ready_low rise=last
meas tran ready_to when v(ready)=$&ready_high rise=last
let ready_delay_us = 1e6 * (ready_at - 10u)
let ready_edge_ns = 1e9 * (ready_to - ready_from)
echo "ready_delay_us = $&ready_delay_us"
echo "ready_edge_ns = $&ready_edge_ns"
let ready_error = error * (v(ready) gt ready_half)
meas tran ready_error_pct max ready_error

.endc
.end
