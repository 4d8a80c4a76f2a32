* bias: reference mirror, cascode, combining-node and amplifier bias voltages
.subckt bias iref vb_src vb_cas v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed vdda vss

* reference input, low-voltage cascode
* 16 repeated units of the 2 um x 2.6 um LSB device, so iref (16 LSB) sets exactly one LSB
* per unit. The cascode at 6.25 uA/um on vb_cas holds the units at the cell source's V_DS.
xref0 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref5 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref6 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref7 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref8 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref9 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref10 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref11 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref12 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref13 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref14 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref15 rs iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefc iref vb_cas rs vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up clamp
* Until vdda is up, vb_cas is low and the cascode cannot take iref. Two stacked diodes take
* it instead, so iref rises well above its normal 0.75 V and drives every mirror hard until
* vb_cas comes up. At 0.75 V they are far below threshold.
xclamp1 iref iref clamp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp2 clamp clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vb_src filter
* The cell sources see vss bounce and the reference noise through vb_src, so the line is
* filtered (10 kohm, 2 pF of gate plus 2 pF of MIM, about 40 ns) and held against vss.
xrf iref vb_src vss sky130_fd_pr__res_high_po_0p69 l=18.8
xcf vb_src vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* internal PMOS mirror, 5 LSB
* Low density (about 1.2 uA/um at L=1, sizing/tables/pfet_01v8_L1_tt.csv) so the sources
* stay saturated under vg_fixed at ss_cold. The amplifier tail density would leave them
* in triode there.
xmirs0 mir vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirs1 mir vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirs2 mir vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirs3 mir vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirs4 mir vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16.4 um trims the 8 um sources to 10.0 uA/um in the 1 um diodes.
xmird mir mir vdda vdda sky130_fd_pr__pfet_01v8 w=16.4 l=1 ad=4.756 as=4.756 pd=33.38 ps=33.38

* vb_pc, 5 LSB through a replica of the output branch's PMOS cascode
* The resistor drops 0.16 V at tt, 0.18 to 0.19 V with the high resistors and 0.13 to 0.14 V at
* ff_hot, which is the V_SD left to the amplifiers' top sources under the cascode (V_DSAT 0.1 to
* 0.12 V near 0.55 uA/um, sizing/tables/pfet_01v8_L0.5_*.csv). The replica runs at the cascode's
* own density, 1.8 uA/um at tt, so the top keeps that V_SD.
xrp vdda pc_src vss sky130_fd_pr__res_high_po_0p69 l=17
xpcd vb_pc vb_pc pc_src vdda sky130_fd_pr__pfet_01v8 w=11 l=0.25 ad=1.595 as=1.595 pd=12.16 ps=12.16
xpcs0 vb_pc vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcs1 vb_pc vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcs2 vb_pc vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcs3 vb_pc vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcs4 vb_pc vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vb_cas, 16 LSB into a diode at five times the cell cascode's density
* The diode sits one overdrive step above the cell cascode's own V_GS, so the cell source keeps
* about 40 mV over its V_DSAT at every corner: the lift is 0.23, 0.19, 0.27 and 0.26 V at tt,
* ss_cold, ss_hot and ff_hot against V_DSAT of 0.19, 0.15, 0.22 and 0.22 V
* (sizing/tables/nfet_01v8_L0.5_*.csv and nfet_01v8_L2.6_*.csv). A resistor lift gave 0.33 V at
* the high-resistance corners and left the cell cascode in triode at ss_hot.
xcasp vb_cas mir vdda vdda sky130_fd_pr__pfet_01v8 w=50 l=1 ad=7.25 as=10.15 pd=52.9 ps=73.5
xcasd vb_cas vb_cas vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
* The 31 cascode drains jump when their pairs switch and kick vb_cas through C_GD, and a
* shift here moves every source's V_DS at once. A 5 pF MIM holds it.
xcc vb_cas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* v_cn and vg_fixed, 80 uA
* The replica stack is the unary cell at 3/8 scale (source, cascode, run switch and steering
* switch with their gates at vdda). It is fed about 85% of its saturated current, so it
* settles at the knee of the real stack at this corner, and the resistor adds the margin
* above it. Half of the lvt diode's current leaves through the 9-unit sink on v_cn.
xcnp vg_fixed mir vdda vdda sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* lvt diode at 11 uA/um, between the unary cascode's densities at keep-alive and full scale
xfixd vg_fixed vg_fixed v_cn vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xcns0 v_cn vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcns1 v_cn vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcns2 v_cn vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcns3 v_cn vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcns4 v_cn vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcns5 v_cn vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcns6 v_cn vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcns7 v_cn vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcns8 v_cn vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm v_cn stack_top vss sky130_fd_pr__res_high_po_0p69 l=18
xrsw stack_top vdda stack_run vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrrun stack_run vdda stack_cas vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrcas stack_cas vb_cas stack_src vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrsrc0 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc1 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc2 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc3 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc4 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc5 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc6 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc7 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc8 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc9 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc10 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsrc11 stack_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vb_ns, PTAT copy of the beta multiplier
* The amplifiers' top sources hang on this line, so they follow the tails over temperature and
* resistor corner and the folding branches keep their ratio to the tail (R22).
xnsp vb_ns ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
* L=1, as the sinks in the output stage that copy it
xnsd vb_ns vb_ns vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vb_nc, 20 uA through replicas of the folding cascode and the regulating device
* The left folding node then sits where the regulated right one does, one V_GS of the
* regulating device above vss, so the mirror copies the left branch exactly.
xncp vb_nc mir vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=2.32 as=4.64 pd=16.58 ps=33.16
xncd vb_nc vb_nc nc_src vss sky130_fd_pr__nfet_01v8_lvt w=3.3 l=0.25 ad=0.957 as=0.957 pd=7.18 ps=7.18
xncr nc_src nc_src vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.18 ad=0.928 as=0.928 pd=6.98 ps=6.98

* vb_ka, 10 uA
xkap vb_ka mir vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkad vb_ka vb_ka vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vb_tail, replica of one amplifier's tail and pair at 1/25 scale
* The replica pair sits on v_cn as the real pairs do, and its drain drives the tail gate, so the
* tails copy the replica current even with little V_SD left at ss_cold.
xtrt tr_s vb_tail vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtrp vb_tail v_cn tr_s tr_s sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtro vb_tail ptat_n vss vss sky130_fd_pr__nfet_01v8 w=23.5 l=1 ad=3.41 as=4.86 pd=24.2 ps=35.6

* PTAT reference for the tails
* A weak-inversion beta multiplier gives n V_T ln(8)/R, about 10 uA at tt. The pairs' gm is
* I/(n V_T) in weak inversion, so the loop crossover then holds over temperature and moves
* with the resistor corner alone. With a fixed tail it fell by half from ss_cold to ss_hot.
xbm1 ptat_n ptat_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbm2 ptat_p ptat_n ptat_r vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=11.6 as=14.5 pd=82.3 ps=103
xbmr ptat_r vss vss sky130_fd_pr__res_high_po_0p69 l=17.5
xbmp1 ptat_n ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
xbmp2 ptat_p ptat_p vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=2.9 pd=10.58 ps=21.16
* start-up: pulls the PMOS gates down until the core conducts
xbms1 ptat_p ptat_su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbms2 ptat_su ptat_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbms3 ptat_su vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
