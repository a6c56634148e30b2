# Controller flow

The digital top `rtl/grus_wake_ctrl.sv`, which holds the trim search (`rtl/trim_search.sv`) and
the refresh sequencer (`rtl/refresh_seq.sv`), is taken from RTL to a routed block by the stock
OpenROAD-flow-scripts at `$FLOW_HOME`, platform sky130hd (sky130_fd_sc_hd). `flow/run.sh` starts
the flow with `flow/config.mk`, then times the routed database once at the slow corner and once
at the fast corner, each in its own OpenROAD session with only that corner's Liberty loaded and
the parasitics extracted from the route. It prints the five figures that the specification's
flow rows judge. The same script is the `flow` bench of `signoff/grus_wake.toml` and the
`make flow` target.

Yosys reads the SystemVerilog through its built-in slang front end (`SYNTH_HDL_FRONTEND = slang`),
so the script always takes whatever the three RTL files hold. The die is 80 x 80 um with a
69.0 x 68.0 um core. The platform's adder map is switched off (`ADDER_MAP_FILE` empty), because
Yosys's extract_fa also finds half adders in the sequencer's comparisons and leaves their unused
sum outputs on nets without a load, which get no parasitics and would fail the annotation check
below. ABC maps that logic to plain gates instead.

## Corners

The flow repairs both corners at once (`CORNERS = slow fast`). Timing repair after clock tree
synthesis is moved into `flow/post_cts.tcl`, which reads the SDC again with the tree marked as
built so that the clock is propagated, and then repairs with a hold margin of 0.1 ns.

| corner | Liberty | extraction rules | used for |
| --- | --- | --- | --- |
| slow | ss_100C_1v60 | rules.openrcx.sky130A.max.calibre | setup_slack_slow_ns, hold_slack_slow_ns |
| fast | ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre | setup_slack_fast_ns, hold_slack_fast_ns |

Note that `extract_parasitics` by itself leaves this version of OpenSTA unannotated, so
`flow/sta.tcl` writes the SPEF and reads it back. The session fails if any driver with a net is
left unannotated or if `check_setup` finds unconstrained logic. The clock tree's dummy load
inverter has no output net and is the only unannotated driver.

## Constraints

`flow/grus_wake_ctrl.sdc` sets a 100 ns clock on clk with 0.2 ns of setup and 0.05 ns of hold
uncertainty, and a 5% derate (early 0.95, late 1.05) that both the flow and the timing sessions
apply. Inputs are driven by a sky130_fd_sc_hd__buf_2 and outputs carry 20 fF.

| port | budget | reason |
| --- | --- | --- |
| start, rst_n, stored_code[4:0], refresh_mode, refresh, en_in | input delay 20 ns max, 1 ns min | microcontroller registers on clk, a fifth of the period for their launch and the route |
| cmp | 10 ns from the pin to the first synchroniser stage, no hold check | the tester comparator is asynchronous to clk |
| trim[4:0], en, hold_en, sample | output delay 20 ns max, 0 ns min | the analog macro's switches and enables |
| busy, done, ready, idle | output delay 20 ns max, 0 ns min | microcontroller registers on clk |

rst_n asserts asynchronously but is released on clk, so its recovery and removal checks are
timed with the same budget as the other inputs. en follows en_in and idle follows refresh_mode
and refresh through gates alone, because both must work while clk is stopped. Those paths carry
both budgets and keep 60 ns of the period.

## Results

These figures come from `bash flow/run.sh` (NUM_CORES=2) on the commit that brought in
grus_wake_ctrl, run once from a clean folder.

| figure | limit | result | worst path |
| --- | --- | --- | --- |
| route_violations | 0 | 0 | |
| setup_slack_slow_ns | at least 0 | 9.387 | cmp to cmp_sync[0], the 10 ns bound |
| hold_slack_slow_ns | at least 0 | 0.631 | cmp_sync[0] to cmp_sync[1] |
| setup_slack_fast_ns | at least 0 | 9.809 | cmp to cmp_sync[0] |
| hold_slack_fast_ns | at least 0 | 0.158 | cmp_sync[0] to cmp_sync[1] |

The worst register-to-register setup path has far more slack than the cmp bound, because at
10 MHz the logic is short compared with the period. The worst path through gates alone,
refresh_mode to idle, keeps 57.3 ns at the slow corner. en comes from a single
sky130_fd_sc_hd__a21o_1 of en_in and the sequencer's two enable flops, so it moves monotonically
at every change of state, as the sequencer intends. The block holds 314 cells after synthesis
(45 flip-flops) and 344 after placement, clock tree and repair, besides 54 tap cells and 398
fill cells, and its cells fill 63% of the core. No sky130_fd_sc_hd__conb_1 is placed, so the tie
cell needs no extra placement padding.

ORFS takes 77 s with two threads (37 s in detailed routing and 17 s in global routing), and each
timing session about 1 s.

## Router report

`flow/route_violations.sh` counts the entries of the detailed router's report
(`5_route_drc.rpt`), and refuses a report with a line it does not recognise or an entry
without its box. The count must also equal the last `Number of violations` line of the routing
log, so an empty or stale report cannot pass as a clean route. `make check` runs it on the
cases in `tests/cases/flow`, which include two good reports and seven that must be refused.
