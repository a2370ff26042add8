.. ============================================================================
.. datasheet.rst  Datasheet of the vref bandgap reference macro
.. ============================================================================

vref: curvature-corrected bandgap reference, IHP SG13G2
=======================================================

1 Description
-------------

vref is a bandgap voltage reference hard macro for IHP SG13G2. It is the
master reference of a 3.3 V optical-link transceiver, whose laser-driver
bias DACs and loss-of-signal thresholds depend on its matching and drift.
It runs from 3.0 to 3.6 V over -40 to 125 C, drives a 10 pF load, and is
trimmed once at 27 C through five static pins. Its output is the zero-drift
voltage VR0 of the kit's npn13G2, 1.06385 V at the typical corner.

Every block is built from the kit's devices (npn13G2, sg13_hv_nmos,
sg13_hv_pmos, rppd, rhigh and cap_cmim), and no ideal element appears in the
macro. Every block is drawn from the kit's parameterised cells by its own
script; the blocks are not yet assembled into the placed macro. A
real-number SystemVerilog model serves the chip's own simulations.

The figures of this datasheet come from the signoff run that `.ci/run`
made on a clean clone of commit d848286 (section 5 names it again at each
table), unless a table names another run. Each figure simulates the drawn
blocks extracted from their layouts (capacitance only), with estimated wire
loads between blocks; in the whole circuit's rows the start-up block is
simulated from its schematic (section 12). Model and block-run figures are
marked as such.

2 Design
--------

2.1 Block diagram
~~~~~~~~~~~~~~~~~

The macro contains the six blocks below.

.. code-block:: text

               VDD
      ┌─────────┼────────────┬─────────────┬──────────────┬────────────┐
    vref_bias  vref_startup  vref_trim     vref_core      vref_curv    vref_opamp
    (Q3 PTAT,  (injects      (32-tap rppd  (Q1 64 x Nx=1, (Qc 64,      (two-stage,
     VCAS,      while VREF    ladder,      Q2 128 x Nx=4, Iconst OTA,  current-
     nbias)     is low)       switch       cascodes,      ec mirror,   buffer Cc,
      │          │            tree) ─ g1 ─ input pair) ─  R3 to E)    limiter)
      │          │                 │       │ d1 d2 ─────────────────────── ┘
      │          │               TRIM4:0   │                 │          │
      └──────────┴─────────────────────────┴──── VREF ───────┴──────────┘ ── 10 pF
                                                 │
                                                Ra ── VB ── Rb ── Rt ── VSS

2.2 Principle
~~~~~~~~~~~~~

Q1 (64 units of Nx = 1) and Q2 (128 units of Nx = 4) share the base node VB
and have an emitter area ratio of 8. Their collectors are held near VREF by
hv NMOS cascodes, so no npn13G2 sees more than about 0.8 V from collector to
emitter. The op-amp compares the load node of Q2 with one of 32 taps of Q1's
load, so that the collector currents stand in the ratio p = I1/I2 = 2 at
mid code. The difference of the base-emitter voltages

    dVBE = NF VT ln(8 p)

appears across R1, and R2 carries both emitter currents, so

    VB = VBE1 + (R2/R1)(1 + p) dVBE
    VREF = (1 + Ra/Rb) VB

with Rb the whole string below VB. The PTAT term cancels the fall of VBE1
to first order, and the gain 1 + Ra/Rb lifts VB0 to VR0.

The op-amp is a two-stage amplifier whose compensation capacitor returns
to the first stage through a common gate held from ground, so the supply
does not couple into VREF through it. A headroom limiter holds the second
stage off while the core lacks headroom at low VDD, and a current limit in
the second stage's source keeps it from driving VREF up while the core's
error lags a fast supply edge. The start-up circuit injects current into
VREF until VREF passes 0.86 to 0.90 V, and then draws under 0.7 uA through
its rhigh pull-up.

The curvature branch removes the bow of VBE1. Qc, 64 units at Q1's density,
is biased by a temperature-independent current Iconst, mirrored from
V(vt)/R4, where vt is a tap of the output divider. Iconst and I1 share the
rppd temperature law and are equal at 27 C, so R3 from Qc's emitter ec to E
carries VBE1 - VBEc = NF VT ln(T/T0) and adds

    (R2/R3) NF VT ln(T/T0)

to VB, which cancels the (m' - n) VT ln(T/T0) residue of VBE1. The
collector-substrate leakage of Q2 remains, and raises VREF above 100 C, by
about 2 mV at 125 C (the model's leakage term, section 10.3).

2.3 Trim
~~~~~~~~

The five TRIM pins select the tap of the RL1 ladder through a tree of hv
PMOS switches in the op-amp's input path, so the switches carry no current.
The tap sets p, which enters VREF only through VT ln p, so the trim moves the
PTAT term alone, and the code that puts VREF at VR0 at 27 C is also the code
of least drift. The ladder is graded so that each code moves VREF by
0.135 % of VREF at code 15.5, and the codes span -2.1 % to +2.1 %.

2.4 Brown-out reset and READY
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up block contains a supply monitor. A bandgap comparator of
npn13G2 (two units against sixteen, in Brokaw form) compares a rhigh divider
of VDD with about 1.2 V, so its thresholds stay within a few hundred
millivolts over process, temperature and mismatch. Its collectors are held
by hv NMOS cascodes whose gates sit on a tap of the same divider, which a
capacitor to VDD keeps in step with fast supply edges, so their VCE stays
under 1.2 V from the trip up to 3.6 V. Below the falling
threshold the reset is asserted: VREF is pulled to VSS, M6's gate is held at
VDD and the injector is off. The reset lets go 2 to 5 us after the supply
passes the rising threshold, timed by 1.0 MOhm of rppd into 5 pF, and any
reset empties that capacitor at once, so every release restarts the macro
on a settled supply as a fresh power-up. The comparator needs about a
microsecond to decide, so a supply that falls two PMOS thresholds below the
timing capacitor's charge resets the macro at once.

READY rises once the reset, the injector (sensed by a replica), the
op-amp's headroom limiter, a fast-drop sensor and an M6 sense have stayed
idle for a settling delay of 1.8 MOhm of rppd into 8 pF (6 to 9 us over
the corners), and falls at once when any of them acts. The M6 sense
compares the op-amp's output-stage gate d1 with its mirror diode d2, and
acts once M6 carries less than about a third of its current, as it does
while VREF is held or pulled down from above its final value. READY says that the loop
regulates. It does not bound the excursion of VREF on fast supply steps
that stay above the thresholds, which section 5.1 gives against the step's
slope.

3 Pins
------

The macro's pins are listed below, in the port order of the subcircuit
vref_top. The xschem symbol ``xschem/vref_top.sym`` carries them in the
same order; a schematic that places it includes ``spice/vref_top.spice``
in its simulation.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground and substrate
   * - VREF
     - output
     - reference voltage, for a capacitive load of 10 pF and a load current
       up to 1 uA
   * - TRIM4 to TRIM0
     - input
     - trim code, static CMOS levels of VDD and VSS, TRIM4 the most
       significant; code 16 (TRIM4 high) is the mid code, code 31 the
       highest VREF
   * - READY
     - output
     - high (VDD) while the reference regulates; low during the brown-out
       reset, the start-up, headroom limiting, a fast supply drop, M6 held
       off by the loop and the settling delay after them. CMOS level of VDD
       into up to 50 fF

4 Operating conditions
----------------------

The macro is specified and verified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Load capacitance on VREF
     -
     - 10
     -
     - pF
   * - Load current drawn from VREF
     - 0
     -
     - 1
     - uA
   * - Source impedance of the supply
     -
     - 10
     -
     - Ohm
   * - Source impedance of each TRIM pin
     -
     - 1
     -
     - kOhm
   * - Load capacitance on READY
     -
     -
     - 50
     - fF

The verification corners are listed below. Passives and the npn follow the
kit's worst-case (wcs) and best-case (bcs) sets at the corners named after
them.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS
     - Resistors, capacitors, npn
     - VDD (V)
     - Temperature (C)
   * - typ
     - tt
     - typical
     - 3.3
     - 27
   * - slow_cold
     - ss
     - wcs
     - 3.0
     - -40
   * - fast_hot
     - ff
     - bcs
     - 3.6
     - 125

Rows that name samples run 40 fixed-seed mismatch samples at each corner.
The temperature rows sweep -40 to 125 C at each corner's process and supply.

5 Electrical characteristics
----------------------------

The tables give every row of the specification and of the project with its
limit, its typical value, its worst value over the corners and samples, and
where the worst lies. The typical value is that of the typ corner, or the
median of its 40 samples, and is blank for a row that does not run at typ
or that is a statistic over the samples. The status names the netlist
that the figure comes from. The whole circuit's rows simulate every drawn
block extracted but the start-up block, which stays on its schematic
there (section 12), and each block's configuration simulates the whole
circuit with that block extracted. "Block run" marks figures fitted to
single blocks, and "model against the transistors" the model's agreement.
A stretch row is printed and gates nothing.

.. include:: characteristics.rst

The noise, line and load rows are the figures that a reference's datasheet
carries, each from a bench of its own at every corner. The noise figures are
from ngspice's .noise analysis on the held operating point of the whole
macro, because ngspice's devices make no noise in a transient. The density
at 10 Hz meets its stretch bound at typ and slow_cold and misses it at
fast_hot (1171 nV/rtHz), and the rms noise from 0.1 to 10 Hz misses its
bound at every corner (design failures, note 19). The five
largest sources of the output noise at 10 Hz at typ are listed below
(noise bench, CI run of commit 1b23461); the load mirror is drawn as four halves, and
together its halves give about 500 nV/rtHz.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Device
     - Function
     - nV/rtHz at 10 Hz
   * - vref_curv XMD
     - reference unit of the ec mirror (Iconst into Qc)
     - 279.3
   * - vref_opamp M3, first half
     - load mirror, d1 side
     - 250.0
   * - vref_opamp M3, second half
     - load mirror, d1 side
     - 250.0
   * - vref_opamp M4, first half
     - load mirror, diode side
     - 249.5
   * - vref_opamp M4, second half
     - load mirror, diode side
     - 249.5

5.1 Supply steps above the thresholds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

READY does not bound VREF on fast supply steps that stay above the
brown-out thresholds. The supply_steps bench steps the supply down from
3.6 V and back, and the table below gives VREF's largest excursion from its
value before the step, down and up, at each corner (CI run of commit
d848286). No step reset the macro (reset at most 61 uV), and READY stayed
high throughout.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Step
     - typ, 1 us
     - typ, 10 us
     - slow_cold, 1 us
     - slow_cold, 10 us
     - fast_hot, 1 us
     - fast_hot, 10 us
   * - 0.2 V (%)
     - -0.38, +0.38
     - -0.038, +0.039
     - -0.44, +0.43
     - -0.044, +0.044
     - -0.33, +0.32
     - -0.033, +0.030
   * - 0.6 V (%)
     - -1.16, +1.11
     - -0.112, +0.112
     - -1.34, +1.29
     - -0.131, +0.131
     - -1.00, +0.90
     - -0.098, +0.088
   * - 0.8 V (%)
     - -1.55, +1.45
     - -0.150, +0.148
     - -1.79, +1.70
     - -0.174, +0.173
     - -1.33, +1.14
     - -0.131, +0.111

The excursion grows with the slope, about 2 % of VREF per V/us of supply at
every corner, so a chip whose supply may step faster than 0.5 V/us while
its laser drivers are on sees VREF move by more than 1 %.

6 Typical characteristics
-------------------------

The figures below are drawn by `make plots` from the run folders of the CI
run named in section 1.

.. figure:: vref_temperature.png

   VREF after trim against temperature at the three corners, median sample
   and the range of the 40 samples.

.. figure:: psrr.png

   Supply rejection against frequency at mid code.

.. figure:: startup.png

   Start-up from a 10 us supply ramp at mid code.

.. figure:: trim_codes.png

   VREF against trim code at 27 C, typical corner.

.. figure:: model.png

   The SystemVerilog model against the transistors at mid code.

7 Bandgap fit of npn13G2
------------------------

The bench vbe_fit sweeps one npn13G2 (Nx = 1) at Q1's PTAT current from -40
to 125 C and fits equation (8) of "Expression for the Temperature Dependence
of the Bandgap Voltage of Silicon", section 4, with the curved VG(T) of its
section 3 (VG(0) = 1.17323 V, A = 0.049 V, B = 0.567, Tr = 300 K). The
results at each corner are listed below (signoff run of commit 1b23461).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - VG(0), free fit (V)
     - 0.981284
     - 0.981693
     - 0.980964
   * - m'
     - 4.18938
     - 4.15803
     - 4.21369
   * - n, from the collector current
     - 0.99713
     - 0.99495
     - 0.99842
   * - VR0 = VG(0) + (m' - n) VT0 (V)
     - 1.063851
     - 1.063505
     - 1.064127
   * - Residue of the free fit (mV)
     - 0.070
     - 0.068
     - 0.071
   * - m' with VG(0) held at 1.17323 V
     - -2.970
     - -2.986
     - -2.958
   * - Residue with VG(0) held (mV)
     - 4.79
     - 4.78
     - 4.80
   * - Linear error, VG(0) = 1.20595 V (mV)
     - 5.618
     - 5.609
     - 5.625

The fit with VG(0) free is the design and trim target. The card's SiGe base
lowers the gap (EA = 1.056 eV, XIS = 2.30), which puts VR0 near 1.064 V
rather than the textbook 1.2 V. The linear error is the largest residue of
the fit of equation (8) with VG(0) held at 1.20595 V. Note that Q1
runs below the card's stated VBE range of 0.65 to 0.96 V at the hot end
(VBE falls to about 0.47 V at 125 C), so these figures extrapolate the card.

8 Production trim
-----------------

The part is trimmed once at 27 C:

1. Power the part at 3.3 V with code 16 (TRIM4 high, TRIM3 to TRIM0 low).
2. Measure VREF once it has settled.
3. Compute the code with the trim calculator (``vref.trim.choose_code``)
   against the typical VR0 of 1.06385 V, with a step of 0.135 %. The
   calculator rounds to the nearest code and holds it to 0 to 31.
4. Reject the part if the code is held at an end and the predicted residue
   exceeds 0.3 %.
5. Program the code into the TRIM pins' drivers.

The residue after trim is at most half a step, 0.068 %, for an unclamped
code. The bench trim_tc runs this procedure on every mismatch sample and
then sweeps the trimmed part over temperature; the production trim document
gives its checks.

9 Layout and area
-----------------

Every block is drawn by its own short script under ``layout/`` from the
kit's PCells, placed one at a time and wired by hand-placed routes
(``make layout``). The core's npn array places Q1 and Q2 in common centroid
about the Q3 row, inside a ring of dummy npns and a substrate-tie ring, and
each ratio resistor is a chain of equal rppd segments interdigitated with
its partner, with dummy segments at the ends. The op-amp's input pair is an
ABBA quad in the core. The matching of the other blocks is listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Matching and placement
   * - vref_opamp
     - load mirror as one ABBA row of four halves; common gates side by
       side on one gate bar; the six compensation sinks in one row in the
       order 1 2 2 1 1 2; Cc (four cap_cmim units, because one MIM may not
       exceed 5625 um2) and Cd over the block's own devices
   * - vref_trim
     - the 31 graded segments in ladder order in one row, with a dummy at
       each end; each level-0 switch over its tap, each higher level over
       the pair that it selects; the bit buffers at the TRIM pins' edge
   * - vref_curv
     - Qc's 64 units in an 8 by 8 array inside a ring of 28 dummies of
       Nx = 4, which abut the outer units; R3 and R4 as chains of equal
       segments with dummies; the ec mirror as one row O O D O O; the
       Iconst OTA's pair and loads side by side
   * - vref_bias
     - the Q3 mirror as one PMOS row (dummy, nbias, q3c, vcas, dummy); the
       rhigh trickle as 72 straight segments of 100 um
   * - vref_startup
     - the monitor's npn13G2 as a 3 by 6 array with Q1's two units in the
       middle, its collector cascodes beside it; every resistor chain (pull-up, divider, emitter and tail,
       READY delay in rhigh, stretch in rppd) as straight equal segments
       side by side, with the four MIM capacitors over them; the
       comparator's mirrors as matched rows; the MOS devices in three tiers
       below a channel of Metal2 trunks

Every block is clean in DRC and matches its schematic in LVS in its own
configuration, and the project's own measurement of LU.b and the wide-metal
spacing (``make kit-rules``) finds no violation in any of them (CI run of commit 1b23461).
The drawn areas are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Block
     - Size (um)
     - Area (um2)
   * - vref_core
     - 204.0 by 285.4
     - 58,220
   * - vref_opamp
     - 116.0 by 144.0
     - 16,704
   * - vref_curv
     - 146.4 by 115.7
     - 16,939
   * - vref_bias
     - 50.0 by 119.9
     - 5,996
   * - vref_trim
     - 188.7 by 23.4
     - 4,413
   * - vref_startup
     - 210.0 by 198.7
     - 41,711
   * - Sum of the blocks
     -
     - 143,983 (0.144 mm2)

The blocks alone take 0.144 mm2, over the 0.11 mm2 budget of the drawn
macro. The start-up block grew from 2,568 um2 with the supply monitor and
READY: its resistor field (about 13 mm of rhigh and 5.8 mm of rppd) sets
about 14,000 um2, and its three device tiers and an empty region beside the
npn array take the rest. A denser placement of those tiers is open (section
12). The macro's own area, with the VDD and VSS ring and the routes between
the blocks, is set when it is assembled.

.. figure:: vref_core_layout.png

   The drawn core.

.. figure:: vref_opamp_layout.png

   The drawn op-amp, with Cc and Cd over its devices.

.. figure:: vref_curv_layout.png

   The drawn curvature branch.

.. figure:: vref_trim_layout.png

   The drawn trim ladder.

.. figure:: vref_bias_layout.png

   The drawn bias block.

.. figure:: vref_startup_layout.png

   The drawn start-up circuit.

10 Real-number model
--------------------

10.1 Equations
~~~~~~~~~~~~~~

model/vref_model.sv gives VREF against temperature, supply and trim code.
It follows the circuit's equations, each term with its physical form:

    x = T/T0,  VT = kT/q,  NF(T) = NF0 (1 + tnf (T - T0))
    VBE1 = VG(0)(1 - x) + x VBE0 - (m' - n) VT ln x + NF VT ln(I1/I1ref)
    dVBE = NF VT ln(8 I1/I2),   I1 = p (I2 + IL2) - IL1,   p = RL2/(RL1 + R(tap))
    VB = VBE1 + (R2/R1)(1 + p') dVBE + R2 (p IL2 - IL1) + (R2/R3) NF VT ln(I1/Ic)
    VREF = (1 + Ra/Rb) VB + Ra IB + S (VDD - 3.3 V)

VBE1 follows equation (8) of the fit (section 7), with VG(0), m' and n
fitted to a block run of Q1's unit at the bench's current I1ref, and a log
term for the circuit's own current. p' carries the current gains. IL1 and
IL2 are the collector-substrate leakages of Q1 and Q2, each of the form
I0 x^XTI exp(EA/VT0 (1 - 1/x)). Ic is Qc's current, Iconst plus the current
of R3, so the curvature term and VREF are solved together by iteration.
IB is the sum of the base currents into VB, with current gains of the same
thermal form. Each resistor follows R0 (1 + tc1 dT + tc2 dT^2), and p
comes from the ladder's 31 segments. S is the measured line sensitivity.

10.2 Parameters
~~~~~~~~~~~~~~~

The bench model fits every parameter at the corner from block runs that it
makes itself through the corner's models and the extracted core: one Q1 unit
and one Q2 unit at their PTAT densities (the VBE fit, NF(T) and the current
gains), one unit of each size at VREF for the leakage, the core's resistor
chains and the ladder's taps with their npn and cascodes held off, R3, R4
and the ec mirror of the curvature branch, and two power-ups of the whole
macro at 3.0 and 3.6 V for S. It writes them to vref_model.params in its run
folder. No block run contains the loop that the comparison closes.

10.3 Agreement
~~~~~~~~~~~~~~

The bench then runs the model in Icarus and the whole macro on transistors
at mid code from -40 to 125 C in 5 C steps and at 27 C, at the corner's
supply. The largest difference is the row model_agreement (section 5), and
the errors at the ends of the range and at 27 C are listed below (signoff
run of commit 1b23461).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model minus transistors (mV)
     - typ
     - slow_cold
     - fast_hot
   * - At -40 C
     - -0.309
     - -0.303
     - -0.309
   * - At 27 C
     - -0.276
     - -0.289
     - -0.268
   * - At 125 C
     - 0.126
     - 0.168
     - 0.050
   * - Largest, -40 to 125 C
     - 0.309
     - 0.303
     - 0.309

The fitted parameters that the bench prints are listed below for the same
run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - typ
     - slow_cold
     - fast_hot
   * - NF0
     - 1.02328
     - 1.02331
     - 1.02326
   * - tnf (1/K)
     - 1.702e-4
     - 1.702e-4
     - 1.703e-4
   * - ec mirror ratio
     - 4.008
     - 4.018
     - 3.998
   * - Leakage of Q2 at 125 C (nA)
     - 29.15
     - 29.15
     - 29.15
   * - Line sensitivity S (uV/V)
     - -27.4
     - -30.2
     - 26.0

Each term's share at typ is shown below.

.. include:: model_terms.rst

10.4 Instantiation
~~~~~~~~~~~~~~~~~~

The model has real ports and a five-bit code:

.. code-block:: systemverilog

   vref_model #(.PARAMETER_FILE("vref_model_typ.params")) u_vref (
       .temperature(junction_celsius),   // real, C
       .vdd        (vdd_volts),          // real, V
       .trim       (vref_trim),          // logic [4:0]
       .vref       (vref_volts)          // real, V
   );

The parameter file is one of a model bench run, and can also be named by
the plusarg +vref_model_params=FILE. A missing file, a missing parameter or
a garbled line stops the simulation with $fatal. A temperature outside -40
to 125 C or a supply outside 3.0 to 3.6 V gives a warning, and the model
goes on. An unknown trim code gives 0 V, with a warning after time 0.
Icarus (iverilog -g2012) runs the model, its sweep testbench
model/vref_model_sweep.sv and its self-checks model/vref_model_test.sv.

`make sweeps` runs the model at every code over -40 to 125 C in 1 C steps at
3.0, 3.3 and 3.6 V with each corner's parameters, and records the result in
the model sweeps document.

11 Simulation settings for integrators
--------------------------------------

The macro was verified in ngspice 45 with the kit's corner libraries and its
OSDI device models. The settings below are those that the verification
needed, and a chip's own simulation of the macro needs the same.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value and reason
   * - Integration
     - ``method=gear reltol=1e-4``, as in every run of the verification.
   * - Time step of a power-up
     - ``.option trtol=1``, which every run of the verification sets. With
       ngspice's default ``trtol=7`` a power-up needed a step limit of
       0.2 us or less (design failures, note 21), and the reset's release
       and the brown-out dips stopped with a time step too small in an
       npn13G2 even with a 0.1 us limit (note 31). With ``trtol=1`` no step
       limit is needed.
   * - Operating point
     - A DC operating point of the whole macro from zero does not converge
       at 3.6 V; start from a power-up transient, or give nodesets of a
       settled power-up. The start-up block's logic needs nodesets on its
       labelled nets as well (``benches/nodeset.inc`` lists them): without
       them the operating point at fast_hot stopped in gmin and source
       stepping.
   * - Solver
     - KLU for transients and operating points of the extracted blocks
       (about 30 times faster than the sparse solver); the sparse solver
       for ``.noise``, which KLU does not run. A noise run solves its own
       operating point, so give it nodesets of the settled state.
   * - npn self-heating
     - The schematics give every npn13G2 ``selft=0``. An extracted netlist
       writes them without it, so the kit's self-heating is on there. Each
       device dissipates under 1 uW, and turning it off changed no result
       of the power-up runs. A shorted npn13G2 of Nx = 1 with self-heating
       on gives NaN at zero bias (design failures, note 23), so dummies are
       drawn at Nx = 4.
   * - READY
     - The chip keeps its laser drivers off while READY is low. READY does
       not bound VREF's excursion on fast supply steps that stay above the
       thresholds; section 5.1 gives it against the step's slope.

12 Open items
-------------

The open items of the sign-off stand in ``signoff/pending`` and are listed
below with the stretch rows that miss their bounds (CI run named in section
5).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - V-shaped dips to 50 mV below the falling threshold
     - No reset comes, and with 1 us edges VREF peaks 5.03 % above final at
       slow_cold (brownout_vdip_stretch and brownout_vdip_peak; design
       failures, note 28, four attempts).
   * - READY on a dip to 2.0 V at slow_cold
     - READY falls only when the limiter engages, about 0.7 us after the
       bottom of the dip, while VREF is 2.4 % off (brownout_fast_short_ready
       and brownout_fast_long_ready; note 32, four attempts).
   * - Start-up block extracted in the whole circuit's rows
     - With it extracted, a restart after a dip held 100 us at slow_cold is
       6.4 % low 20 us after the return and a fast 2.0 V dip peaks 5.04 %
       (note 39), so the whole circuit's rows simulate it from its
       schematic; its own configuration simulates it extracted. With the
       drawn block, READY's rising edge couples into the op-amp's d1 and
       disturbs VREF for about a microsecond, by more than the schematic
       figures of the READY error rows.
   * - Trim bench on other seeds
     - With seed 7, 1 of 40 samples at fast_hot finds no operating point
       (note 40), and so did slow_cold sample 1 of CI's seeds while the
       cascode tap's capacitor shifted the mismatch draws (note 42); CI's
       seeds run every sample with it listed last.
   * - Start-up after the reset's release at slow_cold
     - 14.3 to 16.0 us against 10 us (startup_after_release; note 27).
   * - READY when VREF is forced below its final value
     - With VREF held at 0.9 to 1.04 V READY stays high, and on release
       VREF overshoots by up to 177 % before READY falls; after VREF is
       held at VDD READY stays low with a margin of about 0.1 V on its
       settling node at ff, 3.0 V, 125 C (design review, R1 and R2).
   * - Area
     - The blocks take 0.144 mm2 against the 0.11 mm2 budget; the start-up
       block's device tiers are to be placed more densely.
   * - Noise from 0.1 to 10 Hz (stretch)
     - Misses 5 uV at every corner that ran (design failures, note 19).
   * - Start-up time at slow_cold (stretch)
     - Misses its 10 us aim (note 22).
   * - Macro
     - The blocks are drawn and checked one by one; they are not yet
       assembled, extracted whole or given their abstract view. The xschem
       symbol is written (section 3).

The on-chip trim-search sequencer that the tester will drive is not part of
this macro yet.
