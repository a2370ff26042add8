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
* Ideal op-amp, gain 1e5, its output bounded to 0 to 1.5 V so that Newton
* cannot run VREF away to megavolts through the resistor chains
bamp vref 0 v = 0.75 + 0.75*tanh(1e5*(v(g1) - v(c2x))/0.75)
vc2 c2x xcore.c2 0
ecas vcasi 0 vref 0 1
vcasoff vcas vcasi 1.0
vq3 q3c vdd 0
bcurv 0 e i = 1.018*8.617333e-5*(temper+273.15)*ln((temper+273.15)/300.15)/rcurv

* 1 GOhm gives VREF a diagonal entry, which KLU needs for its nodeset (1 nA)
rtie vref 0 1g
.nodeset v(vref)=1.06 v(vb)=1.03 v(e)=0.4
.control
* The ideal op-amp's sweep from -40 C stepped into a false solution, so the
* sweeps start at 25 C from the operating point and run outward.
op
let vr27 = v(vref)
let vb27 = v(vb)
let e27 = v(e)
print vr27 vb27 e27
set vr27 = "$&vr27"
dc temp 25 125 5
wrdata core_hot.txt v(vref) v(vb) v(e)
meas dc hot_max max v(vref)
meas dc hot_min min v(vref)
set hot_max = "$&hot_max"
set hot_min = "$&hot_min"
dc temp 25 -40 -5
wrdata core_cold.txt v(vref) v(vb) v(e)
meas dc cold_max max v(vref)
meas dc cold_min min v(vref)
compose highs values $hot_max $&cold_max
compose lows values $hot_min $&cold_min
let vrmax = vecmax(highs)
let vrmin = vecmin(lows)
let tc = (vrmax - vrmin)/$vr27/165*1e6
print vrmax vrmin tc
.endc
