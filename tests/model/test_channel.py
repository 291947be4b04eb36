"""Channel check against a single pole"""

import numpy as np
import pytest

from eyemodel.channel import ChannelError, check_channel, pulse_error_pct, pulse_from_s21
from eyemodel.blocks import read_blocks

import make_blocks

POLE = 680e6
TAU = 1 / (2 * np.pi * POLE)


def pole_s21(frequency, pole=POLE):
    return 1 / (1 + 1j * frequency / pole)


@pytest.fixture
def record():
    time = np.arange(0, 10e-9, 2e-12)
    frequency = np.logspace(6, 11, 101)
    pattern = make_blocks.symbol(time, make_blocks.LAUNCH, 1.0)
    return frequency, time, pattern


def test_pole_pulse_matches_its_analytic_answer(record):
    frequency, time, pattern = record
    predicted = pulse_from_s21(frequency, pole_s21(frequency), time, pattern)
    exact = make_blocks.rc_pulse(time, make_blocks.LAUNCH, 1.0)
    # The pulse's peak after one symbol is 1 - exp(-UI / tau) for sharp edges
    assert exact.max() == pytest.approx(1 - np.exp(-make_blocks.UI / TAU), rel=0.02)
    assert np.max(np.abs(predicted - exact)) < 0.003 * exact.max()


def test_pattern_resting_above_zero(record):
    frequency, time, pattern = record
    offset = 0.25
    predicted = pulse_from_s21(frequency, 0.5 * pole_s21(frequency), time, pattern + offset)
    exact = 0.5 * (make_blocks.rc_pulse(time, make_blocks.LAUNCH, 1.0) + offset)
    assert np.max(np.abs(predicted - exact)) < 0.003


def test_synthetic_channel_passes(synthetic_dir):
    assert check_channel(read_blocks(synthetic_dir)) < 0.3


@pytest.mark.parametrize("name,drive", [
    ("half the gain", lambda time: 0.5 * make_blocks.rc_pulse(time, make_blocks.LAUNCH, 1.0)),
    ("twice the gain", lambda time: 2 * make_blocks.rc_pulse(time, make_blocks.LAUNCH, 1.0)),
    ("inverted", lambda time: -make_blocks.rc_pulse(time, make_blocks.LAUNCH, 1.0)),
    ("one symbol late", lambda time: make_blocks.rc_pulse(time, make_blocks.LAUNCH + make_blocks.UI, 1.0)),
])
def test_wrong_pulse_fails(record, name, drive):
    frequency, time, pattern = record
    error = pulse_error_pct(frequency, pole_s21(frequency), time, pattern, drive(time))
    assert error > 40, name


def test_pole_at_half_frequency_fails(synthetic_dir):
    blocks = read_blocks(synthetic_dir)
    blocks.channel_s21 = pole_s21(blocks.channel_frequency, POLE / 2)
    with pytest.raises(ChannelError, match="differs"):
        check_channel(blocks)


def test_analysis_starting_too_high_fails(synthetic_dir):
    blocks = read_blocks(synthetic_dir)
    keep = blocks.channel_frequency > 1e9
    blocks.channel_frequency = blocks.channel_frequency[keep]
    blocks.channel_s21 = blocks.channel_s21[keep]
    with pytest.raises(ChannelError, match="starts at"):
        check_channel(blocks)


def test_analysis_stopping_too_low_fails(synthetic_dir):
    blocks = read_blocks(synthetic_dir)
    keep = blocks.channel_frequency < 20e9
    blocks.channel_frequency = blocks.channel_frequency[keep]
    blocks.channel_s21 = blocks.channel_s21[keep]
    with pytest.raises(ChannelError, match="stops at"):
        check_channel(blocks)
