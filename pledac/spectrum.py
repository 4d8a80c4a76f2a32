"""Spectrum and SFDR of the continuous DAC output."""

import math
from dataclasses import dataclass

import numpy as np

from .wrdata import WaveformError, read_wrdata

SAMPLE_PERIOD = 5e-9
RECORD_PERIODS = 128
FUNDAMENTAL_BIN = 41
POINTS_PER_PERIOD = 32
MINIMUM_POINTS_PER_PERIOD = 16
FULL_SCALE_PEAK = 0.2
VALID_WINDOW_DB = 2.0


SpectrumError = WaveformError


@dataclass
class SpectrumResult:
    sfdr_db: float
    fund_v: float
    spur_v: float
    spur_bin: int
    bins: np.ndarray


def check_record(time, value, t_start, period=SAMPLE_PERIOD, periods=RECORD_PERIODS):
    """Raise SpectrumError unless the waveform covers the record and is usable."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise SpectrumError(f"time and value must be 1-D of equal length (got {time.shape} and {value.shape})")
    if time.size == 0:
        raise SpectrumError("waveform is empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpectrumError("waveform contains NaN or infinite values")
    if not (math.isfinite(t_start) and math.isfinite(period) and period > 0):
        raise SpectrumError(f"bad record window: t_start={t_start}, period={period}")
    if periods < 1:
        raise SpectrumError(f"record needs at least one period (got {periods})")
    if time.size < 2:
        raise SpectrumError("waveform has fewer than two points")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time is not monotonic")

    t_end = t_start + periods * period
    # The last resampled point sits one step short of t_end, but ask for the full
    # record so that a run cut a little short is caught as well.
    tolerance = 1e-6 * period
    if time[0] > t_start + tolerance or time[-1] < t_end - tolerance:
        raise SpectrumError(
            f"record [{t_start:.6g}, {t_end:.6g}) s is not inside the data [{time[0]:.6g}, {time[-1]:.6g}] s"
        )
    inside = np.count_nonzero((time >= t_start) & (time <= t_end))
    if inside < 2 * periods:
        raise SpectrumError(f"only {inside} data points in a record of {periods} periods")


def resample(time, value, t_start, period=SAMPLE_PERIOD, periods=RECORD_PERIODS, points_per_period=POINTS_PER_PERIOD):
    if points_per_period < MINIMUM_POINTS_PER_PERIOD:
        raise SpectrumError(f"need at least {MINIMUM_POINTS_PER_PERIOD} points per period (got {points_per_period})")
    check_record(time, value, t_start, period, periods)
    count = periods * points_per_period
    grid = t_start + np.arange(count) * (period / points_per_period)
    return np.interp(grid, np.asarray(time, dtype=float), np.asarray(value, dtype=float))


def amplitude_spectrum(samples):
    """Peak amplitude per bin of a rectangular-window record."""
    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / len(samples)
    spectrum[0] /= 2.0
    return spectrum


def sfdr(
    time,
    value,
    t_start,
    period=SAMPLE_PERIOD,
    periods=RECORD_PERIODS,
    points_per_period=POINTS_PER_PERIOD,
    fundamental_bin=FUNDAMENTAL_BIN,
):
    samples = resample(time, value, t_start, period, periods, points_per_period)
    spectrum = amplitude_spectrum(samples)

    # First Nyquist zone of the sample clock, DC left out
    last_bin = periods // 2
    if not 1 <= fundamental_bin <= last_bin:
        raise SpectrumError(f"fundamental bin {fundamental_bin} is outside 1..{last_bin}")
    zone = spectrum[1 : last_bin + 1].copy()
    fund_v = float(spectrum[fundamental_bin])
    zone[fundamental_bin - 1] = 0.0
    spur_bin = int(np.argmax(zone)) + 1
    spur_v = float(spectrum[spur_bin])

    if fund_v <= 0.0:
        raise SpectrumError("no fundamental")
    if spur_v <= 0.0:
        raise SpectrumError("spectrum has no spur at all, so SFDR is unbounded")
    return SpectrumResult(20.0 * math.log10(fund_v / spur_v), fund_v, spur_v, spur_bin, spectrum[: last_bin + 1])


def held_peak(fundamental_bin, periods=RECORD_PERIODS, peak=FULL_SCALE_PEAK):
    """Peak of a full-scale tone in fundamental_bin after the zero-order hold (sin x / x)."""
    if not 1 <= fundamental_bin <= periods // 2:
        raise SpectrumError(f"fundamental bin {fundamental_bin} is outside 1..{periods // 2}")
    x = math.pi * fundamental_bin / periods
    return peak * math.sin(x) / x


def fundamental_valid(fund_v, target=FULL_SCALE_PEAK, window_db=VALID_WINDOW_DB):
    if not (fund_v > 0.0 and math.isfinite(fund_v)):
        return False
    return abs(20.0 * math.log10(fund_v / target)) <= window_db


def sfdr_from_files(waveform_path, window_path, points_per_period=POINTS_PER_PERIOD):
    """SFDR from the sfdr deck's wrdata files (vdiff against time, and the record window)."""
    waveform = read_wrdata(waveform_path, ["time", "vdiff"])
    window = read_wrdata(window_path, ["t_start", "period"])
    # A scalar written by wrdata is repeated on every point of the current plot,
    # so take any number of rows as long as they agree.
    if not (np.all(np.isfinite(window["t_start"])) and np.all(np.isfinite(window["period"]))):
        raise SpectrumError(f"{window_path}: t_start or period is NaN or infinite")
    t_start = float(window["t_start"][0])
    period = float(window["period"][0])
    if np.any(window["t_start"] != t_start) or np.any(window["period"] != period):
        raise SpectrumError(f"{window_path}: rows disagree on t_start or period")
    return sfdr(waveform["time"], waveform["vdiff"], t_start, period, points_per_period=points_per_period)
