import numpy as np
import pytest

from rivaq.pulses import baseline, peak_height, rising_edges
from rivaq.waveform import MeasurementError

TAU = 60e-9


def shaped(time, start, height, level):
    """CR-RC2 pulse of the given peak height on a flat level."""
    x = np.clip((time - start) / TAU, 0, None)
    return level + height * x ** 2 * np.exp(2 - x) / 4


@pytest.mark.parametrize("height, level", [(0.48, 0.25), (0.008, 0.251), (0.1, 0.3)])
def test_peak_height_known_answer(height, level):
    time = np.arange(0, 3e-6, 2e-9)
    signal = shaped(time, 1e-6, height, level)
    assert peak_height(time, signal, 1e-6) == pytest.approx(height, rel=2e-3)


def test_baseline_is_level_before_pulse():
    time = np.arange(0, 3e-6, 2e-9)
    signal = shaped(time, 1e-6, 0.2, 0.25)
    assert baseline(time, signal, 1e-6) == pytest.approx(0.25, abs=1e-9)


def test_negative_pulse_reads_no_height():
    time = np.arange(0, 3e-6, 2e-9)
    signal = shaped(time, 1e-6, -0.1, 0.25)
    assert peak_height(time, signal, 1e-6) < 1e-3


def test_rising_edges_only():
    time = np.linspace(0, 10e-6, 10001)
    square = np.where((time > 2e-6) & (time < 5e-6) | (time > 7e-6), 1.2, 0.0)
    edges = rising_edges(time, square, 0.6)
    assert len(edges) == 2
    assert edges == pytest.approx([2e-6, 7e-6], abs=2e-9)


def test_window_outside_record_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasurementError):
        peak_height(time, np.zeros_like(time), 2e-6)
