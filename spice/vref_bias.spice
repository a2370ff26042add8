* =============================================================================
* vref_bias.spice  Bias mirror for nbias and the cascode gate
* =============================================================================

.subckt vref_bias vdd vss vref vcas q3c nbias

* -----------------------------------------------------------------------------
* Mirror of the Q3 replica current
* -----------------------------------------------------------------------------
* 1.5 uA each, long for matching and low output conductance
xmp0 q3c   q3c vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmp1 nbias q3c vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmp2 vcas  q3c vdd vdd sg13_hv_pmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* -----------------------------------------------------------------------------
* nbias reference
* -----------------------------------------------------------------------------
* 1.5 uA at l=4u, so 1 uA per micron of width at nbias
xmn nbias nbias vss vss sg13_hv_nmos w=1.5u l=4u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

* Trickle out of the mirror's diode, about 0.1 uA in 21 MOhm of rhigh. Every
* mirror output, nbias and vcas, stays alive before the core conducts, because
* MC3 needs vcas to pass Q3's current and vcas needs that current.
* 7.2 mm of rhigh as 72 straight segments of 100 um, as drawn
xrt1  q3c  rt1   vss rhigh w=0.5u l=100u
xrt2  rt1  rt2   vss rhigh w=0.5u l=100u
xrt3  rt2  rt3   vss rhigh w=0.5u l=100u
xrt4  rt3  rt4   vss rhigh w=0.5u l=100u
xrt5  rt4  rt5   vss rhigh w=0.5u l=100u
xrt6  rt5  rt6   vss rhigh w=0.5u l=100u
xrt7  rt6  rt7   vss rhigh w=0.5u l=100u
xrt8  rt7  rt8   vss rhigh w=0.5u l=100u
xrt9  rt8  rt9   vss rhigh w=0.5u l=100u
xrt10 rt9  rt10  vss rhigh w=0.5u l=100u
xrt11 rt10 rt11  vss rhigh w=0.5u l=100u
xrt12 rt11 rt12  vss rhigh w=0.5u l=100u
xrt13 rt12 rt13  vss rhigh w=0.5u l=100u
xrt14 rt13 rt14  vss rhigh w=0.5u l=100u
xrt15 rt14 rt15  vss rhigh w=0.5u l=100u
xrt16 rt15 rt16  vss rhigh w=0.5u l=100u
xrt17 rt16 rt17  vss rhigh w=0.5u l=100u
xrt18 rt17 rt18  vss rhigh w=0.5u l=100u
xrt19 rt18 rt19  vss rhigh w=0.5u l=100u
xrt20 rt19 rt20  vss rhigh w=0.5u l=100u
xrt21 rt20 rt21  vss rhigh w=0.5u l=100u
xrt22 rt21 rt22  vss rhigh w=0.5u l=100u
xrt23 rt22 rt23  vss rhigh w=0.5u l=100u
xrt24 rt23 rt24  vss rhigh w=0.5u l=100u
xrt25 rt24 rt25  vss rhigh w=0.5u l=100u
xrt26 rt25 rt26  vss rhigh w=0.5u l=100u
xrt27 rt26 rt27  vss rhigh w=0.5u l=100u
xrt28 rt27 rt28  vss rhigh w=0.5u l=100u
xrt29 rt28 rt29  vss rhigh w=0.5u l=100u
xrt30 rt29 rt30  vss rhigh w=0.5u l=100u
xrt31 rt30 rt31  vss rhigh w=0.5u l=100u
xrt32 rt31 rt32  vss rhigh w=0.5u l=100u
xrt33 rt32 rt33  vss rhigh w=0.5u l=100u
xrt34 rt33 rt34  vss rhigh w=0.5u l=100u
xrt35 rt34 rt35  vss rhigh w=0.5u l=100u
xrt36 rt35 rt36  vss rhigh w=0.5u l=100u
xrt37 rt36 rt37  vss rhigh w=0.5u l=100u
xrt38 rt37 rt38  vss rhigh w=0.5u l=100u
xrt39 rt38 rt39  vss rhigh w=0.5u l=100u
xrt40 rt39 rt40  vss rhigh w=0.5u l=100u
xrt41 rt40 rt41  vss rhigh w=0.5u l=100u
xrt42 rt41 rt42  vss rhigh w=0.5u l=100u
xrt43 rt42 rt43  vss rhigh w=0.5u l=100u
xrt44 rt43 rt44  vss rhigh w=0.5u l=100u
xrt45 rt44 rt45  vss rhigh w=0.5u l=100u
xrt46 rt45 rt46  vss rhigh w=0.5u l=100u
xrt47 rt46 rt47  vss rhigh w=0.5u l=100u
xrt48 rt47 rt48  vss rhigh w=0.5u l=100u
xrt49 rt48 rt49  vss rhigh w=0.5u l=100u
xrt50 rt49 rt50  vss rhigh w=0.5u l=100u
xrt51 rt50 rt51  vss rhigh w=0.5u l=100u
xrt52 rt51 rt52  vss rhigh w=0.5u l=100u
xrt53 rt52 rt53  vss rhigh w=0.5u l=100u
xrt54 rt53 rt54  vss rhigh w=0.5u l=100u
xrt55 rt54 rt55  vss rhigh w=0.5u l=100u
xrt56 rt55 rt56  vss rhigh w=0.5u l=100u
xrt57 rt56 rt57  vss rhigh w=0.5u l=100u
xrt58 rt57 rt58  vss rhigh w=0.5u l=100u
xrt59 rt58 rt59  vss rhigh w=0.5u l=100u
xrt60 rt59 rt60  vss rhigh w=0.5u l=100u
xrt61 rt60 rt61  vss rhigh w=0.5u l=100u
xrt62 rt61 rt62  vss rhigh w=0.5u l=100u
xrt63 rt62 rt63  vss rhigh w=0.5u l=100u
xrt64 rt63 rt64  vss rhigh w=0.5u l=100u
xrt65 rt64 rt65  vss rhigh w=0.5u l=100u
xrt66 rt65 rt66  vss rhigh w=0.5u l=100u
xrt67 rt66 rt67  vss rhigh w=0.5u l=100u
xrt68 rt67 rt68  vss rhigh w=0.5u l=100u
xrt69 rt68 rt69  vss rhigh w=0.5u l=100u
xrt70 rt69 rt70  vss rhigh w=0.5u l=100u
xrt71 rt70 rt71  vss rhigh w=0.5u l=100u
xrt72 rt71 vss   vss rhigh w=0.5u l=100u

* -----------------------------------------------------------------------------
* Cascode gate replica
* -----------------------------------------------------------------------------
* MC1, MC2, MC3 and the curvature cascode run at this density, 0.75 uA per um
xmr vcas vcas vref vss sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

.ends vref_bias
