"""A whole-column row far beyond full scale, lit through the whole row, which must read 1023.

Full scale is the photocurrent that drops the column by the 0.5 V swing over the bench's 100 ns exposure, so a
row lit from t_on to t_off at `times` full scale takes swing = times x 0.5 V x (t_off - t_on) / 100 ns in the
bench's own parameter.
"""

import os
import sys
import time
from pathlib import Path

from . import spicerun, trim
from .measure import MeasurementError

EXPOSURE_S = 100e-9
T_ON_S = 190e-9
T_OFF_S = 3.4e-6


def bench_swing(times):
    return times * 0.5 * (T_OFF_S - T_ON_S) / EXPOSURE_S


def main(argv):
    times = float(argv[0]) if argv else 2000.0
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = spicerun.deck(f"overrange: pixel row at {times:g} times full scale, lit through the row", [
        spicerun.ROOT / "benches" / "column_row.inc",
        f".param swing={bench_swing(times):.6g} t_off={T_OFF_S:.6g} code={trim.NOMINAL_CODE}",
        spicerun.ROOT / "benches" / "column_row.ctl"], folder)
    row = spicerun.run("overrange", text, folder, ["code", "swing_mv"])
    print(f"times_full_scale = {times:.6g}")
    print(f"code = {row['code']:.0f}")
    print(f"swing_mv = {row['swing_mv']:.6g}")
    print(f"runtime_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
