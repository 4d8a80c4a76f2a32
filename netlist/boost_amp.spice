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

* output branch, cascoded top at 1.3 times the tail
* A full-scale step steers the whole tail into inn, and the right folding cascode then carries
* top_l's current less the tail's. Both sources take their gates from diodes on the PTAT line
* that also sets the tail, so top_l stays at 1.27 to 1.38 times the tail at every corner and
* supply end, and the cascode keeps at least a fifth of the tail after the step (R22). Fixed
* sources at 0.45 mA against a tail of 0.40 to 0.73 mA left it 40 uA at ss_cold and cut it off at
* the other corners.
* The two devices share only about 0.35 V under vdda at ss_hot with the gate at full scale. The
* top grew with its current to 1400 um, so it keeps the former density near 0.55 uA/um. The
* cascode stays at 420 um, because its drain loads the gate (a 650 um one took the crossover at
* tt and 1.71 V from 0.67 to 0.57 GHz), so it runs at 1.8 uA/um. At ss_hot V_DSAT is 0.11 V for
* the top and 0.14 V for the cascode (sizing/tables/pfet_01v8_L0.5_ss_hot.csv,
* pfet_01v8_L0.25_ss_hot.csv). The bias sets the top's V_SD to 0.13 to 0.19 V and the cascode
* takes the rest. L=0.25 rather than 0.2 gave the cascode 15% more output resistance at tt, which
* the DC loop gain needs at the larger current.
* The top is two devices, because ngspice finds no model bin for a single 1400 um pfet.
xpc_r out pc_gate ptop vdda sky130_fd_pr__pfet_01v8 w={420*ratio} l=0.25
+ ad={60.9*ratio} as={60.9*ratio+2.9} pd={420*ratio+12} ps={420*ratio+33}
xtop_r ptop top_gate vdda vdda sky130_fd_pr__pfet_01v8 w={700*ratio} l=0.5
+ ad={101.5*ratio} as={101.5*ratio+2.9} pd={700*ratio+21} ps={700*ratio+42}
xtop_r2 ptop top_gate vdda vdda sky130_fd_pr__pfet_01v8 w={700*ratio} l=0.5
+ ad={101.5*ratio} as={101.5*ratio+2.9} pd={700*ratio+21} ps={700*ratio+42}

* left branch source
* The mirror node sits near 0.9 V, so this source needs no cascode and runs dense on its own
* gate line. A copy of the output branch here put 0.4 pF on the mirror node. It carries the output
* branch's current, so that the two folding cascodes balance. L=1 keeps its ratio to the tail
* within 1% between 1.71 and 1.89 V, where its V_SD follows vdda. At 3.4 to 5.9 uA/um its V_DSAT
* is 0.25 V (ss_cold) to 0.44 V (ff_hot) against at least 0.8 V of V_SD
* (sizing/tables/pfet_01v8_L1_ss_cold.csv, pfet_01v8_L1_ff_hot.csv).
xtop_l mirror topl_gate vdda vdda sky130_fd_pr__pfet_01v8 w={160*ratio} l=1
+ ad={23.2*ratio} as={23.2*ratio+2.9} pd={160*ratio+5} ps={160*ratio+26}

* disable, output parked on vg_fixed
xoff mirror en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffr reg en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfixn out en_b vg_fixed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfixp out en vg_fixed vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends boost_amp
