import math
from pathlib import Path

import numpy as np
import pytest

from bairn import coremap, measure, netlist, rfreport
from bairn.rfrun import FREQUENCY, PERIOD, BenchError

CASES = Path(__file__).parent / "cases"


def small_core():
    subcircuits = netlist.parse((CASES / "small_core.sp").read_text())
    return coremap.Core(subcircuits, "xcore", "rf", "rail")


def flat_waves(levels, cycles=210, points=20):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return {"time": time, **{name: value + 0 * time for name, value in levels.items()}}


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("rfbench:"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_each_main_device_is_reported_beside_its_replica(capsys):
    core = small_core()
    levels = {"v(rail)": 1.0, "v(xcore.b1)": 0.5, "v(xcore.node_1)": 0.05,
              "v(xcore.node_2)": 0.55, "v(xcore.vneg)": -0.2, "v(xcore.gate_rect_2)": 0.62,
              "v(xcore.bias_clamp_2)": 0.4, "v(xcore.xc2.mean)": 0.56,
              "v(xcore.xs1.gate_clamp)": -0.21, "v(xcore.xs2.gate_clamp)": 0.41}
    rfreport.report_devices(flat_waves(levels), core)
    output = capsys.readouterr().out
    found = figures(output)
    assert found["vdg_xcore_xs2_xmr_v"] == pytest.approx(1.0 - 0.62)
    assert found["vsg_replica_xcore_xs2_xmr_v"] == pytest.approx(1.0 - 0.62)
    assert found["vdg_xcore_xs2_xmc_v"] == pytest.approx(0.55 - 0.41)
    assert found["vsg_replica_xcore_xs2_xmc_v"] == pytest.approx(0.56 - 0.4)
    assert found["vdg_xcore_xs1_xmr_v"] == pytest.approx(0.5 + 0.2)
    assert "vsg_replica_xcore_xs1_xmr_v" not in found
    assert "rectifying device xcore.xs1.xmr: drain-gate 700.0 mV, gate on vneg (-200.0 mV)" in output


def test_replica_current_is_the_sum_of_the_sinks(capsys):
    core = small_core()
    levels = {"@n.xcore.xr2.xsink.nsg13_lv_nmos[ids]": 3e-9,
              "@n.xcore.xc2.xsink.nsg13_lv_nmos[ids]": 5e-9,
              "v(xcore.vneg)": -0.2, "v(xcore.vbn)": 0.12}
    rfreport.report_bias(flat_waves(levels), core, 16e-6)
    found = figures(capsys.readouterr().out)
    assert found["replica_total_na"] == pytest.approx(8.0)
    assert found["replica_share_pct"] == pytest.approx(0.05)
    assert found["vneg_v"] == pytest.approx(-0.2)
    assert found["vbn_v"] == pytest.approx(0.12)


def test_replica_current_without_its_sink_vector_fails():
    core = small_core()
    levels = {"@n.xcore.xr2.xsink.nsg13_lv_nmos[ids]": 3e-9, "v(xcore.vneg)": -0.2,
              "v(xcore.vbn)": 0.12}
    with pytest.raises(BenchError, match="saved no @n.xcore.xc2.xsink"):
        rfreport.report_bias(flat_waves(levels), core, 16e-6)


class Coil:
    kind, path = "l", "xmatch.lcoil"


def input_waves(resistance, capacitance, shunt, sign=1):
    time = np.linspace(0, 210 * PERIOD, 210 * 60 + 1)
    omega = 2 * math.pi * FREQUENCY
    rf = 0.36 * np.sin(omega * time) + 0.01
    slope = 0.36 * omega * np.cos(omega * time)
    coil = sign * (rf / resistance + capacitance * slope) + shunt * slope
    return {"time": time, "v(rf)": rf, "i(l.xmatch.lcoil)": coil}


def test_core_input_is_reported_from_the_coil_less_the_match(capsys):
    core = small_core()
    rfreport.report_input(input_waves(850.0, 125e-15, 150e-15), core, Coil(), 150e-15)
    output = capsys.readouterr().out
    found = figures(output)
    assert found["r_in_kohm"] == pytest.approx(0.85, rel=0.01)
    assert found["c_in_ff"] == pytest.approx(125, rel=0.01)
    assert "negative" not in output


def test_a_swapped_core_current_is_reported_as_a_negative_r_in(capsys):
    core = small_core()
    rfreport.report_input(input_waves(850.0, 125e-15, 0.0, sign=-1), core, Coil(), 0.0)
    output = capsys.readouterr().out
    assert figures(output)["r_in_kohm"] == pytest.approx(-0.85, rel=0.01)
    assert "R_in is negative" in output


def test_core_input_without_the_coil_current_fails():
    waves = input_waves(850.0, 125e-15, 0.0)
    del waves["i(l.xmatch.lcoil)"]
    with pytest.raises(BenchError, match=r"saved no i\(l.xmatch.lcoil\)"):
        rfreport.report_input(waves, small_core(), Coil(), 0.0)
    waves = input_waves(850.0, 125e-15, 0.0)
    waves["v(rf)"] = waves["v(rf)"][:-5]
    with pytest.raises(measure.MeasureError, match="input voltage has"):
        rfreport.report_input(waves, small_core(), Coil(), 0.0)
