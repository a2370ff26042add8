startup_offset: start-up with 4 sigma of op-amp input offset
* =============================================================================
* startup_offset.sp  Start-up with the op-amp input offset at 4 sigma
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
* Hold of VREF, opened at release
* -----------------------------------------------------------------------------
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
vholdlow holdlow 0 pwl(0 {hold_low} {release} {hold_low} {release + 0.1u} 0)
slow vref 0 holdlow 0 hold

.save v(vref) v(xdut.xloop.g1) v(xdut.xloop.xcore.c2)

* -----------------------------------------------------------------------------
* Offset cases and figures
* -----------------------------------------------------------------------------
* The offset is a threshold shift of M3, the load mirror's d1 side, which
* moves the input-referred offset by -1.195 mV per mV at slow_cold. 4.35 mV
* there is 5.2 mV at the inputs, 4 x 1.29 mV, the input offset sigma of the
* op-amp with its compensation branches. M3 is used because the drawn core
* renumbers the input pair's devices. The drawn op-amp splits M3 into two
* halves of its ABBA row, X23 and X32 of the extracted netlist (drain d1,
* gate d2, 16 by 8 um), and both are shifted; the run checks their size
* first, so a renumbered extraction stops it. reset clears every alter, so the shift
* is applied again after each reset. The shift seen at the inputs is the
* change of g1 - c2 against the run without offset, where the loop holds the
* pair balanced. The 1 ms ramps once needed a 0.2 us step limit, because the
* loop took over abruptly near VDD = 1.8 V; with trtol=1 and the reset the
* step is ngspice's own.
* The step limit is 0.2 us, one print step. Against 0.1 us it moved the
* restart's error by under 0.001 % and the level by under 0.1 mV (scratch
* run at slow_cold, against the CI run of commit a1a0ecb).
.control

* The two halves of M3
let m3_width = @n.xdut.xloop.xamp.x23.nsg13_hv_pmos[w] + @n.xdut.xloop.xamp.x32.nsg13_hv_pmos[w]
let m3_length = @n.xdut.xloop.xamp.x23.nsg13_hv_pmos[l]
if abs(m3_width - 32u) > 1n
  echo "Error: the extracted op-amp's devices X23 and X32 are not the halves of M3"
  quit 1
end
if abs(m3_length - 8u) > 1n
  echo "Error: the extracted op-amp's devices X23 and X32 are not the halves of M3"
  quit 1
end

* No offset
tran 0.2u 200u 0 0.2u
let balance = v(xdut.xloop.g1) - v(xdut.xloop.xcore.c2)
meas tran balance_v find balance at=200u
set balance_none = "$&balance_v"
set lowest = 10
set worst = 0

* Positive offset, settled reference from a 10 us ramp
alterparam ramp = 10u
alterparam hold_low = 0
reset
alter @n.xdut.xloop.xamp.x23.nsg13_hv_pmos[delvto] = -4.35m
alter @n.xdut.xloop.xamp.x32.nsg13_hv_pmos[delvto] = -4.35m
tran 0.2u 200u 0 0.2u
set reference = $curplot
meas tran plus_settled_v avg v(vref) from=190u to=200u
let balance = v(xdut.xloop.g1) - v(xdut.xloop.xcore.c2)
meas tran plus_balance_v find balance at=200u
let offset_plus_mv = 1e3 * (plus_balance_v - $balance_none)
echo "offset_plus_mv = $&offset_plus_mv"

* Positive offset, VREF held low
alterparam hold_low = 1
reset
alter @n.xdut.xloop.xamp.x23.nsg13_hv_pmos[delvto] = -4.35m
alter @n.xdut.xloop.xamp.x32.nsg13_hv_pmos[delvto] = -4.35m
tran 0.2u 150u 0 0.2u
meas tran plus_low_final_v find v(vref) at=150u
meas tran plus_low_bottom_v min v(vref) from=140u to=150u
let deviation = 100 * abs(v(vref) / {$reference}.plus_settled_v - 1)
meas tran plus_low_peak_pct max deviation from=140u to=150u
let final_error = 100 * abs(plus_low_final_v / {$reference}.plus_settled_v - 1)
compose errors values $worst $&plus_low_peak_pct $&final_error
let worst_now = vecmax(errors)
set worst = "$&worst_now"
compose bottoms values $lowest $&plus_low_bottom_v
let lowest_now = vecmin(bottoms)
set lowest = "$&lowest_now"

* Positive offset, 1 ms ramp
alterparam hold_low = 0
alterparam ramp = 1m
reset
alter @n.xdut.xloop.xamp.x23.nsg13_hv_pmos[delvto] = -4.35m
alter @n.xdut.xloop.xamp.x32.nsg13_hv_pmos[delvto] = -4.35m
tran 1u 1.1m
meas tran plus_ramp_final_v find v(vref) at=1.1m
meas tran plus_ramp_bottom_v min v(vref) from=1.09m to=1.1m
let deviation = 100 * abs(v(vref) / {$reference}.plus_settled_v - 1)
meas tran plus_ramp_peak_pct max deviation from=1.09m to=1.1m
let final_error = 100 * abs(plus_ramp_final_v / {$reference}.plus_settled_v - 1)
compose errors values $worst $&plus_ramp_peak_pct $&final_error
let worst_now = vecmax(errors)
set worst = "$&worst_now"
compose bottoms values $lowest $&plus_ramp_bottom_v
let lowest_now = vecmin(bottoms)
set lowest = "$&lowest_now"

* Negative offset, settled reference from a 10 us ramp
alterparam ramp = 10u
alterparam hold_low = 0
reset
alter @n.xdut.xloop.xamp.x23.nsg13_hv_pmos[delvto] = 4.35m
alter @n.xdut.xloop.xamp.x32.nsg13_hv_pmos[delvto] = 4.35m
tran 0.2u 200u 0 0.2u
set reference = $curplot
meas tran minus_settled_v avg v(vref) from=190u to=200u
let balance = v(xdut.xloop.g1) - v(xdut.xloop.xcore.c2)
meas tran minus_balance_v find balance at=200u
let offset_minus_mv = 1e3 * (minus_balance_v - $balance_none)
echo "offset_minus_mv = $&offset_minus_mv"

* Negative offset, VREF held low
alterparam hold_low = 1
reset
alter @n.xdut.xloop.xamp.x23.nsg13_hv_pmos[delvto] = 4.35m
alter @n.xdut.xloop.xamp.x32.nsg13_hv_pmos[delvto] = 4.35m
tran 0.2u 150u 0 0.2u
meas tran minus_low_final_v find v(vref) at=150u
meas tran minus_low_bottom_v min v(vref) from=140u to=150u
let deviation = 100 * abs(v(vref) / {$reference}.minus_settled_v - 1)
meas tran minus_low_peak_pct max deviation from=140u to=150u
let final_error = 100 * abs(minus_low_final_v / {$reference}.minus_settled_v - 1)
compose errors values $worst $&minus_low_peak_pct $&final_error
let worst_now = vecmax(errors)
set worst = "$&worst_now"
compose bottoms values $lowest $&minus_low_bottom_v
let lowest_now = vecmin(bottoms)
set lowest = "$&lowest_now"

* Negative offset, 1 ms ramp
alterparam hold_low = 0
alterparam ramp = 1m
reset
alter @n.xdut.xloop.xamp.x23.nsg13_hv_pmos[delvto] = 4.35m
alter @n.xdut.xloop.xamp.x32.nsg13_hv_pmos[delvto] = 4.35m
tran 1u 1.1m
meas tran minus_ramp_final_v find v(vref) at=1.1m
meas tran minus_ramp_bottom_v min v(vref) from=1.09m to=1.1m
let deviation = 100 * abs(v(vref) / {$reference}.minus_settled_v - 1)
meas tran minus_ramp_peak_pct max deviation from=1.09m to=1.1m
let final_error = 100 * abs(minus_ramp_final_v / {$reference}.minus_settled_v - 1)
compose errors values $worst $&minus_ramp_peak_pct $&final_error
let worst_now = vecmax(errors)
set worst = "$&worst_now"
compose bottoms values $lowest $&minus_ramp_bottom_v
let lowest_now = vecmin(bottoms)
set lowest = "$&lowest_now"

echo "offset_worst_error_pct = $worst"
echo "offset_lowest_final_v = $lowest"
.endc
.end
