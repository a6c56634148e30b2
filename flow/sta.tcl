# Routed grus_wake_ctrl at one corner, with its own Liberty and RC rules
foreach name {FLOW_ODB FLOW_LIB FLOW_RCX FLOW_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "missing or unreadable $name"
        exit 1
    }
}
if {![info exists ::env(FLOW_SPEF)]} {
    puts stderr "FLOW_SPEF is not set"
    exit 1
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extraction
# extract_parasitics alone leaves the timer unannotated, so the SPEF is
# written and read back.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# Annotation
# Only a driver with no net (the tree's dummy loads) may stay unannotated.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
    puts stderr "cannot read the parasitic annotation report"
    exit 1
}
if {$partial != 0} {
    puts stderr "$partial drivers partly unannotated"
    exit 1
}
set listed 0
foreach line [split $annotation "\n"] {
    if {![regexp {^ (\S+)$} $line -> name]} {
        continue
    }
    incr listed
    set pin [get_pins -quiet $name]
    if {$pin eq "" || [sta::Pin_net $pin] ne "NULL"} {
        puts stderr "unannotated driver $name"
        exit 1
    }
}
if {$listed != $unannotated} {
    puts stderr "annotation report lists $listed of $unannotated unannotated drivers"
    exit 1
}

# Constraints
if {![check_setup -verbose]} {
    puts stderr "check_setup found unconstrained or unclocked logic"
    exit 1
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3

# Slack
foreach {check flag} {setup -max hold -min} {
    set slack [sta::worst_slack $flag]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "no $check path"
        exit 1
    }
    puts "FLOW_SLACK $check [format %.4f $slack]"
}
