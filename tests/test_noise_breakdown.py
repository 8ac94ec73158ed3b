"""The noise breakdown on synthetic noise1 tables whose integrals are known.

tests/cases/noise_breakdown/devices.txt, 100 Hz to 1 MHz at 20 points a decade, holds four devices'
densities (V/sqrt(Hz)) as run 3 writes them, the power densities being:
  A, an array unit:           4e-16 V^2/Hz flat, no 1/f;
  B, stage 2's pair:          1e-10 V^2 / f, all 1/f;
  C, the pole-zero's Rs:      1e-16 V^2/Hz flat plus 1e-11 V^2 / f from its 1/f source;
  D, the bench's supply wire: 1e-17 V^2/Hz flat, no 1/f.
vectors.txt is ngspice's display of the same four devices with their sources (PSP103, r3_cmc and
ngspice's resistor). channel_devices.txt is every device path of the ff_hot run on the drawn array.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from rivaq import noise_breakdown as nb
from rivaq.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASE = CASES / "noise_breakdown"
F_LOW_HZ, F_HIGH_HZ = 100.0, 1e6
GAIN_V_PER_C = 1e10  # fC^2 = V^2 / 1e20 * 1e30 = 1e10 V^2
A = "xbench.xchannel.xsplit.xarray.xunit_d_in_1.nsg13_lv_pmos"
B = "xbench.xchannel.xshaper_high.xm2a.nsg13_lv_pmos"
C = "xbench.xchannel.xshaper_high.xrs.nr1"
D = "xbench.rsupply"


def flat_v2(density_v2_hz, low_hz=F_LOW_HZ, high_hz=F_HIGH_HZ):
    return density_v2_hz * (high_hz - low_hz)


def flicker_v2(coefficient_v2, low_hz=F_LOW_HZ, high_hz=F_HIGH_HZ):
    return coefficient_v2 * math.log(high_hz / low_hz)


def fc2(power_v2):
    return power_v2 / GAIN_V_PER_C ** 2 * 1e30


def listed():
    return nb.devices(nb.vector_names(CASE / "vectors.txt"))


def rows():
    return {row.label: row for row in nb.breakdown(nb.read_devices(CASE / "devices.txt", listed()), listed(),
                                                   GAIN_V_PER_C)}


def label(key):
    return next(group.label for group in nb.GROUPS if group.key == key)


def test_devices_from_the_display():
    found = {device.path: device for device in listed()}
    assert list(found) == [A, B, C, D]
    # PSP103 lists 'flicker' twice: one name, the device's total beside it
    assert found[A] == nb.Device(A, f"onoise_n.{A}", f"onoise_n.{A}_flicker")
    assert found[C].flicker == f"onoise_n.{C}_body 1/f noise"
    assert found[D].flicker == f"onoise_r.{D}_1overf"


def test_white_device_known_answer():
    row = rows()[label("array")]
    assert row.total_fc2 == pytest.approx(fc2(flat_v2(4e-16)), rel=1e-6)
    assert row.flicker_fc2 == 0
    assert row.below_fc2 / row.total_fc2 == pytest.approx((1e4 - 100) / (1e6 - 100), rel=1e-6)


def test_flicker_device_known_answer():
    # all 1/f: a white part left over, or half the power below 10 kHz missed, is a wrong label or column
    row = rows()[label("stage2")]
    assert row.total_fc2 == pytest.approx(fc2(flicker_v2(1e-10)), rel=1e-6)
    assert row.flicker_fc2 == pytest.approx(row.total_fc2, rel=1e-6)
    assert row.below_fc2 / row.total_fc2 == pytest.approx(0.5, rel=1e-6)


def test_mixed_device_splits_into_its_parts():
    row = rows()[label("pole_zero")]
    # the 1/f source alone is a power law, exact; the sum of both is not, within 0.02 %
    assert row.flicker_fc2 == pytest.approx(fc2(flicker_v2(1e-11)), rel=1e-6)
    assert row.total_fc2 - row.flicker_fc2 == pytest.approx(fc2(flat_v2(1e-16)), rel=5e-4)
    below = flat_v2(1e-16, high_hz=1e4) + flicker_v2(1e-11, high_hz=1e4)
    assert row.below_fc2 == pytest.approx(fc2(below), rel=5e-4)


def test_groups_and_total():
    found = rows()
    assert found[label("rest")].total_fc2 == pytest.approx(fc2(flat_v2(1e-17)), rel=1e-6)
    assert [row.label for row in found.values()] == [group.label for group in nb.GROUPS]
    for key in ("sinks", "follower", "amplifier", "stage1", "output_rc", "filters", "low_range"):
        assert found[label(key)].total_fc2 == 0
    total = nb.total_row(list(found.values()))
    expected = flat_v2(4e-16) + flicker_v2(1e-10) + flat_v2(1e-16) + flicker_v2(1e-11) + flat_v2(1e-17)
    assert total.total_fc2 == pytest.approx(fc2(expected), rel=1e-4)
    assert total.flicker_fc2 == pytest.approx(fc2(flicker_v2(1e-10) + flicker_v2(1e-11)), rel=1e-6)


def test_report_lists_the_groups_in_order_with_shares():
    found = list(rows().values())
    text = nb.report(found, "tt", 8, (F_LOW_HZ, F_HIGH_HZ), 0.0034)
    lines = text.splitlines()
    table = [line for line in lines if line.startswith("| ") and not line.startswith("| group")]
    assert [line.split(" | ")[0][2:] for line in table] == [group.label for group in nb.GROUPS] + ["total"]
    total = nb.total_row(found)
    share = found[0].total_fc2 / total.total_fc2 * 100
    assert f"| {found[0].total_fc2:.1f} | {math.sqrt(found[0].total_fc2):.2f} | {share:.1f} % |" in table[0]
    assert table[-1].split(" | ")[3] == "100.0 %"
    assert "100 Hz to 1 MHz" in lines[0] and "trim code 8" in lines[0]
    assert "low shaper is on its own line" in text
    assert "+0.0034 %" in text


@pytest.mark.parametrize("exponent", [0.0, -1.0, -2.0, -4.0, 1.5])
def test_power_law_rule_exact_on_power_laws(exponent):
    # an uneven grid: the rule must not lean on its spacing
    frequency = np.array([100.0, 150.0, 1e3, 1.2e3, 4e4, 1e6])
    density_v2 = 1e-14 * (frequency / 100) ** exponent
    rise = exponent + 1

    def exact(low, high):
        if rise == 0:
            return 1e-14 * 100 * math.log(high / low)
        return 1e-14 * 100 / rise * ((high / 100) ** rise - (low / 100) ** rise)

    power = nb.output_power_v2(frequency, np.sqrt(density_v2))
    assert power == pytest.approx(exact(100, 1e6), rel=1e-9)
    # below a frequency inside an interval
    assert nb.output_power_v2(frequency, np.sqrt(density_v2), 2e3) == pytest.approx(exact(100, 2e3), rel=1e-9)


def test_power_of_a_source_that_is_off_in_part():
    frequency = np.array([1.0, 2.0, 3.0])
    assert nb.output_power_v2(frequency, np.sqrt([0.0, 2.0, 2.0])) == pytest.approx(1.0 + 2.0)


def test_power_needs_rising_frequencies():
    with pytest.raises(MeasurementError):
        nb.output_power_v2([1.0, 1.0, 2.0], [1.0, 1.0, 1.0])


def test_input_referral():
    # 121 uV rms at 6.63 mV/pC is 18.25 fC, as benches/noise.sp divides it
    assert math.sqrt(nb.input_fc2(121e-6 ** 2, 6.63e9)) == pytest.approx(121e-6 / 6.63e9 * 1e15)


def test_check_against_onoise_total():
    assert nb.check_pct(1.01e-8, 1e-4) == pytest.approx(1.0)
    nb.require_check(0.5)
    nb.require_check(-0.99)
    for off in (1.5, -1.2):
        with pytest.raises(MeasurementError):
            nb.require_check(off)


def test_every_channel_device_in_one_group():
    paths = (CASE / "channel_devices.txt").read_text().split()
    assert len(paths) == 512
    counts = {}
    for path in paths:
        key = nb.group_of(path).key
        counts[key] = counts.get(key, 0) + 1
    # 50 + 50 units and the high cascode; 50 + 50 sinks, the cascode, its bias (5) and the trim (18)
    assert counts["array"] == 101
    assert counts["sinks"] == 124
    assert sum(counts.values()) == 512
    assert all(nb.group_of(path).key == "low_range" for path in paths if ".xshaper_low." in path)
    assert nb.group_of("xbench.xchannel.xbuffer.xcg.nsg13_lv_nmos").key == "amplifier"
    assert nb.group_of("xbench.xchannel.xsplit.xarray.xunit_d_lo_1.nsg13_lv_pmos").key == "low_range"


@pytest.mark.parametrize("path, key", [
    ("xbench.xchannel.xsplit.xarray.xin01.nsg13_lv_pmos", "array"),
    ("xbench.xchannel.xsplit.xarray.xhi50.nsg13_lv_pmos", "array"),
    ("xbench.xchannel.xsplit.xarray.xlo01.nsg13_lv_pmos", "low_range"),
])
def test_schematic_array_in_its_groups(path, key):
    assert nb.group_of(path).key == key


def test_device_in_no_group_fails():
    with pytest.raises(MeasurementError, match="in no group"):
        nb.group_of("xbench.xchannel.xnew.xm1.nsg13_lv_nmos")


def test_device_in_two_groups_fails():
    groups = nb.GROUPS + (nb.Group("twice", "a second claim", (f"{nb.CHANNEL}xbuffer.xsink01.*",)),)
    with pytest.raises(MeasurementError, match="matched by"):
        nb.group_of("xbench.xchannel.xbuffer.xsink01.nsg13_lv_nmos", groups)


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="missing"):
        nb.read_devices(CASE / "devices_no_flicker.txt", listed())


def test_missing_device_fails():
    extra = nb.Device("xbench.xchannel.xcomparator.xm1.nsg13_lv_pmos", "onoise_x", "onoise_x_flicker")
    with pytest.raises(MeasurementError, match="missing"):
        nb.read_devices(CASE / "devices.txt", listed() + [extra])


def test_device_not_listed_fails():
    with pytest.raises(MeasurementError, match="not listed"):
        nb.read_devices(CASE / "devices.txt", listed()[:-1])


def test_garbled_table_fails():
    with pytest.raises(MeasurementError):
        nb.read_devices(CASE / "devices_garbled.txt", listed())


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        nb.read_devices(tmp_path / "noise_devices.txt", listed())
    with pytest.raises(MeasurementError):
        nb.vector_names(tmp_path / "noise_vectors.txt")


def test_empty_listing_fails(tmp_path):
    (tmp_path / "noise_vectors.txt").write_text("Here are the vectors currently active:\n")
    with pytest.raises(MeasurementError):
        nb.vector_names(tmp_path / "noise_vectors.txt")


def test_unknown_source_fails():
    # a source in neither list might be 1/f
    names = nb.vector_names(CASE / "vectors.txt") + [f"onoise_r.{D}_new noise"]
    with pytest.raises(MeasurementError, match="neither"):
        nb.devices(names)


def test_two_flicker_sources_fail():
    names = nb.vector_names(CASE / "vectors.txt") + [f"onoise_n.{C}_flicker"]
    with pytest.raises(MeasurementError, match="1/f sources"):
        nb.devices(names)


def test_decks_from_the_noise_bench():
    deck = (ROOT / nb.DECK).read_text()
    names = nb.names_deck(deck)
    assert "noise v(out_hi) inoise lin 1 1k 1k 1" in names
    assert f"display > {nb.VECTORS}" in names
    assert "tran " not in names and names.count(".control") == 1 and names.count(".endc") == 1
    breakdown = nb.breakdown_deck(deck, listed())
    lines = breakdown.splitlines()
    assert "noise v(out_hi) inoise dec 20 100 1g 1" in lines
    # the bench's own lines stay, the copies and the table come last in the control block
    for line in ("tran 5n 3.2u", 'echo "enc_fc = $&enc"', "wrdata noise_spectrum.txt onoise_spectrum"):
        assert line in lines
    assert f'let {C}:flicker = "noise1.onoise_n.{C}_body 1/f noise"' in lines
    assert lines.index(f"wrdata {nb.TABLE}") < lines.index(".endc")
    assert lines[lines.index(f"wrdata {nb.TABLE}") + 1:lines.index(".endc")] == [
        f"+ {path}:{part}" for path in (A, B, C, D) for part in ("total", "flicker")]


@pytest.mark.parametrize("change", ["drop", "twice"])
def test_deck_without_one_noise_line_fails(change):
    deck = (ROOT / nb.DECK).read_text()
    line = nb.noise_line(deck)
    deck = deck.replace(line, "" if change == "drop" else f"{line}\n{line}")
    with pytest.raises(MeasurementError, match="noise lines"):
        nb.names_deck(deck)
