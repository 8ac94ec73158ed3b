import os
import sys

from .waveform import MeasurementError


def run(main, what):
    """Run a bench's post-processing on its run folder; a failed measurement exits non-zero."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    try:
        if not folder:
            raise MeasurementError("no run folder: set SIGNOFF_DIR or give the folder as the argument")
        main(folder)
    except MeasurementError as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        sys.exit(1)
