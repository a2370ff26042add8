* supply: idle supply current of the macro, from a power-up transient
* =============================================================================
* supply.sp  Idle supply current after power-up
* =============================================================================
* The current is read at rest, 120 us to 150 us after a 10 us supply ramp
* from 0 V, so it includes whatever state the power-up leaves behind (a
* start-up device still conducting would show here). No operating point is
* used for the figure.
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

.tran 0.1u 150u
* ngspice counts a source's current positive into its + node: the supply
* delivers -i(vsupply)
.meas tran idd_a avg par('-i(vsupply)') from=120u to=150u
.meas tran idd_ua param='idd_a*1e6'
.meas tran vref_v avg v(vref) from=120u to=150u
.end
