# Datasheet curves

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bairn import rectmodel, simview  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}
POWERS = np.linspace(-20, 5, 251)
SIZE = (6.0, 3.8)

# Above this rail the limiter takes the surplus, which the model leaves out
CLAMP = 1.75
FITTED = (-13, 0)
DPI = 100
POINT = re.compile(r"^rfbench: (\S+) dBm at (\S+) V: transistors (\S+) uA", re.MULTILINE)


def figures(folder, bench, corner):
    """Every figure that a bench printed at a corner, or None if it did not run."""
    log = folder / bench / corner / "command.log"
    if not log.is_file():
        return None
    printed = simview.read_figures(log.read_text().splitlines())
    try:
        return {name: simview.figure_value(printed, name) for name in printed}
    except simview.FigureError as error:
        raise SystemExit(f"plots: error: {log}: {error}")


def fitted(folder, corner):
    """The model refitted to the held points that the model bench printed, or None."""
    log = folder / "model" / corner / "command.log"
    if not log.is_file():
        return None
    points = [(float(dbm), float(rail), 1e-6 * float(current))
              for dbm, rail, current in POINT.findall(log.read_text())]
    if not points:
        return None
    return rectmodel.fit(points).params


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def limited(values, volts):
    """Values only where the model's rail stays below the limiter's clamp."""
    values = np.array(values, dtype=float)
    values[np.array(volts) > CLAMP] = np.nan
    return values


def fitted_span(axes):
    axes.axvspan(*FITTED, color="#eeeeee", zorder=0, label="fitted powers")


def pce_curve(folder, models, out):
    figure, axes = plt.subplots(figsize=SIZE)
    fitted_span(axes)
    for corner, params in models.items():
        for load, style in ((50e3, "-"), (10e3, "--")):
            volts = [rectmodel.operating_voltage(p, load, params) for p in POWERS]
            pce = [rectmodel.pce(p, load, params) for p in POWERS]
            axes.plot(POWERS, limited(pce, volts), style, color=COLOURS[corner],
                      label=f"model {corner}, {load / 1e3:g} kohm")

    # Mark the transistor runs
    for bench, dbm, load in (("pce_m10", -10, 50e3), ("pce_0dbm", 0, 10e3)):
        for corner in CORNERS:
            values = figures(folder, bench, corner)
            if values and "pce_pct" in values:
                axes.plot(dbm, values["pce_pct"], "o", color=COLOURS[corner],
                          markerfacecolor="white" if load == 10e3 else COLOURS[corner])
    axes.set_xlabel("Available power at the port (dBm)")
    axes.set_ylabel("PCE (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "pce_vs_power.png")


def vout_curve(folder, models, out):
    figure, axes = plt.subplots(figsize=SIZE)
    fitted_span(axes)
    for corner, params in models.items():
        volts = [rectmodel.operating_voltage(p, 1e6, params) for p in POWERS]
        axes.plot(POWERS, limited(volts, volts), color=COLOURS[corner],
                  label=f"model {corner}")
    for corner in CORNERS:
        values = figures(folder, "sens_m16", corner)
        if values and "vout_v" in values:
            axes.plot(-16, values["vout_v"], "o", color=COLOURS[corner])
    axes.axhline(1.0, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Available power at the port (dBm)")
    axes.set_ylabel("Output into 1 Mohm (V)")
    axes.set_ylim(0, 2.0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "vout_vs_power.png")


def charge_curve(folder, models, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, params in models.items():
        values = figures(folder, "model", corner)
        threshold = values["pg_threshold_v"]

        # Integrate C dV / I up to the threshold
        volts = np.linspace(0.0, threshold, 400)
        current = rectmodel.current(-10, volts, params)
        if np.any(current <= 0):
            print(f"plots: the model at {corner} stalls below {threshold:.3g} V, not drawn")
            continue
        steps = np.diff(volts) * 100e-9 * 0.5 * (1 / current[1:] + 1 / current[:-1])
        time = np.concatenate(([0.0], np.cumsum(steps)))
        axes.plot(1e3 * time, volts, color=COLOURS[corner], label=f"model {corner}")
        axes.axhline(threshold, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Rail on 100 nF at -10 dBm (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out / "rail_charge.png")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 doc/plots.py SPEC_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    folder, out = Path(arguments[0]), Path(arguments[1])
    models = {}
    for corner in CORNERS:
        params = fitted(folder, corner)
        if params is not None:
            models[corner] = params
        else:
            print(f"plots: no fitted model at {corner} in {folder}")
    if not models:
        print(f"plots: error: no model bench in {folder} gave a fit", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    pce_curve(folder, models, out)
    vout_curve(folder, models, out)
    charge_curve(folder, models, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
