onset_force, attempt 3: the span at the top of its row, and beyond the idle ratio's
====================================================================================

Feedback units of 9.2 um in place of 10 um, with the transconductor of
attempt 2, raise the span of I_exc above the exc_span row's 3 e-folds.
Review run ``make review-onset_span``. A further copy with the transconductor
64 um wide and the 10 um units raises the idle ratio to near 0.6, above the
idle_ratio_fine row's 0.5: ``make review-onset_ratio_high``. Both ran the
onset and corner benches on the schematic, run before commit 987d507 on a
working tree whose cells it holds unchanged.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - First spike (N)
     - Idle ratio, fine (corner bench)
     - Span (e-folds)
   * - onset_span
     - tt
     - 1.14
     - 0.49
     - 3.29
   * - onset_span
     - ss_cold
     - 1.28
     - 0.48
     - 3.24
   * - onset_span
     - ff_hot
     - 0.91
     - 0.54
     - 3.32
   * - onset_ratio_high
     - tt
     - 1.01
     - 0.60
     - 2.84
   * - onset_ratio_high
     - ss_cold
     - 0.12, 26 ms after release
     - 0.59
     - 2.83
   * - onset_ratio_high
     - ff_hot
     - 0.72
     - 0.67
     - 2.82

Unmet at tt and ss_cold in the first case, which already breaks the
exc_span row. The second fires at 0.12 N at ss_cold, which is no longer a
response to force, and breaks the idle_ratio_fine row. The row cannot be met
while both of those rows hold.
