# Crossings

The three corners of the specification tie the resistor corner to the process (slow with high
resistors, fast with low). The crossings below also take slow with low resistors and fast with
high, each at 1.62 and 1.98 V and at -40 and 125 C: 16 cases. `make crossings` runs them from
signoff/crossings/grus_wake_crossings.toml, which CI does not run, with the benches drift, wake,
supply, psrr, loop, startup and refresh and the limits of the specification and the project's rows.

The figures are from that run on 2026-12-25 at commit 801c8d6 (869 s of benches on 8 cores), with every
cell extracted from its layout: bg_core, bg_trim, bg_mirror, bg_amp, bg_startup and bg_hold.
The top keeps its estimates for the wires between the cells. The dnl bench was not run at the
crossings. bg_trim's own row (signoff/bg_trim.toml) covers the string at -40, 27 and 125 C at
the three corners.

| crossing | drift (ppm/C) | wake (us) | peak (V) | PM (deg) | tail (mV) | gain (dB) | PSRR (dB) | off (nA) | start (V) | engaged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, high res, 1.62 V, 125 C | 17.0 | 5.07 | 0.604 | 81.9 | 94 | 76 | 49.8 | 7.6 | 0.599 | 1 |
| ff, high res, 1.62 V, -40 C | 17.0 | 3.85 | 0.603 | 65.1 | 283 | 81 | 50.6 | 0.6 | 0.599 | 1 |
| ff, high res, 1.98 V, 125 C | 16.0 | 4.47 | 0.612 | 83.9 | 95 | 77 | 50.5 | 7.8 | 0.599 | 1 |
| ff, high res, 1.98 V, -40 C | 16.0 | 3.22 | 0.615 | 57.5 | 284 | 82 | 51.3 | 0.7 | 0.599 | 1 |
| ff, low res, 1.62 V, 125 C | 18.4 | 3.81 | 0.603 | 65.5 | 72 | 76 | 53.0 | 7.6 | 0.599 | 1 |
| ff, low res, 1.62 V, -40 C | 18.4 | 2.76 | 0.601 | 57.5 | 268 | 80 | 53.7 | 0.6 | 0.598 | 1 |
| ff, low res, 1.98 V, 125 C | 18.8 | 3.37 | 0.608 | 67.4 | 74 | 77 | 53.7 | 7.8 | 0.599 | 1 |
| ff, low res, 1.98 V, -40 C | 18.8 | 2.21 | 0.609 | 56.2 | 270 | 81 | 54.6 | 0.7 | 0.599 | 1 |
| ss, high res, 1.62 V, 125 C | 18.2 | 4.97 | 0.603 | 84.3 | 63 | 80 | 50.4 | 6.3 | 0.599 | 1 |
| ss, high res, 1.62 V, -40 C | 18.2 | 3.98 | 0.602 | 76.1 | 251 | 81 | 51.2 | 0.6 | 0.600 | 1 |
| ss, high res, 1.98 V, 125 C | 17.8 | 4.28 | 0.609 | 86.4 | 65 | 81 | 50.6 | 6.4 | 0.600 | 1 |
| ss, high res, 1.98 V, -40 C | 17.8 | 3.27 | 0.612 | 67.3 | 253 | 82 | 51.8 | 0.7 | 0.600 | 1 |
| ss, low res, 1.62 V, 125 C | 18.3 | 3.60 | 0.603 | 69.1 | 42 | 79 | 53.4 | 6.3 | 0.600 | 1 |
| ss, low res, 1.62 V, -40 C | 18.3 | 2.93 | 0.601 | 69.9 | 237 | 80 | 54.2 | 0.6 | 0.599 | 1 |
| ss, low res, 1.98 V, 125 C | 18.5 | 2.98 | 0.607 | 71.1 | 43 | 80 | 54.3 | 6.4 | 0.600 | 1 |
| ss, low res, 1.98 V, -40 C | 18.5 | 2.30 | 0.606 | 63.6 | 238 | 82 | 55.2 | 0.7 | 0.599 | 1 |

Every limit holds at every crossing except one: the amplifier's tail keeps only
42.1 mV (1.62 V) and 43.1 mV (1.98 V) above saturation at ss with low resistors
and 125 C, against the 50 mV of the project's row. Four attempts to lift it are recorded in
Design failures (Tail headroom at ss, low resistors, 125 C), and it stays listed in
signoff/pending. The start-up engages once at every crossing, the highest peak is
0.615 V, the slowest wake-up 5.07 us and the lowest phase margin 56.2 degrees
(ff, low resistors, 1.98 V, -40 C).

The drift stays within 16.0 to 18.8 ppm/C, well inside the 60 ppm/C of the specification.

## Refresh

The refresh bench joined the crossings after the run above, so that the wake of vcore and the
track are measured where each is slowest, and WAKE_CYCLES and TRACK_CYCLES can be set from
them. So far it has run at those two crossings alone, with `signoff sim` and the bench of commit
45dc0be. The wake is the time from en's rise until vcore stays within 0.25 mV of its settled
level, with C_H held apart, and the time constant is read from the entry track between 10 mV
and 1 mV of error.

| crossing | hold (mV) | droop (mV) | kick (mV) | ready error (mV) | wake of vcore (us) | track tau (us) | charge (nC) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ff, high res, 1.62 V, 125 C | 0.555 | 0.555 | 0.430 | 0.029 | 5.29 | 2.01 | 0.448 |
| ss, high res, 1.62 V, 125 C | 0.548 | 0.548 | 0.394 | 0.029 | 5.22 | 2.02 | 0.440 |

Both hold rows are met with more than 1.8 mV to spare. At both crossings the droop sets the held
error, and the kick figure at 125 C is mostly the drooped level that S2 finds as it closes.
