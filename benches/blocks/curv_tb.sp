curv_tb: curvature-correction branch with a stand-in core
* =============================================================================
* curv_tb.sp  Testbench of the curvature-correction branch
* =============================================================================

.include ../../spice/vref_curv.spice
.option method=gear reltol=1e-4 klu

* -----------------------------------------------------------------------------
* Supply and fixed pins
* -----------------------------------------------------------------------------
Vsup   vsup  0    {vdd}
Rsup   vsup  vdd  10
Vvb    vb    0    1.05
Vvref  vrefs 0    1.09
Rvref  vrefs vref 1k
Vvcas  vcass 0    2.09
Rvcas  vcass vcas 10k
* vt is a divider tap, so it is driven through its Thevenin resistance
Vvt    vts   0    0.25
Rvt    vts   vt   50k

* -----------------------------------------------------------------------------
* nbias from a PTAT current into the reference diode
* -----------------------------------------------------------------------------
Bnb    0     nbias I = 1u * (temper + 273.15) / 300.15
XMN    nbias nbias 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* -----------------------------------------------------------------------------
* Stand-in core
* -----------------------------------------------------------------------------
* Q1 takes I1 = (T/T0) x 1 V over an rppd copy of R4, which is exactly four
* times Iconst x T/T0. Its collector-base voltage is zero, close to the core's
* 40 mV, and e is then VB - VBE1.
Bp     ptat  0    V = (temper + 273.15) / 300.15
XRPA   ptat  pa   0 rppd w=2u l=160.6u
XRPB   pa    pb   0 rppd w=2u l=160.6u
XRPC   pb    pc   0 rppd w=2u l=160.6u
XRPD   pc    psns 0 rppd w=2u l=160.6u
Vpsns  psns  0    0
Fq1    0     q1   Vpsns 1
Eq1    q1b   0    q1 0 1
XQ1_1  q1    q1b  0 0 npn13G2 Nx=1
XQ1_2  q1    q1b  0 0 npn13G2 Nx=1
XQ1_3  q1    q1b  0 0 npn13G2 Nx=1
XQ1_4  q1    q1b  0 0 npn13G2 Nx=1
XQ1_5  q1    q1b  0 0 npn13G2 Nx=1
XQ1_6  q1    q1b  0 0 npn13G2 Nx=1
XQ1_7  q1    q1b  0 0 npn13G2 Nx=1
XQ1_8  q1    q1b  0 0 npn13G2 Nx=1
XQ1_9  q1    q1b  0 0 npn13G2 Nx=1
XQ1_10 q1    q1b  0 0 npn13G2 Nx=1
XQ1_11 q1    q1b  0 0 npn13G2 Nx=1
XQ1_12 q1    q1b  0 0 npn13G2 Nx=1
XQ1_13 q1    q1b  0 0 npn13G2 Nx=1
XQ1_14 q1    q1b  0 0 npn13G2 Nx=1
XQ1_15 q1    q1b  0 0 npn13G2 Nx=1
XQ1_16 q1    q1b  0 0 npn13G2 Nx=1
XQ1_17 q1    q1b  0 0 npn13G2 Nx=1
XQ1_18 q1    q1b  0 0 npn13G2 Nx=1
XQ1_19 q1    q1b  0 0 npn13G2 Nx=1
XQ1_20 q1    q1b  0 0 npn13G2 Nx=1
XQ1_21 q1    q1b  0 0 npn13G2 Nx=1
XQ1_22 q1    q1b  0 0 npn13G2 Nx=1
XQ1_23 q1    q1b  0 0 npn13G2 Nx=1
XQ1_24 q1    q1b  0 0 npn13G2 Nx=1
XQ1_25 q1    q1b  0 0 npn13G2 Nx=1
XQ1_26 q1    q1b  0 0 npn13G2 Nx=1
XQ1_27 q1    q1b  0 0 npn13G2 Nx=1
XQ1_28 q1    q1b  0 0 npn13G2 Nx=1
XQ1_29 q1    q1b  0 0 npn13G2 Nx=1
XQ1_30 q1    q1b  0 0 npn13G2 Nx=1
XQ1_31 q1    q1b  0 0 npn13G2 Nx=1
XQ1_32 q1    q1b  0 0 npn13G2 Nx=1
XQ1_33 q1    q1b  0 0 npn13G2 Nx=1
XQ1_34 q1    q1b  0 0 npn13G2 Nx=1
XQ1_35 q1    q1b  0 0 npn13G2 Nx=1
XQ1_36 q1    q1b  0 0 npn13G2 Nx=1
XQ1_37 q1    q1b  0 0 npn13G2 Nx=1
XQ1_38 q1    q1b  0 0 npn13G2 Nx=1
XQ1_39 q1    q1b  0 0 npn13G2 Nx=1
XQ1_40 q1    q1b  0 0 npn13G2 Nx=1
XQ1_41 q1    q1b  0 0 npn13G2 Nx=1
XQ1_42 q1    q1b  0 0 npn13G2 Nx=1
XQ1_43 q1    q1b  0 0 npn13G2 Nx=1
XQ1_44 q1    q1b  0 0 npn13G2 Nx=1
XQ1_45 q1    q1b  0 0 npn13G2 Nx=1
XQ1_46 q1    q1b  0 0 npn13G2 Nx=1
XQ1_47 q1    q1b  0 0 npn13G2 Nx=1
XQ1_48 q1    q1b  0 0 npn13G2 Nx=1
XQ1_49 q1    q1b  0 0 npn13G2 Nx=1
XQ1_50 q1    q1b  0 0 npn13G2 Nx=1
XQ1_51 q1    q1b  0 0 npn13G2 Nx=1
XQ1_52 q1    q1b  0 0 npn13G2 Nx=1
XQ1_53 q1    q1b  0 0 npn13G2 Nx=1
XQ1_54 q1    q1b  0 0 npn13G2 Nx=1
XQ1_55 q1    q1b  0 0 npn13G2 Nx=1
XQ1_56 q1    q1b  0 0 npn13G2 Nx=1
XQ1_57 q1    q1b  0 0 npn13G2 Nx=1
XQ1_58 q1    q1b  0 0 npn13G2 Nx=1
XQ1_59 q1    q1b  0 0 npn13G2 Nx=1
XQ1_60 q1    q1b  0 0 npn13G2 Nx=1
XQ1_61 q1    q1b  0 0 npn13G2 Nx=1
XQ1_62 q1    q1b  0 0 npn13G2 Nx=1
XQ1_63 q1    q1b  0 0 npn13G2 Nx=1
XQ1_64 q1    q1b  0 0 npn13G2 Nx=1
Ee     es    0    vb q1b 1
Vem    es    e    0

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------
* Vlp and Ilp join ota_out and fgate at DC and inject for the loop gain.
Xcurv  vdd 0 vref vb e vcas vt nbias ota_out fgate vref_curv
Vlp    fgate ota_out 0 ac 0
Ilp    0     fgate   0 ac 0

* Starting ec near its final value keeps R3 inside its model range during the
* first iterations of the operating point.
.nodeset v(xcurv.ec)=0.4

.control
save v(ota_out) v(fgate) i(vlp) i(vsup) i(vem) v(xcurv.ec) v(e) v(xcurv.r4) v(xcurv.nx) v(xcurv.qc)
set numdgt = 5
set width = 160

* result tables, one row per temperature
set tables = $curplot
let temp_c = vector(3)
let iconst_ua = vector(3)
let ie_qc_ua = vector(3)
let i_r3_na = vector(3)
let i_r3_ideal_na = vector(3)
let ec_margin_mv = vector(3)
let idd_ua = vector(3)
let v_ec_mv = vector(3)
let v_e_mv = vector(3)
let v_nx_mv = vector(3)
let v_fgate_mv = vector(3)
let ib_qc_na = vector(3)
let mirror_ratio = vector(3)
let pm_deg = vector(3)
let ugf_khz = vector(3)
let dc_gain_db = vector(3)
set row = 0

foreach t -40 27 125
  option temp=$t

  * operating point
  op
  let iconst = @n.xcurv.xmf.nsg13_hv_nmos[ids]
  let imirror = @n.xcurv.xmo1.nsg13_hv_nmos[ids] + @n.xcurv.xmo2.nsg13_hv_nmos[ids]
  let imirror = imirror + @n.xcurv.xmo3.nsg13_hv_nmos[ids] + @n.xcurv.xmo4.nsg13_hv_nmos[ids]
  let ir3 = -i(vem)
  let ieqc = imirror + ir3

  * R3 from R4 by length, both 2 um wide rppd
  let tk = $t + 273.15
  let vthermal = 1.380649e-23 * tk / 1.602176634e-19
  let r3 = v(xcurv.r4) / iconst * 147 / 642.4

  let {$tables}.temp_c[$row] = $t
  let {$tables}.iconst_ua[$row] = iconst * 1e6
  let {$tables}.ie_qc_ua[$row] = ieqc * 1e6
  let {$tables}.i_r3_na[$row] = ir3 * 1e9
  let {$tables}.i_r3_ideal_na[$row] = 1.018 * vthermal * ln(tk / 300.15) / r3 * 1e9
  let {$tables}.ec_margin_mv[$row] = (v(xcurv.ec) - @n.xcurv.xmo1.nsg13_hv_nmos[vdss]) * 1e3
  let {$tables}.idd_ua[$row] = -i(vsup) * 1e6
  let {$tables}.v_ec_mv[$row] = v(xcurv.ec) * 1e3
  let {$tables}.v_e_mv[$row] = v(e) * 1e3
  let {$tables}.v_nx_mv[$row] = v(xcurv.nx) * 1e3
  let {$tables}.v_fgate_mv[$row] = v(fgate) * 1e3
  let {$tables}.ib_qc_na[$row] = (ieqc - @n.xcurv.xmq.nsg13_hv_nmos[ids]) * 1e9
  let {$tables}.mirror_ratio[$row] = imirror / iconst

  * loop gain, double injection at the ota_out to fgate joint
  alter @vlp[acmag] = 1
  alter @ilp[acmag] = 0
  ac dec 20 1 1g
  let tv = -v(ota_out) / v(fgate)
  set voltplot = $curplot
  alter @vlp[acmag] = 0
  alter @ilp[acmag] = 1
  ac dec 20 1 1g
  let ti = i(vlp) / (1 - i(vlp))
  let tvc = {$voltplot}.tv
  let gain = (tvc * ti - 1) / (tvc + ti + 2)
  let gaindb = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac ugf when gaindb=0
  meas ac phugf find phase when gaindb=0
  let {$tables}.pm_deg[$row] = 180 + phugf
  let {$tables}.ugf_khz[$row] = ugf / 1e3
  let {$tables}.dc_gain_db[$row] = gaindb[0]
  alter @ilp[acmag] = 0

  let next = $row + 1
  set row = "$&next"
end

setplot $tables
print temp_c iconst_ua ie_qc_ua i_r3_na i_r3_ideal_na ec_margin_mv idd_ua
print temp_c v_ec_mv v_e_mv v_nx_mv v_fgate_mv ib_qc_na mirror_ratio
print temp_c pm_deg ugf_khz dc_gain_db
.endc
.end
