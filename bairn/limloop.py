"""Limiter loop stability bench."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import netlist

SHUNT_CURRENTS = (1e-6, 10e-6, 100e-6, 500e-6)
STORE = "100n"
CURRENT_TOLERANCE = 0.02
SWEEP = (1.0, 2.4, 0.002)
AC_START = 1e-3
AC_STOP = 100e6
AC_POINTS = 20

# Ports of the bench copy, in which the shunt's gate and drain leave the cell
BROKEN = "limiter_broken"
BROKEN_PORTS = ("rail", "vss", "drive", "shunt_gate", "shunt_drain")
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class LoopError(Exception):
    pass


def say(text):
    print(f"limloop: {text}", flush=True)


# Netlist

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.split("$", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LoopError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """Lines of one .subckt, from its header to its .ends."""
    body = None
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            if body is not None:
                raise LoopError(f".subckt {name} is defined twice")
            body = [line]
        elif body is not None and body[-1].lower().split()[0] != ".ends":
            body.append(line)
    if body is None:
        raise LoopError(f"no .subckt {name} in the netlist")
    if body[-1].lower().split()[0] != ".ends":
        raise LoopError(f".subckt {name} is not closed")
    return body


def broken_copy(text, name="limiter", shunt="xshunt"):
    """Bench copy of the limiter with the shunt's gate and drain brought out."""
    body = subcircuit(text, name)
    header = body[0].split()
    ports = [token.lower() for token in header[2:] if "=" not in token]
    if ports != ["rail", "vss"]:
        raise LoopError(f".subckt {name} has ports {' '.join(ports)}, not rail vss")
    lines = [f".subckt {BROKEN} {' '.join(BROKEN_PORTS)}"]
    found = 0
    for line in body[1:-1]:
        tokens = line.split()
        if tokens[0].lower() == shunt:
            if len(tokens) < 6 or tokens[1].lower() != "rail" or tokens[2].lower() != "drive":
                raise LoopError(f"{shunt} is not a device from rail with its gate on drive: {line!r}")
            tokens[1:3] = ["shunt_drain", "shunt_gate"]
            line = " ".join(tokens)
            found += 1
        lines.append(line)
    if found != 1:
        raise LoopError(f"{found} instances named {shunt} in .subckt {name}, expected one")
    lines.append(f".ends {BROKEN}")
    return "\n".join(lines) + "\n"


def inner_nets(copy):
    """Nets of the bench copy that are not its ports."""
    nets = set()
    for line in logical_lines(copy)[1:-1]:
        tokens = [token.lower() for token in line.split() if "=" not in token]
        if tokens[0].startswith("x"):
            nets.update(tokens[1:-1])
        else:
            nets.update(tokens[1:3])
    return sorted(nets - set(BROKEN_PORTS) - {"0", "gnd"})


# Waveform files

def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise LoopError(f"{path}: cannot read ({error})") from None
    if len(rows) < 3:
        raise LoopError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in rows[0]]
    columns = {}
    for name in names:
        if header.count(name.lower()) != 1:
            raise LoopError(f"{path}: no single column {name} in {' '.join(rows[0])}")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header) or not all(_NUMBER.fullmatch(token) for token in row):
            raise LoopError(f"{path} line {number}: not {len(header)} numbers: {' '.join(row)}")
        data.append([float(token) for token in row])
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value is not finite")
    for name in names:
        columns[name] = data[:, header.index(name.lower())]
    return columns


# Loop gain

def loop_gain(drive_v, gate_v, break_i):
    """Loop gain from a voltage and a current injection at one break.

    drive_v and gate_v are the driving and driven sides of the break under
    voltage injection. break_i is the current that flows on to the driven
    side when 1 A is injected at the driving side with the break closed.
    """
    drive_v, gate_v, break_i = (np.asarray(x, dtype=complex) for x in (drive_v, gate_v, break_i))
    if np.any(gate_v == 0) or np.any(break_i == 0):
        raise LoopError("a break quantity is zero, so the loop is not closed through the break")
    voltage_gain = -drive_v / gate_v
    current_gain = (1 - break_i) / break_i
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Unity-gain crossings of a loop gain, with the phase margin at each."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise LoopError("the frequency and gain vectors are empty or of unequal length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("the frequencies are not positive and rising")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise LoopError("the loop gain is not finite and non-zero everywhere")

    # Anchor the phase at the lowest frequency, where the feedback must be negative
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise LoopError(f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, "
                        "so the feedback is not negative there")
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, "
                        "so it has no unity-gain crossing")

    # Interpolate each crossing on a log scale
    level = np.log(magnitude)
    crossings = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        at = math.exp(math.log(frequency[index])
                      + share * (math.log(frequency[index + 1]) - math.log(frequency[index])))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((at, margin))
    if not crossings:
        raise LoopError(f"the loop gain stays above 1 up to {frequency[-1]:.3g} Hz, "
                        "so no unity-gain crossing was found")
    if magnitude[-1] >= 1:
        raise LoopError(f"the loop gain is {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, "
                        "so the last crossing is not in the sweep")
    return crossings


def check_shunt(copy, current, target):
    """Fail unless the shunt carries the set current within the tolerance."""
    if not abs(current - target) <= CURRENT_TOLERANCE * target:
        raise LoopError(f"the shunt carries {current * 1e6:.4g} uA in the {copy} copy, "
                        f"not {target * 1e6:.4g} uA within {CURRENT_TOLERANCE:.0%}")


def operating_point(columns, target):
    """Feed current and node voltages at which the shunt carries target.

    columns holds the swept rail, total and shunt currents, and the voltage
    of every other node that is to be carried over.
    """
    rail, shunt = columns["rail"], columns["shunt"]
    inside = np.nonzero((shunt[:-1] < target) & (shunt[1:] >= target))[0]
    if inside.size != 1:
        raise LoopError(f"the shunt current crosses {target * 1e6:.4g} uA {inside.size} times "
                        f"between {rail[0]:.3g} and {rail[-1]:.3g} V, expected once")
    index = inside[0]
    if shunt[index] <= 0:
        share = (target - shunt[index]) / (shunt[index + 1] - shunt[index])
    else:
        share = math.log(target / shunt[index]) / math.log(shunt[index + 1] / shunt[index])

    def between(values):
        return values[index] + share * (values[index + 1] - values[index])

    feed = target + between(columns["total"] - shunt)
    voltages = {name: between(values) for name, values in columns.items()
                if name not in ("total", "shunt")}
    return feed, voltages


# Decks

class Setup:
    def __init__(self):
        self.header, self.cells, self.folder = netlist.signoff_paths(LoopError)
        copy = broken_copy(self.cells.read_text())
        self.nets = inner_nets(copy)
        self.broken = self.folder / f"{BROKEN}.spice"
        self.broken.write_text("* Limiter with the shunt gate and drain brought out\n" + copy)

    def preamble(self, title):
        return (f"* {title}\n"
                f".include {self.header}\n"
                f".include {self.broken}\n")


def run(setup, name, deck, vectors):
    path = setup.folder / f"{name}.sp"
    data = setup.folder / f"{name}.txt"
    log = setup.folder / f"{name}.log"
    if data.exists():
        data.unlink()
    deck += (f"wrdata {data} {' '.join(vectors)}\n"
             ".endc\n.end\n")
    path.write_text(deck)
    say(f"running {name}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise LoopError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        if ("error" in lowered and "errors" not in lowered) or "warning: singular" in lowered:
            raise LoopError(f"ngspice reported a problem on {name}: {line.strip()}, see {log}")
    return output, data


CONTROL = (".control\n"
           "set num_threads=1\n"
           "set wr_singlescale\n"
           "set wr_vecnames\n"
           "option numdgt=7\n")


def sweep(setup):
    """Shunt and total current of the limiter against a held rail."""
    start, stop, step = SWEEP
    deck = setup.preamble("Limiter current against a held rail")
    deck += ("vhold rail 0 1.5\n"
             f"xlimiter rail 0 drive drive shunt_drain {BROKEN}\n"
             "vshunt rail shunt_drain 0\n")
    deck += CONTROL
    deck += (f"dc vhold {start} {stop} {step}\n"
             "let rail = v(rail)\n"
             "let total = -i(vhold)\n"
             "let shunt = i(vshunt)\n")
    nets = [f"v(xlimiter.{net})" for net in setup.nets]
    _, data = run(setup, "sweep", deck, ["rail", "total", "shunt"] + nets)
    columns = read_columns(data, ["rail", "total", "shunt"] + nets)
    return {name.removeprefix("v(xlimiter.").removesuffix(")"): values
            for name, values in columns.items()}


def loop_deck(setup, feed, voltages):
    """Two copies at one current, one with voltage and one with current injection."""
    deck = setup.preamble(f"Limiter loop broken at the shunt gate, rail at {voltages['rail']:.4g} V")
    for copy, voltage, current in (("v", 1, 0), ("i", 0, 1)):
        deck += (f"\n* {'voltage' if voltage else 'current'} injection\n"
                 f"ifeed_{copy} 0 rail_{copy} {feed:.9g}\n"
                 f"cstore_{copy} rail_{copy} 0 {STORE}\n"
                 f"xlimiter_{copy} rail_{copy} 0 drive_{copy} gate_{copy} drain_{copy} {BROKEN}\n"
                 f"vshunt_{copy} rail_{copy} drain_{copy} 0\n"
                 f"vbreak_{copy} drive_{copy} gate_{copy} dc 0 ac {voltage}\n"
                 f"iinject_{copy} 0 drive_{copy} dc 0 ac {current}\n")

    # Start both copies from the held-rail solution, since a current-fed rail
    # can leave ngspice's own operating point search on a dead rail
    deck += "\n"
    for copy in ("v", "i"):
        nodes = [f"v(rail_{copy})={voltages['rail']:.6g}"]
        nodes += [f"v(xlimiter_{copy}.{net})={voltages[net]:.6g}" for net in setup.nets]
        deck += ".nodeset " + " ".join(nodes) + "\n"
    deck += CONTROL
    deck += ("op\n"
             "print v(rail_v) v(rail_i) i(vshunt_v) i(vshunt_i)\n"
             f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}\n"
             "let drive_re = real(v(drive_v))\n"
             "let drive_im = imag(v(drive_v))\n"
             "let gate_re = real(v(gate_v))\n"
             "let gate_im = imag(v(gate_v))\n"
             "let break_re = real(i(vbreak_i))\n"
             "let break_im = imag(i(vbreak_i))\n"
             "let hertz = real(frequency)\n")
    return deck


def printed(output, name):
    """Value of one 'name = number' line that ngspice printed."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE)
    values = [m.group(1) for m in map(pattern.match, output.splitlines()) if m]
    if len(values) != 1 or not _NUMBER.fullmatch(values[0]):
        raise LoopError(f"ngspice printed {name} {len(values)} times, expected one number")
    return float(values[0])


def measure_loop(setup, target, feed, voltages):
    label = f"{target * 1e6:g}uA"
    output, data = run(setup, f"loop_{label}", loop_deck(setup, feed, voltages),
                       ["hertz", "drive_re", "drive_im", "gate_re", "gate_im",
                        "break_re", "break_im"])

    # Check the DC point of both copies
    for copy in ("v", "i"):
        voltage = printed(output, f"v(rail_{copy})")
        current = printed(output, f"i(vshunt_{copy})")
        say(f"{label} {copy} copy: rail {voltage:.4f} V, shunt {current * 1e6:.4g} uA")
        check_shunt(copy, current, target)

    # Combine the two injections
    columns = read_columns(data, ["hertz", "drive_re", "drive_im", "gate_re", "gate_im",
                                  "break_re", "break_im"])
    gain = loop_gain(columns["drive_re"] + 1j * columns["drive_im"],
                     columns["gate_re"] + 1j * columns["gate_im"],
                     columns["break_re"] + 1j * columns["break_im"])
    crossings = phase_margin(columns["hertz"], gain)
    for at, margin in crossings:
        say(f"{label}: low-frequency gain {abs(gain[0]):.4g}, "
            f"unity gain at {at:.4g} Hz with {margin:.2f} deg of margin")
    return min(margin for _, margin in crossings)


def main(argv):
    if argv:
        print("usage: python3 -m bairn.limloop", file=sys.stderr)
        return 2
    try:
        setup = Setup()
        columns = sweep(setup)
        for target in SHUNT_CURRENTS:
            feed, voltages = operating_point(columns, target)
            say(f"{target * 1e6:g} uA: rail near {voltages['rail']:.4f} V, "
                f"feed {feed * 1e6:.5g} uA")
            margin = measure_loop(setup, target, feed, voltages)
            print(f"pm_deg = {margin:.6g}", flush=True)
    except LoopError as error:
        print(f"limloop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
