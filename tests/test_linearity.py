import numpy as np
import pytest

from epistep.linearity import Line, fit_line, inl, pass_one_inputs, pass_two_inputs
from epistep.waves import MeasurementError

LSB = 2.0 / 1024
LOW, HIGH = -0.94, 0.94


def ideal(level):
    return np.clip(np.floor((np.asarray(level) + 1.0) / LSB), 0, 1023)


def bowed(bow):
    return lambda level: np.floor((np.asarray(level) + 1.0) / LSB + bow * (1 - (np.asarray(level) / HIGH) ** 2))


def ramp(transfer):
    low_inputs, high_inputs = pass_one_inputs(LOW, HIGH, LSB)
    line = fit_line(low_inputs, transfer(low_inputs), high_inputs, transfer(high_inputs))
    inputs, targets = pass_two_inputs(line, LOW, HIGH)
    return inl(transfer(inputs), targets)


def test_pass_one_offsets():
    low_inputs, high_inputs = pass_one_inputs(-0.5, 0.5, 0.004)
    assert low_inputs == pytest.approx([-0.5, -0.499, -0.498, -0.497])
    assert high_inputs == pytest.approx([0.5, 0.501, 0.502, 0.503])


def test_fit_through_mean_codes():
    line = fit_line([0.0, 0.2], [10, 12], [1.0, 1.2], [110, 112])
    assert line.gain == pytest.approx(100.0)
    assert line.offset == pytest.approx(1.0)
    assert line.level(line.code(0.37)) == pytest.approx(0.37)


def test_pass_two_targets_on_code_edges():
    line = Line(offset=512.0, gain=512.0)
    inputs, targets = pass_two_inputs(line, LOW, HIGH)
    assert len(inputs) == 32
    assert np.all(targets % 1 == 0.5)
    assert line.code(inputs) == pytest.approx(targets)
    assert targets[0] == np.floor(512 * LOW + 512) + 0.5
    assert targets[-1] == np.floor(512 * HIGH + 512) + 0.5
    assert np.all(np.abs(inputs - np.linspace(LOW, HIGH, 32)) < LSB)


def test_inl_takes_largest_in_either_order():
    assert inl([10, 21, 30], [10.5, 20.5, 30.5]) == 0.5
    assert inl([11, 20, 31], [10.5, 20.5, 29.5]) == 1.5
    assert inl([12, 20, 30], [10.5, 20.5, 29.5]) == 1.5
    assert inl([10, 20, 32], [10.5, 20.5, 29.5]) == 2.5


def test_ideal_quantizer_reads_half():
    assert ramp(ideal) == 0.5


@pytest.mark.parametrize("bow, expected", [(1.4, 1.5), (-1.4, 1.5), (0.8, 0.5), (-0.8, 0.5)])
def test_bow(bow, expected):
    assert ramp(bowed(bow)) == expected


def test_gain_and_offset_error_is_fitted_out():
    assert ramp(lambda level: np.floor(0.98 * (np.asarray(level) + 1.0) / LSB + 5.3)) == 0.5


@pytest.mark.parametrize("call, message", [
    (lambda: pass_one_inputs(0.5, -0.5, LSB), "not below"),
    (lambda: pass_one_inputs(-0.5, 0.5, 0.0), "lsb must be positive"),
    (lambda: fit_line([0.0, 0.1], [3], [1.0], [9]), "2 inputs but 1 codes"),
    (lambda: fit_line([0.0], [], [1.0], [9]), "non-empty"),
    (lambda: fit_line([0.0], [np.nan], [1.0], [9]), "not every value is finite"),
    (lambda: fit_line([0.0], [9], [1.0], [3]), "do not rise"),
    (lambda: fit_line([1.0], [3], [0.0], [9]), "not above"),
    (lambda: pass_two_inputs(Line(0.0, 1.0), 1.0, 0.0), "not below"),
    (lambda: inl([1, 2], [1.5]), "2 codes but 1 targets"),
])
def test_rejects(call, message):
    with pytest.raises(MeasurementError, match=message):
        call()
