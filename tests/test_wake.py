import pytest

from epistep.capture import Conversion
from epistep.wake import code_window, judge, worst

WINDOW = (945, 961)


def converted(read_ns, code=947, done=True, decide_ns=37.0):
    return Conversion(rise_ns=read_ns + 1.0, code=code, done=done, decide_ns=decide_ns if done else None)


def test_window_of_the_wake_level():
    # 0.85 V is 435.2 LSB above mid-scale, and 446.4 LSB in a range shrunk to 1.95 Vpp
    assert code_window(0.85, 1.0) == (945, 961)
    assert code_window(-0.85, 1.0) == (63, 79)


def test_window_scales_with_the_reference():
    low, high = code_window(0.85, 0.5)
    assert (low, high) == (1380, 1407)


def test_first_done_after_release():
    found = [converted(409.0, done=False), converted(509.0)]
    figure, problems = judge("case", 328.0, found, [3.0, 467.0], 10.0, WINDOW)
    assert problems == []
    assert figure == pytest.approx(139.0)


def test_done_before_release_voids_the_wake():
    found = [converted(409.0, done=False), converted(509.0)]
    figure, problems = judge("case", 328.0, found, [210.0, 467.0], 10.0, WINDOW)
    assert len(problems) == 1 and "before the release" in problems[0]


def test_power_up_glitch_is_not_judged():
    found = [converted(509.0)]
    _, problems = judge("case", 328.0, found, [3.0, 467.0], 10.0, WINDOW)
    assert problems == []


def test_wrong_code_is_caught_even_when_steady():
    found = [converted(509.0, code=512), converted(609.0, code=512)]
    _, problems = judge("case", 328.0, found, [467.0, 567.0], 10.0, WINDOW)
    assert len(problems) == 2 and "code 512" in problems[0]


def test_codes_at_both_edges_of_the_window():
    found = [converted(509.0, code=945), converted(609.0, code=961)]
    assert judge("case", 328.0, found, [467.0, 567.0], 10.0, WINDOW)[1] == []
    found = [converted(509.0, code=944)]
    assert judge("case", 328.0, found, [467.0], 10.0, WINDOW)[1] != []
    found = [converted(509.0, code=962)]
    assert judge("case", 328.0, found, [467.0], 10.0, WINDOW)[1] != []


def test_no_done_at_all():
    figure, problems = judge("case", 328.0, [converted(409.0, done=False)], [], 10.0, WINDOW)
    assert figure is None and "no DONE" in problems[0]


def test_done_pulse_without_a_code():
    figure, problems = judge("case", 328.0, [converted(509.0, done=False)], [467.0], 10.0, WINDOW)
    assert "does not stay high" in problems[0]


def test_worst_of_the_cases_in_both_orders():
    assert worst([(139.0, []), (236.0, [])]) == pytest.approx(236.0)
    assert worst([(236.0, []), (139.0, [])]) == pytest.approx(236.0)


def test_worst_is_void_with_any_problem():
    assert worst([(139.0, []), (236.0, ["late"])]) is None
    assert worst([(None, ["no DONE"]), (236.0, [])]) is None
    assert worst([]) is None
