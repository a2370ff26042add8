* function: VREF at mid code after power-up
* =============================================================================
* function.sp  VREF at mid code after power-up
* =============================================================================
.include ../spice/vref_top.spice
.include ../spice/vref_core.spice
.include ../spice/vref_opamp.spice
.include ../spice/vref_trim.spice
.include ../spice/vref_curv.spice
.include ../spice/vref_bias.spice
.include ../spice/vref_startup.spice
.include vr0.inc
.option method=gear reltol=1e-4 klu trtol=1

* Supply and pins through their source impedance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vhigh high 0 pwl(0 0 10u {vdd})
rtrim4 high trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready vref_top
cload vref 0 10p
cready ready 0 50f

* With ngspice's default truncation error control, the op-amp with its load
* mirror's diode on d1 stopped 17 us into the ramp with a time step too small
* in Q3 (typ) and gave no figure, so the run sets trtol=1 with a 0.1 us step
* limit. VREF is settled within a microvolt 40 us after the ramp.
.tran 0.1u 70u 0 0.1u
.meas tran vref_v avg v(vref) from=60u to=70u
.meas tran vref_error_pct param='(vref_v/vr0 - 1)*100'
.end
