"""Figures taken from simulated waveforms and bench records."""

import math

import numpy as np

WINDOW_S = 1.2e-6
TENTHS_PER_CYCLE = 10
TARGET_CODES_PER_MV = 2.0
SWING_V = 0.5
LOW_FRACTION, HIGH_FRACTION = 0.21, 0.79


class MeasurementError(ValueError):
    """A record that can't give its figure."""


def _finite(values, what, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasurementError(f"{what}: need at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what}: holds a value that is not a number")
    return array


def lsb_hz():
    """Frequency change worth one code: a code is a tenth of a ring cycle in one window."""
    return 1.0 / (TENTHS_PER_CYCLE * WINDOW_S)


def rising_edges(times, volts, threshold):
    """Times at which a waveform rises through the threshold, by linear interpolation."""
    times = _finite(times, "edge times", 2)
    volts = _finite(volts, "edge volts", 2)
    if times.size != volts.size:
        raise MeasurementError("times and volts differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times do not increase")
    below = volts[:-1] < threshold
    above = volts[1:] >= threshold
    index = np.nonzero(below & above)[0]
    share = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return times[index] + share * (times[index + 1] - times[index])


def frequency(edges):
    """Mean frequency over whole periods between the first and the last edge."""
    edges = _finite(edges, "edges", 2)
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges do not increase")
    return (edges.size - 1) / (edges[-1] - edges[0])


def best_fit(inputs, outputs):
    """Slope and intercept of the least-squares line."""
    inputs = _finite(inputs, "inputs", 2)
    outputs = _finite(outputs, "outputs", 2)
    if inputs.size != outputs.size:
        raise MeasurementError("inputs and outputs differ in length")
    if np.ptp(inputs) == 0:
        raise MeasurementError("inputs span nothing")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return slope, intercept


def inl_lsb(levels_v, frequencies_hz):
    """Largest distance of the tuning curve from its least-squares line, in codes."""
    levels = _finite(levels_v, "levels", 3)
    frequencies = _finite(frequencies_hz, "frequencies", 3)
    slope, intercept = best_fit(levels, frequencies)
    residue = frequencies - (slope * levels + intercept)
    return float(np.max(np.abs(residue)) / lsb_hz())


def gain_codes_per_mv(low_v, low_hz, high_v, high_hz):
    """Conversion gain from two levels on the column, as the production trim takes it."""
    values = _finite([low_v, low_hz, high_v, high_hz], "gain points", 4)
    low_v, low_hz, high_v, high_hz = values
    if high_v == low_v:
        raise MeasurementError("the two levels are equal")
    return (high_hz - low_hz) / lsb_hz() / ((high_v - low_v) * 1e3)


def gain_error_pct(gain):
    return (gain / TARGET_CODES_PER_MV - 1.0) * 100.0


def trim_code(gain_low, gain_high, codes=63):
    """Lowest code whose gain is not below the target, assuming gain linear in the code."""
    gain_low, gain_high = _finite([gain_low, gain_high], "gains", 2)
    if gain_high <= gain_low:
        raise MeasurementError("the gain does not rise with the trim code")
    estimate = (TARGET_CODES_PER_MV - gain_low) / (gain_high - gain_low) * codes
    return int(min(max(math.ceil(estimate - 1e-9), 0), codes))


def coverage_pct(gain_low, gain_high):
    """How far the target lies inside the gains that the trim codes reach, as a share of the target."""
    gain_low, gain_high = _finite([gain_low, gain_high], "gains", 2)
    return min(TARGET_CODES_PER_MV - gain_low, gain_high - TARGET_CODES_PER_MV) / TARGET_CODES_PER_MV * 100.0


def largest_step_pct(gains):
    """Largest relative change between neighbouring gains."""
    gains = _finite(gains, "gains", 2)
    if np.any(gains <= 0):
        raise MeasurementError("a gain is not positive")
    return float(np.max(np.abs(np.diff(gains)) / gains[:-1]) * 100.0)
