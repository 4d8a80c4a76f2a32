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

The output stage is drawn (`layout/outstage.py`, 257.27 x 244.66 um, clean in the sign-off's DRC and LVS and
in the project's implant and npc enclosure check) and every
whole-converter bench simulates its extraction, with the gate resistance that the extraction lacks and the
wire estimates outside it. The tables give the figures of `signoff run signoff/pledac.toml --release` at
commit 1cf07e1, on the extracted output stage with the other blocks as schematics, unless a row names
another run. Every locked row is met at the four corners: the transistor rows, the step and loop rows at
both ends of the supply range at each, the model's rows over ten mismatch samples at each corner, and the
logic's bench and flow rows. The release run ended with `SIGNOFF PASS pledac: 3 passed` (lock, spec with
17 of 17 rows, faults with 4 of 4 caught) in 5080 s of wall time and 24,860 CPU s, with the SFDR sweep
running beside it. The items still in `signoff/pending` are the project's own budgets and notes, which
gate no locked row.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SFDR, 64.0625 MHz full-scale tone (dB) | at least 54 | 64.26 | 60.20 (worst) | 60.62 | 65.88 |
| Largest spur (bin of 1.5625 MHz) | | 46 | 46 | 46 | 46 |
| Model SFDR against the transistors' (dB) | at most 3 | 0.49 | 1.58 | 1.16 | 0.29 |
| Supply power at 200 MS/s (mW) | at most 25 (tt) | 24.87 | 21.87 | 23.77 | 28.98 |
| Worst settled code error against the endpoint line (LSB) | at most 1 | 0.130 | 0.221 | 0.132 | 0.065 |
| DNL after calibration, model, worst of ten samples (LSB) | at most 0.5 | 0.223 | 0.220 | 0.171 | 0.230 |
| INL after calibration, model, worst of ten samples (LSB) | at most 1 | 0.540 | 0.745 | 0.550 | 0.585 |
| DNL with every trim at mid code, model (LSB) | stretch, at most 1 | 0.432 | 0.572 | 0.405 | 0.330 |
| Start-up of nodes and V_CN (us) | at most 5 | 2.105 | 2.375 | 2.393 | 1.813 |
| Calibration residual, three mismatch samples (LSB) | at most 0.5 | 0.063, 0.049, 0.063 | 0.116, 0.104, 0.070 | 0.070, 0.052, 0.048 | 0.016, 0.019, 0.036 |
| RTL testbench failures and unknown outputs after reset | 0 | 0 and 0 | | | |
| Calibration time at 12.5 MHz (us) | | 26.17 | | | |
| Logic after the flow: worst setup and hold slack with 5% derate (ns), route and antenna violations | at least 0, at least 0, 0 | 0.185, 0.049, 0 | | | |

The step and loop benches run at 1.71 and 1.89 V at every corner (figures given as 1.71 / 1.89 V):

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Combining-node deviation from 1.5 ns after a full-scale step until the code ends (mV) | at most 5 | 1.27 / 1.01 | 0.49 / 0.45 | 1.78 / 0.96 | 1.78 / 1.60 |
| Step settled to 1 LSB (ns) | at most 3 | 1.763 / 1.632 | 1.794 / 1.708 | 2.387 / 1.883 | 1.862 / 1.654 |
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
| Switching spread of the 31 cells (ps) | at most 4 | 0.60 / 0.50 | 0.68 / 0.55 | 0.66 / 0.57 | 0.53 / 0.46 |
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
dynamic model traces most of that spur to the latch drivers, which turn a cell off 5 to 10 ps later than
they turn it on (see below). Against the clean-clone CI run at commit d9376f5, the binary steering pairs
widened for the model's DNL (below) moved the SFDR by -0.2 to +0.1 dB and the settling at ss_hot and
1.71 V from 2.192 to 2.387 ns. The changes behind these figures are in `doc/failures.md` and
`doc/design_review.rst`.

The spectrum, the step and the boost loops at tt from the same run, drawn by `doc/plots.py` (`make
plots`), and the output stage as drawn (`make layout_png`, `layout/render.py`):

![SFDR spectrum at tt](doc/spectrum.png)
![Full-scale step at tt](doc/step.png)
![Boost loops at tt](doc/bode.png)
![Output stage layout](doc/outstage_layout.png)

### Static linearity from the model

The static model (`pledac/model.py`, bench `model`, `benches/model.py`) takes one corner and one mismatch
sample per run. One ngspice session measures, by operating point at the corner's own V_CN, each unary
cell's fixed part and its four trim branches on the CAL bus, each cell again on its run path through a copy
of its 4 um switch, the binary bits at their switches onto b_n at V_CN, and the REF bus with the dummy LSB and
the half step. The same session finds the comparator's offset on the real bus loads by bisection of a test
current into CAL (one strobe per run from the precharged state) and its noise by `.noise` at the latch
inputs. The model then trims all 31 cells with the sequencer's four-step rounding search, one seeded noise
draw per decision, and forms DNL and INL against the endpoint line before calibration (every trim at 8)
and after. It repeats the search with the offset forced to +3 and -3 sigma, where sigma is 0.044 LSB
(1.17 mV) from twenty samples at tt. With nominal currents and trims at mid code it also gives a static
SFDR through the same spectrum code as the transistor figure.

Figures of the `signoff run signoff/pledac.toml --release` at commit 1cf07e1, the model bench on the
schematics of the cells, bias and comparator, ten mismatch samples (seeds 1 to 10) at each corner. Each
figure is the worst sample's, and the offsets give the range over the samples.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DNL after calibration (LSB) | at most 0.5 | 0.223 | 0.220 | 0.171 | 0.230 |
| INL after calibration (LSB) | at most 1 | 0.540 | 0.745 | 0.550 | 0.585 |
| DNL with every trim at 8 (LSB) | stretch, at most 1 | 0.432 | 0.572 | 0.405 | 0.330 |
| INL with every trim at 8 (LSB) | | 0.521 | 0.632 | 0.468 | 0.492 |
| DNL after calibration, offset at +3 sigma (LSB) | plan, 20% margin | 0.277 | 0.266 | 0.284 | 0.282 |
| DNL after calibration, offset at -3 sigma (LSB) | plan, 20% margin | 0.308 | 0.307 | 0.298 | 0.311 |
| Comparator offset over the samples (mV) | plan, sigma at most 1.8 | -1.55 to 1.86 | -1.07 to 1.48 | -1.33 to 1.36 | -1.94 to 2.04 |
| Comparator noise per decision, estimate (mV rms) | | 0.52 | 0.48 | 0.54 | 0.56 |
| Comparator noise per decision, estimate (LSB rms) | plan, at most 0.03 | 0.020 | 0.016 | 0.017 | 0.024 |
| Largest run-path shift of a cell against CAL (LSB) | | 0.123 | 0.083 | 0.083 | 0.184 |
| Static SFDR, nominal currents, trims at 8 (dB) | | 68.23 | 68.15 | 68.26 | 68.30 |

The worst margin with the offset at 3 sigma is 38% (0.311 LSB at ff_hot), over the 20% below which the
plan would search each cell twice with CAL and REF swapped, so that swap is not built. One sample costs
37 to 50 CPU s at a load of 6 to 10 on eight cores.

The noise figure is an estimate. ngspice has no periodic noise analysis, so `.noise` is taken with
cmp_clk low (precharge), cell 0 on CAL and REF on, from 1 kHz to 20 GHz, and the latch's own noise while it
regenerates is not in it. The model leaves out the output conductance of the core: one operating point of
`pledac_core` costs about 10 CPU s, and moving outp from 1.7 to 1.6 V at full scale changed its current by
3 nA (about 32 Mohm, 0.001 LSB), so its effect on INL is negligible.

The model found one fault of the circuit. With the cells on their run paths and the binary bits at V_CN,
the binary segment at ss_hot gave 30.41 LSB against 30.78 LSB on the REF path, so every calibrated cell
ended about 0.3 LSB high at its carry, and the calibrated DNL with the offset at +3 sigma was 0.53 LSB. The
binary steering pairs of bits 2 to 4 now run at the unary pair's current density (`doc/failures.md`).

The planted fault `trim_branch_half` draws the bit-2 trim branch of the unary cell with two quarter devices
instead of four. Every cell then ends at code 7, and the calibrated DNL at tt reached 0.58, 0.41 and 0.71
LSB in three samples against 0.20, 0.20 and 0.16 without it. Halving bit 3 instead is hidden by the
search (0.19 to 0.25 LSB), and halving bit 1 is not caught (0.33 to 0.44 LSB), as the model showed at
nominal currents over ten draws each.

### Model against transistors

The sfdr bench also runs the dynamic part of the model (`pledac/dynamic.py`) at the same corner, from a
short run of the core beside the tone as a second ngspice process: 21 codes held two periods each, full
scale up and down, then steps about mid scale that alternate in direction and shrink from 864 LSB (the
tone's largest step) to one cell. From that run the model takes the settled level against code (the
static bow, including the output conductance), each cell's turn-on and turn-off instant where its sp and
sn lines cross, and the transition error of each step size and direction. It then builds the tone's output
from those parts, on 1000 points per period, and forms its SFDR with the transistor figure's spectrum code.

Figures of the same release run (commit 1cf07e1), extracted output stage, no mismatch, trims at mid code:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Transistor SFDR (dB) | at least 54 | 64.26 | 60.20 | 60.62 | 65.88 |
| Model SFDR (dB) | | 64.75 | 61.78 | 61.78 | 65.58 |
| Difference (dB) | at most 3 | 0.49 | 1.58 | 1.16 | 0.29 |
| Largest spur, transistors and model (bin) | | 46 and 46 | 46 and 46 | 46 and 46 | 46 and 5 |
| Transition term's share of the model's largest spur | | 0.08 | 0.06 | 0.08 | 1.00 |
| CPU s of the core run beside the tone (the tone's own) | | 349 (1292) | 368 (1302) | 356 (1237) | 361 (1272) |

The CPU seconds were taken with about eleven runs sharing the eight cores. The model's parts alone, at
commit c706808 at tt: the static bow gives 68.4 dB and the static bow with the skew 64.8 dB.

About nine tenths of the bin-46 spur at tt and the slow corners is the skew term: the latch drivers turn a
cell off 5 to 10 ps later than they turn it on (450.5 against 457.6 ps at tt, 561 against 571 ps at
ss_cold and ss_hot, 382 against 387 ps at ff_hot, core runs at commit c706808), while the spread within
each direction is under 1 ps. That difference acts like a glitch of the same sign on every transition and
so makes the second harmonic. It explains the spur that appeared when the pins were brought to one edge,
and the latch driver's crossing point is where to look next. The transition term (node error and glitch
charge) carries under a tenth of that spur. At ff_hot the transistor's two largest spurs, bin 46 and
bin 5, lie within 0.3 dB, and the model puts bin 5 first. The model's bin 46 sits 1.3 to 1.6 dB under the
transistor's at every corner. Note that resampling the transistor record at 1000 points per period instead
of the figure's 32 moves its SFDR by up to 0.9 dB (60.23 to 61.16 dB at ss_cold), because the simulator's
steps reach 1 ns. The transistor figure keeps its 32 points.

### Logic

The RTL testbench (`tests/rtl/pledac_digital_tb.sv`, bench `rtl`) runs with `cal_bypass` low and high.
It checks every one of the 1024 codes with the two-cycle latency and the thermometer filling from bit 0,
a step from code 0 to full scale that must not appear one clk edge early, the 80-cycle wait with the
first strobe at cycle 81, the trial pattern of the search at every strobe, every trimmed cell within half
a trim step, the strap turned over 1 ns after reset release with nothing allowed to change, and the
synchroniser raising its output exactly two clk edges after `cal_done`. Any unknown output after reset
counts as a failure.

`pledac_digital` goes through the stock OpenROAD flow on sky130hd from `flow/config.mk` and
`flow/pledac_digital.sdc` (bench `flow`, `make flow`), repaired at the slow (1.60 V, 100 C) and fast
(1.95 V, -40 C) Liberty corners and timed at both with a 5% derate. The decoder outputs are constrained
against the latch clock through `clock_buffer` (172 ps at ff_hot and 234 ps at ss_cold from the
`latch_tran` bench): settled 0.5 ns before the falling edge reaches the latches, held until 0.2 ns after
the rising edge has passed the buffer.

Figures of the release run at commit 1cf07e1 (`flow` bench, 204 CPU s at a load of 7 to 8 in an earlier run
of the same files):

| Figure | Limit | Slow corner | Fast corner |
|---|---|---|---|
| Worst setup slack with derate (ns) | at least 0 | 0.185 | 1.446 |
| Worst hold slack with derate (ns) | at least 0 | 0.222 | 0.049 |
| Detailed-route and antenna violations | 0 | 0 and 0 | |
| Power, OpenSTA default activity (mW), an estimate | | 0.86 | 1.25 |
| Cells (count, um2 without fill, decap and tap) | | 1,037, 11,775 | |

The worst setup path is a `therm` output against the falling edge at the slow corner, and the worst hold
path a `therm` output at the fast corner, 0.53 ns after the rising edge against 0.48 ns required. At the
slow corner the decoder outputs settle up to about 2 ns after the rising edge, later than the 0.6 to 1.0 ns
that the conversion benches give them, which is harmless, since the latches hold until the falling edge.

### SFDR against tone frequency

`make sweep` runs the sfdr bench's deck at tt for seven coherent tones from 4.7 to 95.3 MHz, with
`boost_en` high and low, on transistors with the extracted output stage, and writes `doc/sfdr_sweep.csv`
and `doc/sfdr_sweep.png`. A tone's fundamental must lie within 2 dB of the held full-scale peak at its own
frequency (0.2 V times sin x / x), since the hold takes 3.5 dB off a tone near Nyquist.

`make sweep SWEEP_JOBS=3` at commit 1cf07e1 (14,797 CPU s, beside the release run):

| Tone (MHz) | SFDR, boost on (dB) | spur bin | SFDR, boost off (dB) | spur bin |
|---|---|---|---|---|
| 4.7 | 70.70 | 31 | 71.49 | 31 |
| 20.3 | 71.87 | 49 | 68.91 | 39 |
| 35.9 | 68.93 | 46 | 56.64 | 59 |
| 51.6 | 66.16 | 62 | 54.07 | 29 |
| 64.1 | 64.26 | 46 | 53.42 | 5 |
| 79.7 | 62.45 | 26 | 53.95 | 25 |
| 95.3 | 60.65 | 6 | 55.65 | 55 |

With the boost on, the SFDR falls from about 71 dB at low tones to 60.7 dB at 95 MHz. With the plain
cascodes it falls to 53 to 56 dB from 50 MHz up, under the 54 dB row at 64 MHz, so the boost buys about 11
dB there.

![SFDR against tone frequency](doc/sfdr_sweep.png)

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

The sign-off's DRC here does not check the enclosure of diffusion and tap by their implant (psd.5a,
psd.5b, nsd.5a, nsd.5b) or of a licon on poly by npc (licon.15), rules of the SkyWater SKY130 PDK
documentation, section Periphery rules. `layout/rules.py` checks them on the GDS
(`python3 layout/rules.py build/gds/outstage.gds`), and pytest runs it on the built stage in CI
(`tests/test_layout_rules.py`), beside small drawn cases that a short implant or npc must fail. Run on the
GDS of the commit that added it, it finds no shortfall. The layout draws each implant from its tap as
placed on the 5 nm grid, and each strap's contacts and npc from its poly as placed.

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

The latest whole clean-clone `.ci/run`, at commit af465aa, took 4592 s of wall time and 28,024 CPU seconds
(27,722 user and 302 system) on eight cores with nothing else running, and printed those figures at its end.
The converter's spec check took 2937 s and its faults check 1557 s (SIGNOFF PASS, all four planted faults
caught: `unary_gate_cap` through the rebuilt drawn stage, `comparator_polarity`, `trim_nibble_cell0` and
`trim_branch_half`). The output stage's configuration ran beside them on one core (its spec check 1114 s,
faults 674 s) and ended with SIGNOFF OPEN: its `gate_cap_open` is caught by LVS and `gate_resistor_short` is
the listed miss in `signoff/pending`, its extracted step at 0.50, 0.31, 0.76 and 1.28 mV with the fault against
0.31, 0.22, 0.74 and 0.98 mV without, as before. The machine's used memory, read every 10 s, peaked at 20.6 GB
with 13 ngspice runs. The run is over the hour that CI
is meant to keep to. On the same machine the step bench at tt, run alone, took 348 CPU seconds for both
supply ends. Earlier clean-clone runs, on machines of the same kind: 4678 s and 25,694 CPU seconds at commit
9f444b1 (with both configurations on every core, when two output-stage runs were killed for memory), 3585 s
and 20,312 CPU seconds at commit e0fe281, 2784 s and 14,408 CPU seconds at commit d9376f5 (before the model
bench and the dynamic model's core run), and 3510 s and 16,984 CPU seconds at commit 13410c5.

## Known issues

Breaches of the kit's rules or of the project's limits that `signoff run` here does not show stand here,
under the name that the check which found them gives. None is open: `layout/rules.py` finds no shortfall of
psd.5a or licon.15 (`outstage:drc:outstage/psd.5a`, `outstage:drc:outstage/licon.15`) in the output stage.

Not examined: the kit's older KLayout deck `sky130A.lydrc`, run on the output stage with its front-end
rules switched on (it ships with them off), reports m3.3ab (6 places), m4.5ab (2), licon.7 (18) and
licon.12 (23). The deck that the sign-off runs and Magic's rules report none of them, and they have not
been judged real or false.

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
| `make signoff` | `signoff run` of `signoff/pledac.toml` and, beside it on one core, of `signoff/outstage.toml`, the output stage's log printed after the converter's |
| `make layout`, `make layout_png` | the output stage's GDS and its picture `doc/outstage_layout.png` |
| `make rounds` | the crash rounds: conversion, start-up and calibration benches eight at a time, three rounds |
| `make crossings` | the benches that no locked run holds at the range's crossings (start-up and calibration at the two supply crossings, all four at fast and cold) |
| `make tolerance` | step and sfdr at tt with reltol 1e-5 and half the largest step |
| `make flow` | `pledac_digital` through the OpenROAD flow on sky130hd (`flow/`), with slack, violations, power and area |
| `make sweep` | SFDR against tone frequency at tt, boost on and off, into `doc/sfdr_sweep.csv` and `doc/sfdr_sweep.png` |
| `make power` | supply power by block during the SFDR tone (`benches/power.py`) |
| `make plots` | `doc/spectrum.png`, `doc/step.png`, `doc/bode.png` and `doc/linearity.png` from the last sign-off run, at tt |
| `make tables` | the gm/ID tables in `sizing/tables` |

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit per block; `pledac_core` and `pledac` are written by `gen_core.py` |
| `layout/` | `outstage.py` (gdstk) draws the output stage, `render.py` its picture, `merge_fingers.py` merges the extraction's fingers, `rules.py` checks its implant and npc enclosures |
| `rtl/` | `pledac_digital` (decoder, sequencer, synchroniser) and the d_cosim wrapper |
| `benches/` | ngspice decks, their post scripts and the command benches; `pledac_logic.spice`, `harness.spice` and `core_static.spice` are written by `gen_stimulus.py` |
| `pledac/` | measurement code: spectrum, linearity, step, loop gain, headroom, start-up, calibration figures and the floorplan estimates |
| `sizing/` | gm/ID sweep script and its tables |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `tests/` | pytest, the RTL testbench, planted faults and test cases |
| `doc/` | datasheet, design review table, failure log, the pictures and their generator `plots.py` |
| `flow/` | the OpenROAD flow's configuration, constraints and report script for the logic |
