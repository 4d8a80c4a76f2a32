# Design failures

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures come from
schematic runs at the corner named.

## Cells and bias

**Cell weights off by up to 15%.** The kit's current per micrometre depends on width: W=60, W=32 and W=0.5
devices at L=2.6 gave 1.18, 1.00 and 0.78 times the current per micrometre of the W=2 unit. Binary and unary
weights built from different widths were wrong by that much. Fix: every cell, the binary array and the bias
reference are built from the W=2 L=2.6 unit, repeated with the kit multiplier.

**Fractional trim branches missed their ratio.** Series stacks and narrow devices for the 0.25 and 0.5 LSB
branches missed by 7 to 13%. A unit width with a longer channel, fitted at tt, still left 14.5% at ss_cold
and 10.9% at ff_hot, against about 5%. Fix: six units are shared among sixteen identical devices, with the
idle quarters held near the source. The `cells_dc` bench gives a worst trim step error of 2.1% at tt, 2.9% at
ss_cold, 2.7% at ss_hot and 4.9% at ff_hot (`signoff sim signoff/pledac.toml cells_dc --corner NAME` at
commit 9c3ff33, schematic).

**Bias did not start.** At VDD of 0 V the reference cascode gate (vb_cas) was off, so the bench current source
drove iref to about 200 V and the transient stalled. Fix: a two-diode clamp on iref carries the reference until
the cascode is up.

**A zero-current state in the bias.** The cascoded sinks needed vb_cas, vb_cas needed the PMOS mirror and the
mirror needed the sinks. Fix: the first-level sinks have no cascode.

**Internal PMOS sources in triode.** At the amplifier's 10 uA/um the PMOS sources under vg_fixed and vb_pc left
the saturation region. Fix: a separate low-density PMOS mirror at L=1 inside the bias.

**Cell output resistance under budget.** The cell measures 0.9 to 2.5 MOhm against the 10 MOhm of the budget,
because the L=0.5 cascode and the source have little V_DS above V_DSAT at V_CN. The CAL-to-run shift is 0.02 to
0.03 LSB against 0.02 LSB. Open, for the headroom budget.

**Simulation time of repeated units.** With every unit drawn as its own device the converter had about 2,200
transistors and a 40 ns transient took six minutes. Fix: the unit devices use the kit multiplier with `mult` set
alike, which keeps the unit's current and scales the mismatch draw to the whole area.

## Comparator

**PMOS-input StrongARM never decided at ss_cold.** The pfet threshold is about 1.1 V cold and the buses sit near
0.86 V, so the input pair hardly conducted (9.5 mV in 40 ns). Fix: NMOS input pair, PMOS precharge and an NMOS
tail. The CAL and REF buses stay at 0.86 to 0.99 V over the corners.

**Offset that followed the last decision.** The SR latch loaded the two StrongARM outputs unequally, depending on
its state, and gave more than 0.1 LSB of offset. Fix: equal inverters between the outputs and the latch.

## Output stage

**lvt gate against the amplifier's ceiling.** At ss_cold with body effect the unary cascode gate needed 1.546 V
against a ceiling of 1.550 V, a 15 mV margin. Fix: the lvt cascodes sit in an isolated p-well with the body on
the source, and the unary cascode was widened to 100 um. The margin is now 117 mV at ss_cold.

**Body tie alone raised the dip and cut the phase margin.** Without body effect the follower gain rose, the
crossover moved up and the unary margin fell to 58 degrees at ss_cold, with a 138 mV dip. Fix: the wider
cascode, and 200 ohm in series with the gate capacitor, which adds a zero near 1.9 GHz.

**Cascoded top of the boost amplifier did not fit.** At 10 uA/um the PMOS needs V_SG of 1.39 V and V_DSAT of
0.37 V, which puts the ceiling near VDD - 0.6 V. Fix: a single long top device at low density, at the cost of DC
gain (34 to 43 dB against 50 dB, open).

**Binary loop deviation of 7.5 mV at ss_cold.** A narrow binary input pair ran at low gm/ID and gave 14 to 23 dB
of DC gain. Fix: the binary amplifier is the unary one at 0.15 scale with a 0.1 pF gate capacitor. The worst
deviation is now 2.0 mV on b_n, and 2.4 mV over all four nodes, in the output stage's block step bench
(`benches/outstage_step.spice` at ff, 85 C and 1.89 V, with ideal bias stand-ins). In the whole converter the
step bench gives 6.53 mV at ff_hot, which is still open.

**Short folding cascodes.** L=0.15 folding cascodes lifted the amplifier pole to 6 GHz but cut the DC gain to
28 dB and left 7 mV of deviation at ff_hot. Fix: back to L=0.5, with the series-resistor zero for phase.

**Amplifier tail in triode at ss_cold.** The pfet threshold of about 0.97 V cold leaves 0.20 V for the tail
against a V_DSAT of 0.30 V, so the unary amplifier draws 1.03 mA instead of 1.18 mA. Open.

## Logic and co-simulation

**False unknowns in Icarus.** `$isunknown` on a concatenation of all outputs returned true with every bit known
and reported 12,063 unknowns. Fix: the testbench tests the reduction `^{...} === 1'bx`.

**Outputs lost in a wide port.** The Icarus shim of d_cosim carries one 32-bit word per port, so a single 194-bit
output was cut. Fix: seven output words of at most 32 bits, joined into one XSPICE vector in the deck.

**Calibration 0.16 us late.** The reset synchroniser adds two cal_clk cycles before the sequencer counts. Fix:
the sequencer counts 78 cycles, so cell 0 starts 80 cycles after reset release.

**Conversion benches never converted.** With `cal_bypass` high, `cal_done` rises only at the third cal_clk edge
after reset, about 240 ns, so a step run of 110 ns saw code 0 throughout and gave no value. Fix: the benches
hold clk low until 400 ns. The circuit is static until then, which costs little time.

**A whole converter with no supply.** Every block of the converter sat at 0 V in the first runs.
ngspice's parameter substitution turns a node named like a parameter into a new node on long instance
lines inside a subcircuit, and signoff defines the parameter `vdd`. The supply pins of every block then
joined a floating node named `{vdd}`. Fix: the supply net is `vdda` inside every subcircuit.

**A third of the latches did not switch.** With `save` naming a few nodes, the step run at tt left every
third thermometer output (therm1, therm4, ... therm28) on its old code, at the logic pins themselves, and the
step gave no value. Cause: ngspice 45's d_cosim compares each new output with event storage that it never
initialises, so a bit whose first change matches the leftover value is never sent, and which bits those are
follows the memory layout. The same deck with one bridge per bit still lost the same bits, and with the
outputs driven high and then low in the first 2 ns (rtl/pledac_cosim.sv) lost none. Fix: that start in the
co-simulation wrapper, and no co-simulation in the conversion benches at all (below).

**Crashes by the length of the run folder's path.** ngspice ended co-simulated runs with a segmentation
fault while reading the netlist, before d_cosim loaded Icarus, at some lengths of the deck's path and not at
others (60 characters crashed every time, 56 and 64 never). The run folder's path follows the clone's, which
is why CI failed by chance and a rerun passed, and the earlier crash at ff_hot was the same fault. In the crash
a pointer held the text of a node name (xh.xlogi...). The calibrate deck crashed at 3 of 21 path lengths
from 30 to 110 characters with the single dac_bridge of all 194 outputs, and at none with one bridge per bit.
Fix: one output bridge per bit in benches/pledac_logic.spice, and the conversion benches run the RTL in Icarus
first and drive the latches from its recorded outputs, with no XSPICE device at all.

**The converter unpowered again.** The first run of the new conversion deck drew only the reference current:
its supply node was named vdd on the continued instance line of the converter, and ngspice turned it into a
new node named {vdd}, as it had inside the subcircuits. Fix: the deck's supply net is vdda too.

**Transients stalled at the p-well junctions.** With the kit's p-well to deep n-well diode on the four
combining nodes, every conversion run stopped with "timestep too small" at the diode within 60 ns, at every
setting of the integration method and tolerances tried (trap and gear, trtol 1 and 7, abstol 1e-12 and
1e-10, itl4 100). The model carries rs = 0.9 nohm, which ngspice divides by the area in um2, so a few pohm sit
in series with the junction. Double precision then leaves its current wrong by microamperes: alone behind 1
kohm the diode lifted its node 14 mV, and behind 1 Mohm the transient operating point failed. Without rs the
same node sat exactly at its source. Fix: netlist/pwell_junction.spice carries each junction as the
capacitance that the same model's junction parameters give at the well's bias, within 1% of the kit diode's
small-signal value at all four corners (tests/test_pwell_junction.py). A first version computed the
temperature terms from temper, which made ngspice turn the capacitor into a behavioural source that stalled
as well; tc1 and tc2 now carry them.

**Settling figure moved with the tolerance.** At reltol 1e-3 the step's settling time was 2.15 ns against
1.99 ns at 1e-4 (7.4% apart) in step runs at tt on the schematic, because the figure is the last exit from a
0.39 mV band. Fix: the step bench runs at reltol 1e-4, which agrees with 1e-5 and half the largest step within
1.2% on every step figure.

**A bow of 1.5 LSB in the code error.** The first function run gave 1.48 LSB of worst code error against the
endpoint line, while operating points at nine codes gave under 0.02 LSB. The transient's first operating
point sees the logic's outputs still undefined, and the bias then drifts with a time constant of about
0.3 us. The codes rise with time, so the drift showed as a bow. Fix: clk starts 2 us into the run. Since the
conversion benches drive the logic pins from the recorded RTL, their first operating point sees every output
defined, and clk starts 20 ns in.

**Trim steps kicked the bias.** A trim branch that was cut left its source device in triode, and the change of
its channel charge at every trial step moved vb_src by several mV, which had not settled at the strobe 80 ns
later. Searches ended one or two codes high. Fix: an idle branch is steered to vdda instead of cut.

**Searches that end high.** With the trim kick removed, the searches at tt still ended 0.3 LSB high in the
three mismatch samples, and one ended two codes above the best code by operating point, so the calibration
row gave no value there. The comparator's resistors and regeneration latch were enlarged four times in area
on the first guess of random offset, with no change, so the error was systematic. Fix: the REF bus is loaded
like the CAL bus with thirty idle select drains, which brings the comparator's systematic offset on the real
buses to 0.022 LSB or less at every corner, and the two bench faults below were removed. All twelve
searches then end within 0.17 LSB.

**Time reversal in the co-simulated logic.** Every calibrate run stopped with "time reversal in Icarus Shim
VPI" at 1 ns and 2 ns. The logic drives each output high for its first nanosecond and low for the next, ngspice
stepped past those instants, d_cosim cut the step back, and when the retry failed ngspice fell behind Icarus.
Fix: `rst_n` has PWL corners at 1 ns and 2 ns, so a time point lands on each.

**No value from a good search.** The same start-up flush raised `cal_sel0` in the first nanosecond, and the
analysis took it as the search window, with one strobe in place of four. Fix: the record starts at reset
release. The searches then land on the best code or one next to it at every corner and sample.

**A broken validity rule read as a crash.** A search that broke a validity rule ended the bench with exit 1,
which signoff counts as a crash, not a caught fault. Fix: the bench exits 0, prints no residual and says why.

**Steps of 10 ps through quiet periods.** ngspice limits the step to the print step unless a largest step is
given, so `tran 10p` forced 4,000 points on 40 ns of a static circuit, and with a 100 ps print step the
2 us wait before the record alone took about ten minutes. Fix: a 100 ps print step and a 1 ns largest step,
with the local error control setting the step during switching. The step figures at tt moved by under
0.03 mV and 0.03 ns.

**No SFDR from a finished run.** The first sign-off run of the sfdr bench simulated the whole record at all
three corners, then gave no value: with `wr_singlescale` set, ngspice refuses `wrdata` of the two window
scalars in the transient plot, whose scale is time, and stops with "Option 'singlescale' not possible". Fix:
the deck writes the window from a new plot, where the `.csparam` values are still seen.

## Clock

**Clock wire estimate too small.** The 8 um x 8 um MIM in the core is 0.114 pF, not the 0.26 pF planned. Fix:
12 um x 12 um.

## Layout and extraction

**Extraction too slow for the long benches.** Magic's extraction of the output stage holds 914 transistors,
one per drawn finger, against about 100 in the schematic. The function bench at tt took 231 CPU seconds and
2.1 GB on it, against 132 s on the schematic. Fix: `layout/merge_fingers.py` merges fingers with the same
terminals, model, width and length into one instance with `m` set to their count and their mean diffusion
geometry, which leaves 160 instances. The same run then took 152 s and 1.5 GB and gave the same code error
(0.1596 LSB).

**Binary gate resistor too short to draw.** Magic takes 0.08 um of each end of a res_high_po body for its heads
and needs 0.35 um left (P+ poly.1a), so the 0.5 um body of the binary gate resistors fails DRC. Fix: 0.51 um
in the schematic and the drawing.

**Node deviation on the extraction.** The drawn stage put 273 fF of wiring on each unary node (5.6 um node
buses for electromigration, dense device wiring) and 76 fF on each amplifier's folding nodes, 46 fF of it
inside the interdigitated input pair. The folding pole fell from 4.2 to 3.7 GHz at tt and the converter step
gave 52.6 mV of node deviation at tt against 3.0 mV on the schematic. The node bus is now tapered to the
current it carries (u_p 248 fF), which took the output stage's own step at tt from 12.9 to 8.1 mV. The rest
came from the large-signal recovery in the next entry.

**A ring after the full-scale step.** The unary node dips about 130 mV as the cells switch, which steers the
amplifier's input pair fully. With the mirror load, the right folding cascode then carries the output branch's
current less the whole tail's, and at 0.3 mA against a 0.55 mA tail it cut off: its regulation node collapsed
by up to 640 mV at ff_hot, and while it recovered on the regulation load's current the output branch kept
charging the cascode gate, which overshot by 40 to 140 mV. The small-signal phase margin (63 to 80 degrees on
the schematic) does not show it. Attempts: (1) the regulation stage doubled took the converter step at ff_hot
from 87.3 to 69.7 mV on the schematic and was reverted; (2) the node bus tapered (entry above); (3) a source
follower from vb_nc holding each regulation node up, run on the schematic of the output stage's own step:
0.996 to 1.01 mV at tt and 44.4 to 31 to 39 mV at ff_hot (three clamp sizes), not adopted. An earlier record
of this attempt set these figures against the extracted stage's 6.50 and 100.0 mV, which overstated it:
`signoff sim` without `--schematic` simulates the drawn stage's extraction and labels the run "on the
schematic" because the blocks around it have no layout. Fix: the output branch and the left source at
0.45 mA (900 um and 420 um at ratio 1, the left source 45 um), so the cascode only dips. On the schematic of
the output stage's own step, ff_hot went from 44.4 to 0.57 mV (1.25 times the current gave 0.88 mV, twice
gave 0.63 mV with the DC loop gain down to 46.6 dB). On the extraction, the converter step gave 0.71 to
2.95 mV and the loop 61.9 to 70.2 degrees of phase margin at the four corners; the larger current in the
folding cascodes lifted the drawn folding pole at ff_hot from 2.3 to 4.1 GHz. The cost is 0.15 mA more in
each unary amplifier's output branch and left source, and DC loop gain: 48.2 dB at ss_hot and 49.4 dB at
ff_hot on the extraction, under the plan's 50 dB, which the node deviation (at most 2.95 mV) no longer needs.

**SFDR lost to an asymmetric switch row.** With the ring gone, the extracted converter still gave 47.7 to
47.9 dB at three corners and 45.9 dB at ff_hot, against 68.1 dB on the schematic at tt, and the spur stayed at
bin 46, the image of the second harmonic. The settled samples were clean (second harmonic under -87 dBc at
every phase after 2 ns): the error sat in the transitions, where a rising differential step settled faster
than a falling one. The extraction showed why: each cell's source line ran up the p half beside its sp line
(4.05 fF to cs{k} and 3.28 fF to cs{k+1}), while each sn line had a vss line beside it. Only the sp edges
kicked the source lines, so turning a cell towards outp differed from turning it towards outn. Fix: the source
line runs on across the n half in place of the vss line, so sp{k} and sn{k} have the same neighbours and their
complementary edges kick each source line by equal and opposite charges. The extracted SFDR rose to 63.5 dB at
tt, 65.7 at ss_cold, 65.1 at ss_hot and 61.2 at ff_hot; each source line now carries about 22 fF instead of
13 fF, and the converter step at tt went from 0.71 to 1.42 mV and 1.51 to 1.79 ns.

**A tight tolerance run that stopped.** The convergence run of the SFDR bench at reltol 1e-5, abstol 1e-14 and
vntol 1e-8 stopped at 356 ns on the extracted stage (time step too small, reported on the branch of the constant
PWL source of the comparator clock). Fix: the tight set of the step and SFDR benches tightens the relative
tolerance tenfold and halves the largest step, and keeps the normal set's absolute tolerances, which is the
convergence run that the README describes.

**A planted gate capacitor fault that crashed.** With the unary gate capacitors' gates left open in the
drawing, the output stage's step found no operating point (time step too small), which counts as a crash,
not a catch. Fix: that fault stays with LVS, and the bench's fault shorts the unary gate resistors, which
keeps every node defined.

**Implants and npc 5 nm short.** Six tap strips had psdm 0.12 um from one long edge (psd.5a and psd.5b ask
0.125) and 48 licons on gate straps had npc 0.095 um from one edge (licon.15 asks 0.1). Each implant was
grown from the tap's unrounded box and each npc from the strap's, and the tap, licons and implant were then
rounded to the 5 nm grid apart, half-way values going opposite ways. Neither the sign-off's KLayout deck nor
Magic's rules check these enclosures. Fix: the implant is grown from the tap as drawn on the grid, and the
strap's contacts and npc from its poly as drawn; `layout/rules.py` checks the enclosures in pytest.

## Supply ends, pins and gate resistance

**Folding cascode cut off after a full-scale step.** The right folding cascode carries I(top_l) + I(inp) −
I(inn), and a 100 to 150 mV node dip steers the whole tail to one side, so it fell to I(top_l) − I(tail).
The tail came from the PTAT replica and the tops from the fixed reference, and the tops lost V_DS at 1.71 V,
so ff at 85 °C and 1.71 V gave 8.55 mV of node deviation. Fix: the vb_ns diode that feeds the top-gate
diodes hangs on the PTAT line, so every top follows the tail, at 1.3 times it (1.30 to 1.35 over the corners
and supply ends), and top_l is 160 um at L=1 so that its current moves about 1% between 1.71 and 1.89 V. The
output branch's top went to 1400 um (two 700 um devices, since the kit has no model bin for one 1400 um
pfet) and its cascode to L=0.25 to keep their headroom at the larger current. The step at ff, 85 °C,
1.71 V went from 8.55 to 1.84 mV, and the right folding cascode kept 83 to 429 uA after the step over the
four corners and both supply ends (step bench on the extracted stage, commit da2a947).
Three attempts on the DC loop gain that the larger current costs are in `signoff/pending`
(`boost_loop_gain`).

**Building the larger amplifier.** A 1400 um pfet found no model bin ("Error on line 31460"), so it is two
devices. The layout script then reported that the unary amplifier ran into the output riser with top_l in the
tail row, that the binary amplifier had no track for its en gate trunk and that the shared column had no track
for vss. Fix: top_l on a row of its own, and the amplifier and shared-column widths recomputed.

**Headroom figures read the last point.** `@m...[id]` read after `tran` gives one value, so the folding
currents first came out constant, and ngspice gives a conducting pfet's `id` as positive, so a sign flip made
the tail read negative. Fix: the currents are saved before `tran`, with no sign flip. A step run also failed
once because the amplifier's netlist was edited while the run was going, since the bench reads it again for
its headroom operating point at the end.

**Switching spread with per-cell line lengths.** With the sp and sn pins brought to the top edge and each cell's
outside line sized from its own pin to its latch column, the spread at tt was 111 ps at 1.71 V and 94 ps at
1.89 V (step bench on the extracted stage, working tree before commit 2a7b5f0). Matched lengths (each pair meandered to the longest route, 165 um) gave 14.1 and 11.3 ps, with cell 0
switching 10 ps early because its neighbour was a static line where every other pair had a switching one, a
delay that would follow the code. Fix: a vss shield on the fourth metal between neighbouring pairs and beyond
both ends of the row. The spread is 0.51 and 0.45 ps at tt (step bench on the extracted stage, commit 793bd63).

**Latch drivers on the matched lines.** With about 55 fF on each output instead of 10 fF, switching came 116 ps
later and the node at tt and 1.71 V was still ringing at t0 + 1.5 ns (8.60 mV, step bench on the extracted
stage at commit 2b6cd89). Fix: output inverters three times and the keeper, write pair, tail and clock inverter
twice their old size, so the write-to-keeper ratio is kept (worst latch delay 0.29 ns in `latch_tran` at tt,
schematic, commit ac9140f). The binary pairs then switched 45 ps before the unary ones (52 ps of skew in
`latch_tran`), so their lines are meandered to a unary line's length (8.6 ps, `latch_tran` at commit
793bd63).

**Layout checks after the pin change.** Removing the n half's source line left the n switch's outer source row
open (129 nfets against 98 in LVS), the gate stack's pad came 0.395 um from a wide third-metal shape (0.4 um
needed) and the last shield's via merged with the end dummy's. Fix: a short second-metal stub over that row,
the stack moved down 0.025 um, and the last shield tied through second metal onto the dummy's source line.

## Run time

**SFDR runs of 26 to 40 CPU minutes.** The 36 decoded bits each had their own clock-to-output delay, 11.4 ps
apart, so the PWL sources put about 35 breakpoints into every clock period, some 2.8 ps apart. ngspice cuts
its step to a tenth of the gap after each breakpoint and restarts at first order, and about half of the
57,334 accepted time points at tt fell in the 0.75 ns after each data edge (1559 CPU s at commit 81b6314,
`rusage all` in the deck). Fix: each bit is driven at the nearer end of the decoder's delay spread (0.6 or
1.0 ns), the latches still open on the clock tree, pins that never change hang on one supply, and the SFDR
run takes trtol 4. At tt it took 733 CPU s with 21,716 accepted points and gave 63.48 against 63.53 dB
(commit f7cd428), and at ff_hot 762 against 1619 CPU s. The tolerances are close to their edge: trtol 7
moved the SFDR by 0.6 dB, and abstol 1e-12 with vntol 1e-6 at trtol 3 by 0.4 dB, so neither is used.

**A crash round that judged a row the model owns.** Once the lock took `model_agreement` from the sfdr bench,
every sfdr run printed that row as not measured (the model is not built), and `benches/rounds.py`, which
took any unmeasured row as a run without figures, flagged the round-1 SFDR run although it gave 64.47 dB.
Fix: each bench is judged on the rows that it must measure (sfdr and supply power for sfdr), and the 24 logs
of that round were judged again with the fixed rule.

**Output stage runs killed for memory.** In a clean-clone CI run at commit 9f444b1 on a machine with 23 GB,
the kernel killed two ngspice runs of the output stage's `gate_resistor_short` fault (2.3 GB each) for want
of memory, so that fault gave values at two corners only. Both configurations took every core: each ngspice
run with the kit holds 1.5 GB, every SFDR run starts a second one for the dynamic model, and the output
stage's four corners ran beside them. Fix: `make signoff` runs the output stage on one core beside the
converter, at most about 21 GB on eight cores. Taking a core from the converter instead left its faults
check one core a fault, and the calibrate samples of `trim_nibble_cell0` then ran one at a time.

## Logic and flow

**The bypass strap was read after reset release.** The sequencer sampled `cal_bypass` on its first `cal_clk`
edge after the synchronised reset, two or three `cal_clk` edges after `rst_n` rose, so a strap that changed
in that window still took effect. A flop loaded while `rst_n` was low did not fix it either, because the
conversion benches release reset at 2 ns with no `cal_clk` edge before, so that flop stayed unknown and the
sequencer calibrated instead of bypassing. Fix: `pledac_digital` holds the strap in a latch that is open
while `rst_n` is low. The RTL testbench now turns the strap over 1 ns after release in both runs and checks
that nothing changes. The logic recorded for the SFDR tone is the same, line for line, before and after.

**Flow close to its time budget.** The first whole flow took 294 CPU s at a load of about 9, most of it in
pin access and detailed routing of first-metal shorts. Fix: two sites of padding in global placement and
one in detailed placement, 204 CPU s at load 7 to 8 (`make flow`). A utilisation of 25% and a placement
density of 0.40 were slower (285 and 270 CPU s).

## Static model

**Binary bits lost current on their run path.** Once the model took each cell on its run path and the binary
bits onto b_n at V_CN, as the converter runs, the calibrated DNL at ss_hot rose from 0.32 to 0.36 LSB and,
with the comparator offset forced to +3 sigma, to 0.53 LSB, over the 0.5 LSB limit (`signoff sim
signoff/pledac.toml model --corner ss_hot --samples 10` at commit 82c2257, schematic). In sample 10 the
binary segment gave 30.41 LSB on its run path and 30.78 LSB on the REF path that the search compares with,
bit 3 and bit 4 being 2.4% and 1.5% low. The steering pairs of bits 2 to 4 ran at twice the unary pair's
current density, so their drop left the bit cascodes too little V_DS on b_n at V_CN, which the REF bus
at 0.71 V does not show. Calibration trims every unary cell to the REF path, so the loss appeared at all
31 carries. Fix: the pairs of bits 2 to 4 at the unary pair's 31 uA/um (0.5, 1 and 2 um). The same run gives
0.17 LSB of calibrated DNL at ss_hot (commit 35b2235), and 0.28 and 0.30 LSB with the offset at +3 and -3 sigma.

**Comparator runs that lost a value by chance.** Two of twenty samples of the first comparator-offset run
gave no offset, because an ngspice note on stderr ("Starting dynamic gmin stepping") landed inside a printed
number in the merged log. Fix: the model bench prints its values to a file of their own.

**Fatal model check at ss_cold.** Every ss_cold sample of the first model bench stopped with "Pclm is not
positive" on the bias start-up device, even without mismatch, because the bench wrote its own ngspice
start-up file in the run folder and so replaced the one from signoff, which sets `ng_nomodcheck` and
`ngbehavior=hsa`. Fix: the bench leaves the start-up file to signoff. The figures taken without `hsa` moved
cell currents by about 1% and were run again.

## Dynamic model

**Turn-off read 100 ps after turn-on.** The first dynamic model took each cell's switching instant where its
sp line crossed VDD/2. The latch driver's crossing point is high by design, so that threshold put the
turn-off about 100 ps after the turn-on at tt, the skew-only model gave 41 dB and the transition term's share
of the largest spur came out at 15.8, which means nothing. Fix: the instant is where the cell's sp and sn
lines cross. The skew-only model then gives 64.8 dB at tt, and the turn-off still comes 5 to 10 ps after the
turn-on at every corner.

**Hand runs of a bench script aborted at ss_cold.** Run outside signoff, the model's core run stopped with
"Pclm is not positive" on the bias start-up device at ss_cold, and at tt it ran on two threads and gave a
model SFDR 1.1 dB off. ngspice found no start-up file, since signoff's (`ng_nomodcheck`, `ngbehavior=hsa`,
one thread) comes through `SPICE_USERINIT_DIR`. Fix: a bench script run by hand gets the same
`SPICE_USERINIT_DIR` and `OMP_NUM_THREADS=1` as signoff gives it. The benches never write a start-up file of
their own.
