# ======================================================================
# post.py  Figures of a bench record for sign-off
# ======================================================================

import argparse
import os
import sys
import warnings
from pathlib import Path

import numpy as np

from . import measure
from .input_charge import input_charge_figures
from .cycles import find_cycles
from .measure import MeasurementError
from .records import RecordError, read_record

# ----------------------------------------------------------------------
# Columns and print format
# ----------------------------------------------------------------------

BASE     = ("time", "clk")
INPUTS   = ("vip", "vin")
BITS     = ("g3", "g2", "g1", "g0")
OUTPUTS  = ("outp", "outn")

COLUMNS = {
    "function":    BASE + INPUTS + BITS + OUTPUTS,
    "column":      BASE + INPUTS + BITS + OUTPUTS,
    "code_change": BASE + INPUTS + BITS + OUTPUTS,
    "linearity":   BASE + INPUTS + BITS + OUTPUTS,
    "settling":    BASE + INPUTS + BITS + OUTPUTS,
    "thd":         BASE + INPUTS + OUTPUTS,
    "startup":     BASE + OUTPUTS + ("vdd",),
    "supply_step": BASE + INPUTS + BITS + OUTPUTS + ("vdd",),
    "wake_up":     BASE + INPUTS + BITS + OUTPUTS + ("pd", "strobe"),
    "input_charge": BASE + ("p1",) + INPUTS + BITS + ("qp", "qn"),
}

# Optional columns, checked when present
OPTIONAL = {
    "wake_up":     ("vdd", "holdp", "holdn"),
}

DECIMALS = {"db": 5, "dbc": 3, "mv": 3, "pct": 5, "vpp": 5, "us": 4, "ns": 3, "cycles": 0,
            "na": 3, "fc": 2, "pf": 4}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(f"usage error, {message}", status=2)


def fail(message, status=1):
    # Equals signs are removed because the sign-off tool also parses
    # name = value lines on stderr, and a path or an exception may hold one.
    print(f"finegain.post: {message}".replace("=", " "), file=sys.stderr)
    sys.exit(status)


def format_figure(name, value):
    unit = next(part for part in reversed(name.split("_")) if part in DECIMALS)
    return f"{name} = {value:.{DECIMALS[unit]}f}"


def figures_for(bench, record, options):
    if bench == "input_charge":
        return input_charge_figures(record)
    cycles = find_cycles(record)
    if bench == "function":
        return measure.function_figures(cycles)
    if bench == "column":
        return measure.column_figures(cycles)
    if bench == "code_change":
        return measure.code_change_figures(cycles)
    if bench == "linearity":
        return measure.linearity_figures(cycles)
    if bench == "settling":
        return measure.settling_figures(cycles)
    if bench == "thd":
        figures = measure.thd_figures(cycles, options.cycles, options.samples, options.skip)

        # The stage's own outputs, 2 ns before the end of the amplify phase,
        # beside the next stage's held samples
        if "holdp" in record:
            outputs = measure.thd_figures(find_cycles(record, read_hold=False), options.cycles,
                                          options.samples, options.skip)
            figures += [("output_" + name, value) for name, value in outputs
                        if name != "fundamental_vpp"]
        return figures
    if bench == "supply_step":
        return measure.supply_step_figures(record, cycles)
    if bench == "wake_up":
        return measure.wake_up_figures(record, cycles)
    return measure.startup_figures(record, cycles)


def main(argv=None):
    parser = Parser(prog="python3 -m finegain.post",
                    description="Print the sign-off figures of one bench record.")
    parser.add_argument("bench", choices=sorted(COLUMNS))
    parser.add_argument("--record", type=Path,
                        help="record to read, by default SIGNOFF_DIR/BENCH.txt")
    parser.add_argument("--cycles", type=int, default=5, help="sine cycles in the THD record (5)")
    parser.add_argument("--samples", type=int, default=32, help="outputs in the THD record (32)")
    parser.add_argument("--skip", type=int, default=3, help="cycles before the THD record (3)")
    options = parser.parse_args(argv)

    path = options.record
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            fail("SIGNOFF_DIR is not set and no record was given")
        path = Path(folder) / f"{options.bench}.txt"

    # Numerical warnings are raised as errors. A printed warning would quote
    # its source line, equals sign included, on stderr.
    try:
        with warnings.catch_warnings(), np.errstate(divide="raise", invalid="raise",
                                                     over="raise", under="ignore"):
            warnings.simplefilter("error")
            record = read_record(path, COLUMNS[options.bench], OPTIONAL.get(options.bench, ()))
            figures = figures_for(options.bench, record, options)
            if not all(np.isfinite(value) for _, value in figures):
                raise MeasurementError("a figure is not a finite number")
            lines = [format_figure(name, value) for name, value in figures]
    except (RecordError, MeasurementError) as error:
        fail(f"{options.bench} gives no figures, because {error}")
    except Exception as error:
        fail(f"{options.bench} gives no figures after an internal "
             f"{error.__class__.__name__} ({error})")

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
