"""Limiter loop bench tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from bairn import limloop
from bairn.limloop import LoopError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(-3, 8, 221)


def injections(forward, driver, load):
    """Both injections of a loop whose driver gives forward*v_gate into driver||load."""
    # Voltage injection: v_gate - v_drive = 1, and the break current is shared
    gate_v = driver / (driver + forward + load)
    drive_v = gate_v - 1
    # Current injection of 1 A at the drive side with the break closed
    node = 1 / (driver + forward + load)
    break_i = load * node
    return drive_v, gate_v, break_i


def two_pole(frequency, dc_gain, first, second):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


# Loop gain from the two injections

def test_loop_gain_of_a_loaded_driver():
    # A driver as loaded as its load makes voltage injection alone read twice the loop gain
    forward, driver, load = 100.0, 1.0, 1.0
    drive_v, gate_v, break_i = injections(forward, driver, load)
    gain = limloop.loop_gain([drive_v], [gate_v], [break_i])
    assert gain[0] == pytest.approx(forward / (driver + load))
    assert (-drive_v / gate_v) == pytest.approx(101)


def test_loop_gain_with_capacitive_load():
    s = 2j * math.pi * FREQUENCY
    forward, driver, load = 2e-3, 1e-6, 1e-12 * s
    drive_v, gate_v, break_i = injections(forward, driver, load)
    gain = limloop.loop_gain(drive_v, gate_v, break_i)
    assert gain == pytest.approx(forward / (driver + load))


def test_open_break_fails():
    with pytest.raises(LoopError, match="not closed"):
        limloop.loop_gain([0.5], [0.5], [0.0])


# Phase margin

def test_two_pole_margin():
    gain = two_pole(FREQUENCY, 1000.0, 10.0, 10e3)
    crossings = limloop.phase_margin(FREQUENCY, gain)
    assert len(crossings) == 1
    at, margin = crossings[0]

    # Solve the crossing exactly for comparison
    exact = 1e4
    for _ in range(60):
        magnitude = abs(two_pole(np.array([exact]), 1000.0, 10.0, 10e3))[0]
        exact *= magnitude ** 0.5
    expected = 180 - math.degrees(math.atan(exact / 10) + math.atan(exact / 10e3))
    assert at == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_margin_tracks_the_second_pole():
    # A second pole at a tenth of the crossing costs about 84 degrees more than one ten times above it
    wide = limloop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000.0, 1.0, 1e4))[0][1]
    narrow = limloop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000.0, 1.0, 1e2))[0][1]
    assert wide > 80
    assert narrow < 20


def test_positive_feedback_fails():
    gain = -two_pole(FREQUENCY, 1000.0, 10.0, 10e3)
    with pytest.raises(LoopError, match="not negative"):
        limloop.phase_margin(FREQUENCY, gain)


def test_gain_below_one_fails():
    gain = two_pole(FREQUENCY, 0.5, 10.0, 10e3)
    with pytest.raises(LoopError, match="no unity-gain crossing"):
        limloop.phase_margin(FREQUENCY, gain)


def test_crossing_beyond_the_sweep_fails():
    gain = two_pole(FREQUENCY, 1e12, 10.0, 1e9)
    with pytest.raises(LoopError, match="no unity-gain crossing was found"):
        limloop.phase_margin(FREQUENCY, gain)


def test_rising_again_at_the_end_fails():
    gain = two_pole(FREQUENCY, 1000.0, 10.0, 10e3)
    gain[-1] = 2.0
    with pytest.raises(LoopError, match="last crossing"):
        limloop.phase_margin(FREQUENCY, gain)


def test_falling_frequency_fails():
    gain = two_pole(FREQUENCY, 1000.0, 10.0, 10e3)
    with pytest.raises(LoopError, match="rising"):
        limloop.phase_margin(FREQUENCY[::-1], gain)


def test_every_crossing_is_given():
    # A gain that dips below 1 and comes back crosses three times
    gain = two_pole(FREQUENCY, 1000.0, 10.0, 10e3)
    gain = np.where((FREQUENCY > 1e3) & (FREQUENCY < 3e3), gain * 1e-3, gain)
    crossings = limloop.phase_margin(FREQUENCY, gain)
    assert len(crossings) == 3


# Operating point from the held-rail sweep

def sweep_columns():
    rail = np.linspace(1.6, 2.0, 201)
    shunt = 1e-9 * np.exp((rail - 1.6) / 0.02)
    return {"rail": rail, "shunt": shunt, "total": shunt + 30e-9, "tap": rail / 2}


def test_operating_point_inverts_the_sweep():
    columns = sweep_columns()
    for target in (1e-6, 500e-6):
        feed, voltages = limloop.operating_point(columns, target)
        expected = 1.6 + 0.02 * math.log(target / 1e-9)
        assert voltages["rail"] == pytest.approx(expected, abs=1e-6)
        assert voltages["tap"] == pytest.approx(expected / 2, abs=1e-6)
        assert feed == pytest.approx(target + 30e-9)
        assert "shunt" not in voltages and "total" not in voltages


def test_current_out_of_the_sweep_fails():
    with pytest.raises(LoopError, match="0 times"):
        limloop.operating_point(sweep_columns(), 1.0)


def test_current_that_folds_back_fails():
    columns = sweep_columns()
    columns["shunt"] = np.concatenate([columns["shunt"][:150], columns["shunt"][100:151]])
    with pytest.raises(LoopError, match="2 times"):
        limloop.operating_point(columns, columns["shunt"][120])


def test_shunt_current_within_two_percent_passes():
    limloop.check_shunt("v", 0.99e-6, 1e-6)
    limloop.check_shunt("i", 505e-6, 500e-6)


@pytest.mark.parametrize("current", [0.97e-6, 1.03e-6, -1e-6, 7.8e-13, float("nan")])
def test_shunt_current_off_the_set_value_fails(current):
    with pytest.raises(LoopError, match="not 1 uA within 2%"):
        limloop.check_shunt("v", current, 1e-6)


# Bench copy of the limiter

def test_copy_of_the_product_limiter_breaks_only_the_shunt_gate():
    text = (ROOT / "circuits" / "limiter.sp").read_text()
    copy = limloop.broken_copy(text)
    lines = limloop.logical_lines(copy)
    assert lines[0] == ".subckt limiter_broken rail vss drive shunt_gate shunt_drain"
    assert lines[-1] == ".ends limiter_broken"
    shunt = [line for line in lines if line.startswith("xshunt")]
    assert shunt == ["xshunt shunt_drain shunt_gate vss vss sg13_hv_nmos w=100u l=0.5u ng=10"]
    original = limloop.logical_lines(text)
    assert len(lines) == len(original)
    changed = [(a, b) for a, b in zip(original, lines) if a != b]
    assert len(changed) == 3
    nets = limloop.inner_nets(copy)
    assert "tap" in nets and "foot" in nets
    assert "drive" not in nets and "rail" not in nets


def test_missing_shunt_fails():
    text = ".subckt limiter rail vss\nxother rail drive vss vss sg13_hv_nmos w=1u l=1u\n.ends\n"
    with pytest.raises(LoopError, match="0 instances named xshunt"):
        limloop.broken_copy(text)


def test_shunt_on_another_gate_fails():
    text = ".subckt limiter rail vss\nxshunt rail sum vss vss sg13_hv_nmos w=1u l=1u\n.ends\n"
    with pytest.raises(LoopError, match="gate on drive"):
        limloop.broken_copy(text)


def test_missing_limiter_fails():
    with pytest.raises(LoopError, match="no .subckt limiter"):
        limloop.broken_copy(".subckt reference rail vref nbias vss\n.ends\n")


def test_unclosed_limiter_fails():
    text = ".subckt limiter rail vss\nxshunt rail drive vss vss sg13_hv_nmos w=1u l=1u\n"
    with pytest.raises(LoopError, match="not closed"):
        limloop.broken_copy(text)


# Waveform files

def test_good_file_is_read():
    columns = limloop.read_columns(CASES / "limloop_good.txt", ["hertz", "drive_im"])
    assert columns["hertz"] == pytest.approx([1, 10, 100])
    assert columns["drive_im"] == pytest.approx([-0.01, -0.03, -0.05])


@pytest.mark.parametrize("name, message", [
    ("limloop_short_row.txt", "not 3 numbers"),
    ("limloop_nan.txt", "not 3 numbers"),
    ("limloop_text_token.txt", "not 3 numbers"),
    ("limloop_missing.txt", "cannot read"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(LoopError, match=message):
        limloop.read_columns(CASES / name, ["hertz", "drive_re"])


def test_missing_column_fails():
    with pytest.raises(LoopError, match="no single column gate_re"):
        limloop.read_columns(CASES / "limloop_good.txt", ["hertz", "gate_re"])


def test_printed_value_must_be_single():
    assert limloop.printed("v(rail_v) = 1.7071e+00\n", "v(rail_v)") == pytest.approx(1.7071)
    with pytest.raises(LoopError, match="2 times"):
        limloop.printed("v(rail_v) = 1\nv(rail_v) = 2\n", "v(rail_v)")
    with pytest.raises(LoopError, match="0 times"):
        limloop.printed("v(rail_i) = 1\n", "v(rail_v)")


# Bench outside signoff

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert limloop.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
