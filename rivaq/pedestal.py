"""The pedestal trim PED<3:0>: its transfer, and the mismatch bench's trim checked again.

benches/mismatch.sp reads OUT_HI's idle at PED code 8 (the transient's operating point) and at the
code that the design's step predicts (or code 8's neighbour on the side the residual asks for, where
that is 8), takes the sample's step from the two as linear, reads the code that its line predicts
where that is not yet read and, where that still leaves over half a step, the neighbour across zero;
it keeps the least residual read. This post script reads the trials back from the log, makes the same choice and
fails the run where the code or the residual that the deck printed differs from it, or where a
trial is missing.

The transfer bench (benches/ped_transfer.sp) prints OUT_HI's idle at each of the 16 codes;
transfer() turns them into the step, the range each side of mid-code and the linearity.
"""
import math
import re
import sys
from pathlib import Path

from .ngspice import figures
from .post import run
from .waveform import MeasurementError, number

IDLE = re.compile(r"^ped_idle_code_(\S+)_mv = (\S+)\s*$", re.MULTILINE)
TRIAL = re.compile(r"^ped trial (\S+): code (\S+), OUT_HI idle - 0\.25 V = (\S+) mV\s*$", re.MULTILINE)
CODES = range(16)
FIRST, LAST = CODES[0], CODES[-1]
MIDDLE = 8  # the code the transient runs at: 1000, no shift
# ngspice echoes six significant digits
PRINTED = 1e-4


def code_of(text, what):
    value = number(text, what)
    if value != round(value) or round(value) not in CODES:
        raise MeasurementError(f"{what} {text!r} is no PED code")
    return int(round(value))


def read_trials(text):
    """The trials in order, as (code, OUT_HI idle - 0.25 V in mV); they must be numbered 1, 2, ..."""
    trials = []
    for index, (trial, code, millivolts) in enumerate(TRIAL.findall(text), start=1):
        if trial != str(index):
            raise MeasurementError(f"trial {trial!r} where trial {index} was due")
        trials.append((code_of(code, f"trial {index}'s code"), number(millivolts, f"trial {index}'s idle")))
    return trials


def nearest(exact):
    """The code nearest a point of the line, clipped to the range, and how far the point is from a tie."""
    code = min(max(math.floor(exact + 0.5), FIRST), LAST)
    return code, abs(exact - math.floor(exact) - 0.5)


def check_code(trial, took, due, from_tie, why):
    # A point within print precision of a tie may round either way in the deck.
    if took != due and not (from_tie < 0.01 and abs(took - due) == 1):
        raise MeasurementError(f"trial {trial} took code {took}; {why} gives {due}")


def guessed(at_middle, guess_step):
    """Trial 2's code: the one the design's step predicts, or code 8's neighbour where that is 8."""
    if guess_step <= 0:
        raise MeasurementError(f"the design's step is {guess_step:g} mV, not above zero")
    code, from_tie = nearest(MIDDLE + at_middle / guess_step)
    if code == MIDDLE:
        return (MIDDLE + 1 if at_middle > 0 else MIDDLE - 1), 1.0
    return code, from_tie


def step_mv(trials, guess_step):
    """The sample's step from the first two trials, code 8 and the guessed code: OUT_HI falls by it a code."""
    if len(trials) < 2:
        raise MeasurementError(f"{len(trials)} trim trials in the log, at least 2 due")
    (code_middle, at_middle), (code_second, at_second) = trials[:2]
    if code_middle != MIDDLE:
        raise MeasurementError(f"the first trial is code {code_middle}, not {MIDDLE}")
    due, from_tie = guessed(at_middle, guess_step)
    check_code(2, code_second, due, from_tie, f"{at_middle:.4g} mV at code {MIDDLE} and a {guess_step:g} mV step")
    if code_second == MIDDLE:
        raise MeasurementError(f"trial 2 read code {MIDDLE} again")
    step = (at_middle - at_second) / (code_second - MIDDLE)
    if step <= 0:
        raise MeasurementError(f"no step: OUT_HI idle {at_middle:.4g} mV at code {MIDDLE}, {at_second:.4g} mV at code {code_second}")
    return step


def choose(trials, guess_step):
    """Code, residual in mV and the sample's step in mV, by the deck's rule; raises where the trials break it.

    Trial 3 reads the code that the sample's line predicts where it is not yet read; trial 4 its
    neighbour across zero where trial 3 leaves over half a step and the neighbour is not yet read.
    The least residual read is kept, the first of equals.
    """
    step = step_mv(trials, guess_step)
    read = [code for code, _ in trials[:2]]
    line, from_tie = nearest(MIDDLE + trials[0][1] / step)
    due = 2
    if line not in read:
        due = 3
        if len(trials) >= 3:
            third, at_third = trials[2]
            check_code(3, third, line, from_tie, "the sample's line")
            if third in read:
                raise MeasurementError(f"trial 3 read code {third} again")
            read.append(third)
            neighbour = third + (1 if at_third > 0 else -1)
            if abs(at_third) > step / 2 and neighbour in CODES and neighbour not in read:
                due = 4
                if len(trials) >= 4 and trials[3][0] != neighbour:
                    raise MeasurementError(f"trial 4 took code {trials[3][0]}, the neighbour across zero is {neighbour}")
    if len(trials) != due:
        raise MeasurementError(f"{len(trials)} trials, {due} are due (step {step:.4g} mV)")
    chosen, residual = trials[0]
    for code, millivolts in trials[1:]:
        if abs(millivolts) < abs(residual):
            chosen, residual = code, millivolts
    return chosen, residual, step


def main(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no ngspice log")
    text = log.read_text(errors="replace")
    guess = figures(text, ["ped_step_guess_mv"])["ped_step_guess_mv"]
    code, residual, step = choose(read_trials(text), guess)
    printed = figures(text, ["ped_code", "ped_trimmed_mv", "ped_step_mv"])
    if printed["ped_code"] != code:
        raise MeasurementError(f"the deck printed code {printed['ped_code']:g}, its trials give {code}")
    if abs(printed["ped_trimmed_mv"] - abs(residual)) > PRINTED * max(1.0, abs(residual)):
        raise MeasurementError(f"the deck printed {printed['ped_trimmed_mv']:g} mV, its trials give "
                               f"{abs(residual):.6g} mV at code {code}")
    if abs(printed["ped_step_mv"] - step) > PRINTED * step:
        raise MeasurementError(f"the deck printed a {printed['ped_step_mv']:g} mV step, its trials give {step:.6g}")
    print(f"ped_residual_mv = {residual:.6g}")


def read_idles(text):
    """OUT_HI's idle at codes 0 to 15, in mV, each printed once."""
    idles = {}
    for code, millivolts in IDLE.findall(text):
        code = code_of(code, "transfer code")
        if code in idles:
            raise MeasurementError(f"code {code} printed twice")
        idles[code] = number(millivolts, f"the idle at code {code}")
    missing = [code for code in CODES if code not in idles]
    if missing:
        raise MeasurementError(f"no idle at codes {', '.join(map(str, missing))}")
    return [idles[code] for code in CODES]


def linearity(idles):
    """Step (end-point line, mV a code), range up and down from mid-code (mV), INL and DNL (steps)."""
    step = (idles[FIRST] - idles[LAST]) / (LAST - FIRST)
    if step <= 0:
        raise MeasurementError(f"no step: OUT_HI idle {idles[FIRST]:.6g} mV at code {FIRST}, {idles[LAST]:.6g} mV at code {LAST}")
    inl = max(abs(idle - (idles[FIRST] - step * code)) for code, idle in zip(CODES, idles)) / step
    dnl = max(abs((idles[code - 1] - idles[code]) / step - 1) for code in CODES[1:])
    middle = (FIRST + LAST + 1) // 2
    return step, idles[FIRST] - idles[middle], idles[middle] - idles[LAST], inl, dnl


def transfer(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no ngspice log")
    idles = read_idles(log.read_text(errors="replace"))
    step, up, down, inl, dnl = linearity(idles)
    print(f"ped_step_mv = {step:.6g}")
    print(f"ped_range_up_mv = {up:.6g}")
    print(f"ped_range_down_mv = {down:.6g}")
    print(f"ped_inl_lsb = {inl:.4g}")
    print(f"ped_dnl_lsb = {dnl:.4g}")
    print(f"ped_mid_pedestal_mv = {idles[(FIRST + LAST + 1) // 2] - 250:.6g}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["transfer"]:
        del sys.argv[1]
        run(transfer, "pedestal trim transfer")
    else:
        run(main, "pedestal trim check")
