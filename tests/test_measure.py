import math

import numpy as np
import pytest

from pamvcocolumn import measure
from pamvcocolumn.measure import MeasurementError


def square_wave(frequency, start, stop, step=1e-12, low=0.0, high=1.2):
    times = np.arange(start, stop, step)
    phase = (times * frequency) % 1.0
    volts = np.where(phase < 0.5, high, low)
    return times, volts


def test_lsb_is_a_tenth_cycle_in_one_window():
    assert measure.lsb_hz() == pytest.approx(83333.33, rel=1e-6)


def test_rising_edges_interpolate_between_samples():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    edges = measure.rising_edges(times, volts, 0.6)
    assert edges == pytest.approx([0.6, 3.1])


def test_falling_edges_are_not_counted():
    times = np.array([0.0, 1.0, 2.0])
    volts = np.array([1.2, 0.0, 0.0])
    assert measure.rising_edges(times, volts, 0.6).size == 0


def test_frequency_of_a_known_square_wave():
    times, volts = square_wave(250e6, 0.0, 100e-9, step=2e-12)
    edges = measure.rising_edges(times, volts, 0.6)
    assert measure.frequency(edges) == pytest.approx(250e6, rel=1e-4)


@pytest.mark.parametrize("edges", [[1e-9], [2e-9, 1e-9, 3e-9], [1e-9, math.nan, 3e-9], []])
def test_frequency_refuses_bad_edges(edges):
    with pytest.raises(MeasurementError):
        measure.frequency(edges)


def test_rising_edges_refuse_garbled_records():
    with pytest.raises(MeasurementError):
        measure.rising_edges([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasurementError):
        measure.rising_edges([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)


def test_inl_of_a_parabolic_bow():
    levels = np.linspace(0.0, 0.5, 11)
    bow_hz = 4 * measure.lsb_hz()
    frequencies = 120e6 + 166.7e6 * levels + bow_hz * (levels / 0.5) * (1 - levels / 0.5) * 4
    # eleven samples of c x (1 - x) average 0.15 c, which is the fitted line and the residue at both ends
    assert measure.inl_lsb(levels, frequencies) == pytest.approx(0.15 * 16, rel=1e-6)


def test_inl_sees_a_single_bad_point_either_sign():
    levels = np.linspace(0.0, 0.5, 11)
    straight = 120e6 + 166.7e6 * levels
    for sign in (1, -1):
        bent = straight.copy()
        bent[3] += sign * 3 * measure.lsb_hz()
        # leverage of the fourth of eleven points is 1/11 + 4/110
        assert measure.inl_lsb(levels, bent) == pytest.approx(3 * (1 - 1 / 11 - 4 / 110), rel=1e-6)


def test_inl_refuses_short_or_broken_records():
    with pytest.raises(MeasurementError):
        measure.inl_lsb([0.0, 0.5], [1e8, 2e8])
    with pytest.raises(MeasurementError):
        measure.inl_lsb([0.0, 0.25, 0.5], [1e8, math.nan, 2e8])
    with pytest.raises(MeasurementError):
        measure.inl_lsb([0.1, 0.1, 0.1], [1e8, 1.5e8, 2e8])


def test_gain_from_two_levels_and_its_sign():
    lsb = measure.lsb_hz()
    low_hz, high_hz = 140e6, 140e6 + 576 * lsb
    assert measure.gain_codes_per_mv(0.106, low_hz, 0.394, high_hz) == pytest.approx(2.0)
    assert measure.gain_codes_per_mv(0.394, high_hz, 0.106, low_hz) == pytest.approx(2.0)
    assert measure.gain_codes_per_mv(0.106, high_hz, 0.394, low_hz) == pytest.approx(-2.0)
    with pytest.raises(MeasurementError):
        measure.gain_codes_per_mv(0.2, low_hz, 0.2, high_hz)


def test_trim_code_is_the_lowest_code_not_below_target():
    # gain linear in code from 1.6 at code 0 to 2.6 at code 63
    gain = lambda code: 1.6 + code / 63
    code = measure.trim_code(gain(0), gain(63))
    assert gain(code) >= 2.0
    assert gain(code - 1) < 2.0
    assert code == 26


def test_trim_code_clamps_and_refuses_a_falling_gain():
    assert measure.trim_code(2.1, 2.9) == 0
    assert measure.trim_code(1.0, 1.5) == 63
    with pytest.raises(MeasurementError):
        measure.trim_code(2.5, 1.5)


def test_coverage_takes_the_nearer_end_in_either_order():
    assert measure.coverage_pct(1.6, 2.2) == pytest.approx(10.0)
    assert measure.coverage_pct(1.8, 2.6) == pytest.approx(10.0)
    assert measure.coverage_pct(2.1, 2.6) == pytest.approx(-5.0)


def test_largest_step_in_either_order():
    assert measure.largest_step_pct([1.0, 1.005, 1.015]) == pytest.approx(0.995, rel=1e-3)
    assert measure.largest_step_pct([1.0, 1.01, 1.015]) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.largest_step_pct([1.0, 0.0])
