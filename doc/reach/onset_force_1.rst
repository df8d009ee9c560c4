onset_force, attempt 1: the channel as built
============================================

The onset bench presses the fine range at 5 N/s from a park at 0 N and
stops at the first spike. Run in ``signoff run`` of ``.ci/run`` on a clean
clone of commit 987d507, on the extraction of the drawn channel.

.. list-table::
   :header-rows: 1

   * - Corner
     - First spike (N)
     - After release (ms)
     - Idle ratio, fine (model bench)
     - Span of I_exc (corner bench, e-folds)
   * - tt
     - 1.78
     - 358
     - 0.400
     - 2.76
   * - ss_cold
     - 1.96
     - 392
     - 0.384
     - 2.78
   * - ff_hot
     - 1.58
     - 316
     - 0.453
     - 2.76

Unmet at every corner. I_exc reaches the leak near 4.5 ln(1 / r) / s newtons
with the idle ratio r and the span s, and the membrane then needs some
tenths of a newton more to charge.
