* bg_amp: two-stage Miller error amplifier, nfet_01v8_lvt input pair

* inp (vb) drives the side whose drain is x, so pg rises with vb through the PMOS second stage.
* Cc = 5.8 pF with Rz = 91 kOhm puts the loop's unity gain at 0.22 to 0.55 MHz with 58 to 64
* degrees over tt, slow_cold and fast_hot (loop bench, schematic). A larger Cc buys margin at
* ff, 1.62 V, -40 C but leaves the wake-up over 10 us at ss, 1.62 V, 125 C.
*
* The bias is a pg copy with a source resistor in bg_mirror. An undegenerated copy closes a
* local positive loop around the second stage (pg down, more sink current, pg further down)
* strong enough to upset the main loop, and a resistor bias from vdd instead cost 18 dB of
* supply rejection at 10 kHz.

.subckt bg_amp inp inn out ibias rel hold en en_b vdd vss

* Bias diode and a tail of two units, 1.9 uA at tt, from the degenerated copy in bg_mirror.
* The second unit sets the slew of x after the start-up releases it from vdd.
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnt2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair, 80 um2 each for about 0.6 mV sigma, long so gm stays low at the doubled tail
xmi1 xm inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmi2 x  inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=16 ad=1.45 as=1.45 pd=10.6 ps=10.6

* Mirror load, low Vt so x stays 0.5 V above the tail at ss, 1.62 V, -40 C
xml1 xm xm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
xml2 x  xm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Second stage, six loads wide, 2.9 uA
xm2 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.6 ps=96.6

* Second-stage sink, three bias units
xmn2a out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c out ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller capacitor and nulling resistor, 19 units
xrz1 z z1 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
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
xrz12 z11 z12 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz13 z12 z13 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz14 z13 z14 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz15 z14 z15 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz16 z15 z16 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz17 z16 z17 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz18 z17 z18 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz19 z18 out vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xcc x z sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* Power-down and start-up: Rz shorted so the Miller capacitor's lower plate follows pg.
* Left in, Cc and Rz (about 0.5 us) let that plate lag a fast start-up and pull x down after the
* release, which turned the second stage on early and re-engaged the start-up.
xmzn z hold out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmzp z rel out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Power-down and start-up: x to vdd so the second stage stays off, bias to vss
xmpx x rel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbd ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates until drawn
cwx x vss 10f
cwxm xm vss 10f
cwtail tail vss 10f
.ends bg_amp
