# ======================================================================
# yields.py  Mismatch draws, gain-error and step-linearity yield
# ======================================================================

import math

import numpy as np
from scipy.stats import beta

from .array import CODES, ELEMENT_UNITS, N, P
from .segment import SEGMENT_SLOTS, segment_gains
from .stage import ideal_gain

DRAWS = 10_000
SEED  = 1

GAIN_ERROR_DB   = 0.1
LINEARITY_DB    = 0.04
STRETCH_DB      = 0.02

# Confidence of the one-sided lower bound stated beside each yield
CONFIDENCE = 0.95


class YieldError(ValueError):
    pass


def unit_errors(sigma, draws=DRAWS, seed=SEED):
    """Relative error of every unit, shape (draws, 2 sides, SEGMENT_SLOTS)."""
    generator = np.random.default_rng(seed)
    return generator.normal(0.0, sigma, size=(draws, 2, SEGMENT_SLOTS))


def merged_errors(errors):
    """Relative error of each element of the merged array, the mean of its
    units' errors, by side."""
    bounds = np.concatenate([[0], np.cumsum(ELEMENT_UNITS)])
    by_side = {}
    for index, side in enumerate((P, N)):
        columns = [errors[:, index, start:stop].mean(axis=1)
                   for start, stop in zip(bounds[:-1], bounds[1:])]
        by_side[side] = np.stack(columns, axis=1)
    return by_side


# ----------------------------------------------------------------------
# Figures of a set of draws
# ----------------------------------------------------------------------

def line_deviation(gains):
    """Largest deviation in dB of each draw's 16 codes from its own
    least-squares line in dB."""
    codes = np.arange(CODES, dtype=float)
    design = np.column_stack([codes, np.ones(CODES)])
    projection = design @ np.linalg.pinv(design)
    gains_db = 20 * np.log10(gains)
    residual = gains_db - gains_db @ projection.T
    return np.max(np.abs(residual), axis=-1)


def gain_error(gains):
    ideal = ideal_gain(np.arange(CODES))
    return np.max(np.abs(20 * np.log10(gains / ideal)), axis=-1)


def passing(figures, limit):
    """Number of draws whose figure is within the limit, and of all draws.
    A draw whose figure is not a number does not pass."""
    figures = np.asarray(figures)
    return int(np.count_nonzero(figures <= limit)), int(figures.size)


def yield_pct(figures, limit):
    return 100.0 * float(np.mean(figures <= limit))


def lower_bound_pct(passed, draws, confidence=CONFIDENCE):
    """One-sided lower confidence bound of a yield in %, from passed of draws
    independent draws (Clopper-Pearson): the yield whose chance of passing
    at least as many draws is 1 - confidence. It is 0 when no draw passes,
    and (1 - confidence)^(1/draws) when every draw does."""
    if not all(isinstance(count, (int, np.integer)) and not isinstance(count, bool)
               for count in (passed, draws)):
        raise YieldError(f"{passed} of {draws} draws is no count")
    passed, draws = int(passed), int(draws)
    if draws < 1:
        raise YieldError("no draws, so no yield and no bound")
    if not 0 <= passed <= draws:
        raise YieldError(f"{passed} of {draws} draws cannot pass")
    if not 0 < confidence < 1:
        raise YieldError(f"confidence {confidence} is not between 0 and 1")
    if passed == 0:
        return 0.0
    return 100.0 * float(beta.ppf(1 - confidence, passed, draws - passed + 1))


def floor_to(value, decimals):
    """value rounded down to decimals places, so that a lower bound printed
    with them is not rounded up past a limit."""
    scale = 10 ** decimals
    return math.floor(value * scale) / scale


def merged_figures(stage, errors, amplitude):
    gains = stage.gains(amplitude, merged_errors(errors), read=False)
    return gain_error(gains), line_deviation(gains)


def segment_figures(unit, errors):
    return line_deviation(segment_gains(unit, errors))
