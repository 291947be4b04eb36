"""Sampling phase, aggressor phase and noise"""

import numpy as np
import pytest

from eyemodel.analysis import Analysis, CodeResult, decision_scale, lane_aggressors, lane_crosstalk
from eyemodel.crosstalk import aggressor_taps, worst_phase
from eyemodel.eye import Eye
from eyemodel.noise import aperture_window, integrated_noise, jitter_noise
from eyemodel.sampling import pick_phase, sample_taps

UI = 500e-12
TIME = np.arange(-2e-9, 6e-9, 1e-12)


def triangle(peak_time, width, height=10.0):
    return height * np.clip(1 - np.abs(TIME - peak_time) / width, 0, None)


def test_taps_are_one_ui_apart():
    pulse = triangle(700e-12, 600e-12)
    taps, cursor = sample_taps(TIME, pulse, 700e-12, UI)
    assert taps[cursor] == pytest.approx(10.0)
    assert taps[cursor - 1] == pytest.approx(10 * (1 - 500 / 600), abs=1e-6)
    assert taps[cursor + 1] == pytest.approx(10 * (1 - 500 / 600), abs=1e-6)
    assert taps[cursor + 2] == pytest.approx(0.0)


def test_phase_of_a_symmetric_pulse_is_its_peak():
    assert pick_phase(TIME, triangle(700e-12, 600e-12)[None, :], UI)[0] == pytest.approx(700e-12)


def test_phase_avoids_a_tail():
    # A post-cursor bump one UI after the peak moves the best phase early
    pulse = triangle(700e-12, 400e-12) + triangle(1300e-12, 200e-12, 3.0)
    phase, eye = pick_phase(TIME, pulse[None, :], UI)
    assert phase < 700e-12
    assert eye > 10 - 3 * 3.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_phase_follows_the_worst_level(order):
    # The small level peaks late, the large one early
    pulses = [triangle(650e-12, 400e-12, 40.0), triangle(760e-12, 550e-12, 10.0)]
    pulses = np.array([pulses[index] for index in order])
    phase, _ = pick_phase(TIME, pulses, UI)
    assert phase == pytest.approx(760e-12, abs=20e-12)


def test_aggressor_taps_move_with_its_phase():
    response = triangle(300e-12, 100e-12)
    # Launched 200 ps after the victim, its peak is at 500 ps on the victim's time
    taps = aggressor_taps(TIME, response, 500e-12, 200e-12, UI)
    assert np.max(taps) == pytest.approx(10.0)
    taps = aggressor_taps(TIME, response, 500e-12, 100e-12, UI)
    assert np.max(taps) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("margins", [[3.0, 1.0, 2.0, 4.0], [4.0, 2.0, 1.0, 3.0]])
def test_worst_aggressor_phase(margins):
    candidates = np.array([0.0, 10e-12, 20e-12, 30e-12])
    table = dict(zip(candidates, margins))
    phase, margin = worst_phase(lambda phase: table[phase], candidates)
    assert margin == 1.0
    assert phase == candidates[margins.index(1.0)]


def eye_with_margin(margin):
    return Eye(cursor=20, lower=-margin, upper=margin, inner_lower=-1, inner_upper=1, sigma=0)


def code_result(code, margins):
    return CodeResult(code=code, cursor_time=0, pulse_eye=0, aggressor_phase=0, taps=[], cursor=0,
                      crosstalk=[], dc_gain=np.ones(3), decision_scale=[1.0] * 3, noise=[], isi=[],
                      eyes=[eye_with_margin(margin) for margin in margins])


@pytest.mark.parametrize("margins,worst", [([5.0, 3.0, 4.0], 1), ([3.0, 5.0, 4.0], 0), ([5.0, 4.0, 3.0], 2)])
def test_worst_slicer(margins, worst):
    result = code_result(0, margins)
    assert result.margin == pytest.approx(min(margins))
    assert result.worst_slicer == worst


@pytest.mark.parametrize("margins,chosen", [([1.0, 4.0, 2.0, 3.0], 1), ([3.0, 2.0, 4.0, 1.0], 2)])
def test_widest_code(margins, chosen):
    analysis = Analysis(blocks=None, channel_error_pct=0,
                        codes=[code_result(code, [margin] * 3) for code, margin in enumerate(margins)])
    assert analysis.chosen.code == chosen


def test_white_noise_through_the_aperture():
    # Averaging white noise over a window w gives a noise bandwidth of 1 / (2 w)
    frequency = np.linspace(0, 2e12, 400001)
    window = aperture_window(20e-12)
    assert window == pytest.approx(25e-12)
    sigma = integrated_noise(frequency, np.full_like(frequency, 10e-9), window)
    assert sigma == pytest.approx(1e3 * 10e-9 * np.sqrt(1 / (2 * window)), rel=0.01)


def test_pole_noise_with_a_short_aperture():
    frequency = np.logspace(5, 12, 2001)
    pole = 1e9
    density = 20e-9 / np.sqrt(1 + (frequency / pole) ** 2)
    sigma = integrated_noise(frequency, density, 1e-15)
    assert sigma == pytest.approx(1e3 * 20e-9 * np.sqrt(np.pi * pole / 2), rel=0.01)


def test_jitter_is_slope_times_time():
    # One tap with 0.1 mV/ps of slope and 3 ps rms, symbols spread sqrt(1.25) steps
    assert jitter_noise(np.array([0.0, 0.1e12, 0.0]), 3e-12) == pytest.approx(0.3 * np.sqrt(1.25))
    assert jitter_noise(np.array([0.1e12, -0.1e12]), 3e-12) == pytest.approx(0.3 * np.sqrt(2.5))


@pytest.mark.parametrize("slope,expected", [(2.8, 2.0), (0.7, 0.5)])
def test_decision_scale_brings_the_pulse_to_the_decision_slope(slope, expected):
    # Taps of 1.4 mV per uA over a 33.3 uA step, against the gain deck's slope
    blocks = {"decision_gain_mv_per_ua_0": slope}
    taps = np.array([0.0, 40.0, 6.67, 0.0])
    assert decision_scale(blocks, 0, taps, 100 / 3) == pytest.approx(expected, rel=1e-3)


def test_a_pulse_with_no_gain_has_no_decision_scale():
    with pytest.raises(ValueError, match="no positive DC gain"):
        decision_scale({"decision_gain_mv_per_ua_0": 1.4}, 0, np.array([1.0, -2.0]), 100 / 3)


def test_synthetic_levels_need_no_decision_scale(synthetic_analysis):
    # The synthetic front end is linear, so its pulses already carry the slopes
    for result in synthetic_analysis.codes:
        assert result.decision_scale == pytest.approx([1.0] * 3, abs=0.03)


class RampBlocks:
    """An aggressor response of 1 mV a ps after its launch, half a UI behind the victim."""
    aggressor_time = 1e-12 * np.arange(3001.0)
    aggressor = np.array([1e12 * aggressor_time] * 3)
    scalars = {"ui": 500e-12, "aggressor_delay_ui": 0.5, "aggressor_seed_0": 0x55, "aggressor_seed_1": 0x1C}

    def __getitem__(self, name):
        return self.scalars[name]


def test_lane_crosstalk_samples_the_aggressor_half_a_ui_late():
    # With the victim's cursor 700 ps after its launch the aggressor's is
    # 450 ps after its own, and the level's slope scale of 2 doubles it
    blocks = RampBlocks()
    symbols = lane_aggressors(blocks, 10, 20)
    crosstalk = lane_crosstalk(blocks, 1, 700e-12, 2.0, symbols)
    assert len(crosstalk) == 2
    for (taps, cursor, sequence), expected in zip(crosstalk, symbols):
        assert cursor == 0
        assert taps[:3] == pytest.approx([900.0, 1900.0, 2900.0], abs=1e-6)
        assert list(sequence) == list(expected)
    assert list(symbols[0][:10]) == [1.5] * 10
    assert list(symbols[0][10:]) != list(symbols[1][10:])
