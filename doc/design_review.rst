Design review
=============

The plan was reviewed before any design work by readers who had no part in it and who worked
concrete cases through it by hand (headroom, range, stability, start-up, sequences and run time).
Each finding below was fixed in the plan before the blocks were drawn up, and each has the test
or run that covers it. Findings R11 to R13 come from a second reading of the plan, R14 to
R21 from a review of the first whole converter (netlists, benches, waveforms and one clean-clone
CI run), and R22 to R28 from a review of the drawn output stage (its netlists, layout script and
picture, the benches, the failure log, the pending list and one clean-clone CI run). Where the covering run is not built yet, or shows the row unmet, the row says so and the
item stands in ``signoff/pending``. Figures named "rounds" come from the crash rounds
(``make rounds``) on the extracted output stage.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The decoder held code 0 until calibration ended (about 20 us), and the search moved the
       trims, so no conversion bench could run at mid-code trims.
     - blocks
     - ``cal_bypass`` strap, sampled at reset release. Trims stay at 8 and ``cal_done`` rises at once.
     - RTL testbench with the strap high (``tests/test_rtl.py``). The sfdr, step and function
       benches measure ``cal_done`` before their first period, and a run where it never rises
       gives no value.
   * - R2
     - Figures that pass on a dead converter: a step stuck at code 0 reads 0 mV of node
       deviation, and an untrimmed cell passes the calibration residual.
     - serious
     - Validity rules in every figure (swing, fundamental, strobes, trim pins, best code).
     - ``tests/test_figures.py`` (no value without swing, without strobes, with a cell its trim
       pins do not reach). The planted fault of cell 0's trim nibble wired to cell 1
       (``tests/faults/trim_nibble_cell0.patch``) is a ``[[fault]]`` that ``calibration_search``
       catches.
   * - R3
     - Boost loop too slow: 0.42 GHz crossover left the node 8 to 12 mV off at 1.5 ns.
     - blocks
     - Crossover at least 0.7 GHz after the follower, DC loop gain at least 50 dB.
     - loop bench prints each crossover and the loop gain at 64.0625 MHz. step bench at every corner.
       On the extracted stage (clean-clone CI run at 13410c5) the crossover is 0.58 to 0.77 GHz and
       the DC loop gain 48.2 to 56.1 dB, under the plan at ss_hot and ff_hot; the node deviation
       that they serve is 1.14 to 3.03 mV against 5 mV.
   * - R4
     - Node dip larger than the headroom on the 864 LSB steps of the test tone.
     - blocks
     - Cell source overdrive 0.2 V, V_CN near 0.6 V, 0.75 mA keep-alive, 0.5 pF gate capacitor.
     - step bench prints the lowest node voltage and the V_DS of one cell cascode.
   * - R5
     - Binary loops unstable with the unary amplifier (25 to 35 degrees).
     - serious
     - Binary amplifiers scaled to their load.
     - loop bench on b_p and b_n at codes 0 and 1023.
   * - R6
     - A four-step search truncates, a common -0.125 LSB bias.
     - serious
     - REF carries a half trim step during calibration, so the search rounds.
     - RTL testbench: a 31.80 LSB cell ends at code 9 and a 32.01 LSB cell at code 8. The
       calibrate bench prints the signed residual.
   * - R7
     - Carry DNL budget summed wrongly, binary units too small.
     - serious
     - Budget redone, binary units of 5.2 um2 per LSB.
     - Model DNL at every corner over ten samples, also with the offset at +-3 sigma: worst 0.230 LSB,
       and 0.311 LSB at -3 sigma, a 38% margin, so the CAL/REF swap is not built (release run at
       commit 1cf07e1). The model found the binary steering pairs too narrow (``doc/failures.md``).
   * - R8
     - A 10 ps linear skew along the code order alone gives 60.5 dB.
     - serious
     - Systematic gradient at most 4 ps, thermometer outputs in centroid order, clock from the centre.
     - step bench prints the 31 switching instants and their spread (R14). sfdr on the extracted
       stage: 61.24 to 65.67 dB over the four corners (clean-clone CI run at 13410c5).
   * - R9
     - SFDR budget without margin, and a window-dependent figure.
     - serious
     - Each contributor at most -68 dBc, SFDR from the continuous output in the first Nyquist zone.
     - ``tests/test_spectrum.py``: an ideal held sine gives -1.52 dB at bin 41, and shifting the
       record start changes nothing.
   * - R10
     - The model had no node-excursion or glitch term and could not agree within 3 dB.
     - blocks
     - Transition term from short step runs of the core.
     - ``model_agreement`` at every corner: 0.49, 1.58, 1.16 and 0.29 dB, the transition term's share
       of the largest spur 0.06 to 0.08 (ff_hot 1.0, bin 5) (release run at commit 1cf07e1).
   * - R11
     - Decoder-to-latch phase undefined. Latches open while clk was high saw the decoder
       outputs arrive 0.6 to 1 ns after the edge, and the benches hid it with zero-delay
       co-simulated outputs.
     - serious
     - Latches hold while clk is high and open at the falling edge. The bench bridges give
       ``therm`` and ``bin`` clk rise + 0.8 ns with a fixed +-0.2 ns spread.
     - step, sfdr and function run with the delayed, spread outputs, and the step bench prints the
       31 switching instants. Their spread is 0.1 ps at tt on the schematic, where the clock row is
       one lumped node, so the figure means little until the layout. The ``latch_tran`` block bench
       gives 1.62 to 1.69 ns of setup and 0.34 to 0.40 ns of hold over the three corners, on the
       schematic. The flow gives 0.185 ns of setup and 0.049 ns of hold slack on ``therm`` and ``bin``
       against the latch clock with 5% derate (release run at commit 1cf07e1).
   * - R12
     - Calibration started at reset release, on a bias still settling, and left wrong trims.
     - serious
     - The sequencer waits 80 cal_clk cycles (6.4 us) before cell 0. ``rst_n`` must stay low
       until VDD is in range.
     - RTL testbench (``rtl`` bench and ``tests/test_rtl.py``): no strobe and no ``cal_sel`` before
       cycle 80, calibration time 26.17 us, and a sequencer without the wait fails the testbench.
       The startup figure stays under 5 us: 2.01 us at tt, 2.31 us at ss_cold and 1.62 us at
       ff_hot in the startup bench of the sign-off run, on the schematic.
   * - R13
     - The start-up figure compared the nodes with the live V_CN, so a V_CN stuck low passed.
     - serious
     - Nodes and V_CN compared with a separate operating point of the same circuit, and no value
       unless the output current ends within 1% of it.
     - startup bench at every corner. ``tests/test_figures.py``: nodes that track a low V_CN give
       no value.
   * - R14
     - Clock skew followed the code order: the clock row was one lumped node, so the step bench
       saw 0.1 ps of spread where a few hundred um of wire give several ps.
     - serious
     - Clock to the 36 latches through a balanced tree (4 x 162, 3 x 36 and 3 x 12 um of
       second metal, one R and C per segment, ``pledac/floorplan.py``), thermometer outputs in
       centroid order.
     - step bench at every corner prints the 31 switching instants, their spread and their
       slope against the thermometer index: 0.83 to 1.33 ps of spread and at most 0.003 ps per
       index (clean-clone CI run at 13410c5, extracted stage), against 4 ps.
   * - R15
     - No load on the ``cs``, ``sp``/``sn`` and ``bdp``/``bdn`` wires, and a latch driver sized
       for a load it never saw.
     - serious
     - Floorplan estimates at 0.2 fF/um on those nets. The part inside the output stage is
       dropped now that the stage is drawn, and its extraction holds it.
     - sfdr, step and function run with the estimates. The ``latch_tran`` bench prints the
       switch pair's crossing level on that load: 1.55 V at tt, skew 12 ps, setup 1.65 ns,
       hold 0.38 ns (schematic, before the stage was drawn).
   * - R16
     - Comparator kickback on unequal CAL and REF buses, which fitted searches ending high.
     - serious
     - REF loaded with thirty idle select drains like CAL. The random offset (3 sigma of 0.10
       LSB over ten tt samples against 0.2 LSB) left the CAL/REF swap unneeded.
     - ``comparator`` bench on the real bus loads at every corner: systematic offset -0.009
       (tt), 0.003 (ss_cold), -0.002 (ss_hot) and -0.022 LSB (ff_hot), schematic.
       ``calibrate`` at every corner and sample: every residual 0.12 LSB or less (rounds).
   * - R17
     - Amplifier tail headroom at ss_cold unproven, and the gate margin taken from a deck fixed
       at tt with the gate's final value.
     - serious
     - Tail sized for V_DSAT near 0.1 V, cascoded amplifier top, and the ceiling taken from both
       top devices.
     - Whole-converter step at every corner prints the peak cascode gate against vdda less the
       V_DSAT of both output devices at the same instant, the tail's V_SD - V_DSAT and V_CN
       (extracted stage, clean-clone CI run at 13410c5: gate margin 109 to 504 mV, tail 139 to
       592 mV, V_CN 0.545 to 0.657 V over the four corners).
   * - R18
     - The isolated p-well's junction to deep n-well was in no netlist.
     - serious
     - ``netlist/pwell_junction.spice`` (linear capacitors from the kit's junction parameters,
       within 1% of the kit's diode at four corners, since the diode stalled the transients),
       sized from the drawn wells (334.7 um2 and 74.7 um per unary well, 63.0 um2 and 35.6 um
       per binary well).
     - loop and step at every corner with the junctions. ``tests/test_pwell_junction.py``.
   * - R19
     - ngspice crashed by chance in co-simulated sfdr and step runs, and a restricted save left
       every third latch on its old code.
     - serious
     - Conversion benches free of co-simulation (the RTL recorded in Icarus drives the latches
       through PWL sources with the same delays and spread), one bridge per bit where the
       calibrate and startup benches co-simulate, and an output flush in the d_cosim wrapper,
       which never initialises its output events. Only the needed nodes are saved.
     - Crash rounds: 24 runs of sfdr, step, function, calibrate and startup, eight at a time in
       three rounds, with no crash and a figure from every run (commit ac662c5, 4712 CPU s;
       again on the drawn stage with the changes of R22 to R28 at commit 9c3ff33, 7275 CPU s).
       ``tests/test_rtl.py`` checks the flush.
   * - R20
     - Figures not shown converged, and long runs heavy.
     - serious
     - Tolerances set per bench (step and sfdr at reltol 1e-4 and 1 ns largest step, function
       at 1e-3), KLU, restricted saves, and the extraction's fingers merged.
     - ``make tolerance`` on the extracted stage at tt (commit 9c3ff33) against the clean-clone CI
       run at d9376f5: SFDR 64.01 against 64.47 dB, settling within 4.7%, node deviation within
       2.5% at 1.71 V and 5.2% at 1.89 V (0.973 against 1.026 mV, pending as ``tolerance_step``).
       CPU seconds and peak memory of each bench at tt are in the README.
   * - R21
     - The locked corners missed the slowest loop (slow, hot, 1.71 V).
     - serious
     - Fourth corner ``ss_hot`` in both limits files.
     - Every row at ss_hot, on the extracted stage, in the sign-off run of the clean-clone CI
       (README). The output stage's own row is judged there too, on its extraction (R25).
   * - R22
     - The right folding cascode of each boost amplifier cut off after a full-scale step: it
       carried I(top_l) − I(tail) once the dip steered the pair, the tail was PTAT and the tops
       came from the fixed reference, and ff at 85 °C and 1.71 V gave 8.55 mV of node deviation.
     - serious
     - The top-gate diodes are fed from the PTAT line, so every top follows the tail at 1.3 times
       it, and top_l is 160 um at L=1, so it no longer follows the supply.
     - The step bench prints each folding cascode's lowest current after the step and the branch
       over the tail before it. Clean-clone CI run at commit d9376f5, extracted stage: the
       branch is 1.295 to 1.352 times the tail, the lowest folding current 138 to 471 uA, and
       the node deviation 0.48 to 1.79 mV at both supply ends of every corner. The plan's DC loop
       gain is missed at ff_hot and ss_hot 1.71 V (pending as ``boost_loop_gain``).
   * - R23
     - The sp pins sat on the top edge and the sn pins on the bottom edge, 215 um apart, while the
       outside estimates gave every cell the same 30 um.
     - serious
     - sp and sn leave the stage on the top edge side by side on matched fourth-metal lines with
       a vss shield between pairs. ``pledac/floorplan.py`` reads the pins from the drawn GDS and
       meanders each pair to the longest route from the pins to the 12 um latch columns (165 um);
       the cs estimates are per cell. The latch drivers are sized for that load.
     - sfdr and step at every corner (clean-clone CI run at d9376f5): SFDR 60.23 to 65.77 dB,
       switching spread 0.46 to 0.68 ps and slope −0.001 ps per index, against 4 ps.
   * - R24
     - The cascodes' poly gate resistance (about 43 Ω on the unary cascode) was simulated nowhere.
     - serious
     - Gates contacted at both ends of each finger. ``layout/merge_fingers.py`` puts the
       remaining resistance in series with each merged cascode's gate: 12.0 Ω unary and 107 Ω
       binary, from the kit's poly sheet and contact resistance.
     - loop at every corner and both supply ends with the resistors (clean-clone CI run at
       d9376f5): phase margin 66.69 to 70.84 degrees. ``tests/test_merge_fingers.py``. The output
       stage's own benches take signoff's extraction, which has no gate resistor.
   * - R25
     - The output stage's row could not pass: its configuration listed the bias, cells, latches
       and comparator without layout.
     - serious
     - ``signoff/outstage.toml`` lists ``outstage`` and its child ``boost_amp`` only, and the
       stage's benches include the other blocks' netlists themselves.
     - ``signoff run signoff/outstage.toml`` in the clean-clone CI run at d9376f5 judges
       ``outstage_node_deviation`` on the extraction: 0.31 (tt), 0.22 (ss_cold), 0.74 (ss_hot)
       and 0.98 mV (ff_hot).
   * - R26
     - Size comments of the cascodes described 300 um as 30 x 10 um, the old 0.75 mA keep-alive
       and a 20 um binary cascode.
     - serious
     - Comments in ``netlist/outstage.spice`` redone from the gm/ID tables at 360 um
       (30 x 12 um) and 30 um with the 1 mA keep-alive, and the ss_hot gate margin argued from
       the step at the built size.
     - Read against the netlist and ``sizing/tables``. The step at ss_hot and 1.71 V gives 94 mV
       of gate margin (clean-clone CI run at d9376f5).
   * - R27
     - The node deviation was sampled at one instant, so a node ringing through its old value at
       t0 + 1.5 ns passed.
     - serious
     - The figure is the largest deviation from t0 + 1.5 ns until the full-scale code ends, in
       ``pledac/step.py`` and the output stage's step deck.
     - step bench at every corner and both supply ends. ``tests/test_figures.py`` (a node that
       rings through zero at 1.5 ns, and a window that ends with the code).
   * - R28
     - CI's time went to long SFDR runs (2401 CPU s each alone) and duplicated runs.
     - serious
     - The decoded bits are driven at the two ends of the decoder's delay spread, so their PWL
       corners coincide, pins that never change hang on one supply, and the SFDR run takes
       trtol 4. The two configurations run side by side and CI prints its CPU seconds.
     - One SFDR run at tt: 1559 CPU s before and 733 after, 63.53 and 63.48 dB (commits 81b6314
       and f7cd428), ff_hot 1619 and 762 CPU s. Whole CI: see the README.
