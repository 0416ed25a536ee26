"""Held-rail runs and the slow-node solve."""

import fnmatch
import math

import numpy as np

from . import coremap, measure, netlist
from .rfrun import (CYCLES, MAX_STEP, PERIOD, BenchError, figure, ic_line, match_losses,
                    coil_current, phase_after, restart_mismatch, rf_tran, run, say, source)

# Core-level nets held by sources and solved in the first held run. vneg is
# not held: it carries only 20 fF against the generator's and dummy load's
# currents, so it follows them within a run, and its steep current can't be
# solved to the few hundred picoamps that 2 mV on 20 fF allows.
SLOW_NODES = ("vbn", "gate_rect_*", "bias_clamp_*")

# Core-level nets that are started from a guess and judged, but never held
FREE_NODES = ("vneg",)

# Start guesses: the bias nets against available power in dBm, interpolated,
# and replica outputs this far below their stage
POWER_GUESSES = {"vneg": {-16: -0.33, -10: -0.35, 0: -0.6},
                 "vbn": {-16: 0.11, -10: 0.13, 0: 0.26},
                 "vbn_neg": {-16: -0.2, -10: -0.2, 0: -0.35}}
OFFSET_GUESS = 0.35

# Nets inside the offset generator and calibrator, as fractions of vneg and
# vbn. Their pumped nodes have no DC path, so without a start value the
# operating point fails at ss_cold and the run starts with the stores empty.
BIAS_GUESSES = {"gen_1": ("vneg", 0.125), "step_1": ("vneg", 0.25),
                "gen_2": ("vneg", 0.375), "step_2": ("vneg", 0.5),
                "gen_3": ("vneg", 0.625), "step_3": ("vneg", 0.75),
                "gen_4": ("vneg", 0.875),
                "cal_1": ("vbn", 0.25), "step_cal": ("vbn", 0.5), "cal_2": ("vbn", 0.75)}

# The second point of the solve moves each node this far down. A replica
# gate then sits over-compensated, where its replica pulls it back
# exponentially fast and not only at its bias current; vbn moves down with
# them, so the weaker sinks push the gates the same way and their secants
# don't fight
SECOND_POINT = {"vbn": -0.03, "gate_rect_*": -0.03, "bias_clamp_*": -0.03}

# Held runs of the solve, and the move over the judged window that a node's
# held current must stay below
SOLVE_RUNS = 8
SOLVE_MOVE = 2e-3

# A secant step is capped, because a replica's current is exponential, and
# the secant is taken on asinh(current / (SECANT_SCALE * limit)). Ten limits
# solved a model replica node, 1 to 20 nA of bias with guesses up to 100 mV
# either side, in the fewest runs
STEP_CAP = 0.08
SECANT_SCALE = 10

CONTINUATIONS = 4


class SolveError(BenchError):
    pass


# Secant solve

def secant(currents, start, second, limits, runs=SOLVE_RUNS):
    """Move every node on its own secant until each current is within its limit.

    currents maps {node: voltage} to {node: current pushed into the node}.
    The first run is at start and the second at start moved by second; after
    that each node takes the secant of its own last two runs, all nodes at
    once. The secant is taken on asinh of the current over SECANT_SCALE
    limits, which has the same zero, is linear in the current near it, and is
    linear in the voltage where a replica's current grows exponentially, so
    the secant does not crawl down an exponential. A node whose secant is flat
    or rises, as coupling can make it, moves by its second-point step
    towards where its current points.
    Gives the voltages and currents of the first run that met every limit and
    the list of runs, and raises SolveError when none did within runs."""
    nodes = sorted(start)
    for table, name in ((second, "second point"), (limits, "limit")):
        missing = [n for n in nodes if n not in table]
        if missing:
            raise SolveError(f"no {name} for {', '.join(missing)}")
    voltages = {n: float(start[n]) for n in nodes}
    history, slopes = [], {}
    for count in range(1, runs + 1):
        found = currents(dict(voltages))
        missing = [n for n in nodes if n not in found or not math.isfinite(found[n])]
        if missing:
            raise SolveError(f"run {count} of the solve gave no current for {', '.join(missing)}")
        history.append((dict(voltages), dict(found)))
        if all(abs(found[n]) < limits[n] for n in nodes):
            return voltages, found, history
        if count == runs:
            break

        # Next point of each node
        following = {}
        for n in nodes:
            if count == 1:
                following[n] = voltages[n] + second[n]
                continue
            before, pushed = history[-2]
            level, previous = (math.asinh(i / (SECANT_SCALE * limits[n]))
                               for i in (found[n], pushed[n]))
            move, change = voltages[n] - before[n], level - previous
            if move != 0 and change != 0:
                slopes[n] = change / move
            slope = slopes.get(n)
            if slope is None or slope >= 0:
                step = math.copysign(abs(second[n]), found[n])
            else:
                step = -level / slope
            following[n] = voltages[n] + max(-STEP_CAP, min(STEP_CAP, step))
        voltages = following

    voltages, found = history[-1]
    open_nodes = [f"{n} at {1e3 * voltages[n]:.1f} mV pushes {1e9 * found[n]:.4g} nA "
                  f"(limit {1e9 * limits[n]:.3g} nA)"
                  for n in nodes if not abs(found[n]) < limits[n]]
    raise SolveError(f"the slow nodes are not solved after {runs} held runs: "
                     + "; ".join(open_nodes))


def second_point(name):
    for pattern, move in SECOND_POINT.items():
        if fnmatch.fnmatchcase(name, pattern):
            return move
    raise BenchError(f"slow node {name} has no second point in SECOND_POINT")


# Starting state

def power_guess(name, dbm):
    """The start guess of a bias net at the available power, in V."""
    table = sorted(POWER_GUESSES[name].items())
    powers = [p for p, _ in table]
    volts = [v for _, v in table]
    return float(np.interp(dbm, powers, volts))


def core_start(core, rail, dbm):
    """Stages on an even split of the rail, every slow node at its guess, each
    clamp gate at its bias and each replica's inner net at its reference."""
    conditions = {}
    shares = core.shares(rail)
    clamp_gates = {gate for gate, _ in core.clamp_gates()}
    for stage in core.stages:
        lower, upper = shares[stage.path]
        if stage.nets["upper"] not in netlist.GLOBAL_NETS:
            conditions[stage.nets["upper"]] = upper

        # The pumped node sits a little above the stage below, as its mean does
        conditions[stage.nets["node"]] = lower + 0.1 * (upper - lower)
        for net in core.inner(stage):
            if net not in clamp_gates:
                conditions[net] = conditions[stage.nets["node"]]

    # Slow nodes and replica outputs at their guesses
    for net in core.matching(SLOW_NODES + FREE_NODES + ("vbn_neg",)):
        conditions[net] = guess(core, net, conditions, dbm)
    for gate, bias in core.clamp_gates():
        conditions[gate] = value(conditions, bias, core)

    # A replica's inner nets at its reference, and its sink's foot at the return
    for replica in core.replicas:
        reference = replica.nets[coremap.REPLICAS[replica.subcircuit][1]]
        for net in core.inner(replica):
            conditions[net] = value(conditions, reference, core)
            if core.short(net).endswith(".foot"):
                conditions[net] = value(conditions, replica.nets["return"], core)

    # Every other net of the bias blocks
    for instance in core.instances:
        if instance.subcircuit not in (coremap.OFFSET_BIAS, coremap.NEGATIVE_BIAS):
            continue
        for net in core.inner(instance):
            name = core.short(net).rsplit(".", 1)[-1]
            if name in BIAS_GUESSES:
                reference, share = BIAS_GUESSES[name]
                conditions[net] = share * power_guess(reference, dbm)
            elif name == "pmirror":
                conditions[net] = 0.7 * rail
            elif name == "nfoot":
                conditions[net] = power_guess("vneg", dbm)
            else:
                conditions[net] = 0.0
    return conditions


def guess(core, net, conditions, dbm):
    name = core.short(net)
    if name in POWER_GUESSES:
        return power_guess(name, dbm)
    for stage in core.stages:
        lower = value(conditions, stage.nets["lower"], core)
        upper = value(conditions, stage.nets["upper"], core)
        if stage.nets["gate_rect"] == net:
            return upper - OFFSET_GUESS
        if stage.nets["bias_clamp"] == net:
            return (lower + upper) / 2 - OFFSET_GUESS
    raise BenchError(f"slow node {name} has no start guess: it is no stage's gate_rect "
                     f"or bias_clamp and not in {sorted(POWER_GUESSES)}")


def value(conditions, net, core):
    if net in netlist.GLOBAL_NETS:
        return 0.0
    if net not in conditions:
        raise BenchError(f"no starting value for {core.label(net)}")
    return conditions[net]


def shift_state(core, state, old_rail, new_rail):
    """Carry an end state to another held rail, keeping every offset.

    Stage stores move with their share of the rail and a stage's inner nets
    in proportion between its lower and upper store. A replica's output and
    inner nets move with the net their offset is taken from, a clamp gate
    with its bias, and the offset generator's and calibrator's outputs stay."""
    old_shares, new_shares = core.shares(old_rail), core.shares(new_rail)
    moved = {}

    def level(net):
        return 0.0 if net in netlist.GLOBAL_NETS else state[net]

    for stage in core.stages:
        (old_low, old_up), (new_low, new_up) = old_shares[stage.path], new_shares[stage.path]
        low_move, up_move = new_low - old_low, new_up - old_up
        lower, upper = stage.nets["lower"], stage.nets["upper"]
        span = level(upper) - level(lower)
        for net in [stage.nets["node"]] + core.inner(stage):
            place = 0.0 if span <= 0 else min(max((state[net] - level(lower)) / span, 0.0), 1.0)
            moved[net] = low_move + place * (up_move - low_move)
        if upper not in netlist.GLOBAL_NETS:
            moved[upper] = up_move
    for replica in core.replicas:
        output, reference = (replica.nets[port] for port in coremap.REPLICAS[replica.subcircuit])
        for net in [output] + core.inner(replica):
            moved[net] = moved.get(reference, 0.0)
    for gate, bias in core.clamp_gates():
        moved[gate] = moved.get(bias, 0.0)
    for net in core.absolute():
        moved[net] = 0.0

    shifted = dict(state)
    for net, move in moved.items():
        if net in shifted:
            shifted[net] = state[net] + move
    return shifted


# Held runs

def judged(core):
    """Every net that a released run is judged on."""
    nets = set(core.matching(SLOW_NODES + FREE_NODES)) | {gate for gate, _ in core.clamp_gates()}
    nets |= set(core.stores())
    return sorted(nets - netlist.GLOBAL_NETS)


def held_source(core, net):
    return f"vslow_{netlist.safe_name(core.short(net))}"


def held_run(setup, core, bench, dbm, rail, name, conditions, phase, held=None):
    """One run with the rail held, and the slow nodes too where held gives them."""
    held = held or {}
    deck = setup.preamble(f"{bench} rail held at {rail:.4g} V")
    deck += source(dbm, phase)
    deck += ("Xmatch rf_in rf 0 lmatch\n"
             "Xcore rf rail 0 rectifier_core\n"
             f"Vhold hold 0 {rail:.6g}\n"
             "Rhold hold rail 10\n")
    deck += "".join(f"{held_source(core, net)} {net} 0 {volts:.6g}\n"
                    for net, volts in sorted(held.items()))
    deck += ic_line({net: volts for net, volts in conditions.items() if net not in held})
    vectors = ["i(vhold)"] + [f"i({held_source(core, net)})" for net in sorted(held)]
    vectors += [netlist.vector(n) for n in judged(core)]
    coil, _ = match_losses(setup, "xmatch", "rf")
    vectors += ["v(src)", "v(rail)", coil_current(coil)]
    mismatch = restart_mismatch(setup, "xmatch", "rf")
    waves, end = run(setup, name, deck, vectors, rf_tran(MAX_STEP), core.ends(), mismatch)
    instant = end.pop("restart")
    say(f"{name} restarts at {instant * 1e9:.4f} ns, where the coil current matches "
        "the operating point")
    end["rail"] = rail
    return waves, end, phase_after(phase, instant)


def limits(setup, core, nets):
    """Held current of each node that would move it SOLVE_MOVE over the judged window."""
    density = netlist.cmim_density(setup.header)
    oxide = setup.oxide()
    found = {}
    for net in nets:
        # A clamp bias moves with the clamp gate that it feeds through the gate resistor
        capacitance = core.capacitance(net, density, oxide)
        capacitance += sum(core.capacitance(gate, density, oxide)
                           for gate, bias in core.clamp_gates() if bias == net)
        if capacitance <= 0:
            raise BenchError(f"slow node {core.label(net)} has no capacitance in the netlist")
        found[net] = capacitance * SOLVE_MOVE / (CYCLES * PERIOD)
        say(f"slow node {core.short(net)}: {capacitance * 1e15:.4g} fF, held current limit "
            f"{found[net] * 1e9:.3g} nA")
    return found


def solve(setup, core, bench, dbm, rail, index, conditions, phase):
    """Hold the slow nodes and move each to where its source carries no current.

    Gives the state at the end of the run that met every limit, with the slow
    nodes at their solved values, and the source phase there."""
    slow = core.matching(SLOW_NODES)
    if not slow:
        raise BenchError(f"the core has no slow node named by {', '.join(SLOW_NODES)}")
    bounds = limits(setup, core, slow)
    start = {net: value(conditions, net, core) for net in slow}
    second = {net: second_point(core.short(net)) for net in slow}
    state = {"conditions": dict(conditions), "phase": phase, "held": dict(start), "count": 0}

    def currents(voltages):
        state["count"] += 1
        name = f"solve_{index}_{state['count']}"

        # Clamp gates follow the move of their held bias
        begin = dict(state["conditions"])
        for gate, bias in core.clamp_gates():
            if bias in voltages and gate in begin:
                begin[gate] += voltages[bias] - state["held"][bias]
        waves, end, end_phase = held_run(setup, core, bench, dbm, rail, name, begin,
                                         state["phase"], voltages)
        time = waves["time"]
        found = {net: measure.cycle_mean(time, waves[f"i({held_source(core, net)})"], PERIOD,
                                         CYCLES)
                 for net in slow}
        state.update(conditions=end, phase=end_phase, held=dict(voltages))
        current = measure.cycle_mean(time, waves["i(vhold)"], PERIOD, CYCLES)
        say(f"{name}: core gives {current * 1e6:.4g} uA; "
            + ", ".join(f"{core.short(n)} {1e3 * voltages[n]:.1f} mV pushes "
                        f"{1e9 * found[n]:+.3g} nA (limit {1e9 * bounds[n]:.2g})" for n in slow))
        return found

    voltages, _, history = secant(currents, start, second, bounds, SOLVE_RUNS)
    say(f"slow nodes solved in {len(history)} held runs: "
        + ", ".join(f"{core.short(n)} {1e3 * voltages[n]:.1f} mV" for n in slow))
    figure(f"solve_runs_{index}", len(history))
    solved = dict(state["conditions"])
    solved.update(voltages)
    return solved, state["phase"]


def settle(setup, bench, dbm, load, rail, index, conditions, phase, solve_first=True):
    """Solve the slow nodes, release them, and continue until every node is settled.

    With solve_first false the run starts from conditions as they are, as a
    later held rail does from the settled state of the one before."""
    core = coremap.find(setup, "xcore", "rf", "rail")
    if solve_first:
        conditions, phase = solve(setup, core, bench, dbm, rail, index, conditions, phase)
    nets = judged(core)
    for continuation in range(CONTINUATIONS + 1):
        name = f"held_{index}" if continuation == 0 else f"held_{index}_{continuation}"
        waves, end, end_phase = held_run(setup, core, bench, dbm, rail, name, conditions, phase)
        time = waves["time"]
        current = measure.cycle_mean(time, waves["i(vhold)"], PERIOD, CYCLES)
        scale = max(abs(current), rail / load if load else 0.0, 1e-12)
        nodes = {core.label(n): waves[netlist.vector(n)] for n in nets}
        verdicts = measure.judge_settling(time, nodes, PERIOD,
                                          {"core current": (waves["i(vhold)"], scale)}, CYCLES)
        worst = measure.worst(verdicts)
        unsettled = [v for v in verdicts if not v.settled]
        say(f"held {rail:.4g} V, continuation {continuation}: core gives "
            f"{current * 1e6:.4g} uA, {len(unsettled)} of {len(verdicts)} unsettled, "
            f"worst {worst.describe()}")
        if not unsettled:
            say(f"held {rail:.4g} V settled after {continuation} continuations")
            figure(f"continuations_{index}", continuation)

            # The core lifts the rail above the source through the 10 ohm hold resistor
            actual = measure.cycle_mean(time, waves["v(rail)"], PERIOD, CYCLES)
            return current, end, end_phase, actual
        if continuation == CONTINUATIONS:
            figure(f"continuations_{index}", continuation)
            ranked = sorted(unsettled, key=lambda v: -v.score)
            named = "; ".join(v.describe() for v in ranked[:3])
            more = f"; and {len(ranked) - 3} more" if len(ranked) > 3 else ""
            raise BenchError(f"held {rail:.4g} V is not settled after {continuation} "
                             f"continuations: {named}{more}")
        conditions, phase = end, end_phase
