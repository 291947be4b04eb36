"""Margin after a step of received power"""

from dataclasses import dataclass

import numpy as np

from .analysis import SLICERS, slicer_level
from .blocks import LEVELS

MISMATCH_SEED = 1
TAP_RANGE = (-64, 63)
TRIM_RANGE = (-64, 63)


def threshold_error(blocks, result, level):
    """Where the untrimmed slicer decides, in mV against its ideal threshold.

    The gain deck gives the slicer input with the photocurrent held at the
    ideal threshold, k times the mean, and the threshold sits that far the
    other way.  The pulse's linear picture at the mean cannot give it, since a
    large OMA leaves the outer levels compressed at the mean but not at their
    thresholds.
    """
    return -blocks[f"threshold_input_mv_{level}"]


def decision_gain(blocks, level):
    """Slope of the slicer input at its own threshold, mV per uA."""
    return blocks[f"decision_gain_mv_per_ua_{level}"]


@dataclass
class Mismatch:
    chain: np.ndarray      # mV per level at the slicer input, at the training power
    slicer: np.ndarray     # mV per slicer


def draw_mismatch(blocks, seed=MISMATCH_SEED):
    generator = np.random.default_rng(seed)
    chain = generator.normal(0.0, [blocks[f"chain_sigma_mv_{level}"] for level in range(len(LEVELS))])
    slicer = generator.normal(0.0, blocks["slicer_sigma_mv"], SLICERS)
    return Mismatch(chain, slicer)


@dataclass
class Training:
    taps: np.ndarray       # coarse code per level
    trims: np.ndarray      # slicer code per slicer


def train(blocks, result, mismatch):
    """Codes that the two loops settle on at one power.

    The dark loop cancels each level's chain offset with its coarse DAC,
    searched on its phase 0 slicer, so that slicer's own offset goes in too.
    The light loop then puts every slicer at the centre of its eye.
    """
    taps = np.zeros(len(LEVELS), dtype=int)
    for level in range(len(LEVELS)):
        offset = mismatch.chain[level] + mismatch.slicer[level]
        taps[level] = np.clip(np.rint(-offset / blocks[f"coarse_lsb_mv_{level}"]), *TAP_RANGE)

    trims = np.zeros(SLICERS, dtype=int)
    for slicer in range(SLICERS):
        level = slicer_level(slicer)
        untrimmed = (threshold_error(blocks, result, level) + mismatch.chain[level]
                     + mismatch.slicer[slicer] + taps[level] * blocks[f"coarse_lsb_mv_{level}"])
        wanted = result.eye(slicer).centre - untrimmed
        trims[slicer] = np.clip(np.rint(wanted / blocks["slicer_lsb_mv"]), *TRIM_RANGE)
    return Training(taps, trims)


def thresholds(trained_blocks, trained, blocks, result, mismatch, training):
    """Each slicer's threshold at a received power with codes trained at another.

    The chain offset and the coarse DAC both sit ahead of stage 5, so they
    scale with the level's DC gain.  The slicer's offset and its own DAC do
    not, though the DAC's step is the one measured at the received power.
    """
    values = np.zeros(SLICERS)
    for slicer in range(SLICERS):
        level = slicer_level(slicer)
        scale = decision_gain(blocks, level) / decision_gain(trained_blocks, level)
        coarse = training.taps[level] * trained_blocks[f"coarse_lsb_mv_{level}"]
        values[slicer] = (threshold_error(blocks, result, level)
                          + (mismatch.chain[level] + coarse) * scale
                          + mismatch.slicer[slicer]
                          + training.trims[slicer] * blocks["slicer_lsb_mv"])
    return values


@dataclass
class PowerStep:
    mismatch: Mismatch
    training: Training
    thresholds: np.ndarray
    margins: np.ndarray

    @property
    def margin(self):
        return float(np.min(self.margins))


def margin_after_power_step(trained_analysis, received_analysis, seed=MISMATCH_SEED):
    """Margin at one power with thresholds trained at another.

    Both analyses come from block results of the same corner.  The CTLE
    code is the one chosen at the training power.
    """
    trained_blocks = trained_analysis.blocks
    if trained_blocks.corner != received_analysis.blocks.corner:
        raise ValueError(f"trained at corner {trained_blocks.corner}, "
                         f"received at corner {received_analysis.blocks.corner}")
    trained = trained_analysis.chosen
    received = received_analysis.codes[trained.code]
    mismatch = draw_mismatch(trained_blocks, seed)
    training = train(trained_blocks, trained, mismatch)
    values = thresholds(trained_blocks, trained, received_analysis.blocks, received, mismatch, training)
    margins = np.array([received.eye(slicer).margin_at(values[slicer]) for slicer in range(SLICERS)])
    return PowerStep(mismatch, training, values, margins)
