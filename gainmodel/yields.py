# ======================================================================
# yields.py  Mismatch draws, gain-error and step-linearity yield
# ======================================================================

import numpy as np

from .array import CODES, ELEMENT_UNITS, N, P
from .segment import SEGMENT_SLOTS, segment_gains
from .stage import ideal_gain

DRAWS = 10_000
SEED  = 1

GAIN_ERROR_DB   = 0.1
LINEARITY_DB    = 0.04
STRETCH_DB      = 0.02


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


def yield_pct(figures, limit):
    return 100.0 * float(np.mean(figures <= limit))


def merged_figures(stage, errors, amplitude):
    gains = stage.gains(amplitude, merged_errors(errors), read=False)
    return gain_error(gains), line_deviation(gains)


def segment_figures(unit, errors):
    return line_deviation(segment_gains(unit, errors))
