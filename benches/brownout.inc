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

* -----------------------------------------------------------------------------
* Case settings
* -----------------------------------------------------------------------------
* The supply ramps up in 10 us, settles, falls at tdip to vlow in one edge,
* holds there and returns in one edge of the same length.
.param ramp  = 10u
.param tdip  = 80u
.param vlow  = 0
.param edge  = 1u
.param hold  = 2u

* -----------------------------------------------------------------------------
* Supply, trim pins and load
* -----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip + edge} {vlow} {tdip + edge + hold} {vlow} {tdip + 2*edge + hold} {vdd})
rsupply supply vdd 10
vhigh   high   0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip + edge} {vlow} {tdip + edge + hold} {vlow} {tdip + 2*edge + hold} {vdd})
rtrim4 high trim4 1k
rtrim3 0    trim3 1k
rtrim2 0    trim2 1k
rtrim1 0    trim1 1k
rtrim0 0    trim0 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vref_top
cload vref 0 10p

.save v(vref)

* -----------------------------------------------------------------------------
* Cases and figures
* -----------------------------------------------------------------------------
* The deck that includes this file sets the vectors edge and hold first. Each
* dip is judged against VREF settled before it (70 to 80 us): its peak above
* that value, and its error 20 us after the supply is back.
.control
alterparam edge = $&edge
alterparam hold = $&hold
let tback = 80u + 2*edge + hold
let tsettle = tback + 20u
let tstop = tback + 40u
let peak_worst = -100
let settle_worst = 0
foreach depth 0 0.5 1.0 1.5 2.0 2.5
  alterparam vlow = $depth
  reset
  tran 0.1u $&tstop 0 0.1u
  meas tran before avg v(vref) from=70u to=80u
  let overshoot = 100 * (v(vref) / before - 1)
  meas tran peak max overshoot from=80u to=$&tstop
  meas tran settle find overshoot at=$&tsettle
  echo "dip to $depth V: peak $&peak %, error $&settle % 20 us after the return"
  if peak > peak_worst
    let peak_worst = peak
  end
  if abs(settle) > settle_worst
    let settle_worst = abs(settle)
  end
end
echo "peak_pct = $&peak_worst"
echo "settle_pct = $&settle_worst"
.endc
