PLEDAC output stage boost loops, Tian's probe at codes 0 and 1023, with its bias, cells and latches

.csparam supply = {vdd}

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

* clock low, so the latches pass the code, and the code through 50 ohm
vclk clk_source 0 0
rclk clk_source clk 50
xwclk clk vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
vcode code_source 0 0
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

* output stage, and the junctions of its cascodes' p-wells to the deep n-well at vdda
xout cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20
+ cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10
+ sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sp21 sp22 sp23 sp24 sp25 sp26 sp27 sp28 sp29
+ sp30 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19
+ sn20 sn21 sn22 sn23 sn24 sn25 sn26 sn27 sn28 sn29 sn30 b_p b_n u_p u_n outp outn amp_up amp_un
+ amp_bp amp_bn gate_up gate_un gate_bp gate_bn v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed
+ boost_en vdda vss outstage
xjup u_p vdda pwell_junction area=334.7 perim=74.7
xjun u_n vdda pwell_junction area=334.7 perim=74.7
xjbp b_p vdda pwell_junction area=63.0 perim=35.6
xjbn b_n vdda pwell_junction area=63.0 perim=35.6

* load, 50 ohm and 2 pF per side to the supply
rloadp vdda outp 50
cloadp vdda outp 2p
rloadn vdda outn 50
cloadn vdda outn 2p

* probes, a voltage in series and a current into the gate side
vprobe_up gate_up amp_up dc 0 ac 0
iprobe_up 0 gate_up dc 0 ac 0
vprobe_un gate_un amp_un dc 0 ac 0
iprobe_un 0 gate_un dc 0 ac 0
vprobe_bp gate_bp amp_bp dc 0 ac 0
iprobe_bp 0 gate_bp dc 0 ac 0
vprobe_bn gate_bn amp_bn dc 0 ac 0
iprobe_bn 0 gate_bn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The same runs and files as the whole-converter loop bench, so its post script serves both.
set loops = ( up un bp bn )
set nodes = ( u_p u_n b_p b_n )
set runs = ( voltage current )
* Only the probes and nodes are kept, to save memory.
save v(amp_up) v(amp_un) v(amp_bp) v(amp_bn) v(gate_up) v(gate_un) v(gate_bp) v(gate_bn) v(u_p) v(u_n)
+ v(b_p) v(b_n) v(v_cn) i(vprobe_up) i(vprobe_un) i(vprobe_bp) i(vprobe_bn)
foreach code 0 1023
  if $code = 0
    alter vcode dc = 0
  else
    alter vcode dc = $&supply
  end
  foreach k 1 2 3 4
    set loop = $loops[$k]
    set node = $nodes[$k]
    foreach r 1 2
      set run = $runs[$r]
      if $r = 1
        alter vprobe_{$loop} ac = 1
      else
        alter iprobe_{$loop} ac = 1
      end
      ac dec 40 1e4 1e11
      let amp_re = real(v(amp_{$loop}))
      let amp_im = imag(v(amp_{$loop}))
      let gate_re = real(v(gate_{$loop}))
      let gate_im = imag(v(gate_{$loop}))
      let forward_re = -real(i(vprobe_{$loop}))
      let forward_im = -imag(i(vprobe_{$loop}))
      let node_re = real(v({$node}))
      let node_im = imag(v({$node}))
      let input_re = real(v({$node}) - v(v_cn))
      let input_im = imag(v({$node}) - v(v_cn))
      wrdata loop_{$loop}_{$code}_{$run}.data amp_re amp_im gate_re gate_im forward_re forward_im
+ node_re node_im input_re input_im
      alter vprobe_{$loop} ac = 0
      alter iprobe_{$loop} ac = 0
    end
  end
end
.endc

.end
