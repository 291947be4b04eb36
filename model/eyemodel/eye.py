"""Statistical eye"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import log_ndtr, logsumexp

TARGET_BER = 1e-12
SYMBOLS = np.arange(4)


@dataclass
class Distribution:
    """Probability on a voltage grid, value of bin i = start + i * step (mV)."""
    start: float
    step: float
    weight: np.ndarray

    @property
    def values(self):
        return self.start + self.step * np.arange(len(self.weight))

    def support(self):
        used = np.nonzero(self.weight > 0)[0]
        return self.start + self.step * used[0], self.start + self.step * used[-1]


def delta(step):
    return Distribution(0.0, step, np.ones(1))


def add_tap(distribution, tap, centre):
    """Add tap * (a - centre) for a symbol a of 0..3, each with probability 1/4."""
    shifts = np.rint(tap * (SYMBOLS - centre) / distribution.step).astype(int)
    low, high = shifts.min(), shifts.max()
    weight = np.zeros(len(distribution.weight) + high - low)
    for shift in shifts:
        index = shift - low
        weight[index:index + len(distribution.weight)] += 0.25 * distribution.weight
    return Distribution(distribution.start + low * distribution.step, distribution.step, weight)


def add_taps(distribution, taps, centre):
    for tap in taps:
        distribution = add_tap(distribution, tap, centre)
    return distribution


def isi_distribution(taps, cursor, level, step):
    """Neighbours' contribution at a slicer between symbols level and level + 1.

    The slicer's ideal threshold is the DC input at symbol level + 1/2, so
    every neighbour enters against that value, not against zero.
    """
    return add_taps(delta(step), np.delete(taps, cursor), level + 0.5)


def crosstalk_distribution(distribution, taps, aggressors=2):
    """Add each aggressor's symbols, mean removed."""
    for _ in range(aggressors):
        distribution = add_taps(distribution, taps, 1.5)
    return distribution


# Error rate of each side at a threshold
def log_error_below(threshold, mean, distribution, sigma):
    """log P(y < threshold) for y = mean + neighbours + Gaussian noise."""
    values = mean + distribution.values
    used = distribution.weight > 0
    if sigma == 0:
        below = distribution.weight[used & (values < threshold)].sum()
        return np.log(below) if below > 0 else -np.inf
    return logsumexp(np.log(distribution.weight[used])
                     + log_ndtr((threshold - values[used]) / sigma))


def log_error_above(threshold, mean, distribution, sigma):
    if sigma == 0:
        values = mean + distribution.values
        above = distribution.weight[values > threshold].sum()
        return np.log(above) if above > 0 else -np.inf
    mirrored = Distribution(-distribution.start - distribution.step * (len(distribution.weight) - 1),
                            distribution.step, distribution.weight[::-1])
    return log_error_below(-threshold, -mean, mirrored, sigma)


@dataclass
class Eye:
    """One slicer's eye in mV against its ideal threshold."""
    cursor: float
    lower: float            # top of the lower symbol's cloud at the target rate
    upper: float            # bottom of the upper symbol's cloud at the target rate
    inner_lower: float      # the same with no noise and every neighbour at its worst
    inner_upper: float
    sigma: float

    @property
    def centre(self):
        return (self.upper + self.lower) / 2

    @property
    def margin(self):
        return self.margin_at(self.centre)

    def margin_at(self, threshold):
        return min(self.upper - threshold, threshold - self.lower)

    @property
    def inner_eye(self):
        return self.inner_upper - self.inner_lower


def contour(mean, distribution, sigma, side, target=TARGET_BER):
    """Threshold at which one symbol's cloud is crossed with probability target."""
    low_value, high_value = distribution.support()
    if sigma == 0:
        return mean + (low_value if side == "upper" else high_value)

    log_target = np.log(target)
    reach = 40 * sigma
    low = mean + low_value - reach
    high = mean + high_value + reach
    if side == "upper":
        function = lambda threshold: log_error_below(threshold, mean, distribution, sigma) - log_target
    else:
        function = lambda threshold: log_error_above(threshold, mean, distribution, sigma) - log_target
    return brentq(function, low, high, xtol=1e-6 * max(sigma, 1e-3))


def statistical_eye(cursor, neighbours, sigma, target=TARGET_BER):
    """Eye between two adjacent symbols a cursor apart.

    neighbours is the distribution of everything but the cursor and the
    noise, against the ideal threshold.  Each side's rate is conditional on
    the adjacent symbol being sent, so with no neighbours the eye is
    cursor / 2 - Q * sigma on each side, Q = 7.03 at 1e-12.
    """
    upper_mean, lower_mean = cursor / 2, -cursor / 2
    low_value, high_value = neighbours.support()
    return Eye(
        cursor=cursor,
        lower=contour(lower_mean, neighbours, sigma, "lower", target),
        upper=contour(upper_mean, neighbours, sigma, "upper", target),
        inner_lower=lower_mean + high_value,
        inner_upper=upper_mean + low_value,
        sigma=sigma,
    )


def error_rate(eye, neighbours, threshold):
    """Mean of both sides' conditional error rates at a threshold."""
    below = log_error_below(threshold, eye.cursor / 2, neighbours, eye.sigma)
    above = log_error_above(threshold, -eye.cursor / 2, neighbours, eye.sigma)
    return 0.5 * (np.exp(below) + np.exp(above))
