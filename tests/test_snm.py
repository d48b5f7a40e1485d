import numpy as np
import pytest

from measure.snm import snm, square_sides

SWEEP = np.linspace(0.0, 1.0, 2001)


def sharp_inverter(threshold):
    """Falls from 1 to 0 over 2 mV at threshold, with a small slope so it falls strictly."""
    return np.clip((threshold + 0.001 - SWEEP) / 0.002, 0.0, 1.0) * 0.99 + 0.01 * (1.0 - SWEEP)


def test_symmetric_cell_gives_half_supply():
    curve = sharp_inverter(0.5)
    upper, lower = square_sides(SWEEP, curve, curve)
    assert upper == pytest.approx(0.5, abs=0.01)
    assert lower == pytest.approx(0.5, abs=0.01)


def test_skewed_cell_in_both_orders():
    left, right = sharp_inverter(0.4), sharp_inverter(0.6)
    assert square_sides(SWEEP, left, right) == pytest.approx((0.6, 0.4), abs=0.01)
    assert square_sides(SWEEP, right, left) == pytest.approx((0.4, 0.6), abs=0.01)
    assert snm(SWEEP, left, right) == pytest.approx(0.4, abs=0.01)
    assert snm(SWEEP, right, left) == pytest.approx(0.4, abs=0.01)


def test_monostable_cell_is_negative():
    # a soft inverter with gain below one has no second lobe
    soft = 0.8 - 0.6 * SWEEP
    assert snm(SWEEP, soft, soft) < 0


def test_rising_curve_is_refused():
    with pytest.raises(ValueError):
        square_sides(SWEEP, SWEEP, sharp_inverter(0.5))


def test_short_or_unequal_input_is_refused():
    with pytest.raises(ValueError):
        square_sides(SWEEP[:2], SWEEP[:2], SWEEP[:2])
    with pytest.raises(ValueError):
        square_sides(SWEEP, sharp_inverter(0.5)[:-1], sharp_inverter(0.5))
