"""Sampled front-end parameters"""

import math

import numpy as np
import pytest

from eyemodel.params import ParamsError, frontend_params, level_scale, read_params, write_params

import make_blocks

FORMAT = {"oma_ua": 1, "mean_decay": 1, "gain_ref": 1, "taps": 1, "aggressor_oma_ua": 1,
            "noise_mv": 6, "offset_mv": 3, "chain_sigma_mv": 3, "slicer_sigma_mv": 1,
            "coarse_lsb_mv": 3, "slicer_lsb_mv": 1, "slicer_offset_mv": 6}
TAPS = 6


@pytest.fixture(scope="module")
def params(synthetic_analysis):
    return frontend_params(synthetic_analysis)


def test_every_name_of_the_format(params):
    expected = dict(FORMAT)
    expected.update({f"pulse_{code}_{level}": TAPS for code in range(4) for level in range(3)})
    expected.update({f"aggressor_{level}": TAPS for level in range(3)})
    assert {name: len(values) for name, values in params.items()} == expected
    assert params["taps"] == [TAPS]


def test_round_trip(params, tmp_path):
    path = tmp_path / "frontend.params"
    write_params(path, params, comments=["test"])
    assert path.read_text().startswith("# test\n")
    back = read_params(path)
    assert back.keys() == params.keys()
    for name in params:
        assert np.allclose(back[name], params[name], rtol=1e-8, atol=0), name


def test_values_of_the_synthetic_front_end(params):
    assert params["oma_ua"] == [pytest.approx(100)]
    assert params["mean_decay"] == [pytest.approx(math.exp(-500e-12 / 400e-9))]
    # mV per uA: 1.4 kohm on the mean and the middle level, 1.0 kohm at the top
    assert params["gain_ref"][0] == pytest.approx(1.4, rel=0.02)
    assert params["pulse_1_2"][1] == pytest.approx(1.0, rel=0.03)
    assert params["pulse_1_0"][1] == pytest.approx(2.333, rel=0.03)
    assert abs(params["pulse_1_2"][0]) < 0.05
    assert params["aggressor_oma_ua"] == [pytest.approx(400)]
    assert params["chain_sigma_mv"] == [6.0, 4.0, 3.0]
    assert params["slicer_lsb_mv"] == [1.2]


def test_offsets_keep_their_sign(params):
    # The generator puts the thresholds 0.6, -0.4 and 1.1 mV off
    assert params["offset_mv"] == pytest.approx(list(make_blocks.SYSTEMATIC_OFFSET_MV), abs=0.05)


def test_thresholds_follow_the_mean(params, synthetic_analysis):
    # With every symbol at k times the mean, the sampled model must give the
    # decision-point input of the block results at any mean, dark included
    blocks = synthetic_analysis.blocks
    for code in range(4):
        for level, k in enumerate((0.6, 1.0, 1.4)):
            for mean in (0.0, 83.3, 333.3):
                v = sum(params[f"pulse_{code}_{level}"]) * k * mean - params["gain_ref"][0] * mean
                assert v - params["offset_mv"][level] == pytest.approx(
                    blocks[f"threshold_input_mv_{level}"], abs=1e-6)


def test_outer_levels_carry_their_own_slope(params, synthetic_analysis):
    # The synthetic tap gains fall as 1 / k, so each level's taps sum to its slope
    blocks = synthetic_analysis.blocks
    for level in range(3):
        assert sum(params[f"pulse_1_{level}"]) == pytest.approx(
            blocks[f"decision_gain_mv_per_ua_{level}"], rel=0.01)


def test_a_pulse_without_gain_fails():
    with pytest.raises(ParamsError, match="not a positive gain"):
        level_scale(np.array([0.1, -0.3, 0.1]), 1.4, 0.6)


def test_noise_holds_every_source(params, synthetic_analysis):
    chosen = synthetic_analysis.chosen
    for slicer in range(6):
        noise = chosen.noise[slicer % 3]
        expected = math.sqrt(noise.main ** 2 + noise.dummy ** 2 + noise.slicer ** 2 + noise.jitter ** 2)
        assert params["noise_mv"][slicer] == pytest.approx(expected)
        assert params["noise_mv"][slicer] > 0.45


@pytest.mark.parametrize("text,message", [("gain_ref\n", "no value"), ("gain_ref 1.4x\n", "not a number"),
                                          ("gain_ref nan\n", "not finite")])
def test_garbled_params_fail(tmp_path, text, message):
    path = tmp_path / "frontend.params"
    path.write_text("oma_ua 100\n" + text)
    with pytest.raises(ParamsError, match=message):
        read_params(path)


def test_missing_params_fail(tmp_path):
    with pytest.raises(ParamsError, match="missing"):
        read_params(tmp_path / "frontend.params")


def test_aggressor_taps_per_microampere(params, synthetic_analysis):
    # Taps times the 133 uA aggressor step must give the simulated crosstalk,
    # near its peak at the worst phase
    blocks = synthetic_analysis.blocks
    step_ua = 400 / 3
    for level in range(3):
        peak = np.max(np.abs(blocks.aggressor[level]))
        largest = np.max(np.abs(params[f"aggressor_{level}"])) * step_ua
        assert 0.7 * peak <= largest <= peak * 1.0001
