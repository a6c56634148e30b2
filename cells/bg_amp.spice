* bg_amp: two-stage Miller error amplifier, nfet_01v8_lvt input pair

* inp (vb) drives the side whose drain is x, so pg rises with vb through the PMOS second stage.
* The loop's second pole is pg with about 7 pF of mirror gates, so the second stage runs at
* 6 uA and Rz = 8 units puts the Miller zero near it. Cc = 8 pF then keeps the margin above
* 55 degrees over the corners and the crossings (loop bench, every cell extracted).
*
* The bias is a pg copy with a source resistor in bg_mirror. An undegenerated copy closes a
* local positive loop around the second stage (pg down, more sink current, pg further down)
* strong enough to upset the main loop, and a resistor bias from vdd instead cost 18 dB of
* supply rejection at 10 kHz. The bias units are short (l = 2) so ibias, which carries the
* gates of 16 units, follows the core; while the start-up is engaged a twenty-fold copy of the
* bias branch speeds it up further (below).

.subckt bg_amp inp inn out ibias rel hold en_b vdd vss

* Bias diode and a tail of three units, 3 uA at tt
xmnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnt1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnt2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnt3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Input pair, 160 um2 each, wide so it runs in weak inversion, where its Vgs leaves the tail
* 60 mV out of triode at 125 C with va down at 0.52 V.
* The inn side is 2.75 % wider on purpose. In weak inversion that is an offset of n Ut ln(1.0275),
* about 0.9 mV and proportional to temperature, which moves the peak of the output's temperature
* curve from 25 C to 40 C, near the middle of -40 to 125 C, where mismatch can tilt it either way
* with the least drift. MP3 in bg_mirror is lengthened to take the level it adds back off.
* Of the amplifier's 1.0 mV offset sigma over 20 samples, 0.87 mV comes from the load mirror and
* 0.55 mV from the pair; the second stage and the bias add 0.01 mV each (make split).
xmi1 xm inn tail vss sky130_fd_pr__nfet_01v8_lvt w=41.1 l=4 ad=11.919 as=11.919 pd=82.8 ps=82.8
xmi2 x  inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6

* Mirror load, low Vt so x stays 0.5 V above the tail at ss, 1.62 V, -40 C. A longer load would
* cut its share of the offset (l = 8 gave 0.78 mV sigma in all), but its gates then pull the mirror
* pole down to the loop's unity gain: 49.6 deg at ff, 1.62 V, -40 C. Standard Vt left the pair
* near triode at -40 C.
xml1 xm xm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xml2 x  xm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* Second stage, four loads wide for six sink units against 1.5 in each load, so x sits at xm
* and the first stage adds no systematic offset
xm2 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=13.92 as=13.92 pd=96.6 ps=96.6

* Second-stage sink, six units. Nine gave 3 uA more in every refresh for no less noise, and the
* bias line capacitor below pays back the phase margin that six cost.
xmn2a out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2b out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2c out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2d out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2e out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2f out ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Bias line capacitor, 4 pF. The diode's noise is copied sixfold into the sink and peaked
* near the loop's unity gain, where the track mode samples it. The capacitor puts a pole at the
* diode's gm/C. With the nine-unit sink of the time it took the track-mode noise at tt from 188.5
* to 173.2 uV and raised the phase margin at ff, 1.62 V, -40 C by 12 degrees (schematic runs).
xcb ibias vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* Miller capacitor and nulling resistor, 8 units
xrz1 z z1 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz2 z1 z2 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz3 z2 z3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz4 z3 z4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz5 z4 z5 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz6 z5 z6 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz7 z6 z7 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrz8 z7 out vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xcc x z sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25

* Power-down and start-up: Rz shorted so the Miller capacitor's lower plate follows pg.
* Low Vt because z and out sit near 0.4 V at ss, 1.62 V, -40 C, where a standard pair is off.
xmzn z hold out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmzp z rel out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Power-down: x to vdd so the second stage stays off, bias to vss. en_b is bg_startup's
* internal power-down, which outlasts a short low on en. x's switches keep this local inverter:
* driven from bg_startup's on, which also drives the pg pull-up, they took the loop bench's
* phase margin at tt from 74.8 to 70.1 deg. Long because it stays powered.
xmpo on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmno on en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpx x on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down: x shorted to pg, so Cc loses the working voltage before the start-up takes over,
* as after a long power-down. Without it, vref peaked at 0.64 V after 50 to 150 ns off at
* slow_cold (0.60 V with it), and after 100 ns off Cc still held 0.42 V of its 0.48 V when on
* rose. Both halves are needed because x and pg pass mid-rail while they rise. Small ones are
* enough, because the wake cannot begin before lo rises (165 ns after en falls at slow_cold),
* and by the time on rises Cc is down to 0.13 V.
xmsp x on out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn x en_b out vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnbd ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start-up bias speed-up. The degenerated bias copy gives ibias about 1 uA, which charges the
* 16 unit gates and the bias line capacitor on ibias too slowly to keep up with the start-up: at
* the release the sink and the tail carried a tenth of their current, the second stage held pg up
* and the core hunted. While engaged, a twenty-fold copy of bg_mirror's bias branch (twenty times
* the device on pg over a twentieth of its 40-unit resistor) feeds twenty diode units on ibd,
* which is switched onto ibias. Both branches sit at the same current density, so the switch
* carries only the charging current and ibias has the same level with it open or closed;
* released, the copy is cut off and the switch opens with nothing to kick. A copy the size of
* the main branch still released with the sink near zero at ss, 1.62 V, -40 C after a 200 ns
* power-down, and peaked at 0.67 V.
* The copy grows with the capacitor, about 4 uA for each pF on ibias. A ten-fold copy with
* the 4 pF capacitor peaked at 0.67 V after 200 ns off at ss, 1.62 V, -40 C, and at 0.81 V
* there at 1.98 V.
xmpbs ibs out sbs vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.6 ps=320.6
xrbs1 vdd rbs1 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrbs2 rbs1 sbs vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xmpbw ibd rel ibs vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbw ibias hold ibd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs1 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs2 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs3 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs4 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs5 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs6 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs7 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs8 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs9 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs10 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs11 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs12 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs13 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs14 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs15 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs16 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs17 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs18 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs19 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnbs20 ibd ibd vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Start-up: x held on a replica of the second stage carrying the sink current. While the
* start-up pulls pg down, the second stage then sources what the sink takes, and x leaves the
* start-up at its working level, so the release kicks nothing through Cc. Holding x at vdd
* instead let the Miller kick at release drive vref to 1.7 V.
* The replica's gate xg is switched onto x and carries no current, so the replica and xm2 see
* one gate voltage. With the replica a diode on xr, Cc's displacement current flowed through
* the xr-x switch, whose drop (up to 45 mV) made xm2 source several uA over the sink. Released,
* xg goes to vdd, which keeps the replica's gate off x (a floating replica left on x cost 7
* degrees of margin at ff, 1.62 V, -40 C).
* The replica sink is switched at its sources: a drain switch let xr fall to vss at the
* release, and the gate-drain charge of the units pulled ibias down by 20 to 28 mV just as
* the loop took over.
xmr xr xg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=13.92 as=13.92 pd=96.6 ps=96.6
* Gate switch, wide because it charges 1.7 pF of replica gate as fast as x moves (w = 1 lagged
* x by 40 mV); the p side is standard Vt against leakage into x when released
xmgn x hold xg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgp x rel xg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgu xg hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Replica sink source switch, short and wide so it drops under 1 mV at 6 uA
xmrh ns hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrsa xr ibias ns vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsb xr ibias ns vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsc xr ibias ns vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsd xr ibias ns vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrse xr ibias ns vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrsf xr ibias ns vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Replica drain switch. The p side is standard Vt and long: released, xr floats up to vdd, and
* a low-Vt device leaked enough into x at ff, 125 C for 1.4 mV of offset.
xmxn x hold xr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxp x rel xr vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bg_amp
