"""The divider-and-VCO bench driven from Python, one ngspice session a run.

A mismatch sample keeps its draw across alterparam and reset inside one ngspice process, so every transient
of a trim search runs in the same session. The column node holds the reset level for treset and then rises
through its levels, one slot each. A slot settles for `rise` after a step (none when the level stays) and then
holds a window of cycles + 2.5 ring periods; a level's frequency is taken over `cycles` ring cycles from the
second rising edge of ring_clk in the window, because meas misplaces a crossing that lies within one time step
of td. The period comes from a lower bound of the ring's frequency at that level:

    f_low(level) = F_FLOOR + SLOPE_FLOOR x level                 before anything is measured
    f_low(level) = MARGIN x f(level) at a lower or equal code     interpolated between the levels measured there

since at the reset level every code runs the same ring, and above it a higher code has the higher gain.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure, spicerun
from .measure import MeasurementError
from .trim import Point

INCLUDE = spicerun.ROOT / "benches" / "divider_vco.inc"
SLOTS = 13
STEP_LIMIT = "50p"
# a point's levels in rising order: the ends of the swing and its 21% and 79% points
POINT_LEVELS_V = (0.0, 0.106, 0.394, 0.5)
GAIN_LEVELS_V = (0.106, 0.394)
STAIRCASE_V = tuple(index * 0.05 for index in range(11))
# the slowest ring that the bench still measures: the reset-level floor of the ring and a gain of 1.3 codes/mV,
# below the least gain of code 0 at any corner
F_FLOOR = 67e6
SLOPE_FLOOR = 110e6
MARGIN = 0.97
EXTRA_PERIODS = 2.5
# the two windows of a row from the ring's enable: cycles 15 to 75 and 89 to 149 of 20 ns
ROW_WINDOWS_S = ((300e-9, 1500e-9), (1780e-9, 2980e-9))
_SECONDS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def timing(text=None):
    """treset and the settle after a rising step in seconds, and the cycle count, from the bench's .param line."""
    text = INCLUDE.read_text() if text is None else text
    line = re.search(r"^\.param\s+treset=.*$", text, re.M)
    if not line:
        raise MeasurementError(f"{INCLUDE.name} has no .param line with treset")
    values = dict(re.findall(r"(\w+)=(\S+)", line[0]))
    found = {}
    for name in ("treset", "rise"):
        match = re.fullmatch(r"([0-9.]+)([munp]?)", values.get(name, ""))
        if not match:
            raise MeasurementError(f"{INCLUDE.name}: {name} is not a time in its .param line")
        found[name] = float(match[1]) * _SECONDS[match[2]]
    cycles = values.get("cycles", "10")
    if not cycles.isdigit() or int(cycles) < 2:
        raise MeasurementError(f"{INCLUDE.name}: cycles={cycles} is not a count")
    return found["treset"], found["rise"], int(cycles)


def window_codes(edges, windows):
    """Tenths of a ring cycle counted in the second window less those in the first, from the rising edges."""
    edges = np.asarray(edges, dtype=float)
    (first_start, first_stop), (second_start, second_stop) = windows
    if edges.size < 2 or edges[0] > first_start or edges[-1] < second_stop:
        raise MeasurementError("the ring's edges do not cover both windows")
    phase = lambda time: np.interp(time, edges, np.arange(edges.size))
    counts = [phase(stop) - phase(start) for start, stop in windows]
    return float(10 * (counts[1] - counts[0]))


def interpolated(points, level):
    """Piecewise-linear value at level through (level, value) points, held flat beyond their ends."""
    points = sorted(points)
    if level <= points[0][0]:
        return points[0][1]
    for (low, low_value), (high, high_value) in zip(points, points[1:]):
        if level <= high:
            return low_value + (level - low) * (high_value - low_value) / (high - low)
    return points[-1][1]


def slots(levels, treset, rise, cycles, lower_bound):
    """Start of each slot and of its counting window, and the transient's end, in seconds."""
    starts, windows, previous, now = [], [], 0.0, treset
    for level in levels:
        settle = rise if level != previous else 0.0
        starts.append(now)
        windows.append(now + settle)
        now += settle + (cycles + EXTRA_PERIODS) / lower_bound(level)
        previous = level
    return starts, windows, now


class Session:
    """One ngspice process in pipe mode with the divider-and-VCO bench loaded."""

    def __init__(self, folder, name="divider_vco"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.treset, self.rise, self.cycles = timing()
        self.measured = None
        self.found = {}
        self.currents = {}
        deck = spicerun.deck("divider and VCO", [INCLUDE, ".option method=trap reltol=1e-3"], self.folder)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marks = 0
        self.transients = 0
        self.command([f"source {name}.sp", "save v(ring_clk) v(half) i(vvco)"])

    def command(self, lines):
        """Send lines and return what ngspice printed for them; an ngspice error fails."""
        self.marks += 1
        mark = f"@@done{self.marks}"
        self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        else:
            raise MeasurementError(f"ngspice stopped; see {self.log.name}")
        self.log.flush()
        text = "".join(output)
        if spicerun.ERROR.search(text):
            raise MeasurementError(f"ngspice failed; see {self.log.name}")
        return text

    def lower_bound(self, code):
        """A lower bound of the ring's frequency at a level, for a transient at this code."""
        if self.measured and self.measured[0] <= code:
            points = self.measured[1]
            return lambda level: MARGIN * interpolated(points, level)
        return lambda level: F_FLOOR + SLOPE_FLOOR * level

    def frequencies(self, code, levels):
        """Ring frequency at each column level above the reset level, in one transient at one trim code."""
        levels = list(levels)
        if not 0 < len(levels) <= SLOTS:
            raise MeasurementError(f"{len(levels)} levels do not fit the bench's {SLOTS} slots")
        if levels[0] < 0 or any(high < low for low, high in zip(levels, levels[1:])):
            raise MeasurementError(f"levels {levels} do not rise from the reset level")
        starts, windows, end = slots(levels, self.treset, self.rise, self.cycles, self.lower_bound(code))
        lines = [f"alterparam code = {code}"]
        lines += [f"alterparam lv{slot} = {level:.6g}" for slot, level in enumerate(levels)]
        lines += [f"alterparam s{slot} = {start:.6g}" for slot, start in enumerate(starts) if slot]
        lines += [f"alterparam s{slot} = {end + slot * 2e-9:.6g}" for slot in range(len(levels), SLOTS)]
        lines += ["reset", f"tran {STEP_LIMIT} {end:.6g} 0 {STEP_LIMIT}"]
        self.transients += 1
        names, supplies = [], []
        for slot, (start, close) in enumerate(zip(windows, starts[1:] + [end])):
            first, last = f"first{self.transients}_{slot}", f"last{self.transients}_{slot}"
            supply = f"supply{self.transients}_{slot}"
            lines += [f"meas tran {first} when v(ring_clk)=v(half) rise=2 td={start:.6g}",
                      f"meas tran {last} when v(ring_clk)=v(half) rise={self.cycles + 2} td={start:.6g} "
                      f"to={close:.6g}",
                      f"meas tran {supply} avg i(vvco) from={start:.6g} to={close:.6g}"]
            names.append((first, last))
            supplies.append(supply)
        lines.append("print " + " ".join(name for pair in names for name in pair))
        lines.append("print " + " ".join(supplies))
        values = spicerun.printed(self.command(lines))
        try:
            found = [self.cycles / (values[last] - values[first]) for first, last in names]
        except KeyError as missing:
            raise MeasurementError(f"no ring edges for {missing} at trim code {code}; see {self.log.name}") from None
        except ZeroDivisionError:
            raise MeasurementError(f"no ring cycles at trim code {code}") from None
        try:
            self.currents[code] = {round(level, 6): -values[name] for level, name in zip(levels, supplies)}
        except KeyError as missing:
            raise MeasurementError(f"no VCO supply current for {missing} at trim code {code}") from None
        if len(levels) > 1 and (self.measured is None or code <= self.measured[0]):
            self.measured = (code, list(zip(levels, found)))
        return found

    def pedestal_codes(self, code, windows=ROW_WINDOWS_S, enable_s=20e-9, release_s=280e-9):
        """Codes that the enable's kick on vbp adds to a dark row: the ring enabled from reset as a row enables
        it, the column at the reset level, and the ring's cycles counted in the two windows of a row."""
        treset = enable_s + release_s + 50e-9
        end = enable_s + max(stop for _, stop in windows) + 20e-9
        lines = [f"alterparam code = {code}", "alterparam kick = 1", f"alterparam enable_at = {enable_s:.6g}",
                 f"alterparam treset = {treset:.6g}", "alterparam lv0 = 0"]
        lines += [f"alterparam s{slot} = {end + slot * 2e-9:.6g}" for slot in range(1, SLOTS)]
        lines += ["reset", f"tran {STEP_LIMIT} {end:.6g} 0 {STEP_LIMIT}", "wrdata pedestal.txt v(ring_clk) v(half)",
                  "alterparam kick = 0", "alterparam enable_at = 3n", f"alterparam treset = {self.treset:.6g}"]
        self.transients += 1
        self.command(lines)
        try:
            table = np.loadtxt(self.folder / "pedestal.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasurementError(f"pedestal.txt: {error}") from None
        if table.shape[1] < 4:
            raise MeasurementError("pedestal.txt holds no ring clock")
        edges = measure.rising_edges(table[:, 0], table[:, 1], float(table[0, 3]))
        return window_codes(edges, [(enable_s + start, enable_s + stop) for start, stop in windows])

    def point(self, code, ends, extra=()):
        """Gain between 21% and 79% of the swing and, with ends, the span over the whole swing.

        Extra levels run in the same transient, and every level's frequency stays in found[code].
        """
        levels = sorted({round(level, 6) for level in (*(POINT_LEVELS_V if ends else GAIN_LEVELS_V), *extra)})
        found = dict(zip(levels, self.frequencies(code, levels)))
        self.found[code] = found
        low, high = GAIN_LEVELS_V
        gain = measure.gain_codes_per_mv(low, found[low], high, found[high])
        span = (found[0.5] - found[0.0]) / measure.lsb_hz() if ends else None
        return Point(code, gain, span)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *problem):
        if self.process.poll() is None and problem[0] is not None:
            self.process.kill()
        self.close()
