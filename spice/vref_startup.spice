* =============================================================================
* vref_startup.spice  Start-up, brown-out reset and READY flag
* =============================================================================

.subckt vref_startup vdd vss vref d1 d2 hold ready

* -----------------------------------------------------------------------------
* Pull-up of the enable node
* -----------------------------------------------------------------------------
* 8 MOhm at typ, 4.8 MOhm at fast_hot, so the whole block draws under 0.7 uA
* once released. Its low current at slow_cold also pulls the threshold down
* where the detector's VGS is highest.
* 2.8 mm of rhigh as 28 straight segments of 100 um, as drawn. Against 8
* segments of 350 um, the 40 extra heads add 6.4 kOhm (0.07 % at typ).
xpull1  vdd    pull1  vss rhigh w=0.5u l=100u
xpull2  pull1  pull2  vss rhigh w=0.5u l=100u
xpull3  pull2  pull3  vss rhigh w=0.5u l=100u
xpull4  pull3  pull4  vss rhigh w=0.5u l=100u
xpull5  pull4  pull5  vss rhigh w=0.5u l=100u
xpull6  pull5  pull6  vss rhigh w=0.5u l=100u
xpull7  pull6  pull7  vss rhigh w=0.5u l=100u
xpull8  pull7  pull8  vss rhigh w=0.5u l=100u
xpull9  pull8  pull9  vss rhigh w=0.5u l=100u
xpull10 pull9  pull10 vss rhigh w=0.5u l=100u
xpull11 pull10 pull11 vss rhigh w=0.5u l=100u
xpull12 pull11 pull12 vss rhigh w=0.5u l=100u
xpull13 pull12 pull13 vss rhigh w=0.5u l=100u
xpull14 pull13 pull14 vss rhigh w=0.5u l=100u
xpull15 pull14 pull15 vss rhigh w=0.5u l=100u
xpull16 pull15 pull16 vss rhigh w=0.5u l=100u
xpull17 pull16 pull17 vss rhigh w=0.5u l=100u
xpull18 pull17 pull18 vss rhigh w=0.5u l=100u
xpull19 pull18 pull19 vss rhigh w=0.5u l=100u
xpull20 pull19 pull20 vss rhigh w=0.5u l=100u
xpull21 pull20 pull21 vss rhigh w=0.5u l=100u
xpull22 pull21 pull22 vss rhigh w=0.5u l=100u
xpull23 pull22 pull23 vss rhigh w=0.5u l=100u
xpull24 pull23 pull24 vss rhigh w=0.5u l=100u
xpull25 pull24 pull25 vss rhigh w=0.5u l=100u
xpull26 pull25 pull26 vss rhigh w=0.5u l=100u
xpull27 pull26 pull27 vss rhigh w=0.5u l=100u
xpull28 pull27 enable vss rhigh w=0.5u l=100u

* -----------------------------------------------------------------------------
* Detector and injector
* -----------------------------------------------------------------------------
* Release must stay at or above 0.7 V at -40 C. The core barely conducts at
* 0.6 V there, and a few mV of op-amp offset can then hold VREF at the release
* point after a restart with VREF low.
* The detector is long and narrow so that release comes late enough at
* -40 C. At 2/11 some mismatch samples at slow_cold sat at the release point
* near 0.73 V for over 15 us after a 10 us ramp, where the core gives the
* op-amp almost no signal.
xdetect enable vref   vss  vss sg13_hv_nmos w=1u l=22u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xinject vdd    enable vref vss sg13_hv_nmos w=1u l=4u  ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u  $ follower, 18 uA or more at vref = 0.5 V
xnoinj  enable  reset   vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u  $ injector off during reset

* -----------------------------------------------------------------------------
* Supply monitor
* -----------------------------------------------------------------------------
* Bandgap comparator: VDD trips when its divided share b reaches VBE of Q1
* plus the PTAT drop across the tail, about 1.2 V, so both thresholds hold
* within about 0.25 V over the corners. Below the trip Q2's units take
* more current than Q1; above it the drop on the emitter chain reverses that.
* Each collector has its own PMOS diode, and the two currents are compared
* through half-size copies.
* The divider draws 0.13 uA at 3.3 V (typ). Its last 3 segments are shorted
* while the supply is low, about 80 mV of hysteresis; the comparator's own
* delay adds to it on a moving supply.
xrdt1   vdd   rdt1  vss rhigh w=0.5u l=120u
xrdt2   rdt1  rdt2  vss rhigh w=0.5u l=120u
xrdt3   rdt2  rdt3  vss rhigh w=0.5u l=120u
xrdt4   rdt3  rdt4  vss rhigh w=0.5u l=120u
xrdt5   rdt4  rdt5  vss rhigh w=0.5u l=120u
xrdt6   rdt5  rdt6  vss rhigh w=0.5u l=120u
xrdt7   rdt6  rdt7  vss rhigh w=0.5u l=120u
xrdt8   rdt7  rdt8  vss rhigh w=0.5u l=120u
xrdt9   rdt8  rdt9  vss rhigh w=0.5u l=120u
xrdt10  rdt9  rdt10 vss rhigh w=0.5u l=120u
xrdt11  rdt10 rdt11 vss rhigh w=0.5u l=120u
xrdt12  rdt11 rdt12 vss rhigh w=0.5u l=120u
xrdt13  rdt12 rdt13 vss rhigh w=0.5u l=120u
xrdt14  rdt13 rdt14 vss rhigh w=0.5u l=120u
xrdt15  rdt14 rdt15 vss rhigh w=0.5u l=120u
xrdt16  rdt15 rdt16 vss rhigh w=0.5u l=120u
xrdt17  rdt16 rdt17 vss rhigh w=0.5u l=120u
xrdt18  rdt17 rdt18 vss rhigh w=0.5u l=120u
xrdt19  rdt18 rdt19 vss rhigh w=0.5u l=120u
xrdt20  rdt19 rdt20 vss rhigh w=0.5u l=120u
xrdt21  rdt20 rdt21 vss rhigh w=0.5u l=120u
xrdt22  rdt21 rdt22 vss rhigh w=0.5u l=120u
xrdt23  rdt22 rdt23 vss rhigh w=0.5u l=120u
xrdt24  rdt23 rdt24 vss rhigh w=0.5u l=120u
xrdt25  rdt24 rdt25 vss rhigh w=0.5u l=120u
xrdt26  rdt25 rdt26 vss rhigh w=0.5u l=120u
xrdt27  rdt26 b     vss rhigh w=0.5u l=120u
xrdm1   b     rdm1  vss rhigh w=0.5u l=120u
xrdm2   rdm1  rdm2  vss rhigh w=0.5u l=120u
xrdm3   rdm2  rdm3  vss rhigh w=0.5u l=120u
xrdm4   rdm3  rdm4  vss rhigh w=0.5u l=120u
xrdm5   rdm4  rdm5  vss rhigh w=0.5u l=120u
xrdm6   rdm5  rdm6  vss rhigh w=0.5u l=120u
xrdm7   rdm6  rdm7  vss rhigh w=0.5u l=120u
xrdm8   rdm7  rdm8  vss rhigh w=0.5u l=120u
xrdm9   rdm8  rdm9  vss rhigh w=0.5u l=120u
xrdm10  rdm9  rdm10 vss rhigh w=0.5u l=120u
xrdm11  rdm10 rdm11 vss rhigh w=0.5u l=120u
xrdm12  rdm11 rdm12 vss rhigh w=0.5u l=120u
xrdm13  rdm12 rdm13 vss rhigh w=0.5u l=120u
xrdm14  rdm13 rdm14 vss rhigh w=0.5u l=120u
xrdm15  rdm14 rdm15 vss rhigh w=0.5u l=120u
xrdm16  rdm15 rdm16 vss rhigh w=0.5u l=120u
xrdm17  rdm16 rdm17 vss rhigh w=0.5u l=120u
xrdm18  rdm17 rdm18 vss rhigh w=0.5u l=120u
xrdm19  rdm18 rdm19 vss rhigh w=0.5u l=120u
xrdm20  rdm19 rdm20 vss rhigh w=0.5u l=120u
xrdm21  rdm20 rdm21 vss rhigh w=0.5u l=120u
xrdm22  rdm21 rdm22 vss rhigh w=0.5u l=120u
xrdm23  rdm22 rdm23 vss rhigh w=0.5u l=120u
xrdm24  rdm23 rdm24 vss rhigh w=0.5u l=120u
xrdm25  rdm24 rdm25 vss rhigh w=0.5u l=120u
xrdm26  rdm25 rdm26 vss rhigh w=0.5u l=120u
xrdm27  rdm26 rdm27 vss rhigh w=0.5u l=120u
xrdm28  rdm27 rdm28 vss rhigh w=0.5u l=120u
xrdm29  rdm28 rdm29 vss rhigh w=0.5u l=120u
xrdm30  rdm29 rdm30 vss rhigh w=0.5u l=120u
xrdm31  rdm30 rdm31 vss rhigh w=0.5u l=120u
xrdm32  rdm31 rdm32 vss rhigh w=0.5u l=120u
xrdm33  rdm32 rdm33 vss rhigh w=0.5u l=120u
xrdm34  rdm33 bh    vss rhigh w=0.5u l=120u
xrdh1   bh    rdh1  vss rhigh w=0.5u l=120u
xrdh2   rdh1  rdh2  vss rhigh w=0.5u l=120u
xrdh3   rdh2  vss   vss rhigh w=0.5u l=120u
xcdt    vdd     b       cap_cmim w=31u l=31u
xcdb    b       vss     cap_cmim w=26u l=26u
xmhys   bh      low     vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* Q1 (2 units) and Q2 (16 units) at 70 nA a side at the trip; tail and
* emitter chains of one rhigh. With one Q1 unit the 10 % area mismatch of a
* single npn13G2 spread the rising threshold over 0.4 V.
xq1_1   q1c     b       et    vss  npn13G2 Nx=1 selft=0
xq1_2   q1c     b       et    vss  npn13G2 Nx=1 selft=0
xq2_1   q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_2   q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_3   q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_4   q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_5   q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_6   q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_7   q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_8   q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_9   q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_10  q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_11  q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_12  q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_13  q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_14  q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_15  q2c     b       e2    vss  npn13G2 Nx=1 selft=0
xq2_16  q2c     b       e2    vss  npn13G2 Nx=1 selft=0

* Collector cascodes on a tap 17 segments above b. VCE stays at 0.16 V or
* more at the trip, where a lower tap moved the falling threshold at ss and
* 125 C, and under 1.0 V at 3.6 V and -40 C. The tap's capacitor to VDD
* (xctap, last in this block) makes it follow fast supply edges, so that the
* comparator decides as soon after a 1 us ramp as without the cascodes, and
* a falling edge takes the collectors down with it.
xcas1   c1      rdt10   q1c   vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xcas2   c2      rdt10   q2c   vss sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xrem1   e2   rem1 vss rhigh w=0.5u l=120u
xrem2   rem1 rem2 vss rhigh w=0.5u l=120u
xrem3   rem2 et   vss rhigh w=0.5u l=120u
xrtl1   et    rtl1  vss rhigh w=0.5u l=120u
xrtl2   rtl1  rtl2  vss rhigh w=0.5u l=120u
xrtl3   rtl2  rtl3  vss rhigh w=0.5u l=120u
xrtl4   rtl3  rtl4  vss rhigh w=0.5u l=120u
xrtl5   rtl4  rtl5  vss rhigh w=0.5u l=120u
xrtl6   rtl5  rtl6  vss rhigh w=0.5u l=120u
xrtl7   rtl6  rtl7  vss rhigh w=0.5u l=120u
xrtl8   rtl7  rtl8  vss rhigh w=0.5u l=120u
xrtl9   rtl8  rtl9  vss rhigh w=0.5u l=120u
xrtl10  rtl9  rtl10 vss rhigh w=0.5u l=120u
xrtl11  rtl10 rtl11 vss rhigh w=0.5u l=120u
xrtl12  rtl11 rtl12 vss rhigh w=0.5u l=120u
xrtl13  rtl12 rtl13 vss rhigh w=0.5u l=120u
xrtl14  rtl13 rtl14 vss rhigh w=0.5u l=120u
xrtl15  rtl14 rtl15 vss rhigh w=0.5u l=120u
xrtl16  rtl15 rtl16 vss rhigh w=0.5u l=120u
xrtl17  rtl16 rtl17 vss rhigh w=0.5u l=120u
xrtl18  rtl17 vss   vss rhigh w=0.5u l=120u
* Mirror devices are long and wide: in weak inversion their mismatch moved
* the threshold by 0.35 V at 1 by 4 um. Copies are one of the two diode units.
xmc1a   c1      c1      vdd   vdd sg13_hv_pmos w=2u l=16u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmc1b   c1      c1      vdd   vdd sg13_hv_pmos w=2u l=16u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmc2a   c2      c2      vdd   vdd sg13_hv_pmos w=2u l=16u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmc2b   c2      c2      vdd   vdd sg13_hv_pmos w=2u l=16u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmk1    cmp     c1      vdd   vdd sg13_hv_pmos w=2u l=16u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmk2    n2      c2      vdd   vdd sg13_hv_pmos w=2u l=16u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmn2d   n2      n2      vss   vss sg13_hv_nmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmn2    cmp     n2      vss   vss sg13_hv_nmos w=4u l=16u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  $ cmp high: supply above the trip

* decision
xlowp   low     cmp     vdd   vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xlown   low     cmp     vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xokp    ok      low     vdd   vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xokn    ok      low     vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* -----------------------------------------------------------------------------
* Reset stretch
* -----------------------------------------------------------------------------
* The reset lets go 2 to 5 us after the supply passes its rising threshold,
* so the loop restarts on a settled supply. rppd sets the time, because
* rhigh moves by 0.6 to 1.45 times over the corners; 1.0 MOhm and 5 pF give
* about 3 us to 40 % of the supply. At 1.2 MOhm the release at slow_cold came
* so late that VREF was 1.2 % off 20 us after a 1 us ramp. Any dip below the
* falling threshold empties the capacitor at once, so even a short one gets
* the whole stretch.
xrst1   ok    rst1  vss rppd w=0.5u l=120u
xrst2   rst1  rst2  vss rppd w=0.5u l=120u
xrst3   rst2  rst3  vss rppd w=0.5u l=120u
xrst4   rst3  rst4  vss rppd w=0.5u l=120u
xrst5   rst4  rst5  vss rppd w=0.5u l=120u
xrst6   rst5  rst6  vss rppd w=0.5u l=120u
xrst7   rst6  rst7  vss rppd w=0.5u l=120u
xrst8   rst7  rst8  vss rppd w=0.5u l=120u
xrst9   rst8  rst9  vss rppd w=0.5u l=120u
xrst10  rst9  rst10 vss rppd w=0.5u l=120u
xrst11  rst10 rst11 vss rppd w=0.5u l=120u
xrst12  rst11 rst12 vss rppd w=0.5u l=120u
xrst13  rst12 rst13 vss rppd w=0.5u l=120u
xrst14  rst13 rst14 vss rppd w=0.5u l=120u
xrst15  rst14 rst15 vss rppd w=0.5u l=120u
xrst16  rst15 tm    vss rppd w=0.5u l=120u
* three segments drawn on past tm, shorted to it, as dummies of the chain's end
xrstd1  tm    rstd1 vss rppd w=0.5u l=120u
xrstd2  rstd1 rstd2 vss rppd w=0.5u l=120u
xrstd3  rstd2 tm    vss rppd w=0.5u l=120u
xct     tm      vss     cap_cmim w=57.7u l=57.7u
* The dump follows ok through one more inverter: from low it stayed half on
* while the comparator crept through its trip on the slow triangle, and held
* the drawn block's stretch up to 5.2 us at fast_hot
xokbp   okb     ok      vdd   vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xokbn   okb     ok      vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xdump   tm      okb     vss   vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* Fast fall: a supply that drops by more than two PMOS thresholds below the
* charged timing capacitor pulls the comparator's output low at once. The
* comparator alone runs on 70 nA and misses a 1 us edge.
xfall1  fall1   fall1   tm    tm  sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xfall2  drop    vdd     fall1 fall1 sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xdropl  drop    vdd     vss   vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xdropc  cmp     drop    vss   vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xtm1p   tmb     tm      vdd   vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xtm1n   tmb     tm      vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xtm2p   done    tmb     vdd   vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xtm2n   done    tmb     vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* reset = not (ok and done)
xrs1p   reset   ok      vdd   vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xrs2p   reset   done    vdd   vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xrs1n   reset   ok      rsmid vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xrs2n   rsmid   done    vss   vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xrsbp   resetb  reset   vdd   vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xrsbn   resetb  reset   vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* reset actions: VREF to VSS, M6's gate to VDD (the injector is off above)
xclear  vref    reset   vss   vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ 10 pF from 1.1 V in well under 1 us
xm6off  d1      resetb  vdd   vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* -----------------------------------------------------------------------------
* READY
* -----------------------------------------------------------------------------
* READY rises once the reset, the injector, the op-amp's headroom limiter,
* the fast-drop sensor and the M6 sense below have all stayed idle for the
* settling delay, and falls at once when any of them acts. The delay is
* 1.8 MOhm of rppd into 8 pF, about 7 us to half the supply at typ. With
* 3.1 MOhm of rhigh into 4 pF it ran 3.4 us at fast_hot and 9.8 us at
* slow_cold, and after VREF was held at VDD and let go, READY rose at
* fast_hot while the loop still pulled VREF down from 2.2 V (failure note 36).
xrrd1   vdd    rrd1   vss rppd w=0.5u l=120u
xrrd2   rrd1   rrd2   vss rppd w=0.5u l=120u
xrrd3   rrd2   rrd3   vss rppd w=0.5u l=120u
xrrd4   rrd3   rrd4   vss rppd w=0.5u l=120u
xrrd5   rrd4   rrd5   vss rppd w=0.5u l=120u
xrrd6   rrd5   rrd6   vss rppd w=0.5u l=120u
xrrd7   rrd6   rrd7   vss rppd w=0.5u l=120u
xrrd8   rrd7   rrd8   vss rppd w=0.5u l=120u
xrrd9   rrd8   rrd9   vss rppd w=0.5u l=120u
xrrd10  rrd9   rrd10  vss rppd w=0.5u l=120u
xrrd11  rrd10  rrd11  vss rppd w=0.5u l=120u
xrrd12  rrd11  rrd12  vss rppd w=0.5u l=120u
xrrd13  rrd12  rrd13  vss rppd w=0.5u l=120u
xrrd14  rrd13  rrd14  vss rppd w=0.5u l=120u
xrrd15  rrd14  rrd15  vss rppd w=0.5u l=120u
xrrd16  rrd15  rrd16  vss rppd w=0.5u l=120u
xrrd17  rrd16  rrd17  vss rppd w=0.5u l=120u
xrrd18  rrd17  rrd18  vss rppd w=0.5u l=120u
xrrd19  rrd18  rrd19  vss rppd w=0.5u l=120u
xrrd20  rrd19  rrd20  vss rppd w=0.5u l=120u
xrrd21  rrd20  rrd21  vss rppd w=0.5u l=120u
xrrd22  rrd21  rrd22  vss rppd w=0.5u l=120u
xrrd23  rrd22  rrd23  vss rppd w=0.5u l=120u
xrrd24  rrd23  rrd24  vss rppd w=0.5u l=120u
xrrd25  rrd24  rrd25  vss rppd w=0.5u l=120u
xrrd26  rrd25  rrd26  vss rppd w=0.5u l=120u
xrrd27  rrd26  rrd27  vss rppd w=0.5u l=120u
xrrd28  rrd27  rrd28  vss rppd w=0.5u l=120u
xrrd29  rrd28  settle vss rppd w=0.5u l=120u
xcrd    settle  vss     cap_cmim w=73u l=73u
xbusyr  settle  reset   vss   vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xinjs   inj     enable  vref  vss sg13_hv_nmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u  $ replica of the injector
xinjl   inj     vss     vdd   vdd sg13_hv_pmos w=0.5u l=40u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xinjip  injb    inj     vdd   vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xinjin  injb    inj     vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xbusye  settle  injb    vss   vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* A supply that falls fast by one PMOS threshold below the timing capacitor
* drops READY too, because the limiter engages only once the tail is down,
* and VREF moved by 18 % before that at slow_cold on a dip to 1.5 V. The
* sense is wide and short so that it acts near its threshold: at 1 by 1 um,
* with the block drawn, READY fell 0.1 us after the end of a 1 us edge to
* 2.0 V at typ, with VREF already 2.3 % low.
xrfall  rdrop   vdd     tm    tm  sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xrdropl rdrop   vdd     vss   vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xbusyd  settle  rdrop   vss   vss sg13_hv_nmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xbusyh  settle  hold    vss   vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* M6 sense: while VREF is held above its final value, or pulled down from
* far above it, the loop turns M6 off and d1 rises 0.6 to 1.5 V above d2,
* against 0.15 to 0.35 V in regulation. The sense is 32 times the reference's
* W/L, both from VDD, so its drain falls once d1 is 0.09 to 0.11 V above its
* regulated level, where M6 carries about a third of its 4 to 5 uA. The
* reference, a copy of the mirror's diode, takes up to 57 nA at fast_hot.
xref    refn    d2      vdd   vdd sg13_hv_pmos w=1u l=32u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xrefn   refn    refn    vss   vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xsa     m6on    d1      vdd   vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xsal    m6on    refn    vss   vss sg13_hv_nmos w=1u l=8u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xm6ip   m6off   m6on    vdd   vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xm6in   m6off   m6on    vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xbusym  settle  m6off   vss   vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xrdy1p  notrdy  settle  vdd   vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xrdy1n  notrdy  settle  vss   vss sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xrdy2p  ready   notrdy  vdd   vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  $ 50 fF in a few ns
xrdy2n  ready   notrdy  vss   vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* -----------------------------------------------------------------------------
* Cascode tap capacitor
* -----------------------------------------------------------------------------
* Listed last, because cap_cmim draws an area mismatch of its own: here it
* leaves the other devices' draws, and so each sample, as in earlier runs.
xctap   vdd     rdt10   cap_cmim w=13u l=13u

.ends vref_startup
