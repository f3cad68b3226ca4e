# ======================================================================
# driver.py  Highest source impedance of the input driver
# ======================================================================
"""Usage: python3 -m finegain.driver FOLDER

FOLDER holds the driver sweep's runs as signoff leaves them in
build/signoff/driver/spec: function, linearity and thd, one
CORNER_rsource_VALUE folder a run with its record. Every record is
measured again. A source impedance holds at a corner when every code's
gain stays within 0.002 dB of its gain with 2 kOhm, the step linearity
within 0.02 dB and THD within -70 dBc, each where the sweep ran it.
"""

import re
import sys
from pathlib import Path

from .cycles import find_cycles
from .measure import MeasurementError, function_figures, linearity_figures, thd_figures
from .post import COLUMNS
from .records import RecordError, read_record

REFERENCE = 2e3            # Ohm
GAIN_LIMIT = 0.002         # dB against the reference
LINEARITY_LIMIT = 0.02     # dB
THD_LIMIT = -70.0          # dBc

RUN_FOLDER = re.compile(r"^(?P<corner>\w+?)_rsource_(?P<value>[0-9.eE+-]+[kK]?)$")


class DriverError(ValueError):
    pass


def ohms(text):
    scale = 1e3 if text[-1] in "kK" else 1.0
    return float(text.rstrip("kK")) * scale


def measure(bench, path):
    record = read_record(path, COLUMNS[bench])
    cycles = find_cycles(record)
    if bench == "function":
        return dict(function_figures(cycles))
    if bench == "linearity":
        return dict(linearity_figures(cycles))
    return dict(thd_figures(cycles))


def runs(folder):
    """Figures of every run, by bench, corner and source impedance."""
    found = {}
    for bench in ("function", "linearity", "thd"):
        bench_folder = Path(folder) / bench
        if not bench_folder.is_dir():
            continue
        for run in sorted(bench_folder.iterdir()):
            match = RUN_FOLDER.match(run.name)
            if not match:
                continue
            try:
                figures = measure(bench, run / f"{bench}.txt")
            except (RecordError, MeasurementError) as error:
                raise DriverError(f"{bench} run {run.name} gives no figures, because {error}") from error
            found.setdefault(bench, {}).setdefault(match["corner"], {})[ohms(match["value"])] = figures
    if "function" not in found:
        raise DriverError(f"{folder} holds no function runs")
    return found


def gain_loss(figures, reference):
    codes = [name for name in figures if name.startswith("gain_db_k")]
    if not codes or any(name not in reference for name in codes):
        raise DriverError("a run and its 2 kOhm reference give different codes")
    return max(abs(figures[name] - reference[name]) for name in codes)


def corner_table(found, corner):
    """Rows of (impedance, gain loss of four codes, of 16 codes, linearity,
    THD, holds) for one corner, None where the sweep did not run."""
    function = found["function"].get(corner, {})
    linearity = found.get("linearity", {}).get(corner, {})
    thd = found.get("thd", {}).get(corner, {})
    if REFERENCE not in function:
        raise DriverError(f"{corner} has no function run at 2 kOhm")
    if linearity and REFERENCE not in linearity:
        raise DriverError(f"{corner} has linearity runs but none at 2 kOhm")

    rows = []
    for impedance in sorted(set(function) | set(linearity) | set(thd)):
        four = (gain_loss(function[impedance], function[REFERENCE])
                if impedance in function else None)
        sixteen = (gain_loss(linearity[impedance], linearity[REFERENCE])
                   if impedance in linearity else None)
        deviation = linearity[impedance]["deviation_db"] if impedance in linearity else None
        distortion = thd[impedance]["thd_dbc"] if impedance in thd else None
        holds = all(value is None or value <= limit for value, limit in
                    ((four, GAIN_LIMIT), (sixteen, GAIN_LIMIT),
                     (deviation, LINEARITY_LIMIT), (distortion, THD_LIMIT)))
        rows.append((impedance, four, sixteen, deviation, distortion, holds))
    return rows


def highest(rows):
    """Highest impedance below which every run holds, with every check run
    at it (function, linearity and THD), or None."""
    best = None
    for impedance, four, sixteen, deviation, distortion, holds in rows:
        if not holds:
            break
        if None not in (four, sixteen, deviation, distortion):
            best = impedance
    return best


def report(folder):
    found = runs(folder)
    lines = []
    stated = []
    for corner in sorted(found["function"]):
        rows = corner_table(found, corner)
        lines.append(f"{corner}")
        lines.append(f"  {'kOhm':>6} {'4 codes dB':>11} {'16 codes dB':>12} {'linearity dB':>13} "
                     f"{'THD dBc':>8}  holds")
        for impedance, four, sixteen, deviation, distortion, holds in rows:
            cells = [f"{impedance / 1e3:6.1f}"]
            for value, width, digits in ((four, 11, 5), (sixteen, 12, 5), (deviation, 13, 5),
                                         (distortion, 8, 2)):
                cells.append(f"{value:{width}.{digits}f}" if value is not None else f"{'-':>{width}}")
            lines.append("  " + " ".join(cells) + ("  yes" if holds else "  no"))
        best = highest(rows)
        stated.append(best)
        lines.append(f"  highest with every check: "
                     + (f"{best / 1e3:.1f} kOhm" if best is not None else "none"))
    if None in stated:
        lines.append("stated source impedance: none, a corner holds at no impedance with every check")
        return lines, False
    lines.append(f"stated source impedance: {min(stated) / 1e3:.1f} kOhm, every corner")
    return lines, True


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lines, complete = report(arguments[0])
    except DriverError as error:
        print(f"finegain.driver: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
