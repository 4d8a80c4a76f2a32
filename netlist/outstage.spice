* outstage: unary switch pairs, boosted output cascodes and keep-alive sinks
.subckt outstage cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17
+ cs18 cs19 cs20 cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7
+ sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sp21 sp22 sp23 sp24 sp25 sp26 sp27
+ sp28 sp29 sp30 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17
+ sn18 sn19 sn20 sn21 sn22 sn23 sn24 sn25 sn26 sn27 sn28 sn29 sn30 b_p b_n u_p u_n outp outn amp_up
+ amp_un amp_bp amp_bn gate_up gate_un gate_bp gate_bn v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed
+ boost_en vdda vss

* unary switch pairs
* 4 um as two 2 um fingers on a shared drain at the combining node, about 60 mV in triode at
* 125 uA at ss_hot, which the cell cascode needs for its own V_DSAT
xsp0 u_p sp0 cs0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn0 u_n sn0 cs0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp1 u_p sp1 cs1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn1 u_n sn1 cs1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp2 u_p sp2 cs2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn2 u_n sn2 cs2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp3 u_p sp3 cs3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn3 u_n sn3 cs3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp4 u_p sp4 cs4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn4 u_n sn4 cs4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp5 u_p sp5 cs5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn5 u_n sn5 cs5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp6 u_p sp6 cs6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn6 u_n sn6 cs6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp7 u_p sp7 cs7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn7 u_n sn7 cs7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp8 u_p sp8 cs8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn8 u_n sn8 cs8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp9 u_p sp9 cs9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn9 u_n sn9 cs9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp10 u_p sp10 cs10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn10 u_n sn10 cs10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp11 u_p sp11 cs11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn11 u_n sn11 cs11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp12 u_p sp12 cs12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn12 u_n sn12 cs12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp13 u_p sp13 cs13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn13 u_n sn13 cs13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp14 u_p sp14 cs14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn14 u_n sn14 cs14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp15 u_p sp15 cs15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn15 u_n sn15 cs15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp16 u_p sp16 cs16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn16 u_n sn16 cs16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp17 u_p sp17 cs17 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn17 u_n sn17 cs17 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp18 u_p sp18 cs18 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn18 u_n sn18 cs18 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp19 u_p sp19 cs19 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn19 u_n sn19 cs19 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp20 u_p sp20 cs20 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn20 u_n sn20 cs20 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp21 u_p sp21 cs21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn21 u_n sn21 cs21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp22 u_p sp22 cs22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn22 u_n sn22 cs22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp23 u_p sp23 cs23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn23 u_n sn23 cs23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp24 u_p sp24 cs24 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn24 u_n sn24 cs24 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp25 u_p sp25 cs25 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn25 u_n sn25 cs25 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp26 u_p sp26 cs26 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn26 u_n sn26 cs26 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp27 u_p sp27 cs27 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn27 u_n sn27 cs27 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp28 u_p sp28 cs28 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn28 u_n sn28 cs28 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp29 u_p sp29 cs29 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn29 u_n sn29 cs29 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsp30 u_p sp30 cs30 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsn30 u_n sn30 cs30 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16

* output cascodes
* Each lvt cascode sits in its own isolated p-well in deep n-well with the body tied to its
* source, and the layout must draw that well.
* Unary 360 um as 30 fingers of 12 um, 2.8 uA/um on the 1 mA keep-alive and 13.5 uA/um at full
* scale (4.875 mA). At ss_hot the full-scale density needs V_GS 0.73 V at V_DS 0.3 V and 0.78 V at
* 0.1 V (sizing/tables/nfet_01v8_lvt_L0.15_ss_hot.csv), against 0.88 V at 100 um. In the step at
* ss_hot and 1.71 V the gate peaks 0.70 V over V_CN, at 1.357 V, and the amplifier's ceiling sits
* 0.26 V under vdda, at 1.451 V, which leaves 94 mV. Each finger is contacted at both ends, and
* the merged extraction carries the remaining poly resistance (layout/merge_fingers.py).
* Binary 30 um as 3 fingers of 10 um, 8.3 to 12.3 uA/um between its 0.25 mA keep-alive and full
* scale (0.37 mA), so its gate needs a little less than the unary one (0.726 against 0.734 V at
* ss_hot and V_DS 0.3 V).
xcup outp gate_up u_p u_p sky130_fd_pr__nfet_01v8_lvt w=360 l=0.15 ad=52.2 as=55.1 pd=370.4 ps=391
xcun outn gate_un u_n u_n sky130_fd_pr__nfet_01v8_lvt w=360 l=0.15 ad=52.2 as=55.1 pd=370.4 ps=391
xcbp outp gate_bp b_p b_p sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=4.35 as=5.8 pd=30.87 ps=41.16
xcbn outn gate_bn b_n b_n sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=4.35 as=5.8 pd=30.87 ps=41.16

* gate capacitors
* A 0.4 pF nfet in inversion holds each unary gate while the node dips. Its value does not move
* with the capacitor corner, which the crossover cannot afford. The 150 ohm in series adds a zero
* near 2.6 GHz for phase margin.
xrgup gate_up hold_up vss sky130_fd_pr__res_high_po_5p73 l=1.3
xrgun gate_un hold_un vss sky130_fd_pr__res_high_po_5p73 l=1.3
xcgup vss hold_up vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcgun vss hold_un vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The binary amplifiers are the unary one at 0.2 scale. Their capacitor is a little over 0.2 of
* the unary one, because the small cascode adds less Miller capacitance to its gate. At 0.15
* scale the 7.5 um lvt folding cascodes stalled the transient at ss_hot.
xrgbp gate_bp hold_bp vss sky130_fd_pr__res_high_po_0p69 l=0.51
xrgbn gate_bn hold_bn vss sky130_fd_pr__res_high_po_0p69 l=0.51
xcgbp vss hold_bp vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=4 ad=0.841 as=0.841 pd=6.38 ps=6.38
xcgbn vss hold_bn vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=4 ad=0.841 as=0.841 pd=6.38 ps=6.38

* keep-alive sinks, 10 uA/um on vb_ka
* 1 mA into each unary node and 0.25 mA into each binary node hold the node poles above 4 GHz
* at ss_hot with the wide cascodes.
xkup u_p vb_ka vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=14.5 as=17.4 pd=105.8 ps=127.4
xkun u_n vb_ka vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 ad=14.5 as=17.4 pd=105.8 ps=127.4
xkbp b_p vb_ka vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xkbn b_n vb_ka vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* boost amplifiers
xaup v_cn u_p amp_up tail_gate top_gate topl_gate vb_pc vb_nc vg_fixed en en_b vdda vss boost_amp ratio=1
xaun v_cn u_n amp_un tail_gate top_gate topl_gate vb_pc vb_nc vg_fixed en en_b vdda vss boost_amp ratio=1
xabp v_cn b_p amp_bp tail_gate top_gate topl_gate vb_pc vb_nc vg_fixed en en_b vdda vss boost_amp
+ ratio=0.2 reg=0.3
xabn v_cn b_n amp_bn tail_gate top_gate topl_gate vb_pc vb_nc vg_fixed en en_b vdda vss boost_amp
+ ratio=0.2 reg=0.3

* shared lines, decoupled here
* The four pairs kick v_cn through their gate capacitance. Without a local capacitor the line
* followed the node by 25% near 300 MHz and took that much loop gain with it.
xdcn vdda v_cn vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=12 ad=2.9 as=5.8 pd=20.58 ps=41.16
xdpc vdda vb_pc vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=6 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdnc vss vb_nc vss vss sky130_fd_pr__nfet_01v8 w=10 l=6 ad=1.45 as=2.9 pd=10.58 ps=21.16

* enable
xenb_p en_b boost_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenb_n en_b boost_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p en en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail gate, cut to vdda when disabled
xtgn tail_gate en vb_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tail_gate en_b vb_tail vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgoff tail_gate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtg vdda tail_gate vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=6 ad=1.45 as=2.9 pd=10.58 ps=21.16

* top source gates, local diodes on PTAT sinks
* Each diode takes three times the bias block's vb_ns current (30 uA at tt), so the sources follow
* the tails. The sinks are L=1, like the vb_ns diode, to hold that ratio with 0.3 to 0.9 V more
* V_DS. At 5 uA/um their V_DSAT is 0.13 to 0.21 V (sizing/tables/nfet_01v8_L1_ss_cold.csv,
* nfet_01v8_L1_ss_hot.csv) against at least 0.29 V at their drains.
* The left diode is top_l at a 26.7th, at the same density and length. The top diode is 50 um
* rather than 1400/26.7, because the output branch's top has only 0.13 to 0.19 V of V_SD and
* gives less than its density suggests. 50 um holds it within 5% of the left source.
xtrs top_sw vb_ns vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtren top_gate en top_sw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrd top_gate top_gate vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=7.25 as=10.15 pd=51.5 ps=72.5
xtroff top_gate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtop vdda top_gate vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=6 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtls topl_sw vb_ns vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtlen topl_gate en topl_sw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtld topl_gate topl_gate vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtloff topl_gate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtopl vdda topl_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends outstage
