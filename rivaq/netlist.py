import re

from .waveform import MeasurementError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def pulses_in_deck(path):
    """(charge, start) of every sipm_pulse instance in a deck, in time order."""
    found = []
    for line in open(path).read().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or "sipm_pulse" not in fields:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if "q" not in values or "t0" not in values:
            raise MeasurementError(f"pulse without q or t0: {line}")
        found.append((spice_number(values["t0"]), spice_number(values["q"])))
    if not found:
        raise MeasurementError(f"{path}: no sipm_pulse instance")
    return [(charge, start) for start, charge in sorted(found)]
