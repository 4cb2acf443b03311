import dataclasses
import math

import numpy as np
import pytest

from model import agreement, bench, blocks, figures
from model.array import Layout, draw, read_layout
from model.converter import convert, differential
from model.errors import ParameterError
from model.parameters import Parameters

NETLIST = """.subckt cdac TOP BP9 BN9 BP8 BN8 BP7 BN7 BP6 BN6 BP5 BN5 BP4 BN4 BP3 BN3 BP2 BN2 BP1 VREFN
*.ipin BP9
XC1 TOP BP9 cap_cmim w=1.15u l=1.15u m=128
XC2 TOP BN9 cap_cmim w=1.15u l=1.15u m=128
XC3 TOP BP8 cap_cmim w=1.15u l=1.15u m=64
XC4 TOP BN8 cap_cmim w=1.15u l=1.15u m=64
XC5 TOP BP7 cap_cmim w=1.15u l=1.15u m=32
XC6 TOP BN7 cap_cmim w=1.15u l=1.15u m=32
XC7 TOP BP6 cap_cmim w=1.15u l=1.15u m=16
XC8 TOP BN6 cap_cmim w=1.15u l=1.15u m=16
XC9 TOP BP5 cap_cmim w=1.15u l=1.15u m=8
XC10 TOP BN5 cap_cmim w=1.15u l=1.15u m=8
XC11 TOP BP4 cap_cmim w=1.15u l=1.15u m=4
XC12 TOP BN4 cap_cmim w=1.15u l=1.15u m=4
XC13 TOP BP3 cap_cmim w=1.15u l=1.15u m=2
XC14 TOP BN3 cap_cmim w=1.15u l=1.15u m=2
XC15 TOP BP2 cap_cmim w=1.15u l=1.15u m=1
XC16 TOP BN2 cap_cmim w=1.15u l=1.15u m=1
XC17 TOP BP1 cap_cmim w=1.15u l=1.15u m=1
XC18 TOP VREFN cap_cmim w=1.15u l=1.15u m=1
.ends
"""


def ideal(**changes):
    """A converter with no parasitic, pedestal, lag, offset, noise or reference error, deciding fast."""
    values = dict(
        corner="tt", vref=1.0, vcm=0.5, temperature_c=27.0, layout=read_layout(NETLIST), unit_f=2.17e-15,
        parasitic_levels_v=(0.0, 1.0), parasitic_f=(0.0, 0.0),
        sampler_levels_v=(0.0, 1.0), pedestal_v=(0.0, 0.0), delay_s=(0.0, 0.0),
        offset_v=0.0, noise_v=0.0, t0_s=0.5e-9, tau_s=50e-12, start_s=2e-9, gap_s=3e-9, reference_error_v=0.0)
    values.update(changes)
    return Parameters(**values)


def codes(parameters, levels, layout=None, read_s=79e-9):
    layout = layout or parameters.layout
    caps = draw(layout, parameters.unit_f)
    vinp, vinn, _, _ = differential(parameters, np.asarray(levels, dtype=float))
    return convert(parameters, caps, dict(caps), vinp, vinn, read_s=read_s)


def ideal_codes(levels, lsb):
    return np.clip(np.floor(np.asarray(levels) / lsb) + 512, 0, 1023).astype(int)


# netlist

def test_layout_reads_units_and_area():
    layout = read_layout(NETLIST)
    assert layout.units["BP9"] == 128 and layout.units["BP2"] == 1 and layout.units["VREFN"] == 1
    assert layout.total == 512
    assert layout.unit_area_um2 == pytest.approx(1.3225)
    assert layout.sigma == pytest.approx(0.01 / math.sqrt(1.3225))


@pytest.mark.parametrize("broken, message", [
    ("", "no cdac subcircuit"),
    (NETLIST.replace("m=64\nXC4", "m=6.5\nXC4"), "not a whole number"),
    (NETLIST.replace("XC18 TOP VREFN cap_cmim w=1.15u l=1.15u m=1\n", ""), "no capacitor on VREFN"),
    (NETLIST.replace("XC2 TOP BN9 cap_cmim w=1.15u", "XC2 TOP BN9 cap_cmim w=2.3u"), "differ in area"),
    (NETLIST.replace("XC3 TOP BP8 cap_cmim w=1.15u l=1.15u", "XC3 TOP BP8 cap_cmim l=1.15u"), "has no w"),
    (NETLIST.replace("TOP BP9 BN9 BP8", "TOP BN9 BP9 BP8", 1), "cdac ports"),
    (NETLIST.replace("cap_cmim w=1.15u l=1.15u m=32\nXC6", "rppd w=1.15u l=1.15u m=32\nXC6"), "other than a cap_cmim"),
])
def test_garbled_netlist_fails(broken, message):
    with pytest.raises(ParameterError, match=message):
        read_layout(broken)


def test_units_are_drawn_one_by_one():
    layout = read_layout(NETLIST)
    draws = [draw(layout, 1.0, np.random.default_rng([1, index]))["BP9"] for index in range(400)]
    # 128 units of sigma s sum to a sigma of s sqrt(128), not s 128
    assert np.std(draws) == pytest.approx(layout.sigma * math.sqrt(128), rel=0.15)
    assert np.mean(draws) == pytest.approx(128, rel=1e-3)


# conversion

def test_ideal_converter_matches_an_ideal_quantizer():
    parameters = ideal()
    # no level on an exact transition, where either code is right
    levels = np.linspace(-0.99, 0.99, 4001) + 0.137 * parameters.lsb_v
    got = codes(parameters, levels).codes
    assert np.array_equal(got, ideal_codes(levels, parameters.lsb_v))


def test_ideal_converter_gives_ideal_sndr():
    parameters = ideal()
    vinp, vinn, slope_p, slope_n = bench.sine(parameters)
    caps = draw(parameters.layout, parameters.unit_f)
    got = convert(parameters, caps, dict(caps), vinp, vinn, slope_p, slope_n).codes
    levels = vinp - vinn
    expected = figures.sndr_db(ideal_codes(levels, parameters.lsb_v), bench.CYCLES)
    assert figures.sndr_db(got, bench.CYCLES) == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.3)


def test_one_extra_unit_on_the_msb_gives_its_dnl_step_at_mid_scale():
    parameters = ideal()
    # one unit moved from the dummy to the P side's VREFP half of bit 9: the step after a 1 grows by 1 LSB
    units = dict(parameters.layout.units, BP9=129, VREFN=0)
    layout_p = Layout(units, parameters.layout.unit_area_um2)
    caps_p = draw(layout_p, parameters.unit_f)
    caps_n = draw(parameters.layout, parameters.unit_f)

    def code_of(levels):
        vinp, vinn, _, _ = differential(parameters, levels)
        return convert(parameters, caps_p, caps_n, vinp, vinn).codes

    dnl, inl, _ = figures.linearity(figures.transitions(code_of, -1.2, 1.2))
    assert dnl[512 - 1] == pytest.approx(1.0, abs=0.01)
    others = np.delete(dnl, 512 - 1)
    assert np.max(np.abs(others)) < 0.01
    # the end-point line takes the step in over the whole range
    assert inl[600] - inl[400] == pytest.approx(1.0 - 200 / 1022, abs=0.01)


def test_offset_shifts_codes_by_offset_over_lsb():
    plain = ideal()
    shifted = ideal(offset_v=5 * plain.lsb_v)
    levels = (np.arange(-400, 400, 7) + 0.5) * plain.lsb_v
    assert np.array_equal(codes(shifted, levels).codes, codes(plain, levels).codes - 5)
    # and the other way round
    shifted = ideal(offset_v=-3 * plain.lsb_v)
    assert np.array_equal(codes(shifted, levels).codes, codes(plain, levels).codes + 3)


def test_late_decision_leaves_lower_bits_at_zero():
    # bit 9 at 2.55 ns, bit 8 at 33 ns, bit 7 at 64 ns, bit 6 at 94 ns, past the read at 79 ns
    parameters = ideal(gap_s=30e-9)
    levels = np.array([0.3137, -0.5521, 0.8011])
    late = codes(parameters, levels)
    upper = ideal_codes(levels, parameters.lsb_v) & 0b1110000000
    assert np.array_equal(late.codes, upper)
    assert np.all(np.isinf(late.done_s))
    on_time = codes(ideal(), levels)
    assert np.all(np.isfinite(on_time.done_s)) and np.all(on_time.done_s < 79e-9)


def test_small_residue_decides_slowly():
    parameters = ideal(tau_s=100e-12)
    near = codes(parameters, [0.0001 * parameters.lsb_v]).done_s[0]
    far = codes(parameters, [0.5 * parameters.lsb_v]).done_s[0]
    assert near > far


def test_parasitic_widens_the_range():
    plain = ideal()
    loaded = ideal(parasitic_f=(0.02 * 512 * 2.17e-15,) * 2)
    level = [0.9]
    # 2% more capacitance on the top plate shrinks every step by 2%, so a level reads 2% further out
    assert codes(loaded, level).codes[0] - 512 == pytest.approx((codes(plain, level).codes[0] - 512) * 1.02, abs=1)


def test_pedestal_common_to_both_sides_cancels_and_a_slope_lags():
    parameters = ideal(pedestal_v=(-0.01, -0.01))
    levels = (np.arange(-300, 300, 11) + 0.5) * parameters.lsb_v
    assert np.array_equal(codes(parameters, levels).codes, codes(ideal(), levels).codes)

    lagging = ideal(delay_s=(1e-9, 1e-9))
    caps = draw(lagging.layout, lagging.unit_f)
    level = np.array([0.5 * lagging.lsb_v])
    vinp, vinn, slope_p, slope_n = differential(lagging, level, np.array([10 * lagging.lsb_v / 1e-9]))
    # 10 LSB/ns for 1 ns reads 10 LSB low
    got = convert(lagging, caps, dict(caps), vinp, vinn, slope_p, slope_n).codes[0]
    assert got == 512 - 10
    vinp, vinn, slope_p, slope_n = differential(lagging, level, np.array([-10 * lagging.lsb_v / 1e-9]))
    assert convert(lagging, caps, dict(caps), vinp, vinn, slope_p, slope_n).codes[0] == 512 + 10


# parameters

@pytest.mark.parametrize("name, value, message", [
    ("noise_v", float("nan"), "noise_v"),
    ("tau_s", -1e-12, "tau_s must be positive"),
    ("pedestal_v", (0.0,), "pedestal_v has 1 values for 2 levels"),
    ("parasitic_levels_v", (1.0, 0.0), "do not rise"),
    ("offset_v", "0.4", "offset_v"),
    ("start_s", None, "start_s"),
])
def test_garbled_parameter_fails(name, value, message):
    with pytest.raises(ParameterError, match=message):
        ideal(**{name: value})


def test_missing_figure_in_a_block_log_fails():
    found = blocks.figures("vos_mv = 0.463\nlatch pmos threshold 0.3 V\nvn_mv = nan\n")
    assert found == {"vos_mv": 0.463}
    with pytest.raises(ParameterError, match="printed no vn_mv"):
        blocks.needed(found, "vn_mv", "the noise bench")
    assert blocks.figures("parasitic_f 0.2 = 2.1E-14")["parasitic_f 0.2"] == pytest.approx(2.1e-14)


# block-run measurements

def test_decision_fit_recovers_t0_and_tau():
    times = [(size, 0.6e-9 + 80e-12 * math.log(1 / size)) for size in (3e-4, 1e-3, 1e-2, 1e-1)]
    t0, tau, error = blocks.fit_decision(times)
    assert t0 == pytest.approx(0.6e-9) and tau == pytest.approx(80e-12) and error < 1e-15
    with pytest.raises(ParameterError):
        blocks.fit_decision(times[:1])


def _decision_table(inputs, delays, swap=None):
    """Clock and outputs of the decision run, with the winner's rise delayed as given."""
    time = np.arange(0, len(inputs) * blocks.CLOCK_NS, 0.01) * 1e-9
    clock = np.zeros_like(time)
    cp = np.zeros_like(time)
    cn = np.zeros_like(time)
    for index, millivolts in enumerate(inputs):
        rise = (index * blocks.CLOCK_NS + blocks.CLOCK_DELAY_NS) * 1e-9
        high = (time >= rise) & (time < rise + blocks.CLOCK_HIGH_NS * 1e-9)
        clock[high] = 1.2
        if index:
            output = cp if (millivolts > 0) != (index == swap) else cn
            output[high & (time >= rise + delays[index])] = 1.2
    return {"time": time, "v(clkc)": clock, "v(cp)": cp, "v(cn)": cn}


def test_decision_times_read_each_period_and_check_the_sign():
    inputs = [100.0, 1.0, -1.0, 10.0, -10.0]
    delays = [0, 0.9e-9, 0.95e-9, 0.7e-9, 0.75e-9]
    times = blocks.decision_times(inputs, _decision_table(inputs, delays), 1.2)
    assert [size for size, _ in times] == pytest.approx([1e-3, 1e-3, 1e-2, 1e-2])
    assert [when for _, when in times] == pytest.approx(delays[1:], abs=0.03e-9)
    with pytest.raises(ParameterError, match="decided cn at \\+10 mV"):
        blocks.decision_times(inputs, _decision_table(inputs, delays, swap=3), 1.2)


def test_tracking_reads_pedestal_and_lag():
    windows, ends, _ = blocks.sampler_stimulus(1.2)
    time = np.arange(0, ends[-1] + 10, 0.05)
    top = np.zeros_like(time)
    for (level, slope), end in zip(windows, ends):
        pedestal = -0.01 - 0.005 * level
        lag = 100e-12 * slope * 1e9
        top[time >= end] = level + pedestal - lag
    pedestal, delay = blocks.tracking(windows, ends, {"time": time * 1e-9, "v(top)": top})
    assert pedestal == pytest.approx([-0.01 - 0.005 * level for level in blocks.SAMPLER_LEVELS])
    assert delay == pytest.approx([100e-12] * len(blocks.SAMPLER_LEVELS))


# figures

def test_sfdr_finds_the_largest_spur():
    points, cycles = 1024, 101
    phase = 2 * np.pi * np.arange(points) / points
    record = 1000 * np.sin(cycles * phase) + 1.0 * np.sin(3 * cycles * phase) + 0.1 * np.sin(7 * phase)
    assert figures.sfdr_db(record, cycles) == pytest.approx(60.0, abs=0.01)
    record = 1000 * np.sin(cycles * phase) + 0.1 * np.sin(3 * cycles * phase) + 1.0 * np.sin(7 * phase)
    assert figures.sfdr_db(record, cycles) == pytest.approx(60.0, abs=0.01)


def test_linearity_of_known_transitions():
    levels = np.arange(1, 1024, dtype=float)
    levels[600:] += 0.5
    dnl, inl, lsb = figures.linearity(levels)
    assert dnl[599] == pytest.approx(0.5 - 0.5 / 1022 - 0.5 / 1022 * 0, abs=0.002)
    assert np.max(np.abs(inl)) == pytest.approx(0.5 * 600 / 1022, abs=0.01)
    with pytest.raises(ParameterError):
        figures.linearity([1.0, 1.0, 1.0])


def test_transitions_fail_when_the_range_is_not_crossed():
    with pytest.raises(ParameterError, match="not all crossed"):
        figures.transitions(lambda levels: np.zeros(np.shape(levels), dtype=int), -1, 1)


# agreement

@dataclasses.dataclass
class Found:
    code: int
    decide_ns: float | None


def test_agreement_leaves_out_late_conversions():
    parameters = ideal()
    levels = np.array([0.1003, -0.2507, 0.5001])
    expected = ideal_codes(levels, parameters.lsb_v)
    found = [Found(int(expected[0]) + 1, 40.0), Found(int(expected[1]), 41.0), Found(0, None)]
    compared = agreement.compare(parameters, levels, found, 10.0)
    assert compared.count == 2 and compared.largest == 1.0
    found = [Found(int(expected[0]), 40.0), Found(int(expected[1]) - 2, 41.0), Found(0, None)]
    assert agreement.compare(parameters, levels, found, 10.0).largest == 2.0
    none = agreement.compare(parameters, levels, [Found(0, None)] * 3, 10.0)
    assert none.count == 0 and math.isnan(none.largest)
    with pytest.raises(ParameterError):
        agreement.compare(parameters, levels, found[:2], 10.0)
