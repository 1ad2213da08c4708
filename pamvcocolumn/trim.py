"""Gain trim of the column, one method for the production trim and for every bench's trim search.

The gain g(k) at trim code k is the slope between 21% and 79% of the swing, in codes/mV. The bank's units are
equal, so between two measured codes a and b

    g(k) = g(a) + (k - a) (g(b) - g(a)) / (b - a)
    s(k) = (g(b) - g(a)) / (b - a) / g(k)                    relative step at code k

and the gain error is e(k) = g(k) / 2.0 - 1. The span over the whole 0.5 V swing falls short of the chord by
the curve's end deficit d

    span = g x 500 mV x (1 - d)                               in codes
    e_min = 83 MHz / (83.33 MHz x (1 - d)) - 1                least error that keeps 83 MHz, about d - 0.4%

The trim aims at e_min + s/2, with d measured at the first code, then measures again at the chosen code and
takes one code's step towards e_min <= e <= +1% when that check misses. It reports the gain and span that it
measured at the code that it leaves.
"""

import argparse
import datetime
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spicerun
from .measure import MeasurementError, SWING_V, TARGET_CODES_PER_MV, largest_step_pct, lsb_hz

PEDESTAL = 8
CODE_MAX = 1023
TRIM_MAX = 63
NOMINAL_CODE = 5
SPAN_MIN_HZ = 83e6
GAIN_LIMIT_PCT = 1.0
STEPS_V = (0.106, 0.394)
# the column's reset level at tt (pixel bench, schematic), where a pixel's test row would start from
HIGHER_LEVEL_V = 1.07
PROCESSES = 3
# the 79% test row saturates above 2.58 codes/mV, which code 63 reaches at tt, and code 31 stays below 2.5
# for any part whose code 0 lies below the target
TEST_ROW_LAST_CODE = 31

RECORD_KEYS = {"corner": str, "points": list, "rows": list, "chosen_code": int, "gain": float,
               "gain_error_pct": float, "span_mhz": float, "deficit_pct": float}
POINT_KEYS = {"trim_code": int, "gain": float}
ROW_KEYS = {"trim_code": int, "lower_v": float, "higher_v": float, "code": int}


class TrimError(MeasurementError):
    """A trim that can't give its code, or a record that can't be read."""


@dataclass(frozen=True)
class Point:
    """Gain at one trim code and, where the swing's ends were driven, the span over the whole swing in codes."""

    code: int
    gain: float
    span_codes: float = None

    @property
    def error_pct(self):
        return (self.gain / TARGET_CODES_PER_MV - 1.0) * 100.0

    @property
    def deficit(self):
        if self.span_codes is None:
            raise TrimError(f"no span was measured at trim code {self.code}")
        return 1.0 - self.span_codes / (self.gain * SWING_V * 1e3)

    @property
    def span_mhz(self):
        if self.span_codes is None:
            raise TrimError(f"no span was measured at trim code {self.code}")
        return self.span_codes * lsb_hz() / 1e6


@dataclass(frozen=True)
class Trim:
    """Points in the order measured; the last one is the code that the trim leaves."""

    points: tuple

    @property
    def chosen(self):
        return self.points[-1]

    @property
    def steps(self):
        return len(self.points) - 3


def least_error_pct(deficit):
    """Least gain error whose span still reaches 83 MHz, for an end deficit d."""
    full_span_hz = TARGET_CODES_PER_MV * SWING_V * 1e3 * lsb_hz()
    return (SPAN_MIN_HZ / (full_span_hz * (1.0 - deficit)) - 1.0) * 100.0


def aimed_code(low, high, deficit):
    """Code whose interpolated error lies nearest to e_min + s/2."""
    if high.code == low.code:
        raise TrimError("the two trim codes are the same")
    slope = (high.gain - low.gain) / (high.code - low.code)
    if slope <= 0:
        raise TrimError(f"the gain does not rise with the trim code ({low.gain:.4g} at {low.code}, "
                        f"{high.gain:.4g} at {high.code})")
    floor_pct = least_error_pct(deficit)

    def distance(code):
        gain = low.gain + (code - low.code) * slope
        error_pct = (gain / TARGET_CODES_PER_MV - 1.0) * 100.0
        return abs(error_pct - (floor_pct + 50.0 * slope / gain))

    return min(range(TRIM_MAX + 1), key=distance)


def miss_direction(point):
    """+1 when the check needs a higher gain, -1 a lower one, 0 when it holds gain and span."""
    if point.error_pct > GAIN_LIMIT_PCT:
        return -1
    if point.error_pct < -GAIN_LIMIT_PCT or point.span_mhz * 1e6 < SPAN_MIN_HZ:
        return 1
    return 0


def search(measure, first=0, last=TRIM_MAX):
    """The trim: measure(code, ends) gives a Point, with the span when ends is true."""
    if not 0 <= first < last <= TRIM_MAX:
        raise TrimError(f"codes {first} and {last} do not bracket a part of the bank")
    low = measure(first, True)
    high = measure(last, False)
    points = [low, high, measure(aimed_code(low, high, low.deficit), True)]
    direction = miss_direction(points[-1])
    neighbour = points[-1].code + direction
    if direction and 0 <= neighbour <= TRIM_MAX:
        points.append(measure(neighbour, True))
    return Trim(tuple(points))


def coverage_pct(low, high):
    """How far the target lies inside the gains of codes 0 and 63, as a share of the target."""
    if (low.code, high.code) != (0, TRIM_MAX):
        raise TrimError("coverage needs the gains at codes 0 and 63")
    return min(TARGET_CODES_PER_MV - low.gain, high.gain - TARGET_CODES_PER_MV) / TARGET_CODES_PER_MV * 100.0


def figures(result):
    """The figures that every trim prints, from the code that it leaves."""
    chosen = result.chosen
    return {"trim_code": chosen.code, "gain": chosen.gain, "gain_error_pct": chosen.error_pct,
            "span_mhz": chosen.span_mhz, "deficit_pct": chosen.deficit * 100.0, "trim_steps": result.steps}



def step_pct(gains):
    """Largest relative gain change between neighbouring codes, from a mapping of code to gain."""
    if any(not isinstance(code, int) for code in gains):
        raise TrimError("trim codes must be whole numbers")
    pairs = [(gains[code], gains[code + 1]) for code in sorted(gains) if code + 1 in gains]
    if not pairs:
        raise TrimError("no two neighbouring codes")
    return max(largest_step_pct(pair) for pair in pairs)

# production trim through the test input

def row_levels(step_v, higher_v=HIGHER_LEVEL_V):
    """Lower level first, as a pixel gives it: a descending pair takes vg below its reset level."""
    return tuple(sorted((higher_v - abs(step_v), higher_v)))


class TestRows:
    """Points from test rows: codes at 21% and 79% of the swing, and at the whole swing for the span."""

    def __init__(self, row, steps_v=STEPS_V, higher_v=HIGHER_LEVEL_V, mapper=map, repeats=1):
        small, large = sorted(abs(step) for step in steps_v)
        if large - small <= 0:
            raise TrimError("the two test steps are equal")
        if repeats < 1:
            raise TrimError(f"{repeats} rows a level")
        self.row, self.steps, self.higher_v = row, (small, large), higher_v
        self.mapper, self.repeats = mapper, repeats
        self.rows = []

    def __call__(self, trim_code, ends):
        steps = self.steps + ((SWING_V,) if ends else ())
        levels = [row_levels(step, self.higher_v) for step in steps for _ in range(self.repeats)]
        codes = list(self.mapper(lambda pair: self.row(trim_code, *pair), levels))
        for code in codes:
            if not isinstance(code, int) or not 0 <= code <= CODE_MAX:
                raise TrimError(f"test row read {code!r}, not a code")
            if code in (0, CODE_MAX):
                raise TrimError(f"test row at trim code {trim_code} read {code}, the end of the range")
        self.rows += [{"trim_code": trim_code, "lower_v": low, "higher_v": high, "code": code}
                      for (low, high), code in zip(levels, codes)]
        means = [sum(codes[index:index + self.repeats]) / self.repeats
                 for index in range(0, len(codes), self.repeats)]
        small, large = self.steps
        gain = (means[1] - means[0]) / ((large - small) * 1e3)
        if gain <= 0:
            raise TrimError(f"gain {gain:.4g} codes/mV at trim code {trim_code}: the code falls with the step")
        return Point(trim_code, gain, means[2] - PEDESTAL if ends else None)


# record

def record(result, corner, rows=()):
    chosen = result.chosen
    return {"corner": corner,
            "points": [{"trim_code": point.code, "gain": point.gain}
                       | ({"span_codes": point.span_codes} if point.span_codes is not None else {})
                       for point in result.points],
            "rows": list(rows), "chosen_code": chosen.code, "gain": chosen.gain,
            "gain_error_pct": chosen.error_pct, "span_mhz": chosen.span_mhz, "deficit_pct": chosen.deficit * 100.0}


def check_trimmed(entry, limit_pct=GAIN_LIMIT_PCT):
    """The trimmed gain against the specification's limit, and the span against 83 MHz."""
    if abs(entry["gain_error_pct"]) > limit_pct:
        raise TrimError(f"gain error {entry['gain_error_pct']:+.3f}% at trim code {entry['chosen_code']}, "
                        f"beyond {limit_pct}%")
    if entry["span_mhz"] * 1e6 < SPAN_MIN_HZ:
        raise TrimError(f"span {entry['span_mhz']:.2f} MHz at trim code {entry['chosen_code']}, below 83 MHz")
    return entry


def _typed(value, kind, what):
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise TrimError(f"record: {what} is not {kind.__name__}")
    if kind is float and not math.isfinite(value):
        raise TrimError(f"record: {what} is not a number")
    return value


def _entries(entry, what, keys):
    if not entry[what] and what == "points":
        raise TrimError("record: no points")
    for index, item in enumerate(entry[what]):
        if not isinstance(item, dict):
            raise TrimError(f"record: {what} {index} is not an object")
        for key, kind in keys.items():
            if key not in item:
                raise TrimError(f"record: {what} {index} has no {key}")
            item[key] = _typed(item[key], kind, f"{what} {index} {key}")


def check_record(entry):
    """The record's fields, their types, and that its figures agree with each other."""
    if not isinstance(entry, dict):
        raise TrimError("record: not an object")
    for key, kind in RECORD_KEYS.items():
        if key not in entry:
            raise TrimError(f"record: no {key}")
        entry[key] = _typed(entry[key], kind, key)
    _entries(entry, "points", POINT_KEYS)
    _entries(entry, "rows", ROW_KEYS)
    if any(item["lower_v"] >= item["higher_v"] for item in entry["rows"]):
        raise TrimError("record: a row drives a descending pair")
    if any(item["gain"] <= 0 for item in entry["points"]):
        raise TrimError("record: a gain is not positive")
    code, last = entry["chosen_code"], entry["points"][-1]
    if not 0 <= code <= TRIM_MAX or last["trim_code"] != code or "span_codes" not in last:
        raise TrimError(f"record: chosen code {code} is outside the bank or was not measured last with its span")
    point = Point(code, last["gain"], _typed(last["span_codes"], float, "span_codes"))
    for key, value in (("gain", point.gain), ("gain_error_pct", point.error_pct), ("span_mhz", point.span_mhz),
                       ("deficit_pct", point.deficit * 100.0)):
        if not math.isclose(entry[key], value, rel_tol=1e-6, abs_tol=1e-9):
            raise TrimError(f"record: {key} does not follow from the last point")
    return entry


def write_record(entry, path):
    Path(path).write_text(json.dumps(check_record(entry), indent=2) + "\n")


def read_record(path):
    try:
        entry = json.loads(Path(path).read_text())
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TrimError(f"{path}: not JSON ({error.msg})") from None
    return check_record(entry)


# test rows in ngspice
ROW_SAVE = """.control
* the row's own save list holds no trim bits
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
"""
ROW_CHECK = """.control
* trim bits and column step of the row, to show that the deck ran at the code and levels asked for
let half_level = v(half)[0]
meas tran trim_bit0 find v(trim0) at=3.35u
meas tran trim_bit1 find v(trim1) at=3.35u
meas tran trim_bit2 find v(trim2) at=3.35u
meas tran trim_bit3 find v(trim3) at=3.35u
meas tran trim_bit4 find v(trim4) at=3.35u
meas tran trim_bit5 find v(trim5) at=3.35u
let trim_read = (trim_bit0 gt half_level) + 2*(trim_bit1 gt half_level) + 4*(trim_bit2 gt half_level)
let trim_read = trim_read + 8*(trim_bit3 gt half_level) + 16*(trim_bit4 gt half_level) + 32*(trim_bit5 gt half_level)
print trim_read
.endc
"""


def row_template(header, netlist, folder):
    """A test row's deck with its code and levels left open, written once because it links the logic."""
    parts = ["* trim: test row at trim code {trim_code}, {lower_v:.4f} V then {higher_v:.4f} V",
             f'.include "{header}"', f'.include "{netlist}"',
             spicerun.expand(spicerun.ROOT / "benches" / "column_row.inc", folder),
             ".param testmode=1 code={trim_code} vtest_low={lower_v:.6f} vtest_high={higher_v:.6f}",
             ROW_SAVE, spicerun.expand(spicerun.ROOT / "benches" / "column_row.ctl", folder),
             ROW_CHECK, ".end", ""]
    return "\n".join(part if "{trim_code" in part else part.replace("{", "{{").replace("}", "}}")
                     for part in parts)


def read_row(values, trim_code, lower_v, higher_v):
    """Code of a test row from the figures that its deck printed."""
    try:
        code, trim_read, swing_mv = values["code"], values["trim_read"], values["swing_mv"]
    except KeyError as missing:
        raise TrimError(f"test row printed no {missing}") from None
    if not all(math.isfinite(value) for value in (code, trim_read, swing_mv)):
        raise TrimError("test row printed a value that is not a number")
    if code != round(code) or not 0 <= code <= CODE_MAX:
        raise TrimError(f"test row printed code {code}, not a code")
    if trim_read != trim_code:
        raise TrimError(f"test row ran at trim code {trim_read:.0f}, not {trim_code}")
    step_mv = (higher_v - lower_v) * 1e3
    if abs(swing_mv - step_mv) > 0.05 * step_mv + 2.0:
        raise TrimError(f"test row's column stepped {swing_mv:.1f} mV for a {step_mv:.1f} mV step on vtest")
    return int(round(code))


class SpiceRows:
    """Test rows of the whole column, each its own ngspice process, because the logic does not survive a reset."""

    def __init__(self, header, netlist, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        # ngspice runs in the folder, so the includes take whole paths
        self.template = row_template(Path(header).resolve(), Path(netlist).resolve(), self.folder)
        self.printed = {}

    def __call__(self, trim_code, lower_v, higher_v):
        if lower_v >= higher_v:
            raise TrimError(f"descending test levels {lower_v} V then {higher_v} V")
        name = f"row_{trim_code}_{round((higher_v - lower_v) * 1e3)}mv"
        text = self.template.format(trim_code=trim_code, lower_v=lower_v, higher_v=higher_v)
        values = spicerun.run(name, text, self.folder, ["code", "trim_read", "swing_mv", "vtest_step_mv",
                                                         "tester_current_na"])
        self.printed[(trim_code, lower_v, higher_v)] = values
        return read_row(values, trim_code, lower_v, higher_v)

    def report(self):
        """Each row's column step against the tester's, and the current that the tester supplied."""
        return [f"row at trim code {code}, {lower:.3f} V then {higher:.3f} V: column step {values['swing_mv']:.2f} mV "
                f"for a vtest step of {values['vtest_step_mv']:.2f} mV, tester current "
                f"{values['tester_current_na']:.2f} nA in the signal window"
                for (code, lower, higher), values in sorted(self.printed.items())]


CORNERS = ("tt", "ss_cold", "ff_hot")


def collect(folder, output):
    """The record of make trim at every corner from its run folders, failures too."""
    lines = ["Production trim", "===============", "",
             f"Generated by ``make trim`` (``pamvcocolumn/trim.py``) on {datetime.date.today()} from ``signoff sim`` "
             "of ``benches/production_trim.toml``: test rows of the whole column through its test input, with the "
             "divider, trim bank and VCO extracted. Edit the generator, not this file.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Codes measured", "     - Chosen code", "     - Gain (codes/mV)",
             "     - Gain error", "     - Span", "     - End deficit", "     - Result"]
    reports = []
    for corner in CORNERS:
        run = Path(folder) / corner
        try:
            entry = read_record(run / "trim_record.json")
        except TrimError as problem:
            log = run / "command.log"
            errors = [line for line in (log.read_text().splitlines() if log.exists() else []) if "error" in line]
            lines += [f"   * - {corner}", "     - no record", "     -", "     -", "     -", "     -", "     -",
                      f"     - failed: {errors[-1] if errors else problem}"]
            continue
        try:
            check_trimmed(dict(entry))
            verdict = "meets 1% and 83 MHz"
        except TrimError as problem:
            verdict = f"misses: {problem}"
        lines += [f"   * - {corner}", f"     - {', '.join(str(point['trim_code']) for point in entry['points'])}",
                  f"     - {entry['chosen_code']}", f"     - {entry['gain']:.4f}",
                  f"     - {round(entry['gain_error_pct'], 2) + 0.0:+.2f}%", f"     - {entry['span_mhz']:.2f} MHz",
                  f"     - {round(entry['deficit_pct'], 2) + 0.0:.2f}%", f"     - {verdict}"]
        reports += ["", f"Rows at {corner}:", "", "::", ""]
        reports += [f"   trim code {row['trim_code']:2d}, {row['lower_v']:.3f} V then {row['higher_v']:.3f} V: "
                    f"code {row['code']}" for row in entry["rows"]]
    Path(output).write_text("\n".join(lines + reports) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pamvcocolumn.trim")
    parser.add_argument("--collect", nargs=2, metavar=("RUNS", "RECORD"),
                        help="write the record of every corner's run folder under RUNS to RECORD, and stop")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    parser.add_argument("--record", help="where the record goes (default: trim_record.json in the folder)")
    parser.add_argument("--rows-per-level", type=int, default=1,
                        help="test rows averaged at each level; simulated rows carry no noise")
    options = parser.parse_args(argv)
    if options.collect:
        collect(*options.collect)
        return
    started = time.monotonic()
    folder = Path(options.folder)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise TrimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist "
                        "(make trim runs this through signoff sim)")

    rows = SpiceRows(header, netlist, folder)
    with ThreadPoolExecutor(PROCESSES) as pool:
        points = TestRows(rows, mapper=pool.map, repeats=options.rows_per_level)
        result = search(points, last=TEST_ROW_LAST_CODE)
    entry = record(result, options.corner, points.rows)
    path = Path(options.record) if options.record else folder / "trim_record.json"
    write_record(entry, path)
    read_record(path)

    for row in entry["rows"]:
        print(f"row at trim code {row['trim_code']}: {row['lower_v']:.3f} V then {row['higher_v']:.3f} V, "
              f"code {row['code']}")
    print("\n".join(rows.report()))
    low, high = result.points[:2]
    print(f"gain_first = {low.gain:.6g}")
    print(f"gain_last = {high.gain:.6g}")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    print(f"runtime_s = {time.monotonic() - started:.1f}")
    print(f"record: {path}")
    check_trimmed(entry)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
