import math

import numpy as np
import pytest

from pamvcocolumn import model
from pamvcocolumn.measure import MeasurementError, lsb_hz

LEVELS = np.linspace(0.0, 0.5, 11)
# 2.0 codes/mV above a reset-level ring of 85 MHz
SLOPE_HZ_PER_V = 2.0e3 * lsb_hz()


def straight(slope=SLOPE_HZ_PER_V):
    return model.TuningCurve.fit(LEVELS, 85e6 + slope * LEVELS)


def bowed(bow_hz):
    # a parabola of depth bow_hz at mid-scale against its chord
    return model.TuningCurve.fit(LEVELS, 85e6 + SLOPE_HZ_PER_V * LEVELS - bow_hz * (1 - (2 * LEVELS - 0.5) ** 2 / 0.25))


def test_a_straight_curve_gives_two_codes_a_millivolt_and_the_pedestal():
    column = model.Column(straight())
    assert column.mean_code(0.0) == pytest.approx(8.0)
    assert column.mean_code(0.25) == pytest.approx(508.0)
    assert column.gain_codes_per_mv() == pytest.approx(2.0)


def test_a_factor_of_two_in_gain_is_seen():
    assert model.Column(straight(2 * SLOPE_HZ_PER_V)).mean_code(0.25) == pytest.approx(1008.0)
    assert model.Column(straight(), scale=0.5).mean_code(0.25) == pytest.approx(258.0)


def test_a_brighter_pixel_reads_higher_and_saturates_at_full_scale():
    codes = model.Column(straight()).convert([0.0, 0.1, 0.4, 0.6], np.random.default_rng(1))
    assert codes[0] in (7, 8, 9)
    assert 205 <= codes[1] <= 211 and 805 <= codes[2] <= 811
    assert codes[3] == model.CODE_MAX


def test_a_straight_curve_gives_a_flat_histogram():
    hits = model.histogram(model.Column(straight()), np.random.default_rng(2), per_code=400)
    dnl, inl = model.linearity(hits)
    assert np.max(np.abs(dnl)) < 0.25
    assert np.max(np.abs(inl)) < 0.5


def test_a_known_bow_gives_its_inl():
    # a parabola's distance from its least-squares line is largest at the ends, 2/3 of its depth
    bow = 6 * lsb_hz()
    curve = bowed(bow)
    assert curve.inl_lsb() == pytest.approx(4.0, rel=0.02)
    hits = model.histogram(model.Column(curve), np.random.default_rng(3), per_code=200)
    assert np.max(np.abs(model.linearity(hits)[1])) == pytest.approx(4.0, abs=0.6)


def test_quantization_adds_both_windows():
    # a window's count is off by a Bernoulli of its fractional part x, variance x (1 - x): the signal window
    # holds 102.05 cycles (x = 0.5) and the reset window's part spreads evenly (1/6 on average)
    column = model.Column(model.TuningCurve.fit(LEVELS, 102.05 / 1.2e-6 + SLOPE_HZ_PER_V * LEVELS))
    assert model.quantization_lsb(column, np.random.default_rng(4), rows=20000) == pytest.approx(
        math.sqrt(0.25 + 1 / 6), rel=0.03)


def test_noise_record_matches_the_estimate():
    # a noise of two codes dithers the quantization fully, so the two add in power
    column = model.Column(straight(), kappa=model.kappa(30e-6, 1.2, 85.0), front_noise_v=1e-3)
    codes = model.noise_record(column, 0.25, 8000, np.random.default_rng(5))
    expected = math.hypot(column.read_noise_v() * 2.0e3, math.sqrt(1 / 3))
    assert np.std(codes) == pytest.approx(expected, rel=0.04)


def test_jitter_falls_with_the_ring_power_and_not_with_temperature():
    # with V_char at 4 kT/q the temperature cancels, as for shot noise
    assert model.kappa(40e-6, 1.2, 27.0) == pytest.approx(model.kappa(10e-6, 1.2, 27.0) / 2)
    assert model.kappa(10e-6, 1.2, 85.0) == pytest.approx(model.kappa(10e-6, 1.2, -20.0))
    assert model.kappa(10e-6, 1.2, 27.0) == pytest.approx(math.sqrt(8 / 2.25 * 1.2 / (4 * 10e-6 / 1.602176634e-19)))
    with pytest.raises(MeasurementError):
        model.kappa(0.0, 1.2, 27.0)


@pytest.mark.parametrize("levels, hertz", [
    (LEVELS[:4], 85e6 + SLOPE_HZ_PER_V * LEVELS[:4]),
    (LEVELS, 85e6 - SLOPE_HZ_PER_V * LEVELS),
    (LEVELS[::-1], 85e6 + SLOPE_HZ_PER_V * LEVELS[::-1]),
    (LEVELS, np.where(LEVELS == 0.25, np.nan, 85e6 + SLOPE_HZ_PER_V * LEVELS)),
])
def test_a_missing_or_garbled_staircase_fails(levels, hertz):
    with pytest.raises(MeasurementError):
        model.TuningCurve.fit(levels, hertz)


def test_a_flat_ramp_fails():
    with pytest.raises(MeasurementError):
        model.linearity(np.bincount([8, 8, 9], minlength=1024))


def write_log(folder, corner, figures):
    (folder / corner).mkdir(parents=True)
    (folder / corner / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_the_record_collects_every_corner_and_fails_on_a_missing_figure(tmp_path):
    figures = {name: 1.5 for name in model.RECORD_FIGURES}
    for corner in model.CORNERS:
        write_log(tmp_path / "runs", corner, figures)
    model.collect(tmp_path / "runs", tmp_path / "model.rst")
    text = (tmp_path / "model.rst").read_text()
    assert text.startswith("Model at the locked corners") and "ss_cold" in text and "make model" in text
    del figures["read_noise_uv"]
    write_log(tmp_path / "short", "tt", figures)
    with pytest.raises(MeasurementError):
        model.collect(tmp_path / "short", tmp_path / "short.rst")
