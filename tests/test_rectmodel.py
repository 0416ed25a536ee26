"""Rectifier model tests."""

import math
import re
import shutil
import subprocess
from dataclasses import fields
from pathlib import Path

import numpy as np
import pytest

from bairn import rectmodel
from bairn.measure import MeasureError
from bairn.rectmodel import FitError, ModelError, Parameters
from wrdata import write_wrdata

ROOT = Path(__file__).parent.parent
SOURCE = ROOT / "model" / "bairn_rectifier.va"
FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY

# Held points as the model bench takes them: three powers, two rails each,
# one of them close enough to the -16 dBm knee that the soft term counts
KNOWN = Parameters(gain=42.0, v_stage=0.08, p_sat=2.3e-4, r_ref=150e3, beta=0.43718)
HELD = [(dbm, rail) for dbm in (-16, -10, 0) for rail in (0.6, 1.2)]

# Parameters far from the defaults, so a card that is not read shows up
CUSTOM = Parameters(stages=3, gain=38.0, v_stage=-0.05, p_sat=3e-4, r_ref=90e3, beta=0.8,
                    p_ref=50e-6, v_soft=0.03)
SWEEP_POWERS = (-16, -10, 0)
SWEEP = (0.0, 3.6, 0.01)

# Below this the twin and the model differ by rounding alone, since
# ln(1 + e) keeps few bits of a tiny e
CURRENT_FLOOR = 1e-18


def known_points(params=KNOWN):
    return [(dbm, rail, float(rectmodel.current(dbm, rail, params))) for dbm, rail in HELD]


def held_waveform(path, mean, cycles=230, points_per_cycle=40):
    # Add ripple at the RF frequency and its harmonic, which whole cycles average out
    time = np.arange(cycles * points_per_cycle + 1) * (PERIOD / points_per_cycle)
    phase = 2 * math.pi * FREQUENCY * time
    values = mean * (1 + 0.8 * np.sin(phase + 0.3) + 0.2 * np.cos(2 * phase))
    write_wrdata(path, time, {"i(vhold)": values})
    return path


def bound(text):
    return math.inf if text == "inf" else float(text)


def verilog_parameters():
    """Default and range of every parameter line of the Verilog-A source."""
    pattern = re.compile(
        r"parameter\s+(integer|real)\s+(\w+)\s*=\s*(\S+)\s+"
        r"from\s+([\[(])\s*(\S+?)\s*:\s*(\S+?)\s*([\])])\s*;")
    found = {}
    for line in SOURCE.read_text().splitlines():
        if "parameter" not in line:
            continue
        match = pattern.search(line)
        assert match, f"unparsed parameter line: {line.strip()}"
        kind, name, default, open_low, low, high, close_high = match.groups()
        found[name] = {
            "integer": kind == "integer",
            "default": float(default),
            "range": (bound(low), bound(high), open_low == "[", close_high == "]"),
        }
    return found


# Model source

def test_twin_defaults_and_ranges_match_the_verilog_a():
    found = verilog_parameters()
    defaults = Parameters()
    assert set(found) == {field.name for field in fields(Parameters)}
    for name, entry in found.items():
        assert entry["default"] == getattr(defaults, name), name
        assert entry["range"] == rectmodel.RANGES[name], name
    assert found["stages"]["integer"]
    assert rectmodel.SOFTPLUS_SWITCH == 40.0
    assert "argument > 40" in SOURCE.read_text()


def test_model_is_continuous_time_only():
    # Drop comments first, so prose may name what the code must not use
    code = re.sub(r"//.*", "", SOURCE.read_text())
    for word in ("cross", "above", "timer", "transition", "idtmod", "absdelay", "slew",
                 "last_crossing", "initial_step", "final_step"):
        assert not re.search(rf"\b{word}\b", code), word
    assert "@" not in code


# Python twin

def test_current_below_the_knee_is_the_thevenin_line():
    params = Parameters()
    power = 1e-3 * 10 ** (-10 / 10)
    v_open = 4 * (2 * 45 * math.sqrt(power) / (1 + math.sqrt(power / 1.0)) - 0.1)
    volts = np.array([0.0, 0.5, 1.0, 2.0])
    expected = (v_open - volts) / 130e3
    assert rectmodel.current(-10, volts, params) == pytest.approx(expected, rel=1e-12)

    # Check R's power law away from the reference power
    assert rectmodel.resistance(0, params) == pytest.approx(130e3 * 0.1 ** 0.5, rel=1e-12)
    assert rectmodel.resistance(-20, params) == pytest.approx(130e3 * 10 ** 0.5, rel=1e-12)


def test_current_at_the_knee_and_above():
    params = Parameters()
    v_open = float(rectmodel.open_voltage(-10, params))
    at_knee = float(rectmodel.current(-10, v_open, params))
    assert at_knee == pytest.approx(0.02 / 130e3 * math.log(2), rel=1e-12)

    # Check that it falls smoothly and never goes below zero
    volts = np.linspace(v_open - 0.2, v_open + 2.0, 500)
    values = rectmodel.current(-10, volts, params)
    assert np.all(values >= 0)
    assert np.all(np.diff(values) <= 0)
    assert values[-1] < 1e-20


def test_current_takes_a_huge_argument_without_overflow():
    params = Parameters(v_soft=1e-6)
    with np.errstate(over="raise", invalid="raise", divide="raise"):
        value = float(rectmodel.current(-10, 0.5, params))
    v_open = float(rectmodel.open_voltage(-10, params))
    assert value == pytest.approx((v_open - 0.5) / 130e3, rel=1e-12)


def test_current_broadcasts_power_against_voltage():
    params = Parameters()
    grid = rectmodel.current(np.array([-16, -10, 0])[:, None], np.linspace(0, 2, 5), params)
    assert grid.shape == (3, 5)
    assert grid[1, 2] == pytest.approx(float(rectmodel.current(-10, 1.0, params)), rel=1e-15)


@pytest.mark.parametrize("change, message", [
    ({"stages": 0}, r"stages = 0 is outside \[1:inf\)"),
    ({"stages": 2.5}, r"stages must be a whole number"),
    ({"gain": 0.0}, r"gain = 0 is outside \(0:inf\)"),
    ({"r_ref": -1.0}, r"r_ref = -1 is outside"),
    ({"v_soft": 0.0}, r"v_soft = 0 is outside"),
    ({"beta": 2.5}, r"beta = 2.5 is outside \[0:2\]"),
    ({"gain": math.nan}, r"gain is nan"),
])
def test_parameters_out_of_range_fail(change, message):
    params = Parameters(**{**Parameters().__dict__, **change})
    with pytest.raises(ModelError, match=message):
        rectmodel.current(-10, 1.0, params)


def test_card_names_every_parameter():
    card = CUSTOM.card("rect")
    assert card == (".model rect bairn_rectifier stages=3 gain=38.0 v_stage=-0.05 "
                    "p_sat=0.0003 r_ref=90000.0 beta=0.8 p_ref=5e-05 v_soft=0.03")


# Fit

def test_fit_gives_back_known_parameters():
    result = rectmodel.fit(known_points())
    for name in ("gain", "v_stage", "p_sat", "r_ref", "beta"):
        assert getattr(result.params, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6), name
    assert result.params.stages == 4
    assert result.worst() < 1e-6
    assert result.model == pytest.approx([point[2] for point in known_points()], rel=1e-6)


def test_fit_of_doubled_currents_halves_r_ref():
    doubled = [(dbm, rail, 2 * value) for dbm, rail, value in known_points()]
    result = rectmodel.fit(doubled)
    assert result.params.r_ref == pytest.approx(KNOWN.r_ref / 2, rel=1e-6)
    assert result.params.r_ref != pytest.approx(KNOWN.r_ref, rel=0.1)
    assert result.params.gain == pytest.approx(KNOWN.gain, rel=1e-6)


def test_fit_reports_a_point_off_the_model():
    points = known_points()
    dbm, rail, value = points[2]
    points[2] = (dbm, rail, 2 * value)
    result = rectmodel.fit(points)
    assert result.worst() > 0.05
    assert result.errors.shape == (len(points),)
    assert result.errors == pytest.approx(result.model / result.points[:, 2] - 1)


def test_fit_of_swapped_sign_fails():
    negated = [(dbm, rail, -value) for dbm, rail, value in known_points()]
    with pytest.raises(FitError, match=r"not positive.*reversed sign"):
        rectmodel.fit(negated)


def test_fit_refuses_one_negative_point():
    points = known_points()
    dbm, rail, value = points[4]
    points[4] = (dbm, rail, -value)
    with pytest.raises(FitError, match=r"at 0 dBm and 0.6 V is not positive"):
        rectmodel.fit(points)


def test_fit_error_is_a_value_error():
    assert issubclass(FitError, ValueError)


@pytest.mark.parametrize("points, message", [
    (lambda: known_points()[:4], r"4 held points, at least 5"),
    (lambda: [], r"shape"),
    (lambda: [(-10, 0.6, 1e-6), (-10, 1.2, 5e-7), (-10, 0.9, 8e-7), (-10, 0.3, 1e-6),
              (-10, 0.4, 9e-7)],
     r"cover 1 power, at least 3"),
    (lambda: known_points()[:2] + [(-10, math.nan, 1e-6)] + known_points()[3:],
     r"held point 3 holds nan"),
    (lambda: known_points()[:5] + [(0, 1.2, math.inf)], r"held point 6 holds nan or inf"),
    (lambda: [(dbm, 0.3, float(rectmodel.current(dbm, 0.3, KNOWN)))
              for dbm in (-12, -9, -6, -3, 0)],
     r"do not separate"),
    (lambda: [(-10, 0.6, "lots")] * 5, r"must be \(dbm, rail, current\) numbers"),
], ids=["three_points", "no_points", "one_power", "nan", "inf", "one_rail", "text"])
def test_fit_refuses_bad_points(points, message):
    with pytest.raises(FitError, match=message):
        rectmodel.fit(points())


def test_fit_refuses_a_soft_knee_that_is_not_positive():
    with pytest.raises(FitError, match=r"v_soft = 0 is outside"):
        rectmodel.fit(known_points(), v_soft=0.0)


def test_fit_refuses_a_negative_gain():
    # Make the currents grow as the power falls, which only a negative gain fits
    points = [(dbm, rail, 1e-5 * 10 ** (-dbm / 20) * (2.0 - rail))
              for dbm in (-16, -10, 0) for rail in (0.6, 1.2)]
    with pytest.raises(FitError, match=r"fitted gain .* not positive|fitted r_ref"):
        rectmodel.fit(points)


# Held-rail points

def test_held_points_average_the_last_cycles(tmp_path):
    runs = []
    for index, (dbm, rail) in enumerate(HELD):
        mean = float(rectmodel.current(dbm, rail, KNOWN))
        path = held_waveform(tmp_path / f"held_{index}.txt", mean)
        runs.append((dbm, rail, path, "i(vhold)"))
    points = rectmodel.held_points(runs, PERIOD)
    assert [(dbm, rail) for dbm, rail, _ in points] == HELD
    assert [value for _, _, value in points] == pytest.approx(
        [value for _, _, value in known_points()], rel=1e-7)

    # Fit the model from the waveforms
    result = rectmodel.fit(points)
    assert result.params.r_ref == pytest.approx(KNOWN.r_ref, rel=1e-4)
    assert result.worst() < 1e-6


def test_held_points_missing_waveform_fails(tmp_path):
    good = held_waveform(tmp_path / "held_good.txt", 1e-5)
    runs = [(-10, 0.6, good, "i(vhold)"), (-10, 1.2, tmp_path / "held_m10_1v2.txt", "i(vhold)")]
    with pytest.raises(MeasureError, match=r"held_m10_1v2\.txt: waveform file is missing"):
        rectmodel.held_points(runs, PERIOD)


def garble_text_token(lines):
    values = lines[5].split()
    values[1] = values[1].replace("e", "O", 1)
    lines[5] = " ".join(values)


def garble_short_row(lines):
    lines[7] = lines[7].split()[0]


@pytest.mark.parametrize("garble, message", [
    (garble_text_token, r"line 6: non-numeric value"),
    (garble_short_row, r"line 8: 1 values where the header names 2"),
], ids=["text_token", "short_row"])
def test_held_points_garbled_waveform_fails(tmp_path, garble, message):
    path = held_waveform(tmp_path / "held_garbled.txt", 1e-5)
    lines = path.read_text().splitlines()
    garble(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"held_garbled\.txt " + message):
        rectmodel.held_points([(-10, 0.6, path, "i(vhold)")], PERIOD)


def test_held_points_wrong_vector_fails(tmp_path):
    path = held_waveform(tmp_path / "held.txt", 1e-5)
    with pytest.raises(MeasureError, match=r"no column for 'i\(vrail\)'"):
        rectmodel.held_points([(-10, 0.6, path, "i(vrail)")], PERIOD)


def test_held_points_short_record_fails(tmp_path):
    path = held_waveform(tmp_path / "held_short.txt", 1e-5, cycles=150)
    with pytest.raises(MeasureError, match=r"held_short\.txt: i\(vhold\): record holds 150"):
        rectmodel.held_points([(-10, 0.6, path, "i(vhold)")], PERIOD)


# Figures for plots

def test_pce_into_a_resistor_is_the_divider():
    params = Parameters()
    v_open = float(rectmodel.open_voltage(-10, params))
    volts = v_open * 50e3 / (50e3 + 130e3)
    expected = 100 * volts ** 2 / 50e3 / 100e-6
    assert rectmodel.pce(-10, 50e3, params) == pytest.approx(expected, rel=1e-9)


def test_charge_time_follows_the_rc_law():
    params = Parameters()
    v_open = float(rectmodel.open_voltage(-10, params))
    expected = 130e3 * 100e-9 * math.log(v_open / (v_open - 1.3))
    assert rectmodel.charge_time(-10, 100e-9, 1.3, params) == pytest.approx(expected, rel=1e-9)

    # Add a load, so the capacitor charges toward the divided voltage through both
    parallel = 130e3 * 1e6 / (130e3 + 1e6)
    target = v_open * 1e6 / (130e3 + 1e6)
    expected = parallel * 100e-9 * math.log(target / (target - 1.3))
    assert rectmodel.charge_time(-10, 100e-9, 1.3, params, load=1e6) == pytest.approx(
        expected, rel=1e-9)


def test_charge_time_past_the_stall_is_infinite():
    params = Parameters()
    assert rectmodel.charge_time(-16, 100e-9, 1.3, params, load=1e5) == math.inf
    with pytest.raises(ModelError, match=r"capacitance must be positive"):
        rectmodel.charge_time(-10, 0.0, 1.3, params)


# Compiled model against the twin

def sweep_name(dbm):
    return f"sweep_{dbm}.txt".replace("-", "m")


def sweep_deck(osdi):
    lines = [
        "* Rectifier model against its twin",
        ".model rect_default bairn_rectifier",
        CUSTOM.card("rect_custom"),
        "vpav pav 0 dc -10",
        "vout out 0 dc 0",
        "vdefault out_default out dc 0",
        "vcustom out_custom out dc 0",
        "ndefault pav out_default 0 rect_default",
        "ncustom pav out_custom 0 rect_custom",
        # Tighten the tolerances, since ngspice otherwise ends some points near
        # the knee on the current linearised at the point before
        ".options reltol=1e-12 abstol=1e-24",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    for dbm in SWEEP_POWERS:
        lines += [
            f"alter vpav dc={dbm}",
            "dc vout {} {} {}".format(*SWEEP),
            f"wrdata {sweep_name(dbm)} i(vdefault) i(vcustom) i(vpav)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    rows = path.read_text().splitlines()
    assert rows[0].split() == ["v-sweep", "i(vdefault)", "i(vcustom)", "i(vpav)"], rows[0]
    data = []
    for row in rows[1:]:
        values = [float(field) for field in row.split()]
        assert len(values) == 4, row
        data.append(values)
    return np.array(data)


def test_compiled_model_agrees_with_the_twin(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    # Compile the source as it stands
    osdi = tmp_path / "bairn_rectifier.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and osdi.is_file(), result.stdout + result.stderr

    # Sweep the output at three powers
    deck = tmp_path / "sweep.cir"
    deck.write_text(sweep_deck(osdi))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    for line in log.splitlines():
        assert not re.search(r"error|warning|unknown|can't|cannot", line, re.IGNORECASE), line

    # Compare every point
    count = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1
    for dbm in SWEEP_POWERS:
        data = read_sweep(tmp_path / sweep_name(dbm))
        assert data.shape == (count, 4), dbm
        volts = data[:, 0]
        assert np.all(data[:, 3] == 0), "the power input draws current"
        assert volts == pytest.approx(np.linspace(SWEEP[0], SWEEP[1], count), abs=1e-9)
        for column, params in ((1, Parameters()), (2, CUSTOM)):
            twin = rectmodel.current(dbm, volts, params)
            assert data[:, column].max() > 1e-7, (dbm, params)
            assert data[:, column] == pytest.approx(twin, rel=1e-6, abs=CURRENT_FLOOR), (dbm, params)
