.. ============================================================================
.. crossings.rst  Runs at the crossings of the specified ranges
.. ============================================================================

Crossing runs
=============

1 Crossings
-----------

The reference is specified from 3.0 to 3.6 V and from -40 to 125 C. Its
locked corners join the slow process and worst-case passives to the cold end
and the fast process and best-case passives to the hot end, so they never
hold a slow part at 125 C, or a fast part at 3.0 V or at -40 C. Nor do they
hold a part whose rppd and MIM capacitors sit at one end of their spread
while the npn13G2 sits at the other. These crossings are set up in
``scripts/run_deck.py`` as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 10 8 8 8 28

   * - Crossing
     - MOS
     - VDD (V)
     - T (C)
     - rppd
     - cap_cmim
     - npn13G2
     - Whole circuit reached by
   * - slow_hot
     - ss
     - 3.0
     - 125
     - wcs
     - wcs
     - wcs
     - slow_cold with temp = 125
   * - fast_hot_low
     - ff
     - 3.0
     - 125
     - bcs
     - bcs
     - bcs
     - fast_hot with vdd = 3.0
   * - fast_cold
     - ff
     - 3.6
     - -40
     - bcs
     - bcs
     - bcs
     - fast_hot with temp = -40
   * - slow_cold_high
     - ss
     - 3.6
     - -40
     - wcs
     - wcs
     - wcs
     - slow_cold with vdd = 3.6 (not run)
   * - typ_res_wcs_hbt_bcs
     - tt
     - 3.3
     - 27
     - wcs
     - wcs
     - bcs
     - run_deck.py, schematic
   * - typ_res_bcs_hbt_wcs
     - tt
     - 3.3
     - 27
     - bcs
     - bcs
     - wcs
     - run_deck.py, schematic

The diode models follow the MOS process. ``signoff sim`` reaches the
crossings of process, VDD and temperature from a locked corner with one
``--at`` flag for each key, because a comma inside a flag makes a sweep. The
passive corners belong to the locked corner and can't be changed with
``--at``, so the last two crossings are run only through
``scripts/run_deck.py``, on the schematic.

2 Runs
------

The block testbenches are run through ``scripts/run_deck.py``, which puts
the kit's corner libraries, the temperature, VDD and seed 1 in front of the
deck and runs ngspice on the schematics. The start-up, core and op-amp
testbenches were run at typ and at all six crossings on the present
circuit. The bias, curvature and trim testbenches and their blocks have not
changed since their runs at typ and at the first five crossings, so those
runs stand, and slow_cold_high was not run for them. The bias and curvature
testbenches set their own temperatures (-40, 27 and 125 C), so at a crossing
they take its process, passives and VDD, and the tables give their figures
at the crossing's temperature. The other temperatures are in each run's
log.

The whole circuit was run with ``signoff sim`` on the function, start-up and
overshoot testbenches at slow_hot, fast_hot_low and fast_cold. ``signoff``
extracts the drawn core from ``build/gds/vref_core.gds``, which
``make layout`` writes, and keeps the schematics of the other blocks. These
figures are labelled "extracted core". The function testbench was also run
at the two passive crossings and at typ through ``scripts/run_deck.py``,
which uses the schematic of every block. These figures are labelled
"schematic". None of these runs loads mismatch models.

Each run's folder is the ``--dir`` or ``--out`` of its command and holds the
deck and the ngspice log (``run.log``, under ``spec/BENCH/CASE`` for
``signoff``). The run column of every table gives the command line.

3 Block testbenches
-------------------

3.1 Bias
~~~~~~~~

The bias testbench feeds the bias block from a stand-in Q3 (eight npn13G2)
with R5 drawn as in the core, 16 rppd segments of 1 um by 65.37 um, and
holds VB at 1.05 V and VREF at 1.09 V. It sets no limit. Its figures at each
crossing are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 6 9 9 9 9 10 34

   * - Crossing
     - T (C)
     - nbias probe (uA)
     - Q3 (uA)
     - VCAS - VREF (V)
     - IDD (uA)
     - Result
     - Run
   * - typ
     - 27
     - 1.166
     - 1.582
     - 0.970
     - 5.03
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/bias_tb.sp --corner typ --dir build/cross/bias_tb_typ``
   * - slow_hot
     - 125
     - 1.329
     - 1.872
     - 0.994
     - 5.85
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/bias_tb.sp --corner slow_hot --dir build/cross/bias_tb_slow_hot``
   * - fast_hot_low
     - 125
     - 1.681
     - 2.338
     - 0.906
     - 7.41
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/bias_tb.sp --corner fast_hot_low --dir build/cross/bias_tb_fast_hot_low``
   * - fast_cold
     - -40
     - 1.083
     - 1.385
     - 0.930
     - 4.53
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/bias_tb.sp --corner fast_cold --dir build/cross/bias_tb_fast_cold``
   * - typ_res_wcs_hbt_bcs
     - 27
     - 1.076
     - 1.467
     - 0.964
     - 4.63
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/bias_tb.sp --corner typ_res_wcs_hbt_bcs --dir build/cross/bias_tb_typ_res_wcs_hbt_bcs``
   * - typ_res_bcs_hbt_wcs
     - 27
     - 1.276
     - 1.713
     - 0.977
     - 5.51
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/bias_tb.sp --corner typ_res_bcs_hbt_wcs --dir build/cross/bias_tb_typ_res_bcs_hbt_wcs``

Q3's current spans 1.38 to 2.34 uA over the crossings, against 1.58 uA at
typ. VB is held fixed in this testbench, so the spread is that of VBE and R5
alone.

3.2 Core
~~~~~~~~

The core testbench closes the Brokaw core's loop with an ideal op-amp (gain
1e5, output bounded to 0 to 1.5 V), sets mid code with two resistors of
2929.5 Ohm in place of the trim ladder and feeds the curvature node from an
ideal current. It solves the operating point and then sweeps temperature in
5 C steps from 25 C up to 125 C and from 25 C down to -40 C. The operating
point is solved at the run's temperature, so the figures printed as vr27,
vb27 and e27 are taken at the crossing's temperature, not at 27 C. The TC is
the box over both sweeps, normalized to that operating point's VREF. The
core is untrimmed here and the testbench sets no limit. Its figures are
given below.

.. list-table::
   :header-rows: 1
   :widths: 14 6 9 9 9 9 9 8 9 18

   * - Crossing
     - T (C)
     - VREF (V)
     - VB (V)
     - E (V)
     - Highest VREF (V)
     - Lowest VREF (V)
     - TC (ppm/C)
     - Result
     - Run
   * - typ
     - 27
     - 1.06377
     - 1.01220
     - 0.39106
     - 1.06574
     - 1.06351
     - 12.7
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/core_tb.sp --corner typ --dir build/cross2/core_tb_typ``
   * - slow_hot
     - 125
     - 1.07790
     - 1.02460
     - 0.54430
     - 1.07787
     - 1.06889
     - 50.5
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/core_tb.sp --corner slow_hot --dir build/cross2/core_tb_slow_hot``
   * - fast_hot_low
     - 125
     - 1.05633
     - 1.00508
     - 0.53713
     - 1.05957
     - 1.05547
     - 23.5
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/core_tb.sp --corner fast_hot_low --dir build/cross2/core_tb_fast_hot_low``
   * - fast_cold
     - -40
     - 1.05957
     - 1.00852
     - 0.29353
     - 1.05957
     - 1.05547
     - 23.5
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/core_tb.sp --corner fast_cold --dir build/cross2/core_tb_fast_cold``
   * - slow_cold_high
     - -40
     - 1.06889
     - 1.01717
     - 0.29510
     - 1.07787
     - 1.06889
     - 50.9
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/core_tb.sp --corner slow_cold_high --dir build/cross2/core_tb_slow_cold_high``
   * - typ_res_wcs_hbt_bcs
     - 27
     - 1.05644
     - 1.00540
     - 0.39267
     - 1.05734
     - 1.05544
     - 10.9
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/core_tb.sp --corner typ_res_wcs_hbt_bcs --dir build/cross2/core_tb_typ_res_wcs_hbt_bcs``
   * - typ_res_bcs_hbt_wcs
     - 27
     - 1.07302
     - 1.02071
     - 0.38909
     - 1.07709
     - 1.07111
     - 33.8
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/core_tb.sp --corner typ_res_bcs_hbt_wcs --dir build/cross2/core_tb_typ_res_bcs_hbt_wcs``

Every sweep ran to its end (21 points hot and 14 cold). The pairs of
crossings that share a process and passives (slow_hot and slow_cold_high,
fast_hot_low and fast_cold) give the same sweeps to within 10 uV, though
their VDD differs by 0.6 V. At the slow process VREF rises by 9.0 mV from
-40 to 125 C, so the untrimmed TC reaches 50.9 ppm/C, against 12.7 ppm/C at
typ. At the fast process VREF is highest at -40 C and lowest near 105 to
110 C. ngspice warns of a singular matrix at a node of the Ra segments while
it solves the operating point at slow_hot and slow_cold_high, and at
typ_res_bcs_hbt_wcs dynamic gmin stepping fails before true gmin stepping
completes. In both cases the operating point is found and the sweeps follow.

3.3 Curvature branch
~~~~~~~~~~~~~~~~~~~~

The curvature testbench drives the branch from a stand-in core and breaks its
current loop at the ota_out to fgate joint. The phase-margin limit is the
specification's row for the curvature loop, which holds it on the whole
circuit. The headroom limit is the project's row for the ec mirror, which
uses the same quantity, v(ec) less the VDSAT of the mirror's output. The
figures at each crossing are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 6 8 8 9 8 8 7 32

   * - Crossing
     - T (C)
     - Phase margin (deg)
     - Crossover (kHz)
     - ec headroom (mV)
     - Iconst (uA)
     - IDD (uA)
     - Result
     - Run
   * - Limit
     -
     - at least 50
     -
     - at least 100
     -
     -
     -
     -
   * - typ
     - 27
     - 85.2
     - 568
     - 273
     - 3.000
     - 20.1
     - met
     - ``python3 scripts/run_deck.py benches/blocks/curv_tb.sp --corner typ --dir build/cross/curv_tb_typ``
   * - slow_hot
     - 125
     - 86.0
     - 473
     - 393
     - 2.675
     - 19.2
     - met
     - ``python3 scripts/run_deck.py benches/blocks/curv_tb.sp --corner slow_hot --dir build/cross/curv_tb_slow_hot``
   * - fast_hot_low
     - 125
     - 84.8
     - 601
     - 400
     - 3.267
     - 22.9
     - met
     - ``python3 scripts/run_deck.py benches/blocks/curv_tb.sp --corner fast_hot_low --dir build/cross/curv_tb_fast_hot_low``
   * - fast_cold
     - -40
     - 84.2
     - 653
     - 191
     - 3.364
     - 21.5
     - met
     - ``python3 scripts/run_deck.py benches/blocks/curv_tb.sp --corner fast_cold --dir build/cross/curv_tb_fast_cold``
   * - typ_res_wcs_hbt_bcs
     - 27
     - 85.6
     - 521
     - 285
     - 2.728
     - 18.5
     - met
     - ``python3 scripts/run_deck.py benches/blocks/curv_tb.sp --corner typ_res_wcs_hbt_bcs --dir build/cross/curv_tb_typ_res_wcs_hbt_bcs``
   * - typ_res_bcs_hbt_wcs
     - 27
     - 84.7
     - 625
     - 258
     - 3.333
     - 22.1
     - met
     - ``python3 scripts/run_deck.py benches/blocks/curv_tb.sp --corner typ_res_bcs_hbt_wcs --dir build/cross/curv_tb_typ_res_bcs_hbt_wcs``

The least headroom at any of the three temperatures of these runs is 179 mV
(typ_res_bcs_hbt_wcs at -40 C), and the least phase margin is 84.1 deg
(fast_hot_low at -40 C).

3.4 Op-amp
~~~~~~~~~~

The op-amp testbench runs the op-amp and its input pair against a stand-in
core with a gain of 1.6, a far pole near 10 MHz and a pole near 3 MHz at g2.
The output carries 10 pF, 270 kOhm and a 1.5 uA replica load. The nbias
input comes from a PTAT 1 uA NMOS diode, and q3c from a PTAT 1.5 uA PMOS
diode as the bias block sets it. The loop is broken by a series injection at
the stand-in's input, so the loop stays closed at DC. Every figure is taken
at the crossing's temperature, and the phase margin at the first 0 dB
crossing of the loop gain. The phase-margin limit is the specification's row
for the loop with a 10 pF load, which holds it on the whole circuit. The
figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 5 7 7 6 7 7 7 8 7 6 6 15

   * - Crossing
     - T (C)
     - Output (V)
     - Offset (mV)
     - IDD (uA)
     - Op-amp gain, DC (dB)
     - Loop gain, DC (dB)
     - Loop gain, 1 kHz (dB)
     - Crossover (kHz)
     - Phase margin (deg)
     - g2 pole (MHz)
     - Result
     - Run
   * - Limit
     -
     -
     -
     -
     -
     -
     -
     -
     - at least 50
     -
     -
     -
   * - typ
     - 27
     - 1.09037
     - -0.584
     - 15.49
     - 77.3
     - 81.4
     - 51.2
     - 477
     - 96.6
     - 2.90
     - met
     - ``python3 scripts/run_deck.py benches/blocks/opamp_tb.sp --corner typ --dir build/cross2/opamp_tb_typ``
   * - slow_hot
     - 125
     - 1.09057
     - -0.919
     - 19.68
     - 74.4
     - 78.5
     - 50.1
     - 410
     - 96.3
     - 2.90
     - met
     - ``python3 scripts/run_deck.py benches/blocks/opamp_tb.sp --corner slow_hot --dir build/cross2/opamp_tb_slow_hot``
   * - fast_hot_low
     - 125
     - 1.09060
     - -0.962
     - 19.82
     - 73.3
     - 77.4
     - 52.2
     - 522
     - 90.4
     - 2.84
     - met
     - ``python3 scripts/run_deck.py benches/blocks/opamp_tb.sp --corner fast_hot_low --dir build/cross2/opamp_tb_fast_hot_low``
   * - fast_cold
     - -40
     - 1.09028
     - -0.447
     - 12.62
     - 78.3
     - 82.4
     - 52.2
     - 542
     - 96.6
     - 2.84
     - met
     - ``python3 scripts/run_deck.py benches/blocks/opamp_tb.sp --corner fast_cold --dir build/cross2/opamp_tb_fast_cold``
   * - slow_cold_high
     - -40
     - 1.09028
     - -0.441
     - 12.49
     - 78.5
     - 82.6
     - 50.0
     - 423
     - 102.3
     - 2.91
     - met
     - ``python3 scripts/run_deck.py benches/blocks/opamp_tb.sp --corner slow_cold_high --dir build/cross2/opamp_tb_slow_cold_high``
   * - typ_res_wcs_hbt_bcs
     - 27
     - 1.09037
     - -0.584
     - 15.49
     - 77.3
     - 81.4
     - 50.4
     - 434
     - 98.7
     - 2.90
     - met
     - ``python3 scripts/run_deck.py benches/blocks/opamp_tb.sp --corner typ_res_wcs_hbt_bcs --dir build/cross2/opamp_tb_typ_res_wcs_hbt_bcs``
   * - typ_res_bcs_hbt_wcs
     - 27
     - 1.09037
     - -0.584
     - 15.49
     - 77.3
     - 81.4
     - 52.2
     - 530
     - 94.0
     - 2.90
     - met
     - ``python3 scripts/run_deck.py benches/blocks/opamp_tb.sp --corner typ_res_bcs_hbt_wcs --dir build/cross2/opamp_tb_typ_res_bcs_hbt_wcs``

The least phase margin is 90.4 deg, at fast_hot_low. The offset is -0.44 to
-0.96 mV, and its magnitude grows with temperature. The op-amp holds no rppd or npn13G2, so
at the two passive crossings the DC figures equal those at typ and only the
MIM capacitors move the loop. ngspice warns of a singular matrix at d1 at
fast_cold and slow_cold_high, and gmin stepping then completes.

3.5 Start-up
~~~~~~~~~~~~

The start-up testbench sweeps VREF at DC and ramps the supply in 10 us and
in 1 ms against a stand-in of the rest of the reference, which takes over
above 0.55 V. The testbench requires the release threshold to lie above that
level, and one crossing of 0.85 V on each ramp for a clean transition. The
detector is 1 um by 22 um. The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 8 7 7 6 34

   * - Crossing
     - Release (V)
     - Peak injection (uA)
     - Injection at 0.7 V (uA)
     - IDD released (uA)
     - Crossings, 10 us ramp
     - Crossings, 1 ms ramp
     - Result
     - Run
   * - Limit
     - above 0.55
     -
     -
     -
     - 1
     - 1
     -
     -
   * - typ
     - 0.861
     - 82.3
     - 26.3
     - 0.344
     - 1
     - 1
     - met
     - ``python3 scripts/run_deck.py benches/blocks/startup_tb.sp --corner typ --dir build/cross2/startup_tb_typ``
   * - slow_hot
     - 0.815
     - 42.2
     - 8.62
     - 0.309
     - 1
     - 1
     - met
     - ``python3 scripts/run_deck.py benches/blocks/startup_tb.sp --corner slow_hot --dir build/cross2/startup_tb_slow_hot``
   * - fast_hot_low
     - 0.823
     - 52.3
     - 9.68
     - 0.501
     - 1
     - 1
     - met
     - ``python3 scripts/run_deck.py benches/blocks/startup_tb.sp --corner fast_hot_low --dir build/cross2/startup_tb_fast_hot_low``
   * - fast_cold
     - 0.892
     - 151.2
     - 60.2
     - 0.434
     - 1
     - 1
     - met
     - ``python3 scripts/run_deck.py benches/blocks/startup_tb.sp --corner fast_cold --dir build/cross2/startup_tb_fast_cold``
   * - slow_cold_high
     - 0.914
     - 117.8
     - 55.3
     - 0.261
     - 1
     - 1
     - met
     - ``python3 scripts/run_deck.py benches/blocks/startup_tb.sp --corner slow_cold_high --dir build/cross2/startup_tb_slow_cold_high``
   * - typ_res_wcs_hbt_bcs
     - 0.832
     - 82.3
     - 23.3
     - 0.280
     - 1
     - 1
     - met
     - ``python3 scripts/run_deck.py benches/blocks/startup_tb.sp --corner typ_res_wcs_hbt_bcs --dir build/cross2/startup_tb_typ_res_wcs_hbt_bcs``
   * - typ_res_bcs_hbt_wcs
     - 0.901
     - 82.3
     - 29.5
     - 0.443
     - 1
     - 1
     - met
     - ``python3 scripts/run_deck.py benches/blocks/startup_tb.sp --corner typ_res_bcs_hbt_wcs --dir build/cross2/startup_tb_typ_res_bcs_hbt_wcs``

VREF settles to the stand-in's 1.083 V on both ramps at every crossing. The
release is lowest at slow_hot (0.815 V). At -40 C it is 0.892 V (fast_cold)
and 0.914 V (slow_cold_high), above the 0.7 V that the start-up block must
hold at the cold end. The injection at 0.7 V is largest at fast_cold
(60.2 uA).

3.6 Trim ladder and selector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim testbench steps all 32 codes with RL1 drawn as in the core, 11 rppd
segments of 2 um by 44.58 um above the ladder, and I1 held at 12 uA. The tap
step is that of the tap resistance, not of VREF, and the rest current is
that of the tree with no current drawn from g1. The testbench sets no limit.
The figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 12 8 9 37

   * - Crossing
     - Ladder (Ohm)
     - Tap step (%)
     - Switch path (kOhm)
     - Rest current (pA)
     - Result
     - Run
   * - typ
     - 6142
     - 0.285 to 0.310
     - 35.9 to 37.8
     - 3.1
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/trim_tb.sp --corner typ --dir build/cross/trim_tb_typ``
   * - slow_hot
     - 6778
     - 0.280 to 0.306
     - 63.6 to 68.8
     - 222.9
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/trim_tb.sp --corner slow_hot --dir build/cross/trim_tb_slow_hot``
   * - fast_hot_low
     - 5635
     - 0.284 to 0.310
     - 41.4 to 43.8
     - 2034.3
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/trim_tb.sp --corner fast_hot_low --dir build/cross/trim_tb_fast_hot_low``
   * - fast_cold
     - 5568
     - 0.290 to 0.314
     - 22.0 to 22.8
     - 17.7
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/trim_tb.sp --corner fast_cold --dir build/cross/trim_tb_fast_cold``
   * - typ_res_wcs_hbt_bcs
     - 6702
     - 0.282 to 0.308
     - 37.8 to 40.3
     - 3.1
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/trim_tb.sp --corner typ_res_wcs_hbt_bcs --dir build/cross/trim_tb_typ_res_wcs_hbt_bcs``
   * - typ_res_bcs_hbt_wcs
     - 5582
     - 0.287 to 0.313
     - 34.1 to 35.6
     - 3.1
     - simulated
     - ``python3 scripts/run_deck.py benches/blocks/trim_tb.sp --corner typ_res_bcs_hbt_wcs --dir build/cross/trim_tb_typ_res_bcs_hbt_wcs``

The switch path is highest at slow_hot (63.6 to 68.8 kOhm, against 35.9 to
37.8 kOhm at typ), and the rest current is highest at fast_hot_low (2.0 nA).

4 Whole circuit
---------------

4.1 VREF at mid code
~~~~~~~~~~~~~~~~~~~~

The function testbench powers the macro up at mid code and averages VREF over
130 to 150 us. The specification holds VREF within 1.5 % of VR0 (1.06385 V)
at every corner. The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 18 16 9 9 7 41

   * - Crossing
     - Netlist
     - VREF (V)
     - Error (%)
     - Result
     - Run
   * - Limit
     -
     -
     - -1.5 to 1.5
     -
     -
   * - slow_hot
     - extracted core
     - 1.07600
     - +1.142
     - met
     - ``signoff sim signoff/vref.toml function --corner slow_cold --at vdd=3.0 --at temp=125 --out build/cross2/function_ss_3v0_125 -j 1``
   * - fast_hot_low
     - extracted core
     - 1.06170
     - -0.202
     - met
     - ``signoff sim signoff/vref.toml function --corner fast_hot --at vdd=3.0 --at temp=125 --out build/cross2/function_ff_3v0_125 -j 1``
   * - fast_cold
     - extracted core
     - 1.06222
     - -0.153
     - met
     - ``signoff sim signoff/vref.toml function --corner fast_hot --at vdd=3.6 --at temp=-40 --out build/cross2/function_ff_3v6_m40 -j 1``
   * - typ (reference)
     - extracted core
     - 1.06560
     - +0.164
     - met
     - ``signoff sim signoff/vref.toml function --corner typ --out build/cross2/function_typ_extracted -j 1``
   * - typ (reference)
     - schematic
     - 1.06561
     - +0.166
     - met
     - ``python3 scripts/run_deck.py benches/function.sp --corner typ --dir build/cross2/function_typ``
   * - typ_res_wcs_hbt_bcs
     - schematic
     - 1.05677
     - -0.666
     - met
     - ``python3 scripts/run_deck.py benches/function.sp --corner typ_res_wcs_hbt_bcs --dir build/cross2/function_typ_res_wcs_hbt_bcs``
   * - typ_res_bcs_hbt_wcs
     - schematic
     - 1.07675
     - +1.212
     - met
     - ``python3 scripts/run_deck.py benches/function.sp --corner typ_res_bcs_hbt_wcs --dir build/cross2/function_typ_res_bcs_hbt_wcs``

The limit was met at every crossing. The two closest cases are slow_hot
(+1.142 %, extracted core) and typ_res_bcs_hbt_wcs (+1.212 %, schematic),
0.36 % and 0.29 % inside the limit before trim. At typ the extracted core and
the schematic differ by 0.002 %.

4.2 Start-up
~~~~~~~~~~~~

The start-up testbench ramps the supply in 10 us and in 1 ms and restarts the
macro from VREF held low, from the bias held off and from VREF held high. The
specification's limits and the results, all with the extracted core, are
given below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 8 42

   * - Crossing
     - Settled VREF (V)
     - Error 20 us after ramp (%)
     - Worst case error (%)
     - Result
     - Run
   * - Limit
     -
     - at most 1
     - at most 1
     -
     -
   * - slow_hot
     - 1.07600
     - 2.7e-5
     - 2.7e-5
     - met
     - ``signoff sim signoff/vref.toml startup --corner slow_cold --at vdd=3.0 --at temp=125 --out build/cross2/startup_ss_3v0_125 -j 1``
   * - fast_hot_low
     - 1.06170
     - 4.2e-5
     - 4.3e-5
     - met
     - ``signoff sim signoff/vref.toml startup --corner fast_hot --at vdd=3.0 --at temp=125 --out build/cross2/startup_ff_3v0_125 -j 1``
   * - fast_cold
     - 1.06222
     - 1.8e-5
     - 1.8e-5
     - met
     - ``signoff sim signoff/vref.toml startup --corner fast_hot --at vdd=3.6 --at temp=-40 --out build/cross2/startup_ff_3v6_m40 -j 1``

Every case settled to one operating point at all three crossings.

4.3 Overshoot
~~~~~~~~~~~~~

The overshoot testbench ramps the supply in 10 us, 100 us and 1 ms and dips
it to 1.5 V and to 2.0 V, once with 1 us edges and once with edges at the
slope of the 10 us ramp. The limits are those of the project's overshoot
rows, and the figures are from the extracted core, with the op-amp's output
current limit of 96 by 6 um (commit 30e4794). The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 16 13 13 13

   * - Figure
     - Limit
     - slow_hot
     - fast_hot_low
     - fast_cold
   * - Peak above final, 10 us ramp (%)
     - at most 5
     - 0.154
     - 0.543
     - 0.210
   * - Peak above final, 100 us ramp (%)
     - at most 5
     - 1.773
     - 1.603
     - 0.188
   * - Peak above final, 1 ms ramp (%)
     - at most 5
     - 1.736
     - 1.454
     - 0.124
   * - Peak after dips, ramp-slope edges (%)
     - at most 5
     - 1.005
     - 2.694
     - 1.338
   * - Peak after dips, 1 us edges (%)
     - at most 5
     - 0.586
     - 3.053
     - 3.735
   * - Lowest VDD within 1 % on the 1 ms ramp (V)
     - at most 3.0 (stretch)
     - 2.346
     - 2.152
     - 2.049
   * - Highest npn VCE (V)
     - at most 1.2
     - 0.546
     - 0.536
     - 0.783
   * - Result
     -
     - met
     - met
     - met
   * - Run
     -
     - ``signoff sim signoff/vref.toml overshoot --corner slow_cold --at vdd=3.0 --at temp=125 --out build/cross4/overshoot_ss_3v0_125 -j 1``
     - ``signoff sim signoff/vref.toml overshoot --corner fast_hot --at vdd=3.0 --at temp=125 --out build/cross4/overshoot_ff_3v0_125 -j 1``
     - ``signoff sim signoff/vref.toml overshoot --corner fast_hot --at vdd=3.6 --at temp=-40 --out build/cross4/overshoot_ff_3v6_m40 -j 1``

Every row is met at the three crossings. Before the output current limit,
the dip to 2.0 V with 1 us edges missed at fast_hot_low (5.211 %) and at
fast_cold (5.461 %), as at the locked fast_hot corner (Design failures,
section 13). A first size of the limit (64 by 8 um) then let the 1 ms ramp
at fast_cold peak 16.8 % above final, which the row
overshoot_ramp_1ms_fast_cold of the project's configuration now holds at
5 %. The dip to 2.0 V with 1 us edges at fast_cold (3.735 %) and the 100 us
and 1 ms ramps at slow_hot (1.773 % and 1.736 %) have the least margin.

5 Trim bench on 120 further seeds
---------------------------------

The trim bench was run on 120 mismatch samples at each locked corner, with
seed 1000 (samples 10000001 to 10000120). These seeds lie outside the fixed
seeds of CI (samples 1 to 40). The figures are from the extracted core, with
the schematics of the other blocks. The limits are those of the project's
rows tc_trimmed, vref_trimmed, ec_mirror_headroom and npn_vce_sweep. The
results are given below.

.. list-table::
   :header-rows: 1
   :widths: 10 7 7 10 11 10 10 10 25

   * - Corner
     - Samples run
     - Samples with figures
     - TC after trim (ppm/C)
     - VREF after trim (%)
     - ec headroom (V)
     - Highest npn VCE (V)
     - Detector (um)
     - Run
   * - Limit
     -
     -
     - at most 40
     - -0.3 to 0.3
     - at least 0.1
     - at most 1.2
     -
     -
   * - typ
     - 120
     - 120
     - 7.772 to 14.146
     - -0.069 to 0.0668
     - 0.1517 to 0.157
     - 0.7581 to 0.7859
     - 2 by 11
     - ``signoff sim signoff/vref.toml trim_tc --corner typ --samples 120 --seed 1000 -j 3 --out build/mc120_typ``
   * - slow_cold
     - 120
     - 119
     - 8.817 to 16.421
     - -0.0624 to 0.0754
     - 0.1495 to 0.1547
     - 0.7582 to 0.7855
     - 1 by 22
     - ``signoff sim signoff/vref.toml trim_tc --corner slow_cold --samples 120 --seed 1000 -j 3 --out build/mc120_slow_cold``
   * - fast_hot
     - 120
     - 120
     - 6.913 to 14.29
     - -0.0662 to 0.0736
     - 0.1523 to 0.1578
     - 0.7601 to 0.788
     - 1 by 22
     - ``signoff sim signoff/vref.toml trim_tc --corner fast_hot --samples 120 --seed 1000 -j 3 --out build/mc120_fast_hot``
   * - slow_cold, step held
     - 120
     - 120
     - 8.817 to 16.421
     - -0.0624 to 0.0754
     - 0.1495 to 0.1547
     - 0.7582 to 0.7855
     - 1 by 22
     - ``signoff sim signoff/vref.toml trim_tc --corner slow_cold --samples 120 --seed 1000 -j 8 --out build/mc120b_slow_cold``

Every figure that was produced meets its limit. At typ and fast_hot the
ranges are those of the printed summary, and they agree with the samples'
own logs. At slow_cold, sample 10000059 stopped in the code change, 1.44 us
into the transient, with a time step too small in one npn13G2 of the core.
The summary then gives every row as not measured and prints no range, so
the slow_cold ranges are taken from the logs of the other 119 samples. The
failed sample's log is
``build/mc120_slow_cold/spec/trim_tc/slow_cold_sample_10000059/command.log``.

The trim bench now holds the step of its code change to 10 ns, and the
slow_cold run was repeated with it (the row "slow_cold, step held", after
commit 4b57c0e). Every one of the 120 samples gave its figures, sample
10000059 included, and the ranges are those of the printed summary.

The typ run copied its netlists before the start-up detector was changed,
so it ran with the former detector of 2 um by 11 um. The slow_cold and
fast_hot runs started later and ran with the present one, 1 um by 22 um, as
the netlist of every sample shows. The detector does not enter the
temperature sweeps. They start from the sample's settled state at 27 C,
where the enable node sits at 0.035 V (typ), 0.16 to 0.17 V (slow_cold) and
0.26 to 0.28 V (fast_hot). The gate of the injector is then 0.78 V or more
below its source at VREF, so the injector is off. The corner nodesets, which
only give the first operating points a start, were regenerated for the new
detector while the fast_hot run was in progress. The slow_cold run and the
first samples of the fast_hot run started from the earlier set.

5.1 Start-up ramp on further seeds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 10 us ramp bench was run once on 40 further samples a corner, with seed
2000 (samples 20000001 to 20000040), outside CI's seeds, at commit 148d986.
Every sample simulated, and every figure meets its row, as the table below
gives.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Corner
     - Error 20 us after the ramp (%, at most 1)
     - Peak above final (%, at most 5)
     - Run
   * - typ
     - 4.81e-5 or less
     - 0.151 to 0.537
     - ``signoff sim signoff/vref.toml ramp10us --corner typ --samples 40 --seed 2000 -j 2 --out build/seed_r_typ``
   * - slow_cold
     - 0.0076 or less
     - 0.012 to 0.243
     - ``signoff sim signoff/vref.toml ramp10us --corner slow_cold --samples 40 --seed 2000 -j 2 --out build/seed_r_slow_cold``
   * - fast_hot
     - 4.65e-5 or less
     - 0.519 to 0.773
     - ``signoff sim signoff/vref.toml ramp10us --corner fast_hot --samples 40 --seed 2000 -j 2 --out build/seed_r_fast_hot``

6 Stage 4 benches at the crossings
----------------------------------

With every block drawn and the op-amp's brown-out repair, the new benches
were run once, outside CI, at three crossings of the specification's ranges:
slow_hot (ss, 3.0 V, 125 C, wcs), fast_cold (ff, 3.6 V, -40 C, bcs) and
fast_hot_low (ff, 3.0 V, 125 C, bcs), with the netlists of signoff/vref.toml
(every drawn block extracted but the curvature branch). The settle error 20 us
after each return stays under 0.0002 % in every run. The results are listed
below (commit 1b23461).

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Figure
     - Limit
     - slow_hot
     - fast_cold
     - fast_hot_low
   * - brownout_fast_long.peak_pct (%)
     - at most 5
     - 0.786
     - 4.528
     - 3.441
   * - brownout_slow_short.peak_pct (%)
     - at most 5
     - 3.124
     - 1.751
     - 2.185
   * - ramp1us.peak_pct (%)
     - at most 5
     - 0.422
     - 0.557
     - 0.935
   * - function.vref_error_pct (%)
     - -1.5 to 1.5
     - 1.135
     - -0.149
     - -0.212

Every figure is met. The dips with 1 us edges held 100 us have the least
margin at fast_cold (4.53 %). The runs were made with commands of this form:

.. code-block:: none

   signoff sim signoff/vref.toml brownout_fast_long --corner fast_hot --at temp=-40 --out build/cross5/brownout_fast_long_ff_3v6_m40 -j 1
   signoff sim signoff/vref.toml ramp1us --corner slow_cold --at temp=125 --out build/cross5/ramp1us_ss_3v0_125 -j 1
   signoff sim signoff/vref.toml function --corner fast_hot --at vdd=3.0 --at temp=125 --out build/cross5/function_ff_3v0_125 -j 1

The dips with 1 us edges held 2 us (brownout_fast_short) and the 10 us
edges held 100 us (brownout_slow_long) were not run at the crossings.

The 10 us ramp bench, now with trtol=1 and its settling time, was also run
on 40 further mismatch samples at each locked corner with seed 3000
(samples 30000001 to 30000040), outside the fixed seeds of CI. Every row is
met, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Peak above final (%)
     - Error 20 us after the ramp (%)
     - Settling time after the ramp (us)
   * - typ
     - 0.244 to 0.581
     - 5.3e-5 or less
     - 5.70 to 6.45
   * - slow_cold
     - 0.090 to 0.286
     - 0.0042 or less
     - 13.30 to 15.43
   * - fast_hot
     - 0.692 to 0.923
     - 4.7e-5 or less
     - 0.98 to 1.72

The runs were ``signoff sim signoff/vref.toml ramp10us --corner CORNER
--samples 40 --seed 3000 -j 1 --out build/cross5/seed_r10_CORNER``.

7 Monitor VCE at 3.6 V and -40 C
--------------------------------

Once the supply monitor's npn13G2 had their collector cascodes (Design
failures, section 41), the benches that carry the VCE rows were run once,
outside CI, at 3.6 V and -40 C with ff transistors and bcs passives
(fast_cold) and with ss transistors and wcs passives, with the netlists of
signoff/vref.toml (start-up block on its schematic). The figure is the
highest VCE of every npn13G2, the monitor's Q1 and Q2 included. The results
are listed below (commit 6b16862).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Bench
     - Limit (V)
     - ff, 3.6 V, -40 C
     - ss, 3.6 V, -40 C
     - Run
   * - overshoot (10 us and 100 us ramps, dips to 1.5 and 2.0 V)
     - at most 1.2
     - 0.784
     - 0.785
     - ``signoff sim signoff/vref.toml overshoot --corner fast_hot --at temp=-40`` and ``--corner slow_cold --at vdd=3.6``
   * - ramp1us
     - at most 1.2
     - 0.775
     - 0.779
     - ``signoff sim signoff/vref.toml ramp1us`` at the same two settings
   * - brownout_fast_short (dips to 0 to 2.5 V, 1 us edges, held 2 us)
     - at most 1.2
     - 0.784
     - 0.786
     - ``signoff sim signoff/vref.toml brownout_fast_short`` at the same two settings

In the overshoot and 1 us ramp runs the highest figure is the core's Q3.
The monitor's own highest VCE over the overshoot bench's six cases is
0.74 V at ff and 0.67 V at ss. With the start-up block extracted as well (a configuration of
the start-up block's netlists with the ramp1us bench added, not committed),
the 1 us ramp gives 0.785 V at ff, 3.6 V, -40 C. The trim bench at ss,
3.6 V found no operating point, on 4 samples and at the nominal sample
(commit 2090a64), and the circuit of commit 0b273e4, before the cascodes,
fails the same way at the nominal sample, on the core's npn13G2 x206 as in
Design failures, section 40. Its sweep's VCE at 3.6 V and -40 C is
therefore held only by the fast_hot rows of CI, whose sweep reaches -40 C
at 3.6 V with ff.

8 Open points
-------------

The crossing runs leave these points open:

1. Start-up and overshoot were not run at the two passive crossings, because
   ``--at`` can't reach them and only the function testbench was run there.
2. The whole circuit was run at slow_cold_high only for the VCE rows of
   section 7, where the trim bench found no operating point, and the bias,
   curvature and trim block testbenches were not run there. Nor were the trim and
   temperature, codes, supply, PSRR, loop and offset start-up benches, or any
   mismatch sample, run at any crossing.
3. One of the 120 further samples at slow_cold (10000059) failed to
   simulate in the code change of the first run. With the code change's
   step held to 10 ns, the repeated run gives every sample its figures.
