import math

import pytest

from bairn import held

THERMAL = held.thermal_voltage(27.0)


def replica_node(zero, bias=4e-9, slope=0.035, upper=1.0):
    """A replica's gate node held at v below its store at upper: the replica's
    diode current, exponential in the node, against its sink's fixed current;
    zero at the given voltage."""
    def currents(v, transient=0.0):
        own = bias * math.exp((zero - v) / slope)
        return held.Reading(own - bias + transient, own, -bias, upper - v, -1.0)
    return currents


def test_a_node_with_a_known_zero_is_found():
    # Started 75 mV under-compensated, where the current is nearly flat
    node = replica_node(0.625)
    calls = []

    def currents(voltages):
        calls.append(dict(voltages))
        return {"gate": node(voltages["gate"])}

    limits = {"gate": 0.2e-9}
    voltages, found, history = held.solve_nodes(currents, {"gate": 0.7}, {"gate": "log"},
                                                limits, THERMAL)
    assert abs(found["gate"].push) < limits["gate"]
    assert voltages["gate"] == pytest.approx(0.625, abs=held.SOLVE_STEP)
    assert calls[0] == {"gate": 0.7}
    assert len(history) == len(calls) <= 4


def test_a_small_held_current_alone_does_not_end_the_solve():
    # 20 mV from its zero the node pushes less than the limit, but its own
    # diode still calls for a 20 mV step, which would take microseconds once
    # released
    node = replica_node(0.625, bias=0.2e-9)
    assert abs(node(0.645).push) < 1e-9
    calls = []

    def currents(voltages):
        calls.append(voltages["gate"])
        return {"gate": node(voltages["gate"])}

    voltages, _, _ = held.solve_nodes(currents, {"gate": 0.645}, {"gate": "log"},
                                      {"gate": 1e-9}, THERMAL)
    assert len(calls) >= 2
    assert voltages["gate"] == pytest.approx(0.625, abs=1e-3)


def test_a_clamp_bias_steps_by_its_sinks_through_a_charging_transient():
    # The held current carries a decaying transient of the clamp gate's
    # charging, 10 nA the wrong way in the first run; the step is taken from
    # the replica against its sink, which the transient does not enter
    node = replica_node(0.4, bias=2e-9)
    calls = []

    def currents(voltages):
        calls.append(voltages["bias"])
        transient = 10e-9 if len(calls) == 1 else 0.0
        return {"bias": node(voltages["bias"], transient)}

    voltages, _, _ = held.solve_nodes(currents, {"bias": 0.45}, {"bias": "log"},
                                      {"bias": 5e-9}, THERMAL)
    assert calls[1] < calls[0]
    assert voltages["bias"] == pytest.approx(0.4, abs=held.SOLVE_STEP)


def test_coupled_nodes_are_found():
    # vneg is pumped down, and the stage 1 sinks return into it; the replica
    # gate's sink and the mirror input follow vbn; the calibrator's current
    # falls as vbn rises
    def currents(voltages):
        vneg, vbn, gate = voltages["vneg"], voltages["vbn"], voltages["gate"]
        calibrator = 20e-9 * (1 - vbn / 0.5)
        mirror = 10e-9 * math.exp((vbn - 0.3) / 0.04)
        sink = 4e-9 * math.exp((vbn - 0.3) / 0.04)
        pump = -300e-9 * (vneg + 0.3) - 30e-9 + 2e-9 * math.exp(-(vneg + 0.3) / 0.04)
        replica = 4e-9 * math.exp((0.62 - gate) / 0.035)
        return {"vneg": held.Reading(pump + sink, pump),
                "vbn": held.Reading(calibrator - mirror, -mirror, None, vbn, 1.0),
                "gate": held.Reading(replica - sink, replica, -sink, 1.0 - gate, -1.0)}

    start = {"vneg": -0.25, "vbn": 0.3, "gate": 0.65}
    kinds = {"vneg": "linear", "vbn": "log, rest", "gate": "log"}
    limits = {"vneg": 0.5e-9, "vbn": 0.2e-9, "gate": 0.2e-9}
    voltages, found, history = held.solve_nodes(currents, start, kinds, limits, THERMAL)
    assert all(abs(v.push) < limits[n] for n, v in currents(voltages).items())
    assert voltages["vbn"] < 0.3
    assert -0.45 < voltages["vneg"] < -0.3
    assert len(history) <= held.SOLVE_RUNS


def test_a_node_that_does_not_converge_raises():
    calls = []

    def currents(voltages):
        calls.append(voltages)
        return {"vneg": held.Reading(5e-9, 1e-9), "vbn": held.Reading(0.0, -1e-9, None, 0.3, 1.0)}

    with pytest.raises(held.SolveError, match=r"not solved after 6 held runs: vneg at .* "
                                              r"pushes 5 nA \(limit 1 nA\)"):
        held.solve_nodes(currents, {"vneg": -0.25, "vbn": 0.3},
                         {"vneg": "linear", "vbn": "log, rest"},
                         {"vneg": 1e-9, "vbn": 1e-9}, THERMAL, runs=6)
    assert len(calls) == 6

    # A linear node without a falling secant moves its first step towards where it points
    assert calls[2]["vneg"] == pytest.approx(calls[1]["vneg"] + held.FIRST_MOVE)


def test_a_run_without_a_node_current_fails():
    kinds = {"vneg": "linear", "vbn": "log"}
    with pytest.raises(held.SolveError, match="no current for vbn"):
        held.solve_nodes(lambda v: {"vneg": held.Reading(0.0, 0.0),
                                    "vbn": held.Reading(math.nan, 1e-9, None, 0.3, 1.0)},
                         {"vneg": 0.0, "vbn": 0.3}, kinds, {"vneg": 1e-9, "vbn": 1e-9}, THERMAL)
    with pytest.raises(held.SolveError, match="no limit for vbn"):
        held.solve_nodes(lambda v: v, {"vneg": 0.0, "vbn": 0.3}, kinds, {"vneg": 1e-9},
                         THERMAL)
    with pytest.raises(held.SolveError, match="no kind for vbn"):
        held.solve_nodes(lambda v: v, {"vneg": 0.0, "vbn": 0.3}, {"vneg": "linear"},
                         {"vneg": 1e-9, "vbn": 1e-9}, THERMAL)


def test_a_step_is_capped():
    calls = []

    def currents(voltages):
        calls.append(voltages["gate"])
        own = 1e-12 * math.exp((0.5 - voltages["gate"]) / 0.035)
        return {"gate": held.Reading(own - 1e-6, own, -1e-6, 1.0 - voltages["gate"], -1.0)}

    with pytest.raises(held.SolveError):
        held.solve_nodes(currents, {"gate": 0.5}, {"gate": "log"}, {"gate": 0.5e-9},
                         THERMAL, runs=3)
    assert calls[1] - calls[0] == pytest.approx(-held.STEP_CAP)


def test_every_slow_node_has_a_kind():
    assert held.kind_of("vbn") == "log, rest"
    assert held.kind_of("vneg") == "linear"
    assert held.kind_of("gate_rect_3") == "log, rest"
    assert held.kind_of("bias_clamp_4") == "log, rest"
    with pytest.raises(held.BenchError, match="no way to be solved"):
        held.kind_of("node_1")


def test_a_log_node_without_its_diode_voltage_fails():
    with pytest.raises(held.SolveError, match="no current for gate"):
        held.solve_nodes(lambda v: {"gate": held.Reading(1e-9, 2e-9, -1e-9)}, {"gate": 0.5},
                         {"gate": "log"}, {"gate": 1e-9}, THERMAL)


def test_a_store_that_moves_under_a_replica_does_not_bend_its_slope():
    # The stage store rises 30 mV between the first two runs, so the replica's
    # current moves far more than the node alone would make it
    node = {"calls": 0}

    def currents(voltages):
        node["calls"] += 1
        upper = 1.0 if node["calls"] == 1 else 1.03
        return {"gate": replica_node(0.625 + (upper - 1.0), upper=upper)(voltages["gate"])}

    voltages, _, history = held.solve_nodes(currents, {"gate": 0.7}, {"gate": "log"},
                                            {"gate": 0.2e-9}, THERMAL)
    assert voltages["gate"] == pytest.approx(0.655, abs=held.SOLVE_STEP)
    assert len(history) <= 4


def test_a_linear_node_keeps_its_last_falling_secant():
    # A small, noisy move gives a rising secant; the step then takes the last
    # falling secant, and only a node that never had one moves blindly
    known = -0.3e-6
    now = held.Reading(0.5e-9, -9e-9, voltage=-0.3195)
    before = held.Reading(-6e-9, -10e-9, voltage=-0.32)
    assert held.linear_step(now, before, known) == (pytest.approx(-0.5e-9 / known), known)
    assert held.linear_step(now, before) == (held.FIRST_MOVE, None)
    rising = held.Reading(0.5e-9, -5e-9, voltage=-0.31)
    assert held.linear_step(rising, before, known) == (pytest.approx(-0.5e-9 / known), known)
    falling = held.Reading(0.5e-9, -13e-9, voltage=-0.31)
    step, slope = held.linear_step(falling, before, known)
    assert slope == pytest.approx(-0.3e-6) and step == pytest.approx(0.5e-9 / 0.3e-6)


def test_a_linear_secant_far_off_the_last_one_gives_way_to_it():
    # A secant a tenth of the last one, as the pump behind vneg can give
    # while it settles, would step 84 mV; the last secant steps within the
    # first move
    known = -0.3e-6
    now = held.Reading(-2e-9, -10.3e-9, voltage=-0.3)
    before = held.Reading(-2.5e-9, -10e-9, voltage=-0.31)
    step, slope = held.linear_step(now, before, known)
    assert slope == known
    assert step == pytest.approx(-2e-9 / 0.3e-6)
    assert abs(held.linear_step(held.Reading(-50e-9, -60e-9, voltage=-0.3), None, known)[0]) \
        == pytest.approx(held.FIRST_MOVE)


def test_a_replica_whose_sink_nears_its_floor_is_bracketed():
    # The sink loses its headroom as the node falls towards vneg, so its
    # current collapses just below the node's zero, and a step from the
    # diode's slope lands on the floor; later steps stay between the runs
    # on either side of the zero
    def currents(voltages):
        v = voltages["bias"]
        replica = 2e-9 * math.exp((-0.33 - v) / 0.037)
        sink = 2.5e-9 * (1 - math.exp(-(v + 0.33) / 0.006)) if v > -0.33 else 1e-13
        return {"bias": held.Reading(replica - sink, replica, -sink, -v, -1.0)}

    voltages, found, history = held.solve_nodes(currents, {"bias": -0.25},
                                                {"bias": "log, rest"}, {"bias": 13e-9}, THERMAL)
    visited = [run[0]["bias"] for run in history]
    assert visited[1] == pytest.approx(-0.33)
    assert all(-0.33 < v < -0.25 for v in visited[2:])
    assert len(history) <= held.SOLVE_RUNS
