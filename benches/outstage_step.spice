Output stage step, every unary cell from u_n to u_p at once
* corner
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.option temp=27
.param supply=1.8
.csparam supply={supply}
.include ../netlist/boost_amp.spice
.include ../netlist/outstage.spice

* supply and loads
vdd vdd 0 {supply}
vss vss 0 0
rlp vdd outp 50
clp vdd outp 2p
rln vdd outn 50
cln vdd outn 2p

* bias stand-ins, reference devices fed by ideal currents
vcn v_cn 0 0.6
ivg vdd vg_fixed 200u
xvg vg_fixed vg_fixed v_cn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
itail vb_tail 0 100u
xtail vb_tail vb_tail vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpcs pc_src 0 {supply-0.22}
ipc vb_pc 0 100u
xpc vb_pc vb_pc pc_src vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
ins vdd vb_ns 100u
xns vb_ns vb_ns vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vncs nc_src 0 0.22
inc vdd vb_nc 100u
xnc vb_nc vb_nc nc_src vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
ika vdd vb_ka 100u
xka vb_ka vb_ka vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The reference is drawn at the cell's width, because a 2 um device sets a different
* current density in the 64 um source.
isrc vdd vb_src 125u
xsrc vb_src vb_src vss vss sky130_fd_pr__nfet_01v8 w=64 l=2.6 ad=18.56 as=18.56 pd=128.58 ps=128.58
vcss cas_src 0 0.3
icas vdd vb_cas 12.5u
xcas vb_cas vb_cas cas_src vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ven boost_en 0 {supply}

* code 0 to 1023, sp rising before sn falls so the pair crosses high
vsp sp 0 pwl(0 0 2n 0 2.1n {supply})
vsn sn 0 pwl(0 {supply} 2.06n {supply} 2.16n 0)
ibp b_p 0 pwl(0 0 2n 0 2.1n 121.1u)
ibn b_n 0 pwl(0 121.1u 2n 121.1u 2.1n 0)

* loops closed
vpr_up gate_up amp_up 0
vpr_un gate_un amp_un 0
vpr_bp gate_bp amp_bp 0
vpr_bn gate_bn amp_bn 0

* unary cell stand-in, 32 LSB with its cascode and run switch
.subckt cell out vb_src vb_cas vdd vss
xs src vb_src vss vss sky130_fd_pr__nfet_01v8 w=64 l=2.6 ad=18.56 as=18.56 pd=128.58 ps=128.58
xc top vb_cas src vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr out vdd top vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cell

* cells
xcell0 cs0 vb_src vb_cas vdd vss cell
xcell1 cs1 vb_src vb_cas vdd vss cell
xcell2 cs2 vb_src vb_cas vdd vss cell
xcell3 cs3 vb_src vb_cas vdd vss cell
xcell4 cs4 vb_src vb_cas vdd vss cell
xcell5 cs5 vb_src vb_cas vdd vss cell
xcell6 cs6 vb_src vb_cas vdd vss cell
xcell7 cs7 vb_src vb_cas vdd vss cell
xcell8 cs8 vb_src vb_cas vdd vss cell
xcell9 cs9 vb_src vb_cas vdd vss cell
xcell10 cs10 vb_src vb_cas vdd vss cell
xcell11 cs11 vb_src vb_cas vdd vss cell
xcell12 cs12 vb_src vb_cas vdd vss cell
xcell13 cs13 vb_src vb_cas vdd vss cell
xcell14 cs14 vb_src vb_cas vdd vss cell
xcell15 cs15 vb_src vb_cas vdd vss cell
xcell16 cs16 vb_src vb_cas vdd vss cell
xcell17 cs17 vb_src vb_cas vdd vss cell
xcell18 cs18 vb_src vb_cas vdd vss cell
xcell19 cs19 vb_src vb_cas vdd vss cell
xcell20 cs20 vb_src vb_cas vdd vss cell
xcell21 cs21 vb_src vb_cas vdd vss cell
xcell22 cs22 vb_src vb_cas vdd vss cell
xcell23 cs23 vb_src vb_cas vdd vss cell
xcell24 cs24 vb_src vb_cas vdd vss cell
xcell25 cs25 vb_src vb_cas vdd vss cell
xcell26 cs26 vb_src vb_cas vdd vss cell
xcell27 cs27 vb_src vb_cas vdd vss cell
xcell28 cs28 vb_src vb_cas vdd vss cell
xcell29 cs29 vb_src vb_cas vdd vss cell
xcell30 cs30 vb_src vb_cas vdd vss cell

* output stage
xout cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 cs16 cs17 cs18 cs19 cs20
+ cs21 cs22 cs23 cs24 cs25 cs26 cs27 cs28 cs29 cs30 sp sp sp sp sp sp sp sp sp sp sp sp sp sp sp sp
+ sp sp sp sp sp sp sp sp sp sp sp sp sp sp sp sn sn sn sn sn sn sn sn sn sn sn sn sn sn sn sn sn sn
+ sn sn sn sn sn sn sn sn sn sn sn sn sn b_p b_n u_p u_n outp outn amp_up amp_un amp_bp amp_bn gate_up
+ gate_un gate_bp gate_bn v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed boost_en vdd vss outstage

.control
set num_threads=1
save v(u_p) v(u_n) v(b_p) v(b_n) v(outp) v(outn) v(gate_up) v(gate_un) v(gate_bp) v(gate_bn)
+ v(sp) v(sn) @m.xout.xaup.xtop_r.msky130_fd_pr__pfet_01v8[vdsat]
tran 2p 7n 0 2p

* timing reference, middle of the sp edge
let t0 = 2.05n
let node_up = v(u_p)
let node_un = v(u_n)
let node_bp = v(b_p)
let node_bn = v(b_n)
let out_diff = v(outp) - v(outn)
meas tran up_before find node_up at=1.9n
meas tran un_before find node_un at=1.9n
meas tran bp_before find node_bp at=1.9n
meas tran bn_before find node_bn at=1.9n
meas tran up_after find node_up at=3.55n
meas tran un_after find node_un at=3.55n
meas tran bp_after find node_bp at=3.55n
meas tran bn_after find node_bn at=3.55n
meas tran up_low min node_up from=2n to=7n
meas tran un_high max node_un from=2n to=7n
meas tran diff_before find out_diff at=1.9n
meas tran diff_final find out_diff at=7n
meas tran gate_final find v(gate_up) at=7n
let dip_mv = 1000*(up_before - up_low)
let rise_mv = 1000*(un_high - un_before)
let dev_up = 1000*abs(up_after - up_before)
let dev_un = 1000*abs(un_after - un_before)
let dev_bp = 1000*abs(bp_after - bp_before)
let dev_bn = 1000*abs(bn_after - bn_before)
let node_dev_mv = vecmax(dev_up)
if dev_un > node_dev_mv
  let node_dev_mv = dev_un
end
if dev_bp > node_dev_mv
  let node_dev_mv = dev_bp
end
if dev_bn > node_dev_mv
  let node_dev_mv = dev_bn
end
let swing = diff_final - diff_before

* last exit from a 1 LSB band around the final value
let band = 0.39m
let error = abs(out_diff - diff_final)
meas tran settle_at when error=band cross=last
let settle_ns = (settle_at - t0)/1n

* gate against the amplifier's ceiling, vdd less the top device's V_DSAT
meas tran top_vdsat find @m.xout.xaup.xtop_r.msky130_fd_pr__pfet_01v8[vdsat] at=7n
let ceiling = $&supply - abs(top_vdsat)
let gate_margin_mv = 1000*(ceiling - gate_final)

* no figures unless the output really stepped
echo step_swing_v = $&swing
if abs(swing) >= 0.36
  echo step_node_low_v = $&up_low
  echo step_dip_mv = $&dip_mv
  echo step_rise_un_mv = $&rise_mv
  echo step_dev_up_mv = $&dev_up
  echo step_dev_un_mv = $&dev_un
  echo step_dev_bp_mv = $&dev_bp
  echo step_dev_bn_mv = $&dev_bn
  echo step_node_dev_mv = $&node_dev_mv
  echo step_settle_ns = $&settle_ns
end
echo step_gate_up_v = $&gate_final
echo step_ceiling_v = $&ceiling
echo step_gate_margin_mv = $&gate_margin_mv
.endc
.end
