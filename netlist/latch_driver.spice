* latch_driver: one latch per switch pair, open while clk is low, and a high-crossing driver
.subckt latch_driver d clk sp sn vdda vss

* local clock
* Doubled PMOS over the NMOS, both twice minimum for the wider tail. The rising clkb edge
* opens the latch and sets the delay.
xckp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xckn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* data complement
xdbp db d vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdbn db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write pair on a clocked tail, open while clkb is high
* The pair only pulls down: the side pulled low falls first and its keeper
* lifts the other side later, and that order gives the high crossing below.
* Pair and tail in series sink about four times what the keeper PMOS sources, so
* the write wins at ss_cold (id_per_um at VGS 1.71 V and VDS 0.3 V,
* sizing/tables/nfet_01v8_L0.15_ss_cold.csv and pfet_01v8_L0.15_ss_cold.csv).
xwq q db tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwqb qb d tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* keeper, cross-coupled
xkqp q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkqbp qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xkqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch drivers
* Pull-up stronger than pull-down moves the crossing of sp and sn higher still,
* so the steering pair never turns off together. Each output drives about 55 fF:
* 33 fF of fan-in from the 12 um latch columns, every pair meandered to the
* outermost one's 165 um, 18 fF of line inside the output stage and the switch
* gate. Three times the size that served the first floorplan's 10 fF, with the
* keeper, write pair and tail doubled to carry the larger gates. At the former
* size the switching came 116 ps later at tt and 1.71 V, and the node deviation
* rose from 1.6 to 8.6 mV.
xspp sp qb vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xspn sp qb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsnp sn q vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsnn sn q vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends latch_driver
