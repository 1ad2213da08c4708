"""Figures that benches print after their ngspice run, from the records that the deck wrote in its run folder."""

import os
import sys
import time
from pathlib import Path

from .measure import MeasurementError


def _folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def runtime_s(folder):
    """Seconds since the deck wrote its start time, which is its first control line."""
    stamp = folder / "start_time"
    try:
        started = float(stamp.read_text().split()[0])
    except (OSError, ValueError, IndexError):
        raise MeasurementError(f"{stamp}: no start time") from None
    return time.time() - started


BENCHES = {"runtime": lambda folder: {}}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m pamvcocolumn.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = _folder()
    try:
        figures = BENCHES[argv[0]](folder)
        figures["runtime_s"] = runtime_s(folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
