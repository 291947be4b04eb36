"""Victim pattern and its eye centre"""

import shutil
import subprocess

import numpy as np
import pytest

from eyemodel.pattern import compared_symbols, lane_symbols, pam4_levels, pattern_eye_edges, prbs7

from conftest import ROOT, progress

SEED = 0x7F
LEAD_IN = 10
COMPARED = 127


def test_prbs7_first_bits():
    # Worked from a(n) = a(n-7) xor a(n-6), as in the lane's measurement tests
    assert prbs7(0x7F, 14) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert prbs7(1, 14) == [0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]


def test_prbs7_against_the_lane_bench():
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is needed to compare with the lane bench's generator"
    progress("asking the lane bench's measure package for 300 bits of PRBS7")
    script = (f"lappend auto_path {ROOT / 'benches' / 'lib'}\npackage require measure\n"
              f"set bits [measure::prbs7 {SEED} 300]\nputs $bits\nputs [measure::pam4_levels $bits]\n")
    completed = subprocess.run([tclsh], input=script, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    bits, levels = (list(map(int, line.split())) for line in completed.stdout.splitlines())
    assert prbs7(SEED, 300) == bits
    assert pam4_levels(bits) == levels
    assert list(lane_symbols(SEED, LEAD_IN, 150)) == [1.5] * LEAD_IN + levels


@pytest.mark.parametrize("bits,message", [([0, 1, 1], "odd")])
def test_odd_bits_fail(bits, message):
    with pytest.raises(ValueError, match=message):
        pam4_levels(bits)


@pytest.mark.parametrize("seed", [0, 128, 2.5])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError, match="seed"):
        prbs7(seed, 10)


def pattern_eye_centre(*arguments):
    lower, upper = pattern_eye_edges(*arguments)
    return (lower + upper) / 2


def pattern_eye_height(*arguments):
    lower, upper = pattern_eye_edges(*arguments)
    return upper - lower


def centres(taps, cursor, phase=None):
    symbols = lane_symbols(SEED, LEAD_IN, COMPARED + 4)
    compared = compared_symbols(LEAD_IN, COMPARED, phase)
    return [pattern_eye_centre(taps, cursor, level, symbols, compared) for level in range(3)]


@pytest.mark.parametrize("post", [7.5, -4.0])
def test_first_post_cursor_moves_the_outer_centres(post):
    # Every pair of symbols occurs in PRBS7, so the centre moves by h1 (1 - level)
    assert centres([50.0, post, 0.0], 0) == pytest.approx([post, 0.0, -post], abs=1e-12)


def test_precursor_moves_the_outer_centres_alike():
    assert centres([3.0, 40.0, 0.0], 1) == pytest.approx([3.0, 0.0, -3.0], abs=1e-12)


def test_clean_pulse_is_centred():
    assert centres([0.0, 33.0, 0.0, 0.0], 1) == pytest.approx([0.0, 0.0, 0.0], abs=1e-12)


def test_phases_take_alternate_symbols():
    assert list(compared_symbols(10, 7)) == [10, 11, 12, 13, 14, 15, 16]
    assert list(compared_symbols(10, 7, 0)) == [10, 12, 14, 16]
    assert list(compared_symbols(10, 7, 1)) == [11, 13, 15]


def brute_force_centre(taps, cursor, level, symbols, compared):
    upper, lower = [], []
    for n in compared:
        value = 0.0
        for m, tap in enumerate(taps):
            place = n + cursor - m
            value += tap * ((symbols[place] if place >= 0 else 1.5) - level - 0.5)
        (upper if symbols[n] > level else lower).append(value)
    return (min(upper) + max(lower)) / 2


@pytest.mark.parametrize("phase", [0, 1])
def test_each_phase_sees_its_own_symbols(phase):
    # The slow corner's bottom taps: the phases' centres differ by about 3 mV
    taps = [0.75, 59.6, 6.1, -5.3, -0.8]
    symbols = lane_symbols(SEED, LEAD_IN, COMPARED + 4)
    compared = compared_symbols(LEAD_IN, COMPARED, phase)
    expected = [brute_force_centre(taps, 1, level, symbols, compared) for level in range(3)]
    assert centres(taps, 1, phase) == pytest.approx(expected, abs=1e-9)
    assert abs(centres(taps, 1, 0)[0] - centres(taps, 1, 1)[0]) > 1.0


def test_clean_cursor_gives_the_spacing():
    symbols = lane_symbols(SEED, LEAD_IN, COMPARED)
    compared = compared_symbols(LEAD_IN, COMPARED)
    assert pattern_eye_height([10.0], 0, 1, symbols, compared) == pytest.approx(10.0, abs=1e-12)


@pytest.mark.parametrize("inverted,height", [(False, 12.0), (True, 8.0)])
def test_aggressor_with_the_victims_symbols_opens_or_closes_the_eye(inverted, height):
    # A 2 mV aggressor tap adds 2 (a - 1.5): with the victim's own symbols the
    # nearest symbols move 1 mV outward, with their complement 1 mV inward
    symbols = lane_symbols(SEED, LEAD_IN, COMPARED)
    aggressor = 3.0 - symbols if inverted else symbols
    compared = compared_symbols(LEAD_IN, COMPARED)
    assert pattern_eye_height([10.0], 0, 1, symbols, compared, [([2.0], 0, aggressor)]) \
        == pytest.approx(height, abs=1e-12)


@pytest.mark.parametrize("inverted,expected", [(False, [-2.0, 0.0, 2.0]), (True, [2.0, 0.0, -2.0])])
def test_aggressor_moves_the_outer_centres(inverted, expected):
    # A 2 mV aggressor tap adds 2 (b - 1.5). With the victim's own symbols
    # the bottom slicer's edges, symbols 1 and 0, move by -1 and -3 mV, so
    # its centre moves by -2 mV, the top one's by +2 mV and the middle stays
    symbols = lane_symbols(SEED, LEAD_IN, COMPARED)
    aggressor = 3.0 - symbols if inverted else symbols
    compared = compared_symbols(LEAD_IN, COMPARED)
    found = [pattern_eye_centre([10.0], 0, level, symbols, compared, [([2.0], 0, aggressor)])
             for level in range(3)]
    assert found == pytest.approx(expected, abs=1e-12)


def test_post_cursor_closes_the_middle_eye_by_both_neighbours():
    # Every pair occurs, so the middle eye loses 3 h1 with h1 = 4 mV
    symbols = lane_symbols(SEED, LEAD_IN, COMPARED + 2)
    compared = compared_symbols(LEAD_IN, COMPARED)
    assert pattern_eye_height([40.0, 4.0], 0, 1, symbols, compared) == pytest.approx(28.0, abs=1e-12)


def test_pattern_too_short_for_the_precursors_fails():
    symbols = lane_symbols(SEED, LEAD_IN, COMPARED)
    with pytest.raises(ValueError, match="precursors"):
        pattern_eye_centre([2.0, 40.0, 5.0], 1, 0, symbols, compared_symbols(LEAD_IN, COMPARED))


def test_one_sided_pattern_fails():
    symbols = np.full(40, 3.0)
    with pytest.raises(ValueError, match="one side"):
        pattern_eye_centre([40.0, 5.0], 0, 1, symbols, compared_symbols(0, 30))
