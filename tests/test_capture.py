import numpy as np
import pytest

from epistep.capture import codes
from epistep.waves import MeasurementError, read

VDD = 1.2
EDGE = 0.2e-9
PERIOD = 100e-9
BITS = tuple(f"v(d{bit})" for bit in range(9, -1, -1))


def ramp(time, changes, start=0.0):
    points = [(0.0, start)]
    for at, level in changes:
        points += [(at, points[-1][1]), (at + EDGE, level)]
    return np.interp(time, *zip(*points))


# CLK rises at 5 ns and once a period after, and each conversion starts at the fall 20 ns later
def table(conversions):
    time = np.arange(0.0, 5e-9 + PERIOD * len(conversions) + 5e-9, 0.05e-9)
    rises = [5e-9 + PERIOD * index for index in range(len(conversions) + 1)]
    falls = [rise + 20e-9 for rise in rises[:-1]]
    waves = {"time": time}
    waves["v(clk)"] = ramp(time, [pair for rise, fall in zip(rises, falls) for pair in ((rise, VDD), (fall, 0.0))]
                           + [(rises[-1], VDD)])

    # bits and DONE clear 1 ns after the next CLK rise
    done, bits = [], {name: [] for name in BITS}
    for (code, done_after), fall, rise in zip(conversions, falls, rises[1:]):
        if done_after is not None:
            done += [(fall + done_after, VDD), (rise + 1e-9, 0.0)]
        for position, name in enumerate(BITS):
            if code >> (9 - position) & 1:
                bits[name] += [(fall + 2e-9 * (position + 1), VDD), (rise + 1e-9, 0.0)]
    waves["v(done)"] = ramp(time, done)
    for name in BITS:
        waves[name] = ramp(time, bits[name])
    return waves


def test_codes_and_decision_times():
    found = codes(table([(682, 30e-9), (1023, 45e-9), (37, None)]), VDD)
    assert [conversion.code for conversion in found] == [682, 1023, 37]
    assert [conversion.done for conversion in found] == [True, True, False]
    assert [conversion.rise_ns for conversion in found] == pytest.approx([105.1, 205.1, 305.1])
    assert found[0].decide_ns == pytest.approx(30.0)
    assert found[1].decide_ns == pytest.approx(45.0)
    assert found[2].decide_ns is None


def test_msb_first():
    found = codes(table([(512, 30e-9), (1, 30e-9)]), VDD)
    assert [conversion.code for conversion in found] == [512, 1]


def test_done_after_read_time_is_not_done():
    found = codes(table([(5, 79.5e-9)]), VDD)
    assert found[0].done is False
    assert found[0].decide_ns is None


def test_done_glitch_is_no_decision():
    # a 0.6 ns pulse 2 ns after the CLK fall, and DONE never rises for real
    waves = table([(682, None)])
    waves["v(done)"] = ramp(waves["time"], [(27e-9, VDD), (27.6e-9, 0.0)])
    [conversion] = codes(waves, VDD)
    assert conversion.done is False
    assert conversion.decide_ns is None


def test_glitch_before_the_real_rise():
    waves = table([(682, None)])
    waves["v(done)"] = ramp(waves["time"], [(27e-9, VDD), (27.6e-9, 0.0), (61e-9, VDD), (106e-9, 0.0)])
    [conversion] = codes(waves, VDD)
    assert conversion.done is True
    assert conversion.decide_ns == pytest.approx(36.0)


def test_done_that_falls_before_the_read():
    waves = table([(682, None)])
    waves["v(done)"] = ramp(waves["time"], [(45e-9, VDD), (90e-9, 0.0)])
    [conversion] = codes(waves, VDD)
    assert conversion.done is False
    assert conversion.decide_ns is None


def test_read_from_file(cases):
    [conversion] = codes(read(cases / "one_conversion.txt"), VDD)
    assert conversion.code == 513
    assert conversion.done is True
    assert conversion.rise_ns == pytest.approx(100.1)
    assert conversion.decide_ns == pytest.approx(25.0)


def test_undecided_bit_is_an_error():
    waves = table([(682, 30e-9)])
    waves["v(d4)"] = np.where(waves["time"] > 60e-9, 0.5 * VDD, waves["v(d4)"])
    with pytest.raises(MeasurementError, match=r"v\(d4\) undecided"):
        codes(waves, VDD)


def test_missing_column():
    waves = table([(682, 30e-9)])
    del waves["v(done)"]
    with pytest.raises(MeasurementError, match=r"lack v\(done\)"):
        codes(waves, VDD)


def test_no_conversion():
    waves = table([(682, 30e-9)])
    waves["v(clk)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasurementError, match="no CLK rise after a CLK fall"):
        codes(waves, VDD)


def test_read_time_before_fall():
    with pytest.raises(MeasurementError, match="too short"):
        codes(table([(682, 30e-9)]), VDD, before=90e-9)
