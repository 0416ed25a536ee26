"""Runs of the RF benches."""

import math
import re
import resource
import subprocess
from pathlib import Path

from . import measure, netlist

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
SOURCE_OHMS = 50
CYCLES = 200

# A run is a whole number of RF cycles, so a continued run keeps the source phase
RUN_CYCLES = 1470
STOP = RUN_CYCLES * PERIOD
# At -10 dBm (held 0.85 V, tt) the held gates read 2.8 to 3.0 nA at 8 ps and
# 1.9 to 2.1 nA at 4 ps, with the sinks at about 2 nA. The whole pce_m10
# bench at 4 ps solved the same offsets within 0.1 mV as at 8 ps, gave the
# same core current within 0.1 uA and the same creep after release, at tt
# and ss_cold (single-bench runs of both), so -10 and -16 dBm keep 8 ps.
MAX_STEP = "8p"

# At high power the gates' RF displacement currents are large, and an 8 ps
# step leaves a mean error in them: at 0 dBm, tt, the held gate_rect nodes
# of a held 0.95 V run read -17 to -22 nA at 8 ps, +2.6 to +3.5 nA at 4 ps,
# +0.7 to +1.5 nA at 3 ps and +0.9 to +1.7 nA at 2 ps, with the core's
# current at 171, 172, 173 and 173 uA (one held run each, outside CI)
HIGH_POWER_DBM = -5
HIGH_POWER_STEP = "3p"


def max_step(dbm):
    """The largest time step of an RF run at the available power."""
    return HIGH_POWER_STEP if dbm >= HIGH_POWER_DBM else MAX_STEP

# Every held run starts from its initial conditions, and ngspice reaches them
# by an operating point with those nodes held. Without a path to ground on
# the pumped nodes of the generator and calibrator, that operating point
# failed in 1 to 6 of every 10 held runs of the clean-clone CI of commit
# abb7f62 (dynamic gmin, true gmin and source stepping all failed), and
# ngspice's transient fallback then started the run far from the conditions
# (pce_m10, tt, solve_0_6: vneg -0.091 V against -0.274 V, b1 0.399 V against
# 0.210 V), which sent the solve off course. A shunt from every node to
# ground lets it converge, but no one value does on every deck: in single-
# bench runs of every RF bench at three corners, 10 pS fell back in 30 of
# about 200 held runs, 100 pS in 6 of those 30, and 1 pS in 2 of those 6. So
# each held run first tries its operating point alone with each shunt in
# turn, and runs with the first that converges. 10 pS draws 5 pA from a
# replica output at 0.5 V, 0.25 % of a 2 nA replica current; 100 pS, the
# largest, 2.5 %.
SHUNTS = ("1e11", "3e10", "1e10", "3e11", "1e12")
FALLBACK = "Transient op started"

# With the replicas biased from the reference, the operating point of
# pce_m10's fourth held run at tt (single-bench run of commit c1e84f1) fell
# back with every shunt, and converged with every initial condition moved by
# +0.1, -0.1, +0.5, -0.5 or +2 mV (the deck run alone, outside CI). So a held
# run that falls back with every shunt tries again with its conditions moved
# by each of NUDGES in volts, far below the 2 mV that the settling
# judgement allows a node to drift.
NUDGES = (0.0, 1e-4, -1e-4)

CONTROL_HEAD = (".control\n"
                "set num_threads=1\n"
                "set wr_singlescale\n"
                "set wr_vecnames\n"
                "option numdgt=7\n")

CPU = {"total": 0.0}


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
        # The reference's nbias on each held rail, run once a rail (held.nbias_at)
        self.nbias = {}
        self.top = Path.cwd() / "circuits" / ("lmatch.sp" if alone else "bairn.sp")
        if not self.top.is_file():
            raise BenchError(f"{self.top} is missing")
        text = self.cells.read_text() + "\n" + self.top.read_text()
        self.subcircuits = netlist.parse(text)

        # An extracted core is flat, so its slow nodes and devices are found in
        # the schematic and named as the extraction names them
        self.topology, self.extracted, self.flat = self.subcircuits, None, None
        if netlist.is_flat(self.subcircuits, "rectifier_core"):
            schematic = Path.cwd() / schematic
            if not schematic.is_file():
                raise BenchError(f"{schematic} is missing, and the extracted core needs it")
            self.topology = dict(self.subcircuits)
            self.topology.update(netlist.parse(schematic.read_text()))
            self.extracted = netlist.inner_nets(self.subcircuits, "rectifier_core")
            self.flat = self.subcircuits

    def preamble(self, title):
        return (f"* {title}\n"
                f".include {self.header}\n"
                f".include {self.cells}\n"
                f".include {self.top}\n")

    def oxide(self):
        """Oxide capacitance per area of every kit MOS model at this corner."""
        try:
            return {model: netlist.gate_oxide(self.header, model) for model in netlist.MOS_MODELS}
        except measure.MeasureError as error:
            raise BenchError(f"the kit's gate oxide can't be read: {error}") from None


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
    """Run a whole deck in the run folder and give what ngspice printed.

    A deck with initial conditions gets a shunt from every node to ground:
    the first of SHUNTS whose operating point reaches the conditions, found
    by running the operating point alone."""
    held = any(line.startswith(".ic ") for line in deck.splitlines())
    if not held:
        return spice_once(setup, name, deck)[0]
    for move in NUDGES:
        moved = nudge(deck, move)
        head = moved[:moved.index(".control\n")]
        for shunt in SHUNTS:
            option = f".option rshunt={shunt}\n"
            probe = head + option + CONTROL_HEAD + "tran 1p 2p\n.endc\n.end\n"
            if FALLBACK in spice_once(setup, f"{name}_op", probe)[1]:
                say(f"{name}: the operating point at the initial conditions moved by "
                    f"{1e3 * move:+.1f} mV falls back with rshunt={shunt}")
                continue
            output, everything = spice_once(setup, name, head + option + moved[len(head):])
            if FALLBACK not in everything:
                return output
    log = setup.folder / f"{name}.log"
    raise BenchError(f"the operating point at the initial conditions of {name} did not "
                     f"converge with any shunt ({', '.join(SHUNTS)} ohm) at any move of them "
                     f"({', '.join(f'{1e3 * m:+.1f}' for m in NUDGES)} mV), and ngspice's "
                     f"transient fallback starts the run away from them, see {log}")


def nudge(deck, move):
    """The deck with every initial condition moved by move volts."""
    if move == 0.0:
        return deck

    def moved(match):
        return f"v({match.group(1)})={float(match.group(2)) + move:.9g}"

    return "".join(re.sub(r"v\(([^)]+)\)=(\S+)", moved, line) if line.startswith(".ic ")
                   else line for line in deck.splitlines(keepends=True))


def spice_once(setup, name, deck):
    """One ngspice run of a deck; gives its standard output, and that with its
    messages."""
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
    return result.stdout, result.stdout + result.stderr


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


def ic_line(conditions):
    if not conditions:
        return ""
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(conditions.items())) + "\n"


def voltage(waves, net):
    if net in netlist.GLOBAL_NETS:
        return 0 * waves["time"]
    return waves[netlist.vector(net)]


# Source and match

def source(dbm, phase=0.0):
    amplitude = measure.source_amplitude(dbm)
    return (f"Vsource src 0 sin(0 {amplitude:.6g} {FREQUENCY:.6g} 0 0 {phase:.6g})\n"
            f"Rsource src rf_in {SOURCE_OHMS}\n")


def match_losses(setup, prefix, rf):
    """The match's inductor and its lossy resistors, from the netlist walk."""
    coil, resistors, _ = match_parts(setup, prefix, rf)
    return coil, resistors


def match_parts(setup, prefix, rf):
    """The match's series coil, its lossy resistors with their ohms, and its
    capacitance from rf to ground, which sits between the coil and the core."""
    _, _, elements = netlist.flatten(setup.subcircuits, "lmatch", prefix,
                                     {"rf_in": "rf_in", "rf": rf, "vss": "0"})
    coils = [e for e in elements if e.kind == "l"]
    resistors = [e for e in elements if e.kind == "r"]
    if len(coils) != 1 or not resistors:
        raise BenchError(f"the match has {len(coils)} inductors and {len(resistors)} "
                         "resistors, where the budget needs one series coil and its loss")
    ohms = [(r, netlist.number(r.value, r.scope)) for r in resistors]
    try:
        shunt = netlist.grounded_capacitance(elements, rf, netlist.cmim_density(setup.header))
    except measure.MeasureError as error:
        raise BenchError(f"the match's shunt capacitance can't be read: {error}") from None
    return coils[0], ohms, shunt


def coil_current(coil):
    # ngspice names a device inside a subcircuit by its letter, then the path
    return f"i({coil.kind}.{coil.path})"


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
