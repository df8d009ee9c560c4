# dattap

dattap is a clockless capacitive taxel readout for the tactile sensor chip of
an industrial robot gripper, on SKY130. One taxel's capacitance goes in and a
spike rate comes out. The channel spikes only under force and stays silent at
rest from 1.62 to 1.98 V and 0 to 70 C, so an untouched taxel costs no more
than its bias.

![dattap layout](doc/dattap_layout.png)

The taxel's sensing plate sits on the gate of a common-source PMOS input
stage, and its driven plate on PLATE, which the leaf `plate_driver` holds at
a copy of the gate's balance point less a drive of about 0.52 V at every
corner. Feedback capacitors from the stage output `diff` back to the gate
hold the gate at the balance point where the reset switch parked it, so the
charge that the taxel gains under force moves `diff` up. A two-PMOS level
stage and an excitatory transconductor turn `diff` into a current that grows
exponentially with force, and a DPI leaky integrate-and-fire neuron turns
that current into spikes. A mirror bank makes every bias from one reference
current, and a small sequencer on the chip's 32.768 kHz clock parks the input
stage at power-up, on a range change and on request.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics
over the corners with the zero over supply and temperature, the transfer
curves, the wake-up and the mismatch spread.

```
 PLATE+--[plate_driver]-- nbias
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
| TAXEL | analog | gate | the taxel's sensing plate, on the input stage's gate |
| PLATE | analog output | gate less 0.52 V | the taxel's driven plate is tied here; 0.14 V at ss_cold to 0.68 V at ff_hot, held by 2 pF on chip, and as sensitive to coupling as TAXEL |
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

At the top of wide the opposite holds: Mp1 carries least there, and `vin`
would be slow to follow a release. A floor of some 6 pA into `vin` keeps the
level stage fast.

## Key parameters

| Parameter | Value |
|:--|:--|
| Process | SKY130, nfet_01v8, pfet_01v8 and cap_mim_m3_1 |
| Supply, temperature | 1.62 to 1.98 V, 0 to 70 C |
| Ranges | fine 0 to 5 N (feedback A, two units), wide 0 to 20 N (A and B, three units) |
| Feedback unit | cap_mim_m3_1, 10 x 10 um, about 0.2 pF |
| Reference current | 5 nA |
| Level stage bound | about 2.4 times its 20 nA rest current |
| Level stage floor | about 6 pA into `vin` at ff_hot, 4 pA at tt |
| Gate leakage at 20 N in wide, ff_hot | 0.054 N in 100 ms |
| Channel area | 45,645 um2 (244.13 x 186.97 um) |
| Power at 5 N, tt | 0.236 uW |

The leakage, area and power figures come from the CI run of commit ae7c562,
whose results follow. The floor is the mirror's current into a fixed 1.2 V
in a DC run of the floor's three devices alone at each corner (5.9 pA at
ff_hot, 4.3 pA at tt, 3.1 pA at ss_cold), made outside CI while sizing them.

## Results

Every row with its limit and its figure at each corner. Every transistor
figure comes from an extraction of the drawn channel (capacitance only), in
the `signoff run` that `.ci/run` made on a clean clone of commit ae7c562. The
rows read on the whole channel use the extraction of the assembled `dattap`
with its six leaves; the hold and zero benches use those of the input stage,
level stage, transconductor, mirror bank and plate driver, since the charge
at `diff` needs no neuron. The netlist column is the one that
`spec/values.csv` names for the figure, and "configured" is the
configuration's, which here is the extraction. Power and matching are
specified at tt alone, holding and the quiet rows at ff_hot alone. The model
row compares the model's rate at 5 N with the channel's, both from the model
bench, and the sequencer's rows come from Icarus and the stock OpenROAD flow.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|:--|:--|--:|--:|--:|:--|
| fine_slope (Hz/N) | >= 15 | 75.0 | 43.5 | 133 | configured |
| fine_idle (spikes in 1 s) | <= 1 | 0 | 0 | 0 | configured |
| wide_idle (spikes in 1 s) | <= 1 | 0 | 0 | 0 | configured |
| wide_steps (Hz) | >= 3 | 23.5 | 15.8 | 65.3 | configured |
| function_typical (Hz) | >= 67.5 | 348 |  |  | configured |
| function (Hz) | >= 67.5 | 348 | 205 | 610 | configured |
| holding (N) | <= 1 |  |  | 0.0537 | configured |
| wake_settle (ms) | <= 5 | 1.06 | 1.06 | 1.08 | configured |
| wake_isi (%) | <= 10 | 0.0059 | 0.0023 | 0.937 | configured |
| wake_isi_time (ms) | <= 60 | 9.06 | 15.0 | 5.37 | configured |
| power (uW) | <= 0.6 | 0.236 |  |  | configured |
| matching (sigma/mean) | <= 0.08 | 0.0395 |  |  | configured |
| stability (deg) | >= 60 | 83.6 | 82.0 | 85.3 | configured |
| model_agreement (%) | <= 10 | 0.596 | 1.46 | 0.057 | configured |
| logic_bench (failures) | 0 | 0 |  |  | Icarus |
| setup_slack (ns) | >= 0 | 24515.58 |  |  | flow |
| hold_slack (ns) | >= 0 | 0.1 |  |  | flow |
| route_violations | 0 | 0 |  |  | flow |
| force_noise (N, stretch) | <= 0.05 | 0.0050 | 0.0049 | 0.0050 | configured |
| quiet_fine (spikes in 2 s, stretch) | 0 |  |  | 0 | configured |
| quiet_wide (spikes in 2 s, stretch) | 0 |  |  | 0 | configured |

The holding figure is the worst of three levels at ff_hot: 1.1e-4 N at 0 N,
0.011 N at 5 N in fine and 0.054 N at 20 N in wide. Before the plate driver
the whole channel, spikes and all, read the same as the hold bench within
0.3 % at 5 N, at 20 N and over the 2 s grip when `diff` was taken as a mean
over 1 ms about each point (`make review-hold_channel` on the circuits and
layout of commit 18969d7). The least wide step is now the one from 0 to 2 N
at every corner, where the 0 N window reads (n + 1) / window. Over the
windows' last two fifths the least step from 10 N up is 276, 234 and 234 Hz
at tt, ss_cold and ff_hot, at 18 to 20 N each (`settled_step_min_hz`,
printed and not held). The model's rates at 5 N are 349.8, 208.6 and 609.9
Hz against the channel's 347.7, 205.6 and 609.6 Hz at tt, ss_cold and
ff_hot. The stability figure is the wide range's margin, the lower of the
two at every corner. The sequencer's slacks are the worst of the slow and
fast Liberty corners with a 5 % derate, the setup slack on a 30.5 us period.
The matching figure comes from a new draw of its 20 fixed seeds whenever the
device list changes: it read 0.042 in the CI run of commit 18969d7 and 0.039
now. The datasheet has the model's transfer curves and its mismatch yield,
both drawn before the plate driver.

The channel's own configuration, `signoff/channel.toml`, holds the drawn cell
to the function row on the same extraction, with zero DRC errors in KLayout
and Magic and an LVS match in netgen for every leaf and the top cell. Its
function bench parks, releases and presses to 5 N in fine from a source on
RESET, since the whole channel with its sequencer runs in the other
configuration. In the same CI run it read 347.7, 205.6 and 609.2 Hz at 5 N
at tt, ss_cold and ff_hot and caught the planted gate-via fault in LVS. Its
last line reads

```
SIGNOFF PASS channel: 6 passed; not applicable: lef, rebuilt, goals
```

`signoff/dattap.toml` caught its four planted faults: the transconductor
drawn at 121 um (fine_idle, 38 spikes at ff_hot), the transconductor drawn
as wide as the stack (the model's idle_ratio_fine, 0.79 to 0.95), the plate
driver's narrow PMOS pair drawn 1 um wide (zero_temperature, 0.055 to
0.068 N/K) and RANGE changed in the cycle that RESET rises (logic_bench, 535
failures). Its one failing row, onset_force, is on the pending list, so its
last line reads

```
SIGNOFF OPEN dattap (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

and the channel is not signed off. On the clean clone, `make` installed
scipy, matplotlib and pytest into `python3`, drew the layout and printed the
rates at tt in 5.4 minutes of wall time and 344 s of CPU time. `.ci/run`
then took 18.4 minutes of wall time and 1.62 hours of CPU time on 8 cores.
`make` now installs them into the project's own environment, `build/venv`,
and leaves `python3` as it found it (see "Building and testing").

The project adds rows of its own, in the same run.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|:--|:--|--:|--:|--:|:--|
| bias_kick (mV) | <= 5 | 3.30 | 2.64 | 4.06 | configured |
| spike_coupling (fF) | <= 0.02 | 0 |  |  | configured |
| spike_b_coupling (fF) | <= 0.02 | 0 |  |  | configured |
| spike_plate_coupling (fF) | <= 0.02 | 0 |  |  | configured |
| spike_b_plate_coupling (fF) | <= 0.02 | 0 |  |  | configured |
| park_return_fine (N) | <= 0.1 | 0.00033 | 0.00031 | 0.00033 | configured |
| park_return_wide (N) | <= 0.1 | 0.00074 | 0.00074 | 0.00073 | configured |
| park_loaded_power (uW) | <= 0.6 | 0.338 | 0.281 | 0.499 | configured |
| leak_5n_fine (N in 100 ms) | <= 0.04 |  |  | 0.011 | configured |
| leak_20n_wide (N in 100 ms) | <= 0.09 |  |  | 0.054 | configured |
| hold_2s (N) | <= 0.2 | 0.0011 | 4.5e-6 | 0.125 | configured |
| zero_supply (N per 10 mV) | <= 0.1 | 0.014 | 0.027 | 0.013 | configured |
| zero_temperature (N/K) | <= 0.05 | 0.022 | 0.022 | 0.011 | configured |
| curve_spread (greatest over least) | <= 2 | 1.17 |  |  | configured |
| wide_settle (%) | <= 1 | 0.011 | 0.012 | 0.048 | configured |
| wide_top_step (%) | >= 1 | 12.6 | 14.7 | 8.63 | configured |
| onset_force (N), unmet, out of reach | <= 1 | 1.78 | 1.96 | 1.58 | configured |
| exc_span (e-folds) | 2 to 3 | 2.76 | 2.78 | 2.76 | configured |
| drive_sigma (V, 20 seeds) | <= 0.004 | 0.0038 |  |  | configured |
| model_agreement_wide (%) | <= 10 | 2.87 | 2.85 | 1.15 | configured |
| taxel_charge (%) | <= 0.1 | 0.057 |  |  | configured |
| step_error (%) | <= 1 | 0.160 | 0.122 | 0.136 | configured |
| idle_ratio_fine (model) | <= 0.5 | 0.400 | 0.384 | 0.453 | configured |
| idle_ratio_wide (model) | <= 0.9 | 0.595 | 0.585 | 0.661 | configured |

onset_force asks for the first spike by 1 N on a press of 5 N/s from a park
at 0 N in fine, and it is missed at every corner. I_exc starts at the idle
ratio r times the leak and grows by s e-folds over 4.5 N, so the membrane
charges only from 4.5 ln(1/r) / s newtons on, 1.04 N at the rows' limits of
r = 0.5 and s = 3, and some tenths of a newton more go by while it charges.
The row cannot be met while idle_ratio_fine and exc_span hold, and it is on
`signoff/pending` as out of reach. Its three attempts, the channel as built,
the idle ratio at its row's limit, and the span or the idle ratio beyond its
row, have their records under `doc/reach`, and the failure notes sum them up
under "First spike on a slow press".

The bias kick is the worst peak-to-peak swing of `nbias`, `offset`, `leak`,
`thr` and `refr` between 150 and 250 ms after release at 5 N, read on the
wake bench, where PLATE moves 0.022 mV at most. The coupling rows read the
extracted capacitance from SPIKE and from the neuron's inverted spike to the
gate net and to PLATE; no capacitor was extracted between them, so all four
read 0. A review copy with a 50 um spur of SPIKE drawn 0.14 um beside the
gate net reads 5.63 fF on the same bench (`make review-spike_beside_gate`,
commit 34a0ee6). The park-return rows start the function bench with the gate
off balance and hold `diff` at every release to its DC park point. The
loaded-park row is the worse of two parks, at 5 N in fine and at 20 N in
wide, each unloaded within 1 ms of release and averaged over the next 100
ms; the datasheet gives both at each corner. The zero rows and the spread
are described below, under "Holding the zero over supply and temperature".

The leakage rows are the hold bench's 5 N and 20 N levels, and hold_2s is a
grip of 3 N in fine held 2 s, each read as charge at `diff` over the charge
of one more newton at that force. Under force the gate sits below `park` by
`diff`'s rise over the input stage's gain, 0.74 and 1.58 mV at 5 N and 20 N
at ff_hot, and the gate-side switch's junction on the gate leaks in
proportion. Over the grip at ff_hot the bench prints every device path into
the gate: the junction carries 0.667 fA of the 0.681 fA that the charge
gives, the switch's channel 9.2e-5 fA and its band-to-band current 6e-14 fA,
and the kit's models give the input device no gate current. The wide
settling row is the worst over the levels from 10 to 20 N of the rate over a
window's last two fifths against the two fifths before; the lower levels
print theirs (0.0066, 0.00084 and 0.32 % at most at tt, ss_cold and ff_hot)
and are not held, since the gate's leakage alone moves the slow windows'
rates by a few per cent. The top-step row reads the same two fifths at 18
and 20 N. The model's rate at 20 N in wide is 2539, 1880 and 2978 Hz against
the channel's 2468, 1828 and 2944 Hz over the last two fifths of a 40 ms
window. The neuron's step error holds each interval of the neuron alone at
the 20 us step within 1 % of the mean at 1 us, at 1 nA and 100 nA. The
model's idle ratios are I_exc at 0 N over the least input current at which
the neuron alone fires, both from the model bench's block runs. The span of
I_exc is held to 2 to 3 e-folds at every corner. With the drive near 0.52 V
everywhere the curve is nearly the same at every corner, which keeps the top
of wide off the refractory limit. Force noise is an estimate from `.noise`
of the whole channel at `vin`, referred to force.

## Gate, PLATE, drive and exponent

The drive on the taxel is the parked gate less PLATE. The exponent is the
number of e-folds of I_exc from 0.5 N to 5 N in the fine range. The idle
ratio is I_exc at 0 N over the saturated leak of the neuron. Figures from
the corner bench in the same run, on the extraction.

| Corner | Parked gate (V) | PLATE (V) | Drive (V) | diff at 5 N (mV) | I_exc at rest (pA) | e-folds, 0.5 to 5 N | Idle ratio fine | Idle ratio wide | Offset sink headroom (V) |
|:--|--:|--:|--:|--:|--:|--:|--:|--:|--:|
| tt | 0.913 | 0.393 | 0.520 | 124 | 16.8 | 2.76 | 0.36 | 0.53 | 0.445 |
| ss_cold | 0.668 | 0.140 | 0.527 | 111 | 11.3 | 2.78 | 0.33 | 0.50 | 0.127 |
| ff_hot | 1.189 | 0.678 | 0.512 | 138 | 25.3 | 2.76 | 0.38 | 0.55 | 0.830 |

The offset sink has least headroom at ss_cold, the edge of saturation. Its
replica in the leak path sits at the same point, so the idle ratio holds, and
both idle rows read no spike over 20 seeds at tt and ff_hot on the schematic
(`make review`, before the level stage's bound sink). Mp2, at I1 near 20 nA,
sits in moderate inversion, so halving it with its stack twin raised its V_SG
more than the twin's at I_off and lowered I_exc at rest by some 15 %. That
leaves the wide idle ratios below the wide budget of 0.6 to 0.75 while both
wide rows hold.

## Holding the zero over supply and temperature

After a release the gate's charge is fixed and the input loop holds the gate
at its balance point, VDD less V_SG of Mp_diff. Every capacitor into the gate
other than the feedback capacitors turns a move of that point into charge
through the feedback capacitors, exactly as force does. With the taxel's
driven plate at VSS that was about 100 N/V at tt: the parked gate follows VDD
one to one and rises 2.1 mV/K, and the drive, which was the parked gate
voltage itself, set the exponent, so the rate at 5 N spanned a factor of 4.4
over the supply and temperature range (extraction of commit 4eb97cf).

We drive the taxel's plate from the channel itself. The new leaf
`plate_driver` makes PLATE from a twin of the input device, at the input
device's current density, less a drive of about 0.52 V, and the taxel's
driven plate is tied to PLATE. Section B's bottom plate goes to `park` in
fine. The taxel then sees the drive alone, which follows neither VDD nor the
process, and section B sees the twins' mismatch. This departs from the
specification's taxel, whose driven plate sits at a bench bias: no bench bias
can follow the gate's balance point over temperature. The rows are met with
the driven plate on PLATE. On a fixed bias they hold only in a narrow band of
bias: at VSS the top step of wide fails at ff_hot, and at 0.39 V the fine
slope fails at ss_cold (a hand run outside the project's benches, on the
extraction of commit 23b8434 with the driven plate on a fixed source).

The other way, the plate at VDD, removes the supply terms but leaves a drive
of V_SG, which falls 2.1 mV/K (extraction of commit 4eb97cf). The zero
would then move by the taxel's charge, 2 pF x 2.1 mV/K over 22 fF/N x
0.88 V, about 0.22 N/K, four times the zero_temperature row; the input
device's own charge hardly moves at a fixed current, as below. The force
would also lower `diff`, which needs the level stage rearranged. We did not
build it.

The drive's arithmetic:

- At 0 N a newton is dC/dF x drive = 22 fF/N x 0.52 V = 11.4 fC at the
  taxel (zero bench). The zero moves by (C_t dV_drive/dT + dQ_dev/dT) over
  that charge per kelvin, where Q_dev is every other charge on the gate.
- The input device's own gate charge, counted from BSIM4's charges at 5 K
  either side of each corner, rises 0.17, 0.19 and 0.12 fC/K at tt, ss_cold
  and ff_hot (model bench, plate block run). The design review's estimate
  of 0.9 fC/K took the gate oxide times the gate's move, but at a fixed
  current the device's charge hardly moves. The drive should therefore fall
  about 0.09 mV/K, and the row's 0.05 N/K leaves some 0.28 mV/K either side.
- The drive is V_GS of an NMOS in weak inversion less V_SG of a narrow PMOS
  pair, 0.84/4 um at 5 nA, in moderate inversion, PLATE = copy + V_GS(Mn) -
  V_SG(Mp). Both fall with temperature, and their difference falls 0.24,
  0.25 and 0.15 mV/K at
  tt, ss_cold and ff_hot (model bench). The NMOS sits in an isolated p-well in deep
  n-well with its body on its source: on the substrate its body effect moved
  the drive 1.5 mV for each 10 mV of supply.
- PLATE must stay some 0.12 V above VSS at ss_cold for its sink to saturate,
  where the parked gate is at 0.668 V, so the drive is at most 0.55 V. It is
  0.520, 0.527 and 0.512 V at tt, ss_cold and ff_hot (corner bench).
- At a drive near half the old one each femtoampere on the gate is worth
  about twice the newtons, so the feedback units shrank from 11.35 to 10 um,
  which keeps the span of I_exc at 2.76 to 2.78 e-folds at every corner, and
  the gate's offset from `park` under force fell with the span: the 2 s grip
  at ff_hot loses 0.125 N, against 0.103 N before at twice the drive.
- The driver has no amplifier. PLATE looks into some 16 MOhm at 1 Hz
  (15.8 MOhm at ss_cold, `plate_impedance_mohm` of the model bench,
  `signoff sim` on the extraction of commit e0fa5f5), and a 2 pF MIM
  holds it while the force moves charge through the taxel and through the
  input loop's crossover near 11 kHz. Its only loop is the twins' current
  loop (two copies of the twin mirror the shifter's 10 nA, so every current
  in the driver follows `nbias`).
- The driver is biased for 15 nA, 5 nA in the twin and 10 nA in the
  shifter, and the power row at tt rose by 27 nW, 15 nA at 1.8 V, against
  the CI run of commit c4268a1 (0.209 to 0.236 uW). It puts 30 uV rms over
  1 to 100 Hz on PLATE (noise bench). The budgets are 20 nA and 50 uV.
- With the span at 2.76 e-folds in place of 3.73 at tt, the fine slope
  there is 75.0 Hz/N, under the architecture's budget of 78 Hz/N (the row
  asks 15), while ss_cold keeps 43.5 Hz/N against its budget of 18.

| Corner | Gate (V) | PLATE (V) | Drive (V) | Zero per 10 mV of supply (N) | Zero per kelvin (N/K) | Taxel share (N/K) | Input device share (N/K) |
|:--|--:|--:|--:|--:|--:|--:|--:|
| tt | 0.913 | 0.393 | 0.520 | 0.014 | 0.022 | -0.041 | +0.015 |
| ss_cold | 0.668 | 0.140 | 0.527 | 0.027 | 0.022 | -0.043 | +0.017 |
| ff_hot | 1.189 | 0.678 | 0.512 | 0.013 | 0.011 | -0.025 | +0.011 |

Figures from the corner and zero benches in the CI run of commit ae7c562,
on the extraction. The zero per kelvin is a magnitude; its sign reads as an
unloading on warming. The other capacitors on the gate net add 0.0035 N/K
and the switch 0.0001 N/K.

## Crossings

Each block's shortest bench also ran once, outside CI, at the crossings of
the supply and temperature ranges and with the passives skewed against the
transistors (`make crossings`, schematic, on the working tree of commit
18969d7, before the plate driver). `doc/crossings.rst` has the whole table.

| Corner | Rate at 5 N (Hz) | Phase margin (deg) | Step error (%) | Parked gate (V) |
|:--|--:|--:|--:|--:|
| ss, 1.62 V, 0 C | 420 | 80.3 | 3.77 | 0.665 |
| ff, 1.62 V, 70 C | 956 | 80.2 | 0.17 | 0.830 |
| ss, passives low | 1518 | 81.4 | 0.18 | 0.900 |
| ff, passives high | 764 | 79.0 | 0.15 | 0.921 |

At ff, 1.62 V, 70 C the fine slope is 210 Hz/N and the least wide step
115.7 Hz. The schematic neuron's step error at ss, 1.62 V, 0 C misses its
1 % as it does at ss_cold on the schematic; on the extraction that row is
met. With the plate driver, the zero and corner benches at the four
crossings read zero_supply at most 0.019 N and zero_temperature at most
0.028 N/K, and the span of I_exc 3.15 and 3.22 e-folds at ss, 1.62 V, 0 C
and at ss with passives low, above the exc_span row's 3, and 2.46 and 2.52
at the two ff crossings (schematic, `signoff sim benches/crossings.toml zero
corner`, working tree of commit 441a680, cells as in ae7c562).

## Layout

Every block is drawn by its own klayout.db script under `layout/`, and
`layout/dattap.py` places the six leaves and wires them as the top cell
`dattap` (244.13 x 186.97 um, 45,645 um2). The input stage holds A and B as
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

The plate driver (60.66 x 37.39 um) is placed in the bottom row, right of
the transconductor and under the `exc` wire to the neuron. Its twin and the
twin's two mirror units share one row in a VDD well. The NMOS shifter lies in
an isolated p-well inside deep n-well, with its body on `copy` and an n-well
ring on VDD over the deep n-well's edge, and the narrow PMOS pair has a well
of its own on `up`. The 2 pF MIM lies over the `nbias` sinks. PLATE is the
driver's own met4 pin on the channel's bottom edge, with no wire.

RESET and RANGE reach the input stage on the side away from the gate, and the
neuron sits in the far corner, so no digital line runs beside or over the
gate net or PLATE. The extraction of the assembled cell holds 0 fF from
SPIKE and 0 fF from its inverse to the gate net and to PLATE (rows
spike_coupling, spike_b_coupling, spike_plate_coupling and
spike_b_plate_coupling).

The figure at the top is generated from `build/gds/dattap.gds` by
`make layout-plot`.

## Files

| What | Where |
|:--|:--|
| Blocks, one subcircuit each | `cells/input_stage.spice`, `level_stage.spice`, `transconductor.spice`, `neuron.spice`, `mirror_bank.spice`, `plate_driver.spice` |
| Top, instances only | `cells/dattap.spice` |
| Layout scripts | `layout/*.py`, primitives in `layout/sky130.py` |
| Sequencer | `rtl/dattap_seq.sv`, bench `tb/dattap_seq_tb.sv` |
| Benches | `benches/*.sp`, taxel in `benches/taxel.spice`, its fixture in `benches/fixture.spice`, crossings in `benches/crossings.toml` |
| Rate extractor, post scripts, hold, zero and spread benches, coupling reader | `dattap/` |
| Model, its block runs and records, plots | `dattap/model.py`, `dattap/blocks.py`, `benches/model/`, `dattap/records.py`, `dattap/plots.py` |
| Sequencer flow and its report reader | `flow/`, `dattap/flow.py` |
| Datasheet, model records and plots | `doc/datasheet.rst`, `doc/sweep.csv`, `doc/yield.csv`, `doc/*.png` |
| Sign-off configurations and open items | `signoff/dattap.toml`, `signoff/channel.toml`, `signoff/pending` |
| Planted faults and review copies | `tests/faults/`, `tests/cases/review/` |
| Review table, crossings, design failures, out-of-reach records | `doc/design_review.rst`, `doc/crossings.rst`, `doc/failures.rst`, `doc/reach/` |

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

The pending list holds onset_force, out of reach as described under
Results, and what is not built yet, under keys of the project's own: the
rapidly adapting variant (review R28 to R32) and the address-event encoder.
No locked row is on it. `make check` prints it after the sign-off logs.

The project's Python runs in a virtual environment of its own,
`build/venv`, made from the machine's `python3` with the machine's modules
in view. Every target that runs Python first makes it and installs there the
pinned packages (`PACKAGES` in the Makefile) that `python3` lacks, so a fresh
clone needs only the system tools and `make` leaves the machine's
interpreters as it found them. The one exception is klayout, which signoff's
own interpreter `PYTHON_EXE` needs: it is installed there only where
`import klayout` fails. Every recipe finds `build/venv/bin` first on PATH,
and so do the benches' commands that signoff runs from it. To run
`signoff sim` by hand after `make`, put it first on PATH as well:

```
PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/dattap.toml zero --corner tt
```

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
| `make spread-plot` | the spread bench at tt on the extraction, drawn into `doc/spread.png`, outside CI |
| `make review` | the review runs of `doc/design_review.rst`, outside CI; the cases that must miss a row end in an error, so run it with `-k` |
| `make crossings` | the crossings of `doc/crossings.rst`, the zero bench among them, outside CI |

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
of ss_cold under 1.7 V and of tt above, except the 2 N window, which runs
300 ms or more at every supply since its first spike comes late. From 14 N
up they are 40 ms long above 1.7 V so that the last two fifths read a
settled rate. The onset bench ramps the force at 5 N/s from 1 ms after a
release at 0 N in fine and stops at the first spike. Holding, settling and
the zero are read as charge on the input node at `diff`, in newtons, with
tightened abstol and chgtol; the hold and zero benches run without the
neuron, so the hold bench's 2 s grip takes long steps. ngspice keeps one
temperature a run, so the zero bench takes its drift with temperature from
the parked operating points 5 K either side of the corner. The fixture
points the operating point at the neuron's rest, which it can otherwise miss
for a DC balance halfway through a reset. The loop is measured with
the reset switch off and a bench-only 1 Tohm path from gate to `diff`. Every
bench runs with gmin at 1e-15 and reltol at 1e-5, and every spiking bench
takes at most 20 us a step. The whole-channel bench runs the sequencer's
clock as a digital source, since the clock reaches only the sequencer: an
analog pulse source cut the solver's step at each of its edges and cost some
40 steps a period.
