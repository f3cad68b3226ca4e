# ======================================================================
# measure.py  Gain, settling, THD, start-up, supply and wake-up figures
# ======================================================================

import math
from collections import namedtuple

import numpy as np

from .cycles import clock_level, crossings

# ----------------------------------------------------------------------
# Targets and limits of the method
# ----------------------------------------------------------------------

GAIN_OFFSET      = 87.5        # G(k) = (87.5 + k)/(87.5 - k)
CODES            = 16
COMMON_MODE      = 0.9         # V
WARM_UP_INPUT    = 1e-3        # V, smaller inputs are skipped
FUNCTION_CODES   = (0, 5, 10, 15)
COLUMN_CODES     = (0, 15)
SETTLING_CODE    = 15
CHANGE_RUNS      = 2           # code changes in the code_change bench
NORMAL_AMPLIFY   = 400e-9      # s
LONG_AMPLIFY     = 4e-6        # s, shortest long phase
SAME_INPUT       = 1e-3        # relative, normal against long step
COHERENCE_LEAK   = 1e-6        # input power outside bin M over bin M
HARMONICS        = range(2, 10)
LISTED_HARMONICS = range(2, 6)  # printed one by one
RAMP_WINDOW      = 1e-3        # V from the final supply
STARTUP_PHASES   = 10
STEP_CODE        = 15
STEP_START       = 0.1         # of the supply step, where it begins
COMMON_MODE_LIMIT = 30e-3      # V
GAIN_LIMIT       = 0.1         # dB
RECOVERED_TAIL   = 2           # samples within both bounds at the end of a window
WAKE_CODE        = 15
WAKE_TAIL        = 2           # samples within both bounds after the counted one


class MeasurementError(ValueError):
    pass


IdealTable = namedtuple("IdealTable", "codes gain gain_db slope_db intercept_db deviation_db")


def ideal_gain(code):
    return (GAIN_OFFSET + code) / (GAIN_OFFSET - code)


def line_fit(codes, gains_db):
    codes = np.asarray(codes, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    matrix = np.column_stack([codes, np.ones_like(codes)])
    (slope, intercept), *_ = np.linalg.lstsq(matrix, gains_db, rcond=None)
    return slope, intercept, gains_db - (slope * codes + intercept)


def ideal_table():
    codes = np.arange(CODES)
    gain = ideal_gain(codes)
    gain_db = 20 * np.log10(gain)
    slope, intercept, residual = line_fit(codes, gain_db)
    return IdealTable(codes, gain, gain_db, slope, intercept, float(np.max(np.abs(residual))))


# ----------------------------------------------------------------------
# Gain per code
# ----------------------------------------------------------------------

def measured_cycles(cycles):
    return [cycle for cycle in cycles if abs(cycle.input) >= WARM_UP_INPUT]


def code_runs(cycles):
    measured = measured_cycles(cycles)
    if not measured:
        raise MeasurementError(f"no cycle has an input of {WARM_UP_INPUT * 1e3:g} mV or more")

    runs = []
    for cycle in measured:
        if cycle.code < 0:
            raise MeasurementError(f"the gain code changes inside the cycle sampled at "
                                   f"{cycle.sample_time * 1e6:.3f} us")
        if runs and runs[-1][0] == cycle.code:
            runs[-1][1].append(cycle)
        else:
            runs.append((cycle.code, [cycle]))
    return runs, measured


def pair_gain(code, first, second):
    if first.input * second.input >= 0:
        raise MeasurementError(f"code {code} has a pair without a positive and a "
                               f"negative input at {first.sample_time * 1e6:.3f} us")
    return (first.output - second.output) / (first.input - second.input)


def gain_per_code(cycles):
    runs, measured = code_runs(cycles)

    # Gain of each pair
    ratios = {}
    for code, run in runs:
        if len(run) % 2:
            raise MeasurementError(f"code {code} has an incomplete pair, with an odd number "
                                   f"of cycles from {run[0].sample_time * 1e6:.3f} us")
        for first, second in zip(run[0::2], run[1::2]):
            ratios.setdefault(code, []).append(pair_gain(code, first, second))

    gains = {code: float(np.mean(values)) for code, values in sorted(ratios.items())}
    for code, gain in gains.items():
        if gain <= 0:
            raise MeasurementError(f"code {code} has a gain of the wrong sign")
    return gains, measured


def gain_figures(gains, measured):
    error_db = max(abs(20 * math.log10(gain / ideal_gain(code))) for code, gain in gains.items())
    vocm_mv = max(abs(cycle.common_mode - COMMON_MODE) for cycle in measured) * 1e3
    return error_db, vocm_mv


def function_figures(cycles):
    gains, measured = gain_per_code(cycles)
    missing = [str(code) for code in FUNCTION_CODES if code not in gains]
    if missing:
        raise MeasurementError(f"the record has no measured cycles at code {', '.join(missing)}")
    error_db, vocm_mv = gain_figures(gains, measured)

    figures = [("gain_error_db", error_db), ("vocm_error_mv", vocm_mv)]
    figures += [(f"gain_db_k{code:02d}", 20 * math.log10(gain)) for code, gain in gains.items()]
    return figures


def linearity_figures(cycles):
    gains, measured = gain_per_code(cycles)
    missing = [str(code) for code in range(CODES) if code not in gains]
    if missing:
        raise MeasurementError(f"the record has no measured cycles at code {', '.join(missing)}")
    codes = list(gains)
    gains_db = [20 * math.log10(gain) for gain in gains.values()]
    _, _, residual = line_fit(codes, gains_db)
    error_db, _ = gain_figures(gains, measured)

    figures = [("deviation_db", float(np.max(np.abs(residual)))), ("gain_error_db", error_db)]
    figures += [(f"gain_db_k{code:02d}", value) for code, value in zip(codes, gains_db)]
    return figures


# ----------------------------------------------------------------------
# Short run across a column array
# ----------------------------------------------------------------------
# Signed figures of one mismatch draw, so that the spread over many draws
# keeps its mean. The offset is the output of the line through the pair
# at zero input. The common mode is read in the last cycle, where the
# draw's own offset has settled furthest.

def column_figures(cycles):
    runs, measured = code_runs(cycles)
    pairs = {}
    for code, run in runs:
        if len(run) != 2:
            raise MeasurementError(f"code {code} is held for {len(run)} measured cycles from "
                                   f"{run[0].sample_time * 1e6:.3f} us, not 2")
        if code in pairs:
            raise MeasurementError(f"code {code} is held in two runs")
        pairs[code] = run
    missing = [str(code) for code in COLUMN_CODES if code not in pairs]
    if missing:
        raise MeasurementError(f"the record has no measured pair at code {', '.join(missing)}")

    figures, gain_errors = [], []
    for code in COLUMN_CODES:
        first, second = pairs[code]
        gain = pair_gain(code, first, second)
        if gain <= 0:
            raise MeasurementError(f"code {code} has a gain of the wrong sign")
        offset = first.output - gain * first.input
        error_db = 20 * math.log10(gain / ideal_gain(code))
        common = 0.5 * (first.common_mode + second.common_mode) - COMMON_MODE
        gain_errors.append(error_db)
        figures += [(f"gain_error_db_k{code:02d}", error_db),
                    (f"vocm_mv_k{code:02d}", common * 1e3),
                    (f"offset_mv_k{code:02d}", offset * 1e3),
                    (f"offset_input_mv_k{code:02d}", offset / gain * 1e3)]

    last_mv = (measured[-1].common_mode - COMMON_MODE) * 1e3
    return [("gain_error_db", max(abs(value) for value in gain_errors)),
            ("vocm_error_mv", abs(last_mv)),
            ("vocm_mv", last_mv)] + figures


# ----------------------------------------------------------------------
# Code taken between cycles
# ----------------------------------------------------------------------
# Each code is held for three cycles at +x, -x and +x. The pair that holds
# the first sample after the change is compared with the pair after it, so
# a first sample taken with the old code, or a held sample disturbed by the
# new one, shows as a difference between the two gains.

def code_change_figures(cycles):
    runs, measured = code_runs(cycles)
    if len(runs) < CHANGE_RUNS:
        raise MeasurementError(f"the record has {len(runs)} runs of one code and needs "
                               f"{CHANGE_RUNS}")

    figures = []
    change_db, error_db = 0.0, 0.0
    for code, run in runs:
        if len(run) != 3:
            raise MeasurementError(f"code {code} is held for {len(run)} measured cycles from "
                                   f"{run[0].sample_time * 1e6:.3f} us, not 3")
        first, second, third = run
        entering = pair_gain(code, first, second)
        settled = pair_gain(code, third, second)
        if entering <= 0 or settled <= 0:
            raise MeasurementError(f"code {code} has a gain of the wrong sign")
        change_db = max(change_db, abs(20 * math.log10(entering / settled)))
        error_db = max(error_db, abs(20 * math.log10(settled / ideal_gain(code))))
        figures.append((f"first_db_k{code:02d}", 20 * math.log10(entering)))

    vocm_mv = max(abs(cycle.common_mode - COMMON_MODE) for cycle in measured) * 1e3
    return [("first_sample_db", change_db), ("gain_error_db", error_db),
            ("vocm_error_mv", vocm_mv)] + figures


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

def settling_figures(cycles):
    steps = [cycle for cycle in measured_cycles(cycles) if cycle.code == SETTLING_CODE]
    normal = [cycle for cycle in steps
              if 0.75 * NORMAL_AMPLIFY <= cycle.amplify_time <= 1.25 * NORMAL_AMPLIFY]
    long = [cycle for cycle in steps if cycle.amplify_time >= LONG_AMPLIFY]

    errors = {}
    for sign, label in ((1, "positive"), (-1, "negative")):
        short_step = next((cycle for cycle in normal if cycle.input * sign > 0), None)
        long_step = next((cycle for cycle in long if cycle.input * sign > 0), None)
        if short_step is None or long_step is None:
            phase = "normal" if short_step is None else "long"
            raise MeasurementError(f"the record has no {phase} amplify phase with a {label} "
                                   f"input at code {SETTLING_CODE}")
        if abs(short_step.input - long_step.input) > SAME_INPUT * abs(long_step.input):
            raise MeasurementError(f"the {label} steps of the normal and the long amplify "
                                   f"phase have different inputs")

        # The normal output is scaled to the long step's input. A small
        # source difference then does not read as settling error.
        normal_output = short_step.output * long_step.input / short_step.input
        if long_step.output == 0:
            raise MeasurementError(f"the {label} long step has no output")
        errors[label] = abs(normal_output - long_step.output) / abs(long_step.output) * 100

    return [("error_pct", max(errors.values())),
            ("error_pos_pct", errors["positive"]),
            ("error_neg_pct", errors["negative"])]


# ----------------------------------------------------------------------
# Harmonic distortion
# ----------------------------------------------------------------------

def bin_powers(samples):
    spectrum = np.fft.rfft(samples)
    power = 2 * np.abs(spectrum) ** 2
    power[0] /= 2
    if len(samples) % 2 == 0:
        power[-1] /= 2
    return power / len(samples) ** 2


def folded_bin(harmonic, cycles_in_record, samples):
    position = harmonic * cycles_in_record % samples
    return min(position, samples - position)


def thd_figures(cycles, cycles_in_record=5, samples=32, skip=3):
    if samples < 4 or skip < 0 or not 0 < cycles_in_record < samples / 2:
        raise MeasurementError(f"{cycles_in_record} cycles in {samples} samples is no valid record")
    if math.gcd(cycles_in_record, samples) != 1:
        raise MeasurementError(f"{cycles_in_record} cycles in {samples} samples are not coprime")
    if len(cycles) < skip + samples:
        raise MeasurementError(f"the record has {len(cycles)} cycles and needs {skip + samples}")
    chosen = cycles[skip:skip + samples]
    inputs = np.array([cycle.input for cycle in chosen])
    outputs = np.array([cycle.output for cycle in chosen])
    if not np.all(np.isfinite(inputs)):
        raise MeasurementError("the record has no input columns")

    # Coherence of the sampled input
    power = bin_powers(inputs)
    fundamental = power[cycles_in_record]
    leak = np.sum(power[1:]) - fundamental
    if fundamental <= 0 or leak > COHERENCE_LEAK * fundamental:
        raise MeasurementError(f"the sampled input is not a coherent sine of "
                               f"{cycles_in_record} cycles in {samples} samples")

    # Harmonics folded into the first Nyquist zone
    bins = {folded_bin(harmonic, cycles_in_record, samples) for harmonic in HARMONICS}
    if bins & {0, cycles_in_record}:
        raise MeasurementError(f"a harmonic folds onto DC or the fundamental with "
                               f"{cycles_in_record} cycles in {samples} samples")
    power = bin_powers(outputs)
    harmonic_power = sum(power[index] for index in bins)
    if power[cycles_in_record] <= 0 or harmonic_power <= 0:
        raise MeasurementError("the output spectrum has no fundamental or no harmonic power")

    thd_dbc = 10 * math.log10(harmonic_power / power[cycles_in_record])
    vpp = 2 * math.sqrt(2 * power[cycles_in_record])
    figures = [("thd_dbc", thd_dbc), ("fundamental_vpp", vpp)]

    # Single harmonics
    for harmonic in LISTED_HARMONICS:
        level = power[folded_bin(harmonic, cycles_in_record, samples)]
        if level <= 0:
            raise MeasurementError(f"the output spectrum has no power at harmonic {harmonic}")
        figures.append((f"hd{harmonic}_dbc", 10 * math.log10(level / power[cycles_in_record])))
    return figures


# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

def ramp_end(record):
    time, supply = record.time, record["vdd"]
    distance = np.abs(supply - supply[-1]) - RAMP_WINDOW
    first = int(np.flatnonzero(distance <= 0)[0])
    if first == 0:
        return float(time[0])
    before, after = distance[first - 1], distance[first]
    return float(time[first - 1] + before * (time[first] - time[first - 1]) / (before - after))


def startup_figures(record, cycles):
    # Only amplify phases that begin after the ramp count, so that none of
    # the ten is helped along by the ramp itself.
    settled = ramp_end(record)
    phases = [cycle for cycle in cycles if cycle.sample_time > settled]
    if len(phases) < STARTUP_PHASES:
        raise MeasurementError(f"the record has {len(phases)} amplify phases after the supply ramp "
                               f"and needs {STARTUP_PHASES}")

    errors_mv = [abs(cycle.common_mode - COMMON_MODE) * 1e3 for cycle in phases]
    figures = [(f"phase_{number:02d}_mv", error) for number, error in enumerate(errors_mv, start=1)]
    tenth = phases[STARTUP_PHASES - 1]
    figures += [("measure_time_us", tenth.end_time * 1e6),
                ("vocm_error_mv", errors_mv[STARTUP_PHASES - 1])]
    return figures


# ----------------------------------------------------------------------
# Supply step
# ----------------------------------------------------------------------
# Sample n after a step is the n-th output read after the supply has
# moved a tenth of the step. Its gain comes from the pair that it forms
# with the sample before it, so that the output offset cancels.

def supply_steps(record):
    time, supply = record.time, record["vdd"]
    low, high = float(np.min(supply)), float(np.max(supply))
    if high - low < 0.1:
        raise MeasurementError(f"the supply moves by {(high - low) * 1e3:.1f} mV, which is no step")

    middle = 0.5 * (low + high)
    rising = crossings(time, supply, middle, rising=True)
    falling = crossings(time, supply, middle, rising=False)
    if len(rising) != 1 or len(falling) != 1 or rising[0] > falling[0]:
        raise MeasurementError(f"the supply crosses its middle {len(rising)} times up and "
                               f"{len(falling)} times down, not once up and then once down")

    starts = []
    for crossing, level in ((rising[0], low + STEP_START * (high - low)),
                            (falling[0], high - STEP_START * (high - low))):
        edges = crossings(time, supply, level, rising=level < middle)
        edges = edges[edges <= crossing]
        if not len(edges):
            raise MeasurementError(f"the supply step at {crossing * 1e6:.3f} us has no start")
        starts.append(float(edges[-1]))
    return starts


def pair_errors(samples, code, wrong_sign_misses=False):
    """Common-mode error (V) and gain error (dB) of every sample after the first.

    A pair with a gain of the wrong sign is an error, or with
    wrong_sign_misses a miss whose gain error is None."""
    errors = []
    for previous, cycle in zip(samples, samples[1:]):
        gain = pair_gain(code, previous, cycle)
        common = abs(cycle.common_mode - COMMON_MODE)
        if gain <= 0 and wrong_sign_misses:
            errors.append((common, None))
            continue
        if gain <= 0:
            raise MeasurementError(f"the pair read at {cycle.sample_time * 1e6:.3f} us has a "
                                   f"gain of the wrong sign")
        errors.append((common, abs(20 * math.log10(gain / ideal_gain(code)))))
    return errors


def last_miss(errors):
    """Number of the last pair that misses a bound, counted from 1, or 0."""
    misses = [number for number, (common, error_db) in enumerate(errors, start=1)
              if common > COMMON_MODE_LIMIT or error_db is None or error_db > GAIN_LIMIT]
    return misses[-1] if misses else 0


def recovery(samples):
    """Number of the last sample that misses a bound, and the worst errors."""
    errors = pair_errors(samples, STEP_CODE)
    common_mv = max((common * 1e3 for common, _ in errors), default=0.0)
    error_db = max((error_db for _, error_db in errors), default=0.0)
    return last_miss(errors), common_mv, error_db


def supply_step_figures(record, cycles):
    starts = supply_steps(record)
    ends = [starts[1], record.end]

    results = {}
    for label, start, end in zip(("up", "down"), starts, ends):
        before = [cycle for cycle in cycles if cycle.end_time <= start]
        after = [cycle for cycle in cycles if start < cycle.end_time <= end]
        if not before:
            raise MeasurementError(f"the record reads no sample before the step {label}")
        window = [before[-1]] + after
        if any(cycle.code != STEP_CODE for cycle in window):
            raise MeasurementError(f"a sample around the step {label} is not at code {STEP_CODE}")
        if any(abs(cycle.input) < WARM_UP_INPUT for cycle in window):
            raise MeasurementError(f"a sample around the step {label} has no input")

        last_miss, common_mv, error_db = recovery(window)
        if len(after) - last_miss < RECOVERED_TAIL:
            raise MeasurementError(f"the stage is not back within {COMMON_MODE_LIMIT * 1e3:g} mV "
                                   f"and {GAIN_LIMIT:g} dB for {RECOVERED_TAIL} samples before "
                                   f"the record's {len(after)} samples after the step {label} end")
        results[label] = (last_miss, common_mv, error_db)

    up, down = results["up"], results["down"]
    return [("recovery_cycles", max(up[0], down[0])),
            ("vocm_error_mv", max(up[1], down[1])),
            ("gain_error_db", max(up[2], down[2])),
            ("recovery_up_cycles", up[0]), ("recovery_down_cycles", down[0]),
            ("vocm_error_up_mv", up[1]), ("vocm_error_down_mv", down[1]),
            ("gain_error_up_db", up[2]), ("gain_error_down_db", down[2])]


# ----------------------------------------------------------------------
# Wake-up from power-down
# ----------------------------------------------------------------------
# Sample 1 is the first output read after pd falls. It has no gain of its
# own, because its pair would hold a sample read in power-down, so it
# always counts as a miss. Until the stage leaves power-down the next
# stage keeps its last sample, which may even pair with the first new one
# at the right gain, so a sample counts only where strobe rose in its
# amplify phase, and a pair only of two such samples. A pair of the wrong
# sign after pd falls is a miss and not an error. The count is in rising
# clock edges from the fall of pd to the edge that ends the counted
# sample's amplify phase.

def power_down_fall(record):
    high = float(np.max(record["pd"]))
    if high <= 0:
        raise MeasurementError("pd is never high")
    falls = crossings(record.time, record["pd"], 0.5 * high, rising=False)
    if len(falls) != 1:
        raise MeasurementError(f"pd falls {len(falls)} times in the record, not once")
    return float(falls[0])


def fresh(record, cycle):
    """Whether the next stage took a new sample in the cycle's amplify phase."""
    inside = (record.time >= cycle.sample_time) & (record.time <= cycle.end_time)
    return bool(np.any(record["strobe"][inside] > 0.5 * float(np.max(record["strobe"]))))


def wake_up_figures(record, cycles):
    fall = power_down_fall(record)
    if float(np.max(record["strobe"])) <= 0:
        raise MeasurementError("strobe never rises")
    if "vdd" in record and ramp_end(record) > fall:
        raise MeasurementError(f"the supply is still ramping when pd falls at "
                               f"{fall * 1e6:.3f} us")
    edges = crossings(record.time, record["clk"], clock_level(record), rising=True)
    if not np.any(edges <= fall):
        raise MeasurementError(f"the clock has no rising edge before pd falls at "
                               f"{fall * 1e6:.3f} us")

    # Samples read after the fall
    samples = [cycle for cycle in cycles if cycle.read_time > fall]
    if any(cycle.code != WAKE_CODE for cycle in samples):
        raise MeasurementError(f"a sample after pd falls is not at code {WAKE_CODE}")
    if any(abs(cycle.input) < WARM_UP_INPUT for cycle in samples):
        raise MeasurementError("a sample after pd falls has no input")
    # A sample whose amplify phase had no strobe is the next stage's old one.
    taken = [fresh(record, cycle) for cycle in samples]
    errors = []
    for index, (previous, cycle) in enumerate(zip(samples, samples[1:]), start=1):
        if taken[index - 1] and taken[index]:
            errors += pair_errors([previous, cycle], WAKE_CODE, wrong_sign_misses=True)
        else:
            errors.append((abs(cycle.common_mode - COMMON_MODE), None))

    # Counted sample and the settled ones after it
    counted = last_miss(errors) + 1
    if len(samples) - counted - 1 < WAKE_TAIL:
        raise MeasurementError(f"the stage does not stay within {COMMON_MODE_LIMIT * 1e3:g} mV "
                               f"and {GAIN_LIMIT:g} dB for {WAKE_TAIL} samples after the "
                               f"counted one in the record's {len(samples)} samples after "
                               f"pd falls")
    common, error_db = errors[counted - 1]
    cycles_to_wake = int(np.count_nonzero((edges > fall) & (edges <= samples[counted].end_time)))
    clock_ns = (fall - float(edges[edges <= fall][-1])) * 1e9

    figures = [("wake_up_cycles", cycles_to_wake),
               ("vocm_error_mv", common * 1e3),
               ("gain_error_db", error_db),
               ("pd_fall_us", fall * 1e6),
               ("pd_clock_ns", clock_ns),
               ("sample_01_mv", abs(samples[0].common_mode - COMMON_MODE) * 1e3)]
    for number, (common, error_db) in enumerate(errors, start=2):
        figures.append((f"sample_{number:02d}_mv", common * 1e3))
        if error_db is not None:
            figures.append((f"sample_{number:02d}_db", error_db))
    return figures
