.. ============================================================================
.. characteristics.rst  Characteristics tables, generated
.. ============================================================================
.. Written by scripts/datasheet_table.py (make datasheet-table) from the signoff
.. run of commit 1b23461; do not edit.

The rows of the specification are listed first (signoff run of commit 1b23461).

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 34 14 10 10 7 13 12

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Unit
     - Worst at
     - Status
   * - VREF at mid code against VR0, typical corner
     - at least -1.5, at most 1.5
     - 0.16456
     - 0.16456
     - %
     - typ
     - met, extracted blocks, curvature branch on its schematic
   * - VREF at mid code against VR0, every corner
     - at least -1.5, at most 1.5
     - 0.16456
     - 0.57302
     - %
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - Temperature coefficient after trim, box method, -40 to 125 C
     - at most 40
     - 8.7665
     - 14.658
     - ppm/C
     - slow_cold sample 1
     - met, extracted blocks, curvature branch on its schematic
   * - VREF at 27 C after trim against the typical VR0
     - at least -0.3, at most 0.3
     - -0.0013
     - 0.0748
     - %
     - slow_cold sample 9
     - met, extracted blocks, curvature branch on its schematic
   * - VREF at 27 C before trim, sigma over mean (3 sigma within 1.5 %)
     - at most 0.005
     - 
     - 0.002895
     - 
     - fast_hot, sigma/mean of 40 samples
     - met, extracted blocks, curvature branch on its schematic
   * - Temperature coefficient after trim at typical, stretch
     - at most 15
     - 8.7665
     - 11.906
     - ppm/C
     - typ sample 13
     - met (stretch), extracted blocks, curvature branch on its schematic
   * - PSRR at 1 kHz
     - at least 45
     - 84.349
     - 79.409
     - dB
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
   * - Supply current
     - at most 80
     - 57.115
     - 57.115
     - uA
     - typ
     - met, extracted blocks, curvature branch on its schematic
   * - VREF error 20 us after a 10 us supply ramp from 0 V
     - at most 1
     - 2.2686e-05
     - 0.0020345
     - %
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - Worst final VREF error over the start-up cases, no second operating point
     - at most 1
     - 2.962e-05
     - 2.962e-05
     - %
     - typ
     - met, extracted blocks, curvature branch on its schematic
   * - Loop phase margin with a 10 pF load
     - at least 50
     - 71.701
     - 61.997
     - deg
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
   * - Phase margin of the curvature branch's current loop
     - at least 50
     - 83.839
     - 82.788
     - deg
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
   * - Model against transistors, VREF at mid code from -40 to 125 C
     - at most 1
     - 0.3089
     - 0.3094
     - mV
     - fast_hot
     - met, model against the transistors
   * - Effective temperature exponent of the saturation current, m'
     - no limit
     - 4.1894
     - 4.1894
     - 
     - typ
     - measured (stretch), block run
   * - Temperature exponent of the collector current, n
     - no limit
     - 0.99713
     - 0.99713
     - 
     - typ
     - measured (stretch), block run
   * - Zero-drift target VR0 = VG(0) + (m' - n) VT0
     - no limit
     - 1.0639
     - 1.0639
     - V
     - typ
     - measured (stretch), block run
   * - Largest error of the linear VG(T) with VG(0) = 1.20595 V
     - no limit
     - 5.6178
     - 5.6178
     - mV
     - typ
     - measured (stretch), block run
   * - VREF at mid code against VR0, core extracted, every corner
     - at least -1.5, at most 1.5
     - 0.16461
     - 0.57306
     - %
     - slow_cold
     - met, extracted core
   * - VREF at mid code against VR0, op-amp extracted, every corner
     - at least -1.5, at most 1.5
     - 0.16621
     - 0.57433
     - %
     - slow_cold
     - met, extracted op-amp
   * - VREF at mid code against VR0, trim ladder extracted, every corner
     - at least -1.5, at most 1.5
     - 0.16625
     - 0.57437
     - %
     - slow_cold
     - met, extracted trim ladder
   * - VREF at mid code against VR0, curvature branch extracted, every corner
     - at least -1.5, at most 1.5
     - 0.16684
     - 0.57503
     - %
     - slow_cold
     - met, extracted curvature branch
   * - VREF at mid code against VR0, bias block extracted, every corner
     - at least -1.5, at most 1.5
     - 0.16625
     - 0.57437
     - %
     - slow_cold
     - met, extracted bias block
   * - VREF at mid code against VR0, start-up circuit extracted, every corner
     - at least -1.5, at most 1.5
     - 0.16625
     - 0.57437
     - %
     - slow_cold
     - met, extracted start-up circuit

The rows that the project adds follow, from the same run.

.. list-table:: Rows of the project
   :header-rows: 1
   :widths: 34 14 10 10 7 13 12

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Unit
     - Worst at
     - Status
   * - Committed trim target against the fit of the typical corner
     - at least -0.1, at most 0.1
     - -0.0012
     - -0.0012
     - mV
     - typ
     - met, block run
   * - Smallest VREF step between adjacent trim codes, 27 C
     - at least 0.1
     - 0.13268
     - 0.13268
     - %
     - typ
     - met, extracted blocks, curvature branch on its schematic
   * - Largest VREF step between adjacent trim codes, 27 C
     - at most 0.16
     - 0.13837
     - 0.13837
     - %
     - typ
     - met, extracted blocks, curvature branch on its schematic
   * - VREF at code 0 against VREF at code 15.5
     - at most -2
     - -2.0986
     - -2.0986
     - %
     - typ
     - met, extracted blocks, curvature branch on its schematic
   * - VREF at code 31 against VREF at code 15.5
     - at least 2
     - 2.0985
     - 2.0985
     - %
     - typ
     - met, extracted blocks, curvature branch on its schematic
   * - Worst final VREF error with 4 sigma of op-amp offset, held low and 1 ms ramp
     - at most 1
     - 
     - 1.9156e-05
     - %
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - Lowest final VREF with 4 sigma of op-amp offset, either sign
     - at least 1
     - 
     - 1.0668
     - V
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - Least drain headroom of the ec mirror over -40 to 125 C after trim
     - at least 0.1
     - 0.1544
     - 0.1482
     - V
     - slow_cold sample 28
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its final value over a 10 us supply ramp
     - at most 5
     - 0.36063
     - 0.68405
     - %
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its final value over a 100 us supply ramp
     - at most 5
     - 0.31341
     - 3.0252
     - %
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its final value over a 1 ms supply ramp
     - at most 5
     - 3.0603
     - 3.0603
     - %
     - typ
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above final after dips to 1.5 V and 2.0 V, edges at the 10 us ramp's slope
     - at most 5
     - 1.5309
     - 2.2178
     - %
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above final after dips to 1.5 V and 2.0 V with 1 us edges
     - at most 5
     - 2.815
     - 4.3844
     - %
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its final value over a 1 ms supply ramp, ff at 3.6 V and -40 C
     - at most 5
     - 
     - 2.6643
     - %
     - fast_hot temp=-40
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its final value over a 1 ms supply ramp with a 1 uA load
     - at most 5
     - 3.4064
     - 3.4064
     - %
     - typ
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its final value over a 1 ms supply ramp, tt at 3.0 V and -40 C
     - at most 5
     - 
     - 0.11081
     - %
     - typ temp=-40 vdd=3.0
     - met, extracted blocks, curvature branch on its schematic
   * - Lowest VDD with VREF within 1 % of final on a 1 ms ramp
     - at most 3
     - 2.1549
     - 2.1627
     - V
     - fast_hot
     - met (stretch), extracted blocks, curvature branch on its schematic
   * - Highest VCE of Q1, Q2, Q3 and the Qc group over the ramps and dips
     - at most 1.2
     - 0.68037
     - 0.77657
     - V
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - Highest VCE of Q1, Q2, Q3 and the Qc group over -40 to 125 C after trim
     - at most 1.2
     - 0.77345
     - 0.7865
     - V
     - fast_hot sample 26
     - met, extracted blocks, curvature branch on its schematic
   * - VREF error 20 us after a 10 us supply ramp, mismatch samples
     - at most 1
     - 2.3061e-05
     - 0.003712
     - %
     - slow_cold sample 9
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its final value over a 10 us supply ramp, mismatch samples
     - at most 5
     - 0.38612
     - 0.92434
     - %
     - fast_hot sample 16
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its value before the dip, dips to 0 to 2.5 V, 1 us edges, held 2 us
     - at most 5
     - 92.658
     - 92.658
     - %
     - typ
     - missed, extracted blocks, curvature branch on its schematic
   * - VREF error 20 us after the supply is back, dips to 0 to 2.5 V, 1 us edges, held 2 us
     - at most 1
     - 3.2154e-05
     - 8.9138e-05
     - %
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its value before the dip, dips to 0 to 2.5 V, 1 us edges, held 100 us
     - at most 5
     - 2.3497
     - 4.3251
     - %
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
   * - VREF error 20 us after the supply is back, dips to 0 to 2.5 V, 1 us edges, held 100 us
     - at most 1
     - 3.1552e-05
     - 0.00089273
     - %
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its value before the dip, dips to 0 to 2.5 V, 10 us edges, held 2 us
     - at most 5
     - 1.5254
     - 1.8957
     - %
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - VREF error 20 us after the supply is back, dips to 0 to 2.5 V, 10 us edges, held 2 us
     - at most 1
     - 2.9969e-05
     - 0.00026736
     - %
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its value before the dip, dips to 0 to 2.5 V, 10 us edges, held 100 us
     - at most 5
     - 1.3322
     - 2.2518
     - %
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
   * - VREF error 20 us after the supply is back, dips to 0 to 2.5 V, 10 us edges, held 100 us
     - at most 1
     - 2.9623e-05
     - 0.00023566
     - %
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - VREF peak above its final value over a 1 us supply ramp from 0 V
     - at most 5
     - 0.38586
     - 0.85484
     - %
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
   * - VREF error 20 us after a 1 us supply ramp from 0 V
     - at most 1
     - 2.5194e-05
     - 0.11908
     - %
     - slow_cold
     - met, extracted blocks, curvature branch on its schematic
   * - Time from the end of a 10 us supply ramp to VREF within 1 % of final, mismatch samples
     - at most 20
     - 6.1015
     - 15.453
     - us
     - slow_cold sample 27
     - met, extracted blocks, curvature branch on its schematic
   * - Time from the end of a 10 us supply ramp to VREF within 1 % of final, half the limit
     - at most 10
     - 6.1015
     - 15.453
     - us
     - slow_cold sample 27
     - missed (stretch), extracted blocks, curvature branch on its schematic
   * - Supply rejection at 10 kHz
     - at least 30
     - 65.18
     - 63.591
     - dB
     - slow_cold
     - met (stretch), extracted blocks, curvature branch on its schematic
   * - Supply rejection at 100 kHz
     - at least 20
     - 41.87
     - 39.982
     - dB
     - slow_cold
     - met (stretch), extracted blocks, curvature branch on its schematic
   * - Supply rejection at 1 MHz
     - at least 0
     - 14.91
     - 12.301
     - dB
     - slow_cold
     - met (stretch), extracted blocks, curvature branch on its schematic
   * - Output noise density of VREF at 1 kHz, mid code
     - at most 300
     - 145.74
     - 167.17
     - nV/sqrt(Hz)
     - fast_hot
     - met (stretch), extracted blocks, curvature branch on its schematic
   * - Output noise density of VREF at 10 Hz, mid code
     - at most 1000
     - 939.62
     - 1170.9
     - nV/sqrt(Hz)
     - fast_hot
     - missed (stretch), extracted blocks, curvature branch on its schematic
   * - Output noise of VREF from 0.1 to 10 Hz, rms
     - at most 5
     - 6.8812
     - 8.6235
     - uV
     - fast_hot
     - missed (stretch), extracted blocks, curvature branch on its schematic
   * - Output noise of VREF from 10 Hz to 100 kHz, rms
     - at most 100
     - 39.522
     - 43.507
     - uV
     - fast_hot
     - met (stretch), extracted blocks, curvature branch on its schematic
   * - Line regulation of VREF at mid code from 3.0 to 3.6 V, magnitude
     - at most 100
     - 25.736
     - 28.209
     - ppm/V
     - slow_cold
     - met (stretch), extracted blocks, curvature branch on its schematic
   * - Load regulation of VREF at mid code for a 1 uA load, magnitude
     - at most 100
     - 23.592
     - 37.618
     - ppm
     - fast_hot
     - met (stretch), extracted blocks, curvature branch on its schematic
   * - Q1 current over Qc current at 27 C, less one (the two are equal at 27 C)
     - at least -5, at most 5
     - 2.083
     - 2.241
     - %
     - fast_hot
     - met, extracted blocks, curvature branch on its schematic
