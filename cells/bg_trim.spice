* bg_trim: 5-bit trim string at the ground end of the output resistor R3
*
* Place: vref, R3 fixed part (22 U in bg_core), ttop, bg_trim, vss.
* I = VBG/R2 = 5.3 uA (tt 27 C), 4.3..6.5 uA over corners and -40..125 C.
* U = res_high_po w=1.41 l=19.6 = 4.79 kOhm (tt 27 C), +514 ppm/K.
* R_L = U/10 = 479 Ohm (462 Ohm at -40 C, 503 Ohm at 125 C).
* V_L = I*R_L = 2.54 mV. R2 is the same poly, so V_L holds over T and corner.
* V(ttop) = I*(U/2 + code*R_L), code = trim[4:0], trim[i]=1 inserts 2^i LSB.
*
* Node order from vss up: 16 LSB (t1) 8 (t2) 4 (t3) 2 (t4) 1 (t5), fixed segment, ttop.
*  A switch source sits at the sum of the inserted drops below it (0..76 mV).
*  Ron*W rises with it, and a junction current at height V errs by i_j*V/I
*  (current ~V times resistance below ~V). So the 16 LSB switch goes at the
*  bottom: its source is vss for every code and its Ron does not move with
*  the code. This order gives the smallest total switch width at balance
*  (1420 um; 8400 um with 1 LSB at the bottom) for the same worst error
*  (0.010 LSB). The fixed segment (13 mV) goes at the top, so no switch node
*  sits higher than 79 mV.
*
* Switch sizing: worst-case balance after "Maximal Q Factor for an On-Chip,
* Fuse-Based Trimmable Capacitor", section 2. Scaling a switch moves its on-
* and off-state figures together (its width W plays the part of the fuse
* scale a_f), and the worst case is best where both states degrade equally.
* Here the figure is the output error, not Q.
*  Length 0.15: at Vds <= 80 mV there is no DIBL, so the leakage per um does
*  not fall with L, but Ron*W grows with L (3450 Ohm.um at L=0.5).
*
* Kit figures per um of W (ngspice op; nfet_01v8, L=0.15, 5 um fingers, shared 0.29 um strips):
*  ron_w  Vg=vdd, Vds=1 mV, source at Vb:
*         ss 125 C 1.62 V: 1173 @Vb=0, 1215 @40.6 mV, 1237 @61, 1255 @76 mV  [Ohm.um]
*         ss -40 C: 746..806, tt 27 C: 762..797, ff 125 C: 926..953
*  i_ch   Vg=Vs=Vb=0, 125 C, Vds = 1, 2, 4, 8, 16 x 2.54 mV:
*         ff 1.98 V: 0.089 0.174 0.333 0.608 1.004  [pA/um]
*         ss 1.62 V: 0.210 0.410 0.782 1.417 2.300  [pA/um]  (ss leaks more in the
*         kit's wide-device model, so the ss figures are used)
*  i_j    drain+source junctions to body, reverse V, 125 C, same at ss/tt/ff:
*         1.83 @12.7 mV, 4.40 @40.6, 5.48 @61, 6.09 @79 mV  [pA/um], drain 48 %
*         (below 0.002 pA/um at 27 C)
*
* Errors of switch i across n_i LSB, source node Vb, drain node Vt = Vb + n_i*V_L, in LSB:
*  on  (ss, 125 C, 1.62 V, Vb at its highest):
*      e_on  = I*Ron/V_L = A_i/W,  A_i = ron_w(Vb)/R_L
*  off (125 C, I = 4.3 uA lowest; channel at Vb=0, junctions at the highest Vb, Vt):
*      e_off = [i_ch(n_i*V_L)*n_i*R_L + (i_jd(Vt)*Vt + i_js(Vb)*Vb)/I] * W / V_L = B_i*W
*  max(A/W, B*W) is smallest where A/W = B*W:
*      W_i = sqrt(A_i/B_i),  e_i = sqrt(A_i*B_i)   (A*B does not depend on W)
*
*  bit seg  Vb..Vt [mV]  A [LSB.um]  B [LSB/um]  W_bal  W [um] (nf)  e_on    e_off  [LSB]
*   4   16   0.0..40.6    2.331       1.63e-5     378    370 (74)     0.0063  0.0060
*   3    8  40.6..61.0    2.415       2.58e-5     306    300 (60)     0.0080  0.0077
*   2    4  61.0..71.1    2.459       3.48e-5     266    260 (52)     0.0095  0.0090
*   1    2  71.1..76.2    2.483       4.00e-5     249    250 (50)     0.0099  0.0100
*   0    1  76.2..78.7    2.495       4.29e-5     241    240 (48)     0.0104  0.0103
*  W rounded to 5 um fingers (the error is flat at the balance). Junction leakage
*  is most of B above the bottom switch, so the widths come out nearly equal,
*  not binary weighted. 0.01 LSB = 25 uV.
*
* Budgets:
*  LSB: an inserted segment reads e_off low, a bypassed one e_on high, so the
*   mean step is V_L*(1 - sum(e_on+e_off)/31) = V_L*(1 - 0.0028). This is a gain
*   error of the trim only.
*  DNL, step c -> c+1 with k trailing ones (bits 0..k-1 out, bit k in):
*   DNL = sum_{i<k}(e_on,i + e_off,i) - (e_on,k + e_off,k)
*   major carry 15 -> 16:
*   DNL = sum_{i=0..3}(e_on,i + e_off,i) - (e_on,4 + e_off,4)
*       <= 0.0749 - 0.0123 = 0.063 LSB (every on and off figure at its worst)
*   -40 C (no leakage, ron_w/R_L(-40 C)): 0.0264 - 0.0044 = 0.022 LSB
*   Share 0.1 LSB at -40 and 125 C: met.
*  Drift -40..125 C: code 31 (all in) moves by sum(e_off) = 0.043 LSB = 110 uV
*   (leakage is nil at -40 C). Code 0 (all out) moves by sum(e_on):
*   0.031 -> 0.044 LSB = 33 uV. The worst case, 110 uV/(0.6 V*165 K), is 1.1 ppm/C,
*   within the 3 ppm/C share.
*  Bench (ideal 5.3 uA into ttop, all 32 codes): max |DNL| 0.022 LSB at
*   15 -> 16, monotonic at ss -40 C, ss 125 C, ff 125 C and tt 27 C.
*
* Inverters: L=4, five draw 0.06 nA (all trim high) / 0.08 nA (all low) from vdd
*  at ff, 125 C, 1.98 V. Gate edge 30 ns fall, 80 ns rise at ss, -40 C.
*
* ---------------------------------------------------------------------------
* Unit resistor, one size for the whole cell (head resistance share is common
* to every ratio): res_high_po w=1.41 l=19.6.

* Leg of 2 units in series (used by the 4 LSB segment).
.subckt bg_trim_leg2 a b vss
XRa a  m  vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XRb m  b  vss sky130_fd_pr__res_high_po w=1.41 l=19.6
.ends bg_trim_leg2

* Leg of 4 units in series (used by the 8 LSB segment).
.subckt bg_trim_leg4 a b vss
XLa a  m  vss bg_trim_leg2
XLb m  b  vss bg_trim_leg2
.ends bg_trim_leg4

* Leg of 8 units in series (used by the 16 LSB segment).
.subckt bg_trim_leg8 a b vss
XLa a  m  vss bg_trim_leg4
XLb m  b  vss bg_trim_leg4
.ends bg_trim_leg8

.subckt bg_trim ttop trim4 trim3 trim2 trim1 trim0 vdd vss

* String, top to bottom: ttop, fixed segment, t5, 1 LSB, t4, 2 LSB, t3,
* 4 LSB, t2, 8 LSB, t1, 16 LSB, vss.

* Fixed segment, two units in parallel (U/2), at the top so that its drop does
* not lift the switch diffusions (junction leakage grows with node height).
* U/2 puts the untrimmed code at 15 at tt (0.602 V at code 16).
XRFa ttop t5 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XRFb ttop t5 vss sky130_fd_pr__res_high_po w=1.41 l=19.6

* Segment 0, 1 LSB: 10 units in parallel (U/10).
XR0a t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR0b t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR0c t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR0d t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR0e t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR0f t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR0g t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR0h t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR0i t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR0j t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=19.6

* Segment 1, 2 LSB: 5 units in parallel (U/5).
XR1a t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR1b t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR1c t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR1d t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6
XR1e t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=19.6

* Segment 2, 4 LSB: 5 legs of 2 units (2U/5).
XR2a t3 t2 vss bg_trim_leg2
XR2b t3 t2 vss bg_trim_leg2
XR2c t3 t2 vss bg_trim_leg2
XR2d t3 t2 vss bg_trim_leg2
XR2e t3 t2 vss bg_trim_leg2

* Segment 3, 8 LSB: 5 legs of 4 units (4U/5).
XR3a t2 t1 vss bg_trim_leg4
XR3b t2 t1 vss bg_trim_leg4
XR3c t2 t1 vss bg_trim_leg4
XR3d t2 t1 vss bg_trim_leg4
XR3e t2 t1 vss bg_trim_leg4

* Segment 4, 16 LSB: 5 legs of 8 units (8U/5), at the bottom.
XR4a t1 vss vss bg_trim_leg8
XR4b t1 vss vss bg_trim_leg8
XR4c t1 vss vss bg_trim_leg8
XR4d t1 vss vss bg_trim_leg8
XR4e t1 vss vss bg_trim_leg8

* Shunt switches, L=0.15, 5 um fingers, even finger count. Drain (nf/2 inner
* strips, the smaller diffusion) on the upper node, source (nf/2+1 strips) on
* the lower node. ad/as/pd/ps: 0.29 um strips shared between fingers.
* Widths: balanced on/off worst-case error, see header table.
XS0 t5 g0 t4  vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8  as=36.25 pd=253.9 ps=264.5
XS1 t4 g1 t3  vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7  pd=264.5 ps=275.1
XS2 t3 g2 t2  vss sky130_fd_pr__nfet_01v8 w=260 l=0.15 nf=52 ad=37.7  as=39.15 pd=275.1 ps=285.7
XS3 t2 g3 t1  vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=43.5  as=44.95 pd=317.4 ps=328
XS4 t1 g4 vss vss sky130_fd_pr__nfet_01v8 w=370 l=0.15 nf=74 ad=53.65 as=55.1  pd=391.5 ps=402

* Gate inverters, one per bit: trim[i]=1 -> g[i]=0 -> switch off, segment in.
* L=4 on both devices: no DIBL at 1.98 V, so the off device leaks a few pA at
* ff 125 C and the five stay far under 20 nA in power-down. Minimum width
* n (0.42), 2x p (0.84) for a roughly centred trip point; still drives a
* switch gate (about 0.5 pF) in well under 1 us.
XN0 g0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 g0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 g1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 g1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 g2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 g2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 g3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 g3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 g4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 g4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends bg_trim
