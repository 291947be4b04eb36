"""Margin and scan map at trained codes"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .analysis import SLICERS, slicer_level
from .blocks import LEVELS
from .eye import error_rate
from .params import ParamsError, read_params
from .pattern import MEAN_SYMBOL, pam4_levels, prbs7

TAP_RANGE = (-64, 63)
TRIM_RANGE = (-64, 63)

# A word holds 32 bits, 16 symbols, 8 of them on each slicer's phase
WORD_BITS = 32
PHASE_SYMBOLS = 8
# Each neighbouring symbol of a slicer is sent a quarter of the time
SIDE_SHARE = 0.25
PRBS7_PERIOD = 127

CODE_NAMES = ("ctle", "tap0", "tap1", "tap2", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "failed")
OFFSET_NAMES = tuple(f"chain_mv_{level}" for level in range(len(LEVELS))) + tuple(
    f"slicer_mv_{slicer}" for slicer in range(SLICERS))
SCAN_NAMES = ("scan_window_words",) + tuple(
    f"margin_{field}_{slicer}" for slicer in range(SLICERS)
    for field in ("below", "end_below", "above", "end_above"))
PARAM_NAMES = ("offset_mv", "coarse_lsb_mv", "slicer_lsb_mv", "slicer_offset_mv", "oma_ua", "gain_ref")


class TrainingError(Exception):
    """A training result cannot be read."""


@dataclass
class Scan:
    window: int             # words counted at each code
    below: np.ndarray       # codes without errors below the trained code, per slicer
    above: np.ndarray
    end_below: np.ndarray   # the scan reached the range end, per slicer
    end_above: np.ndarray


@dataclass
class Training:
    ctle: int
    taps: np.ndarray        # coarse code per level
    trims: np.ndarray       # slicer code per slicer
    chain: np.ndarray       # drawn chain offset per level, mV at the slicer input
    slicer: np.ndarray      # drawn slicer offset per slicer, mV
    failed: bool
    scan: Scan = None


def whole(values, name, low, high, path):
    value = values[name]
    if value != int(value) or not low <= value <= high:
        raise TrainingError(f"{path}: {name} = {value:g} is not a whole number from {low} to {high}")
    return int(value)


def read_training(path):
    """Codes, drawn offsets and scan results that the logic bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise TrainingError(f"{path}:{number}: not a 'name = value' line: {line}")
        if name in values:
            raise TrainingError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise TrainingError(f"{path}:{number}: {name} is not a number: {text.strip()}") from None
        if not math.isfinite(values[name]):
            raise TrainingError(f"{path}:{number}: {name} is not finite")
    for name in CODE_NAMES + OFFSET_NAMES:
        if name not in values:
            raise TrainingError(f"{path}: no {name}")

    training = Training(
        ctle=whole(values, "ctle", 0, 3, path),
        taps=np.array([whole(values, f"tap{level}", *TAP_RANGE, path) for level in range(len(LEVELS))]),
        trims=np.array([whole(values, f"trim{slicer}", *TRIM_RANGE, path) for slicer in range(SLICERS)]),
        chain=np.array([values[f"chain_mv_{level}"] for level in range(len(LEVELS))]),
        slicer=np.array([values[f"slicer_mv_{slicer}"] for slicer in range(SLICERS)]),
        failed=bool(whole(values, "failed", 0, 1, path)),
    )

    # The scan's fields come all together or not at all
    present = [name for name in SCAN_NAMES if name in values]
    if present and len(present) != len(SCAN_NAMES):
        missing = [name for name in SCAN_NAMES if name not in values]
        raise TrainingError(f"{path}: the scan results lack {', '.join(missing)}")
    if present:
        codes = TRIM_RANGE[1] - TRIM_RANGE[0]
        training.scan = Scan(
            window=whole(values, "scan_window_words", 4, 255, path),
            below=np.array([whole(values, f"margin_below_{n}", 0, codes, path) for n in range(SLICERS)]),
            above=np.array([whole(values, f"margin_above_{n}", 0, codes, path) for n in range(SLICERS)]),
            end_below=np.array([bool(whole(values, f"margin_end_below_{n}", 0, 1, path)) for n in range(SLICERS)]),
            end_above=np.array([bool(whole(values, f"margin_end_above_{n}", 0, 1, path)) for n in range(SLICERS)]),
        )
    return training


def front_end(path):
    """The sampled model's offsets and DAC steps, as the logic trained against them."""
    try:
        params = read_params(path)
    except ParamsError as error:
        raise TrainingError(str(error)) from None
    for name, count in zip(PARAM_NAMES, (len(LEVELS), len(LEVELS), 1, SLICERS, 1, 1)):
        if name not in params:
            raise TrainingError(f"{path}: no {name}")
        if len(params[name]) != count:
            raise TrainingError(f"{path}: {name} has {len(params[name])} values, not {count}")
    if not params["slicer_lsb_mv"][0] > 0 or not min(params["coarse_lsb_mv"]) > 0:
        raise TrainingError(f"{path}: the DAC steps must be positive")
    return params


def thresholds(params, training):
    """Each slicer's threshold in mV against its ideal one, as the sampled model places it."""
    values = np.zeros(SLICERS)
    for slicer in range(SLICERS):
        level = slicer_level(slicer)
        values[slicer] = (params["offset_mv"][level] + training.chain[level] + training.slicer[slicer]
                          + params["slicer_offset_mv"][slicer]
                          + training.taps[level] * params["coarse_lsb_mv"][level]
                          + training.trims[slicer] * params["slicer_lsb_mv"][0])
    return values


def scan_ratio(window):
    """Bit error ratio of one error in the bits that the scan counts at one code."""
    return 1.0 / (WORD_BITS * window)


def side_rate(ratio):
    """Mean of a slicer's two conditional error rates that gives a bit error ratio.

    A slicer decides its phase's symbols, a quarter of which sit on each side
    of it, and each wrong decision is one wrong bit of the Gray code.
    """
    return ratio * WORD_BITS / (PHASE_SYMBOLS * 2 * SIDE_SHARE)


def code_errors(rate, window):
    """Errors expected at one code from the mean of a slicer's side rates, one at the scan's ratio."""
    return rate / side_rate(scan_ratio(window))


def pattern_offset(params):
    """Move of every slicer input by the mean of the PRBS7 pattern, as the mean filter passes it.

    A PRBS7 period holds 31 symbols of level 0 and 32 of each other level, so
    the settled mean sits above the middle of the levels and lowers every
    slicer input by gain_ref times that excess.
    """
    levels = pam4_levels(prbs7(1, 2 * PRBS7_PERIOD))
    excess_ua = (np.mean(levels) - MEAN_SYMBOL) * params["oma_ua"][0] / 3
    return -params["gain_ref"][0] * excess_ua


def scan_reading(eye, neighbours, start, direction, lsb, codes, window, offset=0.0):
    """Codes that the scan passes without an error, up (+1) or down (-1), at the median of its walk.

    The walk passes code k with probability exp(-E_k), E_k the errors expected
    there, so it has met its first error with probability one half where the
    sum of E_k reaches ln 2. A walk that reaches the range end reads codes.
    """
    expected = 0.0
    for code in range(1, codes + 1):
        threshold = start + direction * code * lsb - offset
        expected += code_errors(error_rate(eye, neighbours, threshold), window)
        if expected >= math.log(2):
            return code - 1
    return codes


def scan_map(result, values, trims, window, lsb, offset=0.0):
    """Expected scan reading in mV below and above each trained threshold.

    offset moves every slicer input, as the pattern's mean does in the scan.
    """
    below, above = np.zeros(SLICERS), np.zeros(SLICERS)
    for slicer in range(SLICERS):
        eye = result.eye(slicer)
        neighbours = result.isi[slicer_level(slicer)]
        codes_below = int(trims[slicer]) - TRIM_RANGE[0]
        codes_above = TRIM_RANGE[1] - int(trims[slicer])
        below[slicer] = lsb * scan_reading(eye, neighbours, values[slicer], -1, lsb, codes_below, window, offset)
        above[slicer] = lsb * scan_reading(eye, neighbours, values[slicer], +1, lsb, codes_above, window, offset)
    return below, above


def scan_difference(scan_mv, model_mv, reached_end):
    """Scan against model in mV, one direction of one slicer.

    A scan that reached the range end without errors gives only a lower
    bound, so it differs only where the model's margin is smaller still.
    """
    if reached_end:
        return max(0.0, scan_mv - model_mv)
    return abs(scan_mv - model_mv)


def worst_difference(differences):
    """Largest difference and where it is, as (value, index)."""
    index = int(np.argmax(differences))
    return float(differences[index]), index


@dataclass
class TrainedResult:
    code: int
    thresholds: np.ndarray
    residuals: np.ndarray       # threshold less the statistical eye's centre
    margins: np.ndarray
    scan_below: np.ndarray = None
    scan_above: np.ndarray = None
    model_below: np.ndarray = None
    model_above: np.ndarray = None
    differences: np.ndarray = None    # [slicer, below or above]

    @property
    def margin(self):
        return float(np.min(self.margins))

    @property
    def scan_error(self):
        return worst_difference(self.differences.ravel())[0]


def trained_margins(analysis, params, training):
    """Margin at the trained codes and, with a scan, the scan's map against the model's."""
    result = analysis.codes[training.ctle]
    values = thresholds(params, training)
    residuals = np.array([values[n] - result.eye(n).centre for n in range(SLICERS)])
    margins = np.array([result.eye(n).margin_at(values[n]) for n in range(SLICERS)])
    trained = TrainedResult(training.ctle, values, residuals, margins)
    scan = training.scan
    if scan is None:
        return trained
    lsb = params["slicer_lsb_mv"][0]
    trained.scan_below = scan.below * lsb
    trained.scan_above = scan.above * lsb
    trained.model_below, trained.model_above = scan_map(result, values, training.trims, scan.window, lsb,
                                                        pattern_offset(params))
    trained.differences = np.array([
        [scan_difference(trained.scan_below[n], trained.model_below[n], scan.end_below[n]),
         scan_difference(trained.scan_above[n], trained.model_above[n], scan.end_above[n])]
        for n in range(SLICERS)])
    return trained
