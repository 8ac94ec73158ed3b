from pathlib import Path

import numpy as np

from .loopgain import margins, tian
from .post import run
from .waveform import MeasurementError, column, read_table


def complex_column(table, name):
    return column(table, f"{name}_re") + 1j * column(table, f"{name}_im")


def loop_gain(folder, loop):
    """Loop gain of one loop from its voltage-injection and current-injection records."""
    voltage = read_table(Path(folder) / f"stab_{loop}_voltage.txt")
    current = read_table(Path(folder) / f"stab_{loop}_current.txt")
    frequency = column(voltage, "frequency")
    if not np.allclose(frequency, column(current, "frequency")):
        raise MeasurementError(f"loop {loop}: the two injections have different sweeps")
    gain = tian(complex_column(voltage, "vx"), complex_column(voltage, "vy"), complex_column(current, "through"))
    return frequency, gain


def main(folder):
    loops = sorted(path.name[len("stab_"):-len("_voltage.txt")] for path in Path(folder).glob("stab_*_voltage.txt"))
    if not loops:
        raise MeasurementError("no loop records")
    phase_margins, gain_margins = [], []
    for loop in loops:
        frequency, gain = loop_gain(folder, loop)
        try:
            phase_margin, gain_margin, bound = margins(frequency, gain)
        except MeasurementError as error:
            raise MeasurementError(f"loop {loop}: {error}") from None
        print(f"pm_{loop}_deg = {phase_margin:.4g}")
        print(f"gm_{loop}_db = {gain_margin:.4g}")
        if bound:
            print(f"loop {loop}: phase stays above -180 deg to the end of the sweep, gain margin is a lower bound")
        phase_margins.append(phase_margin)
        gain_margins.append(gain_margin)
    print(f"pm_deg = {min(phase_margins):.4g}")
    print(f"gm_db = {min(gain_margins):.4g}")


if __name__ == "__main__":
    run(main, "stability measurement")
