import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pledac import model  # noqa: E402
from pledac.linearity import LinearityError  # noqa: E402

LSB = model.LSB
QUIET = model.Comparator(offset_lsb=0.0, noise_lsb=0.0)


def ideal_cells():
    return [model.nominal_cell()] * model.CELLS


def ideal_reference():
    """REF of ideal parts: the binary segment, the dummy LSB and the half step."""
    return (sum(model.BINARY_WEIGHTS) + model.DUMMY_LSB + model.HALF_STEP_LSB) * LSB


def cell_at(lsb_at_mid):
    """A cell with ideal branches whose current at mid code is the given number of LSB."""
    nominal = model.nominal_cell()
    return model.Cell(nominal.fixed + (lsb_at_mid - 32) * LSB, nominal.branches)


def search(cell, comparator=QUIET, reference=None, seed=0):
    reference = ideal_reference() if reference is None else reference
    return model.search_trim(cell, reference, comparator, np.random.default_rng(seed))


# currents

def test_cell_current_adds_the_branches_that_are_on():
    cell = model.Cell(30 * LSB, (0.25 * LSB, 0.5 * LSB, 1 * LSB, 2 * LSB))
    assert model.cell_current(cell, 0) == pytest.approx(30 * LSB)
    assert model.cell_current(cell, 8) == pytest.approx(32 * LSB)
    assert model.cell_current(cell, 15) == pytest.approx(33.75 * LSB)
    assert model.cell_current(cell, 5) == pytest.approx(31.25 * LSB)


def test_trim_code_outside_the_nibble_raises():
    with pytest.raises(model.ModelError):
        model.cell_current(model.nominal_cell(), 16)


# trim search

def test_ideal_cell_keeps_mid_code():
    assert search(model.nominal_cell()) == model.TRIM_MID


def test_search_rounds_instead_of_truncating():
    # 31.80 LSB needs 0.20 LSB more, nearer code 9; 32.01 LSB is nearer code 8
    assert search(cell_at(31.80)) == 9
    assert search(cell_at(32.01)) == 8


def test_cell_exactly_between_two_codes_takes_the_upper_one():
    # At 31.875 LSB the half step puts REF exactly on code 9, and a tie keeps the trial bit.
    cell = cell_at(31.875)
    assert search(cell, reference=model.cell_current(cell, 9)) == 9
    assert search(cell_at(31.876)) == 8


def test_search_follows_the_comparator_offset():
    # the cell must beat REF by the offset before a bit is cleared, so it ends higher
    assert search(cell_at(32.0), model.Comparator(offset_lsb=0.3, noise_lsb=0.0)) == 9
    assert search(cell_at(32.0), model.Comparator(offset_lsb=-0.3, noise_lsb=0.0)) == 7


def test_search_ends_at_the_range_limits():
    assert search(cell_at(36.0)) == 0
    assert search(cell_at(28.0)) == 15


def test_noise_draws_repeat_with_the_seed():
    noisy = model.Comparator(offset_lsb=0.0, noise_lsb=0.2)
    cells = [cell_at(32 + 0.125 * (k % 3 - 1)) for k in range(model.CELLS)]
    first = model.search_all(cells, ideal_reference(), noisy, seed=7)
    assert model.search_all(cells, ideal_reference(), noisy, seed=7) == first
    assert any(model.search_all(cells, ideal_reference(), noisy, seed=seed) != first for seed in range(1, 6))


# linearity

def test_ideal_cells_give_no_dnl_or_inl():
    dnl, inl = model.worst_dnl_inl(ideal_cells(), [model.TRIM_MID] * model.CELLS, model.nominal_binary())
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


def test_one_high_cell_is_trimmed_down():
    cells = ideal_cells()
    cells[5] = cell_at(32.6)
    binary = model.nominal_binary()
    mid = [model.TRIM_MID] * model.CELLS

    # Untrimmed, the carry into cell 5 is 0.6 LSB wide in LSB of a line 0.6 LSB steeper at the end.
    line = (1023 + 0.6) / 1023
    dnl_raw, _ = model.worst_dnl_inl(cells, mid, binary)
    assert dnl_raw == pytest.approx(1.6 / line - 1, abs=1e-9)

    # 0.6 LSB high takes two steps off (0.5 LSB), leaving 0.1 LSB
    codes = model.search_all(cells, ideal_reference(), QUIET, seed=0)
    assert codes[5] == 6
    assert codes[:5] + codes[6:] == [model.TRIM_MID] * (model.CELLS - 1)
    line = (1023 + 0.1) / 1023
    dnl_cal, _ = model.worst_dnl_inl(cells, codes, binary)
    assert dnl_cal == pytest.approx(1.1 / line - 1, abs=1e-9)


def test_worst_is_a_magnitude_either_way():
    binary = model.nominal_binary()
    mid = [model.TRIM_MID] * model.CELLS
    high = ideal_cells()
    high[3] = cell_at(32.4)
    low = ideal_cells()
    low[3] = cell_at(31.6)
    dnl_high, inl_high = model.worst_dnl_inl(high, mid, binary)
    dnl_low, inl_low = model.worst_dnl_inl(low, mid, binary)
    assert dnl_high > 0.35 and dnl_low > 0.35
    assert dnl_high == pytest.approx(dnl_low, abs=0.01)
    assert inl_high == pytest.approx(inl_low, abs=0.01)


def test_worst_does_not_depend_on_the_order():
    binary = model.nominal_binary()
    mid = [model.TRIM_MID] * model.CELLS
    first = ideal_cells()
    first[3] = cell_at(32.4)
    first[20] = cell_at(31.7)
    second = ideal_cells()
    second[3] = cell_at(31.7)
    second[20] = cell_at(32.4)
    assert model.worst_dnl_inl(first, mid, binary)[0] == pytest.approx(model.worst_dnl_inl(second, mid, binary)[0])
    assert model.worst_dnl_inl(first, mid, binary)[0] > 0.35


def test_forced_offsets_widen_every_carry():
    result = model.evaluate(ideal_cells(), model.nominal_binary(), ideal_reference(), QUIET, seed=0, sigma_lsb=0.1)
    assert result.dnl_cal == pytest.approx(0, abs=1e-9)
    # 3 sigma of 0.1 LSB moves every cell by one step, 0.25 LSB
    assert result.dnl_offset_high > 0.2
    assert result.dnl_offset_low > 0.2


def test_thermometer_order_follows_the_centroid():
    cells = ideal_cells()
    cells[15] = cell_at(33.0)
    values = model.transfer(cells, [model.TRIM_MID] * model.CELLS, model.nominal_binary())
    # the centre cell is the first one switched in, at code 32
    assert values[32] - values[31] == pytest.approx(2 * LSB)


# garbled input

def test_nan_current_raises():
    cells = ideal_cells()
    cells[2] = model.Cell(math.nan, cells[2].branches)
    with pytest.raises(model.ModelError):
        model.search_all(cells, ideal_reference(), QUIET, seed=0)
    with pytest.raises(model.ModelError):
        model.transfer(cells, [model.TRIM_MID] * model.CELLS, model.nominal_binary())


def test_missing_branch_raises():
    cells = ideal_cells()
    cells[0] = model.Cell(30 * LSB, (0.25 * LSB, 0.5 * LSB, 1 * LSB))
    with pytest.raises(model.ModelError):
        model.search_all(cells, ideal_reference(), QUIET, seed=0)


def test_missing_cell_or_bit_raises():
    with pytest.raises(model.ModelError):
        model.transfer(ideal_cells()[:-1], [model.TRIM_MID] * (model.CELLS - 1), model.nominal_binary())
    with pytest.raises(model.ModelError):
        model.transfer(ideal_cells(), [model.TRIM_MID] * model.CELLS, model.nominal_binary()[:4])


def test_nan_reference_or_comparator_raises():
    with pytest.raises(model.ModelError):
        search(model.nominal_cell(), reference=math.nan)
    with pytest.raises(model.ModelError):
        model.evaluate(ideal_cells(), model.nominal_binary(), ideal_reference(),
                       model.Comparator(offset_lsb=math.nan, noise_lsb=0.0), seed=0)


def test_dead_converter_has_no_linearity():
    cells = [model.Cell(0.0, (0.0, 0.0, 0.0, 0.0))] * model.CELLS
    with pytest.raises(LinearityError):
        model.worst_dnl_inl(cells, [model.TRIM_MID] * model.CELLS, [0.0] * 5)


# spectrum

def test_ideal_static_converter_gives_the_quantiser_sfdr():
    sfdr_db = model.static_sfdr(ideal_cells(), [model.TRIM_MID] * model.CELLS, model.nominal_binary())
    assert 65 < sfdr_db < 75


# run path

def test_run_shift_reaches_the_transfer_but_not_the_search():
    # A cell that gives 0.6 LSB more on its run path than on CAL keeps its mid code, since the
    # comparator sees the CAL path, and its carry shows the 0.6 LSB.
    nominal = model.nominal_cell()
    shifted = model.Cell(nominal.fixed, nominal.branches, 0.6 * LSB)
    cells = ideal_cells()
    cells[5] = shifted
    codes = model.search_all(cells, ideal_reference(), QUIET, seed=0)
    assert codes[5] == model.TRIM_MID
    dnl, _ = model.worst_dnl_inl(cells, codes, model.nominal_binary())
    assert dnl == pytest.approx(0.6, abs=0.03)


def test_run_shift_must_be_finite():
    nominal = model.nominal_cell()
    with pytest.raises(model.ModelError):
        model.check_cell(model.Cell(nominal.fixed, nominal.branches, math.nan))
