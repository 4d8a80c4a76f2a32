* unary_source: 30 LSB cascoded cell with a four-branch trim DAC
.subckt unary_source out cal sel t0 t1 t2 t3 vb_src vb_cas vdda vss

* fixed source, 30 LSB
* One 2 um x 2.6 um unit per LSB at Vov 0.2 V (sizing/tables/nfet_01v8_L2.6_tt.csv), 5.2 um2 for
* matching. The units are drawn as unit devices, because the kit's current per um at W=2 is 15%
* below that of a 60 um device, and the binary cells and the bias reference use the same unit.
* The kit multiplier m with mult set alike keeps the simulation small: the units then share one
* mismatch draw, scaled by the kit to the whole area, which has the spread of their sum.
xsrc src vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=30 mult=30

* trim DAC, 0.25 to 2 LSB
* Sixteen identical devices share the current of one group of units, so each carries a
* quarter of it: one for bit 0, two for bit 1, four for bit 2, eight for bit 3 and one that
* is parked. The bit weights then come from identical devices alone. Branches of unit width
* with longer channels drifted from the unit by up to 14% of a step over the corners,
* because long and short devices of the kit follow process and temperature differently.
* The six units sit in triode under the quarter devices; with quarters 2.4 um long the group
* gives the sixteen quarters about 4 LSB (3.69 to 3.85 LSB of span over the corners).
xunits split vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xq0 tr0 vb_src split vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1 tr1 vb_src split vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xq2 tr2 vb_src split vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xq3 tr3 vb_src split vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xqpark park vb_src split vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpark vdda vb_cas park vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim steering
* A selected branch joins src below the shared cascode, so each branch is cascoded and the
* cell's output resistance does not depend on the trim code. Switch widths follow the
* branch current. An idle branch goes to vdda through its own cascode on vb_cas, 0.42 um x
* 1.34 um per quarter for the main cascode's 3.1 uA per square, which holds its node within
* about 50 mV of src. The quarters then split alike whether selected or idle, and a trial
* step hardly moves the branch nodes, so it does not kick vb_src.
xts0 src t0 tr0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts1 src t1 tr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts2 src t2 tr2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xts3 src t3 tr3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdc0 dump0 vb_cas tr0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc1 dump1 vb_cas tr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xdc2 dump2 vb_cas tr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4
xdc3 dump3 vb_cas tr3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8
xtd0 vdda tn0 dump0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtd1 vdda tn1 dump1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtd2 vdda tn2 dump2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtd3 vdda tn3 dump3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtip0 tn0 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtin0 tn0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtip1 tn1 t1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtin1 tn1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtip2 tn2 t2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtin2 tn2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtip3 tn3 t3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtin3 tn3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode
* L=0.5 for output resistance, Vov about 0.1 V at 125 uA (sizing/tables/nfet_01v8_L0.5_tt.csv)
xcas top vb_cas src vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* run and cal select
* Static switches in deep triode, about 25 mV drop at 125 uA.
xrun out selb top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcal cal sel top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselp selb sel vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends unary_source
