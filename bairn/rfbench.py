"""RF benches of the Bairn front end."""

import math
import os
import sys

import numpy as np

from . import coremap, held, measure, netlist, rfreport
from .freerun import RAIL_NEIGHBOURS, crossing, free_run, load_run, rail_capacitance
from .rfrun import (CPU, CYCLES, PERIOD, BenchError, Setup, figure, ic_line, run, say)

# Held rails bracket the expected operating point, and a third extends the
# bracket once in the direction that the first two point to. sens_m16's
# upper rail is 1.1 V: at 1.3 V the core gave about 0 uA at tt, where the
# slow nodes have no current to settle on and the solve did not end in 10
# runs (gate_rect_3 41 mV from its zero; single-bench run), while the load
# and monitor take about 1.3 uA at 1.1 V. pce_0dbm's rails are 1.4 and
# 1.6 V: the core gave 135 to 168 uA at 0.95 V (clean-clone CI of commit
# 7837d79), so 10 kohm crosses it near 1.5 V, out of reach of the earlier
# 0.95 and 1.1 V and their one extension.
BENCHES = {
    "pce_m10": {"dbm": -10, "load": 50e3, "held": (0.85, 1.0), "figure": "pce"},
    "pce_0dbm": {"dbm": 0, "load": 10e3, "held": (1.4, 1.6), "figure": "pce"},
    "sens_m16": {"dbm": -16, "load": 1e6, "held": (0.9, 1.1), "figure": "vout"},
    "clamp_0dbm": {"dbm": 0, "load": None, "held": (1.72, 1.8), "figure": "clamp"},
}
FRONTEND = {"dbm": -10, "rail": 1.55, "store": "100n", "monitor_stop": 100e-6}

# The core alone: its held-rail current where 50 kohm just takes the share of
# the available power that pce_m10 asks for
CORE_ALONE = {"dbm": -10, "load": 50e3, "pce": 0.15}

# Flag nets of pgood in the low state, None for the rail
FLAG_LOW = {"out1": None, "stage": 0.0, "flagb": None, "hyst": 0.0, "pgood": 0.0}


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
    point, start, phase, load_current, neighbour_current, held_points = crossing(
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
    waves, core, coil, resistors, shunt = free_run(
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

    # Devices, bias, input and the split of the available power
    resistor_power = measure.load_power(time, waves["v(rail)"], waves["v(rail)"] / load,
                                        PERIOD, CYCLES) if load else 0.0
    output_power = resistor_power + rail * neighbour_current
    rfreport.report_free_run(waves, core, coil, resistors, shunt, dbm, output_power,
                             load_current)

    result = {"rail": point, "state": start, "phase": phase, "held": held_points}
    if settings["figure"] == "pce":
        available = measure.available_power(dbm)
        result["pce"] = measure.pce(time, waves["v(rail)"], waves["v(rail)"] / load,
                                    available, PERIOD, CYCLES)
        figure("pce_pct", result["pce"])
    elif settings["figure"] == "vout":
        figure("vout_v", rail)
    else:
        figure("rail_v", rail)
        rfreport.report_stress(waves, core)
    return result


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

    # Solve the core's slow nodes on the held rail, and start the free run there
    core_map = coremap.find(setup, "xcore", "rf", "rail")
    bias = held.bias_start(setup, core_map, rail)
    solved, phase = held.solve(setup, core_map, "frontend", dbm, rail, 0,
                               held.core_start(core_map, rail, dbm, bias), 0.0)

    # Run the whole front end from the precharged rail
    store = ("Vstore rail store 0\n"
             f"Cstore store 0 {FRONTEND['store']}\n")
    conditions = {"store": rail}
    for name, value in live.items():
        if name.startswith(("xreference.", "xpgood.")) or name in ("vref", "nbias"):
            conditions[f"xfrontend.{name}"] = value
    waves, core, coil, resistors, shunt = free_run(setup, "frontend", dbm, None, rail, store,
                                                   conditions, extra_vectors=["i(vstore)"],
                                                   start=solved, phase=phase)
    time = waves["time"]
    t0 = time[-1] - CYCLES * PERIOD
    charge = measure.cycle_mean(time, waves["i(vstore)"], PERIOD, CYCLES)
    rf_flag = measure.lowest_ratio(time, waves["v(pgood)"], waves["v(rail)"], t0)
    lowest_rail = float(np.min(waves["v(rail)"][time >= t0]))
    mean_rail = measure.cycle_mean(time, waves["v(rail)"], PERIOD, CYCLES)
    say(f"rail {mean_rail:.5g} V mean, {lowest_rail:.5g} V lowest, "
        f"{charge * 1e6:.4g} uA into the storage capacitor, flag over rail {rf_flag:.4g}")

    # The core feeds the storage capacitor, the on-chip capacitance and the monitor
    on_chip = rail_capacitance(setup) * measure.slope(time, waves["v(rail)"], PERIOD, CYCLES)
    core_current = charge + on_chip + neighbours
    output_power = mean_rail * core_current
    rfreport.report_free_run(waves, core, coil, resistors, shunt, dbm, output_power,
                             core_current)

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
    core = coremap.find(setup, "xcore", "rf", "rail")
    bias = held.bias_start(setup, core, rail)
    current, _, _, _ = held.settle(setup, "core_m10", dbm, load, rail, 0,
                                   held.core_start(core, rail, dbm, bias), 0.0)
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
