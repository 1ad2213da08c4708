"""Whole column against its prediction at the corner's own trim code.

The trim search and the tuning-curve staircase run on the divider-and-VCO bench in one session: every code that
the search checks carries the whole staircase in its transient, so the chosen code's staircase is measured with
its check. The model, fitted to that staircase, predicts each level from the column swing that the row measures:

    code = 8 + p + 10 T (f(v) - f(0))      f the cubic fit of the staircase, T a window
                                          p the counts that the enable's kick adds to a dark row

Dark, mid-scale and near-full-scale rows of the whole column then run at that code, each its own ngspice
process, side by side. Every figure is printed as soon as it is known.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import dividervco, measure, model, spicerun, trim
from .measure import MeasurementError, TARGET_CODES_PER_MV

PEDESTAL = 8
SWINGS = (0.0, 0.25, 0.475)
MID_SCALE = 0.25


def predicted_code(column, swing_mv):
    return float(column.mean_code(swing_mv / 1e3))


def largest_error(errors):
    """The error of largest size, with its sign."""
    if not errors:
        raise MeasurementError("no level converted")
    return max(errors, key=abs)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def pixel_row(swing, code, folder):
    name = f"row_{round(swing * 1e3)}mv"
    text = spicerun.deck(f"agreement: pixel row at swing {swing} V, trim code {code}", [
        spicerun.ROOT / "benches" / "column_row.inc",
        f".param swing={swing} code={code}",
        spicerun.ROOT / "benches" / "column_row.ctl"], folder)
    return spicerun.run(name, text, folder, ["code", "swing_mv"])


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # trim search, with the staircase in the transient of each checked code
    with dividervco.Session(folder) as session:
        def checked(code, ends):
            return session.point(code, ends, dividervco.STAIRCASE_V if ends and session.transients else ())

        result = trim.search(checked)
        for name, value in trim.figures(result).items():
            say(name, value)
        code = result.chosen.code
        found = session.found[code]
        offset = session.pedestal_codes(code)
    levels = dividervco.STAIRCASE_V
    frequencies = [found[round(level, 6)] for level in levels]
    with open(folder / "staircase.txt", "w") as record:
        record.writelines(f"{level:.4f} {frequency:.9g}\n" for level, frequency in zip(levels, frequencies))
    say("inl_lsb", measure.inl_lsb(levels, frequencies))
    column = model.Column(model.TuningCurve.fit(levels, frequencies), offset=offset)
    say("model_gain", column.gain_codes_per_mv())
    say("model_offset", offset)
    say("blocks_runtime_s", time.monotonic() - started)

    # whole-column rows side by side
    folders = {swing: folder / f"row_{round(swing * 1e3)}mv" for swing in SWINGS}
    for row_folder in folders.values():
        row_folder.mkdir(exist_ok=True)
        for init in folder.glob(".spiceinit"):
            (row_folder / init.name).write_text(init.read_text())
    with ThreadPoolExecutor(len(SWINGS)) as pool:
        runs = {swing: pool.submit(pixel_row, swing, code, folders[swing]) for swing in SWINGS}
        errors, failed = [], []
        for swing, run in runs.items():
            label = f"{round(swing * 1e3)}mv"
            try:
                row = run.result()
            except MeasurementError as problem:
                print(f"error: row at swing {swing} V: {problem}", file=sys.stderr, flush=True)
                failed.append(swing)
                continue
            error = row["code"] - predicted_code(column, row["swing_mv"])
            errors.append(error)
            say(f"code_{label}", row["code"])
            say(f"swing_mv_{label}", row["swing_mv"])
            say(f"error_{label}", error)
            if swing == MID_SCALE:
                say("convert_error_lsb", row["code"] - PEDESTAL - TARGET_CODES_PER_MV * row["swing_mv"])
    if not failed:
        say("error_lsb", largest_error(errors))
    say("runtime_s", time.monotonic() - started)
    if failed:
        raise MeasurementError(f"{len(failed)} of {len(SWINGS)} rows failed")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
