#!/usr/bin/env python3
# Conversion benches (sfdr, step, function): the recorded RTL drives the whole converter on transistors

import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pledac import bench_timing as timing  # noqa: E402
from pledac import dynamic, function, headroom, logic_record, spectrum, step  # noqa: E402
from pledac.floorplan import centroid_order  # noqa: E402
from pledac.linearity import LinearityError  # noqa: E402
from pledac.ngspice import finish_deck, signoff_environment, signoff_folder, start_deck  # noqa: E402
from pledac.spice_text import numbered, wrap  # noqa: E402
from pledac.wrdata import WaveformError, read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = "xdut.xcore"

# Tolerances are set here on purpose, per bench. The tight set of each is its convergence run in the
# README: a tenth of the relative tolerance and half the largest step. The step and SFDR need the finer
# set: at reltol 1e-3 the settling time, the last exit from a band of 0.39 mV, moved by 7%, and the
# SFDR by 1.6 dB. Their tight set keeps the absolute tolerances: with abstol 1e-14 and vntol 1e-8 as
# well, the tight SFDR run on the extracted stage stopped at 356 ns (time step too small).
# The SFDR run alone takes trtol 4, which nearly halves its time points, and the SFDR at tt moved by
# 0.05 dB. Note that trtol 7 moved it by 0.6 dB, and so did abstol 1e-12 with vntol 1e-6 at trtol 3.
COARSE = ".options reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=1 klu"
FINE = ".options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=1 klu"
FINE_SPECTRUM = ".options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=4 klu"
FINE_TIGHT = ".options reltol=1e-5 abstol=1e-13 vntol=1e-7 trtol=1 klu"
TOLERANCES = {
    "sfdr": {"normal": (FINE_SPECTRUM, "1n"), "tight": (FINE_TIGHT, "0.5n")},
    "dynamic": {"normal": (FINE_SPECTRUM, "1n"), "tight": (FINE_TIGHT, "0.5n")},
    "function": {"normal": (COARSE, "1n"), "tight": (FINE, "0.5n")},
    "step": {"normal": (FINE, "1n"), "tight": (FINE_TIGHT, "0.5n")},
}

DECK = """PLEDAC {title}
.include {header}
.include {netlist}
.include {root}/netlist/pledac_core.spice
.include {root}/netlist/pledac.spice
{options}

* supply, strap and reference
* The supply net is vdda, because ngspice turns a node named like the parameter vdd into a new
* node on a continued instance line.
vdd vdda 0 {{vdd}}
vss vss 0 0
vboost boost_en 0 {{vdd}}
iref vdda iref 62.5u

* clk through the driver's 50 ohm
vclk clk_source 0 pulse(0 {{vdd}} {clock_delay} {edge} {edge} {high} {period})
rclk clk_source clk 50

* logic outputs recorded from the RTL
{logic}

* converter
{converter}

* load, 50 ohm and 2 pF per side to the supply
rloadp vdda outp 50
cloadp vdda outp 2p
rloadn vdda outn 50
cloadn vdda outn 2p

.control
set wr_singlescale
set wr_vecnames
save {saves}
tran 100p {stop} 0 {max_step}
{lets}
wrdata {name}.data {columns}
rusage all
.endc
.end
"""

LOGIC_PINS = (numbered("therm", 31) + numbered("bin", 5) + numbered("trim", 124) + numbered("cal_sel", 31)
              + ["ref_sel", "cmp_clk"])
NODES = {
    "node_up": f"{CORE}.u_p",
    "node_un": f"{CORE}.u_n",
    "node_bp": f"{CORE}.b_p",
    "node_bn": f"{CORE}.b_n",
    "gate_up": "xdut.gate_up",
    "gate_un": "xdut.gate_un",
    "v_cn": f"{CORE}.v_cn",
    "vb_pc": f"{CORE}.vb_pc",
    "vb_nc": f"{CORE}.vb_nc",
    "vg_fixed": f"{CORE}.vg_fixed",
    # The tail gate is read on vb_tail, which it equals, since its transmission gate carries no DC
    # current.
    "tail_gate": f"{CORE}.vb_tail",
}
# inside the output stage, named as in the schematic or as the extraction flattens them
INNER = {
    "top_gate": "top_gate",
    "topl_gate": "topl_gate",
    "tail_up": "xaup.tail",
    "mirror": "xaup.mirror",
    "fold_l": "xaup.fold_l",
    "fold_r": "xaup.fold_r",
    "reg": "xaup.reg",
}
SWITCHES = [f"{CORE}.sp{k}" for k in range(31)]
SWITCHES_N = [f"{CORE}.sn{k}" for k in range(31)]


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def write_deck(name, codes, stop, saves, lets, columns, header, netlist, tolerance, changes):
    options, max_step = TOLERANCES[name][tolerance]
    converter = wrap(["xdut", "clk", "iref", "boost_en"] + LOGIC_PINS + ["cmp_out", "outp", "outn", "vdda", "vss",
                                                                       "pledac"])
    return DECK.format(
        title=f"{name}, the recorded RTL driving the whole converter", header=header, netlist=netlist, root=ROOT,
        options=options, clock_delay=ns(timing.CLOCK_DELAY), edge=ns(timing.CLOCK_EDGE),
        high=ns(timing.CLOCK_HIGH), period=ns(timing.PERIOD), logic=logic_record.sources(changes),
        converter=converter, saves=wrap(saves), stop=ns(stop), max_step=max_step, lets="\n".join(lets),
        name=name, columns=wrap(columns))


def sfdr_figures(folder, header):
    result = spectrum.sfdr_from_files(folder / "sfdr.data", folder / "sfdr_window.data")
    with (folder / "sfdr_spectrum.csv").open("w") as out:
        out.write("bin,frequency_mhz,dbc\n")
        for number, amplitude in enumerate(result.bins):
            level = 20 * math.log10(max(amplitude, 1e-12) / result.fund_v)
            frequency = number / (spectrum.RECORD_PERIODS * spectrum.SAMPLE_PERIOD) / 1e6
            out.write(f"{number},{frequency:.4f},{level:.2f}\n")

    wave = read_wrdata(folder / "sfdr.data", ["time", "supply", "supply_current"])
    window = read_wrdata(folder / "sfdr_window.data", ["t_start", "period"])
    t_start, period = float(window["t_start"][0]), float(window["period"][0])
    inside = (wave["time"] >= t_start) & (wave["time"] <= t_start + spectrum.RECORD_PERIODS * period)
    time = wave["time"][inside]
    power = -np.trapezoid(wave["supply"][inside] * wave["supply_current"][inside], time) / (time[-1] - time[0])
    print(f"fund_v = {result.fund_v:.6g}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"power_mw = {power * 1e3:.3f}")
    if not spectrum.fundamental_valid(result.fund_v):
        raise WaveformError(f"fundamental is {result.fund_v:.4g} V peak, not within {spectrum.VALID_WINDOW_DB:g} dB "
                            f"of {spectrum.FULL_SCALE_PEAK:g} V, so no SFDR is given")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    return result


def model_inputs(folder):
    """The dynamic model with its inputs from the short core run in folder/dynamic."""
    if (folder / "dynamic" / "failed").exists():
        raise WaveformError((folder / "dynamic" / "failed").read_text().strip())
    codes = dynamic.dynamic_codes()
    t0s = [timing.t0(k) for k in range(len(codes))]
    wave = read_wrdata(folder / "dynamic" / "dynamic.data", ["time", "vdiff", *SWITCHES, *SWITCHES_N])
    time, vdiff = wave["time"], wave["vdiff"]

    settled = {}
    for code, level in dynamic.settled_levels(time, vdiff, codes, t0s, timing.PERIOD):
        settled.setdefault(code, []).append(level)
    by_code = {code: float(np.mean(levels)) for code, levels in settled.items()}
    levels = dynamic.fit_levels(list(by_code), list(by_code.values()))
    instants = dynamic.switching_instants(time, [wave[name] for name in SWITCHES], [wave[name] for name in SWITCHES_N],
                                          codes, t0s, timing.PERIOD)
    table = dynamic.measure_transitions(time, vdiff, codes, t0s, timing.PERIOD, by_code, instants)
    return dynamic.Model(levels, instants, table)


def model_figures(folder, transistor):
    """Model SFDR from the core run, and its gap to the transistor figure when that exists."""
    model = model_inputs(folder)
    codes = timing.tone_codes()
    t0s = [timing.t0(k) for k in range(len(codes))]
    t_start = timing.t0(timing.SFDR_SETTLE)
    tone = lambda variant, transition=True: dynamic.model_spectrum(variant, codes, t0s, t_start, timing.PERIOD,
                                                                   transition)

    full = tone(model)
    without = tone(model, transition=False)
    swing = float(model.levels([dynamic.FULL_SCALE])[0] - model.levels([0])[0])
    static_only = tone(dynamic.Model(model.levels, model.instants.common(), None))
    skew_only = tone(dynamic.Model(dynamic.ideal_levels(swing), model.instants, None))

    print(f"model_fund_v = {full.result.fund_v:.6g}")
    if not spectrum.fundamental_valid(full.result.fund_v):
        raise WaveformError(f"the model's fundamental is {full.result.fund_v:.4g} V peak, so no model SFDR is given")
    print(f"model_static_sfdr_db = {static_only.result.sfdr_db:.3f}")
    print(f"model_skew_sfdr_db = {skew_only.result.sfdr_db:.3f}")
    print(f"model_without_transition_sfdr_db = {without.result.sfdr_db:.3f}")
    print(f"model_spur_bin = {full.result.spur_bin}")
    print(f"transition_share = {dynamic.transition_share(full, without):.3f}")
    print(f"model_sfdr_db = {full.result.sfdr_db:.3f}")
    if transistor is not None:
        print(f"sfdr_gap_db = {abs(full.result.sfdr_db - transistor.sfdr_db):.3f}")


def sfdr_bench_figures(folder, header):
    """Transistor SFDR, then the model's, each given only when its own run and measures are whole."""
    problems = []
    transistor = None
    try:
        transistor = sfdr_figures(folder, header)
    except WaveformError as problem:
        problems.append(str(problem))
    try:
        model_figures(folder, transistor)
    except WaveformError as problem:
        problems.append(f"model: {problem}")
    if problems:
        raise WaveformError("; ".join(problems))


def dynamic_figures(folder, header):
    model_figures(folder, None)


def function_figures(folder, header):
    wave = read_wrdata(folder / "function.data", ["time", "vdiff"])
    error, span = function.code_error(wave["time"], wave["vdiff"], timing.function_codes())
    print(f"span_v = {span:.5f}")
    print(f"code_error_lsb = {error:.4f}")


def step_figures(folder, header):
    wave = read_wrdata(folder / "step.data", ["time", "vdiff", "clock", "supply", *NODES, *INNER, "cascode_vds"])
    supply = float(np.median(wave["supply"]))
    result = step.step_figures(wave, timing.t0(timing.STEP_BEFORE), supply)
    switches = read_wrdata(folder / "step_switches.data", ["time", *SWITCHES])
    instants = step.switching_instants(switches["time"], [switches[name] for name in SWITCHES], supply, result.t0)
    spread, slope = step.switching_gradient(instants, centroid_order())

    after = wave["time"] >= result.t0
    peak = int(np.argmax(np.where(after, wave["gate_up"], -np.inf)))
    at_peak = {name: float(wave[name][peak]) for name in (*NODES, *INNER)}
    margins = headroom.amplifier_headroom(folder, header, supply, at_peak)
    folding = headroom.folding_figures(wave["time"], headroom.folding_currents(folder, header, wave["time"], wave),
                                       result.t0)

    print(f"swing_v = {result.swing:.4f}")
    print(f"node_dev_mv = {result.node_dev * 1e3:.3f}")
    print(f"settle_ns = {result.settle * 1e9:.3f}")
    print(f"lowest_node_v = {result.lowest_node:.4f}")
    print(f"gate_max_v = {at_peak['gate_up']:.4f}")
    print(f"gate_ceiling_v = {margins.ceiling:.4f}")
    print(f"gate_margin_mv = {(margins.ceiling - at_peak['gate_up']) * 1e3:.1f}")
    print(f"tail_headroom_mv = {margins.tail_headroom * 1e3:.1f}")
    print(f"fold_l_min_ua = {folding.lowest['xcas_l'] * 1e6:.1f}")
    print(f"fold_r_min_ua = {folding.lowest['xcas_r'] * 1e6:.1f}")
    print(f"fold_min_ua = {min(folding.lowest.values()) * 1e6:.1f}")
    print(f"tail_ua = {folding.tail * 1e6:.1f}")
    print(f"fold_ratio = {folding.ratio:.3f}")
    print(f"v_cn_v = {np.interp(result.t0, wave['time'], wave['v_cn']):.4f}")
    print(f"cascode_vds_min_v = {np.min(wave['cascode_vds'][after]):.4f}")
    for k, instant in enumerate(instants):
        print(f"switch{k}_ps = {instant * 1e12:.1f}")
    print(f"switch_spread_ps = {spread * 1e12:.2f}")
    print(f"switch_slope_ps = {slope * 1e12:.3f}")


def probes(netlist):
    """Every probed net by its key, with the output stage's inner nets found in the netlist."""
    found = dict(NODES)
    for key, path in INNER.items():
        found[key] = headroom.probe_name(netlist, f"{CORE}.xout", path)
    return found


def prepare(name, tolerance, folder, header, netlist):
    """Record the logic into the folder and return the converter deck."""
    codes = {"sfdr": timing.tone_codes, "step": timing.step_codes, "function": timing.function_codes,
             "dynamic": dynamic.dynamic_codes}[name]()
    stop = timing.t0(len(codes) - 1) + timing.PERIOD
    changes = logic_record.record(codes, folder)
    lead = timing.t0(0) - logic_record.cal_done_time(changes)
    if lead <= 0:
        raise WaveformError("cal_done rose after the first code reached the latches")
    if name != "dynamic":
        print(f"cal_done_lead_ns = {lead * 1e9:.1f}")

    saves, lets, columns = ["outp", "outn"], ["let vdiff = v(outp) - v(outn)"], ["vdiff"]
    if name == "sfdr":
        saves += ["vdda", "i(vdd)"]
        lets += ["let supply = v(vdda)", "let supply_current = i(vdd)"]
        columns += ["supply", "supply_current"]
        (folder / "sfdr_window.data").write_text(
            f" t_start period\n {timing.t0(timing.SFDR_SETTLE):.9e} {timing.PERIOD:.9e}\n")
    elif name == "dynamic":
        saves += [*SWITCHES, *SWITCHES_N]
        columns += [*SWITCHES, *SWITCHES_N]
    elif name == "step":
        nets = probes(netlist)
        saves += ["clk", "vdda", f"{CORE}.xcell15.top", f"{CORE}.xcell15.src", *nets.values(), *SWITCHES]
        lets += ["let clock = v(clk)", "let supply = v(vdda)",
                 f"let cascode_vds = v({CORE}.xcell15.top) - v({CORE}.xcell15.src)"]
        lets += [f"let {key} = v({net})" for key, net in nets.items()]
        lets.append(wrap(["wrdata", "step_switches.data"] + SWITCHES))
        columns += ["clock", "supply", *nets, "cascode_vds"]
    return write_deck(name, codes, stop, saves, lets, columns, header, netlist, tolerance, changes)


def simulate(name, tolerance, folder, header, netlist):
    """Record the logic, then run the converter deck in the folder.

    The sfdr bench also runs the dynamic model's short core run in folder/dynamic, as a second
    ngspice process beside the tone, so the bench takes no longer.
    """
    runs = {name: folder}
    if name in ("sfdr", "dynamic"):
        runs["dynamic"] = folder / "dynamic"
        runs["dynamic"].mkdir(exist_ok=True)
        (runs["dynamic"] / "failed").unlink(missing_ok=True)
    decks = {deck: prepare(deck, tolerance, place, header, netlist) for deck, place in runs.items()}
    started = {deck: start_deck(text, runs[deck], deck) for deck, text in decks.items()}
    failed = {}
    for deck, run in started.items():
        try:
            finish_deck(run)
        except WaveformError as problem:
            failed[deck] = str(problem)
        print(f"{deck}_cpu_s = {run.cpu_seconds:.1f}")

    # A failed core run leaves a partial record, so it is marked and the model gives no value.
    if "dynamic" in failed:
        (runs["dynamic"] / "failed").write_text(failed["dynamic"] + "\n")
    if name in failed:
        raise WaveformError(failed[name])


def main():
    parser = argparse.ArgumentParser(description="one conversion bench at the corner that signoff sets")
    parser.add_argument("bench", choices=["sfdr", "step", "function", "dynamic"],
                        help="dynamic runs the model's short core run alone")
    parser.add_argument("--tolerance", choices=["normal", "tight"], default="normal")
    parser.add_argument("--figures-only", action="store_true",
                        help="take the figures from the data files already in SIGNOFF_DIR")
    arguments = parser.parse_args()
    name = arguments.bench
    try:
        if arguments.figures_only:
            folder, header = signoff_folder(), os.environ.get("SIGNOFF_HEADER", "")
        else:
            folder, header, netlist = signoff_environment()
    except WaveformError as problem:
        print(f"{name}: {problem}")
        return 2

    try:
        if not arguments.figures_only:
            simulate(name, arguments.tolerance, folder, header, netlist)
        {"sfdr": sfdr_bench_figures, "step": step_figures, "function": function_figures,
         "dynamic": dynamic_figures}[name](folder, header)
    except (WaveformError, LinearityError) as problem:
        print(f"{name}: {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
