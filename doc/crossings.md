# Crossings

The three corners of the specification tie the resistor corner to the process (slow with high
resistors, fast with low). The crossings below also take slow with low resistors and fast with
high, each at 1.62 and 1.98 V and at -40 and 125 C: 16 cases. `make crossings` runs them from
signoff/crossings/grus_wake_crossings.toml, which CI does not run, with the benches drift, wake,
supply, psrr, loop, startup and refresh and the limits of the specification and the project's
rows.

The figures are from that run on 2026-12-26 at commit 60cf094 (1327 s of benches with eight
jobs, while the model bench shared the machine), with every cell extracted from its layout:
bg_core, bg_trim, bg_mirror, bg_amp, bg_startup and bg_hold. The top keeps its estimates for the
wires between the cells. The dnl bench was not run at the crossings. bg_trim's own row
(signoff/bg_trim.toml) covers the string at -40, 27 and 125 C at the three corners. The startup_pull
bench sweeps pg down with the start-up engaged: release is the core current at the release over
the regulated current, pull the least net current the circuit draws out of pg before it, and
drive how far vb sits under va as the amplifier takes over.

| crossing | drift (ppm/C) | wake (us) | peak (V) | PM (deg) | tail (mV) | gain (dB) | PSRR (dB) | off (nA) | start (V) | engaged | release (%) | pull (uA) | drive (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, high res, 1.62 V, 125 C | 17.0 | 4.48 | 0.604 | 79.9 | 94 | 76 | 50.1 | 6.7 | 0.599 | 1 | 64 | 2.44 | 34.2 |
| ff, high res, 1.62 V, -40 C | 17.0 | 3.43 | 0.603 | 76.7 | 283 | 81 | 50.8 | 0.7 | 0.599 | 1 | 77 | 2.81 | 22.2 |
| ff, high res, 1.98 V, 125 C | 16.0 | 3.57 | 0.610 | 81.3 | 95 | 77 | 50.8 | 6.9 | 0.599 | 1 | 73 | 3.70 | 27.0 |
| ff, high res, 1.98 V, -40 C | 16.0 | 3.24 | 0.613 | 78.1 | 284 | 82 | 51.5 | 0.8 | 0.599 | 2 | 86 | 5.72 | 13.8 |
| ff, low res, 1.62 V, 125 C | 18.4 | 3.03 | 0.603 | 63.7 | 72 | 76 | 53.1 | 6.7 | 0.599 | 1 | 64 | 2.69 | 34.6 |
| ff, low res, 1.62 V, -40 C | 18.4 | 2.61 | 0.602 | 61.1 | 268 | 80 | 54.2 | 0.7 | 0.598 | 1 | 76 | 2.87 | 22.5 |
| ff, low res, 1.98 V, 125 C | 18.8 | 2.51 | 0.607 | 64.9 | 74 | 77 | 53.9 | 6.9 | 0.599 | 1 | 72 | 3.96 | 27.6 |
| ff, low res, 1.98 V, -40 C | 18.8 | 2.10 | 0.607 | 63.1 | 270 | 81 | 54.9 | 0.8 | 0.599 | 1 | 86 | 5.75 | 14.4 |
| ss, high res, 1.62 V, 125 C | 18.2 | 3.68 | 0.603 | 82.1 | 63 | 80 | 50.7 | 5.7 | 0.599 | 1 | 67 | 2.00 | 32.2 |
| ss, high res, 1.62 V, -40 C | 18.2 | 3.71 | 0.603 | 81.2 | 251 | 81 | 51.4 | 0.7 | 0.600 | 1 | 82 | 2.07 | 17.6 |
| ss, high res, 1.98 V, 125 C | 17.8 | 3.39 | 0.607 | 83.5 | 65 | 81 | 51.1 | 5.8 | 0.600 | 1 | 75 | 2.95 | 24.6 |
| ss, high res, 1.98 V, -40 C | 17.8 | 2.43 | 0.610 | 82.7 | 253 | 82 | 52.0 | 0.8 | 0.600 | 1 | 91 | 4.18 | 9.4 |
| ss, low res, 1.62 V, 125 C | 18.3 | 3.16 | 0.606 | 66.7 | 42 | 79 | 53.9 | 5.7 | 0.600 | 1 | 66 | 2.26 | 32.6 |
| ss, low res, 1.62 V, -40 C | 18.3 | 2.81 | 0.602 | 66.9 | 237 | 80 | 54.8 | 0.7 | 0.599 | 1 | 82 | 2.15 | 18.0 |
| ss, low res, 1.98 V, 125 C | 18.5 | 2.38 | 0.606 | 68.0 | 43 | 80 | 54.4 | 5.8 | 0.600 | 1 | 74 | 3.18 | 25.4 |
| ss, low res, 1.98 V, -40 C | 18.5 | 2.22 | 0.605 | 68.5 | 238 | 82 | 55.4 | 0.8 | 0.599 | 1 | 91 | 4.19 | 9.5 |

The tail headroom at ss with low resistors and 125 C stays at 42.1 mV (1.62 V) and 43.2 mV
(1.98 V) against the 50 mV of the project's row. The four attempts to lift it are in Design
failures (Tail headroom at ss, low resistors, 125 C), and the row stays listed in
signoff/pending. At ff, high resistors, 1.98 V, -40 C the start-up engages twice per enable,
though the output settles to its level and peaks at 0.613 V. The engaged state pulls pg down by
2.00 uA or more at every crossing, and the amplifier sees at least 9.4 mV asking for more current
at the release. Every other limit holds at every crossing. The lowest phase margin is 61.1
degrees (ff, low resistors, 1.62 V, -40 C), the slowest wake-up 4.48 us and the drift 16.0 to
18.8 ppm/C.

## Refresh

The refresh bench runs entry, a 1 ms hold and a second refresh with the controller co-simulated.
The wake of vcore is the time from en's rise until vcore stays within 0.25 mV of its settled
level, with C_H held apart, and the track time constant is read from the entry track between
10 mV and 1 mV of error. The droop runs from the first opening to S2's gate edge and the kick
from that edge to the second opening, and the hold error is the larger of the two.

| crossing | hold (mV) | droop (mV) | kick (mV) | ready error (mV) | wake of vcore (us) | track tau (us) | charge (nC) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ff, high res, 1.62 V, 125 C | 0.255 | 0.215 | 0.255 | 0.117 | 5.32 | 3.48 | 0.383 |
| ff, high res, 1.62 V, -40 C | 0.253 | 0.208 | 0.253 | 0.043 | 2.65 | 3.46 | 0.378 |
| ff, high res, 1.98 V, 125 C | 0.640 | 0.484 | 0.641 | 0.093 | 4.75 | 3.72 | 0.402 |
| ff, high res, 1.98 V, -40 C | 1.047 | 0.386 | 1.047 | 0.040 | 2.92 | 3.43 | 0.395 |
| ff, low res, 1.62 V, 125 C | 0.400 | 0.400 | 0.271 | 0.001 | 4.39 | 2.35 | 0.514 |
| ff, low res, 1.62 V, -40 C | 0.227 | 0.157 | 0.227 | 0.007 | 2.06 | 2.14 | 0.504 |
| ff, low res, 1.98 V, 125 C | 0.464 | 0.464 | 0.390 | 0.002 | 3.81 | 2.31 | 0.535 |
| ff, low res, 1.98 V, -40 C | 0.779 | 0.341 | 0.779 | 0.006 | 1.59 | 2.11 | 0.522 |
| ss, high res, 1.62 V, 125 C | 0.358 | 0.358 | 0.191 | 0.030 | 4.23 | 3.66 | 0.386 |
| ss, high res, 1.62 V, -40 C | 0.190 | 0.190 | 0.153 | 0.042 | 3.30 | 3.48 | 0.375 |
| ss, high res, 1.98 V, 125 C | 0.476 | 0.476 | 0.473 | 0.077 | 4.23 | 3.68 | 0.392 |
| ss, high res, 1.98 V, -40 C | 0.837 | 0.837 | 0.752 | 0.035 | 2.22 | 3.39 | 0.392 |
| ss, low res, 1.62 V, 125 C | 0.381 | 0.381 | 0.214 | 0.014 | 3.77 | 2.34 | 0.509 |
| ss, low res, 1.62 V, -40 C | 0.157 | 0.139 | 0.157 | 0.008 | 2.39 | 2.17 | 0.501 |
| ss, low res, 1.98 V, 125 C | 0.465 | 0.465 | 0.304 | 0.004 | 3.18 | 2.29 | 0.525 |
| ss, low res, 1.98 V, -40 C | 0.608 | 0.608 | 0.494 | 0.005 | 1.95 | 2.09 | 0.520 |

The refresh columns come from the same run, with the sequencer at its 62 wake cycles.
WAKE_CYCLES is 62 (6.2 us) from the slowest wake of vcore as first measured, 5.16 us at ff, high
resistors, 1.62 V, 125 C with 61 cycles, plus 20 %, and TRACK_CYCLES is 85 (8.5 us, 2.3 time
constants) from the slowest track, 3.68 us at ss, high resistors, 1.62 V, 125 C. With 62 cycles
the slowest wake reads 5.32 us, so the cycles cover it with 16 % to spare. The figure also grows
with the window, because vcore is still creeping by a fraction of 0.25 mV at its end, and this
is listed (Design failures, Wake of vcore growing with its window). The largest held error is
1.05 mV at ff, high resistors, 1.98 V, -40 C, where the kick of m's charge as S2 closes sets it,
against 2.45 mV.
