#!/usr/bin/env python3
# Calibration bench: the co-simulated sequencer trims cell 0 on transistors, then a sweep
#
# cal_clk stops once cell 0 is done, so the sequencer and the comparator stand still. Then
# bench switches hold the CAL and REF buses and the half-step node at 0.9 V, near the buses'
# voltage during the search, force cell 0 onto CAL and cell 1 off it, and step the trim pins of
# cell 0 through the 16 codes. A last step with cell 0 and ref_sel off reads what the
# comparator resistors alone take from each source, which is then subtracted. Holding the
# half-step node at the bus voltage leaves the REF source with the binary segment and the
# dummy. Each code is held long enough to settle, so its last point is its operating point.
# One ngspice session runs both parts and keeps one mismatch draw.

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pledac import calibrate  # noqa: E402
from pledac.ngspice import run_deck, signoff_environment  # noqa: E402
from pledac.wrdata import WaveformError, read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESET = 20e-9
CLOCK_STOP = 7.3e-6
SWEEP_START = 7.5e-6
HOLD = 200e-9
BUS_HOLD = 0.9
SETTLED = 5e-9
TRIM_PINS = [f"xh.trim{bit}" for bit in range(4)]

DECK = """PLEDAC calibration of cell 0 on transistors
.include {header}
.include {netlist}
.include {root}/netlist/pledac_core.spice
.include {root}/netlist/pledac.spice
.include {root}/benches/pledac_logic.spice
.include {root}/benches/harness.spice
.model pledac_cosim_model d_cosim(simulation="ivlng" sim_args=["{root}/build/rtl/pledac_cosim.vvp"] delay=10p)
.model forcing sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* supply, straps and reference
vdd vdd 0 {{vdd}}
vss vss 0 0
vbypass cal_bypass 0 0
vboost boost_en 0 {{vdd}}
iref vdd iref 62.5u

* clocks and reset, clk held low while the trims are searched
vclk clk_source 0 0
rclk clk_source clk 50
vcalclk cal_clk_source 0 pulse(0 {{vdd}} 0 100p 100p 39.9n 80n)
rcalclk cal_clk_source cal_clk 50
vstop stop 0 pwl(0 0 {clock_stop} 0 {clock_stop_edge} 1)
scalstop cal_clk 0 stop 0 forcing
* The logic drives every output high for its first nanosecond and low for the next. The
* corners of rst_n at 1 ns and 2 ns land a time point on each of those instants. Otherwise
* d_cosim cuts back a step that has passed them, and when the shorter step fails too, ngspice
* falls behind the time that Icarus has already reached and reports a time reversal.
vrst rst_n 0 pwl(0 0 1n 0 2n 0 {reset} 0 {reset_edge} {{vdd}})
{codes}

* converter
xh clk cal_clk rst_n cal_bypass boost_en iref code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 outp outn cal_done vdd vss pledac_bench
rloadp vdd outp 50
cloadp vdd outp 2p
rloadn vdd outn 50
cloadn vdd outn 2p

* sweep after the search
vsweep sweep 0 pwl(0 0 {start} 0 {start_edge} 1)
{forcing}
vhold_cal hold_cal 0 {hold}
shold_cal xh.xdut.xcore.cal hold_cal sweep 0 forcing
vhold_ref hold_ref 0 {hold}
shold_ref xh.xdut.xcore.ref hold_ref sweep 0 forcing
vhold_half hold_half 0 {hold}
shold_half xh.xdut.xcore.xbinary.ch hold_half sweep 0 forcing

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd xh.cmp_clk xh.cal_sel0 {trims} i(vhold_cal) i(vhold_ref)
tran 1n {stop} 0 10n
let supply = v(vdd)
let cmp_clk = v(xh.cmp_clk)
let cal_sel = v(xh.cal_sel0)
let cell = -i(vhold_cal)
let target = -i(vhold_ref)
wrdata calibrate.data supply cmp_clk cal_sel cell target {trims}
.endc
.end
"""


def seconds(value):
    return f"{value * 1e9:.3f}n"


def forcing_lines():
    """Sources that take over cell 0's trim pins and the selects once the sweep starts."""
    lines = []
    for bit, pin in enumerate(TRIM_PINS):
        points = ["0 0"]
        for code in range(calibrate.CODES):
            start = SWEEP_START + code * HOLD
            level = "{vdd}" if (code >> bit) & 1 else "0"
            points += [f"{seconds(start + 0.1e-9)} {level}", f"{seconds(start + HOLD)} {level}"]
        lines.append(f"vforce_trim{bit} force_trim{bit} 0 pwl({' '.join(points)})")
        lines.append(f"sforce_trim{bit} {pin} force_trim{bit} sweep 0 forcing")
    off = SWEEP_START + calibrate.CODES * HOLD
    lines += [f"vforce_select force_select 0 pwl(0 {{vdd}} {seconds(off)} {{vdd}} {seconds(off + 0.1e-9)} 0)",
              "sforce_select0 xh.cal_sel0 force_select sweep 0 forcing",
              "sforce_reference xh.ref_sel force_select sweep 0 forcing",
              "sforce_select1 xh.cal_sel1 0 sweep 0 forcing"]
    return "\n".join(lines)


def main():
    try:
        folder, header, netlist = signoff_environment()
    except WaveformError as problem:
        print(f"calibrate: {problem}")
        return 2
    stop = SWEEP_START + (calibrate.CODES + 1) * HOLD
    codes = "\n".join(f"vcode{bit} code{bit} 0 0" for bit in range(10))
    deck = DECK.format(header=header, netlist=netlist, root=ROOT, codes=codes, forcing=forcing_lines(),
                       clock_stop=seconds(CLOCK_STOP), clock_stop_edge=seconds(CLOCK_STOP + 0.1e-9),
                       reset=seconds(RESET), reset_edge=seconds(RESET + 0.1e-9),
                       start=seconds(SWEEP_START), start_edge=seconds(SWEEP_START + 0.1e-9),
                       trims=" ".join(TRIM_PINS), stop=seconds(stop), hold=BUS_HOLD)

    try:
        run_deck(deck, folder, "calibrate")
        wave = read_wrdata(folder / "calibrate.data", ["time", "supply", "cmp_clk", "cal_sel", "cell", "target",
                                                       *TRIM_PINS])

        # the logic's first two nanoseconds hold no decision, so the record starts at reset
        after_reset = wave["time"] > RESET
        wave = {name: values[after_reset] for name, values in wave.items()}
        time = wave["time"]
        supply = float(np.median(wave["supply"]))
        start, end = calibrate.search_window(time, wave["cal_sel"], supply)
        if end >= CLOCK_STOP:
            raise WaveformError(f"search of cell 0 ended at {end * 1e6:.3f} us, after cal_clk was stopped")
        strobes = calibrate.rising_edges(time, wave["cmp_clk"], supply, start, end)
        trims = [wave[pin] for pin in TRIM_PINS]
        inside = (time >= start) & (time <= end)
        moved = any(np.ptp(calibrate.digital(trim[inside], supply)) > 0 for trim in trims)
        found = calibrate.code_at(time, trims, supply, 0.5 * (end + CLOCK_STOP))

        samples = SWEEP_START + (np.arange(calibrate.CODES + 1) + 1) * HOLD - SETTLED
        cell = np.interp(samples, time, wave["cell"])
        target = np.interp(samples, time, wave["target"])
        swept = calibrate.residuals(cell[:-1] - cell[-1], target[:-1] - target[-1])
    except WaveformError as problem:
        print(f"calibrate: {problem}")
        return 1

    # A search that ran but breaks a validity rule gives no residual, and is no failed simulation.
    try:
        result = calibrate.judge(found, strobes, moved, swept)
    except WaveformError as problem:
        print(f"calibrate: {problem}")
        print(f"code = {found}")
        print(f"best_code = {int(np.argmin(np.abs(swept)))}")
        return 0

    print(f"search_start_us = {start * 1e6:.3f}")
    print(f"search_end_us = {end * 1e6:.3f}")
    print(f"strobes = {strobes}")
    print(f"code = {result.code}")
    print(f"best_code = {result.best}")
    print(f"untrimmed_lsb = {swept[8]:.4f}")
    print(f"signed_residual_lsb = {result.residual:.4f}")
    print(f"residual_lsb = {abs(result.residual):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
