"""Crossing of the held rails and free run of the whole front end."""

import numpy as np

from . import coremap, held, measure, netlist
from .rfrun import (CYCLES, PERIOD, BenchError, coil_current, ic_line, last_cycles,
                    match_parts, max_step, rf_tran, run, say, source)

# Rails at which a clamp's load is run across the held bracket
CLAMP_GRID = 17


# Rail load of the limiter and monitor

RAIL_NEIGHBOURS = ("Xlimiter rail 0 limiter\n"
                   "Xreference rail vref nbias 0 reference\n"
                   "Xpgood rail vref nbias pgood 0 pgood\n"
                   "Cinput pgood 0 100f\n")


def load_run(setup, bench, rails, name="load"):
    ramp = 1e-3
    points = ["0 0"]
    windows = []
    moment = 0.0
    for rail in rails:
        points.append(f"{moment + ramp:.6g} {rail:.6g}")
        points.append(f"{moment + 2 * ramp:.6g} {rail:.6g}")
        windows.append((moment + 1.8 * ramp, moment + 2 * ramp))
        moment += 2 * ramp
    deck = setup.preamble(f"{bench} limiter and monitor load")
    deck += (f"Vhold hold 0 pwl({' '.join(points)})\n"
             "Rhold hold rail 10\n" + RAIL_NEIGHBOURS)
    waves, _ = run(setup, name, deck, ["i(vhold)", "v(rail)"], f"tran 1u {moment:.6g}")
    time = waves["time"]
    loads, actual = [], []
    for rail, (t0, t1) in zip(rails, windows):
        inside = (time >= t0) & (time <= t1)
        if inside.sum() < 10:
            raise BenchError(f"load run holds too few points at {rail} V")
        current = -float(np.mean(waves["i(vhold)"][inside]))
        say(f"limiter and monitor take {current * 1e9:.4g} nA at {rail:.4g} V")
        loads.append(current)
        actual.append(float(np.mean(waves["v(rail)"][inside])))
    return loads, actual


# Crossing

def state_at(rails, states, point):
    """Interpolate the held runs' end states to the crossing."""
    order = sorted(range(len(rails)), key=lambda i: rails[i])
    for low, high in zip(order, order[1:]):
        if rails[low] <= point <= rails[high]:
            fraction = (point - rails[low]) / (rails[high] - rails[low])
            return {net: states[low][net] + fraction * (states[high][net] - states[low][net])
                    for net in states[low]}
    raise BenchError(f"crossing {point} V lies outside the held rails {sorted(rails)}")


def along(rails, values, points):
    """Interpolate linearly, and extrapolate from the end segments."""
    result = []
    for point in points:
        index = min(max(int(np.searchsorted(rails, point)) - 1, 0), len(rails) - 2)
        fraction = (point - rails[index]) / (rails[index + 1] - rails[index])
        result.append(float(values[index] + fraction * (values[index + 1] - values[index])))
    return result


def load_at(rails, loads, point, log_load):
    """Interpolate the rail load to the crossing, on the scale of the crossing."""
    order = sorted(range(len(rails)), key=lambda i: rails[i])
    for low, high in zip(order, order[1:]):
        if rails[low] <= point <= rails[high]:
            fraction = (point - rails[low]) / (rails[high] - rails[low])
            if log_load:
                return loads[low] * (loads[high] / loads[low]) ** fraction
            return loads[low] + fraction * (loads[high] - loads[low])
    raise BenchError(f"crossing {point} V lies outside the held rails {sorted(rails)}")


def crossing(setup, bench, dbm, load, bracket):
    """Hold the rail at the bracket's rails, and cross the core's current with the load.

    Gives the crossing, the held state and source phase there, the load's and
    the limiter and monitor's current there, and the held (rail, current) points."""
    rails, actual, core, states, phases, neighbours = [], [], [], [], [], []
    core_map = coremap.find(setup, "xcore", "rf", "rail")

    def hold(rail):
        # Solve the slow nodes at every rail, starting each later one from the
        # settled end state of the run before
        if states:
            start = held.shift_state(core_map, states[-1], rails[-1], rail)
            phase = phases[-1]
        else:
            bias = held.bias_start(setup, core_map, rail)
            start, phase = held.core_start(core_map, rail, dbm, bias), 0.0
        current, state, phase, measured = held.settle(setup, bench, dbm, load, rail, len(rails),
                                                      start, phase)
        rails.append(rail)
        actual.append(measured)
        core.append(current)
        states.append(state)
        phases.append(phase)

    def load_line():
        """Rails, core current, load line and limiter and monitor current to cross."""
        # Cross on the rails as measured, since the hold resistor drops up to 1 mV
        order = sorted(range(len(rails)), key=lambda i: rails[i])
        held_rails = [actual[i] for i in order]
        held_core = [core[i] for i in order]
        if log_load:
            # A clamp is far from exponential over a bracket, so run its load on a grid
            grid = [float(r) for r in np.linspace(rails[order[0]], rails[order[-1]], CLAMP_GRID)]
            loads, measured = load_run(setup, bench, grid, f"load_{len(rails)}")
            return measured, along(held_rails, held_core, measured), loads, loads

        # Run the limiter and monitor only at rails not run before
        new = rails[len(neighbours):]
        neighbours.extend(load_run(setup, bench, new, f"load_{len(neighbours)}")[0])
        ordered = [neighbours[i] for i in order]
        line = [n + r / load for r, n in zip(held_rails, ordered)]
        return held_rails, held_core, line, ordered

    # Interpolate a clamp's current on a log scale, a resistor's on a linear one
    log_load = load is None
    for rail in bracket:
        hold(rail)
    points, currents, line, rail_loads = load_line()
    try:
        point = measure.operating_point(points, currents, line, log_load)
    except measure.MeasureError:
        # Extend the bracket once, beyond the end where the surplus points
        low, high = min(rails), max(rails)
        step = high - low
        extra = high + step if currents[-1] > line[-1] else low - step
        say(f"no crossing between {low} and {high} V, trying {extra:.4g} V")
        hold(extra)
        points, currents, line, rail_loads = load_line()
        point = measure.operating_point(points, currents, line, log_load)

    # Carry the source phase with the state, each phase taken near the one before
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        unwrapped.append(unwrapped[-1] + (phase - unwrapped[-1] + 180.0) % 360.0 - 180.0)
    phase = state_at(actual, [{"phase": p} for p in unwrapped], point)["phase"] % 360.0
    held_points = sorted(zip(actual, core))
    return (point, state_at(actual, states, point), phase,
            load_at(points, line, point, log_load), load_at(points, rail_loads, point, log_load),
            held_points)


# Free run

def free_run(setup, bench, dbm, load, rail, extra_devices="", extra_conditions=None,
             extra_vectors=(), every_device=False, start=None, phase=0.0):
    """Run the whole front end from a held state, or from the core's start.

    Gives the waves, the core, and the match's coil, lossy resistors and
    shunt capacitance at rf."""
    core = coremap.find(setup, "xfrontend.xcore", "xfrontend.rf", "rail")
    if start is None:
        bias = held.bias_start(setup, core, rail)
        conditions = held.core_start(core, rail, dbm, bias)
    else:
        conditions = {net if net == "rail" else f"xfrontend.{net}": value
                      for net, value in start.items()}
    conditions["rail"] = rail
    conditions.update(extra_conditions or {})
    coil, resistors, shunt = match_parts(setup, "xfrontend.xmatch", core.rf)
    deck = setup.preamble(f"{bench} free run from {rail:.4g} V")
    deck += source(dbm, phase)
    deck += ("Xfrontend rf_in rail pgood 0 bairn\n"
             "Cinput pgood 0 100f\n")
    if load:
        deck += f"Rload rail 0 {load:.6g}\n"
    deck += extra_devices
    deck += ic_line(conditions)

    # Nets of the judgement, the reports and the budget
    nets = set(held.judged(core)) | core.absolute()
    devices = core.devices if every_device else [m.device for m in core.main]
    for device in list(devices) + [core.replica_of(m.bias) for m in core.main]:
        if device is not None:
            nets |= {device.drain, device.gate, device.source, device.bulk}
    for resistor, _ in resistors:
        nets |= set(resistor.nets)
    nets |= {"src", "rf_in", core.rf}
    nets -= netlist.GLOBAL_NETS | {"rail"}
    vectors = ["v(rail)", "v(pgood)", coil_current(coil)] + list(extra_vectors)
    vectors += [netlist.vector(n) for n in sorted(nets)]
    vectors += [v for _, currents in core.sink_vectors() for v in currents]
    waves, _ = run(setup, "free", deck, vectors, rf_tran(max_step(dbm), last_cycles()))
    measure.check_settled(waves["time"], {core.label(n): waves[netlist.vector(n)]
                                          for n in held.judged(core)}, PERIOD, cycles=CYCLES)
    return waves, core, coil, resistors, shunt


def rail_capacitance(setup):
    _, _, elements = netlist.flatten(setup.subcircuits, "bairn", "xfrontend",
                                     {"rf_in": "rf_in", "rail": "rail", "pgood": "pgood",
                                      "vss": "0"})
    density = netlist.cmim_density(setup.header)
    value = netlist.grounded_capacitance(elements, "rail", density)
    if value <= 0:
        raise BenchError("the front end has no on-chip capacitance on the rail")
    return value
