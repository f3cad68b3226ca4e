# ======================================================================
# test_post.py  Post command on the synthetic records
# ======================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from finegain.post import main

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def run(capsys, *arguments):
    try:
        status = main([str(argument) for argument in arguments])
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(capsys, bench, case, *options):
    status, out, err = run(capsys, bench, "--record", CASES / case, *options)
    assert status == 0, err
    assert err == ""
    pairs = [line.split(" = ") for line in out.splitlines()]
    return {name: float(value) for name, value in pairs}


def db(value):
    return 20 * math.log10(value)


def ideal_db(code):
    return db((87.5 + code) / (87.5 - code))


# ----------------------------------------------------------------------
# Function and linearity
# ----------------------------------------------------------------------

FUNCTION_ERROR = {0: 0.002, 5: -0.001, 10: 0.0005, 15: -0.004}


def test_function_gains_and_common_mode(capsys):
    result = figures(capsys, "function", "function.txt")
    for code, error in FUNCTION_ERROR.items():
        assert result[f"gain_db_k{code:02d}"] == pytest.approx(ideal_db(code) + db(1 + error),
                                                              abs=2e-5)
    assert result["gain_error_db"] == pytest.approx(-db(0.996), abs=2e-5)
    assert result["vocm_error_mv"] == pytest.approx(12.5, abs=2e-3)
    assert len(result) == 6


def test_function_reads_the_hold_columns(capsys):
    result = figures(capsys, "function", "function_hold.txt")
    assert result["gain_db_k10"] == pytest.approx(ideal_db(10) + db(1.0005 * 0.99), abs=2e-5)
    assert result["gain_error_db"] == pytest.approx(-db(0.996 * 0.99), abs=2e-5)
    assert result["vocm_error_mv"] == pytest.approx(12.5, abs=2e-3)


def test_linearity_deviation(capsys):
    result = figures(capsys, "linearity", "linearity.txt")
    codes = np.arange(16)
    ideal = np.array([ideal_db(code) for code in codes])
    slope, intercept = np.polyfit(codes, ideal, 1)
    bow = (codes - 7.5) ** 2 - 21.25
    measured = slope * codes + intercept + 0.03 * bow / 35
    assert result["deviation_db"] == pytest.approx(0.03, abs=2e-5)
    assert result["gain_error_db"] == pytest.approx(np.max(np.abs(measured - ideal)), abs=2e-5)
    assert result["gain_db_k08"] == pytest.approx(measured[8], abs=2e-5)


def test_linearity_from_held_samples_after_one_warm_up_cycle(capsys):
    plain = figures(capsys, "linearity", "linearity.txt")
    result = figures(capsys, "linearity", "linearity_hold.txt")
    assert result["deviation_db"] == pytest.approx(plain["deviation_db"], abs=1e-5)
    for code in range(16):
        name = f"gain_db_k{code:02d}"
        assert result[name] == pytest.approx(plain[name] + db(0.99), abs=2e-5)


# ----------------------------------------------------------------------
# Settling, THD and start-up
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, positive, negative", [
    ("settling_pos.txt", 4e-4, 1e-4),
    ("settling_neg.txt", 2e-4, 3e-4),
])
def test_settling_takes_the_worse_direction(capsys, case, positive, negative):
    step = 0.5 * 102.5 / 72.5
    expected_positive = positive * step / (step + 0.003) * 100
    expected_negative = negative * step / (step - 0.003) * 100
    result = figures(capsys, "settling", case)
    assert result["error_pos_pct"] == pytest.approx(expected_positive, abs=2e-5)
    assert result["error_neg_pct"] == pytest.approx(expected_negative, abs=2e-5)
    assert result["error_pct"] == max(result["error_pos_pct"], result["error_neg_pct"])


def test_thd_of_a_coherent_record(capsys):
    result = figures(capsys, "thd", "thd.txt", "--cycles", 5, "--samples", 32, "--skip", 3)
    expected = 10 * math.log10(10 ** -7.0 + 10 ** -7.4 + 10 ** -8.0)
    assert result["thd_dbc"] == pytest.approx(expected, abs=0.1)
    assert result["fundamental_vpp"] == pytest.approx(1.0, abs=1e-4)


def test_thd_lists_held_and_output_harmonics(capsys):
    plain = figures(capsys, "thd", "thd.txt")
    result = figures(capsys, "thd", "thd_hold.txt")
    assert not any(name.startswith("output_") for name in plain)
    assert result["thd_dbc"] == pytest.approx(plain["thd_dbc"], abs=1e-3)
    assert result["hd2_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert result["hd3_dbc"] == pytest.approx(-74.0, abs=0.01)
    assert result["hd5_dbc"] < -150
    assert result["output_hd2_dbc"] == pytest.approx(-100.0, abs=0.01)
    assert result["output_hd3_dbc"] == pytest.approx(-90.0, abs=0.01)
    assert result["output_hd4_dbc"] == pytest.approx(-110.0, abs=0.05)
    assert result["output_hd5_dbc"] == pytest.approx(-84.0, abs=0.01)
    expected = 10 * math.log10(10 ** -10.0 + 10 ** -9.0 + 10 ** -11.0 + 10 ** -8.4)
    assert result["output_thd_dbc"] == pytest.approx(expected, abs=0.01)
    assert "output_fundamental_vpp" not in result


def test_thd_defaults_are_the_bench_settings(capsys):
    assert figures(capsys, "thd", "thd.txt") == figures(
        capsys, "thd", "thd.txt", "--cycles", 5, "--samples", 32, "--skip", 3)


def test_code_change_compares_the_first_pair_with_the_next(capsys):
    result = figures(capsys, "code_change", "code_change.txt")
    # The first sample at code 15 is 0.4% high, which moves its pair by half
    assert result["first_sample_db"] == pytest.approx(20 * math.log10(1.002), abs=1e-5)
    assert result["first_db_k15"] == pytest.approx(
        20 * math.log10(102.5 / 72.5 * (1 - 0.004) * 1.002), abs=1e-5)
    assert result["first_db_k00"] == pytest.approx(20 * math.log10(1.002), abs=1e-5)
    assert result["gain_error_db"] == pytest.approx(-20 * math.log10(1 - 0.004), abs=1e-5)


def test_startup_counts_from_the_end_of_the_ramp(capsys):
    result = figures(capsys, "startup", "startup.txt")
    # The ramp ends at 9.74 us, inside the amplify phase that ends at 10 us,
    # so the first phase counted ends at 11 us.
    assert result["measure_time_us"] == pytest.approx(20.0005, abs=1e-4)
    assert result["vocm_error_mv"] == pytest.approx(300 * math.exp(-12 / 2.5), abs=2e-3)
    assert result["phase_01_mv"] == pytest.approx(300 * math.exp(-3 / 2.5), abs=2e-3)
    assert result["phase_10_mv"] == result["vocm_error_mv"]
    assert "phase_11_mv" in result and "phase_12_mv" not in result


def test_supply_step_counts_to_the_last_miss(capsys):
    result = figures(capsys, "supply_step", "supply_step.txt")
    # Up: samples 1 and 2 are 50 and 35 mV off. Down: the 3% high output of
    # sample 2 reads 1.5% of gain in the pairs of samples 2 and 3.
    assert result["recovery_up_cycles"] == 2
    assert result["recovery_down_cycles"] == 3
    assert result["recovery_cycles"] == 3
    assert result["vocm_error_mv"] == pytest.approx(50.0, abs=2e-3)
    assert result["vocm_error_down_mv"] == pytest.approx(10.0, abs=2e-3)
    assert result["gain_error_db"] == pytest.approx(db(1.015), abs=2e-5)
    assert result["gain_error_up_db"] == pytest.approx(0.0, abs=2e-5)


# ----------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, count, common_mv, gain, samples", [
    # Gain misses up to sample 4, common mode up to sample 3
    ("wake_up.txt", 5, 10.0, 0.995, 7),
    # Common mode misses up to sample 5, gain up to sample 3
    ("wake_up_common.txt", 6, 12.0, 1.002, 8),
])
def test_wake_up_counts_to_the_last_miss(capsys, case, count, common_mv, gain, samples):
    result = figures(capsys, "wake_up", case)
    assert result["wake_up_cycles"] == count
    assert result["vocm_error_mv"] == pytest.approx(common_mv, abs=2e-3)
    assert result["gain_error_db"] == pytest.approx(abs(db(gain)), abs=2e-5)
    assert result["pd_fall_us"] == pytest.approx(3.3005, abs=1e-4)
    assert result["pd_clock_ns"] == pytest.approx(300.0, abs=2e-3)
    assert result[f"sample_{count:02d}_mv"] == result["vocm_error_mv"]
    assert result[f"sample_{count:02d}_db"] == result["gain_error_db"]
    assert f"sample_{samples:02d}_db" in result and f"sample_{samples + 1:02d}_mv" not in result
    assert "sample_01_db" not in result
    assert len(result) == 5 + 2 * samples - 1


def test_wake_up_samples_of_the_gain_case(capsys):
    # The first pair holds the output scales 0.5 and 0.8
    result = figures(capsys, "wake_up", "wake_up.txt")
    assert result["sample_01_mv"] == pytest.approx(120.0, abs=2e-3)
    assert result["sample_02_db"] == pytest.approx(-db(0.65), abs=2e-5)
    assert result["sample_04_mv"] == pytest.approx(15.0, abs=2e-3)
    assert result["sample_04_db"] == pytest.approx(-db(0.97), abs=2e-5)


def test_wake_up_counts_clock_edges_not_samples(capsys):
    # pd falls after cycle 3 is read but before its closing edge, which
    # counts. The samples are those of wake_up.txt one cycle later.
    early = figures(capsys, "wake_up", "wake_up.txt")
    late = figures(capsys, "wake_up", "wake_up_late.txt")
    assert late["wake_up_cycles"] == early["wake_up_cycles"] + 1 == 6
    assert late["pd_fall_us"] == pytest.approx(3.9995, abs=1e-4)
    assert late["pd_clock_ns"] == pytest.approx(999.0, abs=2e-3)
    samples = {name: value for name, value in early.items() if name.startswith("sample_")}
    assert {name: late[name] for name in samples} == samples


def test_wake_up_after_a_supply_ramp(capsys):
    assert figures(capsys, "wake_up", "wake_up_ramp.txt") == figures(capsys, "wake_up",
                                                                     "wake_up.txt")


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bench, case, words", [
    ("function", "missing.txt", "does not exist"),
    ("function", "function_truncated.txt", "truncated"),
    ("function", "function_garbled.txt", "garbled"),
    ("function", "function_no_outn.txt", "lacks column outn"),
    ("function", "function_nan.txt", "not finite"),
    ("function", "function_unpaired.txt", "code 10 has an incomplete pair"),
    ("function", "function_no_code15.txt", "no measured cycles at code 15"),
    ("function", "header_only.txt", "fewer than two rows"),
    ("linearity", "function_unpaired.txt", "incomplete pair"),
    ("linearity", "linearity_truncated.txt", "truncated"),
    ("linearity", "linearity_garbled.txt", "garbled at line 61"),
    ("code_change", "function.txt", "is held for 2 measured cycles"),
    ("linearity", "function.txt", "no measured cycles at code 1,"),
    ("settling", "function.txt", "no long amplify phase"),
    ("thd", "thd_incoherent.txt", "not a coherent sine"),
    ("thd", "function.txt", "needs 35"),
    ("thd", "function_one_hold.txt", "holds only one of holdp and holdn"),
    ("startup", "function.txt", "lacks column vdd"),
    ("supply_step", "function.txt", "lacks column vdd"),
    ("supply_step", "supply_flat.txt", "no step"),
    ("supply_step", "supply_step_late.txt", "not back within 30 mV and 0.1 dB"),
    ("supply_step", "startup.txt", "1 times up and 0 times down"),
    ("supply_step", "function_truncated.txt", "truncated"),
    ("wake_up", "function.txt", "lacks column pd"),
    ("wake_up", "wake_up_no_pd.txt", "lacks column pd"),
    ("wake_up", "wake_up_truncated.txt", "truncated"),
    ("wake_up", "wake_up_garbled.txt", "garbled at line 41"),
    ("wake_up", "wake_up_vdd_nan.txt", "not finite in column vdd"),
    ("wake_up", "wake_up_no_fall.txt", "pd falls 0 times"),
    ("wake_up", "wake_up_twice.txt", "pd falls 2 times"),
    ("wake_up", "wake_up_unsettled.txt", "does not stay within 30 mV and 0.1 dB"),
    ("wake_up", "wake_up_ramping.txt", "still ramping"),
])
def test_failures_print_no_figure(capsys, bench, case, words):
    status, out, err = run(capsys, bench, "--record", CASES / case)
    assert status == 1
    assert out == ""
    assert words in err
    assert "=" not in err


def test_bad_option_fails_without_an_equals_sign(capsys):
    status, out, err = run(capsys, "thd", "--cycles=seven")
    assert status == 2
    assert out == "" and err and "=" not in err


def test_internal_error_is_reported_without_an_equals_sign(capsys, monkeypatch):
    def broken(*arguments):
        raise RuntimeError("index = 3")

    monkeypatch.setattr("finegain.post.figures_for", broken)
    status, out, err = run(capsys, "function", "--record", CASES / "function.txt")
    assert status == 1
    assert out == "" and "RuntimeError" in err and "=" not in err


def test_missing_signoff_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, out, err = run(capsys, "function")
    assert status == 1 and out == "" and "SIGNOFF_DIR" in err


# ----------------------------------------------------------------------
# Command as sign-off starts it
# ----------------------------------------------------------------------

def test_command_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "function.txt", tmp_path / "function.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    command = [sys.executable, "-m", "finegain.post"]

    done = subprocess.run(command + ["function"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "gain_error_db = 0.03481"

    done = subprocess.run(command + ["startup"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == "" and "=" not in done.stderr


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                   check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
