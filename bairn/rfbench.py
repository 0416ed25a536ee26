"""RF benches of the Bairn front end."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
SOURCE_OHMS = 50
CYCLES = 200

# A run is a whole number of RF cycles, so a continued run keeps the source phase
RUN_CYCLES = 1470
STOP = RUN_CYCLES * PERIOD
MAX_STEP = "8p"
COARSE_STEP = "12p"
CONTINUATIONS = 4

# An extrapolated move is capped, because a ratio read from a short trend is rough
MOVE_CAP = 0.05

# A failed run whose worst node is within this factor of its limits is
# continued at the fine step at once, since it is likely to settle there
NEAR_SCORE = 2.0

# A free run must close its power budget within this share of the available power
BUDGET_TOLERANCE = 0.01

# Rails at which a clamp's load is run across the held bracket
CLAMP_GRID = 17
THIN_OXIDE_V = 1.65
THICK_OXIDE_V = 3.3

# Held rails bracket the expected operating point, and a third extends the
# bracket once in the direction that the first two point to.
BENCHES = {
    "pce_m10": {"dbm": -10, "load": 50e3, "held": (0.85, 1.0), "figure": "pce"},
    "pce_0dbm": {"dbm": 0, "load": 10e3, "held": (0.95, 1.1), "figure": "pce"},
    "sens_m16": {"dbm": -16, "load": 1e6, "held": (0.9, 1.3), "figure": "vout"},
    "clamp_0dbm": {"dbm": 0, "load": None, "held": (1.72, 1.8), "figure": "clamp"},
}
FRONTEND = {"dbm": -10, "rail": 1.55, "store": "100n", "monitor_stop": 100e-6}

# The core alone: its held-rail current where 50 kohm just takes the share of
# the available power that pce_m10 asks for
CORE_ALONE = {"dbm": -10, "load": 50e3, "pce": 0.15}

# Flag nets of pgood in the low state, None for the rail
FLAG_LOW = {"out1": None, "stage": 0.0, "flagb": None, "hyst": 0.0, "pgood": 0.0}


class BenchError(Exception):
    pass


def say(text):
    print(f"rfbench: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Netlist and run folder

class Setup:
    """The run folder and netlists of a bench.

    With alone, the cells are the rectifier core only (its own analog
    configuration), and the match comes from circuits/lmatch.sp in place of
    the front end's top. schematic names the file whose hierarchy a flat,
    extracted core is read by."""

    def __init__(self, alone=False, schematic="circuits/rectifier_core.sp"):
        self.header, self.cells, self.folder = netlist.signoff_paths(BenchError)
        self.top = Path.cwd() / "circuits" / ("lmatch.sp" if alone else "bairn.sp")
        if not self.top.is_file():
            raise BenchError(f"{self.top} is missing")
        text = self.cells.read_text() + "\n" + self.top.read_text()
        self.subcircuits = netlist.parse(text)

        # An extracted core is flat, so its compensation nodes and devices are
        # found in the schematic and named as the extraction names them
        self.topology, self.extracted = self.subcircuits, None
        if netlist.is_flat(self.subcircuits, "rectifier_core"):
            schematic = Path.cwd() / schematic
            if not schematic.is_file():
                raise BenchError(f"{schematic} is missing, and the extracted core needs it")
            self.topology = dict(self.subcircuits)
            self.topology.update({name: definition
                                  for name, definition in netlist.parse(schematic.read_text()).items()
                                  if name in ("rectifier_core", "rectifier_stage", "offset_unit")})
            self.extracted = netlist.inner_nets(self.subcircuits, "rectifier_core")

    def preamble(self, title):
        return (f"* {title}\n"
                f".include {self.header}\n"
                f".include {self.cells}\n"
                f".include {self.top}\n")

    def core(self, prefix, rf, rail):
        return Core(self.topology, prefix, rf, rail, self.extracted)


CONTROL_HEAD = (".control\n"
                "set num_threads=1\n"
                "set wr_singlescale\n"
                "set wr_vecnames\n"
                "option numdgt=7\n")

CPU = {"total": 0.0}


def rf_tran(step=MAX_STEP, keep_from=0.0):
    return f"tran 1p {STOP:.6g} {keep_from:.6g} {step}"


def last_cycles():
    """Keep only the judged window and two cycles before it."""
    return STOP - (CYCLES + 2) * PERIOD


def run(setup, name, deck, vectors, tran, ends=(), restart=None):
    """Run a deck, save only the vectors named, and give the waves and end values.

    With restart, an expression that crosses zero, the end values are taken
    at its last rising crossing, and the instant is given as "restart"."""
    data = setup.folder / f"{name}.txt"
    log = setup.folder / f"{name}.log"
    if data.exists():
        data.unlink()
    vectors = list(dict.fromkeys(vectors))
    saved = sorted(set(vectors) | {netlist.vector(n) for n in ends})
    deck += "".join(f".save {' '.join(saved[i:i + 8])}\n" for i in range(0, len(saved), 8))
    deck += CONTROL_HEAD + tran + "\n"
    deck += f"wrdata {data} {' '.join(vectors)}\n"
    if restart:
        deck += f"let mismatch = {restart}\n"
        deck += "meas tran restart when mismatch=0 rise=last\n"
        deck += "".join(f"meas tran end_{number} find {netlist.vector(n)} at=$&restart\n"
                        for number, n in enumerate(ends))
    elif ends:
        deck += "let last = length(time) - 1\n"
        deck += "".join(f"print {netlist.vector(n)}[last]\n" for n in ends)
    deck += ".endc\n.end\n"
    output = spice(setup, name, deck)
    waves = measure.read_waveforms(data, ["time"] + list(vectors))
    if restart:
        names = {f"end_{number}": net for number, net in enumerate(ends)}
        names["restart"] = "restart"
        return waves, end_values(output, names, r"^(\w+)\s*=\s*(\S+)", log)
    names = {net.lower(): net for net in ends}
    return waves, end_values(output, names, r"^v\((\S+)\)\[last\]\s*=\s*(\S+)", log)


def spice(setup, name, deck):
    """Run a whole deck in the run folder and give what ngspice printed."""
    path = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    path.write_text(deck)
    say(f"running {name}")

    # Take the CPU time of the ngspice process itself
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    CPU["total"] += cpu
    log.write_text(result.stdout + result.stderr)
    say(f"{name} took {cpu:.1f} CPU s")

    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() and "errors" not in line.lower():
            raise BenchError(f"ngspice reported an error on {name}: {line.strip()}, see {log}")
    return result.stdout


def end_values(text, names, pattern, log):
    """Read the printed values, keyed by the net each one belongs to."""
    printed = {}
    for match in re.finditer(pattern, text, re.MULTILINE):
        printed[match.group(1).lower()] = match.group(2)
    values = {}
    for key, net in names.items():
        if key not in printed:
            raise BenchError(f"no end value of {net} in the output, see {log}")
        try:
            value = float(printed[key])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"end value of {net} is {printed[key]!r}, see {log}")
        values[net] = value
    return values


# Core topology

class Core:
    """The rectifier core as the netlist walk finds it."""

    def __init__(self, subcircuits, prefix, rf, rail, extracted=None):
        self.prefix, self.rf, self.rail = prefix, rf, rail
        self.devices, self.instances, self.elements = netlist.flatten(
            subcircuits, "rectifier_core", prefix, {"rf": rf, "rail": rail, "vss": "0"})
        self.stages = sorted((i for i in self.instances if i.subcircuit == "rectifier_stage"),
                             key=lambda i: i.path)
        self.units = [i for i in self.instances if i.subcircuit == "offset_unit"]
        if not self.stages or not self.units:
            raise BenchError("the core has no rectifier_stage or no offset_unit")
        self.nets = netlist.core_nets(self.devices, self.instances, self.elements, prefix)

        # Nets that each offset unit drives
        self.owned = {}
        for unit in self.units:
            inner = [n for n in self.nets if n.startswith(f"{unit.path}.")]
            for net in ("tune", "cal"):
                if f"{unit.path}.{net}" not in inner:
                    raise BenchError(f"{unit.path} has no net {net}")
            self.owned[unit.path] = [unit.nets["gate"]] + inner
        self.original = {net: net for net in self.nets}
        if extracted is not None:
            self.rename(extracted)

    def rename(self, extracted):
        """Give every net of the core the name that the flat, extracted netlist gives it."""
        prefix = self.prefix
        mapping = {}
        for net in self.nets:
            flat = netlist.flat_name(net, prefix)
            if flat[len(prefix) + 1:] not in extracted:
                raise BenchError(f"the extracted core has no net {flat[len(prefix) + 1:]} "
                                 f"for {net} of the schematic")
            mapping[net] = flat

        def name(net):
            return mapping.get(net, net)

        for device in self.devices:
            for role in ("drain", "gate", "source", "bulk"):
                setattr(device, role, name(getattr(device, role)))
        for instance in self.instances:
            instance.nets = {port: name(net) for port, net in instance.nets.items()}
        for element in self.elements:
            element.nets = [name(net) for net in element.nets]
        self.owned = {path: [name(net) for net in nets] for path, nets in self.owned.items()}
        self.original = {flat: net for net, flat in mapping.items()}
        self.nets = sorted(mapping.values())

    def under(self, net, path):
        """True for a net inside the instance path, by its schematic name."""
        return self.original.get(net, net).startswith(f"{path}.")

    def pumped(self, unit):
        """Inner nets of a unit tied to its pump by a capacitor."""
        pump = unit.nets["pump"]
        found = set()
        for element in self.elements:
            if element.kind in ("c", "cap_cmim") and pump in element.nets:
                found |= set(element.nets) - {pump}
        return found

    def compensation(self):
        """Each compensation node and stage store of the units, with its reference."""
        pairs = {}
        for unit in self.units:
            pumped = self.pumped(unit)
            for net in self.owned[unit.path]:
                if net not in pumped:
                    label = (self.original.get(net, net) if self.under(net, unit.path)
                             else f"{unit.path}.gate")
                    pairs[label] = (unit.nets["ref"], net)
        return pairs

    def shares(self, rail):
        count = len(self.stages)
        return {stage.path: (rail * (number - 1) / count, rail * number / count)
                for number, stage in enumerate(self.stages, start=1)}

    def stage_nets(self, stage):
        owned = {n for nets in self.owned.values() for n in nets}
        return [n for n in self.nets if self.under(n, stage.path) and n not in owned]

    def ends(self):
        """Every node of the core whose end value a continuation needs."""
        return sorted(set(self.nets) | {self.rf})


def core_start(core, rail):
    """Stages on an even split of the rail, every compensation node at zero offset."""
    conditions = {}
    shares = core.shares(rail)
    for stage in core.stages:
        lower, upper = shares[stage.path]
        if stage.nets["upper"] not in netlist.GLOBAL_NETS:
            conditions[stage.nets["upper"]] = upper

        # Inner nets sit a little above the stage below, as the pumped node's mean does
        for net in core.stage_nets(stage):
            conditions[net] = lower + 0.1 * (upper - lower)
    for unit in core.units:
        reference = conditions.get(unit.nets["ref"])
        if reference is None:
            raise BenchError(f"{unit.path}: no starting value for its reference {unit.nets['ref']}")
        for net in core.owned[unit.path]:
            conditions[net] = reference
    return conditions


def shift_state(core, state, old_rail, new_rail):
    """Carry an end state to another held rail, keeping every offset."""
    old_shares, new_shares = core.shares(old_rail), core.shares(new_rail)
    shifted = dict(state)
    moved = {}

    def value(net):
        return 0.0 if net in netlist.GLOBAL_NETS else state[net]

    for stage in core.stages:
        (old_low, old_up), (new_low, new_up) = old_shares[stage.path], new_shares[stage.path]
        low_move, up_move = new_low - old_low, new_up - old_up
        lower, upper = stage.nets["lower"], stage.nets["upper"]
        span = value(upper) - value(lower)
        for net in core.stage_nets(stage):
            place = 0.0 if span <= 0 else min(max((state[net] - value(lower)) / span, 0.0), 1.0)
            moved[net] = low_move + place * (up_move - low_move)
        if upper not in netlist.GLOBAL_NETS:
            moved[upper] = up_move
    for unit in core.units:
        for net in core.owned[unit.path]:
            moved[net] = moved.get(unit.nets["ref"], 0.0)
    for net, move in moved.items():
        if net in shifted:
            shifted[net] = state[net] + move
    return shifted


def ic_line(conditions):
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(conditions.items())) + "\n"


def main_devices(devices):
    return [d for d in devices if d.path.rsplit(".", 1)[-1] in ("xmc", "xmr")]


def offsets(waves, pairs):
    return {name: waves[netlist.vector(ref)] - waves[netlist.vector(node)]
            for name, (ref, node) in pairs.items()}


def check_compensation(waves, pairs):
    measure.check_settled(waves["time"], offsets(waves, pairs), PERIOD, cycles=CYCLES)


def source(dbm, phase=0.0):
    amplitude = measure.source_amplitude(dbm)
    return (f"Vsource src 0 sin(0 {amplitude:.6g} {FREQUENCY:.6g} 0 0 {phase:.6g})\n"
            f"Rsource src rf_in {SOURCE_OHMS}\n")


def restart_mismatch(setup, prefix, rf):
    """Zero where the operating point gives the coil its running current.

    ngspice starts a run from the operating point with every listed node
    held, where the coil is a short and carries (v(src) - v(rf)) over the
    series resistance. At any other instant the coil starts with the wrong
    current, up to 8 mA at -10 dBm, which kicks every pump of the core."""
    coil, resistors = match_losses(setup, prefix, rf)
    series = SOURCE_OHMS + sum(ohms for _, ohms in resistors)
    return f"v(src) - v({rf}) - {series:.6g} * {coil_current(coil)}"


def phase_after(phase, instant):
    return (phase + 360.0 * instant / PERIOD) % 360.0


# Step 1: held rails, settled by continuation

def held_run(setup, core, bench, dbm, rail, name, conditions, phase, step):
    pairs = core.compensation()
    deck = setup.preamble(f"{bench} rail held at {rail:.4g} V")
    deck += source(dbm, phase)
    deck += ("Xmatch rf_in rf 0 lmatch\n"
             "Xcore rf rail 0 rectifier_core\n"
             f"Vhold hold 0 {rail:.6g}\n"
             "Rhold hold rail 10\n")
    deck += ic_line(conditions)
    nets = sorted({n for pair in pairs.values() for n in pair} - netlist.GLOBAL_NETS)
    vectors = ["i(vhold)"] + [netlist.vector(n) for n in nets]
    mismatch = restart_mismatch(setup, "xmatch", "rf")
    coil, _ = match_losses(setup, "xmatch", "rf")
    vectors += ["v(src)", "v(rail)", coil_current(coil)]
    waves, end = run(setup, name, deck, vectors, rf_tran(step), core.ends(), mismatch)
    instant = end.pop("restart")
    say(f"{name} restarts at {instant * 1e9:.4f} ns, where the coil current matches "
        "the operating point")
    end["rail"] = rail
    return waves, end, pairs, phase_after(phase, instant)


def extrapolate(end, pairs, verdicts):
    """Move each compensation node with a one-way trend towards its end value."""
    moved = dict(end)
    count = 0
    for verdict in verdicts:
        if verdict.name not in pairs or verdict.trend not in ("shrinking", "slowing", "uneven"):
            continue
        if not math.isfinite(verdict.remaining):
            continue
        _, node = pairs[verdict.name]
        step = max(-MOVE_CAP, min(MOVE_CAP, verdict.remaining))

        # The offset is reference less node, so the node moves the other way
        moved[node] = end[node] - step
        count += 1
    return moved, count


def settle(setup, bench, dbm, load, rail, index, conditions, phase):
    """Hold the rail and continue the run until every node is settled."""
    core = setup.core("xcore", "rf", "rail")
    judged, step = True, MAX_STEP
    for continuation in range(CONTINUATIONS + 1):
        name = f"held_{index}" if continuation == 0 else f"held_{index}_{continuation}"
        waves, end, pairs, end_phase = held_run(setup, core, bench, dbm, rail, name,
                                                conditions, phase, step)
        time = waves["time"]
        current = measure.cycle_mean(time, waves["i(vhold)"], PERIOD, CYCLES)
        scale = max(abs(current), rail / load if load else 0.0, 1e-12)
        verdicts = measure.judge_settling(time, offsets(waves, pairs), PERIOD,
                                          {"core current": (waves["i(vhold)"], scale)}, CYCLES)
        worst = measure.worst(verdicts)
        unsettled = [v for v in verdicts if not v.settled]
        kind = "judged" if judged else "coarse step, not judged"
        say(f"held {rail:.4g} V, continuation {continuation} ({kind}): core gives "
            f"{current * 1e6:.4g} uA, {len(unsettled)} of {len(verdicts)} unsettled, "
            f"worst {worst.describe()}")
        if judged and not unsettled:
            say(f"held {rail:.4g} V settled after {continuation} continuations")
            figure(f"continuations_{index}", continuation)

            # The core lifts the rail above the source through the 10 ohm hold resistor
            actual = measure.cycle_mean(time, waves["v(rail)"], PERIOD, CYCLES)
            return current, end, end_phase, actual
        if continuation == CONTINUATIONS:
            figure(f"continuations_{index}", continuation)
            raise BenchError(f"held {rail:.4g} V is not settled after {continuation} "
                             f"continuations, worst node {worst.describe()}")

        # Judge the next run at the fine step when it is the last, or when this one looks done
        last = continuation + 1 == CONTINUATIONS
        phase = end_phase
        if last or not unsettled or worst.score < NEAR_SCORE:
            judged, step, conditions = True, MAX_STEP, end
        else:
            conditions, count = extrapolate(end, pairs, verdicts)
            judged, step = False, COARSE_STEP
            say(f"continuing at the {COARSE_STEP} step with {count} nodes moved to their "
                "extrapolated values")


# Step 2: rail load of the limiter and monitor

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


# Step 3 and 4: crossing and free run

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


def crossing(setup, bench, dbm, load, held):
    rails, actual, core, states, phases, neighbours = [], [], [], [], [], []
    core_map = setup.core("xcore", "rf", "rail")

    def hold(rail):
        if states:
            # Start from the settled end state of the run before
            start = shift_state(core_map, states[-1], rails[-1], rail)
            phase = phases[-1]
        else:
            start, phase = core_start(core_map, rail), 0.0
        current, state, phase, measured = settle(setup, bench, dbm, load, rail, len(rails),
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
    for rail in held:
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


def match_losses(setup, prefix, rf):
    """The match's inductor and its lossy resistors, from the netlist walk."""
    _, _, elements = netlist.flatten(setup.subcircuits, "lmatch", prefix,
                                     {"rf_in": "rf_in", "rf": rf, "vss": "0"})
    coils = [e for e in elements if e.kind == "l"]
    resistors = [e for e in elements if e.kind == "r"]
    if len(coils) != 1 or not resistors:
        raise BenchError(f"the match has {len(coils)} inductors and {len(resistors)} "
                         "resistors, where the budget needs one series coil and its loss")
    ohms = [(r, netlist.number(r.value, r.scope)) for r in resistors]
    return coils[0], ohms


def coil_current(coil):
    # ngspice names a device inside a subcircuit by its letter, then the path
    return f"i({coil.kind}.{coil.path})"


def free_run(setup, bench, dbm, load, rail, extra_devices="", extra_conditions=None,
             extra_vectors=(), every_device=False, start=None, phase=0.0):
    core = setup.core("xfrontend.xcore", "xfrontend.rf", "rail")
    pairs = core.compensation()
    if start is None:
        conditions = core_start(core, rail)
    else:
        conditions = {net if net == "rail" else f"xfrontend.{net}": value
                      for net, value in start.items()}
    conditions["rail"] = rail
    conditions.update(extra_conditions or {})
    coil, resistors = match_losses(setup, "xfrontend.xmatch", core.rf)
    deck = setup.preamble(f"{bench} free run from {rail:.4g} V")
    deck += source(dbm, phase)
    deck += ("Xfrontend rf_in rail pgood 0 bairn\n"
             "Cinput pgood 0 100f\n")
    if load:
        deck += f"Rload rail 0 {load:.6g}\n"
    deck += extra_devices
    deck += ic_line(conditions)
    main = main_devices(core.devices)
    nets = {n for pair in pairs.values() for n in pair}
    for device in core.devices if every_device else main:
        nets |= {device.drain, device.gate, device.source, device.bulk}
    for resistor, _ in resistors:
        nets |= set(resistor.nets)
    nets |= {"src", "rf_in", core.rf}
    nets -= netlist.GLOBAL_NETS | {"rail"}
    vectors = ["v(rail)", "v(pgood)", coil_current(coil)] + list(extra_vectors)
    vectors += [netlist.vector(n) for n in sorted(nets)]
    waves, _ = run(setup, "free", deck, vectors, rf_tran(MAX_STEP, last_cycles()))
    check_compensation(waves, pairs)
    return waves, main, core, coil, resistors


def voltage(waves, net):
    if net in netlist.GLOBAL_NETS:
        return np.zeros_like(waves["time"])
    return waves[netlist.vector(net)]


def report_main(waves, main):
    time = waves["time"]
    for device in main:
        drain_gate = voltage(waves, device.drain) - voltage(waves, device.gate)
        value = measure.cycle_mean(time, drain_gate, PERIOD, CYCLES)
        figure(f"vdg_{netlist.safe_name(device.path.split('.', 1)[1])}_v", value)


def report_budget(waves, core, coil, resistors, dbm, output_power):
    time = waves["time"]
    drops = [(voltage(waves, r.nets[0]) - voltage(waves, r.nets[1]), ohms)
             for r, ohms in resistors]
    available = measure.available_power(dbm)
    budget = measure.power_budget(time, waves["v(src)"], waves["v(rf_in)"],
                                  voltage(waves, core.rf), waves[coil_current(coil)], drops,
                                  output_power, available, PERIOD, cycles=CYCLES,
                                  tolerance=BUDGET_TOLERANCE)
    say(f"power budget of {available * 1e6:.4g} uW available: "
        f"{100 * budget['reflected']:.3g} % reflected, {100 * budget['coil']:.3g} % lost in "
        f"the coil, {budget['core_in'] * 1e6:.4g} uW into the core, "
        f"{100 * budget['residual']:.2g} % unaccounted")
    figure("reflected_pct", 100 * budget["reflected"])
    figure("coil_loss_pct", 100 * budget["coil"])
    figure("core_in_uw", budget["core_in"] * 1e6)
    figure("core_out_uw", output_power * 1e6)
    figure("core_eff_pct", 100 * budget["core_efficiency"])
    return budget


def rail_capacitance(setup):
    _, _, elements = netlist.flatten(setup.subcircuits, "bairn", "xfrontend",
                                     {"rf_in": "rf_in", "rail": "rail", "pgood": "pgood",
                                      "vss": "0"})
    density = netlist.cmim_density(setup.header)
    value = netlist.grounded_capacitance(elements, "rail", density)
    if value <= 0:
        raise BenchError("the front end has no on-chip capacitance on the rail")
    return value


# Benches

def power(dbm):
    """The bench's own power, or the one that signoff sim --at dbm=X gives."""
    given = os.environ.get("SIGNOFF_DBM")
    if given is None:
        return dbm
    try:
        value = float(given)
    except ValueError:
        raise BenchError(f"SIGNOFF_DBM is {given!r}, not a power in dBm") from None
    if not math.isfinite(value):
        raise BenchError(f"SIGNOFF_DBM is {given!r}, not a power in dBm")
    say(f"power set to {value:g} dBm by SIGNOFF_DBM, in place of {dbm:g} dBm")
    return value


def rf_bench(setup, bench):
    settings = BENCHES[bench]
    dbm, load = power(settings["dbm"]), settings["load"]
    say(f"{bench}: {dbm} dBm available, load {load if load else 'limiter and monitor only'}")
    point, start, phase, load_current, neighbour_current, held = crossing(
        setup, bench, dbm, load, settings["held"])
    say(f"crossing at {point:.5g} V, where the load takes {load_current * 1e6:.4g} uA")

    # Start the free run from the held runs' settled state at the crossing
    # The limiter's loop is far slower than a run, so with the limiter as the
    # only load the free run carries the storage capacitor that the
    # application requires, and its net current is printed.
    clamp = settings["figure"] == "clamp"
    store, vectors, conditions = "", [], {}
    if clamp:
        store = f"Vstore rail store 0\nCstore store 0 {FRONTEND['store']}\n"
        vectors, conditions = ["i(vstore)"], {"store": point}
    waves, main, core, coil, resistors = free_run(
        setup, bench, dbm, load, point, store, conditions, extra_vectors=vectors,
        every_device=clamp, start=start, phase=phase)
    time = waves["time"]
    rail = measure.cycle_mean(time, waves["v(rail)"], PERIOD, CYCLES)
    error = measure.confirm(rail, point)
    say(f"free-running rail {rail:.5g} V, {100 * error:.3f} % from the crossing")

    # Confirm that the rail is not still moving, on its net current
    capacitance = rail_capacitance(setup)
    store_current = waves["i(vstore)"] if clamp else None
    net = measure.rail_net_current(time, waves["v(rail)"], PERIOD, capacitance, load_current,
                                   store_current, cycles=CYCLES)
    say(f"rail net current {net * 1e9:.4g} nA on {capacitance * 1e12:.4g} pF, "
        f"{100 * net / load_current:.3g} % of the load current")
    figure("rail_net_pct", 100 * net / load_current)
    if clamp:
        stored = measure.cycle_mean(time, waves["i(vstore)"], PERIOD, CYCLES)
        say(f"{stored * 1e6:.4g} uA flows into the storage capacitor")
        figure("store_ua", stored * 1e6)
    report_main(waves, main)

    # Split the available power
    resistor_power = measure.load_power(time, waves["v(rail)"], waves["v(rail)"] / load,
                                        PERIOD, CYCLES) if load else 0.0
    output_power = resistor_power + rail * neighbour_current
    report_budget(waves, core, coil, resistors, dbm, output_power)

    result = {"rail": point, "state": start, "phase": phase, "held": held}
    if settings["figure"] == "pce":
        available = measure.available_power(dbm)
        result["pce"] = measure.pce(time, waves["v(rail)"], waves["v(rail)"] / load,
                                    available, PERIOD, CYCLES)
        figure("pce_pct", result["pce"])
    elif settings["figure"] == "vout":
        figure("vout_v", rail)
    else:
        figure("rail_v", rail)
        report_stress(waves, main, core.devices)
    return result


def report_stress(waves, main, devices):
    time = waves["time"]
    t0 = time[-1] - CYCLES * PERIOD

    def peak(device, first, second):
        difference = voltage(waves, first) - voltage(waves, second)
        return measure.peak_abs(time, {device.path: difference}, t0)[device.path]

    # Main devices, gate-source and drain-source
    gate_source = {d.path: peak(d, d.gate, d.source) for d in main}
    drain_source = {d.path: peak(d, d.drain, d.source) for d in main}
    name, value = measure.largest(gate_source)
    say(f"largest |VGS| of a main device: {value:.4g} V at {name}")
    figure("main_vgs_max_v", value)
    name, value = measure.largest(drain_source)
    say(f"largest |VDS| of a main device: {value:.4g} V at {name}")
    figure("main_vds_max_v", value)

    # Every core device, across its gate oxide
    for oxide, rating, label in (("thin", THIN_OXIDE_V, "oxide_max_v"),
                                 ("thick", THICK_OXIDE_V, "oxide_thick_max_v")):
        stress = {}
        for device in (d for d in devices if d.oxide == oxide):
            stress[device.path] = max(peak(device, device.gate, other)
                                      for other in (device.source, device.drain, device.bulk))
        if not stress and oxide == "thick":
            say("the core has no thick-oxide device")
            continue
        name, value = measure.largest(stress)
        say(f"largest gate-oxide voltage of a {oxide}-oxide core device: "
            f"{value:.4g} V at {name}, rated {rating} V")
        figure(label, value)


def monitor_nets(setup):
    nets = {}
    for block, ports in (("reference", {"rail": "rail", "vref": "vref", "nbias": "nbias", "vss": "0"}),
                         ("pgood", {"rail": "rail", "vref": "vref", "nbias": "nbias",
                                    "pgood": "pgood", "vss": "0"})):
        devices, _ = netlist.walk(setup.subcircuits, block, f"x{block}", ports)
        for device in devices:
            for net in (device.drain, device.gate, device.source, device.bulk):
                if net.startswith(f"x{block}."):
                    nets.setdefault(block, set()).add(net)
    return nets


def monitor_live(setup, rail):
    """Settle the monitor from a 1 ms rail ramp and return every net at the end."""
    nets = monitor_nets(setup)
    names = sorted(nets["reference"] | nets["pgood"]) + ["vref", "nbias", "pgood"]
    deck = setup.preamble(f"monitor live state at {rail:.4g} V")
    deck += (f"Vhold hold 0 pwl(0 0 1m {rail:.6g} 2m {rail:.6g})\n"
             "Rhold hold rail 10\n" + RAIL_NEIGHBOURS)
    waves, _ = run(setup, "monitor_live", deck, [netlist.vector(n) for n in names],
                   "tran 1u 2m")
    state = {name: float(waves[netlist.vector(name)][-1]) for name in names}
    say(f"monitor live at {rail:.4g} V: vref {state['vref']:.4g} V, flag {state['pgood']:.4g} V")
    return state


def frontend(setup):
    dbm, rail = FRONTEND["dbm"], FRONTEND["rail"]
    say(f"frontend: {dbm} dBm available, rail precharged to {rail} V on "
        f"{FRONTEND['store']}F, monitor started live")
    live = monitor_live(setup, rail)
    if live["pgood"] < 0.9 * rail:
        raise BenchError(f"the monitor does not settle with the flag high at {rail} V "
                         f"(flag {live['pgood']:.4g} V), so it can't start live")
    neighbours = load_run(setup, "frontend", [rail])[0][0]

    # Run the whole front end from the precharged rail
    store = ("Vstore rail store 0\n"
             f"Cstore store 0 {FRONTEND['store']}\n")
    conditions = {"store": rail}
    for name, value in live.items():
        if name.startswith(("xreference.", "xpgood.")) or name in ("vref", "nbias"):
            conditions[f"xfrontend.{name}"] = value
    waves, main, core, coil, resistors = free_run(setup, "frontend", dbm, None, rail, store,
                                                  conditions, extra_vectors=["i(vstore)"])
    time = waves["time"]
    t0 = time[-1] - CYCLES * PERIOD
    report_main(waves, main)
    charge = measure.cycle_mean(time, waves["i(vstore)"], PERIOD, CYCLES)
    rf_flag = measure.lowest_ratio(time, waves["v(pgood)"], waves["v(rail)"], t0)
    lowest_rail = float(np.min(waves["v(rail)"][time >= t0]))
    mean_rail = measure.cycle_mean(time, waves["v(rail)"], PERIOD, CYCLES)
    say(f"rail {mean_rail:.5g} V mean, {lowest_rail:.5g} V lowest, "
        f"{charge * 1e6:.4g} uA into the storage capacitor, flag over rail {rf_flag:.4g}")

    # The core feeds the storage capacitor, the on-chip capacitance and the monitor
    on_chip = rail_capacitance(setup) * measure.slope(time, waves["v(rail)"], PERIOD, CYCLES)
    output_power = mean_rail * (charge + on_chip + neighbours)
    report_budget(waves, core, coil, resistors, dbm, output_power)

    # Settle the monitor alone from a low flag at the lowest rail of the RF run
    settled = monitor_run(setup, lowest_rail, live)
    figure("charge_ua", charge * 1e6)
    figure("pg_rf_frac", rf_flag)
    figure("pg_settled_frac", settled)
    figure("pg_min_frac", min(rf_flag, settled))


def monitor_run(setup, rail, live):
    stop = FRONTEND["monitor_stop"]
    deck = setup.preamble(f"monitor at {rail:.4g} V from a low flag")
    deck += (f"Vhold hold 0 {rail:.6g}\n"
             "Rhold hold rail 1\n" + RAIL_NEIGHBOURS)

    # Start from the live state with the flag nets turned low
    conditions = {name: value for name, value in live.items() if name.startswith("xreference.")
                  or name in ("vref", "nbias")}
    for net, value in FLAG_LOW.items():
        name = net if net == "pgood" else f"xpgood.{net}"
        if net != "pgood" and name not in live:
            raise BenchError(f"pgood has no net {net}, so the flag can't be started low")
        conditions[name] = rail if value is None else value
    deck += ic_line(conditions)
    waves, _ = run(setup, "monitor", deck, ["v(rail)", "v(pgood)"], f"tran 100n {stop:.6g}")
    time = waves["time"]
    t0 = stop * 0.9
    ratio = measure.lowest_ratio(time, waves["v(pgood)"], waves["v(rail)"], t0)
    say(f"monitor alone at {rail:.4g} V, started with the flag low: "
        f"flag over rail {ratio:.4g} over the last {1e6 * (stop - t0):.3g} us")
    return ratio


def core_alone(setup):
    """The core's current into a held rail at the point where pce_m10 is just met."""
    dbm, load, share = CORE_ALONE["dbm"], CORE_ALONE["load"], CORE_ALONE["pce"]
    rail = math.sqrt(share * measure.available_power(dbm) * load)
    say(f"core alone: {dbm} dBm available, rail held at {rail:.4g} V, where "
        f"{load / 1e3:.3g} kohm takes {100 * share:.3g} % of the available power")
    core = setup.core("xcore", "rf", "rail")
    current, _, _, _ = settle(setup, "core_m10", dbm, load, rail, 0, core_start(core, rail), 0.0)
    figure("core_ua", current * 1e6)


def main(argv):
    names = list(BENCHES) + ["frontend", "core_m10"]
    schematic = "circuits/rectifier_core.sp"
    if len(argv) == 3 and argv[1] == "--schematic":
        argv, schematic = argv[:1], argv[2]
    if len(argv) != 1 or argv[0] not in names:
        print(f"usage: python3 -m bairn.rfbench {{{','.join(names)}}} [--schematic FILE]",
              file=sys.stderr)
        return 2
    try:
        setup = Setup(alone=argv[0] == "core_m10", schematic=schematic)
        if argv[0] == "frontend":
            frontend(setup)
        elif argv[0] == "core_m10":
            core_alone(setup)
        else:
            rf_bench(setup, argv[0])
    except (BenchError, measure.MeasureError) as error:
        print(f"rfbench: error: {error}", file=sys.stderr)
        return 1
    finally:
        say(f"ngspice used {CPU['total']:.1f} CPU s in all")
    figure("cpu_s", CPU["total"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
