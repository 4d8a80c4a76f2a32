import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from pledac import dynamic, spectrum  # noqa: E402

PERIOD = 5e-9
RECORD = 128
BIN = 41
SETTLE = 10
TOTAL = SETTLE + RECORD + 2
T_START = SETTLE * PERIOD
PEAK = 0.2


def hold_response(k):
    x = math.pi * k / RECORD
    return math.sin(x) / x


def tone(bin_number, amplitude, phase=0.0, count=TOTAL):
    n = np.arange(count)
    return amplitude * np.sin(2 * math.pi * bin_number * n / RECORD + phase)


def held(samples, delay=1.2e-9, rise=10e-12):
    """Zero-order hold of one value per period, with short linear edges."""
    time = [0.0]
    value = [samples[0]]
    for n in range(1, len(samples)):
        time += [n * PERIOD + delay, n * PERIOD + delay + rise]
        value += [samples[n - 1], samples[n]]
    time.append(len(samples) * PERIOD)
    value.append(samples[-1])
    return np.array(time), np.array(value)


def db(ratio):
    return 20 * math.log10(ratio)


def write_wrdata(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" " + "".join(f"{x: .8e} " for x in row) + "\n")


# Amplitude and hold

def test_unheld_sine_gives_its_own_amplitude():
    rng = np.random.default_rng(7)
    steps = rng.uniform(10e-12, 40e-12, size=30000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < TOTAL * PERIOD]
    value = PEAK * np.sin(2 * math.pi * BIN / (RECORD * PERIOD) * time + 0.4)
    result = spectrum.sfdr(time, value, T_START)
    assert result.fund_v == pytest.approx(PEAK, rel=1e-4)


def test_held_sine_loses_hold_response():
    time, value = held(tone(BIN, PEAK, 0.3))
    result = spectrum.sfdr(time, value, T_START)
    loss = db(result.fund_v / PEAK)
    assert loss == pytest.approx(-1.52, abs=0.02)
    assert loss == pytest.approx(db(hold_response(BIN)), abs=0.01)
    assert spectrum.fundamental_valid(result.fund_v)


def test_record_start_shift_changes_nothing():
    samples = tone(BIN, PEAK, 0.3) + tone(2 * BIN, PEAK * 1e-3, 1.1)
    time, value = held(samples)
    base = spectrum.sfdr(time, value, T_START)
    shifted = spectrum.sfdr(time, value, T_START + 0.37 * PERIOD)
    assert abs(db(shifted.fund_v / base.fund_v)) < 0.01
    assert abs(shifted.sfdr_db - base.sfdr_db) < 0.01


def test_points_per_period_barely_matters():
    samples = tone(BIN, PEAK, 0.3) + tone(2 * BIN, PEAK * 1e-3, 1.1)
    time, value = held(samples)
    coarse = spectrum.sfdr(time, value, T_START, points_per_period=16)
    fine = spectrum.sfdr(time, value, T_START, points_per_period=64)
    assert abs(coarse.sfdr_db - fine.sfdr_db) < 0.05


# Spurs

def test_second_harmonic_folds_to_bin_46():
    spur = PEAK * 10 ** (-60 / 20)
    samples = tone(BIN, PEAK, 0.3) + tone(2 * BIN, spur, 1.1)
    time, value = held(samples)
    result = spectrum.sfdr(time, value, T_START)
    expected = db(PEAK * hold_response(BIN) / (spur * hold_response(RECORD - 2 * BIN)))
    assert result.spur_bin == RECORD - 2 * BIN
    assert result.sfdr_db == pytest.approx(expected, abs=0.1)
    assert result.sfdr_db > 0


@pytest.mark.parametrize("low, high", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_worst_spur_on_either_side(low, high):
    samples = tone(BIN, PEAK, 0.3) + tone(20, low, 0.5) + tone(60, high, 2.0)
    time, value = held(samples)
    result = spectrum.sfdr(time, value, T_START)
    held_low = low * hold_response(20)
    held_high = high * hold_response(60)
    assert result.spur_bin == (20 if held_low > held_high else 60)
    expected = db(PEAK * hold_response(BIN) / max(held_low, held_high))
    assert result.sfdr_db == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("spur_bin", [1, 64])
def test_zone_edges_are_counted(spur_bin):
    spur = 1e-3 * np.cos(2 * math.pi * spur_bin * np.arange(TOTAL) / RECORD)
    time, value = held(tone(BIN, PEAK, 0.3) + spur)
    result = spectrum.sfdr(time, value, T_START)
    assert result.spur_bin == spur_bin
    # At bin 64 the held samples alternate, a square wave of fundamental 4/pi
    # times its height, so the hold gives twice the usual amplitude there.
    doubling = 2 if spur_bin == RECORD // 2 else 1
    assert result.spur_v == pytest.approx(doubling * 1e-3 * hold_response(spur_bin), rel=1e-3)


def test_spur_above_first_zone_is_ignored():
    # Spurs above bin 64 belong to the hold images, which the spectrum analyser
    # view of the first Nyquist zone leaves out.
    edges, steps = held(tone(BIN, PEAK, 0.3) + tone(20, 1e-4, 0.5))
    time = np.union1d(edges, np.linspace(0, TOTAL * PERIOD, TOTAL * 200 + 1))
    value = np.interp(time, edges, steps) + 1e-2 * np.sin(2 * math.pi * 90 / (RECORD * PERIOD) * time)
    result = spectrum.sfdr(time, value, T_START)
    assert result.spur_bin == 20


def test_quantised_ten_bit_sine():
    half_range = 1023 / 2
    codes = np.round(half_range + half_range * np.sin(2 * math.pi * BIN * np.arange(TOTAL) / RECORD + 0.1))
    samples = (codes - half_range) * (2 * PEAK / 1023)
    time, value = held(samples)
    result = spectrum.sfdr(time, value, T_START)

    record = samples[SETTLE : SETTLE + RECORD]
    discrete = np.abs(np.fft.rfft(record)) * 2 / RECORD
    weighted = np.array([discrete[k] * hold_response(k) for k in range(1, RECORD // 2 + 1)])
    fundamental = weighted[BIN - 1]
    weighted[BIN - 1] = 0
    expected = db(fundamental / weighted.max())

    assert result.sfdr_db == pytest.approx(expected, abs=0.05)
    assert 65 < result.sfdr_db < 80


# Validity

def test_fundamental_window():
    assert spectrum.fundamental_valid(PEAK * hold_response(BIN))
    assert spectrum.fundamental_valid(PEAK * 10 ** (-1.9 / 20))
    assert not spectrum.fundamental_valid(PEAK * 10 ** (-3 / 20))
    assert not spectrum.fundamental_valid(PEAK * 10 ** (2.5 / 20))
    assert not spectrum.fundamental_valid(0.0)
    assert not spectrum.fundamental_valid(float("nan"))


def test_garbled_waveforms_raise():
    time, value = held(tone(BIN, PEAK))
    with pytest.raises(spectrum.SpectrumError, match="empty"):
        spectrum.sfdr([], [], T_START)
    with pytest.raises(spectrum.SpectrumError, match="NaN"):
        broken = value.copy()
        broken[100] = np.nan
        spectrum.sfdr(time, broken, T_START)
    with pytest.raises(spectrum.SpectrumError, match="monotonic"):
        swapped = time.copy()
        swapped[[100, 101]] = swapped[[101, 100]]
        spectrum.sfdr(swapped, value, T_START)
    with pytest.raises(spectrum.SpectrumError, match="not inside"):
        spectrum.sfdr(time, value, T_START + 5 * PERIOD)
    with pytest.raises(spectrum.SpectrumError, match="not inside"):
        spectrum.sfdr(time + 60e-9, value, T_START)
    with pytest.raises(spectrum.SpectrumError, match="equal length"):
        spectrum.sfdr(time, value[:-1], T_START)
    with pytest.raises(spectrum.SpectrumError, match="points per period"):
        spectrum.sfdr(time, value, T_START, points_per_period=8)


def test_sparse_record_raises():
    time = np.linspace(0, TOTAL * PERIOD, 100)
    with pytest.raises(spectrum.SpectrumError, match="data points"):
        spectrum.sfdr(time, np.sin(time * 1e8), T_START)


# Figures of the sfdr bench from its data files

SUPPLY = 1.8
SUPPLY_CURRENT = -9.7e-3


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "conversion.py"), "sfdr", "--figures-only"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            found[name.strip()] = float(number)
    return found


def write_run(folder, amplitude=PEAK, count=TOTAL, current=SUPPLY_CURRENT):
    samples = tone(BIN, amplitude, 0.3, count) + tone(2 * BIN, amplitude * 1e-3, 1.1, count)
    time, value = held(samples)
    supply = np.full_like(time, SUPPLY)
    drawn = np.where(time < T_START, 10 * current, current)
    write_wrdata(folder / "sfdr.data", ["time", "vdiff", "supply", "supply_current"], [time, value, supply, drawn])
    shutil.copy(CASES / "sfdr_window.data", folder / "sfdr_window.data")
    return time, value


def write_core_run(folder):
    """The dynamic model's core run, from an ideal converter whose cells all switch 0.3 ns after t0."""
    from test_dynamic import even_instants, gate_lines, synthetic_run

    codes = dynamic.dynamic_codes()
    model = dynamic.Model(dynamic.ideal_levels(2 * PEAK), even_instants(), None)
    time, vdiff, t0s = synthetic_run(model, codes)
    sp, sn = gate_lines(time, codes, t0s, even_instants(), SUPPLY)
    (folder / "dynamic").mkdir()
    names = (["time", "vdiff"] + [f"xdut.xcore.sp{k}" for k in range(dynamic.UNARY)]
             + [f"xdut.xcore.sn{k}" for k in range(dynamic.UNARY)])
    write_wrdata(folder / "dynamic" / "dynamic.data", names, [time, vdiff] + sp + sn)


def test_post_prints_figures(tmp_path):
    time, value = write_run(tmp_path)
    completed = run_post(tmp_path)
    assert completed.returncode == 1
    assert "dynamic.data: file not found" in completed.stdout
    assert "sfdr_gap_db" not in completed.stdout

    write_core_run(tmp_path)
    completed = run_post(tmp_path)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    printed = figures(completed.stdout)
    assert printed["model_sfdr_db"] == pytest.approx(68.6, abs=0.3)
    assert printed["sfdr_gap_db"] == pytest.approx(abs(printed["model_sfdr_db"] - printed["sfdr_db"]), abs=2e-3)
    direct = spectrum.sfdr(time, value, T_START)
    assert printed["sfdr_db"] == pytest.approx(direct.sfdr_db, abs=0.01)
    assert printed["fund_v"] == pytest.approx(direct.fund_v, rel=1e-4)
    assert printed["sfdr_db"] == pytest.approx(
        db(hold_response(BIN) / (1e-3 * hold_response(RECORD - 2 * BIN))), abs=0.1
    )
    # power over the record alone, not the settling periods before it
    assert printed["power_mw"] == pytest.approx(-SUPPLY * SUPPLY_CURRENT * 1e3, rel=1e-3)


def test_post_needs_the_supply_columns(tmp_path):
    time, value = held(tone(BIN, PEAK, 0.3))
    write_wrdata(tmp_path / "sfdr.data", ["time", "vdiff"], [time, value])
    shutil.copy(CASES / "sfdr_window.data", tmp_path / "sfdr_window.data")
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "no column named supply" in completed.stdout
    assert "power_mw" not in figures(completed.stdout)


def test_post_refuses_low_fundamental(tmp_path):
    write_run(tmp_path, amplitude=PEAK * hold_response(BIN) ** -1 * 10 ** (-3 / 20))
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "sfdr_db" not in figures(completed.stdout)
    assert "fundamental" in completed.stdout
    assert figures(completed.stdout)["fund_v"] == pytest.approx(PEAK * 10 ** (-3 / 20), rel=1e-3)


def test_post_missing_file(tmp_path):
    shutil.copy(CASES / "sfdr_window.data", tmp_path / "sfdr_window.data")
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "not found" in completed.stdout
    assert "sfdr_db" not in figures(completed.stdout)


@pytest.mark.parametrize(
    "case, message",
    [("sfdr_wrong_names.data", "no column named vdiff"), ("sfdr_nan.data", "NaN")],
)
def test_post_garbled_waveform(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "sfdr.data")
    shutil.copy(CASES / "sfdr_window.data", tmp_path / "sfdr_window.data")
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert message in completed.stdout
    assert "sfdr_db" not in figures(completed.stdout)


def test_post_short_record(tmp_path):
    write_run(tmp_path, count=SETTLE + RECORD - 20)
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "not inside the data" in completed.stdout


def test_post_disagreeing_window(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "sfdr_window_disagree.data", tmp_path / "sfdr_window.data")
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "disagree" in completed.stdout


def test_post_without_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    completed = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "conversion.py"), "sfdr", "--figures-only"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stdout


def test_held_peak_follows_the_hold():
    # sin x / x of the hold: -1.52 dB at bin 41, -3.53 dB at bin 61, nearly none at bin 3
    assert 20 * math.log10(spectrum.held_peak(41) / 0.2) == pytest.approx(-1.519, abs=0.002)
    assert 20 * math.log10(spectrum.held_peak(61) / 0.2) == pytest.approx(-3.529, abs=0.002)
    assert spectrum.held_peak(3) == pytest.approx(0.1998, abs=1e-4)
    assert spectrum.fundamental_valid(0.125, spectrum.held_peak(61))
    assert not spectrum.fundamental_valid(0.125, spectrum.held_peak(3))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.held_peak(65)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.held_peak(0)
