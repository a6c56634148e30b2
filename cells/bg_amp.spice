* bg_amp: two-stage Miller error amplifier, nfet_01v8_lvt input pair

* inp (vb) drives the side whose drain is x, so pg rises with vb through the PMOS second stage.
* The loop's second pole is pg with about 7 pF of mirror gates, so the second stage runs at
* 9 uA and Rz = 8 units puts the Miller zero near it. Cc = 7.2 pF then gives 61 to 81 degrees
* over the corners and the crossings (loop bench, schematic).
*
* The bias is a pg copy with a source resistor in bg_mirror. An undegenerated copy closes a
* local positive loop around the second stage (pg down, more sink current, pg further down)
* strong enough to upset the main loop, and a resistor bias from vdd instead cost 18 dB of
* supply rejection at 10 kHz. The bias units are short (l = 2) so ibias, which carries the
* gates of 22 units, follows the core within the start-up.

.subckt bg_amp inp inn out ibias rel hold en en_b vdd vss

* Bias diode and a tail of three units, 3 uA at tt
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnt1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnt2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnt3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Input pair, 160 um2 each for about 0.4 mV sigma. Wide so it runs in weak inversion, where its
* Vgs leaves the tail 60 mV out of triode at 125 C with va down at 0.52 V.
xmi1 xm inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmi2 x  inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6

* Mirror load, low Vt so x stays 0.5 V above the tail at ss, 1.62 V, -40 C
xml1 xm xm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xml2 x  xm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Second stage, six loads wide for nine sink units against 1.5 in each load, so x sits at xm
* and the first stage adds no systematic offset
xm2 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.6 ps=96.6

* Second-stage sink, nine units
xmn2a out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2b out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2c out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2d out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2e out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2f out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2g out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2h out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2i out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Miller capacitor and nulling resistor, 8 units
xrz1 z z1 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz2 z1 z2 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz3 z2 z3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz4 z3 z4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz5 z4 z5 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz6 z5 z6 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz7 z6 z7 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz8 z7 out vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xcc x z sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* Power-down and start-up: Rz shorted so the Miller capacitor's lower plate follows pg.
* Low Vt because z and out sit near 0.4 V at ss, 1.62 V, -40 C, where a standard pair is off.
xmzn z hold out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmzp z rel out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Power-down: x to vdd so the second stage stays off, bias to vss
xmpx x en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbd ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start-up: x held on a replica of the second stage carrying the sink current. While the
* start-up pulls pg down, the second stage then sources exactly what the sink takes, and
* x leaves the start-up at its working level, so the release kicks nothing through Cc.
* Holding x at vdd instead let the Miller kick at release drive vref to 1.7 V.
xmr xr xr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.6 ps=96.6
xmrh xr hold nr vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmru xr hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsa nr ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsb nr ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsc nr ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsd nr ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrse nr ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsf nr ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsg nr ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsh nr ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsi nr ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Replica switch. The p side is standard Vt and long: released, xr floats up to vdd, and a
* low-Vt device leaked enough into x at ff, 125 C for 1.4 mV of offset.
xmxn x hold xr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxp x rel xr vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates until drawn
cwx x vss 10f
cwxm xm vss 10f
cwtail tail vss 10f
.ends bg_amp
