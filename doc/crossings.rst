Crossings of the operating ranges
=================================

The channel's configuration judges three corners: tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, 0 C, passives high) and ff_hot (ff, 1.98 V, 70 C, passives low).
We also ran each block's shortest bench once at the crossings that the supply
and temperature ranges allow, and with the passives skewed against the
transistors. The corners are in ``benches/crossings.toml`` and
``make crossings`` runs them, outside CI, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_low_cold
     - ss
     - 1.62
     - 0
     - typical
   * - ff_low_hot
     - ff
     - 1.62
     - 70
     - typical
   * - ss_passives_low
     - ss
     - 1.8
     - 27
     - res and cap low
   * - ff_passives_high
     - ff
     - 1.8
     - 27
     - res and cap high

What the benches read, from one run of ``make crossings`` on the working
tree of commit 18969d7, whose uncommitted changes touched comments and
documents only:

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - Figure
     - ss_low_cold
     - ff_low_hot
     - ss_passives_low
     - ff_passives_high
   * - corner (level stage, transconductor, mirror bank)
     - parked gate, the drive (V)
     - 0.665
     - 0.830
     - 0.900
     - 0.921
   * -
     - e-folds of I_exc, 0.5 to 5 N
     - 3.13
     - 3.19
     - 4.28
     - 3.45
   * -
     - idle ratio, fine and wide
     - 0.41, 0.62
     - 0.48, 0.68
     - 0.42, 0.62
     - 0.42, 0.62
   * -
     - offset sink headroom (V)
     - 0.121
     - 0.469
     - 0.418
     - 0.458
   * - loop (input stage)
     - phase margin, worst range (deg)
     - 80.3
     - 80.2
     - 81.4
     - 79.0
   * - neuron_step (neuron)
     - step error (%)
     - 3.77
     - 0.17
     - 0.18
     - 0.15
   * - function (whole channel)
     - rate at 5 N in fine (Hz)
     - 420
     - 956
     - 1518
     - 764
   * -
     - park return, fine and wide (N)
     - 3.2e-5, 4.7e-5
     - 3.9e-5, 7.8e-5
     - 3.7e-5, 5.5e-5
     - 3.6e-5, 5.3e-5

At ff_low_hot we also ran the fine and wide benches, since leakage is worst
hot and the drive is lowest at the low supply. Fine reads 210 Hz/N, wide's
least step is 115.7 Hz (0 to 2 N), and the wide windows from 10 N up settle
within 0.19 %.

Every block works at every crossing. The one miss is the neuron's step error
at ss_low_cold (3.77 % against 1 %), the same early firing at a long step
that the schematic shows at ss_cold; on the extraction the row step_error is
met at every corner (0.16, 0.12 and 0.14 % in the CI run of commit 18969d7).
The offset sink's headroom is least (0.121 V) wherever the supply is 1.62 V
and the process slow, which ss_cold already covers; halving the lower stack
device together with Mp2 took some 25 mV of it.

Plate driver and zero
---------------------

With the plate driver, the zero bench and the corner bench ran once more at
the four crossings (``signoff sim benches/crossings.toml zero corner``, on
the schematic, working tree of commit 441a680, whose cells are those of
commit ae7c562). ``make crossings`` now includes the zero bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_low_cold
     - ff_low_hot
     - ss_passives_low
     - ff_passives_high
   * - zero for a 10 mV supply step (N)
     - 0.019
     - 0.0052
     - 0.0057
     - 0.0053
   * - zero per kelvin (N/K)
     - 0.026
     - 0.013
     - 0.028
     - 0.024
   * - parked gate (V)
     - 0.665
     - 0.830
     - 0.900
     - 0.921
   * - drive, gate less PLATE (V)
     - 0.527
     - 0.508
     - 0.521
     - 0.516
   * - span of I_exc, 0.5 to 5 N (e-folds)
     - 3.15
     - 2.46
     - 3.22
     - 2.52
   * - idle ratio, fine (corner bench)
     - 0.41
     - 0.48
     - 0.42
     - 0.42

The zero rows hold at every crossing. The span of I_exc leaves the exc_span
row's 2 to 3 e-folds at ss_low_cold and ss_passives_low (3.15 and 3.22),
where the MIM capacitors sit at typical or low against slow transistors and
the drive no longer follows the process: the span now follows the feedback
capacitance alone, whose corner spread is some 12 % either way. We list the
miss here and hold the row at the configuration's three corners, where it
reads 2.76 to 2.78 on the extraction (CI run of commit ae7c562).
