import numpy as np
import pytest

from pamvcocolumn import noise
from pamvcocolumn.measure import MeasurementError

GRID = np.concatenate([[0.0], np.logspace(0, 11, 40001)])


def test_white_noise_through_cds_is_the_variance_of_two_window_averages():
    # a one-sided density S0 averaged over T has variance S0 / 2T; the difference of two disjoint averages doubles it
    density = 100e-9
    rms = noise.cds_noise_rms(GRID, np.full(GRID.size, density))
    assert rms == pytest.approx(np.sqrt(density**2 / noise.WINDOW_S), rel=0.01)


def test_doubling_the_density_doubles_the_noise():
    once = noise.cds_noise_rms(GRID, np.full(GRID.size, 50e-9))
    twice = noise.cds_noise_rms(GRID, np.full(GRID.size, 100e-9))
    assert twice / once == pytest.approx(2.0, rel=1e-9)


def test_cds_rejects_slow_drift_and_passes_nothing_at_zero():
    response = noise.cds_response(np.array([0.0, 1e3, 1 / (2 * noise.WINDOW_DELAY_S)]))
    assert response[0] == 0.0
    assert response[1] < 0.01
    assert response[2] == pytest.approx(2.0 * np.sinc(noise.WINDOW_S / (2 * noise.WINDOW_DELAY_S)))


def test_a_low_frequency_tone_counts_less_than_a_mid_band_one():
    low = noise.cds_noise_rms([1e3, 2e3], [1e-6, 1e-6])
    mid = noise.cds_noise_rms([3e5, 3.01e5], [1e-6, 1e-6])
    assert low < mid


@pytest.mark.parametrize("frequencies, density", [
    ([1e3], [1e-9]),
    ([1e3, 1e4], [1e-9]),
    ([1e4, 1e3], [1e-9, 1e-9]),
    ([1e3, 1e4], [1e-9, -1e-9]),
    ([1e3, 1e4], [1e-9, float("nan")]),
])
def test_bad_spectra_fail(frequencies, density):
    with pytest.raises(MeasurementError):
        noise.cds_noise_rms(frequencies, density)


def test_read_spectrum_refuses_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1e3 1e-8\n1e4 2e-8\n")
    frequencies, density = noise.read_spectrum(good)
    assert list(frequencies) == [1e3, 1e4]
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 oops\n")
    with pytest.raises(MeasurementError):
        noise.read_spectrum(bad)
    with pytest.raises(MeasurementError):
        noise.read_spectrum(tmp_path / "missing.txt")
