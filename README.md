# Grus-Wake

Grus-Wake is a duty-cycled 0.6 V reference for a SKY130 microcontroller. It is enabled for each
ADC conversion or brown-out check, settles within 1 mV in under 10 us, and draws a few nA when
off. The core is a Banba current-mode bandgap (pnp_05v5 at 1:8, res_high_po), closed by a
two-stage Miller amplifier. A 5-bit series trim string at the ground end of the output resistor
sets the level in 2.5 mV steps. Its nfet_01v8 switches are sized by worst-case balancing: each
switch is as wide as makes its on-resistance error at the slow, hot end equal to its leakage
error at the hot end, which maximises the smaller of the two margins. The derivation heads
`cells/bg_trim.spice`.

```
 vdd ──┬──────────┬──────────┬───────────────┐
   bg_mirror   MP1 (va)   MP2 (vb)      MP3 (vref)     copies: amplifier bias, start-up sense
       │ pg ◄──────────── bg_amp ◄── vb (+), va (-)
   bg_core   Q1 ∥ R2a   R1 + 8 Q2 ∥ R2b   R3 (22 units)
                                            │ ttop
   bg_trim                    U/2 + 1, 2, 4, 8, 16 LSB segments, nfet_01v8 switches ── vss
   bg_startup  current-limited pull-down on pg until the sensed current passes 79 %
```

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| en | in | 1 enables, 0 powers down |
| trim[4:0] | in | output rises with the code, 1 inserts the segment |
| vref | out | 0.6 V into 2 pF |

`rtl/trim_search.sv` is the trim-search controller. It holds code 16 for WAKE_CYCLES after
start, then runs a 5-step binary search against a tester comparator set to 0.6 V + LSB/2,
holding each trial for SETTLE_CYCLES. Outside a search its trim outputs carry `stored_code`,
so a part trimmed earlier gets its code back after a power cycle. The tester connection may
add at most 20 pF and 1 nA to vref.

## Results

Every figure is from the schematic (no layout is drawn yet), from `signoff run
signoff/grus_wake.toml` on 2026-12-24, over the corners tt (1.8 V, 27 C), slow_cold (ss, 1.62 V,
-40 C) and fast_hot (ff, 1.98 V, 125 C), with 20 fixed-seed mismatch samples where a row asks.

| figure | limit | result | worst at |
| --- | --- | --- | --- |
| error after trim, tt | within ±0.7 % | -0.10 % | tt |
| error after trim, corners | within ±0.7 % | -0.10 to 0.17 % | fast_hot |
| error after trim, mismatch | within ±0.7 % | -0.20 to 0.18 % | tt sample 19 |
| box drift at the trimmed code | 60 ppm/C | 9.2 to 20.2 ppm/C | fast_hot |
| box drift, mismatch (stretch) | 45 ppm/C | 3.5 to 55.5 ppm/C, one sample over | tt sample 17 |
| DNL at -40 and 125 C | 0.5 LSB | 0.016 to 0.020 LSB | fast_hot, 125 C |
| wake-up to 1 mV | 10 us | 4.4 to 7.2 us | slow_cold |
| enabled current | 40 uA | 26.3 uA | tt |
| power-down current | 200 nA | 0.39 to 2.5 nA | fast_hot |
| PSRR at 10 kHz | 40 dB | 48.7 to 50.7 dB | fast_hot |
| phase margin | 50 deg | 58 to 64 deg | fast_hot |
| start-up from 0 V and from 0.3 V | 0.561 to 0.639 V | 0.599 to 0.600 V, one engagement | slow_cold |

Project rows of the same run: the untrimmed code at tt is 16.3 (16 ± 1 asked), the start-up
engages once per enable at every corner, and on 20 mismatch seeds at slow_cold the output at
mid code lands within 0.574 to 0.617 V. Two crossings outside the locked corners were run:
at ss, 1.62 V, 125 C the wake-up takes 9.0 us, and at ff, 1.62 V, -40 C the phase margin is
45.5 degrees, below the 50 degrees asked, which stays open.

The real-number model, the controller's own bench, its reset test and flow, the drawn core and
the planted faults are not built yet. `signoff/pending` lists them with every other open item.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45 (with its Icarus co-simulation library), Icarus Verilog and the sky130A PDK under
`$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

On a fresh machine, the main job (the co-simulated trim search at typical, printing the trimmed
code and vref):

    make trim

and the tests (every configuration in `signoff/`, then the pending list):

    make test

`make bench-NAME CORNER=slow_cold` runs one bench at one corner while designing. A whole run
took 216 s on 8 cores in CI.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | one hand-written SPICE subcircuit a block, and the top `grus_wake` |
| rtl | trim_search |
| benches | ngspice testbenches, one for each group of rows |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design failures |
