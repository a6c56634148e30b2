* bg_amp: two-stage Miller error amplifier, nfet_01v8_lvt input pair

* inp (vb) drives the side whose drain is x, so pg rises with vb through the PMOS second stage.
* Cc = 5.4 pF with Rz = 57 kOhm puts the loop's unity gain near 0.5 MHz.
*
* The bias is a resistor of the core unit from vdd, not a copy on pg. A sink biased from pg
* closes a local positive loop around the second stage (pg down, more sink current, pg further
* down) with a gain near 0.4 at the crossover, which left the loop unstable at tt.

.subckt bg_amp inp inn out rel en en_b vdd vss

* Bias, (vdd - VGS)/48 units = 5 uA at tt, 3.2 to 7 uA over the corners
xmpbs vbs en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb1 vbs rb1 vss bg_amp_leg12
xrb2 rb1 rb2 vss bg_amp_leg12
xrb3 rb2 rb3 vss bg_amp_leg12
xrb4 rb3 nb vss bg_amp_leg12
xmnb1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tail, a quarter of the bias
xmnt tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair, 80 um2 each for about 0.6 mV sigma, weak inversion for gm and tail headroom
xmi1 xm inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmi2 x  inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Mirror load, low Vt so x stays 0.5 V above the tail at ss, 1.62 V, -40 C
xml1 xm xm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xml2 x  xm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Second stage, six loads wide for the same current density at 3.9 uA
xm2 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.6 ps=96.6

* Second-stage sink, three quarters of the bias
xmn2a out nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b out nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c out nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor and nulling resistor, 12 units
xcc x z sky130_fd_pr__cap_mim_m3_1 w=52 l=52
xrz1 z  z1 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz2 z1 z2 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz3 z2 z3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz4 z3 z4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz5 z4 z5 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz6 z5 z6 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz7 z6 z7 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz8 z7 z8 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz9 z8 z9 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz10 z9 z10 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz11 z10 z11 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz12 z11 out vss sky130_fd_pr__res_high_po w=1.41 l=19.6

* Power-down and start-up: x to vdd so the second stage stays off, bias to vss
xmpx x rel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbd nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates until drawn
cwx x vss 10f
cwxm xm vss 10f
cwtail tail vss 10f
.ends bg_amp

* Twelve units in series, body on vss
.subckt bg_amp_leg12 a b vss
xu1 a n1 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu8 n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu9 n8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu10 n9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu11 n10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu12 n11 b vss sky130_fd_pr__res_high_po w=1.41 l=19.6
.ends bg_amp_leg12
