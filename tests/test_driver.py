# ======================================================================
# test_driver.py  Highest source impedance from the driver sweep
# ======================================================================

import pytest

from finegain.driver import DriverError, corner_table, gain_loss, highest, ohms


def gains(offsets):
    return {f"gain_db_k{code:02d}": 0.1 * code + offset for code, offset in offsets.items()}


def found(function, linearity=None, thd=None):
    result = {"function": {"tt": function}}
    if linearity is not None:
        result["linearity"] = {"tt": linearity}
    if thd is not None:
        result["thd"] = {"tt": thd}
    return result


def test_impedance_suffix():
    assert ohms("2k") == 2e3
    assert ohms("2000.0") == 2e3
    assert ohms("12.5K") == 12.5e3


def test_gain_loss_is_the_worst_code_in_either_direction():
    reference = gains({0: 0.0, 15: 0.0})
    assert gain_loss(gains({0: -0.003, 15: 0.001}), reference) == pytest.approx(0.003)
    assert gain_loss(gains({0: 0.001, 15: -0.003}), reference) == pytest.approx(0.003)


def test_gain_loss_needs_the_same_codes():
    with pytest.raises(DriverError):
        gain_loss(gains({0: 0.0, 5: 0.0}), gains({0: 0.0}))


def test_highest_needs_every_check_and_stops_at_the_first_miss():
    function = {2e3: gains({0: 0, 15: 0}), 10e3: gains({0: 0, 15: -0.001}),
                20e3: gains({0: 0, 15: -0.0015}), 30e3: gains({0: 0, 15: -0.004}),
                40e3: gains({0: 0, 15: -0.001})}
    linearity = {2e3: dict(gains({k: 0 for k in range(16)}), deviation_db=0.01),
                 10e3: dict(gains({k: 0 for k in range(16)}), deviation_db=0.011),
                 20e3: dict(gains({k: -0.0001 * k for k in range(16)}), deviation_db=0.012)}
    thd = {10e3: {"thd_dbc": -78.0}, 20e3: {"thd_dbc": -77.0}}
    rows = corner_table(found(function, linearity, thd), "tt")
    assert [row[0] for row in rows] == [2e3, 10e3, 20e3, 30e3, 40e3]
    assert [row[-1] for row in rows] == [True, True, True, False, True]
    assert highest(rows) == 20e3


def test_a_failed_linearity_or_thd_stops_the_sweep():
    function = {2e3: gains({0: 0}), 10e3: gains({0: 0}), 20e3: gains({0: 0})}
    linearity = {2e3: dict(gains({0: 0}), deviation_db=0.01),
                 10e3: dict(gains({0: 0}), deviation_db=0.021),
                 20e3: dict(gains({0: 0}), deviation_db=0.01)}
    thd = {10e3: {"thd_dbc": -80.0}, 20e3: {"thd_dbc": -80.0}}
    assert highest(corner_table(found(function, linearity, thd), "tt")) is None
    linearity[10e3]["deviation_db"] = 0.01
    thd[10e3]["thd_dbc"] = -69.0
    assert highest(corner_table(found(function, linearity, thd), "tt")) is None


def test_missing_reference_fails():
    with pytest.raises(DriverError):
        corner_table(found({10e3: gains({0: 0})}), "tt")
