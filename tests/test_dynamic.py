import math
import pathlib
import random
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pledac import bench_timing, dynamic, spectrum  # noqa: E402
from pledac.wrdata import WaveformError  # noqa: E402

PERIOD = bench_timing.PERIOD
SWING = 0.4
DELAY = 0.3e-9
CODES = bench_timing.tone_codes()
T0S = [bench_timing.t0(k) for k in range(len(CODES))]
T_START = bench_timing.t0(bench_timing.SFDR_SETTLE)


def even_instants(delay=DELAY):
    return dynamic.Instants(np.full(dynamic.UNARY, delay), np.full(dynamic.UNARY, delay))


def pulse_table(charge_of_step, width=50e-12, at=1e-9):
    """Error waveform of a rectangular pulse after t0, with the charge that charge_of_step gives."""
    table = dynamic.TransitionTable(dynamic.transition_grid(PERIOD))
    inside = (table.grid >= at) & (table.grid < at + width)
    for size in (1, 100, 500, 1023):
        for delta in (size, -size):
            table.add(delta, np.where(inside, charge_of_step(delta) / width, 0.0))
    return table


def tone(table=None, levels=None, instants=None):
    model = dynamic.Model(levels or dynamic.ideal_levels(SWING), instants or even_instants(), table)
    return dynamic.model_spectrum(model, CODES, T0S, T_START, PERIOD)


def line_amplitude(charges, bin_number):
    """Amplitude of the line that a train of short pulses, one per period, puts at bin_number."""
    count = len(charges)
    phasor = np.sum(np.asarray(charges) * np.exp(-2j * math.pi * bin_number * np.arange(count) / count))
    return abs(phasor) * 2 / count / PERIOD


def record_steps():
    """Step of each transition inside the record, in LSB."""
    return [CODES[n] - CODES[n - 1] for n in range(bench_timing.SFDR_SETTLE, len(CODES))]


# known answers

def test_zero_errors_give_the_ideal_quantiser():
    held_time, held_value = [], []
    levels = dynamic.ideal_levels(SWING)(CODES)
    for n, t0 in enumerate(T0S):
        held_time += [t0 + DELAY - 1e-12, t0 + DELAY + 1e-12]
        held_value += [levels[n - 1] if n else levels[0], levels[n]]
    held_time.append(T0S[-1] + 2 * PERIOD)
    held_value.append(levels[-1])
    expected = spectrum.sfdr(held_time, held_value, T_START)

    result = tone().result
    assert result.sfdr_db == pytest.approx(expected.sfdr_db, abs=0.05)
    assert result.spur_bin == expected.spur_bin
    assert 66 < result.sfdr_db < 72
    assert 20 * math.log10(result.fund_v / 0.2) == pytest.approx(-1.52, abs=0.05)


def test_charge_on_rising_steps_alone_gives_the_second_harmonic_image():
    per_lsb = 8e-15
    result = tone(pulse_table(lambda delta: per_lsb * max(delta, 0))).result
    expected = line_amplitude([per_lsb * max(step, 0) for step in record_steps()], 46)

    assert result.spur_bin == 46
    assert 20 * math.log10(result.spur_v / expected) == pytest.approx(0.0, abs=0.5)


def test_fixed_charge_on_rising_steps_gives_odd_order():
    charge = 2e-12
    result = tone(pulse_table(lambda delta: charge if delta > 0 else 0.0)).result
    expected = line_amplitude([charge if step > 0 else 0.0 for step in record_steps()], 5)

    assert result.spur_bin == 5
    assert 20 * math.log10(result.spur_v / expected) == pytest.approx(0.0, abs=0.5)


def test_skew_gradient_along_the_code_order_gives_the_second_harmonic_image():
    order = dynamic.centroid_order()
    gradient = np.zeros(dynamic.UNARY)
    gradient[np.array(order)] = np.linspace(-10e-12, 10e-12, dynamic.UNARY)
    result = tone(instants=dynamic.Instants(DELAY + gradient, DELAY + gradient)).result
    assert result.spur_bin == 46
    assert result.sfdr_db < 62


def test_transition_share_is_whole_for_an_error_term_alone_and_zero_without_one():
    table = pulse_table(lambda delta: 8e-15 * max(delta, 0))
    model = dynamic.Model(dynamic.ideal_levels(SWING), even_instants(), table)
    full = dynamic.model_spectrum(model, CODES, T0S, T_START, PERIOD)
    without = dynamic.model_spectrum(model, CODES, T0S, T_START, PERIOD, transition=False)
    assert dynamic.transition_share(full, without) == pytest.approx(1.0, abs=0.05)
    assert dynamic.transition_share(without, without) == 0.0


# inputs from a core run, rebuilt from a known model

def synthetic_run(model, codes, points_per_period=200):
    t0s = [bench_timing.t0(k) for k in range(len(codes))]
    time = bench_timing.t0(0) - PERIOD + np.arange((len(codes) + 2) * points_per_period) * PERIOD / points_per_period
    vdiff = dynamic.output(model, codes, t0s, time, PERIOD, points_per_period)
    return time, vdiff, t0s


def gate_lines(time, codes, t0s, instants, supply=1.8, edge=50e-12, crossing=0.8):
    """sp and sn of every cell, crossing at crossing times the supply at the cell's instant, with the
    level at half the supply passed 40 ps apart on and off, as a driver with a high crossing point."""
    order = dynamic.centroid_order()
    sp = np.zeros((dynamic.UNARY, time.size))
    state = np.zeros(dynamic.UNARY)
    for n, code in enumerate(codes):
        on = np.zeros(dynamic.UNARY)
        on[np.array(order[: code // 32], dtype=int)] = 1
        for cell in range(dynamic.UNARY):
            if on[cell] != state[cell]:
                instant = t0s[n] + (instants.on[cell] if on[cell] else instants.off[cell])
                ramp = np.clip((time - instant) / edge + crossing, 0, 1)
                sp[cell] += (on[cell] - state[cell]) * ramp * supply
        state = on
    sn = np.zeros_like(sp)
    for cell in range(dynamic.UNARY):
        sn[cell] = np.interp(time, time + (crossing - 0.5) * 2 * edge, supply - sp[cell])
    return list(sp), list(sn)


def test_inputs_are_recovered_from_a_known_core_run():
    rng = np.random.default_rng(7)
    instants = dynamic.Instants(DELAY + rng.uniform(-3e-12, 3e-12, 31), DELAY + 20e-12 + rng.uniform(-3e-12, 3e-12, 31))
    levels = dynamic.StaticLevels(np.array([-0.2, 0.4 * 32 / 1023, 0.4 / 1023, 1e-3, -5e-4]))
    known = pulse_table(lambda delta: 1e-15 * abs(delta) * (1.5 if delta > 0 else 1.0))
    codes = dynamic.dynamic_codes()
    time, vdiff, t0s = synthetic_run(dynamic.Model(levels, instants, known), codes, dynamic.POINTS_PER_PERIOD)

    found = dynamic.switching_instants(time, *gate_lines(time, codes, t0s, instants), codes, t0s, PERIOD)
    assert np.allclose(found.on, instants.on, atol=0.1e-12)
    assert np.allclose(found.off, instants.off, atol=0.1e-12)

    settled = dict(dynamic.settled_levels(time, vdiff, codes, t0s, PERIOD))
    assert np.allclose(list(settled.values()), levels(list(settled)), atol=1e-9)
    fitted = dynamic.fit_levels(list(settled), list(settled.values()))
    assert np.allclose(fitted.coefficients, levels.coefficients, rtol=1e-6, atol=1e-9)

    table = dynamic.measure_transitions(time, vdiff, codes, t0s, PERIOD, settled, found)
    for delta in (864, -864, 480, -352, 64, -32):
        charge = np.sum(table.error(delta)) * PERIOD / dynamic.POINTS_PER_PERIOD
        assert charge == pytest.approx(np.sum(known.error(delta)) * PERIOD / dynamic.POINTS_PER_PERIOD, rel=0.02)


# order of inputs

def test_results_do_not_depend_on_the_order_of_inputs():
    sizes = [(delta, 1e-15 * abs(delta) * (2 if delta > 0 else 1)) for delta in (32, 300, 864, 1023, -64, -500, -1023)]
    tables = []
    for seed in (1, 2):
        shuffled = sizes[:]
        random.Random(seed).shuffle(shuffled)
        table = dynamic.TransitionTable(dynamic.transition_grid(PERIOD))
        for delta, charge in shuffled:
            table.add(delta, np.full(table.grid.shape, charge))
        tables.append(table)
    for delta in (22, -22, 400, -400, 864, -864):
        assert np.array_equal(tables[0].error(delta), tables[1].error(delta))

    codes = [0, 80, 144, 272, 512, 688, 944, 1023]
    values = list(dynamic.ideal_levels(SWING)(codes) + 1e-4 * np.linspace(-1, 1, len(codes)) ** 2)
    pairs = list(zip(codes, values))
    random.Random(3).shuffle(pairs)
    shuffled = dynamic.fit_levels([c for c, _ in pairs], [v for _, v in pairs])
    assert np.allclose(shuffled(codes), dynamic.fit_levels(codes, values)(codes), atol=1e-12)

    assert tone(tables[0]).result.sfdr_db == tone(tables[1]).result.sfdr_db


# garbled input

def test_garbled_input_raises():
    with pytest.raises(WaveformError):
        dynamic.split(1024)
    with pytest.raises(WaveformError):
        dynamic.split(12.5)
    with pytest.raises(WaveformError):
        dynamic.Instants(np.full(30, DELAY), np.full(31, DELAY))
    with pytest.raises(WaveformError):
        dynamic.Instants(np.full(31, np.nan), np.full(31, DELAY))
    with pytest.raises(WaveformError):
        dynamic.fit_levels([0, 1023, 512], [0.2, -0.2, 0.0])
    with pytest.raises(WaveformError):
        dynamic.fit_levels([0, 80, 512, 944, 1023, 600], [0.2, 0.1, np.nan, -0.1, -0.2, 0.0])

    table = dynamic.TransitionTable(dynamic.transition_grid(PERIOD))
    with pytest.raises(WaveformError):
        table.add(100, np.zeros(10))
    with pytest.raises(WaveformError):
        table.add(100, np.full(table.grid.shape, np.nan))
    table.add(100, np.zeros(table.grid.shape))
    with pytest.raises(WaveformError):
        table.error(200)
    with pytest.raises(WaveformError):
        table.error(-50)

    with pytest.raises(WaveformError):
        dynamic.output(dynamic.Model(dynamic.ideal_levels(SWING), even_instants(), None), [0, 10, 20],
                       [1e-9, 0.5e-9, 2e-9], np.linspace(0, 3e-9, 10), PERIOD)

    codes = dynamic.dynamic_codes()
    t0s = [bench_timing.t0(k) for k in range(len(codes))]
    time = np.linspace(0, t0s[-1] + PERIOD, 1000)
    flat = [np.zeros_like(time)] * 31
    with pytest.raises(WaveformError):
        dynamic.switching_instants(time, flat, flat, codes, t0s, PERIOD)
    with pytest.raises(WaveformError):
        dynamic.switching_instants(time, flat[:30], flat, codes, t0s, PERIOD)
