# ============================================================================
#  spread.py   mismatch spread of the smaller of two figures
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import chi2, norm

from cutmargin import CutmarginError

QUADRATURE_POINTS = 96
SAMPLE_COUNT      = 40
SIGMA_COUNT       = 3.0
LOWER_LEVEL       = 0.01
BAND_LEVEL        = 0.99


@dataclass(frozen=True)
class Part:
    """One lobe or written side: nominal value and its deviation per device at one sigma."""
    nominal:    float
    deviations: tuple

    @property
    def sigma(self):
        return math.sqrt(sum(value * value for value in self.deviations))


@dataclass(frozen=True)
class Spread:
    """Mean, sigma and the lower quantile of the sample statistic of a figure."""
    mean:      float
    sigma:     float
    skew:      float
    kurtosis:  float
    quantile:  float
    nominal:   float
    parts:     tuple

    @property
    def shift(self):
        return self.mean - self.nominal


# ----------------------------------------------------------------------------
#  Minimum of two correlated normal figures
# ----------------------------------------------------------------------------

def correlation(first, second):
    if len(first.deviations) != len(second.deviations):
        raise CutmarginError("the two parts have deviations of different devices")
    if first.sigma == 0.0 or second.sigma == 0.0:
        return 0.0
    product = sum(a * b for a, b in zip(first.deviations, second.deviations))
    return max(-1.0, min(1.0, product / (first.sigma * second.sigma)))


def clark_minimum(mean_1, sigma_1, mean_2, sigma_2, rho):
    """Mean and sigma of min(X1, X2) for correlated normal X1 and X2 (Clark, 1961)."""
    spread = math.sqrt(max(sigma_1 ** 2 + sigma_2 ** 2 - 2.0 * rho * sigma_1 * sigma_2, 0.0))
    if spread < 1e-12 * max(sigma_1, sigma_2, 1e-300):
        lower = min(mean_1, mean_2)
        return lower, sigma_1 if mean_1 <= mean_2 else sigma_2
    alpha = (mean_1 - mean_2) / spread
    below, above, density = norm.cdf(-alpha), norm.cdf(alpha), norm.pdf(alpha)
    first = mean_1 * below + mean_2 * above - spread * density
    second = ((mean_1 ** 2 + sigma_1 ** 2) * below + (mean_2 ** 2 + sigma_2 ** 2) * above
              - (mean_1 + mean_2) * spread * density)
    return first, math.sqrt(max(second - first * first, 0.0))


def minimum_moments(mean_1, sigma_1, mean_2, sigma_2, rho, points=QUADRATURE_POINTS):
    """Mean, sigma, skewness and kurtosis of min(X1, X2) by Gauss-Hermite quadrature.

    The minimum has a kink where X1 = X2, which slows the quadrature, so the
    mean and sigma are taken from Clark's closed form and only the shape
    factors from the quadrature.
    """
    nodes, weights = np.polynomial.hermite_e.hermegauss(points)
    weights = weights / weights.sum()
    z_1, z_2 = np.meshgrid(nodes, nodes, indexing="ij")
    weight = np.outer(weights, weights)
    x_1 = mean_1 + sigma_1 * z_1
    x_2 = mean_2 + sigma_2 * (rho * z_1 + math.sqrt(max(1.0 - rho * rho, 0.0)) * z_2)
    low = np.minimum(x_1, x_2)
    mean, sigma = clark_minimum(mean_1, sigma_1, mean_2, sigma_2, rho)
    if sigma == 0.0:
        return mean, 0.0, 0.0, 3.0
    centred = (low - float(np.sum(weight * low))) / sigma
    return mean, sigma, float(np.sum(weight * centred ** 3)), float(np.sum(weight * centred ** 4))


# ----------------------------------------------------------------------------
#  Sample statistic
# ----------------------------------------------------------------------------

def statistic_quantile(mean, sigma, skew, kurtosis, count=SAMPLE_COUNT, sigmas=SIGMA_COUNT, level=LOWER_LEVEL):
    """Lower quantile of mean minus sigmas times the sample sigma over count samples.

    The statistic is taken as normal, with its mean and variance from the
    delta method on the figure's first four moments. The sample sigma carries
    the kurtosis of the figure, which widens the statistic beyond a normal
    figure's.
    """
    if count < 2:
        raise CutmarginError(f"a sample statistic needs 2 samples or more, not {count}")
    if not 0.0 < level < 1.0:
        raise CutmarginError(f"the quantile level must lie between 0 and 1, not {level}")
    if sigma == 0.0:
        return mean - sigmas * 0.0
    expected_sigma = sigma * (1.0 - (kurtosis - 1.0) / (8.0 * count))
    variance_mean = sigma * sigma / count
    variance_sigma = sigma * sigma * (kurtosis - 1.0) / (4.0 * count)
    covariance = sigma * sigma * skew / (2.0 * count)
    variance = variance_mean + sigmas * sigmas * variance_sigma - 2.0 * sigmas * covariance
    return mean - sigmas * expected_sigma + norm.ppf(level) * math.sqrt(max(variance, 0.0))


def minimum_spread(first, second, count=SAMPLE_COUNT, sigmas=SIGMA_COUNT, level=LOWER_LEVEL):
    """Spread of the smaller of two parts, with the lower quantile of its sample statistic."""
    rho = correlation(first, second)
    mean, sigma, skew, kurtosis = minimum_moments(first.nominal, first.sigma, second.nominal, second.sigma, rho)
    quantile = statistic_quantile(mean, sigma, skew, kurtosis, count, sigmas, level)
    return Spread(mean=mean, sigma=sigma, skew=skew, kurtosis=kurtosis, quantile=quantile,
                  nominal=min(first.nominal, second.nominal), parts=(first, second))


def sigma_band(count, kurtosis, level=BAND_LEVEL):
    """Band of the ratio of a sample sigma to the true sigma of a figure of the given kurtosis.

    The sample variance is taken as a scaled chi-square whose degrees of
    freedom match its variance for that kurtosis, count - 1 for a normal
    figure, so a figure with heavier tails gets a wider band.
    """
    if count < 2:
        raise CutmarginError(f"a sample sigma needs 2 samples or more, not {count}")
    if not 0.0 < level < 1.0:
        raise CutmarginError(f"the band level must lie between 0 and 1, not {level}")
    spread = kurtosis / count - (count - 3) / (count * (count - 1))
    if not (math.isfinite(kurtosis) and spread > 0.0):
        raise CutmarginError(f"a kurtosis of {kurtosis} gives no spread of the sample variance over {count} samples")
    freedom = 2.0 / spread
    tail = 0.5 * (1.0 - level)
    return math.sqrt(chi2.ppf(tail, freedom) / freedom), math.sqrt(chi2.ppf(1.0 - tail, freedom) / freedom)


def sample_statistic(values, sigmas=SIGMA_COUNT):
    """Mean minus sigmas times the sample sigma, as the specification's mismatch rows take it."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise CutmarginError(f"a sample statistic needs 2 samples or more, not {values.size}")
    return float(values.mean() - sigmas * values.std(ddof=1))
