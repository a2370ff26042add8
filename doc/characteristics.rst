.. ============================================================================
.. characteristics.rst  Characteristics tables, generated
.. ============================================================================
.. Written by scripts/datasheet_table.py (make datasheet-table) from the signoff
.. run of commit 1e6683f; do not edit.

The rows of the specification are listed first (signoff run of commit 1e6683f).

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
     - 0.16076
     - 0.16076
     - %
     - typ
     - met, extracted core
   * - VREF at mid code against VR0, every corner
     - at least -1.5, at most 1.5
     - 0.16076
     - 0.56633
     - %
     - slow_cold
     - met, extracted core
   * - Temperature coefficient after trim, box method, -40 to 125 C
     - at most 40
     - 8.8735
     - 16.273
     - ppm/C
     - slow_cold sample 37
     - met, extracted core
   * - VREF at 27 C after trim against the typical VR0
     - at least -0.3, at most 0.3
     - 0.00585
     - 0.0737
     - %
     - fast_hot sample 8
     - met, extracted core
   * - VREF at 27 C before trim, sigma over mean (3 sigma within 1.5 %)
     - at most 0.005
     - 
     - 0.0027684
     - 
     - fast_hot, sigma/mean of 40 samples
     - met, extracted core
   * - Temperature coefficient after trim at typical, stretch
     - at most 15
     - 8.8735
     - 11.316
     - ppm/C
     - typ sample 37
     - met (stretch), extracted core
   * - PSRR at 1 kHz
     - at least 45
     - 82.628
     - 78.981
     - dB
     - fast_hot
     - met, extracted core
   * - Supply current
     - at most 80
     - 57.157
     - 57.157
     - uA
     - typ
     - met, extracted core
   * - VREF error 20 us after a 10 us supply ramp from 0 V
     - at most 1
     - 3.098e-05
     - 0.0017031
     - %
     - slow_cold
     - met, extracted core
   * - Worst final VREF error over the start-up cases, no second operating point
     - at most 1
     - 2.6149e-05
     - 2.6149e-05
     - %
     - typ
     - met, extracted core
   * - Loop phase margin with a 10 pF load
     - at least 50
     - 75.606
     - 66.431
     - deg
     - fast_hot
     - met, extracted core
   * - Phase margin of the curvature branch's current loop
     - at least 50
     - 83.958
     - 82.991
     - deg
     - fast_hot
     - met, extracted core
   * - Model against transistors, VREF at mid code from -40 to 125 C
     - at most 1
     - 0.3189
     - 0.3206
     - mV
     - fast_hot
     - met, model against extracted core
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
     - 0.16076
     - 0.56633
     - %
     - slow_cold
     - met, extracted core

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
     - 0.13272
     - 0.13272
     - %
     - typ
     - met, extracted core
   * - Largest VREF step between adjacent trim codes, 27 C
     - at most 0.16
     - 0.13842
     - 0.13842
     - %
     - typ
     - met, extracted core
   * - VREF at code 0 against VREF at code 15.5
     - at most -2
     - -2.0994
     - -2.0994
     - %
     - typ
     - met, extracted core
   * - VREF at code 31 against VREF at code 15.5
     - at least 2
     - 2.0992
     - 2.0992
     - %
     - typ
     - met, extracted core
   * - Worst final VREF error with 4 sigma of op-amp offset, held low and 1 ms ramp
     - at most 1
     - 
     - 4.4531e-05
     - %
     - slow_cold
     - met, extracted core
   * - Lowest final VREF with 4 sigma of op-amp offset, either sign
     - at least 1
     - 
     - 1.0667
     - V
     - slow_cold
     - met, extracted core
   * - Least drain headroom of the ec mirror over -40 to 125 C after trim
     - at least 0.1
     - 0.1538
     - 0.149
     - V
     - slow_cold sample 33
     - met, extracted core
   * - VREF peak above its final value over a 10 us supply ramp
     - at most 5
     - 0.16666
     - 0.49349
     - %
     - fast_hot
     - met, extracted core
   * - VREF peak above its final value over a 100 us supply ramp
     - at most 5
     - 0.15946
     - 1.6375
     - %
     - fast_hot
     - met, extracted core
   * - VREF peak above its final value over a 1 ms supply ramp
     - at most 5
     - 1.371
     - 1.4497
     - %
     - fast_hot
     - met, extracted core
   * - VREF peak above final after dips to 1.5 V and 2.0 V, edges at the 10 us ramp's slope
     - at most 5
     - 1.2882
     - 3.0081
     - %
     - fast_hot
     - met, extracted core
   * - VREF peak above final after dips to 1.5 V and 2.0 V with 1 us edges
     - at most 5
     - 2.0733
     - 4.1831
     - %
     - fast_hot
     - met, extracted core
   * - VREF peak above its final value over a 1 ms supply ramp, ff at 3.6 V and -40 C
     - at most 5
     - 
     - 0.124
     - %
     - fast_hot temp=-40
     - met, extracted core
   * - VREF peak above its final value over a 1 ms supply ramp with a 1 uA load
     - at most 5
     - 1.6428
     - 1.6428
     - %
     - typ
     - met, extracted core
   * - VREF peak above its final value over a 1 ms supply ramp, tt at 3.0 V and -40 C
     - at most 5
     - 
     - 0.088842
     - %
     - typ temp=-40 vdd=3.0
     - met, extracted core
   * - Lowest VDD with VREF within 1 % of final on a 1 ms ramp
     - at most 3
     - 2.1442
     - 2.1567
     - V
     - slow_cold
     - met (stretch), extracted core
   * - Highest VCE of Q1, Q2, Q3 and the Qc group over the ramps and dips
     - at most 1.2
     - 0.68006
     - 0.7746
     - V
     - slow_cold
     - met, extracted core
   * - Highest VCE of Q1, Q2, Q3 and the Qc group over -40 to 125 C after trim
     - at most 1.2
     - 0.77165
     - 0.7894
     - V
     - fast_hot sample 23
     - met, extracted core
   * - VREF error 20 us after a 10 us supply ramp, mismatch samples
     - at most 1
     - 2.5758e-05
     - 0.0068148
     - %
     - slow_cold sample 13
     - met, extracted core
   * - VREF peak above its final value over a 10 us supply ramp, mismatch samples
     - at most 5
     - 0.21879
     - 0.63696
     - %
     - fast_hot sample 16
     - met, extracted core
   * - Supply rejection at 10 kHz
     - at least 30
     - 63.18
     - 61.707
     - dB
     - slow_cold
     - met (stretch), extracted core
   * - Supply rejection at 100 kHz
     - at least 20
     - 41.146
     - 39.462
     - dB
     - slow_cold
     - met (stretch), extracted core
   * - Supply rejection at 1 MHz
     - at least 0
     - 17.537
     - 14.814
     - dB
     - slow_cold
     - met (stretch), extracted core
   * - Output noise density of VREF at 1 kHz, mid code
     - at most 300
     - 158.61
     - 183.33
     - nV/sqrt(Hz)
     - fast_hot
     - met (stretch), extracted core
   * - Output noise density of VREF at 10 Hz, mid code
     - at most 1000
     - 1290.8
     - 1582.4
     - nV/sqrt(Hz)
     - fast_hot
     - missed (stretch), extracted core
   * - Output noise of VREF from 0.1 to 10 Hz, rms
     - at most 5
     - 9.9775
     - 12.241
     - uV
     - fast_hot
     - missed (stretch), extracted core
   * - Output noise of VREF from 10 Hz to 100 kHz, rms
     - at most 100
     - 39.92
     - 44.077
     - uV
     - fast_hot
     - met (stretch), extracted core
   * - Line regulation of VREF at mid code from 3.0 to 3.6 V, magnitude
     - at most 100
     - 25.883
     - 28.102
     - ppm/V
     - slow_cold
     - met (stretch), extracted core
   * - Load regulation of VREF at mid code for a 1 uA load, magnitude
     - at most 100
     - 26.565
     - 45.597
     - ppm
     - fast_hot
     - met (stretch), extracted core
   * - Q1 current over Qc current at 27 C, less one (the two are equal at 27 C)
     - at least -5, at most 5
     - 1.862
     - 1.996
     - %
     - fast_hot
     - met, extracted core
