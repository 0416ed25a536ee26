"""RF waveform measurements."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# Match tokens strictly, since float() also takes forms such as 1_000 and infinity
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


# Waveform files

def _vector_key(name):
    key = name.strip().lower()
    current = re.fullmatch(r"i\((.+)\)", key)
    if current:
        return current.group(1) + "#branch"
    voltage = re.fullmatch(r"v\(([^,]+)\)", key)
    if voltage:
        return voltage.group(1)
    return key


def read_waveforms(path, names):
    path = Path(path)
    if isinstance(names, str):
        names = [names]

    # Read the file
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: waveform file is missing") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read waveform file ({error})") from None
    lines = [(number, line)
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: waveform file is empty")

    # Match the header
    header_number, header_line = lines[0]
    header = header_line.split()
    keys = [_vector_key(name) for name in header]
    if keys[0] != "time":
        raise MeasureError(
            f"{path} line {header_number}: first column is {header[0]!r}, not time "
            "(write the file after set wr_vecnames)")
    if keys.count("time") > 1:
        raise MeasureError(
            f"{path}: more than one time column (write the file after set wr_singlescale)")
    columns = {}
    for name in names:
        key = _vector_key(name)
        found = [index for index, other in enumerate(keys) if other == key]
        if not found:
            raise MeasureError(
                f"{path}: no column for {name!r} (columns are {' '.join(header)})")
        if len(found) > 1:
            raise MeasureError(f"{path}: more than one column matches {name!r}")
        columns[name] = found[0]

    # Check every row, and every token of a row that fails
    width = len(header)
    row_pattern = re.compile(
        r"\s*" + r"\s+".join([_NUMBER.pattern] * width) + r"\s*")
    for number, line in lines[1:]:
        if row_pattern.fullmatch(line):
            continue
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(
                f"{path} line {number}: {len(fields)} values where the header names {width}")
        for name, field in zip(header, fields):
            if not _NUMBER.fullmatch(field):
                try:
                    finite = math.isfinite(float(field))
                except ValueError:
                    finite = True
                kind = "nan or inf" if not finite else "non-numeric"
                raise MeasureError(
                    f"{path} line {number}: {kind} value {field!r} in column {name}")
    rows = len(lines) - 1
    if rows < 2:
        raise MeasureError(f"{path}: {rows} data rows, at least 2 are needed")
    tokens = " ".join(line for _, line in lines[1:]).split()

    # Convert and check values
    data = np.array(tokens, dtype=float).reshape(rows, width)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(
            f"{path} line {lines[row + 1][0]}: value {lines[row + 1][1].split()[column]!r} "
            f"in column {header[column]} overflows to inf")
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(
            f"{path} line {lines[row + 1][0]}: time {time[row]:.9e} does not increase "
            f"(previous {time[row - 1]:.9e})")

    result = {"time": time}
    for name, column in columns.items():
        result[name] = data[:, column].copy()
    return result


# Input checks

def _check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"time needs at least 2 samples, got {time.size}")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time


def _check_values(time, values, name="values"):
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise MeasureError(
            f"{name} has {values.size} samples where time has {time.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds nan or inf")
    return values


def _check_number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


# Cycle averages

def window(time, period, cycles=200):
    time = _check_time(time)
    period = _check_number(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period}")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles}")
    t1 = float(time[-1])
    t0 = t1 - cycles * period
    record = (t1 - time[0]) / period

    # Allow rounding at the record start, so a record of exactly the window passes
    if t0 < time[0] - 1e-6 * period:
        raise MeasureError(
            f"record holds {record:.2f} cycles, the window needs {int(cycles)}")
    return max(t0, float(time[0])), t1


def _integral(time, values, points):
    # Trapezoid on the linear interpolant, so any point integrates exactly
    areas = np.diff(time) * (values[1:] + values[:-1]) / 2
    cumulative = np.concatenate(([0.0], np.cumsum(areas)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    at_points = np.interp(points, time, values)
    return cumulative[index] + (points - time[index]) * (values[index] + at_points) / 2


def cycle_mean(time, values, period, cycles=200):
    time = _check_time(time)
    values = _check_values(time, values)
    t0, t1 = window(time, period, cycles)
    start, end = _integral(time, values, np.array([t0, t1]))
    return float((end - start) / (t1 - t0))


def cycle_means(time, values, period, cycles=200):
    time = _check_time(time)
    values = _check_values(time, values)
    t0, t1 = window(time, period, cycles)
    edges = np.linspace(t0, t1, int(cycles) + 1)
    return np.diff(_integral(time, values, edges)) / np.diff(edges)


def drift(time, values, period, cycles=200):
    means = cycle_means(time, values, period, cycles)
    return float(means.max() - means.min())


def check_settled(time, nodes, period, limit=2e-3, cycles=200):
    if not nodes:
        raise MeasureError("no nodes given to the settling check")
    drifts = {}
    for name, values in nodes.items():
        try:
            drifts[name] = drift(time, values, period, cycles)
        except MeasureError as error:
            raise MeasureError(f"node {name}: {error}") from None
    moving = [f"{name} ({drifts[name] * 1e3:.3f} mV)"
              for name in sorted(drifts) if drifts[name] > limit]
    if moving:
        raise MeasureError(
            f"not settled, drift over the last {int(cycles)} cycles exceeds "
            f"{limit * 1e3:.3f} mV at: {', '.join(moving)}")
    return drifts


# Settling judgement

# Limits for a node voltage, in V: drift over the judged window, a flat trend
# difference, the move left to go, and the resolution below which a trend
# difference counts as zero.
VOLTAGE_LIMITS = {"drift": 2e-3, "flat": 0.5e-3, "remaining": 5e-3, "resolution": 0.05e-3}

# The same limits for the core's current, as fractions of its scale, in the
# ratio of the 0.5 % drift limit to the 2 mV one.
CURRENT_LIMITS = {"drift": 5e-3, "flat": 1.25e-3, "remaining": 12.5e-3, "resolution": 0.125e-3}

SHRINK_RATIO = 0.8
TREND_POINTS = 5
TREND_CYCLES = 10

# A move left is extrapolated with the latest ratio of steps, but never above
# this one, so a trend that doesn't shrink still gets a finite move left
RATIO_CAP = 0.9


@dataclass
class Settling:
    name: str
    drift: float
    means: list
    trend: str
    remaining: float
    settled: bool
    score: float
    unit: str
    limits: dict = None

    def scaled(self):
        return (1e3, "mV") if self.unit == "V" else (1e2, "%")

    def failures(self):
        """What failed, each with its number and limit."""
        if self.limits is None:
            return []
        scale, unit = self.scaled()
        found = []
        if not self.drift < self.limits["drift"]:
            found.append(f"drift {scale * self.drift:.3g} {unit} (limit "
                         f"{scale * self.limits['drift']:.3g} {unit})")
        if self.trend not in ("flat", "shrinking"):
            means = ", ".join(f"{scale * m:.4g}" for m in self.means)
            found.append(f"trend {self.trend} ({means} {unit})")
        if not abs(self.remaining) < self.limits["remaining"]:
            found.append(f"{scale * self.remaining:.3g} {unit} left (limit "
                         f"{scale * self.limits['remaining']:.3g} {unit})")
        return found

    def describe(self):
        scale, unit = self.scaled()
        means = ", ".join(f"{scale * m:.4g}" for m in self.means)
        text = (f"{self.name}: drift {scale * self.drift:.3g} {unit}, trend {self.trend} "
                f"({means}), {scale * self.remaining:.3g} {unit} left")
        failed = self.failures()
        if failed:
            text += f"; failed on {', '.join(failed)}"
        return text


def trend_means(time, values, period, points=TREND_POINTS, cycles=TREND_CYCLES, skip=0.25):
    """Means over a few whole cycles, at points spaced evenly across the run.

    The first quarter of the run is skipped. A continued run restarts the
    match's inductor from its operating point, not from its current at the
    end of the run before, and the kick takes about 0.1 us to leave the
    small calibrator stores."""
    time = _check_time(time)
    values = _check_values(time, values)
    period = _check_number(period, "period")
    if points < 4:
        raise MeasureError(f"a trend needs at least 4 points, got {points}")
    span = time[-1] - time[0]
    block = cycles * period
    first_end = time[0] + skip * span + block
    if first_end >= time[-1] or (time[-1] - first_end) / (points - 1) < block:
        raise MeasureError(
            f"record of {span / period:.1f} cycles is too short for {points} trend points "
            f"of {cycles} cycles")
    ends = np.linspace(first_end, time[-1], points)
    edges = np.concatenate([[end - block, end] for end in ends])
    integral = _integral(time, values, edges).reshape(points, 2)
    return (integral[:, 1] - integral[:, 0]) / block


def judge_trend(means, limits):
    """Classify a trend of means and extrapolate the move left to go (signed)."""
    means = np.asarray(means, dtype=float)
    if means.ndim != 1 or means.size < 4 or not np.all(np.isfinite(means)):
        raise MeasureError(f"a trend needs at least 4 finite means, got {means.tolist()}")
    differences = np.diff(means)
    flat = bool(np.all(np.abs(differences) < limits["flat"]))

    # Steps below the resolution count as zero
    steps = np.where(np.abs(differences) < limits["resolution"], 0.0, differences)
    moving = np.flatnonzero(steps)
    if moving.size == 0:
        return "flat", True, 0.0
    head = steps[:moving[-1] + 1]
    resolved = moving[-1] < steps.size - 1

    # One direction throughout, so extrapolate as a geometric series
    if np.all(np.sign(head) == np.sign(head[0])) and np.all(head != 0):
        ratios = head[1:] / head[:-1]
        if resolved:
            if np.all(ratios < SHRINK_RATIO):
                return "shrinking", True, 0.0
            return ("flat", True, 0.0) if flat else ("uneven", False, 0.0)

        # The latest ratio extrapolates, because the slowest pole rules the end of a run
        latest = float(ratios[-1])
        ratio = min(latest, RATIO_CAP)
        left = float(head[-1] * ratio / (1 - ratio))
        if np.all(ratios < SHRINK_RATIO):
            return "shrinking", True, left

        # Steps that grow every time are never flat, however small
        if np.all(ratios > 1):
            return "growing", False, left
        if flat:
            return "flat", True, left
        return ("slowing" if latest >= SHRINK_RATIO else "uneven"), False, left

    # Turns round, so bound the move by the steps since the last turn
    turns = np.flatnonzero(np.sign(steps[1:]) * np.sign(steps[:-1]) < 0)
    recent = differences[turns[-1] + 1:] if turns.size else differences
    left = float(np.max(np.abs(recent)))
    return ("flat" if flat else "turning"), flat, left


def judge_node(name, time, values, period, limits, cycles=200, unit="V", scale=1.0):
    time = _check_time(time)
    values = _check_values(time, values, name)
    scale = _check_number(scale, f"scale of {name}")
    if scale <= 0:
        raise MeasureError(f"scale of {name} must be positive, got {scale}")
    window_means = cycle_means(time, values, period, cycles) / scale
    spread = float(window_means.max() - window_means.min())
    means = trend_means(time, values, period) / scale
    trend, trend_ok, left = judge_trend(means, limits)
    settled = (spread < limits["drift"] and trend_ok and abs(left) < limits["remaining"])
    score = max(spread / limits["drift"], abs(left) / limits["remaining"],
                1.0 if not trend_ok else 0.0)
    return Settling(name, spread, means.tolist(), trend, left, settled, score, unit,
                    dict(limits))


def judge_settling(time, nodes, period, currents=None, cycles=200):
    """Judge every node voltage and current of a held run; give each verdict.

    currents maps a name to (values, scale), and its limits are fractions of
    that scale."""
    if not nodes:
        raise MeasureError("no nodes given to the settling judgement")
    verdicts = []
    for name in sorted(nodes):
        try:
            verdicts.append(judge_node(name, time, nodes[name], period, VOLTAGE_LIMITS, cycles))
        except MeasureError as error:
            raise MeasureError(f"node {name}: {error}") from None
    for name in sorted(currents or {}):
        values, scale = currents[name]
        try:
            verdicts.append(judge_node(name, time, values, period, CURRENT_LIMITS, cycles,
                                       unit="A", scale=scale))
        except MeasureError as error:
            raise MeasureError(f"current {name}: {error}") from None
    return verdicts


def worst(verdicts):
    if not verdicts:
        raise MeasureError("no verdicts to pick the worst from")
    return max(verdicts, key=lambda verdict: (verdict.score, verdict.name))


# Rail net current

def slope(time, values, period, cycles=200):
    """Least-squares slope of the cycle means over the window, in units per second."""
    means = cycle_means(time, values, period, cycles)
    centres = (np.arange(means.size) + 0.5) * _check_number(period, "period")
    return float(np.polyfit(centres, means, 1)[0])


def rail_net_current(time, rail, period, capacitance, load_current, store_current=None,
                     limit=0.02, cycles=200):
    """Net current into the rail, which must stay within limit of the load current."""
    capacitance = _check_number(capacitance, "rail capacitance")
    load_current = _check_number(load_current, "load current")
    if capacitance <= 0:
        raise MeasureError(f"rail capacitance must be positive, got {capacitance} F")
    if load_current <= 0:
        raise MeasureError(f"load current must be positive, got {load_current} A")
    net = capacitance * slope(time, rail, period, cycles)
    if store_current is not None:
        net += cycle_mean(time, store_current, period, cycles)
    if abs(net) > limit * load_current:
        raise MeasureError(
            f"rail net current {net:.4g} A is {100 * abs(net) / load_current:.3g} % of the "
            f"load current {load_current:.4g} A, more than {100 * limit:.3g} %, so the free "
            "run is still moving away from its starting point")
    return net


# Power and efficiency

def available_power(dbm):
    dbm = _check_number(dbm, "source power")
    return 1e-3 * 10 ** (dbm / 10)


def source_amplitude(dbm, resistance=50.0):
    resistance = _check_number(resistance, "source resistance")
    if resistance <= 0:
        raise MeasureError(f"source resistance must be positive, got {resistance}")
    return math.sqrt(8 * resistance * available_power(dbm))


def load_power(time, voltage, current, period, cycles=200):
    time = _check_time(time)
    voltage = _check_values(time, voltage, "load voltage")
    current = _check_values(time, current, "load current")
    return cycle_mean(time, voltage * current, period, cycles)


def pce(time, voltage, current, available, period, cycles=200):
    available = _check_number(available, "available power")
    if available <= 0:
        raise MeasureError(f"available power must be positive, got {available} W")
    power = load_power(time, voltage, current, period, cycles)
    if power <= 0:
        raise MeasureError(
            f"load power is {power:.6e} W, not positive "
            "(reversed current sign or a dead rectifier)")
    return 100 * power / available


def power_budget(time, source, port, rf, series_current, resistor_drops, output_power,
                 available, period, resistance=50.0, cycles=200, tolerance=0.01):
    """Split the available power into reflected, coil loss and core input.

    source is the open-circuit source voltage behind the port resistance, port
    the port voltage, rf the core's input, series_current the current from the
    match into the core, and resistor_drops (drop, ohms) pairs of the match's
    lossy elements. The parts must add up to the available power within
    tolerance of it."""
    time = _check_time(time)
    source = _check_values(time, source, "source voltage")
    port = _check_values(time, port, "port voltage")
    rf = _check_values(time, rf, "core input voltage")
    series_current = _check_values(time, series_current, "series current")
    available = _check_number(available, "available power")
    output_power = _check_number(output_power, "output power")
    resistance = _check_number(resistance, "port resistance")
    if available <= 0 or resistance <= 0:
        raise MeasureError("available power and port resistance must be positive")
    if not resistor_drops:
        raise MeasureError("the match has no lossy element to count")

    # The reflected wave is what the port adds to the incident half of the source
    reflected = cycle_mean(time, (port - source / 2) ** 2, period, cycles) / resistance
    coil = 0.0
    for drop, ohms in resistor_drops:
        ohms = _check_number(ohms, "match resistance")
        if ohms <= 0:
            raise MeasureError(f"match resistance must be positive, got {ohms}")
        coil += cycle_mean(time, _check_values(time, drop, "resistor drop") ** 2,
                           period, cycles) / ohms
    core = cycle_mean(time, rf * series_current, period, cycles)
    if core <= 0:
        raise MeasureError(
            f"core input power is {core:.4g} W, not positive (reversed current sign?)")
    residual = available - reflected - coil - core
    if abs(residual) > tolerance * available:
        raise MeasureError(
            f"power budget does not close: reflected {reflected:.4g}, coil {coil:.4g} and "
            f"core {core:.4g} W leave {residual:.4g} W of the available {available:.4g} W")
    return {"reflected": reflected / available, "coil": coil / available,
            "core_in": core, "core_efficiency": output_power / core,
            "residual": residual / available}


# Core input

def fundamental(time, values, frequency, cycles=200, name="values"):
    """Complex amplitude of one DFT bin at frequency over the last cycles.

    The record is taken as linear between samples, as the cycle means take
    it, and each segment is integrated exactly, so a constant leaks nothing
    into the bin. A cosine A cos(wt + p) gives A exp(jp)."""
    time = _check_time(time)
    values = _check_values(time, values, name)
    frequency = _check_number(frequency, "frequency")
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    t0, t1 = window(time, 1 / frequency, cycles)

    # Samples inside the window and its interpolated edges
    inside = (time > t0) & (time < t1)
    points = np.concatenate(([t0], time[inside], [t1]))
    samples = np.interp(points, time, values)

    # Each linear segment against exp(-jwt), in closed form
    omega = 2 * math.pi * frequency
    turn = np.exp(-1j * omega * (points - t0))
    start, end = turn[:-1], turn[1:]
    low, rise = samples[:-1], np.diff(samples)
    width = np.diff(points)
    area = np.sum(1j * low * (end - start) / omega + 1j * rise * end / omega
                  + rise * (end - start) / (width * omega ** 2))
    return complex(2 * area * np.exp(-1j * omega * t0) / (t1 - t0))


def core_input(time, voltage, current, frequency, shunt=0.0, cycles=200):
    """R_in and C_in in parallel, from the fundamentals of the input voltage and
    of the current into the input, less the current of a shunt capacitance
    that sits between the current's meter and the input.

    A negative R_in means the input gives power back at the fundamental, or
    that the current's sign is swapped."""
    shunt = _check_number(shunt, "shunt capacitance")
    if shunt < 0:
        raise MeasureError(f"shunt capacitance must not be negative, got {shunt}")
    phasor = fundamental(time, voltage, frequency, cycles, "input voltage")
    flow = fundamental(time, current, frequency, cycles, "input current")
    omega = 2 * math.pi * frequency
    flow -= 1j * omega * shunt * phasor
    if abs(phasor) < 1e-9:
        raise MeasureError(f"input voltage has no fundamental at {frequency:.4g} Hz "
                           f"({abs(phasor):.3g} V)")
    admittance = flow / phasor
    if admittance.real == 0:
        raise MeasureError("input conductance is zero, so R_in is unbounded")
    return {"r_in": 1 / admittance.real, "c_in": admittance.imag / omega,
            "v_peak": abs(phasor), "i_peak": abs(flow)}


# Held-rail operating point

def operating_point(rails, core, load, log_load=False):
    """Rail where the core current falls through the load current.

    With log_load the load current is interpolated on a log scale, which
    suits a clamp whose current grows by decades over the held bracket.
    """
    rails = np.asarray(rails, dtype=float)
    core = np.asarray(core, dtype=float)
    load = np.asarray(load, dtype=float)

    # Check the held points
    if not (rails.ndim == core.ndim == load.ndim == 1):
        raise MeasureError("held rails, core and load currents must be flat lists")
    if not (rails.size == core.size == load.size):
        raise MeasureError(
            f"unequal lengths: {rails.size} rails, {core.size} core currents, "
            f"{load.size} load currents")
    if rails.size < 2:
        raise MeasureError(f"{rails.size} held rail points, at least 2 are needed")
    for name, values in (("rail", rails), ("core current", core), ("load current", load)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"held {name} values hold nan or inf")
    if np.unique(rails).size != rails.size:
        raise MeasureError(f"repeated held rail values: {rails.tolist()}")

    # Find the falling crossing
    order = np.argsort(rails)
    rails = rails[order]
    surplus = (core - load)[order]
    crossings = [i for i in range(rails.size - 1) if surplus[i] > 0 and surplus[i + 1] <= 0]
    if not crossings:
        points = ", ".join(f"{rail:.4g} V: {value:.4g} A" for rail, value in zip(rails, surplus))
        raise MeasureError(
            f"no crossing, the core surplus does not fall from positive to negative "
            f"over the held rails ({points})")
    if len(crossings) > 1:
        raise MeasureError(
            f"{len(crossings)} crossings over the held rails, the operating point is ambiguous")
    i = crossings[0]
    if not log_load:
        fraction = surplus[i] / (surplus[i] - surplus[i + 1])
        return float(rails[i] + fraction * (rails[i + 1] - rails[i]))

    # Bisect the surplus with the load taken as exponential in the rail
    core, load = core[order], load[order]
    if load[i] <= 0 or load[i + 1] <= 0:
        raise MeasureError(
            f"load currents {load[i]:.4g} and {load[i + 1]:.4g} A must be positive "
            "for a log-scale crossing")

    def left(fraction):
        current = core[i] + fraction * (core[i + 1] - core[i])
        return current - load[i] * (load[i + 1] / load[i]) ** fraction

    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if left(middle) > 0:
            low = middle
        else:
            high = middle
    return float(rails[i] + (low + high) / 2 * (rails[i + 1] - rails[i]))


def confirm(free_rail, crossing, tolerance=0.01):
    free_rail = _check_number(free_rail, "free-running rail")
    crossing = _check_number(crossing, "crossing")
    if crossing <= 0:
        raise MeasureError(f"crossing must be a positive rail voltage, got {crossing}")
    error = abs(free_rail - crossing) / crossing
    if abs(free_rail - crossing) > tolerance * crossing:
        raise MeasureError(
            f"free-running rail {free_rail:.6g} V is {100 * error:.3f} % from the "
            f"crossing {crossing:.6g} V, more than {100 * tolerance:.3f} %")
    return error


# Worst values

def largest(values):
    if not values:
        raise MeasureError("no values to pick the largest from")
    best_name = None
    best_value = None
    for name in sorted(values):
        value = _check_number(values[name], f"value of {name}")
        if best_name is None or abs(value) > abs(best_value):
            best_name, best_value = name, value
    return best_name, best_value


def _from(time, values, t0):
    if t0 is None:
        return values
    t0 = _check_number(t0, "start time")
    if not time[0] <= t0 <= time[-1]:
        raise MeasureError(
            f"start time {t0:.6e} lies outside the record {time[0]:.6e} to {time[-1]:.6e}")
    later = values[time > t0]
    return np.concatenate(([np.interp(t0, time, values)], later))


def peak_abs(time, waveforms, t0=None):
    time = _check_time(time)
    if not waveforms:
        raise MeasureError("no waveforms given for the peak")
    peaks = {}
    for name, values in waveforms.items():
        values = _check_values(time, values, name)
        peaks[name] = float(np.max(np.abs(_from(time, values, t0))))
    return peaks


def lowest_ratio(time, numerator, denominator, t0):
    time = _check_time(time)
    numerator = _from(time, _check_values(time, numerator, "numerator"), t0)
    denominator = _from(time, _check_values(time, denominator, "denominator"), t0)
    if np.any(denominator <= 0):
        raise MeasureError(
            f"denominator is not positive from t0 = {t0} s on "
            f"(lowest {denominator.min():.6g})")
    return float(np.min(numerator / denominator))
