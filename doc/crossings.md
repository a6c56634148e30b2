# Crossings

The three corners of the specification tie the resistor corner to the process (slow with high
resistors, fast with low). The crossings below also take slow with low resistors and fast with
high, each at 1.62 and 1.98 V and at -40 and 125 C: 16 cases. `make crossings` runs them from
signoff/crossings/grus_wake_crossings.toml, which CI does not run, with the benches drift, wake,
supply, psrr, loop and startup and the limits of the specification and the project's rows.

The figures are from that run on 2026-12-25 (18.6 min on 8 cores), with bg_core and bg_trim
extracted from their layout and the other cells from their schematics. The dnl bench was not
run at the crossings. bg_trim's own row (signoff/bg_trim.toml) covers the string at -40, 27
and 125 C at the three corners.

| crossing | drift (ppm/C) | wake (us) | peak (V) | PM (deg) | tail (mV) | gain (dB) | PSRR (dB) | off (nA) | start (V) | engaged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, high res, 1.62 V, 125 C | 26.0 | 4.03 | 0.606 | 81.4 | 92 | 77 | 50.3 | 6.8 | 0.599 | 2 |
| ff, high res, 1.62 V, -40 C | 26.0 | 8.57 | 0.601 | 72.6 | 281 | 80 | 50.9 | 0.5 | 0.601 | 6 |
| ff, high res, 1.98 V, 125 C | 25.0 | 3.80 | 0.617 | 83.7 | 93 | 78 | 51.0 | 6.9 | 0.600 | 2 |
| ff, high res, 1.98 V, -40 C | 25.0 | 3.94 | 0.601 | 68.3 | 282 | 82 | 51.5 | 0.6 | 0.601 | 5 |
| ff, low res, 1.62 V, 125 C | 21.4 | 3.35 | 0.622 | 65.6 | 70 | 76 | 53.0 | 6.8 | 0.599 | 1 |
| ff, low res, 1.62 V, -40 C | 21.4 | 6.20 | 0.600 | 60.4 | 266 | 79 | 54.3 | 0.5 | 0.600 | 4 |
| ff, low res, 1.98 V, 125 C | 20.5 | 2.80 | 0.639 | 68.1 | 71 | 77 | 54.1 | 6.9 | 0.600 | 2 |
| ff, low res, 1.98 V, -40 C | 20.5 | 2.42 | 0.607 | 60.8 | 268 | 81 | 55.1 | 0.6 | 0.600 | 3 |
| ss, high res, 1.62 V, 125 C | 26.1 | 5.02 | 0.626 | 83.8 | 62 | 80 | 50.6 | 5.5 | 0.600 | 2 |
| ss, high res, 1.62 V, -40 C | 26.1 | 4.07 | 0.659 | 77.5 | 250 | 81 | 51.2 | 0.5 | 0.601 | 2 |
| ss, high res, 1.98 V, 125 C | 25.6 | 3.62 | 0.633 | 86.3 | 63 | 80 | 51.1 | 5.7 | 0.600 | 2 |
| ss, high res, 1.98 V, -40 C | 25.6 | 3.58 | 0.634 | 73.2 | 252 | 82 | 52.1 | 0.6 | 0.602 | 3 |
| ss, low res, 1.62 V, 125 C | 21.1 | 3.57 | 0.640 | 69.3 | 41 | 79 | 53.7 | 5.5 | 0.600 | 2 |
| ss, low res, 1.62 V, -40 C | 21.1 | 2.96 | 0.633 | 70.0 | 235 | 79 | 54.8 | 0.5 | 0.601 | 1 |
| ss, low res, 1.98 V, 125 C | 20.7 | 2.90 | 0.650 | 71.9 | 42 | 80 | 54.4 | 5.7 | 0.600 | 2 |
| ss, low res, 1.98 V, -40 C | 20.7 | 2.57 | 0.653 | 68.5 | 237 | 81 | 55.4 | 0.6 | 0.601 | 2 |

Every limit holds at every crossing except two:

- The amplifier's tail keeps only 40.7 mV (1.62 V) and 41.7 mV (1.98 V) above saturation at ss
  with low resistors and 125 C, against the 50 mV of the project's row. It is listed in
  signoff/pending.
- The start-up engages up to six times (ff, high resistors, 1.62 V, -40 C) where once is asked,
  as at the three corners (doc/failures.md, Start-up hunting on the extracted core). It settles
  in every case, and the slowest wake-up is 8.6 us at that crossing.

The drift stays within 20.5 to 26.1 ppm/C, well inside the 60 ppm/C of the specification.
