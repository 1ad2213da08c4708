"""Behavioural model of the column, with its parameters from block runs at one corner.

A row resets vg at the pixel's signal level, counts the ring for one window, lets the pixel reset and counts
again, so with the tuning curve f(v) of the column's step v above the level where vg was reset

    N_window = floor(10 phi(t_stop)) - floor(10 phi(t_start))     phi in ring cycles, a strobe every window edge
    diff     = N_reset - N_signal,  about 10 T (f(v) - f(0))
    code     = min(max(diff + 8, 0), 1023)

plus the offset that the enable's kick on the loop bias adds to the first row after vco_en rises (back-to-back
rows hold vco_en high and lack it), counted on the divider-and-VCO bench with the ring enabled from reset as a row
enables it. f is a cubic fit to the divider-and-VCO staircase at the trimmed code, and a code k scales its part
above f(0) by g(k) / g(k_trim), with g linear in k between the measured gains. Each window adds the ring's
accumulated jitter, sigma_phi = f kappa sqrt(T) cycles, with kappa from the ring's power (thermal noise of a
single-ended ring, an estimate)

    kappa^2 = 8 / (3 eta) x k T / P x V_DD / V_char

with eta = 0.75 and V_char = 4 kT/q, the least that a device in weak inversion gives, and P the VCO cell's
supply power. The front end's noise is the CDS rms of its .noise spectrum referred to the column, added to v.
"""

import argparse
import json
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import dividervco, noise, spicerun, trim
from .measure import MeasurementError, SWING_V, TENTHS_PER_CYCLE, WINDOW_S, _finite, lsb_hz

PEDESTAL = 8
CODE_MAX = 1023
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ETA = 0.75
DEGREE = 3
SEED = 20261223
NOMINAL_CODE = trim.NOMINAL_CODE
# levels of the noise bench's transient: the reset level, the gain's two levels and mid-scale
NOISE_LEVELS_V = (0.0, 0.106, 0.25, 0.394)
MID_SCALE_V = 0.25


def kappa(power_w, vdd, temp_c):
    """Jitter accumulation constant of a ring in s^0.5 (Hajimiri's thermal estimate, worst-case V_char)."""
    power_w, vdd, temp_c = _finite([power_w, vdd, temp_c], "ring power, supply and temperature", 3)
    if power_w <= 0 or vdd <= 0:
        raise MeasurementError("the ring's power and supply must be positive")
    kelvin = temp_c + 273.15
    v_char = 4 * BOLTZMANN * kelvin / CHARGE
    return math.sqrt(8 / (3 * ETA) * BOLTZMANN * kelvin / power_w * vdd / v_char)


@dataclass(frozen=True)
class TuningCurve:
    """Ring frequency in Hz against the column's step in volts, a polynomial with the highest power first."""

    coefficients: tuple

    @classmethod
    def fit(cls, levels_v, frequencies_hz, degree=DEGREE):
        levels = _finite(levels_v, "staircase levels", degree + 2)
        frequencies = _finite(frequencies_hz, "staircase frequencies", degree + 2)
        if levels.size != frequencies.size:
            raise MeasurementError("staircase levels and frequencies differ in length")
        if np.any(np.diff(levels) <= 0):
            raise MeasurementError("staircase levels do not rise")
        if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
            raise MeasurementError("the ring's frequency does not rise with the level")
        return cls(tuple(np.polyfit(levels, frequencies, degree)))

    def __call__(self, volts):
        return np.polyval(self.coefficients, volts)

    def inl_lsb(self, swing_v=SWING_V, points=501):
        """Largest distance from the least-squares line over the swing, in codes."""
        volts = np.linspace(0.0, swing_v, points)
        hertz = self(volts)
        residue = hertz - np.polyval(np.polyfit(volts, hertz, 1), volts)
        return float(np.max(np.abs(residue)) / lsb_hz())


@dataclass
class Column:
    """The column at one corner and trim code."""

    curve: TuningCurve
    kappa: float = 0.0
    front_noise_v: float = 0.0
    scale: float = 1.0
    offset: float = 0.0
    window_s: float = WINDOW_S
    rows: int = field(default=0, init=False)

    def frequency(self, volts):
        rest = self.curve(0.0)
        return rest + self.scale * (self.curve(volts) - rest)

    def mean_code(self, swing_v):
        """Code with no noise, averaged over the ring's phase, before saturation."""
        hertz = self.frequency(np.asarray(swing_v, dtype=float)) - self.frequency(0.0)
        return PEDESTAL + self.offset + TENTHS_PER_CYCLE * self.window_s * hertz

    def gain_codes_per_mv(self, low_v=0.106, high_v=0.394):
        return float((self.mean_code(high_v) - self.mean_code(low_v)) / ((high_v - low_v) * 1e3))

    def _window(self, hertz, random):
        start = random.random(hertz.shape)
        cycles = hertz * self.window_s
        cycles = cycles + random.standard_normal(hertz.shape) * hertz * self.kappa * math.sqrt(self.window_s)
        tenths = TENTHS_PER_CYCLE
        return np.floor(tenths * (start + cycles)) - np.floor(tenths * start)

    def convert(self, swings_v, random):
        """One code a row, with the ring's phase at each window drawn afresh and the noise seeded."""
        swings = np.asarray(swings_v, dtype=float)
        swings = swings + random.standard_normal(swings.shape) * self.front_noise_v
        signal = self._window(np.full(swings.shape, self.frequency(0.0)), random)
        reset = self._window(self.frequency(swings), random)
        self.rows += swings.size
        return np.clip(reset - signal + PEDESTAL + np.round(self.offset), 0, CODE_MAX).astype(int)

    def read_noise_v(self, swing_v=MID_SCALE_V):
        """Input-referred rms of a row: front end and the jitter of both windows, without quantization."""
        jitter_codes = TENTHS_PER_CYCLE * self.kappa * math.sqrt(self.window_s) * math.hypot(
            self.frequency(0.0), self.frequency(swing_v))
        codes_per_v = self.gain_codes_per_mv() * 1e3
        return math.hypot(self.front_noise_v, jitter_codes / codes_per_v)


def histogram(column, random, per_code=64, swing_v=SWING_V):
    """Hits of every code over a slow ramp across the swing, per_code rows for each code that it spans."""
    span = column.mean_code(swing_v) - column.mean_code(0.0)
    rows = int(per_code * span)
    if rows < per_code:
        raise MeasurementError("the ramp spans less than one code")
    codes = column.convert(np.linspace(0.0, swing_v, rows), random)
    return np.bincount(codes, minlength=CODE_MAX + 1)


def linearity(hits, margin=5):
    """DNL and INL in codes from a ramp's histogram, leaving out the margin codes at each end, which the
    noise spreads beyond the ramp."""
    hits = np.asarray(hits, dtype=float)
    used = np.nonzero(hits)[0]
    if used.size < 2 * margin + 4:
        raise MeasurementError("the histogram holds too few codes")
    inner = hits[used[0] + margin:used[-1] - margin + 1]
    dnl = inner / inner.mean() - 1.0
    inl = np.cumsum(dnl)
    line = np.polyval(np.polyfit(np.arange(inl.size), inl, 1), np.arange(inl.size))
    return dnl, inl - line


def noise_record(column, swing_v, rows, random):
    """Codes of many rows at one fixed input."""
    return column.convert(np.full(rows, float(swing_v)), random)


def quantization_lsb(column, random, swing_v=MID_SCALE_V, rows=4000):
    """Rms of the code against its noiseless mean, over inputs spread across one code near swing_v."""
    quiet = Column(column.curve, scale=column.scale, window_s=column.window_s)
    swings = swing_v + (random.random(rows) - 0.5) / (column.gain_codes_per_mv() * 1e3)
    return float(np.sqrt(np.mean((quiet.convert(swings, random) - quiet.mean_code(swings)) ** 2)))


# block runs

def ring_power(session, code, levels):
    """Average supply power of the VCO cell at each level, from the session's last transient at that code."""
    currents = session.currents.get(code)
    if not currents:
        raise MeasurementError(f"no VCO supply current was measured at trim code {code}")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return {level: vdd * currents[round(level, 6)] for level in levels}


def front_end_noise(folder):
    """CDS rms at the column of the .noise run of pixel, sink, divider and V-to-I stage, in volts."""
    text = spicerun.deck("noise of the front end", [spicerun.ROOT / "benches" / "noise.sp"], folder)
    spicerun.run("noise", text, folder, ["noise_out_total_uv"])
    frequencies, density = noise.read_spectrum(Path(folder) / "noise_col.txt")
    return noise.cds_noise_rms(frequencies, density)


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"SIGNOFF_TEMP={value!r} is not a temperature") from None


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def noise_bench(folder):
    """Read noise at the nominal code: front end and ring jitter, and quantization apart."""
    front = front_end_noise(folder)
    with dividervco.Session(folder) as session:
        point = session.point(NOMINAL_CODE, False, NOISE_LEVELS_V)
        found = session.found[NOMINAL_CODE]
        power = ring_power(session, NOMINAL_CODE, [MID_SCALE_V])[MID_SCALE_V]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    curve = TuningCurve.fit(NOISE_LEVELS_V, [found[level] for level in NOISE_LEVELS_V], degree=2)
    column = Column(curve, kappa(power, vdd, temperature()), front)
    random = np.random.default_rng(SEED)
    say("front_end_uv", front * 1e6)
    say("ring_power_uw", power * 1e6)
    say("kappa", column.kappa)
    say("jitter_uv", math.sqrt(max(column.read_noise_v() ** 2 - front**2, 0.0)) * 1e6)
    say("gain_codes_per_mv", point.gain)
    say("quantization_lsb", quantization_lsb(column, random))
    say("read_noise_uv", column.read_noise_v() * 1e6)


def record_bench(folder, per_code, rows):
    """The model at the corner's own trim: linearity from a ramp's histogram and a long noise record."""
    front = front_end_noise(folder)
    with dividervco.Session(folder) as session:
        def checked(code, ends):
            return session.point(code, ends, dividervco.STAIRCASE_V if ends and session.transients else ())

        result = trim.search(checked)
        code = result.chosen.code
        found = session.found[code]
        power = ring_power(session, code, [MID_SCALE_V])[MID_SCALE_V]
    levels = dividervco.STAIRCASE_V
    curve = TuningCurve.fit(levels, [found[round(level, 6)] for level in levels])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    column = Column(curve, kappa(power, vdd, temperature()), front)
    random = np.random.default_rng(SEED)
    hits = histogram(column, random, per_code)
    dnl, inl = linearity(hits)
    codes = noise_record(column, MID_SCALE_V, rows, random)
    np.savetxt(Path(folder) / "histogram.txt", hits, fmt="%d")
    say("trim_code", code)
    say("gain_codes_per_mv", column.gain_codes_per_mv())
    say("curve_inl_lsb", curve.inl_lsb())
    say("histogram_dnl_lsb", float(np.max(np.abs(dnl))))
    say("histogram_inl_lsb", float(np.max(np.abs(inl))))
    say("ramp_rows", int(hits.sum()))
    say("noise_rows", rows)
    say("noise_record_lsb", float(np.std(codes)))
    say("quantization_lsb", quantization_lsb(column, random))
    say("read_noise_uv", column.read_noise_v() * 1e6)


RECORD_FIGURES = ("trim_code", "gain_codes_per_mv", "curve_inl_lsb", "histogram_dnl_lsb", "histogram_inl_lsb",
                  "ramp_rows", "noise_rows", "noise_record_lsb", "quantization_lsb", "read_noise_uv")
CORNERS = ("tt", "ss_cold", "ff_hot")


def collect(runs, record):
    """The record of make model, from each corner's command log; a corner without its figures fails."""
    rows = []
    for corner in CORNERS:
        log = Path(runs) / corner / "command.log"
        try:
            found = spicerun.printed(log.read_text())
        except OSError as error:
            raise MeasurementError(f"{log}: {error}") from None
        missing = [name for name in RECORD_FIGURES if name not in found]
        if missing:
            raise MeasurementError(f"{log} has no {', '.join(missing)}")
        rows.append((corner, found))
    header = ["Corner", "Trim code", "Gain (codes/mV)", "Curve INL (LSB)", "Histogram DNL (LSB)",
              "Histogram INL (LSB)", "Noise record (LSB rms)", "Quantization (LSB rms)", "Read noise (uV rms)"]
    lines = ["Model at the locked corners", "===========================", "",
             "Generated by ``make model`` (pamvcocolumn/model.py, benches/model.toml). "
             "Each corner fits the model to the divider-and-VCO staircase at the code that its own trim search "
             "leaves (divider, trim bank and VCO extracted), takes the front end's .noise at the corner's temperature "
             "and the VCO cell's supply power for the ring's jitter, then converts a slow ramp with "
             f"{int(rows[0][1]['ramp_rows'])} rows and {int(rows[0][1]['noise_rows'])} rows at mid-scale with seeded "
             "noise. Figures are from the model. The read noise is an estimate at the corner's temperature, "
             "and quantization is given apart.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    for corner, found in rows:
        cells = [corner, f"{found['trim_code']:.0f}", f"{found['gain_codes_per_mv']:.4f}",
                 f"{found['curve_inl_lsb']:.2f}", f"{found['histogram_dnl_lsb']:.2f}",
                 f"{found['histogram_inl_lsb']:.2f}", f"{found['noise_record_lsb']:.3f}",
                 f"{found['quantization_lsb']:.3f}", f"{found['read_noise_uv']:.1f}"]
        lines.append("   * - " + "\n     - ".join(cells))
    Path(record).write_text("\n".join(lines) + "\n")


def main(argv):
    if argv[:1] == ["--collect"]:
        if len(argv) != 3:
            raise MeasurementError("usage: --collect RUNS RECORD")
        collect(argv[1], argv[2])
        return
    parser = argparse.ArgumentParser(prog="python3 -m pamvcocolumn.model")
    parser.add_argument("bench", choices=("noise", "record"))
    parser.add_argument("--per-code", type=int, default=64)
    parser.add_argument("--rows", type=int, default=4000)
    options = parser.parse_args(argv)
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if options.bench == "noise":
        noise_bench(folder)
    else:
        record_bench(folder, options.per_code, options.rows)
    say("runtime_s", time.monotonic() - started)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as problem:
        print(f"error: {problem}", file=sys.stderr)
        sys.exit(1)
