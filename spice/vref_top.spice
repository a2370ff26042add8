* =============================================================================
* vref_top.spice  Macro top level and its loop-break wrapper
* =============================================================================
* -----------------------------------------------------------------------------
* Every block wired, with both loops open at a pair of ports
* -----------------------------------------------------------------------------
.subckt vref_loop vdd vss amp_out vref ota_out fgate trim0 trim1 trim2 trim3 trim4 ready
xcore  vdd vss vref vb e vcas t0 c1 g1 tail d1 d2 vt q3c vref_core
xamp   vdd vss tail d1 d2 amp_out nbias q3c hold vref_opamp
xtrim  vdd vss t0 c1 g1 trim0 trim1 trim2 trim3 trim4 vref_trim
xcurv  vdd vss vref vb e vcas vt nbias ota_out fgate vref_curv
xbias  vdd vss vref vcas q3c nbias vref_bias
xstart vdd vss vref d1 d2 hold ready vref_startup

* Estimated wire loads between blocks
xw1  vref    vss cparasitic c=60f     $ runs to every block
xw2  vb      vss cparasitic c=40f     $ npn bases, Qc and divider
xw3  e       vss cparasitic c=30f     $ emitters, R3
xw4  vcas    vss cparasitic c=30f     $ four cascode gates
xw5  g1      vss cparasitic c=15f     $ switch tree to pair
xw6  t0      vss cparasitic c=10f
xw7  c1      vss cparasitic c=10f
xw8  tail    vss cparasitic c=10f
xw9  d1      vss cparasitic c=35f     $ pair in the core, load in the op-amp, reset switch
xw10 d2      vss cparasitic c=25f     $ mirror in the op-amp, pair in the core, M6 sense
xw11 nbias   vss cparasitic c=20f
xw12 q3c     vss cparasitic c=10f
xw13 vt      vss cparasitic c=10f
xw14 amp_out vss cparasitic c=10f
xw15 hold    vss cparasitic c=20f     $ limiter to the start-up block
xw16 ready   vss cparasitic c=20f
.ends vref_loop

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------
.subckt vref_top VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 READY
xloop VDD VSS VREF VREF fgate fgate TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 READY vref_loop
.ends vref_top
