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

The output stage is drawn (`layout/outstage.py`, 248.36 x 215.10 um, DRC and LVS clean) and every
whole-converter bench simulates its extraction, with the wire estimates outside it kept. The table gives
the figures of the `signoff run signoff/pledac.toml` made by a clean-clone `.ci/run` at commit 13410c5,
on the extracted output stage, unless the row names another run. Every transistor row of the table is met at
the four corners; the model and flow rows are not built yet and stand in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SFDR, 64.0625 MHz full-scale tone (dB) | at least 54 | 63.53 | 65.67 | 65.14 | 61.24 (worst) |
| Largest spur (bin of 1.5625 MHz) | | 5 | 5 | 5 | 5 |
| Supply power at 200 MS/s (mW) | at most 25 (tt) | 21.35 | 20.14 | 20.61 | 23.01 |
| Combining-node deviation 1.5 ns after a full-scale step (mV) | at most 5 | 1.42 | 1.14 | 1.49 | 3.03 |
| Step settled to 1 LSB (ns) | at most 3 | 1.793 | 1.883 | 2.327 | 2.340 |
| Boost loop phase margin, worst of eight (deg) | at least 60 | 65.01 | 69.41 | 68.23 | 60.98 |
| Boost loop crossover, eight loops (GHz) | plan 0.7 to 1 | 0.69 to 0.77 | 0.68 to 0.75 | 0.58 to 0.66 | 0.68 to 0.76 |
| DC loop gain, eight loops (dB) | plan at least 50 | 53.1 to 53.8 | 55.1 to 56.1 | 48.2 to 51.9 | 49.3 to 50.0 |
| Loop gain at 64.0625 MHz, eight loops (dB) | | 20.6 to 21.2 | 20.2 to 20.8 | 18.8 to 19.7 | 20.9 to 21.5 |
| Folding pole, eight loops (GHz) | plan at least 4 | 3.80 to 5.35 | 4.97 to 7.76 | 3.58 to 5.10 | 2.95 to 4.16 |
| Lowest combining node during the step (V) | | 0.444 | 0.419 | 0.502 | 0.454 |
| Cascode gate margin to the amplifier's ceiling (mV) | | 356 | 242 | 109 | 504 |
| Amplifier tail V_SD - V_DSAT (mV) | | 360 | 139 | 241 | 592 |
| Switching spread of the 31 cells (ps) | at most 4 | 0.96 | 1.33 | 1.13 | 0.83 |
| Worst settled code error against the endpoint line (LSB) | at most 1 | 0.160 | 0.252 | 0.286 | 0.091 |
| Start-up of nodes and V_CN (us) | at most 5 | 2.147 | 2.465 | 2.378 | 1.812 |
| Calibration residual, three mismatch samples (LSB) | at most 0.5 | 0.063, 0.049, 0.063 | 0.116, 0.104, 0.070 | 0.070, 0.052, 0.048 | 0.016, 0.019, 0.036 |
| RTL testbench failures and unknown outputs after reset | 0 | 0 and 0 | | | |
| Calibration time at 12.5 MHz (us) | | 26.17 | | | |

The crossover, DC gain, gain at 64.0625 MHz and folding pole come from the loop bench's printout in the
same run. The RTL rows do not depend on the output stage. The spur at bin 5 is the image of the third
harmonic. Against the plan's loop budgets, the crossover at ss_hot (0.58 to 0.66 GHz) and slightly at
ss_cold and ff_hot, the DC loop gain at ss_hot and ff_hot (down to 48.2 dB) and the folding pole of some loops
at tt, ss_hot and ff_hot (down to 2.95 GHz) fall short on the extraction; the rows that those budgets serve
(node deviation, settling, phase margin, SFDR) are met. Two design changes took the extracted stage there,
both in `doc/failures.md`: the amplifiers' output branch at 0.45 mA, so the right folding cascode no longer
cuts off after a full-scale step (node deviation at ff_hot from 119.2 to 3.0 mV, phase margin from 56.2 to
61.0 degrees), and each cell's source line run across the n half, so the sp and sn lines have the same
neighbours (SFDR from 45.9 to 47.9 dB at commit f9e42b4 up to 61.2 to 65.7 dB).

The spectrum and the step at tt from the same run, drawn by `doc/plots.py`
(`make plots`), and the output stage as drawn (`make layout_png`, `layout/render.py`):

![SFDR spectrum at tt](doc/spectrum.png)
![Full-scale step at tt](doc/step.png)
![Output stage layout](doc/outstage_layout.png)

### The output stage alone

`signoff/outstage.toml` checks the drawn stage: DRC in KLayout's deck and Magic's rules, LVS in netgen,
and the row `outstage_node_deviation` from the bench `outstage_step`, which drives the stage from the real
bias, cells, latches and comparator. `signoff sim signoff/outstage.toml outstage_step --corner NAME` at commit
ee03501 simulates the stage's extraction with those blocks as schematics and gives 0.42 mV at tt, 0.31 at
ss_cold, 1.32 at ss_hot and 1.72 at ff_hot. Those blocks have no layout, so signoff does not take the row as
measured on an extraction, and it stays in `signoff/pending` with these figures. The planted layout fault
`gate_cap_open` (the unary gate capacitors left open) is caught by LVS. `gate_resistor_short` (the unary gate
resistors shorted on met4) is a listed miss: it raises the deviation to 1.47, 0.49, 2.45 and 3.27 mV, under
the limit. The layout fault that a bench catches is `unary_gate_cap` of the whole converter: both unary gate
capacitors drawn and listed at a quarter, rebuilt and extracted in the copy, which takes the loop's phase
margin at tt from 65.9 to 44.0 degrees (`signoff sim ... loop --corner tt` on the patched copy).

| Output stage figure | Value |
|---|---|
| Size and area | 248.36 x 215.10 um, 53423 um2 |
| Isolated p-well, unary (drawn) | 334.7 um2, perimeter 74.7 um |
| Isolated p-well, binary (drawn) | 63.0 um2, perimeter 35.6 um |
| Wiring on u_p and u_n (extracted) | 248 fF each, 81 fF of it to the output line |
| Wiring on each unary amplifier's folding nodes (extracted) | 77 and 78 fF |
| Wiring on each source line cs0 to cs30 (extracted) | 21.6 to 23.1 fF, 4.05 fF of it to each of sp and sn |
| Current density, node, output and amplifier supply lines | at most 0.94 mA per um of width |

### Crossings of the range

Every row must hold over the whole specified range, including the crossings that no locked corner holds.
`make crossings` (`benches/crossings.py`) ran step, loop, startup and calibrate once at each, on the
extracted stage, at commit ee03501, four runs at a time beside the tolerance runs, four output-stage runs
and, for its last quarter hour, the start of a crash round:

| Crossing | Command | Node deviation (mV) | Settling (ns) | Phase margin (deg) | Start-up (us) | Calibration residual (LSB) |
|---|---|---|---|---|---|---|
| Fast, hot, 1.71 V | `signoff sim signoff/pledac.toml BENCH --corner ff_hot --at vdd=1.71` | 8.55 (missed) | 2.095 | 62.5 | 1.787 | 0.012, 0.015 |
| Fast, cold, 1.89 V | `... --corner ff_hot --at temp=-40` | 0.68 | 1.824 | 62.8 | 1.771 | 0.059, 0.205 |
| Slow, cold, 1.89 V | `... --corner ss_cold --at vdd=1.89` | 0.31 | 1.745 | 68.0 | 2.508 | 0.119, 0.132 |

The miss at the fast, hot, 1.71 V crossing stands in `signoff/pending` (`corner_crossings`): the unary node
overshoots by about 15 mV 1.2 ns after the edge and is still decaying at 1.5 ns.

### Crash rounds, tolerances and run times

`make rounds` started the sfdr, step, function, calibrate and startup benches eight at a time in three
rounds, 24 runs on the extracted stage at commit ac662c5: no run crashed and every run gave its figures
(4712 CPU seconds in all). The same bench at the same corner gave the same figures in each round. The rounds
have not been rerun since the output branch and the source lines changed (commits f9e42b4 and ee03501),
which changed the drawn stage but not the benches; a start at ee03501 was stopped to free the cores for
the clean-clone CI run.

`make tolerance` at commit ee03501, on the extracted stage at tt, against the same benches at their normal
tolerances: SFDR 63.69 dB against 63.53 dB, settling 1.742 against 1.793 ns (2.8%) and node deviation
1.316 against 1.419 mV (7.3%, more than the 5% asked of the step figures; listed in `signoff/pending` as
`tolerance_step`). The tight set is a tenth of the relative tolerance (1e-5) and half the largest step
(0.5 ns), with the normal absolute tolerances, since the SFDR run with abstol 1e-14 and vntol 1e-8 as well
stopped at 356 ns (`doc/failures.md`).

CPU seconds (user time from `/usr/bin/time`) and peak resident memory of one run of each bench at tt, on
the extracted stage. The runs shared the eight cores with three to eleven others, so wall times were one
to two times longer.

| Bench | CPU s | Peak resident memory of its largest process (GB) | Run |
|---|---|---|---|
| sfdr | 1784 | 1.5 | `signoff sim ... sfdr --corner tt` at commit ee03501 |
| step | 150 | 1.5 | `signoff sim ... step --corner tt` at commit ee03501 |
| function | 131 | 1.5 | rounds at commit ac662c5, round 1 |
| calibrate, two samples | 302 | 1.5 | rounds at commit ac662c5, round 1 |
| startup | 45 | 1.5 | rounds at commit ac662c5, round 1 |
| loop | 181 | 1.5 | `signoff sim ... loop --corner tt` at commit f9e42b4 |
| latch_tran | 21 | not measured | schematic, before the stage was drawn |
| outstage_step | 107 | 2.2 | `signoff sim signoff/outstage.toml outstage_step --corner tt` at commit f9e42b4, extracted |
| outstage_loop | 513 | 2.2 | `signoff sim signoff/outstage.toml outstage_loop --corner tt` at commit f9e42b4, extracted |

The whole clean-clone `.ci/run` at commit 13410c5 took 3510 s of wall time and 16984 CPU seconds on this
eight-core machine, with nothing else running. It ended with SIGNOFF OPEN for both configurations:
everything that failed is in `signoff/pending`. Its faults check caught all three planted faults of the
converter (`unary_gate_cap` through the rebuilt drawn stage, `comparator_polarity`, `trim_nibble_cell0`);
the output stage's `gate_cap_open` is caught by LVS and `gate_resistor_short` is a listed miss.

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
| `make signoff` | `signoff run` of `signoff/pledac.toml` and `signoff/outstage.toml` |
| `make layout`, `make layout_png` | the output stage's GDS and its picture `doc/outstage_layout.png` |
| `make rounds` | the crash rounds: conversion, start-up and calibration benches eight at a time, three rounds |
| `make crossings` | step, loop, startup and calibrate at the range's crossings that no corner holds |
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
