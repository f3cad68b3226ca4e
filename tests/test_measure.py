# ======================================================================
# test_measure.py  Gain, line, settling, THD, recovery and wake-up arithmetic
# ======================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from finegain.cycles import Cycle, crossings
from finegain.measure import (MeasurementError, folded_bin, gain_per_code, ideal_gain,
                              ideal_table, line_fit, recovery, settling_figures, thd_figures,
                              wake_up_figures)
from finegain.records import Record


def cycle(input, output, code, start=0.0, amplify=400e-9, common=0.9):
    end = start + 600e-9 + amplify
    return Cycle(start + 600e-9, end, input, output, common, code, end - 2e-9)


# ----------------------------------------------------------------------
# Ideal gain and line
# ----------------------------------------------------------------------

def test_ideal_gain_table():
    table = ideal_table()
    assert list(table.codes) == list(range(16))
    assert table.gain[0] == 1.0
    assert table.gain[15] == pytest.approx(102.5 / 72.5)
    assert table.gain_db[15] == pytest.approx(3.0077, abs=1e-4)
    assert round(table.deviation_db, 4) == 0.0082


def test_line_fit_of_a_line_leaves_no_residual():
    slope, intercept, residual = line_fit([0, 3, 7, 12], [1.0, 1.6, 2.4, 3.4])
    assert slope == pytest.approx(0.2)
    assert intercept == pytest.approx(1.0)
    assert np.max(np.abs(residual)) < 1e-12


# ----------------------------------------------------------------------
# Gain per code
# ----------------------------------------------------------------------

def test_pair_order_and_offset_cancel():
    offset = 0.02
    cycles = [cycle(0.0, 0.3, 7),
              cycle(0.25, 0.5 + offset, 7), cycle(-0.25, -0.5 + offset, 7),
              cycle(-0.1, -0.3 + offset, 9), cycle(0.1, 0.3 + offset, 9)]
    gains, measured = gain_per_code(cycles)
    assert gains == pytest.approx({7: 2.0, 9: 3.0})
    assert len(measured) == 4


def test_inverted_output_fails():
    cycles = [cycle(0.2, -0.2, 0), cycle(-0.2, 0.2, 0)]
    with pytest.raises(MeasurementError, match="wrong sign"):
        gain_per_code(cycles)


def test_pair_of_one_sign_fails():
    cycles = [cycle(0.2, 0.2, 0), cycle(0.1, 0.1, 0)]
    with pytest.raises(MeasurementError, match="positive and a negative"):
        gain_per_code(cycles)


def test_code_changing_inside_a_cycle_fails():
    cycles = [cycle(0.2, 0.2, -1), cycle(-0.2, -0.2, 0)]
    with pytest.raises(MeasurementError, match="changes inside"):
        gain_per_code(cycles)


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

def test_settling_needs_the_same_input():
    cycles = [cycle(0.5, 0.70, 15), cycle(0.5, 0.71, 15, 1e-6, 5e-6),
              cycle(-0.5, -0.70, 15, 7e-6), cycle(-0.49, -0.69, 15, 8e-6, 5e-6)]
    with pytest.raises(MeasurementError, match="different inputs"):
        settling_figures(cycles)


def test_settling_ignores_other_codes():
    cycles = [cycle(0.5, 0.50, 3), cycle(0.5, 0.7, 15, 1e-6), cycle(0.5, 0.707, 15, 2e-6, 5e-6),
              cycle(-0.5, -0.7, 15, 8e-6), cycle(-0.5, -0.707, 15, 9e-6, 5e-6)]
    figures = dict(settling_figures(cycles))
    assert figures["error_pos_pct"] == pytest.approx(0.007 / 0.707 * 100)
    assert figures["error_neg_pct"] == pytest.approx(0.007 / 0.707 * 100)


# ----------------------------------------------------------------------
# Supply step
# ----------------------------------------------------------------------

def alternating(outputs, commons):
    gain = ideal_gain(15)
    return [cycle((-1) ** number * 0.2, (-1) ** number * 0.2 * gain * scale, 15,
                  number * 1e-6, common=level)
            for number, (scale, level) in enumerate(zip(outputs, commons))]


def test_recovery_is_the_last_miss_not_the_first_pass():
    # Sample 2 misses the common mode, sample 3 passes, sample 4 misses again
    samples = alternating([1.0] * 6, [0.9, 0.9, 0.94, 0.9, 0.869, 0.9])
    last_miss, common_mv, error_db = recovery(samples)
    assert last_miss == 4
    assert common_mv == pytest.approx(40.0)
    assert error_db == pytest.approx(0.0, abs=1e-9)


def test_recovery_gain_bound_is_a_tenth_of_a_db():
    # A 2.2% high sample puts its two pairs 1.1% (0.095 dB) high, inside
    # the bound; 2.4% gives 0.103 dB, outside it.
    inside = recovery(alternating([1.0, 1.0, 1.022, 1.0, 1.0], [0.9] * 5))
    outside = recovery(alternating([1.0, 1.0, 1.024, 1.0, 1.0], [0.9] * 5))
    assert inside[0] == 0 and inside[2] == pytest.approx(20 * math.log10(1.011))
    assert outside[0] == 3 and outside[2] == pytest.approx(20 * math.log10(1.012))


def test_recovery_refuses_an_inverted_pair():
    samples = alternating([1.0, -1.0, 1.0], [0.9] * 3)
    with pytest.raises(MeasurementError, match="wrong sign"):
        recovery(samples)


# ----------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------
# Cycle n samples at n + 0.6 us and ends at n + 1 us. Cycles 0 to 2 rest in
# power-down with no strobe, cycle 5 misses the common mode and the pair of cycles 5 and 6
# is the last to miss the gain, so cycle 7 is counted. Every cycle n but
# cycle 5 has its common mode n mV below 0.9 V.

WAKE_SCALES = (0.0, 0.0, 0.0, 0.5, 0.8, 0.95, 1.0, 1.002, 1.0, 1.0)


def wake_up(fall, hold=False, count=len(WAKE_SCALES)):
    starts = np.arange(len(WAKE_SCALES) + 1) * 1e-6
    knots = np.column_stack([starts, starts + 1e-9, starts + 600e-9, starts + 601e-9])
    levels = np.tile([0.0, 1.8, 1.8, 0.0], len(starts))
    time = np.union1d(knots.ravel(), [fall - 0.5e-9, fall + 0.5e-9, starts[-1] + 50e-9])
    clock = np.interp(time, knots.ravel(), levels)
    power_down = np.interp(time, [fall - 0.5e-9, fall + 0.5e-9], [1.8, 0.0])
    strobe = np.where((clock < 0.9) & (time > 3.0e-6), 1.8, 0.0)
    record = Record("wake_up", {"time": time, "clk": clock, "pd": power_down, "strobe": strobe})

    edges = crossings(time, clock, 0.9, rising=True)
    cycles = []
    for number, (scale, end) in enumerate(zip(WAKE_SCALES[:count], edges[1:])):
        sign = (-1) ** number
        common = 0.95 if number == 5 else 0.9 - number * 1e-3
        read = end + 20e-9 if hold else end - 2e-9
        cycles.append(Cycle(end - 400e-9, end, sign * 0.4 / ideal_gain(15),
                            sign * 0.4 * scale + 0.003, common, 15, read))
    return record, cycles


@pytest.mark.parametrize("fall, hold, count, clock_ns, first", [
    (2.3e-6, False, 6, 299.5, 2),
    (3.3e-6, False, 5, 299.5, 3),
    (3.8e-6, False, 5, 799.5, 3),
    (3.9995e-6, False, 5, 999.0, 4),
    (3.01e-6, True, 5, 9.5, 2),
])
def test_wake_up_counts_clock_edges_from_the_fall(fall, hold, count, clock_ns, first):
    # Between the read of cycle 3 and its closing edge, cycle 3 is no sample
    # but its edge counts. The held sample of cycle 2 is read 20 ns after its
    # edge, so a fall 10 ns after that edge leaves it a sample.
    figures = dict(wake_up_figures(*wake_up(fall, hold)))
    assert figures["wake_up_cycles"] == count
    assert figures["pd_fall_us"] == pytest.approx(fall * 1e6, abs=1e-9)
    assert figures["pd_clock_ns"] == pytest.approx(clock_ns, abs=1e-6)
    assert figures["vocm_error_mv"] == pytest.approx(7.0)
    assert figures["gain_error_db"] == pytest.approx(20 * math.log10(1.001))
    assert figures["sample_01_mv"] == pytest.approx(first)
    assert "sample_01_db" not in figures
    assert figures[f"sample_{6 - first:02d}_mv"] == pytest.approx(50.0)
    assert f"sample_{10 - first:02d}_db" in figures and f"sample_{11 - first:02d}_mv" not in figures


def test_wake_up_needs_two_settled_samples_after_the_counted_one():
    record, cycles = wake_up(3.3e-6, count=9)
    with pytest.raises(MeasurementError, match="does not stay within 30 mV and 0.1 dB"):
        wake_up_figures(record, cycles)


def test_wake_up_refuses_a_pair_of_one_sign():
    record, cycles = wake_up(3.3e-6)
    cycles[8] = replace(cycles[8], input=-cycles[8].input, output=-cycles[8].output)
    with pytest.raises(MeasurementError, match="positive and a negative"):
        wake_up_figures(record, cycles)


def test_wake_up_refuses_an_inverted_stage():
    # Every pair has a gain of the wrong sign, so every sample misses.
    record, cycles = wake_up(3.3e-6)
    cycles = [replace(cycle, output=-cycle.output) for cycle in cycles]
    with pytest.raises(MeasurementError, match="does not stay within 30 mV and 0.1 dB"):
        wake_up_figures(record, cycles)


def test_wake_up_counts_held_outputs_as_misses():
    # Cycles 1 and 2 hold the same output, and the pair of cycles 2 and 3
    # has a gain of the wrong sign. Both pairs miss, and cycle 7 is still
    # the counted one, seven edges after the fall.
    record, cycles = wake_up(1.3e-6)
    cycles[3] = replace(cycles[3], output=-cycles[3].output)
    figures = dict(wake_up_figures(record, cycles))
    assert figures["wake_up_cycles"] == 7
    assert "sample_02_db" not in figures
    assert "sample_03_db" not in figures
    assert figures["sample_04_db"] > 1


def test_wake_up_never_pairs_a_sample_without_strobe():
    # Cycle 2 holds an old sample that pairs with cycle 3 at the right gain,
    # but cycle 2 had no strobe, so the first pair is that of cycles 3 and 4.
    record, cycles = wake_up(2.3e-6)
    settled = [replace(cycle, output=(-1) ** number * 0.4 + 0.003, common_mode=0.9)
               for number, cycle in enumerate(cycles)]
    figures = dict(wake_up_figures(record, settled))
    assert figures["wake_up_cycles"] == 3
    assert "sample_02_db" not in figures
    assert figures["sample_03_db"] == pytest.approx(0.0, abs=1e-9)


def test_wake_up_needs_strobe_to_rise():
    record, cycles = wake_up(3.3e-6)
    record = Record("wake_up", {name: record[name] * (name != "strobe") for name in
                                ("time", "clk", "pd", "strobe")})
    with pytest.raises(MeasurementError, match="strobe never rises"):
        wake_up_figures(record, cycles)


def test_wake_up_wrong_sign_after_the_counted_sample_is_a_miss():
    record, cycles = wake_up(3.3e-6)
    cycles[9] = replace(cycles[9], output=-cycles[9].output)
    with pytest.raises(MeasurementError, match="does not stay within 30 mV and 0.1 dB"):
        wake_up_figures(record, cycles)


@pytest.mark.parametrize("code", [14, -1])
def test_wake_up_refuses_another_code(code):
    record, cycles = wake_up(3.3e-6)
    cycles[9] = replace(cycles[9], code=code)
    with pytest.raises(MeasurementError, match="not at code 15"):
        wake_up_figures(record, cycles)


# ----------------------------------------------------------------------
# Harmonic distortion
# ----------------------------------------------------------------------

def sine_cycles(cycles_in_record, samples, harmonics):
    angle = 2 * math.pi * cycles_in_record * np.arange(samples) / samples + 0.2
    output = 0.4 * np.sin(angle)
    for harmonic, amplitude in harmonics.items():
        output += amplitude * np.sin(harmonic * angle)
    return [cycle(0.3 * math.sin(phase), value, 15, number * 1e-6)
            for number, (phase, value) in enumerate(zip(angle, output))]


def test_folded_harmonic_bins():
    assert [folded_bin(h, 7, 64) for h in range(2, 10)] == [14, 21, 28, 29, 22, 15, 8, 1]


def test_thd_counts_a_folded_harmonic():
    cycles = sine_cycles(3, 16, {6: 0.004})
    figures = dict(thd_figures(cycles, 3, 16, 0))
    assert figures["thd_dbc"] == pytest.approx(20 * math.log10(0.004 / 0.4), abs=1e-6)
    assert figures["fundamental_vpp"] == pytest.approx(0.8)


def test_thd_lists_each_harmonic_in_its_folded_bin():
    cycles = sine_cycles(5, 32, {2: 0.004, 3: 0.0004, 4: 0.002, 5: 0.001})
    figures = dict(thd_figures(cycles, 5, 32, 0))
    assert figures["hd2_dbc"] == pytest.approx(20 * math.log10(0.004 / 0.4), abs=1e-6)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(0.0004 / 0.4), abs=1e-6)
    assert figures["hd4_dbc"] == pytest.approx(20 * math.log10(0.002 / 0.4), abs=1e-6)
    assert figures["hd5_dbc"] == pytest.approx(20 * math.log10(0.001 / 0.4), abs=1e-6)


def test_thd_refuses_a_harmonic_on_the_fundamental():
    with pytest.raises(MeasurementError, match="folds onto"):
        thd_figures(sine_cycles(3, 8, {}), 3, 8, 0)


def test_thd_refuses_cycles_that_share_a_factor():
    with pytest.raises(MeasurementError, match="coprime"):
        thd_figures(sine_cycles(6, 64, {}), 6, 64, 0)


def test_thd_needs_enough_cycles():
    with pytest.raises(MeasurementError, match="needs 70"):
        thd_figures(sine_cycles(7, 64, {}), 7, 64, 6)
