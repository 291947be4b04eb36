"""Victim pattern of the lane"""

import numpy as np

GRAY_LEVELS = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
MEAN_SYMBOL = 1.5


def prbs7(seed, count):
    """PRBS7 bits, x^7 + x^6 + 1, the newest bit shifted in at the bottom."""
    if not 1 <= seed <= 127 or seed != int(seed):
        raise ValueError(f"PRBS7 seed must be 1 to 127, not {seed}")
    state = int(seed)
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pam4_levels(bits):
    """Pairs of bits, MSB first, as Gray-mapped levels 0 to 3."""
    if len(bits) % 2:
        raise ValueError("odd number of bits for PAM4 symbols")
    return [GRAY_LEVELS[pair] for pair in zip(bits[0::2], bits[1::2])]


def lane_symbols(seed, lead_in, count):
    """Symbols as the lane bench sends them: the mean during the lead-in, then PRBS7."""
    return np.concatenate((np.full(lead_in, MEAN_SYMBOL), pam4_levels(prbs7(seed, 2 * count))))


def compared_symbols(first, count, phase=None):
    """Indices of the compared symbols, or of those that one clock phase samples.

    Phase 0 samples the even symbols and phase 1 the odd ones, as in the lane.
    """
    indices = np.arange(first, first + count)
    return indices if phase is None else indices[indices % 2 == phase]


def pattern_samples(taps, cursor, level, symbols, compared):
    """Samples sum_m p_m (a_{n-m} - level - 1/2) of the compared symbols.

    Each sample is the slicer input against the ideal threshold between
    levels level and level + 1, with symbols before the record at the mean.
    """
    taps = np.asarray(taps, dtype=float)
    compared = np.asarray(compared)
    offsets = cursor - np.arange(len(taps))
    last = compared.max() + int(max(offsets.max(), 0))
    if last >= len(symbols):
        raise ValueError(f"the pattern holds {len(symbols)} symbols, the precursors need {last + 1}")
    padded = np.concatenate((np.full(len(taps), MEAN_SYMBOL), symbols))
    neighbours = padded[len(taps) + compared[:, None] + offsets[None, :]] - level - 0.5
    return neighbours @ taps


def crosstalk_samples(taps, cursor, symbols, compared):
    """An aggressor's share of the compared samples, its symbols about their mean."""
    return pattern_samples(taps, cursor, MEAN_SYMBOL - 0.5, symbols, compared)


def eye_edges(samples, symbols, level, compared):
    """Highest sample of a symbol at or below the slicer and lowest of one above it."""
    upper = np.asarray(symbols)[np.asarray(compared)] > level
    if not np.any(upper) or np.all(upper):
        raise ValueError(f"the compared symbols lie on one side of slicer level {level}")
    return float(samples[~upper].max()), float(samples[upper].min())


def pattern_eye_edges(taps, cursor, level, symbols, compared, crosstalk=()):
    """Lower and upper edge of the deterministic eye of slicer level over the compared symbols,
    with each aggressor's (taps, cursor, symbols) added."""
    samples = pattern_samples(taps, cursor, level, symbols, compared)
    for aggressor_taps, aggressor_cursor, aggressor_symbols in crosstalk:
        samples = samples + crosstalk_samples(aggressor_taps, aggressor_cursor, aggressor_symbols, compared)
    return eye_edges(samples, symbols, level, compared)
