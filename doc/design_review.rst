Design review
=============

The plan was reviewed before any circuit was drawn up, and again for three cases found later
by reading the plan against the specification. Every finding below is either closed by a
change to the plan and a test that shows it, or listed as open. Figures are from the
schematic runs named in the last column (``signoff sim signoff/grus_wake.toml BENCH``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - O1
     - Design point taken as about 5 uA without the model's VEB. The output at mid code
       lands 44 mV high, outside the trim range.
     - High
     - R2/R1 = 10 with one unit, R3 closed from the simulated effective VBGeff (1.249 V at tt).
     - trim bench prints ``untrimmed_code``, row ``untrimmed_code_tt`` (16 +- 1). Met: 16.3.
   * - O2
     - Trim segments in a smaller resistor unit carry more head resistance (no TC), so the
       drift changes with code and reaches 53 to 64 ppm/C.
     - High
     - One unit (res_high_po w=1.41 l=19.6) builds every resistor of bg_core and bg_trim.
     - drift bench prints ``box_code0/16/31``. At tt 11.8, 12.5, 13.3 ppm/C. Closed.
   * - O3
     - Start-up released at 60 % of the regulated current falls inside the offset-held
       low-current region at -40 C.
     - High
     - Release at about 79 % at tt, sensed on core-unit resistors, re-engage below about 60 %.
     - startup bench at every corner, project row ``startup_mismatch_cold``. See L1.
   * - L1
     - At ss, 1.62 V, -40 C the inverter trip drops into the held region and the output
       hangs near 0.32 V for a 2 to 3 sigma offset. CI's start-up rows run without mismatch.
     - High
     - As O3, with a balanced detector whose threshold moves with vdd/2 only.
     - Project row ``startup_mismatch_cold``: startup bench at slow_cold on 20 seeds.
   * - L2
     - First-stage output x floats in power-down and the second stage starts at full drive
       against the start-up pull-down.
     - High
     - x is pulled to vdd in power-down and while the start-up is engaged. Rz is shorted over
       the same time so the Miller capacitor's lower plate follows pg.
     - wake bench from a settled power-down and after 200 ns off, every corner. Met at every
       corner (7.2 us at slow_cold, 9.0 us at the ss, 125 C crossing).
   * - L3
     - An unlimited pull-down drives pg near 0 V and the recovery re-triggers the start-up.
     - Medium
     - Current-limited pull-down (long nfet) and hysteresis.
     - startup bench prints ``engaged_zero`` and ``engaged_half``, rows ``startup_once_*``
       (at most 1). Met: 1 at every corner.
   * - B1
     - Three non-dominant poles and the Miller zero leave 30 to 45 degrees.
     - High
     - Nulling resistor of 19 units, Cc = 5.8 pF, amplifier bias degenerated so the local loop
       around the second stage stays weak.
     - loop bench, row ``phase_margin``. 60, 64 and 58 degrees at tt, slow_cold, fast_hot.
       The crossing at ff, 1.62 V, -40 C gives 45.5 degrees and is listed open.
   * - B2
     - A large head share shrinks the LSB at the low-resistor corner.
     - Low
     - Covered by O2's one unit.
     - dnl bench prints ``lsb_mv`` at every corner (2.44 to 2.45 mV).
   * - B3
     - PMOS source mismatch under-counted: 3 sigma plus corners reaches the trim range.
     - High
     - MP1 to MP3 at 288 um2 each, the amplifier pair at 80 um2.
     - trim_mismatch (20 seeds), the trim bench prints the untrimmed code of each sample.
   * - B4
     - Short-channel trim gate inverters leak 220 nA at code 31 at ff, 125 C.
     - High
     - Long-channel inverters (L = 4 um).
     - supply bench at codes 0 and 31. 2.5 nA at fast_hot. Closed.
   * - B5
     - Co-simulating the controller in every trim, drift and mismatch run overruns CI.
     - Medium
     - Only the trim rows co-simulate; drift and dnl search the code by DC steps.
     - CI log, time of the configuration in the README.
   * - S1
     - The stored trim code has no path back to the trim pins after a power cycle, so a part
       trimmed to 9 comes up at 16 (2.9 % high).
     - High
     - trim_search has a ``stored_code`` input, which drives the pins after reset and until
       a search starts. The search result drives them while busy and after done.
     - Built into the RTL. The reset test that restores a stored code belongs to the
       controller's bench, which is not built yet (listed).
   * - S2
     - A search started together with enable takes its first decision before wake-up and
       ends 15 mV high.
     - High
     - WAKE_CYCLES (200 cycles, 20 us at 10 MHz) hold code 16 before the first trial.
     - The trim bench raises en and start together at every corner.
   * - S3
     - The tester's capacitance and input current are left out of the search: 20 pF gives
       2.6 us per step, and a 10 MOhm input shifts the result by 1.2 %.
     - High
     - The tester connection is limited to 20 pF and 1 nA. SETTLE_CYCLES (120, 12 us) is
       derived from 120 kOhm into 22 pF for an 8 LSB step to 0.1 LSB.
     - The trim bench loads vref with 20 pF and 1 nA during the search and measures the
       final error with the tester removed.
