# ======================================================================
# statistics.py  Spread of one figure over the mismatch samples of a run
# ======================================================================
# The figures of a mismatch run across the column array come one a sample,
# each from its fixed seed. For one figure, column_statistics gives its
# mean, its sample sigma, the one-sided upper confidence bound of that sigma
# (chi-square with N - 1 degrees of freedom), |mean| + 4 times that bound,
# and the worst sample, the one of largest magnitude, with its sign.

import math
import numbers
from collections import namedtuple

import numpy as np
from scipy.stats import chi2

CONFIDENCE = 0.95


class StatisticsError(ValueError):
    pass


Worst = namedtuple("Worst", "value sample")

Spread = namedtuple("Spread", "count mean sigma sigma_upper mean_plus_4sigma worst")
Spread.__doc__ = """Spread of one figure over count samples: mean, sample sigma,
the one-sided upper confidence bound of sigma, |mean| + 4 x that bound, and
the worst sample (a Worst of its signed value and its sample number)."""


# ----------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------

def checked_values(values):
    """The values as a float array, at least two of them, every one a finite
    real number."""
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise StatisticsError(f"the values are no sequence of numbers ({type(values).__name__})")
    values = list(values)
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise StatisticsError(f"value {index} is no number ({value!r})")
        if not math.isfinite(value):
            raise StatisticsError(f"value {index} is not finite ({value})")
    if len(values) < 2:
        raise StatisticsError(f"a sample sigma needs at least 2 values, not {len(values)}")
    return np.array(values, dtype=float)


def checked_samples(samples, count):
    """The sample numbers as a list of ints, one for each value, whole and
    each given once."""
    if isinstance(samples, (str, bytes)) or not hasattr(samples, "__len__"):
        raise StatisticsError(f"the sample numbers are no sequence ({type(samples).__name__})")
    samples = list(samples)
    if len(samples) != count:
        raise StatisticsError(f"{len(samples)} sample numbers for {count} values")
    for sample in samples:
        if isinstance(sample, bool) or not isinstance(sample, numbers.Integral):
            raise StatisticsError(f"sample number {sample!r} is no whole number")
    if len(set(samples)) != len(samples):
        twice = sorted({sample for sample in samples if samples.count(sample) > 1})
        raise StatisticsError(f"sample numbers given twice: {', '.join(map(str, twice))}")
    return [int(sample) for sample in samples]


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def sigma_upper_bound(sigma, count, confidence=CONFIDENCE):
    """One-sided upper confidence bound of a normal spread whose sample
    sigma over count values is sigma: sigma sqrt((N - 1) / q), with q the
    chi-square quantile of N - 1 degrees of freedom at 1 - confidence."""
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 2:
        raise StatisticsError(f"a sample sigma needs at least 2 values, not {count!r}")
    if isinstance(sigma, bool) or not isinstance(sigma, numbers.Real) \
            or not math.isfinite(sigma) or sigma < 0:
        raise StatisticsError(f"sigma {sigma!r} is no spread")
    if not 0 < confidence < 1:
        raise StatisticsError(f"confidence {confidence} is not between 0 and 1")
    freedom = count - 1
    return float(sigma) * math.sqrt(freedom / float(chi2.ppf(1 - confidence, freedom)))


def worst_sample(values, samples):
    """The value of largest magnitude with its sign, and its sample number.
    Of values of equal magnitude, the first given is taken."""
    values = checked_values(values)
    samples = checked_samples(samples, len(values))
    index = int(np.argmax(np.abs(values)))
    return Worst(float(values[index]), samples[index])


def column_statistics(values, samples, confidence=CONFIDENCE):
    """Spread of one figure from its signed values and the sample number of
    each (the same order)."""
    values = checked_values(values)
    samples = checked_samples(samples, len(values))
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    upper = sigma_upper_bound(sigma, len(values), confidence)
    return Spread(count=len(values), mean=mean, sigma=sigma, sigma_upper=upper,
                  mean_plus_4sigma=abs(mean) + 4 * upper,
                  worst=worst_sample(values, samples))
