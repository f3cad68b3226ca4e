# ======================================================================
# test_records.py  Record reader and cycle finder
# ======================================================================

from pathlib import Path

import numpy as np
import pytest

from finegain.cycles import find_cycles
from finegain.records import RecordError, read_record

CASES = Path(__file__).parent / "cases"

FUNCTION_COLUMNS = ("time", "clk", "vip", "vin", "g3", "g2", "g1", "g0", "outp", "outn")


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def test_columns_in_any_order():
    record = read_record(CASES / "function.txt", FUNCTION_COLUMNS)
    assert record.time[0] == 0.0
    assert np.all(np.diff(record.time) > 0)
    assert "vcmfb" in record
    assert record.at("clk", [0.0, 600.5e-9, 1e-6 + 0.5e-9]) == pytest.approx([1.8, 0.9, 0.9])


@pytest.mark.parametrize("case, words", [
    ("function_truncated.txt", "truncated"),
    ("function_garbled.txt", "line 41"),
    ("function_no_outn.txt", "lacks column outn"),
    ("function_nan.txt", "not finite in column outp"),
    ("header_only.txt", "fewer than two rows"),
    ("missing.txt", "does not exist"),
])
def test_damaged_records_fail(case, words):
    with pytest.raises(RecordError, match=words):
        read_record(CASES / case, FUNCTION_COLUMNS)


@pytest.mark.parametrize("case, words", [
    ("back_in_time.txt", "back in time at line 4"),
    ("short_row.txt", "line 3, which has a field count of 1 for 2 columns"),
    ("column_twice.txt", "twice"),
])
def test_malformed_records_fail(case, words):
    with pytest.raises(RecordError, match=words):
        read_record(CASES / case)


def test_nan_in_an_unused_column_is_ignored():
    assert read_record(CASES / "spare_nan.txt", ("time", "clk"))["clk"][1] == 1.8


def test_nan_in_an_optional_column_fails():
    with pytest.raises(RecordError, match="not finite in column spare at line 2"):
        read_record(CASES / "spare_nan.txt", ("time", "clk"), ("spare", "vdd"))


# ----------------------------------------------------------------------
# Cycles
# ----------------------------------------------------------------------

def test_cycles_of_the_function_record():
    cycles = find_cycles(read_record(CASES / "function.txt"))

    # The last sampled cycle never finishes.
    assert len(cycles) == 13
    starts = np.arange(13) * 1e-6
    assert [cycle.sample_time for cycle in cycles] == pytest.approx(starts + 600.5e-9, abs=1e-12)
    assert [cycle.amplify_time for cycle in cycles] == pytest.approx([400e-9] * 13, abs=1e-12)
    assert [cycle.code for cycle in cycles] == [0, 0, 0, 0, 5, 5, 5, 5, 10, 10, 15, 15, 15]
    assert [cycle.input for cycle in cycles] == pytest.approx(
        [0, 0, 0.3, -0.3, -0.3, 0.3, 0.2, -0.2, 0.25, -0.25, 0, -0.35, 0.35], abs=1e-8)
    assert cycles[9].common_mode == pytest.approx(0.8875, abs=1e-8)


def test_hold_columns_give_the_output():
    plain = find_cycles(read_record(CASES / "function.txt"))
    held = find_cycles(read_record(CASES / "function_hold.txt"))
    assert [cycle.output for cycle in held] == pytest.approx(
        [0.99 * cycle.output for cycle in plain], abs=1e-8)


def test_one_hold_column_fails():
    with pytest.raises(RecordError, match="only one of holdp and holdn"):
        find_cycles(read_record(CASES / "function_one_hold.txt"))
