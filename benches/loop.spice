PLEDAC boost loops, Tian's probe at codes 0 and 1023

.include $ROOT/netlist/pledac_core.spice
.include $ROOT/benches/core_static.spice
.csparam supply = {vdd}

* supply, straps and reference
vdd vdd 0 {vdd}
vss vss 0 0
vboost boost_en 0 {vdd}
vclk clk 0 0
vlevel level 0 0
iref vdd iref 62.5u

* converter with its four loops broken at the cascode gates
xcore level boost_en iref clk outp outn amp_up amp_un amp_bp amp_bn gate_up gate_un gate_bp gate_bn
+ vdd vss pledac_core_static

* probes, a voltage in series and a current into the gate side
vprobe_up gate_up amp_up dc 0 ac 0
iprobe_up 0 gate_up dc 0 ac 0
vprobe_un gate_un amp_un dc 0 ac 0
iprobe_un 0 gate_un dc 0 ac 0
vprobe_bp gate_bp amp_bp dc 0 ac 0
iprobe_bp 0 gate_bp dc 0 ac 0
vprobe_bn gate_bn amp_bn dc 0 ac 0
iprobe_bn 0 gate_bn dc 0 ac 0

* load, 50 ohm and 2 pF per side to the supply
rloadp vdd outp 50
cloadp vdd outp 2p
rloadn vdd outn 50
cloadn vdd outn 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Each run also keeps the combining node and v_cn, so the post script can take the amplifier's
* transconductance and the follower apart. The sweep runs to 100 GHz to find the folding pole.
set loops = ( up un bp bn )
set nodes = ( u_p u_n b_p b_n )
set runs = ( voltage current )
* Only the probes and nodes are kept, to save memory.
save v(amp_up) v(amp_un) v(amp_bp) v(amp_bn) v(gate_up) v(gate_un) v(gate_bp) v(gate_bn)
+ v(xcore.xcore.u_p) v(xcore.xcore.u_n) v(xcore.xcore.b_p) v(xcore.xcore.b_n) v(xcore.xcore.v_cn)
+ i(vprobe_up) i(vprobe_un) i(vprobe_bp) i(vprobe_bn)
foreach code 0 1023
  if $code = 0
    alter vlevel dc = 0
  else
    alter vlevel dc = $&supply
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
      let node_re = real(v(xcore.xcore.{$node}))
      let node_im = imag(v(xcore.xcore.{$node}))
      let input_re = real(v(xcore.xcore.{$node}) - v(xcore.xcore.v_cn))
      let input_im = imag(v(xcore.xcore.{$node}) - v(xcore.xcore.v_cn))
      wrdata loop_{$loop}_{$code}_{$run}.data amp_re amp_im gate_re gate_im forward_re forward_im
+ node_re node_im input_re input_im
      alter vprobe_{$loop} ac = 0
      alter iprobe_{$loop} ac = 0
    end
  end
end
.endc

.end
