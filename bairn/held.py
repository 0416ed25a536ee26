"""Held-rail runs and the slow-node solve."""

import fnmatch
import math
import re
from dataclasses import dataclass

import numpy as np

from . import coremap, measure, netlist
from .rfrun import (CYCLES, PERIOD, BenchError, figure, ic_line, match_losses,
                    coil_current, max_step, phase_after, restart_mismatch, rf_tran, run, say,
                    source)

# Core-level nets held by sources and solved in the held runs
SLOW_NODES = ("vbn", "gate_rect_*", "bias_clamp_*")

# Core-level nets that are started from a guess and judged, but never held.
# vneg settles by itself in 0.1 to 0.3 us (30 fF against 0.1 to 0.8 uS of
# pump and dummy load); what keeps it moving is the generator's pumps behind
# it, which settle over microseconds whether vneg is held or not. Held, its
# source current carried that settling, 1 to 9 nA run to run at -10 dBm and
# 44 to 88 nA at 0 dBm against its 0.74 nA limit, and no solve ended; free,
# the pumps settle in the background of the solve's runs. Its "linear" way
# of solving below is kept for a core whose vneg is slow by itself.
FREE_NODES = ("vneg",)

# How each slow node is solved. A replica's output and the mirror input are
# each set by one diode-connected device whose current is exponential in its
# voltage: "log" moves the node by the log of the ratio of what that device
# carries to what the rest of the node asks of it (a replica's sinks, read
# from the devices). A replica output is held against its replica's source,
# so the stage stores, which move as every offset moves, don't bend its
# slope. With "rest", the slope also counts how the rest of the node moves
# with it: the calibrator's current falls as vbn rises, and a stage 1 sink
# loses its headroom as its node nears vneg. vneg's own current (pump and
# dummy load) is taken as the held current less the returns of the replicas
# and copies that sink into it, and is solved on a secant ("linear").
SOLVE_KINDS = {"gate_rect_*": "log, rest", "bias_clamp_*": "log, rest", "vbn": "log, rest",
               "vneg": "linear"}

# Start guesses: the bias nets against available power in dBm, interpolated,
# and replica outputs this far below their stage
POWER_GUESSES = {"vneg": {-16: -0.33, -10: -0.35, 0: -0.6},
                 "vbn": {-16: 0.55, -10: 0.55, 0: 0.55},
                 "vbn_neg": {-16: 0.12, -10: 0.1, 0: -0.15}}
OFFSET_GUESS = 0.35

# Source-gate voltage of the bias blocks' hv PMOS mirror diodes at a few nA
PMIRROR_DROP = 0.6

# Nets inside the offset generator and calibrator, as fractions of vneg and
# vbn. Their pumped nodes have no DC path, so without a start value the
# operating point fails at ss_cold and the run starts with the stores empty.
BIAS_GUESSES = {"gen_1": ("vneg", 0.125), "step_1": ("vneg", 0.25),
                "gen_2": ("vneg", 0.375), "step_2": ("vneg", 0.5),
                "gen_3": ("vneg", 0.625), "step_3": ("vneg", 0.75),
                "gen_4": ("vneg", 0.875),
                "cal_1": ("vbn", 0.25), "step_cal": ("vbn", 0.5), "cal_2": ("vbn", 0.75)}

# The first move of a linear node, towards where its current points, before
# it has a secant, which is also its largest step; and how far a new secant
# may differ from the last one taken
FIRST_MOVE = 0.03
SECANT_RANGE = (0.25, 4.0)

# Held runs of the solve, the move over the judged window that a node's held
# current must stay below, and the step that every node's last run must still
# call for at most, which is the move left that the settling judgement allows.
# The held current alone would let a replica node end tens of mV from its
# zero, since its own conductance is a few tens of nS; after release such a
# node drifts over microseconds.
SOLVE_RUNS = 10
SOLVE_MOVE = 2e-3
SOLVE_STEP = 5e-3

# A step is capped, because a replica's current is exponential
STEP_CAP = 0.08

# Emission coefficient of a diode-connected device in weak inversion, for the
# first log step; later steps take the slope that the node's own device shows
EMISSION = 1.4
SLOPE_RANGE = (0.5, 2.0)
REST_SLOPE = 10.0

# A measured slope is taken only over a move at least this large
SLOPE_MOVE = 2e-3

BOLTZMANN_OVER_Q = 8.617333e-5

CONTINUATIONS = 4


class SolveError(BenchError):
    pass


# Slow-node solve

def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def kind_of(name):
    for pattern, kind in SOLVE_KINDS.items():
        if fnmatch.fnmatchcase(name, pattern):
            return kind
    raise BenchError(f"slow node {name} has no way to be solved in SOLVE_KINDS")


@dataclass
class Reading:
    """What one held run shows of a slow node.

    push is the current that the circuit pushes into the held node and own
    the part of it that the node's own device carries (the diode on a log
    node, the pump and dummy load on a linear one). On a log node, rest is
    what the own diode must balance where it is read from devices (else
    None, and it is push less own), across is the diode's forward voltage,
    and sense is +1 where that voltage rises with the node, -1 where it falls."""
    push: float
    own: float
    rest: float = None
    across: float = None
    sense: float = None
    voltage: float = None

    def values(self):
        return [v for v in (self.push, self.own, self.rest, self.across, self.sense)
                if v is not None]


def log_step(rest_moves, now, before, thermal, opposite=None):
    """The move of a log node and its slope, from this run's Reading, the
    run before's (or None) and the latest earlier one on the other side of
    the zero (or None). The own diode's slope is taken against its own
    forward voltage, so a store that moves under it does not bend it."""
    push, own = now.push, now.own
    residual = balance(now)
    if residual is None:
        # The own diode can't balance what the node asks (a sink that has
        # turned round): move where the held current points
        return math.copysign(FIRST_MOVE, push), None
    default = 1 / (EMISSION * thermal)
    slope = default
    rest_slope = 0.0
    if before is not None and before.own != 0 and \
            math.copysign(1, before.own) == math.copysign(1, own):
        move = now.across - before.across
        if abs(move) >= SLOPE_MOVE:
            found = (math.log(abs(own)) - math.log(abs(before.own))) / move
            if SLOPE_RANGE[0] <= found / default <= SLOPE_RANGE[1]:
                slope = found
        node_move = now.voltage - before.voltage
        old_rest, rest_now = before.push - before.own, push - own
        if rest_moves and abs(node_move) >= SLOPE_MOVE and old_rest != 0 and \
                math.copysign(1, old_rest) == math.copysign(1, rest_now):
            # The rest of the node must work against the own diode, at most
            # REST_SLOPE times as steeply: a sink near the floor of its
            # headroom is far steeper than the diode
            found = (math.log(abs(rest_now)) - math.log(abs(old_rest))) / node_move
            if found * now.sense < 0:
                rest_slope = math.copysign(min(abs(found), REST_SLOPE * slope), found)
    # The residual against the node's voltage
    node_slope = slope * now.sense - rest_slope

    # Where an earlier run lies on the other side of the zero, as it does
    # when a sink works near the floor of its headroom and the node swings
    # across, a step that would leave the two takes their secant instead
    step = -residual / node_slope
    if opposite is not None and abs(now.voltage - opposite.voltage) >= SLOPE_MOVE / 2:
        earlier = balance(opposite)
        low, high = sorted((0.0, opposite.voltage - now.voltage))
        if earlier is not None and earlier * residual < 0 and not low < step < high:
            bracket = (residual - earlier) / (now.voltage - opposite.voltage)
            return -residual / bracket, bracket
    return step, node_slope


def other_side(now, earlier):
    """The latest of the earlier readings whose balance has the other sign."""
    residual = balance(now)
    if residual is None:
        return None
    for reading in reversed(earlier):
        found = balance(reading)
        if found is not None and found * residual < 0:
            return reading
    return None


def balance(reading):
    """ln|own| - ln|wanted| of a log node's reading, or None where the own
    diode can't balance what the node asks."""
    wanted = reading.own - reading.push if reading.rest is None else -reading.rest
    if reading.own == 0 or wanted == 0 or \
            math.copysign(1, wanted) != math.copysign(1, reading.own):
        return None
    return math.log(abs(reading.own)) - math.log(abs(wanted))


def linear_step(now, before, known=None):
    """The move of a linear node on the secant of its own current, and its slope.

    A secant that does not fall, or one more than SECANT_RANGE off the last
    one taken (known), as the pump's slow settling can make it, gives way
    to the last one, and only a node that never had one moves by
    FIRST_MOVE."""
    if before is not None:
        move = now.voltage - before.voltage
        if abs(move) >= SLOPE_MOVE:
            slope = (now.own - before.own) / move
            fits = known is None or SECANT_RANGE[0] <= slope / known <= SECANT_RANGE[1]
            if slope < 0 and fits:
                return capped(-now.push / slope), slope
    if known is not None:
        return capped(-now.push / known), known
    return math.copysign(FIRST_MOVE, now.push), None


def capped(step):
    """A linear node's step, within its first move: the pump behind vneg
    settles over microseconds, so one run's secant can be far off."""
    return max(-FIRST_MOVE, min(FIRST_MOVE, step))


def solve_nodes(currents, start, kinds, limits, thermal, runs=SOLVE_RUNS):
    """Move every slow node to where its held current is zero.

    currents maps {node: voltage} to {node: Reading}. kinds gives each node
    "log", "log, rest" (where the rest of the node moves with it, as the
    calibrator's current does with vbn) or "linear".
    A node is solved when its held current is within its limit and the step
    it still calls for is within SOLVE_STEP; a linear node needs a secant for
    that. Gives the voltages and currents of the first run that solved every
    node, with the list of runs, and raises SolveError when none did."""
    nodes = sorted(start)
    for table, name in ((kinds, "kind"), (limits, "limit")):
        missing = [n for n in nodes if n not in table]
        if missing:
            raise SolveError(f"no {name} for {', '.join(missing)}")
    unknown = sorted({kinds[n] for n in nodes} - {"log", "log, rest", "linear"})
    if unknown:
        raise SolveError(f"unknown kind {', '.join(unknown)} of slow node")
    voltages = {n: float(start[n]) for n in nodes}
    history, slopes = [], {}
    for count in range(1, runs + 1):
        found = currents(dict(voltages))
        missing = [n for n in nodes if n not in found
                   or not all(math.isfinite(x) for x in found[n].values())
                   or (kinds[n] != "linear" and (found[n].across is None
                                                 or found[n].sense is None))]
        if missing:
            raise SolveError(f"run {count} of the solve gave no current for {', '.join(missing)}")
        for n in nodes:
            found[n].voltage = voltages[n]
        history.append((dict(voltages), dict(found)))
        steps, known = {}, {}
        for n in nodes:
            now = found[n]
            before = history[-2][1][n] if len(history) > 1 else None
            if kinds[n] == "linear":
                steps[n], slope = linear_step(now, before, slopes.get(n))
                if slope is not None:
                    slopes[n] = slope
            else:
                steps[n], slope = log_step(kinds[n] == "log, rest", now, before, thermal,
                                           other_side(now, [run[1][n] for run in history[:-1]]))
            known[n] = slope is not None
        if all(abs(found[n].push) < limits[n] and known[n] and abs(steps[n]) < SOLVE_STEP
               for n in nodes):
            return voltages, found, history
        if count == runs:
            break
        voltages = {n: voltages[n] + max(-STEP_CAP, min(STEP_CAP, steps[n])) for n in nodes}

    open_nodes = []
    for n in nodes:
        push = found[n].push
        if abs(push) < limits[n] and known[n] and abs(steps[n]) < SOLVE_STEP:
            continue
        step = f"{1e3 * steps[n]:+.3g} mV to go" if known[n] else "no slope yet"
        open_nodes.append(f"{n} at {1e3 * voltages[n]:.1f} mV pushes {1e9 * push:.4g} nA "
                          f"(limit {1e9 * limits[n]:.3g} nA), {step}")
    raise SolveError(f"the slow nodes are not solved after {runs} held runs: "
                     + "; ".join(open_nodes))


# Starting state

def power_guess(name, dbm):
    """The start guess of a bias net at the available power, in V."""
    table = sorted(POWER_GUESSES[name].items())
    powers = [p for p, _ in table]
    volts = [v for _, v in table]
    return float(np.interp(dbm, powers, volts))


def core_start(core, rail, dbm, no_rf=None):
    """Stages on an even split of the rail, every slow node at its guess, each
    clamp gate at its bias and each replica's inner net at its reference.

    With no_rf (from bias_start), every replica output starts its "offset"
    below its replica's source, and the bias mirror's nets at its "levels";
    else at OFFSET_GUESS and the power guesses."""
    offset = no_rf["offset"] if no_rf else OFFSET_GUESS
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
        conditions[net] = guess(core, net, conditions, dbm, offset)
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
                conditions[net] = rail - PMIRROR_DROP
            elif name == "nfoot":
                conditions[net] = power_guess("vneg", dbm)
            else:
                conditions[net] = 0.0

    # The bias mirror as it sits without RF: vbn and the PMOS mirrors
    # absolutely, a copy referred to vneg by its height above vneg
    if no_rf:
        for net, level in no_rf["levels"].items():
            conditions[net] = level
        for net, (vneg, height) in no_rf["heights"].items():
            conditions[net] = value(conditions, vneg, core) + height
    return conditions


def guess(core, net, conditions, dbm, offset=OFFSET_GUESS):
    name = core.short(net)
    if name in POWER_GUESSES:
        return power_guess(name, dbm)
    for stage in core.stages:
        lower = value(conditions, stage.nets["lower"], core)
        upper = value(conditions, stage.nets["upper"], core)
        if stage.nets["gate_rect"] == net:
            return upper - offset
        if stage.nets["bias_clamp"] == net:
            # The clamp replica's source is the node's mean, which starts at the node
            return value(conditions, stage.nets["node"], core) - offset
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
    # The bias blocks' PMOS mirrors hang from the rail
    for net in mirror_gates(core):
        moved[net] = new_rail - old_rail

    shifted = dict(state)
    for net, move in moved.items():
        if net in shifted:
            shifted[net] = state[net] + move
    return shifted


# Bias from the reference

# The reference settles from its start-up path within a few ms
REFERENCE_SETTLE = 10e-3
# Start every replica output this far over-compensated, since a replica pulls
# an over-compensated node back exponentially fast and an under-compensated
# one only at its bias current
START_OVER = 0.03


def mirror_gates(core):
    """The gates of the bias blocks' hv PMOS mirror diodes, which hang from the rail."""
    return [net for instance in core.instances
            if instance.subcircuit in (coremap.OFFSET_BIAS, coremap.NEGATIVE_BIAS)
            for net in core.inner(instance) if core.short(net).endswith(".pmirror")]


def nbias_at(setup, rail):
    """The reference's nbias on a rail held at rail, from a run that starts it.

    A held run holds nbias at this value: with the rail still, the reference
    only sets a gate voltage, and its slow start-up stays out of every held
    run's operating point."""
    cache = setup.nbias
    key = round(rail, 6)
    if key not in cache:
        deck = setup.preamble(f"reference on a rail held at {rail:.4g} V")
        # The rail carries the chip's decoupling through its route, as in the
        # monitor benches, because with only the reference's femtofarads on it
        # the start-up kick can stop the run with a timestep too small
        deck += (f"Vhold hold 0 pwl(0 0 1m {rail:.6g})\n"
                 "Rhold hold rail 10\n"
                 "Xreference rail vref nbias 0 reference\n"
                 "Xdecouple decap 0 cap_cmim w=115u l=115u\n"
                 "Rdecouple rail decap 1\n"
                 "Cwrail rail 0 50f\n")
        waves, _ = run(setup, f"nbias_{len(cache)}", deck, ["v(nbias)", "v(vref)"],
                       f"tran 10u {REFERENCE_SETTLE:.6g}")
        tail = waves["time"] >= 0.9 * REFERENCE_SETTLE
        if tail.sum() < 10:
            raise BenchError(f"the reference run at {rail:.4g} V holds too few points")
        nbias = waves["v(nbias)"][tail]
        if nbias.max() - nbias.min() > 2e-3:
            raise BenchError(f"the reference's nbias still moves {1e3 * (nbias.max() - nbias.min()):.3g} "
                             f"mV over the last ms at {rail:.4g} V")
        cache[key] = float(nbias.mean())
        say(f"reference at {rail:.4g} V: nbias {cache[key]:.4g} V, "
            f"vref {float(waves['v(vref)'][tail].mean()):.4g} V")
    return cache[key]


def bias_start(setup, core, rail):
    """The core's bias as it sits without RF on a rail held at rail.

    Gives the "offset" that the replica of the last stage's rectifying device
    gives at its bias current, plus START_OVER, at which every replica output
    starts, so that the start follows the corner as the replicas do; the
    "levels" of vbn and of the bias blocks' PMOS mirror diodes, which don't
    depend on RF but on the reference; and the "heights" of each copy
    referred to vneg (vbn_neg) above its vneg, as (vneg, height). Their
    hv PMOS gates charge at a few nA, over microseconds, so a start away from
    these levels drifts through the solve's runs."""
    gate = core.stages[-1].nets["gate_rect"]
    if gate in netlist.GLOBAL_NETS:
        raise BenchError("the last stage's rectifying gate is a global net")
    levels = [core.bias_net("vbn")] + mirror_gates(core)
    heights = {instance.nets["vbn_neg"]: instance.nets["vneg"] for instance in core.instances
               if instance.subcircuit == coremap.NEGATIVE_BIAS}
    nets = [gate] + levels + sorted(heights) + sorted(set(heights.values()))
    deck = setup.preamble(f"replica offsets without RF at {rail:.4g} V")
    deck += ("Vrf rf 0 0\n"
             f"Vhold rail 0 {rail:.6g}\n"
             "Xcore rf rail nbias 0 rectifier_core\n"
             f"Vnbias nbias 0 {nbias_at(setup, rail):.6g}\n")
    waves, _ = run(setup, "bias_start", deck, [netlist.vector(n) for n in nets], "tran 1u 1m")
    end = {net: float(waves[netlist.vector(net)][-1]) for net in nets}
    offset = rail - end[gate]
    if not 0.1 < offset < 0.7:
        raise BenchError(f"the last stage's replica gives an offset of {offset:.4g} V without RF, "
                         "outside 0.1 to 0.7 V, so the bias mirror is not working")
    say(f"replica offset without RF at {rail:.4g} V: {1e3 * offset:.1f} mV; "
        f"offsets start {1e3 * START_OVER:.0f} mV above it; "
        + ", ".join(f"{core.short(n)} {end[n]:.4g} V" for n in levels))
    return {"offset": offset + START_OVER,
            "levels": {net: end[net] for net in levels},
            "heights": {net: (vneg, end[net] - end[vneg]) for net, vneg in heights.items()}}


# Held runs

def judged(core):
    """Every net that a released run is judged on."""
    nets = set(core.matching(SLOW_NODES + FREE_NODES)) | {gate for gate, _ in core.clamp_gates()}
    nets |= set(core.stores())
    return sorted(nets - netlist.GLOBAL_NETS)


def held_source(core, net):
    return f"vslow_{netlist.safe_name(core.short(net))}"


def held_run(setup, core, bench, dbm, rail, name, conditions, phase, held=None, extra=(),
             references=None):
    """One run with the rail held, and the slow nodes too where held gives them.

    A held node is held against its net in references (else vss), so that
    its value is V(node) - V(reference)."""
    held = held or {}
    references = references or {}
    deck = setup.preamble(f"{bench} rail held at {rail:.4g} V")
    deck += source(dbm, phase)
    deck += ("Xmatch rf_in rf 0 lmatch\n"
             "Xcore rf rail nbias 0 rectifier_core\n"
             f"Vnbias nbias 0 {nbias_at(setup, rail):.6g}\n"
             f"Vhold hold 0 {rail:.6g}\n"
             "Rhold hold rail 10\n")
    deck += "".join(f"{held_source(core, net)} {net} {references.get(net, '0')} {volts:.6g}\n"
                    for net, volts in sorted(held.items()))
    deck += ic_line({net: volts for net, volts in conditions.items() if net not in held})
    vectors = ["i(vhold)"] + [f"i({held_source(core, net)})" for net in sorted(held)]
    vectors += [netlist.vector(n) for n in judged(core)] + list(extra)
    coil, _ = match_losses(setup, "xmatch", "rf")
    vectors += ["v(src)", "v(rail)", coil_current(coil)]
    mismatch = restart_mismatch(setup, "xmatch", "rf")
    waves, end = run(setup, name, deck, vectors, rf_tran(max_step(dbm)), core.ends(), mismatch)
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


def own_devices(core, net):
    """The devices whose current a slow node's solve reads: a log node's own
    diode, or the returns into a linear node, which are taken out of its held
    current. Each comes with the sign that its channel current counts with
    into the node when it flows from source to drain. The kit's MOS reports
    the channel current's size, so its direction is read from the drain's
    and source's voltages."""
    name = core.short(net)
    kind = kind_of(name)
    if kind == "linear":
        if net != core.bias_net("vneg"):
            raise BenchError(f"slow node {name} is linear, and only vneg has returns to read")
        # A return flows from its drain down to vneg
        return [(device, -1.0) for device in core.vneg_returns()]
    replica = core.replica_of(net)
    if replica is not None:
        return [(replica, 1.0)]
    if net == core.bias_net("vbn"):
        return [(core.mirror_input(), 1.0)]
    raise BenchError(f"slow node {name} has no diode-connected device of its own")


def rest_devices(core, net):
    """The devices that a log node's own diode must balance, where they can be
    read: a replica's sinks, whose drain is the node. The held current of a
    clamp bias also carries the clamp gate's charging through the gate
    resistor for a few hundred ns after a move, which the sinks' current does
    not."""
    if kind_of(core.short(net)) == "linear" or core.replica_of(net) is None:
        return []
    sinks = core.sinks_of(net)
    if not sinks:
        raise BenchError(f"replica output {core.label(net)} has no sink")
    return [(device, 1.0) for device in sinks]


def corner_temperature(header):
    found = re.findall(r"^\s*\.temp\s+(\S+)", header.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"{header} gives {len(found)} .temp lines, where one is needed")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{header} gives the temperature {found[0]!r}") from None
    return value


def solve(setup, core, bench, dbm, rail, index, conditions, phase):
    """Hold the slow nodes and move each to where its source carries no current.

    Gives the state at the end of the run that solved every node, with the
    slow nodes at their solved values, and the source phase there."""
    slow = core.matching(SLOW_NODES)
    if not slow:
        raise BenchError(f"the core has no slow node named by {', '.join(SLOW_NODES)}")
    bounds = limits(setup, core, slow)
    kinds = {net: kind_of(core.short(net)) for net in slow}
    owners = {net: own_devices(core, net) for net in slow}
    others = {net: rest_devices(core, net) for net in slow}
    thermal = thermal_voltage(corner_temperature(setup.header))

    # A log node is held against its own diode's source, so that its held
    # value is the diode's voltage whatever the stage store below it does
    references = {}
    for net in slow:
        if kinds[net] != "linear":
            ((diode, _),) = owners[net]
            if diode.source not in netlist.GLOBAL_NETS:
                references[net] = diode.source

    def relative(levels, net):
        return value(levels, net, core) - (levels[references[net]] if net in references else 0.0)

    start = {net: relative(conditions, net) for net in slow}
    state = {"conditions": dict(conditions), "phase": phase, "held": dict(start), "count": 0}
    read = [device for table in (owners, others) for parts in table.values()
            for device, _ in parts]
    extra = sorted({v for device in read for v in core.current_vectors(device)}
                   | {netlist.vector(n) for device in read for n in (device.drain, device.source)
                      if n not in netlist.GLOBAL_NETS})

    def currents(voltages):
        state["count"] += 1
        name = f"solve_{index}_{state['count']}"

        # Clamp gates follow the move of their held bias. The generator's and
        # calibrator's inner nets go on from where they ended: moved with vneg
        # and vbn by fixed fractions, they started each run off their own
        # balance, and their pumps took microseconds to settle back
        begin = dict(state["conditions"])
        moves = {net: voltages[net] - state["held"][net] for net in voltages}
        for gate, bias in core.clamp_gates():
            if bias in voltages and gate in begin:
                begin[gate] += moves[bias]
        waves, end, end_phase = held_run(setup, core, bench, dbm, rail, name, begin,
                                         state["phase"], voltages, extra, references)
        time = waves["time"]

        def mean(vector):
            return measure.cycle_mean(time, waves[vector], PERIOD, CYCLES)

        def level(net):
            return 0.0 if net in netlist.GLOBAL_NETS else mean(netlist.vector(net))

        def read(parts):
            total = 0.0
            for device, sign in parts:
                size = abs(sum(mean(v) for v in core.current_vectors(device)))
                flow = 1.0 if level(device.source) > level(device.drain) else -1.0
                total += sign * flow * size
            return total

        found = {}
        for net in slow:
            vector = f"i({held_source(core, net)})"
            push, own = mean(vector), read(owners[net])
            if kinds[net] == "linear":
                found[net] = Reading(push, push - own)
                continue
            ((diode, _),) = owners[net]
            drain, source = level(diode.drain), level(diode.source)
            # What the held current carries beyond the own diode and the
            # sinks is left out: the main devices' gate leakage is a fraction
            # of a nanoamp (0.3 nA at 1.6 V across the gate, ss_cold), and the
            # rest is displacement current, of a clamp gate still charging
            # through its resistor or of a stage whose store still moves,
            # which is gone in the steady state
            rest = read(others[net]) if others[net] else None
            found[net] = Reading(push, own, rest, abs(drain - source),
                                 1.0 if drain > source else -1.0)
        state.update(conditions=end, phase=end_phase, held=dict(voltages))
        current = mean("i(vhold)")

        def describe(net, volts, reading):
            text = (f"{core.short(net)} {1e3 * volts:.1f} mV pushes {1e9 * reading.push:+.3g} nA "
                    f"(limit {1e9 * bounds[net]:.2g}), own {1e9 * reading.own:+.3g} nA")
            if reading.rest is not None:
                text += f", rest {1e9 * reading.rest:+.3g} nA"
            if reading.across is not None:
                text += f" at {1e3 * reading.across:.1f} mV"
            return text

        say(f"{name}: core gives {current * 1e6:.4g} uA; "
            + ", ".join(describe(n, voltages[n], found[n]) for n in slow))
        return found

    try:
        voltages, _, history = solve_nodes(currents, start, kinds, bounds, thermal, SOLVE_RUNS)
    except SolveError as error:
        raise SolveError(f"held {rail:.4g} V: {error}") from None
    say(f"slow nodes solved in {len(history)} held runs: "
        + ", ".join(f"{core.short(n)} {1e3 * voltages[n]:.1f} mV" for n in slow)
        + "; each replica output against its replica's source")
    figure(f"solve_runs_{index}", len(history))
    solved = dict(state["conditions"])
    for net, volts in voltages.items():
        solved[net] = volts + (solved[references[net]] if net in references else 0.0)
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
