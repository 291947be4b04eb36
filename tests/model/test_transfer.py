"""Decision-point correction of the pulses"""

import numpy as np
import pytest
from scipy import signal

from eyemodel.blocks import BlockError, read_blocks, read_transfer
from eyemodel.transfer import correct_pulse, first_post_cursor, transfer_ratio

import make_blocks
from test_blocks import replace_field, rewrite

UI = 500e-12
EDGE = 20e-12
FREQUENCY = np.logspace(7, 11, 161)


def pole_pulse(time, pole, height=10.0):
    """Exact response of one pole to a symbol with linear edges, launched at 0."""
    tau = 1 / (2 * np.pi * pole)

    def ramp(x):
        x = np.maximum(x, 0)
        return (x - tau * (1 - np.exp(-x / tau))) / EDGE

    return height * (ramp(time) - ramp(time - EDGE) - ramp(time - UI) + ramp(time - UI - EDGE))


def uneven_time():
    # Steps of 1 to 10 ps, as ngspice writes them
    steps = np.tile([1e-12, 3e-12, 10e-12, 6e-12], 400)
    return -1e-9 + np.concatenate(([0.0], np.cumsum(steps)))


def pole_ratio(at_mean, at_point, frequency=FREQUENCY):
    return (1 + 1j * frequency / at_mean) / (1 + 1j * frequency / at_point)


@pytest.mark.parametrize("at_mean,at_point", [(1.5e9, 1.0e9), (1.0e9, 1.5e9)])
def test_moved_pole_gives_its_own_pulse(at_mean, at_point):
    time = uneven_time()
    before = pole_pulse(time, at_mean)
    expected = pole_pulse(time, at_point)
    corrected = correct_pulse(time, before, FREQUENCY, pole_ratio(at_mean, at_point))
    # The pole moves the first post-cursor by far more than the correction misses it
    assert np.max(np.abs(before - expected)) > 0.5
    assert np.max(np.abs(corrected - expected)) < 0.02
    cursor = np.argmin(np.abs(time - 0.55e-9))
    post = np.argmin(np.abs(time - 1.05e-9))
    assert corrected[post] / corrected[cursor] == pytest.approx(expected[post] / expected[cursor], abs=0.002)


def test_ratio_of_one_leaves_the_pulse():
    time = uneven_time()
    pulse = pole_pulse(time, 1.2e9)
    corrected = correct_pulse(time, pulse, FREQUENCY, np.ones(len(FREQUENCY), dtype=complex))
    assert np.array_equal(corrected, pulse)


def test_ratio_is_one_at_dc_and_keeps_its_shape():
    at_mean = 2.0 * (1 + 1j * FREQUENCY / 1.0e9) ** -1
    at_point = 2.6 * (1 + 1j * FREQUENCY / 0.8e9) ** -1
    ratio = transfer_ratio(FREQUENCY, at_point, at_mean)
    assert abs(ratio[0]) == pytest.approx(1.0)
    assert ratio[-1] == pytest.approx(pole_ratio(1.0e9, 0.8e9)[-1] / abs(pole_ratio(1.0e9, 0.8e9)[0]), rel=1e-9)


def test_zero_transfer_at_the_mean_fails():
    with pytest.raises(ValueError, match="zero"):
        transfer_ratio(FREQUENCY, np.ones(len(FREQUENCY)), np.zeros(len(FREQUENCY)))


def test_first_post_cursor():
    assert first_post_cursor(np.array([0.5, 20.0, 3.0, 1.0]), 1) == pytest.approx(0.15)
    assert first_post_cursor(np.array([0.5, 20.0, -3.0, 1.0]), 1) == pytest.approx(-0.15)


def test_reads_the_transfer_tables(synthetic_dir):
    frequency, ratio = read_transfer(synthetic_dir)
    assert ratio.shape == (4, 3, len(make_blocks.TRANSFER_FREQUENCY))
    assert np.all(ratio[:, 1] == 1)
    for level, k in ((0, 0.6), (2, 1.4)):
        expected = make_blocks.decision_ratio(k, frequency)
        expected = expected / abs(expected[0])
        for code in range(4):
            assert np.allclose(ratio[code, level], expected, rtol=1e-6)


def test_synthetic_pulses_move_to_their_decision_points(synthetic_dir):
    blocks = read_blocks(synthetic_dir)
    assert np.array_equal(blocks.pulse[:, 1], blocks.pulse_at_mean[:, 1])

    # The bottom tap's extra pole at 2.0 GHz against 2.5 GHz at the mean, by lsim
    at_mean, at_point = make_blocks.DECISION_POLE[0.6]
    pair = signal.TransferFunction([1 / (2 * np.pi * at_mean), 1.0], [1 / (2 * np.pi * at_point), 1.0])
    code = 1
    time = blocks.pulse_time
    _, expected, _ = signal.lsim(pair, blocks.pulse_at_mean[code, 0], time - time[0])
    peak = np.max(blocks.pulse[code, 0])
    assert np.max(np.abs(blocks.pulse[code, 0] - expected)) < 0.01 * peak
    assert np.max(np.abs(blocks.pulse_at_mean[code, 0] - expected)) > 0.02 * peak

    # Slower at the bottom, faster at the top
    tail = (time > 0.9e-9) & (time < 1.4e-9)
    assert np.mean(blocks.pulse[code, 0][tail]) > np.mean(blocks.pulse_at_mean[code, 0][tail])
    assert np.mean(blocks.pulse[code, 2][tail]) < np.mean(blocks.pulse_at_mean[code, 2][tail])


@pytest.mark.parametrize("name", ["transfer_mean.txt", "transfer_point06.txt", "transfer_point14.txt"])
def test_missing_transfer_table_fails(blocks_copy, name):
    (blocks_copy / name).unlink()
    with pytest.raises(BlockError, match="missing"):
        read_blocks(blocks_copy)


@pytest.mark.parametrize("name,column", [("transfer_mean.txt", "im10_3"), ("transfer_point06.txt", "re06_2"),
                                         ("transfer_point14.txt", "im14_0")])
def test_missing_transfer_column_fails(blocks_copy, name, column):
    path = blocks_copy / name
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    rewrite(path, lambda lines: [" ".join(field for place, field in enumerate(line.split()) if place != index)
                                 for line in lines])
    with pytest.raises(BlockError, match=f"no column {column}"):
        read_blocks(blocks_copy)


@pytest.mark.parametrize("text,message", [("0.5x", "not a number"), ("nan", "not finite")])
def test_garbled_transfer_fails(blocks_copy, text, message):
    rewrite(blocks_copy / "transfer_point14.txt", lambda lines: replace_field(lines, 9, 3, text))
    with pytest.raises(BlockError, match=message):
        read_blocks(blocks_copy)


def test_transfer_frequencies_must_agree(blocks_copy):
    rewrite(blocks_copy / "transfer_point06.txt", lambda lines: replace_field(lines, 9, 0, "2.6e7"))
    with pytest.raises(BlockError, match="frequencies differ"):
        read_blocks(blocks_copy)


def test_zero_transfer_table_fails(blocks_copy):
    def zero(lines):
        names = lines[0].split()
        for row in range(1, len(lines)):
            fields = lines[row].split()
            fields[names.index("re06_1")] = "0"
            fields[names.index("im06_1")] = "0"
            lines[row] = " ".join(fields)
        return lines
    rewrite(blocks_copy / "transfer_mean.txt", zero)
    with pytest.raises(BlockError, match="code 1, out06"):
        read_blocks(blocks_copy)
