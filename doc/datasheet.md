# Grus-Wake 0.6 V duty-cycled reference

Grus-Wake is a 0.6 V bandgap reference for a SKY130 microcontroller. It feeds the ADC reference
buffer and the brown-out comparator, and it is meant to be switched on for each conversion or
check and off in between. From enable it settles to within 1 mV in under 5 us at every corner,
and it draws a few nA when off. A 5-bit trim string at the ground end of the output resistor
sets the level in 2.45 mV steps, and the on-chip controller trim_search finds the code against a
tester comparator in one pass at production test.

The core is a Banba current-mode bandgap with pnp_05v5 devices at 1:8 and res_high_po
resistors, all of one resistor unit, closed by a two-stage Miller amplifier with an
nfet_01v8_lvt input pair. The trim switches are nfet_01v8 devices sized by worst-case
balancing, so that a switch's on-resistance error at slow and hot equals its leakage error at
hot. The derivation heads `cells/bg_trim.spice`.

![bg_core above bg_trim](layout.png)

## Ports

| port | direction | level | function |
| --- | --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V | one supply domain |
| en | in | vdd | 1 enables, 0 powers down |
| trim[4:0] | in | vdd | output rises with the code, 1 inserts the segment |
| vref | out | 0.6 V | to the ADC reference buffer and the brown-out comparator |

## Operating conditions

| condition | min | max | unit |
| --- | --- | --- | --- |
| supply vdd | 1.62 | 1.98 | V |
| temperature | -40 | 125 | C |
| load on vref | | 2 | pF |
| tester load on vref during trim | | 20 pF and 1 nA | |

The benches drive en and the trim pins from vdd-level sources through 1 kOhm with edges of a
few ns. vref is a high-impedance output (about 115 kOhm to vss at mid code), so it must only see
gates, and the tester connection must be removed after trim.

## Electrical characteristics

Every figure below comes from one run, `signoff run --release signoff/grus_wake.toml` on
2026-12-25 (the release run), unless another run is named. "Extracted core" means that bg_core
and bg_trim are simulated from their layout (capacitance-only extraction by Magic) and
bg_mirror, bg_amp and bg_startup from their schematics with estimated wire loads. "Model"
means the real-number model fitted in the same run. Min and max are taken over the corners tt
(1.8 V, 27 C), slow_cold (ss, high resistors, 1.62 V, -40 C) and fast_hot (ff, low resistors,
1.98 V, 125 C) and, where a row says so, over 20 fixed-seed mismatch samples at tt. Typ is tt
without mismatch.

RESULTS_TABLE

## Typical curves

All plots come from `make plots` on 2026-12-25, with bg_core and bg_trim extracted. The decks
are in benches/plots and the figures read off the plots are the same as in the table above to
the digits shown.

| | |
| --- | --- |
| ![vref against temperature](drift.png) | ![wake-up](wake.png) |
| ![PSRR](psrr.png) | ![trim transfer and DNL](trim.png) |
| ![loop gain and phase](loop.png) | |

The level at codes 0, 16 and 31 peaks between 25 and 30 C, as a Banba core should, and the
three curves run parallel because every resistor is of the one unit. After enable, vref stays
near 0 V for 0.6 to 1.0 us while the start-up acts, rises with a kink near 0.4 V where the
amplifier takes over, and approaches its level with no overshoot. A dip of about 5 mV below 0 V
follows the enable edge; it was not looked into. PSRR is 64 to 73 dB at low frequency, falls
above about 2 kHz, and reaches its lowest, about 20 dB, near 3 MHz at tt and slow_cold and near
0.8 MHz at fast_hot. The narrow peak near 1.9 MHz at tt and slow_cold depends on the frequency
resolution of the plot deck and was not looked into either.

## Trim

The part is trimmed once at 27 C and 1.8 V. The tester connects a comparator to vref with its
threshold at 0.6 V + LSB/2 (0.60125 V) and raises start together with en. trim_search holds code
16 for WAKE_CYCLES (200 cycles of its 10 MHz clock, 20 us) while the reference wakes, then tries
the five bits from the MSB down. Each trial is held for SETTLE_CYCLES (120 cycles, 12 us, set by
the tester's 20 pF), and a bit is cleared when the comparator reports vref above the threshold.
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

CONTROLLER_TABLE

## Real-number model

`rtl/grus_wake_model.sv` models the reference for the microcontroller's simulations. Its ports
are those of the reference, with vdd and temp as real inputs and vref as a real output. The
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

The defaults are the fit at tt, 27 C. For another corner, take the parameters from that
corner's model bench run (`model_fit.txt` in its run folder). SPREAD moves the untrimmed level
of a part, for example to model the spread a trim search must cover. The model does not carry
noise, mismatch other than SPREAD, or the load's effect on settling.

The model bench (`benches/model/run.py`, bench `model`) fits the model at the corner it runs
at. It simulates the core with the amplifier, mirror and start-up and the string replaced by a
source (the level and output current against temperature at three string drops, and against the
supply), bg_trim alone at every code against temperature at the core's output current, and one
wake-up from a settled power-down. It then runs the model in Icarus and compares it with the
whole circuit at all 32 codes, using the dnl bench's own deck.

MODEL_TABLE

## Open items

Two figures are not met, and both stay listed in `signoff/pending`.

- The stretch row on drift for every mismatch sample (45 ppm/C): DRIFT_STRETCH. The sample's
  amplifier offset sets it (Design failures, Drift of mismatch sample 18).
- The project's tail headroom row (50 mV) at the crossing ss, low resistors, 125 C: 40.7 mV at
  1.62 V and 41.7 mV at 1.98 V (`make crossings`, doc/crossings.md). Three attempts are
  recorded in Design failures (Tail headroom at ss, low resistors, 125 C).
