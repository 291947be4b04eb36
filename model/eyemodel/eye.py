"""Statistical eye"""

from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr, logsumexp, ndtr

TARGET_BER = 1e-12
GAUSSIAN_REACH = 10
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
    """One slicer's eye in mV against its ideal threshold.

    lower and upper are the thresholds at which each side's error rate
    reaches the target, with the dead zone counted as errors.
    """
    cursor: float
    lower: float            # top of the lower symbol's cloud at the target rate, plus the dead zone
    upper: float            # bottom of the upper symbol's cloud at the target rate, less the dead zone
    inner_lower: float      # the cloud's edge with no noise and every neighbour at its worst
    inner_upper: float
    sigma: float
    dead_zone: float = 0.0  # mV either side of the threshold that the slicer does not resolve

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


def convolve_weights(first, second):
    """Convolution of two weight arrays, with no rounding noise in the tails.

    Shifted copies are added in a loop because np.convolve took minutes for
    some array lengths (13201 by 10951) with the NumPy wheel installed here.
    """
    if len(first) < len(second):
        first, second = second, first
    result = np.zeros(len(first) + len(second) - 1)
    for index, value in enumerate(second):
        if value:
            result[index:index + len(first)] += value * first
    return result


def gaussian_kernel(step, sigma, reach=GAUSSIAN_REACH):
    """Probability of each grid bin for Gaussian noise, by the CDF at its edges.

    Only the negative half is computed and mirrored, so the tails keep their
    precision down to the smallest probabilities.
    """
    if sigma == 0:
        return np.ones(1)
    half = int(np.ceil(reach * sigma / step))
    edges = (np.arange(-half, 1) + 0.5) * step / sigma
    lower = np.diff(np.concatenate(([0.0], ndtr(edges[:-1]))))
    centre = 1 - 2 * ndtr(-0.5 * step / sigma)
    return np.concatenate((lower, [centre], lower[::-1]))


def log_crossing(edges, cumulative, target):
    """Edge position where a rising cumulative probability reaches target."""
    above = np.nonzero(cumulative >= target)[0]
    if len(above) == 0:
        raise ValueError("the error rate never reaches the target")
    index = above[0]
    if index == 0:
        return edges[0]
    low, high = np.log(cumulative[index - 1]), np.log(cumulative[index])
    fraction = (np.log(target) - low) / (high - low) if high > low else 1.0
    return edges[index - 1] + fraction * (edges[index] - edges[index - 1])


def contours(cursor, distribution, sigma, target=TARGET_BER):
    """Lower and upper contour of the eye at the target rate.

    The upper symbol's cloud sits at cursor / 2 and the lower one's at
    -cursor / 2.  Each is the distribution plus noise, and the contour is
    where that cloud's tail holds the target probability.
    """
    kernel = gaussian_kernel(distribution.step, sigma)
    half = (len(kernel) - 1) // 2
    cloud = convolve_weights(distribution.weight, kernel)
    values = distribution.start + distribution.step * (np.arange(len(cloud)) - half)
    if sigma == 0:
        upper_edges, lower_edges = values, values
    else:
        upper_edges = values + distribution.step / 2
        lower_edges = values - distribution.step / 2

    upper = cursor / 2 + log_crossing(upper_edges, np.cumsum(cloud), target)
    from_top = np.cumsum(cloud[::-1])
    lower = -cursor / 2 - log_crossing(-lower_edges[::-1], from_top, target)
    return lower, upper


def statistical_eye(cursor, neighbours, sigma, target=TARGET_BER, dead_zone=0.0):
    """Eye between two adjacent symbols a cursor apart.

    neighbours is the distribution of everything but the cursor and the
    noise, against the ideal threshold.  Each side's rate is conditional on
    the adjacent symbol being sent, so with no neighbours the eye is
    cursor / 2 - Q * sigma on each side, Q = 7.03 at 1e-12.  A sample within
    the dead zone d of the threshold t counts as an error on either side, so
    the upper side errs with P(y < t + d) and the lower with P(y > t - d),
    and each contour moves d towards the other.
    """
    if not dead_zone >= 0:
        raise ValueError(f"the dead zone must not be negative, is {dead_zone}")
    upper_mean, lower_mean = cursor / 2, -cursor / 2
    low_value, high_value = neighbours.support()
    lower, upper = contours(cursor, neighbours, sigma, target)
    return Eye(
        cursor=cursor,
        lower=lower + dead_zone,
        upper=upper - dead_zone,
        inner_lower=lower_mean + high_value,
        inner_upper=upper_mean + low_value,
        sigma=sigma,
        dead_zone=dead_zone,
    )


def error_rate(eye, neighbours, threshold):
    """Mean of both sides' conditional error rates at a threshold, the dead zone counted."""
    below = log_error_below(threshold + eye.dead_zone, eye.cursor / 2, neighbours, eye.sigma)
    above = log_error_above(threshold - eye.dead_zone, -eye.cursor / 2, neighbours, eye.sigma)
    return 0.5 * (np.exp(below) + np.exp(above))
