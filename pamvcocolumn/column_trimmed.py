"""Whole column trimmed on its own test input at the corner, then one mid-scale pixel row at the chosen code."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spicerun, trim
from .measure import MeasurementError, TARGET_CODES_PER_MV

SWING = 0.25


def pixel_row(header, netlist, trim_code, folder):
    text = "\n".join([
        f"* column_trimmed: mid-scale pixel row at trim code {trim_code}",
        f'.include "{header}"', f'.include "{netlist}"',
        spicerun.expand(spicerun.ROOT / "benches" / "column_row.inc", folder),
        f".param swing={SWING} code={trim_code}",
        spicerun.expand(spicerun.ROOT / "benches" / "column_row.ctl", folder), ".end", ""])
    return spicerun.run("pixel_row", text, folder, ["code", "swing_mv"])


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    ratio = trim.unit_ratio(Path(netlist).read_text())

    # two test rows at the nominal code, side by side; the pixel row is the check at the chosen code
    rows = trim.SpiceRows(header, netlist, folder)
    with ThreadPoolExecutor(trim.PROCESSES) as pool:
        gain, _ = trim.measure_gain(rows, trim.NOMINAL_CODE, mapper=pool.map)
    code = trim.chosen_code(gain, trim.NOMINAL_CODE, ratio)
    predicted = trim.predicted_gain(gain, trim.NOMINAL_CODE, ratio, code)

    row = pixel_row(header, netlist, code, folder)
    error = row["code"] - trim.PEDESTAL - TARGET_CODES_PER_MV * row["swing_mv"]
    print(f"nominal_gain = {gain:.6g}")
    print(f"trim_code = {code}")
    print(f"predicted_gain_error_pct = {(predicted / TARGET_CODES_PER_MV - 1) * 100:.6g}")
    print(f"pixel_code = {row['code']:.0f}")
    print(f"pixel_swing_mv = {row['swing_mv']:.6g}")
    print(f"code_error_lsb = {error:.6g}")
    print(f"runtime_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
