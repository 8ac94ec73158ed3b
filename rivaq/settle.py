import numpy as np

from .waveform import MeasurementError


def settle_time(time, signal, start, tolerance=0.01):
    """Time after start from which signal stays within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[-1] <= start:
        raise MeasurementError("record ends before the ramp does")
    tail = time >= time[-1] - 0.05 * (time[-1] - start)
    final = float(np.mean(signal[tail]))
    if final == 0:
        raise MeasurementError("final value is zero: no relative band")
    outside = np.abs(signal - final) > tolerance * abs(final)
    late = np.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    if last >= len(time) - 1 or time[last + 1] >= time[-1] - 0.05 * (time[-1] - start):
        raise MeasurementError("signal does not settle inside the record")
    return float(time[last + 1] - start)
