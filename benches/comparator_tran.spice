PLEDAC comparator on the CAL and REF bus loads: offset, hysteresis and decision time

.csparam supply = {vdd}

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 62.5u
xbias iref vb_src vb_cas v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed vdd vss bias

* sequencer levels
vhigh high 0 {vdd}
vlow low 0 0

* combining nodes, held near V_CN by the boost loops
vnode node 0 0.6

* unary cells, cell 0 on CAL, every trim at mid code
xcell0 node cal high low low low high vb_src vb_cas vdd vss unary_source
xcell1 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell2 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell3 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell4 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell5 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell6 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell7 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell8 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell9 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell10 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell11 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell12 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell13 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell14 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell15 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell16 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell17 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell18 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell19 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell20 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell21 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell22 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell23 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell24 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell25 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell26 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell27 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell28 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell29 node cal low low low low high vb_src vb_cas vdd vss unary_source
xcell30 node cal low low low low high vb_src vb_cas vdd vss unary_source

* binary segment, dummy LSB and half step on REF, code 0
xbinary low low low low low high high high high high high node node ref vb_src vb_cas vdd vss binary_array

* bus wire estimates, as in the core
xwcal cal vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xwref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* test current into CAL, written by the control block
iinj cal 0 pwl(0 0 1e-9 0)

* probes for the bus capacitance
iac_cal 0 cal dc 0 ac 0
iac_ref 0 ref dc 0 ac 0

* strobe as cmp_clk: 80 ns high every 160 ns, 100 ps edges through 1 kohm
vclk clk_source 0 pulse(0 {vdd} 20n 100p 100p 79.9n 160n)
rclk clk_source clk 1k

* bus current meters
vmeter_cal cal cal_in 0
vmeter_ref ref ref_in 0

xdut cal_in ref_in clk out vdd vss comparator
* sequencer input and wire
cout out 0 5f

.control
set num_threads=1
let lsb = 62.5e-6 / 16
let half = supply / 2
set half = "$&half"

* bus capacitance at the precharge operating point
alter iac_cal ac = 1
ac lin 1 100meg 100meg
let capacitance = imag(1 / v(cal)) / (2 * pi * 100e6) * 1e15
set cal_bus_ff = "$&capacitance"
alter iac_cal ac = 0
alter iac_ref ac = 1
ac lin 1 100meg 100meg
let capacitance = imag(1 / v(ref)) / (2 * pi * 100e6) * 1e15
set ref_bus_ff = "$&capacitance"
alter iac_ref ac = 0
destroy all

* Threshold by bisection of the test current into CAL, read as the bus currents 2 ns
* before each strobe. Every test decision follows one at -1 or +1 LSB, so a memory of
* the last decision shows as hysteresis.
set found = 0
foreach preset -1 1
  set low = -1.5
  set high = 1.5
  set lows = 0
  set highs = 0
  set step = 0
  while $step < 9
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let preset_amps = $preset * lsb
    let test_amps = $middle * lsb
    alter @iinj[pwl] = [ 0 $&preset_amps 100e-9 $&preset_amps 100.1e-9 $&test_amps 300e-9 $&test_amps ]
    tran 0.1n 252n 0 0.5n
    let steady = (time gt 170e-9) & (time lt 178e-9)
    let difference = -mean((i(vmeter_cal) - i(vmeter_ref)) * steady) / mean(steady) / lsb
    let decision = v(out)[length(time) - 1]
    if $step = 0
      let level = mean(v(cal) * steady) / mean(steady)
      set cal_bus_v = "$&level"
      let level = mean(v(ref) * steady) / mean(steady)
      set ref_bus_v = "$&level"
    end
    if decision > $half
      set high = "$middle"
      set difference_high = "$&difference"
      set highs = 1
    else
      set low = "$middle"
      set difference_low = "$&difference"
      set lows = 1
    end
    destroy all
    let step = $step + 1
    set step = "$&step"
  end
  if $lows = 1
    if $highs = 1
      let offset = ($difference_high + $difference_low) / 2
      set offset_{$preset} = "$&offset"
      let found = $found + 1
      set found = "$&found"
    end
  end
end

* decision time at 0.1 LSB either side of the threshold
if $found = 2
  let crossing = ($low + $high) / 2
  let below_amps = (crossing - 0.5) * lsb
  let over_amps = (crossing + 0.1) * lsb
  let under_amps = (crossing - 0.1) * lsb
  alter @iinj[pwl] = [ 0 $&below_amps 100e-9 $&below_amps 100.1e-9 $&over_amps 260e-9 $&over_amps 260.1e-9 $&under_amps 500e-9 $&under_amps ]
  tran 0.01n 420n 0 0.5n
  let late = time lt 175e-9
  let clk_rise = vecmin(time + (v(clk) lt $half) + late)
  let out_rise = vecmin(time + (v(out) lt $half) + late)
  let late = time lt 335e-9
  let clk_second = vecmin(time + (v(clk) lt $half) + late)
  let out_fall = vecmin(time + (v(out) gt $half) + late)
  let rise_ns = (out_rise - clk_rise) * 1e9
  let fall_ns = (out_fall - clk_second) * 1e9
  let before = (time gt 170e-9) & (time lt 178e-9)
  let strobe = (time gt 180e-9) & (time lt 190e-9)
  let cal_kick_mv = (mean(v(cal) * before) / mean(before) - vecmin(v(cal) + 10 * (1 - strobe))) * 1e3
  let ref_kick_mv = (mean(v(ref) * before) / mean(before) - vecmin(v(ref) + 10 * (1 - strobe))) * 1e3

  * figures
  let comparator_offset_lsb = ($offset_-1 + $offset_1) / 2
  let comparator_hysteresis_lsb = $offset_1 - $offset_-1
  let decision_ns = rise_ns
  if fall_ns > rise_ns
    let decision_ns = fall_ns
  end
  print comparator_offset_lsb comparator_hysteresis_lsb decision_ns cal_kick_mv ref_kick_mv
else
  echo "comparator: the threshold lies outside -1.5 to +1.5 LSB of test current"
end
let cal_bus_v = $cal_bus_v
let ref_bus_v = $ref_bus_v
let cal_bus_ff = $cal_bus_ff
let ref_bus_ff = $ref_bus_ff
print cal_bus_v ref_bus_v cal_bus_ff ref_bus_ff
.endc

.end
