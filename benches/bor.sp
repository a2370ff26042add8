bor: brown-out thresholds, hysteresis, stretch and current of the start-up block
* =============================================================================
* bor.sp  Brown-out reset on a slow triangular supply
* =============================================================================
.include ../spice/vref_startup.spice
.include vr0.inc
.option method=gear reltol=1e-4 klu trtol=1

* -----------------------------------------------------------------------------
* Start-up block and its neighbours
* -----------------------------------------------------------------------------
* The supply rises from 0 V to 3.6 V in 2 ms and falls back in 2 ms. The
* comparator decides within about 12 us near its threshold, so a faster
* triangle adds its slope times that delay to each threshold.
* VREF, M6's gate and the limiter's hold node see their own loads: the
* output capacitor with the divider, Cd with the first stage's mirror
* (an idle PMOS diode), and the hold node with its limiter's pull-down.
vsupply supply 0 pwl(0 0 2m 3.6 4m 0)
rsupply supply vdd 10
vblock  vdd    vddblock 0
xstart  vddblock 0 vref d1 hold ready vref_startup

cload   vref  0   10p
rdiv    vref  0   270k
cd1     d1    vdd 4p
xmload  d1    d1  vdd vdd sg13_hv_pmos w=32u l=8u ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u
chold   hold  0   50f
xmhold  hold  0   0   0   sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
cready  ready 0   50f

* -----------------------------------------------------------------------------
* Regulation
* -----------------------------------------------------------------------------
* A second block at the corner's supply with VREF at VR0 gives the current in
* regulation, from an operating point; it is unpowered during the triangle,
* where it stopped one in seven fast_hot samples with a time step too small. Its pull-up predates the monitor, so the pull-up's current is
* taken from the voltage across it and the resistance of this replica of
* 28 segments of 100 um, and what the monitor and READY add is the rest.
vheld   vddheld 0 {vdd * held}
vheldb  vddheld vddheldb 0
vvref   vrefheld 0 {vr0}
xheld   vddheldb 0 vrefheld d1held 0 readyheld vref_startup
xmheld  d1held d1held vddheld vddheld sg13_hv_pmos w=32u l=8u ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u
cheld   readyheld 0 50f

* Its logic starts from the regulated state, because an operating point from
* zero stopped at one slow_cold sample
.nodeset v(xheld.cmp)={vdd * held} v(xheld.low)=0 v(xheld.ok)={vdd * held} v(xheld.tm)={vdd * held}
.nodeset v(xheld.done)={vdd * held} v(xheld.reset)=0 v(xheld.resetb)={vdd * held} v(xheld.settle)={vdd * held}

vreplica replica 0 1
xrep1  replica rep1  0 rhigh w=0.5u l=1400u
xrep2  rep1    0     0 rhigh w=0.5u l=1400u

.save v(vdd) v(xstart.ok) v(xstart.reset) v(vddheld) v(xheld.enable) i(vheldb) i(vreplica) v(readyheld)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* Thresholds are the supply where the comparator's output crosses half the
* supply; the stretch runs from the rising trip to the reset's release.
.param held = 1
.control
op
let block_ua = 1e6 * i(vheldb)
let supply_v = v(vddheld)
let enable_v = v(xheld.enable)
let held_ready_v = v(readyheld)
let replica_a = i(vreplica)
let pullup_ua = 1e6 * (supply_v - enable_v) * (-replica_a)
let bor_added_ua = block_ua - pullup_ua
echo "block_ua = $&block_ua"
echo "bor_added_ua = $&bor_added_ua"
echo "held_ready_v = $&held_ready_v"
alterparam held = 0
reset
tran 5u 4m 0 10u
meas tran rise_at when v(xstart.ok)=1.1 rise=1
meas tran fall_at when v(xstart.ok)=1.1 fall=last
meas tran bor_rise_v find v(vdd) at=rise_at
meas tran bor_fall_v find v(vdd) at=fall_at
let bor_hysteresis_mv = 1000 * (bor_rise_v - bor_fall_v)
echo "bor_hysteresis_mv = $&bor_hysteresis_mv"

meas tran released when v(xstart.reset)=1.1 fall=1
let bor_stretch_us = 1e6 * (released - rise_at)
echo "bor_stretch_us = $&bor_stretch_us"

.endc
.end
