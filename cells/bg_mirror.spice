* bg_mirror: PMOS current sources on the gate line pg

* MP1 to MP3 are 288 um2 each at about 0.25 V overdrive, which keeps the current mismatch near
* 0.25 % sigma (5.86 mV um pfet Vth matching). L = 6 um leaves 0.36 V on pg at ss, 1.62 V, -40 C
* for the amplifier's sink, where a 12 um device left only 0.23 V.
*
* The pg pull-up sits in bg_startup on the internal enable, which outlasts a short low on the
* en pin.

.subckt bg_mirror pg va vb vref ibias isense vdd vss

* Core sources, equal drains near 0.6 to 0.7 V. MP3 is 1.3 % longer, which takes the output
* about 8 mV down and puts the typical part's trim code back at 16 after bg_amp's deliberate
* offset.
xmp1 va   pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.6 ps=96.6
xmp2 vb   pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.6 ps=96.6
xmp3 vref pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6.08 ad=13.92 as=13.92 pd=96.6 ps=96.6

* vref dips 4 to 11 mV below vss for about 0.4 us after enable, before MP3 conducts. While the
* start-up pulls pg down from vdd, MP3's forming channel draws part of its charge (about 0.2 pF
* worth) from the drain, and vref has only R3 and the trim string to vss. A 0.2 pF capacitor
* from the inverse of pg onto vref cancelled it in a copy (10.9 mV to 0.04 mV at ff, 1.98 V,
* -40 C). It is left in, because it forward-biases no junction and sits far below anything that
* reads vref.

* Amplifier bias, about 1 uA. The 40-unit source resistor drops 0.19 V, which cuts the gm/I
* that pg sees through the bias into the amplifier's sink.
xmpb ibias pg sbias vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrsb1 vdd rsb1 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb2 rsb1 rsb2 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb3 rsb2 rsb3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb4 rsb3 rsb4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb5 rsb4 rsb5 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb6 rsb5 rsb6 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb7 rsb6 rsb7 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb8 rsb7 rsb8 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb9 rsb8 rsb9 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb10 rsb9 rsb10 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb11 rsb10 rsb11 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb12 rsb11 rsb12 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb13 rsb12 rsb13 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb14 rsb13 rsb14 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb15 rsb14 rsb15 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb16 rsb15 rsb16 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb17 rsb16 rsb17 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb18 rsb17 rsb18 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb19 rsb18 rsb19 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb20 rsb19 rsb20 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb21 rsb20 rsb21 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb22 rsb21 rsb22 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb23 rsb22 rsb23 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb24 rsb23 rsb24 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb25 rsb24 rsb25 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb26 rsb25 rsb26 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb27 rsb26 rsb27 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb28 rsb27 rsb28 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb29 rsb28 rsb29 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb30 rsb29 rsb30 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb31 rsb30 rsb31 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb32 rsb31 rsb32 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb33 rsb32 rsb33 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb34 rsb33 rsb34 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb35 rsb34 rsb35 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb36 rsb35 rsb36 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb37 rsb36 rsb37 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb38 rsb37 rsb38 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb39 rsb38 rsb39 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
xrsb40 rsb39 sbias vss sky130_fd_pr__res_high_po w=1.41 l=19.6

* Start-up sense, a copy of MP3 so that the start-up sees the output branch's current
xmps isense pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6.08 ad=13.92 as=13.92 pd=96.6 ps=96.6
.ends bg_mirror

