import os
import re
import subprocess
from pathlib import Path

from .waveform import MeasurementError, number

MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
# When every stepping method fails, ngspice goes on from a transient operating point, which can
# leave the slow filtered references far from their values. Source stepping is the last method: a
# point it completes after gmin stepping failed is a converged DC solution, so that is only a note.
OPERATING_POINT_FAILURE = re.compile(r"source stepping failed|transient op", re.IGNORECASE)
FAILURE = re.compile(
    r"^\s*error|error:|timestep too small|simulation\(s\) aborted|is not available|"
    r"could not find|unknown (model|subckt)|no such vector|" + OPERATING_POINT_FAILURE.pattern,
    re.IGNORECASE | re.MULTILINE,
)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
# The start of every control block the measurements write: one thread a run (signoff runs several
# at once), and tables with one time column and named columns for read_table.
CONTROL_HEAD = (".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames")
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


def deck_head(title, files=BENCH_FILES):
    """Title, corner header, configured cells and the bench files (the channel's by default)."""
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    for name in files:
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
    # Runs of one bench may share its folder at the same time: write the file under a name of
    # the run's own and rename it, so that an ngspice starting meanwhile never reads it half written.
    scratch = folder / f".spiceinit.{name}"
    scratch.write_text(init)
    os.replace(scratch, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    problem = FAILURE.search(text)
    if result.returncode != 0 or problem:
        where = problem.group(0) if problem else f"exit {result.returncode}"
        raise MeasurementError(f"ngspice {name} failed ({where}); see {folder / name}.log")
    return text


def check_operating_point(log):
    """Fail a run whose operating point fell back to a transient one or whose every stepping method failed."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no ngspice log")
    problem = OPERATING_POINT_FAILURE.search(log.read_text(errors="replace"))
    if problem:
        raise MeasurementError(f"{log}: operating point not found ('{problem.group(0)}')")


def figures(text, names):
    """The named figures that a deck printed as 'name = number', each a finite float.

    Every figure printed must read as a number, named or not.
    """
    printed = {}
    for name, value in FIGURE.findall(text):
        try:
            float(value)
        except ValueError:
            raise MeasurementError(f"{name} printed as {value!r}") from None
        printed[name] = value
    missing = [name for name in names if name not in printed]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return {name: number(printed[name], name) for name in names}
