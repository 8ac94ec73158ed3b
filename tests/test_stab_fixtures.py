import re

import pytest

from rivaq import stab_fixtures, stability
from rivaq.waveform import MeasurementError
from test_loopgain import three_pole
from test_stability import MAY_BE_OFF, POINTS, healthy, write_all


def test_point_names_as_currents():
    assert stab_fixtures.currents(("idle", "0p21ma", "1ma", "12ma")) == pytest.approx([0.0, 0.21e-3, 1e-3, 12e-3])


@pytest.mark.parametrize("name", ["0p21", "ma", "fast", "0p2p1ma"])
def test_garbled_point_name_fails(name):
    with pytest.raises(MeasurementError):
        stab_fixtures.currents((name,))


def decks(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    return stab_fixtures.decks()


def test_every_listed_point_is_run_and_recorded(monkeypatch, tmp_path):
    text = "".join(decks(monkeypatch, tmp_path).values())
    recorded = re.findall(r"^wrdata stab_(\w+)_(voltage|current)\.txt", text, re.MULTILINE)
    expected = {f"{loop}_{point}" for loop, points in stability.POINTS.items() for point in points}
    for kind in ("voltage", "current"):
        assert sorted(record for record, found in recorded if found == kind) == sorted(expected)


def test_each_loop_steps_its_own_source(monkeypatch, tmp_path):
    text = decks(monkeypatch, tmp_path)
    assert "alter @idetector[dc] = 1.200000e-02" in text["stab_split"]
    assert "alter @idiode[dc] = 1.600000e-04" in text["stab_high"]  # stage 1 at 0.16 mA from IN
    assert "alter @iextra[dc] = 2.100000e-04" in text["stab_low"]  # the low clamp's first point
    assert "alter @idiode[dc] = 8.000000e-03" in text["stab_low"]  # stage 1 at 8 mA from IN
    # the voltage injection first, then the current injection, each switched off after its sweep
    block = text["stab_high"].split("alter @idiode[dc] = 3.100000e-04", 1)[1]
    order = [line for line in block.splitlines() if "acmag" in line][:4]
    assert order == ["alter @v.xbench.xshaper.vlp_clamp[acmag] = 1", "alter @v.xbench.xshaper.vlp_clamp[acmag] = 0",
                     "alter @i.xbench.xshaper.ilp_clamp[acmag] = 1", "alter @i.xbench.xshaper.ilp_clamp[acmag] = 0"]


def judged(folder, gains):
    folder.mkdir()
    write_all(folder, gains)
    return stability.judge(folder, POINTS, MAY_BE_OFF)


@pytest.mark.parametrize("lower", ["fixtures", "channel"])
def test_differences_have_the_right_sign(tmp_path, lower):
    better, worse = healthy(), healthy()
    worse["input_idle"] = three_pole(4.0, 1e6)  # 27 deg and 6 dB against 62 deg and 12 dB
    fixtures = judged(tmp_path / "f", worse if lower == "fixtures" else better)
    channel = judged(tmp_path / "c", better if lower == "fixtures" else worse)
    live, mismatched = stab_fixtures.differences(fixtures, channel)
    sign = -1 if lower == "fixtures" else 1
    assert live["input", "idle"][1] == pytest.approx(sign * 6.02, abs=0.05)
    assert sign * live["input", "idle"][0] > 20
    assert live["input", "12ma"] == pytest.approx((0.0, 0.0), abs=1e-9)
    assert mismatched == []


def test_a_point_judged_in_one_sweep_only_fails(tmp_path):
    fixtures = judged(tmp_path / "f", healthy())
    channel = dict(fixtures)
    del channel["input", "12ma"]
    with pytest.raises(MeasurementError, match="one sweep only"):
        stab_fixtures.differences(fixtures, channel)


def test_a_loop_live_in_one_sweep_only_is_listed(tmp_path):
    off = healthy()
    off["clamp_0p25ma"] = three_pole(0.5, 1e6)  # below 1 at every frequency: off
    fixtures = judged(tmp_path / "f", healthy())
    channel = judged(tmp_path / "c", off)
    _, mismatched = stab_fixtures.differences(fixtures, channel)
    assert mismatched == [("clamp", "0p25ma")]
