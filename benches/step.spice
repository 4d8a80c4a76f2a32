PLEDAC zero-to-full-scale step

.include $ROOT/netlist/pledac_core.spice
.include $ROOT/netlist/pledac.spice
.include $ROOT/benches/pledac_logic.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/stimulus_step.spice
.model pledac_cosim_model d_cosim(simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/pledac_cosim.vvp"] delay=10p)

* supply, straps and reference
vdd vdd 0 {vdd}
vss vss 0 0
vbypass cal_bypass 0 {vdd}
vboost boost_en 0 {vdd}
iref vdd iref 62.5u

* converter
xh clk cal_clk rst_n cal_bypass boost_en iref code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 outp outn cal_done vdd vss pledac_bench

* load, 50 ohm and 2 pF per side to the supply
rloadp vdd outp 50
cloadp vdd outp 2p
rloadn vdd outn 50
cloadn vdd outn 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Saving a chosen few nodes left a third of the latches unswitched in ngspice 45 with
* d_cosim, so every vector is kept.
save all
tran 100p $&t_stop 0 1n

meas tran supply find v(vdd) at=$&t_first
let half = supply / 2
meas tran cal_done_at when v(cal_done)=$&half rise=1
let cal_done_ns = cal_done_at * 1e9
print cal_done_ns

let vdiff = v(outp) - v(outn)
let clock = v(clk)
let node_up = v(xh.xdut.xcore.u_p)
let node_un = v(xh.xdut.xcore.u_n)
let node_bp = v(xh.xdut.xcore.b_p)
let node_bn = v(xh.xdut.xcore.b_n)
let gate_up = v(xh.xdut.gate_up)
let gate_un = v(xh.xdut.gate_un)
let v_cn = v(xh.xdut.xcore.v_cn)
let cascode_vds = v(xh.xdut.xcore.xcell15.top) - v(xh.xdut.xcore.xcell15.src)
wrdata step.data vdiff clock node_up node_un node_bp node_bn gate_up gate_un v_cn cascode_vds
wrdata step_switches.data xh.xdut.xcore.sp0 xh.xdut.xcore.sp1 xh.xdut.xcore.sp2
+ xh.xdut.xcore.sp3 xh.xdut.xcore.sp4 xh.xdut.xcore.sp5 xh.xdut.xcore.sp6 xh.xdut.xcore.sp7
+ xh.xdut.xcore.sp8 xh.xdut.xcore.sp9 xh.xdut.xcore.sp10 xh.xdut.xcore.sp11 xh.xdut.xcore.sp12
+ xh.xdut.xcore.sp13 xh.xdut.xcore.sp14 xh.xdut.xcore.sp15 xh.xdut.xcore.sp16 xh.xdut.xcore.sp17
+ xh.xdut.xcore.sp18 xh.xdut.xcore.sp19 xh.xdut.xcore.sp20 xh.xdut.xcore.sp21 xh.xdut.xcore.sp22
+ xh.xdut.xcore.sp23 xh.xdut.xcore.sp24 xh.xdut.xcore.sp25 xh.xdut.xcore.sp26 xh.xdut.xcore.sp27
+ xh.xdut.xcore.sp28 xh.xdut.xcore.sp29 xh.xdut.xcore.sp30
let t_step = t_record
wrdata step_window.data t_step supply
.endc

.end
