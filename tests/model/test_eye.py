"""Statistical eye"""

import itertools

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from eyemodel.eye import (add_tap, delta, error_rate, isi_distribution,
                          statistical_eye, crosstalk_distribution)
from eyemodel.sampling import peak_distortion_eye

Q_1E12 = 7.034


def test_one_tap_distribution_is_exact():
    # A 2 mV tap against a threshold at symbol 2.5 gives -5, -3, -1, +1 mV
    distribution = add_tap(delta(0.01), 2.0, 2.5)
    used = distribution.weight > 0
    assert np.allclose(distribution.values[used], [-5, -3, -1, 1])
    assert np.allclose(distribution.weight[used], 0.25)


def test_negative_tap_reverses_the_distribution():
    distribution = add_tap(delta(0.01), -2.0, 0.5)
    used = distribution.weight > 0
    assert np.allclose(distribution.values[used], [-5, -3, -1, 1])


@pytest.mark.parametrize("sigma", [0.3, 1.0, 2.5])
def test_gaussian_tail_at_1e12(sigma):
    eye = statistical_eye(40.0, delta(0.005), sigma)
    assert eye.upper == pytest.approx(20 - Q_1E12 * sigma, abs=0.01 * sigma)
    assert eye.lower == pytest.approx(-20 + Q_1E12 * sigma, abs=0.01 * sigma)


def test_gaussian_only_margin_is_half_eye_less_q_sigma():
    # A 15.7 mV inner eye with 0.86 mV rms leaves 1.8 mV
    eye = statistical_eye(15.7, delta(0.005), 0.86)
    assert eye.margin == pytest.approx(15.7 / 2 - Q_1E12 * 0.86, abs=0.01)
    assert eye.margin == pytest.approx(1.80, abs=0.02)


def test_gaussian_tail_at_other_rate():
    eye = statistical_eye(40.0, delta(0.005), 1.0, target=1e-6)
    assert eye.margin == pytest.approx(20 - 4.753, abs=0.01)


def test_peak_distortion_eye():
    taps = np.array([0.5, 10.0, 1.0, -0.5])
    assert peak_distortion_eye(taps, 1) == pytest.approx(10 - 3 * 2.0)
    eye = statistical_eye(10.0, isi_distribution(taps, 1, 2, 0.001), 0.0)
    assert eye.inner_eye == pytest.approx(4.0, abs=0.01)
    # Neighbours enter against symbol 2.5, so their mean is -(0.5 + 1.0 - 0.5)
    assert eye.centre == pytest.approx(-1.0, abs=0.01)


def test_noiseless_eye_follows_the_neighbours_mean():
    # Against threshold 2.5 the neighbours enter at a - 2.5, so a positive
    # post-cursor pulls the whole eye down by 1 mV for each 1 mV of tap
    taps = np.array([10.0, 1.0])
    top = statistical_eye(10.0, isi_distribution(taps, 0, 2, 0.001), 0.0)
    bottom = statistical_eye(10.0, isi_distribution(taps, 0, 0, 0.001), 0.0)
    assert top.centre == pytest.approx(-1.0, abs=0.01)
    assert bottom.centre == pytest.approx(1.0, abs=0.01)
    assert top.inner_eye == pytest.approx(bottom.inner_eye, abs=0.01)


def brute_force_contour(taps, cursor, level, sigma, target=1e-12):
    neighbours = np.delete(taps, cursor)
    sums = [sum(tap * (symbol - level - 0.5) for tap, symbol in zip(neighbours, symbols))
            for symbols in itertools.product(range(4), repeat=len(neighbours))]
    sums = np.array(sums)
    upper_mean = taps[cursor] / 2
    below = lambda threshold: np.mean(ndtr((threshold - upper_mean - sums) / sigma)) - target
    above = lambda threshold: np.mean(ndtr((-upper_mean + sums - threshold) / sigma)) - target
    span = 3 * np.sum(np.abs(neighbours)) + 20 * sigma + taps[cursor]
    return brentq(above, -span, span, xtol=1e-9), brentq(below, -span, span, xtol=1e-9)


@pytest.mark.parametrize("level", [0, 2])
def test_contour_matches_enumeration(level):
    taps = np.array([1.3, 20.0, 3.1, -2.2, 0.7])
    sigma = 1.1
    lower, upper = brute_force_contour(taps, 1, level, sigma, target=1e-6)
    eye = statistical_eye(20.0, isi_distribution(taps, 1, level, 0.002), sigma, target=1e-6)
    assert eye.upper == pytest.approx(upper, abs=0.01)
    assert eye.lower == pytest.approx(lower, abs=0.01)


def test_error_rate_at_the_contour_is_the_target():
    taps = np.array([0.3, 20.0, 1.1, -0.6])
    neighbours = isi_distribution(taps, 1, 1, 0.002)
    eye = statistical_eye(20.0, neighbours, 0.9)
    # At the upper contour the upper side alone carries 1e-12
    assert error_rate(eye, neighbours, eye.upper) == pytest.approx(0.5e-12, rel=0.05)


def test_dead_zone_narrows_each_side_by_its_width():
    # 0.3 mV of dead zone moves both contours 0.3 mV inward and leaves the centre
    eye = statistical_eye(40.0, delta(0.005), 1.0)
    dead = statistical_eye(40.0, delta(0.005), 1.0, dead_zone=0.3)
    assert dead.upper == pytest.approx(eye.upper - 0.3, abs=1e-9)
    assert dead.lower == pytest.approx(eye.lower + 0.3, abs=1e-9)
    assert dead.margin == pytest.approx(20 - Q_1E12 - 0.3, abs=0.01)
    assert dead.centre == pytest.approx(eye.centre, abs=1e-9)
    assert dead.inner_eye == pytest.approx(eye.inner_eye)


def test_dead_zone_counts_the_band_about_the_threshold_as_errors():
    # Symbols at +-5 mV, 1 mV rms, threshold at +1 mV and 0.5 mV of dead zone:
    # the upper side errs below 1.5 mV and the lower side above 0.5 mV
    neighbours = delta(0.005)
    eye = statistical_eye(10.0, neighbours, 1.0)
    dead = statistical_eye(10.0, neighbours, 1.0, dead_zone=0.5)
    assert error_rate(dead, neighbours, 1.0) == pytest.approx(0.5 * (ndtr(1.5 - 5.0) + ndtr(-0.5 - 5.0)), rel=1e-6)
    assert error_rate(eye, neighbours, 1.0) == pytest.approx(0.5 * (ndtr(1.0 - 5.0) + ndtr(-1.0 - 5.0)), rel=1e-6)
    # At an open eye's contour the upper side alone carries 1e-12, dead zone and all
    wide = statistical_eye(40.0, neighbours, 1.0, dead_zone=0.5)
    assert error_rate(wide, neighbours, wide.upper) == pytest.approx(0.5e-12, rel=0.05)


def test_negative_dead_zone_fails():
    with pytest.raises(ValueError, match="dead zone"):
        statistical_eye(10.0, delta(0.005), 1.0, dead_zone=-0.1)


def test_crosstalk_widens_both_sides():
    base = delta(0.001)
    with_crosstalk = crosstalk_distribution(base, np.array([0.4, -0.2]), aggressors=2)
    low, high = with_crosstalk.support()
    # Each aggressor reaches 1.5 symbol steps either way on every tap
    assert high == pytest.approx(2 * 1.5 * 0.6, abs=0.005)
    assert low == pytest.approx(-high, abs=0.005)
    assert np.sum(with_crosstalk.weight) == pytest.approx(1.0)


def test_closed_eye_gives_a_negative_margin():
    taps = np.array([2.0, 10.0, 3.0])
    eye = statistical_eye(10.0, isi_distribution(taps, 1, 2, 0.01), 1.0)
    assert eye.inner_eye == pytest.approx(10 - 15, abs=0.02)
    assert eye.margin < -5
    assert eye.upper < eye.lower
