.. ============================================================================
.. failures.rst  Design failures met and their fixes
.. ============================================================================

Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run or
bench that showed them.

1 Bias loop held off with VCAS low
----------------------------------

In the first cut of the bias block the loop could rest with VCAS low. The
cascodes then starve Q3, the PMOS mirror gives no current and VCAS stays
low, a second and dead state of the bias loop (bias block bench, typ). The
rhigh trickle now runs from the mirror's gate node q3c to VSS, so the
mirror always conducts some current whatever VCAS does.

2 Operating point of the whole circuit does not converge
--------------------------------------------------------

An operating point of the whole macro from zero fails in ngspice: gmin and
source stepping stall in the start-up and bias loops, and the transient
fallback reports a time step too small. The operating-point benches include
nodesets written by ``scripts/make_nodeset.py`` from power-up transients at
27 C and -40 C. These are starting values only.

3 DC temperature sweeps stepped into false solutions
----------------------------------------------------

A DC sweep of temperature at the slow corner gave VREF values that jumped by
several percent from one degree to the next, with the op-amp inputs balanced,
while the power-up transient at the same temperature gave a smooth curve
(1.0708 V at 27 C, 1.0691 V at -40 C, slow_cold). The forced-VREF run of the
core shows a clean slope of about -1.6 V/V at the op-amp input, so the core
itself is sound. The trim and temperature bench now changes the code as a
tester does, in a transient from the settled mid-code state, and takes the
nodesets of its temperature sweeps from the end of that transient. The
sweeps run from 25 C up and down in 5 C steps. A sample fails when VREF's
second difference between steps exceeds 1 mV, when the two sweeps disagree
at 25 C by more than 1 uV, when a point is missing, when the operating point
at the chosen code lies more than 20 uV from the settled transient, or when
the processes disagree at mid code by more than 1 uV.

4 First cut of the core too PTAT
--------------------------------

With R2 at 176.2 um and Ra at 65.5 um, VREF rose by 76 uV/K and sat 0.46 %
above VR0 at mid code (whole circuit, typical corner, operating point
sweep). The PTAT share was cut by shortening R2 to 166.8 um, which lowers VB0
to about 1.013 V, and the gain was set by lengthening Ra to 100.2 um, so that
VREF at mid code lay within 0.07 % of VR0 (function bench, typ). The
untrimmed drift then fell to about 1.5 mV peak to peak. For the layout both
are now chains of unit segments (note 9).

5 Trim range short at the low end
---------------------------------

With 31 equal ladder segments the VREF step fell from 0.138 % to 0.122 %
across the range, because the tap moves the current ratio and not VREF
directly, and code 0 reached only -1.93 % against VREF(15.5) (codes bench,
typ). The segments are now graded from 2.53 um at t0 to 3.065 um at c1, so
each code moves VREF by the same 0.135 %, and the ends reach -2.10 % and
+2.10 %. The trim calculator's step was changed to 0.135 % to match.

6 Time step too small on the slow supply ramp
---------------------------------------------

During the 1 ms supply ramp VREF follows VDD up to about 1.44 V at typ
before the loop takes over near VDD = 1.8 V, and ngspice stopped at the
take-over with a time step too small. The start-up benches cap the time step
at 0.2 us. The overshoot itself is recorded as open in the design review.

7 False small-signal results at the outer corners
-------------------------------------------------

With the nodesets of the typical corner the loop bench at fast_hot spent
over 800 s in gmin and source stepping, and the PSRR bench at slow_cold
reported a different operating point from the power-up transient. The
nodesets are now written for each locked corner (``benches/nodeset_corners.inc``,
from power-up transients at each corner's process, supply and temperature),
and the supply chooses among them. The loop bench at fast_hot still falls
back to ngspice's transient operating point for each analysis and takes
about 80 s; its VREF agrees with the nodeset within 20 uV.

8 Power-up overshoot at low supply
----------------------------------

During a 100 us supply ramp VREF rose to 1.60 V at typ, 51 % above its final
value, near VDD = 1.8 V, and a supply dip did the same. Between about 1.6 V
and 2.2 V of VDD the cascode gate sits at VDD, so the npn collectors saturate
and the core gives the op-amp no differential signal. The input pair's tail
then falls to about 0.2 V, d1 rests low and M6 sources 12 to 15 uA into VREF.
A headroom limiter was added to the op-amp. A sense device on the tail holds
a node low in regulation, where the tail sits at 1.08 V or more, and lets it
rise when the tail collapses, which pulls d2 down so that M3 turns M6 off.
The overshoot bench now holds the peaks of 10 us, 100 us and 1 ms ramps and
of supply dips to 5 % at every corner.

9 Supply rejection falling from 1 kHz
-------------------------------------

The 10 us ramp still peaked 14.5 % above final at typ after the limiter. The
cause was supply rejection at high frequency. The Miller capacitor tied M6's
gate to VREF, and every node of the first stage follows VDD, because the
core's loads hang from it, so the capacitor coupled VDD into VREF (55, 35 and
15 dB at 1 kHz, 10 kHz and 100 kHz, typ). A capacitor from d1 to VDD and an
Ahuja return through a PMOS cascode both failed, since those nodes follow VDD
too and the phase margin was lost. The capacitor now returns through an NMOS
common gate held from ground (current-buffer compensation), with a matching
branch on d2. Its inner loop crossed 0 dB again near 2.5 MHz, which 4 pF from
d1 to VDD damps, and the loop bench takes the smaller margin of the first and
the last crossing. The drawn core's wiring then took the margin at typ from
61 to 47 degrees with 12 pF, so the capacitor is 18 pF, and the second
stage's sink was cut to 2 uA to keep the supply current under 80 uA at
fast_hot too (77.5 uA, supply bench, fast_hot, with the core extracted).

10 Chains of resistor segments move VREF at mid code
----------------------------------------------------

Drawing R1, R2, RL1, RL2, Ra, Rb, Rt and R5 as chains of straight unit
segments, as the layout needs, moved VREF at mid code at typ from 0.068 % to
0.138 % above VR0 on the schematic (function bench), because each segment's
end resistance and the rounding to whole segments change the ratios. The
production trim takes this up (code 15 at typ), and the extracted core gives
0.137 % (core_vref_mid_code, typ).

11 No operating point at 3.6 V with the drawn core
--------------------------------------------------

With the resistor chains, and more so with the extracted core, ngspice found
no operating point at the fast_hot supply of 3.6 V. Newton, gmin stepping and
source stepping failed from the corner's nodesets and even from nodesets of
every node of a settled power-up, with the kit's resistor and npn models,
with linear resistors in their place, with self-heating and the dummy npns
removed, and with rshunt, pivot and stepping options. The transient fallback
then ended in the off state, and the PSRR bench read a false flat 20 to 32 dB.
The small-signal benches now power the circuit up and hold every node at its
settled voltage through a 1 TH inductor to a source, so the operating point
is the settled state and the inductors vanish from 1 Hz up. No pin may carry
more than 1 nA at the operating point. At typ the held and the converged
operating points give the same rejection within 0.04 dB. The trim bench's
sweeps, which need a free operating point, name only the nodes of the corner
file in their nodesets, with the sample's own values. Nodesets on every node
of the extracted core stopped the sweep at fast_hot, where these nodes solve
at once.

12 Extracted core slow under the default solver
-----------------------------------------------

A 150 us power-up of the whole circuit with the extracted core took 302 s at
fast_hot with ngspice's default sparse solver, against 6.7 s on the
schematic. Almost all of the time went into matrix factoring. The KLU solver
(``.option klu``) runs the same power-up in 10.8 s. Under KLU a nodeset on a
net that joins only resistors stops the run, because the kit's resistor model
gives such a net no diagonal entry, so the nodeset writers leave those nets
out.

13 Overshoot on a fast return from a supply dip
-----------------------------------------------

With the limiter's sense at 20/1, a supply that dipped to 1.5 V and came
back within 1 us lifted VREF 6.92 % above final at slow_cold and 5.30 % at
fast_hot (overshoot bench). The sense let the limiter go as soon as the tail
passed about 0.78 V, while VDD was still rising and before the core had its
headroom back, so M6 drove VREF up. The designs tried are listed below, and
the last is built.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Attempt
     - Result (overshoot bench and scratch runs of its dip case)
   * - Sense 20/1, as first built
     - 1.5 V dip with 1 us edges 6.92 % (slow_cold), 2.34 % (typ), 5.30 %
       (fast_hot).
   * - 8 pF from d1 to VDD
     - 1.5 V dip 0.88, 1.65 and 4.33 %, but the loop's phase margin fell
       to 42.0 degrees at fast_hot (loop bench), so it was not kept.
   * - Sense 2/1, now built
     - 1.5 V dip 2.04 % or less at every corner; 2.0 V dip 3.54 % (typ),
       4.38 % (slow_cold) and 6.07 % (fast_hot). With the start-up detector
       of note 14 the CI run of commit 4b57c0e gives 3.55, 4.20 and
       6.04 %.
   * - 1 pF from VDD to the limiter's hold node, on top of the above
     - 2.0 V dip with 1 us edges 3.44, 3.48 and 3.79 %, but a 1 ms ramp
       then peaked 22.9 % above final at typ and a 100 us ramp 5.5 % at
       fast_hot (scratch runs of the overshoot bench's cases), so it was not
       kept.
   * - A current limit on M6, 32 by 8 um (12 uA at 27 C), on top of sense 2/1
     - 2.0 V dip with 1 us edges 3.70 % at fast_hot, but the loop's phase
       margin fell to 49.1 degrees there and 54.9 at typ (loop bench), so it
       was widened.
   * - A current limit on M6, 64 by 8 um (24 uA at 27 C)
     - 2.0 V dip with 1 us edges 3.25 % (fast_hot), 1.16 % (typ) and 0.57 %
       (slow_cold); phase margin 62.2, 70.4 and 75.8 degrees (CI run of
       commit ed439f9, SIGNOFF PASS). At the fast cold crossing (ff, 3.6 V,
       -40 C) a 1 ms ramp then peaked 16.8 % above final: the limit starved
       M6 while the bias came up, the op-amp drove M6's gate fully on, and
       M6 dumped its current once the bias rose (scratch run of the
       overshoot bench's ramp, 585 us into it).
   * - A current limit of 128 by 8 um (48 uA)
     - The crossing's 1 ms ramp 0.26 %, phase margin 69.2 degrees at
       fast_hot, but the limit's 1024 um2 of gate on q3c slowed the bias at
       start-up, and VREF was 9.8 % low 20 us after the 10 us ramp at
       slow_cold (startup bench).
   * - A current limit of 32 by 2 um (48 uA)
     - Start-up met, but phase margin 53.1 degrees at fast_hot and the fast
       dip 4.89 % at the fast cold crossing. The limit's gate capacitance
       from s6 to q3c bypasses its triode resistance in the loop's band, so
       a small gate degenerates M6.
   * - A current limit of 96 by 6 um (48 uA), now built
     - 2.0 V dip with 1 us edges 4.18 % (fast_hot), 2.07 % (typ) and 0.42 %
       (slow_cold); the crossing's 1 ms ramp 0.12 %; the 1 ms ramp with a
       1 uA load 1.64 % or less; phase margin 66.4, 75.6 and 81.7 degrees
       (CI run of commit 1e6683f, SIGNOFF PASS).

A scratch run of the 2.0 V dip case at fast_hot before the current limit
(the overshoot bench's supply, commit 1be27ea, node voltages every 0.1 us)
shows the cause. At 2.0 V the cascodes have no headroom, the loop does not
regulate and VREF sags to 0.92 V, while the limiter holds M6 off. On the
return edge the tail passes 0.6 V 0.1 us after the edge starts, at VDD =
2.15 V, and the limiter lets go. The core's collectors and VCAS lag the
edge, so the op-amp still sees VREF low by 0.23 V at its inputs (g1 - c2)
until VDD reaches about 2.9 V, 0.6 us into the edge, and M6 drove VREF from
0.91 V to 1.126 V meanwhile.

A later release of the limiter cannot cure this without a cost. The tail
stands at 1.08 V in regulation at slow_cold and 3.0 V, so its level leaves
no room above the 0.6 V release, and a release delayed in time (the 1 pF
to the hold node) is delayed on slow ramps too, where the 1 ms ramp then
overshoots. The
current limit acts instead on how fast M6 can charge VREF while the error
is false: a PMOS in M6's source, biased from the bias block's mirror gate,
passes M6's standing 4 to 5 uA in triode and saturates near 48 uA. Its gate
capacitance from s6 to q3c bypasses its triode resistance in the loop's
band, so a long gate keeps the margin, but the same capacitance loads q3c
and slows the bias at start-up, which sets the size between the two.

14 Slow start of some samples at slow_cold
------------------------------------------

On the 10 us ramp with 40 mismatch samples at slow_cold, four samples sat at
the start-up injector's release point near 0.73 V from 10 us to about 25 us,
and VREF was still 13 to 15 % low 20 us after the ramp (ramp10us bench). At
0.73 V and -40 C the core barely conducts, so the op-amp sees almost no
signal and M6's gate slews at about 0.04 V/us. The detector was lengthened
from 2 by 11 um to 1 by 22 um, which moves the release to 0.86 V at -40 C,
and all 40 samples then settle within 0.0043 % (ramp10us, slow_cold). The same bench stopped on
those samples 2.3 us into the ramp with a time step too small in Q3, and on
one more with a 50 ns step limit, so it runs with 20 ns.

15 Low-frequency noise above its stretch bounds
-----------------------------------------------

The output noise density at 10 Hz is 1.29 uV/rtHz at typ and the rms noise
from 0.1 to 10 Hz 9.98 uV (noise bench, typ, CI run of commit 1e6683f),
against stretch bounds of 1 uV/rtHz and 5 uV. The bounds are missed at every corner. A breakdown of
the noise power at 10 Hz (a scratch .noise run of the noise bench's circuit
at typ) puts 62 % of it in the flicker noise of the
op-amp's load mirror M3 and M4, whose gate area is 64 um2 each. A larger
mirror lowers it with the square root of the area, at the cost of the
first stage's pole. No change was made for a stretch row, and the rows are
printed as missed.

16 Model bench read an ec mirror ratio near 1.5
-----------------------------------------------

The first block run of the curvature branch's ec mirror held the branch's
supply at 0 V to keep its other devices off, and read a mirror ratio of 1.4
to 2.1 where the design has 4. With VDD at 0 V, the drain of the PMOS copy
of Iconst (MP2) sat at the reference gate near 1 V, above its n-well, and
the forward-biased junction took most of the injected reference current. The
block run now holds the branch's supply at VDD with MP2's gate at VDD, so the
copy is off, and reads 4.00 to 4.02 at the three corners (model bench).

17 Model without the base currents and the leakage
--------------------------------------------------

A model of VG(0), m', the resistor ratios, NF(T) and the curvature term
alone missed the transistors by 1.0 mV at typ with no base current, and by
2.1 mV at 125 C with no collector-substrate leakage, against the limit of
1 mV (the model bench's typ run at commit 1be27ea, each term removed in turn
by scripts/model_terms.py). The current gains of npn13G2 fall from about 1050 at -40 C to 410 at
125 C at Q1's density, so the base currents into VB, taken through Ra,
raise VREF by 0.24 mV at -40 C and by 0.95 mV at 125 C. Both terms are in the
model, whose error was then 0.35 mV at most at the three corners, and is
0.32 mV at most with the op-amp's output current limit (CI run of commit
1e6683f); the datasheet's table of the model's terms gives each share.

18 Overshoot after a supply dip
-------------------------------

After the supply dipped to under about 1.2 V and came back in 1 us, VREF
peaked up to 62 % above final (review of stages 2 and 3), and up to 121 %
with a 2 us hold (brownout benches on scratch decks of the schematic). A
fresh power-up with every node discharged stays under 0.6 %. Node groups of
the op-amp were discharged one at a time at the end of the dip in scratch
runs, and only the common-gate bias vcg mattered (61 % to 0.13 % at typ,
dip to 0.5 V held 20 us). During the dip vcg sits at the low supply. On the
return the bias mirror, whose gate q3c the trickle had pulled to ground,
bursts and lifts vcg, and so s1, ahead of VREF. Cc then draws its charge
from d1 through MCG1, M6 turns on and drives VREF up before the core
conducts. The headroom limiter did not act, because with the core off both
pair gates sit at VDD and the tail is high.

Two devices were added to the op-amp. A diode-connected NMOS (MVC, 2 by 2
um) from vcg to VREF keeps vcg within one threshold of VREF, and a series
NMOS on VREF (MLO, 4 by 1 um) keeps the limiter on until VREF is above
about 0.6 V, below the start-up release at every corner. Every dip held
100 us, and every dip with 10 us edges, then stays under 5 % at the three
corners, at most 4.3 % (brownout_fast_long_peak at fast_hot, CI run of
commit 1b23461). The load mirror's size change of note 19 came with them.

Dips to 0 to 1.0 V with 1 us edges held only 2 us still overshoot, up to
121 % at typ, 101 % at slow_cold and 82 % at fast_hot in scratch runs of the
schematics, and 92.7 %, 77.0 % and 67.2 % with the blocks extracted
(brownout_fast_short_peak, CI run of commit 1b23461). VREF has not decayed in 2 us, so the gate on VREF does not
hold the limiter, and vcg again leads. The attempts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Attempt
     - Dips with 1 us edges held 2 us, worst
     - Other dips of the grid, worst
   * - 1 Clamp and gated limiter above (built)
     - 121 % (typ, 0.5 V)
     - 3.6 % (fast_hot)
   * - 2 As 1, and an NMOS on hold pulling vcg to ground
     - 52 % (fast_hot, 2.0 V)
     - 65 % (fast_hot, 2.0 V, 10 us edges)
   * - 3 As 1, and vcg filtered by 1 MOhm and 1 pF
     - 61 % (fast_hot, 0.5 V; 8 cases run)
     - 2.9 % (typ, 0.5 V held 20 us)
   * - 4 As 1, and 0.3 pF from vcg to ground
     - 24 % (fast_hot, 0.5 V)
     - 7.1 % (slow_cold, dip to 0 V, 10 us edges)
   * - 5 As 1, and a PMOS switch in M6's source gated by hold, with 2 pF
       from hold to VDD
     - 98 % (slow_cold, 1.0 V; 5 cases run)
     - 0.14 % (2 cases run)

In attempt 5 the capacitor pushed hold below ground on the falling edge, so
the switch was on through the dip. Attempts 2 and 4 show that vcg must
neither be discharged while VREF is still up nor slowed while it is down,
so a fix needs a signal of the core's own state, which the op-amp does not
have. The brown-out reset in the start-up block supplies that signal: every return from
a dip below its falling threshold now restarts the macro as a fresh
power-up, and the dips to 0 to 1.5 V with 1 us edges held 2 us peak under
1 % (brownout_fast_short_peak, scratch runs of the start-up block's
schematic with every other block extracted).

19 Low-frequency noise after the load mirror's enlargement
----------------------------------------------------------

Note 15 put 62 % of the noise power at 10 Hz in the load mirror. A .noise
run at typ that prints each device's share, with every block drawn but the
op-amp, gave 1289 nV/rtHz at 10 Hz: the load mirror 1013 nV, the
compensation sinks 326 nV, the curvature branch 561 nV (its ec mirror's
reference, the Iconst OTA's loads and pair, and the PMOS copy of Iconst)
and the input pair in the core 456 nV. Three attempts were made against the
stretch bounds of 1000 nV/rtHz at 10 Hz and 5 uV from 0.1 to 10 Hz.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Attempt (typ, scratch .noise runs from the held power-up)
     - 10 Hz (nV/rtHz)
     - 0.1 to 10 Hz (uV)
     - Built
   * - 1 Load mirror M3 and M4 from 16 by 4 um to 32 by 8 um
     - 939
     - 6.88
     - yes
   * - 2 As 1, with the compensation sinks, the Iconst OTA, its PMOS copy
       and the ec mirror at four times their gate area
     - 759
     - 5.62
     - no
   * - 3 As 2, with the core's input pair at four times its gate area
     - 666
     - 5.04
     - no

The load mirror keeps its VSG at twice the width and length. The phase
margin at typ was 70.6 degrees with it (loop bench, op-amp on its
schematic, the other blocks drawn), against 75.6 degrees in the CI run of
commit 1e6683f, where only the core was drawn. Attempt 2 and 3 were estimates on edited
copies of the simulated netlist and were not built, because each costs
area and the input pair is part of the drawn core. With attempt 1 the
density at 10 Hz meets its bound at typ and slow_cold and misses it at
fast_hot (1171 nV/rtHz), and the band misses at every corner (5.77 to
8.62 uV, CI run of commit 1b23461).

20 Noise bench past its time limit with every block drawn
---------------------------------------------------------

With the trim ladder and the start-up circuit drawn as well, the noise
bench stopped at its own limit of 600 s at typ. A noise analysis solves
its operating point again, on the sparse solver that .noise needs, and
from zero that took dynamic gmin stepping for over 7 minutes, though the
held operating point on KLU took 5 s. A single frequency point took as long
as the whole sweep, so the sweep itself was not the cost. The noise bench
now also gives every held node its settled voltage as a nodeset, and the
whole sweep takes 3.7 minutes at typ.

21 Time step too small on power-up with a coarse step limit
-----------------------------------------------------------

With a 0.5 us or 1 us step limit, or none, some mismatch samples of the
10 us ramp stopped with a time step too small at typ and slow_cold, 1.1 to
1.9 us into the ramp, where the supply is 0.36 to 0.55 V and no node of the
macro is up yet; a 0.2 us limit ran every sample at every corner (40
samples a corner, scratch configuration of the ramp10us bench). The
extracted netlists write every npn13G2 without selft=0, so self-heating is
on there, but giving every extracted npn selft=0 left the same samples
stopping at the same times. ngspice's truncation error control with
trtol=1 instead of 7 ran all 40 samples at every corner with no step limit,
so the ramp10us bench now sets it and drops its 20 ns limit. Datasheet
section 11 gives the settings to an integrator.

22 Start-up at slow_cold still takes three quarters of its limit
----------------------------------------------------------------

On the 10 us ramp at slow_cold VREF rests near 0.84 V from about 10 us to
22 us and is within 1 % of final 13.6 to 15.5 us after the ramp ends (40
samples, ramp10us bench), against 20 us and an aim of 10 us. At -40 C the
injector, a follower from the enable node, cannot lift VREF past about
0.85 V, and the op-amp's bias comes from Q3, which carries little current
at that VB, so M6's gate slews slowly until the core conducts. Both the
injector and the bias take part in the brown-out cases of note 18, and no
change was tried in this stage. The settling time is a row at every corner
and sample (limit 20 us) and a stretch row at 10 us.

23 No operating point with the curvature branch extracted
---------------------------------------------------------

With every block extracted, the DC operating points of the code sweep, the
trim bench and the model bench failed at typ: Newton, gmin stepping, source
stepping and the transient fallback all stopped. The curvature branch's
dummy ring extracted as 36 npn13G2 of Nx=1 with every terminal on vss.

The extracted netlist carries no selft, so every extracted npn13G2 has
self-heating on, and a shorted npn13G2 of Nx=1 gives NaN at zero bias
("The temperature limiting function received NaN"). A deck of one such
device shows it at Nx=1, 1.2 and 1.5 and with 1 mV on the base, and not at
Nx=2, 3, 4 or 8, with selft=0, or with the base at 0.3 V. In the whole
circuit the NaN reached every node. The core never met it because its
shorted Nx=1 dummies share their nets with its Nx=4 dummies and are written
as Nx=4 devices. In a copy of the code sweep's netlist, one operating point
failed after 9.7 s as extracted and converged in 0.9 s with the 36 dummies
given either selft=0 or Nx=4. An earlier entry here said that selft=0 did
not help; that run gave selft=0 to every npn of the schematics, not to the
extracted dummies.

The ring was redrawn with Nx=4 dummies, six in the bottom and top rows and
one at each end of the eight Qc rows, abutting the outer units as the units
abut each other. It extracts as 28 npn13G2 of Nx=4, and the block grew from
133.8 by 115.7 um to 146.4 by 115.7 um. The code sweep at typ then ran in
31 s with the branch extracted, with steps of 0.133 to 0.138 %.

24 Supply monitor thresholds spread by its mirrors
--------------------------------------------------

The first cut of the brown-out comparator compared Q1's and Q2's currents
through PMOS copies of 0.5 by 4 um and an NMOS mirror of 1 by 4 um, at about
70 nA a side. On 40 mismatch samples its rising threshold spread from 1.94 V
to 2.64 V at slow_cold and its falling threshold came down to 1.68 V (bor
bench, scratch runs). In weak inversion a few millivolts of threshold
mismatch in those small devices is tens of percent of current, which moves
the trip by more than the npn pair does. The mirror devices are now 2 by
16 um and 4 by 16 um, and Q1 is two units against sixteen of Q2, so that the
10 % area mismatch of a single npn13G2 averages over more units. The rising
threshold then spans 2.14 V to 2.67 V over 40 samples at every corner (1 ms
triangle, before note 30's slower one).

25 READY shorted VREF to ground
-------------------------------

In the first cut of READY, a replica of the injector (gate on the injector's
gate node, source on VREF) discharged the settling capacitor directly, next
to the NMOS that the limiter's hold node drives. With the limiter on, that
NMOS held the capacitor at ground, the replica then conducted from VREF into
it, and the macro rested with VREF at 0.12 V at typ (ramp10us, scratch run).
The replica now drives a sense node of its own, loaded by a 0.5 by 40 um
PMOS, whose inverter discharges the capacitor. An earlier sense, the
injector's gate node read by an NMOS, never let READY rise at fast_hot,
because that node rests at 0.63 V in regulation there.

26 Comparator too slow for a dip with 1 us edges
------------------------------------------------

With the reset built, a dip to 0.5 V with 1 us edges held 2 us still lifted
VREF 96 % above final at typ (brownout_fast_short, scratch run). The
comparator, at about 70 nA a side, had not left its "supply good" state
when the supply reached the bottom: its output node slews at about 0.4 V/us
near the threshold. Capacitors across the divider (so that its tap follows
the supply) and from the tap to the emitters did not speed it up. A
fast-fall path was added: two PMOS in series from the 5 pF timing capacitor,
gated by VDD, pull the comparator's output low once the supply falls two
thresholds below the charge of that capacitor. The same dip then peaks at
0.46 % at typ, and every dip of the grid to 1.5 V and below resets. V-shaped
dips to 50 mV below the falling threshold still leave no reset (note 28).

27 Start-up after the reset at slow_cold
----------------------------------------

After the reset lets go, M6's gate starts at VDD, and at slow_cold the
first stage, biased from Q3 before the core conducts, brought it down at
about 0.1 V/us. VREF rested near 0.85 V on the injector for 10 us, and was
within 1 % 15.1 us after the release (ramp10us, slow_cold, scratch run),
against the 10 us budget of the release. A kick was added: while the
injector runs and the reset is off, an NMOS switch and a long NMOS draw M6's
gate down with about 1.5 uA. Its strength was tried in the runs below (ramp10us, no mismatch).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Kick limiter (w by l, um)
     - Release to within 1 %, slow_cold
     - VREF peak above final
   * - none
     - 15.1 us
     - 0.16 %
   * - 0.5 by 20
     - 9.1 us
     - 164 % (slow_cold), 183 % (typ)
   * - 0.5 by 60
     - 8.0 us
     - 80 % (slow_cold)
   * - 0.5 by 80
     - 9.1 us
     - 12.5 % (slow_cold)
   * - 0.5 by 90
     - 7.8 us
     - 4.8 % (slow_cold at 3.6 V)
   * - 0.5 by 100 (built, then taken out)
     - 9.5 us, 8.5 to 10.1 us over 40 samples
     - 0.26 % (slow_cold at 3.6 V), 0.24 % over 40 samples; 7.99 % on one
       of 40 samples and 49 % on a restart in CI

A stronger kick leaves M6's gate low when the injector lets go, and the
starved first stage cannot pull it back before VREF passes its final value.
The 0.5 by 100 um kick had about 25 % of current in hand before that edge
at the nominal slow cold corner, but not across mismatch and restarts: in
the CI run of commit 7df7ba2 (start-up block extracted) 6 of 120 samples of
the 10 us ramp peaked above 5 % (7.99 % at slow_cold sample 22), and the
restarts after dips to 0.5 V and 1.5 V with 10 us edges peaked 31 to 49 %
at slow_cold. The kick was taken out. The release then takes up to about
15 us at slow_cold, and the row startup_after_release stays open with the
attempts above.

28 V-shaped dips just below the falling threshold leave no reset
----------------------------------------------------------------

A supply that dips to 50 mV below the falling threshold and returns at
once spends about 60 ns (1 us edges) or 0.8 us (10 us edges) below the
threshold, which the comparator cannot resolve, and the drop stays within
two PMOS thresholds, so the fast-fall path does not act either. The headroom
limiter holds such a dip as it holds the grid's dips to 1.5 V and 2.0 V, but
at slow_cold VREF then peaks 5.05 % above final on the 1 us edges (typ
3.80 %, fast_hot 3.29 %, CI run of commit a1a0ecb, where the bench finds
the threshold on the slower triangle), against 5 %. The rows brownout_vdip_stretch and
brownout_vdip_peak stay open with these attempts (scratch runs, the last two
with every block but the start-up block extracted).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Attempt (V-dip to 50 mV below the falling threshold)
     - Reset, and VREF's peak where run
   * - 1 Comparator alone, 70 nA a side, 1 by 4 um mirrors
     - none at 1 us or 10 us edges, any corner
   * - 2 As 1, with 0.5 pF MIM from the divider tap to each emitter node
     - none
   * - 3 Fast-fall path of two PMOS thresholds below the timing capacitor (built)
     - none; it resets the grid's dips to 1.5 V and below. Peak 6.17 % at
       slow_cold
   * - 4 As 3, with M6's gate also held at VDD while the supply falls one
       PMOS threshold below the timing capacitor (not built)
     - none. Peak 6.17 % at slow_cold, 1.43 % at typ

29 Stretch lengthened on a fast ramp
------------------------------------

On a 10 us supply ramp the reset let go 5.4 us after the supply passed the
rising threshold, against 2 to 5 us, because the divider's 24 MOhm and the
parasitic capacitance of its rhigh segments delayed its tap by several
microseconds. MIM capacitors across both halves of the divider, in the ratio
of their resistances, make the tap follow the supply.

30 Hysteresis inflated by the comparator's delay
------------------------------------------------

On the first threshold bench (0 to 3.6 V and back in 1 ms) the hysteresis
came out at 292 to 349 mV over 40 samples at typ and slow_cold, against at
most 300 mV, although the divider's shorted segments set about 80 mV. With
the hysteresis switch held off the comparator still tripped at 1.28 V of tap
voltage rising and 1.17 V falling, while a DC sweep of the tap at a fixed
supply gave 1.23 V at 2.0, 2.3, 2.6 and 3.3 V. The comparator needs about
12 us to decide near its threshold, and at 7.2 mV/us that adds about 90 mV
to each threshold. The bench now ramps in 2 ms each way, as the plan allows
(1 ms or slower), and the hysteresis segments were cut from four to three:
152 to 191 mV without mismatch.

31 Time step too small after the reset in the brown-out grid
------------------------------------------------------------

With the reset built, a dip to 0 V with 1 us edges stopped with a time step
too small in a core npn13G2 at the reset's release (brownout_fast_short,
typ and slow_cold). The grid, V-dip, step, threshold, overshoot, start-up,
supply and function benches now use trtol=1, as the ramp benches do
(note 21). The overshoot bench had stopped the same way at slow_cold.

32 READY late on a dip that only the limiter sees
-------------------------------------------------

At slow_cold a dip to 2.0 V with 1 us edges lies above the falling
threshold (1.89 to 2.05 V over samples) but below the supply at which VREF
leaves 1 % (2.14 V). Only the headroom limiter can drop READY there, and its
hold node takes about 0.6 us to rise, so READY stays high for 0.68 us after
the bottom of the dip while VREF is 2.3 to 2.6 % off (brownout_fast_short,
slow_cold; 2.59 % in the CI run of commit a1a0ecb, and the same on the dip
held 100 us). The rows brownout_fast_short_ready and brownout_fast_long_ready
stay open with these attempts.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Attempt (dip to 2.0 V, 1 us edges, held 2 us, slow_cold)
     - READY's fall after the bottom, VREF error while high
   * - 1 READY's capacitor discharged by the hold node's NMOS alone
     - 0.68 us, 2.59 %
   * - 2 As 1, with a fast-drop sensor one PMOS threshold below the timing
       capacitor (built)
     - 0.68 us, 2.60 % (the sensor drops READY on the dips to 1.5 V and
       below, where the first cut left 18.6 %)
   * - 3 As 2, with READY's output stage gated by the hold node directly
       (not built)
     - 0.75 us, later than 2
   * - 4 As 2 with the start-up block drawn, its sense widened from 1 by
       1 um to 4 by 0.5 um and READY's discharge from 2 to 8 um (built)
     - 2.64 % (scratch run on the extracted block); the same change took
       the drawn block's dip to 2.0 V at typ from 2.27 % to 0.004 %

With a slow fall (3.0 V to 1.5 V in 1 ms at slow_cold) READY falls at
2.158 V, 15 mV of supply before VREF leaves 1 %.

With the start-up block drawn, the comparator is slower and the falling
threshold lower than on the schematic (notes 37 and 38), and the dip to
2.0 V at typ left no reset either. There READY fell 0.1 us after the end of
the edge, with VREF 2.27 % low, because the sense's 1 by 1 um PMOS raised
its output only slowly near its threshold. Raising both thresholds by
about 70 mV (one divider segment moved above the tap, on the extracted
netlist) left 2.27 %, and attempt 4 above met it.

33 Start-up after a 1 us ramp at slow_cold
------------------------------------------

With the start-up kick taken out (note 27) and the reset stretched by
1.2 MOhm into 5 pF, VREF was 1.24 % off 20 us after a 1 us supply ramp at
slow_cold (ramp_1us_settle, CI run of commit a1a0ecb), where the row was
met before the reset. The stretch resistor is now 16 segments (1.0 MOhm),
with the three segments beyond them kept as shorted dummies so that the
drawn chain keeps its length. The same case then gives 0.14 %
(ramp1us, slow_cold), and the stretch falls by a sixth, to about 2.5 us at
its shortest (fast_hot).

34 Threshold bench stops at fast_hot on some samples
----------------------------------------------------

With the stretch resistor at 16 segments and its three dummies, the
threshold bench (bor) stopped with a time step too small on 1 to 11 of 40
samples at fast_hot, in the held block's reset node or in Q1's first unit
of the triangle's block at its falling trip (scratch runs, start-up block
on its schematic). The same bench ran all 120 samples with the
19-segment resistor in the CI run of commit a1a0ecb, and the CI run of
commit e250a27 stopped on it at typ and slow_cold too. Running the held
block only in an operating point, a step limit of 4 us, the default trtol,
rshunt=1e12, maxord=2 and reltol=1e-3 each left 4 to 12 failing samples.

Scratch runs at fast_hot, 40 samples each, then separated two causes.
The name in the message is no guide: it is the first npn13G2 instance whose
current test fails once the step has collapsed (swapping Q1's and Q2's
first lines in the netlist moved the name to Q2), so every failure names
a Q1 unit.

- The held block, unpowered during the triangle with its VREF pin held at
  VR0, stopped samples at the rising trip and at the reset's release. With
  it taken out of the deck, no sample stopped on the rising side.
- The falling trip still stopped 4 of 40 samples at a step limit of 10 us
  (3 of 40 with reltol=1e-5). A 200 fF capacitor on the hysteresis tap,
  trap integration, itl4=100, abstol=1e-11 (20 of 40), vntol=1e-7 and
  chgtol=1e-16 each left 7 to 20 failing; gmin=1e-10 moved the thresholds
  by 46 mV and was not taken. Each single change ran the one failing
  sample that was tried, so the stop is a numerical one at the trip's
  fast edge, not a property of one sample.

Fix: the held block has a bench of its own (bor_current, an operating
point), and the triangle runs with a step limit of 1 us. All 40 samples
then ran at typ, slow_cold and fast_hot (scratch runs): rising at most
2.63 V, falling at least 1.88 V, hysteresis 147 to 198 mV, stretch 2.60 to
3.51 us. The triangle costs about 200 s of CPU a corner against 115 s.

35 Small-signal benches: READY's settling node still moving at slow_cold
-----------------------------------------------------------------------

The supply rejection and loop benches at slow_cold stopped on their own
check that no pin of the held operating point carries more than 1 nA: the
settling node of READY carried 1.27 nA (scratch run of psrr at slow_cold,
start-up block on its schematic). That node charges through about 4 MOhm
into 4 pF from the end of the start-up, near 30 us at slow_cold, and was
still about 5 mV below the supply at 150 us. Fix: the power-up of these
benches runs 200 us and keeps its last 10 us; psrr at slow_cold then ran
(scratch run).

36 READY high while the loop pulls VREF down from VDD
-----------------------------------------------------

In the restart case that holds VREF at VDD and lets it go at 50 us, READY
stayed high during the hold at typ and fast_hot, and VREF's error while
READY was high reached 209 % and 239 % (CI run of commit a1a0ecb). Nothing
that READY watched sees VREF above its final value: the reset, the
injector and the limiter are idle, and the loop simply turns M6 off.

Attempts, each a scratch run of the restart case at typ, slow_cold and
fast_hot with the start-up block on its schematic:

1. M6 off sensed against a quarter of the comparator's n2 current. The
   reference current spread from 1 nA at slow_cold to 16 nA at fast_hot,
   and after the release the loop drives M6 hard on for a few
   microseconds while VREF is still near 3 V, so the settling delay,
   3.4 us at fast_hot, let READY rise with VREF at 2.2 V.
2. A window on d1 against d2, with a second sense for M6 driven hard on.
   In regulation d1 sits 0.15 to 0.35 V above d2 (not near zero, because
   M4 also carries the compensation branch), and while VREF falls from
   3 V the first stage stays inside that range, so the second sense never
   acted and READY still rose at fast_hot.
3. M6 off sensed against a copy of M4's diode (d1 more than about 0.6 V
   above d2), with the settling delay moved from 3.1 MOhm of rhigh into
   4 pF to 1.8 MOhm of rppd into 8 pF, so that it runs 6 to 9 us over the
   corners in place of 3.4 to 9.8 us. READY then stayed low through the
   hold and the fall, and rose 6 to 9 us after VREF was back, at every
   corner. This is the design.

37 Stretch of the drawn start-up block too long on the slow triangle
--------------------------------------------------------------------

With the start-up block extracted, the threshold bench gave a stretch of
4.66 to 5.15 us over 40 samples at fast_hot, against 2.60 to 2.78 us on the
schematic and a limit of 5 us (scratch configuration of the whole circuit's
sign-off with the block's layout, bor bench). On the 2 ms triangle the
comparator's output crept through the first inverter's threshold for about
2 us: ok was already high, so the stretch had started, but low stayed
partly high and the dump transistor, which it drove, held the timing
capacitor near ground against the 1 MOhm charge. The drawn block's wiring
capacitance on the comparator's output made that crossing slower than on
the schematic. The dump now follows ok through one more inverter, and the
same sample's stretch fell from 5.15 us to 2.49 us (the sample's extracted
netlist with the two devices added by hand).

38 Hysteresis of the drawn monitor over its limit
-------------------------------------------------

With the start-up block extracted, the threshold bench gave a hysteresis of
332 to 340 mV over 40 samples at slow_cold, against 190 to 198 mV on the
schematic and a limit of 300 mV; the falling threshold had dropped by about
100 mV (scratch configuration of the whole circuit's sign-off with the
block's layout). The comparator's output cmp carries about 70 nA, so every
femtofarad on it adds to the delay with which it follows the slow triangle,
and that delay adds to both thresholds (note 30). In the drawn block cmp ran
as a Metal2 trunk in the channel beside low, the output of the inverter it
drives, and carried 39 fF, 14 fF of it to low. Removing only cmp's
capacitances from the extracted netlist gave 187 mV; the threshold moved by
about 3.5 mV for each femtofarad, to whichever net it went. A vss shield
beside the trunk took cmp to low under 1 fF but left 27 fF to vss and 300
mV. cmp now runs alone in minimum-width Metal3 in the gap between the first
two device tiers, with 19 fF in all and under 1 fF to every switching net,
and the hysteresis at slow_cold is 252 to 257 mV over 40 samples. The rest
is mostly the length of that run, which the placement of the comparator's
mirror and first inverter sets.

39 Start-up block extracted in the whole circuit
------------------------------------------------

With notes 37 and 38 fixed, the whole circuit's configuration simulated the
start-up block extracted in the CI run of commit cfe1639. Its threshold,
stretch, grid, V-dip and ramp rows ran, but three new misses came up, all
at the two ends of the corners:

- After a dip to 1.0 or 1.5 V held 100 us with 1 us edges, VREF was still
  1.9 % and 6.4 % low 20 us after the return at slow_cold
  (brownout_fast_long_settle), against 0.035 % with the block on its
  schematic. A dip that long discharges the whole macro, so the return is a
  cold start: the rising trip, the 3.5 us stretch and the 16 us from the
  release to VREF within 1 % (startup_after_release, note 27) leave no
  margin in 20 us, and the drawn block's slower comparator took the rest.
- A dip to 2.0 V with 1 us edges in the overshoot bench peaked 5.04 % at
  slow_cold (overshoot_dip_fast_edge), against 2.31 % on the schematic.
  That dip lies near the drawn block's falling threshold there.
- One of 40 trim samples at fast_hot (sample 19) found no operating point:
  gmin stepping, source stepping and the transient fallback stopped, with a
  core npn13G2 (x206) named in the message. A later run with another seed
  (note 40) stopped the same way with the block on its schematic, so this
  one is not the extraction's.

The whole circuit's rows therefore simulate the start-up block from its
schematic again, and the item stays on the pending list. The fix is to
shorten the start-up after the release at slow_cold; drawing the monitor's
npns at Nx=2 or more, which the kit's model handles at zero bias (note 23),
is the other open step.

40 Trim bench without an operating point on another seed
--------------------------------------------------------

The trim bench at fast_hot with seed 7 in place of CI's (signoff sim
--seed 7, start-up block on its schematic, commit 2f7e666) stopped on 1 of
40 samples (sample 70028): gmin stepping, source stepping and the
transient fallback of an operating point all failed, with the core's
npn13G2 x206 named in the message, as on CI's sample 19 with the start-up
block extracted (note 39). CI's own seeds run all 120 samples. The
threshold bench (120 samples) and the 10 us ramp at slow_cold (40 samples)
ran every sample of seed 7, with figures inside those of CI's seeds. The
operating point at fast_hot is the fragile one of note 11; no fix has been
tried yet, and the trim rows at fast_hot stand met on CI's seeds only.

41 Supply monitor's npn13G2 above 1.2 V VCE
-------------------------------------------

The monitor's collectors sat on PMOS diodes from VDD, with its bases on the
rhigh divider of VDD, so its VCE rose with the supply: 1.16 V settled at
3.3 V, 1.32 V over the overshoot bench's ramps and dips at typ and 1.50 V
on the 1 us ramp (the project's benches with the monitor added to their
VCE figures, old circuit), and up to 1.66 V on a 1 us ramp at ff, 3.6 V,
-40 C with the blocks extracted. No VCE row measured the monitor, because
the rows predate it and named the core's npns alone.

Every VCE row now takes the monitor's Q1 and Q2, with new rows on the 1 us
ramp and the four brown-out grids. Each collector gained an hv NMOS cascode
whose gate sits on the divider, 17 segments above the base. The tap was
chosen on the start-up block alone over a 2 ms triangle to 3.6 V and a
1 us ramp with a dip to 0 V (scratch runs). At 16 segments VCE at the trip
fell to 0.13 V at ss and 125 C, and the falling threshold moved 24 mV;
at 24 segments VCE reached 1.04 V at typ on the 1 us edges. At 17
segments the thresholds move by 12 mV at most (ss, 125 C).

The CI run of commit 2090a64 then missed ramp_1us_settle at slow_cold:
VREF was 2.41 % low 20 us after the 1 us ramp, against 0.11 % before. The
tap, a node of the 20 MOhm divider loaded by the cascodes' gates, lagged
the ramp by about a microsecond, the collectors took their current late,
and the reset let go 5.6 us after the ramp began against 4.3 us without the
cascodes (start-up block alone). A 250 fF MIM capacitor from VDD to the tap
makes it follow fast edges: the release comes at 4.3 us again, the 1 us
ramp settles to 0.13 % at slow_cold, and on falling edges the tap no longer
holds the collectors up, so the monitor's highest VCE on the 1 us edges
falls from 0.91 to 0.65 V at slow_cold (start-up block alone). The whole
circuit's figures at 3.6 V and -40 C are in the crossing runs, section 7.

42 Trim bench without an operating point after the tap capacitor
----------------------------------------------------------------

In the CI run of commit 6b16862, the first with the cascode tap's
capacitor, slow_cold sample 1 of the trim bench found no operating point at
its chosen code (11): gmin stepping, source stepping and the transient
fallback failed, with the core's npn13G2 x206 named, as in note 40. Its
DC circuit is that of commit 2090a64, whose run solved every sample. The
kit's cap_cmim draws an area mismatch of its own, so the capacitor, listed
beside the cascodes, shifted the mismatch draws of every device after it,
and sample 1 became another sample. With the capacitor listed last in the
start-up block, the same deck solves sample 1 directly. Two attempts at the
operating point itself failed on that sample: a 1 TOhm shunt on every node
(option rshunt) and 1000 Newton iterations (option itl1), and three
settings of the transient fallback (option optran with steps of 10 ns to
1 us and supply ramps of 0 to 100 us) failed too. The operating point at a
changed code stays fragile for some mismatch draws, and the trim bench's
fix is open.
