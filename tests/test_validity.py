import numpy as np
import pytest

from epistep.capture import Conversion
from epistep.linearity import fit_line, pass_one_inputs, pass_two_inputs
from epistep.validity import problems, stuck_bits
from epistep.waves import MeasurementError

LSB = 2.0 / 1024
LOW, HIGH = -0.94, 0.94


def ideal(level):
    return np.clip(np.floor((np.asarray(level) + 1.0) / LSB), 0, 1023).astype(int)


def ramp_levels():
    """The ramp's 40 levels of an ideal converter, pass one and then pass two."""
    low_inputs, high_inputs = pass_one_inputs(LOW, HIGH, LSB)
    line = fit_line(low_inputs, ideal(low_inputs), high_inputs, ideal(high_inputs))
    inputs, _ = pass_two_inputs(line, LOW, HIGH)
    return list(low_inputs) + list(high_inputs) + list(inputs)


def converted(codes, late=()):
    return [Conversion(rise_ns=110.0 + 100.0 * index, code=int(code), done=index not in late,
                       decide_ns=None if index in late else 37.0)
            for index, code in enumerate(codes)]


LEVELS = ramp_levels()
CODES = [int(code) for code in ideal(LEVELS)]


# stuck bits

def test_every_bit_toggles_over_the_ideal_ramp():
    assert len(CODES) == 40
    assert stuck_bits(CODES) == []


@pytest.mark.parametrize("value", [0, 1])
def test_stuck_bit_zero(value):
    codes = [code & ~1 | value for code in CODES]
    assert stuck_bits(codes) == [(0, value)]


@pytest.mark.parametrize("value", [0, 1])
def test_stuck_bit_nine(value):
    codes = [code & ~512 | value << 9 for code in CODES]
    assert stuck_bits(codes) == [(9, value)]


def test_half_the_ramp_holds_bit_nine():
    assert (9, 0) in stuck_bits([code for code in CODES if code < 512])
    assert (9, 1) in stuck_bits([code for code in CODES if code >= 512])


@pytest.mark.parametrize("position", [0, -1])
def test_one_code_sets_a_bit_first_or_last(position):
    codes = [code & ~1 for code in CODES]
    assert stuck_bits(codes) == [(0, 0)]
    codes[position] |= 1
    assert stuck_bits(codes) == []


def test_bit_count_sets_the_msb():
    assert stuck_bits([0, 255], bits=8) == []
    assert stuck_bits([0, 255], bits=9) == [(8, 0)]
    assert stuck_bits(np.array([0, 1023], dtype=np.int64)) == []


def test_one_code_leaves_every_bit_stuck():
    assert stuck_bits([682]) == [(9, 1), (8, 0), (7, 1), (6, 0), (5, 1), (4, 0), (3, 1), (2, 0), (1, 1), (0, 0)]


@pytest.mark.parametrize("codes, bits, message", [
    ([], 10, "no codes"),
    ([0, 3.5, 1023], 10, "code 1 is 3.5, not a whole number"),
    ([0, 1023, 4.0], 10, "code 2 is 4.0, not a whole number"),
    (["7", 1023], 10, "code 0 is '7', not a whole number"),
    ([0, None], 10, "code 1 is None"),
    ([True, False], 10, "not a whole number"),
    ([0, 1024], 10, "code 1 is 1024, outside 0 to 1023"),
    ([-1, 1023], 10, "code 0 is -1, outside 0 to 1023"),
    ([0, 256], 8, "outside 0 to 255"),
    (5, 10, "codes must be a list"),
    ([0, 1023], 0, "bit count must be a positive whole number"),
    ([0, 1023], 10.0, "bit count must be a positive whole number"),
])
def test_garbled_record_fails(codes, bits, message):
    with pytest.raises(MeasurementError, match=message):
        stuck_bits(codes, bits)


# bench decision

def test_clean_ramp_gives_its_figure():
    assert problems(converted(CODES), LEVELS) == []


@pytest.mark.parametrize("index", [0, 20, 39])
def test_late_conversion_voids_the_figure(index):
    reasons = problems(converted(CODES, late={index}), LEVELS)
    assert len(reasons) == 1
    assert reasons[0].startswith(f"conversion {index} of 40 ({LEVELS[index]:+.6f} V) raised no DONE")


def test_late_conversions_first_and_last():
    reasons = problems(converted(CODES, late={0, 39}), LEVELS)
    assert [reason.split(" (")[0] for reason in reasons] == ["conversion 0 of 40", "conversion 39 of 40"]
    assert "-0.940000 V" in reasons[0]


def test_every_conversion_late_with_even_codes():
    # a ramp whose DONE never holds until the read, so bit 0 is never decided
    codes = [code & ~1 for code in CODES]
    reasons = problems(converted(codes, late=set(range(40))), LEVELS)
    assert len(reasons) == 41
    assert reasons[-1] == "bit 0 is 0 in every one of the 40 codes"


@pytest.mark.parametrize("value", [0, 1])
def test_stuck_msb_voids_the_figure(value):
    codes = [code & ~512 | value << 9 for code in CODES]
    assert problems(converted(codes), LEVELS) == [f"bit 9 is {value} in every one of the 40 codes"]


def test_stuck_bit_of_a_shorter_converter():
    codes = [code >> 2 for code in CODES]
    assert problems(converted(codes), LEVELS, bits=8) == []
    assert problems(converted(codes), LEVELS) == ["bit 9 is 0 in every one of the 40 codes",
                                                 "bit 8 is 0 in every one of the 40 codes"]


@pytest.mark.parametrize("conversions, levels, message", [
    ([], [], "no conversions"),
    (converted([0, 1023]), [0.1], "2 conversions but 1 input levels"),
    (converted([0, 1023]), [0.1, "high"], "must be numbers"),
    (converted([0, 1023]), [0.1, float("nan")], "not every input level is finite"),
    (converted([0, 1024]), [0.1, 0.2], "code 1 is 1024, outside 0 to 1023"),
])
def test_garbled_bench_record_fails(conversions, levels, message):
    with pytest.raises(MeasurementError, match=message):
        problems(conversions, levels)


def test_non_integer_code_in_a_conversion_fails():
    conversion = Conversion(rise_ns=110.0, code=511.5, done=True, decide_ns=37.0)
    with pytest.raises(MeasurementError, match="not a whole number"):
        problems([conversion] + converted([0, 1023]), [0.0, 0.1, 0.2])
