"""Figures of the zero-to-full-scale step: node deviation, settling and switching instants."""

from dataclasses import dataclass

import numpy as np

from .wrdata import WaveformError

LSB_DIFFERENTIAL = 0.4 / 1023
MINIMUM_SWING = 0.36
NODE_DELAY = 1.5e-9
BEFORE = 0.1e-9
EDGE_WINDOW = 1e-9
FINAL_SPAN = 2e-9
NODES = ["node_up", "node_un", "node_bp", "node_bn"]


@dataclass
class StepResult:
    t0: float
    swing: float
    node_dev: float
    settle: float
    lowest_node: float


def crossing(time, value, level, after, before, falling):
    """Interpolated instant of the first crossing of level in (after, before)."""
    inside = np.nonzero((time > after) & (time < before))[0]
    for i in inside[1:]:
        low, high = value[i - 1] - level, value[i] - level
        if (falling and low > 0 >= high) or (not falling and low < 0 <= high):
            return time[i - 1] + (time[i] - time[i - 1]) * low / (low - high)
    raise WaveformError(f"no {'falling' if falling else 'rising'} crossing of {level:.3g} V "
                        f"between {after:.4g} and {before:.4g} s")


def check(time, columns):
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise WaveformError("time is too short or not monotonic")
    for name, value in columns.items():
        if np.asarray(value).size != time.size or not np.all(np.isfinite(value)):
            raise WaveformError(f"column {name} is missing samples or holds NaN")
    return time


def node_deviation(time, value, t0, end):
    """Largest |v - v(before the step)| from t0 + 1.5 ns until the full-scale code ends."""
    before = np.interp(t0 - BEFORE, time, value)
    start = t0 + NODE_DELAY
    inside = (time > start) & (time < end)
    window = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.max(np.abs(window - before)))


def step_figures(wave, t_step, supply, end=None):
    """end is the instant at which the full-scale code gives way to the next, by default the record's end."""
    time = check(wave["time"], wave)
    t0 = crossing(time, wave["clock"], supply / 2, t_step - EDGE_WINDOW, t_step + EDGE_WINDOW, True)
    if time[-1] < t0 + 4 * NODE_DELAY:
        raise WaveformError("run ends too soon after the step")
    end = time[-1] if end is None else min(end, time[-1])
    if end <= t0 + NODE_DELAY:
        raise WaveformError("the full-scale code ends before the node deviation is taken")

    at = lambda name, t: float(np.interp(t, time, wave[name]))
    swing = at("vdiff", time[-1]) - at("vdiff", t0 - BEFORE)
    if abs(swing) < MINIMUM_SWING:
        raise WaveformError(f"differential output moved {abs(swing):.4g} V, under {MINIMUM_SWING} V, "
                            "so the step did not happen")

    node_dev = max(node_deviation(time, np.asarray(wave[name]), t0, end) for name in NODES)
    after = time >= t0
    lowest_node = min(float(np.min(np.asarray(wave[name])[after])) for name in NODES)

    final = at("vdiff", time[-1])
    drift = abs(final - at("vdiff", time[-1] - FINAL_SPAN))
    if drift > LSB_DIFFERENTIAL / 2:
        raise WaveformError(f"output still moves {drift * 1e3:.3g} mV in the last "
                            f"{FINAL_SPAN * 1e9:g} ns, so it has not settled")
    outside = np.nonzero(after & (np.abs(np.asarray(wave["vdiff"]) - final) > LSB_DIFFERENTIAL))[0]
    if outside.size == 0:
        raise WaveformError("output never left the final band, so no step was seen")
    last = outside[-1]
    settle = time[last + 1] - t0
    return StepResult(t0, swing, node_dev, settle, lowest_node)


def switching_instants(time, switches, supply, t0):
    """Rising crossing of each sp gate at half the supply, relative to t0."""
    return [crossing(np.asarray(time), np.asarray(value), supply / 2, t0 - EDGE_WINDOW, t0 + 2 * EDGE_WINDOW,
                     False) - t0 for value in switches]


def switching_gradient(instants, order):
    """Spread of the switching instants, and their slope per place in the code order.

    instants holds one instant per cell in row order; order[j] is the cell that thermometer bit j drives.
    The slope is the least-squares gradient along the code order, which the spectrum sees as a spur.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.size != len(order) or sorted(order) != list(range(instants.size)):
        raise WaveformError(f"{instants.size} switching instants do not match a code order of {len(order)} cells")
    if not np.all(np.isfinite(instants)):
        raise WaveformError("a switching instant is NaN")
    along = instants[np.asarray(order)]
    slope = np.polyfit(np.arange(along.size), along, 1)[0]
    return float(np.ptp(instants)), float(slope)
