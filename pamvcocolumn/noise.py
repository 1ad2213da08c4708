"""Read noise of the column from small-signal noise spectra, through the counting windows and digital CDS."""

import numpy as np

from .measure import MeasurementError, WINDOW_S, _finite

# the reset window starts 74 row-clock cycles after the signal window
WINDOW_DELAY_S = 74 * 20e-9


def cds_response(frequencies_hz, window_s=WINDOW_S, delay_s=WINDOW_DELAY_S):
    """Gain of the difference of two window averages, delay_s apart, for a tone at each frequency."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    average = np.sinc(frequencies * window_s)
    difference = 2.0 * np.abs(np.sin(np.pi * frequencies * delay_s))
    return average * difference


def cds_noise_rms(frequencies_hz, density_v_per_rthz, window_s=WINDOW_S, delay_s=WINDOW_DELAY_S):
    """Rms of the CDS difference for a one-sided noise density, by the trapezoid rule on the given grid."""
    frequencies = _finite(frequencies_hz, "frequencies", 2)
    density = _finite(density_v_per_rthz, "noise density", 2)
    if frequencies.size != density.size:
        raise MeasurementError("frequencies and noise density differ in length")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] < 0:
        raise MeasurementError("frequencies do not rise from zero or above")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    power = density**2 * cds_response(frequencies, window_s, delay_s) ** 2
    return float(np.sqrt(np.trapezoid(power, frequencies)))


def read_spectrum(path):
    """Two columns, frequency and noise density, as ngspice's wrdata writes them."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[1] < 2 or table.shape[0] < 2:
        raise MeasurementError(f"{path}: expected rows of frequency and density")
    return table[:, 0], table[:, 1]
