# Rectifier model bench

import math
import sys

from . import coremap, held, measure, rectmodel, rfbench, rfrun
from .freerun import RAIL_NEIGHBOURS
from .rfrun import BenchError, figure, say

# Held rails of the fit at each power, besides the two that pce_m10's
# crossing holds at -10 dBm. The low power is -13 dBm, because at -16 dBm the
# offsets still creep after four continuations at tt, as in sens_m16.
FIT_RAILS = {-13: (0.7, 1.0), 0: (0.95, 1.1)}

AGREEMENT = {"bench": "pce_m10", "dbm": -10, "load": 50e3}

# Model charge of the storage capacitor from an empty rail
CHARGE = {"dbm": -10, "store": "100n", "stop": 60e-3, "step": "20u"}

# Monitor threshold on a slow rail ramp, as the ramp bench makes it
THRESHOLD = {"rate": 50.0, "top": 1.8, "source_ohms": "10k", "store": "100n", "step": "2u"}
FLAG_LEVEL = 0.6

MODEL_NAME = "rectifier"


def held_points(setup, dbm, rails, state, rail, phase, index):
    """Settle the core at each rail of one power, warm-started from a state.

    The slow nodes are solved again at the power's first rail, from the
    state's values shifted to that rail, since vneg and the calibrator move
    with the power."""
    core = coremap.find(setup, "xcore", "rf", "rail")
    points = []
    for number, target in enumerate(rails):
        start = held.shift_state(core, state, rail, target)
        current, state, phase, actual = held.settle(
            setup, "model", dbm, None, target, f"{index}_{number}", start, phase,
            solve_first=number == 0)
        say(f"{dbm} dBm, rail held at {actual:.4g} V: the core gives {current * 1e6:.4g} uA")
        points.append((dbm, actual, current))
        rail = target
    return points


def rising_threshold(setup):
    """The rail at which the transistor monitor's flag rises on a slow ramp."""
    top, rate = THRESHOLD["top"], THRESHOLD["rate"]
    stop = top / rate
    deck = setup.preamble("monitor threshold on a slow rail ramp")
    deck += (f"Vsrc src 0 pwl(0 0 {stop:.6g} {top:.6g})\n"
             f"Rsrc src rail {THRESHOLD['source_ohms']}\n"
             f"Cstore rail 0 {THRESHOLD['store']}\n"
             + RAIL_NEIGHBOURS
             + ".control\nset num_threads=1\n"
             f"tran {THRESHOLD['step']} {stop:.6g}\n"
             "let threshold = -1\n"
             "let top = vecmax(v(pgood))\n"
             f"if top > {FLAG_LEVEL}\n"
             f"  meas tran rise when v(pgood)={FLAG_LEVEL} rise=1\n"
             "  meas tran threshold find v(rail) at=rise\n"
             "end\n"
             "print threshold\n"
             ".endc\n.end\n")
    threshold = printed(rfrun.spice(setup, "threshold", deck), "threshold", "threshold")
    if threshold < 0:
        raise BenchError(f"the flag never rose on a ramp to {top} V, so the model has no "
                         "threshold to charge to")
    say(f"the transistor monitor's flag rises at {threshold:.4g} V on a {rate:g} V/s ramp")
    return threshold


def model_deck(setup, title, params):
    return (setup.preamble(title)
            + params.card(MODEL_NAME) + "\n"
            + f"Nrectifier pav rail 0 {MODEL_NAME}\n")


def model_pce(setup, params, dbm, load):
    """Operating point of the compiled model into a resistor."""
    deck = model_deck(setup, f"model into {load:.6g} ohm at {dbm} dBm", params)
    deck += (f"Vpav pav 0 {dbm}\n"
             f"Rload rail 0 {load:.6g}\n"
             ".control\nop\nprint v(rail)\n.endc\n.end\n")
    output = rfrun.spice(setup, "model_pce", deck)
    rail = printed(output, "v(rail)", "model_pce")
    pce = 100 * rail ** 2 / load / measure.available_power(dbm)
    say(f"model into {load / 1e3:.3g} kohm at {dbm} dBm: rail {rail:.4g} V, PCE {pce:.4g} %")
    return pce


def model_charge(setup, params, threshold):
    """Time for the compiled model to charge the storage capacitor to the threshold."""
    dbm, stop = CHARGE["dbm"], CHARGE["stop"]
    deck = model_deck(setup, f"model charging {CHARGE['store']}F at {dbm} dBm", params)
    deck += (f"Vpav pav 0 {dbm}\n"
             f"Cstore rail 0 {CHARGE['store']}\n"
             + RAIL_NEIGHBOURS
             + ".ic v(rail)=0\n"
             ".control\nset num_threads=1\n"
             f"tran {CHARGE['step']} {stop:.6g} uic\n"
             "let reached = -1\n"
             "let flagged = -1\n"
             "let top = vecmax(v(rail))\n"
             f"if top > {threshold:.6g}\n"
             f"  meas tran reached when v(rail)={threshold:.6g} rise=1\n"
             "end\n"
             "let top = vecmax(v(pgood))\n"
             f"if top > {FLAG_LEVEL}\n"
             f"  meas tran flagged when v(pgood)={FLAG_LEVEL} rise=1\n"
             "end\n"
             "print reached flagged\n"
             ".endc\n.end\n")
    output = rfrun.spice(setup, "model_charge", deck)
    reached = printed(output, "reached", "model_charge")
    flagged = printed(output, "flagged", "model_charge")
    if reached < 0:
        raise BenchError(f"the model did not charge {CHARGE['store']}F to {threshold:.4g} V "
                         f"within {stop * 1e3:g} ms")
    say(f"the model charges {CHARGE['store']}F to {threshold:.4g} V in {reached * 1e3:.4g} ms; "
        + (f"the flag rises at {flagged * 1e3:.4g} ms" if flagged > 0 else
           f"the flag does not rise within {stop * 1e3:g} ms"))
    return reached


def printed(output, name, run):
    """A value that ngspice printed as NAME = VALUE."""
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name:
            try:
                value = float(parts[1].split()[0])
            except (ValueError, IndexError):
                break
            if math.isfinite(value):
                return value
            break
    raise BenchError(f"{run} printed no number for {name}")


def point_name(dbm, rail):
    sign = "m" if dbm < 0 else "p"
    return f"error_{sign}{abs(dbm):g}dbm_{round(rail * 1000)}mv_pct"


def bench(setup):
    # Measure the transistor monitor's threshold
    threshold = rising_threshold(setup)
    figure("pg_threshold_v", threshold)

    # Run the transistors at -10 dBm into 50 kohm, which also gives two fit points
    dbm, load = AGREEMENT["dbm"], AGREEMENT["load"]
    result = rfbench.rf_bench(setup, AGREEMENT["bench"])
    points = [(dbm, rail, current) for rail, current in result["held"]]

    # Hold the rail at the other powers, starting from the -10 dBm state
    for index, (power, rails) in enumerate(sorted(FIT_RAILS.items())):
        points += held_points(setup, power, rails, result["state"], result["rail"],
                              result["phase"], f"fit{index}")

    # Fit the model and give its error at each point
    try:
        fitted = rectmodel.fit(points)
    except rectmodel.ModelError as error:
        raise BenchError(f"the model can't be fitted: {error}") from None
    params = fitted.params
    say(f"fitted: gain {params.gain:.4g} V/sqrt(W), v_stage {params.v_stage:.4g} V, "
        f"p_sat {params.p_sat * 1e6:.4g} uW, r_ref {params.r_ref / 1e3:.4g} kohm, "
        f"beta {params.beta:.4g}")
    figure("gain_v_rtw", params.gain)
    figure("v_stage_v", params.v_stage)
    figure("p_sat_uw", params.p_sat * 1e6)
    figure("r_ref_kohm", params.r_ref / 1e3)
    figure("beta", params.beta)
    for (power, rail, current), model, error in zip(fitted.points, fitted.model, fitted.errors):
        say(f"{power} dBm at {rail:.4g} V: transistors {current * 1e6:.4g} uA, "
            f"model {model * 1e6:.4g} uA, {100 * error:+.3g} %")
        figure(point_name(power, rail), 100 * error)

    # Compare the model's PCE with the free-running transistors
    pce = model_pce(setup, params, dbm, load)
    error = 100 * abs(pce - result["pce"]) / result["pce"]
    say(f"model PCE {pce:.4g} % against {result['pce']:.4g} % on transistors, {error:.3g} % apart")
    figure("model_pce_pct", pce)
    figure("pce_error_pct", error)

    # Charge the storage capacitor through the threshold
    figure("pg_time_ms", 1e3 * model_charge(setup, params, threshold))


def main(argv):
    if argv:
        print("usage: python3 -m bairn.modelbench", file=sys.stderr)
        return 2
    try:
        bench(rfrun.Setup())
    except (BenchError, measure.MeasureError) as error:
        print(f"modelbench: error: {error}", file=sys.stderr)
        return 1
    finally:
        say(f"ngspice used {rfrun.CPU['total']:.1f} CPU s in all")
    figure("cpu_s", rfrun.CPU["total"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
