# grus_wake_ctrl constraints, 10 MHz clk
current_design grus_wake_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# start, rst_n, stored_code, refresh_mode, refresh and en_in come from
# microcontroller registers on clk. We give them a fifth of the period for their
# clock-to-output and the route across the chip. rst_n asserts asynchronously but
# is released on clk, so recovery and removal are timed against the same budget.
set clocked_inputs [get_ports {start rst_n stored_code[*] refresh_mode refresh en_in}]
set_input_delay -clock clk -max 20.0 $clocked_inputs
set_input_delay -clock clk -min 1.0 $clocked_inputs

# cmp comes from the tester comparator with no timing relation to clk and
# meets the two-flop synchroniser. It keeps a 10 ns bound from the pin to the
# first stage and has no hold check.
set_input_delay -clock clk 0.0 [get_ports cmp]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]

# trim, en, hold_en and sample feed the analog macro, and busy, done, ready and
# idle feed microcontroller registers on clk. They are budgeted like the inputs.
# en and idle also follow en_in, refresh_mode and refresh through gates, so those
# paths get both budgets and keep 60 ns.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
