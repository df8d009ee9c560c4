dattap datasheet
================

dattap reads one capacitive taxel of a robot gripper's tactile skin and
turns the force on it into a spike rate. The channel has no clock in its
signal path and spikes only under force, so an untouched taxel costs its bias
current and nothing more. It is built on SKY130 from nfet_01v8, pfet_01v8 and
cap_mim_m3_1, and it is drawn as one cell of 237.57 x 186.97 um.

Figures below say where they come from:

- E, an extraction of the drawn channel (capacitance only) in the CI run of
  commit 18969d7: the assembled channel for every whole-channel bench, and
  the input stage, level stage, transconductor and mirror bank for the hold
  bench, which needs no neuron;
- M, the Python model of ``dattap/model.py``, whose parameters come from
  block simulations on the extraction at the same corner, either in the
  model bench of that CI run or in ``make sweep`` and ``make yield`` of the
  same commit.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors
low).

Operation
---------

The taxel's sensing plate sits on the gate of a common-source PMOS stage,
and its driven plate is at VSS. Feedback capacitors from the stage output
``diff`` back to the gate hold the gate at the balance point where the reset
switch parked it. When force raises the taxel's capacitance, the charge it
draws at the parked gate voltage comes through the feedback capacitors, so
``diff`` rises by that charge over the feedback capacitance. A level stage and
a transconductor form a translinear loop whose output current I_exc grows
exponentially with ``diff``. A sink from ``nbias`` bounds the level stage's
current at about 2.4 times its rest value for the case where ``diff`` falls
below its park point, and a floor of some 6 pA keeps it fast at the top of
wide, where its first device would carry under a picoampere. A DPI leaky
integrate-and-fire neuron integrates I_exc above its leak and fires one SPIKE
pulse per membrane charge, followed by a refractory period of about 0.2 ms.

.. code-block:: text

    driven plate (VSS)
         ||  taxel, C(F)
    TAXEL+--gate--[input_stage]--diff--[level_stage]--vin--[transconductor]--exc--[neuron]--SPIKE
                    ^   ^   Cfb A+B          ^ offset                     leak thr refr ^
               RESET  RANGE                  |                                          |
    IREF --[mirror_bank]-- nbias, offset(RANGE), leak, thr, refr ----------------------+
    clk rst_n range_req refresh --[dattap_seq]-- RESET RANGE ready

RANGE selects the feedback capacitance. Fine uses section A (two MIM units
of about 0.26 pF) and covers 0 to 5 N. Wide switches section B (one unit)
from VSS onto ``diff`` and raises the offset sink, and covers 0 to 20 N. A
mirror bank makes every bias from one 5 nA reference. A leak replica, a copy
of the parked input device, level stage and transconductor, sets the
neuron's leak at twice I_exc at rest, so the idle margin follows the loop
over process and temperature.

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
     - sensing plate of the taxel; its driven plate at VSS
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
     - 0.307
     - 171
     - 0.308
     - 359
     - 0
     - 815
   * - ss_cold
     - 0.255
     - 111
     - 0.255
     - 234
     - 0
     - 204
   * - ff_hot
     - 0.423
     - 252
     - 0.464
     - 449
     - 0
     - 2184

To recover, request a refresh with the taxel unloaded. The last column is the
same bench pressed to 5 N after such a refresh, which reads the channel's
normal rate. The channel fires again under a press only once the force comes
back above the parked load by about the onset force; this follows from the
transfer and was not simulated.

Electrical characteristics
--------------------------

Min and max are the least and greatest over the three corners, and typ is
tt. A row judged at ff_hot alone shows its figure under max. Figures marked E
come from the CI run of commit 18969d7, and M from the model bench in the same
run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Fine sensitivity
     - mean slope, 0.5 to 5 N
     - 43.2
     - 179
     - 483
     - Hz/N
     - E
   * - Onset force, fine
     - least force that fires, I_exc at the neuron's threshold
     - 0.683
     - 1.00
     - 1.33
     - N
     - M
   * - Rate at 5 N, fine
     - whole channel with the sequencer
     - 204
     - 814
     - 2181
     - Hz
     - E
   * - Least wide step
     - 2 N steps, 0 to 20 N
     - 4.80
     - 55.9
     - 55.9
     - Hz
     - E
   * - Wide window settling
     - rate over a window's last two fifths against the two before, 10 to 20 N
     - 0.0087
     - 0.140
     - 0.513
     - %
     - E
   * - Idle spikes, fine
     - 0 N, 1 s
     - 0
     - 0
     - 0
     - spikes
     - E
   * - Idle spikes, wide
     - 0 N, 1 s
     - 0
     - 0
     - 0
     - spikes
     - E
   * - Quiet spikes, fine
     - 0 N, 2 s, ff_hot
     - 
     - 
     - 0
     - spikes
     - E
   * - Quiet spikes, wide
     - 0 N, 2 s, ff_hot
     - 
     - 
     - 0
     - spikes
     - E
   * - Input-node drift
     - 100 ms after release, worst of 0, 5 and 20 N, ff_hot
     - 
     - 
     - 0.044
     - N
     - E
   * - Input-node drift, 5 N fine
     - 100 ms after release, ff_hot
     - 
     - 
     - 0.0089
     - N
     - E
   * - Input-node drift, 20 N wide
     - 100 ms after release, ff_hot
     - 
     - 
     - 0.044
     - N
     - E
   * - Force lost in a 2 s grip
     - 3 N held in fine
     - 4.5e-6
     - 0.00095
     - 0.103
     - N
     - E
   * - Gate below park under force
     - 20 N in wide
     - 1.36
     - 2.08
     - 3.08
     - mV
     - E
   * - Wake settling
     - input node and biases, fine, 5 N
     - 1.04
     - 1.07
     - 1.28
     - ms
     - E
   * - Second interval error
     - fine, 5 N, against steady
     - 0.0022
     - 0.0088
     - 0.380
     - %
     - E
   * - End of second interval
     - after release
     - 1.95
     - 4.17
     - 15.1
     - ms
     - E
   * - Supply power
     - fine, 5 N, tt
     - 
     - 0.209
     - 
     - uW
     - E
   * - Supply power
     - wide, 20 N
     - 0.186
     - 0.302
     - 0.529
     - uW
     - E
   * - Supply power after a loaded park
     - 0 N, worse of a 5 N fine and a 20 N wide park
     - 0.255
     - 0.308
     - 0.464
     - uW
     - E
   * - Fine slope sigma/mean
     - 20 mismatch seeds, tt
     - 
     - 0.042
     - 
     - 
     - E
   * - Loop phase margin
     - both ranges
     - 78.8
     - 80.0
     - 81.2
     - deg
     - E
   * - Input force noise
     - 1 to 100 Hz, estimate from .noise
     - 0.0017
     - 0.0023
     - 0.0032
     - N rms
     - E
   * - Bias line kick
     - peak to peak at 5 N
     - 2.64
     - 3.41
     - 4.28
     - mV
     - E
   * - Park error, fine
     - diff from its DC park point at release
     - 0.00021
     - 0.00028
     - 0.00038
     - N
     - E
   * - Park error, wide
     - after a range change under park
     - 0.00043
     - 0.00060
     - 0.00084
     - N
     - E
   * - Neuron step error
     - 20 us against 1 us step
     - 0.12
     - 0.16
     - 0.16
     - %
     - E
   * - Model against channel
     - rate at 5 N, fine
     - 1.47
     - 1.49
     - 2.34
     - %
     - M, E
   * - Model against channel
     - rate at 20 N, wide
     - 0.024
     - 0.57
     - 1.93
     - %
     - M, E
   * - Taxel model charge error
     - 1 ns against 100 us step
     - 
     - 0.057
     - 
     - %
     - bench
   * - SPIKE to gate
     - extracted capacitance
     - 
     - 0
     - 
     - fF
     - E
   * - Idle ratio, fine
     - I_exc at 0 N over firing threshold
     - 0.397
     - 0.397
     - 0.453
     - 
     - M
   * - Idle ratio, wide
     - I_exc at 0 N over firing threshold
     - 0.589
     - 0.589
     - 0.660
     - 
     - M

The supply power at 20 N in wide is the mean over the whole interspike
intervals of the wide bench's 20 N window; the level stage's floor caps
I_exc there, and at ff_hot it reads 0.529 uW. The drift rows are read as
charge at ``diff`` over the charge of one more newton at the same force, on
the hold bench, which runs without the neuron; the whole channel reads the
same within 0.3 % from means of ``diff`` over 1 ms. The gate's offset from
``park`` under force is ``diff``'s rise over the input stage's gain, and it
biases the switch's junction on the gate, which carries 1.29 of the 1.31 fA
lost in the 2 s grip at ff_hot. The onset force is the model's force at which I_exc first
passes the neuron's firing threshold, both from the block runs of the model
bench; the fine bench's 0.5 N point holds no spike at any corner, which
agrees.

Transfer curves
---------------

.. image:: transfer.png

The lines are the model at each corner in 0.1 N steps, and the circles the
extracted channel's rates from the fine and wide benches at the same corner
(``make sweep`` on the working tree of commit 18969d7, whose uncommitted
changes touched comments and documents only). Each transistor point is
reached from its own park at 0 N. At 0.5 N the neuron stays below its leak
at every corner, so the fine slope is set by the 5 N rate. At the top of
the wide range at ff_hot the rate rides on the refractory period, and the
level stage's floor caps I_exc near 90 nA, so the steps from 14 N up are a
few hertz.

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
output resistance out. Its largest errors sit at 2 N, just above the leak,
where the rate is most sensitive to the fitted leak.

Wake-up
-------

.. image:: wake.png

The wake bench ramps the supply with RESET high, releases RESET at 0 N and
presses to 5 N over 1 ms in the fine range. The input node and biases settle
within 1.07 ms at tt, and the second interspike interval is within 0.009 %
of the steady one (E, CI run of commit 18969d7). The plot was drawn by
``make plots``, which runs this bench on the extraction at tt, on the working
tree of the same commit.

Mismatch
--------

.. image:: mismatch.png

The model draws a threshold error for every device in the current ratio from
the kit's Pelgrom coefficients and the device's area, and a capacitance
error for each feedback unit, and carries each through the translinear loop,
the offset sinks and the leak replica (``make yield``, 2,000 samples a corner,
seed 1, on the working tree of commit 18969d7, whose uncommitted changes
touched comments and documents only).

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

The transistors' sigma/mean of the fine slope over the matching row's 20
seeds at tt is 0.042 (E, the same ``make yield``, and the CI run of commit
18969d7 on the same draw of the 20 seeds, which changes whenever the device
list does). The model reads it lower (0.032) because it leaves out the
neuron's own devices, the bias diodes of ``thr`` and ``refr``, and the 0.5 N
point, which the bench takes as (n + 1) / window. At the 99.9th percentile
the fine idle ratio exceeds its 0.5 budget at ff_hot (0.51), while no sample
gives more than one spike at 0 N. The least wide step at ff_hot stays above
3 Hz in every sample (4.31 Hz), at the top of the range, where the level
stage's floor caps I_exc.

The gate leakage that the park twins' mismatch sets at 0 N comes from the
off T-switch's conductance into the gate, from the input stage's block run.
It moves the 0 N hold figure by 0.015 N at the 99.9th percentile at ff_hot
(M), against 0.040 N in the ``make yield`` of commit 2050edf, with the
wider switch device.

Model
-----

The model reads like the channel's equations. The taxel's charge at the
parked gate voltage moves ``diff`` by that charge over the effective feedback
capacitance of the range. I_exc is exponential in ``diff`` with the local
e-fold voltage of the level stage's sweep. The neuron fires at

.. code-block:: text

    f = 1 / (T_r + Q (I_exc / 1 nA)^b / (I_exc - I_L)),   I_exc > I_L

where I_L is its firing threshold, Q the membrane charge per spike at 1 nA
and T_r the refractory period. Every parameter comes from simulating each
block alone at the corner: the mirror bank for the biases and the slope
factors, the input stage with its taxel for the drive and the feedback
capacitance, the level stage and transconductor swept over ``diff``, and the
neuron at up to fifteen input currents. The model bench then runs the whole
channel at 5 N in the fine range and at 20 N in the wide range, and prints
the differences as ``rate_error_pct`` and ``wide_error_pct``. The 20 N run's
rate is taken over the last two fifths of its 40 ms window, which the wide
bench's settling figure shows settled.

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
     - 802.5
     - 814.6
     - 1.49
     - 0.913
     - 577 / 855
     - 42.5
     - 1.09
     - 0.24
     - 0.21
   * - ss_cold
     - 207.3
     - 204.3
     - 1.47
     - 0.668
     - 648 / 961
     - 28.5
     - 1.25
     - 0.13
     - 0.26
   * - ff_hot
     - 2236
     - 2185
     - 2.34
     - 1.189
     - 509 / 755
     - 56.1
     - 0.84
     - 0.31
     - 0.22

The effective feedback capacitance is the taxel's charge over the shift of
``diff`` at the top of each range, so it holds the loop's finite gain and the
wiring on ``diff`` as well as the MIM units. The refractory period and b
trade against each other, so the fit scans I_L over 13 points between its
bounds, fits the other three at each and keeps the best. It holds every
neuron run within 8.6, 0.26 and 4.4 % at tt, ss_cold and ff_hot; the 8.6 %
at tt is the run at 51 pA, just above the leak, which fires at 16 Hz. I_L
lies between the
highest current that gives at most one spike in 0.8 s and the lowest that
gives more.

Force noise is an estimate from ``.noise`` of the channel with the reset
switch off, referred to force over 1 to 100 Hz. ngspice's devices are silent
in transient, so no transient figure includes it.

Sequencer
---------

The sequencer is synthesised and routed by the kit's stock OpenROAD flow
(sky130hd) at 32.768 kHz, timed at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners with a 5 % derate (``make flow``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast
     - 24,515.58 ns
   * - Worst hold slack, slow and fast
     - 0.1 ns
   * - Routing and DRC violations
     - 0
   * - Cells, without and with fill
     - 138 and 455
   * - Die
     - 3,813 um2

Figures from the flow bench of the CI run of commit 18969d7. The inputs are
asynchronous and pass two flip-flops, so their delays only bound the path into
the first stage. Refresh also clocks its own capture flip-flop, and the
constraints give it a clock of its own, unrelated to clk, whose 100 ns high
time is the shortest pulse to be caught. The self-checking Icarus bench and its reset test read 0
failures in the same run.

Layout
------

.. image:: dattap_layout.png

The channel is 237.57 x 186.97 um (44,418 um2). A and B form one row A B A of
equal MIM units inside a ring of dummies, so both sections share a centroid.
Mp_diff and its park twin are interdigitated with dummies, their sinks'
cascodes sit in a row under the sinks, and every matched group of the mirror
bank is one interdigitated or common-centroid row. The gate-side switch
device is a single 0.42 um finger with the least contacted drain on the gate
net, and its ``reset_b`` track runs on its far side, which leaves 0.040 fF
from ``reset_b`` to the gate net in the extraction. RESET
and RANGE reach the input stage on the side away from the gate, and the
neuron sits in the far corner, so no digital line runs beside or over the
gate net. The extraction holds no capacitance from SPIKE or its inverse to
the gate net. A review copy that draws a 50 um spur of SPIKE 0.14 um beside
the gate net reads 5.63 fF on the same coupling bench
(``make review-spike_beside_gate``, commit 34a0ee6), so the zero is an
absence of coupling and not a blind bench.
