import numpy as np
import pytest

from epistep.supply import mean_current_ua
from epistep.waves import MeasurementError


def waves():
    time = np.linspace(0.0, 100e-9, 11)
    return {
        "time": time,
        "i(vsupply)": np.where(time < 45e-9, -40e-6, -100e-6),
        "i(vrefp_source)": -20e-6 * time / 100e-9,
    }


def test_delivered_current_is_positive():
    assert mean_current_ua(waves(), ["i(vsupply)"], 0.0, 40e-9) == pytest.approx(40.0)
    assert mean_current_ua(waves(), "i(vsupply)", 50e-9, 100e-9) == pytest.approx(100.0)


def test_trapezoid_and_sum():
    assert mean_current_ua(waves(), ["i(vrefp_source)"], 0.0, 100e-9) == pytest.approx(10.0)
    # the step is linear between the 40 and 50 ns samples
    expected = (40 * 40 + 70 * 10 + 100 * 50) / 100 + 10
    assert mean_current_ua(waves(), ["i(vsupply)", "i(vrefp_source)"], 0.0, 100e-9) == pytest.approx(expected)


def test_window_between_samples():
    assert mean_current_ua(waves(), ["i(vrefp_source)"], 25e-9, 35e-9) == pytest.approx(6.0)


@pytest.mark.parametrize("columns, start, stop, message", [
    (["i(vdd)"], 0.0, 50e-9, r"lack i\(vdd\)"),
    ([], 0.0, 50e-9, "no current columns"),
    (["i(vsupply)"], 50e-9, 50e-9, "not before"),
    (["i(vsupply)"], 0.0, 150e-9, "outside the record"),
])
def test_rejects(columns, start, stop, message):
    with pytest.raises(MeasurementError, match=message):
        mean_current_ua(waves(), columns, start, stop)
