import math

import pytest

from epistep import sine

from conftest import figures
from epistep.capture import Conversion
from epistep.converter import Timing, split
from epistep.sine import CYCLES, PHASE_DEGREES, POINTS, amplitude, current_window, sample_levels, signal_frequency, weighted_mean
from epistep.validity import problems
from epistep.waves import MeasurementError

# supply current of each group in the order that the converter's netlist names them
GROUPS = [10.0, 20.0, 5.0, 30.0, 8.0]
BLOCKS = {"i_head_ua": "10.00", "i_sampler_ua": "20.00", "i_comparator_ua": "5.00", "i_slices_ua": "30.00",
          "i_drivers_ua": "8.00"}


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


def test_first_sample_at_the_first_window_fall():
    # the first sampling window ends at 130 ns, 0.609375 cycles of 4.6875 MHz, so at 17 + 219.375 degrees
    [level] = sample_levels(Timing(10.0), 0.5, 4.6875e6, 1)
    assert level == pytest.approx(math.sin(math.radians(236.375)), abs=1e-9)


@pytest.mark.parametrize("groups", [1, 2, 4, 5])
def test_levels_match_the_phase_of_each_run(groups):
    # each run starts its sine at the phase of its own first sample, and reads at its own window falls
    timing, peak = Timing(10.0), 0.44
    frequency = signal_frequency(CYCLES, POINTS, 10.0)
    levels = sample_levels(timing, peak, frequency, POINTS)
    for samples in split(list(range(POINTS)), groups):
        phase = PHASE_DEGREES + 360.0 * CYCLES / POINTS * samples[0]
        for local, sample in enumerate(samples):
            instant = timing.fall_ns(local + 1) * 1e-9
            assert levels[sample] == pytest.approx(2 * peak * math.sin(math.radians(phase) + 2 * math.pi * frequency * instant), abs=1e-9)


def test_record_is_coherent():
    frequency = signal_frequency(CYCLES, POINTS, 20.0)
    levels = sample_levels(Timing(20.0), 0.44, frequency, 2 * POINTS)
    assert levels[POINTS:] == pytest.approx(levels[:POINTS], abs=1e-9)


def sine_record(late=(), mask=1023):
    timing = Timing(10.0)
    levels = sample_levels(timing, amplitude(-1.0, 1.0), signal_frequency(CYCLES, POINTS, 10.0), POINTS)
    codes = [min(1023, max(0, math.floor((level + 1.0) / (2.0 / 1024)))) & mask for level in levels]
    conversions = [Conversion(rise_ns=timing.rise_ns(index + 2), code=code, done=index not in late,
                              decide_ns=None if index in late else 37.0)
                   for index, code in enumerate(codes)]
    return conversions, levels


def test_sine_record_gives_its_figure():
    assert problems(*sine_record()) == []


@pytest.mark.parametrize("index", [0, POINTS - 1])
def test_late_sine_conversion_withholds_the_figure(index):
    conversions, levels = sine_record(late={index})
    [reason] = problems(conversions, levels)
    assert reason.startswith(f"conversion {index} of 32 ({levels[index]:+.6f} V)")


def test_nine_bit_sine_withholds_the_figure():
    conversions, levels = sine_record()
    even = [Conversion(conversion.rise_ns, conversion.code & ~1, conversion.done, conversion.decide_ns)
            for conversion in conversions]
    assert problems(even, levels) == ["bit 0 is 0 in every one of the 32 codes"]


def sine_runs(late=(), mask=1023):
    """Stand-in for the simulated runs: one run of an ideal quantizer, 80 uA drawn and 20 uA returned."""

    def in_parallel(function, items, workers):
        conversions, _ = sine_record(late, mask)
        return [(conversions, 80.0, -20.0, POINTS, GROUPS)]

    return in_parallel


def test_clean_sine_prints_every_figure(environment, monkeypatch, capsys):
    monkeypatch.setattr(sine, "in_parallel", sine_runs())
    assert sine.main([]) == 0
    out = capsys.readouterr()
    assert set(figures(out.out)) == {"sndr_db", "i_total_ua", "i_vrefn_ua", *BLOCKS}
    assert figures(out.out)["i_slices_ua"] == "30.00"
    assert out.err == ""


@pytest.mark.parametrize("late, mask, reason", [
    ((0,), 1023, "sine: conversion 0 of 32 ("),
    ((31,), 1023, "sine: conversion 31 of 32 ("),
    ((), 1022, "sine: bit 0 is 0 in every one of the 32 codes"),
    ((), 511, "sine: bit 9 is 0 in every one of the 32 codes"),
])
def test_sine_keeps_its_current_without_sndr(environment, monkeypatch, capsys, late, mask, reason):
    monkeypatch.setattr(sine, "in_parallel", sine_runs(late, mask))
    assert sine.main([]) == 0
    out = capsys.readouterr()
    assert figures(out.out) == {"i_total_ua": "80.00", "i_vrefn_ua": "-20.00", **BLOCKS}
    assert reason in out.err


def test_non_integer_code_is_a_bench_error(environment, monkeypatch, capsys):
    conversions, _ = sine_record()
    conversions[5] = Conversion(conversions[5].rise_ns, 511.5, True, 37.0)
    monkeypatch.setattr(sine, "in_parallel", lambda function, items, workers: [(conversions, 80.0, -20.0, POINTS, GROUPS)])
    assert sine.main([]) == 1
    out = capsys.readouterr()
    assert figures(out.out) == {}
    assert "code 5 is 511.5, not a whole number" in out.err
