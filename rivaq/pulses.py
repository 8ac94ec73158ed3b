import numpy as np

from .waveform import MeasurementError

BASELINE_WINDOW = (-250e-9, -20e-9)
PEAK_WINDOW = 1.0e-6


def window(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples between {start:.3g} s and {stop:.3g} s")
    return time[inside], signal[inside]


def baseline(time, signal, start):
    """Time-weighted mean over the window just before a pulse starting at start."""
    t, v = window(time, signal, start + BASELINE_WINDOW[0], start + BASELINE_WINDOW[1])
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def peak_height(time, signal, start, length=PEAK_WINDOW):
    """Baseline-subtracted peak of a positive pulse starting at start."""
    reference = baseline(time, signal, start)
    t, v = window(time, signal, start, start + length)
    top = int(np.argmax(v))
    if 0 < top < len(v) - 1:
        # parabola through the three samples around the largest
        left, middle, right = v[top - 1], v[top], v[top + 1]
        curvature = left - 2 * middle + right
        if curvature < 0:
            middle = middle - (right - left) ** 2 / (8 * curvature)
        return float(middle - reference)
    return float(v[top] - reference)


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when:.3g} s is outside the record")
    return float(np.interp(when, time, signal))


def rising_edges(time, signal, level):
    """Times at which signal crosses level going up, linearly interpolated."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])
