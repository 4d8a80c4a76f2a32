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

The output stage is drawn (`layout/outstage.py`, 248 x 191 um, DRC and LVS clean) and every
whole-converter bench simulates its extraction, with the wire estimates outside it kept. The table gives
the figures of the `signoff run signoff/pledac.toml` made by a clean-clone `.ci/run` at commit ff302d1,
on the extracted output stage, unless the row names another run. SFDR, node deviation, settling and phase
margin miss on the extraction and stand in `signoff/pending` with their attempts.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SFDR, 64.0625 MHz full-scale tone (dB) | at least 54 | 48.67 (missed) | 48.78 (missed) | 48.75 (missed) | 46.57 (missed, worst) |
| Largest spur (bin of 1.5625 MHz) | | 46 | 46 | 46 | 46 |
| Supply power at 200 MS/s (mW) | at most 25 (tt) | 20.05 | 18.90 | 19.29 | 21.64 |
| Combining-node deviation 1.5 ns after a full-scale step (mV) | at most 5 | 41.2 (missed) | 2.37 | 51.5 (missed) | 119.2 (missed) |
| Step settled to 1 LSB (ns) | at most 3 | 2.504 | 2.218 | 2.606 | 3.006 (missed) |
| Boost loop phase margin, worst of eight (deg) | at least 60 | 60.41 | 65.39 | 61.59 | 56.21 (missed) |
| Boost loop crossover, eight loops (GHz) | plan 0.7 to 1 | 0.77 to 0.86 | 0.77 to 0.85 | 0.65 to 0.74 | 0.74 to 0.82 |
| DC loop gain, eight loops (dB) | plan at least 50 | 56.3 to 57.0 | 58.5 to 59.4 | 51.3 to 55.2 | 52.3 to 53.0 |
| Loop gain at 64.0625 MHz, eight loops (dB) | | 21.3 to 22.1 | 20.9 to 21.7 | 19.6 to 20.7 | 21.5 to 22.3 |
| Folding pole, eight loops (GHz) | plan at least 4 | 2.87 to 3.65 | 3.48 to 4.57 | 2.69 to 3.38 | 2.26 to 2.91 |
| Lowest combining node during the step (V) | | 0.464 | 0.446 | 0.525 | 0.464 |
| Cascode gate margin to the amplifier's ceiling (mV) | | 282 | 202 | 42 | 394 |
| Amplifier tail V_SD - V_DSAT (mV) | | 346 | 129 | 227 | 574 |
| Switching spread of the 31 cells (ps) | at most 4 | 0.94 | 1.27 | 1.12 | 0.80 |
| Worst settled code error against the endpoint line (LSB) | at most 1 | 0.160 | 0.252 | 0.283 | 0.089 |
| Start-up of nodes and V_CN (us) | at most 5 | 2.114 | 2.370 | 2.383 | 1.799 |
| Calibration residual, three mismatch samples (LSB) | at most 0.5 | 0.063, 0.049, 0.063 | 0.116, 0.104, 0.070 | 0.070, 0.052, 0.048 | 0.016, 0.019, 0.036 |
| RTL testbench failures and unknown outputs after reset | 0 | 0 and 0 | | | |
| Calibration time at 12.5 MHz (us) | | 26.17 | | | |

The crossover, DC gain, gain at 64.0625 MHz and folding pole come from the loop bench's printout in the
same run. The RTL rows do not depend on the output stage. The ring that sets the node deviation, the
settling and the SFDR is described in `doc/failures.md`: on the schematic the same step gives 3.4, 1.1, 5.8
and 87.3 mV at tt, ss_cold, ss_hot and ff_hot (`signoff sim ... step --schematic`), so the drawn stage's
parasitics and the large-signal recovery of the regulated folding cascode both take part.


The spectrum and the step at tt from the same run, drawn by `doc/plots.py`
(`make plots`), and the output stage as drawn (`make layout_png`, `layout/render.py`):

![SFDR spectrum at tt](doc/spectrum.png)
![Full-scale step at tt](doc/step.png)
![Output stage layout](doc/outstage_layout.png)

### The output stage alone

`signoff/outstage.toml` checks the drawn stage: DRC in KLayout's deck and Magic's rules, LVS in netgen,
and the row `outstage_node_deviation` from the bench `outstage_step`, which drives the stage from the real
bias, cells, latches and comparator. Those blocks have no layout, so signoff judges the row on the schematic
only: 6.50 mV at tt, 2.65 at ss_cold, 4.55 at ss_hot and 100.0 at ff_hot in the CI run (missed at tt and
ff_hot). On the extraction at tt the same bench gave 8.1 mV before the p-well junctions were sized from the
drawn wells. The planted layout fault
`gate_resistor_short` (the unary gate resistors shorted on met4) gives 19.2 mV there, and `gate_cap_open`
(the unary gate capacitors left open) is caught by LVS.

| Output stage figure | Value |
|---|---|
| Size and area | 248.36 x 191.28 um, 47507 um2 |
| Isolated p-well, unary (drawn) | 334.7 um2, perimeter 74.7 um |
| Isolated p-well, binary (drawn) | 63.0 um2, perimeter 35.6 um |
| Wiring on u_p and u_n (extracted) | 248 fF each, 81 fF of it to the output line |
| Wiring on each unary amplifier's folding node (extracted) | 77 fF, 46 fF of it inside the input pair |
| Current density, node and output buses | at most 0.94 mA per um of width |

### Crossings of the range

Every row must hold over the whole specified range, including the crossings that no locked corner holds.
`make crossings` (`benches/crossings.py`) ran step, loop, startup and calibrate once at each, on the
extracted stage, at commit ff302d1, four runs at a time beside a CI run (load about 12):

| Crossing | Command | Node deviation (mV) | Settling (ns) | Phase margin (deg) | Start-up (us) | Calibration residual (LSB) |
|---|---|---|---|---|---|---|
| Fast, hot, 1.71 V | `signoff sim signoff/pledac.toml BENCH --corner ff_hot --at vdd=1.71` | 111.5 (missed) | 3.038 (missed) | 56.9 (missed) | 1.794 | 0.012, 0.015 |
| Fast, cold, 1.89 V | `... --corner ff_hot --at temp=-40` | 47.5 (missed) | 2.489 | 58.3 (missed) | 1.772 | 0.059, 0.205 |
| Slow, cold, 1.89 V | `... --corner ss_cold --at vdd=1.89` | 5.13 (missed) | 2.035 | 63.7 | 2.369 | 0.119, 0.132 |

The misses are those of `node_deviation`, `settling` and `boost_phase_margin` at the corners, and stand in
`signoff/pending` under those rows.

### Crash rounds, tolerances and run times

`make rounds` started the sfdr, step, function, calibrate and startup benches eight at a time in three
rounds, 24 runs on the extracted stage at commit ac662c5: no run crashed and every run gave its figures
(4712 CPU seconds in all). The same bench at the same corner gave the same figures in each round.

`make tolerance` was last run on the schematic, before the output stage was drawn: the SFDR at tt was
68.58 dB at reltol 1e-4 and a 1 ns largest step, and 68.52 dB at reltol 1e-5 and 0.5 ns; the step figures
moved by 1.2% at most. It has not been rerun on the extraction.

CPU seconds (user time from `/usr/bin/time`) and peak resident memory of one run of each bench at tt, on
the extracted stage. The runs shared the eight cores with seven to eleven others, so wall times were one
to two times longer.

| Bench | CPU s | Peak resident memory of its largest process (GB) | Run |
|---|---|---|---|
| sfdr | 1166 | 1.5 | rounds, round 1 |
| step | 105 | 1.5 | rounds, round 1 |
| function | 131 | 1.5 | rounds, round 1 |
| calibrate, two samples | 302 | 1.5 | rounds, round 1 |
| startup | 45 | 1.5 | rounds, round 1 |
| loop | 168 | 1.5 | `signoff sim ... loop --corner tt` at commit bc05cf1 |
| latch_tran | 21 | not measured | schematic, before the stage was drawn |
| outstage_step | 137 | not measured | `signoff sim signoff/outstage.toml outstage_step --corner tt`, extracted |
| outstage_loop | 298 | not measured | `signoff sim signoff/outstage.toml outstage_loop --corner tt`, extracted |

The whole clean-clone `.ci/run` at commit ff302d1 took 3469 s of wall time and 14764 CPU seconds on this
eight-core machine, with the crossings (four runs at a time) sharing it for its first half hour. It ended
with SIGNOFF OPEN for both configurations: everything that failed is in `signoff/pending`.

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
