onset_force, attempt 2: the idle ratio at its row's limit
=========================================================

The transconductor 52 um wide in place of 44 um raises the fine idle ratio
to near 0.5, the most that the idle_ratio_fine row allows. Review run
``make review-onset_ratio`` (patch ``tests/cases/review/onset_ratio.patch``),
onset and corner benches on the schematic, run before commit 987d507 on a
working tree whose cells it holds unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - First spike (N)
     - After release (ms)
     - Idle ratio, fine (corner bench)
     - Span of I_exc (corner bench, e-folds)
   * - tt
     - 1.30
     - 262
     - 0.49
     - 2.84
   * - ss_cold
     - 1.46
     - 292
     - 0.48
     - 2.83
   * - ff_hot
     - 1.04
     - 209
     - 0.55
     - 2.82

Unmet at every corner, and the corner bench's fine idle ratio at ff_hot
passes 0.5.
