import re
from pathlib import Path

from .post import run
from .settle import settle_time
from .waveform import MeasurementError, column, read_table


# A bias that never started reads flat at leakage level and would look settled.
FLOOR = {"startup": 1e-6, "voltages": 0.05}


def settle_or_dead(time, values, start, floor):
    """Settle time after start; a signal ending below floor never started and counts the whole record."""
    if abs(values[-1]) < floor:
        return time[-1] - start
    return settle_time(time, values, start)


def slowest_settling(folder, prefix):
    """For each supply ramp recorded as PREFIX_ramp_Nus.txt: (ramp in us, settle time, slowest signal)."""
    pattern = re.compile(rf"^{prefix}_ramp_(\d+)us\.txt$")
    records = sorted((int(match.group(1)), path) for path in Path(folder).iterdir()
                     if (match := pattern.match(path.name)))
    if len(records) < 2:
        raise MeasurementError(f"needs a {prefix} record for each supply ramp")
    results = []
    for ramp_us, path in records:
        table = read_table(path)
        time = column(table, "time")
        settle, signal = max((settle_or_dead(time, values, ramp_us * 1e-6, FLOOR[prefix]), name)
                             for name, values in table.items() if name != "time")
        results.append((ramp_us, settle, signal))
    return results


def main(folder):
    for prefix, figure in (("voltages", "settle_voltages_us"), ("startup", "settle_us")):
        results = slowest_settling(folder, prefix)
        for ramp_us, settle, signal in results:
            print(f"{figure[:-3]}_{ramp_us}us_ramp_us = {settle * 1e6:.4g}")
            print(f"after the {ramp_us} us ramp the slowest is {signal}")
        print(f"{figure} = {max(settle for _, settle, _ in results) * 1e6:.4g}")


if __name__ == "__main__":
    run(main, "start-up measurement")
