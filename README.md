# PLEDAC

PLEDAC is a 10-bit, 200 MS/s current-steering transmit DAC for the baseband of a direct-conversion
transmitter, on SKY130. It sinks 4 mA of differential full-scale current from two 50 ohm loads tied to the
supply, each with 2 pF, so each output swings 0.2 V below VDD. Five MSBs drive 31 unary cells of 32 LSB and
five LSBs drive binary cells of 1 to 16 LSB. A start-up calibration trims every unary cell against the
binary segment plus a dummy LSB before the first sample.

The four combining nodes (unary and binary, each side) are held at V_CN by gain-boosted nfet_01v8_lvt
cascodes, each driven by a PMOS-input folded-cascode amplifier. The switched cells then always see the same
node voltage, so their parasitic capacitance no longer sets a code-dependent output time constant.

```
 code[9:0] ──► decoder reg ──► 31 therm + 5 bin ──► 36 latch_driver ──► switch pairs
 clk 200 MHz ─────────────────► clock_buffer ──────┘                       │
                                                                           ▼
 iref ─► bias ─► vb_src, vb_cas ──► 31 unary_source ─┬─ run ─► outstage: unary switch pairs,
                │                   binary_array ────┤         nodes u_p, u_n, b_p, b_n held at V_CN
                ├─► V_CN, amplifier biases           │         by 4 boosted lvt cascodes
                │                                    │         ─► outp, outn ─► 50 ohm ∥ 2 pF to VDD
                │                                    └─ cal ─► CAL bus ─┐
                │       binary + dummy + half step ────── ref ─► REF bus ┴► comparator ─► cmp_out
 cal_clk 12.5 MHz ─► sequencer ─► trim[123:0], cal_sel[30:0], ref_sel, cmp_clk, cal_done
```

## Results

The output stage is drawn (`layout/outstage.py`, 257.27 x 244.66 um, DRC and LVS clean) and every
whole-converter bench simulates its extraction, with the gate resistance that the extraction lacks and the
wire estimates outside it. The tables give the figures of the `signoff run signoff/pledac.toml` made by a
clean-clone `.ci/run` at commit d9376f5, on the extracted output stage with the other blocks as schematics,
unless a row names another run. Every transistor row is met at the four corners, and the step and loop rows
at both ends of the supply range at each. The model and flow rows are not built yet and stand in
`signoff/pending`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SFDR, 64.0625 MHz full-scale tone (dB) | at least 54 | 64.47 | 60.23 (worst) | 60.72 | 65.77 |
| Largest spur (bin of 1.5625 MHz) | | 46 | 46 | 46 | 46 |
| Supply power at 200 MS/s (mW) | at most 25 (tt) | 24.87 | 21.87 | 23.77 | 28.98 |
| Worst settled code error against the endpoint line (LSB) | at most 1 | 0.161 | 0.252 | 0.286 | 0.115 |
| Start-up of nodes and V_CN (us) | at most 5 | 2.083 | 2.373 | 2.392 | 1.812 |
| Calibration residual, three mismatch samples (LSB) | at most 0.5 | 0.063, 0.049, 0.063 | 0.116, 0.104, 0.070 | 0.070, 0.052, 0.048 | 0.016, 0.019, 0.036 |
| RTL testbench failures and unknown outputs after reset | 0 | 0 and 0 | | | |
| Calibration time at 12.5 MHz (us) | | 26.17 | | | |

The step and loop benches run at 1.71 and 1.89 V at every corner (figures given as 1.71 / 1.89 V):

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Combining-node deviation from 1.5 ns after a full-scale step until the code ends (mV) | at most 5 | 1.22 / 1.03 | 0.50 / 0.48 | 1.76 / 0.94 | 1.79 / 1.60 |
| Step settled to 1 LSB (ns) | at most 3 | 1.817 / 1.721 | 1.781 / 1.792 | 2.192 / 1.913 | 1.898 / 1.687 |
| Boost loop phase margin, worst of eight (deg) | at least 60 | 68.6 / 66.7 | 70.2 / 67.8 | 70.8 / 68.4 | 68.2 / 66.7 |
| Boost loop crossover, eight loops (GHz) | plan 0.7 to 1 | 0.64-0.72 / 0.68-0.76 | 0.64-0.71 / 0.70-0.77 | 0.49-0.62 / 0.60-0.67 | 0.62-0.71 / 0.66-0.74 |
| DC loop gain, eight loops (dB) | plan at least 50 | 50.6-51.8 / 52.3-53.2 | 56.5-58.0 / 59.1-59.8 | 42.3-50.4 / 51.6-53.1 | 39.8-41.1 / 41.2-42.3 |
| Loop gain at 64.0625 MHz, eight loops (dB) | | 19.8-20.6 / 20.3-21.0 | 19.6-20.5 / 20.3-21.1 | 17.4-19.3 / 19.0-19.9 | 19.8-20.3 / 20.2-20.7 |
| Folding pole, eight loops (GHz) | plan at least 4 | 4.77 / 4.87 (lowest) | 5.06 / 5.09 | 4.32 / 4.41 | 4.67 / 4.81 |
| Folding branch over the tail before the step | at least 1.2 | 1.348 / 1.352 | 1.342 / 1.345 | 1.295 / 1.314 | 1.336 / 1.334 |
| Lowest folding cascode current after the step (uA) | above 0 | 264 / 284 | 138 / 159 | 270 / 291 | 449 / 471 |
| Lowest combining node during the step (V) | | 0.448 / 0.467 | 0.440 / 0.465 | 0.521 / 0.549 | 0.431 / 0.444 |
| Cascode gate margin to the amplifier's ceiling (mV) | | 264 / 440 | 242 / 410 | 94 / 260 | 335 / 520 |
| Amplifier tail V_SD - V_DSAT (mV) | | 278 / 440 | 128 / 285 | 231 / 384 | 442 / 607 |
| Switching spread of the 31 cells (ps) | at most 4 | 0.60 / 0.50 | 0.68 / 0.55 | 0.68 / 0.57 | 0.52 / 0.46 |
| Switching slope against the thermometer index (ps) | | -0.001 | -0.001 | -0.001 | -0.001 |

The crossover, DC gain, gain at 64.0625 MHz and folding pole come from the loop bench's printout in the
same run, and the folding currents, margins and switching instants from the step bench's. The RTL rows do
not depend on the output stage. The power row is met at tt with 0.13 mW to spare: the folding branches at
1.3 times the tail cost about 2.5 mW and the latch drivers sized for the matched pin lines about 1 mW.

Against the plan's loop budgets, the DC loop gain falls to 39.8 dB at ff_hot and 42.3 dB at ss_hot and
1.71 V, and the crossover to 0.49 GHz at ss_hot and 1.71 V. The rows that those budgets serve (node
deviation, settling, phase margin, SFDR) are met, and the loop gain stands in `signoff/pending` with its
three attempts. The spur at bin 46 is the image of the second harmonic. It was at bin 5 (third harmonic)
before the pins were brought to one edge, and the SFDR at the two slow corners fell from 65.7 and 65.1 dB
(clean-clone CI run at commit 13410c5) to 60.2 and 60.7 dB, while ff_hot rose from 61.2 to 65.8 dB. The
cause of the larger second harmonic has not been traced yet. The changes behind these figures are in
`doc/failures.md` and `doc/design_review.rst`.

The spectrum and the step at tt from the same run, drawn by `doc/plots.py` (`make plots`), and the output
stage as drawn (`make layout_png`, `layout/render.py`):

![SFDR spectrum at tt](doc/spectrum.png)
![Full-scale step at tt](doc/step.png)
![Output stage layout](doc/outstage_layout.png)

### The output stage alone

`signoff/outstage.toml` checks the drawn stage: DRC in KLayout's deck and Magic's rules, LVS in netgen,
and the row `outstage_node_deviation` from the bench `outstage_step`. The bench drives the stage's
extraction from the real bias, cells, latches and comparator, which it includes as schematics of its own,
so signoff judges the row on the extraction. In the clean-clone CI run at commit d9376f5 it gives 0.31 mV at
tt, 0.22 at ss_cold, 0.74 at ss_hot and 0.98 at ff_hot (at the corners' own supplies). That extraction is
signoff's own and carries no gate resistor. The planted layout fault `gate_cap_open` (the unary gate
capacitors left open) is caught by LVS. `gate_resistor_short` (the unary gate resistors shorted on the
fourth metal) is a listed miss: it gives 0.50, 0.31, 0.76 and 1.28 mV, under the limit. The layout fault
that a bench catches is `unary_gate_cap` of the whole converter: both unary gate capacitors drawn and listed
at a quarter, rebuilt and extracted in the copy, which the loop bench's phase margin catches.

| Output stage figure | Value |
|---|---|
| Size and area | 257.27 x 244.66 um, 62942 um2 |
| Isolated p-well, unary (drawn) | 334.7 um2, perimeter 74.7 um |
| Isolated p-well, binary (drawn) | 63.0 um2, perimeter 35.6 um |
| sp and sn lines inside the stage (extracted, commit 793bd63) | 18.22 to 18.70 fF, at most 0.09 fF apart within a pair |
| Gate resistance beside each merged cascode (computed) | 12.0 ohm unary, 107.4 ohm binary |

### Crossings of the range

Every row must hold over the whole specified range. The step and loop rows run at both supply ends of
every corner in the sign-off, so the fast, hot, 1.71 V crossing that missed before is now part of it (1.79 mV
against 8.55 mV). `make crossings` (`benches/crossings.py`) runs what no locked run holds, once each on the
extracted stage. At the merge of the three changes (commit cd21619, the same circuit as d9376f5), four runs
at a time on an otherwise idle machine (1930 CPU seconds):

| Crossing | Command | Node deviation (mV) | Settling (ns) | Phase margin (deg) | Start-up (us) | Calibration residual (LSB) |
|---|---|---|---|---|---|---|
| Fast, hot, 1.71 V | `signoff sim signoff/pledac.toml BENCH --corner ff_hot --at vdd=1.71` | in the sign-off | in the sign-off | in the sign-off | 1.821 | 0.012, 0.015 |
| Fast, cold, 1.71 / 1.89 V | `... --corner ff_hot --at temp=-40` | 1.05 / 0.60 | 1.542 / 1.440 | 67.3 / 66.3 | 1.751 | 0.070, 0.059 |
| Slow, cold, 1.89 V | `... --corner ss_cold --at vdd=1.89` | in the sign-off | in the sign-off | in the sign-off | 2.379 | 0.132, 0.118 |

### Crash rounds, tolerances and run times

`make rounds` started the sfdr, step, function, calibrate and startup benches eight at a time in three
rounds, 24 runs on the extracted stage at commit 9c3ff33 (the circuit of d9376f5): no run crashed and every
run gave its figures (7275 CPU seconds in all, 2028 s of wall time). Runs of the same bench at the same corner
in different rounds gave the same figures, and the round-1 SFDR at tt gave the 64.47 dB of the CI run. The
script as run flagged that SFDR run as giving no figures, because the `model_agreement` row that the sfdr
bench now feeds has no value until the model is built. The script now judges each bench on the rows it must
measure, and the 24 logs judged by that rule all pass (`doc/failures.md`).

`make tolerance` at commit 9c3ff33, at tt, against the same benches at their normal tolerances in the CI run
at d9376f5: node deviation 1.186 against 1.216 mV (2.5%) at 1.71 V and 0.973 against 1.026 mV (5.2%) at 1.89
V, settling 1.803 against 1.817 ns (0.8%) and 1.640 against 1.721 ns (4.7%), and SFDR 64.01 against 64.47 dB
(0.46 dB, within the 0.5 dB asked), 3063 CPU seconds for both benches. `make tolerance` exits non-zero only
because the `model_agreement` row has no value yet. The node deviation at 1.89 V moves by more than the 5%
asked of the step figures, so `tolerance_step` stays in `signoff/pending`. The tight set is a tenth of the
relative tolerance (1e-5), trtol 1 and half the largest step (0.5 ns), with the normal absolute tolerances,
since the SFDR run with abstol 1e-14 and vntol 1e-8 as well stopped at 356 ns (`doc/failures.md`). The normal
SFDR set has trtol 4, the step set trtol 1.

CPU seconds (user time from `/usr/bin/time`) and peak resident memory of one run of each bench at tt, on the
extracted stage. The step and loop benches run both supply ends in one command. The runs at commit cd21619
(the circuit of d9376f5) shared the eight cores with six others, so wall times were one to two times longer.

| Bench | CPU s | Peak resident memory of its largest process (GB) | Run |
|---|---|---|---|
| sfdr | 694 | 1.5 | `signoff sim ... sfdr --corner tt` at commit cd21619 |
| sfdr, before the change of stimulus and trtol | 1559 | 1.5 | `signoff sim ... sfdr --corner tt` at commit 81b6314, load 1.3 to 4.6 |
| step, 1.71 and 1.89 V | 210 | 1.5 | `signoff sim ... step --corner tt` at commit cd21619 |
| loop, 1.71 and 1.89 V | 286 | 1.5 | `signoff sim ... loop --corner tt` at commit cd21619 |
| function | 190 | 1.5 | rounds at commit 9c3ff33, round 1 |
| calibrate, two samples | 409 | 1.5 | `signoff sim ... calibrate --corner tt --samples 2` at commit cd21619 |
| startup | 46 | 1.5 | `signoff sim ... startup --corner tt` at commit cd21619 |
| outstage_step | 80 | 2.3 | `signoff sim signoff/outstage.toml outstage_step --corner ff_hot` at commit cd21619, extracted |
| cells_dc | 2.2 | 0.14 | `signoff sim ... cells_dc --corner tt` at commit 9c3ff33, schematic |
| outstage_loop | 513 | 2.2 | at commit f9e42b4 (not rerun since; no row uses it, so CI does not run it) |
| latch_tran | 21 | not measured | schematic, before the stage was drawn (not rerun since) |

The whole clean-clone `.ci/run` at commit d9376f5 took 2784 s of wall time and 14,408 CPU seconds (14,269 user
and 139 system) on this eight-core machine, with nothing else running, and printed those figures at its end.
The converter's spec check took 1404 s and its faults check 1334 s, and the output stage's configuration (356
s in its checks) ran beside it. Both configurations ended with SIGNOFF OPEN: everything that failed is in
`signoff/pending`. Its faults check caught all three planted faults of the converter (`unary_gate_cap` through
the rebuilt drawn stage, `comparator_polarity`, `trim_nibble_cell0`); the output stage's `gate_cap_open` is
caught by LVS and `gate_resistor_short` is a listed miss. The whole CI was not measured on this machine before
these changes. The last record of it is 3510 s and 16,984 CPU seconds at commit 13410c5 on a machine of the
same kind, with the step and loop rows then run at one supply per corner.

## Set-up and use

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Magic and netgen, KLayout's Python in
`$PYTHON_EXE`, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT/$PDK` and
the `signoff` command, which is the project's sign-off. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`),
which CI prints.

On a fresh machine these two commands do all the set-up:

```
python3 -m pip install -r requirements.txt && make sfdr     # the SFDR run at tt, with its spectrum
bash .ci/run                                                # pytest, then both sign-off configurations
```

`make all` builds the co-simulated logic, the generated netlists, the output stage's GDS
(`build/gds/outstage.gds`) and its extraction with merged fingers (`build/merged/outstage.spice`, made with
`signoff extract` and `layout/merge_fingers.py`). `make BENCH CORNER=NAME` runs one bench at one corner
(benches `step`, `loop`, `function`, `startup`, `calibrate`, `rtl`, `latch_tran`; corners `tt`, `ss_cold`,
`ss_hot`, `ff_hot`). Other targets:

| Target | What it does |
|---|---|
| `make signoff` | `signoff run` of `signoff/pledac.toml` and `signoff/outstage.toml` side by side, the output stage's log printed after the converter's |
| `make layout`, `make layout_png` | the output stage's GDS and its picture `doc/outstage_layout.png` |
| `make rounds` | the crash rounds: conversion, start-up and calibration benches eight at a time, three rounds |
| `make crossings` | the benches that no locked run holds at the range's crossings (start-up and calibration at the two supply crossings, all four at fast and cold) |
| `make tolerance` | step and sfdr at tt with reltol 1e-5 and half the largest step |
| `make plots` | `doc/spectrum.png` and `doc/step.png` from the last sign-off run, at tt |
| `make tables` | the gm/ID tables in `sizing/tables` |

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit per block; `pledac_core` and `pledac` are written by `gen_core.py` |
| `layout/` | `outstage.py` (gdstk) draws the output stage, `render.py` its picture, `merge_fingers.py` merges the extraction's fingers |
| `rtl/` | `pledac_digital` (decoder, sequencer, synchroniser) and the d_cosim wrapper |
| `benches/` | ngspice decks, their post scripts and the command benches; `pledac_logic.spice`, `harness.spice` and `core_static.spice` are written by `gen_stimulus.py` |
| `pledac/` | measurement code: spectrum, linearity, step, loop gain, headroom, start-up, calibration figures and the floorplan estimates |
| `sizing/` | gm/ID sweep script and its tables |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `tests/` | pytest, the RTL testbench, planted faults and test cases |
| `doc/` | design review table, failure log, the pictures and their generator `plots.py` |
