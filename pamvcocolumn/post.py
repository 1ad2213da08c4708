"""Figures that benches print after their ngspice run, from the records that the deck wrote in its run folder."""

import os
import sys
import time
from pathlib import Path

from . import measure, noise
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


def trim_step(folder):
    """Largest relative gain change between neighbouring codes among the recorded rows of code and gain."""
    codes, gains = noise.read_spectrum(folder / "trim_gains.txt")
    by_code = dict(zip(codes.astype(int), gains))
    if len(by_code) != len(codes) or not all(float(code).is_integer() for code in codes):
        raise MeasurementError("trim_gains.txt: codes must be whole and each recorded once")
    pairs = [(by_code[code], by_code[code + 1]) for code in sorted(by_code) if code + 1 in by_code]
    if not pairs:
        raise MeasurementError("trim_gains.txt: no two neighbouring codes")
    return {"step_pct": max(measure.largest_step_pct(pair) for pair in pairs)}


def read_noise(folder):
    """Input-referred noise at the column through the two counting windows and their difference."""
    frequencies, density = noise.read_spectrum(folder / "noise_col.txt")
    return {"read_noise_uv": noise.cds_noise_rms(frequencies, density) * 1e6}


BENCHES = {"trim_step": trim_step, "noise": read_noise, "runtime": lambda folder: {}}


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
