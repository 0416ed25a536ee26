"""Averaged rectifier model and its fit."""

import math
from dataclasses import dataclass, fields

import numpy as np

from . import measure

MILLIWATT = 1e-3

# Above this argument ln(1 + exp(x)) equals x in double precision. The
# Verilog-A model switches at the same point, so the two agree to rounding.
SOFTPLUS_SWITCH = 40.0

# Ranges of the model's from clauses: low, high, low included, high included
RANGES = {
    "stages": (1, math.inf, True, False),
    "gain": (0, math.inf, False, False),
    "v_stage": (-1, 1, True, True),
    "p_sat": (0, math.inf, False, False),
    "r_ref": (0, math.inf, False, False),
    "beta": (0, 2, True, True),
    "p_ref": (0, math.inf, False, False),
    "v_soft": (0, math.inf, False, False),
}

BETA_GRID = np.linspace(0.0, 1.5, 76)
P_SAT_GRID = np.logspace(-6, 0, 31)
SIMPLEX_ITERATIONS = 2000
REFINE_TOLERANCE = 1e-12
KNEE_PASSES = 30
CHARGE_INTERVALS = 4000


class ModelError(ValueError):
    pass


class FitError(ModelError):
    pass


@dataclass(frozen=True)
class Parameters:
    stages: int = 4
    gain: float = 45.0
    v_stage: float = 0.1
    p_sat: float = 1.0
    r_ref: float = 130e3
    beta: float = 0.5
    p_ref: float = 100e-6
    v_soft: float = 0.02

    def card(self, name="rectifier"):
        """The .model line that gives these parameters to the compiled model."""
        params = check(self)
        values = [f"stages={params.stages}"]
        values += [f"{field.name}={float(getattr(params, field.name))!r}"
                   for field in fields(params) if field.name != "stages"]
        return f".model {name} bairn_rectifier " + " ".join(values)


@dataclass
class Fit:
    params: Parameters
    points: np.ndarray
    model: np.ndarray
    errors: np.ndarray

    def worst(self):
        return float(np.max(np.abs(self.errors)))


def _range_text(name):
    low, high, low_in, high_in = RANGES[name]
    return f"{'[' if low_in else '('}{low:g}:{high:g}{']' if high_in else ')'}"


def check(params):
    """The parameters as plain numbers, each inside the model's range."""
    values = {}
    for field in fields(Parameters):
        name = field.name
        value = getattr(params, name)
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"{name} is {number}")
        if name == "stages":
            if number != int(number):
                raise ModelError(f"stages must be a whole number, got {value!r}")
            number = int(number)
        low, high, low_in, high_in = RANGES[name]
        above = number > low or (low_in and number == low)
        below = number < high or (high_in and number == high)
        if not (above and below):
            raise ModelError(f"{name} = {number:.6g} is outside {_range_text(name)}")
        values[name] = number
    return Parameters(**values)


# Model

def power_watts(dbm):
    return MILLIWATT * 10 ** (np.asarray(dbm, dtype=float) / 10)


def open_voltage(dbm, params):
    params = check(params)
    power = power_watts(dbm)
    amplitude = params.gain * np.sqrt(power) / (1 + np.sqrt(power / params.p_sat))
    return params.stages * (2 * amplitude - params.v_stage)


def resistance(dbm, params):
    params = check(params)
    return params.r_ref * (params.p_ref / power_watts(dbm)) ** params.beta


def current(dbm, volts, params):
    """Averaged core current into the output, in A, as the Verilog-A model gives it."""
    params = check(params)
    dbm = np.asarray(dbm, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if not (np.all(np.isfinite(dbm)) and np.all(np.isfinite(volts))):
        raise ModelError("port power or output voltage holds nan or inf")

    # Soften the knee at the open-circuit voltage
    argument = (open_voltage(dbm, params) - volts) / params.v_soft
    softplus = np.where(argument > SOFTPLUS_SWITCH, argument,
                        np.log(1 + np.exp(np.minimum(argument, SOFTPLUS_SWITCH))))
    return params.v_soft / resistance(dbm, params) * softplus


# Held-rail points

def held_points(runs, period, cycles=200):
    """(dbm, rail, current) of each held run, the current averaged over the last cycles."""
    points = []
    for dbm, rail, path, vector in runs:
        waves = measure.read_waveforms(path, [vector])
        try:
            mean = measure.cycle_mean(waves["time"], waves[vector], period, cycles)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{path}: {vector}: {error}") from None
        points.append((float(dbm), float(rail), mean))
    if not points:
        raise measure.MeasureError("no held runs given")
    return points


# Fit

def _table(points):
    try:
        table = np.array(points, dtype=float)
    except (TypeError, ValueError):
        raise FitError("held points must be (dbm, rail, current) numbers") from None
    if table.ndim != 2 or table.shape[1] != 3:
        raise FitError(f"held points must be (dbm, rail, current) triples, got shape {table.shape}")

    # Ask for five points for the five unknowns, and three powers for gain, p_sat and beta
    if table.shape[0] < 5:
        raise FitError(
            f"{table.shape[0]} held points, at least 5 are needed for gain, v_stage, "
            "p_sat, r_ref and beta")
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row = bad[0][0]
        raise FitError(f"held point {row + 1} holds nan or inf: {table[row].tolist()}")
    powers = np.unique(table[:, 0])
    if powers.size < 3:
        plural = "" if powers.size == 1 else "s"
        raise FitError(f"held points cover {powers.size} power{plural}, at least 3 are needed")

    # Refuse a reversed sign rather than fit a negative gain to it
    for dbm, rail, value in table:
        if value <= 0:
            raise FitError(
                f"core current {value:.4g} A at {dbm:g} dBm and {rail:g} V is not positive "
                f"(wrong waveform, or a vector of reversed sign?)")
    return table


def _solve(table, beta, p_sat, stages, p_ref, v_soft):
    """Linear part of the fit at one beta and p_sat: solution, score and rank.

    Each equation is divided by r_ref and by the current's own scale, so the
    unknowns are gain/r_ref, v_stage/r_ref and 1/r_ref and each residual is
    the relative error of the current. The knee's correction to the rail is
    found by a few passes, since it depends on the fitted resistance."""
    dbm, rails, currents = table.T
    power = power_watts(dbm)
    scale = (p_ref / power) ** beta
    weight = 1 / (currents * scale)
    target = np.ones_like(rails)
    correction = np.zeros_like(rails)
    for _ in range(KNEE_PASSES):
        design = np.column_stack([
            2 * stages * np.sqrt(power) / (1 + np.sqrt(power / p_sat)),
            -stages * np.ones_like(power), -(rails + correction),
        ]) * weight[:, None]
        solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
        if solution[2] <= 0:
            break

        # Move each rail by the knee's share of the drop across R
        knee = currents * scale / solution[2] / v_soft
        updated = v_soft * np.log1p(-np.exp(-knee))
        done = np.max(np.abs(updated - correction)) <= 1e-15
        correction = updated
        if done:
            break
    residual = design @ solution - target
    return solution, float(residual @ residual), rank


def _simplex(score, start, steps):
    """Nelder-Mead search for the least score, from a start and a step in each direction."""
    points = [np.array(start, dtype=float)]
    for index, step in enumerate(steps):
        point = np.array(start, dtype=float)
        point[index] += step
        points.append(point)
    values = [score(point) for point in points]
    for _ in range(SIMPLEX_ITERATIONS):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        if np.max(np.abs(np.array(points[1:]) - points[0])) < REFINE_TOLERANCE:
            break

        # Reflect the worst point through the others, then expand or contract
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = score(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = score(expanded)
            points[-1], values[-1] = ((expanded, expanded_value) if expanded_value < value
                                      else (reflected, value))
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = score(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                # Shrink towards the best point
                points = [points[0]] + [points[0] + 0.5 * (p - points[0]) for p in points[1:]]
                values = [values[0]] + [score(p) for p in points[1:]]
    best = int(np.argmin(values))
    return points[best]


def fit(points, stages=4, p_ref=100e-6, v_soft=0.02):
    """Fit gain, v_stage, p_sat, r_ref and beta to held-rail points (dbm, rail, current)."""
    try:
        fixed = check(Parameters(stages=stages, p_ref=p_ref, v_soft=v_soft))
    except ModelError as error:
        raise FitError(str(error)) from None
    stages, p_ref, v_soft = fixed.stages, fixed.p_ref, fixed.v_soft
    table = _table(points)

    # Score only solutions inside the model's ranges, since with a small p_sat
    # the gain and v_stage trade against each other far past any real stage
    def score(beta, p_sat):
        solution, residual, _ = _solve(table, beta, p_sat, stages, p_ref, v_soft)
        if solution[2] <= 0 or solution[0] <= 0:
            return math.inf
        low, high, _, _ = RANGES["v_stage"]
        if not low <= solution[1] / solution[2] <= high:
            return math.inf
        return residual

    # Scan beta and p_sat, then refine both from the best grid point
    scores = np.array([[score(beta, p_sat) for beta in BETA_GRID] for p_sat in P_SAT_GRID])
    row, column = np.unravel_index(int(np.argmin(scores)), scores.shape)
    start = np.array([BETA_GRID[column], math.log(P_SAT_GRID[row])])
    steps = np.array([BETA_GRID[1] - BETA_GRID[0], math.log(P_SAT_GRID[1] / P_SAT_GRID[0])])
    low, high = RANGES["beta"][0], RANGES["beta"][1]
    beta, log_p_sat = _simplex(
        lambda x: score(x[0], math.exp(x[1])) if low <= x[0] <= high else math.inf,
        start, steps)
    p_sat = math.exp(log_p_sat)

    # Check the solution
    solution, _, rank = _solve(table, beta, p_sat, stages, p_ref, v_soft)
    if rank < 3:
        raise FitError(
            "the points do not separate gain, v_stage and r_ref "
            "(hold at least two rails, and three powers)")
    if solution[2] <= 0:
        raise FitError(f"fitted r_ref is not positive (1/r_ref = {solution[2]:.4g} 1/ohm)")
    r_ref = 1 / solution[2]
    gain = solution[0] * r_ref
    if gain <= 0:
        raise FitError(f"fitted gain {gain:.4g} V/sqrt(W) is not positive")
    try:
        params = check(Parameters(stages=stages, gain=gain, v_stage=solution[1] * r_ref,
                                  p_sat=p_sat, r_ref=r_ref, beta=beta, p_ref=p_ref,
                                  v_soft=v_soft))
    except ModelError as error:
        raise FitError(f"fitted {error}") from None

    model = current(table[:, 0], table[:, 1], params)
    return Fit(params, table, model, model / table[:, 2] - 1)


# Figures for plots

def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be positive and finite, got {value}")
    return value


def operating_voltage(dbm, load_ohms, params):
    """Output voltage where the core current meets a resistive load."""
    load_ohms = _positive(load_ohms, "load resistance")
    params = check(params)

    # Bisect the surplus, which falls steadily as the rail rises
    low = 0.0
    high = max(float(open_voltage(dbm, params)), 0.0) + 50 * params.v_soft
    for _ in range(200):
        middle = (low + high) / 2
        if current(dbm, middle, params) > middle / load_ohms:
            low = middle
        else:
            high = middle
        if high - low <= 1e-15 * high:
            break
    return (low + high) / 2


def pce(dbm, load_ohms, params):
    """PCE in percent from the port's available power to a resistive load."""
    volts = operating_voltage(dbm, load_ohms, params)
    return float(100 * volts ** 2 / load_ohms / power_watts(dbm))


def charge_time(dbm, capacitance, threshold, params, load=None):
    """Time to charge a capacitor from 0 V to threshold, inf if it stalls below it.

    load is an optional resistance across the capacitor."""
    capacitance = _positive(capacitance, "capacitance")
    threshold = _positive(threshold, "threshold")
    if load is not None:
        load = _positive(load, "load resistance")

    # Look for a stall at the threshold alone, since the net current falls steadily
    volts = np.linspace(0.0, threshold, CHARGE_INTERVALS + 1)
    net = current(dbm, volts, params)
    if load is not None:
        net = net - volts / load
    if net[-1] <= 0:
        return math.inf

    # Integrate C dV / I by Simpson's rule
    step = threshold / CHARGE_INTERVALS
    integrand = capacitance / net
    total = integrand[0] + integrand[-1] + 4 * integrand[1:-1:2].sum() + 2 * integrand[2:-1:2].sum()
    return float(step / 3 * total)
