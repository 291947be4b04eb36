"""Channel check"""

import numpy as np
import skrf
from scipy.signal import fftconvolve

PULSE_ERROR_LIMIT_PCT = 2.0
TIME_STEP = 1e-12

# Stopping at 10 GHz leaves 3 % of error on a perfect 680 MHz pole with
# 20 ps edges, and 50 GHz leaves 0.4 %, so the AC analysis must reach 50 GHz.
LOWEST_TOP_FREQUENCY = 50e9


class ChannelError(Exception):
    """The channel's pulse does not follow from its S21."""


def channel_network(frequency, s21):
    """Two-port with the given S21 and S12, matched at both ends."""
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = s21
    s[:, 0, 1] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, name="channel")


def uniform_s21(network, spacing, count):
    """S21 at k * spacing for k = 0..count, zero above the analysed band.

    The DC point is the real part at the lowest analysed frequency, which
    must lie at or below the spacing.  Nothing is passed above the highest.
    """
    analysed = network.frequency.f
    if analysed[-1] < LOWEST_TOP_FREQUENCY:
        raise ChannelError(f"the AC analysis stops at {analysed[-1]:.3g} Hz, "
                           f"below {LOWEST_TOP_FREQUENCY:.3g} Hz")
    if analysed[0] > spacing:
        raise ChannelError(f"the AC analysis starts at {analysed[0]:.3g} Hz, "
                           f"above the {spacing:.3g} Hz the record length needs")
    grid = spacing * np.arange(1, count + 1)
    inside = grid[grid <= analysed[-1]]
    resampled = network.interpolate(skrf.Frequency.from_f(inside, unit="hz"), kind="cubic", coords="cart")
    dc = np.real(network.s[0]) * np.eye(2)[::-1]
    resampled = resampled.extrapolate_to_dc(points=len(inside) + 1, dc_sparam=dc, kind="cubic")

    s21 = np.zeros(count + 1, dtype=complex)
    s21[:len(inside) + 1] = resampled.s[:, 1, 0]
    return s21


def impulse_response(network, span, step=TIME_STEP):
    """Impulse response (1/s) from 0 to span by inverse FFT of S21.

    The FFT period is twice the span, so a response that has died out
    within the span does not wrap onto itself.
    """
    spacing = 1 / (2 * span)
    count = int(np.ceil(1 / (2 * step) / spacing))
    s21 = uniform_s21(network, spacing, count)
    sample_step = 1 / (2 * count * spacing)
    response = np.fft.irfft(s21, n=2 * count) / sample_step
    samples = int(np.floor(span / sample_step)) + 1
    return sample_step * np.arange(samples), response[:samples], float(np.real(s21[0]))


def pulse_from_s21(frequency, s21, time, pattern, step=TIME_STEP):
    """Channel output for the pattern, its S21's impulse response convolved with it."""
    network = channel_network(frequency, s21)
    span = time[-1] - time[0]
    response_time, response, dc_gain = impulse_response(network, span, step)
    sample_step = response_time[1]

    grid = time[0] + sample_step * np.arange(len(response_time))
    drive = np.interp(grid, time, pattern)
    rest = drive[0]
    output = fftconvolve(drive - rest, response)[:len(grid)] * sample_step + rest * dc_gain
    return np.interp(time, grid, output)


def pulse_error_pct(frequency, s21, time, pattern, drive):
    """Largest error of the simulated pulse against the S21's, in % of the pulse's peak."""
    predicted = pulse_from_s21(frequency, s21, time, pattern)
    peak = np.max(np.abs(drive - drive[0]))
    if peak == 0:
        raise ChannelError("the channel's pulse is flat")
    return float(100 * np.max(np.abs(predicted - drive)) / peak)


def check_channel(blocks, limit=PULSE_ERROR_LIMIT_PCT):
    error = pulse_error_pct(blocks.channel_frequency, blocks.channel_s21,
                            blocks.channel_time, blocks.channel_pattern, blocks.channel_drive)
    if not error <= limit:
        raise ChannelError(f"channel pulse differs from its S21 by {error:.2f} % of its peak "
                           f"(at most {limit} %)")
    return error
