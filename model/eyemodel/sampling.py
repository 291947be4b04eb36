"""Pulse sampling"""

import numpy as np

# Symbols are 0..3, so a tap's value spans three times its size
SYMBOL_SPAN = 3.0
SYMBOL_VARIANCE = 1.25
PHASE_STEP = 1e-12


def sample_taps(time, pulse, cursor_time, ui):
    """Samples of a pulse one UI apart, the cursor at cursor_time.

    Returns the taps and the index of the cursor.  Every sample inside the
    record is kept, so the precursors reach back to its start.
    """
    before = int(np.floor((cursor_time - time[0]) / ui + 1e-9))
    after = int(np.floor((time[-1] - cursor_time) / ui + 1e-9))
    instants = cursor_time + ui * np.arange(-before, after + 1)
    return np.interp(instants, time, pulse), before


def tap_window(time, pulse, cursor_time, ui, count, precursors=1):
    """The first count taps from the given precursor on, zero outside the record."""
    instants = cursor_time + ui * (np.arange(count) - precursors)
    return np.interp(instants, time, pulse, left=0.0, right=0.0)


def pulse_slope(time, pulse):
    return np.gradient(pulse, time)


def peak_distortion_eye(taps, cursor):
    """Inner eye of one slicer with every neighbour at its worst."""
    residual = np.delete(taps, cursor)
    return taps[cursor] - SYMBOL_SPAN * np.sum(np.abs(residual))


def pick_phase(time, pulses, ui, step=PHASE_STEP):
    """Cursor instant with the widest peak-distortion eye of the worst level.

    pulses holds one row per level.  The search covers one UI centred on the
    peak of the smallest pulse, which is the worst level's.
    """
    smallest = int(np.argmin(np.max(pulses, axis=1)))
    peak_time = time[int(np.argmax(pulses[smallest]))]
    candidates = peak_time - ui / 2 + step * np.arange(int(round(ui / step)))
    candidates = candidates[(candidates >= time[0]) & (candidates <= time[-1])]

    worst = np.array([
        min(peak_distortion_eye(*sample_taps(time, pulse, instant, ui)) for pulse in pulses)
        for instant in candidates])
    best = int(np.argmax(worst))
    return float(candidates[best]), float(worst[best])
