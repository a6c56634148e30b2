* bg_core: Banba core, PNP pair 1:8 and the one res_high_po unit

* One resistor unit builds every ratio: res_high_po w=1.41 l=19.6, about 4.79 kOhm at tt 27 C.
* R1 = 5 units and R2 = 50 units, so R2/R1 = 10 exactly. The pnp operating point at 5.15 uA,
* tt 27 C, gives VEB1 = 0.722 V and dVEB = 54.6 mV, so VBGeff = VEB1 + 10 dVEB is about 1.27 V
* and each branch carries VBGeff/R2 = 5.3 uA. The whole circuit at tt settles at an effective
* 1.249 V (finite loop gain, PMOS drain voltages), and R3 is closed from that figure:
* vref = VBGeff R3/R2, R3 = 22 units here plus bg_trim (U/2 fixed and code x U/10), so code 16
* gives 24.1/50 x 1.249 V = 0.602 V and the LSB is 2.5 mV.

.subckt bg_core va vb vref ttop vss

* Q1, one unit
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, eight units around Q1 in the 3x3 array
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, 5 units from vb to the Q2 emitters
xr1 vb e2 vss bg_core_leg5

* R2a across Q1, 50 units
xr2a1 va  a1  vss bg_core_leg5
xr2a2 a1  a2  vss bg_core_leg5
xr2a3 a2  a3  vss bg_core_leg5
xr2a4 a3  a4  vss bg_core_leg5
xr2a5 a4  a5  vss bg_core_leg5
xr2a6 a5  a6  vss bg_core_leg5
xr2a7 a6  a7  vss bg_core_leg5
xr2a8 a7  a8  vss bg_core_leg5
xr2a9 a8  a9  vss bg_core_leg5
xr2a10 a9 vss vss bg_core_leg5

* R2b across R1 and Q2, 50 units
xr2b1 vb  b1  vss bg_core_leg5
xr2b2 b1  b2  vss bg_core_leg5
xr2b3 b2  b3  vss bg_core_leg5
xr2b4 b3  b4  vss bg_core_leg5
xr2b5 b4  b5  vss bg_core_leg5
xr2b6 b5  b6  vss bg_core_leg5
xr2b7 b6  b7  vss bg_core_leg5
xr2b8 b7  b8  vss bg_core_leg5
xr2b9 b8  b9  vss bg_core_leg5
xr2b10 b9 vss vss bg_core_leg5

* R3 fixed part, 22 units down to the trim string
xr3a vref c1 vss bg_core_leg5
xr3b c1   c2 vss bg_core_leg5
xr3c c2   c3 vss bg_core_leg5
xr3d c3   c4 vss bg_core_leg5
xr3e c4   c5 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xr3f c5   ttop vss sky130_fd_pr__res_high_po w=1.41 l=19.6
.ends bg_core

* Five units in series, body on vss
.subckt bg_core_leg5 a b vss
xu1 a  n1 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu5 n4 b  vss sky130_fd_pr__res_high_po w=1.41 l=19.6
.ends bg_core_leg5
