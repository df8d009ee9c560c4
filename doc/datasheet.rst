dattap datasheet
================

dattap reads one capacitive taxel of a robot gripper's tactile skin and
turns the force on it into a spike rate. The channel has no clock in its
signal path and spikes only under force, so an untouched taxel costs its bias
current and nothing more. It is built on SKY130 from nfet_01v8, pfet_01v8 and
cap_mim_m3_1, and it is drawn as one cell of 244.13 x 186.97 um.

Figures below say where they come from:

- E, an extraction of the drawn channel (capacitance only) in the CI run of
  commit ae7c562: the assembled channel for every whole-channel bench, and
  the input stage, level stage, transconductor, mirror bank and plate driver
  for the hold and zero benches, which need no neuron;
- M, the Python model of ``dattap/model.py``, whose parameters come from
  block simulations on the extraction at the same corner, in the model bench
  of that CI run. The transfer curves and the mismatch yield come from
  ``make sweep`` and ``make yield`` of commit 18969d7, before the plate
  driver, and are marked so where they are shown.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors
low).

Operation
---------

The taxel's sensing plate sits on the gate of a common-source PMOS stage,
and its driven plate on PLATE. The plate driver holds PLATE at a copy of the
gate's balance point, made by a twin of the input device, less a drive of
about 0.52 V at every corner, so the taxel sees the drive and neither the
supply nor the process. Feedback capacitors from the stage output ``diff``
back to the gate hold the gate at the balance point where the reset switch
parked it. When force raises the taxel's capacitance, the charge it draws at
the drive comes through the feedback capacitors, so ``diff`` rises by that
charge over the feedback capacitance. A level stage and a transconductor
form a translinear loop whose output current I_exc grows exponentially with
``diff``. A sink from ``nbias`` bounds the level stage's current at about
2.4 times its rest value for the case where ``diff`` falls below its park
point, and a floor of some 6 pA keeps it fast at the top of wide, where its
first device carries least. A DPI leaky integrate-and-fire neuron integrates
I_exc above its leak and fires one SPIKE pulse per membrane charge, followed
by a refractory period of about 0.2 ms.

.. code-block:: text

    PLATE+--[plate_driver]-- nbias
         ||  taxel, C(F)
    TAXEL+--gate--[input_stage]--diff--[level_stage]--vin--[transconductor]--exc--[neuron]--SPIKE
                    ^   ^   Cfb A+B          ^ offset                     leak thr refr ^
               RESET  RANGE                  |                                          |
    IREF --[mirror_bank]-- nbias, offset(RANGE), leak, thr, refr ----------------------+
    clk rst_n range_req refresh --[dattap_seq]-- RESET RANGE ready

RANGE selects the feedback capacitance. Fine uses section A (two MIM units
of 10 x 10 um, about 0.2 pF each) and covers 0 to 5 N, with section B's
bottom plate on ``park``. Wide switches section B (one unit) from ``park``
onto ``diff`` and raises the offset sink, and covers 0 to 20 N. A mirror
bank makes every bias from one 5 nA reference. A leak replica, a copy of the
parked input device, level stage and transconductor, sets the neuron's leak
at twice I_exc at rest, so the idle margin follows the loop over process and
temperature.

The sequencer ``dattap_seq`` runs on the chip's 32.768 kHz clock and drives
RESET and RANGE. It parks the input stage for 164 cycles (5 ms) at power-up,
on a range change and on a refresh request, and raises ready 164 cycles
after each release. A refresh edge sets a flip-flop of its own, so a pulse
of any width is caught, and the request is held until it is served. One that
comes during a park gets its own park once that one ends, unless a range
change is waiting, whose park then serves both.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - TAXEL
     - analog
     - sensing plate of the taxel
   * - PLATE
     - analog output
     - the taxel's driven plate is tied here: a copy of the gate's balance
       point less a drive of 0.52 V, 0.14 V at ss_cold to 0.68 V at ff_hot,
       from some 16 MOhm at 1 Hz (15.8 MOhm at ss_cold, model bench,
       ``signoff sim`` on the extraction of commit e0fa5f5) with 2 pF inside.
       It is as sensitive to coupling as TAXEL, and no digital line may run
       beside it. The rows are met with the taxel's driven plate here, not
       on a fixed bias.
   * - IREF
     - analog
     - 5 nA sunk from this pin into the mirror bank's PMOS diode; it must
       flow before the first release
   * - RESET
     - input
     - high parks the input stage, gate shorted to ``diff`` through the
       T-switch
   * - RANGE
     - input
     - low selects fine, high selects wide; changes only while RESET is high
   * - SPIKE
     - output
     - one full-swing high pulse per spike
   * - clk, rst_n
     - input (sequencer)
     - 32.768 kHz clock, asynchronous active-low reset released on a clock
       edge
   * - range_req, refresh
     - input (sequencer)
     - requested range, through two flip-flops, and a rising edge of any
       width that asks for a park, held until served
   * - ready
     - output (sequencer)
     - high 164 cycles after each release

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current
     -
     - 5
     -
     - nA
   * - Taxel, C = 2 pF + 440 fF tanh(F / 20 N)
     - 2.0
     -
     - 2.44
     - pF
   * - Sequencer clock
     -
     - 32.768
     -
     - kHz

Park rules
----------

The force present during a park becomes the channel's zero. We therefore
require the following of the system:

- The taxel is unloaded during every park: at power-up, on a range change
  and on a refresh.
- Ready says only that the park is over and the biases have settled. It does
  not confirm a valid zero.
- Wide is selected before a grip above 5 N, since a range change parks the
  channel and makes the present force its zero.
- IREF flows before the first release. A park without it leaves the gate at
  a point from which it cannot return. This comes from the design review
  and was not simulated.

RANGE never changes while the input stage integrates. The sequencer raises
RESET two cycles before it changes RANGE, so section B moves no charge onto
the gate.

A park under load makes the load the zero. Once the taxel is unloaded,
``diff`` sits below its park point by the load's shift, the channel reads a
negative force and gives no spike, and the level stage's current stops at its
bound, so the supply stays within the power row. The park-under-load bench
parks at 5 N in fine and at 20 N in wide, unloads within 1 ms of release and
averages the supply over the next 100 ms (E):

.. list-table::
   :header-rows: 1

   * - Corner
     - Fine, 5 N park: power (uW)
     - Fine: diff below park (mV)
     - Wide, 20 N park: power (uW)
     - Wide: diff below park (mV)
     - Spikes in either 100 ms
     - 5 N after a refresh (Hz)
   * - tt
     - 0.337
     - 124
     - 0.338
     - 261
     - 0
     - 348
   * - ss_cold
     - 0.280
     - 112
     - 0.281
     - 235
     - 0
     - 206
   * - ff_hot
     - 0.458
     - 139
     - 0.499
     - 290
     - 0
     - 609

To recover, request a refresh with the taxel unloaded. The last column is the
same bench pressed to 5 N after such a refresh, which reads the channel's
normal rate. The channel fires again under a press only once the force comes
back above the parked load by about the onset force; this follows from the
transfer and was not simulated.

Zero over supply and temperature
--------------------------------

The force present at a release is the channel's zero, and the channel holds
that zero as the supply and the die's temperature move. PLATE follows the
gate's balance point over supply and process, and the drive between them
falls some 0.15 to 0.25 mV/K, which nearly cancels the input device's own
gate charge. Figures from the zero bench (E, CI run of commit ae7c562); each
is a magnitude.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Unit
   * - Zero shift for a 10 mV supply step, 100 ms after release, 0 N, fine
     - 0.014
     - 0.027
     - 0.013
     - 0.1
     - N
   * - Zero shift with temperature, corner's temperature +- 5 K
     - 0.022
     - 0.022
     - 0.011
     - 0.05
     - N/K
   * - Drive, gate less PLATE at the park
     - 0.520
     - 0.527
     - 0.512
     -
     - V

The zero moves the other way from a press as the die warms. A warming of
10 K since the last park moves it by at most 0.22 N, well below the 1.6 to
2.0 N at which a slow press first fires (onset bench below). We therefore
require a refresh, with the taxel unloaded, once the die's temperature has
moved by 10 K or the supply by 0.3 V since the last park, and at least as
often as the application's own error budget allows at 0.022 N/K and
0.027 N per 10 mV.

.. image:: spread.png

The rate at 5 N in the fine range over the supply and temperature grid at tt
process, from the spread bench (E, ``make spread-plot``), spans 331 to 389
Hz, a ratio of 1.17 against the row's 2 (curve_spread, CI run of commit
ae7c562). The model's block runs predict 1.13.

Electrical characteristics
--------------------------

Every row of the specification and of the project, with its limit and its
figure at each corner in the CI run of commit ae7c562. A row judged at one
corner shows its figure under that corner alone, and the sequencer's rows,
which take no process corner, under tt. Source "bench" is the taxel bench,
which drives a fixed gate and has no supply, and Icarus and flow are the
sequencer's bench and the kit's stock OpenROAD flow in the same run. Every
row is met except onset_force, which is unmet at every corner and recorded
as out of reach. Rows without a name are figures that the same benches
print.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Unit
     - Source
   * - Fine sensitivity, mean slope over 0.5 to 5 N
     - fine_slope
     - 75.0
     - 43.5
     - 133
     - >= 15
     - Hz/N
     - E
   * - Rate at 5 N, fine, whole channel with the sequencer
     - function_typical (tt), function
     - 348
     - 205
     - 610
     - >= 67.5
     - Hz
     - E
   * - Least wide step, 2 N steps over 0 to 20 N
     - wide_steps
     - 23.5
     - 15.8
     - 65.3
     - >= 3
     - Hz
     - E
   * - Top wide step, 18 to 20 N over the rate at 18 N, settled windows
     - wide_top_step
     - 12.6
     - 14.7
     - 8.63
     - >= 1
     - %
     - E
   * - Wide window settling, a window's last two fifths against the two before, 10 to 20 N
     - wide_settle
     - 0.011
     - 0.012
     - 0.048
     - <= 1
     - %
     - E
   * - Span of I_exc, 0.5 to 5 N, fine
     - exc_span
     - 2.76
     - 2.78
     - 2.76
     - 2 to 3
     - e-folds
     - E
   * - First spike on a 5 N/s press from a park at 0 N, fine
     - onset_force: unmet, out of reach
     - 1.78
     - 1.96
     - 1.58
     - <= 1
     - N
     - E
   * - Force at which I_exc first passes the neuron's firing threshold, fine
     -
     - 1.37
     - 1.38
     - 1.25
     -
     - N
     - M
   * - Idle spikes, fine, 0 N, 1 s
     - fine_idle
     - 0
     - 0
     - 0
     - <= 1
     - spikes
     - E
   * - Idle spikes, wide, 0 N, 1 s
     - wide_idle
     - 0
     - 0
     - 0
     - <= 1
     - spikes
     - E
   * - Quiet spikes, fine, 0 N, 2 s
     - quiet_fine (stretch)
     -
     -
     - 0
     - 0
     - spikes
     - E
   * - Quiet spikes, wide, 0 N, 2 s
     - quiet_wide (stretch)
     -
     -
     - 0
     - 0
     - spikes
     - E
   * - Idle ratio, fine, I_exc at 0 N over the firing threshold
     - idle_ratio_fine
     - 0.400
     - 0.384
     - 0.453
     - <= 0.5
     -
     - M
   * - Idle ratio, wide, I_exc at 0 N over the firing threshold
     - idle_ratio_wide
     - 0.595
     - 0.585
     - 0.661
     - <= 0.9
     -
     - M
   * - Input-node drift 100 ms after release, worst of 0, 5 and 20 N
     - holding
     -
     -
     - 0.054
     - <= 1
     - N
     - E
   * - Input-node drift 100 ms after release, 5 N, fine
     - leak_5n_fine
     -
     -
     - 0.011
     - <= 0.04
     - N
     - E
   * - Input-node drift 100 ms after release, 20 N, wide
     - leak_20n_wide
     -
     -
     - 0.054
     - <= 0.09
     - N
     - E
   * - Force lost in a 2 s grip of 3 N, fine
     - hold_2s
     - 0.0011
     - 4.5e-6
     - 0.125
     - <= 0.2
     - N
     - E
   * - Gate below park under force, 20 N, wide
     -
     - 1.50
     - 1.37
     - 1.58
     -
     - mV
     - E
   * - Zero shift for a 10 mV supply step, 0 N, fine
     - zero_supply
     - 0.014
     - 0.027
     - 0.013
     - <= 0.1
     - N
     - E
   * - Zero shift with temperature
     - zero_temperature
     - 0.022
     - 0.022
     - 0.011
     - <= 0.05
     - N/K
     - E
   * - Rate at 5 N, fine, greatest over least over 1.62 to 1.98 V and 0 to 70 C, tt process
     - curve_spread
     - 1.17
     -
     -
     - <= 2
     -
     - E
   * - Wake settling, input node and biases, fine, 5 N
     - wake_settle
     - 1.06
     - 1.06
     - 1.08
     - <= 5
     - ms
     - E
   * - Second interval error against steady, fine, 5 N
     - wake_isi
     - 0.0059
     - 0.0023
     - 0.94
     - <= 10
     - %
     - E
   * - End of second interval after release
     - wake_isi_time
     - 9.06
     - 15.0
     - 5.37
     - <= 60
     - ms
     - E
   * - Supply power, fine, 5 N, supply and reference
     - power
     - 0.236
     -
     -
     - <= 0.6
     - uW
     - E
   * - Supply power, wide, 20 N
     -
     - 0.267
     - 0.212
     - 0.439
     -
     - uW
     - E
   * - Supply power after a loaded park, 0 N, worse of a 5 N fine and a 20 N wide park
     - park_loaded_power
     - 0.338
     - 0.281
     - 0.499
     - <= 0.6
     - uW
     - E
   * - Fine slope sigma/mean, 20 mismatch seeds
     - matching
     - 0.039
     -
     -
     - <= 0.08
     -
     - E
   * - Drive sigma, gate less PLATE at the park, 20 mismatch seeds
     - drive_sigma
     - 3.8
     -
     -
     - <= 4
     - mV
     - E
   * - Loop phase margin, both ranges
     - stability
     - 83.6
     - 82.0
     - 85.3
     - >= 60
     - deg
     - E
   * - Input force noise, 1 to 100 Hz, estimate from .noise
     - force_noise (stretch)
     - 0.0050
     - 0.0049
     - 0.0050
     - <= 0.05
     - N rms
     - E
   * - Bias line kick, peak to peak at 5 N
     - bias_kick
     - 3.30
     - 2.64
     - 4.06
     - <= 5
     - mV
     - E
   * - Park error, fine, diff from its DC park point at release
     - park_return_fine
     - 0.00033
     - 0.00031
     - 0.00033
     - <= 0.1
     - N
     - E
   * - Park error, wide, after a range change under park
     - park_return_wide
     - 0.00074
     - 0.00074
     - 0.00073
     - <= 0.1
     - N
     - E
   * - Neuron step error, 20 us against 1 us step
     - step_error
     - 0.160
     - 0.122
     - 0.136
     - <= 1
     - %
     - E
   * - Model against channel, rate at 5 N, fine
     - model_agreement
     - 0.60
     - 1.46
     - 0.057
     - <= 10
     - %
     - M, E
   * - Model against channel, rate at 20 N, wide
     - model_agreement_wide
     - 2.87
     - 2.85
     - 1.15
     - <= 10
     - %
     - M, E
   * - Taxel model charge error, 1 ns against 100 us step
     - taxel_charge
     - 0.057
     -
     -
     - <= 0.1
     - %
     - bench
   * - SPIKE to the gate net, extracted capacitance
     - spike_coupling
     - 0
     -
     -
     - <= 0.02
     - fF
     - E
   * - Inverted spike to the gate net
     - spike_b_coupling
     - 0
     -
     -
     - <= 0.02
     - fF
     - E
   * - SPIKE to PLATE
     - spike_plate_coupling
     - 0
     -
     -
     - <= 0.02
     - fF
     - E
   * - Inverted spike to PLATE
     - spike_b_plate_coupling
     - 0
     -
     -
     - <= 0.02
     - fF
     - E
   * - Sequencer bench and reset test, failures
     - logic_bench
     - 0
     -
     -
     - 0
     -
     - Icarus
   * - Sequencer setup slack, worst of the slow and fast Liberty corners
     - setup_slack
     - 24,515.58
     -
     -
     - >= 0
     - ns
     - flow
   * - Sequencer hold slack, worst of the slow and fast Liberty corners
     - hold_slack
     - 0.1
     -
     -
     - >= 0
     - ns
     - flow
   * - Sequencer routing and DRC violations
     - route_violations
     - 0
     -
     -
     - 0
     -
     - flow

The supply power at 20 N in wide is the mean over the whole interspike
intervals of the wide bench's 20 N window. The drift rows are read as
charge at ``diff`` over the charge of one more newton at the same force, on
the hold bench, which runs without the neuron. The gate's offset from
``park`` under force is ``diff``'s rise over the input stage's gain, and it
biases the switch's junction on the gate, which carries 0.667 of the
0.681 fA lost in the 2 s grip at ff_hot.

The first spike on a slow press comes at 1.58 to 1.96 N, against the
project's 1 N. I_exc starts at the idle ratio r times the leak and grows by
the span s over 4.5 N, so the membrane charges only from 4.5 ln(1 / r) / s
newtons on, 1.04 N at the idle_ratio_fine and exc_span rows' limits of 0.5
and 3 e-folds, and some tenths of a newton more go by while it charges. The
model's row is that first crossing of the firing threshold, from the block
runs of the model bench, and the press fires later by the membrane's charge.
The fine bench's 0.5 N point holds no spike at any corner, which agrees. The
row cannot be met while those two rows hold. Its three attempts are
recorded under ``doc/reach`` and summed up in the failure notes, under
"First spike on a slow press".

Transfer curves
---------------

.. image:: transfer.png

This plot and the table below show the channel before the plate driver,
with the taxel's driven plate at VSS and feedback units of 11.35 um, and
they have not been rerun on this channel (``make sweep`` on the working
tree of commit 18969d7, whose uncommitted changes touched comments and
documents only). The lines are the model at each corner in 0.1 N steps, and
the circles the extracted channel's rates from the fine and wide benches at
the same corner, each reached from its own park at 0 N. In the plotted
channel the top of wide at ff_hot rode on the refractory period. This
channel gives 348, 206 and 609 Hz at 5 N in fine at tt, ss_cold and ff_hot
(fine bench), and its step from 18 to 20 N adds 8.6 % at ff_hot
(wide_top_step).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fine at 5 N, model against extracted
     - Wide, 2 to 20 N, worst model against extracted
   * - tt
     - -1.5 %
     - +4.8 % at 2 N
   * - ss_cold
     - +1.5 %
     - +2.2 % at 18 N
   * - ff_hot
     - +2.4 %
     - +5.1 % at 2 N

At 0.5 N and at 0 N the model gives no spike and the benches' windows hold
none either. The benches print (n + 1) / window there, 10.0 Hz at 0.5 N and
9.9 Hz (tt, ff_hot) or 2.0 Hz (ss_cold) at 0 N, which can only overstate the
rate. The model holds ``exc`` at 0.5 V in the level stage's sweep, where the
neuron alone holds it between 0.5 and 1.3 V, and leaves the transconductor's
output resistance out. In the sweep its largest errors sat at 2 N, just
above the leak, where the rate is most sensitive to the fitted leak.

Wake-up
-------

.. image:: wake.png

The wake bench ramps the supply with RESET high, releases RESET at 0 N and
presses to 5 N over 1 ms in the fine range. On this channel the input node,
the biases and PLATE settle within 1.06 ms at tt, and the second interspike
interval is within 0.006 % of the steady one (E). The plot was drawn by
``make plots``, which runs this bench on the extraction at tt, on the
working tree of commit 18969d7. It shows the channel before the plate
driver and has not been rerun.

Mismatch
--------

.. image:: mismatch.png

The plot and the table come from ``make yield`` (2,000 samples a corner,
seed 1) on the working tree of commit 18969d7, whose uncommitted changes
touched comments and documents only. They show the channel before the plate
driver and have not been rerun on this channel. The model draws a threshold
error for every device in the current ratio from the kit's Pelgrom
coefficients and the device's area, and a capacitance error for each
feedback unit, and carries each through the translinear loop, the offset
sinks and the leak replica.

.. list-table::
   :header-rows: 1

   * - Corner
     - fine_slope yield
     - fine_idle yield
     - wide_idle yield
     - wide_steps yield
     - Slope sigma/mean (M)
     - Least slope (Hz/N)
     - Least wide step (Hz)
     - Idle ratio fine / wide, 99.9 %
   * - tt
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - 0.032
     - 161
     - 50.1
     - 0.46 / 0.68
   * - ss_cold
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - 0.048
     - 39.4
     - 9.22
     - 0.47 / 0.71
   * - ff_hot
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - 0.015
     - 474
     - 4.31
     - 0.51 / 0.75

In that record the transistors' sigma/mean of the fine slope over the
matching row's 20 seeds at tt was 0.042, and the model read it lower
(0.032) because it leaves out the neuron's own devices, the bias diodes of
``thr`` and ``refr``, and the 0.5 N point, which the bench takes as
(n + 1) / window. At the 99.9th percentile the fine idle ratio exceeded its
0.5 budget at ff_hot (0.51), while no sample gave more than one spike at
0 N, and the least wide step at ff_hot stayed above 3 Hz in every sample
(4.31 Hz). The gate leakage that the park twins' mismatch sets at 0 N, from
the off T-switch's conductance into the gate, moved the 0 N hold figure by
0.015 N at the 99.9th percentile at ff_hot (M), against 0.040 N in the
``make yield`` of commit 2050edf, with the wider switch device.

On this channel the matching row reads 0.039 over a new draw of the 20
seeds, and the model bench's own estimate of the same sigma/mean is 0.038,
0.047 and 0.029 at tt, ss_cold and ff_hot (M). The drive's mismatch,
3.8 mV over the same seeds, enters the slope as 3 sigma(V_drive) / V_drive,
2.2 %.

Model
-----

The model reads like the channel's equations. The taxel's charge at the
drive, the parked gate less PLATE, moves ``diff`` by that charge over the
effective feedback capacitance of the range. I_exc is exponential in
``diff`` with the local e-fold voltage of the level stage's sweep. The
neuron fires at

.. code-block:: text

    f = 1 / (T_r + Q (I_exc / 1 nA)^b / (I_exc - I_L)),   I_exc > I_L

where I_L is its firing threshold, Q the membrane charge per spike at 1 nA
and T_r the refractory period. Every parameter comes from simulating each
block alone at the corner: the mirror bank for the biases and the slope
factors, the input stage with its taxel and the plate driver for the drive
and the feedback capacitance, the plate driver beside the parked input
stage over supply and temperature for the drive's coefficients, the level
stage and transconductor swept over ``diff``, and the neuron at up to
fifteen input currents. The model bench then runs the whole channel at 5 N
in the fine range and at 20 N in the wide range, and prints the differences
as ``rate_error_pct`` and ``wide_error_pct``. The 20 N run's rate is taken
over the last two fifths of its 40 ms window, which the wide bench's
settling figure shows settled. Figures from the model bench of the CI run of
commit ae7c562.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model at 5 N (Hz)
     - Channel at 5 N (Hz)
     - rate_error_pct
     - Drive (V)
     - C_fb fine / wide (fF)
     - I_L (pA)
     - Q at 1 nA (pC)
     - b
     - T_r (ms)
   * - tt
     - 349.8
     - 347.7
     - 0.60
     - 0.520
     - 454 / 671
     - 42.0
     - 1.11
     - 0.23
     - 0.21
   * - ss_cold
     - 208.6
     - 205.6
     - 1.46
     - 0.527
     - 510 / 756
     - 29.6
     - 1.31
     - 0.16
     - 0.22
   * - ff_hot
     - 609.9
     - 609.6
     - 0.057
     - 0.512
     - 400 / 591
     - 55.8
     - 0.83
     - 0.30
     - 0.23

The effective feedback capacitance is the taxel's charge over the shift of
``diff`` at the top of each range, so it holds the loop's finite gain and the
wiring on ``diff`` as well as the MIM units. The refractory period and b
trade against each other, so the fit scans I_L over 13 points between its
bounds, fits the other three at each and keeps the best. It holds every
neuron run within 4.9, 2.0 and 4.5 % at tt, ss_cold and ff_hot. I_L lies
between the highest current that gives at most one spike in 0.8 s and the
lowest that gives more.

Force noise is an estimate from ``.noise`` of the channel with the reset
switch off, referred to force over 1 to 100 Hz. ngspice's devices are silent
in transient, so no transient figure includes it. The same bench puts
30.7, 30.3 and 30.3 uV rms on PLATE over that band at tt, ss_cold and
ff_hot.

Sequencer
---------

The sequencer is synthesised and routed by the kit's stock OpenROAD flow
(sky130hd) at 32.768 kHz, timed at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners with a 5 % derate (``make flow``). Its
slacks and violations are rows of the table above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, without and with fill
     - 138 and 455
   * - Die
     - 3,813 um2

Figures from the flow bench of the CI run of commit ae7c562. The inputs are
asynchronous and pass two flip-flops, so their delays only bound the path into
the first stage. Refresh also clocks its own capture flip-flop, and the
constraints give it a clock of its own, unrelated to clk, whose 100 ns high
time is the shortest pulse to be caught. The self-checking Icarus bench and
its reset test read 0 failures in the same run.

Layout
------

.. image:: dattap_layout.png

The channel is 244.13 x 186.97 um (45,645 um2). A and B form one row A B A
of equal MIM units inside a ring of dummies, so both sections share a
centroid. Mp_diff and its park twin are interdigitated with dummies, their
sinks' cascodes sit in a row under the sinks, and every matched group of the
mirror bank is one interdigitated or common-centroid row. The gate-side
switch device is a single 0.42 um finger with the least contacted drain on
the gate net, and its ``reset_b`` track runs on its far side, which leaves
0.040 fF from ``reset_b`` to the gate net in the extraction.

The plate driver, 60.66 x 37.39 um, is placed right of the transconductor
under the ``exc`` wire to the neuron. Its NMOS shifter lies in an isolated
p-well inside deep n-well, with its body on the twin's node ``copy``, and
its 2 pF MIM lies over its ``nbias`` sinks. PLATE is the driver's own met4
pin on the channel's bottom edge, with no wire. RESET and RANGE reach the
input stage on the side away from the gate, and the neuron sits in the far
corner, so no digital line runs beside or over the gate net or PLATE. The
extraction holds no capacitance from SPIKE or its inverse to the gate net or
to PLATE. A review copy that draws a 50 um spur of SPIKE 0.14 um beside the
gate net reads 5.63 fF on the same coupling bench
(``make review-spike_beside_gate``, commit 34a0ee6), so the zero is an
absence of coupling and not a blind bench.
