# Crossings

The three corners of the specification tie the resistor corner to the process (slow with high
resistors, fast with low). The crossings below also take slow with low resistors and fast with
high, each at 1.62 and 1.98 V and at -40 and 125 C: 16 cases. `make crossings` runs them from
signoff/crossings/grus_wake_crossings.toml, which CI does not run, with the benches drift, wake,
supply, psrr, loop, startup and refresh and the limits of the specification and the project's
rows.

The figures are from that run on 2026-12-26 at commit bf57505 (836 s of benches with six jobs,
while `make plots` shared the machine), with every cell extracted from its layout: bg_core,
bg_trim, bg_mirror, bg_amp, bg_startup and bg_hold. The top keeps its estimates for the wires
between the cells. The dnl bench was not run at the crossings. bg_trim's own row
(signoff/bg_trim.toml) covers the string at -40, 27 and 125 C at the three corners.

| crossing | drift (ppm/C) | wake (us) | peak (V) | PM (deg) | tail (mV) | gain (dB) | PSRR (dB) | off (nA) | start (V) | engaged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, high res, 1.62 V, 125 C | 17.0 | 4.64 | 0.604 | 78.5 | 94 | 76 | 50.1 | 6.6 | 0.599 | 1 |
| ff, high res, 1.62 V, -40 C | 17.0 | 3.17 | 0.603 | 75.9 | 283 | 81 | 50.8 | 0.7 | 0.599 | 1 |
| ff, high res, 1.98 V, 125 C | 16.0 | 3.66 | 0.610 | 81.4 | 95 | 77 | 50.8 | 6.9 | 0.599 | 2 |
| ff, high res, 1.98 V, -40 C | 16.0 | 2.96 | 0.613 | 78.2 | 284 | 82 | 51.5 | 0.8 | 0.599 | 2 |
| ff, low res, 1.62 V, 125 C | 18.4 | 3.91 | 0.607 | 62.1 | 72 | 76 | 53.1 | 6.6 | 0.599 | 1 |
| ff, low res, 1.62 V, -40 C | 18.4 | 2.61 | 0.601 | 60.1 | 268 | 80 | 54.2 | 0.7 | 0.598 | 1 |
| ff, low res, 1.98 V, 125 C | 18.8 | 2.64 | 0.608 | 65.0 | 74 | 77 | 53.9 | 6.9 | 0.599 | 1 |
| ff, low res, 1.98 V, -40 C | 18.8 | 2.05 | 0.607 | 63.2 | 270 | 81 | 54.8 | 0.8 | 0.599 | 1 |
| ss, high res, 1.62 V, 125 C | 18.2 | 4.99 | 0.603 | 80.6 | 63 | 80 | 50.6 | 5.6 | 0.599 | 1 |
| ss, high res, 1.62 V, -40 C | 18.2 | 3.45 | 0.602 | 80.3 | 251 | 81 | 51.4 | 0.7 | 0.600 | 1 |
| ss, high res, 1.98 V, 125 C | 17.8 | 3.85 | 0.608 | 83.6 | 65 | 81 | 51.1 | 5.8 | 0.600 | 2 |
| ss, high res, 1.98 V, -40 C | 17.8 | 3.25 | 0.610 | 82.7 | 253 | 82 | 52.0 | 0.8 | 0.600 | 2 |
| ss, low res, 1.62 V, 125 C | 18.3 | 3.39 | 0.606 | 65.1 | 42 | 79 | 53.8 | 5.6 | 0.600 | 1 |
| ss, low res, 1.62 V, -40 C | 18.3 | 2.73 | 0.601 | 65.3 | 237 | 80 | 54.8 | 0.7 | 0.599 | 1 |
| ss, low res, 1.98 V, 125 C | 18.5 | 2.68 | 0.606 | 68.1 | 43 | 80 | 54.4 | 5.8 | 0.600 | 1 |
| ss, low res, 1.98 V, -40 C | 18.5 | 2.23 | 0.606 | 68.6 | 238 | 82 | 55.4 | 0.8 | 0.599 | 1 |

The tail headroom at ss with low resistors and 125 C stays at 42.1 mV (1.62 V) and 43.1 mV
(1.98 V) against the 50 mV of the project's row. The four attempts to lift it are in Design
failures (Tail headroom at ss, low resistors, 125 C), and the row stays listed in
signoff/pending. At the four crossings with high resistors and 1.98 V the start-up engages twice
per enable, though the output settles to its level and peaks at 0.613 V at most. That came with
the bias line capacitor, is described in Design failures (Start-up engaging twice at the
high-resistor 1.98 V crossings) and is listed as well. Every other limit holds at every crossing.
The lowest phase margin is 60.1 degrees (ff, low resistors, 1.62 V, -40 C), the slowest wake-up
4.99 us and the drift 16.0 to 18.8 ppm/C.

## Refresh

The refresh bench runs entry, a 1 ms hold and a second refresh with the controller co-simulated.
The wake of vcore is the time from en's rise until vcore stays within 0.25 mV of its settled
level, with C_H held apart, and the track time constant is read from the entry track between
10 mV and 1 mV of error. The droop runs from the first opening to S2's gate edge and the kick
from that edge to the second opening, and the hold error is the larger of the two.

| crossing | hold (mV) | droop (mV) | kick (mV) | ready error (mV) | wake of vcore (us) | track tau (us) | charge (nC) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ff, high res, 1.62 V, 125 C | 0.268 | 0.216 | 0.268 | 0.130 | 5.24 | 3.47 | 0.374 |
| ff, high res, 1.62 V, -40 C | 0.256 | 0.205 | 0.256 | 0.040 | 3.59 | 3.46 | 0.369 |
| ff, high res, 1.98 V, 125 C | 0.739 | 0.384 | 0.739 | 0.008 | 5.20 | 3.59 | 0.401 |
| ff, high res, 1.98 V, -40 C | 1.046 | 0.386 | 1.046 | 0.040 | 2.47 | 3.43 | 0.390 |
| ff, low res, 1.62 V, 125 C | 0.395 | 0.395 | 0.266 | 0.004 | 4.36 | 2.34 | 0.503 |
| ff, low res, 1.62 V, -40 C | 0.228 | 0.156 | 0.228 | 0.008 | 2.94 | 2.14 | 0.494 |
| ff, low res, 1.98 V, 125 C | 0.463 | 0.463 | 0.391 | 0.001 | 3.93 | 2.31 | 0.528 |
| ff, low res, 1.98 V, -40 C | 0.782 | 0.341 | 0.782 | 0.006 | 2.27 | 2.11 | 0.516 |
| ss, high res, 1.62 V, 125 C | 0.355 | 0.355 | 0.188 | 0.027 | 5.06 | 3.66 | 0.368 |
| ss, high res, 1.62 V, -40 C | 0.185 | 0.185 | 0.158 | 0.037 | 3.52 | 3.48 | 0.366 |
| ss, high res, 1.98 V, 125 C | 0.482 | 0.482 | 0.464 | 0.083 | 3.55 | 3.69 | 0.392 |
| ss, high res, 1.98 V, -40 C | 0.835 | 0.835 | 0.731 | 0.032 | 3.34 | 3.39 | 0.388 |
| ss, low res, 1.62 V, 125 C | 0.379 | 0.379 | 0.213 | 0.016 | 4.06 | 2.34 | 0.496 |
| ss, low res, 1.62 V, -40 C | 0.159 | 0.138 | 0.159 | 0.009 | 3.03 | 2.17 | 0.490 |
| ss, low res, 1.98 V, 125 C | 0.463 | 0.463 | 0.303 | 0.006 | 3.38 | 2.29 | 0.518 |
| ss, low res, 1.98 V, -40 C | 0.608 | 0.608 | 0.493 | 0.006 | 2.10 | 2.08 | 0.514 |

The refresh columns come from `signoff sim` of the refresh bench at all 16 crossings on
commit 5feb389, with the sequencer at its final 62 wake cycles. The first run above, with 61
cycles, read the slowest wake of vcore as 5.16 us at ff, high resistors, 1.62 V, 125 C, which set
WAKE_CYCLES at 62 (6.2 us, the wake plus 20 %), and the slowest track, 3.68 us at ss, high
resistors, 1.62 V, 125 C, set TRACK_CYCLES at 85 (8.5 us, 2.3 time constants). With 62 cycles the
same crossing reads 5.24 us, and 5.39 us with 64 in a trial, so 62 cycles cover that wake and its
20 % only as first measured. The figure grows with the window because vcore is still creeping by
a fraction of 0.25 mV at its end, and this is listed (Design failures, Wake of vcore growing with
its window). The largest held error is 1.05 mV at ff, high resistors, 1.98 V, -40 C, where the
kick of m's charge as S2 closes sets it, against 2.45 mV.
