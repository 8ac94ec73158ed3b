import pytest

from conftest import CASES
from rivaq.netlist import pulses_in_deck, spice_number
from rivaq.waveform import MeasurementError


@pytest.mark.parametrize("text, value", [("76.8p", 76.8e-12), ("3.84n", 3.84e-9), ("2u", 2e-6),
                                         ("1meg", 1e6), ("5m", 5e-3), ("1.5e-12", 1.5e-12), ("10", 10.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(MeasurementError):
        spice_number("7.6.8p")


def test_pulses_in_time_order_without_comments():
    assert pulses_in_deck(CASES / "pulses_deck.sp") == [
        (pytest.approx(1.28e-12), pytest.approx(2e-6)),
        (pytest.approx(76.8e-12), pytest.approx(6e-6)),
        (pytest.approx(3.84e-9), pytest.approx(10e-6)),
    ]


def test_pulse_without_charge_fails():
    with pytest.raises(MeasurementError):
        pulses_in_deck(CASES / "pulses_deck_no_charge.sp")
