import argparse
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice
from .pulses import baseline, value_at
from .waveform import MeasurementError, column, read_table

CHARGE = 3.84e-9
# The pulse starts 0.5 us into the record: the run starts from the operating point, so the
# baseline window before it (250 to 20 ns ahead) is already settled; the tail is read 2 us after.
START = 0.5e-6
TAIL_DELAY = 2.0e-6
CODES = range(16)
SHAPER_FILES = ("benches/sipm.spice", "benches/shaper_bench.spice")

Trim = namedtuple("Trim", "code tail idle re_arms")


def bits(code):
    """PZ3..PZ0 of a code, MSB first."""
    if code not in CODES:
        raise MeasurementError(f"trim code {code} out of range")
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def pin_sources(code):
    return [f"v{name} {name} 0 {'{vdd}' if bit else '0'}" for name, bit in zip(("pz3", "pz2", "pz1", "pz0"), bits(code))]


def deck_at_code(path, code, files=ngspice.BENCH_FILES):
    """A bench deck of benches/ with the corner, the cells and the trim pins set to code.

    The deck's own lines use pz3..pz0 as parameters of 0 or 1.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    title, _, body = path.read_text().partition("\n")
    parameters = " ".join(f"{name}={bit}" for name, bit in zip(("pz3", "pz2", "pz1", "pz0"), bits(code)))
    return ngspice.deck_head(title, files) + f".param {parameters}\n" + body


def tail_deck(code, fixture, record):
    if fixture == "channel":
        head = ngspice.deck_head(f"Rivaq trim search on the channel, code {code}")
        circuit = ["vvth vth 0 0.9", "xbench supply vth pz3 pz2 pz1 pz0 det out_hi out_lo trig rivaq_bench",
                   f"xpulse det 0 sipm_pulse q={CHARGE:.6e} t0={START:.6e}"]
    elif fixture == "shaper":
        head = ngspice.deck_head(f"Rivaq trim search on the high shaper, code {code}", SHAPER_FILES)
        circuit = ["xbench supply pz3 pz2 pz1 pz0 diode out_hi shaper_bench",
                   f"xpulse diode 0 sipm_pulse q={CHARGE:.6e} t0={START:.6e}"]
    else:
        raise MeasurementError(f"no trim fixture {fixture!r}")
    lines = [head, "vsupply supply 0 {vdd}", *pin_sources(code), *circuit,
             ".save v(out_hi)",
             *ngspice.CONTROL_HEAD,
             f"tran 1n {START + TAIL_DELAY + 0.2e-6:.6e} 0 5n",
             f"wrdata {record} v(out_hi)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def read_tail(path):
    """OUT_HI minus its idle baseline 2 us after the pulse, and the baseline."""
    table = read_table(path)
    time, output = column(table, "time"), column(table, "v(out_hi)")
    idle = baseline(time, output, START)
    return value_at(time, output, START + TAIL_DELAY) - idle, idle


def choose_code(tail):
    """Smallest tail at or below baseline, so the comparator re-arms after a big pulse.

    tail(code) must be monotonic. The sign change is bracketed by the end codes and narrowed by
    linear interpolation between the bracket's ends (the tail is nearly linear in the code, so
    this usually takes four runs where bisection takes six). Returns the code and whether a code
    with a tail at or below baseline exists.
    """
    low, high = CODES[0], CODES[-1]
    tail_low, tail_high = tail(low), tail(high)
    if (tail_low <= 0) == (tail_high <= 0):
        below = [code for code in (low, high) if tail(code) <= 0]
        if below:
            return max(below, key=tail), True
        return min((low, high), key=tail), False
    # keep low on the side at or below baseline
    if tail_low > 0:
        low, high, tail_low, tail_high = high, low, tail_high, tail_low
    while abs(high - low) > 1:
        step = 1 if high > low else -1
        crossing = low + (high - low) * (0 - tail_low) / (tail_high - tail_low)
        # the last code on the low side of the estimate, kept strictly inside the bracket
        guess = int(np.floor(crossing)) if step > 0 else int(np.ceil(crossing))
        if guess == low:
            guess = low + step
        if guess == high:
            guess = high - step
        value = tail(guess)
        if value <= 0:
            low, tail_low = guess, value
        else:
            high, tail_high = guess, value
    return low, True


def search(folder, fixture):
    """The corner's trim code by the train's rule, simulated in folder on the given fixture."""
    found = {}

    def simulate(code):
        name = f"trim_{fixture}_{code:02d}"
        ngspice.run(tail_deck(code, fixture, f"{name}.txt"), folder, name)
        return read_tail(Path(folder) / f"{name}.txt")

    # the bracket's two end codes, which every search reads first, are two runs at once
    ends = (CODES[0], CODES[-1])
    with ThreadPoolExecutor(max_workers=len(ends)) as pool:
        ready = dict(zip(ends, pool.map(simulate, ends)))

    def tail(code):
        if code not in found:
            found[code] = ready.pop(code) if code in ready else simulate(code)
            print(f"trim code {code:2d} on the {fixture}: tail {found[code][0] * 1e3:+.3f} mV")
        return found[code][0]

    code, re_arms = choose_code(tail)
    if not re_arms:
        print(f"no trim code leaves the tail at or below baseline on the {fixture}")
    return Trim(code, *found[code], re_arms)


def channel_idle(folder, code):
    """The channel's high-range baseline at code, from its operating point, in volts."""
    lines = [ngspice.deck_head(f"Rivaq channel baseline at code {code}"), "vsupply supply 0 {vdd}",
             "vvth vth 0 0.9", *pin_sources(code),
             "xbench supply vth pz3 pz2 pz1 pz0 det out_hi out_lo trig rivaq_bench",
             ".control", "set num_threads=1", "op", "let idle = v(out_hi)", 'echo "idle_v = $&idle"',
             ".endc", ".end"]
    text = ngspice.run("\n".join(lines) + "\n", folder, f"idle_channel_{code:02d}")
    return ngspice.figures(text, ["idle_v"])["idle_v"]


def print_trim(found):
    print(f"pz_code = {found.code}")
    print(f"trim_tail_mv = {found.tail * 1e3:.4g}")


def run_at_own_code(folder, deck):
    """Find the corner's code on the high shaper alone, then run a bench deck at that code."""
    found = search(folder, "shaper")
    print_trim(found)
    return ngspice.run(deck_at_code(deck, found.code), folder, Path(deck).stem)


def report_at_own_code(folder, deck, names):
    """Run a bench deck at the corner's own code and print the named figures it printed."""
    text = run_at_own_code(folder, deck)
    for name, value in ngspice.figures(text, names).items():
        print(f"{name} = {value:.6g}")


def command(measure, what):
    """Run a command bench in its run folder; a failed simulation or measurement exits non-zero."""
    try:
        measure(ngspice.environment("SIGNOFF_DIR"))
    except MeasurementError as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        sys.exit(1)


def compare(folder):
    """Both searches at one corner: the shaper alone must pick the channel's code."""
    results = {fixture: search(folder, fixture) for fixture in ("channel", "shaper")}
    for fixture, found in results.items():
        print(f"pz_code_{fixture} = {found.code}")
        print(f"trim_tail_{fixture}_mv = {found.tail * 1e3:.4g}")
    print(f"code_difference = {abs(results['shaper'].code - results['channel'].code)}")


if __name__ == "__main__":
    argparse.ArgumentParser(description="Trim search on the channel and on the high shaper alone").parse_args()
    command(compare, "trim comparison")
