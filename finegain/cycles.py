# ======================================================================
# cycles.py  Clock cycles, inputs and outputs of a record
# ======================================================================

from dataclasses import dataclass

import numpy as np

from .records import RecordError

# ----------------------------------------------------------------------
# Reading instants
# ----------------------------------------------------------------------

OUTPUT_LEAD = 2e-9         # before the end of the amplify phase
HOLD_DELAY  = 20e-9        # after the end of the amplify phase

GAIN_BITS = ("g3", "g2", "g1", "g0")


@dataclass
class Cycle:
    sample_time: float
    end_time:    float
    input:       float
    output:      float
    common_mode: float
    code:        int
    read_time:   float

    @property
    def amplify_time(self):
        return self.end_time - self.sample_time


def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = values[index], values[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (stop - start)


def clock_level(record):
    high = float(np.max(record["clk"]))
    if high <= 0:
        raise RecordError(f"record {record.path} has a clock that never goes high")
    return 0.5 * high


def read_code(record, times, level):
    code = np.zeros(len(times), dtype=int)
    for weight, name in zip((8, 4, 2, 1), GAIN_BITS):
        code += weight * (record.at(name, times) > level)
    return code


def find_cycles(record, read_hold=True):
    level = clock_level(record)
    falling = crossings(record.time, record["clk"], level, rising=False)
    rising = crossings(record.time, record["clk"], level, rising=True)

    # Sampling and closing edges
    after = np.searchsorted(rising, falling, side="right")
    complete = after < len(rising)
    sample_time = falling[complete]
    end_time = rising[after[complete]]

    hold = "holdp" in record and "holdn" in record
    if ("holdp" in record) != ("holdn" in record):
        raise RecordError(f"record {record.path} holds only one of holdp and holdn")
    hold = hold and read_hold
    if hold and not np.all(np.isfinite(record["holdp"]) & np.isfinite(record["holdn"])):
        raise RecordError(f"record {record.path} holds a value that is not finite in holdp or holdn")
    read_time = end_time + HOLD_DELAY if hold else end_time - OUTPUT_LEAD
    inside = read_time <= record.end
    sample_time, end_time, read_time = sample_time[inside], end_time[inside], read_time[inside]

    # Values at the reading instants
    lead_time = end_time - OUTPUT_LEAD
    if "vip" in record and "vin" in record:
        inputs = record.at("vip", sample_time) - record.at("vin", sample_time)
    else:
        inputs = np.full(len(sample_time), np.nan)
    if hold:
        outputs = record.at("holdp", read_time) - record.at("holdn", read_time)
    else:
        outputs = record.at("outp", read_time) - record.at("outn", read_time)
    common = 0.5 * (record.at("outp", lead_time) + record.at("outn", lead_time))

    # A code that changes inside a cycle is marked -1, and such a cycle
    # never enters a gain.
    if all(name in record for name in GAIN_BITS):
        codes = read_code(record, sample_time, level)
        codes[codes != read_code(record, lead_time, level)] = -1
    else:
        codes = np.full(len(sample_time), -1)

    return [Cycle(*values) for values in zip(sample_time.tolist(), end_time.tolist(),
                                             inputs.tolist(), outputs.tolist(),
                                             common.tolist(), codes.tolist(),
                                             read_time.tolist())]
