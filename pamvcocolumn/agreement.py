"""Whole column against a straight line through its own divider and VCO at the same corner.

The line takes the conversion gain between 21% and 79% of the swing at the column's trim code, as the
production trim does; the Python model replaces it once it covers the tuning-curve polynomial.
"""

import os
import sys
import time
from pathlib import Path

from . import measure, spicerun
from .measure import MeasurementError

PEDESTAL = 8
GAIN_RUN = """.control
shell 'date +%s.%N > start_time'
save v(ring_clk) v(half)
tran 50p 0.69u 0 50p
meas tran s0 when v(ring_clk)=v(half) rise=1 td=250n
meas tran e0 when v(ring_clk)=v(half) rise=11 td=250n to=420n
meas tran s1 when v(ring_clk)=v(half) rise=1 td=520n
meas tran e1 when v(ring_clk)=v(half) rise=11 td=520n to=690n
let low_hz = 10/(e0 - s0)
let high_hz = 10/(e1 - s1)
print low_hz high_hz
.endc
"""


def predicted_code(gain, swing_mv):
    return PEDESTAL + gain * swing_mv


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    swing = os.environ.get("SIGNOFF_SWING")
    if swing is None:
        raise MeasurementError("SIGNOFF_SWING is not set: the row gives the pixel swing")
    code = int(os.environ.get("SIGNOFF_CODE", "5"))
    root = spicerun.ROOT

    blocks = spicerun.deck("agreement: divider and VCO", [
        root / "benches" / "divider_vco.inc",
        f".param code={code} lv0=0.106 lv1=0.394",
        ".option method=trap reltol=1e-3",
        GAIN_RUN], folder)
    block = spicerun.run("blocks", blocks, folder, ["low_hz", "high_hz"])
    gain = measure.gain_codes_per_mv(0.106, block["low_hz"], 0.394, block["high_hz"])

    row = spicerun.deck("agreement: one row of the column", [
        root / "benches" / "column_row.inc",
        f".param swing={float(swing)} code={code}",
        root / "benches" / "column_row.ctl"], folder)
    column = spicerun.run("column", row, folder, ["code", "swing_mv"])

    error = column["code"] - predicted_code(gain, column["swing_mv"])
    print(f"block_gain = {gain:.6g}")
    print(f"column_code = {column['code']:.0f}")
    print(f"column_swing_mv = {column['swing_mv']:.6g}")
    print(f"error_lsb = {error:.6g}")
    print(f"runtime_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
