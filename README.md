# dattap

dattap is a clockless capacitive taxel readout for the tactile sensor chip of
an industrial robot gripper, on SKY130. One taxel's capacitance goes in and a
spike rate comes out. The channel spikes only under force and stays silent at
rest from 1.62 to 1.98 V and 0 to 70 C, so an untouched taxel costs no more
than its bias.

![dattap layout](doc/dattap_layout.png)

The taxel's sensing plate sits on the gate of a common-source PMOS input
stage. Feedback capacitors from the stage output `diff` back to the gate hold
the gate at the balance point where the reset switch parked it, so the charge
that the taxel gains under force moves `diff` up. A two-PMOS level stage and
an excitatory transconductor turn `diff` into a current that grows
exponentially with force, and a DPI leaky integrate-and-fire neuron turns that
current into spikes. A mirror bank makes every bias from one reference current,
and a small sequencer on the chip's 32.768 kHz clock parks the input stage at
power-up, on a range change and on request.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics
over the corners with the transfer curves, the wake-up and the mismatch
spread.

```
 driven plate (VSS)
      ||  taxel, C(F)
 TAXEL+--gate--[input_stage]--diff--[level_stage]--vin--[transconductor]--exc--[neuron]--SPIKE
                 ^   ^   Cfb A+B          ^ offset, nbias                   leak thr refr ^
            RESET  RANGE                  |                                               |
 IREF --[mirror_bank]-- nbias, offset(RANGE), leak, thr, refr ---------------------------+
 clk rst_n range_req refresh --[dattap_seq]-- RESET RANGE ready
```

## Signal interface

| Signal | Direction | Domain | Description |
|:--|:--:|:--:|:--|
| VDD | supply | 1.62 to 1.98 V | supply, 0 to 70 C |
| VSS | supply | ground | |
| TAXEL | analog | gate | the taxel's sensing plate; its driven plate is at VSS |
| IREF | analog | VDD | 5 nA sunk from this pin into the mirror bank's PMOS diode; it must flow before the first release |
| RESET | input | VDD | high parks the input stage, gate shorted to `diff` through the T-switch |
| RANGE | input | VDD | low selects fine (0 to 5 N), high selects wide (0 to 20 N); changes only while RESET is high |
| SPIKE | output | VDD | one full-swing high pulse per spike |

The sequencer `dattap_seq` drives RESET and RANGE.

| Signal | Direction | Description |
|:--|:--:|:--|
| clk | input | 32.768 kHz |
| rst_n | input | asserted low asynchronously, released on a clock edge |
| range_req | input | requested range, through two flip-flops |
| refresh | input | a rising edge of any width asks for a park in the present range; it is held until served |
| reset, range | output | RESET and RANGE of the channel |
| ready | output | high 164 cycles (5 ms) after each release |

Every park lasts 164 cycles (5 ms). On a range change the sequencer drops
ready, raises RESET, changes RANGE two cycles later and releases RESET 164
cycles after that. A refresh edge sets a flip-flop of its own, so a pulse
shorter than a clock period is caught, and a refresh that comes during a park
gets a park of its own once that one ends. A range change waiting at the same
time goes first, and its park serves the refresh. An edge in the one cycle
after a request is taken joins the park just started, which still releases
at least 162 cycles after it.

The force present during a park becomes the channel's zero. The taxel must
therefore be unloaded during every park: at power-up, on a range change and
on a refresh. Ready says only that the park is over and the biases have
settled; it does not confirm a valid zero. Select wide before gripping above
5 N, since a range change under load erases the force that is present. IREF
must flow before the first release. A park without it leaves the gate at a
point from which it cannot return, a finding of the design review that was
not simulated here.

A park under load does no harm beyond a wrong zero. Once the taxel is
unloaded, `diff` sits below its park point by the load's shift and the
channel gives no spike, while a sink from `nbias` bounds the level stage's
current at about 2.4 times its rest value, so the supply stays near its idle
power. A refresh with the taxel unloaded restores the zero.

At the top of wide the opposite holds: Mp1 would carry under a picoampere
and `vin` would take a tenth of a second and more to follow. A floor of some
6 pA into `vin` keeps the level stage fast there, and it caps I_exc near
90 nA at ff_hot, where the neuron's rate already rides on its refractory
period.

## Key parameters

| Parameter | Value |
|:--|:--|
| Process | SKY130, nfet_01v8, pfet_01v8 and cap_mim_m3_1 |
| Supply, temperature | 1.62 to 1.98 V, 0 to 70 C |
| Ranges | fine 0 to 5 N (feedback A, two units), wide 0 to 20 N (A and B, three units) |
| Feedback unit | cap_mim_m3_1, 11.35 x 11.35 um, about 0.26 pF |
| Reference current | 5 nA |
| Level stage bound | about 2.4 times its 20 nA rest current |
| Level stage floor | about 6 pA into `vin` at ff_hot, 4 pA at tt |
| Gate leakage at 20 N in wide, ff_hot | 0.044 N in 100 ms |
| Channel area | 44,418 um2 (237.57 x 186.97 um) |
| Power at 5 N, tt | 0.209 uW |

The leakage, area and power figures come from the CI run of commit 18969d7,
whose results follow. The floor is the mirror's current into a fixed 1.2 V
in a DC run of the floor's three devices alone at each corner (5.9 pA at
ff_hot, 4.3 pA at tt, 3.1 pA at ss_cold), made outside CI while sizing them.

## Results

Every row of the specification with its limit and its figure at each corner.
Every transistor figure comes from an extraction of the drawn channel
(capacitance only), in the `signoff run` that `.ci/run` made on a clean
clone of commit 18969d7. The rows read on the whole channel use the
extraction of the assembled `dattap` with its five leaves; the hold bench
uses those of the input stage, level stage, transconductor and mirror bank,
since the charge at `diff` needs no neuron. The netlist column is the one
that `spec/values.csv` names for the figure, and "configured" is the
configuration's, which here is the extraction. Power and matching are
specified at tt alone, holding and the quiet rows at ff_hot alone. The model
row compares the model's rate at 5 N with the channel's, both from the model
bench, and the sequencer's rows come from Icarus and the stock OpenROAD flow.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|:--|:--|--:|--:|--:|:--|
| fine_slope (Hz/N) | >= 15 | 179 | 43.2 | 483 | configured |
| fine_idle (spikes in 1 s) | <= 1 | 0 | 0 | 0 | configured |
| wide_idle (spikes in 1 s) | <= 1 | 0 | 0 | 0 | configured |
| wide_steps (Hz) | >= 3 | 55.9 | 15.6 | 4.80 | configured |
| function_typical (Hz) | >= 67.5 | 814 |  |  | configured |
| function (Hz) | >= 67.5 | 814 | 204 | 2181 | configured |
| holding (N) | <= 1 |  |  | 0.0441 | configured |
| wake_settle (ms) | <= 5 | 1.07 | 1.04 | 1.28 | configured |
| wake_isi (%) | <= 10 | 0.0088 | 0.0022 | 0.380 | configured |
| wake_isi_time (ms) | <= 60 | 4.17 | 15.1 | 1.95 | configured |
| power (uW) | <= 0.6 | 0.209 |  |  | configured |
| matching (sigma/mean) | <= 0.08 | 0.0422 |  |  | configured |
| stability (deg) | >= 60 | 80.0 | 78.8 | 81.2 | configured |
| model_agreement (%) | <= 10 | 1.49 | 1.47 | 2.34 | configured |
| logic_bench (failures) | 0 | 0 |  |  | Icarus |
| setup_slack (ns) | >= 0 | 24515.58 |  |  | flow |
| hold_slack (ns) | >= 0 | 0.1 |  |  | flow |
| route_violations | 0 | 0 |  |  | flow |
| force_noise (N, stretch) | <= 0.05 | 0.0023 | 0.0032 | 0.0017 | configured |
| quiet_fine (spikes in 2 s, stretch) | 0 |  |  | 0 | configured |
| quiet_wide (spikes in 2 s, stretch) | 0 |  |  | 0 | configured |

The holding figure is the worst of three levels at ff_hot: 1.6e-4 N at 0 N,
0.0089 N at 5 N in fine and 0.044 N at 20 N in wide. The whole channel,
spikes and all, reads the same within 0.3 % at 5 N, at 20 N and over the 2 s
grip when `diff` is taken as a mean over 1 ms about each point, and within
5 % from single points, which each spike's kick on `diff` moves; at 0 N it
reads 1.4e-4 N (`make review-hold_channel` on the circuits and layout of
commit 18969d7). The least wide step at ff_hot is the 18 to 20 N step, where
the level stage's floor caps I_exc and the rate rides on the refractory
period near 3.8 kHz. The row reads whole windows, which still hold some of
`vin`'s settling after each release: over the windows' last two fifths alone
the least step from 10 N up is 176, 232 and 5.46 Hz at tt, ss_cold and
ff_hot, at 18 to 20 N each (`settled_step_min_hz`, printed and not held;
`signoff sim` of the wide bench on the extraction of commit 7900857, read by
the wide bench's post of commit a83cc07). The model's rates at 5 N are 802, 207 and 2236 Hz
against the channel's 815, 204 and 2185 Hz at tt, ss_cold and ff_hot. The
loop's margin sits about 2 degrees below the 82.0, 80.6 and 83.4 degrees of
the CI run of commit 1534118. The sequencer's slacks are the worst of the slow and fast Liberty
corners with a 5 % derate, the setup slack on a 30.5 us period. The matching
figure comes from a new draw of its 20 fixed seeds whenever the device list
changes: it read 0.040 in the CI run of commit 1534118 and 0.042 now. The
datasheet has the model's transfer curves and its mismatch yield.

The channel's own configuration, `signoff/channel.toml`, holds the drawn cell
to the function row on the same extraction, with zero DRC errors in KLayout
and Magic and an LVS match in netgen. Its function bench parks, releases and
presses to 5 N in fine from a source on RESET, since the whole channel with
its sequencer runs in the other configuration. In the same CI run it read
815, 204 and 2184 Hz at 5 N at tt, ss_cold and ff_hot, caught the planted
gate-via fault in LVS, and ended SIGNOFF PASS. `signoff/dattap.toml` ended
SIGNOFF PASS too, with its three planted faults caught: the transconductor
drawn at 121 um (fine_idle, 39 spikes at ff_hot), the transconductor drawn as
wide as the stack (the model's idle_ratio_fine, 0.80 to 1.00) and RANGE
changed in the cycle that RESET rises (logic_bench, 535 failures). `.ci/run`
ran on a clean clone with an empty HOME after scipy, matplotlib and pytest
had been removed from `python3`, and took 18.4 minutes of wall time and 1.70
hours of CPU time on 8 cores. The same benches took 42.3 minutes and 4.26
hours in the CI run of commit 73776d9 on a machine with slower cores, which
the failure notes record with what was saved there. The CI run of commit
f4583c4, with the sequencer's clock as a digital source, met every row of
both configurations and took 14.4 minutes of wall time and 1.27
hours of CPU time on 8 faster cores.

The project adds rows of its own, in the same run.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|:--|:--|--:|--:|--:|:--|
| bias_kick (mV) | <= 5 | 3.41 | 2.64 | 4.28 | configured |
| spike_coupling (fF) | <= 0.02 | 0 |  |  | configured |
| spike_b_coupling (fF) | <= 0.02 | 0 |  |  | configured |
| park_return_fine (N) | <= 0.1 | 0.00028 | 0.00038 | 0.00021 | configured |
| park_return_wide (N) | <= 0.1 | 0.00060 | 0.00084 | 0.00043 | configured |
| park_loaded_power (uW) | <= 0.6 | 0.308 | 0.255 | 0.464 | configured |
| leak_5n_fine (N in 100 ms) | <= 0.04 |  |  | 0.0089 | configured |
| leak_20n_wide (N in 100 ms) | <= 0.09 |  |  | 0.044 | configured |
| hold_2s (N) | <= 0.2 | 0.00095 | 4.5e-6 | 0.103 | configured |
| wide_settle (%) | <= 1 | 0.140 | 0.0087 | 0.513 | configured |
| model_agreement_wide (%) | <= 10 | 0.570 | 1.93 | 0.024 | configured |
| taxel_charge (%) | <= 0.1 | 0.0569 |  |  | configured |
| step_error (%) | <= 1 | 0.160 | 0.122 | 0.136 | configured |
| idle_ratio_fine (model) | <= 0.5 | 0.397 | 0.400 | 0.453 | configured |
| idle_ratio_wide (model) | <= 0.9 | 0.589 | 0.608 | 0.660 | configured |
| exc_span (e-folds, stretch) | 2 to 3 | 3.73 | 2.77 | 4.99 | configured |

The bias kick is the worst peak-to-peak swing of `nbias`, `offset`, `leak`,
`thr` and `refr` between 150 and 250 ms after release at 5 N. The coupling
rows read the extracted capacitance from SPIKE and from the neuron's inverted
spike to the gate net; no capacitor was extracted between them, so both read
0. A review copy with a 50 um spur of SPIKE drawn 0.14 um beside the gate net
reads 5.63 fF on the same bench (`make review-spike_beside_gate`, commit
34a0ee6). The park-return rows start the function bench with the gate off
balance and hold `diff` at every release to its DC park point. The loaded-park
row is the worse of two parks, at 5 N in fine and at 20 N in wide, each
unloaded within 1 ms of release and averaged over the next 100 ms. In fine
it reads 0.307, 0.255 and 0.423 uW at tt, ss_cold and ff_hot, with `diff`
171, 111 and 252 mV below its park point, and in wide 0.308, 0.255 and
0.464 uW, 359, 234 and 449 mV below. Neither window holds a spike, and after
a refresh at 0 N the same bench reads 815, 204 and 2184 Hz at 5 N.

The leakage rows are the hold bench's 5 N and 20 N levels, and hold_2s is a
grip of 3 N in fine held 2 s, each read as charge at `diff` over the charge
of one more newton at that force. Under force the gate sits below `park` by
`diff`'s rise over the input stage's gain, 1.41 and 3.08 mV at 5 N and 20 N
at ff_hot, and the gate-side switch's junction on the gate leaks in
proportion. Over the grip at ff_hot the bench prints every device path into
the gate: the junction carries 1.29 fA of the 1.31 fA that the charge gives,
the switch's channel 1.8e-4 fA and its band-to-band current 5e-13 fA, and
the kit's models give the input device no gate current. The wide settling
row is the worst over the levels from 10 to 20 N of the rate over a
window's last two fifths against the two fifths before; the lower levels
print theirs (0.0035, 0.0064 and 0.077 % at most) and are not held, since
their windows run a tenth of a second and more. The model's rate at 20 N in
wide is 3765, 1843 and 3879 Hz against the channel's 3744, 1808 and 3878 Hz
over the last two fifths of a 40 ms window. The neuron's step error holds
each interval of the neuron alone at the 20 us step within 1 % of the mean
at 1 us, at 1 nA and 100 nA. The model's idle ratios are I_exc at 0 N over
the least input current at which the neuron alone fires, both from the model
bench's block runs. The span of I_exc has a budget of 2 to 3 e-folds and
gates nothing; the design runs longer at tt and ff_hot to keep the ss_cold
slope. Force noise is an estimate from `.noise` of the input stage and level
stage, referred to force.

## Parked gate voltage, drive and exponent

The drive of the input stage is the parked gate voltage, since the driven
plate is at VSS. The exponent is the number of e-folds of I_exc from 0.5 N to
5 N in the fine range. The idle ratio is I_exc at 0 N over the saturated leak
of the neuron. Figures from the corner bench in the same run, on the
extraction.

| Corner | Parked gate = drive (V) | diff at 5 N (mV) | I_exc at rest (pA) | e-folds, 0.5 to 5 N | Idle ratio fine | Idle ratio wide | Offset sink headroom (V) |
|:--|--:|--:|--:|--:|--:|--:|--:|
| tt | 0.913 | 171 | 16.9 | 3.73 | 0.36 | 0.53 | 0.445 |
| ss_cold | 0.668 | 111 | 11.4 | 2.77 | 0.33 | 0.50 | 0.127 |
| ff_hot | 1.189 | 252 | 25.4 | 4.99 | 0.39 | 0.56 | 0.830 |

The offset sink has least headroom at ss_cold, the edge of saturation. Its
replica in the leak path sits at the same point, so the idle ratio holds, and
both idle rows read no spike over 20 seeds at tt and ff_hot on the schematic
(`make review`, before the level stage's bound sink). Mp2, at I1 near 20 nA,
sits in moderate inversion, so halving it with its stack twin raised its V_SG
more than the twin's at I_off and lowered I_exc at rest by some 15 %; the
fine idle ratios fell from 0.38, 0.35 and 0.40 and the wide ones from 0.55,
0.52 and 0.57, below the wide budget of 0.6 to 0.75 at tt while both wide
rows hold.

## Crossings

Each block's shortest bench also ran once, outside CI, at the crossings of
the supply and temperature ranges and with the passives skewed against the
transistors (`make crossings`, schematic, on the working tree of commit
18969d7). `doc/crossings.rst` has the whole table.

| Corner | Rate at 5 N (Hz) | Phase margin (deg) | Step error (%) | Drive (V) |
|:--|--:|--:|--:|--:|
| ss, 1.62 V, 0 C | 420 | 80.3 | 3.77 | 0.665 |
| ff, 1.62 V, 70 C | 956 | 80.2 | 0.17 | 0.830 |
| ss, passives low | 1518 | 81.4 | 0.18 | 0.900 |
| ff, passives high | 764 | 79.0 | 0.15 | 0.921 |

At ff, 1.62 V, 70 C the fine slope is 210 Hz/N and the least wide step
115.7 Hz. The schematic neuron's step error at ss, 1.62 V, 0 C misses its
1 % as it does at ss_cold on the schematic; on the extraction that row is
met.

## Layout

Every block is drawn by its own klayout.db script under `layout/`, and
`layout/dattap.py` places the five leaves and wires them as the top cell
`dattap` (237.57 x 186.97 um, 44,418 um2). The input stage holds A and B as
one row A B A of equal MIM units inside a ring of twelve dummies, so both
sections share a centroid. Mp_diff and its park twin are interdigitated with
dummies at the ends, as are their sinks, and the sinks' cascodes sit in a
row under them, split by a tap strip. The gate-side switch device is a
single 0.42 um finger with the least contacted drain on the gate, and its
`reset_b` track runs on the device's far side from the gate net. The mirror
bank draws each matched group as one interdigitated or common-centroid row
with dummies: the PMOS unit mirror, the offset sink units with the wide chain
split around them, the stack with its replica and the leak replica's output,
and the eight leak diode units, with the replica sink's cascode in a row
under the sinks. Devices whose wells sit on their own source (the lower stack
devices and the level stage's Mp2) have their own n-wells. The level stage's
bound sink is a row of eight 4/1 um fingers under Mp2's well, beside the
floor's nbias sink, and the floor's diode units and its long output sit in a
well of their own at the bottom.

RESET and RANGE reach the input stage on the side away from the gate, and the
neuron sits in the far corner, so no digital line runs beside or over the
gate net. The extraction of the assembled cell holds 0 fF from
SPIKE and 0 fF from its inverse to the gate net (rows
spike_coupling and spike_b_coupling).

The figure at the top is generated from `build/gds/dattap.gds` by
`make layout-plot`.

## Files

| What | Where |
|:--|:--|
| Blocks, one subcircuit each | `cells/input_stage.spice`, `level_stage.spice`, `transconductor.spice`, `neuron.spice`, `mirror_bank.spice` |
| Top, instances only | `cells/dattap.spice` |
| Layout scripts | `layout/*.py`, primitives in `layout/sky130.py` |
| Sequencer | `rtl/dattap_seq.sv`, bench `tb/dattap_seq_tb.sv` |
| Benches | `benches/*.sp`, taxel in `benches/taxel.spice`, crossings in `benches/crossings.toml` |
| Rate extractor, post scripts, coupling reader | `dattap/` |
| Model, its block runs and records, plots | `dattap/model.py`, `dattap/blocks.py`, `benches/model/`, `dattap/records.py`, `dattap/plots.py` |
| Sequencer flow and its report reader | `flow/`, `dattap/flow.py` |
| Datasheet, model records and plots | `doc/datasheet.rst`, `doc/sweep.csv`, `doc/yield.csv`, `doc/*.png` |
| Sign-off configurations and open items | `signoff/dattap.toml`, `signoff/channel.toml`, `signoff/pending` |
| Planted faults and review copies | `tests/faults/`, `tests/cases/review/` |
| Review table, crossings, design failures | `doc/design_review.rst`, `doc/crossings.rst`, `doc/failures.rst` |

## Building and testing

The project needs ngspice with its XSPICE code models (d_cosim), Icarus
Verilog, Python 3 with numpy, scipy, matplotlib, pytest and the klayout
module, the SKY130 kit under `PDK_ROOT`, Magic and netgen, OpenROAD with its
flow scripts in `FLOW_HOME`, Yosys and KLayout, and the sign-off
command `signoff`, which runs DRC, LVS and extraction and judges every figure
against the specification's limits. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that all that failed is on
the pending list. signoff runs under its own interpreter, named by
`PYTHON_EXE`, which needs the klayout module as well.

The pending list also holds what is not built yet, under keys of the
project's own: the zero and the transfer curve held over supply and
temperature (review R17, with R23 to R25 and R27 on its plate driver), the
rapidly adapting variant (R28 to R32) and the address-event encoder. No
locked row is on it. `make check` prints it after the sign-off logs.

Every target that runs Python first installs the pinned Python packages
(`PACKAGES` in the Makefile) that `python3` lacks, and klayout into
`PYTHON_EXE` where it lacks it,
so a fresh clone needs only the system tools. A module that the interpreter
already has is left as it is.

| Command | What it does |
|:--|:--|
| `make` | installs the Python packages, draws the layout, builds the sequencer for d_cosim and prints the fine and wide rates at tt as a table |
| `make layout` | draws every cell into `build/gds/` |
| `make test` | runs the Python tests |
| `make check` | runs the tests, draws the layout and runs `signoff run` on `signoff/dattap.toml` and `signoff/channel.toml` |
| `make flow` | runs the kit's stock OpenROAD flow (sky130hd) on the sequencer into `build/flow/` |
| `make sweep` | the model's transfer curves at 0.1 N with the extracted channel's points, into `doc/sweep.csv`, outside CI |
| `make yield` | the model's 2,000-sample mismatch yield at each corner, into `doc/yield.csv`, outside CI |
| `make plots` | the datasheet's plots from those records, a wake run and the layout |
| `make review` | the review runs of `doc/design_review.rst`, outside CI; the cases that must miss a row end in an error, so run it with `-k` |
| `make crossings` | the crossings of `doc/crossings.rst`, outside CI |

CI runs `.ci/run`, which installs the system packages that it uses and calls
`make check`.

## Measurements

A spike is a rising crossing of SPIKE through VDD/2. A rate is the inverse of
the mean of at least three interspike intervals after the first, so a window
needs five spikes. At the low end of a slope or step (0 N and 0.5 N) the rate
is (n + 1) / window, which can only overstate it. Every force level is reached
from its own park at 0 N with the force ramped in 1 ms after release, and each
5 N window in fine is 35 ms, which holds at least seven spikes at ss_cold.
Below 10 N the wide windows follow the slowest rates of their supply, those
of ss_cold under 1.7 V and of tt above, and from 14 N up they are 40 ms long
above 1.7 V so that the last two fifths read a settled rate. Holding and
settling are read as charge on the input node at `diff`, in newtons, with
tightened abstol and chgtol; the hold bench runs without the neuron, so its
2 s grip takes long steps. The fixture points the operating point at the
neuron's rest, which it can otherwise miss for a DC balance halfway through
a reset. The loop is measured with
the reset switch off and a bench-only 1 Tohm path from gate to `diff`. Every
bench runs with gmin at 1e-15 and reltol at 1e-5, and every spiking bench
takes at most 20 us a step. The whole-channel bench runs the sequencer's
clock as a digital source, since the clock reaches only the sequencer: an
analog pulse source cut the solver's step at each of its edges and cost some
40 steps a period.
