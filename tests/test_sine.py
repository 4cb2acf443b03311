import pytest

from epistep.converter import Timing
from epistep.sine import amplitude, current_window, signal_frequency, weighted_mean
from epistep.waves import MeasurementError


def test_full_scale_is_two_vref_peak_to_peak():
    # each side swings vref/2 at full scale, so the difference swings 2 vref peak to peak
    assert 2 * amplitude(0.0, 1.0) * 2 == pytest.approx(2.0)
    assert amplitude(-1.0, 1.0) == pytest.approx(0.44563, abs=1e-5)
    assert amplitude(-6.0206, 1.0) == pytest.approx(0.25, abs=1e-5)


def test_near_nyquist_bin():
    assert signal_frequency(15, 32, 10.0) == pytest.approx(4.6875e6)
    assert signal_frequency(15, 32, 20.0) == pytest.approx(9.375e6)


def test_frequency_at_or_past_nyquist_fails():
    with pytest.raises(MeasurementError, match="Nyquist"):
        signal_frequency(16, 32, 10.0)
    with pytest.raises(MeasurementError, match="Nyquist"):
        signal_frequency(17, 32, 10.0)


def test_incoherent_record_fails():
    with pytest.raises(MeasurementError, match="common factor"):
        signal_frequency(14, 32, 10.0)


def test_window_spans_whole_conversions():
    # the first CLK fall only takes EN in, so the first sampling window opens at 110 ns
    assert current_window(Timing(10.0), 8) == pytest.approx((110e-9, 910e-9))
    assert current_window(Timing(20.0), 4) == pytest.approx((60e-9, 260e-9))


def test_window_of_no_conversion_fails():
    with pytest.raises(MeasurementError):
        current_window(Timing(10.0), 0)


def test_runs_weighted_by_their_conversions():
    assert weighted_mean([80.0, 60.0], [24, 8]) == pytest.approx(75.0)
    assert weighted_mean([60.0, 80.0], [8, 24]) == pytest.approx(75.0)
    with pytest.raises(MeasurementError):
        weighted_mean([80.0], [24, 8])
