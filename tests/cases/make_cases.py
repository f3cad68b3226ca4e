#!/usr/bin/env python3
# ======================================================================
# make_cases.py  Generator of the synthetic bench records
# ======================================================================
"""This script generated every record in this folder. They are written in
the format of ngspice's wrdata, which has no comment line.

    function.txt             codes 0, 5, 10 and 15 with known gains, shuffled columns
    function_hold.txt        the same cycles with the next stage's hold columns
    function_one_hold.txt    function_hold.txt without the holdn column
    function_truncated.txt   function.txt cut inside its last row
    function_garbled.txt     function.txt with a value that is not a number
    function_no_outn.txt     function.txt without the outn column
    function_nan.txt         function.txt with a NaN in outp
    function_unpaired.txt    code 10 with a positive input alone
    function_no_code15.txt   codes 0, 5 and 10 only
    column.txt               column run, codes 0 and 15 with known gain, offset and common mode
    column_second.txt        a second draw of it, with offsets and common mode of the other sign
    column_no_code15.txt     column.txt without its code-15 pair
    code_change.txt          codes 15 and 0 for three cycles each, a known error on the first
    header_only.txt          column names and no rows
    linearity.txt            16 codes about a known line, 0.03 dB deviation
    linearity_hold.txt       the same gains after one warm-up cycle, held 1% low
    linearity_truncated.txt  linearity_hold.txt cut inside its last row
    linearity_garbled.txt    linearity_hold.txt with a value that is not a number
    settling_pos.txt         positive step settles worse, positive first
    settling_neg.txt         negative step settles worse, negative first
    thd.txt                  coherent sine with known harmonics
    thd_hold.txt             thd.txt's harmonics in the hold columns, others in the outputs
    thd_incoherent.txt       5.5 sine cycles in 32 samples
    startup.txt              supply ramp and a known common-mode decay
    supply_step.txt          supply up and down at code 15, known misses after each step
    supply_step_late.txt     the same with a miss too near the end of the record
    supply_flat.txt          the same cycles with a supply that never steps
    wake_up.txt              wake-up at code 15, pd falling while clk is high, gain missing last
    wake_up_common.txt       the same with the common mode missing last
    wake_up_late.txt         wake_up.txt's samples, pd falling between a read and its closing edge
    wake_up_unsettled.txt    a miss with one sample left after the counted one
    wake_up_ramp.txt         wake_up.txt after a supply ramp from 0 V
    wake_up_ramping.txt      pd falling while the supply still ramps
    wake_up_vdd_nan.txt      wake_up_ramp.txt with a NaN in vdd
    wake_up_no_fall.txt      pd that never falls
    wake_up_twice.txt        pd that falls, rises and falls again
    wake_up_truncated.txt    wake_up.txt cut inside its last row
    wake_up_garbled.txt      wake_up.txt with a value that is not a number
    wake_up_no_pd.txt        wake_up.txt without the pd column
    back_in_time.txt         time that steps back at line 4
    short_row.txt            a row with one field at line 3
    column_twice.txt         a column name given twice
    spare_nan.txt            NaN in a column that no bench reads

Run it from any folder. An argument names another folder to write to.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from make_input_charge_cases import cases as input_charge_cases

# ----------------------------------------------------------------------
# Bench timing and levels
# ----------------------------------------------------------------------

VDD        = 1.8
SAMPLE     = 600e-9
AMPLIFY    = 400e-9
LONG       = 5e-6
EDGE       = 1e-9
RESET      = 10e-9         # outputs return to common mode in p1
RISE       = 100e-9        # outputs reach their value in p2
HOLD_KICK  = 5e-9
TAIL       = 50e-9
CM         = 0.9


def ideal_gain(code):
    return (87.5 + code) / (87.5 - code)


@dataclass
class Step:
    input:   float
    code:    int
    output:  float
    common:  float = CM
    amplify: float = AMPLIFY
    held:    float = None     # next stage's sample, when it differs from the output


def pair_steps(code, gain, inputs, offset, common=(CM, CM)):
    return [Step(value, code, gain * value + offset, level) for value, level in zip(inputs, common)]


# ----------------------------------------------------------------------
# Record builder
# ----------------------------------------------------------------------

def build(steps, hold_scale=None, cut=None, input_wave=None, supply=None, extra=False,
          times=(), power_down=None, strobe_from=None):
    """Return (names, table) for the steps, one clock cycle each."""
    knots = {name: [] for name in ("clk", "vip", "vin", "g3", "g2", "g1", "g0", "outp", "outn")}
    if hold_scale is not None:
        knots.update(holdp=[], holdn=[])
    if strobe_from is not None:
        knots.update(strobe=[(0.0, 0.0)])

    start = 0.0
    previous_held = (CM, CM)
    for number, step in enumerate(steps):
        bits = [VDD * (step.code >> shift & 1) for shift in (3, 2, 1, 0)]
        final = (step.common + step.output / 2, step.common - step.output / 2)
        levels = {"vip": CM + step.input / 2, "vin": CM - step.input / 2,
                  "g3": bits[0], "g2": bits[1], "g1": bits[2], "g0": bits[3]}
        fall = start + SAMPLE
        end = fall + step.amplify

        # Clock, inputs and bits
        if number == 0:
            knots["clk"].append((0.0, VDD))
            for name, value in levels.items():
                knots[name].append((0.0, value))
        else:
            knots["clk"] += [(start, 0.0), (start + EDGE, VDD)]
            for name, value in levels.items():
                knots[name].append((start + EDGE, value))
        knots["clk"] += [(fall, VDD), (fall + EDGE, 0.0)]
        if strobe_from is not None and number >= strobe_from:
            knots["strobe"] += [(fall + EDGE, 0.0), (fall + 2 * EDGE, VDD),
                                (end - EDGE, VDD), (end, 0.0)]
        for name in levels:
            knots[name].append((end, levels[name]))

        # Output reset and settling
        for name, value in zip(("outp", "outn"), final):
            knots[name] += [(start + RESET, step.common), (fall + EDGE, step.common),
                            (fall + EDGE + RISE, value), (end, value)]

        # The hold copy is scaled at the closing edge, so that a read before
        # the edge gives a wrong gain.
        if hold_scale is not None:
            sample = hold_scale * step.output if step.held is None else step.held
            held = (step.common + sample / 2, step.common - sample / 2)
            for name, value, old, new in zip(("holdp", "holdn"), final, previous_held, held):
                if number == 0:
                    knots[name].append((0.0, old))
                knots[name] += [(fall, old), (fall + EDGE, step.common),
                                (fall + EDGE + RISE, value), (end, value),
                                (end + HOLD_KICK, new)]
            previous_held = held
        start = end

    # Closing rising edge
    knots["clk"] += [(start, 0.0), (start + EDGE, VDD)]
    stop = start + TAIL if cut is None else cut

    # Time grid and columns
    grid = sorted({time for column in knots.values() for time, _ in column if time < stop}
                  | {time for time in times if time < stop} | {stop})
    grid = np.array(grid)
    columns = {}
    for name, column in knots.items():
        times, values = zip(*column)
        columns[name] = np.interp(grid, times, values)
    if input_wave is not None:
        wave = input_wave(grid)
        columns["vip"], columns["vin"] = CM + wave / 2, CM - wave / 2
    if supply is not None:
        columns["vdd"] = supply(grid)
    if power_down is not None:
        columns["pd"] = power_down(grid)
    if extra:
        columns["vcmfb"] = 0.75 + 0.01 * np.sin(grid / 3e-6)
    return ["time", *columns], np.column_stack([grid, *columns.values()])


def render(names, table, order=None):
    order = order or names
    index = [names.index(name) for name in order]
    lines = ["".join(f" {name:<15}" for name in order)]
    for row in table:
        lines.append("".join(f" {row[column]: .8e} " for column in index))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Function and linearity
# ----------------------------------------------------------------------

FUNCTION_ERROR  = {0: 0.002, 5: -0.001, 10: 0.0005, 15: -0.004}
FUNCTION_OFFSET = 0.015
PAIR_SPLIT      = 1e-3     # the two pairs of code 5 differ by this much

SHUFFLED = ["clk", "outn", "time", "g0", "vip", "g1", "vcmfb", "outp", "g2", "vin", "g3"]


def function_steps(without=()):
    def gain(code, scale=1.0):
        return ideal_gain(code) * (1 + FUNCTION_ERROR[code]) * scale

    steps = [Step(0.0, 0, 0.04, 0.86), Step(0.0, 0, 0.04, 0.86)]
    steps += pair_steps(0, gain(0), (0.3, -0.3), FUNCTION_OFFSET, (0.905, 0.897))
    steps += pair_steps(5, gain(5, 1 + PAIR_SPLIT), (-0.3, 0.3), FUNCTION_OFFSET)
    steps += pair_steps(5, gain(5, 1 - PAIR_SPLIT), (0.2, -0.2), FUNCTION_OFFSET)
    steps += pair_steps(10, gain(10), (0.25, -0.25), FUNCTION_OFFSET, (0.9, 0.8875))
    steps += [Step(0.0, 15, 0.0, 0.95)]
    steps += pair_steps(15, gain(15), (-0.35, 0.35), FUNCTION_OFFSET, (0.91, 0.91))
    steps = [step for number, step in enumerate(steps) if number not in without]
    return steps + [Step(0.35, 15, gain(15) * 0.35 + FUNCTION_OFFSET)]


COLUMN_DRAWS = {
    "column.txt":        {"error": (0.002, -0.004), "offset": (0.015, 0.020),
                          "common": ((0.905, 0.897), (0.911, 0.912))},
    "column_second.txt": {"error": (-0.001, 0.003), "offset": (-0.010, -0.006),
                          "common": ((0.893, 0.894), (0.892, 0.892))},
}


def column_steps(error, offset, common, with_code15=True):
    steps = [Step(0.0, 0, 0.0, 0.95)] * 3
    pairs = ((0, 0.3), (15, 0.35)) if with_code15 else ((0, 0.3),)
    for index, (code, value) in enumerate(pairs):
        gain = ideal_gain(code) * (1 + error[index])
        steps += pair_steps(code, gain, (value, -value), offset[index], common[index])
    return steps


def incomplete_cut(steps):
    finished = sum(SAMPLE + step.amplify for step in steps[:-1])
    return finished + SAMPLE + 200e-9


FIRST_ERROR    = 0.004     # relative, first sample after the change to code 15
CHANGE_OFFSET  = 0.002


def code_change_steps():
    steps = [Step(0.0, 0, 0.0)]
    for code, error in ((15, FIRST_ERROR), (0, 0.0)):
        gain = ideal_gain(code) * (1 + FUNCTION_ERROR[code])
        inputs = (0.3, -0.3, 0.3)
        steps += pair_steps(code, gain, inputs, CHANGE_OFFSET, (CM, CM, CM))
        steps[-3].output += error * gain * inputs[0]
    return steps


LINE_DEVIATION = 0.03      # dB
LINE_OFFSET    = 0.01


def linearity_steps(warm_up=2):
    codes = np.arange(16)
    slope, intercept = np.polyfit(codes, 20 * np.log10(ideal_gain(codes)), 1)
    bow = (codes - 7.5) ** 2 - 21.25
    gains_db = slope * codes + intercept + LINE_DEVIATION * bow / np.max(np.abs(bow))

    steps = [Step(0.0, 0, 0.0)] * warm_up
    for code, gain_db in zip(codes, gains_db):
        inputs = (0.3, -0.3) if code % 2 else (-0.3, 0.3)
        steps += pair_steps(int(code), 10 ** (gain_db / 20), inputs, LINE_OFFSET)
    return steps


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

SETTLING_OFFSET = 0.003
STEP_INPUT      = 0.5


def settling_steps(errors, negative_first):
    gain = ideal_gain(15)

    def pair(sign, error):
        value = sign * STEP_INPUT
        return [Step(0.0, 15, 0.0),
                Step(value, 15, gain * value * (1 - error) + SETTLING_OFFSET),
                Step(0.0, 15, 0.0),
                Step(value, 15, gain * value + SETTLING_OFFSET, amplify=LONG)]

    first, second = ((-1, errors["negative"]), (1, errors["positive"]))
    if not negative_first:
        first, second = second, first
    return [Step(0.0, 0, 0.0), Step(0.2, 0, 0.2)] + pair(*first) + pair(*second)


# ----------------------------------------------------------------------
# Harmonic distortion
# ----------------------------------------------------------------------

THD_AMPLITUDE  = 0.5       # V, differential output
THD_OFFSET     = 0.004
THD_HARMONICS  = {2: (-70, 0.3), 3: (-74, -0.7), 7: (-80, 1.1), 10: (-60, 0.0)}
OWN_HARMONICS  = {2: (-100, 0.9), 3: (-90, 0.2), 4: (-110, 0.4), 5: (-84, -1.3)}
THD_SKIP       = 3
THD_SAMPLES    = 32
THD_EXTRA      = 2
PHASE          = 0.4


def thd_record(cycles_in_record, output_harmonics=None):
    """With output_harmonics, the hold columns carry THD_HARMONICS and the
    outputs carry output_harmonics."""
    frequency = cycles_in_record / (THD_SAMPLES * (SAMPLE + AMPLIFY))
    amplitude = THD_AMPLITUDE / ideal_gain(15)

    def wave(time):
        return amplitude * np.sin(2 * math.pi * frequency * time + PHASE)

    def distorted(angle, harmonics):
        value = THD_OFFSET + THD_AMPLITUDE * math.sin(angle)
        for harmonic, (level, phase) in harmonics.items():
            value += THD_AMPLITUDE * 10 ** (level / 20) * math.sin(harmonic * angle + phase)
        return value

    steps = []
    for number in range(THD_SKIP + THD_SAMPLES + THD_EXTRA):
        sample_time = number * (SAMPLE + AMPLIFY) + SAMPLE + EDGE / 2
        angle = 2 * math.pi * frequency * sample_time + PHASE
        output = distorted(angle, THD_HARMONICS)
        if number < THD_SKIP:
            output += 0.05 * (THD_SKIP - number) / THD_SKIP
        if number >= THD_SKIP + THD_SAMPLES:
            output = 0.3
        step = Step(float(wave(sample_time)), 15, output)
        if output_harmonics is not None:
            step.held = output
            step.output = distorted(angle, output_harmonics)
        steps.append(step)
    if output_harmonics is None:
        return build(steps, input_wave=wave)
    return build(steps, hold_scale=1.0, input_wave=wave)


# ----------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------

SUPPLY_TAU     = 1.3e-6
DECAY_START    = 8e-6
DECAY_TAU      = 2.5e-6
DECAY_STEP     = 0.3
STARTUP_CYCLES = 21


def startup_common(end):
    return CM - DECAY_STEP * min(1.0, math.exp(-(end - DECAY_START) / DECAY_TAU))


def startup_record():
    steps = []
    for number in range(STARTUP_CYCLES):
        end = (number + 1) * (SAMPLE + AMPLIFY)
        steps.append(Step(0.0, 0, 0.0, startup_common(end)))
    return build(steps, supply=lambda time: VDD * (1 - np.exp(-time / SUPPLY_TAU)))


# ----------------------------------------------------------------------
# Supply step
# ----------------------------------------------------------------------
# The supply rises in the amplify phase of cycle 3 and falls in that of
# cycle 7. Cycles 3 and 4 miss the common-mode bound after the rise. The
# output of cycle 8 is 3% high, so its pairs with cycles 7 and 9 both read
# 1.5% of gain, and the stage is back from the fall with sample 4.

SUPPLY_LOW     = 1.62
SUPPLY_HIGH    = 1.98
SUPPLY_EDGES   = ((3.61e-6, 3.71e-6), (7.61e-6, 7.71e-6))
SUPPLY_CYCLES  = 12
SUPPLY_OUTPUT  = 0.4       # V, differential
SUPPLY_OFFSET  = 0.004
SUPPLY_COMMON  = {3: 0.95, 4: 0.935, 5: 0.92, 7: 0.91}
SUPPLY_SCALE   = {8: 1.03}


def supply_step_record(late=False, flat=False):
    gain = ideal_gain(15)
    common = dict(SUPPLY_COMMON)
    if late:
        common[10] = 0.95
    steps = []
    for number in range(SUPPLY_CYCLES):
        value = (1 if number % 2 == 0 else -1) * SUPPLY_OUTPUT / gain
        output = gain * value * SUPPLY_SCALE.get(number, 1.0) + SUPPLY_OFFSET
        steps.append(Step(value, 15, output, common.get(number, CM)))

    (up_start, up_end), (down_start, down_end) = SUPPLY_EDGES
    times = [up_start, up_end, down_start, down_end]
    levels = [SUPPLY_LOW, SUPPLY_HIGH, SUPPLY_HIGH, SUPPLY_LOW]
    if flat:
        levels = [VDD] * 4

    def supply(time):
        return np.interp(time, times, levels)

    return build(steps, supply=supply, times=times)


# ----------------------------------------------------------------------
# Wake-up from power-down
# ----------------------------------------------------------------------
# The stage rests at the common mode with no output until pd falls. Sample
# n is the n-th output read after the fall, and WAKE_SAMPLES gives its
# common mode and the scale of its output against the settled 0.4 V. Its
# pair with sample n - 1 reads the mean of the two scales as gain.

WAKE_OUTPUT   = 0.4        # V, differential
WAKE_OFFSET   = 0.003
WAKE_SLEEP    = 3          # cycles in power-down
WAKE_FALL     = 3.3e-6     # 300 ns into the sampling phase of cycle 3
WAKE_LATE     = 3.999e-6   # after cycle 3 is read, before its closing edge
WAKE_AGAIN    = (5.3e-6, 6.3e-6)
WAKE_TAU      = 0.3e-6     # supply ramp, settled before the fall
WAKE_SLOW_TAU = 1.0e-6     # supply ramp, still moving at the fall

WAKE_SAMPLES = {
    # Common mode misses up to sample 3, gain up to sample 4
    "gain":      {"common": (0.78, 0.84, 0.865, 0.885, 0.91, 0.905, 0.9),
                  "scale":  (0.5, 0.8, 0.95, 0.99, 1.0, 1.0, 1.0)},
    # Common mode misses up to sample 5, gain up to sample 3
    "common":    {"common": (1.05, 0.99, 0.95, 0.94, 0.932, 0.912, 0.904, 0.9),
                  "scale":  (0.6, 0.9, 0.99, 1.0, 1.0, 1.004, 1.0, 1.0)},
    # Sample 5 misses, and the record ends one sample after the next
    "unsettled": {"common": (0.78, 0.84, 0.865, 0.885, 0.935, 0.905, 0.9),
                  "scale":  (0.5, 0.8, 0.95, 0.99, 1.0, 1.0, 1.0)},
}


def wake_up_record(samples="gain", sleep=WAKE_SLEEP, fall=WAKE_FALL, again=None, tau=None,
                   sleeping=False):
    gain = ideal_gain(15)
    table = WAKE_SAMPLES[samples]
    steps = []
    for number in range(sleep + len(table["scale"])):
        sign = 1 if number % 2 == 0 else -1
        value = sign * WAKE_OUTPUT / gain
        if number < sleep:
            steps.append(Step(value, 15, 0.0))
            continue
        scale = table["scale"][number - sleep]
        steps.append(Step(value, 15, sign * WAKE_OUTPUT * scale + WAKE_OFFSET,
                          table["common"][number - sleep]))

    # pd follows the supply while it is high
    knots = [(0.0, 1.0)]
    if not sleeping:
        knots += [(fall, 1.0), (fall + EDGE, 0.0)]
    if again is not None:
        knots += [(again[0], 0.0), (again[0] + EDGE, 1.0), (again[1], 1.0),
                  (again[1] + EDGE, 0.0)]
    times, fractions = zip(*knots)

    def supply(time):
        if tau is None:
            return np.full(len(time), VDD)
        return VDD * (1 - np.exp(-time / tau))

    def power_down(time):
        return supply(time) * np.interp(time, times, fractions)

    return build(steps, supply=None if tau is None else supply, times=times,
                 power_down=power_down, strobe_from=sleep)


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def cases():
    steps = function_steps()
    names, table = build(steps, cut=incomplete_cut(steps), extra=True)
    function = render(names, table, SHUFFLED)
    rows = function.split("\n")

    # Damaged copies of the function record
    header = rows[0].split()
    garbled = rows[:]
    fields = garbled[40].split()
    fields[4] = fields[4].replace("e", "x")
    garbled[40] = "  ".join(fields)
    nan = rows[:]
    fields = nan[30].split()
    fields[header.index("outp")] = "nan"
    nan[30] = "  ".join(fields)

    unpaired = function_steps(without={9})
    no_code15 = function_steps(without={10, 11, 12})[:-1]

    yield "function.txt", function
    hold_names, hold_table = build(steps, hold_scale=0.99, cut=incomplete_cut(steps))
    yield "function_hold.txt", render(hold_names, hold_table)
    yield "function_one_hold.txt", render(hold_names, hold_table,
                                          [name for name in hold_names if name != "holdn"])
    yield "function_truncated.txt", function[:-20]
    yield "function_garbled.txt", "\n".join(garbled)
    yield "function_no_outn.txt", render(names, table, [name for name in SHUFFLED if name != "outn"])
    yield "function_nan.txt", "\n".join(nan)
    yield "function_unpaired.txt", render(*build(unpaired, cut=incomplete_cut(unpaired)))
    yield "function_no_code15.txt", render(*build(no_code15))
    for name, draw in COLUMN_DRAWS.items():
        yield name, render(*build(column_steps(**draw)))
    yield "column_no_code15.txt", render(*build(column_steps(**COLUMN_DRAWS["column.txt"],
                                                            with_code15=False)))
    yield "header_only.txt", rows[0] + "\n"
    yield "code_change.txt", render(*build(code_change_steps()))
    yield "linearity.txt", render(*build(linearity_steps()))
    held = render(*build(linearity_steps(warm_up=1), hold_scale=0.99))
    garbled = held.split("\n")
    fields = garbled[60].split()
    fields[3] = fields[3].replace("e", "x")
    garbled[60] = "  ".join(fields)
    yield "linearity_hold.txt", held
    yield "linearity_truncated.txt", held[:-20]
    yield "linearity_garbled.txt", "\n".join(garbled)
    yield "settling_pos.txt", render(*build(settling_steps(
        {"positive": 4e-4, "negative": 1e-4}, negative_first=False)))
    yield "settling_neg.txt", render(*build(settling_steps(
        {"positive": 2e-4, "negative": 3e-4}, negative_first=True)))
    yield "thd.txt", render(*thd_record(5))
    yield "thd_hold.txt", render(*thd_record(5, OWN_HARMONICS))
    yield "thd_incoherent.txt", render(*thd_record(5.5))
    yield "startup.txt", render(*startup_record())
    yield "supply_step.txt", render(*supply_step_record())
    yield "supply_step_late.txt", render(*supply_step_record(late=True))
    yield "supply_flat.txt", render(*supply_step_record(flat=True))
    # Damaged copies of the wake-up record
    wake_up = render(*wake_up_record())
    garbled = wake_up.split("\n")
    fields = garbled[40].split()
    fields[8] = fields[8].replace("e", "x")
    garbled[40] = "  ".join(fields)
    ramp = render(*wake_up_record(tau=WAKE_TAU)).split("\n")
    fields = ramp[2].split()
    fields[ramp[0].split().index("vdd")] = "nan"
    ramp[2] = "  ".join(fields)
    names, table = wake_up_record()

    yield "wake_up.txt", wake_up
    yield "wake_up_common.txt", render(*wake_up_record("common"))
    yield "wake_up_late.txt", render(*wake_up_record(sleep=WAKE_SLEEP + 1, fall=WAKE_LATE))
    yield "wake_up_unsettled.txt", render(*wake_up_record("unsettled"))
    yield "wake_up_ramp.txt", render(*wake_up_record(tau=WAKE_TAU))
    yield "wake_up_ramping.txt", render(*wake_up_record(tau=WAKE_SLOW_TAU))
    yield "wake_up_vdd_nan.txt", "\n".join(ramp)
    yield "wake_up_no_fall.txt", render(*wake_up_record(sleeping=True))
    yield "wake_up_twice.txt", render(*wake_up_record(again=WAKE_AGAIN))
    yield "wake_up_truncated.txt", wake_up[:-20]
    yield "wake_up_garbled.txt", "\n".join(garbled)
    yield "wake_up_no_pd.txt", render(names, table, [name for name in names if name != "pd"])
    yield "back_in_time.txt", " time clk\n 0.0 0.0\n 2e-9 1.8\n 1e-9 1.8\n"
    yield "short_row.txt", " time clk\n 0.0 0.0\n 1e-9\n 2e-9 1.8\n"
    yield "column_twice.txt", " time clk clk\n 0.0 0.0 0.0\n 1e-9 1.8 1.8\n"
    yield "spare_nan.txt", " time clk spare\n 0.0 0.0 nan\n 1e-9 1.8 0.0\n"
    yield from input_charge_cases()


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in cases():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent)
