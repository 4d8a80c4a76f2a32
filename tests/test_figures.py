import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pledac import bench_timing, calibrate, function, loop, startup, step  # noqa: E402
from pledac.wrdata import WaveformError  # noqa: E402

LSB = 0.4 / 1023


# function

def ideal_function(errors=None, gain=-0.4 / 1023):
    codes = bench_timing.function_codes()
    times = np.arange(0.0, bench_timing.t0(len(codes)) + 1e-9, 10e-12)
    values = np.zeros_like(times)
    for k, code in enumerate(codes):
        level = gain * (code + (errors or {}).get(code, 0.0))
        values[times >= bench_timing.t0(k) + 0.3e-9] = level
    return times, values, codes


def test_function_ideal_is_zero():
    times, values, codes = ideal_function()
    error, span = function.code_error(times, values, codes)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert span == pytest.approx(-0.4, rel=1e-6)


def test_function_finds_known_error_at_either_end():
    for code in (64, 960):
        times, values, codes = ideal_function({code: 0.6})
        error, _ = function.code_error(times, values, codes)
        assert error == pytest.approx(0.6, abs=2e-3)


def test_function_picks_the_worst_in_both_orders():
    for errors in ({64: 0.3, 960: -0.7}, {64: -0.7, 960: 0.3}):
        times, values, codes = ideal_function(errors)
        error, _ = function.code_error(times, values, codes)
        assert error == pytest.approx(0.7, abs=2e-3)


def test_function_rejects_a_dead_converter():
    times, values, codes = ideal_function(gain=-1e-5)
    with pytest.raises(WaveformError, match="did not convert"):
        function.code_error(times, values, codes)


def test_function_rejects_a_short_run_and_nan():
    times, values, codes = ideal_function()
    with pytest.raises(WaveformError, match="outside the run"):
        function.code_error(times[: times.size // 2], values[: times.size // 2], codes)
    values[10] = math.nan
    with pytest.raises(WaveformError, match="NaN"):
        function.code_error(times, values, codes)


# step

def step_wave(node_errors=(0.0, 0.0, 0.0, 0.0), tau=0.4e-9, supply=1.8, swing=-0.4):
    t_step = 20e-9
    time = np.arange(0.0, 45e-9, 5e-12)
    clock = np.where(((time + 2.5e-9) % 5e-9) < 2.5e-9, supply, 0.0)
    after = np.clip(time - t_step, 0.0, None)
    vdiff = 0.2 + np.where(time > t_step, swing * (1 - np.exp(-after / tau)), 0.0)
    wave = {"time": time, "clock": clock, "vdiff": vdiff}
    for name, error in zip(step.NODES, node_errors):
        wave[name] = 0.6 + np.where(time > t_step, error * np.exp(-after / 1e-9), 0.0)
    return wave, t_step, supply


def test_step_settling_matches_an_exponential():
    wave, t_step, supply = step_wave()
    result = step.step_figures(wave, t_step, supply)
    assert result.t0 == pytest.approx(t_step, abs=10e-12)
    expected = 0.4e-9 * math.log(0.4 / LSB)
    assert result.settle == pytest.approx(expected, abs=10e-12)
    assert result.swing == pytest.approx(-0.4, abs=1e-3)


def test_step_node_deviation_picks_the_worst_in_both_orders():
    for errors in ((-0.05, 0.0, 0.0, 0.02), (0.02, 0.0, 0.0, -0.05)):
        wave, t_step, supply = step_wave(errors)
        result = step.step_figures(wave, t_step, supply)
        assert result.node_dev == pytest.approx(0.05 * math.exp(-1.5), rel=5e-3)
        assert result.lowest_node == pytest.approx(0.55, abs=1e-3)


def test_step_node_deviation_counts_ringing_after_the_instant():
    wave, t_step, supply = step_wave()
    time = wave["time"]
    after = np.clip(time - t_step, 0.0, None)
    # zero at t0 + 1.5 ns, 4 mV a quarter period later
    ring = 4e-3 * np.sin(2 * np.pi * (after - 1.5e-9) / 2e-9) * np.exp(-np.clip(after - 1.5e-9, 0, None) / 5e-9)
    wave["node_un"] = 0.6 + np.where(time > t_step + 1.5e-9, ring, 0.0)
    result = step.step_figures(wave, t_step, supply)
    assert result.node_dev == pytest.approx(4e-3 * math.exp(-0.1), rel=2e-2)


def test_step_node_deviation_ends_with_the_full_scale_code():
    wave, t_step, supply = step_wave()
    time = wave["time"]
    wave["node_bp"] = 0.6 + np.where(time > t_step + 10e-9, 0.03, 0.0)
    assert step.step_figures(wave, t_step, supply).node_dev == pytest.approx(0.03, rel=1e-6)
    assert step.step_figures(wave, t_step, supply, end=t_step + 9e-9).node_dev == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(WaveformError, match="ends before"):
        step.step_figures(wave, t_step, supply, end=t_step + 1e-9)


def test_step_takes_the_falling_edge():
    wave, t_step, supply = step_wave()
    result = step.step_figures(wave, t_step + 0.4e-9, supply)
    assert result.t0 == pytest.approx(t_step, abs=10e-12)
    # With the clock inverted, the falling edge comes 2.5 ns after the step, so no step is seen.
    wave["clock"] = supply - wave["clock"]
    with pytest.raises(WaveformError, match="did not happen"):
        step.step_figures(wave, t_step + 2.6e-9, supply)


def test_step_without_swing_gives_no_value():
    wave, t_step, supply = step_wave(swing=-0.01)
    with pytest.raises(WaveformError, match="did not happen"):
        step.step_figures(wave, t_step, supply)


def test_step_rejects_nan_and_unsettled_runs():
    wave, t_step, supply = step_wave(tau=8e-9)
    with pytest.raises(WaveformError, match="not settled"):
        step.step_figures(wave, t_step, supply)
    wave, t_step, supply = step_wave()
    wave["node_bp"][100] = math.nan
    with pytest.raises(WaveformError, match="NaN"):
        step.step_figures(wave, t_step, supply)


def test_switching_instants_are_relative_to_t0():
    time = np.arange(0.0, 10e-9, 1e-12)
    early = np.where(time > 5.2e-9, 1.8, 0.0)
    late = np.where(time > 5.45e-9, 1.8, 0.0)
    instants = step.switching_instants(time, [early, late], 1.8, 5e-9)
    assert instants[0] == pytest.approx(0.2e-9, abs=2e-12)
    assert instants[1] == pytest.approx(0.45e-9, abs=2e-12)


# loop

def two_pole(dc=1000.0, first=1e6, second=3e9):
    frequency = np.logspace(4, 10, 241)
    s = 2j * np.pi * frequency
    return frequency, dc / (1 + s / (2 * np.pi * first)) / (1 + s / (2 * np.pi * second))


def test_loop_gain_from_double_injection():
    frequency, gain = two_pole()
    s = 2j * np.pi * frequency
    source = 1e3 / (1 + s * 1e-10)
    load = 1 / (s * 0.8e-12)
    forward = -(gain + 1) / source / (1 / load + (gain + 1) / source)
    ratio = -gain - source / load
    gate = 1 / (1 - ratio)
    expected = gain * load / (source + load)
    assert np.allclose(loop.loop_gain(ratio * gate, gate, forward), expected, rtol=1e-9)


def test_loop_figures_of_a_two_pole_loop():
    frequency, gain = two_pole()
    result = loop.figures(frequency, gain)
    # |T| = 1e9 / f / sqrt(1 + (f / 3e9)^2) = 1, a quadratic in f squared
    crossover = 1e9 * math.sqrt((math.sqrt(117) - 9) / 2)
    assert result.crossover_hz == pytest.approx(crossover, rel=0.02)
    assert result.phase_margin_deg == pytest.approx(90 - math.degrees(math.atan(crossover / 3e9)), abs=0.5)
    assert result.dc_gain_db == pytest.approx(60.0, abs=0.01)
    assert result.tone_gain_db == pytest.approx(20 * math.log10(1000 / math.hypot(1, 64.0625)), abs=0.1)


def test_loop_worst_margin_in_both_orders():
    frequency, fast = two_pole(second=3e9)
    _, slow = two_pole(second=1e9)
    first = loop.worst([loop.figures(frequency, fast), loop.figures(frequency, slow)])
    second = loop.worst([loop.figures(frequency, slow), loop.figures(frequency, fast)])
    assert first == second == pytest.approx(loop.figures(frequency, slow).phase_margin_deg)


def test_open_or_garbled_loop_gives_no_value():
    frequency, gain = two_pole(dc=0.5)
    with pytest.raises(WaveformError, match="not closed"):
        loop.figures(frequency, gain)
    frequency, gain = two_pole()
    gain[5] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        loop.figures(frequency, gain)


def amplifier_runs(transconductance=3e-3, pole=4e9, resistance=150e3, capacitance=0.5e-12):
    """Two probe runs of an amplifier with a known transconductance and output admittance."""
    frequency = np.logspace(4, 11, 281)
    s = 2j * np.pi * frequency
    gm = transconductance / (1 + s / (2 * np.pi * pole))
    admittance = 1 / resistance + s * capacitance
    runs = []
    for node, out in ((0.9 - 0.1j, -0.3 + 0.0j), (0.2 + 0.05j, 1.0 + 0.4j)):
        node = np.full(frequency.size, node)
        out = np.full(frequency.size, out)
        runs.append((node, out, -gm * node - admittance * out))
    return frequency, runs


def test_amplifier_from_two_runs():
    frequency, runs = amplifier_runs()
    result = loop.amplifier(frequency, runs)
    assert result.transconductance == pytest.approx(3e-3, rel=1e-6)
    assert result.gain_db == pytest.approx(20 * math.log10(3e-3 * 150e3), abs=0.01)
    assert result.fold_pole_hz == pytest.approx(4e9, rel=0.02)


def test_amplifier_catches_a_factor_of_two_and_a_swapped_sign():
    frequency, runs = amplifier_runs(transconductance=6e-3, pole=2e9)
    result = loop.amplifier(frequency, runs)
    assert result.transconductance == pytest.approx(6e-3, rel=1e-6)
    assert result.fold_pole_hz == pytest.approx(2e9, rel=0.02)
    frequency, runs = amplifier_runs(transconductance=-3e-3)
    with pytest.raises(WaveformError, match="does not oppose"):
        loop.amplifier(frequency, runs)


def test_amplifier_rejects_runs_it_cannot_separate():
    frequency, runs = amplifier_runs()
    with pytest.raises(WaveformError, match="do not separate"):
        loop.amplifier(frequency, [runs[0], runs[0]])
    with pytest.raises(WaveformError, match="exactly two"):
        loop.amplifier(frequency, runs[:1])
    node, out, current = runs[1]
    current = current.copy()
    current[7] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        loop.amplifier(frequency, [runs[0], (node, out, current)])


def test_corner_frequency_of_a_follower():
    frequency = np.logspace(4, 11, 281)
    follower = 0.95 / (1 + 1j * frequency / 5e9)
    assert loop.corner_frequency(frequency, follower) == pytest.approx(5e9, rel=0.01)
    with pytest.raises(WaveformError, match="never falls"):
        loop.corner_frequency(frequency, np.full(frequency.size, 0.95 + 0j))
    with pytest.raises(WaveformError, match="too few"):
        loop.corner_frequency(frequency[:2], follower[:2])


def test_summary_takes_the_worst_in_both_orders():
    frequency, fast = two_pole(second=3e9)
    _, slow = two_pole(dc=300.0, second=1e9)
    loops = [loop.figures(frequency, fast), loop.figures(frequency, slow)]
    frequency, wide = amplifier_runs(pole=6e9)
    _, narrow = amplifier_runs(pole=3e9)
    amplifiers = [loop.amplifier(frequency, wide), loop.amplifier(frequency, narrow)]
    first = loop.summary(loops, amplifiers, [4e9, 3.5e9])
    second = loop.summary(loops[::-1], amplifiers[::-1], [3.5e9, 4e9])
    assert first == second
    assert first["crossover_min_hz"] == pytest.approx(loops[1].crossover_hz)
    assert first["crossover_max_hz"] == pytest.approx(loops[0].crossover_hz)
    assert first["dc_gain_min_db"] == pytest.approx(20 * math.log10(300.0), abs=0.01)
    assert first["fold_pole_min_hz"] == pytest.approx(3e9, rel=0.02)
    assert first["node_pole_keep_alive_min_hz"] == 3.5e9
    assert first["pm_min_deg"] == pytest.approx(min(result.phase_margin_deg for result in loops))
    assert loops[0].phase_margin_deg != pytest.approx(loops[1].phase_margin_deg, abs=0.5)
    with pytest.raises(WaveformError, match="no loop"):
        loop.summary(loops, amplifiers, [])


# start-up

def startup_wave(delays, final=(0.6, 0.6, 0.6, 0.6, 0.6)):
    time = np.arange(0.0, 8e-6, 1e-9)
    supply = np.clip(time / 1e-6, 0.0, 1.0) * 1.8
    nodes = {}
    for name, delay, value in zip(["node_up", "node_un", "node_bp", "node_bn", "v_cn"], delays, final):
        nodes[name] = np.where(time > delay, value, 0.3)
    current = np.full_like(time, 3.996e-3)
    return time, supply, nodes, current


def test_startup_takes_the_last_node_in_both_orders():
    reference = {name: 0.6 for name in ["node_up", "node_un", "node_bp", "node_bn", "v_cn"]}
    for delays in ((2e-6, 1e-6, 1e-6, 1e-6, 3e-6), (3e-6, 1e-6, 1e-6, 1e-6, 2e-6)):
        time, supply, nodes, current = startup_wave(delays)
        settle = startup.settle_time(time, supply, nodes, reference, current, 3.996e-3)
        assert settle == pytest.approx(3e-6 - 0.9e-6, abs=2e-9)


def test_startup_against_the_operating_point_not_the_live_v_cn():
    # Nodes that track a V_CN stuck low never reach the operating point.
    reference = {name: 0.6 for name in ["node_up", "node_un", "node_bp", "node_bn", "v_cn"]}
    time, supply, nodes, current = startup_wave((1e-6,) * 5, final=(0.3,) * 5)
    with pytest.raises(WaveformError, match="at the end"):
        startup.settle_time(time, supply, nodes, reference, current, 3.996e-3)


def test_startup_needs_full_scale_current():
    reference = {name: 0.6 for name in ["node_up", "node_un", "node_bp", "node_bn", "v_cn"]}
    time, supply, nodes, current = startup_wave((1e-6,) * 5)
    with pytest.raises(WaveformError, match="output current"):
        startup.settle_time(time, supply, nodes, reference, current * 0.98, 3.996e-3)


def test_startup_rejects_missing_nodes():
    time, supply, nodes, current = startup_wave((1e-6,) * 5)
    del nodes["v_cn"]
    with pytest.raises(WaveformError, match="v_cn"):
        startup.settle_time(time, supply, nodes, {"v_cn": 0.6}, current, 3.996e-3)


# calibration

def test_calibration_residuals_and_best_code():
    target = np.full(16, 32 * 3.9e-6)
    cell = (31.7 + 0.25 * (np.arange(16) - 8)) * 3.9e-6
    swept = calibrate.residuals(cell, target)
    assert swept[8] == pytest.approx(-0.3)
    result = calibrate.judge(9, 4, True, swept)
    assert result.best == 9
    assert result.residual == pytest.approx(-0.05)


def test_calibration_sign_follows_the_cell():
    target = np.full(16, 32 * 3.9e-6)
    cell = (32.3 + 0.25 * (np.arange(16) - 8)) * 3.9e-6
    result = calibrate.judge(7, 4, True, calibrate.residuals(cell, target))
    assert result.residual == pytest.approx(0.05)


def test_calibration_validity_rules():
    target = np.full(16, 32 * 3.9e-6)
    cell = (32.0 + 0.25 * (np.arange(16) - 8)) * 3.9e-6
    swept = calibrate.residuals(cell, target)
    with pytest.raises(WaveformError, match="strobes"):
        calibrate.judge(8, 3, True, swept)
    with pytest.raises(WaveformError, match="did not change"):
        calibrate.judge(8, 4, False, swept)
    with pytest.raises(WaveformError, match="best by operating point"):
        calibrate.judge(11, 4, True, swept)
    flat = calibrate.residuals(np.full(16, 32.1 * 3.9e-6), target)
    with pytest.raises(WaveformError, match="do not reach it"):
        calibrate.judge(8, 4, True, flat)


def test_calibration_rejects_a_short_sweep():
    with pytest.raises(WaveformError, match="expected 16"):
        calibrate.residuals(np.ones(15), np.ones(15))


def test_trim_code_reads_bit_zero_first():
    time = np.array([0.0, 1.0])
    trims = [np.full(2, 1.8), np.zeros(2), np.zeros(2), np.full(2, 1.8)]
    assert calibrate.code_at(time, trims, 1.8, 0.5) == 9
