"""Margin after a step of received power"""

from types import SimpleNamespace

import numpy as np
import pytest

from eyemodel.eye import Eye
from eyemodel.powerstep import Mismatch, margin_after_power_step, thresholds, train


class Blocks(SimpleNamespace):
    def __getitem__(self, name):
        return self.values[name]


def make_blocks(baseline, gain=1.0, slicer_lsb=1.0):
    # The slicer input at each ideal threshold, from taps of 10 mV a step
    values = {"coarse_lsb_mv_0": 3.0, "coarse_lsb_mv_1": 3.0, "coarse_lsb_mv_2": 3.0,
              "slicer_lsb_mv": slicer_lsb}
    for level, value in enumerate(baseline):
        values[f"threshold_input_mv_{level}"] = value - 10.0 * (1 - level)
        values[f"decision_gain_mv_per_ua_{level}"] = gain
    return Blocks(baseline=np.array([baseline]), values=values)


def make_result(gain, centre=0.0):
    # Taps summing to 10 mV a step at every level, eye centred at centre
    eye = Eye(cursor=10, lower=centre - 3, upper=centre + 3, inner_lower=-4, inner_upper=4, sigma=0.5)
    return SimpleNamespace(code=0, taps=[np.array([10.0])] * 3, dc_gain=np.full(3, gain),
                           eye=lambda slicer: eye)


def test_chain_residual_scales_with_the_gain():
    # Ideal baseline: 10 mV above ref at level 0, on it at level 1, 10 mV below at level 2
    baseline = [10.0, 0.0, -10.0]
    trained_blocks, received_blocks = make_blocks(baseline), make_blocks(baseline, gain=2.0)
    trained, received = make_result(1.0), make_result(2.0)
    mismatch = Mismatch(chain=np.array([10.0, 0.0, 0.0]), slicer=np.zeros(6))
    training = train(trained_blocks, trained, mismatch)

    # The coarse DAC takes -9 mV, the slicer DAC the last 1 mV
    assert list(training.taps) == [-3, 0, 0]
    assert list(training.trims) == [-1, 0, 0, -1, 0, 0]

    # At twice the gain the 1 mV left ahead of stage 5 is 2 mV, trimmed by only 1
    values = thresholds(trained_blocks, trained, received_blocks, received, mismatch, training)
    assert values == pytest.approx([1.0, 0.0, 0.0, 1.0, 0.0, 0.0])


def test_large_chain_offset_is_not_clipped():
    # 150 mV needs coarse code -50, past the old six-bit end at -32
    baseline = [10.0, 0.0, -10.0]
    mismatch = Mismatch(chain=np.array([150.0, 0.0, -150.0]), slicer=np.zeros(6))
    training = train(make_blocks(baseline), make_result(1.0), mismatch)
    assert list(training.taps) == [-50, 0, 50]
    assert list(training.trims) == [0, 0, 0, 0, 0, 0]


def test_slicer_offset_does_not_scale():
    baseline = [10.0, 0.0, -10.0]
    mismatch = Mismatch(chain=np.zeros(3), slicer=np.array([0.0, 0.0, 0.0, 0.0, 0.0, 4.0]))
    trained_blocks = make_blocks(baseline)
    training = train(trained_blocks, make_result(1.0), mismatch)
    assert list(training.trims) == [0, 0, 0, 0, 0, -4]
    values = thresholds(trained_blocks, make_result(1.0), make_blocks(baseline, gain=2.0), make_result(2.0),
                        mismatch, training)
    assert values == pytest.approx(np.zeros(6))


def test_phase_zero_offset_goes_into_the_coarse_code():
    # The coarse search runs on the phase 0 slicer, so its 6 mV is cancelled
    # ahead of stage 5 and comes back, doubled and negative, at twice the gain
    baseline = [10.0, 0.0, -10.0]
    mismatch = Mismatch(chain=np.zeros(3), slicer=np.array([0.0, 0.0, 6.0, 0.0, 0.0, 0.0]))
    trained_blocks = make_blocks(baseline)
    training = train(trained_blocks, make_result(1.0), mismatch)
    assert list(training.taps) == [0, 0, -2]
    values = thresholds(trained_blocks, make_result(1.0), make_blocks(baseline, gain=2.0), make_result(2.0),
                        mismatch, training)
    assert values[2] == pytest.approx(-6.0)
    assert values[5] == pytest.approx(-6.0)


def test_systematic_offset_change_is_left():
    # Trained where level 2 sits 1 mV high, received where it sits 1 mV low
    mismatch = Mismatch(chain=np.zeros(3), slicer=np.zeros(6))
    trained_blocks = make_blocks([10.0, 0.0, -11.0])
    received_blocks = make_blocks([10.0, 0.0, -9.0])
    training = train(trained_blocks, make_result(1.0), mismatch)
    assert list(training.trims) == [0, 0, -1, 0, 0, -1]
    values = thresholds(trained_blocks, make_result(1.0), received_blocks, make_result(1.0),
                        mismatch, training)
    assert values == pytest.approx([0, 0, -2.0, 0, 0, -2.0])


def test_same_power_keeps_the_margin(synthetic_analysis):
    step = margin_after_power_step(synthetic_analysis, synthetic_analysis)
    lsb = synthetic_analysis.blocks["slicer_lsb_mv"]
    assert synthetic_analysis.chosen.margin - lsb / 2 - 1e-9 <= step.margin <= synthetic_analysis.chosen.margin
    assert np.all(np.abs(step.training.trims) < 64)


def test_step_from_400_to_100_ua(synthetic_400_analysis, synthetic_analysis):
    step = margin_after_power_step(synthetic_400_analysis, synthetic_analysis)
    print(f"synthetic margin after 400 to 100 uA: {step.margin:.2f} mV, "
          f"at 100 uA trained there {synthetic_analysis.chosen.margin:.2f} mV")
    assert step.margin < synthetic_analysis.chosen.margin
    assert len(step.margins) == 6


def test_step_across_corners_fails(synthetic_analysis):
    other = SimpleNamespace(blocks=SimpleNamespace(corner="ss"), codes=synthetic_analysis.codes)
    with pytest.raises(ValueError, match="corner"):
        margin_after_power_step(synthetic_analysis, other)
