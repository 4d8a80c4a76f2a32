Output stage boost loops, Tian's probe at codes 0 and 1023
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

* code: every unary switch pair on one pair of gate lines
vsp sp 0 0
vsn sn 0 {supply}
ibp b_p 0 0
ibn b_n 0 121.1u

* probes, AC off until the control block selects a loop
vpr_up gate_up amp_up dc 0 ac 0
ipr_up 0 gate_up dc 0 ac 0
vpr_un gate_un amp_un dc 0 ac 0
ipr_un 0 gate_un dc 0 ac 0
vpr_bp gate_bp amp_bp dc 0 ac 0
ipr_bp 0 gate_bp dc 0 ac 0
vpr_bn gate_bn amp_bn dc 0 ac 0
ipr_bn 0 gate_bn dc 0 ac 0

* node and amplifier poles: the gate held by a large capacitor, current into the node
chold_up gate_up 0 1e-18
chold_un gate_un 0 1e-18
chold_bp gate_bp 0 1e-18
chold_bn gate_bn 0 1e-18
inode_up 0 u_p dc 0 ac 0
inode_un 0 u_n dc 0 ac 0
inode_bp 0 b_p dc 0 ac 0
inode_bn 0 b_n dc 0 ac 0
enode_up node_up 0 u_p 0 1
enode_un node_un 0 u_n 0 1
enode_bp node_bp 0 b_p 0 1
enode_bn node_bn 0 b_n 0 1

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

foreach code 0 1023
  if $code = 0
    alter @vsp[dc] = 0
    alter @vsn[dc] = $&supply
    alter @ibp[dc] = 0
    alter @ibn[dc] = 121.1u
  else
    alter @vsp[dc] = $&supply
    alter @vsn[dc] = 0
    alter @ibp[dc] = 121.1u
    alter @ibn[dc] = 0
  end

  foreach loop up un bp bn
    * voltage injection
    alter vpr_$loop ac = 1
    ac dec 40 10 100g
    let vx1 = v(gate_$loop)
    let ix1 = i(vpr_$loop)
    set run1 = $curplot
    alter vpr_$loop ac = 0

    * current injection
    alter ipr_$loop ac = 1
    ac dec 40 10 100g
    alter ipr_$loop ac = 0
    let vx2 = v(gate_$loop)
    let ix2 = i(vpr_$loop)
    let vx1 = {$run1}.vx1
    let ix1 = {$run1}.ix1
    let loop_gain = -1/(1-1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
    let gain_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)
    meas ac fc when gain_db=0 fall=1
    meas ac phase_fc find phase_deg when gain_db=0 fall=1
    meas ac gain_64m find gain_db at=64.0625e6
    let crossover_ghz = fc/1e9
    let pm_deg = 180 + phase_fc
    let dc_gain_db = gain_db[0]
    echo loop_{$loop}_{$code}_crossover_ghz = $&crossover_ghz
    echo loop_{$loop}_{$code}_pm_deg = $&pm_deg
    echo loop_{$loop}_{$code}_dc_gain_db = $&dc_gain_db
    echo loop_{$loop}_{$code}_gain_64m_db = $&gain_64m

    * node pole and amplifier pole, gate held
    alter chold_$loop = 1
    alter inode_$loop ac = 1
    ac dec 40 1e6 100g
    alter inode_$loop ac = 0
    alter chold_$loop = 1e-18
    let node_db = db(v(node_$loop))
    let amp_db = db(i(vpr_$loop)/v(node_$loop))
    let node_ref = node_db[0] - 3
    let amp_ref = amp_db[0] - 3
    meas ac node_pole when node_db=node_ref fall=1
    meas ac amp_pole when amp_db=amp_ref fall=1
    let node_pole_ghz = node_pole/1e9
    let amp_pole_ghz = amp_pole/1e9
    echo loop_{$loop}_{$code}_node_pole_ghz = $&node_pole_ghz
    echo loop_{$loop}_{$code}_amp_pole_ghz = $&amp_pole_ghz
  end
end
.endc
.end
