# Trim-search controller flow

The controller `rtl/trim_search.sv` is taken from RTL to a routed block by the stock
OpenROAD-flow-scripts at `$FLOW_HOME`, platform sky130hd (sky130_fd_sc_hd). `flow/run.sh` starts
the flow with `flow/config.mk`, then times the routed database once at the slow corner and once
at the fast corner, each in its own OpenROAD session with only that corner's Liberty loaded and
the parasitics extracted from the route. It prints the five figures that the specification's
flow rows judge. The same script is the `flow` bench of `signoff/grus_wake.toml` and the
`make flow` target.

Yosys reads the SystemVerilog through its built-in slang front end (`SYNTH_HDL_FRONTEND = slang`),
so the script always takes whatever `rtl/trim_search.sv` holds. The die is 60 x 60 um with a
49.2 x 49.0 um core, large enough for the platform grid's met4 and met5 straps (one VDD and two
VSS on each layer).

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

`flow/trim_search.sdc` sets a 100 ns clock on clk with 0.2 ns of setup and 0.05 ns of hold
uncertainty, and a 5% derate (early 0.95, late 1.05) that both the flow and the timing sessions
apply. Inputs are driven by a sky130_fd_sc_hd__buf_2 and outputs carry 20 fF.

| port | budget | reason |
| --- | --- | --- |
| start, rst_n, stored_code[4:0] | input delay 20 ns max, 1 ns min | microcontroller registers on clk, a fifth of the period for their launch and the route |
| cmp | 10 ns from the pin to the first synchroniser stage, no hold check | the tester comparator is asynchronous to clk |
| trim[4:0], busy, done | output delay 20 ns max, 0 ns min | bg_trim switches and microcontroller registers on clk |

rst_n is released synchronously, so its recovery and removal checks are timed with the same
budget as the other inputs.

## Results

These figures come from `signoff sim signoff/grus_wake.toml flow --corner tt` on this commit.
A second run from a clean folder gave the same routed database and the same figures.

| figure | limit | result | worst path |
| --- | --- | --- | --- |
| route_violations | 0 | 0 | |
| setup_slack_slow_ns | at least 0 | 9.391 | cmp to cmp_sync[0], the 10 ns bound |
| hold_slack_slow_ns | at least 0 | 0.414 | rst_n removal at trial_bit[1] |
| setup_slack_fast_ns | at least 0 | 9.809 | cmp to cmp_sync[0] |
| hold_slack_fast_ns | at least 0 | 0.161 | cmp_sync[0] to cmp_sync[1] |

The worst register-to-register setup path has far more slack than the cmp bound, because at
10 MHz the search logic is short compared with the period. The block holds 156 cells after
synthesis (24 flip-flops) and 173 after placement, clock tree and repair, besides 30 tap cells
and 222 fill cells, and its cells fill 59% of the core. No sky130_fd_sc_hd__conb_1 is placed, so
the tie cell needs no extra placement padding.

The whole bench takes about 2.3 minutes of wall time with two threads, almost all of it in
ORFS (31 s in detailed routing and 17 s in global routing). Each timing session takes about 1 s.

## Router report

`flow/route_violations.sh` counts the entries of the detailed router's report
(`5_route_drc.rpt`), and refuses a report with a line it does not recognise or an entry
without its box. The count must also equal the last `Number of violations` line of the routing
log, so an empty or stale report cannot pass as a clean route. `make check` runs it on the
cases in `tests/cases/flow`, which include two good reports and seven that must be refused.
