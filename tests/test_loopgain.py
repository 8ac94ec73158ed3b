import numpy as np
import pytest

from rivaq.loopgain import margins, tian
from rivaq.waveform import MeasurementError

FREQUENCY = np.logspace(3, 10, 1401)


def three_pole(a0, pole):
    s = 2j * np.pi * FREQUENCY
    return a0 / (1 + s / (2 * np.pi * pole)) ** 3


def probe_readings(amplifier, output_impedance, shunt_impedance, load_impedance):
    """Node voltages and probe current of an amplifier loop with the two Tian probes.

    The amplifier drives -A * v(y) through output_impedance into x, x has
    shunt_impedance to ground and the series probe joins x to y, loaded by load_impedance.
    """
    readings = []
    for series, shunt in ((1.0, 0.0), (0.0, 1.0)):
        vx, vy, through = [], [], []
        for a, zo, zc, zl in np.broadcast(amplifier, output_impedance, shunt_impedance, load_impedance):
            # unknowns vx, vy, i (x to y through the probe)
            matrix = np.array([[-1 / zo - 1 / zc, -a / zo, -1], [0, 1 / zl, -1], [-1, 1, 0]], dtype=complex)
            solution = np.linalg.solve(matrix, np.array([-shunt, 0, series], dtype=complex))
            vx.append(solution[0]), vy.append(solution[1]), through.append(solution[2])
        readings.append((np.array(vx), np.array(vy), np.array(through)))
    return readings


def test_tian_recovers_the_return_ratio():
    s = 2j * np.pi * FREQUENCY
    amplifier = 50 / (1 + s / (2 * np.pi * 1e6))
    zo, zc, zl = 2e3, 1 / (s * 1e-12) + 100, 5e3 / (1 + s * 5e3 * 2e-12)
    (vx1, vy1, _), (_, _, through2) = probe_readings(amplifier, zo, zc, zl)
    parallel = zc * zl / (zc + zl)
    expected = amplifier * parallel / (zo + parallel)
    assert tian(vx1, vy1, through2) == pytest.approx(expected, rel=1e-9)


def test_three_equal_poles_known_margins():
    phase_margin, gain_margin, bound = margins(FREQUENCY, three_pole(4.0, 1e6))
    assert not bound
    assert phase_margin == pytest.approx(27.1, abs=0.2)
    assert gain_margin == pytest.approx(20 * np.log10(8 / 4), abs=0.05)


def test_single_pole_has_bounded_gain_margin():
    s = 2j * np.pi * FREQUENCY
    phase_margin, gain_margin, bound = margins(FREQUENCY, 1000 / (1 + s / (2 * np.pi * 1e3)))
    assert bound
    assert phase_margin == pytest.approx(90, abs=0.5)
    assert gain_margin > 0


def test_reversed_loop_fails():
    with pytest.raises(MeasurementError):
        margins(FREQUENCY, -three_pole(4.0, 1e6))


def test_loop_below_one_fails():
    with pytest.raises(MeasurementError):
        margins(FREQUENCY, three_pole(0.5, 1e6))
