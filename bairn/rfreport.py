"""Reports of a free run."""

from . import measure, netlist
from .rfrun import CYCLES, FREQUENCY, PERIOD, BenchError, coil_current, figure, say, voltage

# A free run must close its power budget within this share of the available power
BUDGET_TOLERANCE = 0.01

THIN_OXIDE_V = 1.65
THICK_OXIDE_V = 3.3


def mean(waves, values):
    return measure.cycle_mean(waves["time"], values, PERIOD, CYCLES)


def wave(waves, name):
    if name not in waves:
        raise BenchError(f"the free run saved no {name}")
    return waves[name]


def device_name(path):
    """A device's path below the front end, as a figure name: xcore_xs1_xmr."""
    return netlist.safe_name(path.split(".", 1)[1] if path.startswith("xfrontend.") else path)


def report_devices(waves, core):
    """Each main device's drain-to-gate voltage beside its replica's source-gate voltage."""
    vneg = core.bias_net("vneg")
    for main in core.main:
        device = main.device
        name = device_name(device.path)
        drain_gate = mean(waves, voltage(waves, device.drain) - voltage(waves, device.gate))
        figure(f"vdg_{name}_v", drain_gate)
        replica = core.replica_of(main.bias)
        if replica is not None:
            source_gate = mean(waves, voltage(waves, replica.source) - voltage(waves, replica.gate))
            figure(f"vsg_replica_{name}_v", source_gate)
            beside = f"replica {device_name(replica.path)} source-gate {1e3 * source_gate:.1f} mV"
        elif main.bias == vneg:
            beside = f"gate on vneg ({1e3 * mean(waves, voltage(waves, vneg)):.1f} mV)"
        else:
            beside = f"gate on {core.label(main.bias)}, no replica"
        say(f"{main.role} device {core.label(device.path)}: drain-gate {1e3 * drain_gate:.1f} mV, "
            f"{beside}")


def report_bias(waves, core, load_current):
    """The replicas' total current, read from each sink's drain current, and vneg and vbn."""
    currents = {path: sum(mean(waves, wave(waves, v)) for v in vectors)
                for path, vectors in core.sink_vectors()}
    total = sum(currents.values())
    share = 100 * total / load_current if load_current else float("nan")
    say(f"replicas take {total * 1e9:.4g} nA in all through {len(currents)} sinks"
        + (f", {share:.3g} % of the load current" if load_current else "")
        + ": " + ", ".join(f"{device_name(path)} {1e9 * value:.3g} nA"
                           for path, value in currents.items()))
    figure("replica_total_na", total * 1e9)
    if load_current:
        figure("replica_share_pct", share)
    for port in ("vneg", "vbn"):
        level = mean(waves, voltage(waves, core.bias_net(port)))
        say(f"{port} {1e3 * level:.1f} mV")
        figure(f"{port}_v", level)


def report_input(waves, core, coil, shunt):
    """The core's input as R_in parallel C_in at the fundamental.

    The current into the core is the coil's current less that of the
    match's capacitance at rf (its shunt cap and coil end), computed from
    their values."""
    found = measure.core_input(waves["time"], wave(waves, f"v({core.rf})"),
                               wave(waves, coil_current(coil)), FREQUENCY, shunt, CYCLES)
    resistance, capacitance = found["r_in"], found["c_in"]
    say(f"core input at {FREQUENCY / 1e9:.3g} GHz: R_in {resistance / 1e3:.4g} kohm parallel "
        f"C_in {capacitance * 1e15:.4g} fF at {found['v_peak']:.3g} V peak, from the coil "
        f"current less {shunt * 1e15:.4g} fF of the match at rf")
    if resistance < 0:
        say("R_in is negative: the core gives power back at the fundamental, or the "
            "current's sign is swapped")
    figure("r_in_kohm", resistance / 1e3)
    figure("c_in_ff", capacitance * 1e15)
    figure("rf_peak_v", found["v_peak"])
    return found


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


def report_free_run(waves, core, coil, resistors, shunt, dbm, output_power, load_current):
    """Everything a free run reports besides its figure."""
    report_devices(waves, core)
    report_bias(waves, core, load_current)
    report_input(waves, core, coil, shunt)
    report_budget(waves, core, coil, resistors, dbm, output_power)


def report_stress(waves, core):
    time = waves["time"]
    t0 = time[-1] - CYCLES * PERIOD
    main = [m.device for m in core.main]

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
        for device in (d for d in core.devices if d.oxide == oxide):
            stress[device.path] = max(peak(device, device.gate, other)
                                      for other in (device.source, device.drain, device.bulk))
        if not stress and oxide == "thick":
            say("the core has no thick-oxide device")
            continue
        name, value = measure.largest(stress)
        say(f"largest gate-oxide voltage of a {oxide}-oxide core device: "
            f"{value:.4g} V at {name}, rated {rating} V")
        figure(label, value)

