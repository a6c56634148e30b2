* bg_hold: output switches and hold capacitor of the refresh mode
*
* vcore -S1- m -S2- vref, P pulls m to vdd while both are open, C_H from vref to b, K b to vss.
* In hold, S2's gate sits at 0 V and its held side at 0.6 V with m at vdd, so its channel is
* cut off and only the held-side junction discharges vref. S1 leaks from vdd into vcore.
*
* Kit figures (nfet_01v8, l = 0.15, source at 0.6 V, body at vss, gmin 1e-15, the kit's
* continuous models as signoff runs them):
*  ron_w  on-resistance times W, gate at vdd, ss, 1.62 V, -40 C, single finger of width wf:
*         wf 0.42: 12.4, 0.5: 8.0, 0.55: 7.1, 0.64: 6.3, 1: 5.4, 2: 4.2, 4: 3.7 kOhm.um
*  i_j    held-side junction, 0.6 V reverse, ff, 1.98 V, 125 C (below 0.01 pA at 27 C):
*         single finger, 0.29 um strip:         10.55 pA/um * W + 2.63 pA
*         strip shared by two fingers (W = 2 wf): 3.01 pA/um * W + 2.63 pA
*  So the held side is the shared strip between two fingers, with area 0.29 wf, gate edge
*  2 wf and only its two ends on the field. The 2.63 pA does not scale with W.
*
* Worst-case balance of S2, as for the trim switches. Each error is taken against its own
* budget, so the balance maximises the smaller of the two margins.
*  On, slow_cold: S2 adds ron_w/W to the settling resistance R = R_out + S1 + S2, about
*   130 kOhm (R_out 127 kOhm at high resistors, -40 C). A window sized to leave exactly e_b
*   from a step dV0 then leaves e_on = e_b ln(dV0/e_b) (ron_w/W)/R more. The trim search
*   (8 LSB into 22 pF) is the harder window, ln(19.6/0.25) = 4.36, against 2.28 for the
*   refresh's track (1 LSB into C_H + 2 pF); C cancels.
*   e_on/0.25 mV = A/W,  A = 4.36 ron_w/R = 0.209 um at wf = 0.67 (ron_w 6.2 kOhm.um, between
*   the figures at 0.64 and 1)
*  Off, fast_hot: droop over 1 ms into C_H + 2 pF = 20.9 pF (low capacitor corner)
*   e_off/1.2 mV = B W + B0,  B = 3.01 pA/um * 1 ms/20.9 pF/1.2 mV = 0.120 /um, B0 = 0.105
*  W = sqrt(A/B) = 1.32 um. S2 is two fingers of 0.67 um, W = 1.34:
*   e_on  = 0.156 of 0.25 mV = 0.039 mV, Ron 4.6 kOhm
*   e_off = 0.161 + 0.105 of 1.2 mV = 0.32 mV (6.7 pA)
*  C_H was 10 pF when S2 was first balanced (two fingers of 0.55 um). It grew to 21 pF for the
*  sampled noise, which halves B, so the balance moved to the wider switch. Injection grows with
*  W and falls with C_H, so its share of the hold budget falls too.
*  Block runs (bg_hold alone, 120 kOhm source, 2 pF on vref) are printed by the hold_block
*  bench: the droop over 1 ms, the step at S2's opening and the on-resistance of S1 and S2.

* S1 is wide and short for a low on-resistance. In hold it leaks 2 nA from vdd into vcore
* at ff, 125 C, which the powered-down core takes to vss through R3.
*
* Order of the switch gates from the close request c (high while hold_en is low, or while
* sample is high), in gate delays of the long-channel chain:
*  closing  gp up (P off) at 2, g1 up (S1) at 6, g2 up (S2) at 12
*  opening  g2 down at 2, g1 down at 6, gp down (P on) at 12
* The gaps come out at 26 to 71 ns between fast_hot and slow_cold, several edge times.
* S1 closes before S2, so m is back at vcore before the held node sees it, and vdd never
* reaches vref.

.subckt bg_hold vcore vref hold_en sample vdd vss

* Series switches
xs1 vcore g1 m vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S2 as two fingers sharing the held-side strip; each carries half of its area and its ends
xs2a m g2 vref vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.09715 pd=1.92 ps=0.96
xs2b m g2 vref vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.1943 as=0.09715 pd=1.92 ps=0.96

* Middle node pull-up, small because it only carries S1's leakage
xp m gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold capacitor, 21 pF at tt, top plate on the held node. 10 pF left 189 uV of sampled noise
* against the 133 uV of the hold budget. With the amplifier's bias line capacitor, 21 pF meets it
* and the track still fits the charge a refresh may take; 22 pF left under 1 % of that charge.
xch vref b sky130_fd_pr__cap_mim_m3_1 w=102.5 l=102.5
xk b gk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate logic, all long channel because it stays powered
* Close request c = nand(hold_en, not sample)
xpsb sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsb sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpca c hold_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpcb c sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnca c hold_en nc vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xncb nc sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Delay chain, c1 six inverters after c, c2 four more
xpd1 d1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd1 d1 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd4 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5 d5 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd5 d5 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd6 g1 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd6 g1 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd7 d7 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd7 d7 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd8 d8 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd8 d8 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd9 d9 d8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd9 d9 d8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd10 c2 d9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd10 c2 d9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S2 gate g2 = c and c2
xpn2a n2 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpn2b n2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn2a n2 c n2s vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnn2b n2s c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpg2 g2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xng2 g2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* P gate gp = c or c2
xpnpa npd c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=4.02 ps=4.02
xpnpb np c2 npd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=4 ad=0.4872 as=0.4872 pd=4.02 ps=4.02
xnnpa np c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnnpb np c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgp gp np vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngp gp np vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* K gate follows hold_en
xphb hold_b hold_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnhb hold_b hold_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgk gk hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngk gk hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bg_hold
