# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. Figures
are from schematic runs at tt unless a corner is named.

## Loop unstable with the sink biased from pg

The first closed-loop transient at tt oscillated between 0.37 V and 0.87 V. The amplifier's
second-stage sink was a mirror of a PMOS copy on pg, which closes a local positive loop around
the second stage (pg falls, the sink draws more, pg falls further). Its gain is about the ratio
of the copy's gm/I to the second stage's gm/I, near 0.4 at the crossover, and the loop broken
at pg showed -44 degrees of margin. A resistor bias from vdd removed the local loop but let the
sink current follow the supply, and the supply rejection at 10 kHz fell from 54 dB to 36 dB.
The fix is a copy on pg with a short-channel device and a 40-unit source resistor, which keeps
the bias tracking the supply through pg and cuts the local loop gain. With Cc = 5.8 pF and Rz
of 19 units the loop bench of the time gave 58 to 64 degrees over the three corners, but that
bench measured the wrong operating point (see "Loop bench on a pinned gate line" below).

## Start-up stalled against the second stage

With x free while the start-up pulled pg down, x followed pg through the Miller capacitor and
the second stage sourced enough current to hold pg at 0.87 V with the core off. The fix holds x
at vdd while the start-up is engaged (rel low).

## Start-up detector left half-way

The first detector drove the pull-down, the hysteresis switch and the release flag straight
from its balanced inverter. Near the trip that output sat between the rails, so the release
flag rose over 4 us while the start-up chattered on and off about every 0.3 us (12
engagements at tt). Two short-channel inverters now square the detector output into lo, and
the release gate is a fast NOR.

## Start-up hunting after the release

Holding x at vdd then gave two to three engagements per enable at tt and fast_hot. The lower
plate of Cc sits behind Rz, whose 0.7 us time constant let it lag pg during the fast pull-down
and drag x down after the release, so the second stage turned on early, the current fell below
the re-engage point and the start-up fired again. Shorting Rz while the start-up is engaged or
the part is off fixed it (one engagement at every corner).

Two other holds of x were tried and dropped: tying x to the first-stage load diode, and tying
it to a replica diode at half the second stage's current. Both let Cc couple the pull-down into
x and gave 7 to 17 engagements, and at slow_cold the output stuck near 0.25 V.

## Slow wake-up at slow_cold

With x released from vdd, the first stage must slew x by about 0.7 V through Cc at ss, 1.62 V,
-40 C while the sink keeps pulling pg, and the output overshot to 1.58 V before settling at
10.8 us against the 10 us limit. Doubling the tail current brought it to 8.4 us but cut the
phase margin to 31 degrees. Doubling the tail with the input pair reshaped to w=5 l=16 (same
area, lower gm/I) gave 9.3 us and 67 to 77 degrees with Cc = 7.7 pF (see the crossings below
for the final Cc).

## Operating points landing in the zero-current state

At slow_cold, DC benches converged by source stepping to the state with no core current. The
DC benches now take their operating point from a 40 us transient from power-up (ngspice's
optran with the other methods off), so the start-up circuit picks the state, and each bench
still fails when vref is below 0.45 V.

## Untrimmed code off by four

With R3 closed from the hand estimate of VBGeff (1.269 V) the output at code 16 came out at
0.5897 V, an untrimmed code of 20. R3 was closed again from the simulated 1.249 V: 22 units in
bg_core and two units in parallel as the fixed trim segment.

## Phase margin against wake-up at the crossings

The shortest benches were run once at two crossings outside the locked corners: ss with high
resistors at 1.62 V and 125 C, and ff with low resistors at 1.62 V and -40 C. With Cc = 7.7 pF
the wake-up at ss, 125 C took 12.2 us, because the loop's unity gain falls to 105 kHz there.
Cc = 5.8 pF brings it to 9.0 us but leaves 45.5 degrees at ff, 1.62 V, -40 C (60 degrees with
the larger Cc). Cc = 6.3 pF with 21 units of Rz missed both (10.6 us and 48.6 degrees). The
5.8 pF value was kept at the time. All phase margins in this entry came from the loop bench
with the pinned gate line described below, so they are not the loop's real margins.

| crossing | startup (V, engagements) | wake (us) | phase margin (deg) | PSRR 10 kHz (dB) |
| --- | --- | --- | --- | --- |
| ss, high res, 1.62 V, 125 C | 0.600, 1 | 9.0 | 73 | 44.2 |
| ff, low res, 1.62 V, -40 C | 0.598, 1 | 4.5 | 45.5 | 52.3 |

These are schematic runs of `signoff sim` with `--at` on the slow_cold and fast_hot corners.
The crossing of resistors against transistors was not run.

## Loop bench on a pinned gate line

The loop bench broke the loop at pg with a 1 nH inductor and injected through a 1 F capacitor.
Its operating point came from a 40 us transient, and through the whole transient the 1 F
capacitor held the mirror gates at 0 V, so the AC run linearised the overdriven state (vref
near 1.7 V) and reported 58 to 64 degrees. With the point taken from the real closed loop the
first design had 24 to 52 degrees. The bench now leaves the loop closed, injects a series
voltage and a shunt current at pg in two AC runs, and combines them by Tian's method, which
was checked against a two-node circuit with a known loop gain (same magnitude and phase).

## Wake-up overshoot from the Miller kick

With x held at vdd during the start-up, the first stage had to slew x down by 0.6 V after the
release, and through Cc that dragged pg down with it. Every wake-up overshot (1.74 V at tt,
1.94 V at 1.98 V and -40 C) and stayed above 0.7 V for up to 5 us. Tying x to the first-stage
load diode during the start-up removed the kick, but the second stage then sourced twice the
sink current at x = xm, so the release pushed pg up and the core hunted (6 engagements). The
fix holds x on a replica of the second stage that carries the sink current, sized so that x =
xm is also the balanced point of the first stage.

## Replica switch off at the cold, slow corner

The first replica switch was a standard-Vt pair with x near 0.84 V at ss, 1.62 V, -40 C, where
both devices are off. x then followed pg through Cc, the second stage matched the 10 uA
pull-down and pg stalled at 0.82 V with the core off. The n side and the Rz short are low-Vt.

## Replica at a third of the second stage

A replica of a third of the second stage's width (three sink units) carried Cc's displacement
current while pg was pulled down, and the second stage copied it three times over. At the
release that excess pushed pg up, the current fell under the re-engage point, and the start-up
fired two to five times at every corner. A full-size replica with all nine units fixed it.

## Low-Vt replica switch leaking at ff, 125 C

Released, the replica node floats up to vdd, and a low-Vt p switch with its gate at vdd then
sits at the edge of conduction. At ff, 1.98 V, 125 C it leaked about 30 nA into x, which the
first stage held with 1.4 mV of input offset, and the drift at fast_hot rose to 71 ppm/C. The p
side is now a standard-Vt device of l = 1 (0.1 mV).

## Level-shift resistors latch the loop

To lift the input pair's common mode, 12 units were placed between each PMOS drain and its
core node, with the amplifier sensing above them. At the operating point this worked, but the
drop grows with the current: from the transient operating point with pg low, both drains sat
within 40 mV of vdd, the pair went into triode, and the loop stayed latched at vref = 1.77 V.
The resistors were removed, and the pair was widened to w = 40, l = 4 (160 um2), which runs it
in weak inversion and lowers its Vgs enough for 62 mV of tail headroom at ss, 125 C.

## Bias node too slow for the start-up

With the bias units widened to w = 12, l = 4 to lower the tail's vdsat, the ibias node carried
about 6 pF of gates, charged by 1 uA through the degenerated copy. At the release the sink
current was still near zero, the second stage held pg and the core hunted. Units of w = 6,
l = 2 keep the same current density at a quarter of the area.

## Tail switch at the release

A switch in the tail kept the first stage off during the start-up. When it closed, the tail
node fell from 0.4 V and the surge moved pg, so the start-up fired twice at tt and at
fast_hot. It was removed.

## Nulling resistor above the loop's unity gain

Raising the second stage to 6 uA with Rz at 19 units made the Miller zero fall well under the
unity gain, so the loop gain flattened at about 9 dB and crossed over at 1.8 MHz with negative
margin. Rz is now 8 units, with the second stage at 9 uA and Cc = 7.2 pF (61 to 82 degrees
over the corners and the crossings).

## Slow runs on the extracted core

With bg_core and bg_trim extracted, the trim string alone brings 284 finger devices, and every
operating point in the DC benches is a 20 us transient (ngspice's optran, so that the start-up
circuit picks the state). With the optran step at 50 ns one drift run took 4 min at tt. A
200 ns step gives the same figures in 1.7 min. KLU was tried as the solver and dropped: at ff,
125 C it left a 2 mV numerical chatter on isense, which held the step near 5 ns and made one
dnl run take over 30 min.

## Start-up hunting on the extracted core

With bg_core and bg_trim extracted, the start-up engaged two to five times per enable at tt,
slow_cold and the crossings (schematic: once everywhere), and at tt, -40 C 3 of 20 mismatch
samples did not start within 20 us: they sat near 0.32 V while the start-up released and
re-engaged up to 47 times. The first diagnosis blamed Cc's displacement current through the
replica alone, and four attempts on that basis did not fix it:

- Hysteresis of 22 and 30 units instead of 14: still two to five engagements.
- A slower pull-down (l = 8): two to three engagements, and 12 us of wake-up at ff, 1.62 V,
  -40 C.
- A release delayed by a weak NOR pull-up and a 0.85 pF gate capacitor: up to four
  engagements and a 0.695 V peak at fast_hot.
- Cc moved off x during the start-up onto the replica, with x held by a second replica: up to
  five engagements and peaks up to 0.77 V.

The branch currents at the release (tt, all nodes from 0 V) showed two causes. The amplifier's
bias lagged: the degenerated copy's 1 uA charges the 22 unit gates on ibias slowly, so when the
sensed current passed the trip the second-stage sink carried 0.05 to 1 uA of its 9 uA and the
tail a tenth of its bias. And the replica's gate was xr, behind the x-xr switch: Cc's
displacement current (about 3 uA) crossed that switch, whose drop held x up to 45 mV below xr,
so xm2 sourced 4 to 5 uA against the near-zero sink. At the release that excess pushed pg up,
the unbiased amplifier could not hold it, and the current fell under the re-engage point.

The fix (one engagement at every corner and at all 16 crossings, and all 20 mismatch samples
at tt, -40 C and at slow_cold start) has three parts in bg_amp:

- While engaged, a five-fold copy of the bias branch feeds its own five diode units, switched
  onto ibias, so ibias charges six times as fast at an unchanged level.
- The replica's gate is switched onto x, so the replica and xm2 share one gate voltage and the
  displacement current no longer moves it; released, the replica's gate goes to vdd.
- The replica sink is switched at its sources instead of its drain (see "Replica sink kick"
  below).

## Replica sink kick at the release

With the replica sink switched at its drain, xr fell from about 1.3 V to vss at the release,
and the gate-drain charge of the nine sink units pulled ibias down by 20 to 28 mV, a third of
the sink current, just as the loop took over (two engagements at tt). Switched at its sources,
the units' drains stay where they are and the kick is gone.

## Start-up aids that cost the loop or the supply current

Tried on the way to the fix above and dropped:

- A stronger replica drain switch (n w = 2, p w = 8, l = 0.5) on the diode replica: its drop
  shrank, but the bias still lagged, and tt and tt, -40 C still engaged twice (hard start-up
  from 0 V, schematic amplifier, extracted core).
- A replica two and three times as wide with the same nine sink units, so the second stage
  sources less than the sink while engaged: the release then overshot, vref peaked at 0.83 to
  1.0 V at tt and fast_hot in the same start-up runs.
- The bias doubled or tripled permanently (bias copy, resistor and diode scaled): one
  engagement at most corners, but the local loop through the bias moved up in frequency and
  took 8 to 24 degrees of margin, and the enabled current reached 42.3 uA at fast_hot against
  40 uA.
- The replica's gate tied to x directly: its 1.7 pF of gate on x, in triode with its drain and
  source at vdd, took 24 degrees at tt (42.6 degrees). Leaving its source and drain floating
  when released still cost 7 degrees at ff, 1.62 V, -40 C (53.5 degrees).
- Smaller bias units (w = 3, l = 1) for a faster ibias: worse, two to three engagements,
  because the drain-switched replica sink's kick on ibias grew with the faster node.
- A bias kick of about 1 uA from vdd into ibias while engaged: the sink ran at twice its
  level, xm2 followed it through the replica and the release dropped both at once (six
  engagements).
- A speed-up copy the size of the main bias branch: one engagement from 0 V, but after a
  200 ns power-down at ss, 1.62 V, -40 C the sink was still near zero at the release and vref
  peaked at 0.673 V against 0.66 V. Three times the main branch met the row at 0.642 V; five
  times, as kept, gives 0.614 V.
- A gate switch of w = 1: it lagged x by 40 mV while the replica's 1.7 pF charged, and the
  start-up hung at tt and fast_hot (over 100 engagements).

## Tail headroom at ss, low resistors, 125 C

At that crossing the amplifier's tail keeps 42.1 mV above saturation against the 50 mV of the
project's row (make crossings at commit 801c8d6, every cell extracted; 40.7 mV before the cells
were drawn), and every corner and every other crossing has 63 mV or more. The first three
attempts were each run at all 16 crossings with the loop bench, bg_core and bg_trim extracted:

- The pair widened to w = 80: 68.8 mV, but the margin fell to 30.3 degrees at ff, low
  resistors, 1.98 V, -40 C.
- w = 80 with a tail of two units and loads of w = 5.34: 84.8 mV, margin 50.5 degrees at the
  worst crossing.
- The same with Cc = 8.2 pF: 84.8 mV and 57.9 degrees, but the start-up engaged three times at
  ff, high resistors, 1.62 V, -40 C and at 1.98 V, 125 C.

The pair stays at w = 40 with three tail units, and the row stays listed with its best figure
of the kept design.

A fourth attempt was made on the drawn amplifier, centred, with Cc at 8 pF (Phase margin of the
drawn amplifier). The pair at w = 82.2 and 80 on two tail units, with loads of w = 5.2 so that
the second stage stays nine loads wide, kept 86 mV at the crossing and at least 53.7 degrees at
every crossing (make crossings, every cell extracted). But at ff, high resistors, 1.98 V, 125 C
the start-up engaged twice. It released 1.06 us after enable with vref at only 0.17 V, and the
core current fell back under the re-engage point 0.3 us later, because the two-unit tail slews
x a third slower. With the amplifier from its schematic it engaged once. It was not kept.

The noise work that followed changed the amplifier's bias line and its second stage, but not
the first stage (pair, tail and load are as in the kept design), so no fifth attempt was made
with it and the row stays listed with the same figure.

## Phase margin of the drawn amplifier

With bg_amp extracted the crossing ff, low resistors, 1.98 V, -40 C kept 49.6 degrees against 50
(make crossings, every cell extracted), where the schematic with wire estimates had 54.9. The
extracted x to z wiring and Cc's bottom plate to substrate add to the second stage's load, and
bg_mirror's drawn row adds to pg. In trials with the amplifier from its schematic at that
crossing, a ninth nulling-resistor unit cut the margin from 53.6 to 46.2 degrees, and Cc at 8 pF
raised it to 59.6. Drawn at 8 pF, the amplifier kept 56.2 degrees there, with the start-up
engaging once at every crossing, so Cc is now 8 pF.

## Drift over the mismatch samples

At tt, sample 18 drifted 51.1 ppm/C after trim, against the stretch row's 45 ppm/C. Its
amplifier held va and vb 1.46 mV apart, and with that offset cancelled by a series source the
sample drifted 24.3 ppm/C, so the amplifier's offset was taken to be the cause. The offset then
had 1.2 mV sigma over the 20 samples, three times the input pair's own share.

The split by source (`make split`, which runs benches/mismatch_split.py and leaves one device
group's mismatch in place at a time over the same 20 samples) shows that the amplifier's offset
is mostly its load mirror, but that the spread of drift is mostly MP1 against MP2. With the
design as it now stands, at tt:

| mismatch left in | offset sigma, loop bench | drift over 20 samples, drift bench |
| --- | --- | --- |
| every device | 1.02 mV | 14.4 to 43.5 ppm/C |
| input pair | 0.55 mV | |
| load mirror | 0.87 mV | |
| second stage, bias | 0.01 mV each | |
| whole amplifier | | 11.3 to 24.8 ppm/C |
| bg_mirror | | 16.9 to 36.1 ppm/C |
| MP1 and MP2 only | | 16.0 to 34.7 ppm/C |
| bg_core and bg_trim | | 16.8 to 25.9 ppm/C |

Every cell runs from its schematic in the split (`--schematic`), because the extracted netlists
cannot be split, so its samples are other parts than those of the rows. The offset's mean,
1.3 mV, holds the 0.9 mV designed in below. The typical part drifts 16.4 ppm/C in these runs.

Three changes to the amplifier were tried, each with the loop bench over the 20 samples and at
ff, 1.62 V, -40 C:

- The load mirror, the second stage and its replica in standard-Vt pfet_01v8. The offset sigma
  fell from 1.15 to 0.98 mV, but at -40 C the pair came near triode, the DC gain fell to 61 dB
  and the phase margin to 47 to 49 degrees.
- The load mirror at l = 8 and at l = 16. The offset sigma fell to 0.78 and 0.64 mV, but the
  load's gates pulled the mirror pole down to the loop's unity gain, leaving 49.6 degrees at ff,
  1.62 V, -40 C (l = 8) and 59.4 degrees at tt (l = 16, from 74.8).
- Centring the temperature curve. The typical part peaked at 25 C, so mismatch that tilts the
  curve one way cost far more than the other way. The inn side of the pair is now 2.75 % wider,
  a weak-inversion offset of about 0.9 mV that is proportional to temperature, and MP3 is 1.3 %
  longer to take the level it adds back off, so the typical part trims to code 16 again and peaks
  at 40 C. The typical drift fell from 24.2 to 16.4 ppm/C, and with bg_mirror, bg_startup and
  bg_hold extracted the 20 samples drift 9.6 to 42.1 ppm/C (sample 18). With every cell
  extracted, the CI run of commit 8b1aa20 gives 16.0 ppm/C for the typical part and 16.5 to
  41.7 ppm/C over the 20 samples, so the stretch row is met.

The third change was kept. The trimmed code also moves the peak, by about 5 C a code: the
same part peaked at 40 C at code 14 and at 30 C at code 16. Its cause was not looked into, but
the samples trim from code 11 to 24, so it adds to the spread.

What would cut the spread further is a larger MP1 and MP2 at the same overdrive. Doubling W and
L halves their current mismatch, but it puts four times the gate capacitance on pg, the loop's
second pole, and the second stage would need four times its current to keep the margin.

## Output current read from a DC sweep

The first model bench moved the string stand-in at ttop with a DC sweep of its source and took
the output source's drain dependence from the current. At tt, -40 C the current of every
point after the first came out about 10 nA off, with a sign that followed the sweep direction,
while vref and pg agreed with separate operating points to six digits. The early voltage read
that way was 19.4 V against 35.7 V from separate points, and the model's LSB came out 1.4 %
low (0.54 mV worst error at the code ends). A second source in series, swept in its place, gave
the same offset. The bench now alters the drop and runs a temperature sweep at each of three
drops, whose points agree with separate operating points, and the worst error fell to 0.03 mV.

## Model early voltage taken at one temperature

With the drain dependence measured only at the run's temperature, the model's LSB at 27 C was
2.456 mV from the tt run at -40 C and 2.465 mV from the run at 125 C, because the output
source's early voltage moves from about 36 V at -40 C to 46 V at 125 C (tt fit). The bench now measures it
at every temperature of the core sweep and the model carries it as a quadratic in temperature.
Both tt runs then give 2.4609 mV and an untrimmed code of 15.17.

## Unloaded half-adder sum in the controller flow

The first flow run of grus_wake_ctrl stopped in the slow timing session with two unannotated
drivers that have a net, `_410_/SUM` and `_413_/SUM`. Yosys's extract_fa had found half adders
in the sequencer's counter and comparisons and mapped them to sky130_fd_sc_hd__ha_1 cells whose
sum output drives a net with no load, so the route left it without wires and the extraction
without parasitics. We keep the rule that every driver with a net must be annotated, and the
flow now synthesises without the platform's adder map (`ADDER_MAP_FILE` empty), so ABC maps the
arithmetic to plain gates. At 10 MHz the few extra cells cost no timing.

## Model pin one step late at the end of exit

In the first run of the sequencer cases, vref was 0.60 V low on the first sample after hold_en
fell, whenever the pin had been held at 0 V through the exit after power-up. The model handed
the pin back to the core only at its next time step (50 ns in the controller bench), while the
bench looks 1 ns after the edge. The model now gives the pin the core's output as hold_en falls,
as the closing switches do. With hold_en low throughout, the model is unchanged.

## Hold switch sized on the binned models

The first balance of bg_hold's S2 took its kit figures from the binned library, where the
on-resistance per um of nfet_01v8 with its source at 0.6 V steps down by 30 % between 0.6 and
0.64 um fingers at ss, 1.62 V, -40 C, and where nf = 2 gave on-resistances that jumped by
factors of three between neighbouring widths. S2 was drawn as two 0.64 um fingers to sit just
past the step. The block run at slow_cold then gave 5.8 kOhm for S1 and S2 against 8.8 kOhm
expected, because the benches run the kit's continuous models, which have no such step. The
figures in bg_hold's header are now taken with the same model files the benches use. The
balance gives 1.02 um, S2 is two separate 0.55 um instances sharing the held-side strip, and
the block run agrees with the derivation to 2 % (7.5 kOhm, 0.54 mV of droop).

## Mismatch trim search in one deck

The first DC version of the trim bench's mismatch search ran a second `op` after the co-simulated
transient and branched on the sample with a netlist `.if`. The second analysis stopped the
d_cosim instance ("VVP simulation has already run"), and the netlist `.if` broke the kit's own
parameter expressions. The bench now runs one DC sweep of a code voltage that drives the trim
pins through B-source multiplexers keyed on the kit's mismatch switch, and searches the levels
with the tester comparator's rule in the control block. On samples 1 and 2 it gives the codes
of the co-simulated search (11 and 19) and the same vref to the six digits printed.

## Refresh bench clocked through the hold

The first refresh bench gated a free-running 10 MHz pulse source with a B-source, and one run
at tt took 11 min. The pulse's edges stay breakpoints while it is gated off, so the 1 ms hold
was stepped at 50 ns whatever the maximum step. The clock is now two pulse sources with a
pulse count each, one burst for the entry and one for the second refresh, and the run takes
1.5 min. A reset run whose second burst overlapped the first summed the two into a level with
no edges, and the controller stood still for 8 us.

## Co-simulation time reversal

At fast_hot the refresh bench logged "time reversal in Icarus Shim VPI" as en fell after each
sample, and after the power-down latch went into bg_startup the trim bench did the same at
fast_hot and the refresh bench at ss, 1.62 V, 125 C. d_cosim runs the controller only on
accepted steps. When an output comes out more than its delay before the end of the step that
carried the input, it cuts that step short, and if ngspice then rejects the shortened step it
goes back before the time the controller has already reached. A controller delay of 1 ns in
place of 100 ps cleared the first case only. The controller's inputs (clock, reset, start,
mode and request) now switch in 0.5 ns, under the 1 ns delay, so the step that carries an
input edge ends within the delay and is never cut. Both failing runs are clean with the same
figures (0.515 mV held error, trim code 15).

## Sampled noise over its budget

Each refresh freezes the output noise of the track onto C_H. The hold budget sets aside 0.4 mV
at 3 sigma for it, 133 uV rms, which the project's row sampled_noise holds. With C_H at 10 pF
and every cell extracted, the noise bench gave 188.7 uV in track mode and 132.4 uV and
838 nV/rtHz in continuous operation (CI run of commit 8b1aa20). The bench now splits both by
group from the per-device totals of the .noise runs (benches/noise_split.py), with every
device in a group and the groups added as powers checked against the run's total within 1 %.
Devices of an extraction are renumbered, so the groups are found from each device's cell and
the nets it touches, read from the run's own netlist. Before any change the split gave, with
every cell extracted (`signoff sim` of the noise bench at tt, commit 73ba343, on the transient
operating point that the next entry but one replaced):

| group | track mode, 10 Hz to 10 MHz (uV) | continuous, 10 Hz to 100 kHz (uV) |
| --- | --- | --- |
| MP1 to MP3 | 91.5 | 74.7 |
| bg_amp bias diode | 90.4 | 22.4 |
| input pair | 85.5 | 66.5 |
| PNPs | 67.3 | 64.5 |
| core and trim resistors | 48.1 | 37.2 |
| load mirror | 46.1 | 37.0 |
| second stage (sink and xm2) | 37.6 | 8.1 |
| bias branch in bg_mirror | 26.6 | 4.9 |
| nulling resistor | 24.6 | 4.1 |
| hold switches and C_H | 6.3 | 1.9 |
| tail, switches, start-up, trim switches, bench | 3.4 | 1.2 |
| total | 188.7 | 132.4 |

Most of it is white noise up to the track's pole, so every lever has a price, and each was
costed before one was drawn. The runs are `signoff sim` of the noise, supply, loop and wake
benches on copies of the netlists in which the changed cell comes from its schematic and
every other cell is extracted, each against a baseline with the same cells from their
schematics. Noise and current are at tt, the phase margin at ff, 1.62 V, -40 C (the lowest
crossing), and the peak after 200 ns off at slow_cold with its worst over both supply and
temperature ends in brackets. These runs used the transient operating point of the time, so
their noise figures scatter by a few uV. The charge is computed, not simulated. It takes the
C_H that would bring each lever to 133 uV if the noise power fell as 1/(C_H + 2.2 pF), which
the C_H runs follow to about 10 % and which runs low once the flicker part counts, a track of
2.3 time constants at ss, high resistors, 1.62 V, 125 C (0.51 us + 0.151 us/pF C_H, fitted to
the refresh bench there at 10 and 21 pF), a wake of 61 cycles plus any slower wake the lever
brings, and 0.098 pC a cycle for each uA of enabled current (refresh bench at tt).

| lever | change | sampled (uV) | current (uA) | margin (deg) | peak (V) | other cost | charge (nC) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| none | bg_amp from its schematic | 188.5 | 33.17 | 61.2 | 0.602 (0.615) | | 0.49 at 22 pF |
| C_H alone | 10, 13, 16, 19 and 22 pF, bg_hold from its schematic | 190.1, 168.1, 156.3, 140.9, 131.6 | 33.17 | unchanged | unchanged | 6 200 um2 more MIM at 22 pF | 0.50 |
| diode, 3 units | bg_mirror's bias copy tripled, sink copy ratio 3 | 174.0 (183.2 with bg_mirror schematic) | 35.02 | 56.9 | 0.602 (0.614) | pg load of the larger copy | 0.49 |
| diode, 9 units | copy ratio 1 | 168.3 (183.2) | 40.44 | 55.8 | 0.602 (0.614) | over the 40 uA limit | 0.54 |
| RC filter, res_high_po | 40 units and 2 pF between the diode and the sink gates, bypassed while engaged | 171.7 | 33.17 | 74.1 | 0.606 (0.636) | 3 000 um2, wake 0.9 us slower at slow_cold | 0.47 |
| RC filter, long nfets | 4 nfet_01v8 w = 0.55 l = 20 and 2 pF | 159.7 | 33.17 | 70.3 | 0.604 (0.620) | wake 4.6 us slower at slow_cold | 0.56 |
| capacitor on ibias | 4 pF MIM, start-up speed-up copy from 5 to 20 times | 173.2 | 33.17 | 73.6 | 0.602 (0.628) | 2 400 um2 | 0.45 |
| capacitor on ibias | 6 pF, speed-up 20 times | 167.4 | 33.17 | 74.5 | 0.617 (0.704) | peak over 0.66 V at ss, 1.98 V, -40 C | 0.43 |
| degeneration | 9 res_high_po units under each diode, tail and sink unit | 170.3 | 33.15 | 64.1 | 0.602 (0.615) | tail headroom 39 mV at fast_hot | 0.44 |
| pair current | tail of 6 units, pair 82.2/80, second stage w = 24 | 172.0 | 35.91 | 26.3 | 0.602 (0.614) | Cc would have to double | 0.48 |
| mirror length | MP1 to MP3 and the sense copy at l = 12 | 163.2 (184.7 with bg_mirror schematic) | 36.19 | 62.2 (66.6) | 0.613 (0.647) | bias current up with pg's lower level | 0.49 |
| second-stage current | six sink units instead of nine, with the 4 pF capacitor and C_H at 20.6 pF | 132.2 (130.3 with nine) | 30.28 | 61.5 (73.6) | 0.602 (0.614) | wake of vcore 0.8 us faster at ff, high resistors, 1.62 V, 125 C | 0.39 |

The capacitor on ibias is the cheapest cut of the bias line. It costs no current, and the loop
bench showed more phase margin with it, not less. The speed-up copy has to grow with it (about 4 uA for each pF on ibias,
the third review's finding N3), and 6 pF peaked over 0.66 V even so. The filters with a series
element cut more noise but slowed the wake, and the wake is paid in every refresh. The pair
current and the mirror length both cost current, phase margin or both. None of the bias-line
levers reaches 133 uV alone, and C_H alone would take 22 pF and about 0.50 nC a refresh against
the 0.45 nC that the project's row allows. What went in is the 4 pF capacitor on ibias with
the twenty-fold speed-up, the second stage on six sink units (it drew 27 % of the enabled
current, and six units cost under 2 uV of sampled noise), and C_H at 21 pF, with S2 balanced again for it. With the
cells drawn again and extracted, the CI run of commit 5feb389 gave 130.8 uV sampled, 808 nV/rtHz
and 130.6 uV continuous, and 0.437 nC a refresh at tt, with 30.3 uA enabled.

## Overshoot after a short power-down

With the reference settled and en low for 10 to 150 ns, vref peaked at 0.77 to 0.83 V at tt,
0.75 to 0.77 V at fast_hot and 0.71 to 1.02 V at slow_cold, against the 0.66 V of row
wake_peak. The wake bench of the time tried only 200 ns off, after which the core is fully
down. en drove the power-down directly, so a short low sent x to vdd, ibias to vss and pg up
without bringing the core current under the start-up's re-engage point. At the re-enable the
start-up stayed released, nothing held x on its replica, and x falling from vdd kicked pg down
through Cc as in "Wake-up overshoot from the Miller kick" above.

bg_startup now holds a power-down latch. Its internal enable (on and en_b) falls with en and
rises again only when en is high and lo shows the current under the re-engage point, so every
wake starts with the start-up engaged. A low shorter than the latch's set time (13.5 ns at ff,
1.98 V, -40 C, 18.4 ns at fast_hot, 29.3 ns at slow_cold, 34 ns at ss, 1.62 V, 125 C) leaves
the core untouched. The pg pull-up moved from bg_mirror into bg_startup, and bg_amp's
power-down switches take en_b. The wake bench now sweeps the off time from 10 ns to 1 us at
every corner and crossing, and the highest peak is 0.616 V. Off times stepped by 0.25 ps across
the set time at ff, 1.98 V, -40 C and by 5 ps at slow_cold gave either an untouched output or a
full wake with the same peak. Lows of 20 to 200 ns placed 0.3 to 2 us into a wake, at slow_cold
and at ff, 1.98 V, -40 C, peak at 0.615 V and settle within 5.6 us of the first enable.

## Pull-up glitch just under the latch's set time

With on and en_b taken straight from the latch's two nodes, a low of 18.7 to 18.9 ns at
fast_hot pulled on down to 0.34 to 0.38 V without setting the latch. For those nanoseconds the
pg pull-up and bg_amp's power-down switches half conducted, and vref peaked at 0.69 to 0.71 V.
Two inverters now buffer the latch, and a low just under the set time leaves on above 1.89 V.

## Miller capacitor still charged after a mid-length power-down

With the latch in place but only x pulled to vdd during the power-down, vref peaked at 0.64 V
after 50 to 150 ns off at slow_cold. After 100 ns off, Cc still held 0.42 V of its 0.48 V
working voltage when on rose again. bg_amp now also shorts x to pg through a small transmission
gate while powered down, as a long power-down would leave them. Cc is then down to 0.13 V when
on rises, and the same wakes peak at 0.604 V.

## Model bench's hold levels written against time

The first model bench run with the hold failed at its refresh step at tt. The deck
wrote the tracked and held levels with `wrdata` while the transient was the current plot, so
the two values were printed against the transient's time axis, with stray values after them, and
the fit rejected the file. The deck now puts them in a plot of their own with a row index as its
scale.

## Shared enable for the amplifier's power-down switches

bg_amp makes its own copy of bg_startup's internal enable with a local inverter from en_b.
Driving x's power-down switches straight from bg_startup's on, which also drives the pg
pull-up, saves that inverter, but the loop bench's phase margin at tt fell from 74.8 to
70.1 deg. The local inverter stays.

## Reset case landing before the hold

The refresh bench places its reset at a fixed time after the first sample's nominal opening.
After the controller's inputs were given faster edges, the opening moved 0.3 us later, and the
case named 0.2 us into the hold reset the controller 0.1 us before sample fell, in the last
cycle of entry. The run measured the held error all the same, and nothing showed the slip. The
bench now measures the opening and fails when the reset comes less than 0.15 us after it, before
en has fallen. The sweep starts at 0.3 us, which lands 0.2 us into the hold at 125 C, where the
opening comes one cycle later than at 27 C.

## Typical code moved by the centring offset

The 0.9 mV offset designed into the input pair raises the output at 27 C as well as tilting it,
so the untrimmed code at tt fell to 14.0 against the project's 16 +- 1. MP3 is now 6.08 um long
against 6 um for MP1 and MP2, which takes about 8 mV off the output and brings the code back to
15.8 (trim bench, tt, every cell extracted). The offset also adds 0.9 mV/R1 to every branch,
and the enabled current at tt rose from 33.20 to 33.26 uA (supply bench). The start-up's sense
copy now has MP3's length as well, so it still sees the output branch's current, and the
enabled current is back at 33.19 uA. bg_mirror's own bench scales the currents of MP3 and the
sense copy by the ratio of two kit devices of the two lengths before it compares the branches.

## Name clashes in the layout script

The four new cells were drawn apart and then merged into one script, where module-level names
from different cells collided. The amplifier's first array constants were named BIAS_W and
BIAS_L, which silently replaced bg_mirror's bias-copy size and broke its LVS, and bg_hold's
ISLAND_GAP of 0.34 um would have replaced bg_mirror's 0.4 um. bg_hold and bg_mirror also had an
ntap_strip of their own with different arguments. The constants now have names of their own
cell, there is one ntap_strip, and every drawn cell was compared with its separate drawing by an
XOR of the GDS before the merge was kept.

## Miller capacitor grown by its top-plate metal

The first drawing of Cc had a full metal4 top plate over its eight MIM units. Magic extracts
the MIM device from the capm area and then counts the metal4 over the metal3 bottom plate as
wiring, which added 335 fF (4.6 %) to Cc. The top plate is now one narrow metal4 strap and one
line of via3 over each column of units, and the extra capacitance is 41 fF.

## Loop bench reading the tail by its device name

The loop bench read the tail's vds and vdsat as `@m.xamp.xmnt1...`, a name that extraction
does not keep, so once bg_amp was drawn the tail headroom row could not be measured. The bench
now reads the tail's gate and drain voltages, which keep their names, and puts them on a kit
device of the tail unit's size in a second operating point.

The replica's gate first followed ibias through a voltage-controlled source. At fast_hot that
moved the loop bench's figures, with the offset equal to 0.1 uV: 77.0 dB of DC gain, 877 kHz
and 67.5 degrees against 76.5 dB, 796 kHz and 70.1 degrees without the replica or with its
gate on a fixed source. So the source changed a state that the transient settles into outside
va and vb, which was not found. The replica's sources are now plain sources set after the loop
gain, and the figures equal those of the deck without it.

## Planted circuit faults on drawn cells

mp3_narrow, nulling_resistor_short and hold_floating_middle were patches on the netlists of
bg_mirror, bg_amp and bg_hold. Once those cells were drawn, the runs simulate the extraction,
which the patch did not reach, and the patched netlist no longer matched the layout. Each patch
now changes the netlist and the layout script alike and remakes the layout, and mp3_narrow
became mp3_long, since MP3 is drawn as fingers of one width.

## Detector lagging the cell bench's ramp

bg_startup's own bench ramps the sense current up and down and takes the ratio of the
re-engage and release currents. With 400 us each way, slow_cold read 0.737 against 0.752 for a
slow ramp, because the detector at ss, -40 C lags the ramp. The ramp now takes 1.6 ms each way.

## Mismatch trim searches aborted by the comparator

With the start-up's sense copy lengthened, 3 of the 20 mismatch trim searches in CI stopped
with "dc simulation(s) aborted" after "Too many analog/event-driven solution alternations". In
those samples the level at one code of the DC sweep came within microvolts of the tester
comparator's threshold, where its event output flipped between iterations. The mismatch
searches read the levels in the control block and never use the comparator, so it now sees 0 V
in a mismatch sample, and all 20 searches complete.

## Controller clock edge counted twice

With the same pins, the refresh bench opened its first sample at 42.052 us at tt, 27 C and at
41.952 us at tt, 125 C, so the controller saw one clock edge more in one run. Its inputs
crossed through an adc_bridge with in_low at 0.35 vdd and in_high at 0.65 vdd, which gives an
unknown state between the two. An accepted analog step that lands inside a 0.5 ns clock edge
then hands the controller 0, x and 1 in turn, and Verilog takes both 0 to x and x to 1 as a
rising edge. Whether a step lands there follows the analog solution, which is why the count
moved with the corner. With the controller's inputs printed over the entry, the run at 125 C
had clk at x at 22.150 us, on a rising edge inside the first track, and the run at 27 C had x
only on falling edges (12.100 and 13.100 us), which no flop counts. The refresh and trim benches
now bridge every controller input at one threshold, half the supply, so no input is ever x.
The refresh bench prints the whole cycles from en's rise to sample's fall for the entry
(entry_cycles) and the second refresh (sample_cycles), and fails when either time lies more
than 10 ns off a whole cycle. Both read 300 and 160 at tt, at tt with 125 C, at slow_cold and at
fast_hot, and the first sample opens at 42.052 us in all four runs. The reset cases keep their
times, so the first of them (0.3 us) now lands 0.2 us into the hold at any temperature.

## Speed-up resistor cut off from vdd

Drawn at w = 160 as sixteen fingers of w = 10, the speed-up copy raised the amplifier's switch
row by 4 um, and with it the vdd rail where the vdd riser began. The metal2 track that brings
vdd to the speed-up resistor now lay below the riser, so its via2 stood on a lone metal3 pad:
LVS found the resistor's vdd end on a net of its own, and both DRC decks flagged the pad's
area (met3.6). The riser now starts at the lower of the rail and the track. In the same run a
via1 placed on a tap centre off the 5 nm grid snapped to 0.155 um (via.1a_b), so the speed-up
diodes' taps are contacted on the grid.

## Operating point carrying the transient's charge currents

The noise, loop and psrr benches take their operating point from a transient from power-up
(optran), because a plain operating point of the self-biased core can land at zero current.
ngspice keeps the last step's device state as the operating point, and with the trapezoidal
rule the PNPs' junction charge currents keep ringing from step to step long after the voltages
have settled. So the stored base current, which sets the PNPs' flicker noise, and their small-
signal conductances carried a share of the last step. Q1's stored base current read 156 nA in
one run and 262 nA in another that only ended the transient at 1.3 s instead of 1 s, and the
1 kHz density moved from 818 to 955 nV/rtHz, while vref, va, vb and pg agreed within a few
microvolts between such runs. Across
netlists that differed only in C_H, the PNP group's track-mode share jumped between 55 and
64 uV, and the same design read 70.1 degrees of phase margin at fast_hot in the plot deck and
67.4 degrees in the loop bench, whose operating points had the PNPs' gpi at 12.2 and 0.87 uS
with equal base current.

The three benches and their plot decks now run the operating-point transient by Gear and to
1 ms, so it ends on long steps. With that, the noise bench gave 810.2 to 810.7 nV/rtHz,
130.78 uV and 135.07 to 135.08 uV in seven runs whose transients ended at 1 ms to 2 s on steps
of 1 us to 200 ms, on one netlist (C_H at 19 pF, bg_amp from its schematic), where trapezoidal
runs of the same netlist had spread over 722 to 955 nV/rtHz and 132.4 to 137.4 uV. A Gear
transient of only 20 us on 200 ns steps still read 747 nV/rtHz, so the length matters as well
as the method. Each operating point takes about 3 s more.

## Start-up engaging twice at the high-resistor 1.98 V crossings

With the bias line capacitor and the twenty-fold speed-up, the start-up engages twice per enable
at the four crossings with high resistors and 1.98 V (ss and ff, -40 and 125 C, make crossings at
commit bf57505, every cell extracted). The output still settles to 0.5996 V or more and peaks at
0.613 V at most, and every corner and every other crossing engages once. Two things meet at the
release there. At ss, 1.98 V, -40 C the start-up releases 0.75 us after enable with ibias still
33 mV under its level, because the speed-up stops with the 4 pF not yet charged, so the sink runs
short, pg rises and the current dips under the re-engage point (bg_amp from its schematic). With
a forty-fold copy at ss, 1.98 V, 125 C, ibias was in place at the release, but va stood 23 mV over
vb and the amplifier, at full bias, lifted pg from 0.97 to 1.02 V, far enough for the same dip.
The waveform of the kept design at 125 C was not examined. Three attempts, with the startup bench
at those crossings:

- Speed-up copy at thirty and at forty times (bg_amp from its schematic): once at -40 C, but twice
  at 125 C, since a faster bias makes the amplifier's lift at the release stronger.
- Bias line capacitor at 3 pF with the twenty-fold copy, from its schematic: once at both. Drawn
  as three of Cc's units and extracted, it engaged twice at ss, 1.98 V, 125 C and at ff, high
  resistors, 1.98 V, both temperatures, and the sampled noise rose to 131.7 uV.
- The 4 pF capacitor as drawn: twice at the four crossings above.

The 4 pF design is kept and the case is listed in signoff/pending. A fix would have to hold the
amplifier back for the first few hundred nanoseconds after the release, or keep the speed-up
on until ibias has reached its level, rather than trade one temperature against the other.

## Wake of vcore growing with its window

WAKE_CYCLES covers the slowest wake of vcore to within 0.25 mV, with C_H held apart, plus 20 %.
The refresh bench reads that wake against vcore's own level over the last microsecond before
sample rises. At ff, high resistors, 1.62 V, 125 C it read 5.16 us with 61 wake cycles, which
set 62, then 5.24 us with 62 and 5.39 us with 64 (refresh bench at that crossing). So vcore is
still creeping by a fraction of 0.25 mV at the end of the window, and each longer window moves
its own reference. Against vcore's level over the last microsecond of the track instead, the
wake reads 5.63 us there, but that level is taken with S1 closed, and with S1 open its leakage
from m at vdd (about 2 nA at ff, 125 C) lifts vcore by about 0.25 mV through R3, so it measures
the hold switch as much as the wake. A first run with 150 wake cycles to find the end of the
creep failed: with that many cycles the exit after reset still ran when refresh mode rose at
12 us, so the entry started late and the bench's edges no longer matched its stimulus. The bench
now raises refresh mode after that exit, and with 150 cycles the wake read 5.72 us there. The
rule would then need 69 cycles, and at about 3.0 pC a cycle at tt the charge of a refresh would
go from 0.437 to about 0.458 nC, over the 0.45 nC of row refresh_charge_tt. So in this design the
rule and the charge row cannot both be met. The sequencer keeps 62 cycles, the hold row is met at
every corner and crossing with them (1.05 mV at worst), and the rule stays listed.

## Floating middle node no longer caught by the hold row

The planted fault hold_floating_middle leaves the drain of bg_hold's pull-up P open, so m floats
in hold and S2's channel leaks as well as its junction. With C_H at 10 pF it took row hold over
2.45 mV at fast_hot. With C_H at 21 pF the same leakage droops the held node half as far, and
the CI run of commit 5feb389 read 2.24 mV under the fault against 0.46 mV without it, so the row
no longer fails. The entry stays as a listed miss. The same patch is aimed at bg_hold's own droop
row as hold_floating_middle_droop, which reads 2.21 mV against 1.2 mV at fast_hot.

## Stretch drift row missed after the amplifier was drawn again

The stretch row drift_mismatch (45 ppm/C on every mismatch sample) was met at 41.7 ppm/C before
the noise work. In the CI run of commit 5feb389, sample 7 drifts 45.4 ppm/C at code 21 with an
amplifier offset of 0.76 mV, and the other 19 samples stay within 15.0 to 38.4 ppm/C. bg_amp's
device list changed (six sink and six replica units fewer, fifteen speed-up diodes and the bias
line capacitor more), which changes the amplifier's mismatch in every sample. Whether the design
or the new draws moved sample 7 was not separated. A run of that sample's drift deck with its
temperature curve printed was started and stopped after 16 minutes without a result. The row is
listed as stretch_drift_mismatch.

## Start-up held short of its release at the cold end

At ff with low resistors, 1.62 V and -40 C, one mismatch sample of 20 did not wake from a
settled power-down. vref hunted near 0.28 V while the start-up released and engaged again, 89
times in 40 us (sample 7, `signoff sim` with every cell extracted). Without mismatch, an
operating point with the start-up engaged held vref at 0.326 V at tt, 1.62 V, -40 C, extracted
and schematic alike. There det sat at 0.72 V, so the pull-down on det carried 0.25 uA, just what
xm2 sourced over its sink in hold, and det_b never switched. The startup rows ran from 0 V at
slow_cold and at tt, -40 C, and the DC benches take their operating point from a transient, so
neither case was run.

Two faults met there. The balanced detector trips near half the supply, which at 1.62 V and
-40 C put the release at 56 to 58 % of the regulated current (pg swept down slowly, schematic).
There vb stood less than 5 mV under va, at the edge of the offset-held region, which reaches
56 % at -40 C at every process. A released part whose offset outweighed that fell back and
engaged again. And the pull-down, gated by det, faded to nothing before the trip. The reason
given for row startup_mismatch_cold, that the offset-held state is widest at ss, did not hold:
it is as wide at every process at -40 C, and the release sat lowest at ff.

Three attempts, each run with the startup and wake benches at the corners and crossings and
with 20-sample wakes from a settled power-down at ff, 1.62 V, -40 C and at eight other
conditions (`signoff sim` of copies, bg_startup from its schematic, the schematic draws being
other than the extracted ones):

- The pull-down gated by lo, with no fade. No engaged balance was left, but the release stayed at
  57 %, one sample still hunted near 0.28 V and nine engaged twice.
- A detector with a weak long pfet on 27 units, which trips a little above an nfet threshold and
  released at 65 to 91 % of the regulated current, its output still fading the pull-down, and a
  floor device pulling 2 uA or more. Every sample started at ff, 1.62 V, -40 C, but every sample
  at 1.98 V and -40 C engaged twice. The sharper detector left the pull-down at 15 uA until the
  release, so pg was still falling, the replica carried Cc's displacement current, and at the
  release xm2 sourced 5 uA over a sink whose bias was not yet up. The current fell under the
  re-engage point. Wider hysteresis, ratios of 0.63 down to 0.53, still engaged twice, and would
  have left the 0.70 to 0.80 of bg_startup's own row.
- Kept: a second detector of the same kind reads isense, seven units above the release tap, and
  eases the main pull-down off at 81 % of the release current, so the floor alone brings the core
  to the release and pg is nearly still when lo cuts it.

On the kept design a detector pfet of l = 8 engaged twice at fast_hot, and a floor of l = 8
twice at 1.98 V and -40 C, because the floor's own kick at the release grows with it (both
schematic). With every cell extracted the kept design releases at 76 to 82 % of the regulated
current at 1.62 V and -40 C, 86 to 91 % at 1.98 V and -40 C and 64 to 75 % at 125 C, with vb
9.4 mV or more under va, and its floor pulls 2.0 uA net or more (startup_pull bench, make
crossings at commit 60cf094 and the CI run of commit 6b4870e). In that CI run all 20 samples at
ff, 1.62 V, -40 C woke in 2.43 to 2.52 us and the start from the engaged guess took 1.89 us. Of
the four crossings of Start-up engaging twice at the high-resistor 1.98 V crossings, only ff,
high resistors, 1.98 V, -40 C still engages twice, and it stays listed. The charge of a refresh
at tt rose from 0.437 to 0.446 nC against the row's 0.45 nC.
