brownout_vdip: VREF after V-shaped dips just below the falling threshold
* =============================================================================
* brownout_vdip.sp  Dips to 50 mV below the falling threshold, no hold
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
* Case settings
* -----------------------------------------------------------------------------
* The first run finds the thresholds of a lone start-up block on the bor
* bench's triangle (2 ms each way) while the macro stays unpowered; the second powers the macro up
* in 10 us and dips its supply from 80 us to vlow and straight back, each
* edge of length edge.
.param macro = 0
.param vlow  = 2
.param edge  = 1u

* -----------------------------------------------------------------------------
* Lone start-up block
* -----------------------------------------------------------------------------
vlone   lone   0 pwl(0 0 2m {3.6 * (1 - macro)} 4m 0)
xlone   lone   0 lonevref lonedl loned2 0 loneready vref_startup
clonev  lonevref 0 10p
rlonev  lonevref 0 270k
* idle first-stage diodes on d1 and d2, as on the threshold bench
xloned1 lonedl lonedl lone lone sg13_hv_pmos w=32u l=8u ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u
xloned2 loned2 loned2 lone lone sg13_hv_pmos w=32u l=8u ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u
clonedl lonedl 0 4p
clonerd loneready 0 50f

* -----------------------------------------------------------------------------
* Macro, supply, trim pins and load
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 10u {vdd * macro} 80u {vdd * macro} {80u + edge} {vlow * macro} {80u + 2 * edge} {vdd * macro})
rsupply supply vdd 10
vhigh   high   0 pwl(0 0 10u {vdd * macro} 80u {vdd * macro} {80u + edge} {vlow * macro} {80u + 2 * edge} {vdd * macro})
rtrim4 high trim4 1k
rtrim3 0    trim3 1k
rtrim2 0    trim2 1k
rtrim1 0    trim1 1k
rtrim0 0    trim0 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready vref_top
cload vref 0 10p
cready ready 0 50f

.save v(lone) v(xlone.ok) v(vref) v(vdd) v(ready) v(xdut.xloop.xstart.reset)

* -----------------------------------------------------------------------------
* Cases and figures
* -----------------------------------------------------------------------------
* Each dip is judged as the grid's dips are: its peak above VREF settled
* before it, its error 20 us after the supply is back, and its error while
* READY is high from 10 us after the return on. The stretch runs from the supply's return past the rising
* threshold to the reset's last release, so a dip that left no reset shows
* a negative stretch.
.control
tran 1u 4m 0 1u
meas tran rise_at when v(xlone.ok)=1.1 rise=1
meas tran fall_at when v(xlone.ok)=1.1 fall=last
meas tran vdip_rise_v find v(lone) at=rise_at
meas tran vdip_fall_v find v(lone) at=fall_at
let dip_to = vdip_fall_v - 0.05
set rise_level = "$&vdip_rise_v"
alterparam macro = 1
alterparam vlow = $&dip_to
set peaks = ( )
set settles = ( )
set readys = ( )
set stretches = ( )

* 1 us edges
alterparam edge = 1u
reset
tran 0.1u 122u 0 0.1u
meas tran before avg v(vref) from=70u to=80u
let overshoot = 100 * (v(vref) / before - 1)
meas tran peak max overshoot from=80u to=122u
meas tran settle find overshoot at=102u
meas tran supply_top find v(vdd) at=80u
let ready_error = abs(overshoot) * (v(ready) gt 0.5 * supply_top)
meas tran ready_err max ready_error from=92u to=122u
meas tran passed when v(vdd)=$rise_level rise=last
meas tran released when v(xdut.xloop.xstart.reset)=1.5 fall=last
let stretch = 1e6 * (released - passed)
let settle_abs = abs(settle)
echo "edges of 1 us: peak $&peak %, error $&settle % 20 us after the return, $&ready_err % while READY is high, stretch $&stretch us"
set peaks = ( $peaks $&peak )
set settles = ( $settles $&settle_abs )
set readys = ( $readys $&ready_err )
set stretches = ( $stretches $&stretch )

* 10 us edges
alterparam edge = 10u
reset
tran 0.1u 140u
meas tran before avg v(vref) from=70u to=80u
let overshoot = 100 * (v(vref) / before - 1)
meas tran peak max overshoot from=80u to=140u
meas tran settle find overshoot at=120u
meas tran supply_top find v(vdd) at=80u
let ready_error = abs(overshoot) * (v(ready) gt 0.5 * supply_top)
meas tran ready_err max ready_error from=110u to=140u
meas tran passed when v(vdd)=$rise_level rise=last
meas tran released when v(xdut.xloop.xstart.reset)=1.5 fall=last
let stretch = 1e6 * (released - passed)
let settle_abs = abs(settle)
echo "edges of 10 us: peak $&peak %, error $&settle % 20 us after the return, $&ready_err % while READY is high, stretch $&stretch us"
set peaks = ( $peaks $&peak )
set settles = ( $settles $&settle_abs )
set readys = ( $readys $&ready_err )
set stretches = ( $stretches $&stretch )

compose all_peaks values $peaks
compose all_settles values $settles
compose all_readys values $readys
compose all_stretches values $stretches
let peak_worst = vecmax(all_peaks)
let settle_worst = vecmax(all_settles)
let ready_worst = vecmax(all_readys)
let stretch_least = vecmin(all_stretches)
echo "peak_pct = $&peak_worst"
echo "settle_pct = $&settle_worst"
echo "ready_error_pct = $&ready_worst"
echo "stretch_us = $&stretch_least"
.endc
.end
