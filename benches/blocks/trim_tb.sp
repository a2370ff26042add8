trim_tb
* =============================================================================
* trim_tb.sp  Trim ladder and selector over all 32 codes
* =============================================================================
.include ../../spice/vref_trim.spice
.option method=gear reltol=1e-4 klu
* The shunt lets every code's operating point converge with RL1 drawn as a
* chain, where gmin stepping stalls at its joints. It draws about 0.02 pA
* against a rest current of 3 pA.
.option rshunt=1e17

* -----------------------------------------------------------------------------
* Supply, core stand-ins and pins
* -----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 10

* RL1 of the core, the 11-segment chain above the ladder as drawn, and I1
* held at its 27 C value so that the taps sit near VDD - 0.8 V at every corner
xrl1_0  vdd    rl1_1  0 rppd w=2u l=44.58u
xrl1_1  rl1_1  rl1_2  0 rppd w=2u l=44.58u
xrl1_2  rl1_2  rl1_3  0 rppd w=2u l=44.58u
xrl1_3  rl1_3  rl1_4  0 rppd w=2u l=44.58u
xrl1_4  rl1_4  rl1_5  0 rppd w=2u l=44.58u
xrl1_5  rl1_5  rl1_6  0 rppd w=2u l=44.58u
xrl1_6  rl1_6  rl1_7  0 rppd w=2u l=44.58u
xrl1_7  rl1_7  rl1_8  0 rppd w=2u l=44.58u
xrl1_8  rl1_8  rl1_9  0 rppd w=2u l=44.58u
xrl1_9  rl1_9  rl1_10 0 rppd w=2u l=44.58u
xrl1_10 rl1_10 t0     0 rppd w=2u l=44.58u
iload c1 0 12u

* op-amp input gate, and a test current that measures the switch path
cgate g1 0 0.6p
itest g1 0 0

vtrim0 drive0 0 0
vtrim1 drive1 0 0
vtrim2 drive2 0 0
vtrim3 drive3 0 0
vtrim4 drive4 0 0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k

xtrim vdd 0 t0 c1 g1 trim0 trim1 trim2 trim3 trim4 vref_trim

* -----------------------------------------------------------------------------
* Code sweep
* -----------------------------------------------------------------------------
* Two operating points a code: the tap resistance below VDD with no current
* in the tree, then 100 nA drawn out of g1. The extra drop at g1 is the tap's
* own source resistance, which is the ladder above it, plus the switch path.
.control
let tap_ohm = vector(32)
let switch_ohm = vector(32)
let tap_volt = vector(32)
let idd = vector(32)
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
  alter @itest[dc] = 0
  op
  let tap_ohm[code] = (v(vdd) - v(g1)) / 12u
  let idd[code] = -i(vsupply) - 12u
  let tap_volt[code] = v(g1)
  destroy all
  alter @itest[dc] = 100n
  op
  let switch_ohm[code] = (tap_volt[code] - v(g1)) / 100n - tap_ohm[code]
  destroy all
  let code = code + 1
end

* Figures
let step = 100 * (tap_ohm[0,30] / tap_ohm[1,31] - 1)
let ladder_ohm = tap_ohm[0] - tap_ohm[31]
let tap_step_min_pct = vecmin(step)
let tap_step_max_pct = vecmax(step)
let switch_min_ohm = vecmin(switch_ohm)
let switch_max_ohm = vecmax(switch_ohm)
let idd_rest_max_ua = 1e6 * vecmax(abs(idd))
print tap_ohm switch_ohm
echo "ladder_ohm = $&ladder_ohm"
echo "tap_step_min_pct = $&tap_step_min_pct"
echo "tap_step_max_pct = $&tap_step_max_pct"
echo "switch_min_ohm = $&switch_min_ohm"
echo "switch_max_ohm = $&switch_max_ohm"
echo "idd_rest_max_ua = $&idd_rest_max_ua"
.endc
.end
