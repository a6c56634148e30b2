* bg_mirror: PMOS current sources on the gate line pg

* MP1 to MP3 are 288 um2 each at about 0.25 V overdrive, which keeps the current mismatch near
* 0.25 % sigma (5.86 mV um pfet Vth matching). L = 6 um leaves 0.36 V on pg at ss, 1.62 V, -40 C
* for the amplifier's sink, where a 12 um device left only 0.23 V.

.subckt bg_mirror pg va vb vref isense en vdd

* Core sources, equal drains near 0.6 to 0.7 V
xmp1 va   pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.6 ps=96.6
xmp2 vb   pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.6 ps=96.6
xmp3 vref pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.6 ps=96.6

* Start-up sense, one branch so its resistor stays short
xmps isense pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.6 ps=96.6

* Power-down pull-up on pg
xmpu pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates until drawn
cwpg pg vdd 40f
.ends bg_mirror
