"""Aggressor crosstalk"""

import numpy as np

from .eye import crosstalk_distribution, statistical_eye
from .sampling import sample_taps

AGGRESSORS = 2
PHASE_STEP = 10e-12


def aggressor_taps(time, response, cursor_time, phase, ui):
    """Crosstalk taps at the victim's cursor for an aggressor launching phase later."""
    taps, _ = sample_taps(time, response, cursor_time - phase, ui)
    return taps


def phases(ui, step=PHASE_STEP):
    return step * np.arange(int(round(ui / step)))


def worst_phase(margin_at_phase, candidates):
    """Aggressor phase with the smallest victim margin, the first of equals."""
    margins = np.array([margin_at_phase(phase) for phase in candidates])
    worst = int(np.argmin(margins))
    return float(candidates[worst]), float(margins[worst])


def eyes_with_crosstalk(cursors, isi, sigmas, crosstalk_taps, dead_zone=0.0, aggressors=AGGRESSORS):
    """Statistical eye of each slicer with the aggressors' symbols added."""
    return [statistical_eye(cursor, crosstalk_distribution(neighbours, taps, aggressors), sigma,
                            dead_zone=dead_zone)
            for cursor, neighbours, sigma, taps in zip(cursors, isi, sigmas, crosstalk_taps)]
