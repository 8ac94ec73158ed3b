"""The noise bench's input-referred noise by group of devices, at one corner (make noise-breakdown).

Runs in its run folder, at the corner signoff gives it, with the array as signoff gives it:
  1. the trim search on the high shaper alone, as the noise bench (rivaq.trim);
  2. benches/noise.sp at that code with its control block cut to one noise point with a summary
     for every device (pts_per_summary 1): ngspice lists the names of the devices' noise vectors
     (display, into noise_vectors.txt);
  3. benches/noise.sp at that code as the noise bench runs it, but with the device summary: each
     device's output noise density and that of its 1/f source are written from the noise1 plot
     to noise_devices.txt.
The names cannot be guessed before the run, and the run cannot write them as they are: r3_cmc's
sources have spaces in their names and PSP103 gives two sources one name. Run 3 therefore copies,
by the names of run 2, each device's total density and its 1/f source's into vectors named
'<instance path>:total' and '<instance path>:flicker'; the white part is the total's power less
the 1/f source's. The sources are not written one by one: the channel's 512 devices have 6546,
which at 141 points make a table of about 12 MB, where the devices' two columns make 2.4 MB.

Each device's noise is integrated here from its density in noise1: ngspice's per-device
integrated totals in noise2 are wrong for the kit's OSDI devices (PSP103 MOS, r3_cmc resistors).
The sum over every device must give noise2's onoise_total squared within 1 %.
"""

import math
import re
from collections import namedtuple
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

from . import ngspice, trim
from .waveform import MeasurementError, column, read_table

DECK = "benches/noise.sp"
VECTORS = "noise_vectors.txt"
TABLE = "noise_devices.txt"
REPORT = "noise_breakdown.md"
BELOW_HZ = 10e3
CHECK_LIMIT_PCT = 1.0
# noise1's vectors that belong to no device
SPECTRA = ("frequency", "inoise_spectrum", "onoise_spectrum")

# The noise sources of the kit's devices as ngspice names them in noise1: PSP103 (sg13_lv_nmos and
# sg13_lv_pmos), r3_cmc (rppd, rsil) and ngspice's own resistor (the 55 mohm in series with each
# cap_cmim, the extraction's substrate resistors, the bench's pin, supply and SiPM resistors).
# Taken as 1/f: PSP103's "flicker", r3_cmc's
# "body 1/f noise" and the resistor's "1overf". PSP103 names its channel's and its edge transistor's
# 1/f source alike ("flicker", twice in noise1), and ngspice finds one of them by that name: the
# channel's: in the runs at ff_hot and tt it was zero only for MOS without channel current, the open
# PMOS pre-charge switches and the buffer's MOS capacitor. The kit sets SWEDGE = 0, which leaves the
# edge one zero; a device's total holds both either way. Every other source is white: thermal noise of the
# channel (idid, ididedge), of the gate, source, drain, bulk and well resistances and of the
# resistors' bodies and ends, induced gate noise (igig), and shot noise of the gate and junction
# currents (igs, igd, ibs, ibd, r3_cmc's parasitic shot). A source in neither list fails the run: it
# could be 1/f.
FLICKER_SOURCES = ("flicker", "body 1/f noise", "1overf")
WHITE_SOURCES = (
    "idid", "ididedge", "igig", "igs", "igd", "ibs", "ibd",
    "rgate", "rsource", "rdrain", "rbulk", "rwell", "rjuns", "rjund",
    "body thermal noise", "end 1 resistance thermal noise", "end 2 resistance thermal noise",
    "end 1 parasitic shot noise", "end 2 parasitic shot noise",
    "thermal",
)

Device = namedtuple("Device", "path total flicker")
Group = namedtuple("Group", "key label patterns")
Row = namedtuple("Row", "label total_fc2 flicker_fc2 below_fc2")

CHANNEL = "xbench.xchannel."


def under(block, instances):
    """Patterns for the named instances of a block of the channel; each holds one kit device."""
    return tuple(f"{CHANNEL}{block}.{instance}.*" for instance in instances.split())


# Every device of the bench, by its instance path in ngspice (the device's letter dropped), in one
# group; a device that no pattern or two patterns match fails the run. The table's rows, in order.
GROUPS = (
    # the drawn array's units (make extracted), or the schematic's (signoff sim --schematic); with
    # them the high cascode, which carries D_HI's current on to OUT_HI
    Group("array", "array units, diode side and high side",
          under("xsplit.xarray", "xunit_d_in_* xunit_d_hi_* xin* xhi*") + under("xsplit", "xchi")),
    # the fifty IN sinks (rcg_buffer), the fifty high sinks, their cascode and its gate's bias from
    # IBS; the pedestal trim, whose units sit on the high sink's drains
    Group("sinks", "IN idle sinks, high idle sink, its cascode and bias",
          under("xbuffer", "xsink*") + under("xsplit", "xsinkhi* xnhc xpbs xpmn xnrc xrns xcns")
          + under("xped", "*")),
    # PCAS's follower and its load's bias; the sink line NSINK: its five reference units and filter
    Group("follower", "cascode-gate follower, sink line",
          under("xsplit", "xnsf xnbs xccp xpmp xnbd xnref* xrf xcf")),
    # every buffer device but the sinks, the common-gate device xcg with them
    Group("amplifier", "regulating amplifier",
          under("xbuffer", "xcg xpin1 xpin2 xptail xnf1 xnf2 xnc1 xnc2 xpl1 xpl2 xrz xcc "
                           "xpref xpbn xnbn xpbc xnbc xrbc xcref xcripple")),
    Group("stage1", "shaper stage 1 (pair, loads, R1)",
          under("xshaper_high", "xmt1 xm1a xm1b xmf1a xmf1b xmc1a xmc1b xmn1a xmn1b xmo1 xml1 "
                                "xrz1 xcc1 xr1 xc1")),
    # with the trim capacitors' switches, holds and bit inverters
    Group("pole_zero", "pole-zero resistors",
          under("xshaper_high", "xrs xrpz xcpz xct? xst? xsh? xib*")),
    Group("stage2", "shaper stage 2 (pair, loads, R2)",
          under("xshaper_high", "xmt2 xm2a xm2b xmn2a xmn2b xmo2 xml2 xrz2 xcc2 xr2 xc2")),
    Group("output_rc", "output RC", under("xshaper_high", "xro xco")),
    # the high shaper's own filters of VCM and VCM2, their pre-charge switches and PON's inverter
    Group("filters", "shaper reference filters (VCM, VCM2)",
          under("xshaper_high", "xrfm xcfm xrfc xcfc xsfm xsfmp xsfc xsfcp xpon xnon")),
    # the low range's own devices: its noise reaches OUT_HI only through shared nodes
    Group("low_range", "low range (low shaper, low unit, its cascode and idle sink)",
          (f"{CHANNEL}xshaper_low.*",) + under("xsplit.xarray", "xunit_d_lo_* xlo*")
          + under("xsplit", "xclo xnlc xsinklo")),
    # beta_bias (sources, string, VCM and VCM2 taps, timer), the high shaper's bias and input clamp,
    # the comparator, the supply decoupling, the extraction's substrate resistors, and the bench:
    # pin, supply and SiPM resistors and TRIG's buffer
    Group("rest", "bias and the rest",
          (f"{CHANNEL}xbias.*", f"{CHANNEL}xcomparator.*", f"{CHANNEL}xcdec.*", f"{CHANNEL}xsplit.xarray.r*",
           "xbench.r*", "xbench.xsipm.*", "xbench.xtrig_buffer.*")
          + under("xshaper_high", "xmpb xcib xmpn xmnb xmpc xmnc "
                                  "xmtc xmca xmcb xmka xmkb xmkc xmkd xmke xmkf xmcl xck xrk xcrk")),
)

# A line of ngspice's display: '    name: type, real, N long', the name padded to 20 characters
VECTOR_LINE = re.compile(r"^\s+(\S.*?)\s*: [\w-]+, real, \d+ long")


def noise_line(deck):
    """The deck's one noise analysis line."""
    lines = [line for line in deck.splitlines() if line.split()[:1] == ["noise"]]
    if len(lines) != 1:
        raise MeasurementError(f"{DECK}: {len(lines)} noise lines, expected one")
    return lines[0]


def control_block(deck):
    """The deck before its control block, the block's lines, and the deck after it."""
    lines = deck.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == ".control"]
    ends = [number for number, line in enumerate(lines) if line.strip() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MeasurementError(f"{DECK}: expected one .control ... .endc block")
    return lines[:starts[0]], lines[starts[0]:ends[0] + 1], lines[ends[0] + 1:]


def names_deck(deck):
    """The bench's deck with one noise point and the device summary: the vector names, listed."""
    output, source = noise_line(deck).split()[1:3]
    before, _, after = control_block(deck)
    control = [".control", "set num_threads=1", f"noise {output} {source} lin 1 1k 1k 1",
               "setplot noise1", f"display > {VECTORS}", ".endc"]
    return "\n".join(before + control + after) + "\n"


def columns(device):
    return f"{device.path}:total", f"{device.path}:flicker"


def breakdown_deck(deck, devices):
    """The bench's deck with the device summary, each device's two densities written from noise1.

    The copies go into a plot of their own: each let took about 3 ms beside noise1's 7000 vectors.
    """
    line = noise_line(deck)
    before, control, after = control_block(deck)
    control = [f"{line} 1" if entry == line else entry for entry in control]
    copies = ["setplot new", "let frequency = noise1.frequency", "setscale frequency"]
    for device in devices:
        total, flicker = columns(device)
        copies += [f'let {total} = "noise1.{device.total}"', f'let {flicker} = "noise1.{device.flicker}"']
    names = [name for device in devices for name in columns(device)]
    copies += ["set wr_singlescale", "set wr_vecnames", f"wrdata {TABLE}"] + [f"+ {name}" for name in names]
    return "\n".join(before + control[:-1] + copies + control[-1:] + after) + "\n"


def vector_names(path):
    """The names of the vectors that ngspice's display listed."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    names = [match.group(1) for match in map(VECTOR_LINE.match, path.read_text().splitlines()) if match]
    if not names:
        raise MeasurementError(f"{path}: no vectors listed")
    return names


def instance_path(vector):
    """onoise_n.xbench.xchannel.xcg.nsg13_lv_nmos -> xbench.xchannel.xcg.nsg13_lv_nmos"""
    name = vector.removeprefix("onoise_")
    return name.split(".", 1)[1] if "." in name else name


def devices(names):
    """Each device's total output density vector and its one 1/f source's, from noise1's names."""
    names = [name for name in dict.fromkeys(names) if name not in SPECTRA]
    listed = set(names)
    sources = {}
    for name in names:
        for source in FLICKER_SOURCES + WHITE_SOURCES:
            if name.endswith(f"_{source}") and name[:-len(source) - 1] in listed:
                sources.setdefault(name[:-len(source) - 1], []).append(source)
                break
    source_vectors = {f"{total}_{source}" for total, found in sources.items() for source in found}
    found = []
    for name in names:
        if name in source_vectors:
            continue
        if not name.startswith("onoise_") or name not in sources:
            raise MeasurementError(f"noise vector {name!r}: neither a device with known sources nor a known source")
        flicker = [source for source in sources[name] if source in FLICKER_SOURCES]
        if len(flicker) != 1:
            raise MeasurementError(f"{name}: {len(flicker)} 1/f sources, expected one")
        found.append(Device(instance_path(name), name, f"{name}_{flicker[0]}"))
    paths = [device.path for device in found]
    if len(set(paths)) != len(paths):
        raise MeasurementError("two devices with one instance path")
    if not found:
        raise MeasurementError("no device noise listed")
    return found


def group_of(path, groups=GROUPS):
    """The one group whose patterns match a device's instance path."""
    matches = [(group, pattern) for group in groups for pattern in group.patterns if fnmatchcase(path, pattern)]
    if not matches:
        raise MeasurementError(f"{path}: in no group")
    if len(matches) > 1:
        raise MeasurementError(f"{path}: matched by {', '.join(pattern for _, pattern in matches)}")
    return matches[0][0]


def read_devices(path, listed):
    """The table of run 3: the frequency and each listed device's two densities, nothing else."""
    table = read_table(path)
    expected = {"frequency"} | {name for device in listed for name in columns(device)}
    missing, extra = sorted(expected - set(table)), sorted(set(table) - expected)
    if missing or extra:
        raise MeasurementError(f"{path}: missing {missing[:3]}, not listed {extra[:3]}")
    return table


# noise1's device vectors are densities in V/sqrt(Hz), as onoise_spectrum: in the ff_hot run their
# squares summed to onoise_spectrum's at every frequency. Their power is integrated by ngspice's own
# rule, not by a linear trapezoid: on the bench's 20 points a decade the trapezoid read that run's
# output power 0.44 % above onoise_total squared (0.22 % in fC), from the shaper's steep fall above a
# few MHz, where the power law read it within 0.004 %.
def output_power_v2(frequency_hz, density_v_per_rthz, below_hz=math.inf):
    """Output power: the density squared, S, integrated over frequency up to below_hz.

    Between two points S is a power law, S = S1 (f / f1)^a with a = ln(S2 / S1) / ln(f2 / f1), as
    ngspice integrates onoise_total; over [f1, fu] that gives S1 f1 ((fu / f1)^(a + 1) - 1) / (a + 1),
    S1 f1 ln(fu / f1) at a = -1. An interval with a zero end (a source that is off) is a trapezoid.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density_v_per_rthz, dtype=float) ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rise")
    f1, f2, s1, s2 = frequency[:-1], frequency[1:], density[:-1], density[1:]
    fu = np.minimum(f2, below_hz)
    inside = fu > f1
    f1, f2, s1, s2, fu = f1[inside], f2[inside], s1[inside], s2[inside], fu[inside]
    positive = (s1 > 0) & (s2 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.where(positive, np.log(s2 / s1) / np.log(f2 / f1), 0.0)
        rise = slope + 1
        flat_rise = np.abs(rise) < 1e-9
        law = np.where(flat_rise, s1 * f1 * np.log(fu / f1),
                       s1 * f1 * ((fu / f1) ** rise - 1) / np.where(flat_rise, 1.0, rise))
    s_upper = s1 + (s2 - s1) * (fu - f1) / (f2 - f1)
    trapezoid = (s1 + s_upper) / 2 * (fu - f1)
    return float(np.sum(np.where(positive, law, trapezoid)))


def input_fc2(power_v2, gain_v_per_c):
    """Output power referred to the input: Q^2 = V^2 / G^2, in fC^2."""
    return power_v2 / gain_v_per_c ** 2 * 1e30


def breakdown(table, listed, gain_v_per_c):
    """Each group's input-referred power, its 1/f part and its part below BELOW_HZ, in fC^2."""
    frequency = column(table, "frequency")
    sums = {group.key: np.zeros(3) for group in GROUPS}
    for device in listed:
        total, flicker = (column(table, name) for name in columns(device))
        powers_v2 = (output_power_v2(frequency, total), output_power_v2(frequency, flicker),
                     output_power_v2(frequency, total, BELOW_HZ))
        sums[group_of(device.path).key] += [input_fc2(power, gain_v_per_c) for power in powers_v2]
    return [Row(group.label, *sums[group.key]) for group in GROUPS]


def check_pct(sum_v2, onoise_total_v):
    """How far the devices' summed output power lies from noise2's onoise_total squared, in %."""
    return (sum_v2 / onoise_total_v ** 2 - 1) * 100


def require_check(check):
    """Fail a run whose devices do not add up to onoise_total: a device or a source went missing."""
    if abs(check) > CHECK_LIMIT_PCT:
        raise MeasurementError(f"the devices' output power is {check:+.2f} % off onoise_total squared "
                               f"(limit {CHECK_LIMIT_PCT:g} %)")


def total_row(rows):
    return Row("total", *(sum(getattr(row, name) for row in rows) for name in Row._fields[1:]))


def hertz(value):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:g} {prefix}Hz"
    return f"{value:g} Hz"


def report(rows, corner, code, band_hz, check):
    """The table, in markdown, with what its columns mean and the check against onoise_total."""
    total = total_row(rows)
    lines = [f"Input-referred noise by group of devices: the noise bench at {corner}, trim code {code}, "
             f".noise at OUT_HI from {hertz(band_hz[0])} to {hertz(band_hz[1])}", "",
             f"| group | fC^2 | fC | share | 1/f fC^2 | white fC^2 | below {hertz(BELOW_HZ)} |",
             "|---|---:|---:|---:|---:|---:|---:|"]
    for row in rows + [total]:
        share = row.total_fc2 / total.total_fc2 * 100
        below = row.below_fc2 / row.total_fc2 * 100 if row.total_fc2 > 0 else 0.0
        lines.append(f"| {row.label} | {row.total_fc2:.1f} | {math.sqrt(max(row.total_fc2, 0)):.2f} | "
                     f"{share:.1f} % | {row.flicker_fc2:.1f} | {row.total_fc2 - row.flicker_fc2:.1f} | {below:.1f} % |")
    lines += ["",
              "fC is each group's own rms; only the fC^2 add up. 1/f: the PSP103 flicker, r3_cmc body 1/f and "
              "resistor 1overf sources; white: all others (thermal, induced gate and shot noise). "
              f"Below {hertz(BELOW_HZ)}: the share of the group's own power below {hertz(BELOW_HZ)}.",
              "The low shaper is on its own line, with the low unit, its cascode and its idle sink. The high "
              "cascode counts with the array, the pedestal trim with the high idle sink, the common-gate "
              "device with the regulating amplifier, the high shaper's bias and input clamp with the rest.",
              f"Check: the devices' output power sums to noise2's onoise_total squared within {check:+.4f} % "
              f"(limit {CHECK_LIMIT_PCT:g} %)."]
    return "\n".join(lines) + "\n"


def main(folder):
    found = trim.search(folder, "shaper")
    trim.print_trim(found)
    deck = trim.deck_at_code(DECK, found.code)
    ngspice.run(names_deck(deck), folder, "noise_vectors")
    listed = devices(vector_names(Path(folder) / VECTORS))
    text = ngspice.run(breakdown_deck(deck, listed), folder, "noise_breakdown")
    printed = ngspice.figures(text, ("gain_mv_pc", "output_noise_uv", "enc_fc"))
    gain_v_per_c = printed["gain_mv_pc"] * 1e9
    table = read_devices(Path(folder) / TABLE, listed)
    rows = breakdown(table, listed, gain_v_per_c)
    # every device lands in one group, so the groups' powers, back at the output, are the devices' sum
    device_sum_v2 = total_row(rows).total_fc2 * gain_v_per_c ** 2 * 1e-30
    check = check_pct(device_sum_v2, printed["output_noise_uv"] * 1e-6)
    band_hz = column(table, "frequency")[[0, -1]]
    text = report(rows, ngspice.environment("SIGNOFF_CORNER"), found.code, band_hz, check)
    (Path(folder) / REPORT).write_text(text)
    print(text)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    total = total_row(rows)
    print(f"total_fc2 = {total.total_fc2:.6g}")
    print(f"total_fc = {math.sqrt(total.total_fc2):.6g}")
    print(f"check_pct = {check:.4g}")
    for group, row in zip(GROUPS, rows):
        print(f"{group.key}_fc2 = {row.total_fc2:.4g}")
    require_check(check)


if __name__ == "__main__":
    trim.command(main, "noise breakdown")
