# ======================================================================
# __init__.py  Error and noise model of the fine-gain stage
# ======================================================================

from .array import MergedArray
from .stage import Amplifier, Stage, ideal_gain

__all__ = ["Amplifier", "MergedArray", "Stage", "ideal_gain"]
