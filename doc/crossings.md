# Crossings

The three corners of the specification tie the resistor corner to the process (slow with high
resistors, fast with low). The crossings below also take slow with low resistors and fast with
high, each at 1.62 and 1.98 V and at -40 and 125 C: 16 cases. `make crossings` runs them from
signoff/crossings/grus_wake_crossings.toml, which CI does not run, with the benches drift, wake,
supply, psrr, loop and startup and the limits of the specification and the project's rows.

The figures are from that run on 2026-12-25 (14.1 min on 5 cores), after the start-up
hand-over was reworked, with bg_core and bg_trim extracted from their layout and the other
cells from their schematics. The dnl bench was not run at the crossings. bg_trim's own row (signoff/bg_trim.toml) covers the string at -40, 27
and 125 C at the three corners.

| crossing | drift (ppm/C) | wake (us) | peak (V) | PM (deg) | tail (mV) | gain (dB) | PSRR (dB) | off (nA) | start (V) | engaged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, high res, 1.62 V, 125 C | 26.0 | 4.47 | 0.599 | 78.8 | 92 | 77 | 50.0 | 7.3 | 0.599 | 1 |
| ff, high res, 1.62 V, -40 C | 26.0 | 3.32 | 0.601 | 65.0 | 281 | 80 | 51.1 | 0.5 | 0.601 | 1 |
| ff, high res, 1.98 V, 125 C | 25.0 | 3.95 | 0.600 | 81.1 | 93 | 78 | 51.0 | 7.5 | 0.600 | 1 |
| ff, high res, 1.98 V, -40 C | 25.0 | 2.78 | 0.601 | 58.7 | 282 | 82 | 51.8 | 0.6 | 0.601 | 1 |
| ff, low res, 1.62 V, 125 C | 21.4 | 3.38 | 0.599 | 63.9 | 70 | 76 | 53.5 | 7.3 | 0.599 | 1 |
| ff, low res, 1.62 V, -40 C | 21.4 | 2.40 | 0.600 | 56.3 | 266 | 79 | 54.4 | 0.5 | 0.600 | 1 |
| ff, low res, 1.98 V, 125 C | 20.5 | 3.02 | 0.600 | 64.8 | 71 | 77 | 54.2 | 7.5 | 0.600 | 1 |
| ff, low res, 1.98 V, -40 C | 20.5 | 1.93 | 0.600 | 54.9 | 268 | 81 | 55.1 | 0.6 | 0.600 | 1 |
| ss, high res, 1.62 V, 125 C | 26.1 | 4.35 | 0.600 | 81.9 | 62 | 79 | 50.6 | 6.0 | 0.600 | 1 |
| ss, high res, 1.62 V, -40 C | 26.1 | 3.42 | 0.614 | 78.0 | 250 | 80 | 51.5 | 0.5 | 0.601 | 1 |
| ss, high res, 1.98 V, 125 C | 25.6 | 3.75 | 0.600 | 84.0 | 63 | 80 | 51.2 | 6.2 | 0.600 | 1 |
| ss, high res, 1.98 V, -40 C | 25.6 | 2.83 | 0.602 | 68.2 | 252 | 82 | 52.0 | 0.6 | 0.602 | 1 |
| ss, low res, 1.62 V, 125 C | 21.2 | 3.12 | 0.600 | 66.5 | 41 | 79 | 54.0 | 6.0 | 0.600 | 1 |
| ss, low res, 1.62 V, -40 C | 21.2 | 2.54 | 0.603 | 63.3 | 235 | 80 | 54.9 | 0.6 | 0.601 | 1 |
| ss, low res, 1.98 V, 125 C | 20.8 | 2.61 | 0.600 | 68.7 | 42 | 80 | 54.6 | 6.2 | 0.600 | 1 |
| ss, low res, 1.98 V, -40 C | 20.8 | 2.01 | 0.601 | 63.2 | 237 | 81 | 55.6 | 0.6 | 0.601 | 1 |

Every limit holds at every crossing except one: the amplifier's tail keeps only 40.7 mV
(1.62 V) and 41.7 mV (1.98 V) above saturation at ss with low resistors and 125 C, against the
50 mV of the project's row. Three attempts to lift it are recorded in Design failures (Tail headroom
at ss, low resistors, 125 C), and it stays listed in signoff/pending. The start-up
engages once at every crossing, the highest peak is 0.614 V and the slowest wake-up 4.5 us.

The drift stays within 20.5 to 26.1 ppm/C, well inside the 60 ppm/C of the specification.
