"""RF benches of the Bairn front end."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
CYCLES = 200
STOP = 0.6e-6
MAX_STEP = "8p"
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
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.cells = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set, so run this through signoff") from None
        self.top = Path.cwd() / "circuits" / "bairn.sp"
        for path in (self.header, self.cells, self.top):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        text = self.cells.read_text() + "\n" + self.top.read_text()
        self.subcircuits = netlist.parse(text)

    def preamble(self, title):
        return (f"* {title}\n"
                f".include {self.header}\n"
                f".include {self.cells}\n"
                f".include {self.top}\n")

    def core(self, prefix, rf, rail):
        return netlist.walk(self.subcircuits, "rectifier_core", prefix,
                            {"rf": rf, "rail": rail, "vss": "0"})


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
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() and "errors" not in line.lower():
            raise BenchError(f"ngspice reported an error on {name}: {line.strip()}, see {log}")
    return measure.read_waveforms(data, ["time"] + vectors)


# Initial conditions

def core_start(instances, rail):
    """Stage outputs on an even split of the rail, every compensation node at zero offset."""
    conditions = {}
    stages = sorted((i for i in instances if i.subcircuit == "rectifier_stage"),
                    key=lambda i: i.path)
    for number, stage in enumerate(stages, start=1):
        lower = rail * (number - 1) / len(stages)
        upper = rail * number / len(stages)
        # The pumped node's mean sits a little above the stage below
        mean = lower + 0.1 * (upper - lower)
        nets = stage.nets
        if nets["upper"] not in netlist.GLOBAL_NETS:
            conditions[nets["upper"]] = upper
        conditions[f"{stage.path}.node"] = mean
        conditions[f"{stage.path}.node_mean"] = mean
    for unit in (i for i in instances if i.subcircuit == "offset_unit"):
        ref = unit.nets["ref"]
        reference = conditions.get(ref)
        if reference is None:
            raise BenchError(f"{unit.path}: no starting value for its reference {ref}")
        for net in ("gate", "tune", "cal", "x1", "y1", "x2", "z1", "w1", "z2"):
            node = unit.nets.get(net, f"{unit.path}.{net}")
            conditions[node] = reference
    return conditions


def ic_line(conditions):
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(conditions.items())) + "\n"


def compensation_nodes(instances):
    """Offset of every compensation node from its reference node."""
    pairs = {}
    for unit in (i for i in instances if i.subcircuit == "offset_unit"):
        ref = unit.nets["ref"]
        for net in ("gate", "tune", "cal"):
            node = unit.nets.get(net, f"{unit.path}.{net}")
            pairs[f"{unit.path}.{net}"] = (ref, node)
    return pairs


def main_devices(devices):
    return [d for d in devices if d.path.rsplit(".", 1)[-1] in ("xmc", "xmr")]


CONTROL_HEAD = (".control\n"
                "set num_threads=1\n"
                "set wr_singlescale\n"
                "set wr_vecnames\n"
                "option numdgt=7\n")


def control(stop=STOP, step=MAX_STEP):
    start = stop - CYCLES * PERIOD - 2 * PERIOD
    return CONTROL_HEAD + f"tran 1p {stop:.6g} {start:.6g} {step}\n"


def check_compensation(waves, pairs):
    offsets = {name: waves[netlist.vector(ref)] - waves[netlist.vector(node)]
               for name, (ref, node) in pairs.items()}
    measure.check_settled(waves["time"], offsets, PERIOD, cycles=CYCLES)


def source(dbm):
    amplitude = measure.source_amplitude(dbm)
    return (f"Vsource src 0 sin(0 {amplitude:.6g} {FREQUENCY:.6g})\n"
            "Rsource src rf_in 50\n")


# Step 1: held rails

def held_run(setup, bench, dbm, rail, index):
    devices, instances = setup.core("xcore", "rf", "rail")
    pairs = compensation_nodes(instances)
    conditions = core_start(instances, rail)
    deck = setup.preamble(f"{bench} rail held at {rail:.4g} V")
    deck += source(dbm)
    deck += ("Xmatch rf_in rf 0 lmatch\n"
             "Xcore rf rail 0 rectifier_core\n"
             f"Vhold hold 0 {rail:.6g}\n"
             "Rhold hold rail 10\n")
    deck += ic_line(conditions)
    deck += control()
    nets = sorted({n for pair in pairs.values() for n in pair} | set(conditions))
    vectors = ["i(vhold)"] + [netlist.vector(n) for n in nets]
    waves = run(setup, f"held_{index}", deck, vectors)
    time = waves["time"]

    # Fail on a compensation node that still moves
    check_compensation(waves, pairs)

    # The hold source takes the core's output current
    current = measure.cycle_mean(time, waves["i(vhold)"], PERIOD, CYCLES)
    say(f"held {rail:.4g} V: core gives {current * 1e6:.4g} uA")

    # Keep the settled state of every started node, for the free run
    state = {net: measure.cycle_mean(time, waves[netlist.vector(net)], PERIOD, CYCLES)
             for net in conditions}
    return current, state


# Step 2: rail load of the limiter and monitor

RAIL_NEIGHBOURS = ("Xlimiter rail 0 limiter\n"
                   "Xreference rail vref nbias 0 reference\n"
                   "Xpgood rail vref nbias pgood 0 pgood\n"
                   "Cinput pgood 0 100f\n")


def slow_control(step, stop):
    return CONTROL_HEAD + f"tran {step} {stop:.6g}\n"


def load_run(setup, bench, rails):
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
    deck += slow_control("1u", moment)
    waves = run(setup, "load", deck, ["i(vhold)"])
    time = waves["time"]
    loads = []
    for rail, (t0, t1) in zip(rails, windows):
        inside = (time >= t0) & (time <= t1)
        if inside.sum() < 10:
            raise BenchError(f"load run holds too few points at {rail} V")
        current = -float(np.mean(waves["i(vhold)"][inside]))
        say(f"limiter and monitor take {current * 1e9:.4g} nA at {rail:.4g} V")
        loads.append(current)
    return loads


# Step 3 and 4: crossing and free run

def state_at(rails, states, point):
    """Interpolate the held runs' settled states to the crossing."""
    order = sorted(range(len(rails)), key=lambda i: rails[i])
    for low, high in zip(order, order[1:]):
        if rails[low] <= point <= rails[high]:
            fraction = (point - rails[low]) / (rails[high] - rails[low])
            return {net: states[low][net] + fraction * (states[high][net] - states[low][net])
                    for net in states[low]}
    raise BenchError(f"crossing {point} V lies outside the held rails {sorted(rails)}")


def crossing(setup, bench, dbm, load, held):
    rails, core, states = [], [], []

    def hold(rail):
        current, state = held_run(setup, bench, dbm, rail, len(rails))
        rails.append(rail)
        core.append(current)
        states.append(state)

    def load_line():
        loads = load_run(setup, bench, rails)
        return [c + (r / load if load else 0.0) for r, c in zip(rails, loads)]

    # Interpolate a clamp's current on a log scale, a resistor's on a linear one
    log_load = load is None
    for rail in held:
        hold(rail)
    line = load_line()
    try:
        point = measure.operating_point(rails, core, line, log_load)
    except measure.MeasureError:
        # Extend the bracket once
        surplus = [c - l for c, l in zip(core, line)]
        step = rails[1] - rails[0]
        extra = rails[1] + step if surplus[1] > 0 else rails[0] - step
        say(f"no crossing between {rails[0]} and {rails[1]} V, trying {extra:.4g} V")
        hold(extra)
        point = measure.operating_point(rails, core, load_line(), log_load)
    return point, state_at(rails, states, point)


def free_run(setup, bench, dbm, load, rail, extra_devices="", extra_conditions=None,
             extra_vectors=(), every_device=False, start=None):
    devices, instances = setup.core("xfrontend.xcore", "xfrontend.rf", "rail")
    pairs = compensation_nodes(instances)
    if start is None:
        conditions = core_start(instances, rail)
    else:
        conditions = {net if net == "rail" else f"xfrontend.{net}": value
                      for net, value in start.items()}
    conditions["rail"] = rail
    conditions.update(extra_conditions or {})
    deck = setup.preamble(f"{bench} free run from {rail:.4g} V")
    deck += source(dbm)
    deck += ("Xfrontend rf_in rail pgood 0 bairn\n"
             "Cinput pgood 0 100f\n")
    if load:
        deck += f"Rload rail 0 {load:.6g}\n"
    deck += extra_devices
    deck += ic_line(conditions)
    deck += control()
    main = main_devices(devices)
    nets = {n for pair in pairs.values() for n in pair}
    for device in devices if every_device else main:
        nets |= {device.drain, device.gate, device.source, device.bulk}
    nets -= netlist.GLOBAL_NETS | {"rail"}
    vectors = ["v(rail)", "v(pgood)"] + list(extra_vectors)
    vectors += [netlist.vector(n) for n in sorted(nets)]
    waves = run(setup, "free", deck, vectors)
    check_compensation(waves, pairs)
    return waves, main, devices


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


# Benches

def rf_bench(setup, bench):
    settings = BENCHES[bench]
    dbm, load = settings["dbm"], settings["load"]
    say(f"{bench}: {dbm} dBm available, load {load if load else 'limiter and monitor only'}")
    point, start = crossing(setup, bench, dbm, load, settings["held"])
    say(f"crossing at {point:.5g} V")

    # Start the free run from the held runs' settled state at the crossing
    # The limiter's loop is far slower than a run, so with the limiter as the
    # only load the free run carries the storage capacitor that the
    # application requires, and its net current is printed.
    clamp = settings["figure"] == "clamp"
    store, vectors, conditions = "", [], {}
    if clamp:
        store = f"Vstore rail store 0\nCstore store 0 {FRONTEND['store']}\n"
        vectors, conditions = ["i(vstore)"], {"store": point}
    waves, main, devices = free_run(setup, bench, dbm, load, point, store, conditions,
                                    extra_vectors=vectors, every_device=clamp, start=start)
    time = waves["time"]
    rail = measure.cycle_mean(time, waves["v(rail)"], PERIOD, CYCLES)
    error = measure.confirm(rail, point)
    say(f"free-running rail {rail:.5g} V, {100 * error:.3f} % from the crossing")
    if clamp:
        net = measure.cycle_mean(time, waves["i(vstore)"], PERIOD, CYCLES)
        say(f"{net * 1e6:.4g} uA flows into the storage capacitor")
        figure("store_ua", net * 1e6)
    report_main(waves, main)

    if settings["figure"] == "pce":
        current = waves["v(rail)"] / load
        available = measure.available_power(dbm)
        figure("pce_pct", measure.pce(time, waves["v(rail)"], current, available, PERIOD, CYCLES))
    elif settings["figure"] == "vout":
        figure("vout_v", rail)
    else:
        figure("rail_v", rail)
        report_stress(waves, main, devices)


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


def prefixed(prefix, state):
    return {f"{prefix}.{net}": value for net, value in state.items()}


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
    deck += slow_control("1u", 2e-3)
    waves = run(setup, "monitor_live", deck, [netlist.vector(n) for n in names])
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

    # Run the whole front end from the precharged rail
    store = ("Vstore rail store 0\n"
             f"Cstore store 0 {FRONTEND['store']}\n")
    conditions = {"store": rail}
    for name, value in live.items():
        if name.startswith(("xreference.", "xpgood.")) or name in ("vref", "nbias"):
            conditions[f"xfrontend.{name}"] = value
    waves, main, devices = free_run(setup, "frontend", dbm, None, rail, store, conditions,
                                    extra_vectors=["i(vstore)"])
    time = waves["time"]
    t0 = time[-1] - CYCLES * PERIOD
    report_main(waves, main)
    charge = measure.cycle_mean(time, waves["i(vstore)"], PERIOD, CYCLES)
    rf_flag = measure.lowest_ratio(time, waves["v(pgood)"], waves["v(rail)"], t0)
    lowest_rail = float(np.min(waves["v(rail)"][time >= t0]))
    mean_rail = measure.cycle_mean(time, waves["v(rail)"], PERIOD, CYCLES)
    say(f"rail {mean_rail:.5g} V mean, {lowest_rail:.5g} V lowest, "
        f"{charge * 1e6:.4g} uA into the storage capacitor, flag over rail {rf_flag:.4g}")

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
    deck += slow_control("100n", stop)
    waves = run(setup, "monitor", deck, ["v(rail)", "v(pgood)"])
    time = waves["time"]
    t0 = stop * 0.9
    ratio = measure.lowest_ratio(time, waves["v(pgood)"], waves["v(rail)"], t0)
    say(f"monitor alone at {rail:.4g} V, started with the flag low: "
        f"flag over rail {ratio:.4g} over the last {1e6 * (stop - t0):.3g} us")
    return ratio


def main(argv):
    if len(argv) != 1 or argv[0] not in list(BENCHES) + ["frontend"]:
        print(f"usage: python3 -m bairn.rfbench {{{','.join(list(BENCHES) + ['frontend'])}}}",
              file=sys.stderr)
        return 2
    try:
        setup = Setup()
        if argv[0] == "frontend":
            frontend(setup)
        else:
            rf_bench(setup, argv[0])
    except (BenchError, measure.MeasureError) as error:
        print(f"rfbench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
