PLEDAC unary cell and binary array: trim steps, weights, output resistance and headroom

.csparam supply = {vdd}

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 62.5u
xbias iref vb_src vb_cas v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed vdd 0 bias

* unary cell, output at the combining node or on the CAL bus
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
vsel sel 0 0
vout out 0 0.6
vcal cal 0 0.9
xcell out cal sel t0 t1 t2 t3 vb_src vb_cas vdd 0 unary_source

* binary array, one bit at a time
vd0p d0p 0 0
vd1p d1p 0 0
vd2p d2p 0 0
vd3p d3p 0 0
vd4p d4p 0 0
vd0n d0n 0 {vdd}
vd1n d1n 0 {vdd}
vd2n d2n 0 {vdd}
vd3n d3n 0 {vdd}
vd4n d4n 0 {vdd}
vref_sel ref_sel 0 0
vbp b_p 0 0.6
vbn b_n 0 0.6
vref ref 0 0.9
xbin d0p d1p d2p d3p d4p d0n d1n d2n d3n d4n ref_sel b_p b_n ref vb_src vb_cas vdd 0 binary_array

.control
set num_threads=1
let nominal = 62.5e-6 / 16
let high = supply
set high = "$&high"

* combining nodes at V_CN of this corner
op
let node = v(v_cn)
set node = "$&node"
alter vout dc = $node
alter vbp dc = $node
alter vbn dc = $node

* binary bits, one at a time into b_p
setplot const
let bits = vector(5)
foreach bit 0 1 2 3 4
  alter vd{$bit}p dc = $high
  alter vd{$bit}n dc = 0
  op
  let amps = -i(vbp)
  set amps = "$&amps"
  setplot const
  let bits[$bit] = $amps
  alter vd{$bit}p dc = 0
  alter vd{$bit}n dc = $high
end
setplot const
let lsb = mean(bits) * 5 / 31
let bit_errors = bits / lsb - 2 ^ vector(5)

* unary cell against trim code, at V_CN and on the CAL bus
let run = vector(16)
let shift = vector(16)
let code = 0
while code < 16
  set code = "$&code"
  let level = (code % 2) * $high
  alter vt0 dc = $&level
  let level = (floor(code / 2) % 2) * $high
  alter vt1 dc = $&level
  let level = (floor(code / 4) % 2) * $high
  alter vt2 dc = $&level
  let level = (floor(code / 8) % 2) * $high
  alter vt3 dc = $&level
  alter vsel dc = 0
  op
  let amps = -i(vout)
  set run_amps = "$&amps"
  alter vsel dc = $high
  op
  let amps = -i(vcal)
  set cal_amps = "$&amps"
  setplot const
  let run[code] = $run_amps
  let shift[code] = ($cal_amps - $run_amps) / lsb
  let code = code + 1
end
let steps = vector(15)
let index = 0
while index < 15
  let steps[index] = run[index + 1] - run[index]
  let index = index + 1
end
let step_errors = (steps / (lsb / 4) - 1) * 100
let trim_step_error_pct = vecmax(abs(step_errors))
let trim_span_lsb = (run[15] - run[0]) / lsb
let cell_mid_lsb = run[8] / lsb
let cal_shift_lsb = vecmax(abs(shift))

* output resistance at code 8
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = $high
alter vsel dc = 0
let low_node = $node - 0.05
alter vout dc = $&low_node
op
let amps = -i(vout)
set low_amps = "$&amps"
let high_node = $node + 0.05
alter vout dc = $&high_node
op
let amps = -i(vout)
set high_amps = "$&amps"

* headroom with the output at V_CN
alter vout dc = $node
op
let source_margin = v(xcell.src) - @m.xcell.xsrc.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin = v(xcell.top) - v(xcell.src) - @m.xcell.xcas.msky130_fd_pr__nfet_01v8[vdsat]
set source_margin = "$&source_margin"
set cascode_margin = "$&cascode_margin"

* dummy and half step, parked on vdd
let dummy = @m.xbin.xpd.msky130_fd_pr__nfet_01v8[id]
let half = @m.xbin.xph.msky130_fd_pr__nfet_01v8[id]
set dummy = "$&dummy"
set half = "$&half"

* REF bus with ref_sel high
alter vref_sel dc = $high
op
let amps = -i(vref)
set ref_amps = "$&amps"

* figures
setplot const
let lsb_ua = lsb * 1e6
let cell_rout_mohm = 0.1 / ($high_amps - $low_amps) / 1e6
let v_cn_v = $node
let source_vds_margin_v = $source_margin
let cascode_vds_margin_v = $cascode_margin
let binary_worst_error_lsb = vecmax(abs(bit_errors))
let dummy_error_lsb = $dummy / lsb - 1
let half_error_lsb = $half / lsb - 0.125
let ref_error_lsb = $ref_amps / lsb - 32.125
print trim_step_error_pct trim_span_lsb cell_mid_lsb cal_shift_lsb lsb_ua
print cell_rout_mohm v_cn_v source_vds_margin_v cascode_vds_margin_v
print binary_worst_error_lsb dummy_error_lsb half_error_lsb ref_error_lsb
echo "trim step errors in percent, codes 0 to 15"
print step_errors
quit
.endc

.end
