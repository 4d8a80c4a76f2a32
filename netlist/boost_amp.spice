* boost_amp: PMOS-input folded-cascode amplifier driving one output cascode gate
* ratio scales the signal path (1 for a unary loop). Widths are whole fingers of 10 um or less at
* ratio 1 and drains are shared between finger pairs, so ad is 0.145 W.
.subckt boost_amp inp inn out tail_gate top_gate topl_gate pc_gate nc_gate vg_fixed en en_b vdda vss
+ params: ratio=1 reg=1

* tail
* About 0.55 mA at tt from the bias replica, PTAT over R. At 1.1 uA/um V_DSAT is 0.1 V at ss_cold
* (sizing/tables/pfet_01v8_L0.5_ss_cold.csv), where only about 0.2 V is left above the pair.
xtail tail tail_gate vdda vdda sky130_fd_pr__pfet_01v8 w={500*ratio} l=0.5
+ ad={72.5*ratio} as={72.5*ratio+2.9} pd={500*ratio+15} ps={500*ratio+36}

* input pair
* 1.1 uA/um keeps the pair in weak inversion at every corner, where gm/I follows 1/T as the tail
* current follows T. L=0.15 rather than 0.2 saves 0.12 V of V_SG at ss_cold, which the tail needs,
* and the regulated cascode makes up for its lower output resistance. Bodies on the common source.
xinp fold_l inp tail tail sky130_fd_pr__pfet_01v8 w={250*ratio} l=0.15
+ ad={36.25*ratio} as={36.25*ratio+2.9} pd={250*ratio+7} ps={250*ratio+28}
xinn fold_r inn tail tail sky130_fd_pr__pfet_01v8 w={250*ratio} l=0.15
+ ad={36.25*ratio} as={36.25*ratio+2.9} pd={250*ratio+7} ps={250*ratio+28}

* folding sinks, mirror from the left branch
* Short and dense, 16 uA/um, to hold the mirror pole near 5 GHz. Their low output resistance
* does not matter behind the regulated cascode.
xsink_l fold_l mirror vss vss sky130_fd_pr__nfet_01v8 w={36*ratio} l=0.18
+ ad={5.22*ratio} as={5.22*ratio+2.6} pd={36*ratio+1.2} ps={36*ratio+20}
xsink_r fold_r mirror vss vss sky130_fd_pr__nfet_01v8 w={36*ratio} l=0.18
+ ad={5.22*ratio} as={5.22*ratio+2.6} pd={36*ratio+1.2} ps={36*ratio+20}

* folding cascodes, lvt at 6 uA/um
* lvt, because the regulated gate sits one V_GS above the folding node, and two nfet_01v8 V_GS
* came to 1.6 V at ss_cold.
xcas_l mirror nc_gate fold_l vss sky130_fd_pr__nfet_01v8_lvt w={50*ratio} l=0.25
+ ad={7.25*ratio} as={7.25*ratio+2.9} pd={50*ratio+1.5} ps={50*ratio+22}
xcas_r out reg fold_r vss sky130_fd_pr__nfet_01v8_lvt w={50*ratio} l=0.25
+ ad={7.25*ratio} as={7.25*ratio+2.9} pd={50*ratio+1.5} ps={50*ratio+22}

* regulation of the output cascode
* A local gain stage holds the right folding node at one lvt V_GS above vss (0.5 to 0.7 V) and
* multiplies the cascode's output resistance by about 30. The plain cascode left the DC loop
* gain at 47 to 49 dB at ff_hot. 80 uA keeps the local loop fast enough for a 4 GHz folding pole
* at ff_hot. L=0.18, because the lvt model at L=0.15 and a few um width stalled the transient
* (time step too small) at ss_hot.
* reg scales this stage apart from ratio, because a small amplifier's local loop is slower.
xreg reg fold_r vss vss sky130_fd_pr__nfet_01v8_lvt w={8*reg} l=0.18
+ ad={1.16*reg} as={1.16*reg+1.16} pd={8*reg+0.6} ps={8*reg+8.6}
xregl reg top_gate vdda vdda sky130_fd_pr__pfet_01v8 w={160*reg} l=0.5
+ ad={23.2*reg} as={23.2*reg+2.9} pd={160*reg+5} ps={160*reg+26}

* output branch, cascoded top at 0.45 mA
* A full-scale step steers the whole tail (0.55 mA) to one side of the pair. With the mirror load
* the right folding cascode then carries the output branch's current less the tail's, and at
* 0.3 mA it cut off: its regulation node collapsed and the gate overshot after the step, which
* set 44 mV of node deviation at ff_hot in the output stage's step bench (schematic). At 0.45 mA
* it gave 0.57 mV, and the larger current in both folding cascodes lifts the folding pole from
* 4.5 to 6.5 GHz at ff_hot.
* The two devices share about 0.33 V under vdda at ss_hot with the gate at full scale, near
* 0.5 and 1 uA/um where V_DSAT is about 0.1 V (sizing/tables/pfet_01v8_L0.5_ss_hot.csv). The
* bias sets the top's V_SD to 0.16 V and the cascode takes the rest.
xpc_r out pc_gate ptop vdda sky130_fd_pr__pfet_01v8 w={420*ratio} l=0.2
+ ad={60.9*ratio} as={60.9*ratio+2.9} pd={420*ratio+12} ps={420*ratio+33}
xtop_r ptop top_gate vdda vdda sky130_fd_pr__pfet_01v8 w={900*ratio} l=0.5
+ ad={130.5*ratio} as={130.5*ratio+2.9} pd={900*ratio+27} ps={900*ratio+48}

* left branch source
* The mirror node sits near 0.8 V, so this source needs no cascode and runs dense on its own
* gate line. A copy of the output branch here put 0.4 pF on the mirror node. It carries the output
* branch's current, so that the two folding cascodes balance.
xtop_l mirror topl_gate vdda vdda sky130_fd_pr__pfet_01v8 w={45*ratio} l=0.5
+ ad={6.525*ratio} as={6.525*ratio+2.9} pd={45*ratio+1.4} ps={45*ratio+22}

* disable, output parked on vg_fixed
xoff mirror en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffr reg en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfixn out en_b vg_fixed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixp out en vg_fixed vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends boost_amp
