import numpy as np

from .waveform import MeasurementError


def tian(voltage_test_x, voltage_test_y, current_test_through):
    """Loop gain from Tian's two injections at one break point.

    The probe is a series source from x (driven by the loop) to y and a shunt current
    source into x. voltage_test_x and voltage_test_y are the node voltages with 1 V in
    the series source; current_test_through is the current from x to y through it
    with 1 A injected into x.
    """
    voltage_ratio = -np.asarray(voltage_test_x) / np.asarray(voltage_test_y)
    through = np.asarray(current_test_through)
    current_ratio = (1 - through) / through
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    """Phase margin (deg) at the unity crossing and gain margin (dB) at -180 deg.

    Returns (pm, gm, gm_bound). Where the phase never reaches -180 deg inside the sweep,
    gm is taken at the last frequency and gm_bound is True: the true margin is larger.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("loop gain needs a rising frequency sweep")
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain)) * 180 / np.pi
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasurementError("loop gain is not positive at the lowest frequency: positive feedback or a reversed probe")
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below 1 in the sweep")
    cross = below[0]
    weight = np.log(magnitude[cross - 1]) / (np.log(magnitude[cross - 1]) - np.log(magnitude[cross]))
    phase_cross = phase[cross - 1] + weight * (phase[cross] - phase[cross - 1])
    phase_margin = 180 + phase_cross
    beyond = np.nonzero(phase <= -180)[0]
    if beyond.size == 0:
        return float(phase_margin), float(-20 * np.log10(magnitude[-1])), True
    turn = beyond[0]
    weight = (phase[turn - 1] + 180) / (phase[turn - 1] - phase[turn])
    log_magnitude = np.log10(magnitude[turn - 1]) + weight * (np.log10(magnitude[turn]) - np.log10(magnitude[turn - 1]))
    return float(phase_margin), float(-20 * log_magnitude), False
