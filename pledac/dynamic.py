"""Dynamic part of the behavioural model: the tone on held levels, cell skew and transition errors.

The model's output for a code sequence is

    v(t) = L(c[0]) + sum over transitions n of [L(c[n]) - L(c[n-1])] F_n(t - t0[n]) + e(delta_n, t - t0[n])

where L is the settled level against code (the static bow), F_n is the fraction of transition n that
has switched by then, built from each cell's own switching instant and weight, and e is the error
waveform of a step of delta_n LSB in its direction, taken from short runs of the core.
"""

from dataclasses import dataclass, field

import numpy as np

from . import spectrum
from .floorplan import centroid_order
from .wrdata import WaveformError

UNARY = 31
BINARY = 5
UNARY_WEIGHT = 32
FULL_SCALE = 1023
MIDDLE = FULL_SCALE / 2

# Model grid. Each sample is the mean of the waveform over its own 5 ps, so a cell that switches a few
# picoseconds late moves the samples by its charge, which a point sample of a sharp edge would miss.
POINTS_PER_PERIOD = 1000

# Each transition's error window, from before the decoder outputs change (half a period ahead, while
# the latches hold) to where the next transition's window begins in the core runs.
WINDOW_BEFORE = 0.5
WINDOW_AFTER = 1.5

UP, DOWN = 1, -1


# code to cells

def split(code):
    """Unary count and binary part of a code."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= FULL_SCALE):
        raise WaveformError(f"code {code!r} is not an integer in 0..{FULL_SCALE}")
    return int(code) // UNARY_WEIGHT, int(code) % UNARY_WEIGHT


def switched(old, new, order=None):
    """Every switch that moves from code old to new, as (kind, cell, sign, weight in LSB).

    kind is 'unary' with the cell's place in the row (thermometer bit j drives cell order[j]), or
    'binary' with the bit. sign is +1 for a switch that turns on.
    """
    order = centroid_order() if order is None else order
    (unary_old, binary_old), (unary_new, binary_new) = split(old), split(new)
    moves = []
    for bit in range(min(unary_old, unary_new), max(unary_old, unary_new)):
        moves.append(("unary", order[bit], 1 if unary_new > unary_old else -1, UNARY_WEIGHT))
    for bit in range(BINARY):
        was, now = (binary_old >> bit) & 1, (binary_new >> bit) & 1
        if was != now:
            moves.append(("binary", bit, now - was, 1 << bit))
    return moves


# static bow

def level_basis(codes):
    codes = np.asarray(codes, dtype=int)
    x = (codes - MIDDLE) / MIDDLE
    return np.column_stack([np.ones(codes.size), codes // UNARY_WEIGHT, codes % UNARY_WEIGHT, x ** 2, x ** 3])


@dataclass
class StaticLevels:
    """Settled output against code: unary and binary weights plus the output conductance's bow."""
    coefficients: np.ndarray

    def __call__(self, codes):
        return level_basis(codes) @ self.coefficients


def fit_levels(codes, levels):
    """Least-squares static levels from settled (code, level) pairs."""
    codes = np.asarray(codes)
    levels = np.asarray(levels, dtype=float)
    if codes.ndim != 1 or codes.shape != levels.shape:
        raise WaveformError("settled codes and levels must be 1-D of equal length")
    if not np.all(np.isfinite(levels)):
        raise WaveformError("a settled level is NaN")
    for code in codes:
        split(code)
    basis = level_basis(codes)
    if np.unique(codes).size < basis.shape[1] or np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise WaveformError(f"{np.unique(codes).size} settled codes do not fix the static levels")
    coefficients, *_ = np.linalg.lstsq(basis, levels, rcond=None)
    return StaticLevels(coefficients)


def ideal_levels(full_scale_swing):
    """Straight line from code 0 to full scale, no bow."""
    coefficients = np.array([-full_scale_swing / 2, UNARY_WEIGHT, 1.0, 0.0, 0.0]) * np.array(
        [1.0, full_scale_swing / FULL_SCALE, full_scale_swing / FULL_SCALE, 1.0, 1.0])
    return StaticLevels(coefficients)


# switching instants

@dataclass
class Instants:
    """Switching instant of every unary cell after t0, turning on and turning off, by row place.

    The binary switches are not probed. Their latches and lines are matched to the unary ones, so
    they take the mean unary instant of the same direction.
    """
    on: np.ndarray
    off: np.ndarray

    def __post_init__(self):
        self.on = np.asarray(self.on, dtype=float)
        self.off = np.asarray(self.off, dtype=float)
        if self.on.shape != (UNARY,) or self.off.shape != (UNARY,):
            raise WaveformError(f"need {UNARY} instants each way, got {self.on.shape} and {self.off.shape}")
        if not (np.all(np.isfinite(self.on)) and np.all(np.isfinite(self.off))):
            raise WaveformError("a switching instant is NaN")

    def of(self, kind, cell, sign):
        times = self.on if sign > 0 else self.off
        return float(times[cell]) if kind == "unary" else float(np.mean(times))

    def common(self):
        """Every switch at one instant, the mean of all."""
        middle = float(np.mean(np.concatenate([self.on, self.off])))
        return Instants(np.full(UNARY, middle), np.full(UNARY, middle))


def box_step(grid, instant, spacing):
    """Unit step at instant, each grid sample averaged over its own spacing."""
    return np.clip((grid - instant) / spacing + 0.5, 0.0, 1.0)


def switched_fraction(grid, old, new, instants, spacing, order=None):
    """Fraction of the change from old to new that has switched at each grid time after t0."""
    moves = switched(old, new, order)
    total = sum(sign * weight for _, _, sign, weight in moves)
    fraction = np.zeros_like(grid, dtype=float)
    for kind, cell, sign, weight in moves:
        fraction += sign * weight * box_step(grid, instants.of(kind, cell, sign), spacing)
    return fraction / total


# transition errors

@dataclass
class TransitionTable:
    """Error waveform against step size, one list per direction, on a grid of times after t0."""
    grid: np.ndarray
    steps: dict = field(default_factory=lambda: {UP: {}, DOWN: {}})

    def add(self, delta, waveform):
        """Add a measured step of delta LSB. Repeated sizes are averaged."""
        waveform = np.asarray(waveform, dtype=float)
        if waveform.shape != self.grid.shape or not np.all(np.isfinite(waveform)):
            raise WaveformError(f"error waveform of the {delta} LSB step is short or holds NaN")
        if delta == 0:
            raise WaveformError("a step of zero LSB has no transition")
        side = self.steps[UP if delta > 0 else DOWN]
        side.setdefault(abs(int(delta)), []).append(waveform)

    def error(self, delta):
        """Error waveform of a step of delta LSB, linear between the measured sizes and zero at zero."""
        if delta == 0:
            return np.zeros_like(self.grid)
        side = self.steps[UP if delta > 0 else DOWN]
        if not side:
            raise WaveformError(f"no measured step {'up' if delta > 0 else 'down'}")
        sizes = sorted(side)
        waves = [np.mean(side[size], axis=0) for size in sizes]
        size = abs(delta)
        if size > sizes[-1]:
            raise WaveformError(f"a step of {size} LSB is larger than the largest measured, {sizes[-1]} LSB")
        below = max([0] + [s for s in sizes if s <= size])
        above = min(s for s in sizes if s >= size)
        wave_below = np.zeros_like(self.grid) if below == 0 else waves[sizes.index(below)]
        if above == below:
            return wave_below
        weight = (size - below) / (above - below)
        return (1 - weight) * wave_below + weight * waves[sizes.index(above)]


def transition_grid(period, points_per_period=POINTS_PER_PERIOD):
    spacing = period / points_per_period
    count = int(round((WINDOW_BEFORE + WINDOW_AFTER) * points_per_period))
    return -WINDOW_BEFORE * period + spacing * np.arange(count)


# model output

@dataclass
class Model:
    levels: StaticLevels
    instants: Instants
    table: TransitionTable | None


def check_codes(codes, t0s):
    codes = list(codes)
    t0s = np.asarray(t0s, dtype=float)
    if len(codes) < 2 or t0s.shape != (len(codes),):
        raise WaveformError("need one t0 per code and at least two codes")
    if not np.all(np.isfinite(t0s)) or np.any(np.diff(t0s) <= 0):
        raise WaveformError("t0 must rise")
    for code in codes:
        split(code)
    return codes, t0s


def output(model, codes, t0s, time, period, points_per_period=POINTS_PER_PERIOD, transition=True, order=None):
    """Differential output at the given times, each sample a mean over period / points_per_period."""
    codes, t0s = check_codes(codes, t0s)
    time = np.asarray(time, dtype=float)
    spacing = period / points_per_period
    levels = model.levels(codes)
    value = np.full(time.shape, levels[0])
    for n in range(1, len(codes)):
        old, new = codes[n - 1], codes[n]
        if old == new:
            continue
        step = levels[n] - levels[n - 1]
        start, stop = t0s[n] - WINDOW_BEFORE * period, t0s[n] + WINDOW_AFTER * period
        value[time >= stop] += step
        near = (time >= start) & (time < stop)
        after = time[near] - t0s[n]
        value[near] += step * switched_fraction(after, old, new, model.instants, spacing, order)
        if transition and model.table is not None:
            value[near] += np.interp(after, model.table.grid, model.table.error(new - old), left=0.0, right=0.0)
    return value


@dataclass
class ModelResult:
    result: spectrum.SpectrumResult
    phasors: np.ndarray


def model_spectrum(model, codes, t0s, t_start, period, transition=True, points_per_period=POINTS_PER_PERIOD):
    """SFDR of the model's output by the transistor figure's spectrum code, on the model's own grid."""
    spacing = period / points_per_period
    count = spectrum.RECORD_PERIODS * points_per_period
    time = t_start + spacing * np.arange(count + 1)
    value = output(model, codes, t0s, time, period, points_per_period, transition)
    result = spectrum.sfdr(time, value, t_start, period, points_per_period=points_per_period)
    samples = spectrum.resample(time, value, t_start, period, points_per_period=points_per_period)
    phasors = np.fft.rfft(samples)[: spectrum.RECORD_PERIODS // 2 + 1] * 2.0 / samples.size
    return ModelResult(result, phasors)


def transition_share(with_term, without_term):
    """The transition term's part of the full model's largest spur, as a fraction of its amplitude."""
    spur = with_term.result.spur_bin
    full = with_term.phasors[spur]
    return float(abs(full - without_term.phasors[spur]) / abs(full))


# inputs from the core runs

def plateaus(codes):
    """(first index, code) of each run of equal codes."""
    runs = []
    for index, code in enumerate(codes):
        if not runs or runs[-1][1] != code:
            runs.append((index, code))
    return runs


def settled_levels(time, vdiff, codes, t0s, period, span=0.2):
    """Mean output of each held code, with the code, over span periods just before the next code's
    error window opens."""
    codes, t0s = check_codes(codes, t0s)
    runs = plateaus(codes)
    settled = []
    for number, (index, code) in enumerate(runs):
        end = (t0s[runs[number + 1][0]] if number + 1 < len(runs) else t0s[-1] + period) - WINDOW_BEFORE * period
        inside = (time >= end - span * period) & (time < end)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"no data in the settled span of code {code} before {end:.4g} s")
        settled.append((code, float(np.mean(vdiff[inside]))))
    return settled


def switch_crossing(time, value, level, start, stop):
    """First crossing of level in either direction between start and stop, or None."""
    inside = np.nonzero((time > start) & (time < stop))[0]
    for i in inside[1:]:
        low, high = value[i - 1] - level, value[i] - level
        if (low < 0 <= high) or (low > 0 >= high):
            return time[i - 1] + (time[i] - time[i - 1]) * low / (low - high)
    return None


def switching_instants(time, sp_lines, sn_lines, codes, t0s, period):
    """Instant of each unary cell turning on and off, after t0, where its sp and sn gates cross.

    Taken at the full-scale steps (0 to 1023 and back), where every cell moves. The latch driver's
    crossing point is high, so sp alone at half the supply would put the turn-off 100 ps after the
    turn-on at tt, while the pair steers half its current where the gates cross.
    """
    codes, t0s = check_codes(codes, t0s)
    if len(sp_lines) != UNARY or len(sn_lines) != UNARY:
        raise WaveformError(f"{len(sp_lines)} sp and {len(sn_lines)} sn lines, not {UNARY} each")
    on, off = None, None
    for n in range(1, len(codes)):
        if {codes[n - 1], codes[n]} != {0, FULL_SCALE}:
            continue
        found = []
        for cell, (sp, sn) in enumerate(zip(sp_lines, sn_lines)):
            gap = np.asarray(sp, dtype=float) - np.asarray(sn, dtype=float)
            instant = switch_crossing(time, gap, 0.0, t0s[n] - 0.2 * period, t0s[n] + 0.4 * period)
            if instant is None:
                raise WaveformError(f"sp{cell} and sn{cell} did not cross at the full-scale step at {t0s[n]:.4g} s")
            found.append(instant - t0s[n])
        if codes[n] == FULL_SCALE:
            on = found
        else:
            off = found
    if on is None or off is None:
        raise WaveformError("the code sequence holds no full-scale step in each direction")
    return Instants(on, off)


def measure_transitions(time, vdiff, codes, t0s, period, levels_by_code, instants, points_per_period=POINTS_PER_PERIOD,
                        order=None):
    """Error waveform of every step in the core run against its ideal: the settled levels before and
    after, joined by the cells' own switching instants."""
    codes, t0s = check_codes(codes, t0s)
    spacing = period / points_per_period
    table = TransitionTable(transition_grid(period, points_per_period))
    for n in range(1, len(codes)):
        old, new = codes[n - 1], codes[n]
        if old == new:
            continue
        if t0s[n] + table.grid[-1] > time[-1] or t0s[n] + table.grid[0] < time[0]:
            raise WaveformError(f"the step at {t0s[n]:.4g} s is not inside the record")
        if n + 1 < len(codes) and codes[n + 1] != new:
            raise WaveformError(f"the code after {t0s[n]:.4g} s is held for less than two periods")
        measured = np.interp(t0s[n] + table.grid, time, vdiff)
        before, after = levels_by_code[old], levels_by_code[new]
        ideal = before + (after - before) * switched_fraction(table.grid, old, new, instants, spacing, order)
        table.add(new - old, measured - ideal)
    return table


def dynamic_codes(hold=2):
    """Core run's code sequence, each code held for hold periods: full-scale steps both ways, then
    steps about mid scale that alternate in direction and shrink from the tone's largest (864 LSB)
    to one unary cell."""
    sequence = [512, 0, FULL_SCALE, 0, 80, 944, 80, 880, 144, 816, 208, 752, 272, 688, 336, 624, 400, 560, 464,
                528, 496]
    return [code for code in sequence for _ in range(hold)]
