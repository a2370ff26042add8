supply_steps: VREF and the reset over supply steps that stay above the thresholds
* =============================================================================
* supply_steps.sp  Supply steps within 2.8 to 3.6 V with 1 us and 10 us edges
* =============================================================================
.include ../spice/vref_top.spice
.include ../spice/vref_core.spice
.include ../spice/vref_opamp.spice
.include ../spice/vref_trim.spice
.include ../spice/vref_curv.spice
.include ../spice/vref_bias.spice
.include ../spice/vref_startup.spice
.option method=gear reltol=1e-4 klu trtol=1

* -----------------------------------------------------------------------------
* Case settings
* -----------------------------------------------------------------------------
* The supply ramps to 3.6 V in 10 us and settles until 60 us. It then steps
* down by 0.2 V, 0.6 V and 0.8 V in turn, each in one edge of length edge,
* holding 30 us down and 30 us back at 3.6 V. The trim pins follow it.
.param edge = 1u
.param t1 = {60u}
.param t2 = {t1 + 60u + 2 * edge}
.param t3 = {t2 + 60u + 2 * edge}

* -----------------------------------------------------------------------------
* Supply, trim pins and load
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 10u 3.6 {t1} 3.6 {t1 + edge} 3.4 {t1 + 30u + edge} 3.4 {t1 + 30u + 2 * edge} 3.6
+ {t2} 3.6 {t2 + edge} 3.0 {t2 + 30u + edge} 3.0 {t2 + 30u + 2 * edge} 3.6
+ {t3} 3.6 {t3 + edge} 2.8 {t3 + 30u + edge} 2.8 {t3 + 30u + 2 * edge} 3.6)
rsupply supply vdd 10
vhigh   high   0 pwl(0 0 10u 3.6 {t1} 3.6 {t1 + edge} 3.4 {t1 + 30u + edge} 3.4 {t1 + 30u + 2 * edge} 3.6
+ {t2} 3.6 {t2 + edge} 3.0 {t2 + 30u + edge} 3.0 {t2 + 30u + 2 * edge} 3.6
+ {t3} 3.6 {t3 + edge} 2.8 {t3 + 30u + edge} 2.8 {t3 + 30u + 2 * edge} 3.6)
rtrim4 high trim4 1k
rtrim3 0    trim3 1k
rtrim2 0    trim2 1k
rtrim1 0    trim1 1k
rtrim0 0    trim0 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready vref_top
cload vref 0 10p
cready ready 0 50f

.save v(vref) v(vdd) v(ready) v(xdut.xloop.xstart.reset)

* -----------------------------------------------------------------------------
* Cases and figures
* -----------------------------------------------------------------------------
* VREF's largest excursion from its value before the steps is printed for
* each step and edge, for the datasheet. The steps of 0.2 V and 0.6 V stay
* within 3.0 to 3.6 V and must not reset the macro.
* The step limit is 0.2 us, one print step. Against 0.1 us it moved no
* excursion by more than 0.03 % of VREF (scratch runs at the three corners,
* against the CI run of commit a1a0ecb).
.control
let reset_worst = 0
foreach edge 1u 10u
  alterparam edge = $edge
  reset
  let step2 = 120u + 2 * $edge
  let step3 = 180u + 4 * $edge
  let stop = 240u + 6 * $edge
  tran 0.2u $&stop 0 0.2u
  meas tran before avg v(vref) from=50u to=60u
  let excursion = 100 * (v(vref) / before - 1)
  meas tran low_02 min excursion from=60u to=$&step2
  meas tran high_02 max excursion from=60u to=$&step2
  meas tran low_06 min excursion from=$&step2 to=$&step3
  meas tran high_06 max excursion from=$&step2 to=$&step3
  meas tran low_08 min excursion from=$&step3 to=$&stop
  meas tran high_08 max excursion from=$&step3 to=$&stop
  meas tran reset_high max v(xdut.xloop.xstart.reset) from=60u to=$&step3
  meas tran ready_min min v(ready) from=60u to=$&stop
  echo "edges of $edge: 0.2 V step $&low_02 to $&high_02 %, 0.6 V step $&low_06 to $&high_06 %, 0.8 V step $&low_08 to $&high_08 %, reset up to $&reset_high V, READY down to $&ready_min V"
  if reset_high > reset_worst
    let reset_worst = reset_high
  end
end
echo "reset_in_range_v = $&reset_worst"
.endc
.end
