startup_tb
* =============================================================================
* startup_tb.sp  Start-up threshold, injection and supply ramps
* =============================================================================
.include ../../spice/vref_startup.spice
.option method=gear reltol=1e-4 klu
.save i(vsweep) i(vsupplysweep) v(vrefshort) v(vreflong) v(vddshort) v(vddlong) i(vsupplyshort) v(xshort.enable)

* -----------------------------------------------------------------------------
* Stand-in for the rest of the reference
* -----------------------------------------------------------------------------
* Output load, divider and a weak op-amp sink. The core takes over above
* 0.55 V once the supply passes 2.4 V. That level sits below the lowest
* release threshold, because with a higher one the bench rests at the
* threshold, as a core that needs more than the threshold would.
.subckt rest vdd vref
cload vref 0 10p
rdiv  vref 0 270k
bsink vref 0 i = 3u * tanh(v(vref) / 0.05)
bcore 0 vref i = 50u * tanh((1.09 - v(vref)) / 0.05)
+ * 0.5 * (1 + tanh((v(vref) - 0.55) / 0.01))
+ * 0.5 * (1 + tanh((v(vdd) - 2.4) / 0.05))
.ends rest

* -----------------------------------------------------------------------------
* DC sweep of vref
* -----------------------------------------------------------------------------
vsupplysweep supplysweep 0 {vdd}
rsupplysweep supplysweep vddsweep 10
vsweep vrefsweep 0 1.09
xsweep vddsweep 0 vrefsweep vref_startup

* -----------------------------------------------------------------------------
* Supply ramps of 10 us and 1 ms
* -----------------------------------------------------------------------------
vsupplyshort supplyshort 0 pwl(0 0 10u {vdd})
rsupplyshort supplyshort vddshort 10
xshort vddshort 0 vrefshort vref_startup
xrestshort vddshort vrefshort rest

vsupplylong supplylong 0 pwl(0 0 1m {vdd})
rsupplylong supplylong vddlong 10
xlong vddlong 0 vreflong vref_startup
xrestlong vddlong vreflong rest

* -----------------------------------------------------------------------------
* Measurements
* -----------------------------------------------------------------------------
.control
dc vsweep 0 1.3 1m
let injected = i(vsweep)
let peak = vecmax(injected)

* Release is taken where the injection falls below 1 uA, well under the 6 uA
* that the divider and the op-amp sink draw from VREF near 0.7 V.
meas dc threshold_v when injected=1u fall=last
meas dc injected_0v5 find injected at=0.5
meas dc injected_0v7 find injected at=0.7
meas dc injected_1v09 find injected at=1.09
meas dc supply_1v09 find i(vsupplysweep) at=1.09
let peak_ua = 1e6 * peak
let injected_0v5_ua = 1e6 * injected_0v5
let injected_0v7_ua = 1e6 * injected_0v7
let injected_1v09_na = 1e9 * injected_1v09
let idd_released_ua = -1e6 * supply_1v09
echo "injected_peak_ua = $&peak_ua"
echo "injected_0v5_ua = $&injected_0v5_ua"
echo "injected_0v7_ua = $&injected_0v7_ua"
echo "injected_1v09_na = $&injected_1v09_na"
echo "idd_released_ua = $&idd_released_ua"

tran 10n 1.1m 0 20n
meas tran short_final_v find v(vrefshort) at=30u
meas tran short_settle when v(vrefshort)=0.99*short_final_v rise=1
meas tran short_max_v max v(vrefshort) from=25u to=30u
meas tran short_min_v min v(vrefshort) from=25u to=30u
meas tran short_idd avg i(vsupplyshort) from=25u to=30u
meas tran long_final_v find v(vreflong) at=1.1m
meas tran long_max_v max v(vreflong) from=1.05m to=1.1m
meas tran long_min_v min v(vreflong) from=1.05m to=1.1m

* crossings of 0.85 V, where one means a single clean transition
let count = length(time) - 1
let before = count - 1
let above = v(vrefshort) gt 0.85
let short_crossings = mean(abs(above[1,$&count] - above[0,$&before])) * count
let above = v(vreflong) gt 0.85
let long_crossings = mean(abs(above[1,$&count] - above[0,$&before])) * count

let short_settle_us = 1e6 * (short_settle - 10u)
let short_ripple_mv = 1e3 * (short_max_v - short_min_v)
let short_idd_ua = -1e6 * short_idd
let long_ripple_mv = 1e3 * (long_max_v - long_min_v)
echo "ramp10us_vref_final_v = $&short_final_v"
echo "ramp10us_settle_after_ramp_us = $&short_settle_us"
echo "ramp10us_vref_ripple_mv = $&short_ripple_mv"
echo "ramp10us_crossings = $&short_crossings"
echo "ramp10us_idd_released_ua = $&short_idd_ua"
echo "ramp1ms_vref_final_v = $&long_final_v"
echo "ramp1ms_vref_ripple_mv = $&long_ripple_mv"
echo "ramp1ms_crossings = $&long_crossings"
.endc
.end
