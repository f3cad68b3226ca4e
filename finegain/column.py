# ======================================================================
# column.py  Spread of the column run over its mismatch draws
# ======================================================================
"""Usage: python3 -m finegain.column FOLDER [FOLDER ...]

Each FOLDER holds the column bench's runs, one CORNER_sample_N folder a
draw with its record column.txt, as signoff leaves them in
build/signoff/column/spec/column. Every record is measured again, and the
spread of each figure is printed for each folder and corner.
"""

import re
import sys
from pathlib import Path

from .cycles import find_cycles
from .measure import MeasurementError, column_figures
from .post import COLUMNS
from .records import RecordError, read_record
from .statistics import StatisticsError, column_statistics

FIGURES = (
    ("vocm_mv",             "Output common-mode error",           "mV"),
    ("gain_error_db_k00",   "Gain error, code 0",                 "dB"),
    ("gain_error_db_k15",   "Gain error, code 15",                "dB"),
    ("offset_mv_k00",       "Output offset, code 0",              "mV"),
    ("offset_mv_k15",       "Output offset, code 15",             "mV"),
    ("offset_input_mv_k00", "Input-referred offset, code 0",      "mV"),
    ("offset_input_mv_k15", "Input-referred offset, code 15",     "mV"),
)

RUN_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


class ColumnError(ValueError):
    pass


def draws(folder):
    """Figures of every draw, by corner and sample number."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ColumnError(f"{folder} is no folder")
    found = {}
    for run in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if not match:
            continue
        corner, sample = match.group(1), int(match.group(2))
        path = run / "column.txt"
        try:
            figures = dict(column_figures(find_cycles(read_record(path, COLUMNS["column"]))))
        except (RecordError, MeasurementError) as error:
            raise ColumnError(f"draw {run.name} gives no figures, because {error}") from error
        found.setdefault(corner, {})[sample] = figures
    if not found:
        raise ColumnError(f"{folder} holds no CORNER_sample_N runs")
    return found


def spread_table(folder):
    lines = []
    for corner, samples in sorted(draws(folder).items()):
        numbers = sorted(samples)
        lines.append(f"{folder}, {corner}, {len(numbers)} draws")
        lines.append(f"  {'figure':<32} {'mean':>9} {'sigma':>9} {'sigma95':>9} "
                     f"{'|mean|+4s':>10} {'worst':>9} {'draw':>5}")
        for name, label, unit in FIGURES:
            spread = column_statistics([samples[number][name] for number in numbers], numbers)
            lines.append(f"  {label + ', ' + unit:<32} {spread.mean:9.4f} {spread.sigma:9.4f} "
                         f"{spread.sigma_upper:9.4f} {spread.mean_plus_4sigma:10.4f} "
                         f"{spread.worst.value:9.4f} {spread.worst.sample:5d}")
    return lines


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    if not folders:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lines = [line for folder in folders for line in spread_table(folder)]
    except (ColumnError, StatisticsError) as error:
        print(f"finegain.column: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
