* outstage: unary switch pairs, boosted output cascodes and keep-alive sinks
.subckt outstage cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17
+ cs18 cs19 cs20 cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7
+ sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sp21 sp22 sp23 sp24 sp25 sp26 sp27
+ sp28 sp29 sp30 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17
+ sn18 sn19 sn20 sn21 sn22 sn23 sn24 sn25 sn26 sn27 sn28 sn29 sn30 b_p b_n u_p u_n outp outn amp_up
+ amp_un amp_bp amp_bn gate_up gate_un gate_bp gate_bn v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed
+ boost_en vdda vss

* unary switch pairs
* 2 um at 125 uA, about 0.11 V in triode at tt with the gate at vdda
xsp0 u_p sp0 cs0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn0 u_n sn0 cs0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 u_p sp1 cs1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 u_n sn1 cs1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 u_p sp2 cs2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 u_n sn2 cs2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp3 u_p sp3 cs3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn3 u_n sn3 cs3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp4 u_p sp4 cs4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn4 u_n sn4 cs4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp5 u_p sp5 cs5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn5 u_n sn5 cs5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp6 u_p sp6 cs6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn6 u_n sn6 cs6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp7 u_p sp7 cs7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn7 u_n sn7 cs7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp8 u_p sp8 cs8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn8 u_n sn8 cs8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp9 u_p sp9 cs9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn9 u_n sn9 cs9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp10 u_p sp10 cs10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn10 u_n sn10 cs10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp11 u_p sp11 cs11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn11 u_n sn11 cs11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp12 u_p sp12 cs12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn12 u_n sn12 cs12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp13 u_p sp13 cs13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn13 u_n sn13 cs13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp14 u_p sp14 cs14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn14 u_n sn14 cs14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp15 u_p sp15 cs15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn15 u_n sn15 cs15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp16 u_p sp16 cs16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn16 u_n sn16 cs16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp17 u_p sp17 cs17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn17 u_n sn17 cs17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp18 u_p sp18 cs18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn18 u_n sn18 cs18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp19 u_p sp19 cs19 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn19 u_n sn19 cs19 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp20 u_p sp20 cs20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn20 u_n sn20 cs20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp21 u_p sp21 cs21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn21 u_n sn21 cs21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp22 u_p sp22 cs22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn22 u_n sn22 cs22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp23 u_p sp23 cs23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn23 u_n sn23 cs23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp24 u_p sp24 cs24 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn24 u_n sn24 cs24 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp25 u_p sp25 cs25 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn25 u_n sn25 cs25 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp26 u_p sp26 cs26 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn26 u_n sn26 cs26 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp27 u_p sp27 cs27 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn27 u_n sn27 cs27 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp28 u_p sp28 cs28 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn28 u_n sn28 cs28 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp29 u_p sp29 cs29 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn29 u_n sn29 cs29 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp30 u_p sp30 cs30 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn30 u_n sn30 cs30 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output cascodes
* Each lvt cascode sits in its own isolated p-well in deep n-well with the body tied to
* its source, and the layout must draw that well. Without body effect the unary gate sits
* about 50 mV lower at ss_cold, which the amplifier's ceiling needs.
* Unary 100 um: 7.5 to 47.5 uA/um between keep-alive and full scale, so the V_GS step that
* sets the node dip is about 145 mV at ss_cold (sizing/tables/nfet_01v8_lvt_L0.15_ss_cold.csv).
* Binary 4.6 um, 27 to 53 uA/um. With body tied and lower density, vg_fixed (replica at
* 40 uA/um, body at vss) leaves the nodes a little above V_CN in plain-cascode mode.
xcup outp gate_up u_p u_p sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xcun outn gate_un u_n u_n sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xcbp outp gate_bp b_p b_p sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
xcbn outn gate_bn b_n b_n sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78

* gate capacitors
* About 0.42 pF holds each unary gate while the node dips, so the cascode's V_GS opens at
* once. The 200 ohm in series puts a zero near 1.9 GHz that buys about 14 degrees of phase
* margin at ss_cold, at the cost of about 6 mV more dip. The capacitor is a little under
* 0.5 pF to lift the crossover at ff_hot, where the node settles slowest.
xcgup hold_up vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xcgun hold_un vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xrgup gate_up hold_up vss sky130_fd_pr__res_high_po_5p73 l=1.1
xrgun gate_un hold_un vss sky130_fd_pr__res_high_po_5p73 l=1.1
* About 0.1 pF on each binary gate sets the binary crossover with the scaled amplifier.
xcgbp gate_bp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcgbn gate_bn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* keep-alive sinks, 10 uA/um on vb_ka
xkup u_p vb_ka vss vss sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xkun u_n vb_ka vss vss sky130_fd_pr__nfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
xkbp b_p vb_ka vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xkbn b_n vb_ka vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58

* boost amplifiers
* The binary amplifier is the unary one at 0.15 of its width, about 0.19 mA, so its pair
* keeps the same density and DC gain. Its gate capacitor sets the crossover.
xaup v_cn u_p amp_up tail_gate top_gate vb_nc vg_fixed en en_b vdda vss boost_amp ratio=1 pair=240
xaun v_cn u_n amp_un tail_gate top_gate vb_nc vg_fixed en en_b vdda vss boost_amp ratio=1 pair=240
xabp v_cn b_p amp_bp tail_gate top_gate vb_nc vg_fixed en en_b vdda vss boost_amp ratio=0.15 pair=240
xabn v_cn b_n amp_bn tail_gate top_gate vb_nc vg_fixed en en_b vdda vss boost_amp ratio=0.15 pair=240

* enable
xenb_p en_b boost_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenb_n en_b boost_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p en en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail gate, cut to vdda when disabled
xtgn tail_gate en vb_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp tail_gate en_b vb_tail vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgoff tail_gate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgdec tail_gate vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* top source bias
* A local reference at 1.35 uA/um and L=1, matching the top devices, because at the vb_tail
* density (10 uA/um, V_DSAT 0.37 V) they would leave saturation under a gate near vdda.
xtrs top_ref vb_ns vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xtrc top_sw vb_nc top_ref vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtren top_gate en top_sw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrd top_gate top_gate vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtroff top_gate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrdec top_gate vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends outstage
