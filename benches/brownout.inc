* =============================================================================
* brownout.inc  Supply dips of every depth, shared by the brownout benches
* =============================================================================
.include ../spice/vref_top.spice
.include ../spice/vref_core.spice
.include ../spice/vref_opamp.spice
.include ../spice/vref_trim.spice
.include ../spice/vref_curv.spice
.include ../spice/vref_bias.spice
.include ../spice/vref_startup.spice
.option method=gear reltol=1e-4 klu

* With ngspice's default truncation error control a dip to 0 V stopped with
* a time step too small in a core npn13G2 at the reset's release; trtol=1
* runs every case, as on the ramps.
.option trtol=1

* -----------------------------------------------------------------------------
* Case settings
* -----------------------------------------------------------------------------
* The supply ramps up in 10 us and settles. From 80 us it dips to 0, 0.5,
* 1.0, 1.5, 2.0 and 2.5 V in turn, each dip falling in one edge, holding and
* returning in one edge of the same length, 50 us apart. A dip to 1.5 V or
* below resets the macro, which then starts afresh, so one run carries the
* grid with one power-up.
.param edge  = 1u
.param hold  = 2u
.param t0 = {80u + 0 * (2 * edge + hold + 50u)}
.param t1 = {80u + 1 * (2 * edge + hold + 50u)}
.param t2 = {80u + 2 * (2 * edge + hold + 50u)}
.param t3 = {80u + 3 * (2 * edge + hold + 50u)}
.param t4 = {80u + 4 * (2 * edge + hold + 50u)}
.param t5 = {80u + 5 * (2 * edge + hold + 50u)}

* -----------------------------------------------------------------------------
* Supply, trim pins and load
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 10u {vdd}
+ {t0} {vdd} {t0 + edge} 0 {t0 + edge + hold} 0 {t0 + 2 * edge + hold} {vdd}
+ {t1} {vdd} {t1 + edge} 0.5 {t1 + edge + hold} 0.5 {t1 + 2 * edge + hold} {vdd}
+ {t2} {vdd} {t2 + edge} 1.0 {t2 + edge + hold} 1.0 {t2 + 2 * edge + hold} {vdd}
+ {t3} {vdd} {t3 + edge} 1.5 {t3 + edge + hold} 1.5 {t3 + 2 * edge + hold} {vdd}
+ {t4} {vdd} {t4 + edge} 2.0 {t4 + edge + hold} 2.0 {t4 + 2 * edge + hold} {vdd}
+ {t5} {vdd} {t5 + edge} 2.5 {t5 + edge + hold} 2.5 {t5 + 2 * edge + hold} {vdd})
rsupply supply vdd 10
vhigh   high   0 pwl(0 0 10u {vdd}
+ {t0} {vdd} {t0 + edge} 0 {t0 + edge + hold} 0 {t0 + 2 * edge + hold} {vdd}
+ {t1} {vdd} {t1 + edge} 0.5 {t1 + edge + hold} 0.5 {t1 + 2 * edge + hold} {vdd}
+ {t2} {vdd} {t2 + edge} 1.0 {t2 + edge + hold} 1.0 {t2 + 2 * edge + hold} {vdd}
+ {t3} {vdd} {t3 + edge} 1.5 {t3 + edge + hold} 1.5 {t3 + 2 * edge + hold} {vdd}
+ {t4} {vdd} {t4 + edge} 2.0 {t4 + edge + hold} 2.0 {t4 + 2 * edge + hold} {vdd}
+ {t5} {vdd} {t5 + edge} 2.5 {t5 + edge + hold} 2.5 {t5 + 2 * edge + hold} {vdd})
rtrim4 high trim4 1k
rtrim3 0    trim3 1k
rtrim2 0    trim2 1k
rtrim1 0    trim1 1k
rtrim0 0    trim0 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready vref_top
cload vref 0 10p
cready ready 0 50f

.save v(vref) v(vdd) v(ready)
+ v(xdut.xloop.xcore.q1c) v(xdut.xloop.e)
+ v(xdut.xloop.xcore.q2c) v(xdut.xloop.xcore.e2)
+ v(xdut.xloop.xcore.q3col) v(xdut.xloop.xcore.e3)
+ v(xdut.xloop.xcurv.qc) v(xdut.xloop.xcurv.ec)
+ v(xdut.xloop.xstart.q1c) v(xdut.xloop.xstart.et)
+ v(xdut.xloop.xstart.q2c) v(xdut.xloop.xstart.e2)

* -----------------------------------------------------------------------------
* Cases and figures
* -----------------------------------------------------------------------------
* The deck that includes this file sets the vectors edge and hold first. Each
* dip is judged against VREF settled before it (the 10 us before its fall):
* its peak above that value until the next dip, its error 20 us after the
* supply is back, and its largest error while READY is high, in the hold and
* from 10 us after the return. During the edges, and the loop's settling
* after them, VREF moves by the loop's supply rejection, which READY does
* not bound; the datasheet gives that excursion against the edge's slope.
* The step limit is 0.2 us. Against the 50 ns limit of the CI run of commit
* a1a0ecb (whose reset stretch had 19 segments), the twelve runs of the grid
* gave the same worst peaks within 0.02 % of VREF and the same errors while
* READY is high within 0.01 %, in 1,830 s of CPU time against about 3,110 s
* (scratch runs, start-up block on its schematic). With interp and this
* limit ngspice wrote a false waveform, so every time point is kept.
.control
alterparam edge = $&edge
alterparam hold = $&hold
let period = 2 * edge + hold + 50u
let tstop = 80u + 6 * period
let peak_worst = -100
let settle_worst = 0
let ready_worst = 0
reset
tran 0.2u $&tstop 0 0.2u
meas tran supply_top find v(vdd) at=75u
let ready_half = 0.5 * supply_top
let index = 0
while index < 6
  let tdip = 80u + index * period
  let tfrom = tdip - 10u
  let tlow = tdip + edge
  let trise = tdip + edge + hold
  let tback = tdip + 2 * edge + hold
  let tsettle = tback + 20u
  let tafter = tback + 10u
  let tnext = tdip + period
  meas tran before avg v(vref) from=$&tfrom to=$&tdip
  let overshoot = 100 * (v(vref) / before - 1)
  meas tran peak max overshoot from=$&tdip to=$&tnext
  meas tran settle find overshoot at=$&tsettle
  let ready_error = abs(overshoot) * (v(ready) gt ready_half)
  meas tran ready_held max ready_error from=$&tlow to=$&trise
  meas tran ready_after max ready_error from=$&tafter to=$&tnext
  compose ready_pair values $&ready_held $&ready_after
  let ready_err = vecmax(ready_pair)
  let depth = 0.5 * index
  echo "dip to $&depth V: peak $&peak %, error $&settle % 20 us after the return, $&ready_err % while READY is high"
  if peak > peak_worst
    let peak_worst = peak
  end
  if abs(settle) > settle_worst
    let settle_worst = abs(settle)
  end
  if ready_err > ready_worst
    let ready_worst = ready_err
  end
  let index = index + 1
end
echo "peak_pct = $&peak_worst"
echo "settle_pct = $&settle_worst"
echo "ready_error_pct = $&ready_worst"
* Highest VCE of every npn13G2 over the whole run: the core's Q1, Q2 and Q3,
* the Qc group and the supply monitor's Q1 and Q2
let vce_q1 = v(xdut.xloop.xcore.q1c) - v(xdut.xloop.e)
let vce_q2 = v(xdut.xloop.xcore.q2c) - v(xdut.xloop.xcore.e2)
let vce_q3 = v(xdut.xloop.xcore.q3col) - v(xdut.xloop.xcore.e3)
let vce_qc = v(xdut.xloop.xcurv.qc) - v(xdut.xloop.xcurv.ec)
let vce_m1 = v(xdut.xloop.xstart.q1c) - v(xdut.xloop.xstart.et)
let vce_m2 = v(xdut.xloop.xstart.q2c) - v(xdut.xloop.xstart.e2)
compose vce_all values vecmax(vce_q1) vecmax(vce_q2) vecmax(vce_q3) vecmax(vce_qc) vecmax(vce_m1) vecmax(vce_m2)
let vce_max = vecmax(vce_all)
echo "vce_max_v = $&vce_max"
.endc
