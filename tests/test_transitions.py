# ============================================================================
# test_transitions.py   Transition levels, INL and first-transition error
# ============================================================================

import math

import pytest

from transitions import MeasureError, first_transition_error, inl, transition_levels, worst

STANDING = 0.95


def ideal_column(gain=1.0, unit=1e-6):
    return [unit * (gain * mac + STANDING) for mac in range(17)]


def ideal_dac(unit=1e-6):
    return [unit * (word + 0.5 + STANDING) for word in range(24)]


def test_ideal_column_has_no_error():
    levels = transition_levels(ideal_column(), ideal_dac())
    assert levels == pytest.approx([code + 0.5 for code in range(16)], abs=1e-12)
    assert worst(inl(levels))[0] == pytest.approx(0.0, abs=1e-12)


def test_gain_error_gives_known_inl():
    levels = transition_levels(ideal_column(gain=1.02), ideal_dac())
    value, code = worst(inl(levels))
    assert code == 15
    assert value == pytest.approx(15.5 / 1.02 - 15.5, rel=1e-9)


def test_gain_of_two_is_not_mistaken_for_one():
    levels = transition_levels(ideal_column(gain=2.0), ideal_dac())
    assert levels[15] == pytest.approx(7.75, rel=1e-9)


def test_offset_sign_moves_transitions_up():
    unit = 1e-6
    levels = transition_levels(ideal_column(), ideal_dac(), offset=0.1 * unit)
    assert levels[0] == pytest.approx(0.6, rel=1e-9)
    assert first_transition_error(levels) == pytest.approx(0.1, rel=1e-9)
    levels = transition_levels(ideal_column(), ideal_dac(), offset=-0.2 * unit)
    assert levels[0] == pytest.approx(0.3, rel=1e-9)
    assert first_transition_error(levels) == pytest.approx(0.2, rel=1e-9)


def test_interpolation_follows_a_bent_column():
    column = ideal_column()
    column[1] += 0.2e-6
    levels = transition_levels(column, ideal_dac())
    # t(0): DAC 1.45 between column[0] = 0.95 and column[1] = 2.15
    assert levels[0] == pytest.approx(0.5 / 1.2, rel=1e-9)
    # t(1): DAC 2.45 between column[1] = 2.15 and column[2] = 2.95
    assert levels[1] == pytest.approx(1 + 0.3 / 0.8, rel=1e-9)


def test_swapped_currents_give_another_answer():
    column, dac = ideal_column(gain=1.05), ideal_dac()
    right = transition_levels(column, dac)
    swapped = transition_levels(dac[:17], column + [column[-1] + 1e-6 * n for n in range(1, 8)])
    assert swapped[15] != pytest.approx(right[15], abs=0.05)


def test_dac_beyond_the_column_extends_the_end_segment():
    dac = ideal_dac()
    dac[15] = 20.0e-6
    levels = transition_levels(ideal_column(), dac)
    assert levels[15] == pytest.approx(16 + (20.0 - 16.95), rel=1e-9)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3, 0.2], (-0.3, 1)),
    ([0.2, -0.3, 0.1], (-0.3, 1)),
    ([-0.4, 0.1, 0.35], (-0.4, 0)),
    ([0.35, 0.1, -0.4], (-0.4, 2)),
])
def test_worst_picks_the_largest_magnitude_in_either_order(values, expected):
    assert worst(values) == expected


def test_missing_and_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        transition_levels([], ideal_dac())
    with pytest.raises(MeasureError):
        transition_levels(ideal_column(), ideal_dac()[:10])
    column = ideal_column()
    column[4] = math.nan
    with pytest.raises(MeasureError):
        transition_levels(column, ideal_dac())
    column = ideal_column()
    column[6], column[7] = column[7], column[6]
    with pytest.raises(MeasureError):
        transition_levels(column, ideal_dac())
    with pytest.raises(MeasureError):
        transition_levels(ideal_column(), ideal_dac(), offset=math.inf)
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        first_transition_error([])
