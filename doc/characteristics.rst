.. ============================================================================
.. characteristics.rst  Characteristics tables, generated
.. ============================================================================
.. Written by scripts/datasheet_table.py (make datasheet-table) from the signoff
.. run of commit 1be27ea; do not edit.

The rows of the specification are listed first (signoff run of commit 1be27ea).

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
     - 0.16412
     - 0.16412
     - %
     - typ
     - met, extracted core
   * - VREF at mid code against VR0, every corner
     - at least -1.5, at most 1.5
     - 0.16412
     - 0.5694
     - %
     - slow_cold
     - met, extracted core
   * - Temperature coefficient after trim, box method, -40 to 125 C
     - at most 40
     - 8.763
     - 16.217
     - ppm/C
     - slow_cold sample 30
     - met, extracted core
   * - VREF at 27 C after trim against the typical VR0
     - at least -0.3, at most 0.3
     - -0.00535
     - 0.0719
     - %
     - slow_cold sample 9
     - met, extracted core
   * - VREF at 27 C before trim, sigma over mean (3 sigma within 1.5 %)
     - at most 0.005
     - 
     - 0.0028539
     - 
     - fast_hot, sigma/mean of 40 samples
     - met, extracted core
   * - Temperature coefficient after trim at typical, stretch
     - at most 15
     - 8.763
     - 15.891
     - ppm/C
     - typ sample 30
     - missed (stretch), extracted core
   * - PSRR at 1 kHz
     - at least 45
     - 82.745
     - 77.285
     - dB
     - fast_hot
     - met, extracted core
   * - Supply current
     - at most 80
     - 57.16
     - 57.16
     - uA
     - typ
     - met, extracted core
   * - VREF error 20 us after a 10 us supply ramp from 0 V
     - at most 1
     - 4.8058e-06
     - 0.00011087
     - %
     - slow_cold
     - met, extracted core
   * - Worst final VREF error over the start-up cases, no second operating point
     - at most 1
     - 5.7297e-06
     - 4.4603e-05
     - %
     - slow_cold
     - met, extracted core
   * - Loop phase margin with a 10 pF load
     - at least 50
     - 68.92
     - 56.48
     - deg
     - fast_hot
     - met, extracted core
   * - Phase margin of the curvature branch's current loop
     - at least 50
     - 84.048
     - 82.981
     - deg
     - fast_hot
     - met, extracted core
   * - Model against transistors, VREF at mid code from -40 to 125 C
     - at most 1
     - 0.3528
     - 0.354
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
     - 0.16412
     - 0.5694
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
     - 0.13273
     - 0.13273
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
     - -2.0995
     - -2.0995
     - %
     - typ
     - met, extracted core
   * - VREF at code 31 against VREF at code 15.5
     - at least 2
     - 2.0993
     - 2.0993
     - %
     - typ
     - met, extracted core
   * - Worst final VREF error with 4 sigma of op-amp offset, held low and 1 ms ramp
     - at most 1
     - 
     - 3.9731e-05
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
     - 0.1545
     - 0.1492
     - V
     - slow_cold sample 30
     - met, extracted core
   * - VREF peak above its final value over a 10 us supply ramp
     - at most 5
     - 0.16425
     - 0.55796
     - %
     - fast_hot
     - met, extracted core
   * - VREF peak above its final value over a 100 us supply ramp
     - at most 5
     - 0.086657
     - 2.5602
     - %
     - fast_hot
     - met, extracted core
   * - VREF peak above its final value over a 1 ms supply ramp
     - at most 5
     - 2.4314
     - 2.4314
     - %
     - typ
     - met, extracted core
   * - VREF peak above final after dips to 1.5 V and 2.0 V, edges at the 10 us ramp's slope
     - at most 5
     - 1.3491
     - 2.3356
     - %
     - slow_cold
     - met, extracted core
   * - VREF peak above final after dips to 1.5 V and 2.0 V with 1 us edges
     - at most 5
     - 3.5502
     - 6.0406
     - %
     - fast_hot
     - missed, extracted core
   * - Lowest VDD with VREF within 1 % of final on a 1 ms ramp
     - at most 3
     - 2.15
     - 2.16
     - V
     - slow_cold
     - met (stretch), extracted core
   * - Highest VCE of Q1, Q2, Q3 and the Qc group over the ramps and dips
     - at most 1.2
     - 0.68368
     - 0.77962
     - V
     - slow_cold
     - met, extracted core
   * - Highest VCE of Q1, Q2, Q3 and the Qc group over -40 to 125 C after trim
     - at most 1.2
     - 0.77315
     - 0.7881
     - V
     - fast_hot sample 27
     - met, extracted core
   * - VREF error 20 us after a 10 us supply ramp, mismatch samples
     - at most 1
     - 2.3161e-05
     - 0.0042946
     - %
     - slow_cold sample 15
     - met, extracted core
   * - VREF peak above its final value over a 10 us supply ramp, mismatch samples
     - at most 5
     - 0.37096
     - 0.82911
     - %
     - fast_hot sample 6
     - met, extracted core
   * - Supply rejection at 10 kHz
     - at least 30
     - 63.22
     - 61.757
     - dB
     - slow_cold
     - met (stretch), extracted core
   * - Supply rejection at 100 kHz
     - at least 20
     - 41.481
     - 39.855
     - dB
     - slow_cold
     - met (stretch), extracted core
   * - Supply rejection at 1 MHz
     - at least 0
     - 11.688
     - 8.637
     - dB
     - slow_cold
     - met (stretch), extracted core
   * - Output noise density of VREF at 1 kHz, mid code
     - at most 300
     - 158.6
     - 183.33
     - nV/sqrt(Hz)
     - fast_hot
     - met (stretch), extracted core
   * - Output noise density of VREF at 10 Hz, mid code
     - at most 1000
     - 1290.7
     - 1582.3
     - nV/sqrt(Hz)
     - fast_hot
     - missed (stretch), extracted core
   * - Output noise of VREF from 0.1 to 10 Hz, rms
     - at most 5
     - 9.9764
     - 12.24
     - uV
     - fast_hot
     - missed (stretch), extracted core
   * - Output noise of VREF from 10 Hz to 100 kHz, rms
     - at most 100
     - 39.659
     - 43.863
     - uV
     - fast_hot
     - met (stretch), extracted core
   * - Line regulation of VREF at mid code from 3.0 to 3.6 V, magnitude
     - at most 100
     - 23.129
     - 35.933
     - ppm/V
     - fast_hot
     - met (stretch), extracted core
   * - Load regulation of VREF at mid code for a 1 uA load, magnitude
     - at most 100
     - 19.259
     - 37.104
     - ppm
     - fast_hot
     - met (stretch), extracted core
   * - Q1 current over Qc current at 27 C, less one (the two are equal at 27 C)
     - at least -5, at most 5
     - 1.868
     - 2.003
     - %
     - fast_hot
     - met, extracted core
