# PLEDAC datasheet

PLEDAC is a 10-bit, 200 MS/s current-steering DAC for the baseband of a direct-conversion transmitter,
on SKY130 at 1.8 V. It sinks 4 mA of differential full-scale current from two 50 ohm loads tied to the
supply, so each output swings 0.2 V below VDD. Five MSBs steer 31 unary cells of 32 LSB through a
thermometer decoder, and five LSBs steer binary cells of 1 to 16 LSB. The four combining nodes (unary
and binary, each side) are held at a fixed voltage by gain-boosted nfet_01v8_lvt cascodes, so the
switched cells' capacitance does not make the output time constant depend on the code. At power-up a
calibration trims each unary cell against the binary segment plus a dummy LSB.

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

The IP is the analog block `pledac` (netlist/pledac.spice, with the output stage drawn in
layout/outstage.py) and the logic `pledac_digital` (rtl/), which the integrator places from sky130hd
cells. The logic's outputs connect one to one to the analog block's pins of the same names.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `code[9:0]` | input | Offset-binary code, registered on the rising edge of `clk` |
| `clk` | input | Sample clock, 200 MHz. The latches switch on its falling edge, two cycles after the code is registered |
| `cal_clk` | input | Calibration clock, 12.5 MHz, asynchronous to `clk` |
| `rst_n` | input | Active-low reset of the logic. Keep it low until VDD is in range |
| `cal_bypass` | input | Strap, sampled on the first `cal_clk` edge after `rst_n` rises. High skips calibration |
| `boost_en` | input | High enables the four boost amplifiers. Low is a test mode with the cascode gates on a fixed bias |
| `iref` | input | Reference current, 62.5 uA into the pin (16 LSB) |
| `outp`, `outn` | output | Current outputs, each to a 50 ohm load tied to VDD |
| `cal_done` | output | High once calibration has finished, synchronised to `clk` |
| `vdda`, `vss` | supply | 1.71 to 1.89 V, and ground |

## Operation

After `rst_n` rises, every trim is at mid code and the decoder holds code 0. With `cal_bypass` low,
the sequencer waits 80 `cal_clk` cycles (6.4 us) for the bias and the combining nodes to settle, and
then trims cells 0 to 30 in turn. For each cell a four-step successive approximation compares the cell
on the CAL bus with the binary segment, the dummy LSB and a half trim step on the REF bus, so the
search rounds to the nearest quarter LSB. When the last cell is done, `cal_done` rises and the decoder
passes `code`. With `cal_bypass` high the trims stay at mid code and `cal_done` rises at once, for
trims loaded from outside or for test.

The start-up order is:

1. Hold `rst_n` low, apply VDD, `iref`, `clk` and `cal_clk`.
2. Release `rst_n` once VDD is within 1.71 to 1.89 V. The combining nodes settle within the wait.
3. Wait for `cal_done` (26.2 us at 12.5 MHz, wait included), then send codes.

A search on a bias that is still rising leaves wrong trims until the next reset, which is why `rst_n`
must stay low until the supply is in range.

## Electrical characteristics

VDD 1.71 to 1.89 V, -40 to 85 C, 50 ohm and 2 pF per side to VDD, 200 MS/s, `iref` 62.5 uA. Minimum and
maximum are over the four locked corners (tt; ss at 1.71 V and -40 C; ss at 1.71 V and 85 C; ff at
1.89 V and 85 C), and the step and loop figures also over both supply ends at each. Unless a row says
otherwise, every figure comes from `signoff run signoff/pledac.toml --release` at commit 1cf07e1, on
transistors with the output stage extracted and the other blocks as schematics.

| Parameter | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|
| Resolution | | 10 | | bit | design |
| Full-scale output current, differential | | 4.0 | | mA | design, 1023 LSB of 3.906 uA |
| Output swing per side, below VDD | | 0.2 | | V | design |
| SFDR, 64.0625 MHz full-scale tone | 60.20 | 64.26 | 65.88 | dB | sfdr bench, extracted |
| SFDR, 4.7 to 95.3 MHz, boost on, tt | 60.65 | | 71.87 | dB | `make sweep`, extracted |
| DNL after calibration, worst of ten samples | | 0.223 | 0.230 | LSB | model bench, schematic |
| INL after calibration, worst of ten samples | | 0.540 | 0.745 | LSB | model bench, schematic |
| DNL with every trim at mid code | | 0.432 | 0.572 | LSB | model bench, schematic |
| Settled code error against the endpoint line, trims at mid code | 0.065 | 0.130 | 0.221 | LSB | function bench, extracted |
| Step settling to 1 LSB, zero to full scale | 1.632 | 1.763 | 2.387 | ns | step bench, extracted |
| Combining-node deviation from 1.5 ns after the step | 0.45 | 1.27 | 1.78 | mV | step bench, extracted |
| Boost loop phase margin, worst of eight loops | 66.7 | 68.6 | 70.8 | deg | loop bench, extracted |
| Supply power, analog block, during the tone | 21.87 | 24.87 | 28.98 | mW | sfdr bench, extracted |
| Start-up of the combining nodes and V_CN | 1.813 | 2.105 | 2.393 | us | startup bench, extracted |
| Calibration time at 12.5 MHz, wait included | | 26.17 | | us | RTL testbench |
| Calibration residual of one cell, three samples | 0.016 | 0.063 | 0.116 | LSB | calibrate bench, extracted |
| Comparator offset, one sigma | | 1.17 | | mV | model bench, 20 samples at tt, schematic |
| Comparator noise per decision, estimate | 0.48 | 0.52 | 0.56 | mV rms | .noise in the model bench, schematic |

The typical column of the step and loop rows is at tt and 1.71 V. The noise figure is an estimate, since
ngspice has no periodic noise analysis: `.noise` at the latch inputs with the comparator in precharge,
which leaves out the latch's own noise while it regenerates. The behavioural model's SFDR agrees with the
transistors' within 0.29 to 1.58 dB at the four corners (limit 3 dB).

## Curves

All curves are drawn by `doc/plots.py` from the runs named in their titles and text chunks.

![Spectrum at tt](spectrum.png)
![Full-scale step at tt](step.png)
![Boost loops at tt](bode.png)
![DNL and INL before and after calibration, model at tt](linearity.png)
![SFDR against tone frequency, boost on and off](sfdr_sweep.png)
![Output stage layout](outstage_layout.png)

The spectrum, step and loop curves come from the release run at commit 1cf07e1, the DNL and INL from
`signoff sim signoff/pledac.toml model --corner tt --samples 2` (sample 1, same circuit), the sweep from
`make sweep` at 1cf07e1 and the layout from `make layout_png`.

## Supply power

Power by block at tt (1.8 V, 27 C) during the 64.0625 MHz full-scale tone, on transistors with the
output stage extracted (`make power`, `signoff sim signoff/pledac.toml power --corner tt` at commit
64b8e9e). The bench is the SFDR bench's run with an ammeter on each block's supply pin, and its total
equals the SFDR bench's figure.

| Block | Power (mW) |
|---|---|
| Loads: output current and keep-alive current drawn through the 50 ohm loads | 12.510 |
| Output stage: four boost amplifiers and their bias branches | 9.448 |
| Latch drivers (36) | 1.353 |
| Bias | 0.466 |
| Unary cells: idle trim branches and select inverters | 0.457 |
| Clock buffer | 0.324 |
| Binary array | 0.008 |
| Comparator (idle after calibration) | 0.000 |
| Reference current and well junctions | 0.301 |
| Analog block, total | 24.867 |

The logic's power comes from the OpenROAD flow's final report (`make flow`), with OpenSTA's default
activity of 0.1 toggles per clock on the inputs: 0.86 mW at the standard cells' slow corner (1.60 V,
100 C) and 1.25 mW at the fast corner (1.95 V, -40 C). This is an estimate, and the decoder toggles
more than that on a full-scale tone near Nyquist. Analog block and logic together draw about 25.9 mW at
tt. The specification's 25 mW row is judged on the transistors of the analog block alone, where the
co-simulated logic draws nothing.

## Logic

`pledac_digital` goes through the stock OpenROAD flow on sky130hd (`flow/`, `make flow`), with clk at 5 ns,
cal_clk at 80 ns and a 5% derate at the slow and fast corners. The decoder outputs `therm` and `bin` are
constrained against the latch clock: settled at least 0.5 ns before the falling edge reaches the latches,
and unchanged until 0.2 ns after the rising edge has passed `clock_buffer` (172 ps at ff_hot and 234 ps at
ss_cold, from the `latch_tran` bench on the schematic).

| Figure | Value |
|---|---|
| Worst setup slack, slow corner with derate (ns) | 0.185 |
| Worst hold slack, fast corner with derate (ns) | 0.049 |
| Routing and antenna violations | 0 and 0 |
| Standard cells | 1,037 cells, 11,775 um2, on a 170 x 170 um block |

`cal_bypass` is held by a latch that is open while `rst_n` is low, so it must be steady when `rst_n`
rises and is ignored afterwards.

## Area

| Part | Size |
|---|---|
| Output stage, drawn (`layout/outstage.py`) | 257.27 x 244.66 um, 62,942 um2 |
| Logic, after the flow | 170 x 170 um block, 11,775 um2 of cells |

The cells, bias, latches, clock buffer and comparator are not drawn yet. Their netlists carry the
floorplan's wire estimates.
