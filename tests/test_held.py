import math

import pytest

from bairn import held


def replica_node(zero, bias=4e-9, slope=0.035):
    """Current into a replica's gate node held at v: the replica's diode current
    less its sink's, zero at the given voltage, exponential below it."""
    def current(v):
        return bias * (math.exp((zero - v) / slope) - 1)
    return current


def test_a_node_with_a_known_zero_is_found():
    # Started 75 mV under-compensated, where the current is nearly flat
    node = replica_node(0.625)
    calls = []

    def currents(voltages):
        calls.append(dict(voltages))
        return {"gate": node(voltages["gate"])}

    limits = {"gate": 0.2e-9}
    voltages, found, history = held.secant(currents, {"gate": 0.7}, {"gate": -0.03}, limits)
    assert abs(found["gate"]) < limits["gate"]
    assert voltages["gate"] == pytest.approx(0.625, abs=2e-3)
    assert calls[0] == {"gate": 0.7}
    assert calls[1] == pytest.approx({"gate": 0.67})
    assert len(history) == len(calls) <= held.SOLVE_RUNS


def test_two_coupled_nodes_are_found():
    # vneg is pumped down and loaded by a dummy load that vbn turns on; the
    # replica gate's sink follows vbn
    def currents(voltages):
        vneg, vbn, gate = voltages["vneg"], voltages["vbn"], voltages["gate"]
        calibrator = 20e-9 * (1 - vbn / 0.5)
        mirror = 10e-9 * math.exp((vbn - 0.3) / 0.04)
        pump = -30e-9 * (1 + (vneg + 0.3) / 0.1)
        load = 5e-9 * math.exp((vbn - 0.3) / 0.04) * (-vneg) / 0.3
        sink = 4e-9 * math.exp((vbn - 0.3) / 0.04)
        replica = 4e-9 * math.exp((0.62 - gate) / 0.035)
        return {"vneg": pump + load, "vbn": calibrator - mirror, "gate": replica - sink}

    start = {"vneg": -0.25, "vbn": 0.3, "gate": 0.65}
    second = {"vneg": -0.03, "vbn": 0.03, "gate": -0.03}
    limits = {"vneg": 0.5e-9, "vbn": 0.2e-9, "gate": 0.2e-9}
    voltages, found, history = held.secant(currents, start, second, limits, runs=12)
    assert all(abs(found[n]) < limits[n] for n in start)
    assert all(abs(v) < limits[n] for n, v in currents(voltages).items())
    assert voltages["vbn"] < 0.3
    assert -0.4 < voltages["vneg"] < -0.2


def test_a_node_that_does_not_converge_raises():
    calls = []

    def currents(voltages):
        calls.append(voltages)
        return {"vneg": 5e-9 + 0 * voltages["vneg"], "vbn": 0.0}

    with pytest.raises(held.SolveError, match=r"not solved after 6 held runs: vneg at .* "
                                              r"pushes 5 nA \(limit 1 nA\)"):
        held.secant(currents, {"vneg": -0.25, "vbn": 0.3}, {"vneg": -0.03, "vbn": 0.03},
                    {"vneg": 1e-9, "vbn": 1e-9}, runs=6)
    assert len(calls) == 6

    # A node whose current never changes steps its second-point move towards where it points
    assert calls[2]["vneg"] == pytest.approx(calls[1]["vneg"] + 0.03)


def test_a_run_without_a_node_current_fails():
    with pytest.raises(held.SolveError, match="no current for vbn"):
        held.secant(lambda v: {"vneg": 0.0, "vbn": math.nan}, {"vneg": 0.0, "vbn": 0.3},
                    {"vneg": -0.03, "vbn": 0.03}, {"vneg": 1e-9, "vbn": 1e-9})
    with pytest.raises(held.SolveError, match="no limit for vbn"):
        held.secant(lambda v: v, {"vneg": 0.0, "vbn": 0.3}, {"vneg": -0.03, "vbn": 0.03},
                    {"vneg": 1e-9})


def test_a_secant_step_is_capped():
    calls = []

    def currents(voltages):
        calls.append(voltages["gate"])
        return {"gate": -1e-9 - 1e-9 * (voltages["gate"] - 0.5)}

    with pytest.raises(held.SolveError):
        held.secant(currents, {"gate": 0.5}, {"gate": -0.03}, {"gate": 0.5e-9}, runs=3)
    assert calls[2] - calls[1] == pytest.approx(-held.STEP_CAP)


def test_second_points_start_over_compensated():
    assert held.second_point("vbn") < 0
    assert held.second_point("gate_rect_3") < 0
    assert held.second_point("bias_clamp_4") < 0
    with pytest.raises(held.BenchError, match="no second point"):
        held.second_point("node_1")
    with pytest.raises(held.BenchError, match="no second point"):
        held.second_point("vneg")
