import numpy as np
import pytest

from epistep import supply
from epistep.supply import mean_current_ua
from epistep.waves import MeasurementError


def waves():
    time = np.linspace(0.0, 100e-9, 11)
    return {
        "time": time,
        "i(vsupply)": np.where(time < 45e-9, -40e-6, -100e-6),
        "i(vrefp_source)": -20e-6 * time / 100e-9,
    }


def test_delivered_current_is_positive():
    assert mean_current_ua(waves(), ["i(vsupply)"], 0.0, 40e-9) == pytest.approx(40.0)
    assert mean_current_ua(waves(), "i(vsupply)", 50e-9, 100e-9) == pytest.approx(100.0)


def test_trapezoid_and_sum():
    assert mean_current_ua(waves(), ["i(vrefp_source)"], 0.0, 100e-9) == pytest.approx(10.0)
    # the step is linear between the 40 and 50 ns samples
    expected = (40 * 40 + 70 * 10 + 100 * 50) / 100 + 10
    assert mean_current_ua(waves(), ["i(vsupply)", "i(vrefp_source)"], 0.0, 100e-9) == pytest.approx(expected)


def test_window_between_samples():
    assert mean_current_ua(waves(), ["i(vrefp_source)"], 25e-9, 35e-9) == pytest.approx(6.0)


@pytest.mark.parametrize("columns, start, stop, message", [
    (["i(vdd)"], 0.0, 50e-9, r"lack i\(vdd\)"),
    ([], 0.0, 50e-9, "no current columns"),
    (["i(vsupply)"], 50e-9, 50e-9, "not before"),
    (["i(vsupply)"], 0.0, 150e-9, "outside the record"),
])
def test_rejects(columns, start, stop, message):
    with pytest.raises(MeasurementError, match=message):
        mean_current_ua(waves(), columns, start, stop)


NETLIST = """.subckt epistep VINP VDD VSS
xhead CLK EN PD wait eno0 samp sampb rst start clkc DONE VDD VSS head
xswp VINP topp samp sampb PD VDD VSS bootsw
xcmp topp topn clkc cp cn idle VDD VSS cmp
xs9 cp cn idle start eno9 rst wait lp9 ln9 lpb9 lnb9 D9 VDD VSS slice
xdp9p lpb9 p9p VREFP VREFN VDD VSS drv
xdp7p lpb7 p7p VREFP VREFN VDD VSS drvmid
xdp6p lpb6 p6p VREFP VREFN VDD VSS drvlow
xvdd VDD VSS vddcap
.ends
"""


def test_metered_netlist_feeds_each_group_through_its_own_meter():
    text, meters = supply.metered(NETLIST)
    assert meters == ["i(v.xadc.vmeter_head)", "i(v.xadc.vmeter_sampler)", "i(v.xadc.vmeter_comparator)",
                      "i(v.xadc.vmeter_slices)", "i(v.xadc.vmeter_drivers)"]
    lines = text.splitlines()
    assert "xcmp topp topn clkc cp cn idle vdd_comparator VSS cmp" in lines
    assert "xdp6p lpb6 p6p VREFP VREFN vdd_drivers VSS drvlow" in lines
    assert "xvdd VDD VSS vddcap" in lines
    assert lines.index("vmeter_drivers vdd_drivers VDD 0") < lines.index(".ends")
    assert text.count("vmeter_") == 5


def test_metered_netlist_refuses_an_instance_without_its_supply_pins_last():
    with pytest.raises(MeasurementError, match="xcmp"):
        supply.metered(NETLIST.replace("cp cn idle VDD VSS cmp", "cp cn idle VSS VDD cmp"))
    with pytest.raises(MeasurementError, match="no instance of comparator"):
        supply.metered(NETLIST.replace("xcmp topp topn clkc cp cn idle VDD VSS cmp\n", ""))
