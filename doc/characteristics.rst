.. ============================================================================
.. characteristics.rst  Characteristics tables, generated
.. ============================================================================
.. Written by scripts/datasheet_table.py (make datasheet-table) from the signoff
.. run of commit d848286; do not edit.

The rows of the specification are listed first (signoff run of commit d848286).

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
     - 0.16515
     - 0.16515
     - %
     - typ
     - met, extracted blocks, start-up block on its schematic
   * - VREF at mid code against VR0, every corner
     - at least -1.5, at most 1.5
     - 0.16515
     - 0.57368
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Temperature coefficient after trim, box method, -40 to 125 C
     - at most 40
     - 8.6525
     - 15.103
     - ppm/C
     - slow_cold sample 1
     - met, extracted blocks, start-up block on its schematic
   * - VREF at 27 C after trim against the typical VR0
     - at least -0.3, at most 0.3
     - -0.00235
     - 0.0742
     - %
     - fast_hot sample 30
     - met, extracted blocks, start-up block on its schematic
   * - VREF at 27 C before trim, sigma over mean (3 sigma within 1.5 %)
     - at most 0.005
     - 
     - 0.0029776
     - 
     - fast_hot, sigma/mean of 40 samples
     - met, extracted blocks, start-up block on its schematic
   * - Temperature coefficient after trim at typical, stretch
     - at most 15
     - 8.6525
     - 11.14
     - ppm/C
     - typ sample 30
     - met (stretch), extracted blocks, start-up block on its schematic
   * - PSRR at 1 kHz
     - at least 45
     - 84.124
     - 79.337
     - dB
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - Supply current
     - at most 80
     - 57.577
     - 57.577
     - uA
     - typ
     - met, extracted blocks, start-up block on its schematic
   * - VREF error 20 us after a 10 us supply ramp from 0 V
     - at most 1
     - 3.5201e-05
     - 0.04676
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Worst final VREF error over the start-up cases, no second operating point
     - at most 1
     - 6.2634e-06
     - 1.2981e-05
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Loop phase margin with a 10 pF load
     - at least 50
     - 71.118
     - 61.372
     - deg
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - Phase margin of the curvature branch's current loop
     - at least 50
     - 83.134
     - 82.131
     - deg
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - Model against transistors, VREF at mid code from -40 to 125 C
     - at most 1
     - 0.3114
     - 0.3121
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
     - 0.16663
     - 0.57481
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
     - 0.57436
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
     - 0.13267
     - 0.13267
     - %
     - typ
     - met, extracted blocks, start-up block on its schematic
   * - Largest VREF step between adjacent trim codes, 27 C
     - at most 0.16
     - 0.13837
     - 0.13837
     - %
     - typ
     - met, extracted blocks, start-up block on its schematic
   * - VREF at code 0 against VREF at code 15.5
     - at most -2
     - -2.0986
     - -2.0986
     - %
     - typ
     - met, extracted blocks, start-up block on its schematic
   * - VREF at code 31 against VREF at code 15.5
     - at least 2
     - 2.0985
     - 2.0985
     - %
     - typ
     - met, extracted blocks, start-up block on its schematic
   * - Worst final VREF error with 4 sigma of op-amp offset, held low and 1 ms ramp
     - at most 1
     - 
     - 2.1257e-05
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Lowest final VREF with 4 sigma of op-amp offset, either sign
     - at least 1
     - 
     - 1.0668
     - V
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Least drain headroom of the ec mirror over -40 to 125 C after trim
     - at least 0.1
     - 0.1551
     - 0.149
     - V
     - slow_cold sample 37
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its final value over a 10 us supply ramp
     - at most 5
     - 0.53731
     - 0.70391
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its final value over a 100 us supply ramp
     - at most 5
     - 0.27278
     - 1.0008
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its final value over a 1 ms supply ramp
     - at most 5
     - 0.27222
     - 0.84802
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above final after dips to 1.5 V and 2.0 V, edges at the 10 us ramp's slope
     - at most 5
     - 0.54863
     - 1.1998
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above final after dips to 1.5 V and 2.0 V with 1 us edges
     - at most 5
     - 0.93344
     - 2.226
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its final value over a 1 ms supply ramp, ff at 3.6 V and -40 C
     - at most 5
     - 
     - 0.39946
     - %
     - fast_hot temp=-40
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its final value over a 1 ms supply ramp with a 1 uA load
     - at most 5
     - 0.23594
     - 0.8794
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its final value over a 1 ms supply ramp, tt at 3.0 V and -40 C
     - at most 5
     - 
     - 0.19525
     - %
     - typ temp=-40 vdd=3.0
     - met, extracted blocks, start-up block on its schematic
   * - Lowest VDD with VREF within 1 % of final on a 1 ms ramp
     - at most 3
     - 2.3248
     - 2.4445
     - V
     - fast_hot
     - met (stretch), extracted blocks, start-up block on its schematic
   * - Highest VCE of Q1, Q2, Q3 and the Qc group over the 10 us and 100 us ramps and the dips
     - at most 1.2
     - 0.67741
     - 0.77619
     - V
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Highest VCE of Q1, Q2, Q3 and the Qc group over a 1 ms ramp
     - at most 1.2
     - 0.67709
     - 0.77328
     - V
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Highest VCE of Q1, Q2, Q3 and the Qc group over a 1 ms ramp with a 1 uA load
     - at most 1.2
     - 0.67708
     - 0.77328
     - V
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Highest VCE of Q1, Q2, Q3 and the Qc group over -40 to 125 C after trim
     - at most 1.2
     - 0.77365
     - 0.7869
     - V
     - fast_hot sample 13
     - met, extracted blocks, start-up block on its schematic
   * - VREF error 20 us after a 10 us supply ramp, mismatch samples
     - at most 1
     - 4.1706e-05
     - 0.081399
     - %
     - slow_cold sample 34
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its final value over a 10 us supply ramp, mismatch samples
     - at most 5
     - 0.53578
     - 0.84666
     - %
     - fast_hot sample 16
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its value before the dip, dips to 0 to 2.5 V, 1 us edges, held 2 us
     - at most 5
     - 1.4549
     - 3.6869
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - VREF error 20 us after the supply is back, dips to 0 to 2.5 V, 1 us edges, held 2 us
     - at most 1
     - 9.5848e-05
     - 0.0058481
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its value before the dip, dips to 0 to 2.5 V, 1 us edges, held 100 us
     - at most 5
     - 1.3731
     - 1.3731
     - %
     - typ
     - met, extracted blocks, start-up block on its schematic
   * - VREF error 20 us after the supply is back, dips to 0 to 2.5 V, 1 us edges, held 100 us
     - at most 1
     - 0.00015626
     - 0.036169
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its value before the dip, dips to 0 to 2.5 V, 10 us edges, held 2 us
     - at most 5
     - 3.2976
     - 3.2976
     - %
     - typ
     - met, extracted blocks, start-up block on its schematic
   * - VREF error 20 us after the supply is back, dips to 0 to 2.5 V, 10 us edges, held 2 us
     - at most 1
     - 5.1612e-05
     - 0.0046526
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its value before the dip, dips to 0 to 2.5 V, 10 us edges, held 100 us
     - at most 5
     - 0.54611
     - 0.70884
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - VREF error 20 us after the supply is back, dips to 0 to 2.5 V, 10 us edges, held 100 us
     - at most 1
     - 6.1586e-05
     - 0.0095325
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its final value over a 1 us supply ramp from 0 V
     - at most 5
     - 0.54978
     - 0.70269
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - VREF error 20 us after a 1 us supply ramp from 0 V
     - at most 1
     - 0.00021471
     - 0.11472
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Time from the end of a 10 us supply ramp to VREF within 1 % of final, mismatch samples
     - at most 20
     - 8.7277
     - 18.233
     - us
     - slow_cold sample 4
     - met, extracted blocks, start-up block on its schematic
   * - Time from the end of a 10 us supply ramp to VREF within 1 % of final, half the limit
     - at most 10
     - 8.7277
     - 18.233
     - us
     - slow_cold sample 4
     - missed (stretch), extracted blocks, start-up block on its schematic
   * - Supply at which the brown-out reset trips on a rising supply
     - at most 2.8
     - 2.2495
     - 2.6308
     - V
     - fast_hot sample 12
     - met, extracted blocks, start-up block on its schematic
   * - Supply at which the brown-out reset trips on a falling supply
     - at least 1.6
     - 2.0764
     - 1.8808
     - V
     - slow_cold sample 15
     - met, extracted blocks, start-up block on its schematic
   * - Rising less falling brown-out threshold
     - at least 50, at most 300
     - 173.69
     - 147.41
     - mV
     - fast_hot sample 4
     - met, extracted blocks, start-up block on its schematic
   * - Reset held after the supply passes the rising threshold
     - at least 2, at most 5
     - 2.8125
     - 2.273
     - us
     - fast_hot sample 28
     - met, extracted blocks, start-up block on its schematic
   * - Supply current of the monitor and READY in regulation, start-up block less its pull-up
     - at most 1
     - 0.45643
     - 0.85279
     - uA
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - Time from the reset's release to VREF within 1 % of final, 10 us ramp
     - at most 10
     - 8.4874
     - 16.029
     - us
     - slow_cold sample 4
     - missed, extracted blocks, start-up block on its schematic
   * - Time from the end of a 10 us supply ramp to READY high
     - at most 30
     - 14.016
     - 23.677
     - us
     - slow_cold sample 4
     - met, extracted blocks, start-up block on its schematic
   * - READY's rise from 10 % to 90 % of the supply into 50 fF
     - at most 100
     - 40.44
     - 59.49
     - ns
     - fast_hot sample 38
     - met, extracted blocks, start-up block on its schematic
   * - Largest VREF error against final while READY is high, 10 us ramp
     - at most 1
     - 0.0068146
     - 0.0081627
     - %
     - fast_hot sample 30
     - met, extracted blocks, start-up block on its schematic
   * - Largest VREF error against final while READY is high, 1 us ramp
     - at most 1
     - 0.0065085
     - 0.0078782
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - Largest VREF error against final while READY is high, 1 ms ramp
     - at most 1
     - 0.008041
     - 0.0095924
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Largest VREF error against settled while READY is high, restarts with VREF or the bias held
     - at most 1
     - 0.0075508
     - 0.0080745
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - Largest VREF error while READY is high, in the hold and from 10 us after the return, dips to 0 to 2.5 V, 1 us edges, held 2 us
     - at most 1
     - 0.79061
     - 2.4163
     - %
     - slow_cold
     - missed, extracted blocks, start-up block on its schematic
   * - Largest VREF error while READY is high, in the hold and from 10 us after the return, dips to 0 to 2.5 V, 1 us edges, held 100 us
     - at most 1
     - 0.79076
     - 2.4099
     - %
     - slow_cold
     - missed, extracted blocks, start-up block on its schematic
   * - Largest VREF error while READY is high, in the hold and from 10 us after the return, dips to 0 to 2.5 V, 10 us edges, held 2 us
     - at most 1
     - 0.093607
     - 0.13667
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - Largest VREF error while READY is high, in the hold and from 10 us after the return, dips to 0 to 2.5 V, 10 us edges, held 100 us
     - at most 1
     - 0.09234
     - 0.13694
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - VREF peak above its value before the dip, V-shaped dips to 50 mV below the falling threshold, 1 us and 10 us edges
     - at most 5
     - 3.7603
     - 5.0267
     - %
     - slow_cold
     - missed, extracted blocks, start-up block on its schematic
   * - VREF error 20 us after the supply is back, V-shaped dips to 50 mV below the falling threshold, 1 us and 10 us edges
     - at most 1
     - 5.7871e-06
     - 5.7871e-06
     - %
     - typ
     - met, extracted blocks, start-up block on its schematic
   * - Largest VREF error while READY is high from 10 us after the return, V-shaped dips to 50 mV below the falling threshold, 1 us and 10 us edges
     - at most 1
     - 0.00029238
     - 0.0013096
     - %
     - slow_cold
     - met, extracted blocks, start-up block on its schematic
   * - Reset held after the supply passes the rising threshold on the return, V-shaped dips to 50 mV below the falling threshold, 1 us and 10 us edges
     - at least 2
     - -152.46
     - -152.46
     - us
     - typ
     - missed, extracted blocks, start-up block on its schematic
   * - Highest reset level over supply steps of 0.2 and 0.6 V down from 3.6 V, 1 us and 10 us edges
     - at most 0.5
     - 4.338e-05
     - 6.0061e-05
     - V
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
   * - Supply rejection at 10 kHz
     - at least 30
     - 64.909
     - 63.325
     - dB
     - slow_cold
     - met (stretch), extracted blocks, start-up block on its schematic
   * - Supply rejection at 100 kHz
     - at least 20
     - 41.682
     - 39.798
     - dB
     - slow_cold
     - met (stretch), extracted blocks, start-up block on its schematic
   * - Supply rejection at 1 MHz
     - at least 0
     - 14.738
     - 12.215
     - dB
     - slow_cold
     - met (stretch), extracted blocks, start-up block on its schematic
   * - Output noise density of VREF at 1 kHz, mid code
     - at most 300
     - 
     - 
     - nV/sqrt(Hz)
     - 
     - not measured (stretch), extracted blocks, start-up block on its schematic
   * - Output noise density of VREF at 10 Hz, mid code
     - at most 1000
     - 
     - 
     - nV/sqrt(Hz)
     - 
     - not measured (stretch), extracted blocks, start-up block on its schematic
   * - Output noise of VREF from 0.1 to 10 Hz, rms
     - at most 5
     - 
     - 
     - uV
     - 
     - not measured (stretch), extracted blocks, start-up block on its schematic
   * - Output noise of VREF from 10 Hz to 100 kHz, rms
     - at most 100
     - 
     - 
     - uV
     - 
     - not measured (stretch), extracted blocks, start-up block on its schematic
   * - Line regulation of VREF at mid code from 3.0 to 3.6 V, magnitude
     - at most 100
     - 25.704
     - 28.186
     - ppm/V
     - slow_cold
     - met (stretch), extracted blocks, start-up block on its schematic
   * - Load regulation of VREF at mid code for a 1 uA load, magnitude
     - at most 100
     - 23.59
     - 37.618
     - ppm
     - fast_hot
     - met (stretch), extracted blocks, start-up block on its schematic
   * - Q1 current over Qc current at 27 C, less one (the two are equal at 27 C)
     - at least -5, at most 5
     - 2.104
     - 2.261
     - %
     - fast_hot
     - met, extracted blocks, start-up block on its schematic
