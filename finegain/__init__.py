# ======================================================================
# __init__.py  Measurement code of the fine-gain stage
# ======================================================================

from .measure import ideal_gain, ideal_table, line_fit
from .records import read_record

__all__ = ["ideal_gain", "ideal_table", "line_fit", "read_record"]
