* bg_startup: current-limited pull-down on pg, ratiometric release with hysteresis

* The sense copy carries one branch current into a string of core-unit resistors, so the
* voltages along it are fixed fractions of VBGeff at every corner. Both detectors are inverters
* with a weak long pfet, so each trips a little above an nfet threshold. That trip falls with
* temperature like the edge of the core's offset-held low-current region, where va and vb sit
* on the resistors alone and the amplifier's offset decides which way the current goes, and it
* moves far less with the supply than a balanced inverter's. Engaged, rsb is shorted and det
* trips where 29 units carry it: 76 to 82 % of the regulated current at 1.62 V and -40 C, 86 to
* 91 % at 1.98 V and -40 C, and 64 to 75 % at 125 C. There the amplifier already sees 9 mV or
* more asking for more current. Released, rsb is in and it re-engages at about 0.77 of the
* release current.
*
* near reads isense, seven units higher, and eases the main pull-down off at 81 % of the
* release current, so the weak floor device carries the core the rest of the way and pg is
* nearly still when lo cuts both. The second stage's replica then holds little of Cc's
* displacement current at the release, and the hand-over kicks pg less. The floor's net pull
* is 2 uA or more, far above the amplifier's own output in hold (about 0.25 uA), so no balance
* holds the core short of the release.
*
* While engaged, hold keeps the amplifier's x on its second-stage replica and shorts Rz, so the
* release hands over a biased amplifier with no step on x.
*
* A power-down, once begun, lasts until the start-up has re-engaged. The internal enable on
* falls with en and rises again only when en is high and lo shows the core current under the
* re-engage point, so every wake starts with the start-up engaged, as the first one does. A low
* too short to set the latch leaves on high and the core untouched. The latch sets from 13.5 ns
* at ff, 1.98 V, -40 C, 18.4 ns at fast_hot, 29.3 ns at slow_cold and 34 ns at ss, 1.62 V, 125 C.

.subckt bg_startup pg isense rel hold en en_b vdd vss

* Power-down latch. en low clears up at once. With en high again, up rises only once det_b is
* low and then holds itself through down. Long channel because it stays powered.
xmpe pin_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmne pin_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpk1 nl1 pin_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpk2 up down nl1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpk3 up det_b nl1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnk1 up pin_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk2 up down nl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnk3 nl2 det_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpi down up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmni down up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Two buffer stages between the latch and its loads. With on and en_b taken from the latch's own
* nodes, a low of 18.7 to 18.9 ns at fast_hot dipped on to 0.34 to 0.38 V without setting the
* latch, the pull-ups half conducted and vref peaked at 0.69 to 0.71 V. Long channel like the
* latch.
xmpb3 on down vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb3 on down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb4 en_b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb4 en_b on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Power-down pull-up on pg, moved here from bg_mirror so that it follows on
xmpu pg on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sense string: 7 units to the release tap, 29 to nh, rsb of 9 units shorted while engaged
xrsf1 isense f1 vss bg_startup_leg5
xrsf2 f1 f2 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsf3 f2 tap vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsr1 tap s1 vss bg_startup_leg5
xrsr2 s1 s2 vss bg_startup_leg5
xrsr3 s2 s3 vss bg_startup_leg5
xrsr4 s3 s4 vss bg_startup_leg5
xrsr5 s4 s5 vss bg_startup_leg5
xrsr6 s5 s6 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsr7 s6 s7 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsr8 s7 s8 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsr9 s8 nh vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb1 nh h1 vss bg_startup_leg5
xrsb2 h1 h2 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb3 h2 h3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb4 h3 h4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb5 h4 vss vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xmnh nh lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Detectors, near on isense and det on the tap
xmpn near isense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnn near isense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd det tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnd det tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Two inverters square the detector up into lo
xmpb1 det_b det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb1 det_b det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb2 lo det_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb2 lo det_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Released flag, rel = on and not lo, and its complement hold
xmpr1 nr1 lo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpr2 rel en_b nr1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmnr1 rel lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnr2 rel en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmph hold rel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnh2 hold rel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Pull-down, about 10 uA through the l = 4 device until near falls, then the l = 16 floor alone;
* lo cuts both at the release
xmnl pg near npl vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnf pg on npl vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmno npl lo npd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnp npd on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bg_startup

* Five units in series, body on vss
.subckt bg_startup_leg5 a b vss
xu1 a  n1 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xu5 n4 b  vss sky130_fd_pr__res_high_po w=1.41 l=19.6
.ends bg_startup_leg5
