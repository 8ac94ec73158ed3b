"""Stability on the block fixtures: every loop of benches/stab.sp at the same points, each on the
fixture that the trim search and the model bench use, in three decks.

  split        the input buffer and range split with the bias and the SiPM (benches/split_bench.spice),
               both outputs held at VCM: the input loop (current drawn from the SiPM) and the bias core;
  shaper_high  the high shaper fed through the array's mirror (benches/shaper_bench.spice): its clamp
               (current drawn from the diode side, as the buffer draws the SiPM's), stage 1 and stage 2;
  shaper_low   the low shaper (benches/shaper_low_bench.spice): its clamp (current put straight into
               its input), stage 1 and stage 2 (current drawn from the diode side, 50 times its own).

Each loop at each point: Tian's two AC injections, as in benches/stab.sp, written as the same
records (stab_LOOP_POINT_voltage.txt and _current.txt), which rivaq.stability judges. The trim pins
sit at code 8 (1000), as in benches/stab.sp; the split fixture carries the pedestal trim at
mid-code, the shaper fixtures none. An operating point of a fixture takes about a sixth of the
channel's time (0.9 s against 6.1 s at tt), and the sweep about 60 to 80 s a corner against 370 s at
tt. `make stab-compare` runs both sweeps at every corner and tables the differences.
"""

import argparse
import re
import sys
from pathlib import Path

from . import ngspice, stability, trim
from .model_bench import FIXTURES, SPLIT_FILES
from .waveform import MeasurementError

CODE = 8
# The fixtures' files, as the model bench includes them
HIGH_FILES = FIXTURES["high"][1]
LOW_FILES = FIXTURES["low"][1]
AC = "ac dec 20 1k 3g"


def currents(names):
    """'0p21ma' -> 0.21e-3, 'idle' -> 0: the point names of rivaq.stability as currents in A."""
    values = []
    for name in names:
        if name == "idle":
            values.append(0.0)
        elif re.fullmatch(r"\d+(p\d+)?ma", name):
            values.append(float(name[:-2].replace("p", ".")) * 1e-3)
        else:
            raise MeasurementError(f"point {name!r} is not a current")
    return values


# (loop, instance, probe, x, y, source): the source carries the point's current. Every fixture's
# diode side carries the current drawn from IN, as the channel's does, and its high and low sides
# mirror it 1:1 and 1:50, so the points mean what they mean on the channel.
SPLIT = (
    ("input", "xbench.xbuffer", "input", "amp", "gate", "idetector"),
    ("beta", "xbench.xbias", "beta", "vnd", "vn", "idetector"),
)
HIGH = (
    ("clamp_high", "xbench.xshaper", "clamp", "ca", "g", "idiode"),
    ("stage1_high", "xbench.xshaper", "stage1", "v1x", "v1", "idiode"),
    ("stage2_high", "xbench.xshaper", "stage2", "outx", "os", "idiode"),
)
LOW = (
    ("clamp_low", "xbench.xshaper", "clamp", "ca", "g", "iextra"),
    ("stage1_low", "xbench.xshaper", "stage1", "v1x", "v1", "idiode"),
    ("stage2_low", "xbench.xshaper", "stage2", "outx", "os", "idiode"),
)


def loop_lines(loop, where, probe, x, y, source, points):
    lines = []
    for point, current in zip(points, currents(points)):
        lines += [
            f"alter @{source}[dc] = {current:.6e}",
            f"alter @v.{where}.vlp_{probe}[acmag] = 1",
            AC,
            f"let vx_re = real(v({where}.{x}))",
            f"let vx_im = imag(v({where}.{x}))",
            f"let vy_re = real(v({where}.{y}))",
            f"let vy_im = imag(v({where}.{y}))",
            f"wrdata stab_{loop}_{point}_voltage.txt vx_re vx_im vy_re vy_im",
            f"alter @v.{where}.vlp_{probe}[acmag] = 0",
            f"alter @i.{where}.ilp_{probe}[acmag] = 1",
            AC,
            f"let through_re = -real(i(v.{where}.vlp_{probe}))",
            f"let through_im = -imag(i(v.{where}.vlp_{probe}))",
            f"wrdata stab_{loop}_{point}_current.txt through_re through_im",
            f"alter @i.{where}.ilp_{probe}[acmag] = 0",
        ]
    lines.append(f"alter @{source}[dc] = 0")
    return lines


def deck(title, files, circuit, loops, points=stability.POINTS):
    # The sign-off's 50 Newton iterations a gmin step: the channel's sweep needs 100 (benches/stab.sp),
    # the fixtures converged with 50 at every point at the five corners and the six crossings.
    lines = [ngspice.deck_head(title, files), "vsupply supply 0 {vdd}", *trim.pin_sources(CODE), *circuit,
             *ngspice.CONTROL_HEAD]
    for loop in loops:
        lines += loop_lines(*loop, points[loop[0]])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decks(points=stability.POINTS):
    split = deck("Rivaq stability on the split fixture", SPLIT_FILES, [
        "xbench supply in high low vcm split_bench",
        "xsipm in det 0 sipm",
        "idetector det 0 dc 0",
        "vhi high high_held dc 0", "ehi high_held 0 vcm 0 1",
        "vlo low low_held dc 0", "elo low_held 0 vcm 0 1",
    ], SPLIT, points)
    high = deck("Rivaq stability on the high shaper fixture", HIGH_FILES, [
        "xbench supply pz3 pz2 pz1 pz0 diode out shaper_bench",
        "idiode diode 0 dc 0",
    ], HIGH, points)
    low = deck("Rivaq stability on the low shaper fixture", LOW_FILES, [
        "xbench supply pz3 pz2 pz1 pz0 diode out shaper_low_bench",
        "idiode diode 0 dc 0",
        "iextra 0 xbench.ilo_shaper dc 0",
    ], LOW, points)
    return {"stab_split": split, "stab_high": high, "stab_low": low}


def main(folder):
    for name, text in decks().items():
        ngspice.run(text, folder, name)
    stability.main(folder)


def differences(fixtures, channel):
    """Each point's margins on the fixtures less those on the channel, from two judged sweeps.

    Returns {(loop, point): (d_pm_deg, d_gm_db)} for the points live in both, and the points
    live in one only, which a fixture that stands in for the channel must not have.
    """
    live = {}
    mismatched = []
    for key in sorted(set(fixtures) | set(channel)):
        if key not in fixtures or key not in channel:
            raise MeasurementError(f"loop {key[0]} at {key[1]} is judged in one sweep only")
        a, b = fixtures[key], channel[key]
        if isinstance(a, tuple) and isinstance(b, tuple):
            live[key] = (a[0] - b[0], a[1] - b[1])
        elif isinstance(a, tuple) != isinstance(b, tuple):
            mismatched.append(key)
    return live, mismatched


HEAD = ("| corner | loop | point | PM channel (deg) | PM fixtures (deg) | difference | GM channel (dB) | "
        "GM fixtures (dB) | difference |\n|---|---|---|---|---|---|---|---|---|")


def compare(fixtures_folder, channel_folder, corner):
    """The table's rows at one corner: every point of both sweeps, and the least of each."""
    fixtures, channel = stability.judge(fixtures_folder), stability.judge(channel_folder)
    live, mismatched = differences(fixtures, channel)
    rows = [f"| {corner} | {loop} | {point} | {channel[loop, point][0]:.2f} | {fixtures[loop, point][0]:.2f} | "
            f"{dpm:+.2f} | {channel[loop, point][1]:.2f} | {fixtures[loop, point][1]:.2f} | {dgm:+.2f} |"
            for (loop, point), (dpm, dgm) in live.items()]
    (pm_f, _), (gm_f, _) = stability.least(fixtures)
    (pm_c, _), (gm_c, _) = stability.least(channel)
    rows.append(f"| {corner} | least | | {pm_c:.2f} | {pm_f:.2f} | {pm_f - pm_c:+.2f} | {gm_c:.2f} | {gm_f:.2f} | "
                f"{gm_f - gm_c:+.2f} |")
    rows += [f"| {corner} | {loop} | {point} | live in one sweep only | | | | | |" for loop, point in mismatched]
    return rows


def table(folder, corners):
    """The whole table from `make stab-compare`'s folders: FOLDER/stab-CORNER and FOLDER/stab_channel-CORNER."""
    folder = Path(folder)
    rows = [HEAD]
    for corner in corners:
        rows += compare(folder / f"stab-{corner}" / "spec" / "stab" / corner,
                        folder / f"stab_channel-{corner}" / "spec" / "stab_channel" / corner, corner)
    return "\n".join(rows)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Stability of every loop on the block fixtures")
    parser.add_argument("--compare", nargs="+", metavar=("FOLDER", "CORNER"),
                        help="print the table of both sweeps' margins from make stab-compare's folder, at these corners")
    arguments = parser.parse_args()
    if arguments.compare:
        try:
            if len(arguments.compare) < 2:
                raise MeasurementError("--compare takes the folder and at least one corner")
            print(table(arguments.compare[0], arguments.compare[1:]))
        except MeasurementError as error:
            print(f"stability comparison failed: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        trim.command(main, "stability on the fixtures")
