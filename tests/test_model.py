# ======================================================================
# test_model.py  Error terms, parsers and yields of the gain model
# ======================================================================

import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from finegain.measure import ideal_table
from finegain.records import RecordError
from gainmodel import sndr, yields
from gainmodel.array import CODES, ELEMENTS, N, P, MergedArray
from gainmodel.bench import (OTA_FIGURES, ModelError, amplifier_from, held_points, read_terms,
                             whole_stage_gains)
from gainmodel.blocks import BlockError, check_log, compose_deck, read_figures
from gainmodel.kit import Kit, KitError, read_kit
from gainmodel.netlist import NetlistError, capacitances, read_netlist, subcircuit
from gainmodel.segment import SEGMENT_SLOTS, segment_gains, segment_units
from gainmodel.stage import (BOLTZMANN, Stage, finite_gain_factor, ideal_gain, ktc_input_noise,
                             settling_error, time_constant)

CASES = Path(__file__).parent / "cases"

# kit figures at the typical corner, typed in for the tests
KIT  = Kit(area_capacitance=2e-15, edge=0.15, mismatch=4.7e-3, mismatch_factor=1.0)
UNIT = KIT.mim(2.09, 2.09)


def ota_figures():
    return read_figures((CASES / "model_ota.log").read_text(), OTA_FIGURES)


def ideal_stage(array=None, read_terms=(0.0, 0.0), amplify_time=1.0):
    """A stage whose only errors are those a test puts in."""
    return Stage(array=array or MergedArray.ideal(UNIT),
                 amplifier=amplifier_from(ota_figures(), UNIT),
                 summing_extra=0.0, output_extra=1e-12, array_output=np.zeros(CODES),
                 amplify_time=amplify_time, read_terms=read_terms, temperature=300.0,
                 summing_noise=(2e-12, 2e-12), amplifier_noise=(100e-6, 150e-6))


# ----------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------

def test_ideal_array_gives_the_gain_function():
    array = MergedArray.ideal(UNIT)
    for code in range(CODES):
        assert array.capacitive_gain(code) == pytest.approx(ideal_gain(code), rel=1e-12)


def test_unit_error_of_the_fixed_sampling_units():
    errors = np.zeros(len(ELEMENTS))
    errors[ELEMENTS.index("sampling")] = 0.01
    gain = MergedArray.ideal(UNIT).capacitive_gain(0, {P: errors, N: errors})
    assert gain == pytest.approx((87 * 1.01 + 0.5) / 87.5, rel=1e-12)


def test_group_error_moves_only_the_codes_that_sample_it():
    errors = np.zeros(len(ELEMENTS))
    errors[ELEMENTS.index("group3")] = 0.01
    array = MergedArray.ideal(UNIT)
    for code in (0, 7, 8, 15):
        gain = array.capacitive_gain(code, {P: errors, N: errors})
        group = 8 * 1.01
        if code >= 8:
            expected = (87.5 + code - 8 + group) / (87.5 - code)
        else:
            expected = (87.5 + code) / (87.5 - code - 8 + group)
        assert gain == pytest.approx(expected, rel=1e-12)


def test_cross_coupling_to_the_other_output_shifts_the_gain():
    cross = 2e-15
    array = MergedArray.ideal(UNIT)
    for side in (P, N):
        array.parasitics[side] = replace(array.parasitics[side], feedback_cross=cross)
    assert array.capacitive_gain(0) == pytest.approx(87.5 * UNIT / (87.5 * UNIT - cross), rel=1e-12)
    shift_db = 20 * math.log10(array.capacitive_gain(0))
    assert shift_db == pytest.approx(0.01981, abs=1e-5)


def test_middle_node_shrinks_the_half_unit():
    middle = 2e-15
    array = MergedArray.ideal(UNIT)
    for side in (P, N):
        array.parasitics[side] = replace(array.parasitics[side], sampling_middle=middle)
    half = UNIT * UNIT / (2 * UNIT + middle)
    assert array.capacitive_gain(0) == pytest.approx((87 * UNIT + half) / (87.5 * UNIT), rel=1e-12)


def test_array_from_a_netlist_with_known_coupling():
    netlist = read_netlist(CASES / "model_array.spice")
    array = MergedArray.from_capacitances(capacitances(subcircuit(netlist, "capacitor_array"), KIT))
    cross = 2e-15
    assert array.unit == pytest.approx(10.0352e-15, rel=1e-6)
    assert array.capacitive_gain(0) == pytest.approx(87.5 * UNIT / (87.5 * UNIT - cross), rel=1e-12)
    assert array.capacitive_gain(15) == pytest.approx(102.5 * UNIT / (72.5 * UNIT - cross),
                                                      rel=1e-12)
    # 60 fF to vss and twice 2 fF of crossing on each summing node
    assert array.summing_total() == pytest.approx(175 * UNIT + 64e-15, rel=1e-12)


# ----------------------------------------------------------------------
# Amplifier, settling, read term and noise
# ----------------------------------------------------------------------

def test_finite_gain_factor():
    assert finite_gain_factor(0.5, 1000) == pytest.approx(1 / 1.002, rel=1e-12)
    assert 1 - finite_gain_factor(0.25, 1000) == pytest.approx(1 / 250, rel=0.01)


def test_stage_with_a_known_open_loop_gain():
    stage = ideal_stage()
    assert stage.amplifier.gain_at(0.4) == pytest.approx(5000, rel=1e-9)
    assert stage.feedback_factor(0) == pytest.approx(0.5, rel=1e-12)
    assert stage.gain(0, 0.4) == pytest.approx(1 / (1 + 1 / (0.5 * 5000)), rel=1e-9)
    beta = 72.5 / 175
    assert stage.gain(15, 0.4) == pytest.approx(ideal_gain(15) / (1 + 1 / (beta * 5000)), rel=1e-9)


def test_linear_settling_is_an_exponential():
    assert settling_error(0.01, 20e-9, 1e9, 100e-9) == pytest.approx(math.exp(-5), rel=1e-12)
    assert settling_error(-0.01, 20e-9, 1e9, 100e-9) == pytest.approx(math.exp(-5), rel=1e-12)
    assert time_constant(2e-12, 0.5, 200e-6) == pytest.approx(20e-9, rel=1e-12)


def test_slewing_then_linear_settling():
    # 0.2 V are left after 80 ns of slewing at 10 V/us
    error = settling_error(1.0, 20e-9, 10e6, 200e-9)
    assert error == pytest.approx(0.2 * math.exp(-6), rel=1e-9)
    assert settling_error(1.0, 20e-9, 10e6, 50e-9) == pytest.approx(0.5, rel=1e-9)


def test_stage_settling_error_enters_the_gain():
    settled = ideal_stage(amplify_time=1.0)
    short = ideal_stage(amplify_time=100e-9)
    constant = short.time_constant(0)
    ratio = short.gain(0, 0.001) / settled.gain(0, 0.001)
    assert ratio == pytest.approx(1 - math.exp(-100e-9 / constant), rel=1e-9)


def test_read_term_multiplies_the_gain():
    plain = ideal_stage()
    read = ideal_stage(read_terms=(5e-4, 1e-3))
    assert read.gain(0, 0.4) / plain.gain(0, 0.4) == pytest.approx(1.0005, rel=1e-12)
    assert read.gain(15, 0.4) / plain.gain(15, 0.4) == pytest.approx(1.001, rel=1e-12)
    assert read.gain(15, 0.4, read=False) == pytest.approx(plain.gain(15, 0.4), rel=1e-12)


def test_read_terms_from_the_next_stage_record():
    assert read_terms(CASES / "model_next_stage.dat") == pytest.approx((600e-6, 600e-6), rel=1e-6)


def test_ktc_noise():
    expected = math.sqrt(2 * BOLTZMANN * 300 / 1e-12)
    assert ktc_input_noise(300, 1e-12, 1e-12) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(91.0e-6, rel=1e-3)
    assert ktc_input_noise(300, 1e-12, 2e-12) == pytest.approx(expected / 2, rel=1e-12)


def test_stage_ktc_noise_at_code_0():
    stage = ideal_stage()
    expected = math.sqrt(2 * BOLTZMANN * 300 * 2e-12) / (87.5 * UNIT)
    assert stage.ktc_noise(0) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ValueError):
        stage.ktc_noise(5)


def test_charge_balance_with_a_linear_amplifier():
    stage = ideal_stage()
    targets = np.linspace(-0.5, 0.5, 11)
    outputs = sndr.amplifier_output(stage, 0, targets)
    assert outputs == pytest.approx(targets / (1 + 1 / (0.5 * 5000)), rel=1e-9, abs=1e-15)


# ----------------------------------------------------------------------
# Long record
# ----------------------------------------------------------------------

def test_sndr_of_a_sine_with_known_noise():
    samples = sndr.RECORD_SAMPLES
    phase = 2 * np.pi * sndr.RECORD_CYCLES * np.arange(samples) / samples
    noise = np.random.default_rng(3).normal(0, 200e-6, samples)
    figures = sndr.spectrum_figures(0.5 * np.sin(phase) + noise)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(0.125 / 200e-6 ** 2), abs=0.2)


def test_thd_of_a_known_third_harmonic():
    samples = sndr.RECORD_SAMPLES
    phase = 2 * np.pi * sndr.RECORD_CYCLES * np.arange(samples) / samples
    noise = np.random.default_rng(3).normal(0, 1e-9, samples)
    figures = sndr.spectrum_figures(0.5 * np.sin(phase) + 0.5e-3 * np.sin(3 * phase) + noise)
    assert figures["thd_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)


def test_record_of_the_stage_has_its_noise():
    stage = ideal_stage()
    figures = sndr.spectrum_figures(sndr.record(stage))
    ktc = stage.ktc_noise(15) * ideal_gain(15)
    total = math.hypot(ktc, stage.amplifier_output_noise(15))
    assert figures["sndr_db"] == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / total), abs=0.2)


# ----------------------------------------------------------------------
# Yields and the segment stage
# ----------------------------------------------------------------------

def test_line_deviation_of_the_gain_function():
    gains = ideal_gain(np.arange(CODES))
    assert yields.line_deviation(gains) == pytest.approx(ideal_table().deviation_db, rel=1e-9)
    tilted = gains * 10 ** (0.05 * np.arange(CODES) / 20)
    assert yields.line_deviation(tilted) == pytest.approx(ideal_table().deviation_db, rel=1e-9)


@pytest.mark.parametrize("code", [0, 15])
def test_gain_error_finds_the_worst_code(code):
    gains = ideal_gain(np.arange(CODES)).astype(float)
    gains[code] *= 10 ** (0.05 / 20)
    gains[7] *= 10 ** (-0.02 / 20)
    assert yields.gain_error(gains) == pytest.approx(0.05, rel=1e-9)


def test_yield_counts_draws_at_the_limit():
    figures = np.array([0.01, 0.04, 0.05, 0.02])
    assert yields.yield_pct(figures, 0.04) == 75.0


def test_passing_draws_counted_at_the_limit_and_not_a_number_failing():
    figures = np.array([0.01, 0.04, 0.05, np.nan, 0.02])
    assert yields.passing(figures, 0.04) == (3, 5)


def binomial_lower_bound(passed, draws, confidence=0.95):
    """The yield p at which passing at least passed of draws has the chance
    1 - confidence, found by bisection of the binomial sum."""
    def at_least(p):
        return sum(math.comb(draws, i) * p ** i * (1 - p) ** (draws - i)
                   for i in range(passed, draws + 1))
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if at_least(middle) < 1 - confidence:
            low = middle
        else:
            high = middle
    return 100 * 0.5 * (low + high)


@pytest.mark.parametrize("draws", [1, 10, 10_000])
def test_yield_bound_with_every_draw_passing(draws):
    # P(all pass) = p^n = 0.05
    assert yields.lower_bound_pct(draws, draws) == pytest.approx(100 * 0.05 ** (1 / draws), rel=1e-12)


def test_yield_bound_of_all_10000_draws_passing_is_below_the_limit_of_100():
    assert yields.floor_to(yields.lower_bound_pct(10_000, 10_000), 2) == 99.97


@pytest.mark.parametrize("draws", [1, 10_000])
def test_yield_bound_with_no_draw_passing(draws):
    assert yields.lower_bound_pct(0, draws) == 0.0


@pytest.mark.parametrize("passed, draws", [(17, 20), (190, 200), (1, 30)])
def test_yield_bound_against_the_binomial_sum(passed, draws):
    bound = yields.lower_bound_pct(passed, draws)
    assert bound == pytest.approx(binomial_lower_bound(passed, draws), rel=1e-9)
    assert bound < 100 * passed / draws


def test_yield_bound_at_another_confidence():
    assert yields.lower_bound_pct(17, 20, confidence=0.9) == \
        pytest.approx(binomial_lower_bound(17, 20, confidence=0.9), rel=1e-9)


@pytest.mark.parametrize("passed, draws, words", [
    (0, 0, "no draws"),
    (3, 2, "cannot pass"),
    (-1, 10, "cannot pass"),
    (2.5, 10, "no count"),
    (float("nan"), 10, "no count"),
    (True, 10, "no count"),
    (5, None, "no count"),
])
def test_yield_bound_of_no_count_fails(passed, draws, words):
    with pytest.raises(yields.YieldError, match=words):
        yields.lower_bound_pct(passed, draws)
    assert issubclass(yields.YieldError, ValueError)


def test_yield_bound_rounded_down():
    assert yields.floor_to(98.999, 2) == 98.99
    assert yields.floor_to(99.0, 2) == 99.0


def test_segment_stage_without_mismatch():
    assert int(np.sum(segment_units())) == 36
    gains = segment_gains(UNIT, np.zeros((1, 2, SEGMENT_SLOTS)))
    assert gains[0, 0] == pytest.approx(1.0, rel=1e-12)
    assert gains[0, 15] == pytest.approx(123.5 / 87.5, rel=1e-12)


def test_merged_and_segment_stages_share_the_draws_at_code_0():
    errors = yields.unit_errors(0.002, draws=20, seed=5)
    merged = MergedArray.ideal(UNIT)
    by_side = yields.merged_errors(errors)
    segment = segment_gains(UNIT, errors)
    for draw in range(20):
        one = {side: values[draw] for side, values in by_side.items()}
        sampling_p, feedback_p = merged.side_charges(P, 0, one[P])
        sampling_n, feedback_n = merged.side_charges(N, 0, one[N])
        average = 0.5 * (sampling_p[0] / feedback_p + sampling_n[0] / feedback_n)
        assert segment[draw, 0] == pytest.approx(average, rel=1e-12)


# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------

def test_ota_run_is_read():
    figures = ota_figures()
    assert figures["gm_us"] == 230
    assert figures["curve_vod_20"] == pytest.approx(0.4, rel=1e-12)
    assert figures["curve_vid_20"] == pytest.approx(-0.4 / 5000, rel=1e-6)


@pytest.mark.parametrize("case, words", [
    ("model_ota_truncated.log", "did not print tau_ns"),
    ("model_ota_garbled.log", "gm_us is not a number"),
    ("model_ota_twice.log", "slew_ua is printed twice"),
])
def test_damaged_block_runs_fail(case, words):
    with pytest.raises(BlockError, match=words):
        read_figures((CASES / case).read_text(), OTA_FIGURES, case)


def test_ngspice_error_fails():
    with pytest.raises(BlockError, match="no such vector"):
        check_log((CASES / "model_ngspice_error.log").read_text(), "model_ngspice_error.log")
    check_log((CASES / "model_ota.log").read_text(), "model_ota.log")


def test_truncated_transfer_curve_fails():
    figures = ota_figures()
    del figures["curve_vod_13"]
    with pytest.raises(BlockError, match="22 of 23 points"):
        amplifier_from(figures, UNIT)


def test_false_sweep_points_are_dropped():
    figures = ota_figures()
    clean = amplifier_from(figures, UNIT)
    figures["curve_vid_3"], figures["curve_cm_mv_3"] = 0.107, 478.0
    figures["curve_vid_21"], figures["curve_cm_mv_21"] = -0.107, 478.0
    assert len(held_points(figures)) == 21
    held = amplifier_from(figures, UNIT)
    assert held.gain_at(0.2) == pytest.approx(clean.gain_at(0.2), rel=1e-3)


def test_a_curve_of_false_points_fails():
    figures = ota_figures()
    for point in range(1, 19):
        figures[f"curve_cm_mv_{point}"] = 50.0
    with pytest.raises(ValueError, match="the transfer curve has 5 points"):
        amplifier_from(figures, UNIT)


def test_gains_of_the_whole_stage_record():
    codes = np.arange(CODES)
    ideal = 20 * np.log10(ideal_gain(codes))
    slope, intercept = np.polyfit(codes, ideal, 1)
    bow = (codes - 7.5) ** 2 - 21.25
    expected = 0.99 * 10 ** ((slope * codes + intercept + 0.03 * bow / 35) / 20)
    gains, amplitude = whole_stage_gains(CASES / "linearity_hold.txt")
    assert gains == pytest.approx(expected, rel=1e-6)
    assert amplitude == pytest.approx(0.3 * np.mean(expected), rel=1e-6)


@pytest.mark.parametrize("case, error, words", [
    ("linearity_truncated.txt", RecordError, "truncated"),
    ("linearity_garbled.txt", RecordError, "garbled"),
    ("function_hold.txt", ModelError, "no gain at code 1,"),
    ("linearity.txt", RecordError, "lacks column holdp"),
])
def test_damaged_whole_stage_records_fail(case, error, words):
    with pytest.raises(error, match=words):
        whole_stage_gains(CASES / case)


def test_next_stage_record_cut_fails():
    with pytest.raises(RecordError, match="truncated"):
        read_terms(CASES / "model_next_stage_truncated.dat")


def test_deck_is_composed_with_absolute_includes(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title of the deck\n.include ../cells/top.spice\nr1 a 0 {value}\n.end\n")
    text = compose_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", {"value": 1e3})
    lines = text.splitlines()
    assert lines[0] == "title of the deck"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert ".param value = 1000" in lines
    assert f".include {tmp_path / 'cells' / 'top.spice'}" in lines


# ----------------------------------------------------------------------
# Netlists and the kit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("model_array_truncated.spice", "ends inside subcircuit capacitor_array"),
    ("model_array_garbled.spice", "'6O' is not a number"),
    ("missing.spice", "cannot be read"),
])
def test_damaged_netlists_fail(case, words):
    with pytest.raises(NetlistError, match=words):
        read_netlist(CASES / case)


def test_array_with_a_short_group_fails():
    netlist = read_netlist(CASES / "model_array_short_group.spice")
    with pytest.raises(NetlistError, match="3 MIM units from sump to group2p"):
        MergedArray.from_capacitances(capacitances(subcircuit(netlist, "capacitor_array"), KIT))


def test_kit_unit_and_sigma_at_the_high_cap_corner():
    kit = read_kit(CASES / "model_header.spice")
    assert kit.mim(2.09, 2.09) == pytest.approx(2.23e-15 * 2.335 ** 2, rel=1e-12)
    assert kit.mim_sigma(2.09, 2.09) == pytest.approx(4.7e-3 / 2.335, rel=1e-12)
    assert kit.mim_sigma(2.09, 2.09, mult=4) == pytest.approx(4.7e-3 / 2.335 / 2, rel=1e-12)
    assert kit.unit_sigma(kit.mim(2.09, 2.09)) == pytest.approx(kit.mim_sigma(2.09, 2.09), rel=1e-12)


@pytest.mark.parametrize("case, words", [
    ("model_header_nokit.spice", "does not exist"),
    ("model_header_mismatch.spice", "MC_MM_SWITCH"),
    ("missing_header.spice", "does not exist"),
])
def test_wrong_kit_or_header_fails(case, words):
    with pytest.raises(KitError, match=words):
        read_kit(CASES / case)


def test_model_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_model_cases.py"), str(tmp_path)], check=True)
    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*") if path.is_file())
    committed = sorted(str(path.relative_to(CASES)) for path in CASES.rglob("*")
                       if path.is_file() and str(path.relative_to(CASES)).startswith("model_"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_command_without_a_corner_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "gainmodel", "yield"], cwd=CASES.parent.parent,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == "" and "=" not in done.stderr
