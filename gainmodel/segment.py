# ======================================================================
# segment.py  Capacitor-segment stage for comparison
# ======================================================================

import numpy as np

from .array import CODES, ELEMENT_UNITS
from .stage import ideal_gain

# ----------------------------------------------------------------------
# Assumptions
# ----------------------------------------------------------------------

# The stage of "A 12b 50 MS/s 0.18 um CMOS ADC with highly linear variable
# gain amplifier" (section Proposed VGA scheme, version 1): code k puts
# segments C0 to Ck on the input, every segment goes to signal ground in
# the amplify phase, and the gain is their sum over a fixed CF. Here it is
# built of the merged array's own 10 fF unit for the same gains
# (87.5 + k)/(87.5 - k):
#   CF  87 units and a series half unit, with the 15 merged units, which
#       is the merged stage's feedback at code 0
#   C0  87 units and a series half unit, the merged stage's fixed sampling
#   Ck  whole units, so that C0 + ... + Ck is 87.5 G(k) rounded to a unit
# The segment stage then equals the merged stage at code 0, unit for
# unit, and its unit errors are the merged stage's in the same draw.
FEEDBACK_UNITS = 87.5
FIRST_UNITS    = 87.5


def segment_units():
    codes = np.arange(CODES)
    sampling = FIRST_UNITS + np.round(FEEDBACK_UNITS * ideal_gain(codes) - FIRST_UNITS)
    return np.diff(sampling).astype(int)


# Unit slots of one side in a draw: the merged stage's 178 units, then the
# segments C1 to C15.
MERGED_SLOTS   = int(np.sum(ELEMENT_UNITS))
SEGMENT_SLOTS  = MERGED_SLOTS + int(np.sum(segment_units()))


def half(low, high):
    return low * high / (low + high)


def side_capacitances(unit, errors):
    """CF and the segments C0 to C15 of one side, from unit errors of
    shape (draws, SEGMENT_SLOTS)."""
    units = unit * (1 + errors)
    first = units[:, 0:87].sum(axis=1) + half(units[:, 87], units[:, 88])
    feedback = (units[:, 89:161].sum(axis=1) + half(units[:, 161], units[:, 162])
                + units[:, 163:178].sum(axis=1))
    segments = [first]
    start = MERGED_SLOTS
    for count in segment_units():
        segments.append(units[:, start:start + count].sum(axis=1))
        start += count
    return feedback, np.stack(segments, axis=1)


def segment_gains(unit, errors):
    """Gain per code, shape (draws, 16), from unit errors of shape
    (draws, 2, SEGMENT_SLOTS). Each side's bottom plates go to signal
    ground, so the two sides' gains average."""
    gains = []
    for side in range(2):
        feedback, segments = side_capacitances(unit, errors[:, side, :])
        gains.append(np.cumsum(segments, axis=1) / feedback[:, None])
    return 0.5 * (gains[0] + gains[1])


def input_capacitance(merged_first, merged_last, code):
    """Sampling capacitance that the driver sees on each side. At code 0
    the two stages are the same. Each further segment unit is taken to
    bring what a merged group unit brings in the drawn array (unit, plate
    and track wiring, switch), merged_first and merged_last being the
    merged stage's figures at codes 0 and 15."""
    per_unit = (merged_last - merged_first) / 15
    return merged_first + int(np.sum(segment_units()[:code])) * per_unit
