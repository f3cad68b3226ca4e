# ======================================================================
# test_column.py  Column bench figures and their spread over draws
# ======================================================================

import shutil

import numpy as np
import pytest

from finegain.column import ColumnError, draws, main, spread_table
from test_post import CASES, db, figures, ideal_db, run

# ----------------------------------------------------------------------
# One draw
# ----------------------------------------------------------------------

def test_column_figures_of_one_draw(capsys):
    result = figures(capsys, "column", "column.txt")
    assert result["gain_error_db_k00"] == pytest.approx(db(1.002), abs=2e-5)
    assert result["gain_error_db_k15"] == pytest.approx(db(0.996), abs=2e-5)
    assert result["gain_error_db"] == pytest.approx(-db(0.996), abs=2e-5)
    assert result["offset_mv_k00"] == pytest.approx(15.0, abs=2e-3)
    assert result["offset_mv_k15"] == pytest.approx(20.0, abs=2e-3)
    gain15 = 10 ** ((ideal_db(15) + db(0.996)) / 20)
    assert result["offset_input_mv_k15"] == pytest.approx(20.0 / gain15, abs=2e-3)
    assert result["vocm_mv_k00"] == pytest.approx(1.0, abs=2e-3)
    assert result["vocm_mv_k15"] == pytest.approx(11.5, abs=2e-3)
    assert result["vocm_mv"] == pytest.approx(12.0, abs=2e-3)
    assert result["vocm_error_mv"] == pytest.approx(12.0, abs=2e-3)


def test_column_signs_of_a_negative_draw(capsys):
    result = figures(capsys, "column", "column_second.txt")
    assert result["offset_mv_k00"] == pytest.approx(-10.0, abs=2e-3)
    assert result["vocm_mv"] == pytest.approx(-8.0, abs=2e-3)
    assert result["vocm_error_mv"] == pytest.approx(8.0, abs=2e-3)
    assert result["gain_error_db_k00"] == pytest.approx(db(0.999), abs=2e-5)


@pytest.mark.parametrize("case", ["column_no_code15.txt", "function_truncated.txt",
                                  "function_garbled.txt", "header_only.txt"])
def test_column_fails_on_a_bad_record(capsys, case):
    status, out, err = run(capsys, "column", "--record", CASES / case)
    assert status == 1
    assert out == ""
    assert "column gives no figures" in err


# ----------------------------------------------------------------------
# Spread over draws
# ----------------------------------------------------------------------

def column_folder(tmp_path, order):
    for sample, case in enumerate(order, start=1):
        run_folder = tmp_path / f"tt_sample_{sample}"
        run_folder.mkdir()
        shutil.copy(CASES / case, run_folder / "column.txt")
    (tmp_path / "tt").mkdir()
    return tmp_path


@pytest.mark.parametrize("order", [("column.txt", "column_second.txt"),
                                   ("column_second.txt", "column.txt")])
def test_spread_over_two_draws_in_both_orders(tmp_path, order):
    found = draws(column_folder(tmp_path, order))
    assert list(found) == ["tt"]
    assert sorted(found["tt"]) == [1, 2]

    line = next(line for line in spread_table(tmp_path) if "common-mode" in line)
    mean, sigma, _, _, worst, sample = (float(field) for field in line.split(",")[1].split()[1:])
    assert mean == pytest.approx(2.0, abs=1e-3)
    assert sigma == pytest.approx(np.std([12.0, -8.0], ddof=1), abs=1e-3)
    assert worst == pytest.approx(12.0, abs=1e-3)
    assert sample == order.index("column.txt") + 1


def test_spread_fails_on_a_missing_record(tmp_path, capsys):
    folder = column_folder(tmp_path, ("column.txt", "column_second.txt"))
    (folder / "tt_sample_3").mkdir()
    with pytest.raises(ColumnError, match="tt_sample_3"):
        draws(folder)
    assert main([str(folder)]) == 1
    assert "tt_sample_3" in capsys.readouterr().err


def test_spread_fails_on_one_draw(tmp_path, capsys):
    folder = column_folder(tmp_path, ("column.txt",))
    assert main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_spread_fails_on_an_empty_folder(tmp_path):
    with pytest.raises(ColumnError, match="no CORNER_sample_N"):
        draws(tmp_path)
