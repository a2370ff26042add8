* =============================================================================
* vref_curv.spice  Curvature-correction branch of the Brokaw core
* =============================================================================

.subckt vref_curv vdd vss vref vb e vcas vt nbias ota_out fgate

* -----------------------------------------------------------------------------
* OTA bias
* -----------------------------------------------------------------------------
XMB1   pbias   nbias  vss   vss  sg13_hv_nmos w=1u l=4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u  $ 1 uA, w from the nbias rule
XMB2   pbias   pbias  vdd   vdd  sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ diode, same size as the tail
XMT    tail    pbias  vdd   vdd  sg13_hv_pmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ 1 uA tail, 0.5 uA per side

* -----------------------------------------------------------------------------
* OTA, vt against r4
* -----------------------------------------------------------------------------
* The input pair sits in an n-well at vdd. The body effect lifts the tail, which
* leaves room for the follower gate above 1 V with inputs at 0.25 V.
XMI1   otad    vt     tail  vdd  sg13_hv_pmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  $ long and wide, offset scales Iconst
XMI2   ota_out r4     tail  vdd  sg13_hv_pmos w=4u l=8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  $ long and wide, offset scales Iconst
XML1   otad    otad   vss   vss  sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ long for gain and matching
XML2   ota_out otad   vss   vss  sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u  $ long for gain and matching
XCC    ota_out vss    cap_cmim w=20u l=20u  $ 0.6 pF, dominant pole of the loop

* -----------------------------------------------------------------------------
* Follower and R4
* -----------------------------------------------------------------------------
XMF    pg      fgate  r4    vss  sg13_hv_nmos w=10u l=1u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u  $ wide, weak inversion holds the gate near 1 V
* R4 is drawn as ten equal straight segments, 642.4 um in all as before the
* split; the six extra heads add about 0.25 % (35 Ohm each).
XR4A   r4      r4a    vss   rppd w=2u l=64.24u  $ R4, 83 kOhm, 3 uA at 0.25 V
XR4B   r4a     r4b    vss   rppd w=2u l=64.24u
XR4C   r4b     r4c    vss   rppd w=2u l=64.24u
XR4D   r4c     r4d    vss   rppd w=2u l=64.24u
XR4E   r4d     r4e    vss   rppd w=2u l=64.24u
XR4F   r4e     r4f    vss   rppd w=2u l=64.24u
XR4G   r4f     r4g    vss   rppd w=2u l=64.24u
XR4H   r4g     r4h    vss   rppd w=2u l=64.24u
XR4I   r4h     r4i    vss   rppd w=2u l=64.24u
XR4J   r4i     vss    vss   rppd w=2u l=64.24u

* -----------------------------------------------------------------------------
* Current mirrors
* -----------------------------------------------------------------------------
XMP1   pg      pg     vdd   vdd  sg13_hv_pmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u  $ long, 1:1 copy of Iconst
XMP2   ng      pg     vdd   vdd  sg13_hv_pmos w=8u l=8u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u  $ long, 1:1 copy of Iconst
* The reference drain is held at vref - VGS, close to ec, so the 1:4 ratio
* moves by less than 1 % over temperature.
XMC    ng      vref   nx    vss  sg13_hv_nmos w=32u l=1u ng=1 as=12.16p ad=12.16p ps=64.76u pd=64.76u  $ wide, puts nx near ec
XMD    nx      ng     vss   vss  sg13_hv_nmos w=16u l=4u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u  $ reference unit, 3 uA, same l as the outputs
XMO1   ec      ng     vss   vss  sg13_hv_nmos w=16u l=4u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u  $ four units, 12 uA, VDSAT near 0.14 V at ec
XMO2   ec      ng     vss   vss  sg13_hv_nmos w=16u l=4u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMO3   ec      ng     vss   vss  sg13_hv_nmos w=16u l=4u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u
XMO4   ec      ng     vss   vss  sg13_hv_nmos w=16u l=4u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u

* -----------------------------------------------------------------------------
* Qc and R3
* -----------------------------------------------------------------------------
XMQ    vdd     vcas   qc    vss  sg13_hv_nmos w=16u l=1u ng=1 as=6.08p ad=6.08p ps=32.76u pd=32.76u  $ as the core cascodes, qc near vref
* R3 is drawn as four equal straight segments, 147 um in all as before the
* split; the three extra heads add about 0.55 % (35 Ohm each).
XR3A   ec      r3a    vss   rppd w=2u l=36.75u  $ about 19 kOhm, the length sets R2/R3
XR3B   r3a     r3b    vss   rppd w=2u l=36.75u
XR3C   r3b     r3c    vss   rppd w=2u l=36.75u
XR3D   r3c     e      vss   rppd w=2u l=36.75u
* Qc, 64 units at the current density of Q1, self-heating off as in the core
XQC1   qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC2   qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC3   qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC4   qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC5   qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC6   qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC7   qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC8   qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC9   qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC10  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC11  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC12  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC13  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC14  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC15  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC16  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC17  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC18  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC19  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC20  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC21  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC22  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC23  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC24  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC25  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC26  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC27  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC28  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC29  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC30  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC31  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC32  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC33  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC34  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC35  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC36  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC37  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC38  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC39  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC40  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC41  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC42  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC43  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC44  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC45  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC46  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC47  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC48  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC49  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC50  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC51  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC52  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC53  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC54  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC55  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC56  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC57  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC58  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC59  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC60  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC61  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC62  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC63  qc      vb     ec    vss  npn13G2 Nx=1 selft=0
XQC64  qc      vb     ec    vss  npn13G2 Nx=1 selft=0

.ends vref_curv
