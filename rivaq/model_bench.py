"""The model bench: simulate the blocks at the corner, fit the model, check it on one channel pulse.

Runs in its run folder, at the corner signoff gives it, with the array as signoff gives it:
  1. the trim search on the high shaper alone (the corner's own code);
  2. the input buffer and range split with the bias and the SiPM (benches/split_bench.spice), both
     outputs held at VCM by sources: DC sweeps of the SiPM current from idle to 12 mA, then a
     transient of SiPM pulses over both ranges, for the shape of the current each output delivers;
  3. each shaper alone, fed through the array's mirror as the range split feeds it
     (benches/shaper_bench.spice, benches/shaper_low_bench.spice), at the code: a DC sweep of a
     small input current for its transimpedance, its AC transfer, then pulses at a few of the
     range's charges and one at 1.5 times full scale for the clip;
  4. the whole channel at the code (as benches/noise.sp): one 38.4 pC pulse, the check of the
     model's high-range gain, and .noise at both outputs, which the model refers to the input
     charge through its own gains.
The model is fitted from runs 2 and 3 and the noise of run 4 only; the channel's pulse is compared.
Runs 2 to 4 are independent of one another and go three at a time (run 2 beside the search).
"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import model as m
from . import ngspice, trim
from .pulses import peak_height
from .waveform import MeasurementError, column, read_table

HIGH_CHARGES_C = (1.28e-12, 5e-12, 10e-12, 20e-12, 30e-12, 45e-12, 60e-12, 76.8e-12)  # the inl bench's
LOW_CHARGES_C = tuple(m.DESIGN_RATIO * charge for charge in HIGH_CHARGES_C)  # 64 pC to 3.84 nC
# The split's pulses, 2 us apart: each output's current shape over its range
SPLIT_PULSES_C = (1.28e-12, 10e-12, 40e-12, 76.8e-12, 640e-12, 3.84e-9)
SPLIT_SPACING_S = 2.0e-6
# The shaper fixtures' pulses, 2.5 us apart, as a share of full scale; then one at 1.5 times
FIXTURE_SHARES = (1 / 60, 0.5, 1.0)
OVER_RANGE = 1.5
FIRST_S = 2.0e-6
SPACING_S = 2.5e-6
# DC sweeps of the fixture's input for the shaper's transimpedance: 0 to 4 uA into each shaper
PROBE_SWEEP_A = {"high": (0.0, 4e-6, 2e-6), "low": (0.0, 200e-6, 100e-6)}
SPLIT_SWEEPS_A = ((0.0, 0.3e-3, 2.5e-6), (0.0, 12e-3, 50e-6))
CHECK_CHARGE_C = 38.4e-12
AC_SWEEP = "ac dec 50 1k 1g"
SPLIT_FILES = ("circuits/range_split.spice", "benches/sipm.spice", "benches/split_bench.spice")
FIXTURES = {
    "high": ("shaper_bench", ("benches/sipm.spice", "benches/shaper_bench.spice"), m.HIGH_FULL_SCALE_C),
    "low": ("shaper_low_bench", ("benches/sipm.spice", "benches/shaper_low_bench.spice"), m.LOW_FULL_SCALE_C),
}


def split_pulses():
    return [(charge, FIRST_S + number * SPLIT_SPACING_S) for number, charge in enumerate(SPLIT_PULSES_C)]


def in_range(side, charge):
    """The split's pulses that set a range's shape: up to 76.8 pC for high, from 64 pC for low."""
    if side == "high":
        return charge <= m.HIGH_FULL_SCALE_C * (1 + 1e-9)
    return charge >= LOW_CHARGES_C[0] * (1 - 1e-9)


def fixture_charges(side):
    return [share * FIXTURES[side][2] for share in FIXTURE_SHARES]


def pulse_train(charges_c):
    """(charge, start) of each fixture pulse, 2.5 us apart, then one at 1.5 times the largest."""
    charges = list(charges_c) + [OVER_RANGE * max(charges_c)]
    return [(charge, FIRST_S + number * SPACING_S) for number, charge in enumerate(charges)]


def complex_lets(name, vector):
    return [f"let {name}_re = real({vector})", f"let {name}_im = imag({vector})"]


def split_deck(pulses=None):
    """The buffer and split with the SiPM: the DC sweeps, or else the transient of the pulses.

    Apart, since a DC sweep sets the pulses' time to the swept value.
    """
    lines = [ngspice.deck_head("Rivaq model: the input buffer and range split with the SiPM", SPLIT_FILES),
             "vsupply supply 0 {vdd}",
             "xbench supply in high low vcm split_bench",
             "* the SiPM on IN; the DC sweeps draw their current out of IN, the pulses theirs out of DET",
             "xsipm in det 0 sipm",
             "isig in 0 dc 0",
             *(f"xpulse{number} det 0 sipm_pulse q={charge:.6e} t0={start:.6e}"
               for number, (charge, start) in enumerate(pulses or [], start=1)),
             "* both outputs held at VCM through zero-volt probes",
             "vhi high high_held dc 0",
             "ehi high_held 0 vcm 0 1",
             "vlo low low_held dc 0",
             "elo low_held 0 vcm 0 1",
             ".save i(vhi) i(vlo)",
             *ngspice.CONTROL_HEAD]
    if pulses:
        stop = pulses[-1][1] + m.CURRENT_WINDOW_S + 0.05e-6
        lines += [f"tran 1n {stop:.6e} 0 5n", "wrdata split_pulses.txt i(vhi) i(vlo)"]
    else:
        for number, (start, stop, step) in enumerate(SPLIT_SWEEPS_A, start=1):
            lines += [f"dc isig {start:.6e} {stop:.6e} {step:.6e}", f"wrdata split_{number}.txt i(vhi) i(vlo)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def shaper_deck(side, code, pulses=None):
    """A shaper fixture at code: the DC sweep and AC transfer of its input, or else the pulses."""
    cell, files, _ = FIXTURES[side]
    lines = [ngspice.deck_head(f"Rivaq model: the {side} shaper alone at code {code}", files),
             "vsupply supply 0 {vdd}", *trim.pin_sources(code),
             f"xbench supply pz3 pz2 pz1 pz0 diode out {cell}",
             "ioffset diode 0 dc 0 ac 1",
             *(f"xpulse{number} diode 0 sipm_pulse q={charge:.6e} t0={start:.6e}"
               for number, (charge, start) in enumerate(pulses or [], start=1)),
             ".save v(out) i(v.xbench.vprobe)",
             *ngspice.CONTROL_HEAD]
    if pulses:
        stop = pulses[-1][1] + m.CURRENT_WINDOW_S + 0.05e-6
        lines += [f"tran 1n {stop:.6e} 0 5n", f"wrdata shaper_{side}.txt v(out) i(v.xbench.vprobe)"]
    else:
        start, stop_a, step = PROBE_SWEEP_A[side]
        lines += [f"dc ioffset {start:.6e} {stop_a:.6e} {step:.6e}",
                  f"wrdata shaper_{side}_dc.txt v(out) i(v.xbench.vprobe)",
                  AC_SWEEP, *complex_lets("out", "v(out)"), *complex_lets("probe", "i(v.xbench.vprobe)"),
                  f"wrdata shaper_{side}_ac.txt out_re out_im probe_re probe_im"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_deck(code):
    lines = [ngspice.deck_head(f"Rivaq model: the channel at code {code}, one pulse and .noise"),
             "vsupply supply 0 {vdd}",
             "vvth vth 0 0.253",
             *trim.pin_sources(code),
             "xbench supply vth pz3 pz2 pz1 pz0 det out_hi out_lo trig rivaq_bench",
             f"xpulse det 0 sipm_pulse q={CHECK_CHARGE_C:.6e} t0={FIRST_S:.6e}",
             "inoise det 0 dc 0 ac 1",
             *ngspice.CONTROL_HEAD,
             f"tran 2n {FIRST_S + 1.2e-6:.6e} 0 5n",
             "wrdata channel.txt v(out_hi)",
             "noise v(out_hi) inoise dec 20 100 1g",
             "setplot noise2",
             "let onoise_high = onoise_total",
             'echo "onoise_high_v = $&onoise_high"',
             "noise v(out_lo) inoise dec 20 100 1g",
             "setplot noise4",
             "let onoise_low = onoise_total",
             'echo "onoise_low_v = $&onoise_low"',
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def fit(folder, corner, code, onoise_high_v, onoise_low_v):
    """The model from the block runs' records in folder."""
    folder = Path(folder)
    in_a, high_a, low_a = m.read_split(*(folder / f"split_{n}.txt" for n in range(1, len(SPLIT_SWEEPS_A) + 1)))
    split_high = m.split_gain_a_per_a(in_a, high_a, HIGH_CHARGES_C[-1] / (m.DECAY_S + m.RISE_S / 2))
    split_low = m.split_gain_a_per_a(in_a, low_a, LOW_CHARGES_C[-1] / (m.DECAY_S + m.RISE_S / 2))
    found = {}
    for side, charges, out_a, output in (("high", HIGH_CHARGES_C, high_a, "vhi"), ("low", LOW_CHARGES_C, low_a, "vlo")):
        freq, out_v, probe_a = m.read_ac(folder / f"shaper_{side}_ac.txt", "out", "probe")
        shaper = out_v / probe_a
        chosen = [pulse for pulse in split_pulses() if in_range(side, pulse[0])]
        split_charges, k = m.read_split_pulses(folder / "split_pulses.txt", chosen, output, freq, shaper)
        pulses = pulse_train(fixture_charges(side))
        delivered, peaks, n, idle_v, idle_a = m.read_shaper_pulses(folder / f"shaper_{side}.txt", pulses, freq, shaper)
        ohm = m.transimpedance_ohm(folder / f"shaper_{side}_dc.txt")
        outputs = m.range_outputs_v(charges, m.delivered_charge_c(in_a, out_a, charges), split_charges, k,
                                    delivered[:-1], n[:-1])
        gain, intercept, errors = m.range_line(charges, outputs)
        clip_v = float(peaks[-1])
        found[side] = dict(gain=gain, intercept=intercept, errors=errors, clip_v=clip_v,
                           clip_c=m.clip_c(clip_v, gain, intercept),
                           pedestal=m.pedestal_v(idle_v, ohm, float(out_a[0]), idle_a),
                           over_line_v=intercept + gain * pulses[-1][0], ohm=ohm, k=k, split_charges=split_charges,
                           n=n[:-1], fixture_ac_v_per_c=m.unit_charge_peak(freq, out_v),
                           fixture_pulse_v_per_c=peaks[0] / pulses[0][0])
    high, low = found["high"], found["low"]
    model = m.ChannelModel(
        corner=corner, run=os.path.relpath(folder), pz_code=code,
        split_high_a_per_a=split_high, split_low_a_per_a=split_low, split_ratio=split_high / split_low,
        high_gain_v_per_c=high["gain"], high_intercept_v=high["intercept"],
        low_gain_v_per_c=low["gain"], low_intercept_v=low["intercept"],
        high_pedestal_v=high["pedestal"], low_pedestal_v=low["pedestal"],
        high_clip_v=high["clip_v"], high_clip_c=high["clip_c"], low_clip_v=low["clip_v"], low_clip_c=low["clip_c"],
        high_inl_charge_c=list(HIGH_CHARGES_C), high_inl_error_v=[float(e) for e in high["errors"]],
        low_inl_charge_c=list(LOW_CHARGES_C), low_inl_error_v=[float(e) for e in low["errors"]],
        high_noise_c=m.noise_c(onoise_high_v, high["gain"]), low_noise_c=m.noise_c(onoise_low_v, low["gain"]),
    )
    return model, found


def gain_error_pct(model, channel_peak_v, charge_c=CHECK_CHARGE_C):
    """The model's high-range gain at the check charge against the channel's, in %."""
    if channel_peak_v <= 0:
        raise MeasurementError(f"the channel's peak at {charge_c * 1e12:g} pC is {channel_peak_v:.3g} V")
    return (float(m.high_output_v(model, charge_c)) / channel_peak_v - 1) * 100


def print_model(model, found):
    print(f"split_high_a_per_a = {model.split_high_a_per_a:.6g}")
    print(f"split_low_a_per_a = {model.split_low_a_per_a:.6g}")
    print(f"split_ratio = {model.split_ratio:.6g}")
    for side in ("high", "low"):
        fit_side = found[side]
        print(f"{side}_transimpedance_ohm = {fit_side['ohm']:.5g}")
        for charge, k in zip(fit_side["split_charges"], fit_side["k"]):
            print(f"the {side} shaper gives {k * 1e-9:.5f} mV per pC delivered by the split at {charge * 1e12:g} pC")
        print(f"{side}_shaper_n_min = {min(fit_side['n']):.5f}")
        print(f"{side}_shaper_n_max = {max(fit_side['n']):.5f}")
        # the fixture's own small pulse, from its AC transfer and from its transient
        print(f"{side}_fixture_ac_mv_pc = {fit_side['fixture_ac_v_per_c'] * 1e-9:.5g}")
        print(f"{side}_fixture_pulse_mv_pc = {fit_side['fixture_pulse_v_per_c'] * 1e-9:.5g}")
        if fit_side["clip_v"] > 0.99 * fit_side["over_line_v"]:
            print(f"the {side} output is not clipped at {OVER_RANGE} x full scale: its clip is at least that")
    print(f"high_gain_mv_pc = {model.high_gain_v_per_c * 1e-9:.6g}")
    print(f"low_gain_mv_pc = {model.low_gain_v_per_c * 1e-9:.6g}")
    print(f"high_intercept_mv = {model.high_intercept_v * 1e3:.4g}")
    print(f"low_intercept_mv = {model.low_intercept_v * 1e3:.4g}")
    print(f"ratio = {m.range_ratio(model):.6g}")
    print(f"ratio_err_pct = {m.range_ratio_err_pct(model):.4g}")
    # as the mismatch bench counts it: both peaks of one 64 pC pulse
    both = LOW_CHARGES_C[0]
    print(f"ratio_64pc = {float(m.high_output_v(model, both) / m.low_output_v(model, both)):.5g}")
    print(f"high_pedestal_mv = {model.high_pedestal_v * 1e3:.4g}")
    print(f"low_pedestal_mv = {model.low_pedestal_v * 1e3:.4g}")
    print(f"high_clip_v = {model.high_clip_v:.4g}")
    print(f"high_clip_pc = {model.high_clip_c * 1e12:.4g}")
    print(f"low_clip_v = {model.low_clip_v:.4g}")
    print(f"low_clip_pc = {model.low_clip_c * 1e12:.4g}")
    print(f"crossover_pc = {m.crossover_c(model) * 1e12:.4g}")
    print(f"high_inl_pct_fs = {m.high_inl_pct_fs(model):.4g}")
    print(f"low_inl_pct_fs = {m.low_inl_pct_fs(model):.4g}")
    print(f"high_noise_fc = {model.high_noise_c * 1e15:.4g}")
    print(f"low_noise_fc = {model.low_noise_c * 1e15:.4g}")


def main(folder):
    folder = Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    # Seven independent runs after the search, three at a time: the split's two beside the search,
    # then the channel pulse (the longest) first and the shapers' four beside it. Each run is one
    # ngspice process of one thread, so the work is that of running them one after another.
    with ThreadPoolExecutor(max_workers=3) as pool:
        split = [pool.submit(ngspice.run, split_deck(), folder, "split_dc"),
                 pool.submit(ngspice.run, split_deck(split_pulses()), folder, "split_pulses")]
        found = trim.search(folder, "shaper")
        trim.print_trim(found)
        code = found.code
        channel = pool.submit(ngspice.run, channel_deck(code), folder, "channel")
        shapers = []
        for side in ("high", "low"):
            shapers.append(pool.submit(ngspice.run, shaper_deck(side, code), folder, f"shaper_{side}_small"))
            shapers.append(pool.submit(ngspice.run, shaper_deck(side, code, pulse_train(fixture_charges(side))),
                                       folder, f"shaper_{side}"))
        for run in split + shapers:
            run.result()
        text = channel.result()
    noise = ngspice.figures(text, ["onoise_high_v", "onoise_low_v"])
    model, fitted = fit(folder, corner, code, noise["onoise_high_v"], noise["onoise_low_v"])
    m.save(model, folder / "model.json")
    print_model(model, fitted)
    table = read_table(folder / "channel.txt")
    channel_peak = peak_height(column(table, "time"), column(table, "v(out_hi)"), FIRST_S)
    error = gain_error_pct(model, channel_peak)
    print(f"channel_gain_mv_pc = {channel_peak / CHECK_CHARGE_C * 1e-9:.6g}")
    print(f"model_gain_mv_pc = {float(m.high_output_v(model, CHECK_CHARGE_C)) / CHECK_CHARGE_C * 1e-9:.6g}")
    print(f"gain_err_signed_pct = {error:.4g}")
    print(f"gain_err_pct = {abs(error):.4g}")


if __name__ == "__main__":
    trim.command(main, "model bench")
