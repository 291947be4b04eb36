"""Decision-point correction of the pulses"""

import numpy as np

TIME_STEP = 1e-12
PADDING = 4
POINTS = ("mean", "point06", "point14")
OUTER_TAPS = {0: "06", 2: "14"}


def transfer_ratio(frequency, at_point, at_mean):
    """H_point / H_mean, scaled to a magnitude of 1 at the lowest frequency.

    The DC slope at the decision point is the gain deck's, so the ratio
    carries only the change of shape.  Its lowest frequency must lie well
    above the mean filter's corner, where ref no longer follows the signal.
    """
    if np.any(np.abs(at_mean) == 0):
        raise ValueError("the transfer at the mean is zero at some frequency")
    ratio = at_point / at_mean
    return ratio / np.abs(ratio[0])


def ratio_on(bins, frequency, ratio):
    """The ratio at the FFT's bins, 1 below the table and held above it.

    Magnitude and phase are interpolated on a logarithmic frequency scale,
    where both are smooth.
    """
    result = np.ones(len(bins), dtype=complex)
    inside = bins >= frequency[0]
    logf = np.log(frequency)
    magnitude = np.interp(np.log(bins[inside]), logf, np.log(np.abs(ratio)))
    phase = np.interp(np.log(bins[inside]), logf, np.unwrap(np.angle(ratio)))
    result[inside] = np.exp(magnitude + 1j * phase)
    return result


def correct_pulse(time, pulse, frequency, ratio, step=TIME_STEP, padding=PADDING):
    """Pulse through the ratio: p(t) = F^-1{P(f) R(f)}.

    The record is resampled on a uniform grid and zero-padded to padding
    times its length, so that the periodic extension of the FFT does not
    wrap the filtered tail back onto the record's start.  Only the change,
    F^-1{P(f) (R(f) - 1)}, is interpolated back onto the record's own
    times, so a ratio of 1 returns the pulse exactly.
    """
    count = int(np.floor((time[-1] - time[0]) / step + 1e-9)) + 1
    grid = time[0] + step * np.arange(count)
    samples = np.interp(grid, time, pulse)
    length = padding * count
    spectrum = np.fft.rfft(samples, n=length)
    bins = np.fft.rfftfreq(length, step)
    change = np.fft.irfft(spectrum * (ratio_on(bins, frequency, ratio) - 1), n=length)[:count]
    return pulse + np.interp(time, grid, change)


def first_post_cursor(taps, cursor):
    """First post-cursor over the cursor."""
    return float(taps[cursor + 1] / taps[cursor])
