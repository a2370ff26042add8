bor_current: supply current of the start-up block in regulation
* =============================================================================
* bor_current.sp  What the monitor and READY add to the start-up block's supply
* =============================================================================
.include ../spice/vref_startup.spice
.include vr0.inc
.option method=gear reltol=1e-4 klu trtol=1

* -----------------------------------------------------------------------------
* Regulation
* -----------------------------------------------------------------------------
* The block at the corner's supply with VREF at VR0 gives the current in
* regulation, from an operating point. The threshold bench (bor) once held
* this block too, unpowered during its triangle, and its npn13G2 then stopped
* the triangle with a time step too small (failure note 34). Its pull-up
* predates the monitor, so the pull-up's current is taken from the voltage
* across it and the resistance of this replica of 28 segments of 100 um, and
* what the monitor and READY add is the rest.
vheld   vddheld 0 {vdd}
vheldb  vddheld vddheldb 0
vvref   vrefheld 0 {vr0}
xheld   vddheldb 0 vrefheld d1held d2held 0 readyheld vref_startup

* First stage in regulation: M3 and M4 as diodes with the pair's half tail
* on d1, and on d2 the largest current that M4 carries in the loop over the
* corners (7.1 uA), so that the M6 sense sees d1 above d2 and its reference
* takes no less than it does in the loop
xmheld  d1held d1held vddheld vddheld sg13_hv_pmos w=32u l=8u ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u
ihalf1  d1held 0 1.25u
xmheld2 d2held d2held vddheld vddheld sg13_hv_pmos w=32u l=8u ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u
ihalf2  d2held 0 7.1u
cheld   readyheld 0 50f

* Its logic starts from the regulated state, because an operating point from
* zero stopped at one slow_cold sample
.nodeset v(xheld.cmp)={vdd} v(xheld.low)=0 v(xheld.ok)={vdd} v(xheld.tm)={vdd}
.nodeset v(xheld.done)={vdd} v(xheld.reset)=0 v(xheld.resetb)={vdd} v(xheld.settle)={vdd}

vreplica replica 0 1
xrep1  replica rep1  0 rhigh w=0.5u l=1400u
xrep2  rep1    0     0 rhigh w=0.5u l=1400u

.save v(vddheld) v(xheld.enable) i(vheldb) i(vreplica) v(readyheld)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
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
.endc
.end
