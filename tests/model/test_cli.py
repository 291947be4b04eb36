"""Command line run on synthetic block results"""

import math
import subprocess
import sys

import pytest

from eyemodel.params import read_params

from conftest import ROOT, progress

REQUIRED = ["margin_mv", "model_inner_eye_mv", "ctle_code_model", "sample_phase_ps",
            "aggressor_phase_ps", "channel_pulse_error_pct", "jitter_rms_ps", "aperture_window_ps",
            "slicer_window_ps", "slicer_noise_mv", "slicer_noise_error_mv", "slicer_noise_decisions",
            "dead_zone_mv", "margin_after_power_step_mv"]
PER_SLICER = ["noise_main_mv", "noise_dummy_mv", "noise_slicer_mv", "noise_jitter_mv", "noise_mv",
              "margin_mv", "inner_eye_mv", "spacing_mv", "ber"]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "eyemodel", *map(str, arguments)],
                          cwd=ROOT / "model", capture_output=True, text=True)


@pytest.fixture(scope="module")
def figures(synthetic_dir, synthetic_400_dir):
    progress("running python -m eyemodel on the synthetic results, trained at 400 uA")
    completed = run(synthetic_dir, "--trained-at", synthetic_400_dir)
    assert completed.returncode == 0, completed.stderr
    assert "eyemodel: done" in completed.stderr
    values = {}
    for line in completed.stdout.splitlines():
        name, text = (part.strip() for part in line.split("="))
        values[name] = float(text)
    return values


def test_prints_every_figure(figures):
    names = REQUIRED + [f"{name}_slicer{slicer}" for name in PER_SLICER for slicer in range(6)]
    for name in names:
        assert name in figures, name
        assert math.isfinite(figures[name]), name


def test_figures_of_the_synthetic_front_end(figures):
    # The CTLE zero nearest the 680 MHz channel pole is code 1's 630 MHz
    assert figures["ctle_code_model"] == 1
    assert figures["channel_pulse_error_pct"] < 0.3
    # 33.3 uA steps through 1.0 kohm at the top slicer
    assert figures["spacing_mv_slicer2"] == pytest.approx(33.3, rel=0.05)
    assert figures["spacing_mv_slicer0"] == pytest.approx(77.8, rel=0.05)
    assert figures["jitter_rms_ps"] == pytest.approx(3)
    assert figures["slicer_window_ps"] == pytest.approx(20)
    assert figures["aperture_window_ps"] == pytest.approx(25)
    assert figures["slicer_noise_mv"] == pytest.approx(0.45)
    assert figures["dead_zone_mv"] == 0
    assert figures["noise_slicer_mv_slicer4"] == pytest.approx(0.45)
    assert 0 <= figures["sample_phase_ps"] < 1500
    assert 0 <= figures["aggressor_phase_ps"] < 500


def test_prints_each_level_about_its_decision_point(figures):
    # The synthetic bottom tap is slower at its decision point and the top tap faster
    for code in range(4):
        before = [figures[f"first_post_cursor_at_mean_code{code}_level{level}"] for level in range(3)]
        after = [figures[f"first_post_cursor_code{code}_level{level}"] for level in range(3)]
        assert after[0] > before[0] + 0.005
        assert after[1] == pytest.approx(before[1])
        assert after[2] < before[2] - 0.005
        for slicer in range(6):
            assert math.isfinite(figures[f"model_centre_mv_code{code}_slicer{slicer}"])


def test_margin_is_the_worst_slicer(figures):
    margins = [figures[f"margin_mv_slicer{slicer}"] for slicer in range(6)]
    eyes = [figures[f"inner_eye_mv_slicer{slicer}"] for slicer in range(6)]
    assert figures["margin_mv"] == pytest.approx(min(margins))
    assert figures["model_inner_eye_mv"] == pytest.approx(min(eyes))
    assert figures["margin_mv"] == pytest.approx(figures["margin_mv_slicer2"])
    steps = [figures[f"margin_after_power_step_mv_slicer{slicer}"] for slicer in range(6)]
    assert figures["margin_after_power_step_mv"] == pytest.approx(min(steps))


def test_margin_against_the_gaussian_estimate(figures):
    # The statistical margin lies between half the peak-distortion eye less
    # 7.03 sigma and half the spacing less 7.03 sigma
    for slicer in range(6):
        sigma = figures[f"noise_mv_slicer{slicer}"]
        low = figures[f"inner_eye_mv_slicer{slicer}"] / 2 - 7.034 * sigma
        high = figures[f"spacing_mv_slicer{slicer}"] / 2 - 7.034 * sigma
        assert low - 0.05 <= figures[f"margin_mv_slicer{slicer}"] <= high


def test_writes_the_params_file(figures, synthetic_dir):
    params = read_params(synthetic_dir / "frontend.params")
    assert params["noise_mv"][2] == pytest.approx(figures["noise_mv_slicer2"], rel=1e-4)


def test_names_the_run_of_the_slicer_figures(synthetic_dir):
    completed = run(synthetic_dir)
    assert completed.returncode == 0, completed.stderr
    assert "slicer figures from run folder synthetic slicer run" in completed.stderr


def test_dead_zone_lowers_the_margin_by_its_width(synthetic_dir, blocks_copy):
    # Every slicer's contours move inward by the dead zone, so the margin falls by it
    (blocks_copy / "blocks.txt").write_text(
        (synthetic_dir / "blocks.txt").read_text().replace("dead_zone_mv = 0.0", "dead_zone_mv = 1.25"))
    margins = []
    for directory in (synthetic_dir, blocks_copy):
        completed = run(directory)
        assert completed.returncode == 0, completed.stderr
        values = dict(line.split(" = ") for line in completed.stdout.splitlines())
        margins.append(float(values["margin_mv"]))
        assert float(values["dead_zone_mv"]) == (0 if directory == synthetic_dir else 1.25)
    assert margins[1] == pytest.approx(margins[0] - 1.25, abs=1e-6)


def test_garbled_results_exit_non_zero(blocks_copy):
    (blocks_copy / "aggressor.txt").write_text("time v(out06) v(out10) v(out14)\n")
    completed = run(blocks_copy)
    assert completed.returncode != 0
    assert "no column v(ref)" in completed.stderr
    assert completed.stdout == ""


def test_garbled_training_results_exit_non_zero(synthetic_dir, blocks_copy):
    (blocks_copy / "blocks.txt").write_text("corner = tt\n")
    completed = run(synthetic_dir, "--trained-at", blocks_copy)
    assert completed.returncode != 0
    assert "no oma" in completed.stderr
    assert completed.stdout == ""
