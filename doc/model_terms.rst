.. ============================================================================
.. model_terms.rst  Share of each model term, generated
.. ============================================================================
.. Written by scripts/model_terms.py from the model bench's typ run of the signoff run of commit 1be27ea; do not edit.

The model's error against the transistors at mid code is listed below with
each term removed in turn (the model bench's typ run of the signoff run of commit 1be27ea, 3.3 V).

.. list-table:: Model error with one term removed (mV)
   :header-rows: 1
   :widths: 46 14 14 14 14

   * - Model
     - -40 C
     - 27 C
     - 125 C
     - Largest
   * - every term
     - -0.353
     - -0.337
     - 0.006
     - 0.353
   * - NF held at NF0 (tnf = 0)
     - 3.658
     - -0.337
     - -10.174
     - 10.174
   * - no collector-substrate leakage
     - -0.353
     - -0.337
     - -2.149
     - 2.149
   * - no base current (gains of 1e12)
     - -0.595
     - -0.832
     - -0.942
     - 1.004
   * - gains held at their 27 C values
     - -0.162
     - -0.337
     - -0.346
     - 0.454
   * - ec mirror ratio held at 27 C
     - -0.420
     - -0.337
     - 0.057
     - 0.420
   * - no curvature branch (R3 open)
     - 5.054
     - -0.897
     - -11.919
     - 11.919
