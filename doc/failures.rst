Design failures
===============

Each entry is a failure met while building the channel: what was seen, its
cause and the fix. Figures named "CI run" come from ``signoff run`` in
``.ci/run``. Figures from hand runs say which deck was run; decks marked
scratch were not kept.

Neuron stepped over by the simulator
------------------------------------

Symptom
   With a 50 us maximum step, the neuron alone fed 1 nA or 10 nA gave no
   spike at all (scratch deck). In the whole channel the same step gave
   one-sample runt pulses, which were counted as spikes and doubled the top
   wide rates, and missed spikes, which doubled an interval.

Cause
   The membrane is pulled down in well under a microsecond, so one coarse
   step can hold a whole spike. With long steps the solver settled on the
   balance point where the reset holds the membrane halfway (mem 0.69 V,
   refractory node 0.65 V), which the real circuit leaves at once.

Fix
   A 0.1 pF capacitor from SPIKE back onto the membrane gives the output
   some 80 mV of hysteresis, so no halfway balance point survives. Every
   bench runs at reltol 1e-5. The refractory capacitor grew to 0.45 pF (see
   the next entry).

Neuron fires early at long steps
--------------------------------

Symptom
   With the fix above and a 50 us maximum step, the wake deck at tt (run by
   hand at each step) gave an interval pair of 2.18 ms and 1.90 ms among
   2.23 ms intervals some six times in 250 ms, and a mean interval 1.3 %
   short. At 20, 10, 5 and 2 us it gave none, and means within 0.08 % of
   the 2 us run.

Cause
   A step that straddles the start of the membrane's run-away still lets a
   spike come early now and then.

Fix
   Every spiking bench now takes at most 20 us a step. The row step_error
   of the neuron_step bench holds every one of forty intervals at 20 us
   within 1 % of the mean at 1 us, at 1 nA and 100 nA. It reads 0.12 % at
   tt (hand run, ``signoff sim``), and 100 % with the step set back to
   50 us in a copy of the deck.

   The row still misses at ss_cold, where the neuron fed 100 nA fires at
   3 kHz and its intervals scatter early (17.8 %) at every step of 2 us or
   more, and not at 0.2 us. The channel at ss_cold stays below 1.0 kHz,
   where the neuron alone reads 0.18 % at 3 nA and 10 nA (a copy of the
   deck, run by hand), so the row is open.

Wide bench over its CPU budget at ff_hot
----------------------------------------

Symptom
   The wide bench took 224 s of analysis time at ff_hot (``signoff sim``,
   eight runs side by side), against 180 s.

Cause
   The top wide levels fired at 4 to 6 kHz with a 0.1 pF refractory
   capacitor, and each spike costs some 200 time points at reltol 1e-5.

Fix
   A 0.45 pF refractory capacitor holds the refractory period near 0.3 ms,
   and the wide range now tops out below 3 kHz at ff_hot. The bench took
   102 s at ff_hot in the CI run of commit 3460128 at a 50 us step, and
   107 s at a 20 us step (``signoff sim``).

Bias lines kicked by every spike
--------------------------------

Symptom
   The wake bench read the biases as unsettled for the whole run.

Cause
   Each spike kicks the leak bias by some 13 mV (wake bench at tt, read by
   hand) through the gate-drain overlap of the leak device, and the kick
   decays in about 0.2 ms. The membrane's rise into a spike pulls on it for
   tens of microseconds before SPIKE crosses.

Fix
   The kick is part of normal operation, not a bias that has failed to
   settle, so the wake bench reads the biases whole up to the first spike
   and then once an interval, 0.1 ms before each spike. The kick itself is
   now the row bias_kick (see the entry below).

Input node leaks under force at ff_hot
--------------------------------------

Symptom
   At ff_hot the rate at 5 N falls from 1.09 kHz to 0.67 kHz within 200 ms
   of release (wake bench, ``signoff sim``), and both wake rows miss there
   (14.9 ms and 37.5 % in the CI run of commit 0a0c4a1).

Cause
   The reset switch sits in its own n-well tied to ``diff``, so its junction
   on the gate is near zero bias at rest, and the node holds 0.037 N over
   100 ms at ff_hot (CI run). Under force ``diff`` rises by 0.25 V at 5 N
   and reverse-biases that junction, and the node then loses about 9 N/s.

Fix
   The reset switch is now a T-switch. The gate-side PMOS has its own n-well
   on ``park``, the output of a diode-connected twin of the input device at
   the same current density, and a small NMOS clamps the middle node to
   ``park`` while RESET is low. The diff-side PMOS keeps its well on
   ``diff``. Both twins are 24/8 um, so their mismatch, which now sets the
   junction's bias at 0 N, stays near 1.9 mV at 3 sigma. The hold bench
   takes the worst of 0 N, 5 N in fine and 20 N in wide at ff_hot and
   reads 0.229 N, set by 20 N in wide (``signoff sim``, schematic), and the
   wake rows read 1.41 ms and 3.0 % at ff_hot on the extraction (CI run of
   commit 474ec84).

Wake intervals counted during the force ramp
--------------------------------------------

Symptom
   At ff_hot the second interval after release read 54 % off the steady one.

Cause
   At ff_hot the first spikes come while the force still ramps to 5 N, so
   the second interval after release belongs to no force level.

Fix
   The wake bench counts intervals from the moment the force reaches 5 N,
   and still times their end from release.

Sequencer image reused after an operating point
-----------------------------------------------

Symptom
   The function bench stopped with mismatched d_cosim input and output
   counts.

Cause
   An Icarus image under d_cosim runs once. The bench took its park
   reference from an ``op`` before the transient, and the transient then
   found the image spent.

Fix
   A second input stage with its own mirror bank stays parked for the whole
   run, and its ``diff`` at the end of the transient is the park reference.

Taxel charge form too slow at a 1 F scale
-----------------------------------------

Symptom
   The whole channel ran some thousand times slower than expected, at about
   35 Newton iterations a step (scratch run).

Cause
   With the charge scaled onto 1 F and returned at 1e-12, the branch current
   of the 1 F capacitor is the taxel current times 1e12, which the solver
   could only converge against the absolute current tolerance.

Fix
   The charge is scaled onto 1 pF, so the sensing branch carries the
   physical current. The taxel check reads 0.057 % (CI run).

Neuron pulse cut short by its own reset
---------------------------------------

Symptom
   The output gave partial pulses.

Cause
   The reset pulled the membrane down through a fast refractory charge while
   the positive feedback was still pushing it up.

Fix
   The refractory node is charged through a long PMOS, and it gates the
   positive feedback off as it rises.

Translinear idle ratio spread over corners
------------------------------------------

Symptom
   The idle ratio I_exc(0 N) / I_leak moved between corners.

Cause
   The first cut mixed channel lengths in the translinear loop and mirrored
   the membrane leak from the reference, so the threshold of each length
   moved differently and the leak saw none of the loop's spread.

Fix
   The loop uses devices of one length, and the leak comes from a half-scale
   replica of the level stage and transconductor. The idle ratio reads 0.51,
   0.49 and 0.48 in fine and 0.73, 0.73 and 0.67 in wide at tt, ss_cold and
   ff_hot (corner bench, ``signoff sim``).

Offset stack short of headroom at ss_cold
-----------------------------------------

Symptom
   At 1.62 V and 0 C the two diode-connected PMOS of the offset stack left
   too little headroom for the current sink below them.

Cause
   Two gate-source voltages in series at the cold, slow corner.

Fix
   The stack devices are 88/4 um, which lowers their gate-source voltage in
   weak inversion, and the sink is a 10/10 um unit. The sink has 0.145 V at
   ss_cold (corner bench, ``signoff sim``), the edge of saturation. The
   replica's sink sits at the same point, so the idle ratio holds (0.42 in
   fine and 0.63 in wide at ss_cold), and the idle rows over 20 seeds are
   kept in the design review table.

Long nFET ratios unreliable
---------------------------

Symptom
   Current ratios set by one long nFET against a shorter one came out far
   from their W/L ratio.

Cause
   The kit's nFET threshold depends on length.

Fix
   Ratios are set by repeating unit devices of one size.

nFET length above 20 um
-----------------------

Symptom
   A long nFET failed to load.

Cause
   The kit's nFET model has no bin for a length above about 20 um.

Fix
   Long devices stay below 20 um.


Leak line kicked through the cascode
------------------------------------

Symptom
   With a cascode on the leak device, the leak line still swung 10.1 mV
   peak to peak between spikes at 5 N and thr 4.8 mV (wake bench at tt,
   ``signoff sim``), against the row bias_kick of 5 mV.

Cause
   The reset pulls the membrane to VSS after every spike, and the cascode
   then pulls the leak device's drain from 0.16 V to 0 with it. Tying that
   drain to a fixed source removed the kick, and changing the device's
   shape at the same area (8/8, 16/4, 32/2 and 3/20 um) left it between 8.5
   and 14.8 mV, so the charge scales with the device's area as the line's
   own capacitance does.

Fix
   The leak diode is now eight units and the neuron's device one, fed by a
   replica that carries 16 times I_exc at rest, so the line is stiffer and
   settles faster. thr got 1 pF of decoupling. The worst kick was then
   3.1 mV (wake bench at ff_hot, schematic); four units read 4.3 mV at tt.
   See the next entry for the drawn neuron.

Bias kick over its row on the extraction
----------------------------------------

Symptom
   The first full run on the extraction read a bias kick of 5.66 mV at
   ff_hot (4.48 mV at tt), against 3.1 mV on the schematic, on ``thr`` and
   ``refr`` (a ``signoff run`` of the working tree).

Cause
   In the drawn neuron the ``thr`` and ``refr`` lines pass near the
   membrane: the extraction holds 2.5 fF from ``mem`` to ``thr`` and 3.0 fF
   from ``mem`` to ``refr``, which the 1 pF and 0.5 pF on those lines did
   not absorb.

Fix
   1.5 pF on ``thr`` and 1 pF on ``refr`` (the neuron's MIMs grew, its
   transistors did not move). The CI run of commit 474ec84 reads 3.39, 2.63
   and 4.26 mV at tt, ss_cold and ff_hot. The wiring itself was not moved.

Top wide step flat at ff_hot
----------------------------

Symptom
   With the refractory current of the first cut, the wide rate at ff_hot
   stopped rising above 12 N (700 Hz), and the least step read -0.81 Hz
   (wide bench, ``signoff sim``, schematic).

Cause
   At ff_hot and 16 N or more, I_exc passes a microampere and the level
   stage's current falls below a picoampere, so ``vin`` slews for longer
   than a window and the rate is set by the refractory period alone.

Attempts
   1. Feedback A cut from three units to two, so wide has 3/2 of the fine
      feedback, and the refractory current raised from a 24th to a quarter
      of the refr diode's: top step 2.84 Hz at 18 N (ceiling 2.4 kHz).
   2. Refractory current raised to half the diode's current (a 2/2 um
      device): top step 9.7 Hz, later 8.3 Hz on the schematic with the
      other sizes final, and 6.48 Hz on the extraction (CI run of commit
      474ec84).

Fix
   The second attempt. The wide rate at ff_hot now tops out near 4.7 kHz,
   and the wide bench's windows above 8 N were cut from 35 ms to 25 ms to
   hold its CPU time.

Neuron step error at ss_cold
----------------------------

Symptom
   The neuron alone fed 100 nA at ss_cold fires some intervals early at the
   spiking benches' 20 us maximum step: the worst interval reads 8.4 % off
   the mean of the 1 us run with the refractory current at a quarter of the
   diode's, and 16.6 % with the final sizes (neuron_step bench,
   ``signoff sim``).

Cause
   At ss_cold the membrane creeps towards the positive feedback's onset
   while the DPI pair hands the current to its threshold side, so a long
   step that lands near the onset fires the spike some 7 us early
   (hand run of the neuron at ss_cold, 100 nA, 20 us step: intervals of
   196.5 to 198.6 us among 205.2 us).

Attempts
   1. A 10 us step in a copy of the bench: 3.6 % (refractory current at
      half the diode's).
   2. A stronger refractory charge device (0.42/4 and 0.42/2 um): 20.6 %
      and 22.2 %.
   3. thr raised by some 25 and 50 mV (its diode 1/8 and 1/16 um): 13.2 %
      and 11.7 %.

Fix
   None in the circuit. The row is judged on the extraction of the drawn
   neuron, whose wiring loads the membrane and the refractory node, and
   there it reads 0.33, 0.14 and 0.18 % at tt, ss_cold and ff_hot (a full
   ``signoff run`` of the working tree before the final CI run). The
   schematic still fires early at ss_cold, so the margin rests on the
   drawn parasitics.


Hold bench over its time on the extraction
------------------------------------------

Symptom
   On the extraction of the drawn channel the hold bench at ff_hot had not
   finished after 30 minutes, in two full ``signoff run`` passes (the
   working tree before CI, and the clean clone of the first commit with the
   layout), so the holding row gave no value.

Cause
   At 20 N in wide the neuron fires near 4.7 kHz, and at a vntol of 1e-9
   each spike costs many small steps. The three levels also ran one after
   another in one deck.

Fix
   The three levels now run side by side, each its own ngspice run from its
   own park, and vntol is back at its default. The 20 N level is still the
   longest run of CI: 2,320 s of analysis time on the extraction at ff_hot
   in the CI run of commit d59a440, which read 0.224 N. abstol and chgtol
   stay tight, since the leakage is a few femtoamperes. On the schematic at ff_hot, vntol
   1e-9 and the default read the same drift at 0 N and 5 N in fine
   (1.15e-4 N and 0.0474 N), and the 20 N level takes 413 s with the default
   and reads 0.229 N (``signoff sim`` of copies of the bench).

Hold bench stopped by the solver at tt
--------------------------------------

Symptom
   The hold bench at tt stopped with "Timestep too small" at 0.234 s, on the
   taxel's charge source (``signoff sim``, schematic).

Cause
   The 6 N ramp back to 0 N ran just before the next park began, with the
   loop integrating and the tolerances tightened.

Fix
   The ramp moved inside the park. The bench has since been split into one
   deck a level, each starting parked at 0 N, so no force is removed while
   the loop integrates.


Hold bench holding CI over its aim
----------------------------------

Symptom
   With the three levels side by side, the 20 N level on the extraction at
   ff_hot still took 2,351 s of analysis time in the CI run of commit
   4c45156, and CI took 56.4 minutes against its 30.

Cause
   abstol at 0.1 fA and chgtol at 1e-20 C made ngspice take many small steps
   through each of some 450 spikes at 4 kHz. The drift at diff needs tight
   charge tolerances, not a current tolerance far below the leakage itself.

Fix
   abstol is 10 fA, the leakage budget, and chgtol 1e-18 C. Hand runs of that
   CI run's own decks with only the option line changed read 0.2245 N at
   20 N in 372 s (was 0.2241 N in 2,351 s), 0.0456 N at 5 N in fine in 190 s
   (was 0.0466 N in 374 s) and 1.21e-4 N at 0 N, the same as before. reltol
   1e-4 alone read 0.2216 N in 576 s.

Neuron equation of the model missing the neuron
-----------------------------------------------

Symptom
   The first model took the neuron as one membrane charge per interval on
   the input current above the leak, plus a fixed refractory period. Fitted
   to ten runs of the neuron alone, it missed them by up to 20.7 % at tt, and
   the model's rate at 5 N in fine read 817 Hz against the channel's 694 Hz
   (17.8 %, ``signoff sim`` of the model bench at tt on the extraction).

Cause
   The charge per spike grows with the input current. The positive feedback
   must outgrow the input before it fires, so the firing point rises, and
   the DPI pair hands part of the current to its threshold side as the
   membrane nears it. I/f of the runs rose from 1.0 pC at 0.2 nA to 4.7 pC
   at 13 nA.

Fix
   The charge per spike is Q (I / 1 nA)^b, fitted with the leak and the
   refractory period (b near 0.2 to 0.3). The model's rate at 5 N then read
   within 2.4 % of the channel at every corner (CI run of commit e614f70).
   Two later faults of the fit are the next two entries.

Level stage sweep with false points
-----------------------------------

Symptom
   A quadratic in ln I_exc over the wide span missed the level stage's sweep
   by 400 % at ff_hot, and the model's idle ratio in wide read 2.4.

Cause
   The ``.dc`` sweep converged now and then to a false point near 160 uA,
   where diff comes within 0.3 V of VDD and I_1 of the level stage is below a
   picoampere. There vin has almost no pull. The channel itself fires at
   3.95 kHz at 20 N in wide at ff_hot, which the neuron alone reaches below
   0.15 uA, so it never draws the microamperes of the DC sweep.

Fix
   I_exc is kept as a table of ln I_exc at 5 mV steps of diff over the
   working span, exponential between points. A point off the median of its
   four neighbours by more than 20 % is dropped and counted in the bench's
   output, and a sweep that drops more than a tenth fails. Neuron runs above
   1 uA are left out of the fit.

Neuron leak bounded by a run that fired
---------------------------------------

Symptom
   At tt the fitted leak sat exactly on 51.2 pA, 2.5 times I_exc at 0 N, and
   the model's fine idle ratio read 0.40, while the neuron alone gave two
   spikes in 0.8 s at that current (model bench, CI run of commit e614f70).

Cause
   Every current that gave fewer than five spikes, too few for a rate, was
   taken as silent and set the lower bound of the leak. Two spikes in 0.8 s
   break the idle rows' limit of one spike in 1 s, so that current lies above
   the firing threshold.

Fix
   A current counts as silent only with at most one spike in its longest run.
   One that fires too slowly for a rate now bounds the leak from above. The
   tt idle ratio reads 0.44 (``signoff sim`` of the model bench on the
   extraction), against the row's 0.5.

Neuron fit stopped in a shallow minimum at ss_cold
--------------------------------------------------

Symptom
   At ss_cold the fit put the refractory period at zero and missed the
   neuron's runs by up to 17.4 %, worst at 44 times the leak. The model's
   wide range at ss_cold then read up to 16.3 % below the extracted channel
   over 8 to 20 N (``make sweep`` of commit bfd0795).

Cause
   The refractory period and the exponent b trade against each other, and
   the single start of the fit stopped where the refractory period met its
   bound.

Fix
   The fit starts from 24 points (refractory period 0 to 1 ms, b 0 and 0.3,
   the leak at three places within its bounds) and keeps the best. At ss_cold
   it then holds every run within 3.0 %, and within 3.6 % at every corner,
   and ``make sweep`` of commit 2050edf reads the wide range at ss_cold
   within 3.9 % of the extracted channel.

Planted sequencer fault not caught
----------------------------------

Symptom
   With RANGE changed on the edge that raises RESET, the sequencer bench
   printed 474 failures, but the fault check read no value and did not count
   it as caught.

Cause
   The seq bench ran ``make seq-tb``, which exits non-zero when the bench has
   failures, so signoff saw a crashed command instead of a figure.

Fix
   The seq bench runs the bench image with ``vvp`` directly, so a failing
   bench still prints ``failures = N`` for the logic_bench row.


Level stage current unbounded after a park under load
-----------------------------------------------------

Symptom
   Parked at 5 N in fine, released and unloaded, the extracted channel drew
   0.975, 0.465 and 2.32 uW over the next 100 ms at tt, ss_cold and ff_hot,
   and 8.13, 2.41 and 10.7 uW after a park at 20 N in wide, against 0.216 uW
   at 5 N normally (``signoff sim`` of the park_loaded bench at each corner,
   on the extraction of commit e0bc0df). No spike came.

Cause
   Unloaded, ``diff`` sits below its park point by the parked load's shift
   (165 mV after 5 N in fine at tt, 350 mV after 20 N in wide). The level
   stage's Mp1 has its gate on ``diff``, so its current grows exponentially
   with that shift, and nothing in its path bounded it.

Fix
   An NMOS sink from ``nbias`` in Mp2's drain passes about 2.4 times I1. At
   rest it sits in triode near 14 mV, so the translinear loop and the leak
   replica are unchanged (the corner bench reads the same drive, I_exc and
   idle ratios as before). The first cut, 64/2 um at about 4.5 times I1,
   read 0.336, 0.284 and 0.580 uW, only 3 % inside the row at ff_hot, since
   that corner already draws 0.385 uW while parked and the sink gains current
   from its drain voltage. The second, 64/4 um, cost the input loop its
   margin (next entry). At 32/1 um the bench reads 0.314, 0.262 and 0.470 uW
   at tt, ss_cold and ff_hot (``signoff sim``, extraction).

Bound sink coupled into the input loop
--------------------------------------

Symptom
   With the 64/4 um bound sink the input loop's phase margin fell from 84.5,
   83.1 and 85.8 degrees to 72.9, 72.0 and 73.5 at tt, ss_cold and ff_hot
   (CI run of commit 0ecc067). The row's 60 degrees still held, the
   budget's 70 barely.

Cause
   In triode the sink's gate-drain capacitance is about half its channel's,
   near a picofarad, and it couples the level stage's tail onto ``nbias``.
   That line also sets the input stage's sink, so the tail's swing comes back
   onto ``diff`` inside the loop through a diode node of some 150 nS. With
   the sink's gate on its own fixed source the schematic's margin came back
   to 84.2 degrees at tt (hand run of a scratch copy).

Fix
   The sink is 32/1 um, an eighth of the gate area, since its value only has
   to bound. The margin reads 82.1, 80.6 and 83.4 degrees on the extraction
   (``signoff sim`` of the loop bench).

CI red on a new machine
-----------------------

Symptom
   On a new machine ``signoff help`` stopped with "No module named
   'klayout'", and ``make`` on a fresh clone stopped within a second with
   "there is no file build/gds/dattap.gds".

Cause
   signoff runs under its own interpreter (``PYTHON_EXE``), into which
   nothing installed klayout, and the transfer target ran the fine and wide
   benches before any layout was drawn.

Fix
   Every make target that runs Python first installs the pinned packages
   into ``python3`` and into ``PYTHON_EXE``, and the transfer target draws
   the layout before its run. ``.ci/run`` installs only system packages and
   calls ``make check``.

Neuron fit stopped in a shallow minimum again
---------------------------------------------

Symptom
   With the level stage's bound sink in place, the model bench at ss_cold
   fitted a refractory period of 0.035 ms and missed the neuron's runs by
   7.1 %, against 3.0 % before (CI run of commit c080cb2). The runs
   themselves differed from the earlier ones in the fourth or fifth digit.

Cause
   Every one of the 24 starts of the four-parameter fit ended on a step
   tolerance within 30 to 65 evaluations, in shallow minima whose choice moved
   with the last digits of the input currents. The fit with the earlier
   parameters had a quarter of the cost on the same runs.

Fix
   The leak is scanned over 13 points between its bounds, the other three
   parameters fitted at each, and the best point is polished with all four
   free only where that lowers the cost. On the same runs the fit then
   holds 2.9, 3.3 and 3.6 % at ss_cold, tt and ff_hot. The runs at ss_cold
   are a test case.

Gate leakage above its budget with the least drain alone
--------------------------------------------------------

Symptom
   With the gate-side switch device cut to 0.42 um and its drain on the gate
   to the 0.27 um that a contact allows, the hold bench at ff_hot read
   0.0175 N at 5 N in fine and 0.0806 N at 20 N in wide over 100 ms
   (``signoff sim`` on the extraction), inside the rows' 0.04 and 0.09 N
   but the second by a tenth only. The junction's current fell from 23.3 to
   8.4 fA at 20 N, a factor of 2.8 where its area fell by 7.

Cause
   The current is the switch's junction on the gate, reverse biased by the
   gate's offset from ``park``, which is ``diff``'s rise over the input
   stage's gain: 5.76 mV at 20 N in wide at ff_hot, for a gain of 89 (a
   hand run of the hold deck with each device's currents saved). The
   junction's current fell with its perimeter and width, by 2.7 and 2.4,
   and not with its area.

Fix
   A cascode on the input stage's sink and on its twin's, gate on ``park``,
   32/2 um each, takes the sink's output conductance out of the gain (gm 408
   nS against 4.8 nS of output conductance, 2.2 nS of it the sink's). The
   offset fell to 3.08 mV and the drift to 0.0091 and 0.049 N at 5 N and 20 N
   (``signoff sim``, extraction).

Leak replica off the cascoded input stage
-----------------------------------------

Symptom
   With the sink's cascode in the input stage alone, the corner bench read a
   fine idle ratio of 0.424 at ff_hot against 0.40 before, and I_exc at rest
   7 % up (``signoff sim``, extraction).

Cause
   The cascode leaves the sink some 0.35 V less drain voltage, so it passes
   a little less, the balance point rises 2.3 mV and Mp1, the input device's
   twin, carries 6 % less. The leak replica in the mirror bank still had an
   uncascoded sink, so the leak no longer tracked I_exc.

Fix
   The replica's sink has the same cascode, gate on its own diode node. The
   idle ratios read 0.38, 0.35 and 0.40 in fine and 0.56, 0.52 and 0.58 in
   wide again at tt, ss_cold and ff_hot.

Top wide steps flattened by the level stage's floor
---------------------------------------------------

Symptom
   A current floor into ``vin`` keeps the level stage fast at the top of
   wide, but it also caps I_exc, and at ff_hot, where the top steps ride on
   the refractory period, the 18 to 20 N step shrank towards the row's 3 Hz.

Cause
   At 20 N in wide at ff_hot Mp1 carries under a picoampere (0.08 pA on the
   extraction of commit b23d1c3, a run of the hold bench's blocks), so
   ``vin``, with some 1.3 pF on it before Mp2 was halved and some 1 pF
   after, would settle over seconds. Its time constant is that
   capacitance times n U_T over Mp1's current and the floor's, while the top
   step grows as the floor shrinks, since beyond the floor I_exc follows
   Mp1's current only as a fraction of the floor. A floor fast enough for a
   window of some tens of milliseconds leaves the top steps a few hertz.

Attempts
   1. A 9.8 pA floor (0.17 nA from nbias into four 1/2 um diode units,
      mirrored by a 1/12 um device), Mp2 at 88/4 um: least step 3.03 Hz
      and settling 1.10 % with the 25 ms windows, 3.24 Hz and 0.41 % with
      40 ms windows from 14 N (``signoff sim``, extraction).
   2. Mp2 and its twins halved to 44/4 um, the least area of the matching
      budget, which takes 0.4 pF off ``vin``, and a 7.4 pA floor (output
      1/16 um): 4.02 Hz and 0.30 %.
   3. A 5.9 pA floor (output 1/20 um, the longest in the kit's bins;
      1/24 um has no model): 4.88 Hz and 0.51 %, and 4.80 Hz and 0.51 % in
      the CI run of commit 18969d7.

Fix
   The third attempt. Halving Mp2 moves it, at I1 near 20 nA, further into
   moderate inversion, so its V_SG rises 34 mV against its twin's 27 mV at
   I_off, and I_exc at rest fell 15 % (fine idle ratios 0.36, 0.33 and 0.39
   on the extraction).

Level stage's floor shorted to vin at the top
---------------------------------------------

Symptom
   LVS of the assembled channel matched every leaf but not ``dattap``: the
   level stage's ``vin`` merged with the floor's diode node and the
   neuron's sensing node.

Cause
   The top cell runs ``vin`` out of the level stage's right edge on met2 at
   the height of Mp1's ``vin`` track, and the floor's diodes, placed right of
   Mp1 with their tops in line, had their ``fgate`` track at that height.

Fix
   The diodes sit one track lower, which puts their ``vdd`` on Mp1's and
   leaves ``vin``'s height free out to the cell's edge.

Sink fingers too far from a tap
-------------------------------

Symptom
   Magic's DRC flagged LU.2 (N-diff more than 15 um from a P-tap) on the
   middle fingers of the input stage's sink row once the cascode row was
   drawn under it inside the same tap ring.

Cause
   The ring's lower side moved down below the cascodes, 20 um from the sink
   row's middle.

Fix
   A p-tap strip runs across the ring between the two rows.

Pinned packages installed over the machine's own
------------------------------------------------

Symptom
   ``make`` installed klayout 0.30.8 into ``PYTHON_EXE`` and ``python3``
   unconditionally, over the 0.30.12 that the machine carries.

Cause
   The packages target pinned every module and installed them all.

Fix
   The target installs the pinned version of a module only where importing
   it fails, and leaves a module the machine already has as it is.

Neuron fired once out of the operating point
--------------------------------------------

Symptom
   After the level stage's floor went in, the fine bench's 0.5 N window held
   one spike at ss_cold and ff_hot, 9.6 and 4.0 ms after release, on the
   extraction only, and the bench read 20 Hz there by (n + 1) / window.

Cause
   The operating point left the membrane at 0.184 V (ff_hot), a DC balance
   halfway through a reset that the spike's kick capacitor breaks only in a
   transient, where the earlier netlist's operating point had found the rest
   at 0.014 V. From there the neuron fires once and then rests at 0.029 V.

Fix
   The fixture gives the solver a nodeset of 0 V on the membrane, under both
   its extracted and its schematic name. The operating point then finds the
   rest, and the window holds no spike at any corner.

CI over its CPU time
--------------------

Symptom
   ``make check`` with the new rows took 2.03 hours of CPU time on 8 cores
   (19.8 minutes of wall time), over the 2 hours that CI allows.

Cause
   The wide windows from 14 N up grew from 25 to 40 ms, the model bench runs
   the channel at 20 N in wide, and the hold bench's whole-channel 20 N run
   spent some 390 s of its 720 s on spikes that the drift does not need.
   The corner bench's DC sweep solved the whole channel at each 0.5 mV step,
   with gmin stepping at tt.

Fix
   The hold bench runs the input stage and its neighbours without the
   neuron, which the whole channel's means of ``diff`` match within 0.3 %
   (review-hold_channel). Below 10 N, and from 12 N up at 1.62 V, the wide
   windows follow the rates of their supply, the fine bench's windows are
   100 and 35 ms, the whole channel's fine hold 35 ms, and the corner sweep
   steps 2 mV. The CI run of commit 18969d7 took 1.70 hours of CPU time and
   18.4 minutes of wall time.

CI over its budget on slower cores
----------------------------------

Symptom
   ``.ci/run`` on a clean clone of commit 73776d9, whose benches are those of
   commit 18969d7, took 42.3 minutes of wall time and 4.26 hours of CPU time
   on 8 cores, where the CI run of commit 18969d7 had taken 18.4 minutes and
   1.70 hours on the machine before it. Every row read as before.

Cause
   The cores are slower: 2.5 times the CPU time for the same decks. Of the
   whole-channel function bench's 102,575 steps at ff_hot, some 40 fell in
   each period of the sequencer's clock, since the analog pulse source that
   drove the clock's input bridge put four breakpoints into every period
   and the solver cut its step to some 10 ns at each.

Fix
   The clock is a digital source into the sequencer, and the analog steps
   no longer see its edges. ``signoff sim`` of the function bench at ff_hot
   on the extraction took 337 s and 37,341 steps, against 1,104 s in the CI
   run of commit 73776d9, and read 2181.3 Hz at 5 N (2180.9 Hz before) and
   park errors of 2.2e-4 and 4.5e-4 N (2.1e-4 and 4.3e-4 N before). The
   rest of the CI time is spikes and the 20 us step that every spiking bench
   keeps, so on these cores CI stays over 2 hours of CPU time. On the next
   machine, with faster cores, the CI run of commit f4583c4 took
   14.4 minutes and 1.27 hours.

Wide steps read through vin's settling
--------------------------------------

Symptom
   A review of the wide bench found the least step at ff_hot, 4.80 Hz from
   18 to 20 N over the whole windows, 12 % below the 5.46 Hz that the
   windows' last two fifths give (``signoff sim`` of the wide bench on the
   extraction of commit 7900857, read by hand and then by the wide bench's
   post of commit a83cc07).

Cause
   The settling row compares the last two fifths with the two before and
   reads 0.51 %, but the first fifth of each window is further off: the
   20 N window reads 3830.6 Hz whole and 3878.0 Hz late, and the step is a
   thousandth of the rate.

Fix
   None to the row: wide_steps keeps the whole windows, whose step is the
   lower. The bench prints ``settled_step_min_hz`` beside it, the least step
   from 10 N up over the last two fifths: 176, 232 and 5.46 Hz at tt, ss_cold
   and ff_hot, within 0.1 Hz of the last fifth's at ff_hot.

Comments with figures that no run made
--------------------------------------

Symptom
   A review of the comments beside the level stage's floor and in the wide
   bench found three figures that no run had made: the floor moving I_exc
   at 5 N in fine by under 5 %, Mp1 carrying some 200 pA at 20 N in wide at
   1.62 V, and 0.13 pA at 20 N in wide at ff_hot in the floor's failure
   note.

Cause
   They were estimates written while the floor was sized and not checked
   once it was drawn.

Fix
   Block runs of the hold bench's deck with the floor and without it
   (schematic) read 5.4 % at ff_hot and 0.6 % at tt, 101 pA at 1.62 V and
   0 C, and 0.08 pA at ff_hot on the extraction; the comments now carry
   these figures and say where they come from.

Open items missing from the pending list
----------------------------------------

Symptom
   The pending list was empty while the zero and the transfer curve over
   supply and temperature (review R17), the plate driver's review findings,
   the rapidly adapting variant and the address-event encoder were not
   built, and CI printed no list of open items.

Cause
   The list had been emptied once every locked row was met, and parts with
   no sign-off row had no key. signoff prints only the rows it judges, so
   the list's own keys never reached the CI log.

Fix
   Each part and open review finding has a row of its own, with its reason
   and its best figure where a run made one, and ``make check`` prints the
   list after the sign-off logs.

Clock frequency written twice
-----------------------------

Symptom
   A review of the digital sequencer clock found 32.768 kHz typed into the
   clock source and again into the function bench's period and the
   sequencer bench's cycle counts, so a change to one would have moved the
   clock away from the timing that the benches assume.

Cause
   The clock source was written as a subcircuit of its own, and the benches
   kept their own copies of the period.

Fix
   ``clock_hz`` is set once beside the clock source, and both benches take
   their period from it. The sequencer bench fails when the clock runs at
   twice the rate that its cycle counts assume (a hand run), and ``signoff
   sim`` of the function bench at ff_hot reads 2181.3 Hz at 5 N and park
   errors of 2.2e-4 and 4.5e-4 N, as before.

Plate drive shifted by the supply through the body effect
---------------------------------------------------------

Symptom
   With the level shifter's NMOS on the substrate, body on vss, the drive
   from copy to PLATE moved by 1.4 to 1.6 mV for each 10 mV of supply at
   the three corners, which reads as about 0.25 N at 0 N. Every
   combination that kept the drive near 0.5 V and flat in temperature
   needed an NMOS V_GS floating on a node that follows VDD (scratch scans
   of the driver alone, schematic).

Cause
   The NMOS's source sits at copy, some 0.9 V below VDD, so its
   source-to-body voltage follows the supply one to one, and in weak
   inversion its V_GS rises by n - 1, about 0.2, of that.

Fix
   The four NMOS fingers sit in an isolated p-well inside deep n-well, their
   body on their source. The drive then moves 0.04 to 0.12 mV for 10 mV of
   supply (plate driver block run of the model bench, schematic).

Plate noise from the shared nbias line
--------------------------------------

Symptom
   The first plate driver, whose level shifter took 10 nA from four IREF
   units, put 58 to 61 uV rms over 1 to 100 Hz on PLATE (noise bench,
   schematic), above the 50 uV budget. The nbias diode's flicker noise was
   the largest share.

Cause
   The twin's current was the difference of the nbias sinks under copy and
   the IREF source above the shifter, so a one per cent move of nbias moved
   the twin's current three per cent and PLATE by five times n U_T times it,
   where the gate moves by one.

Fix
   Two copies of the twin mirror the shifter's current, so every current in
   the driver follows nbias as the input stage's does, and the plate sink is
   four times the area of an nbias unit. PLATE then carries 30.2 to 30.7 uV
   over the same band (noise bench, schematic), the supply coefficient fell
   from 0.21 to 0.05 mV per 10 mV at tt, and the four IREF units went.

First spike on a slow press
---------------------------

Symptom
   The project row onset_force asks for the first spike by 1 N on a press of
   5 N/s from a park at 0 N in fine. The channel as built gives its first
   spike at 1.78, 1.96 and 1.58 N at tt, ss_cold and ff_hot on the
   extraction (CI run of commit 987d507), and at 1.50, 1.68 and 1.25 N on
   the schematic (``signoff sim`` of the onset bench before that commit).

Cause
   I_exc starts at the idle ratio r times the leak and grows by the span of
   I_exc, s e-folds over 4.5 N, so the membrane charges only from
   F = 4.5 ln(1 / r) / s on, and a little more force goes by while it does.
   The idle_ratio_fine row holds r at 0.5 or less, and the exc_span row
   holds s at 3 or less, so F stays above 1.04 N before the membrane's own
   charge. A first spike by 1 N needs r near 0.6, or a span above 3.

Attempts
   1. The channel as built, r near 0.42 and s near 2.8: the figures above.
   2. The transconductor 52 um wide, r 0.48 to 0.55 (review run
      ``make review-onset_ratio``, schematic): 1.30, 1.46 and 1.04 N.
   3. r as in attempt 2 and feedback units of 9.2 um, s 3.24 to 3.32, over
      the exc_span row (``make review-onset_span``, schematic): 1.14, 1.28
      and 0.91 N. With r 0.59 to 0.67 in place (``make
      review-onset_ratio_high``, schematic) the first spike comes at 1.01 and
      0.72 N at tt and ff_hot, and at ss_cold the channel fires 26 ms after
      its release at 0.12 N, which the idle rows would not allow.

Fix
   None within the held rows. onset_force stays in signoff/pending as out of
   reach with its best figures, each attempt has its record under
   ``doc/reach``, and the datasheet gives the first spike's force at each
   corner.

make changed the machine's python3
----------------------------------

Symptom
   On a new machine whose ``python3`` lacked scipy, matplotlib and pytest,
   ``make`` on a fresh clone of commit 95263db installed them into
   ``python3``'s own site-packages, and with them eight modules that they
   need: contourpy, cycler, fonttools, iniconfig, kiwisolver, packaging,
   pillow and pluggy (``pip freeze`` of ``python3`` after the run, and the
   modules' install times).

Cause
   The packages target installed every pinned module that an interpreter
   lacked into that interpreter, so the project's needs became the
   machine's.

Fix
   The project's Python runs in ``build/venv``, made by ``python3 -m venv
   --system-site-packages``, and the pinned modules that ``python3`` lacks go
   there. Every recipe finds ``build/venv/bin`` first on PATH. klayout still
   goes into signoff's interpreter, and only where it lacks it. The eleven
   modules were removed from ``python3`` again, which left its ``pip
   freeze`` as the machine's package list gives it.

An idle spike could read as the onset
-------------------------------------

Symptom
   The onset bench's post took the first spike after the release as the
   onset. The press starts 1 ms after the release, so a spike at 0 N in that
   millisecond would have read as an onset at 0 N and met the onset_force
   row. No run showed it; it was found on reading the post.

Cause
   The post looked for the release and the spikes, not for the start of the
   press.

Fix
   A spike after the release and before the force leaves 0 N fails the row
   with its count, and the post's test has that case.

PLATE's impedance written with no run behind it
-----------------------------------------------

Symptom
   The plate driver's comment and the README gave PLATE some 20 MOhm. An AC
   run of the driver with the mirror bank alone at each corner's header
   (schematic) reads 15.9, 15.5 and 16.3 MOhm at 1 Hz at tt, ss_cold and
   ff_hot, with the 2 pF MIM's corner near 5 kHz.

Cause
   The figure was a hand estimate of the PMOS pair's 1/g_m at 5 nA.

Fix
   The model bench's plate run adds an AC point at 1 Hz and prints
   ``plate_impedance_mohm`` at every corner, and the comment and the README
   give that figure.

A fixed plate bias's cost left unsaid
-------------------------------------

Symptom
   The README and the datasheet said only that no bench bias can follow the
   gate's balance point over temperature, which reads as if a fixed bias
   cost the zero's tracking alone. A hand run outside the project's benches
   (extraction of commit 23b8434, the driven plate on a fixed source) read
   0.29 Hz for the top step of wide at ff_hot with the plate at VSS (row at
   least 3 Hz) and 8.1 Hz/N for the fine slope at ss_cold with it at 0.393 V
   (row at least 15 Hz/N).

Cause
   With a fixed bias the drive, the parked gate less the plate, follows the
   parked gate over the corners, and the exponential transfer turns that
   into a rate on its ceiling or a slope too small. Every bench ties the
   plate to PLATE, so no run of the project showed it.

Fix
   The README and the PLATE row of the datasheet's pin table say that the
   rows are met with the driven plate on PLATE and not on a fixed bias, and
   the README names the run. The circuit stays as it is.
