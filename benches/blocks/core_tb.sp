* vref_core testbench with an ideal op-amp and an ideal curvature current
* =============================================================================
* core_tb.sp  Brokaw core with an ideal op-amp
* =============================================================================
.include ../../spice/vref_npn_array.spice
.include ../../spice/vref_core.spice
.option method=gear reltol=1e-4 klu
.param rcurv=19k

* stand-ins for the other blocks
.subckt vref_pair g1 g2 tail d1 d2 vss
rt tail vss 1g
r1 d1 vss 1g
r2 d2 vss 1g
.ends vref_pair

vdd vdd 0 {vdd}
xcore vdd 0 vref vb e vcas t0 c1 g1 tail d1 d2 vt q3c vref_core
rlad1 t0 g1 2929.5
rlad2 g1 c1 2929.5
eamp vref 0 g1 c2x 1e5
vc2 c2x xcore.c2 0
ecas vcasi 0 vref 0 1
vcasoff vcas vcasi 1.0
vq3 q3c vdd 0
bcurv 0 e i = 1.018*8.617333e-5*(temper+273.15)*ln((temper+273.15)/300.15)/rcurv

.nodeset v(vref)=1.06 v(vb)=1.03 v(e)=0.4
.dc temp -40 125 5
.control
run
wrdata core.txt v(vref) v(vb) v(e)
let vmax = maximum(v(vref))
meas dc vr27 find v(vref) at=27
meas dc vb27 find v(vb) at=27
meas dc e27 find v(e) at=27
meas dc vrmax max v(vref)
meas dc vrmin min v(vref)
let tc = (vrmax-vrmin)/vr27/165*1e6
print tc
.endc
