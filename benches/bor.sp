bor: brown-out thresholds, hysteresis and stretch of the start-up block
* =============================================================================
* bor.sp  Brown-out reset on a slow triangular supply
* =============================================================================
.include ../spice/vref_startup.spice
.option method=gear reltol=1e-4 klu trtol=1

* -----------------------------------------------------------------------------
* Start-up block and its neighbours
* -----------------------------------------------------------------------------
* The supply rises from 0 V to 3.6 V in 2 ms and falls back in 2 ms. The
* comparator decides within about 12 us near its threshold, so a faster
* triangle adds its slope times that delay to each threshold.
* VREF, M6's gate and the limiter's hold node see their own loads: the
* output capacitor with the divider, Cd with the first stage's mirror
* (idle PMOS diodes on d1 and d2), and the hold node with its limiter's
* pull-down.
vsupply supply 0 pwl(0 0 2m 3.6 4m 0)
rsupply supply vdd 10
vblock  vdd    vddblock 0
xstart  vddblock 0 vref d1 d2 hold ready vref_startup

cload   vref  0   10p
rdiv    vref  0   270k
cd1     d1    vdd 4p
xmload  d1    d1  vdd vdd sg13_hv_pmos w=32u l=8u ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u
xmload2 d2    d2  vdd vdd sg13_hv_pmos w=32u l=8u ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u
chold   hold  0   50f
xmhold  hold  0   0   0   sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
cready  ready 0   50f

.save v(vdd) v(xstart.ok) v(xstart.reset)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* Thresholds are the supply where the comparator's output crosses half the
* supply; the stretch runs from the rising trip to the reset's release.
* The step limit is 1 us: at 10 us, 4 of 40 fast_hot samples stopped with a
* time step too small at the falling trip (failure note 34).
.control
tran 1u 4m 0 1u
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
