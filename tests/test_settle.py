import numpy as np
import pytest

from rivaq.settle import settle_time
from rivaq.waveform import MeasurementError


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_exponential_settles_at_tau_ln100(tau):
    time = np.linspace(0, 40e-6, 40001)
    start = 1e-6
    signal = 10e-6 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    assert settle_time(time, signal, start) == pytest.approx(tau * np.log(100), rel=0.01)


def test_overshoot_counts():
    time = np.linspace(0, 40e-6, 40001)
    signal = np.where(time < 5e-6, 1.5, 1.0)
    assert settle_time(time, signal, 1e-6) == pytest.approx(4e-6, abs=2e-9)


def test_never_settling_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        settle_time(time, time * 1e5 + 1, 1e-6)
