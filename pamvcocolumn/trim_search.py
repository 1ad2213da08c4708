"""Trim search on the divider-and-VCO bench at the corner's own temperature: the trim bench of the sign-off."""

import os
import sys
import time
from pathlib import Path

from . import dividervco, trim
from .measure import MeasurementError


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with dividervco.Session(folder) as session:
        result = trim.search(session.point)
        transients = session.transients
    low, high = result.points[:2]
    print(f"gain_code0 = {low.gain:.6g}")
    print(f"gain_code63 = {high.gain:.6g}")
    print(f"coverage_pct = {trim.coverage_pct(low, high):.6g}")
    for name, value in trim.figures(result).items():
        print(f"{name} = {value:.6g}")
    print(f"trim_runs = {transients}")
    print(f"runtime_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
