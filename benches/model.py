#!/usr/bin/env python3
# Static model bench: the currents and the comparator of one mismatch sample, then the model

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pledac import model  # noqa: E402
from pledac.linearity import linearity  # noqa: E402
from pledac.ngspice import run_deck, signoff_environment  # noqa: E402
from pledac.wrdata import WaveformError  # noqa: E402

CELLS = model.CELLS
BRANCH_CODES = [0] + [1 << bit for bit in range(model.TRIM_BITS)]
BISECTION_STEPS = 6
SEARCH_RANGE_LSB = 0.75
STROBE = 1e-9
STOP = 9e-9

CIRCUIT = """PLEDAC static model: cells, trim branches, comparator offset and noise of one sample
.include {header}
.include {netlist}
.model hold sw(vt=0.5 vh=0.1 ron=0.01 roff=1e12)

.csparam supply = {{vdd}}

* supply and reference
vdd vdd 0 {{vdd}}
vss vss 0 0
iref vdd iref 62.5u
xbias iref vb_src vb_cas v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed vdd vss bias

* sequencer levels, trims at mid code, cell 0 selected
vhigh high 0 {{vdd}}
vlow low 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {{vdd}}
vref_sel ref_sel 0 {{vdd}}
{selects}

* combining nodes, held at V_CN as by the boost loops
vnode node 0 0.6
vbn bnode 0 0.6

* unary cells, each through its own meter onto CAL, and on its run path through a copy of its
* switch in the output stage (4 um, gate at the supply) onto the node
{cells}

* binary segment, dummy LSB and half step on REF, code 0
xbinary low low low low low high high high high high ref_sel node bnode ref_array vb_src vb_cas vdd vss binary_array
vmeter_array ref_array ref 0

* bus wire estimates, as in the core
xwcal cal vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xwref ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* bus holds for the operating points, open during the comparator runs
vhold_on hold_on 0 0
vhold_cal hold_cal 0 0.9
shold_cal cal hold_cal hold_on 0 hold
vhold_ref hold_ref 0 0.9
shold_ref ref hold_ref hold_on 0 hold

* test currents into CAL: one LSB for the transresistance, the offset's bisection and .noise
iprobe cal 0 dc 0
itest cal 0 dc 0 ac 1

* one strobe as cmp_clk, 100 ps edges through 1 kohm
vclk clk_source 0 pulse(0 {{vdd}} {strobe} 100p 100p 20n 40n)
rclk clk_source clk 1k

* comparator with current meters at its inputs
vmeter_cal cal cal_in 0
vmeter_ref ref ref_in 0
xcomparator cal_in ref_in clk out vdd vss comparator
cout out 0 5f

.control
set num_threads=1
set numdgt=12
let lsb = 62.5e-6 / 16
set lsb = "$&lsb"
let high = supply
set high = "$&high"

* combining nodes at V_CN of this corner
op
let node = v(v_cn)
set node = "$&node"
let v_cn_v = v(v_cn)
print v_cn_v
alter vnode dc = $node
alter vbn dc = $node

* buses during a search: cell 0 on CAL, REF on, clk low
op
let bus = (v(cal) + v(ref)) / 2
set bus = "$&bus"
let cal_free = v(cal)
set cal_free = "$&cal_free"
let cal_bus_v = v(cal)
let ref_bus_v = v(ref)
print cal_bus_v ref_bus_v

* transresistance of the CAL bus, one LSB drawn more
alter iprobe dc = $lsb
op
let transresistance = ($cal_free - v(cal)) / $lsb
print transresistance
alter iprobe dc = 0

* noise at the latch inputs with clk low, the state in which the buses are sampled
noise v(cal_in, ref_in) itest dec 20 1k 20g
let noise_v_rms = onoise_total
print noise_v_rms
destroy all

* cells, branches and references on the held buses
alter vhold_cal dc = $bus
alter vhold_ref dc = $bus
alter vhold_on dc = 1
{select_all}
{branch_ops}

* every cell on its run path at mid code, and the binary bits onto b_n at V_CN, each read at
* its own switch, as the converter runs
{select_none}
{mid_code}
alter vhold_on dc = 0
alter vref_sel dc = 0
op
{run_reads}
{bit_reads}
alter vref_sel dc = $high
destroy all

* back to the search state of cell 0 at mid code, buses free
alter vsel0 dc = $high

* KLU only from here on, since it breaks .noise. It gave the same offsets in a tenth less time.
option klu

* Threshold by bisection of the test current into CAL. Each run is one strobe from the
* precharged state, since the buses settle within a few nanoseconds of the strobe before it.
set low = -{range}
set high_end = {range}
set lows = 0
set highs = 0
set undecided = 0
set step = 0
while $step < {steps}
  let middle = ($low + $high_end) / 2
  set middle = "$&middle"
  let test_amps = $middle * $lsb
  alter itest dc = $&test_amps
  tran 0.02n {stop} 0 0.2n
  let before = time lt {strobe}
  let difference = -mean((i(vmeter_cal) - i(vmeter_ref)) * before) / mean(before) / $lsb
  let decision = v(out)[length(time) - 1] / $high
  if decision > 0.9
    set high_end = "$middle"
    set difference_high = "$&difference"
    set highs = 1
  else
    if decision < 0.1
      set low = "$middle"
      set difference_low = "$&difference"
      set lows = 1
    else
      set undecided = 1
    end
  end
  destroy all
  let step = $step + 1
  set step = "$&step"
end
if $undecided = 0
  if $lows = 1
    if $highs = 1
      let offset_lsb = ($difference_high + $difference_low) / 2
      print offset_lsb
    end
  end
end
if $undecided = 1
  echo "model: a strobe left the comparator's output between the rails"
end
quit
.endc

.end
"""


NOMINAL = """PLEDAC static model: nominal cell and binary currents at V_CN
.include {header}
.include {netlist}

.csparam supply = {{vdd}}

* supply and reference
vdd vdd 0 {{vdd}}
vss vss 0 0
iref vdd iref 62.5u
xbias iref vb_src vb_cas v_cn vb_tail vb_pc vb_nc vb_ns vb_ka vg_fixed vdd vss bias

* one unary cell and the binary array in their run paths, every bit on b_n
vhigh high 0 {{vdd}}
vlow low 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vnode node 0 0.6
vbn bnode 0 0.6
xcell node cal low t0 t1 t2 t3 vb_src vb_cas vdd vss unary_source
vcal cal 0 0.9
xbinary low low low low low high high high high high low node bnode ref vb_src vb_cas vdd vss binary_array
vref ref 0 0.9

.control
set num_threads=1
set numdgt=12
let high = supply
set high = "$&high"
op
let node = v(v_cn)
set node = "$&node"
alter vnode dc = $node
alter vbn dc = $node
{branch_ops}
{bit_reads}
quit
.endc

.end
"""


def nominal_header(header, folder):
    """The sample's header with mismatch switched off, for the nominal currents."""
    text = pathlib.Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=\d", text, re.MULTILINE):
        raise WaveformError(f"{header} sets no MC_MM_SWITCH, so mismatch cannot be switched off")
    path = pathlib.Path(folder) / "nominal_header.spice"
    path.write_text(re.sub(r"^\.param MC_MM_SWITCH=\d", ".param MC_MM_SWITCH=0", text, flags=re.MULTILINE))
    return path


def nominal_operating_points():
    """The lone cell's current at V_CN for each trim branch state."""
    blocks = []
    for code in BRANCH_CODES:
        blocks.append("\n".join([trim_levels(code), "op", f"let nominal_{code} = -i(vnode)",
                                  f"print nominal_{code}"]))
    return "\n".join(blocks)


def unary_lines():
    selects = "\n".join(f"vsel{k} sel{k} 0 {'{vdd}' if k == 0 else 0}" for k in range(CELLS))
    cells = "\n".join(f"xcell{k} run{k} cal{k} sel{k} t0 t1 t2 t3 vb_src vb_cas vdd vss unary_source\n"
                      f"vmeter{k} cal{k} cal 0\n"
                      f"xsteer{k} steer{k} vdd run{k} vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 "
                      f"pd=4.58 ps=9.16\n"
                      f"vrun{k} node steer{k} 0" for k in range(CELLS))
    return selects, cells


def trim_levels(code):
    return "\n".join(f"alter vt{bit} dc = {'$high' if (code >> bit) & 1 else 0}" for bit in range(model.TRIM_BITS))


def branch_operating_points():
    """One operating point per trim branch state, every cell on the held CAL bus at once."""
    blocks = []
    for code in BRANCH_CODES:
        lines = [trim_levels(code), "op"]
        for k in range(CELLS):
            lines += [f"let cell_{code}_{k} = -i(vmeter{k})", f"print cell_{code}_{k}"]
        if code == 0:
            lines += ["let reference = -i(vmeter_array)",
                      "let dummy = @m.xbinary.xfd.msky130_fd_pr__nfet_01v8[id]",
                      "let half_step = @m.xbinary.xfh.msky130_fd_pr__nfet_01v8[id]",
                      "print reference dummy half_step"]
        lines.append("destroy all")
        blocks.append("\n".join(lines))
    return "\n".join(blocks)


def run_reads():
    return "\n".join(f"let run_{k} = i(vrun{k})\nprint run_{k}" for k in range(CELLS))


def bit_reads():
    lines = []
    for bit in range(len(model.BINARY_WEIGHTS)):
        lines += [f"let bit_{bit} = @m.xbinary.xn{bit}.msky130_fd_pr__nfet_01v8[id]", f"print bit_{bit}"]
    return "\n".join(lines)


def deck(header, netlist):
    selects, cells = unary_lines()
    return CIRCUIT.format(header=header, netlist=netlist, selects=selects, cells=cells,
                          select_all="\n".join(f"alter vsel{k} dc = $high" for k in range(CELLS)),
                          select_none="\n".join(f"alter vsel{k} dc = 0" for k in range(CELLS)),
                          mid_code=trim_levels(model.TRIM_MID), run_reads=run_reads(),
                          branch_ops=branch_operating_points(), bit_reads=bit_reads(),
                          range=SEARCH_RANGE_LSB, steps=BISECTION_STEPS, strobe=STROBE, stop=STOP)


def nominal_deck(header, netlist):
    return NOMINAL.format(header=header, netlist=netlist, branch_ops=nominal_operating_points(),
                          bit_reads=bit_reads())


def printed_to(text, path):
    """Each print of the control script sent to a file of its own, one name a line.

    ngspice writes its notes on stderr into the log unbuffered, and one landed inside a printed
    number, so the values do not go through the log.
    """
    def one_per_line(match):
        return "\n".join(f"{match.group(1)}print {name} >> {path}" for name in match.group(2).split())
    return re.sub(r"^(\s*)print (.+)$", one_per_line, text, flags=re.MULTILINE)


def run_for_values(text, folder, name):
    """Run a deck and read back the values it printed."""
    path = pathlib.Path(folder) / f"{name}.values"
    path.unlink(missing_ok=True)
    run_deck(printed_to(text, path.name), folder, name)
    if not path.is_file():
        raise WaveformError(f"{name} printed no values")
    return printed_values(path.read_text())


def printed_values(text):
    """Every 'name = number' line, the last one of each name kept."""
    values = {}
    for name, number in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            values[name] = float(number)
        except ValueError:
            continue
    return values


def take(values, name):
    if name not in values:
        raise WaveformError(f"the run printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise WaveformError(f"{name} is {value}")
    return value


def measurements(values):
    """Unary cells, binary bits and the REF bus current, in amps."""
    cells = []
    for k in range(CELLS):
        fixed = take(values, f"cell_0_{k}")
        branches = [take(values, f"cell_{code}_{k}") - fixed for code in BRANCH_CODES[1:]]
        calibrated = model.Cell(fixed, tuple(branches))
        cells.append(model.Cell(fixed, tuple(branches),
                                take(values, f"run_{k}") - model.cell_current(calibrated, model.TRIM_MID)))
    return cells, binary_bits(values), take(values, "reference")


def binary_bits(values):
    return [take(values, f"bit_{bit}") for bit in range(len(model.BINARY_WEIGHTS))]


def nominal_measurements(values):
    fixed = take(values, "nominal_0")
    cell = model.Cell(fixed, tuple(take(values, f"nominal_{code}") - fixed for code in BRANCH_CODES[1:]))
    return cell, binary_bits(values)


def write_transfer(path, cells, codes, binary):
    """DNL and INL of every code before and after calibration, for the datasheet's plot."""
    before = linearity(model.transfer(cells, [model.TRIM_MID] * CELLS, binary), length=model.CODES)
    after = linearity(model.transfer(cells, codes, binary), length=model.CODES)
    with open(path, "w") as out:
        out.write("code,dnl_raw_lsb,inl_raw_lsb,dnl_cal_lsb,inl_cal_lsb\n")
        for code in range(model.CODES):
            dnl = (before.dnl[code], after.dnl[code]) if code < model.CODES - 1 else (0.0, 0.0)
            out.write(f"{code},{dnl[0]:.5f},{before.inl[code]:.5f},{dnl[1]:.5f},{after.inl[code]:.5f}\n")


def main():
    try:
        folder, header, netlist = signoff_environment()
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        values = run_for_values(deck(header, netlist), folder, "model")
        cells, binary, reference = measurements(values)
        dummy = take(values, "dummy")
        half_step = take(values, "half_step")
        offset_lsb = take(values, "offset_lsb")
        transresistance = take(values, "transresistance")
        noise_v = take(values, "noise_v_rms")
        nominal = run_for_values(nominal_deck(nominal_header(header, folder), netlist), folder, "nominal")
        nominal_cell, nominal_binary = nominal_measurements(nominal)
    except WaveformError as problem:
        print(f"model: {problem}")
        return 1

    lsb = model.LSB
    volts_per_lsb = transresistance * lsb
    comparator = model.Comparator(offset_lsb=offset_lsb, noise_lsb=noise_v / volts_per_lsb)
    try:
        result = model.evaluate(cells, binary, reference, comparator, seed)
        write_transfer(folder / "model_transfer.csv", cells, result.codes, binary)
        sfdr_db = model.static_sfdr([nominal_cell] * model.CELLS, [model.TRIM_MID] * model.CELLS, nominal_binary)
    except model.ModelError as problem:
        print(f"model: {problem}")
        return 1

    print(f"v_cn_v = {take(values, 'v_cn_v'):.4f}")
    print(f"cal_bus_v = {take(values, 'cal_bus_v'):.4f}")
    print(f"dummy_error_lsb = {dummy / lsb - 1:.4f}")
    print(f"half_step_error_lsb = {half_step / lsb - model.HALF_STEP_LSB:.4f}")
    print(f"reference_lsb = {reference / lsb:.4f}")
    print(f"run_shift_max_lsb = {max(abs(cell.run_shift) for cell in cells) / lsb:.4f}")
    print(f"dnl_raw_lsb = {result.dnl_raw:.4f}")
    print(f"inl_raw_lsb = {result.inl_raw:.4f}")
    print(f"dnl_cal_lsb = {result.dnl_cal:.4f}")
    print(f"inl_cal_lsb = {result.inl_cal:.4f}")
    print(f"dnl_cal_offset_high_lsb = {result.dnl_offset_high:.4f}")
    print(f"dnl_cal_offset_low_lsb = {result.dnl_offset_low:.4f}")
    print(f"offset_mv = {offset_lsb * volts_per_lsb * 1e3:.3f}")
    print(f"offset_lsb = {offset_lsb:.4f}")
    print(f"transresistance_mv_per_lsb = {volts_per_lsb * 1e3:.3f}")
    print("* noise: an estimate by .noise of v(cal) - v(ref) at the latch inputs from 1 kHz to 20 GHz, with clk low "
          "(precharge), cell 0 on CAL and REF on; ngspice has no periodic noise, so the latch's own noise "
          "while it regenerates is not in it")
    print(f"noise_mv_rms = {noise_v * 1e3:.4f}")
    print(f"noise_lsb_rms = {comparator.noise_lsb:.5f}")
    print(f"sfdr_db = {sfdr_db:.2f}")
    for k, code in enumerate(result.codes):
        print(f"trim_code_{k} = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
