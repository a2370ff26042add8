.. ============================================================================
.. model_terms.rst  Share of each model term, generated
.. ============================================================================
.. Written by scripts/model_terms.py from the model bench's typ run of the signoff run of commit ed439f9; do not edit.

The model's error against the transistors at mid code is listed below with
each term removed in turn (the model bench's typ run of the signoff run of commit ed439f9, 3.3 V).

.. list-table:: Model error with one term removed (mV)
   :header-rows: 1
   :widths: 46 14 14 14 14

   * - Model
     - -40 C
     - 27 C
     - 125 C
     - Largest
   * - every term
     - -0.282
     - -0.264
     - 0.106
     - 0.282
   * - NF held at NF0 (tnf = 0)
     - 3.729
     - -0.264
     - -10.074
     - 10.074
   * - no collector-substrate leakage
     - -0.282
     - -0.264
     - -2.048
     - 2.048
   * - no base current (gains of 1e12)
     - -0.524
     - -0.759
     - -0.841
     - 0.918
   * - gains held at their 27 C values
     - -0.091
     - -0.264
     - -0.245
     - 0.371
   * - ec mirror ratio held at 27 C
     - -0.349
     - -0.264
     - 0.158
     - 0.349
   * - no curvature branch (R3 open)
     - 5.125
     - -0.824
     - -11.818
     - 11.818
