* =============================================================================
* vref_opamp.spice  Two-stage Miller op-amp of the core loop
* =============================================================================

* -----------------------------------------------------------------------------
* Input pair, placed inside the core
* -----------------------------------------------------------------------------
.subckt vref_pair g1 g2 tail d1 d2 vss
* ABBA quad, 200 um^2 per side for about 0.7 mV offset sigma, weak inversion
xm1a d1 g1 tail vss sg13_hv_nmos w=20u l=5u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xm2a d2 g2 tail vss sg13_hv_nmos w=20u l=5u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xm2b d2 g2 tail vss sg13_hv_nmos w=20u l=5u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xm1b d1 g1 tail vss sg13_hv_nmos w=20u l=5u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
.ends vref_pair

* -----------------------------------------------------------------------------
* Tail, load mirror, second stage and compensation
* -----------------------------------------------------------------------------
.subckt vref_opamp vdd vss tail d1 d2 out nbias q3c hold

* tail, 2.5 uA from nbias
xm5   tail  nbias vss  vss  sg13_hv_nmos w=2.5u l=4u  ng=1 as=0.95p ad=0.95p ps=5.76u  pd=5.76u

* load mirror, long and wide for offset and flicker noise. At 16/4 it gave
* 62 % of VREF's noise power at 10 Hz (typ); 32/8 keeps VSG and quarters it.
xm3   d1    d2    vdd  vdd  sg13_hv_pmos w=32u  l=8u  ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u
xm4   d2    d2    vdd  vdd  sg13_hv_pmos w=32u  l=8u  ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u

* second stage, short for gm against the 10 pF load
xm6   out   d1    s6   vdd  sg13_hv_pmos w=80u  l=2u  ng=1 as=30.4p ad=30.4p ps=160.76u pd=160.76u
* M6's current limit, 32 copies of Q3's 1.5 uA (48 uA at 27 C), in triode at
* M6's 4 to 5 uA. On a supply that returns from a dip in 1 us the core's
* error lags the edge, and M6 alone drove VREF 6 % above final (fast_hot).
* At 64/8 (24 uA) the limit starved M6 while the bias came up on a 1 ms ramp
* at ff, 3.6 V and -40 C, and VREF peaked 16.8 % above final; at 128/8 its
* gate load on q3c slowed the start-up at slow_cold past 1 % after 20 us.
xmlim s6    q3c   vdd  vdd  sg13_hv_pmos w=96u  l=6u  ng=1 as=36.48p ad=36.48p ps=192.76u pd=192.76u
* 2 uA sink; the divider draws the rest of M6's current. 4 uA put fast_hot
* over the supply-current limit once the compensation branches were added.
xm7   out   nbias vss  vss  sg13_hv_nmos w=2u   l=4u  ng=1 as=0.76p ad=0.76p ps=4.76u  pd=4.76u

* -----------------------------------------------------------------------------
* Current-buffer compensation
* -----------------------------------------------------------------------------
* Cc returns to d1 through a common gate whose source s1 is held from ground.
* Every node of the first stage follows VDD, because the core's loads hang
* from it, so a capacitor to any of them couples the supply into VREF. The
* branch on d2 matches the one on d1, so the mirror stays balanced.
xmcg1 d1    vcg   s1   vss  sg13_hv_nmos w=8u   l=1u  ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xmcg2 d2    vcg   s2   vss  sg13_hv_nmos w=8u   l=1u  ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
* 3 uA a side, long for matching; the current sets the inner loop's pole at s1
xms1a s1    nbias vss  vss  sg13_hv_nmos w=4u   l=16u ng=1 as=1.52p ad=1.52p ps=8.76u  pd=8.76u
xms1b s1    nbias vss  vss  sg13_hv_nmos w=4u   l=16u ng=1 as=1.52p ad=1.52p ps=8.76u  pd=8.76u
xms1c s1    nbias vss  vss  sg13_hv_nmos w=4u   l=16u ng=1 as=1.52p ad=1.52p ps=8.76u  pd=8.76u
xms2a s2    nbias vss  vss  sg13_hv_nmos w=4u   l=16u ng=1 as=1.52p ad=1.52p ps=8.76u  pd=8.76u
xms2b s2    nbias vss  vss  sg13_hv_nmos w=4u   l=16u ng=1 as=1.52p ad=1.52p ps=8.76u  pd=8.76u
xms2c s2    nbias vss  vss  sg13_hv_nmos w=4u   l=16u ng=1 as=1.52p ad=1.52p ps=8.76u  pd=8.76u
* gate bias, two diodes above ground, so s1 sits 0.65 to 0.9 V up
xmpb  vcg   q3c   vdd  vdd  sg13_hv_pmos w=1u   l=16u ng=1 as=0.38p ad=0.38p ps=2.76u  pd=2.76u
xmdb1 vcg   vcg   mid  vss  sg13_hv_nmos w=1u   l=4u  ng=1 as=0.38p ad=0.38p ps=2.76u  pd=2.76u
xmdb2 mid   mid   vss  vss  sg13_hv_nmos w=1u   l=4u  ng=1 as=0.38p ad=0.38p ps=2.76u  pd=2.76u
* vcg clamp, at most one threshold above VREF. After a supply dip vcg sits at
* the low supply while VREF is still up, and on the return the bias mirror's burst
* lifts vcg, and so s1, ahead of VREF; Cc then takes its charge from d1 and M6
* drives VREF up to 60 % above final. Off in regulation (0.5 V of VGS at typ).
xmvc  vcg   vcg   out  vss  sg13_hv_nmos w=2u   l=2u  ng=1 as=0.76p ad=0.76p ps=4.76u  pd=4.76u
* 18 pF for a loop crossing near 500 kHz, bottom plate on VREF. The drawn
* core's wiring took 12 pF from 61 to 47 degrees at typ; 18 pF gives 69.
xcc   s1    out   cap_cmim w=110u l=110u
* 4 pF damps the inner loop through M6, Cc and the common gate, which
* otherwise crosses 0 dB again near 2.5 MHz. Bottom plate on VDD.
xcd   d1    vdd   cap_cmim w=52u l=52u

* -----------------------------------------------------------------------------
* Headroom limiter
* -----------------------------------------------------------------------------
* Below about 2.2 V of VDD the npn collectors saturate, the core gives the
* pair no differential signal and M6 would drive VREF far above its final
* value. The tail collapses then (0.2 V, against 1.08 V or more in
* regulation), so hold rises, d2 is pulled down and M3 turns M6 off.
xmlp  hold  q3c   vdd  vdd  sg13_hv_pmos w=1u   l=16u ng=1 as=0.38p ad=0.38p ps=2.76u  pd=2.76u
* The sense is small, so the limiter lets go only once the tail is well back
* up. At 20/1 it let go early on a supply returning from a dip in 1 us, and
* VREF rose 6.9 % above final (slow_cold); at 2/1 the ramps stay under 2.5 %.
xmls  hold  tail  hos  vss  sg13_hv_nmos w=2u   l=1u  ng=1 as=0.76p ad=0.76p ps=4.76u  pd=4.76u
* The limiter also holds M6 off until VREF is above about 0.6 V (typ), below
* the start-up release at every corner. After a dip to under 1 V the tail is
* back up before the core conducts, so the tail alone released M6 early.
xmlo  hos   out   vss  vss  sg13_hv_nmos w=4u   l=1u  ng=1 as=1.52p ad=1.52p ps=8.76u  pd=8.76u
xmla  d2    hold  vss  vss  sg13_hv_nmos w=1u   l=8u  ng=1 as=0.38p ad=0.38p ps=2.76u  pd=2.76u

.ends vref_opamp
