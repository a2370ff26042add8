* codes: VREF over all 32 trim codes, operating points at 27 C
* =============================================================================
* codes.sp  VREF at every trim code on transistors
* =============================================================================
.include ../spice/vref_top.spice
.include ../spice/vref_core.spice
.include ../spice/vref_opamp.spice
.include ../spice/vref_trim.spice
.include ../spice/vref_curv.spice
.include ../spice/vref_bias.spice
.include ../spice/vref_startup.spice
.include vr0.inc
.include nodeset.inc
.option method=gear reltol=1e-4 klu
.save v(supply) v(vref) v(xdut.xloop.g1) v(xdut.xloop.xcore.c2)

* -----------------------------------------------------------------------------
* Supply, pins and load
* -----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 10
vtrim0 drive0 0 0
vtrim1 drive1 0 0
vtrim2 drive2 0 0
vtrim3 drive3 0 0
vtrim4 drive4 0 {vdd}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 ready vref_top
cload vref 0 10p
cready ready 0 50f

* -----------------------------------------------------------------------------
* Code sweep
* -----------------------------------------------------------------------------
* Each code is solved as its own operating point from the mid-code nodesets,
* not as a DC sweep over the code, because a sweep carried false states from
* one code into the next at slow_cold. A code whose op-amp inputs differ by
* more than 1 mV voids the figures.
.control
let vref_code = vector(32)
let closed = vector(32)
let high = @vsupply[dc]
let code = 0
while code < 32
  let level0 = high * (code % 2)
  let level1 = high * (floor(code / 2) % 2)
  let level2 = high * (floor(code / 4) % 2)
  let level3 = high * (floor(code / 8) % 2)
  let level4 = high * (floor(code / 16) % 2)
  alter @vtrim0[dc] = $&level0
  alter @vtrim1[dc] = $&level1
  alter @vtrim2[dc] = $&level2
  alter @vtrim3[dc] = $&level3
  alter @vtrim4[dc] = $&level4
  op
  let vref_code[code] = v(vref)
  let closed[code] = abs(v(xdut.xloop.g1) - v(xdut.xloop.xcore.c2)) lt 1m
  let closed_now = closed[code]
  echo "code $&code vref $&v(vref) closed $&closed_now"
  destroy all
  let code = code + 1
end

* Figures
let step = 100 * (vref_code[1,31] / vref_code[0,30] - 1)
let middle = (vref_code[15] + vref_code[16]) / 2
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)
let low_end_pct = 100 * (vref_code[0] / middle - 1)
let high_end_pct = 100 * (vref_code[31] / middle - 1)
let vref_code16_v = vref_code[16]
if vecmin(closed) = 1
  let trim_code = vector(32)
  setscale trim_code
  wrdata codes.txt vref_code
  echo "step_min_pct = $&step_min_pct"
  echo "step_max_pct = $&step_max_pct"
  echo "low_end_pct = $&low_end_pct"
  echo "high_end_pct = $&high_end_pct"
  echo "vref_code16_v = $&vref_code16_v"
else
  echo "error: an operating point left the loop open, no figures printed"
end
.endc
.end
