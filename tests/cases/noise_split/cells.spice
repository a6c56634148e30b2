* Two leaves as an extraction writes them: renumbered devices, one drain and source swapped
.subckt bg_amp inp inn out ibias rel hold en_b vdd vss
X0 vss ibias ibias vss sky130_fd_pr__nfet_01v8 w=6 l=2
X1 out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
X2 xm inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4
X3 z net_1 vss sky130_fd_pr__res_high_po_1p41 l=19.6
X4 net_1 out vss sky130_fd_pr__res_high_po_1p41 l=19.6
X5 vdd sbs vss sky130_fd_pr__res_high_po_1p41 l=19.6
.ends
.subckt bg_core va vb vref ttop vss
X7 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 va vb vss sky130_fd_pr__res_high_po_1p41 l=19.6
.ends
