"""Loop gain from Tian's double injection, its crossover and phase margin, and the poles inside the loop."""

from dataclasses import dataclass

import numpy as np

from .wrdata import WaveformError

TONE = 64.0625e6


@dataclass
class LoopResult:
    dc_gain_db: float
    crossover_hz: float
    phase_margin_deg: float
    tone_gain_db: float


@dataclass
class AmplifierResult:
    gain_db: float
    transconductance: float
    fold_pole_hz: float


def loop_gain(amp, gate, forward):
    """T from the voltage run (amplifier side and gate side) and the current run (amplifier to gate).

    With a unit current injected on the gate side, the gate takes forward + 1.
    """
    amp, gate, forward = (np.asarray(x, dtype=complex) for x in (amp, gate, forward))
    voltage_gain = -amp / gate
    current_gain = -forward / (forward + 1.0)
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def _check(frequency, *responses):
    frequency = np.asarray(frequency, dtype=float)
    responses = [np.asarray(x, dtype=complex) for x in responses]
    if frequency.size < 3 or any(x.size != frequency.size for x in responses):
        raise WaveformError("response has too few points or columns of unequal length")
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError("frequency is not increasing")
    if not all(np.all(np.isfinite(x)) for x in responses):
        raise WaveformError("response holds NaN or infinite values")
    return frequency, responses


def figures(frequency, gain):
    frequency, (gain,) = _check(frequency, gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise WaveformError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so the loop is not closed")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise WaveformError("loop gain never falls to 1 in the swept range")
    i = below[0]
    log_f = np.log10(frequency[i - 1 : i + 1])
    log_m = np.log10(magnitude[i - 1 : i + 1])
    crossover = 10 ** float(np.interp(0.0, log_m[::-1], log_f[::-1]))

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    phase_at = float(np.interp(np.log10(crossover), np.log10(frequency), phase))
    tone = float(np.interp(np.log10(TONE), np.log10(frequency), 20 * np.log10(magnitude)))
    return LoopResult(20 * np.log10(magnitude[0]), crossover, 180.0 + phase_at, tone)


def corner_frequency(frequency, response):
    """First frequency where |response| falls 3 dB below its value at the lowest frequency."""
    frequency, (response,) = _check(frequency, response)
    level = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    below = np.nonzero(level <= -3.0103)[0]
    if np.abs(response[0]) == 0 or below.size == 0:
        raise WaveformError("response never falls 3 dB in the swept range")
    i = below[0]
    return 10 ** float(np.interp(-3.0103, level[i - 1 : i + 1][::-1], np.log10(frequency[i - 1 : i + 1])[::-1]))


def amplifier(frequency, runs):
    """Transconductance and output admittance of the boost amplifier from the two probe runs.

    Each run gives the amplifier's input (combining node less V_CN), its output voltage and the
    current that it drives into the probe. Within the loop that current is -G v_in - Y v_out,
    so the two runs fix G and Y at every frequency.
    """
    if len(runs) != 2:
        raise WaveformError("the amplifier needs exactly two probe runs")
    (in1, out1, current1), (in2, out2, current2) = runs
    frequency, (in1, out1, current1, in2, out2, current2) = _check(frequency, in1, out1, current1, in2, out2,
                                                                    current2)
    determinant = in1 * out2 - in2 * out1
    if np.any(np.abs(determinant) < 1e-30):
        raise WaveformError("the two probe runs do not separate the amplifier's input from its output")
    transconductance = (current2 * out1 - current1 * out2) / determinant
    admittance = (current1 * in2 - current2 * in1) / determinant
    g0 = transconductance[0].real
    if g0 <= 0:
        raise WaveformError(f"amplifier transconductance is {g0:.3g} S at the lowest frequency, so it does not "
                            "oppose the node")
    gain = np.abs(transconductance[0] / admittance[0])
    return AmplifierResult(20 * np.log10(gain), g0, corner_frequency(frequency, transconductance))


def worst(results):
    """Smallest phase margin of several loops."""
    if not results:
        raise WaveformError("no loop was measured")
    return min(result.phase_margin_deg for result in results)


def summary(results, amplifiers, keep_alive_poles):
    """Worst budget figures over every loop and code: crossover range, DC gain, folding pole and
    the node pole of the loops at keep-alive."""
    if not results or not amplifiers or not keep_alive_poles:
        raise WaveformError("no loop was measured")
    crossovers = [result.crossover_hz for result in results]
    return {
        "crossover_min_hz": min(crossovers),
        "crossover_max_hz": max(crossovers),
        "dc_gain_min_db": min(result.dc_gain_db for result in results),
        "fold_pole_min_hz": min(amplifier.fold_pole_hz for amplifier in amplifiers),
        "node_pole_keep_alive_min_hz": min(keep_alive_poles),
        "pm_min_deg": worst(results),
    }
