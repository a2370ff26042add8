.. ============================================================================
.. model_terms.rst  Share of each model term, generated
.. ============================================================================
.. Written by scripts/model_terms.py from the model bench's typ run of the signoff run of commit d848286; do not edit.

The model's error against the transistors at mid code is listed below with
each term removed in turn (the model bench's typ run of the signoff run of commit d848286, 3.3 V).

.. list-table:: Model error with one term removed (mV)
   :header-rows: 1
   :widths: 46 14 14 14 14

   * - Model
     - -40 C
     - 27 C
     - 125 C
     - Largest
   * - every term
     - -0.311
     - -0.279
     - 0.124
     - 0.311
   * - NF held at NF0 (tnf = 0)
     - 3.700
     - -0.279
     - -10.055
     - 10.055
   * - no collector-substrate leakage
     - -0.311
     - -0.279
     - -2.030
     - 2.030
   * - no base current (gains of 1e12)
     - -0.553
     - -0.773
     - -0.823
     - 0.916
   * - gains held at their 27 C values
     - -0.121
     - -0.279
     - -0.227
     - 0.372
   * - ec mirror ratio held at 27 C
     - -0.379
     - -0.279
     - 0.177
     - 0.379
   * - no curvature branch (R3 open)
     - 5.002
     - -0.909
     - -11.831
     - 11.831
