"""Sampled front-end parameters"""

import math
from pathlib import Path

import numpy as np

from .blocks import LEVELS
from .sampling import tap_window

TAPS = 6
PRECURSORS = 1


class ParamsError(Exception):
    """A parameter file cannot be read."""


def level_scale(taps, gain_ref, k):
    """Scale of one level's pulse taps so that their sum is gain_ref / k.

    The sampled model gives sum(pulse) * I - gain_ref * m, so this sum puts
    the threshold at I = k * m at any mean. The tap chains repeat the main
    chain's compression, which makes the slope at each decision point fall
    as 1 / k (the decision-point slopes of the gain deck follow it within a
    few per cent), so the scaled taps also carry that level's own slope.
    """
    total = float(np.sum(taps))
    if total <= 0:
        raise ParamsError(f"pulse taps sum to {total:.4g}, not a positive gain")
    return gain_ref / (k * total)


def frontend_params(analysis):
    """Every parameter of the sampled model, in the file's order."""
    blocks = analysis.blocks
    chosen = analysis.chosen
    ui = blocks["ui"]
    oma_ua = 1e6 * blocks["oma"]
    step_ua = oma_ua / 3
    aggressor_step_ua = 1e6 * blocks["aggressor_oma"] / 3

    params = {
        "oma_ua": [oma_ua],
        "mean_decay": [math.exp(-ui / blocks["mean_tau"])],
    }

    # Put the middle level on the mean with its decision-point slope
    gain_ref = blocks["decision_gain_mv_per_ua_1"]
    params["gain_ref"] = [gain_ref]
    params["taps"] = [TAPS]

    # Sample every code at its own phase, each level scaled to its threshold
    for result in sorted(analysis.codes, key=lambda result: result.code):
        for level, k in enumerate(LEVELS):
            taps = tap_window(blocks.pulse_time, blocks.pulse[result.code, level], result.cursor_time,
                              ui, TAPS, PRECURSORS) / step_ua
            params[f"pulse_{result.code}_{level}"] = list(taps * level_scale(taps, gain_ref, k))

    # Place the aggressors at the chosen code's worst phase and decision-point slope
    for level in range(len(LEVELS)):
        params[f"aggressor_{level}"] = list(chosen.decision_scale[level] * tap_window(
            blocks.aggressor_time, blocks.aggressor[level],
            chosen.cursor_time - chosen.aggressor_phase, ui, TAPS, PRECURSORS) / aggressor_step_ua)
    params["aggressor_oma_ua"] = [1e6 * blocks["aggressor_oma"]]

    params["noise_mv"] = [chosen.noise[slicer % len(LEVELS)].total for slicer in range(2 * len(LEVELS))]
    params["offset_mv"] = [-blocks[f"threshold_input_mv_{level}"] for level in range(len(LEVELS))]
    params["chain_sigma_mv"] = [blocks[f"chain_sigma_mv_{level}"] for level in range(len(LEVELS))]
    params["slicer_sigma_mv"] = [blocks["slicer_sigma_mv"]]
    params["coarse_lsb_mv"] = [blocks[f"coarse_lsb_mv_{level}"] for level in range(len(LEVELS))]
    params["slicer_lsb_mv"] = [blocks["slicer_lsb_mv"]]

    # Leave the slicers' own offsets to the lane bench, which fills them from its kick deck
    params["slicer_offset_mv"] = [0.0] * (2 * len(LEVELS))
    return params


def format_value(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.9g}"


def write_params(path, params, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines += [name + " " + " ".join(format_value(value) for value in values)
              for name, values in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        name, *fields = line.split()
        if not fields:
            raise ParamsError(f"{path}:{number}: {name} has no value")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ParamsError(f"{path}:{number}: not a number in {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise ParamsError(f"{path}:{number}: value not finite in {line}")
        params[name] = values
    return params
