opamp_tb
* =============================================================================
* opamp_tb.sp  Op-amp loop against a stand-in core
* =============================================================================
.option method=gear reltol=1e-4 klu
.include ../../spice/vref_opamp.spice

.param ibscale=1 vdrop=0.8 vset=1.09 kcore=1.6

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
vsupply vsrc    0       {vdd}
rsupply vsrc    vdd     10
vsense  vdd     vdd_amp 0
vground vss     0       0

bref  vdd nbias i='ibscale*1u*(temper+273.15)/300.15'
xnref nbias nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* q3c as the bias block's PMOS diode sets it, for the compensation and limiter
bq3c  q3c vss i='ibscale*1.5u*(temper+273.15)/300.15'
xpq3c q3c q3c vdd_amp vdd_amp sg13_hv_pmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* -----------------------------------------------------------------------------
* Op-amp under test
* -----------------------------------------------------------------------------
xpair g1      g2  tail d1 d2 vss vref_pair
xamp  vdd_amp vss tail d1 d2 out nbias q3c vref_opamp

* -----------------------------------------------------------------------------
* Output load
* -----------------------------------------------------------------------------
cload    out 0   10p
rdivider out 0   270k
ireplica vdd out 1.5u

* -----------------------------------------------------------------------------
* Loop break
* -----------------------------------------------------------------------------
* The stand-in core reads fb through an ideal source, so a series voltage
* injection gives the exact loop gain while the loop stays closed at DC.
vinject fb out dc 0 ac 1

* -----------------------------------------------------------------------------
* Stand-in core
* -----------------------------------------------------------------------------
* the load drop is PTAT, so the common mode is highest when cold
bcm cm 0 v='v(vdd)-vdrop*(temper+273.15)/300.15'
rg1 cm g1 66.7k

* far pole near 10 MHz
bfar  far   0 v='v(cm)+kcore*(v(fb)-vset)'
rfar  far   farf 10k
cfar  farf  0    1.6p
ecopy g2src 0    farf 0 1

* g2 pole near 3 MHz, wiring here plus about 0.33 pF of pair gate
rg2 g2src g2 133k
cg2 g2    0  0.1p

* -----------------------------------------------------------------------------
* Analyses
* -----------------------------------------------------------------------------
.control
op
let vout   = v(out)
let offset = 1000*(v(g1)-v(g2))
let idd    = 1e6*i(vsense)
echo "out_v = $&vout"
echo "offset_mv = $&offset"
echo "idd_ua = $&idd"

ac dec 40 0.1 1e9
let lg    = -v(out)/v(fb)
let lgdb  = db(lg)
let lgph  = 180/pi*cph(lg)
let ol    = v(out)/(v(g1)-v(g2))
let a0    = db(ol[1])
let g2db  = db(v(g2)/v(g2src))
meas ac lg0_db  find lgdb at=0.1
meas ac lg1k_db find lgdb at=1e3
meas ac fu_hz   when lgdb=0
meas ac phu     find lgph when lgdb=0
meas ac fg2_hz  when g2db=-3
let pm = 180+phu
echo "opamp_dc_gain_db = $&a0"
echo "loop_dc_gain_db = $&lg0_db"
echo "loop_gain_1k_db = $&lg1k_db"
echo "loop_ugf_hz = $&fu_hz"
echo "pm_deg = $&pm"
echo "g2_pole_hz = $&fg2_hz"
.endc
.end
