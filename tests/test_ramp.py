import numpy as np
import pytest

from epistep import ramp
from conftest import figures
from epistep.capture import Conversion

LSB = 2.0 / 1024


def converter(late=(), mask=1023):
    """Stand-in for the simulated runs: an ideal quantizer whose late conversions are given by (pass, index)."""

    def convert(levels, timing, environment, name, workers=1, groups=1):
        codes = np.clip(np.floor((np.asarray(levels) + 1.0) / LSB), 0, 1023).astype(int) & mask
        return [Conversion(rise_ns=110.0 + 100.0 * index, code=int(code), done=(name, index) not in late,
                           decide_ns=None if (name, index) in late else 37.0)
                for index, code in enumerate(codes)]

    return convert


def test_clean_ramp_prints_both_figures(environment, monkeypatch, capsys):
    monkeypatch.setattr(ramp, "convert", converter())
    assert ramp.main([]) == 0
    out = capsys.readouterr()
    assert figures(out.out) == {"inl_lsb": "0.500", "t_decide_ns": "37.000"}
    assert out.err == ""


@pytest.mark.parametrize("late, index", [(("pass2-", 0), 8), (("pass2-", 31), 39)])
def test_late_conversion_withholds_the_figures(environment, monkeypatch, capsys, late, index):
    monkeypatch.setattr(ramp, "convert", converter(late={late}))
    assert ramp.main([]) == 0
    out = capsys.readouterr()
    assert figures(out.out) == {}
    assert f"ramp: conversion {index} of 40 (" in out.err


@pytest.mark.parametrize("index", [0, 7])
def test_late_pass_one_ends_the_ramp(environment, monkeypatch, capsys, index):
    calls = []
    convert = converter(late={("pass1-", index)})

    def counted(levels, timing, environment, name, workers=1, groups=1):
        calls.append(name)
        return convert(levels, timing, environment, name)

    monkeypatch.setattr(ramp, "convert", counted)
    assert ramp.main([]) == 0
    out = capsys.readouterr()
    assert calls == ["pass1-"]
    assert figures(out.out) == {}
    assert f"ramp: pass one conversion {index} of 8 (" in out.err
    assert "pass two not run" in out.err


def test_dead_lsb_withholds_inl_alone(environment, monkeypatch, capsys):
    monkeypatch.setattr(ramp, "convert", converter(mask=1022))
    assert ramp.main([]) == 0
    out = capsys.readouterr()
    assert figures(out.out) == {"t_decide_ns": "37.000"}
    assert out.err == "ramp: bit 0 is 0 in every one of the 40 codes\n"


def test_code_out_of_range_is_a_bench_error(environment, monkeypatch, capsys):
    convert = converter()

    def garbled(levels, timing, environment, name, workers=1, groups=1):
        found = convert(levels, timing, environment, name)
        if name == "pass2-":
            found[-1] = Conversion(found[-1].rise_ns, 1024, True, 37.0)
        return found

    monkeypatch.setattr(ramp, "convert", garbled)
    assert ramp.main([]) == 1
    out = capsys.readouterr()
    assert figures(out.out) == {}
    assert "code 39 is 1024, outside 0 to 1023" in out.err
