import shutil

import pytest

from conftest import CASES
from rivaq import pedestal
from rivaq.waveform import MeasurementError


def trial_lines(trials):
    return "".join(f"ped trial {index}: code {code}, OUT_HI idle - 0.25 V = {mv} mV\n"
                   for index, (code, mv) in enumerate(trials, start=1))


GUESS = 0.48  # the design's step that benches/mismatch.sp echoes


def write_log(folder, trials, code, trimmed, step, guess=GUESS):
    lines = trial_lines(trials[:1]) + f"ped_step_guess_mv = {guess}\n" + trial_lines(trials)[len(trial_lines(trials[:1])):]
    text = lines + f"ped_step_mv = {step}\nped_code = {code}\nped_trimmed_mv = {trimmed}\n"
    (folder / "run.log").write_text(text)


def residual(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("ped_residual_mv = ")]
    assert len(lines) == 1
    return float(lines[0].split(" = ")[1])


@pytest.mark.parametrize("case, expected", [("ped_trim_run.log", 0.21), ("ped_trim_neighbour_run.log", 0.2)])
def test_cases_pass_with_their_signed_residual(tmp_path, capsys, case, expected):
    shutil.copy(CASES / case, tmp_path / "run.log")
    pedestal.main(tmp_path)
    assert residual(capsys) == pytest.approx(expected)


def test_step_and_codes_known_answer():
    # 1.21 mV at code 8; the design's 0.48 mV puts zero at 10.52, so trial 2 reads code 11: -0.29 mV,
    # 0.5 mV a code, the sample's line puts zero at 10.42 and trial 3 reads code 10
    trials = [(8, 1.21), (11, -0.29), (10, 0.21)]
    assert pedestal.step_mv(trials, GUESS) == pytest.approx(0.5)
    assert pedestal.choose(trials, GUESS) == (10, 0.21, pytest.approx(0.5))
    # with a guess of 0.5 mV trial 2 reads code 10 itself: two trials suffice
    assert pedestal.choose([(8, 1.21), (10, 0.21)], 0.5) == (10, 0.21, pytest.approx(0.5))


@pytest.mark.parametrize("trials, expected", [
    ([(8, 0.2), (9, -0.3)], (8, 0.2)),     # the guess is code 8 itself: its neighbour up, code 8 kept
    ([(8, -0.2), (7, 0.3)], (8, -0.2)),    # idling low: the neighbour down
    ([(8, 0.3), (9, -0.2)], (9, -0.2)),    # the neighbour kept where it is nearer zero
])
def test_guess_at_code_8_reads_the_neighbour_across_zero(trials, expected):
    assert pedestal.choose(trials, GUESS)[:2] == expected


def test_swapped_step_sign_fails():
    # OUT_HI rising with the code: the trim's sign is wrong, no code may be chosen
    with pytest.raises(MeasurementError, match="no step"):
        pedestal.choose([(8, 1.21), (11, 2.71)], GUESS)
    with pytest.raises(MeasurementError, match="no step"):
        pedestal.choose([(8, -1.21), (5, -2.71)], GUESS)


@pytest.mark.parametrize("trials", [
    [(8, 1.21), (5, 2.71), (10, 0.21)],     # idles high, so trial 2 goes up to 11, not down
    [(8, -1.59), (11, -3.09), (5, -0.28)],  # idles low, so trial 2 goes down to 5, not up
    [(8, 1.21), (15, -2.29), (10, 0.21)],   # the end code, which the design's step does not predict
    [(0, 5.21), (11, -0.29), (10, 0.21)],   # the first trial is not the transient's code 8
])
def test_wrong_first_or_second_code_fails(trials):
    with pytest.raises(MeasurementError):
        pedestal.choose(trials, GUESS)


@pytest.mark.parametrize("fourth, expected", [((12, 0.2), (12, 0.2)), ((12, 0.5), (13, -0.35))])
def test_neighbour_kept_only_when_smaller(fourth, expected):
    trials = [(8, 3.0), (14, -0.6), (13, -0.35), fourth]
    code, kept, _ = pedestal.choose(trials, GUESS)
    assert (code, kept) == expected


@pytest.mark.parametrize("trials, expected", [
    ([(8, 1.21), (11, -0.29), (10, 0.21)], (10, 0.21)),   # the later read nearer zero
    ([(8, 1.21), (11, -0.29), (10, 0.3)], (11, -0.29)),   # the earlier read nearer zero
])
def test_least_residual_kept_in_either_order(trials, expected):
    assert pedestal.choose(trials, GUESS)[:2] == expected


def test_neighbour_already_read_is_not_read_again():
    # zero at 5.6 on the sample's line; code 6 leaves -0.35 mV, over half of 0.667 mV, but its
    # neighbour across zero is code 5, which trial 2 read
    assert pedestal.choose([(8, -1.59), (5, 0.41), (6, -0.35)], GUESS)[:2] == (6, -0.35)
    with pytest.raises(MeasurementError, match="3 are due"):
        pedestal.choose([(8, -1.59), (5, 0.41), (6, -0.35), (5, 0.41)], GUESS)


def test_neighbour_due_but_missing_fails():
    with pytest.raises(MeasurementError, match="4 are due"):
        pedestal.choose([(8, 3.0), (14, -0.6), (13, -0.35)], GUESS)


@pytest.mark.parametrize("trials, due", [
    ([(8, 1.21), (11, -0.29), (10, 0.21), (9, 0.71)], 3),  # trial 3 within half a step: no trial 4
    ([(8, 1.21), (10, 0.21), (11, -0.29)], 2),             # the line's code already read: no trial 3
])
def test_trial_not_due_but_read_fails(trials, due):
    guess = 0.5 if trials[1][0] == 10 else GUESS
    with pytest.raises(MeasurementError, match=f"{due} are due"):
        pedestal.choose(trials, guess)


def test_code_against_the_line_fails():
    # the sample's line puts zero at code 10.42; code 9 is no rounding of it
    with pytest.raises(MeasurementError, match="gives 10"):
        pedestal.choose([(8, 1.21), (11, -0.29), (9, 0.71), (10, 0.21)], GUESS)


def test_beyond_range_clips_to_the_end_code():
    # 5 mV at code 8 needs code 18: code 15 is read and kept, no code beyond it
    assert pedestal.choose([(8, 5.0), (15, 1.5)], GUESS)[:2] == (15, 1.5)
    # and -5 mV at code 8 needs code -2: code 0
    assert pedestal.choose([(8, -5.0), (0, -1.0)], GUESS)[:2] == (0, -1.0)


def test_guess_of_no_step_fails():
    with pytest.raises(MeasurementError, match="design's step"):
        pedestal.choose([(8, 1.21), (11, -0.29), (10, 0.21)], 0.0)


@pytest.mark.parametrize("code, trimmed, step", [(11, 0.21, 0.5), (10, 0.42, 0.5), (10, -0.21, 0.5), (10, 0.21, 0.25)])
def test_printed_figures_against_trials_fail(tmp_path, code, trimmed, step):
    # wrong code, a doubled residual, a negative one (it must be the magnitude), a halved step
    write_log(tmp_path, [(8, 1.21), (11, -0.29), (10, 0.21)], code, trimmed, step)
    with pytest.raises(MeasurementError):
        pedestal.main(tmp_path)


def test_printed_guess_is_the_one_applied(tmp_path):
    # with a guess of 0.24 mV, trial 2 would have been code 13
    write_log(tmp_path, [(8, 1.21), (11, -0.29), (10, 0.21)], 10, 0.21, 0.5, guess=0.24)
    with pytest.raises(MeasurementError, match="trial 2"):
        pedestal.main(tmp_path)


def test_negative_residual_printed_as_magnitude_passes(tmp_path, capsys):
    write_log(tmp_path, [(8, 0.79), (10, -0.21)], 10, 0.21, 0.5)
    pedestal.main(tmp_path)
    assert residual(capsys) == pytest.approx(-0.21)


@pytest.mark.parametrize("text", [
    "",
    trial_lines([(8, 1.21)]) + "ped_step_guess_mv = 0.48\nped_code = 10\nped_trimmed_mv = 0.23\nped_step_mv = 0.5\n",
    trial_lines([(8, 1.21), (11, -0.29), (10, 0.21)]) + "ped_code = 10\nped_trimmed_mv = 0.21\nped_step_mv = 0.5\n",
    trial_lines([(8, 1.21), (11, -0.29), (10, 0.21)]) + "ped_step_guess_mv = 0.48\nped_step_mv = 0.5\n",
    trial_lines([(11, -0.29), (8, 1.21), (10, 0.21)]) + "ped_step_guess_mv = 0.48\nped_code = 10\nped_trimmed_mv = 0.21\nped_step_mv = 0.5\n",
    trial_lines([(8, 1.21), (11, -0.29), (10.5, 0.0)]) + "ped_step_guess_mv = 0.48\nped_code = 10\nped_trimmed_mv = 0\nped_step_mv = 0.5\n",
    "ped trial 2: code 11, OUT_HI idle - 0.25 V = -0.29 mV\n",
])
def test_missing_or_garbled_trials_fail(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasurementError):
        pedestal.main(tmp_path)


def test_garbled_case_and_absent_log_fail(tmp_path):
    shutil.copy(CASES / "ped_trim_garbled_run.log", tmp_path / "run.log")
    with pytest.raises(MeasurementError):
        pedestal.main(tmp_path)
    with pytest.raises(MeasurementError):
        pedestal.main(tmp_path / "absent")


def write_transfer(folder, idles, skip=(), twice=()):
    lines = [f"ped_idle_code_{code}_mv = {idle}" for code, idle in enumerate(idles) if code not in skip]
    lines += [f"ped_idle_code_{code}_mv = {idles[code]}" for code in twice]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def transfer_figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_transfer_known_answer(tmp_path, capsys):
    # 0.49 mV a code down from 254 mV at code 0; the MSB step (7 to 8) is a tenth short
    idles = [254 - 0.49 * code + (0.049 if code >= 8 else 0) for code in range(16)]
    write_transfer(tmp_path, idles)
    pedestal.transfer(tmp_path)
    found = transfer_figures(capsys)
    step = (idles[0] - idles[15]) / 15
    assert found["ped_step_mv"] == pytest.approx(step, rel=1e-5)
    assert found["ped_range_up_mv"] == pytest.approx(idles[0] - idles[8], rel=1e-5)
    assert found["ped_range_down_mv"] == pytest.approx(idles[8] - idles[15], rel=1e-5)
    assert found["ped_dnl_lsb"] == pytest.approx(1 - (0.49 - 0.049) / step, rel=1e-3)
    # the line's error peaks either side of the short step, at codes 7 and 8
    assert found["ped_inl_lsb"] == pytest.approx(7 * (0.49 - step) / step, rel=1e-3)
    assert found["ped_mid_pedestal_mv"] == pytest.approx(idles[8] - 250, abs=1e-4)


def test_transfer_linear_has_no_error(tmp_path, capsys):
    write_transfer(tmp_path, [251 - 0.5 * code for code in range(16)])
    pedestal.transfer(tmp_path)
    found = transfer_figures(capsys)
    assert found["ped_step_mv"] == pytest.approx(0.5)
    assert found["ped_inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["ped_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert (found["ped_range_up_mv"], found["ped_range_down_mv"]) == (pytest.approx(4.0), pytest.approx(3.5))


@pytest.mark.parametrize("idles, skip, twice", [
    ([246 + 0.5 * code for code in range(16)], (), ()),
    ([254 - 0.5 * code for code in range(16)], (8,), ()),
    ([254 - 0.5 * code for code in range(16)], (), (3,)),
])
def test_transfer_wrong_sign_missing_or_doubled_code_fails(tmp_path, idles, skip, twice):
    write_transfer(tmp_path, idles, skip, twice)
    with pytest.raises(MeasurementError):
        pedestal.transfer(tmp_path)


def test_transfer_garbled_or_absent_fails(tmp_path):
    (tmp_path / "run.log").write_text("".join(f"ped_idle_code_{code}_mv = 250\n" for code in range(15)) + "ped_idle_code_15_mv = nan\n")
    with pytest.raises(MeasurementError):
        pedestal.transfer(tmp_path)
    with pytest.raises(MeasurementError):
        pedestal.transfer(tmp_path / "absent")
