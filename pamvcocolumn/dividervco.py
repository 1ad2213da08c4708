"""The divider-and-VCO bench driven from Python, one ngspice session a run.

A mismatch sample keeps its draw across alterparam and reset inside one ngspice process, so every transient
of a trim search runs in the same session. The column node holds the reset level for treset and then steps
through slots of settle + dwell; a level's frequency is taken over `cycles` ring cycles from the second rising
edge of ring_clk after the slot's settle, because meas misplaces a crossing that lies within one time step of td.
"""

import re
import subprocess
from pathlib import Path

from . import measure, spicerun
from .measure import MeasurementError
from .trim import Point

INCLUDE = spicerun.ROOT / "benches" / "divider_vco.inc"
SLOTS = 11
STEP_LIMIT = "50p"
GAIN_LEVELS_V = (0.106, 0.394)
END_LEVELS_V = (0.0, 0.5)
STAIRCASE_V = tuple(index * 0.05 for index in range(SLOTS))
_SECONDS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def timing(text=None):
    """treset, settle, dwell in seconds and the cycle count, from the bench's .param line."""
    text = INCLUDE.read_text() if text is None else text
    line = re.search(r"^\.param\s+treset=.*$", text, re.M)
    if not line:
        raise MeasurementError(f"{INCLUDE.name} has no .param line with treset")
    values = dict(re.findall(r"(\w+)=(\S+)", line[0]))
    found = {}
    for name in ("treset", "settle", "dwell"):
        match = re.fullmatch(r"([0-9.]+)([munp]?)", values.get(name, ""))
        if not match:
            raise MeasurementError(f"{INCLUDE.name}: {name} is not a time in its .param line")
        found[name] = float(match[1]) * _SECONDS[match[2]]
    cycles = values.get("cycles", "10")
    if not cycles.isdigit() or int(cycles) < 2:
        raise MeasurementError(f"{INCLUDE.name}: cycles={cycles} is not a count")
    return found["treset"], found["settle"], found["dwell"], int(cycles)


class Session:
    """One ngspice process in pipe mode with the divider-and-VCO bench loaded."""

    def __init__(self, folder, name="divider_vco"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.treset, self.settle, self.dwell, self.cycles = timing()
        deck = spicerun.deck("divider and VCO", [INCLUDE, ".option method=trap reltol=1e-3"], self.folder)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marks = 0
        self.transients = 0
        self.command([f"source {name}.sp", "save v(ring_clk) v(half)"])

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

    def frequencies(self, code, levels):
        """Ring frequency at each column level above the reset level, in one transient at one trim code."""
        if not 0 < len(levels) <= SLOTS:
            raise MeasurementError(f"{len(levels)} levels do not fit the bench's {SLOTS} slots")
        step = self.settle + self.dwell
        lines = [f"alterparam code = {code}"]
        lines += [f"alterparam lv{slot} = {level:.6g}" for slot, level in enumerate(levels)]
        lines += ["reset", f"tran {STEP_LIMIT} {self.treset + len(levels) * step:.6g} 0 {STEP_LIMIT}"]
        self.transients += 1
        names = []
        for slot in range(len(levels)):
            start = self.treset + slot * step + self.settle
            end = self.treset + (slot + 1) * step
            first, last = f"first{self.transients}_{slot}", f"last{self.transients}_{slot}"
            lines += [f"meas tran {first} when v(ring_clk)=v(half) rise=2 td={start:.6g}",
                      f"meas tran {last} when v(ring_clk)=v(half) rise={self.cycles + 2} td={start:.6g} "
                      f"to={end:.6g}"]
            names.append((first, last))
        lines.append("print " + " ".join(name for pair in names for name in pair))
        values = spicerun.printed(self.command(lines))
        try:
            return [self.cycles / (values[last] - values[first]) for first, last in names]
        except KeyError as missing:
            raise MeasurementError(f"no ring edges for {missing} at trim code {code}; see {self.log.name}") from None
        except ZeroDivisionError:
            raise MeasurementError(f"no ring cycles at trim code {code}") from None

    def point(self, code, ends):
        """Gain between 21% and 79% of the swing and, with ends, the span over the whole swing."""
        levels = GAIN_LEVELS_V + (END_LEVELS_V if ends else ())
        found = self.frequencies(code, levels)
        gain = measure.gain_codes_per_mv(levels[0], found[0], levels[1], found[1])
        span = (found[3] - found[2]) / measure.lsb_hz() if ends else None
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
