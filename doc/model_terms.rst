.. ============================================================================
.. model_terms.rst  Share of each model term, generated
.. ============================================================================
.. Written by scripts/model_terms.py from the model bench's typ run of the signoff run of commit 1b23461; do not edit.

The model's error against the transistors at mid code is listed below with
each term removed in turn (the model bench's typ run of the signoff run of commit 1b23461, 3.3 V).

.. list-table:: Model error with one term removed (mV)
   :header-rows: 1
   :widths: 46 14 14 14 14

   * - Model
     - -40 C
     - 27 C
     - 125 C
     - Largest
   * - every term
     - -0.309
     - -0.276
     - 0.126
     - 0.309
   * - NF held at NF0 (tnf = 0)
     - 3.702
     - -0.276
     - -10.054
     - 10.054
   * - no collector-substrate leakage
     - -0.309
     - -0.276
     - -2.028
     - 2.028
   * - no base current (gains of 1e12)
     - -0.550
     - -0.771
     - -0.821
     - 0.914
   * - gains held at their 27 C values
     - -0.118
     - -0.276
     - -0.225
     - 0.370
   * - ec mirror ratio held at 27 C
     - -0.375
     - -0.276
     - 0.177
     - 0.375
   * - no curvature branch (R3 open)
     - 5.009
     - -0.903
     - -11.826
     - 11.826
