import re
import threading

import numpy as np
import pytest

from epistep.capture import Conversion
from epistep.converter import SimulationError, Timing, conversions, core, input_source, level_inputs, split
from epistep.ramp import decision_time
from epistep.waves import MeasurementError


def pwl_points(text):
    numbers = [float(value.rstrip("n")) for value in re.findall(r"[-+\d.e]+n?", text[4:-1])]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def value_at(text, ns):
    times, values = pwl_points(text)
    return float(np.interp(ns, times, values))


def test_clock_of_ten_msps():
    timing = Timing(10.0)
    assert (timing.period_ns, timing.high_ns) == pytest.approx((100.0, 20.0))
    assert (timing.rise_ns(1), timing.fall_ns(1)) == pytest.approx((110.0, 130.0))
    assert timing.window_ns(0) == pytest.approx(110.0)


def test_short_enable_phase_moves_only_the_first_window():
    timing = Timing(10.0, enable_low_ns=10.0)
    assert (timing.rise_ns(0), timing.fall_ns(0)) == pytest.approx((10.0, 30.0))
    assert (timing.rise_ns(1), timing.fall_ns(1)) == pytest.approx((40.0, 60.0))
    assert (timing.rise_ns(3), timing.fall_ns(3)) == pytest.approx((240.0, 260.0))
    assert timing.window_ns(0) == pytest.approx(40.0)
    assert timing.stop_ns(2) == pytest.approx(242.0)
    fast = Timing(20.0, enable_low_ns=10.0)
    assert (fast.rise_ns(1), fast.rise_ns(2)) == pytest.approx((30.0, 80.0))


@pytest.mark.parametrize("enable_low_ns", [None, 10.0])
def test_clock_source_follows_the_timing(enable_low_ns):
    timing = Timing(10.0, enable_low_ns=enable_low_ns)
    text = timing.clock(1.2, timing.stop_ns(3))
    if enable_low_ns is None:
        assert text == "pulse(0 1.2 10.0n 0.2n 0.2n 19.8n 100.0n)"
        return
    for index in range(4):
        rise, fall = timing.rise_ns(index), timing.fall_ns(index)
        assert value_at(text, rise - 0.05) == pytest.approx(0.0)
        assert value_at(text, rise + 0.25) == pytest.approx(1.2)
        assert value_at(text, fall - 0.05) == pytest.approx(1.2)
        assert value_at(text, fall + 0.25) == pytest.approx(0.0)
    assert value_at(text, timing.fall_ns(0) + 5.0) == pytest.approx(0.0)
    assert pwl_points(text)[0][-1] < timing.stop_ns(3) + timing.period_ns


@pytest.mark.parametrize("enable_low_ns", [None, 10.0])
def test_each_level_holds_through_its_own_sampling_window(enable_low_ns):
    timing = Timing(10.0, enable_low_ns=enable_low_ns)
    levels = [0.5, -0.25, 0.9]
    vinp, vinn = level_inputs(levels, timing, 0.5)
    for index, level in enumerate(levels):
        start, end = timing.window_ns(index), timing.window_ns(index) + timing.high_ns
        for ns in (start, end):
            assert value_at(vinp, ns) - value_at(vinn, ns) == pytest.approx(level)
            assert value_at(vinp, ns) + value_at(vinn, ns) == pytest.approx(1.0)


def test_levels_change_only_after_the_window_before_closes():
    timing = Timing(10.0)
    vinp, _ = level_inputs([0.5, -0.5], timing, 0.5)
    times, values = pwl_points(vinp)
    moving = times[1:][np.diff(values) != 0]
    assert len(moving) == 1
    assert timing.window_ns(0) + timing.high_ns < moving[0] - 0.2 < timing.window_ns(1)


def conversion(read_ns, decide_ns=37.0):
    return Conversion(rise_ns=read_ns + 1.0, code=512, done=decide_ns is not None, decide_ns=decide_ns)


def test_worst_decision_in_both_orders():
    assert decision_time([conversion(209.0, 37.0), conversion(309.0, 61.5)]) == pytest.approx(61.5)
    assert decision_time([conversion(209.0, 61.5), conversion(309.0, 37.0)]) == pytest.approx(61.5)


def test_a_late_conversion_fails_the_decision_time():
    with pytest.raises(MeasurementError, match=r"conversions \[1\]"):
        decision_time([conversion(209.0), conversion(309.0, None)])
    with pytest.raises(MeasurementError):
        decision_time([])


def test_split_keeps_order_and_count():
    assert split(list(range(10)), 4) == [[0, 1, 2], [3, 4, 5], [6, 7, 8], [9]]
    assert split(list(range(8)), 1) == [list(range(8))]


def conversion_table(count, timing, vdd=1.2):
    time = np.arange(0.0, timing.stop_ns(count) + 0.05, 0.05)
    high = np.zeros_like(time, dtype=bool)
    done = np.zeros_like(time, dtype=bool)
    for index in range(count + 2):
        high |= (time >= timing.rise_ns(index)) & (time < timing.fall_ns(index))
        done |= (time >= timing.fall_ns(index) + 30.0) & (time < timing.rise_ns(index + 1))
    table = {"time": time * 1e-9, "v(clk)": np.where(high, vdd, 0.0), "v(done)": np.where(done, vdd, 0.0)}
    table.update({f"v(d{bit})": np.zeros_like(time) for bit in range(10)})
    return table


class Run:
    vdd = 1.2


@pytest.mark.parametrize("enable_low_ns", [None, 10.0])
def test_conversion_count_must_match(enable_low_ns):
    timing = Timing(10.0, enable_low_ns=enable_low_ns)
    table = conversion_table(3, timing)
    assert len(conversions(table, timing, Run, 3)) == 3
    assert len(conversions(table, timing, Run, None)) == 3
    with pytest.raises(SimulationError, match="3 conversions read, 4 expected"):
        conversions(table, timing, Run, 4)


def test_inputs_start_at_zero_with_the_supply():
    lines = input_source("vinp", "sin(0.5 0.4 4e6 0 0 30)", 0.7)
    assert lines[0] == "vvinp vinp_signal 0 sin(0.5 0.4 4e6 0 0 30)"
    times, values = pwl_points(lines[1].split(" ", 3)[3])
    # the series source cancels the signal's 0.7 V at time zero and is gone once the supply is up
    assert values[0] == pytest.approx(-0.7)
    assert values[-1] == 0.0
    assert times[-1] == pytest.approx(5.0)
    assert lines[1].split()[1:3] == ["vinp_source", "vinp_signal"]


def test_a_run_waits_for_a_free_core(tmp_path):
    started = threading.Event()

    def second():
        with core(tmp_path, count=2):
            started.set()

    with core(tmp_path, count=2) as first, core(tmp_path, count=2) as other:
        assert {first, other} == {0, 1}
        waiting = threading.Thread(target=second)
        waiting.start()
        assert not started.wait(1.0)
    assert started.wait(5.0)
    waiting.join()


def test_a_core_is_free_again_after_a_failed_run(tmp_path):
    with pytest.raises(RuntimeError):
        with core(tmp_path, count=1):
            raise RuntimeError("ngspice failed")
    with core(tmp_path, count=1) as index:
        assert index == 0
