dattap datasheet
================

dattap reads one capacitive taxel of a robot gripper's tactile skin and
turns the force on it into a spike rate. The channel has no clock in its
signal path and spikes only under force, so an untouched taxel costs its bias
current and nothing more. It is built on SKY130 from nfet_01v8, pfet_01v8 and
cap_mim_m3_1, and it is drawn as one cell of 238.17 x 175.57 um.

Figures below say where they come from:

- E, the extraction of the drawn and assembled channel (capacitance only),
  in the CI run of commit 1534118;
- M, the Python model of ``dattap/model.py``, whose parameters come from
  block simulations on the extraction at the same corner, either in the
  model bench of that CI run or in ``make sweep`` and ``make yield`` of
  commit 2050edf, whose level stage had no current bound yet.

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
exponentially with ``diff``, and a sink from ``nbias`` bounds the level
stage's current at about 2.4 times its rest value for the case where ``diff``
falls below its park point. A DPI leaky integrate-and-fire neuron integrates
I_exc above its leak and fires one SPIKE pulse per membrane charge, followed
by a refractory period of about 0.2 ms.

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
     - 0.314
     - 165
     - 0.314
     - 350
     - 0
     - 694
   * - ss_cold
     - 0.262
     - 107
     - 0.262
     - 227
     - 0
     - 182
   * - ff_hot
     - 0.429
     - 242
     - 0.470
     - 438
     - 0
     - 1996

To recover, request a refresh with the taxel unloaded. The last column is the
same bench pressed to 5 N after such a refresh, which reads the channel's
normal rate. The channel fires again under a press only once the force comes
back above the parked load by about the onset force; this follows from the
transfer and was not simulated.

Electrical characteristics
--------------------------

Min and max are the least and greatest over the three corners, and typ is
tt. A row judged at ff_hot alone shows its figure under max. Figures marked E
come from the CI run of commit 1534118, and M from the model bench in the same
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
     - 39.0
     - 153
     - 442
     - Hz/N
     - E
   * - Onset force, fine
     - least force that fires, I_exc at the neuron's threshold
     - 0.737
     - 1.01
     - 1.48
     - N
     - M
   * - Rate at 5 N, fine
     - whole channel with the sequencer
     - 182
     - 693.0
     - 1993
     - Hz
     - E
   * - Least wide step
     - 2 N steps, 0 to 20 N
     - 6.41
     - 62.6
     - 62.6
     - Hz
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
     - 0.224
     - N
     - E
   * - Wake settling
     - input node and biases, fine, 5 N
     - 1.06
     - 1.10
     - 1.41
     - ms
     - E
   * - Second interval error
     - fine, 5 N, against steady
     - 0.0036
     - 0.026
     - 2.97
     - %
     - E
   * - End of second interval
     - after release
     - 2.08
     - 4.78
     - 16.8
     - ms
     - E
   * - Supply power
     - fine, 5 N, tt
     - 
     - 0.216
     - 
     - uW
     - E
   * - Supply power
     - wide, 20 N
     - 0.192
     - 0.310
     - 0.601
     - uW
     - E
   * - Supply power after a loaded park
     - 0 N, worse of a 5 N fine and a 20 N wide park
     - 0.262
     - 0.314
     - 0.470
     - uW
     - E
   * - Fine slope sigma/mean
     - 20 mismatch seeds, tt
     - 
     - 0.040
     - 
     - 
     - E
   * - Loop phase margin
     - both ranges
     - 80.6
     - 82.0
     - 83.4
     - deg
     - E
   * - Input force noise
     - 1 to 100 Hz, estimate from .noise
     - 0.0018
     - 0.0024
     - 0.0032
     - N rms
     - E
   * - Bias line kick
     - peak to peak at 5 N
     - 2.63
     - 3.39
     - 4.26
     - mV
     - E
   * - Park error, fine
     - diff from its DC park point at release
     - 0.00022
     - 0.0003
     - 0.0004
     - N
     - E
   * - Park error, wide
     - after a range change under park
     - 0.00045
     - 0.00062
     - 0.00087
     - N
     - E
   * - Neuron step error
     - 20 us against 1 us step
     - 0.14
     - 0.26
     - 0.26
     - %
     - E
   * - Model against channel
     - rate at 5 N, fine
     - 0.164
     - 0.164
     - 1.86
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
     - 0.400
     - 0.436
     - 0.465
     - 
     - M
   * - Idle ratio, wide
     - I_exc at 0 N over firing threshold
     - 0.601
     - 0.642
     - 0.676
     - 
     - M

The supply power at 20 N in wide is the mean over the whole interspike
intervals of the wide bench's 20 N window. At ff_hot it reads 0.601 uW, just
above the 0.6 uW that the specification sets for 5 N in fine at tt, which it
does not cover. The onset force is the model's force at which I_exc first
passes the neuron's firing threshold, both from the block runs of the model
bench; the fine bench's 0.5 N point holds no spike at any corner, which
agrees.

Transfer curves
---------------

.. image:: transfer.png

The lines are the model at each corner in 0.1 N steps, and the circles the
extracted channel's rates from the fine and wide benches at the same corner
(``make sweep`` of commit 2050edf, before the level stage's bound sink). Each transistor point is reached from its own park at 0 N.
At 0.5 N the neuron stays below its leak at every corner, so the fine slope
is set by the 5 N rate. At the top of the wide range at ff_hot the model
reads high. There ``diff`` comes within 0.3 V of VDD, and by the translinear
loop the level stage's first device carries well under a picoampere, so
``vin`` can follow only slowly. The model takes the level stage at DC and
holds I_exc at 1 uA beyond the point where the sweep passes it. The slow
``vin`` is our reading of the loop and was not simulated on its own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fine at 5 N, model against extracted
     - Wide, 2 to 20 N, worst model against extracted
   * - tt
     - -0.1 %
     - +5.8 % at 12 N
   * - ss_cold
     - +1.9 %
     - +3.9 % at 4 N
   * - ff_hot
     - +2.1 %
     - +13.8 % at 20 N

At 0.5 N and at 0 N the model gives no spike and the benches' windows hold
none either. The benches print (n + 1) / window there, 6.67 Hz and 2.0 Hz,
which can only overstate the rate. The model holds ``exc`` at 0.5 V in the
level stage's sweep, where the neuron alone holds it between 0.5 and 1.3 V,
and leaves the transconductor's output resistance out.

Wake-up
-------

.. image:: wake.png

The wake bench ramps the supply with RESET high, releases RESET at 0 N and
presses to 5 N over 1 ms in the fine range. ``diff`` settles within 1.1 ms at
tt, and the second interspike interval is within 0.03 % of the steady one
(E, CI run of commit 1534118). The plot was drawn by ``make plots``, which
runs this bench on the extraction at tt, before the level stage's bound
sink.

Mismatch
--------

.. image:: mismatch.png

The model draws a threshold error for every device in the current ratio from
the kit's Pelgrom coefficients and the device's area, and a capacitance
error for each feedback unit, and carries each through the translinear loop,
the offset sinks and the leak replica (``make yield``, 2,000 samples a corner,
seed 1).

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
     - 0.033
     - 139
     - 48.2
     - 0.50 / 0.73
   * - ss_cold
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - 0.046
     - 35.7
     - 8.08
     - 0.46 / 0.69
   * - ff_hot
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - 0.016
     - 429
     - 68.1
     - 0.52 / 0.76

The transistors' sigma/mean of the fine slope over the matching row's 20
seeds at tt is 0.041 (E, the same ``make yield``). The CI run of commit
1534118 reads 0.040 on its own draw of the 20 seeds, which changes whenever
the device list does. The model reads it lower
(0.033) because it leaves out the neuron's own devices, the bias diodes of
``thr`` and ``refr``, and the 0.5 N point, which the bench takes as
(n + 1) / window. At the 99.9th percentile the fine idle ratio exceeds its
0.5 budget at ff_hot (0.52), while no sample gives more than one spike at
0 N.

The gate leakage that the park twins' mismatch sets at 0 N comes from the
off T-switch's conductance into the gate, from the input stage's block run.
It moves the 0 N hold figure by 0.040 N at the 99.9th percentile at ff_hot (M).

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
neuron at up to fifteen input currents. The model bench then runs the whole channel
at 5 N in the fine range and prints the difference as ``rate_error_pct``.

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
     - 692.5
     - 693.6
     - 0.16
     - 0.910
     - 598 / 877
     - 46.9
     - 1.07
     - 0.20
     - 0.22
   * - ss_cold
     - 185.4
     - 182.0
     - 1.86
     - 0.665
     - 671 / 985
     - 36.0
     - 1.37
     - 0.19
     - 0.18
   * - ff_hot
     - 2030
     - 1999
     - 1.57
     - 1.187
     - 528 / 775
     - 61.5
     - 0.85
     - 0.31
     - 0.22

The effective feedback capacitance is the taxel's charge over the shift of
``diff`` at the top of each range, so it holds the loop's finite gain and the
wiring on ``diff`` as well as the MIM units. The refractory period and b
trade against each other, so the fit scans I_L over 13 points between its
bounds, fits the other three at each and keeps the best. It holds every
neuron run within 3.3, 2.9 and 3.6 % at tt, ss_cold and ff_hot. I_L lies between the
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

Figures from the flow bench of the CI run of commit 1534118. The inputs are
asynchronous and pass two flip-flops, so their delays only bound the path into
the first stage. Refresh also clocks its own capture flip-flop, and the
constraints give it a clock of its own, unrelated to clk, whose 100 ns high
time is the shortest pulse to be caught. The self-checking Icarus bench and its reset test read 0
failures in the same run.

Layout
------

.. image:: dattap_layout.png

The channel is 238.17 x 175.57 um (41,816 um2). A and B form one row A B A of
equal MIM units inside a ring of dummies, so both sections share a centroid.
Mp_diff and its park twin are interdigitated with dummies, and every matched
group of the mirror bank is one interdigitated or common-centroid row. RESET
and RANGE reach the input stage on the side away from the gate, and the
neuron sits in the far corner, so no digital line runs beside or over the
gate net. The extraction holds no capacitance from SPIKE or its inverse to
the gate net. A review copy that draws a 50 um spur of SPIKE 0.14 um beside
the gate net reads 5.63 fF on the same coupling bench
(``make review-spike_beside_gate``, commit 34a0ee6), so the zero is an
absence of coupling and not a blind bench.
