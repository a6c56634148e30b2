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
of 19 units the margin is 58 to 64 degrees over the three corners.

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
5.8 pF value is kept, the wake-up at ss, 125 C is a project row (met), and the phase margin at
ff, 1.62 V, -40 C is a project row that stays on the pending list with its figure.

| crossing | startup (V, engagements) | wake (us) | phase margin (deg) | PSRR 10 kHz (dB) |
| --- | --- | --- | --- | --- |
| ss, high res, 1.62 V, 125 C | 0.600, 1 | 9.0 | 73 | 44.2 |
| ff, low res, 1.62 V, -40 C | 0.598, 1 | 4.5 | 45.5 | 52.3 |

These are schematic runs of `signoff sim` with `--at` on the slow_cold and fast_hot corners.
The crossing of resistors against transistors was not run.
