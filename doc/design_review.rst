Design review
=============

The plan was reviewed before any circuit was drawn up, again for three cases found later by
reading the plan against the specification (S1 to S3), and a third time on the landed circuit
with the short benches run at crossings outside the three corners (R1 to R4 and the minor
points), and once more with bg_core and bg_trim extracted (R5). The refresh mode's plan was
reviewed before it was built (H1 to H5), and the drawn core and the model once more (W1 and W2).
Every finding below is either closed by a change to the plan and a test that shows it, or
listed as open. The last column names the bench and the row. Its figures are from the release
run, ``signoff run --release signoff/grus_wake.toml`` on 2026-12-25 at commit d9e6167 (bg_core
and bg_trim extracted, the other cells schematic), and for H1 to H5, W1 and W2 from the CI run
named in the README's results (every cell extracted), unless another run is named. Every row
that the release run judged was met again in that CI run, with the figures the README and the
datasheet give.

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
     - trim bench prints ``untrimmed_code``, row ``untrimmed_code_tt`` (16 +- 1). Met: 15.2.
   * - O2
     - Trim segments in a smaller resistor unit carry more head resistance (no TC), so the
       drift changes with code and reaches 53 to 64 ppm/C.
     - High
     - One unit (res_high_po w=1.41 l=19.6) builds every resistor of bg_core and bg_trim.
     - the plot deck benches/plots/drift.sp (``make plots``) prints ``box_code0/16/31`` at
       tt: 24.3, 24.2 and 24.1 ppm/C (``signoff sim`` on 2026-12-25). Closed.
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
     - As O3.
     - Project row ``startup_mismatch_cold``: startup bench at slow_cold on 20 seeds.
   * - L2
     - First-stage output x floats in power-down and the second stage starts at full drive
       against the start-up pull-down.
     - High
     - x is pulled to vdd in power-down. While the start-up is engaged it is held on a replica
       of the second stage (see R1), and Rz is shorted so the Miller capacitor's lower plate
       follows pg.
     - wake bench from a settled power-down and after 200 ns off, every corner. Met: 2.9 to 3.4 us over the three corners, 4.3 us at ss, 1.62 V, 125 C (row ``wake_slow_hot``).
   * - L3
     - An unlimited pull-down drives pg near 0 V and the recovery re-triggers the start-up.
     - Medium
     - Current-limited pull-down (long nfet) and hysteresis.
     - startup bench prints ``engaged_zero`` and ``engaged_half``, rows ``startup_once_*``
       (at most 1). Met: 1 at every corner. At ff, high resistors, 1.98 V, -40 C it engages
       twice, which is listed (``make crossings`` at commit 60cf094).
   * - L4
     - At ff, 1.62 V, -40 C a mismatch sample hunted, and at tt an engaged state held: release
       at 57 %, pull-down faded.
     - High
     - Weak-pfet detectors release higher; a floor pulls to the release.
     - ``wake_mismatch_fast_cold``, ``start_from_engaged_op``, ``startup_pull``. Met.
   * - B1
     - Three non-dominant poles and the Miller zero leave 30 to 45 degrees.
     - High
     - Amplifier bias degenerated so the local loop around the second stage stays weak. After
       R3 showed the first bench's margins to be wrong: second stage at 9 uA, Rz of 8 units,
       Cc = 7.2 pF.
     - loop bench, row ``phase_margin`` and project row ``phase_margin_fast_cold``. Met: 64.8 to 78.0 degrees over the three corners, 56.3 degrees at ff, 1.62 V, -40 C. The margins of 58 to 64 degrees given before came from the pinned operating point of R3.
   * - B2
     - A large head share shrinks the LSB at the low-resistor corner.
     - Low
     - Covered by O2's one unit.
     - dnl bench prints ``lsb_mv`` at every corner. 2.449 to 2.452 mV.
   * - B3
     - PMOS source mismatch under-counted: 3 sigma plus corners reaches the trim range.
     - High
     - MP1 to MP3 at 288 um2 each, the amplifier pair at 160 um2.
     - trim_mismatch (20 seeds), the trim bench prints the untrimmed code of each sample.
   * - B4
     - Short-channel trim gate inverters leak 220 nA at code 31 at ff, 125 C.
     - High
     - Long-channel inverters (L = 4 um).
     - supply bench at codes 0 and 31. 6.9 nA at fast_hot. Closed.
   * - B5
     - Co-simulating the controller in every trim, drift and mismatch run overruns CI.
     - Medium
     - Only the trim rows co-simulate; drift and dnl search the code by DC steps. The dnl
       bench sweeps all 32 codes in one DC run, the drift bench leaves the fixed-code sweeps to
       the plot deck, and mismatch samples of the start-up bench run from 0 V only.
     - CI log, time of each configuration in the README. Met: 27.0 min on 8 cores for a
       fresh clone with the model, controller and flow benches and three planted faults.
   * - S1
     - The stored trim code has no path back to the trim pins after a power cycle, so a part
       trimmed to 9 comes up at 16 (2.9 % high).
     - High
     - trim_search has a ``stored_code`` input, which drives the pins after reset and until
       a search starts. The trial code and then the result drive them from the start of a
       search until the next reset.
     - reset test (``reset.unknown_outputs``, a wrong trim counts too), and the ctrl cases
       ``reset_mid_search`` and ``start_high_at_reset``. Met: 0 unknown or wrong outputs in 5
       reset scenarios.
   * - S2
     - A search started together with enable takes its first decision before wake-up and
       ends 15 mV high.
     - High
     - WAKE_CYCLES hold code 16 before the first trial: 200 cycles (20 us at 10 MHz), now
       230 cycles (23 us) with the hold switches in the output path.
     - The trim bench raises en and start together at every corner.
   * - S3
     - The tester's capacitance and input current are left out of the search: 20 pF gives
       2.6 us per step, and a 10 MOhm input shifts the result by 1.2 %.
     - High
     - The tester connection is limited to 20 pF and 1 nA. SETTLE_CYCLES was derived from
       120 kOhm into 22 pF for an 8 LSB step to 0.1 LSB (120 cycles, 12 us), and again with
       the hold switches' on-resistance at slow_cold in series (170 cycles, 17 us).
     - The trim bench loads vref with 20 pF and 1 nA during the search and measures the
       final error with the tester removed.
   * - R1
     - Every wake-up overshoots (1.74 V at tt, 1.94 V at 1.98 V and -40 C) for up to 5 us.
       x is held at vdd while the start-up pulls pg, so nothing pulls pg back, and the
       first stage then drags pg further down through Cc while it slews x.
     - High
     - x is held on a full-size replica of the second stage carrying the sink current, so the
       second stage balances the sink during the start-up and x leaves it at its working
       level. The pull-down's gate is the detector output, which eases it off near the trip.
     - wake bench prints ``peak_v``, project rows ``wake_peak`` (every corner) and
       ``wake_peak_crossings`` (slow and fast at both supply and temperature ends), at most
       0.66 V. Met: 0.599 to 0.614 V, the highest at slow_cold after 200 ns off.
   * - R2
     - The amplifier tail is in triode at every 125 C corner (29 to 48 mV of vds against a
       vdsat of 118 to 133 mV), which starves the first stage and slows the hot wake-up.
     - High
     - The nfet_01v8_lvt pair is kept and widened to w = 40, l = 4, so it runs in weak
       inversion with a lower Vgs, and the bias units are wider for less vdsat. Equal
       resistors between the PMOS drains and the core nodes were tried first. They latched
       the loop at vref = 1.77 V from a low pg (Design failures, Level-shift resistors latch
       the loop).
     - loop bench prints ``tail_headroom_mv``, project row ``tail_headroom`` (at least
       50 mV). Met at the corners: 71 mV at fast_hot, up to 250 mV when cold. Open at the
       crossing ss, low resistors, 125 C: 42.1 mV in the latest ``make crossings`` (commit
       801c8d6, every cell extracted), with four attempts in Design failures (Tail headroom at
       ss, low resistors, 125 C); listed in signoff/pending.
   * - R3
     - The loop bench's AC run linearises a point that no transient chose, and its guard
       reads AC data.
     - High
     - The loop stays closed and the loop gain comes from a series voltage and a shunt
       current injection at pg (Tian's method). The operating point is the transient's, and
       the guard checks vref and the input balance on it before the AC runs. The old bench
       had measured the overdriven state (Design failures, Loop bench on a pinned gate line).
     - loop bench prints ``dc_gain_db``, project row ``loop_gain_dc`` (at least 60 dB).
       Met: 77 to 81 dB.
   * - R4
     - No block run gives the model its levels at all 32 codes at -40 and 125 C.
     - High
     - The model bench runs the blocks itself (the core with the amplifier, mirror and
       start-up against temperature at three string drops and against the supply, bg_trim
       alone at every code against temperature, one wake-up), fits the model and compares it
       with the whole circuit at every code, through the dnl bench's own deck.
     - model bench, row ``model_agreement`` at the three corners at -40 and 125 C, and the
       project row ``model_untrimmed_code_tt``. Met in the release run (``signoff run
       --release``, 2026-12-25): 0.030 to 0.049 mV against 1 mV, untrimmed code 15.17.
   * - R5
     - With bg_core and bg_trim extracted the start-up engages two to five times per enable,
       and at tt, -40 C 3 of 20 mismatch samples hunt near 0.32 V. At the release the
       amplifier's bias (1 uA into 22 unit gates) has reached a tenth of its level, and Cc's
       displacement current through the replica switch lets the second stage source 4 to
       5 uA against a sink near zero.
     - High
     - While engaged, a five-fold copy of the bias branch on its own diode units is switched
       onto ibias, which charges it six times as fast at an unchanged level. The replica's
       gate is switched onto x, and its sink is switched at its sources. Attempts in Design
       failures (Start-up hunting on the extracted core, Start-up aids that cost the loop or
       the supply current).
     - rows ``startup_once_*`` at every corner, project rows ``startup_mismatch_cold`` and
       ``startup_mismatch_tt_cold`` (20 samples each), ``wake_peak``, ``wake_peak_crossings``
       and ``phase_margin_fast_cold``. Met: one engagement at every corner and crossing,
       0.588 to 0.616 V on the 40 samples.
   * - W1
     - A short power-down overshoots. With the reference settled and en low for 10 to 150 ns,
       vref peaks at 0.71 to 1.02 V, worst at slow_cold, because the core current does not
       fall far enough for the start-up to re-engage and the re-enable kicks pg down through
       Cc.
     - High
     - A power-down latch in bg_startup. The internal enable falls with en and rises only
       when en is high and the detector shows the current under the re-engage point, so
       every wake starts with the start-up engaged. bg_amp shorts x to pg while powered down
       (Design failures, Overshoot after a short power-down).
     - wake bench with the off time swept over 10, 20, 30, 50, 100, 150, 200, 500 and
       1000 ns, rows ``wake_peak``, ``wake_peak_crossings``, ``wake`` and ``wake_slow_hot``
       Met: peak 0.601 to 0.612 V, settling 2.2 to 5.0 us.
   * - W2
     - The loop and PSRR benches do not check that the start-up's flags sit at the rails. A
       flag left part-way would half-short Rz and change the margin.
     - Medium
     - Both benches check rel and hold on the transient's operating point before the AC runs
       and fail when either is more than 10 mV off its rail.
     - loop and psrr benches print ``rel_low_mv`` and ``hold_high_mv``. Met: under 0.1 mV at
       every corner. A copy with hold pulled 33 mV off vss, or rel 200 to 270 mV off vdd,
       fails both benches.
   * - M1
     - bg_mirror's degeneration resistors have their body on vdd.
     - Low
     - Body on vss like every other res_high_po.
     - Read in cells/bg_mirror.spice.
   * - M2
     - trim_search runs a search when start is already high at reset release, and busy and
       done change on the same edge.
     - Medium
     - start_prev resets high, so a start held through reset release is ignored until it
       has been seen low. The trim-pin select is one register, set when a search starts and
       cleared only by reset, in place of busy or done.
     - ctrl cases ``start_high_at_reset`` and ``end_of_search_edge`` (every search that
       clears bit 0 on its last edge). Met: 72 cases with no failure. Icarus does not show the old select's glitch at zero delay, so
       ``end_of_search_edge`` passes with the old select too, and that half of the fix rests
       on its structure.
   * - M3
     - Untrimmed spread 9.5 mV sigma at tt against the 6.3 mV budget.
     - Medium
     - The input pair's area doubled (0.4 mV sigma).
     - trim_mismatch row prints the untrimmed code of each of 20 samples. Met: -0.159 to 0.203 % after trim.
   * - M4
     - The README gives the LSB as 2.5 mV where the dnl bench measures 2.44 to 2.45 mV.
     - Low
     - The README states the measured figure.
     - dnl bench ``lsb_mv``.
   * - H1
     - The hold switch first planned cannot hold. With the core off its source is at 0 V, and
       a thick-oxide device leaks 530 pA at ff, 125 C, which droops the held node by 58 mV in
       1 ms.
     - High
     - Two thin-oxide switches in series, their middle node pulled to vdd while open, so S2
       has its gate 0.6 V below its source and only its held-side junction leaks. S2 is two
       0.55 um fingers sharing that junction, from worst-case balancing of its on-resistance
       at slow_cold against the leakage at fast_hot (derivation at the head of
       cells/bg_hold.spice). C_H is 10 pF.
     - locked row ``hold`` (2.45 mV, every corner) on the refresh bench, and the hold_block
       bench at fast_hot, project row ``hold_droop`` (1.2 mV). Met: 0.43, 0.16 and 0.71 mV of
       held error at tt, slow_cold and fast_hot, and 0.52 mV of droop in 1 ms for bg_hold
       alone at fast_hot. The planted fault ``hold_floating_middle`` (no pull-up on the middle
       node) fails row ``hold``.
   * - H2
     - The switches' on-resistance was left out of every time budget: the continuous
       wake-up, the trim search's settling and the refresh's track.
     - High
     - TRACK_CYCLES (60), TRACK_FIRST_CYCLES (200), SETTLE_CYCLES (170) and trim_search's
       WAKE_CYCLES (230) derived with S1 and S2 at slow_cold. The refresh bench also runs at
       ss, 1.62 V, 125 C.
     - wake, trim and every continuous row with bg_hold in the path; project row
       ``hold_slow_hot``. Met: 0.55 mV at ss, 1.62 V, 125 C.
   * - H3
     - Mode changes taken on edges are lost: refresh_mode falling during entry or a refresh
       leaves the sequencer in hold, and refresh_mode rising during a search or held through
       reset leaves vref at 0 V while the microcontroller believes it held.
     - High
     - refresh_seq decides every transition on levels at the end of a step, latches
       requests, and drives idle. A search starts only in continuous mode with refresh_mode
       low.
     - controller bench cases ``mode_fall_*`` in every state, ``mode_high_through_reset``,
       ``mode_high_during_search``, ``mode_pulse_during_search``, ``start_in_refresh_mode``,
       ``request_during_refresh`` and ``request_during_entry``. Met: 0 failures in 92 cases.
       The planted fault ``sample_early`` fails row ``logic_bench``.
   * - H4
     - A reset during a hold returns to continuous with the switches closed onto a core that
       is off, and vref falls to 0 V within 1 us.
     - High
     - Reset enters exit with en and hold_en high and sample low, and leaves after
       WAKE_CYCLES + 1 cycles. rst_n must not come from the brown-out comparator (datasheet,
       Refresh mode).
     - reset test (``reset.unknown_outputs``, 11 scenarios), ctrl cases ``reset_in_*`` in
       every state, and project row ``hold_through_reset``: the refresh bench with a reset
       0.3, 1, 10, 100 and 900 us after the sample opens, at tt. Met: 0.42 mV at most.
   * - H5
     - No CI time was set aside. A hold written like the trim bench takes 55,000 steps, and
       the 24 co-simulated trim runs already took most of the 30 min.
     - High
     - The hold runs with an explicit maximum step of 1 us and the clock in two bursts. The
       20 mismatch trim searches run by one DC sweep in the deck with the tester comparator's
       rule, and the co-simulated search stays at the three corners.
     - CI on a clean clone, each configuration's time in the README. Met: 23.8 min on 8 cores for commit 8b1aa20, with every cell drawn and extracted and a release run sharing the machine (21.6 min alone for commit 801c8d6).
   * - C1
     - The co-simulated controller's first sample opening moved by a clock cycle between
       analog corners with the same stimulus (42.052 us at tt, 41.952 us at tt, 125 C).
     - Medium
     - The controller's inputs crossed an adc_bridge with a band between two thresholds, so
       an analog step inside a clock edge gave x, and Verilog counts 0 to x and x to 1 as two
       rising edges. Every controller input of the refresh and trim benches now crosses at one
       threshold, half the supply.
     - refresh bench prints ``entry_cycles`` and ``sample_cycles`` and fails unless each is a
       whole number of cycles equal to the sequencer's counts. Met in the CI run of commit 5feb389: 382 and 147 cycles at tt, slow_cold, fast_hot and ss, 1.62 V, 125 C, and at all 16 crossings (``make crossings``).
   * - C2
     - The loop bench was reported at 70.1 degrees at fast_hot under ``signoff sim`` and
       67.4 in CI.
     - Low
     - The 70.1 was the plot deck benches/plots/loop.sp at commit 78d6aeb, set against CI's
       loop bench on a later design. Both commands give one figure on one design (67.412 at
       fast_hot both ways, before and after the change for C3). The two decks differed because
       the transient operating point kept the last step's charge currents in the PNPs, so
       each deck's small-signal model depended on how its transient ended. The noise, loop
       and psrr benches and their plot decks now take a Gear transient to 1 ms (Design
       failures, Operating point carrying the transient's charge currents).
     - loop bench at fast_hot with ``signoff sim`` and ``signoff run``. Not reproduced on one design: 65.002 degrees with ``signoff sim`` on commit 5feb389 and 65.0023 in its CI run. Closed.
   * - C3
     - The loop bench ran its 20 us power-up transient once more only to set the tail replica.
     - Low
     - The replica's sources are set from the first operating point and read in the AC runs,
       with every printed figure unchanged at tt, slow_cold, fast_hot, ff, 1.62 V, -40 C and
       ss, low resistors, 1.62 V, 125 C.
     - loop bench, no second ``op``. Closed.
   * - C4
     - Design failures gave the noise figures from before every cell was extracted, and the
       datasheet's longest-interval table came from schematic runs of bg_hold.
     - Low
     - Both now come from extracted runs, each named.
     - Design failures (Sampled noise over its budget) and the datasheet's refresh section
       against the CI run named in the README. Closed.
   * - C5
     - The hold row's figure read as leakage droop, but at tt it was the kick of m's charge as
       S2 closes for the next track.
     - Low
     - The refresh bench prints ``droop_mv`` (from the first opening to S2's gate edge) and
       ``kick_mv`` (from that edge to the second opening), and checks that the larger equals
       the hold error. The datasheet gives both. The kick was not lowered.
     - refresh bench at every corner and crossing. Met: at tt the droop is 0.235 mV and the kick 0.483 mV, and the largest held error at any crossing is 1.05 mV, set by the kick (CI run of commit 5feb389, ``make crossings``).
   * - N1
     - The noise split's groups added to 184.8 of 188.7 uV. The second stage's sink and xm2
       were in no group, so the first budget left out 38 uV.
     - Medium
     - The noise bench writes the per-device totals of both .noise runs and
       benches/noise_split.py puts every device in a group by its cell and nets, with the
       groups added as powers checked against the total.
     - noise bench, project rows ``noise_split_track`` and ``noise_split_continuous``
       (within 1 %). Met: the groups meet the total to under 1e-10 % in the CI run of commit 5feb389.
   * - N2
     - The budget's cuts for MP1 to MP3 and for the pair could not be reached with the levers
       named, because both are white noise.
     - High
     - Every lever costed in uV and nC before one was drawn (Design failures, Sampled noise
       over its budget). The 4 pF capacitor on ibias, the second stage on six sink units and
       C_H at 21 pF went in.
     - project rows ``sampled_noise``, ``continuous_noise_density``, ``continuous_noise_total``
       and ``refresh_charge_tt``. Met in the CI run of commit 5feb389: 130.8 uV sampled, 808 nV/rtHz and 130.6 uV continuous, 0.437 nC a refresh.
   * - N3
     - A filtered bias line puts its capacitor on the start-up speed-up, and the wake peaks
       over 0.66 V unless the speed-up grows with it.
     - Medium
     - The speed-up copy went from five to twenty times the bias branch with the 4 pF
       capacitor. Ten times peaked at 0.67 V after 200 ns off at slow_cold.
     - wake bench's off-time sweep (rows ``wake_peak``, ``wake_peak_crossings``) and the
       crossings. Met at every corner (0.610 V at most). The start-up engages twice at ff, high resistors, 1.98 V, -40 C, which is listed in signoff/pending (``make crossings`` at commit 60cf094).
   * - N4
     - Listing the top in place of the six leaves breaks the benches that need them.
     - Medium
     - The top is listed beside the leaves once it is drawn whole, and the loop bench runs on a
       variant with two pg pins.
     - Not built yet: the macro drawn whole is the next piece of work. Open.
   * - N5
     - The cells as drawn do not pack into the sketched two rows within the area budget.
     - Medium
     - The floorplan starts from the real outlines, with the area held as the cells' share.
     - Not built yet, as N4. Open.
   * - N6
     - The top's wire estimates would fail the top's LVS as ideal elements, and removing them
       leaves the crossings and plots configurations without wire loads.
     - Low
     - They move to the drawn macro in the same change.
     - Not built yet, as N4. Open.
   * - N7
     - WAKE_CYCLES and TRACK_CYCLES were tied to the wrong corners and covered the wake-up
       limit instead of the wake.
     - Medium
     - WAKE_CYCLES is the slowest wake of vcore to 0.25 mV with C_H apart plus 20 % (61),
       TRACK_CYCLES 2.3 track time constants at ss, high resistors, 1.62 V, 125 C (85). The
       refresh bench joined the crossings configuration.
     - refresh bench's ``wake_vcore_us`` and ``tau_track_us`` at every crossing
       (doc/crossings.md), row ``refresh_charge_tt``. Met for the track (3.68 us, 85 cycles) and
       the charge (0.437 nC at tt). The wake read 5.16 us (62 cycles) when first measured, but the
       figure grows with the window (5.24 us with 62 cycles), so its coverage is listed in
       signoff/pending as ``refresh_wake_cycles``. Open.
