# ======================================================================
# test_input_charge.py  Input-charge figures on synthetic records
# ======================================================================

from pathlib import Path

import pytest

from finegain.post import main

CASES = Path(__file__).parent / "cases"

# code, side: common-mode charge in p1 and after it, charge per volt in p1
# and after it (as written by make_input_charge_cases.py)
CHARGE = {
    (0, "p"):  (40e-15, -35e-15, 2.0e-12, -0.25e-12),
    (0, "n"):  (30e-15, -27e-15, 2.2e-12, -0.20e-12),
    (15, "p"): (-60e-15, 55e-15, 2.9e-12, 0.10e-12),
    (15, "n"): (-50e-15, 44e-15, 3.1e-12, 0.05e-12),
}


def run(capsys, case):
    try:
        status = main(["input_charge", "--record", str(CASES / case)])
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(capsys, case):
    status, out, err = run(capsys, case)
    assert status == 0, err
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_parts_of_each_side_and_code(capsys):
    result = figures(capsys, "input_charge.txt")
    for (code, side), (common_p1, common_after, per_volt_p1, per_volt_after) in CHARGE.items():
        prefix = f"code{code}_{side}"
        assert result[f"{prefix}_p1_common_fc"] == pytest.approx(common_p1 * 1e15, abs=0.02)
        assert result[f"{prefix}_p1_signal_pf"] == pytest.approx(per_volt_p1 * 1e12, abs=2e-3)
        assert result[f"{prefix}_cycle_common_fc"] == pytest.approx(
            (common_p1 + common_after) * 1e15, abs=0.02)
        assert result[f"{prefix}_cycle_signal_pf"] == pytest.approx(
            (per_volt_p1 + per_volt_after) * 1e12, abs=2e-3)
        assert result[f"{prefix}_current_na"] == pytest.approx(
            (common_p1 + common_after) * 1e15, abs=0.02)


def test_worst_supply_and_offset_current(capsys):
    # mean of the sides: 4 nA at code 0, -5.5 nA at code 15; differences
    # 2 nA and 1 nA
    result = figures(capsys, "input_charge.txt")
    assert result["code15_supply_current_na"] == pytest.approx(-5.5, abs=0.02)
    assert result["code0_offset_current_na"] == pytest.approx(2.0, abs=0.02)
    assert result["supply_current_na"] == pytest.approx(5.5, abs=0.02)
    assert result["offset_current_na"] == pytest.approx(2.0, abs=0.02)


def test_sides_are_not_swapped(capsys):
    result = figures(capsys, "input_charge_double_n.txt")
    assert result["code15_n_current_na"] == pytest.approx(-12.0, abs=0.02)
    assert result["code15_p_current_na"] == pytest.approx(-5.0, abs=0.02)
    assert result["code0_n_cycle_signal_pf"] == pytest.approx(4.0, abs=4e-3)
    assert result["code15_offset_current_na"] == pytest.approx(7.0, abs=0.02)
    assert result["supply_current_na"] == pytest.approx(8.5, abs=0.02)
    assert result["offset_current_na"] == pytest.approx(7.0, abs=0.02)


@pytest.mark.parametrize("case", ["input_charge_short.txt", "input_charge_truncated.txt",
                                  "input_charge_garbled.txt", "function.txt",
                                  "missing_record.txt"])
def test_bad_records_fail(capsys, case):
    status, out, err = run(capsys, case)
    assert status != 0
    assert out == ""
    assert "input_charge gives no figures" in err
