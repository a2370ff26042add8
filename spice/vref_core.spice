* =============================================================================
* vref_core.spice  Brokaw core with cascodes, loads and divider
* =============================================================================
* The npn array is a generated netlist below the core.
.include vref_npn_array.spice

* Resistors are chains of straight rppd segments, as drawn. Each segment has
* its own heads: 129.2 Ohm/um plus 35 Ohm a segment at 2 um width, 256.9
* Ohm/um plus 70 Ohm at 1 um (typ). Segments of one group share a length.

.subckt vref_core vdd vss vref vb e vcas t0 c1 g1 tail d1 d2 vt q3c

* -----------------------------------------------------------------------------
* npn pair and bias replica
* -----------------------------------------------------------------------------
xnpn q1c q2c q3col vb e e2 e3 vss vref_npn_array

* -----------------------------------------------------------------------------
* Collector cascodes
* -----------------------------------------------------------------------------
* Gates at VCAS = VREF + VGS of the 1.5 uA replica (w=2u l=1u), so each
* source sits near VREF and no npn sees more than about 0.9 V
xmc1 c1    vcas q1c   vss sg13_hv_nmos w=16u l=1u ng=4 as=6.08p ad=6.08p ps=40u  pd=40u   $ 12 uA, 8x replica
xmc2 c2    vcas q2c   vss sg13_hv_nmos w=8u  l=1u ng=2 as=3.04p ad=3.04p ps=20u  pd=20u   $ 6 uA, 4x replica
xmc3 q3c   vcas q3col vss sg13_hv_nmos w=2u  l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ 1.5 uA, as the replica

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* 0.8 V at 27 C puts the op-amp inputs at VDD - 0.8 V; the ladder's middle
* tap gives p = I1/I2 = 2, and RL1f + 15.5 segments = RL2/2
* RL2, 133.3 kOhm, 6 uA: 23 segments
xrl2_0 vdd rl2_1 vss rppd w=2u l=44.58u
xrl2_1 rl2_1 rl2_2 vss rppd w=2u l=44.58u
xrl2_2 rl2_2 rl2_3 vss rppd w=2u l=44.58u
xrl2_3 rl2_3 rl2_4 vss rppd w=2u l=44.58u
xrl2_4 rl2_4 rl2_5 vss rppd w=2u l=44.58u
xrl2_5 rl2_5 rl2_6 vss rppd w=2u l=44.58u
xrl2_6 rl2_6 rl2_7 vss rppd w=2u l=44.58u
xrl2_7 rl2_7 rl2_8 vss rppd w=2u l=44.58u
xrl2_8 rl2_8 rl2_9 vss rppd w=2u l=44.58u
xrl2_9 rl2_9 rl2_10 vss rppd w=2u l=44.58u
xrl2_10 rl2_10 rl2_11 vss rppd w=2u l=44.58u
xrl2_11 rl2_11 rl2_12 vss rppd w=2u l=44.58u
xrl2_12 rl2_12 rl2_13 vss rppd w=2u l=44.58u
xrl2_13 rl2_13 rl2_14 vss rppd w=2u l=44.58u
xrl2_14 rl2_14 rl2_15 vss rppd w=2u l=44.58u
xrl2_15 rl2_15 rl2_16 vss rppd w=2u l=44.58u
xrl2_16 rl2_16 rl2_17 vss rppd w=2u l=44.58u
xrl2_17 rl2_17 rl2_18 vss rppd w=2u l=44.58u
xrl2_18 rl2_18 rl2_19 vss rppd w=2u l=44.58u
xrl2_19 rl2_19 rl2_20 vss rppd w=2u l=44.58u
xrl2_20 rl2_20 rl2_21 vss rppd w=2u l=44.58u
xrl2_21 rl2_21 rl2_22 vss rppd w=2u l=44.58u
xrl2_22 rl2_22 c2 vss rppd w=2u l=44.58u
* RL1, 63.8 kOhm above the trim ladder: 11 segments
xrl1_0 vdd rl1_1 vss rppd w=2u l=44.58u
xrl1_1 rl1_1 rl1_2 vss rppd w=2u l=44.58u
xrl1_2 rl1_2 rl1_3 vss rppd w=2u l=44.58u
xrl1_3 rl1_3 rl1_4 vss rppd w=2u l=44.58u
xrl1_4 rl1_4 rl1_5 vss rppd w=2u l=44.58u
xrl1_5 rl1_5 rl1_6 vss rppd w=2u l=44.58u
xrl1_6 rl1_6 rl1_7 vss rppd w=2u l=44.58u
xrl1_7 rl1_7 rl1_8 vss rppd w=2u l=44.58u
xrl1_8 rl1_8 rl1_9 vss rppd w=2u l=44.58u
xrl1_9 rl1_9 rl1_10 vss rppd w=2u l=44.58u
xrl1_10 rl1_10 t0 vss rppd w=2u l=44.58u

* -----------------------------------------------------------------------------
* PTAT and emitter resistors
* -----------------------------------------------------------------------------
* R1, dVBE = NF VT ln 16 over I2 = 6 uA: 9 segments
xr1_0 e2 r1_1 vss rppd w=2u l=10.18u
xr1_1 r1_1 r1_2 vss rppd w=2u l=10.18u
xr1_2 r1_2 r1_3 vss rppd w=2u l=10.18u
xr1_3 r1_3 r1_4 vss rppd w=2u l=10.18u
xr1_4 r1_4 r1_5 vss rppd w=2u l=10.18u
xr1_5 r1_5 r1_6 vss rppd w=2u l=10.18u
xr1_6 r1_6 r1_7 vss rppd w=2u l=10.18u
xr1_7 r1_7 r1_8 vss rppd w=2u l=10.18u
xr1_8 r1_8 e vss rppd w=2u l=10.18u
* R2 sets the PTAT share of VB: 16 segments
xr2_0 e r2_1 vss rppd w=2u l=10.18u
xr2_1 r2_1 r2_2 vss rppd w=2u l=10.18u
xr2_2 r2_2 r2_3 vss rppd w=2u l=10.18u
xr2_3 r2_3 r2_4 vss rppd w=2u l=10.18u
xr2_4 r2_4 r2_5 vss rppd w=2u l=10.18u
xr2_5 r2_5 r2_6 vss rppd w=2u l=10.18u
xr2_6 r2_6 r2_7 vss rppd w=2u l=10.18u
xr2_7 r2_7 r2_8 vss rppd w=2u l=10.18u
xr2_8 r2_8 r2_9 vss rppd w=2u l=10.18u
xr2_9 r2_9 r2_10 vss rppd w=2u l=10.18u
xr2_10 r2_10 r2_11 vss rppd w=2u l=10.18u
xr2_11 r2_11 r2_12 vss rppd w=2u l=10.18u
xr2_12 r2_12 r2_13 vss rppd w=2u l=10.18u
xr2_13 r2_13 r2_14 vss rppd w=2u l=10.18u
xr2_14 r2_14 r2_15 vss rppd w=2u l=10.18u
xr2_15 r2_15 vss vss rppd w=2u l=10.18u
* R5, Q3 at 1.5 uA, VE/R5: 16 segments
xr5_0 e3 r5_1 vss rppd w=1u l=65.37u
xr5_1 r5_1 r5_2 vss rppd w=1u l=65.37u
xr5_2 r5_2 r5_3 vss rppd w=1u l=65.37u
xr5_3 r5_3 r5_4 vss rppd w=1u l=65.37u
xr5_4 r5_4 r5_5 vss rppd w=1u l=65.37u
xr5_5 r5_5 r5_6 vss rppd w=1u l=65.37u
xr5_6 r5_6 r5_7 vss rppd w=1u l=65.37u
xr5_7 r5_7 r5_8 vss rppd w=1u l=65.37u
xr5_8 r5_8 r5_9 vss rppd w=1u l=65.37u
xr5_9 r5_9 r5_10 vss rppd w=1u l=65.37u
xr5_10 r5_10 r5_11 vss rppd w=1u l=65.37u
xr5_11 r5_11 r5_12 vss rppd w=1u l=65.37u
xr5_12 r5_12 r5_13 vss rppd w=1u l=65.37u
xr5_13 r5_13 r5_14 vss rppd w=1u l=65.37u
xr5_14 r5_14 r5_15 vss rppd w=1u l=65.37u
xr5_15 r5_15 vss vss rppd w=1u l=65.37u

* -----------------------------------------------------------------------------
* Output divider
* -----------------------------------------------------------------------------
* 4 uA from VREF; vt is a flat 0.25 V for the curvature branch
* Ra, gain VR0/VB0: 5 segments
xra_0 vref ra_1 vss rppd w=2u l=19.85u
xra_1 ra_1 ra_2 vss rppd w=2u l=19.85u
xra_2 ra_2 ra_3 vss rppd w=2u l=19.85u
xra_3 ra_3 ra_4 vss rppd w=2u l=19.85u
xra_4 ra_4 vb vss rppd w=2u l=19.85u
* Rb: 75 segments
xrb_0 vb rb_1 vss rppd w=2u l=19.85u
xrb_1 rb_1 rb_2 vss rppd w=2u l=19.85u
xrb_2 rb_2 rb_3 vss rppd w=2u l=19.85u
xrb_3 rb_3 rb_4 vss rppd w=2u l=19.85u
xrb_4 rb_4 rb_5 vss rppd w=2u l=19.85u
xrb_5 rb_5 rb_6 vss rppd w=2u l=19.85u
xrb_6 rb_6 rb_7 vss rppd w=2u l=19.85u
xrb_7 rb_7 rb_8 vss rppd w=2u l=19.85u
xrb_8 rb_8 rb_9 vss rppd w=2u l=19.85u
xrb_9 rb_9 rb_10 vss rppd w=2u l=19.85u
xrb_10 rb_10 rb_11 vss rppd w=2u l=19.85u
xrb_11 rb_11 rb_12 vss rppd w=2u l=19.85u
xrb_12 rb_12 rb_13 vss rppd w=2u l=19.85u
xrb_13 rb_13 rb_14 vss rppd w=2u l=19.85u
xrb_14 rb_14 rb_15 vss rppd w=2u l=19.85u
xrb_15 rb_15 rb_16 vss rppd w=2u l=19.85u
xrb_16 rb_16 rb_17 vss rppd w=2u l=19.85u
xrb_17 rb_17 rb_18 vss rppd w=2u l=19.85u
xrb_18 rb_18 rb_19 vss rppd w=2u l=19.85u
xrb_19 rb_19 rb_20 vss rppd w=2u l=19.85u
xrb_20 rb_20 rb_21 vss rppd w=2u l=19.85u
xrb_21 rb_21 rb_22 vss rppd w=2u l=19.85u
xrb_22 rb_22 rb_23 vss rppd w=2u l=19.85u
xrb_23 rb_23 rb_24 vss rppd w=2u l=19.85u
xrb_24 rb_24 rb_25 vss rppd w=2u l=19.85u
xrb_25 rb_25 rb_26 vss rppd w=2u l=19.85u
xrb_26 rb_26 rb_27 vss rppd w=2u l=19.85u
xrb_27 rb_27 rb_28 vss rppd w=2u l=19.85u
xrb_28 rb_28 rb_29 vss rppd w=2u l=19.85u
xrb_29 rb_29 rb_30 vss rppd w=2u l=19.85u
xrb_30 rb_30 rb_31 vss rppd w=2u l=19.85u
xrb_31 rb_31 rb_32 vss rppd w=2u l=19.85u
xrb_32 rb_32 rb_33 vss rppd w=2u l=19.85u
xrb_33 rb_33 rb_34 vss rppd w=2u l=19.85u
xrb_34 rb_34 rb_35 vss rppd w=2u l=19.85u
xrb_35 rb_35 rb_36 vss rppd w=2u l=19.85u
xrb_36 rb_36 rb_37 vss rppd w=2u l=19.85u
xrb_37 rb_37 rb_38 vss rppd w=2u l=19.85u
xrb_38 rb_38 rb_39 vss rppd w=2u l=19.85u
xrb_39 rb_39 rb_40 vss rppd w=2u l=19.85u
xrb_40 rb_40 rb_41 vss rppd w=2u l=19.85u
xrb_41 rb_41 rb_42 vss rppd w=2u l=19.85u
xrb_42 rb_42 rb_43 vss rppd w=2u l=19.85u
xrb_43 rb_43 rb_44 vss rppd w=2u l=19.85u
xrb_44 rb_44 rb_45 vss rppd w=2u l=19.85u
xrb_45 rb_45 rb_46 vss rppd w=2u l=19.85u
xrb_46 rb_46 rb_47 vss rppd w=2u l=19.85u
xrb_47 rb_47 rb_48 vss rppd w=2u l=19.85u
xrb_48 rb_48 rb_49 vss rppd w=2u l=19.85u
xrb_49 rb_49 rb_50 vss rppd w=2u l=19.85u
xrb_50 rb_50 rb_51 vss rppd w=2u l=19.85u
xrb_51 rb_51 rb_52 vss rppd w=2u l=19.85u
xrb_52 rb_52 rb_53 vss rppd w=2u l=19.85u
xrb_53 rb_53 rb_54 vss rppd w=2u l=19.85u
xrb_54 rb_54 rb_55 vss rppd w=2u l=19.85u
xrb_55 rb_55 rb_56 vss rppd w=2u l=19.85u
xrb_56 rb_56 rb_57 vss rppd w=2u l=19.85u
xrb_57 rb_57 rb_58 vss rppd w=2u l=19.85u
xrb_58 rb_58 rb_59 vss rppd w=2u l=19.85u
xrb_59 rb_59 rb_60 vss rppd w=2u l=19.85u
xrb_60 rb_60 rb_61 vss rppd w=2u l=19.85u
xrb_61 rb_61 rb_62 vss rppd w=2u l=19.85u
xrb_62 rb_62 rb_63 vss rppd w=2u l=19.85u
xrb_63 rb_63 rb_64 vss rppd w=2u l=19.85u
xrb_64 rb_64 rb_65 vss rppd w=2u l=19.85u
xrb_65 rb_65 rb_66 vss rppd w=2u l=19.85u
xrb_66 rb_66 rb_67 vss rppd w=2u l=19.85u
xrb_67 rb_67 rb_68 vss rppd w=2u l=19.85u
xrb_68 rb_68 rb_69 vss rppd w=2u l=19.85u
xrb_69 rb_69 rb_70 vss rppd w=2u l=19.85u
xrb_70 rb_70 rb_71 vss rppd w=2u l=19.85u
xrb_71 rb_71 rb_72 vss rppd w=2u l=19.85u
xrb_72 rb_72 rb_73 vss rppd w=2u l=19.85u
xrb_73 rb_73 rb_74 vss rppd w=2u l=19.85u
xrb_74 rb_74 vt vss rppd w=2u l=19.85u
* Rt, 62.4 kOhm, 0.25 V at 4 uA: 24 segments
xrt_0 vt rt_1 vss rppd w=2u l=19.85u
xrt_1 rt_1 rt_2 vss rppd w=2u l=19.85u
xrt_2 rt_2 rt_3 vss rppd w=2u l=19.85u
xrt_3 rt_3 rt_4 vss rppd w=2u l=19.85u
xrt_4 rt_4 rt_5 vss rppd w=2u l=19.85u
xrt_5 rt_5 rt_6 vss rppd w=2u l=19.85u
xrt_6 rt_6 rt_7 vss rppd w=2u l=19.85u
xrt_7 rt_7 rt_8 vss rppd w=2u l=19.85u
xrt_8 rt_8 rt_9 vss rppd w=2u l=19.85u
xrt_9 rt_9 rt_10 vss rppd w=2u l=19.85u
xrt_10 rt_10 rt_11 vss rppd w=2u l=19.85u
xrt_11 rt_11 rt_12 vss rppd w=2u l=19.85u
xrt_12 rt_12 rt_13 vss rppd w=2u l=19.85u
xrt_13 rt_13 rt_14 vss rppd w=2u l=19.85u
xrt_14 rt_14 rt_15 vss rppd w=2u l=19.85u
xrt_15 rt_15 rt_16 vss rppd w=2u l=19.85u
xrt_16 rt_16 rt_17 vss rppd w=2u l=19.85u
xrt_17 rt_17 rt_18 vss rppd w=2u l=19.85u
xrt_18 rt_18 rt_19 vss rppd w=2u l=19.85u
xrt_19 rt_19 rt_20 vss rppd w=2u l=19.85u
xrt_20 rt_20 rt_21 vss rppd w=2u l=19.85u
xrt_21 rt_21 rt_22 vss rppd w=2u l=19.85u
xrt_22 rt_22 rt_23 vss rppd w=2u l=19.85u
xrt_23 rt_23 vss vss rppd w=2u l=19.85u

* -----------------------------------------------------------------------------
* Op-amp input pair
* -----------------------------------------------------------------------------
xpair g1 c2 tail d1 d2 vss vref_pair

.ends vref_core
