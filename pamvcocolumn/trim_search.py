"""Trim search, and the gains at the codes where a step can be largest, on the divider-and-VCO bench at the
corner's own temperature: the trim and trim_step benches of the sign-off.

    python3 -m pamvcocolumn.trim_search              the trim search
    python3 -m pamvcocolumn.trim_search steps 0 1 2  gains at those codes and the largest step between neighbours
"""

import os
import sys
import time
from pathlib import Path

from . import dividervco, trim
from .measure import MeasurementError

# codes 0 and 1 hold the largest step of equal units, s0/(1 + k s0), and code 2 the first carry, where the two
# drawn units of bit 1 replace the one of bit 0 and the extracted bank steps furthest
STEP_CODES = (0, 1, 2)


def search(session):
    result = trim.search(session.point)
    low, high = result.points[:2]
    print(f"gain_code0 = {low.gain:.6g}")
    print(f"gain_code63 = {high.gain:.6g}")
    print(f"coverage_pct = {trim.coverage_pct(low, high):.6g}")
    for name, value in trim.figures(result).items():
        print(f"{name} = {value:.6g}")


def steps(session, codes):
    gains = {code: session.point(code, False).gain for code in codes}
    for code, gain in gains.items():
        print(f"gain_code{code} = {gain:.6g}")
    print(f"step_pct = {trim.step_pct(gains):.6g}")


def main(argv):
    if argv[:1] == ["steps"]:
        try:
            codes = [int(code) for code in argv[1:]] or list(STEP_CODES)
        except ValueError:
            raise MeasurementError(f"{argv[1:]} are not trim codes") from None
    elif argv:
        raise MeasurementError(f"unknown arguments {argv}")
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with dividervco.Session(folder) as session:
        if argv:
            steps(session, codes)
        else:
            search(session)
        print(f"trim_runs = {session.transients}")
    print(f"runtime_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
