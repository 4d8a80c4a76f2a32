"""Static behavioural model: cell currents, the trim search, DNL and INL."""

import math
from dataclasses import dataclass

import numpy as np

from . import bench_timing
from .floorplan import centroid_order
from .linearity import linearity
from .spectrum import sfdr

CELLS = 31
CODES = 1024
LSB = 62.5e-6 / 16
FIXED_LSB = 30
TRIM_BITS = 4
TRIM_MID = 8
BRANCH_LSB = (0.25, 0.5, 1.0, 2.0)
BINARY_WEIGHTS = (1, 2, 4, 8, 16)
DUMMY_LSB = 1
HALF_STEP_LSB = 0.125

# Random offset of the comparator at one sigma, in LSB: the model bench's offset_lsb at tt over
# seeds 1 to 20 (signoff sim signoff/pledac.toml model --corner tt --samples 20, commit e9895a1)
# gave 0.0438 LSB (1.17 mV) about a mean of -0.009 LSB. Seeds 1 and 14 gave no value in that run,
# because an ngspice note split a printed line of the log, so the figure is over the other 18.
COMPARATOR_SIGMA_LSB = 0.044


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    """A unary cell in amps: its current with every trim branch off and each branch, bit 0 first, as the
    comparator sees them on CAL, and what the cell gains on its run path through its switch to the node."""
    fixed: float
    branches: tuple
    run_shift: float = 0.0


@dataclass(frozen=True)
class Comparator:
    """Offset and noise at the comparator's input, in LSB of CAL minus REF current."""
    offset_lsb: float
    noise_lsb: float


@dataclass
class ModelResult:
    codes: list
    dnl_raw: float
    inl_raw: float
    dnl_cal: float
    inl_cal: float
    dnl_offset_high: float
    dnl_offset_low: float


def finite(name, values):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds NaN or infinite values")
    return values


def check_cell(cell):
    if len(cell.branches) != TRIM_BITS:
        raise ModelError(f"a cell has {len(cell.branches)} trim branches, expected {TRIM_BITS}")
    finite("a cell", [cell.fixed, *cell.branches, cell.run_shift])


def check_cells(cells):
    if len(cells) != CELLS:
        raise ModelError(f"{len(cells)} unary cells, expected {CELLS}")
    for cell in cells:
        check_cell(cell)


def check_binary(binary):
    if len(binary) != len(BINARY_WEIGHTS):
        raise ModelError(f"{len(binary)} binary cells, expected {len(BINARY_WEIGHTS)}")
    return finite("the binary cells", binary)


def nominal_cell():
    return Cell(FIXED_LSB * LSB, tuple(weight * LSB for weight in BRANCH_LSB))


def nominal_binary():
    return [weight * LSB for weight in BINARY_WEIGHTS]


# currents

def cell_current(cell, code):
    if not 0 <= code < 1 << TRIM_BITS:
        raise ModelError(f"trim code {code} is outside 0 to 15")
    return cell.fixed + sum(branch for bit, branch in enumerate(cell.branches) if (code >> bit) & 1)


# trim search

def comparator_says_larger(cell_amps, reference_amps, comparator, rng):
    """The decision of one strobe: high when the cell beats REF by more than the offset."""
    noise = comparator.noise_lsb * rng.standard_normal() if comparator.noise_lsb > 0 else 0.0
    return (cell_amps - reference_amps) / LSB - comparator.offset_lsb + noise > 0


def search_trim(cell, reference_amps, comparator, rng):
    """Four-step successive approximation, MSB first: each trial bit is cleared when the cell is larger."""
    check_cell(cell)
    finite("the reference", [reference_amps])
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | 1 << bit
        if not comparator_says_larger(cell_current(cell, trial), reference_amps, comparator, rng):
            code = trial
    return code


def search_all(cells, reference_amps, comparator, seed):
    """Trim codes of every cell in the sequencer's order, with one noise draw per decision."""
    check_cells(cells)
    rng = np.random.default_rng(seed)
    return [search_trim(cell, reference_amps, comparator, rng) for cell in cells]


# transfer and linearity

def transfer(cells, codes, binary):
    """Output current of every input code, with thermometer output j driving cell order[j].

    The cells run through their switches at the node, where each differs from the CAL bus by its run_shift.
    """
    check_cells(cells)
    binary = check_binary(binary)
    if len(codes) != CELLS:
        raise ModelError(f"{len(codes)} trim codes, expected {CELLS}")
    trimmed = [cell_current(cell, code) + cell.run_shift for cell, code in zip(cells, codes)]
    unary = np.concatenate([[0.0], np.cumsum([trimmed[k] for k in centroid_order(CELLS)])])
    values = np.empty(CODES)
    for code in range(CODES):
        bits = sum(current for bit, current in enumerate(binary) if (code >> bit) & 1)
        values[code] = unary[code >> len(BINARY_WEIGHTS)] + bits
    return values


def worst_dnl_inl(cells, codes, binary):
    """Largest DNL and INL magnitudes against the endpoint line, in LSB."""
    result = linearity(transfer(cells, codes, binary), length=CODES)
    return result.max_abs_dnl, result.max_abs_inl


def evaluate(cells, binary, reference_amps, comparator, seed, sigma_lsb=COMPARATOR_SIGMA_LSB):
    """Before and after calibration, and calibrated with the offset forced to +3 and -3 sigma."""
    finite("the comparator", [comparator.offset_lsb, comparator.noise_lsb])
    mid = [TRIM_MID] * CELLS
    dnl_raw, inl_raw = worst_dnl_inl(cells, mid, binary)

    codes = search_all(cells, reference_amps, comparator, seed)
    dnl_cal, inl_cal = worst_dnl_inl(cells, codes, binary)

    forced = []
    for offset in (3 * sigma_lsb, -3 * sigma_lsb):
        shifted = search_all(cells, reference_amps, Comparator(offset, comparator.noise_lsb), seed)
        forced.append(worst_dnl_inl(cells, shifted, binary)[0])
    return ModelResult(codes, dnl_raw, inl_raw, dnl_cal, inl_cal, forced[0], forced[1])


# spectrum of the static model

def held_record(values, codes, period=bench_timing.PERIOD):
    """Zero-order hold of the record's codes, two points a period."""
    edge = 1e-9 * period
    time = []
    level = []
    for index, code in enumerate(codes):
        time += [index * period, (index + 1) * period - edge]
        level += [values[code], values[code]]
    return np.array(time), np.array(level)


def static_sfdr(cells, codes, binary):
    """SFDR of the held static output on the bin-41 tone, as the transistor figure is formed."""
    values = transfer(cells, codes, binary)
    tone = bench_timing.tone_codes()[bench_timing.SFDR_SETTLE:]
    time, level = held_record(values, tone)
    result = sfdr(time, level, 0.0, period=bench_timing.PERIOD, periods=bench_timing.SFDR_RECORD,
                  fundamental_bin=bench_timing.SFDR_BIN)
    if not math.isfinite(result.sfdr_db):
        raise ModelError("the static spectrum gave no SFDR")
    return result.sfdr_db
