# Grus-Wake

Grus-Wake is a duty-cycled 0.6 V reference for a SKY130 microcontroller. It is enabled for each
ADC conversion or brown-out check, settles within 1 mV in under 10 us, and draws a few nA when
off. The core is a Banba current-mode bandgap (pnp_05v5 at 1:8, res_high_po), closed by a
two-stage Miller amplifier. A 5-bit series trim string at the ground end of the output resistor
sets the level in steps of 2.45 mV (the dnl bench measures 2.442 to 2.449 mV over the
corners). Its nfet_01v8 switches are sized by worst-case balancing: each
switch is as wide as makes its on-resistance error at the slow, hot end equal to its leakage
error at the hot end, which maximises the smaller of the two margins. The derivation heads
`cells/bg_trim.spice`.

At enable the start-up pulls the PMOS gate line pg down until a copy of the core current passes
its trip, at 76 to 91 % of the regulated current at -40 C and 64 to 75 % at 125 C. Its
detectors are inverters with a weak long pfet, so they trip near an nfet threshold, which falls
with temperature like the edge of the core's offset-held low-current region. A second detector
eases the main pull-down off just before the release, and a weak floor device carries the core
the rest of the way, so no balance holds the core short of the release. Meanwhile the
amplifier's first-stage output is held on a replica of its second stage that carries the sink
current, and a twenty-fold copy of the amplifier's bias branch charges the bias node and its
4 pF noise capacitor, so the amplifier takes over at its working point with its bias in place:
the start-up engages once at every corner and the output does not overshoot (at most 0.66 V is
asked). At the crossing ff, high resistors, 1.98 V, -40 C it engages twice, which is listed
(doc/crossings.md). A low on en of 50 ns or more starts a full power-down, which lasts until the
start-up has re-engaged, so the next wake begins like the first, and a low of 10 ns is ignored
(the wake bench's off-time sweep at every corner and crossing, extracted macro, in the CI run
named under Results).

In refresh mode the core sleeps between wake-ups while bg_hold keeps vref on a 21 pF MIM
capacitor. Two series switches connect the core's output vcore to the pin, and while they are
open their middle node is pulled to vdd, so the held-side switch has its gate 0.6 V below its
source and only its junction leaks. The held-side switch is sized by worst-case balancing like
the trim switches, its on-resistance at slow_cold against its junction leakage at fast_hot,
with the derivation at the head of `cells/bg_hold.spice`. With hold_en low the switches stay
closed and continuous operation needs nothing else.

```
 vdd ──┬──────────┬──────────┬───────────────┐
   bg_mirror   MP1 (va)   MP2 (vb)      MP3 (vcore) ──S1──┬──S2──┬── vref
       │ pg ◄──────────── bg_amp ◄── vb (+), va (-)        P to vdd  C_H ── K ── vss
   bg_core   Q1 ∥ R2a   R1 + 8 Q2 ∥ R2b   R3 (22 units)     bg_hold (hold_en, sample)
                                            │ ttop
   bg_trim                    U/2 + 1, 2, 4, 8, 16 LSB segments, nfet_01v8 switches ── vss
   bg_startup  current-limited pull-down on pg until the sensed current passes its trip
               (64 to 91 %), floor pull-down to the release, power-down latch on en

 grus_wake_ctrl (10 MHz clk)   trim_search ── trim[4:0]
                               refresh_seq ── en, hold_en, sample, ready, idle
```

| port | direction | function |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| en | in | 1 enables, 0 powers down |
| hold_en | in | 1 attaches C_H and hands the output switches to sample |
| sample | in | 1 closes the output switches while hold_en is high |
| trim[4:0] | in | output rises with the code, 1 inserts the segment |
| vref | out | 0.6 V into 2 pF |

`rtl/trim_search.sv` is the trim-search controller. It holds code 16 for WAKE_CYCLES after
start, then runs a 5-step binary search against a tester comparator set to 0.6 V + LSB/2,
holding each trial for SETTLE_CYCLES. From reset until the first search its trim outputs carry
`stored_code`, so a part trimmed earlier gets its code back after a power cycle. A search needs
a fresh rising edge of start after reset: a start that is already high at reset release is
ignored until it has been seen low. The tester connection may add at most 20 pF and 1 nA to
vref.

`rtl/grus_wake_ctrl.sv` is the digital top. It holds trim_search and the refresh sequencer
`rtl/refresh_seq.sv`, which runs the refresh mode of the architecture on the same 10 MHz clock
(continuous, enter, hold, refresh and exit) and drives en, hold_en and sample of the macro and
ready and idle for the microcontroller. A search can start only in continuous mode with
refresh_mode low, and a reset passes through exit, which keeps the held output until the core
has woken.

## Results

The datasheet, doc/datasheet.md, gives every figure with its conditions, source and run, the
typical curves, the trim procedure, the refresh mode and the use of the real-number model. The
summary below comes from CI's `signoff run signoff/grus_wake.toml` on a clean clone of commit
6b4870e on 2026-12-26 (every spec row met, 44.4 min on 8 cores with the planted faults). Every
cell is extracted from its layout (capacitance only), and the top keeps its estimates for the
wires between the cells. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and
fast_hot (ff, 1.98 V, 125 C), with 20 fixed-seed mismatch samples where a row asks.

| figure | limit | result | worst at | source |
| --- | --- | --- | --- | --- |
| error after trim, tt | within ±0.7 % | 0.102 % | tt | extracted macro |
| error after trim, corners | within ±0.7 % | 0.022 to 0.200 % | slow_cold | extracted macro |
| error after trim, mismatch | within ±0.7 % | -0.208 to 0.279 % | tt sample 7 | extracted macro |
| box drift at the trimmed code | 60 ppm/C | 15.9 to 18.8 ppm/C | fast_hot | extracted macro |
| box drift, mismatch (stretch) | 45 ppm/C | 15.0 to 45.4 ppm/C (missed, listed) | tt sample 7 | extracted macro |
| DNL at -40 and 125 C | 0.5 LSB | 0.016 to 0.020 LSB | fast_hot, 125 C | extracted macro |
| wake-up to 1 mV | 10 us | 2.5 to 3.7 us | slow_cold | extracted macro |
| enabled current at tt | 40 uA | 30.3 uA | tt | extracted macro |
| power-down current | 200 nA | 0.71 to 6.9 nA | fast_hot | extracted macro |
| PSRR at 10 kHz | 40 dB | 51.4 to 53.9 dB | slow_cold | extracted macro |
| phase margin | 50 deg | 64.9 to 81.2 deg | fast_hot | extracted macro |
| start-up from 0 V and from 0.3 V | 0.561 to 0.639 V | 0.599 to 0.601 V | fast_hot | extracted macro |
| model against transistors, 32 codes at -40 and 125 C | 1 mV | 0.028 to 0.075 mV | fast_hot, 125 C | model and extracted macro |
| refresh mode: held error over 1 ms | 2.45 mV | 0.19 to 0.48 mV | tt | extracted macro |
| controller bench | 0 failures, at least 32 cases | 0 of 92 | | Icarus, model |
| reset test | 0 unknown outputs | 0 in 11 scenarios | | Icarus |
| controller flow | 0 router violations, slack at least 0 | 0; setup 9.39 ns, hold 0.16 ns worst | fast corner (hold) | OpenROAD, sky130_fd_sc_hd |

Project rows of the same run:

| figure | limit | result |
| --- | --- | --- |
| untrimmed code at tt, trim bench | 16 ± 1 | 15.80 |
| untrimmed code at tt, model | 16 ± 1 | 15.76 |
| start-up engagements per enable | 1 | 1 at every corner |
| peak of vref after enable and after 10 ns to 1 us off, corners and both supply and temperature ends | 0.66 V | 0.602 to 0.610 V |
| amplifier tail above saturation | 50 mV | 73.5 mV or more |
| amplifier input offset, 20 mismatch samples | ±4 mV | -0.52 to 3.10 mV |
| DC loop gain | 60 dB | 77 to 81 dB |
| phase margin at ff, 1.62 V, -40 C | 50 deg | 61.1 deg |
| wake-up at ss, 1.62 V, 125 C | 10 us | 3.7 us |
| wake from power-down, 20 mismatch samples at ff, 1.62 V, -40 C | 10 us | 2.43 to 2.52 us |
| start from an operating point with the start-up engaged, tt, 1.62 V, -40 C | 10 us | 1.89 us |
| start-up's least net pull on pg before the release, corners | 1 uA | 2.07 uA or more |
| the same at tt and ff, 1.62 V, -40 C | 1 uA | 2.49 uA or more |
| vb under va at the release, -40 C at both supply ends, corners | 5 mV | 9.4 to 22.5 mV |
| start-up, 20 mismatch samples at slow_cold | 0.561 to 0.639 V | 0.584 to 0.622 V |
| start-up, 20 mismatch samples at tt, -40 C | 0.561 to 0.639 V | 0.584 to 0.620 V |
| refresh: held error at ss, 1.62 V, 125 C | 2.45 mV | 0.36 mV |
| refresh: vref against its settled level as ready rises | 2.45 mV | 0.04 mV or less |
| refresh: average current at tt, 1 ms interval | 1 uA | 0.45 uA |
| refresh: charge of one refresh at tt | 0.45 nC | 0.446 nC |
| refresh: held error through a reset 0.3 to 900 us into the hold, tt | 2.45 mV | 0.46 mV |
| bg_hold alone: droop over 1 ms at fast_hot | 1.2 mV | 0.31 mV |
| model against the whole circuit, held level after 1 ms | 0.5 mV | 0.29 mV or less |
| sampled noise in track mode, estimate from .noise, tt | 133 uV | 130.8 uV |
| continuous noise density at 1 kHz, tt | 838 nV/rtHz | 808 nV/rtHz |
| continuous noise from 10 Hz to 100 kHz, tt | 132 uV | 130.6 uV |
| noise split by group against the total, track mode and continuous | ±1 % | under 1e-10 % |

Each drawn cell's own configuration judged one row on the extracted cell alone, at the three
corners, in the same CI run, and each ended SIGNOFF PASS:

| cell | row | limit | result | area |
| --- | --- | --- | --- | --- |
| bg_core | vref with ttop at vss | 0.535 to 0.56 V | 0.5455 to 0.5481 V | 9603 um2 |
| bg_trim | string error at codes 0, 16 and 31, -40, 27 and 125 C | 0.08 LSB | 0.021 to 0.043 LSB | 8230 um2 |
| bg_mirror | systematic mismatch of the four branches | 0.1 % | 0.0005 % or less | 6016 um2 |
| bg_amp | open-loop DC gain | 70 dB | 76.7 to 79.4 dB | 13108 um2 |
| bg_startup | re-engage over release current | 0.70 to 0.80 | 0.765 to 0.777 | 4320 um2 |
| bg_hold | droop over 1 ms | 1.2 mV | 0.0004 to 0.31 mV | 13046 um2 |

The sampled noise now meets its row. The amplifier's bias diode is filtered by a 4 pF MIM
capacitor on ibias, its second stage runs on six sink units instead of nine, and C_H is 21 pF.
Design failures (Sampled noise over its budget) gives the noise split before the change and the
costing of every lever in uV and nC, and the datasheet gives the split of the design as it is.
The stretch drift row over the mismatch samples, met at 41.7 ppm/C before the amplifier was drawn
again, reads 45.4 ppm/C at one sample and is listed. The tail headroom at the crossing ss, low
resistors, 125 C is 42.1 mV against the project row's 50 mV, and at ff, high resistors, 1.98 V,
-40 C the start-up engages twice (doc/crossings.md). Both are listed in `signoff/pending` too.
The charge of a refresh at tt rose from 0.437 to 0.446 nC with the start-up's second detector and
floor device, inside the row's 0.45 nC.

Planted faults, each a patch on a copy, must turn a passing item into a failing one. The CI run
of commit 6b4870e caught seven of eight, five in grus_wake.toml and one each in bg_trim.toml and
bg_mirror.toml. The circuit faults on drawn cells change the netlist and the layout script alike.

| fault | slip | caught by |
| --- | --- | --- |
| mp3_long | output source MP3 6.4 um long instead of 6.08 um | model_untrimmed_code_tt |
| nulling_resistor_short | a strap joins Rz's bottom heads, two units instead of eight | phase_margin |
| cmp_inverted | comparator sense inverted in trim_search | logic_bench |
| sample_early | refresh_seq raises sample 40 cycles before the wake-up count ends | logic_bench |
| hold_floating_middle | drain of bg_hold's middle-node pull-up left open | hold: not caught, listed (2.24 mV at fast_hot against 2.45) |
| hold_floating_middle_droop | the same patch | hold_droop (2.21 mV against 1.2 mV at fast_hot) |
| switch_short (bg_trim.toml) | 1 LSB switch drawn 230 um instead of 240 um | lvs |
| mirror_drain (bg_mirror.toml) | one MP1 finger's drain taken to the vb track | lvs |

hold_floating_middle was caught at 10 pF. With C_H at 21 pF the same slip halves its droop, and
the held error stays inside 1 LSB, so the entry stays as a listed miss and
hold_floating_middle_droop aims the same patch at bg_hold's own droop row.

No release run is recorded here for this design. With rows listed, grus_wake.toml cannot pass
one, since a release allows nothing open.

The crossings of process, resistor corner, supply and temperature are in doc/crossings.md, and
the controller's flow in doc/flow.md. Each drawn cell has its own configuration,
signoff/bg_core.toml, bg_trim.toml, bg_mirror.toml, bg_amp.toml, bg_startup.toml and
bg_hold.toml (DRC in KLayout and Magic, LVS in netgen, extraction, one row on the cell alone).

![the six drawn cells](doc/layout.png)

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45 (with its Icarus co-simulation library), Icarus Verilog, KLayout with its Python
module, Magic, netgen and the sky130A PDK under `$PDK_ROOT`. The controller's flow needs
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (read_slang built in). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

On a fresh machine, the main job (the co-simulated trim search at typical, printing the trimmed
code and vref):

    make trim

and the tests (every configuration in `signoff/`, then the pending list):

    make test

`.ci/run` on a fresh clone of commit 6b4870e, with an empty HOME, took 46.5 min on 8 cores,
including the tool checks and builds, and ended with rc 0. The six cell configurations took 6 to
79 s each (all SIGNOFF PASS, bg_amp the longest) and grus_wake.toml 44.4 min, of which the rows
took 26.8 min and the planted faults 17.7 min. It ended SIGNOFF OPEN with only the listed
hold_floating_middle open. The planted faults are the ones of the run of commit 5feb389, which
took 5.9 min for them and 9.9 min for the rows, so most of the difference lies in the machine.
The benches added since (wake_start, op_start, startup_pull) take 7 of the rows' 180 CPU
minutes. The co-simulated trim search runs at the three corners only, and the 20 mismatch
samples search by one DC sweep each. `make split`, `make crossings` and `make plots` are left out of CI.

`make ctrl` and `make reset` run the controller's testbench and reset test in Icarus.
`make layout` draws the six cells into build/gds, `make plot` redraws doc/layout.png,
`make crossings` runs the crossings configuration, and `make split` splits the amplifier's
offset and the drift over the mismatch samples by source (benches/mismatch_split.py). `make bench-NAME
CORNER=slow_cold` runs one bench at one corner while designing. `make flow` runs the
controller's flow, and `make check` the fit tests of the model bench and the router report
cases of the flow, which `make test` also runs.

`make plots` draws the datasheet plots doc/drift.png, doc/wake.png, doc/psrr.png, doc/trim.png,
doc/loop.png and doc/refresh.png. It runs the short decks in benches/plots and the refresh bench
with `signoff sim` on signoff/plots/grus_wake_plots.toml, at the corners each plot needs and
with every cell extracted, and then doc/plot.py, which needs matplotlib (`pip install
matplotlib`). CI leaves it out, and it took 5.2 min with `PLOTS_JOBS=4`. The rows of that configuration are loose bounds that show
each deck found the working state. They are no part of the sign-off.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | one hand-written SPICE subcircuit a block, and the top `grus_wake` |
| layout | the klayout.db script that draws the six cells, and the picture script |
| rtl | the digital top grus_wake_ctrl with trim_search and refresh_seq, and the real-number model |
| flow | the OpenROAD flow of grus_wake_ctrl: script, ORFS configuration, SDC and timing sessions |
| benches | ngspice testbenches, one for each group of rows and one for each drawn cell alone, the model bench in benches/model, the controller benches, the mismatch split script, and the plot decks in benches/plots |
| signoff | the sign-off configurations, the locked limits, the pending list, and the crossings and plot configurations |
| tests | the fit tests of the model bench, the known-answer tests of the noise split, the model's known-answer testbench for Icarus and Verilator, and the router report cases of the flow (`make check`) |
| tests/cases | the planted circuit, layout and logic faults, the model fit's garbled input, and router reports and logs under flow |
| doc | design review, design failures, crossings, the controller flow, the layout picture, and the datasheet plots with their script |
