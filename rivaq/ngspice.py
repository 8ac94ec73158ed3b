import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasurementError

MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
FAILURE = re.compile(
    r"^\s*error|error:|timestep too small|simulation\(s\) aborted|is not available|"
    r"could not find|unknown (model|subckt)|no such vector",
    re.IGNORECASE | re.MULTILINE,
)
BENCH_FILES = (
    "circuits/range_split.spice",
    "circuits/rivaq_channel.spice",
    "benches/sipm.spice",
    "benches/rivaq_bench.spice",
)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: run this through signoff")
    return value


def deck_head(title):
    """Title, corner header, configured cells and the channel's bench files."""
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    for name in BENCH_FILES:
        path = Path(name).resolve()
        if not path.is_file():
            raise MeasurementError(f"{name} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    """Run one ngspice deck in batch; raise on any sign of failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = "".join(f"osdi {osdi / model}.osdi\n" for model in MODELS)
    (folder / ".spiceinit").write_text(init)
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    problem = FAILURE.search(text)
    if result.returncode != 0 or problem:
        where = problem.group(0) if problem else f"exit {result.returncode}"
        raise MeasurementError(f"ngspice {name} failed ({where}); see {folder / name}.log")
    return text
