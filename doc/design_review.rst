Design review
=============

The channel architecture was reviewed by reading and arithmetic before any
circuit was built, working concrete cases through it. Each finding below held
for the architecture, was fixed in it, and has the test or run named beside
it. A second reading added S1 to S3, and a third, of the first circuit and
the changed architecture, added R10 to R16. A fourth, of the drawn and
extracted channel, added R17 to R22, and a fifth, of the plan as changed for
them, added R23 to R27, and a sixth, of the rapidly adapting mode's plan,
added R28 to R32. R28 to R32 are open and belong to the rapidly adapting
variant. Each stands on the pending list until it is built.

The status column says what was run and what it read. "Schematic run" is
``signoff sim`` of the named bench at tt, ss_cold and ff_hot on the
schematic, made during this work before the neuron's ``thr`` and ``refr``
capacitors grew to their final 1.5 pF and 1 pF. "CI run" is the
``signoff run`` of ``.ci/run`` on a clean clone of the named commit, on the
extraction of the drawn channel. "Review run" is
``make review``, one copy of the project a case with the patch under
``tests/cases/review`` (or ``tests/faults``) applied, run once outside CI on
the schematic, or on the copy's own extraction where the patch changes the
drawing. The README's results come from the extraction of the
drawn channel in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - With equal feedback sections and a fine idle ratio of 0.5, the 0 to 2
       N wide step adds under one e-fold, so the wide range cannot fire at 2
       N.
     - serious
     - B is one unit and A two units, with B central. Wide has its own idle
       ratio (0.6 to 0.75 at tt), set by the offset leg that RANGE switches,
       and the refractory period is well under 1 ms.
     - wide and idle in the wide range at all three corners; wide idle over
       20 seeds
     - Schematic run: the 2 N rate is 89.8, 28.3 and 265 Hz at tt, ss_cold
       and ff_hot, wide idle 0 spikes at each. Review run (review-seeds): 0
       spikes in both ranges in every one of 20 seeds at tt and at ff_hot.
   * - R2
     - The drive of the input stage is 0.75 V at ss_cold against 1.0 V at tt,
       and the MIM is 12 % high there, so a 25 Hz/N tt design misses 15 Hz/N
       at ss_cold.
     - serious
     - A tt target of at least 78 Hz/N (R15) and at least 18 Hz/N shown at
       ss_cold, with a table of parked gate voltage, drive and exponent
     - fine at ss_cold and ff_hot; the corner bench
     - Schematic run: 199, 52.0 and 554 Hz/N at tt, ss_cold and ff_hot. The
       corner table is in the README.
   * - R3
     - The mismatch budget counted four of some fifteen devices in the
       current ratio, so a 20-seed run reads above 8 % with a probability
       near 0.3.
     - serious
     - Every device in the ratio budgeted, the I_off sink at 100 um2 and the
       others at 170 um2 (PMOS) or 56 um2 (NMOS)
     - fine over 20 seeds at tt (the matching row)
     - Schematic run: sigma/mean of the fine slope 0.046 at tt over 20 seeds
       (0.063 at ss_cold and 0.046 at ff_hot, not required).
   * - R4
     - Hold and wake judged at the gate, which the loop holds within
       microvolts, would read solver noise.
     - serious
     - Input-node charge read at ``diff`` in newtons, tightened abstol and
       chgtol, settling judged after the fitted leakage slope
     - hold with the switch junction doubled in a test copy; hold at reltol
       1e-4 and 1e-6
     - Review runs at ff_hot, made on the hold bench as it was then (its
       three levels in one deck, each from its own park, the 20 N level after
       a range change under park): with the gate-side junction doubled (0.29
       to 0.58 um2, before the contact setback) drift_n rose from 0.140 to
       0.370 N, 5 N fine from 0.029 to 0.076 N and 0 N from 7.7e-5 to 1.5e-4
       N. reltol 1e-4, 1e-5 and 1e-6 read 0.1395, 0.1396 and 0.1397 N, so the
       bench runs at the configuration's 1e-5. The bench now runs each level
       as its own deck from power-up, and vntol is at its default (see the
       failure notes); on the schematic the 20 N level then reads 0.229 N.
       With abstol at 10 fA and chgtol at 1e-18 C (review runs on the hold
       bench of commit bfd0795, schematic, ff_hot): reltol 1e-4 reads 0.2293
       N at 20 N, 0.04737 N at 5 N and 1.15e-4 N at 0 N, and reltol 1e-6
       reads 0.2294 N, 0.04737 N and 9.6e-5 N. The doubled junction reads
       0.553 N, 0.113 N and 2.5e-4 N, 2.4 times the drift at 20 N. The hold
       bench now runs the input stage with its mirror bank, level stage and
       transconductor and no neuron, and adds a 2 s hold at 3 N in fine.
       Review runs on the circuits of commit 18969d7 (schematic, ff_hot,
       at 20 N wide, 5 N fine, 0 N and the 2 s hold): reltol 1e-4 reads
       0.04720, 0.009404, 1.48e-4 and 0.1089 N, 1e-5 reads 0.04714, 0.009424,
       1.48e-4 and 0.1089 N, and 1e-6 reads 0.04713, 0.009424, 1.48e-4 and
       0.1089 N. The gate-side junction's area and perimeter doubled (its
       sidewall away from the gate 2.4 times) read 0.1150, 0.02288, 3.70e-4
       and 0.2586 N, 2.4 to 2.5 times.
   * - R5
     - The reset switch junction leaks 60 to 90 fA at ff_hot, so a staircase
       from one reset reads the low levels near zero.
     - serious
     - Every level from its own park, short windows, and a T-switch (R10)
     - fine and wide at ff_hot; once outside CI at ff, 1.62 V, 70 C
     - Schematic run: fine and wide met at ff_hot. At ff, 1.62 V, 70 C
       (``make crossings``) fine reads 182 Hz/N and the least wide step 109.5
       Hz.
   * - R6
     - Default gmin across the reset switch junction unloads the gate by 1 N
       every 35 to 93 ms and can pass idle falsely.
     - serious
     - gmin = 1e-15 for every bench, junction areas on every device
     - idle at tt with the idle ratio raised to 1.2 in a test copy must fail
     - Review run (tests/faults/idle_ratio.patch, the transconductor at 121
       um): 28 spikes in fine and 72 in wide in 1 s, so idle fails. The same
       patch is the circuit fault of the configuration.
   * - R7
     - ``C = 'expression'`` moves no charge and ``ddt`` diverges in a loop.
     - serious
     - The taxel in charge form
     - taxel bench through 0, 5 and 0 N at 1 ns and 100 us maximum steps,
       within 0.1 %; wide at a 10 ns maximum step
     - Taxel bench in CI. Review runs of the wide bench cut to power-up, 10
       ms at 0 N and 60 ms at 2 N, on the schematic at tt: 89.859 Hz at 2 N
       at the bench's 20 us step, and 89.841 Hz at a 10 ns step (2,740 s of
       analysis time, with the bench's time-out raised in the copy), within
       0.02 %.
   * - R8
     - The loop bench with RESET high measured the parked follower.
     - serious
     - .ac with the switch off and a bench-only 1 Tohm path, its pole
       printed, both ranges
     - loop at every corner
     - Schematic run: 84.2, 82.8 and 85.5 degrees at tt, ss_cold and ff_hot
       (worst range), path pole 0.048 Hz.
   * - R9
     - A uniform 1.2 s dwell over 11 wide levels costs 6 to 24 CPU minutes.
     - serious
     - Each level's dwell from its slowest expected rate, each level from its
       own park
     - time of the wide bench at ff_hot
     - Schematic run: 152, 75 and 235 s of analysis time at tt, ss_cold and
       ff_hot on a loaded machine, against a budget of 180 s. The rates at
       ff_hot now reach 4.7 kHz (R14), and the windows above 8 N were cut to
       25 ms.
   * - R10
     - The reset switch well on ``diff`` is reverse-biased by the force, so a
       held 5 N reads as falling at ff_hot and both wake rows miss there.
     - serious
     - T-switch: gate-side PMOS in a well on ``park``, middle node clamped to
       ``park`` while RESET is low, diff-side PMOS in a well on ``diff``
     - hold at ff_hot as the worst of 0 N, 5 N fine and 20 N wide; both wake
       rows at ff_hot
     - Schematic run of the bench as it was then (three levels in one deck):
       hold 0.140 N at ff_hot (20 N wide; 0.029 N at 5 N fine, 7.7e-5 N at 0
       N). With each level its own deck from power-up, the CI run of commit
       d59a440 reads 0.224 N at 20 N wide, 0.047 N at 5 N fine and 1.2e-4 N
       at 0 N at ff_hot. Wake at ff_hot settles in 1.41 ms and the second
       interval is 3.0 % off (CI run of commit 474ec84).
   * - R11
     - Each spike kicks ``leak``, ``thr`` and ``refr`` by 20 to 50 mV peak to
       peak.
     - moderate
     - A cascode on the leak device, the leak diode eight units to the
       neuron's one, 1.5 pF on ``thr`` and 1 pF on ``refr``
     - project row bias_kick, at most 5 mV at 5 N, every corner
     - CI run of commit 474ec84: 3.39, 2.63 and 4.26 mV at tt, ss_cold and
       ff_hot. The schematic run with 1 pF and 0.5 pF read 2.67, 2.10 and
       3.14 mV, and the first extraction with those sizes 4.48, 3.46 and 5.66
       mV, the swing coming onto thr and refr from the membrane's wiring.
   * - R12
     - The T-switch moves the leakage to 0 N, where the park twins mismatch
       biases the gate-side junction and can fire the idle rows within a
       second at ff_hot.
     - serious
     - Mp_diff and its park twin both 24/8 um (192 um2), interdigitated in
       the layout; the gate-side device a single finger
     - idle and quiet at ff_hot over 20 seeds, once
     - Review run (review-seeds): idle 0 spikes in both ranges in all 20
       seeds at ff_hot; quiet 0 spikes in 2 s in both ranges in every seed.
       The model carries the twins' mismatch to a 0 N hold figure through
       the off T-switch's conductance from the input stage's block run:
       0.040 N at the 99.9th percentile of 2,000 samples at ff_hot
       (``make yield``).
   * - R13
     - A 1 mV settling band cannot hold on a line that each spike moves by up
       to 5 mV.
     - moderate
     - Biases judged on samples just before each spike; the kick is its own
       figure
     - wake at every corner, printing both
     - CI run of commit 474ec84: bias settling 1.10, 1.06 and 1.41 ms at tt,
       ss_cold and ff_hot, and the kicks as in R11.
   * - R14
     - A refractory period near 1 ms flattens the top wide step at ff_hot.
     - moderate
     - Refractory current raised to half the refr diode's, near 0.2 ms at
       ff_hot, with A at two units
     - wide at ff_hot, printing the top step
     - CI run of commit 474ec84: least wide step at ff_hot 6.48 Hz, at 18 to
       20 N (8.3 Hz in the schematic run). Two earlier attempts are in the
       failure notes.
   * - R15
     - At 0.5 N the neuron stays below the leak, so the ss_cold slope is
       about 0.22 of tt and a matching resize at 35 Hz/N would land near 8
       Hz/N.
     - serious
     - tt target of at least 78 Hz/N, at least 18 Hz/N at ss_cold
     - fine at every corner after the matching resize
     - Schematic run: 199 Hz/N at tt and 52.0 Hz/N at ss_cold, a ratio of
       0.26.
   * - R16
     - The wide idle row fails under mismatch at the first cut's 11.9 %
       spread.
     - serious
     - The matching areas of R3, and a wide idle ratio of 0.75 or less at tt
     - idle over 20 seeds at tt and at ff_hot
     - Review run (review-seeds): no spike in any of 20 seeds at tt or
       ff_hot; the wide idle ratio is 0.64 at tt (corner bench). With the
       plate driver (``make review-seeds`` on the working tree of commit
       ae7c562, schematic): no spike in fine or wide in 1 s in any of 20 seeds
       at tt and at ff_hot, and none in 2 s at ff_hot (quiet); the wide idle
       ratio is 0.595 at tt (model bench, CI run of commit ae7c562).
   * - R17
     - The zero follows the supply and the temperature. After a park the
       gate's charge is fixed and the loop holds the gate at VDD less V_SG,
       so the taxel's 2 pF to its plate at VSS turns each move of that point
       into charge as force does, about 100 N/V at tt and 0.2 N/K. The same
       drive sets the exponent, so the rate at 5 N spans a factor of 4.4 over
       the supply and temperature range.
     - serious
     - The taxel's driven plate on PLATE, made by the new leaf plate_driver
       from a twin of the input device less a drive of 0.52 V flat over
       supply, process and nearly flat in temperature; section B's bottom
       plate on ``park`` in fine; smaller feedback units for the same span
     - project rows zero_supply (at most 0.1 N per 10 mV), zero_temperature
       (at most 0.05 N/K) and curve_spread (at most 2 over the nine supply and
       temperature points at tt)
     - CI run of commit ae7c562, extraction: zero_supply 0.014, 0.027 and
       0.013 N, zero_temperature 0.022, 0.022 and 0.011 N/K at tt, ss_cold
       and ff_hot; curve_spread 1.17 at tt (331 to 389 Hz).
   * - R18
     - A park under load leaves the level stage's current unbounded. Parked
       at 5 N in fine and unloaded, ``diff`` falls below its park point and
       Mp1 carries exponentially more.
     - serious
     - An NMOS sink from ``nbias`` in Mp2's drain, 32/1 um, about 2.4 times
       I1, in triode near 14 mV at rest
     - project row park_loaded_power, at most 0.6 uW at every corner, the
       worse of a park at 5 N in fine and one at 20 N in wide, each unloaded
       within 1 ms and averaged over the next 100 ms
     - Before the sink (``signoff sim`` on the extraction of commit e0bc0df):
       0.975, 0.465 and 2.32 uW in fine and 8.13, 2.41 and 10.7 uW in wide at
       tt, ss_cold and ff_hot. CI run of commit 1534118: 0.314, 0.262 and
       0.470 uW, no spike in either unloaded window, and 694, 182 and 1996
       Hz at 5 N after a refresh at 0 N.
   * - R19
     - The gate leaks 11 fA at 5 N in fine and 25 fA at 20 N in wide at
       ff_hot, against a budget of 10 fA, and a 3 N grip in fine held 2 s
       at ff_hot loses 0.5 N.
     - moderate
     - The gate-side switch device cut to 0.42 um with the least contacted
       drain (0.11 um2 against 0.83 um2), ``reset_b`` routed on the far side
       of the device from the gate net, and a cascode on the input stage's sink
       and its twin's, gate on ``park``, which roughly doubles the stage's gain
       and halves the gate's offset from ``park``. The leak replica's sink
       has the same cascode.
     - project rows leak_5n_fine (at most 0.04 N) and leak_20n_wide (at most
       0.09 N) from the hold bench at ff_hot, and hold_2s, a 3 N grip in fine
       held 2 s, at most 0.2 N at every corner; the current of every device
       path into the gate printed
     - CI run of commit 18969d7, ff_hot: 0.0089 N at 5 N in fine and 0.044
       N at 20 N in wide over 100 ms, 0.103 N over the 2 s grip (tt 9.5e-4
       N, ss_cold 4.5e-6 N). The gate sits 1.41 mV and 3.08 mV below
       ``park`` at 5 N and 20 N (5.76 mV at 20 N before the cascode). Of the
       grip's 1.31 fA, read from the charge, the switch's junction on the
       gate carries 1.29 fA, its channel 1.8e-4 fA and its band-to-band
       current 5e-13 fA; the kit's models give the input device no gate
       current. The same bench on a copy of commit b08e7a1 reads 0.504 N
       over the grip, 6.38 fA, of which the junction carries 5.82 fA. The
       whole channel on the same levels, spikes and all (review run
       review-hold_channel on the circuits and layout of commit 18969d7)
       reads 0.0090, 0.044 and 0.104 N from means of ``diff`` over 1 ms,
       within 0.3 % of the bench, and 0.0094, 0.045 and 0.103 N from single
       points, which each spike's kick on ``diff`` moves. Without the contact's
       setback the extraction holds 0.040 fF from ``reset_b`` to the gate net
       (0.012 fF before), the same 0.08 fC at every release.
   * - R20
     - The top of wide is not settled in its window. Below a picoampere in
       Mp1, ``vin`` settles with a time constant near 0.1 s, so the rates at
       14 to 20 N at ff_hot still climb at the end of their 25 ms windows and
       the least wide step reads the window, not the curve.
     - serious
     - A floor of some 6 pA into ``vin`` (4 pA at tt) from a nbias sink and a
       PMOS mirror, which sets the level stage's lowest current, and Mp2 and
       its stack twins halved to 44/4 um, which takes some 0.4 pF off ``vin``.
       The wide bench's windows from 14 N up are 40 ms long above 1.7 V.
     - project row wide_settle, the worst settling of the wide windows at 10
       N and above, at most 1 %; project row model_agreement_wide, the model
       against the channel at 20 N in wide, at most 10 %
     - CI run of commit 18969d7: wide_settle 0.14, 0.0087 and 0.51 % at tt,
       ss_cold and ff_hot; model_agreement_wide 0.57, 1.93 and 0.024 %. The
       floor caps I_exc near 90 nA at ff_hot, where the rate rides on the
       refractory period, so the top step fell to 4.80 Hz there (wide_steps,
       at least 3 Hz); three floors were tried, recorded in the failure
       notes. The whole windows still hold some of ``vin``'s settling after
       each release: at ff_hot the 20 N window reads 3830.6 Hz whole and
       3878.0 Hz over its last two fifths, and the 18 to 20 N step 4.80 Hz
       whole against 5.46 Hz over the last two fifths and 5.54 Hz over the
       last fifth. wide_steps keeps the whole windows, the lower figure; the
       wide bench also prints ``settled_step_min_hz``, the least step from 10
       N up over the last two fifths: 176, 232 and 5.46 Hz at tt, ss_cold
       and ff_hot (``signoff sim`` of the wide bench on the extraction of
       commit 7900857, read by the wide bench's post of commit a83cc07).
   * - R21
     - CI fails on a new machine. signoff runs under the interpreter of
       ``PYTHON_EXE``, which there has no klayout module, and ``make`` on a
       fresh clone stopped before any layout was drawn.
     - serious
     - Every make target that runs Python installs the pinned packages first,
       the transfer target draws the layout, and ``.ci/run`` installs only
       system packages. Since the review of commit 95263db the packages go
       into the project's own ``build/venv``, and klayout into ``PYTHON_EXE``
       only where it lacks it, so ``make`` leaves the machine's interpreters
       as it found them
     - ``.ci/run`` on a clean clone with an empty HOME after klayout is
       removed from ``PYTHON_EXE``; ``make`` on a fresh clone
     - Run on commit 1534118 with klayout removed from ``PYTHON_EXE`` and scipy,
       matplotlib, pytest and klayout from ``python3``: both configurations
       SIGNOFF PASS in 18.7 minutes of wall time and 1.71 hours of CPU
       time on 8 cores. ``make`` on a fresh clone of commit c080cb2 in the
       same state printed the transfer table in 5.6 minutes.
   * - R22
     - A refresh edge during a park or a range change is dropped, and a pulse
       shorter than a clock period can be missed. The coupling rows read
       exactly 0 fF with no case that shows they can read more. The datasheet
       gives no onset force, no power at the top of wide and no rule that
       IREF must flow before the first release.
     - moderate
     - Refresh sets a flag flip-flop of its own, clocked by refresh, which
       holds the request until it is served after the park; a coupling case
       with SPIKE drawn beside the gate net; datasheet lines for each
     - sequencer bench cases (a refresh during the power-up park and during
       a refresh's park, pulses of 1 us and 100 ns between clock edges); the
       coupling review case; the datasheet
     - The Icarus bench reads 0 failures, and 260 with the earlier sequencer
       (33 of them in the new cases). Review run (review-spike_beside_gate,
       commit 34a0ee6, on the copy's extraction): a 50 um met2 spur of SPIKE
       at 0.14 um beside the gate net reads 5.63 fF, against 0 fF without
       it. The datasheet gives the onset force and the power at 20 N in wide
       from the CI run of commit 1534118, and the IREF rule.
   * - R23
     - A drive that rises with temperature moves the zero by about 0.3 N/K
       whatever its size, since the zero's charge is the taxel's capacitance
       times the drive.
     - serious
     - A drive of V_GS of an NMOS in weak inversion less V_SG of a narrow PMOS
       pair in moderate inversion, whose coefficients nearly cancel at every
       process corner
     - project row zero_temperature at every corner; planted fault
       drive_density
     - CI run of commit ae7c562: the drive falls 0.24, 0.25 and 0.15 mV/K at
       tt, ss_cold and ff_hot (model bench), zero_temperature as in R17. The
       fault, the pair drawn 1 um wide, reads 0.067, 0.068 and 0.055 N/K on
       its copy's extraction (``signoff sim`` of the zero bench, working tree
       of commit 987d507) and is caught by the row in CI.
   * - R24
     - Mp_diff's own gate charge to its well and source is not referenced, and
       would move the zero some 0.08 N/K with a perfect plate.
     - serious
     - The zero bench counts every charge on the gate at 5 K either side of
       each corner, the device charges from BSIM4 included; the drive's
       coefficient set by that count
     - project row zero_temperature at every corner
     - CI run of commit ae7c562: the input device adds 0.015, 0.017 and
       0.011 N/K against the taxel's -0.041, -0.043 and -0.025 N/K (zero
       bench), and its gate charge rises 0.17, 0.19 and 0.12 fC/K (model
       bench). The estimate of 0.9 fC/K took the oxide times the gate's
       move, but at a fixed current the device's charge hardly moves, so the
       drive needs to fall some 0.09 mV/K, not 0.45.
   * - R25
     - No follower makes PLATE at ss_cold, where the park point is near 0.665
       V, and a buffer's margin checked on 2 pF to ground is the wrong load.
     - serious
     - No follower and no amplifier: PLATE is the foot of a chain of the
       twin, the NMOS shifter and the PMOS pair, with a 2 pF MIM to VSS, and
       reaches 0.14 V at ss_cold. The driver's only loop is the twins'
       current loop, two copies of the twin mirroring its current into the
       shifter
     - loop bench with the taxel on PLATE, both ranges; wake bench with
       PLATE among the biases
     - CI run of commit ae7c562: PLATE 0.393, 0.140 and 0.678 V (corner
       bench); the input loop's least margin 83.6, 82.0 and 85.3 deg with
       its crossover near 11 kHz; PLATE and the biases settle within 1.06,
       1.06 and 1.08 ms of release. With no amplifier there is no buffer
       margin to show, and with RESET high the gate is shorted to ``diff``
       and no input loop is closed.
   * - R26
     - A 1 % settled rule fails on the slow windows low in wide, where the
       two fifths of a window sit 0.1 s apart and the gate's leakage alone
       moves the rate by a few per cent.
     - moderate
     - The rule held at 10 N and above in wide, and printed below
     - wide at every corner
     - CI run of commit 18969d7: the windows from 2 to 8 N settle within
       0.0035, 0.0064 and 0.077 % at tt, ss_cold and ff_hot, printed and not
       held.
   * - R27
     - The budgets are not rescaled for a 0.5 V drive, where the plate
       converts at 182 N/V and PLATE is as sensitive to coupling as the gate.
     - moderate
     - Budgets rescaled: a newton is 11.3 to 11.6 fC at 0 N; sigma(V_drive)
       held to 4 mV; the coupling and bias-kick rows extended to PLATE
     - project rows drive_sigma, spike_plate_coupling,
       spike_b_plate_coupling and bias_kick; matching
     - CI run of commit ae7c562: drive_sigma 3.8 mV (20 seeds at tt); 0 fF
       from SPIKE and from its inverse to PLATE; PLATE kicked 0.022 mV per
       spike at most; matching 0.039. The 2 s grip at ff_hot loses 0.125 N
       at the new drive (hold_2s, at most 0.2 N).
   * - R28
     - In the rapidly adapting mode a spike needs the membrane charged after
       each re-zero, so the force per spike grows with the ramp's speed.
     - serious
     - Open. MODE switches the membrane down and raises the leak and the rest
       current together
     - project rows ra_quantum and ra_speed at every corner
     - Not built; no bench yet.
   * - R29
     - The unloading re-zero at the level stage's tail trips about four quanta
       below the zero.
     - serious
     - Open. A trip of the mode's own, a twin of Mp1 against a sink near 1.15
       I1, gated by MODE
     - project row ra_repress
     - Not built; no bench yet.
   * - R30
     - A fixed park pulse long enough for ss_cold loses a quarter of ff_hot's
       quantum at 50 N/s.
     - serious
     - Open. A pulse that ends once diff is back within the residue band, at
       most 2 ms
     - project rows ra_speed and ra_residue at every corner
     - Not built; no bench yet.
   * - R31
     - The gate's leakage budget suits the slowly adapting mode, not a quantum
       of about 7 fC at ff_hot.
     - serious
     - Open. A leakage budget of the mode's own, half a quantum a second at 3
       sigma
     - project row ra_idle at every corner and over 20 seeds at ff_hot
     - Not built; no bench yet.
   * - R32
     - The mode's offset stacked on the wide range's puts wide at or above the
       leak, so every re-zero fires.
     - moderate
     - Open. MODE selects one offset sink of its own in place of the range's
     - project row ra_idle in wide at every corner
     - Not built; no bench yet.
   * - S1
     - A four-cycle park is too short at ss_cold. After a range change
       ``diff`` is still some 7.5 N off its park point after four cycles,
       and benches that start parked never show it.
     - serious
     - Every park lasts 164 cycles (5 ms). The function bench starts with the
       gate off balance and prints no rate unless ``diff`` is back within
       0.1 N of its DC park point at every release, in both ranges.
     - function at every corner
     - Run at all three corners. At ss_cold ``diff`` is 7.5 N off four cycles
       after the range change, within 0.1 N after 2.1 ms, and 0.0003 N off at
       the release (first cut). The schematic run now reads 3e-5 to 6e-5 N.
   * - S2
     - The top is a netlist of instances, so no extracted netlist holds both
       SPIKE and the gate net, and their coupling reads zero.
     - serious
     - One klayout.db script places and routes the leaf layouts as one
       ``dattap`` cell, and DRC, LVS and extraction run on that cell.
     - extracted rows from the assembled cell
     - Built. Every row of the channel's configuration runs on the extraction
       of ``dattap``, and the extracted capacitance from SPIKE and its inverse
       to the gate net is a project row.
   * - S3
     - A park under load makes the present force the new zero, and nothing
       tells the user.
     - moderate
     - The taxel must be unloaded during every park, ready does not confirm a
       valid zero, and wide is selected before gripping above 5 N.
     - documentation
     - In the README's signal interface and the datasheet's park rules.
