import re

import numpy as np
import pytest

from epistep.waves import MeasurementError, crossings, read


def test_read_names_and_values(cases):
    table = read(cases / "one_conversion.txt")
    assert list(table)[:3] == ["time", "v(clk)", "v(done)"]
    assert len(table) == 13
    assert table["time"][3] == pytest.approx(45e-9)
    assert table["v(d9)"][3] == pytest.approx(1.2)
    assert table["v(d8)"][3] == 0.0


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "no header"),
    ("ragged.txt", ":3: 2 values"),
    ("not_a_number.txt", "not a number: '1.2O000000e+00'"),
    ("not_finite.txt", "v(clk) is nan"),
    ("time_backwards.txt", ":4: time does not increase"),
    ("separate_scales.txt", "repeated column names time"),
])
def test_read_rejects(cases, name, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read(cases / name)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.25, 1.0])
    assert crossings(time, values, 0.5) == pytest.approx([0.5, 3 + 1 / 3])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([1.5])


def test_crossings_touch_counts_once_each_way():
    time = np.arange(5.0)
    values = np.array([0.0, 0.2, 0.5, 0.2, 0.0])
    assert crossings(time, values, 0.5) == pytest.approx([2.0])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([2.0])


def test_crossings_none():
    assert len(crossings(np.arange(3.0), np.zeros(3), 0.5)) == 0


@pytest.mark.parametrize("time, values, message", [
    ([0.0, 1.0], [0.0], "shape"),
    ([0.0], [0.0], "fewer than two"),
    ([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], "does not increase"),
    ([0.0, 1.0], [0.0, np.nan], "not finite"),
])
def test_crossings_reject(time, values, message):
    with pytest.raises(MeasurementError, match=message):
        crossings(time, values, 0.5)
