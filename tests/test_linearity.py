import numpy as np
import pytest

from rivaq.linearity import errors_pct_fs, worst_error_pct_fs
from rivaq.waveform import MeasurementError

CHARGES = np.array([1.28, 5, 10, 20, 30, 45, 60, 76.8]) * 1e-12
GAIN = 0.48 / 76.8e-12


def test_straight_line_is_zero():
    assert worst_error_pct_fs(CHARGES, GAIN * CHARGES + 0.001, 76.8e-12) == pytest.approx(0, abs=1e-9)


def test_one_point_off_known_answer():
    heights = GAIN * CHARGES
    heights[3] += 4.8e-3
    # A lone error e among n points leaves e * (1 - 1/n - (q - mean)^2 / Sqq) at that point.
    mean = CHARGES.mean()
    spread = np.sum((CHARGES - mean) ** 2)
    leverage = 1 / len(CHARGES) + (CHARGES[3] - mean) ** 2 / spread
    expected = 4.8e-3 * (1 - leverage)
    errors = errors_pct_fs(CHARGES, heights, 76.8e-12)
    assert np.argmax(errors) == 3
    assert errors[3] == pytest.approx(expected / 0.48 * 100, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_either_order(order):
    heights = GAIN * CHARGES
    heights[1] += 1e-3
    heights[6] -= 3e-3
    forward = worst_error_pct_fs(CHARGES[::order], heights[::order], 76.8e-12)
    assert forward == pytest.approx(worst_error_pct_fs(CHARGES, heights, 76.8e-12))
    assert forward > 0.4


def test_too_few_points_fail():
    with pytest.raises(MeasurementError):
        worst_error_pct_fs(CHARGES[:2], GAIN * CHARGES[:2], 76.8e-12)
