.. ============================================================================
.. trim.rst  Production trim of the reference
.. ============================================================================

Production trim
===============

1 Trim law
----------

The five TRIM pins select one of 32 taps of the RL1 ladder, which sets the
collector-current ratio of the core and so only its PTAT term. VREF rises
with the code, and code 16 is the mid code:

    VREF(code) = VREF(15.5) (1 + s (code - 15.5)),   s = 0.135 %

The step s is the one measured on transistors at the typical corner by the
``codes`` bench (0.133 % to 0.138 % between adjacent codes). The trim
calculator uses s = 0.135 %.

2 Procedure
-----------

The part is trimmed once, at 27 C, by one measurement:

1. Power the part at 3.3 V with TRIM4 high and TRIM0 to TRIM3 low (code 16).
2. Measure VREF at 27 C once it has settled.
3. Compute the code with the trim calculator (``vref.trim.choose_code``)
   against the typical VR0 of 1.06385 V, the committed trim target. The
   calculator rounds to the nearest code and holds it to 0 to 31.
4. Reject the part if the code is held at an end and the predicted residue
   exceeds 0.3 %, because the trim range cannot reach the target. The
   calculator reports this as a failure. A garbled or missing measurement is
   also a failure.
5. Program the code into the TRIM pins' drivers.

The residue after trim is at most half a step, 0.068 %, for an unclamped code.

3 Verification
--------------

The ``trim_tc`` bench runs this procedure on 40 fixed-seed mismatch samples
at each corner, in three ngspice processes. The first measures VREF at mid
code at 27 C, starting from the corner's nodesets, and the trim calculator
picks the code. The second repeats the mid-code measurement and then changes
the code as a tester does. The TRIM pins, driven through their 1 kOhm source
impedance, ramp to the chosen code in 1 us, and the transient runs on for
29 us after the ramp with its step held to 10 ns. The settled voltages of
that run are written as nodesets for the third process, on the nodes that
the corner's nodeset file names. The third process solves the operating
point at the chosen code at 27 C and then sweeps temperature in 5 C steps
from 25 C up to 125 C and from 25 C down to -40 C.

The third process starts from the sample's own state at its own code, because
an operating point solved directly after a code change, from the mid-code
nodesets, can fail far from mid code. Nodesets on every node of the drawn
core stopped the operating point at fast_hot, where the corner file's nodes
solve at once. The nodesets are released before the solution converges, so
the result is checked against the transient. Ramps of 10 ns stopped the
transient with a time step too small at code 0, which is why the pins ramp
in 1 us, and one sample of 120 at slow_cold stopped with ngspice's own step,
which is why the step is held.

A sample fails, and the bench exits with an error, when any check in the
table below is not met.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Check
     - Limit
   * - VREF at mid code, second process against the first
     - 1 uV
   * - VREF drift over the last 1 us of the code change
     - 1 uV
   * - VREF at the chosen code, 27 C, operating point against the settled
       transient
     - 20 uV
   * - VREF at 25 C, hot sweep against cold sweep
     - 1 uV
   * - Second difference of VREF between 5 C steps (a jump to a false
       operating point)
     - 1 mV
   * - Swept temperatures
     - every 5 C from -40 to 125 C, and 27 C

The box method takes every swept point, 35 in all, and divides the span of
VREF by VREF at 27 C and by 165 C. The bench prints the figures in the table
below for each sample.

.. list-table::
   :header-rows: 1
   :widths: 30 55 15

   * - Figure
     - Meaning
     - Unit
   * - ``vref_untrimmed_v``
     - VREF at mid code, 27 C
     - V
   * - ``untrimmed_error_pct``
     - VREF at mid code against the typical VR0
     - %
   * - ``code``
     - Chosen trim code
     -
   * - ``trimmed_error_pct``
     - VREF at the chosen code, 27 C, against the typical VR0
     - %
   * - ``tc_ppm``
     - Box-method temperature coefficient, -40 to 125 C
     - ppm/C
   * - ``peak_to_peak_mv``
     - Span of VREF over the swept points
     - mV
   * - ``ec_headroom_v``
     - Least drain headroom of the ec mirror at 27 C and at every swept point
     - V
