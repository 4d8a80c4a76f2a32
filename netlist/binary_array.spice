* binary_array: binary cells 1 to 16 LSB, dummy LSB and half step, with their steering switches
.subckt binary_array d0p d1p d2p d3p d4p d0n d1n d2n d3n d4n ref_sel b_p b_n ref vb_src vb_cas vdda vss

* sources
* 2 um x 2.6 um units, the same as the unary cells, so a binary LSB has 5.2 um2 of gate.
* Multiples use the kit multiplier with mult alike, as in the unary cell.
xs0 s0 vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1 s1 vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xs2 s2 vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xs3 s3 vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xs4 s4 vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16 mult=16
xsd sd vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half step, 0.125 LSB
* Unit width with a 20 um device over a short one, lengths set in simulation. The kit has
* no model beyond L=20. Its error is common to every cell.
xsh_top sh vb_src sh_mid vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh_bottom sh_mid vb_src vss vss sky130_fd_pr__nfet_01v8 w=2 l=3.85 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes
* 6.25 uA/um as in the unary cascode. The half step takes the narrowest device.
xc0 c0 vb_cas s0 vss sky130_fd_pr__nfet_01v8 w=0.625 l=0.5 ad=0.1812 as=0.1812 pd=1.83 ps=1.83
xc1 c1 vb_cas s1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xc2 c2 vb_cas s2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xc3 c3 vb_cas s3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc4 c4 vb_cas s4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcd cd vb_cas sd vss sky130_fd_pr__nfet_01v8 w=0.625 l=0.5 ad=0.1812 as=0.1812 pd=1.83 ps=1.83
xch ch vb_cas sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select inverter
xrsp rsb ref_sel vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrsn rsb ref_sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* run and ref select
* Static, drop under 20 mV at each cell's current.
xr0 r0 rsb c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1 r1 rsb c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 r2 rsb c2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr3 r3 rsb c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 r4 rsb c4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf0 ref ref_sel c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1 ref ref_sel c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2 ref ref_sel c2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf3 ref ref_sel c3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf4 ref ref_sel c4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy and half step
* Parked on vdda outside calibration, so their sources never collapse.
xfd ref ref_sel cd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd vdda rsb cd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfh ref ref_sel ch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph vdda rsb ch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REF bus load
* CAL carries the select drains of all 31 cells, so the StrongARM's kickback moved the
* lighter REF bus further at every strobe. Thirty dummies with their gates off and source
* and drain both on REF, each half a select switch wide, give REF the junction and overlap
* of the 30 idle select drains on CAL and draw no current.
xdummy ref vss ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=30 mult=30

* steering pairs
* At the unary pair's 31 uA/um (4 um at 125 uA), so a bit's cascode keeps the unary cell's
* headroom on b_p and b_n at V_CN. At twice that density the bits lost 1.5 to 2.5% of their
* current on the run path at ss_hot, against the REF path that calibration measures.
* The small bits take the narrowest device.
xp0 b_p d0p r0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0 b_n d0n r0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 b_p d1p r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 b_n d1n r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 b_p d2p r2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 b_n d2n r2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 b_p d3p r3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 b_n d3n r3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 b_p d4p r4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 b_n d4n r4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends binary_array
