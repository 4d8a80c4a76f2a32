* comparator: res_high_po current-to-voltage front end, NMOS-input StrongARM, SR latch
.subckt comparator cal ref clk out vdda vss

* front end
* About 7 kohm each, so 125 uA puts both buses near 0.9 V. Each load is two 5.73 um x 240 um
* bodies in parallel, which holds the pair of loads within 0.5 mV (0.02 LSB) at one sigma.
xrc vdda cal vss sky130_fd_pr__res_high_po_5p73 l=240
xrc2 vdda cal vss sky130_fd_pr__res_high_po_5p73 l=240
xrr vdda ref vss sky130_fd_pr__res_high_po_5p73 l=240
xrr2 vdda ref vss sky130_fd_pr__res_high_po_5p73 l=240

* tail, on while clk is high
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* NMOS, because the kit's pfet_01v8 threshold (about 1.1 V at ss_cold) leaves a PMOS pair
* with its gates at 0.86 V and its source at 1.71 V nearly off, so it never decides there.
* 32 um x 1 um. With 16 um x 0.5 um, twenty mismatch samples gave 0.10 LSB of offset at one
* sigma against 0.067 LSB (1.8 mV) in the budget. Four times the area brings the pair to
* about 1 mV at one sigma (0.7 mV for each device).
xin1 x1 cal tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xin2 x2 ref tail vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* regeneration
* 8 um x 0.6 um, because the latch's own mismatch reaches the input divided only by the
* small gain of the input stage, and at 4 um x 0.3 um it was about 1.7 mV of the input offset.
xcn1 o1 o2 x1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcn2 o2 o1 x2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp1 o1 o2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcp2 o2 o1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* precharge to vdda, while clk is low
xr1 o1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 o2 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 x1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 x2 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* Equal inverters keep the latch's state-dependent gate load off o1 and o2, which otherwise
* shows as an offset of more than 0.1 LSB that follows the last decision.
xb1p p1 o1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb1n p1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p p2 o2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2n p2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch
* The lower bus pulls its own side less, so o2 falls and p2 rises when the CAL bus is lower,
* that is when the cell carries more current than REF. NOR pair: p2 sets out, p1 resets it,
* both low holds the last decision.
xs1a s1 p1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs1b out outb s1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs1c out p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1d out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2a s2 p2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs2b outb out s2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs2c outb p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2d outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator
