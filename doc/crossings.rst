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

What the benches read, from one run of ``make crossings`` on the working tree
of the commit that added this table:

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
     - 0.662
     - 0.828
     - 0.897
     - 0.918
   * -
     - e-folds of I_exc, 0.5 to 5 N
     - 2.79
     - 2.93
     - 3.87
     - 3.12
   * -
     - idle ratio, fine and wide
     - 0.42, 0.63
     - 0.48, 0.68
     - 0.44, 0.64
     - 0.44, 0.64
   * -
     - offset sink headroom (V)
     - 0.145
     - 0.496
     - 0.443
     - 0.483
   * - loop (input stage)
     - phase margin, worst range (deg)
     - 84.4
     - 83.9
     - 85.8
     - 82.6
   * - neuron_step (neuron)
     - step error (%)
     - 3.75
     - 0.15
     - 0.18
     - 0.14
   * - function (whole channel)
     - rate at 5 N in fine (Hz)
     - 359
     - 833
     - 1280
     - 657
   * -
     - park return, fine and wide (N)
     - 3.4e-5, 4.9e-5
     - 4.4e-5, 8.6e-5
     - 4.1e-5, 6.1e-5
     - 4.1e-5, 6.1e-5

At ff_low_hot we also ran the fine and wide benches, since leakage is worst
hot and the drive is lowest at the low supply. Fine reads 182 Hz/N and wide's
least step is 109.5 Hz (0 to 2 N), with the 2 N level read 394 ms after its
release.

Every block works at every crossing. The one miss is the neuron's step error
at ss_low_cold (3.75 % against 1 %), the same early firing at a long step
that the row step_error shows at ss_cold, and it is listed with that row in
``signoff/pending``. The offset sink's headroom is least (0.145 V) wherever
the supply is 1.62 V and the process slow, which ss_cold already covers.
