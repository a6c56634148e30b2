# Grus-Wake 0.6 V duty-cycled reference

Grus-Wake is a 0.6 V bandgap reference for a SKY130 microcontroller. It feeds the ADC reference
buffer and the brown-out comparator, and it is meant to be switched on for each conversion or
check and off in between. From enable it settles to within 1 mV in under 5 us at every corner,
and it draws a few nA when off. A 5-bit trim string at the ground end of the output resistor
sets the level in 2.45 mV steps, and the on-chip controller trim_search finds the code against a
tester comparator in one pass at production test. In refresh mode the core sleeps between
short wake-ups while a 21 pF hold capacitor keeps vref within 1 LSB, for about 0.45 uA on
average at one refresh a millisecond.

The core is a Banba current-mode bandgap with pnp_05v5 devices at 1:8 and res_high_po
resistors, all of one resistor unit, closed by a two-stage Miller amplifier with an
nfet_01v8_lvt input pair. The trim switches are nfet_01v8 devices sized by worst-case
balancing, so that a switch's on-resistance error at slow and hot equals its leakage error at
hot. The derivation heads `cells/bg_trim.spice`.

![the six drawn cells: bg_core and bg_trim, bg_mirror and bg_amp, bg_startup and bg_hold](layout.png)

## Ports

| port | direction | level | function |
| --- | --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V | one supply domain |
| en | in | vdd | 1 enables, 0 powers down |
| hold_en | in | vdd | 1 attaches the hold capacitor and hands the output switches to sample (refresh mode), 0 keeps them closed |
| sample | in | vdd | 1 closes the output switches while hold_en is high |
| trim[4:0] | in | vdd | output rises with the code, 1 inserts the segment |
| vref | out | 0.6 V | to the ADC reference buffer and the brown-out comparator |

## Operating conditions

| condition | min | max | unit |
| --- | --- | --- | --- |
| supply vdd | 1.62 | 1.98 | V |
| temperature | -40 | 125 | C |
| load on vref | | 2 | pF |
| tester load on vref during trim | | 20 pF and 1 nA | |

The benches drive en, hold_en, sample and the trim pins from vdd-level sources through 1 kOhm
with edges of a few ns. vref is a high-impedance output (about 115 kOhm to vss at mid code), so it must only see
gates, and the tester connection must be removed after trim.

At enable the start-up pulls the PMOS gate line down until a copy of the core current, read on a
string of core-unit resistors, passes its trip. Its detectors are inverters with a weak long
pfet, so each trips near an nfet threshold, which falls with temperature like the edge of the
core's offset-held low-current region (the currents where va and vb sit on their resistors
alone and the amplifier's offset would decide the way). One detector eases the main pull-down
off at 81 % of the release current, and a weak floor device carries the core on to the release,
so no balance holds it short of the release and pg is nearly still when the amplifier takes
over. The release comes at 76 to 91 % of the regulated current at -40 C and 64 to 75 % at
125 C, and the start-up re-engages at about 0.77 of that.

A power-down, once begun, lasts until the start-up has re-engaged, so every wake starts as from
a settled power-down whatever the length of the low on en. A low shorter than 13.5 ns (ff,
1.98 V, -40 C) to 34 ns (ss, high resistors, 1.62 V, 125 C) is ignored. The wake bench tries
lows from 10 ns to 1 us.

## Electrical characteristics

Every figure below comes from one run, CI's `signoff run signoff/grus_wake.toml` on a clean
clone of commit 6b4870e on 2026-12-26 (the CI run), unless another run is named. "Extracted
macro" means that every cell (bg_core, bg_trim, bg_mirror, bg_amp, bg_startup and bg_hold) is
simulated from its layout, by capacitance-only extraction in Magic, and the top keeps its
estimates for the wires between the cells. "Model" means the real-number model fitted in the
same run. Min and max are taken over the corners tt (1.8 V, 27 C), slow_cold (ss, high
resistors, 1.62 V, -40 C) and fast_hot (ff, low resistors, 1.98 V, 125 C) and, where a row says
so, over 20 fixed-seed mismatch samples at tt. Typ is tt without mismatch. Continuous operation
is measured with hold_en low, so the hold switches sit in the output path.

| parameter | conditions | min | typ | max | unit | source |
| --- | --- | --- | --- | --- | --- | --- |
| output after trim | 27 C, 1.8 V, trim_search and tester comparator, corners | 0.60013 | 0.60062 | 0.60120 | V | extracted macro |
| error after trim | as above, corners | 0.022 | 0.102 | 0.200 | % | extracted macro |
| error after trim | as above, 20 mismatch samples | -0.208 | | 0.279 | % | extracted macro |
| untrimmed code | code that trims the part, from the level at code 16, corners | 15.57 | 15.80 | 15.99 | | extracted macro |
| untrimmed code | as above, 20 mismatch samples | 7.95 | | 21.30 | | extracted macro |
| LSB | mean step over 32 codes, -40 and 125 C | 2.442 | 2.445 | 2.449 | mV | extracted macro |
| LSB | 27 C, 1.8 V, tt | | 2.454 | | mV | model |
| DNL | largest magnitude, -40 and 125 C | | 0.017 | 0.020 | LSB | extracted macro |
| smallest step | -40 and 125 C | 0.991 | 0.992 | | LSB | extracted macro |
| drift, box method | -40 to 125 C at the trimmed code, corners | 15.9 | 15.9 | 18.8 | ppm/C | extracted macro |
| drift, box method | as above, 20 mismatch samples | 15.0 | | 45.4 | ppm/C | extracted macro |
| wake-up | enable to within 1 mV, from a settled power-down, 2 pF | | 2.68 | 3.53 | us | extracted macro |
| wake-up | as above, after 30 ns to 1 us off | | 2.87 | 3.71 | us | extracted macro |
| wake-up | ss, high resistors, 1.62 V, 125 C | | | 3.68 | us | extracted macro |
| wake-up | from a settled power-down, 20 mismatch samples at ff, low resistors, 1.62 V, -40 C | 2.43 | | 2.52 | us | extracted macro |
| low on en that powers down | wake bench's off-time sweep, corners and both supply and temperature ends; 10 ns is ignored everywhere | | | 50 | ns | extracted macro |
| peak of vref after enable | first wake and after 10 ns to 1 us off, corners, and both supply and temperature ends of slow_cold and fast_hot | 0.602 | 0.606 | 0.610 | V | extracted macro |
| output 20 us after enable | every node from 0 V, and from a 0.3 V output, corners | 0.5992 | 0.6006 | 0.6006 | V | extracted macro |
| output 20 us after enable | from 0 V, 20 mismatch samples each at slow_cold and at tt, -40 C | 0.584 | | 0.622 | V | extracted macro |
| start-up engagements | per enable, corners | | 1 | 1 | | extracted macro |
| start-up release | core current at the release over the regulated current, pg swept down, corners | 72.0 | 77.7 | 82.2 | % | extracted macro |
| start-up pull on pg | least net pull before the release, pg swept down, corners | 2.07 | 3.24 | 3.96 | uA | extracted macro |
| amplifier drive at the release | vb under va, pg swept down, -40 C at 1.62 and 1.98 V, corners | 9.4 | | 22.5 | mV | extracted macro |
| start from an engaged operating point | to within 1 mV, tt, 1.62 V, -40 C | | 1.89 | | us | extracted macro |
| supply current, enabled | corners | 25.7 | 30.3 | 36.4 | uA | extracted macro |
| supply current, power-down | codes 0 and 31, corners | 0.39 | 0.88 | 6.9 | nA | extracted macro |
| PSRR | 10 kHz, mid code | 51.4 | 53.1 | 53.9 | dB | extracted macro |
| PSRR | 100 Hz | 60.4 | 63.1 | 65.6 | dB | extracted macro |
| PSRR | 1 MHz | 23.2 | 25.7 | 26.2 | dB | extracted macro |
| loop gain at 10 Hz | loop broken at pg | 77.1 | 81.0 | 81.0 | dB | extracted macro |
| unity-gain frequency | as above | 0.65 | 0.74 | 0.81 | MHz | extracted macro |
| phase margin | as above | 64.9 | 73.8 | 81.2 | deg | extracted macro |
| phase margin | ff, low resistors, 1.62 V, -40 C | 61.1 | | | deg | extracted macro |
| amplifier tail vds - vdsat | operating point | 73.5 | 188 | 251 | mV | extracted macro |
| amplifier input offset | vb - va with the loop closed, 20 mismatch samples, 0.9 mV of it designed in | -0.52 | 1.23 | 3.10 | mV | extracted macro |
| output noise density | 1 kHz, continuous, tt | | 808 | | nV/rtHz | extracted macro, estimate from .noise |
| output noise | 10 Hz to 100 kHz, continuous, tt | | 130.6 | | uV rms | extracted macro, estimate from .noise |
| output noise | 10 Hz to 10 MHz, track mode, C_H attached, tt | | 130.8 | | uV rms | extracted macro, estimate from .noise |

The specification sets the enabled current at typical only (40 uA, met with 30.3 uA). At
fast_hot, with the low resistor corner, it is 36.4 uA, since the branch currents scale as
VBGeff/R2.

The amplifier's input pair is ratioed on purpose (bg_amp's netlist gives the reason). Its
offset, about 0.9 mV and proportional to temperature, puts the peak of the temperature curve
near 40 C, the middle of the range, where mismatch can tilt the curve either way at the least
cost in drift. The split of the offset and of the drift by mismatch source is in Design
failures (Drift over the mismatch samples). Since the amplifier was drawn again for the noise
work, one of the 20 samples drifts 45.4 ppm/C against the stretch row's 45, which is listed.

The crossings outside the three corners (slow with low resistors, fast with high, each at both
supply and temperature ends) are in doc/crossings.md, from `make crossings` at commit 60cf094
with every cell extracted. CI's project rows cover the crossings where a figure was found low
before: the wake-up at ss, 1.62 V, 125 C, the phase margin at ff, 1.62 V, -40 C, the peak at
both supply and temperature ends, the hold at ss, 1.62 V, 125 C, and the start-up at -40 C
(20 mismatch samples waking at ff, 1.62 V, the engaged operating point and the pull at tt and
ff, 1.62 V, and the drive at the release at both supply ends).

## Typical curves

All plots come from `make plots` on 2026-12-26 at commit 6b4870e, the design of the CI run,
with every cell extracted. The decks are in benches/plots. PSRR at 10 kHz and the phase margin
agree with the table to the digits shown. The plot decks' wake-up reads 2.70, 3.54 and 2.48 us at
tt, slow_cold and fast_hot against the table's 2.68, 3.53 and 2.45 us, because the plot decks
save whole curves with their own steps.

| | |
| --- | --- |
| ![vref against temperature](drift.png) | ![wake-up](wake.png) |
| ![PSRR](psrr.png) | ![trim transfer and DNL](trim.png) |
| ![loop gain and phase](loop.png) | |

The level at code 16 peaks near 40 C, where the amplifier's designed offset puts it, and the
three curves run nearly parallel because every resistor is of the one unit. After enable, vref
stays near 0 V for 0.7 to 1.3 us while the start-up acts, rises with a kink near 0.3 V where the
amplifier takes over, and approaches its level, with 1.5 mV of overshoot at fast_hot and none at
the other corners. A dip of 6 to 8 mV below 0 V follows the enable edge, because MP3's channel
draws part of its charge from vref as the start-up pulls pg down, before MP3 conducts. PSRR is
60 to 66 dB at low frequency, falls above about 2 kHz, and reaches its lowest near 2 MHz, about
21 dB at every corner, with a bump of a few dB near 0.7 MHz at tt and slow_cold.

## Trim

The part is trimmed once at 27 C and 1.8 V. The tester connects a comparator to vref with its
threshold at 0.6 V + LSB/2 (0.60125 V) and raises start together with en. trim_search holds code
16 for WAKE_CYCLES (230 cycles of its 10 MHz clock, 23 us) while the reference wakes, then tries
the five bits from the MSB down. Each trial is held for SETTLE_CYCLES (170 cycles, 17 us, set by
the tester's 20 pF behind the hold switches), and a bit is cleared when the comparator reports
vref above the threshold.
After the fifth trial done rises and the pins hold the result, which the microcontroller stores.

After every reset the pins carry stored_code, so a trimmed part returns to its code without a
search. A search needs a fresh rising edge of start: a start that is already high when reset is
released is ignored until it has been seen low.

| pin | direction | function |
| --- | --- | --- |
| clk | in | 10 MHz |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge starts a search, ignored while busy |
| cmp | in | tester comparator, asynchronous, two-flop synchroniser |
| stored_code[4:0] | in | code driven on trim[4:0] from reset until a search starts |
| trim[4:0] | out | to the reference's trim pins |
| busy | out | high during a search |
| done | out | high after a search until the next start or reset |

The controller's figures come from the CI run.

| bench | figure | limit | result |
| --- | --- | --- | --- |
| ctrl | searches and cases checked (every final code 0 to 31 reached, every refresh state and mode change) | at least 32 | 92 |
| ctrl | failures | 0 | 0 |
| reset | outputs unknown after reset, or trim other than stored_code, in 11 reset scenarios | 0 | 0 |
| flow | router violations, stock OpenROAD flow on sky130_fd_sc_hd | 0 | 0 |
| flow | setup slack at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners, 5 % derate | at least 0 | 9.39 and 9.81 ns |
| flow | hold slack at the slow and fast corners, 5 % derate | at least 0 | 0.63 and 0.16 ns |

The flow and its constraints are described in doc/flow.md.

## Refresh mode

In refresh mode the core sleeps between short wake-ups while a hold capacitor keeps vref at its
level, so the ADC reference buffer and the brown-out comparator still see 0.6 V and the average
current falls to about half a microampere. bg_hold sits between the core's output vcore and the
pin. Two series switches S1 and S2 connect them, and while both are open a small PMOS pulls
their middle node to vdd, so S2's gate sits 0.6 V below its source and only its held-side
junction leaks. C_H (cap_mim_m3_1, 21 pF at tt) hangs on vref with its bottom plate switched to
vss by K. S2 is sized by worst-case balancing of its on-resistance at slow_cold against its
junction leakage at fast_hot, and the derivation heads `cells/bg_hold.spice`. With hold_en low
the switches are closed and K is open, so continuous operation sees only the switches'
on-resistance (1.7 to 7.5 kOhm).

| pin | block | direction | function |
| --- | --- | --- | --- |
| hold_en | grus_wake | in, vdd level | 1 attaches C_H and hands the switches to sample |
| sample | grus_wake | in, vdd level | 1 closes the switches while hold_en is high |
| refresh_mode | grus_wake_ctrl | in | 1 runs the refresh mode, read as a level |
| refresh | grus_wake_ctrl | in | a rising edge requests a refresh, latched |
| en_in | grus_wake_ctrl | in | enable in continuous mode |
| en, hold_en, sample | grus_wake_ctrl | out | to the macro |
| ready | grus_wake_ctrl | out | vref carries a completed track |
| idle | grus_wake_ctrl | out | clk may stop |

grus_wake_ctrl runs the mode on its 10 MHz clock. WAKE_CYCLES is 62 (6.2 us), the slowest wake
of vcore to within 0.25 mV with C_H held apart (5.16 us at ff, high resistors, 1.62 V, 125 C)
plus 20 % as first measured. That figure grows with the window (5.24 us with 62 cycles), which
is listed as open. TRACK_CYCLES is 85 (8.5 us), 2.3 time constants of the slowest track (3.68 us at ss,
high resistors, 1.62 V, 125 C), which takes a 1 LSB error to 0.1 LSB, and TRACK_FIRST_CYCLES is
320 (32 us), which brings C_H from anywhere between 0 V and vdd to within 0.1 LSB. The wake and
the time constants come from the refresh bench at every crossing (doc/crossings.md).

| state | en | hold_en | sample | leaves for |
| --- | --- | --- | --- | --- |
| continuous | en_in | 0 | 0 | enter, while refresh_mode is high and no search is busy |
| enter | 1 | 1 | 1 after WAKE_CYCLES | hold after TRACK_FIRST_CYCLES of sample, ready rises |
| hold | 0 | 1 | 0 | refresh on a latched request, exit when refresh_mode is low |
| refresh | 1 | 1 | 1 after WAKE_CYCLES | hold after TRACK_CYCLES of sample |
| exit | 1 | 1, then 0 | 0 | enter or continuous after WAKE_CYCLES + 1 cycles |

Enter and refresh end with one cycle of sample low and en high, so S2 opens while the core
still drives it. Inside bg_hold the gates are phased from the close request so that S1 closes
before S2 and S2 opens before S1 and before the pull-up acts, which keeps vdd away from the held
node. A reset enters exit with en high, hold_en high and sample low, so vref stays held while
the core wakes, and with refresh_mode still high the controller then enters again.

The microcontroller must follow three rules:

- The brown-out comparator is masked while ready is low. Attaching an empty C_H at entry pulls
  vref down by up to C_H/(C_H + C_L) for about 20 us.
- rst_n must not come from the brown-out comparator. The comparator would lose its reference
  as it trips and could release the reset while vdd is still low.
- A refresh is requested at least once per longest interval below. The clock may stop while
  idle is high.

The figures below come from the CI run (extracted macro). The bg_hold-alone rows are bg_hold's
extracted cell with an ideal source, from its own configuration in the same CI run
(signoff/bg_hold.toml). The refresh bench co-simulates grus_wake_ctrl in Icarus with its clock
in bursts: entry, a 1 ms hold and a second refresh. The held error is the largest distance of
vref from the core's settled level between the two sample openings, 1 ms apart. It is split at
S2's gate edge into the droop over the hold and the kick as the next track starts, when S2
closes onto the middle node's charge. The reset case runs at tt only, with the reset 0.3, 1, 10,
100 and 900 us after the sample opens.

| figure | tt | slow_cold | fast_hot | ss, 1.62 V, 125 C | limit | unit |
| --- | --- | --- | --- | --- | --- | --- |
| held error over 1 ms | 0.481 | 0.190 | 0.464 | 0.358 | 2.45 | mV |
| droop over the hold | 0.236 | 0.190 | 0.464 | 0.358 | | mV |
| kick as the next track starts | 0.481 | 0.153 | 0.390 | 0.191 | | mV |
| vref against settled level as ready rises | 0.007 | 0.042 | 0.002 | 0.030 | 2.45 | mV |
| entry until ready | 38.25 | 38.25 | 38.25 | 38.25 | | us |
| clock cycles from en's rise to sample's fall, entry and refresh | 382, 147 | 382, 147 | 382, 147 | 382, 147 | | |
| charge of one refresh | 0.446 | 0.375 | 0.535 | 0.386 | 0.45 at tt | nC |
| average supply current, 1 ms interval | 0.445 | 0.375 | 0.543 | 0.391 | 1 at tt | uA |
| wake of vcore to 0.25 mV, C_H held apart | 2.82 | 3.30 | 3.81 | 4.23 | | us |
| track time constant | 2.81 | 3.48 | 2.31 | 3.66 | | us |
| held error from a reset in mid-hold until ready rises again | 0.465 | | | | 2.45 | mV |
| bg_hold alone: droop over 1 ms | 0.0004 | 0.0004 | 0.307 | | 1.2 | mV |
| bg_hold alone: step as S2 opens | -0.046 | -0.022 | -0.083 | | | mV |

The average current is the charge of one refresh spread over the interval, plus the hold
current. At tt one refresh takes 0.446 nC and the hold draws 0.058 nA, so an interval of T ms
gives about 0.45/T uA. The plot comes from `make plots` (the refresh bench at each corner). The
kick is the larger part at tt. It is the middle node's charge, left from the pull-up, which
reaches vref as S2 closes 47 ns after S1, and it decays with the track. It was not lowered, since
the held error keeps four fifths of 1 LSB in hand.

![average current against refresh interval](refresh.png)

The longest interval that keeps 1 LSB follows from the droop rate of the bg_hold block runs,
after the opening step and the 0.25 mV tracking budget. The table is from bg_hold's extracted
cell in its own configuration in the CI run (hold_block bench, longest_ms_85 and longest_ms_125).
At 27 C and below the droop over 0.9 ms is below the 0.1 uV resolution of the run at slow_cold
and fast_hot and gives 19 s at tt, so the interval is longer than a second and set by other parts
of the system.

| temperature | tt | slow_cold (ss, 1.62 V) | fast_hot (ff, 1.98 V) | unit |
| --- | --- | --- | --- | --- |
| 27 C and below | over 1000 | over 1000 | over 1000 | ms |
| 85 C | 194 | 218 | 170 | ms |
| 125 C | 7.8 | 8.8 | 6.9 | ms |

Noise is an estimate from .noise at tt (the noise bench, CI run, extracted macro). In continuous
operation the output noise density is 808 nV/rtHz at 1 kHz and the output noise from 10 Hz to
100 kHz is 130.6 uV rms. In track mode, with C_H attached, vref carries an estimated 130.8 uV rms
from 10 Hz to 10 MHz, an estimate of what each sample freezes onto C_H. That is 0.39 mV at
3 sigma, inside the 0.4 mV that the hold budget sets aside. The bench splits both by group from
the per-device totals, with every device in a group, and the groups added as powers meet the
total to better than 1e-10 %. The cells are the leaves' extractions, and devices are put in
groups by their cell and the nets they touch, because extraction renumbers them.

| group | track mode, 10 Hz to 10 MHz (uV) | continuous, 10 Hz to 100 kHz (uV) |
| --- | --- | --- |
| MP1 to MP3 | 70.9 | 74.9 |
| input pair | 62.4 | 66.2 |
| PNPs | 59.0 | 61.1 |
| bg_amp bias diode | 38.1 | 21.6 |
| core and trim resistors | 34.8 | 37.1 |
| load mirror | 34.7 | 36.8 |
| second stage (sink and xm2) | 22.9 | 9.6 |
| nulling resistor | 12.7 | 4.1 |
| bias branch in bg_mirror | 10.5 | 4.7 |
| hold switches and C_H | 6.6 | 1.6 |
| tail, switches, start-up, trim switches, bench | 1.6 | 1.2 |
| total | 130.8 | 130.6 |

## Real-number model

`rtl/grus_wake_model.sv` models the reference for the microcontroller's simulations. Its ports
are those of the reference, with vdd and temp as real inputs and vref as a real output. It
builds in Icarus and in Verilator (`--binary --timing`), and `make check` runs its known-answer
testbench in both. The
settled level is

    vref = I(T, vdd) x (R3(T) + Rtrim(code, T))
    I    = (1 + SPREAD) x VBGeff(T) / R2(T) x (1 + SUPPLY_GAIN (vdd - 1.8))
                        x (1 - (vref - 0.6) / EARLY_V(T))

with VBGeff a cubic in T - 27 C, every resistor of the core sharing the unit's quadratic
temperature coefficient, and Rtrim = RTRIM0(T) + code x RLSB(T), each with its own quadratic
temperature coefficient because the switches are included. The last factor is the output
source's drain dependence. After a rising edge of en the output waits WAKE_DELAY_NS, then
settles first-order with SETTLE_TAU_NS (plus an overshoot term where the circuit shows one),
and with en low it discharges through R3 + Rtrim into LOAD_F.

hold_en and sample model the hold of the refresh mode. With hold_en low the pin is the core's
output as above. As hold_en rises, the empty hold capacitor C_HOLD_F is attached beside LOAD_F
and the pin falls to LOAD_F/(LOAD_F + C_HOLD_F) of its value. While sample is high the pin
follows the core's output first-order with TRACK_TAU_NS. As sample falls it steps by HOLD_STEP_V
(charge injection of the held-side switch) and then droops at
DROOP_27 x 2^((T - 27 C)/DROOP_DOUBLING_C) volts a second (junction leakage). The model bench
fits HOLD_STEP_V, DROOP_27 and DROOP_DOUBLING_C from bg_hold block runs at -40, 27, 85 and
125 C. C_HOLD_F and TRACK_TAU_NS keep their defaults (21 pF, the drawn C_H, and 2.81 us, the
refresh bench's track constant at tt), because the microcontroller only uses vref once ready has
risen and the track has ended.

The other defaults are the fit at tt, 27 C named below. For another corner, take the parameters from that
corner's model bench run (`model_fit.txt` in its run folder). SPREAD moves the untrimmed level
of a part, for example to model the spread a trim search must cover. The model does not carry
noise, mismatch other than SPREAD, or the load's effect on settling.

The model bench (`benches/model/run.py`, bench `model`) fits the model at the corner it runs
at. It simulates the core with the amplifier, mirror and start-up and the string replaced by a
source (the level and output current against temperature at three string drops, and against the
supply), bg_trim alone at every code against temperature at the core's output current, and one
wake-up from a settled power-down, and bg_hold alone through 1 ms of hold at four temperatures.
It then runs the model in Icarus and compares it with the whole circuit at all 32 codes, using
the dnl bench's own deck, and with the whole circuit through entry and a 1 ms hold at code 16.

The agreement below comes from the CI run, where the model bench ran at each corner at -40 and
125 C and compared the model with the whole circuit at that temperature and the corner's
supply. The settling time and peak compare the model's wake-up with the circuit's at code 16,
and the held change is the move of vref from the end of the track to 1 ms after the sample
opened.

| corner | temp (C) | worst difference over 32 codes (mV) | settling, model / circuit (us) | peak, model / circuit (V) | held change, model / circuit (mV) | untrimmed code, model |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -40 | 0.028 | 2.65 / 2.65 | 0.5991 / 0.5991 | -0.049 / -0.034 | 15.76 |
| tt | 125 | 0.073 | 5.11 / 3.37 | 0.6003 / 0.6005 | -0.152 / -0.321 | 15.76 |
| slow_cold | -40 | 0.032 | 3.54 / 3.55 | 0.5997 / 0.5998 | -0.022 / -0.015 | 15.52 |
| slow_cold | 125 | 0.074 | 3.40 / 3.53 | 0.5999 / 0.5999 | -0.120 / -0.269 | 15.51 |
| fast_hot | -40 | 0.032 | 2.02 / 2.02 | 0.5985 / 0.5985 | -0.075 / -0.058 | 15.95 |
| fast_hot | 125 | 0.075 | 4.08 / 2.48 | 0.6004 / 0.6007 | -0.194 / -0.373 | 15.98 |

The project row model_hold asks for the held levels to agree within 0.5 mV, and the worst is
0.29 mV at slow_cold, 125 C. At 125 C the whole circuit droops about twice as fast as bg_hold
alone behind its ideal source, and the cause has not been looked into. At 125 C the circuit's
wake peaks at 0.5999 to 0.6007 V before it settles, and the fitted overshoot term of the model
decays later than the circuit at tt and fast_hot, so the model's settling reads 4.08 and 5.11 us
against the circuit's 2.48 and 3.37 us there. No row judges the model's wake.

The specification allows 1 mV. A run at tt, 27 C (`signoff sim signoff/grus_wake.toml model
--corner tt --at temp=27` at commit 60cf094, the source of the wake defaults) gave 0.031 mV over
the codes, 2.71 / 2.705 us of settling and 0.030 mV between the held levels. Its core and string
fit agrees to four digits with the core and string defaults, which come from the same bench at
tt, 27 C at commit f2c7b2b. Its hold fit (a step of -46 uV and 2.0 mV/s of droop at 27 C) differs from the hold
defaults (-66 uV and 3.7 mV/s), which were not refitted here. The model's
untrimmed code at 27 C and 1.8 V agrees with the trim bench's 15.80 at tt to 0.04 codes.

## Open items

These are listed in `signoff/pending`:

- The project's tail headroom row (50 mV) at the crossing ss, low resistors, 125 C: 42.1 mV at
  1.62 V and 43.2 mV at 1.98 V (`make crossings`, doc/crossings.md). Four attempts are
  recorded in Design failures (Tail headroom at ss, low resistors, 125 C).
- Start-up engagements at the crossing ff, high resistors, 1.98 V, -40 C: two per enable
  against one (doc/crossings.md), with three attempts in Design failures (Start-up engaging
  twice at the high-resistor 1.98 V crossings).
- The stretch drift row over the mismatch samples: 45.4 ppm/C at one of 20 samples against 45.
- The planted fault hold_floating_middle is no longer caught by row hold at C_H = 21 pF, and
  hold_floating_middle_droop catches the same patch with row hold_droop.
