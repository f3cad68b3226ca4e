# ======================================================================
# bench.py  Block runs, stage parameters and the two command benches
# ======================================================================

import math
import os
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from finegain.cycles import HOLD_DELAY, OUTPUT_LEAD, crossings, find_cycles
from finegain.measure import gain_per_code
from finegain.records import read_record

from . import segment, sndr, yields
from .array import (CODES, ELEMENT_UNITS, MergedArray, contributions, input_capacitance,
                    output_wiring)
from .blocks import BlockError, run_deck
from .kit import read_kit
from .netlist import NetlistError, capacitances, read_netlist, subcircuit
from .stage import Amplifier, Stage, ideal_gain

ROOT    = Path(__file__).resolve().parent.parent
DECKS   = ROOT / "benches" / "model"
TOP     = ROOT / "cells" / "finegain.spice"
NEXT    = ROOT / "benches" / "next_stage.spice"
WHOLE   = ROOT / "benches" / "linearity.sp"

# Differential output of every code in the linearity bench, and so the
# amplitude at which the yields read each gain
LINEARITY_OUTPUT = 0.4

OTA_FIGURES   = ("curve_points", "gm_us", "slew_ua", "input_ff", "output_ff", "tau_ns", "feedback_units",
                 "sampling_units", "load_units")
NOISE_FIGURES = ("unit_ff", "temperature_k", "summing_ff_k0", "summing_ff_k15",
                 "amplifier_uvrms_k0", "amplifier_uvrms_k15", "op_error_mv_k0", "op_error_mv_k15")
NEXT_COLUMNS  = ("time", "clk", "out0", "held0", "out15", "held15")
WHOLE_COLUMNS = ("time", "clk", "vip", "vin", "g3", "g2", "g1", "g0", "outp", "outn",
                 "holdp", "holdn")

# An operating point off by more than this voids the noise run, as in the
# noise bench's own row.
OPERATING_POINT_MV = 30


class ModelError(RuntimeError):
    pass


def say(message):
    # The sign-off tool reads name = value lines on both streams.
    print(f"gainmodel: {message}".replace("=", " "), file=sys.stderr, flush=True)


def output(name, value, decimals):
    if not math.isfinite(value):
        raise ModelError(f"figure {name} is not finite")
    print(f"{name} = {value:.{decimals}f}", flush=True)


# ----------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------

@dataclass
class Corner:
    name:    str
    folder:  Path
    header:  Path
    netlist: Path


def corner_from_environment():
    values = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise ModelError(f"{key} is not set, so there is no corner to run")
        values[key] = os.environ[key]
    corner = Corner(values["SIGNOFF_CORNER"], Path(values["SIGNOFF_DIR"]),
                    Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]))
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
    corner.folder.mkdir(parents=True, exist_ok=True)
    return corner


# ----------------------------------------------------------------------
# Netlist parameters
# ----------------------------------------------------------------------

@dataclass
class Netlists:
    kit:        object
    array:      MergedArray
    capacitors: object   # capacitances of the array
    top_summing: float
    top_output:  float
    cmfb:        float
    next_stage:  float


def read_netlists(corner):
    kit = read_kit(corner.header)
    cells = read_netlist(corner.netlist)
    array_capacitors = capacitances(subcircuit(cells, "capacitor_array"), kit)
    array = MergedArray.from_capacitances(array_capacitors)

    top = capacitances(subcircuit(read_netlist(TOP), "finegain_core"), kit)
    cmfb = capacitances(subcircuit(cells, "cmfb"), kit)
    following = capacitances(subcircuit(read_netlist(NEXT), "next_stage"), kit)

    # In the amplify phase the refresh capacitors stand across the sense
    # capacitors, both from each output to vcmfb.
    sense = cmfb.between("vcmfb", "outp")
    refresh = cmfb.between("refreshgatep", "refreshoutp")
    sampling = following.between("holdp", "bottomp")
    for value, what in ((sense, "cmfb sense capacitor"), (refresh, "cmfb refresh capacitor"),
                        (sampling, "next stage's sampling capacitor")):
        if value <= 0:
            raise NetlistError(f"the netlists hold no {what}")

    return Netlists(kit, array, array_capacitors,
                    top_summing=0.5 * (top.wire("sump", "vss") + top.wire("sumn", "vss")),
                    top_output=0.5 * (top.wire("outp", "vss") + top.wire("outn", "vss")),
                    cmfb=sense + refresh, next_stage=sampling)


# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------

# A point of the DC sweep whose output common mode the deck's servo did not
# hold is a false solution of the sweep, not a point of the amplifier's
# curve. One such pair appeared at ss_cold with a faulty OTA, 478 mV off.
CURVE_COMMON_MV = 5.0


def held_points(figures):
    count = int(figures["curve_points"])
    points = list(range(1, count + 1))
    names = ("curve_vod", "curve_vid", "curve_cm_mv")
    found = [point for point in points if all(f"{name}_{point}" in figures for name in names)]
    if found != points or count < 2:
        raise BlockError(f"the OTA run gave {len(found)} of {count} points of its transfer curve")
    return [point for point in points if abs(figures[f"curve_cm_mv_{point}"]) <= CURVE_COMMON_MV]


def amplifier_from(figures, unit):
    points = held_points(figures)
    return Amplifier(
        curve_output=np.array([figures[f"curve_vod_{point}"] for point in points]),
        curve_input=np.array([figures[f"curve_vid_{point}"] for point in points]),
        transconductance=figures["gm_us"] * 1e-6,
        slew_current=figures["slew_ua"] * 1e-6,
        input_capacitance=figures["input_ff"] * 1e-15,
        output_capacitance=figures["output_ff"] * 1e-15,
        test_constant=figures["tau_ns"] * 1e-9,
        # The test network is drawn of the array's own unit.
        test_feedback=figures["feedback_units"] * unit,
        test_sampling=figures["sampling_units"] * unit,
        test_load=figures["load_units"] * unit)


def read_terms(path):
    """Held sample against the stage's output, from the last positive
    and negative cycle of the next stage's run, at codes 0 and 15."""
    record = read_record(path, NEXT_COLUMNS)
    ends = crossings(record.time, record["clk"], 0.5 * float(np.max(record["clk"])), rising=True)
    ends = ends[ends + HOLD_DELAY <= record.end]
    if len(ends) < 4:
        raise BlockError(f"{path} holds {len(ends)} amplify phases and needs 4")
    terms = []
    for code in (0, 15):
        outputs = record.at(f"out{code}", ends[-2:] - OUTPUT_LEAD)
        held = record.at(f"held{code}", ends[-2:] + HOLD_DELAY)
        if not (outputs[0] > 0 > outputs[1]):
            raise BlockError(f"{path} does not end with a positive and a negative level")
        terms.append(float((held[0] - held[1]) / (outputs[0] - outputs[1]) - 1))
    return tuple(terms)


def build_stage(corner, netlists):
    unit = netlists.array.unit

    say(f"{corner.name}: OTA block run")
    ota = run_deck(DECKS / "ota.sp", corner.folder, "ota", corner.header, corner.netlist,
                   required=OTA_FIGURES)
    amplifier = amplifier_from(ota, unit)
    output("curve_points_dropped", int(ota["curve_points"]) - len(held_points(ota)), 0)

    say(f"{corner.name}: noise block run")
    noise = run_deck(DECKS / "noise.sp", corner.folder, "noise", corner.header, corner.netlist,
                     required=NOISE_FIGURES)
    for code in (0, 15):
        if noise[f"op_error_mv_k{code}"] > OPERATING_POINT_MV:
            raise BlockError(f"the noise run's outputs sit {noise[f'op_error_mv_k{code}']:.1f} mV "
                             f"from 0.9 V at code {code}")
    if abs(noise["unit_ff"] * 1e-15 / unit - 1) > 1e-3:
        raise ModelError(f"the kit's unit is {noise['unit_ff']:.4f} fF in ngspice and "
                         f"{unit * 1e15:.4f} fF from its model files")

    stage = Stage(array=netlists.array, amplifier=amplifier,
                  summing_extra=amplifier.input_capacitance + netlists.top_summing,
                  output_extra=(amplifier.output_capacitance + netlists.cmfb
                                + netlists.top_output + netlists.next_stage),
                  array_output=np.array([output_wiring(netlists.capacitors, code)
                                         for code in range(CODES)]),
                  amplify_time=float("nan"), read_terms=(float("nan"), float("nan")),
                  temperature=noise["temperature_k"],
                  summing_noise=(noise["summing_ff_k0"] * 1e-15, noise["summing_ff_k15"] * 1e-15),
                  amplifier_noise=(noise["amplifier_uvrms_k0"] * 1e-6,
                                   noise["amplifier_uvrms_k15"] * 1e-6))

    # The next stage is driven through the stage's closed-loop output
    # resistance and from its own output capacitance.
    say(f"{corner.name}: next-stage block run")
    transconductance = amplifier.closed_loop_transconductance()
    drive = {}
    for code in (0, 15):
        drive[f"output_ohm_k{code}"] = 1 / (stage.feedback_factor(code) * transconductance)
        drive[f"output_ff_k{code}"] = (stage.load(code) - netlists.next_stage) * 1e15
    following = run_deck(DECKS / "next_stage.sp", corner.folder, "next_stage", corner.header,
                         corner.netlist, drive, required=("amplify_ns",),
                         products=("next_stage.txt",))
    terms = read_terms(corner.folder / "next_stage.txt")

    return replace(stage, amplify_time=following["amplify_ns"] * 1e-9, read_terms=terms), ota


def block_figures(stage, netlists, ota):
    amplifier = stage.amplifier
    output("ota_gain_db", 20 * math.log10(amplifier.gain_at(LINEARITY_OUTPUT)), 3)
    output("ota_gm_us", ota["gm_us"], 2)
    output("ota_closed_loop_gm_us", amplifier.closed_loop_transconductance() * 1e6, 2)
    output("ota_slew_ua", ota["slew_ua"], 3)
    output("unit_ff", netlists.array.unit * 1e15, 4)
    output("summing_ff", stage.array.summing_total(stage.summing_extra) * 1e15, 1)
    output("summing_noise_ff_k00", stage.summing_noise[0] * 1e15, 1)
    output("amplify_ns", stage.amplify_time * 1e9, 2)
    for code in (0, 15):
        output(f"beta_k{code:02d}", stage.feedback_factor(code), 4)
        output(f"load_ff_k{code:02d}", stage.load(code) * 1e15, 1)
        output(f"tau_ns_k{code:02d}", stage.time_constant(code) * 1e9, 2)
        output(f"read_ppm_k{code:02d}", stage.read_term(code) * 1e6, 1)


def cpu_seconds():
    """CPU time of this process and of the simulations it has run."""
    usages = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in usages)


# ----------------------------------------------------------------------
# model: gain per code against the transistors
# ----------------------------------------------------------------------

def whole_stage_gains(path):
    """Gain of every code and the mean output amplitude of a linearity record."""
    record = read_record(path, WHOLE_COLUMNS)
    gains, measured = gain_per_code(find_cycles(record))
    missing = [str(code) for code in range(CODES) if code not in gains]
    if missing:
        raise ModelError(f"the whole-stage record has no gain at code {', '.join(missing)}")
    amplitude = float(np.mean([abs(cycle.output) for cycle in measured]))
    return np.array([gains[code] for code in range(CODES)]), amplitude


def transistor_gains(corner):
    say(f"{corner.name}: whole stage, 16 codes")
    run_deck(WHOLE, corner.folder, "linearity", corner.header, corner.netlist,
             products=("linearity.txt",))
    return whole_stage_gains(corner.folder / "linearity.txt")


def agreement():
    start = cpu_seconds()
    corner = corner_from_environment()
    netlists = read_netlists(corner)
    stage, ota = build_stage(corner, netlists)
    blocks_done = cpu_seconds()
    transistors, amplitude = transistor_gains(corner)

    model = np.array([stage.gain(code, amplitude) for code in range(CODES)])
    difference = np.abs(20 * np.log10(model / transistors))

    output("gain_difference_db", float(np.max(difference)), 5)
    output("worst_code", float(np.argmax(difference)), 0)
    output("output_amplitude_v", amplitude, 4)
    block_figures(stage, netlists, ota)
    for code in range(CODES):
        output(f"model_gain_db_k{code:02d}", 20 * math.log10(model[code]), 5)
        output(f"transistor_gain_db_k{code:02d}", 20 * math.log10(transistors[code]), 5)
    for code in (0, 15):
        parts = stage.terms(code, amplitude)
        output(f"capacitive_error_db_k{code:02d}",
               20 * math.log10(parts["capacitive"] / ideal_gain(code)), 5)
        output(f"finite_gain_db_k{code:02d}", 20 * math.log10(parts["finite_gain"]), 5)
        output(f"read_db_k{code:02d}", 20 * math.log10(parts["read"]), 5)
        output(f"settling_ppm_k{code:02d}", (1 - parts["settling"]) * 1e6, 3)
        for name, value in contributions(stage.array, code).items():
            output(f"wiring_{name}_db_k{code:02d}", float(value), 5)
    output("block_cpu_s", blocks_done - start, 1)
    output("cpu_s", cpu_seconds() - start, 1)


# ----------------------------------------------------------------------
# model_yield: mismatch yields, SNDR and the segment stage
# ----------------------------------------------------------------------

def mismatch_yields():
    start = cpu_seconds()
    corner = corner_from_environment()
    netlists = read_netlists(corner)
    stage, ota = build_stage(corner, netlists)

    say(f"{corner.name}: {yields.DRAWS} mismatch draws")
    unit = netlists.array.unit
    sigma = netlists.kit.unit_sigma(unit)
    errors = yields.unit_errors(sigma)
    gain_errors, deviations = yields.merged_figures(stage, errors, LINEARITY_OUTPUT)
    segment_deviations = yields.segment_figures(unit, errors)

    # every draw, for the datasheet's histogram
    np.savetxt(corner.folder / "draws.csv",
               np.column_stack([gain_errors, deviations, segment_deviations]),
               fmt="%.6e", delimiter=",", comments="",
               header="gain_error_db,linearity_db,segment_linearity_db")

    # Each yield with its one-sided 95% lower confidence bound from the
    # count of passing draws, which the project rows judge. The bound is
    # rounded down, so that its two decimals never round it up to a limit.
    for name, figures, limit in (("gain_yield", gain_errors, yields.GAIN_ERROR_DB),
                                 ("linearity_yield", deviations, yields.LINEARITY_DB),
                                 ("linearity_stretch_yield", deviations, yields.STRETCH_DB)):
        passed, draws = yields.passing(figures, limit)
        output(f"{name}_pct", yields.yield_pct(figures, limit), 2)
        output(f"{name}_lower_pct", yields.floor_to(yields.lower_bound_pct(passed, draws), 2), 2)
    output("worst_gain_error_db", float(np.max(gain_errors)), 5)
    output("worst_gain_error_draw", float(np.argmax(gain_errors)), 0)
    output("worst_linearity_db", float(np.max(deviations)), 5)
    output("worst_linearity_draw", float(np.argmax(deviations)), 0)
    output("median_linearity_db", float(np.median(deviations)), 5)
    output("unit_sigma_pct", sigma * 100, 4)

    # SNDR of the worst draw for step linearity
    say(f"{corner.name}: coherent record of {sndr.RECORD_SAMPLES} samples")
    worst = int(np.argmax(deviations))
    draw = yields.merged_errors(errors[worst:worst + 1])
    spectrum = sndr.spectrum_figures(sndr.record(stage, draw, seed=yields.SEED))
    output("sndr_db", spectrum["sndr_db"], 2)
    output("snr_db", spectrum["snr_db"], 2)
    output("thd_dbc", spectrum["thd_dbc"], 2)
    output("ktc_uvrms_k15", stage.ktc_noise(15) * 1e6, 1)
    output("amplifier_uvrms_k15", stage.amplifier_output_noise(15) * 1e6, 1)
    output("input_uvrms_k00", math.hypot(stage.ktc_noise(0), stage.amplifier_output_noise(0)) * 1e6, 1)

    # Capacitor-segment stage of the same unit over the same draws
    output("segment_linearity_yield_pct", yields.yield_pct(segment_deviations, yields.LINEARITY_DB), 2)
    output("segment_linearity_stretch_yield_pct",
           yields.yield_pct(segment_deviations, yields.STRETCH_DB), 2)
    output("segment_worst_linearity_db", float(np.max(segment_deviations)), 5)
    output("segment_median_linearity_db", float(np.median(segment_deviations)), 5)
    first = input_capacitance(netlists.capacitors, 0)
    last = input_capacitance(netlists.capacitors, 15)
    output("merged_input_ff_k00", first * 1e15, 1)
    output("merged_input_ff_k15", last * 1e15, 1)
    for code in (0, 15):
        output(f"segment_input_ff_k{code:02d}", segment.input_capacitance(first, last, code) * 1e15, 1)
    output("merged_units_a_side", float(np.sum(ELEMENT_UNITS)), 0)
    output("segment_units_a_side", float(segment.SEGMENT_SLOTS), 0)

    block_figures(stage, netlists, ota)
    output("cpu_s", cpu_seconds() - start, 1)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"agreement": agreement, "yield": mismatch_yields}
    if len(argv) != 1 or argv[0] not in commands:
        say(f"usage: python3 -m gainmodel {{{','.join(commands)}}}")
        return 2
    try:
        with np.errstate(divide="raise", invalid="raise", over="raise", under="ignore"):
            commands[argv[0]]()
    except (ModelError, BlockError, NetlistError, ValueError, ArithmeticError, OSError) as error:
        say(f"no figures, because {error}")
        return 1
    except Exception as error:
        say(f"no figures after an internal {error.__class__.__name__} ({error})")
        return 1
    return 0
