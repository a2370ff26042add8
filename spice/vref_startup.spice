* =============================================================================
* vref_startup.spice  Start-up injector for VREF with threshold release
* =============================================================================

.subckt vref_startup vdd vss vref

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

.ends vref_startup
