.. ============================================================================
.. model_terms.rst  Share of each model term, generated
.. ============================================================================
.. Written by scripts/model_terms.py from the model bench's typ run of the signoff run of commit 1e6683f; do not edit.

The model's error against the transistors at mid code is listed below with
each term removed in turn (the model bench's typ run of the signoff run of commit 1e6683f, 3.3 V).

.. list-table:: Model error with one term removed (mV)
   :header-rows: 1
   :widths: 46 14 14 14 14

   * - Model
     - -40 C
     - 27 C
     - 125 C
     - Largest
   * - every term
     - -0.319
     - -0.302
     - 0.056
     - 0.319
   * - NF held at NF0 (tnf = 0)
     - 3.692
     - -0.302
     - -10.124
     - 10.124
   * - no collector-substrate leakage
     - -0.319
     - -0.302
     - -2.099
     - 2.099
   * - no base current (gains of 1e12)
     - -0.561
     - -0.797
     - -0.892
     - 0.961
   * - gains held at their 27 C values
     - -0.128
     - -0.302
     - -0.295
     - 0.413
   * - ec mirror ratio held at 27 C
     - -0.386
     - -0.302
     - 0.108
     - 0.386
   * - no curvature branch (R3 open)
     - 5.088
     - -0.862
     - -11.869
     - 11.869
