* top of the known-answer case
.include cells.spice
.subckt grus_wake vdd vss vref
xamp vb va pg ibias rel hold en_b vdd vss bg_amp
xcore va vb vref ttop vss bg_core
.ends grus_wake
vsup vdd 0 dc 1.8 ac 1
ren vdd en 1k
xdut vdd 0 vref grus_wake
.end
