"""Noise at the slicer"""

from dataclasses import dataclass

import numpy as np

from .sampling import SYMBOL_VARIANCE

# A rectangular window of length w / 0.8 weighs a step from 90 % to 10 % in w
APERTURE_RISE_FRACTION = 0.8


def aperture_window(sampling_window):
    """Rectangular window with the slicer's 90 to 10 % width."""
    return sampling_window / APERTURE_RISE_FRACTION


def aperture_gain(frequency, window):
    """Power gain of averaging over a rectangular window."""
    return np.sinc(frequency * window) ** 2


def integrated_noise(frequency, density, window):
    """rms in mV of a density in V/sqrt(Hz) seen through the aperture."""
    power = np.trapezoid(density ** 2 * aperture_gain(frequency, window), frequency)
    return 1e3 * np.sqrt(power)


def jitter_noise(slopes, jitter_rms):
    """rms in mV of the sample's error for Gaussian sampling jitter.

    slopes are the pulse's slopes in mV/s at every tap instant.  Random
    symbols give the sample a slope whose variance is the symbols' variance
    times the sum of the squared slopes.
    """
    return jitter_rms * np.sqrt(SYMBOL_VARIANCE * np.sum(np.square(slopes)))


@dataclass
class SlicerNoise:
    main: float
    dummy: float
    slicer: float
    jitter: float

    @property
    def total(self):
        return float(np.sqrt(self.main ** 2 + self.dummy ** 2 + self.slicer ** 2 + self.jitter ** 2))
