PLEDAC output stage, zero-to-full-scale step with its bias, cells and latches

.csparam supply = {vdd}
* Gear integration, because the trapezoidal rule stalled at ss_hot with the p-well junction
* diodes on the nodes (time step too small, or a crawl past the 20 minute limit).
.option klu method=gear maxord=2

* the blocks around the stage, as schematics
.include $ROOT/netlist/bias.spice
.include $ROOT/netlist/unary_source.spice
.include $ROOT/netlist/binary_array.spice
.include $ROOT/netlist/latch_driver.spice
.include $ROOT/netlist/comparator.spice
.include $ROOT/netlist/pwell_junction.spice

* supply, strap and reference
vdd vdda 0 {vdd}
vss vss 0 0
vboost boost_en 0 {vdd}
iref vdda iref 62.5u

* clock and code through 50 ohm with 100 ps edges
* Falling clk edges at 2.65 and 7.65 ns. The code rises to full scale 0.8 ns after the rising
* edge at 5.15 ns, while the latches hold, and they open on it at the second falling edge.
vclk clk_source 0 pulse(0 {vdd} 0.1n 0.1n 0.1n 2.4n 5n)
rclk clk_source clk 50
xwclk clk vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
vcode code_source 0 pwl(0 0 5.9n 0 6n {vdd})
rcode code_source code 50

* bias from the bench's 62.5 uA reference
xbias iref vb_src vb_cas v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed vdda vss bias
* unary cells, run path, trims at mid code
xcell0 cs0 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell1 cs1 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell2 cs2 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell3 cs3 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell4 cs4 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell5 cs5 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell6 cs6 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell7 cs7 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell8 cs8 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell9 cs9 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell10 cs10 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell11 cs11 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell12 cs12 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell13 cs13 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell14 cs14 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell15 cs15 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell16 cs16 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell17 cs17 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell18 cs18 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell19 cs19 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell20 cs20 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell21 cs21 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell22 cs22 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell23 cs23 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell24 cs24 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell25 cs25 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell26 cs26 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell27 cs27 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell28 cs28 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell29 cs29 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source
xcell30 cs30 cal vss vss vss vss vdda vb_src vb_cas vdda vss unary_source

* binary segment, dummy LSB and half step, run path
xbinary bdp0 bdp1 bdp2 bdp3 bdp4 bdn0 bdn1 bdn2 bdn3 bdn4 vss b_p b_n ref vb_src vb_cas vdda vss
+ binary_array
* wire estimate, binary nodes to the output stage
xwbp b_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwbn b_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* CAL and REF buses on the idle comparator, with their wire estimates
xcomparator cal ref vss cmp_out vdda vss comparator
xwcal cal vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xwref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* latches, one per switch pair
xlat0 code clk sp0 sn0 vdda vss latch_driver
xlat1 code clk sp1 sn1 vdda vss latch_driver
xlat2 code clk sp2 sn2 vdda vss latch_driver
xlat3 code clk sp3 sn3 vdda vss latch_driver
xlat4 code clk sp4 sn4 vdda vss latch_driver
xlat5 code clk sp5 sn5 vdda vss latch_driver
xlat6 code clk sp6 sn6 vdda vss latch_driver
xlat7 code clk sp7 sn7 vdda vss latch_driver
xlat8 code clk sp8 sn8 vdda vss latch_driver
xlat9 code clk sp9 sn9 vdda vss latch_driver
xlat10 code clk sp10 sn10 vdda vss latch_driver
xlat11 code clk sp11 sn11 vdda vss latch_driver
xlat12 code clk sp12 sn12 vdda vss latch_driver
xlat13 code clk sp13 sn13 vdda vss latch_driver
xlat14 code clk sp14 sn14 vdda vss latch_driver
xlat15 code clk sp15 sn15 vdda vss latch_driver
xlat16 code clk sp16 sn16 vdda vss latch_driver
xlat17 code clk sp17 sn17 vdda vss latch_driver
xlat18 code clk sp18 sn18 vdda vss latch_driver
xlat19 code clk sp19 sn19 vdda vss latch_driver
xlat20 code clk sp20 sn20 vdda vss latch_driver
xlat21 code clk sp21 sn21 vdda vss latch_driver
xlat22 code clk sp22 sn22 vdda vss latch_driver
xlat23 code clk sp23 sn23 vdda vss latch_driver
xlat24 code clk sp24 sn24 vdda vss latch_driver
xlat25 code clk sp25 sn25 vdda vss latch_driver
xlat26 code clk sp26 sn26 vdda vss latch_driver
xlat27 code clk sp27 sn27 vdda vss latch_driver
xlat28 code clk sp28 sn28 vdda vss latch_driver
xlat29 code clk sp29 sn29 vdda vss latch_driver
xlat30 code clk sp30 sn30 vdda vss latch_driver
xlatb0 code clk bdp0 bdn0 vdda vss latch_driver
xlatb1 code clk bdp1 bdn1 vdda vss latch_driver
xlatb2 code clk bdp2 bdn2 vdda vss latch_driver
xlatb3 code clk bdp3 bdn3 vdda vss latch_driver
xlatb4 code clk bdp4 bdn4 vdda vss latch_driver

* output stage with its loops closed, and the junctions of its cascodes' p-wells to the deep
* n-well at vdda
xout cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20
+ cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10
+ sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sp21 sp22 sp23 sp24 sp25 sp26 sp27 sp28 sp29
+ sp30 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19
+ sn20 sn21 sn22 sn23 sn24 sn25 sn26 sn27 sn28 sn29 sn30 b_p b_n u_p u_n outp outn gate_up gate_un
+ gate_bp gate_bn gate_up gate_un gate_bp gate_bn v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed
+ boost_en vdda vss outstage
xjup u_p vdda pwell_junction area=334.7 perim=74.7
xjun u_n vdda pwell_junction area=334.7 perim=74.7
xjbp b_p vdda pwell_junction area=63.0 perim=35.6
xjbn b_n vdda pwell_junction area=63.0 perim=35.6

* sense copy of the amplifiers' output branch at 1/100, for the gate ceiling
* top_gate is labelled in the drawn stage, so the copy also finds it in an extraction.
xsense_top sense_ptop xout.top_gate vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xsense_pc vss vb_pc sense_ptop vdda sky130_fd_pr__pfet_01v8 w=4.2 l=0.25 ad=0.609 as=0.609 pd=4.78 ps=4.78

* load, 50 ohm and 2 pF per side to the supply
rloadp vdda outp 50
cloadp vdda outp 2p
rloadn vdda outn 50
cloadn vdda outn 2p

.control
set num_threads=1
* Only the figures' vectors are kept. The cell cascodes are outside the output stage, the
* amplifier's ceiling comes from the sense copy and its tail from the bias block's replica, so
* every probe also exists when the output stage is an extracted netlist.
save v(clk) v(u_p) v(u_n) v(b_p) v(b_n) v(outp) v(outn) v(gate_up) v(gate_un) v(v_cn)
+ v(xbias.tr_s) @m.xsense_top.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xsense_pc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xbias.xtrt.msky130_fd_pr__pfet_01v8[vdsat] @m.xcell0.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell0.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell1.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell1.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell2.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell2.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell3.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell3.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell4.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell4.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell5.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell5.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell6.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell6.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell7.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell7.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell8.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell8.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell9.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell9.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell10.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell10.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell11.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell11.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell12.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell12.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell13.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell13.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell14.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell14.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell15.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell15.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell16.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell16.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell17.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell17.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell18.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell18.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell19.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell19.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell20.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell20.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell21.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell21.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell22.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell22.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell23.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell23.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell24.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell24.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell25.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell25.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell26.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell26.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell27.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell27.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell28.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell28.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell29.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell29.xcas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcell30.xcas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcell30.xcas.msky130_fd_pr__nfet_01v8[vdsat]
tran 5p 12n 0 5p

* timing reference, the falling clk edge that opens the latches on full scale
let half = supply / 2
meas tran t0 when v(clk)=$&half fall=2
let t_before = t0 - 0.1n
let t_after = t0 + 1.5n
let t_end = 12n

* node deviation, worst of the four nodes from t0 + 1.5 ns until the full-scale code ends with
* the record, so a node ringing through its old value at 1.5 ns still counts
let out_diff = v(outp) - v(outn)
meas tran diff_before find out_diff at=$&t_before
meas tran diff_final find out_diff at=$&t_end
let swing = diff_final - diff_before
let node_dev_mv = 0
let node_low_v = supply
foreach node u_p u_n b_p b_n
  meas tran before find v($node) at=$&t_before
  meas tran high max v($node) from=$&t_after to=$&t_end
  meas tran deep min v($node) from=$&t_after to=$&t_end
  meas tran low min v($node) from=$&t0 to=$&t_end
  let dev = 1000 * abs(high - before)
  if 1000 * abs(deep - before) > dev
    let dev = 1000 * abs(deep - before)
  end
  if dev > node_dev_mv
    let node_dev_mv = dev
  end
  if low < node_low_v
    let node_low_v = low
  end
end

* unary cascode gate against the amplifier's ceiling
* The ceiling is vdda less the V_DSAT of both devices of the cascoded top.
meas tran gate_up_peak max v(gate_up) from=$&t_before to=$&t_end
meas tran gate_un_peak max v(gate_un) from=$&t_before to=$&t_end
let gate_peak_v = gate_up_peak
if gate_un_peak > gate_peak_v
  let gate_peak_v = gate_un_peak
end
let top_vdsat = abs(@m.xsense_top.msky130_fd_pr__pfet_01v8[vdsat])
let ceiling = supply - top_vdsat - abs(@m.xsense_pc.msky130_fd_pr__pfet_01v8[vdsat])
meas tran amp_ceiling_v find ceiling at=$&t0
let gate_margin_mv = 1000 * (amp_ceiling_v - gate_peak_v)

* amplifier tail, from the replica tail on the same v_cn
let tail_margin = supply - v(xbias.tr_s) - @m.xbias.xtrt.msky130_fd_pr__pfet_01v8[vdsat]
meas tran tail_low min tail_margin from=$&t_before to=$&t_end
let tail_margin_mv = 1000 * tail_low
meas tran v_cn_v find v(v_cn) at=$&t_before

* cell cascodes, worst V_DS - V_DSAT of the 31 during the step
let cell_margin_mv = 1000
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let margin = @m.xcell{$k}.xcas.msky130_fd_pr__nfet_01v8[vds] - @m.xcell{$k}.xcas.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran cell_low min margin from=$&t_before to=$&t_end
  if 1000 * cell_low < cell_margin_mv
    let cell_margin_mv = 1000 * cell_low
  end
end

* no step figures unless the differential output moved by 0.36 V
echo swing_v = $&swing
if abs(swing) >= 0.36
  echo node_dev_mv = $&node_dev_mv
  echo node_low_v = $&node_low_v
  echo gate_peak_v = $&gate_peak_v
  echo amp_ceiling_v = $&amp_ceiling_v
  echo gate_margin_mv = $&gate_margin_mv
  echo cell_cascode_margin_mv = $&cell_margin_mv
end
echo tail_margin_mv = $&tail_margin_mv
echo v_cn_v = $&v_cn_v
.endc

.end
