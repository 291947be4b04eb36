"""Margin and scan map at trained codes"""

import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from eyemodel.eye import delta, statistical_eye
from eyemodel.params import read_params, write_params
from eyemodel.trained import (Scan, Training, TrainingError, code_errors, front_end, pattern_offset, read_training,
                              scan_difference, scan_map, scan_ratio, scan_reading, side_rate, thresholds,
                              trained_margins, worst_difference)

from conftest import ROOT, progress

CODES = {"ctle": 1, "tap0": -3, "tap1": 0, "tap2": 5, "trim0": 4, "trim1": -2, "trim2": 0,
         "trim3": 63, "trim4": -64, "trim5": 1, "failed": 0,
         "chain_mv_0": 10.0, "chain_mv_1": -2.5, "chain_mv_2": 0.0,
         "slicer_mv_0": 1.0, "slicer_mv_1": 0.0, "slicer_mv_2": -3.0,
         "slicer_mv_3": 0.5, "slicer_mv_4": 2.0, "slicer_mv_5": 0.0}


def scan_fields(window=16, below=(10, 11, 12, 13, 14, 15), above=(20, 21, 22, 23, 24, 25), end=None):
    fields = {"scan_window_words": window}
    for slicer in range(6):
        fields[f"margin_below_{slicer}"] = below[slicer]
        fields[f"margin_end_below_{slicer}"] = 0
        fields[f"margin_above_{slicer}"] = above[slicer]
        fields[f"margin_end_above_{slicer}"] = int(end == slicer)
    return fields


def write_training(path, values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


PARAMS = {"offset_mv": [1.5, -1.0, 2.0], "coarse_lsb_mv": [4.0, 3.0, 2.0], "slicer_lsb_mv": [0.5],
          "slicer_offset_mv": [0.0, 0.0, 0.0, -1.0, 0.25, 0.0], "oma_ua": [100.0], "gain_ref": [1.5]}


def test_reads_codes_offsets_and_scan(tmp_path):
    training = read_training(write_training(tmp_path / "codes.txt", {**CODES, **scan_fields(end=3)}))
    assert training.ctle == 1
    assert list(training.taps) == [-3, 0, 5]
    assert list(training.trims) == [4, -2, 0, 63, -64, 1]
    assert training.chain[0] == 10.0 and training.slicer[2] == -3.0
    assert training.scan.window == 16
    assert list(training.scan.below) == [10, 11, 12, 13, 14, 15]
    assert list(training.scan.end_above) == [False, False, False, True, False, False]


def test_reads_codes_without_a_scan(tmp_path):
    assert read_training(write_training(tmp_path / "codes.txt", CODES)).scan is None


def test_reads_coarse_codes_at_both_range_ends(tmp_path):
    training = read_training(write_training(tmp_path / "codes.txt", {**CODES, "tap0": -64, "tap2": 63}))
    assert list(training.taps) == [-64, 0, 63]


@pytest.mark.parametrize("change, message", [
    ({"trim0": "x"}, "not a number"),
    ({"tap2": 64}, "not a whole number from -64 to 63"),
    ({"trim1": 2.5}, "not a whole number"),
    ({"failed": 2}, "failed"),
])
def test_garbled_codes_fail(tmp_path, change, message):
    with pytest.raises(TrainingError, match=message):
        read_training(write_training(tmp_path / "codes.txt", {**CODES, **change}))


def test_missing_code_fails(tmp_path):
    values = dict(CODES)
    del values["slicer_mv_4"]
    with pytest.raises(TrainingError, match="no slicer_mv_4"):
        read_training(write_training(tmp_path / "codes.txt", values))


def test_partial_scan_fails(tmp_path):
    values = {**CODES, **scan_fields()}
    del values["margin_above_5"]
    with pytest.raises(TrainingError, match="margin_above_5"):
        read_training(write_training(tmp_path / "codes.txt", values))


def test_missing_file_fails(tmp_path):
    with pytest.raises(TrainingError, match="missing"):
        read_training(tmp_path / "none.txt")


def test_repeated_name_fails(tmp_path):
    path = write_training(tmp_path / "codes.txt", CODES)
    path.write_text(path.read_text() + "ctle = 2\n")
    with pytest.raises(TrainingError, match="twice"):
        read_training(path)


def training_of(**changes):
    values = {**CODES, **changes}
    return Training(ctle=values["ctle"], taps=np.array([values[f"tap{level}"] for level in range(3)]),
                    trims=np.array([values[f"trim{slicer}"] for slicer in range(6)]),
                    chain=np.array([values[f"chain_mv_{level}"] for level in range(3)]),
                    slicer=np.array([values[f"slicer_mv_{slicer}"] for slicer in range(6)]),
                    failed=False)


def test_thresholds_add_offsets_and_codes():
    values = thresholds(PARAMS, training_of())
    # Slicer 0: 1.5 + 10 + 1 + 0 - 3 x 4 + 4 x 0.5
    assert values[0] == pytest.approx(2.5)
    # Slicer 3: 1.5 + 10 + 0.5 - 1 - 12 + 63 x 0.5
    assert values[3] == pytest.approx(30.5)
    # Slicer 4: -1 - 2.5 + 2 + 0.25 + 0 - 64 x 0.5
    assert values[4] == pytest.approx(-33.25)
    # Slicer 2: 2 + 0 - 3 + 0 + 5 x 2 + 0
    assert values[2] == pytest.approx(9.0)


def test_scan_ratio_and_side_rate():
    # 16 words hold 512 bits; a slicer's wrong decisions over its 128 symbols
    # give one error in 512 bits where the mean of its side rates is 1/64
    assert scan_ratio(16) == pytest.approx(1 / 512)
    assert side_rate(scan_ratio(16)) == pytest.approx(1 / 64)
    assert side_rate(scan_ratio(128)) == pytest.approx(1 / 512)


def test_code_errors():
    # One error is expected where the side rate is the scan's, and 1/64 at 128 words gives 8
    assert code_errors(side_rate(scan_ratio(16)), 16) == pytest.approx(1.0)
    assert code_errors(1 / 64, 128) == pytest.approx(8.0)
    assert code_errors(1 / 64, 16) == pytest.approx(1.0)


def test_pattern_offset():
    # PRBS7 holds 31 symbols of level 0 and 32 of the others, a mean 1.5 / 127 of a
    # step above 1.5, so gain_ref 1.5 mV/uA at 100 uA lowers the inputs by 100 / 254 x 1.5 mV
    assert pattern_offset(PARAMS) == pytest.approx(-1.5 * 100 / 254)
    assert pattern_offset({**PARAMS, "gain_ref": [3.0]}) == pytest.approx(-3.0 * 100 / 254)
    assert pattern_offset({**PARAMS, "oma_ua": [400.0]}) == pytest.approx(-1.5 * 400 / 254)


def test_front_end_without_the_mean_gain_fails(tmp_path):
    params = {name: values for name, values in PARAMS.items() if name != "gain_ref"}
    write_params(tmp_path / "frontend.params", params)
    with pytest.raises(TrainingError, match="no gain_ref"):
        front_end(tmp_path / "frontend.params")


def gaussian_result(cursor, sigma, centre_shift=0.0):
    """Six slicers with a noise-only eye; a neighbour offset moves its centre."""
    eye = statistical_eye(cursor, shifted(centre_shift), sigma)
    return SimpleNamespace(eye=lambda slicer: eye, isi=[shifted(centre_shift)] * 3)


def shifted(value):
    distribution = delta(0.001)
    distribution.start = value
    return distribution


ZERO_TRIMS = np.zeros(6, dtype=int)


def test_scan_reading_of_a_sharp_eye():
    # With almost no noise the rate is 1/4 from the cloud's edge at 20 mV, 16 errors
    # in 16 words, so a walk in 0.5 mV steps passes 39 codes
    eye = statistical_eye(40.0, shifted(0.0), 0.01)
    assert scan_reading(eye, shifted(0.0), 0.0, +1, 0.5, 63, 16) == 39
    assert scan_reading(eye, shifted(0.0), 0.0, -1, 0.5, 64, 16) == 39
    assert scan_reading(eye, shifted(0.0), 0.0, +1, 1.0, 63, 16) == 19


def test_scan_reading_with_the_pattern_offset():
    # Inputs 1 mV low meet the upper edge 2 codes early and the lower one 2 codes late
    eye = statistical_eye(40.0, shifted(0.0), 0.01)
    assert scan_reading(eye, shifted(0.0), 0.0, +1, 0.5, 63, 16, offset=-1.0) == 37
    assert scan_reading(eye, shifted(0.0), 0.0, -1, 0.5, 64, 16, offset=-1.0) == 41


def test_scan_reading_at_the_walk_median():
    # Each code k is passed with probability exp(-E_k), so the median walk stops
    # at the first code where the sum of E_k reaches ln 2
    cursor, sigma, window, lsb = 40.0, 2.0, 16, 0.5
    eye = statistical_eye(cursor, shifted(0.0), sigma)
    steps = lsb * np.arange(1, 64)
    counts = 4 * window * 0.5 * (ndtr((steps - cursor / 2) / sigma) + ndtr((-steps - cursor / 2) / sigma))
    median = int(np.argmax(np.cumsum(counts) >= np.log(2)))
    assert scan_reading(eye, shifted(0.0), 0.0, +1, lsb, 63, window) == median

    # The median falls short of the code where one error is expected
    edge = cursor / 2 + sigma * ndtri(2 * side_rate(scan_ratio(window)))
    assert 0 < edge - lsb * median < 3 * lsb


def test_scan_reading_stops_at_the_range_end():
    eye = statistical_eye(40.0, shifted(0.0), 2.0)
    assert scan_reading(eye, shifted(0.0), 0.0, +1, 0.5, 5, 16) == 5
    assert scan_reading(eye, shifted(0.0), 0.0, -1, 0.5, 0, 16) == 0


def test_scan_map_follows_the_threshold():
    # A threshold 3 mV above the centre has 6 codes more below and 6 fewer above
    result = gaussian_result(40.0, 2.0)
    centred_below, centred_above = scan_map(result, np.zeros(6), ZERO_TRIMS, 16, 0.5)
    below, above = scan_map(result, np.full(6, 3.0), ZERO_TRIMS, 16, 0.5)
    assert below[1] - centred_below[1] == pytest.approx(3.0)
    assert centred_above[1] - above[1] == pytest.approx(3.0)


def test_scan_map_follows_the_eye_centre():
    # Neighbours that lift the upper and lower clouds by 2 mV lift both readings alike
    below, above = scan_map(gaussian_result(40.0, 2.0, centre_shift=2.0), np.zeros(6), ZERO_TRIMS, 16, 0.5)
    assert above[2] - below[2] == pytest.approx(4.0)


def test_scan_map_stops_at_the_trim_range():
    # Trim 60 leaves 3 codes above and trim -62 two below
    trims = np.array([60, 0, 0, -62, 0, 0])
    below, above = scan_map(gaussian_result(40.0, 2.0), np.zeros(6), trims, 16, 0.5)
    assert above[0] == pytest.approx(1.5)
    assert below[3] == pytest.approx(1.0)
    assert above[1] > 10.0


def test_closed_eye_reads_no_code():
    # Noise of half the cursor closes the eye at 1/64, so the first code already errs
    below, above = scan_map(gaussian_result(4.0, 2.0), np.full(6, 1.0), ZERO_TRIMS, 16, 0.5)
    assert above[0] == 0.0
    assert below[0] == 0.0


def test_difference_of_a_full_scan_direction():
    assert scan_difference(10.0, 12.5, False) == pytest.approx(2.5)
    assert scan_difference(12.5, 10.0, False) == pytest.approx(2.5)


def test_difference_of_a_scan_cut_by_the_range_end():
    # A lower bound differs only where the model's margin is smaller still
    assert scan_difference(10.0, 12.5, True) == 0.0
    assert scan_difference(12.5, 10.0, True) == pytest.approx(2.5)


def test_worst_difference_in_both_orders():
    assert worst_difference(np.array([0.5, 2.75, 1.0])) == (2.75, 1)
    assert worst_difference(np.array([2.75, 0.5, 1.0])) == (2.75, 0)


def test_trained_margins_with_scan():
    result = gaussian_result(40.0, 2.0)
    analysis = SimpleNamespace(codes=[None, result])
    training = training_of()
    training.scan = Scan(window=16, below=np.full(6, 10), above=np.full(6, 60),
                         end_below=np.zeros(6, dtype=bool), end_above=np.array([0, 0, 0, 1, 0, 0], dtype=bool))
    trained = trained_margins(analysis, PARAMS, training)
    values = thresholds(PARAMS, training)
    eye = result.eye(0)
    assert trained.residuals[0] == pytest.approx(values[0] - eye.centre)
    assert trained.margins[0] == pytest.approx(eye.upper - values[0])
    assert trained.margin == pytest.approx(min(trained.margins))
    assert trained.scan_below[0] == pytest.approx(5.0)
    # Slicer 3 sits at trim 63 with no code above, so the model reads 0 there and
    # the scan's range end gives a 30 mV lower bound above it
    assert trained.model_above[3] == 0.0
    assert trained.differences[3, 1] == pytest.approx(30.0)

    # The pattern's mean lowers every input, which the walk down meets later
    below, _ = scan_map(result, values, training.trims, 16, 0.5)
    assert trained.model_below[0] > below[0]
    assert trained.scan_error == pytest.approx(np.max(trained.differences))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "eyemodel", *map(str, arguments)],
                          cwd=ROOT / "model", capture_output=True, text=True)


@pytest.fixture
def trained_dir(blocks_copy):
    progress("writing the sampled model's parameters for a run at trained codes")
    completed = run(blocks_copy)
    assert completed.returncode == 0, completed.stderr
    return blocks_copy


def test_command_prints_the_trained_figures(trained_dir):
    codes = write_training(trained_dir / "trained.txt", {**CODES, "trim3": 0, "trim4": 0, **scan_fields()})
    before = (trained_dir / "frontend.params").read_text()
    completed = run(trained_dir, "--trained", codes)
    assert completed.returncode == 0, completed.stderr
    figures = dict((name.strip(), float(value)) for name, value in
                   (line.split("=") for line in completed.stdout.splitlines()))
    assert figures["trained_ctle_code"] == 1
    margins = [figures[f"margin_trained_mv_slicer{slicer}"] for slicer in range(6)]
    assert figures["margin_trained_mv"] == pytest.approx(min(margins))
    assert figures["scan_error_ratio"] == pytest.approx(1 / 512, rel=1e-5)
    params = read_params(trained_dir / "frontend.params")
    assert figures["scan_below_mv_slicer2"] == pytest.approx(12 * params["slicer_lsb_mv"][0], rel=1e-5)
    differences = [abs(figures[f"scan_{side}_mv_slicer{slicer}"] - figures[f"model_{side}_mv_slicer{slicer}"])
                   for slicer in range(6) for side in ("below", "above")]
    assert figures["scan_error_mv"] == pytest.approx(max(differences), rel=1e-5)
    # The parameters stay as the logic trained against them
    assert (trained_dir / "frontend.params").read_text() == before


def test_command_refuses_garbled_codes(trained_dir):
    codes = write_training(trained_dir / "trained.txt", {**CODES, "tap1": "nan"})
    completed = run(trained_dir, "--trained", codes)
    assert completed.returncode != 0
    assert "tap1" in completed.stderr
    assert completed.stdout == ""


def test_command_refuses_a_params_file_without_offsets(trained_dir):
    params = read_params(trained_dir / "frontend.params")
    del params["slicer_offset_mv"]
    write_params(trained_dir / "frontend.params", params)
    completed = run(trained_dir, "--trained", write_training(trained_dir / "trained.txt", CODES))
    assert completed.returncode != 0
    assert "no slicer_offset_mv" in completed.stderr
