bias_tb
* =============================================================================
* bias_tb.sp  Bias block with a stand-in Q3 replica
* =============================================================================
.option method=gear reltol=1e-4 klu
.include ../../spice/vref_bias.spice

* -----------------------------------------------------------------------------
* Supply and core voltages
* -----------------------------------------------------------------------------
vsupply vsrc   0        {vdd}
rsupply vsrc   vdd      10
vsense  vdd    vdd_bias 0
vground vss    0        0

vvb    vb_src   0 1.05
rvb    vb_src   vb 1k
vvref  vref_src 0 1.09
rvref  vref_src vref 100

* -----------------------------------------------------------------------------
* Stand-in Q3 with its cascode
* -----------------------------------------------------------------------------
xq3a c3 vb e3 vss npn13G2 Nx=1
xq3b c3 vb e3 vss npn13G2 Nx=1
xq3c c3 vb e3 vss npn13G2 Nx=1
xq3d c3 vb e3 vss npn13G2 Nx=1
xq3e c3 vb e3 vss npn13G2 Nx=1
xq3f c3 vb e3 vss npn13G2 Nx=1
xq3g c3 vb e3 vss npn13G2 Nx=1
xq3h c3 vb e3 vss npn13G2 Nx=1
* Q3 and R5 as drawn in the core, R5 a chain of 16 segments
xr5_0  e3    r5_1  vss rppd w=1u l=65.37u
xr5_1  r5_1  r5_2  vss rppd w=1u l=65.37u
xr5_2  r5_2  r5_3  vss rppd w=1u l=65.37u
xr5_3  r5_3  r5_4  vss rppd w=1u l=65.37u
xr5_4  r5_4  r5_5  vss rppd w=1u l=65.37u
xr5_5  r5_5  r5_6  vss rppd w=1u l=65.37u
xr5_6  r5_6  r5_7  vss rppd w=1u l=65.37u
xr5_7  r5_7  r5_8  vss rppd w=1u l=65.37u
xr5_8  r5_8  r5_9  vss rppd w=1u l=65.37u
xr5_9  r5_9  r5_10 vss rppd w=1u l=65.37u
xr5_10 r5_10 r5_11 vss rppd w=1u l=65.37u
xr5_11 r5_11 r5_12 vss rppd w=1u l=65.37u
xr5_12 r5_12 r5_13 vss rppd w=1u l=65.37u
xr5_13 r5_13 r5_14 vss rppd w=1u l=65.37u
xr5_14 r5_14 r5_15 vss rppd w=1u l=65.37u
xr5_15 r5_15 vss   vss rppd w=1u l=65.37u
vq3  c3m c3 0
xmc3 q3c vcas c3m vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* -----------------------------------------------------------------------------
* Block under test and nbias probe
* -----------------------------------------------------------------------------
xbias vdd_bias vss vref vcas q3c nbias vref_bias

vprobe vdd probe 0
xmprobe probe nbias vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* -----------------------------------------------------------------------------
* Operating points at three temperatures
* -----------------------------------------------------------------------------
.control
option temp=-40
op
let inbias = 1e6*i(vprobe)
let idd    = 1e6*i(vsense)
let vcasv  = v(vcas)
let vgsr   = v(vcas)-v(vref)
let iq3    = 1e6*i(vq3)
echo "inbias_ua_m40 = $&inbias"
echo "vcas_v_m40 = $&vcasv"
echo "vcas_vref_v_m40 = $&vgsr"
echo "idd_ua_m40 = $&idd"
echo "iq3_ua_m40 = $&iq3"

option temp=27
op
let inbias = 1e6*i(vprobe)
let idd    = 1e6*i(vsense)
let vcasv  = v(vcas)
let vgsr   = v(vcas)-v(vref)
let iq3    = 1e6*i(vq3)
echo "inbias_ua_27 = $&inbias"
echo "vcas_v_27 = $&vcasv"
echo "vcas_vref_v_27 = $&vgsr"
echo "idd_ua_27 = $&idd"
echo "iq3_ua_27 = $&iq3"

option temp=125
op
let inbias = 1e6*i(vprobe)
let idd    = 1e6*i(vsense)
let vcasv  = v(vcas)
let vgsr   = v(vcas)-v(vref)
let iq3    = 1e6*i(vq3)
echo "inbias_ua_125 = $&inbias"
echo "vcas_v_125 = $&vcasv"
echo "vcas_vref_v_125 = $&vgsr"
echo "idd_ua_125 = $&idd"
echo "iq3_ua_125 = $&iq3"
.endc
.end
