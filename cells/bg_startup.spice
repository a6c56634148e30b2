* bg_startup: current-limited pull-down on pg, ratiometric release with hysteresis

* The sense copy carries one branch current into resistors of the core unit, so its voltage
* is a fixed fraction of VBGeff at every corner. The detector is a balanced inverter, whose
* threshold (about vdd/2) moves little with process and temperature because both thresholds
* move together. Engaged, rsb is shorted and the release comes where 43 units carry 0.82 V,
* 77 % of the regulated 5.2 uA at tt. Released, rsb is in and it re-engages only below
* about 58 %.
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

* Sense resistor rsa, 43 units
xrsa1 isense s1 vss bg_startup_leg5
xrsa2 s1 s2 vss bg_startup_leg5
xrsa3 s2 s3 vss bg_startup_leg5
xrsa4 s3 s4 vss bg_startup_leg5
xrsa5 s4 s5 vss bg_startup_leg5
xrsa6 s5 s6 vss bg_startup_leg5
xrsa7 s6 s7 vss bg_startup_leg5
xrsa8 s7 s8 vss bg_startup_leg5
xrsa9 s8 s9 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsa10 s9 s10 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsa11 s10 nh vss sky130_fd_pr__res_high_po w=1.41 l=19.6

* Hysteresis resistor rsb, 14 units, shorted while engaged
xrsb1 nh h1 vss bg_startup_leg5
xrsb2 h1 h2 vss bg_startup_leg5
xrsb3 h2 h3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb4 h3 h4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb5 h4 h5 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb6 h5 vss vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xmnh nh lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Detector, balanced and long so it draws under 0.1 uA near its threshold
xmpd det isense vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmnd det isense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58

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

* Pull-down, about 10 uA, limited by the long device. Its gate is the detector output, so the
* pull-down eases off as the sensed current nears the trip, and lo cuts it at the release.
xmnl pg det npl vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
