"""Simulation progress view tests."""

import sys

import pytest

from bairn import simview
from bairn.simview import FigureError, LogFollower

GOOD_LOG = (
    "rfbench: frontend: -10 dBm available\n"
    "rfbench: running free\n"
    "reflected_pct = 5.30558\n"
    "coil_loss_pct = 33.0331\n"
    "core_in_uw = 61.3494\n"
    "core_out_uw = 15.8604\n"
    "core_eff_pct = 25.8526\n"
    "charge_ua = 10.1016\n"
    "pg_rf_frac = 1\n"
    "pg_settled_frac = 0.97\n"
    "pg_min_frac = 0.97\n"
    "cpu_s = 248.967\n"
)


def fake_signoff(tmp_path, body):
    """A child process that stands in for signoff and runs the Python body."""
    script = tmp_path / "fake_signoff.py"
    script.write_text(body)
    return [sys.executable, str(script)]


# Following a growing log

def test_missing_log_reads_nothing(tmp_path):
    follower = LogFollower(tmp_path / "command.log")
    assert follower.read() == []
    assert not follower.seen


def test_new_lines_only(tmp_path):
    log = tmp_path / "command.log"
    follower = LogFollower(log)
    log.write_text("rfbench: first\n")
    assert follower.read() == ["rfbench: first"]
    assert follower.seen
    assert follower.read() == []
    with log.open("a") as handle:
        handle.write("rfbench: second\nrfbench: third\n")
    assert follower.read() == ["rfbench: second", "rfbench: third"]


def test_partial_line_waits_for_its_end(tmp_path):
    log = tmp_path / "command.log"
    follower = LogFollower(log)
    log.write_text("rfbench: run")
    assert follower.read() == []
    with log.open("a") as handle:
        handle.write("ning free\ncharge_ua = 1")
    assert follower.read() == ["rfbench: running free"]
    assert follower.read(final=True) == ["charge_ua = 1"]


def test_replaced_log_starts_over(tmp_path):
    log = tmp_path / "command.log"
    follower = LogFollower(log)
    log.write_text("rfbench: old run, a long line\n")
    follower.read()
    log.unlink()
    log.write_text("rfbench: new\n")
    assert follower.read() == ["rfbench: new"]


def test_progress_lines():
    assert simview.is_progress("rfbench: running free")
    assert simview.is_progress("Traceback (most recent call last):")
    assert not simview.is_progress("charge_ua = 10.1")
    assert not simview.is_progress("   ")


# Picking figures out of name = value lines

def test_figures_from_a_log():
    figures = simview.read_figures(GOOD_LOG.splitlines())
    assert figures["charge_ua"] == "10.1016"
    assert simview.figure_value(figures, "charge_ua") == pytest.approx(10.1016)
    assert simview.figure_value(figures, "pg_min_frac") == pytest.approx(0.97)
    assert not any(name.startswith("rfbench") for name in figures)


def test_progress_and_code_lines_hold_no_figure():
    lines = ["rfbench: rail 1.55 V mean, x = 3",
             "    charge_ua = compute()",
             "rfbench: error: pg_min_frac = 0.5"]
    assert simview.read_figures(lines) == {}


def test_last_figure_stands():
    figures = simview.read_figures(["charge_ua = -2.5", "charge_ua = 3.5"])
    assert simview.figure_value(figures, "charge_ua") == 3.5


def test_negative_charge_keeps_its_sign():
    figures = simview.read_figures(["charge_ua = -0.25"])
    assert simview.figure_value(figures, "charge_ua") == -0.25


# Missing or garbled figures fail

def test_missing_figure_fails():
    with pytest.raises(FigureError, match="pg_min_frac was not printed"):
        simview.figure_value({"charge_ua": "1.0"}, "pg_min_frac")


@pytest.mark.parametrize("text", ["", "abc", "1.0.2", "nan", "inf", "10.1 uA"])
def test_garbled_figure_fails(text):
    figures = simview.read_figures([f"charge_ua = {text}"])
    with pytest.raises(FigureError, match="charge_ua"):
        simview.figure_value(figures, "charge_ua")


def test_table_lists_every_unread_figure():
    lines = GOOD_LOG.replace("pg_min_frac = 0.97", "pg_min_frac = garbled").splitlines()
    lines.remove("cpu_s = 248.967")
    table, problems = simview.explain(simview.read_figures(lines))
    assert len(table) == len(simview.MEANINGS) + 1
    assert any("pg_min_frac" in line and "unread" in line for line in table)
    assert len(problems) == 2
    assert any("pg_min_frac reads 'garbled'" in problem for problem in problems)
    assert any("cpu_s was not printed" in problem for problem in problems)


def test_table_of_a_whole_log():
    table, problems = simview.explain(simview.read_figures(GOOD_LOG.splitlines()))
    assert problems == []
    charge = next(line for line in table if line.strip().startswith("charge_ua"))
    assert "10.1 uA" in charge and "keeps charging" in charge


# Whole runs against a stand-in for signoff

def test_run_with_every_figure(tmp_path, capsys):
    log = tmp_path / "spec" / "command.log"
    command = fake_signoff(tmp_path, (
        "import pathlib, time\n"
        f"log = pathlib.Path({str(log)!r})\n"
        "log.parent.mkdir(parents=True)\n"
        f"lines = {GOOD_LOG!r}.splitlines(keepends=True)\n"
        "with log.open('w') as handle:\n"
        "    for line in lines:\n"
        "        handle.write(line)\n"
        "        handle.flush()\n"
        "        time.sleep(0.01)\n"
        "print('row function_tt_charge, from the stand-in')\n"))
    assert simview.watch(command, log, poll=0.02) == 0
    shown = capsys.readouterr().out
    assert "running free" in shown
    assert "row function_tt_charge, from the stand-in" in shown
    assert "error" not in shown


def test_failed_signoff_keeps_its_status(tmp_path, capsys):
    log = tmp_path / "command.log"
    command = fake_signoff(tmp_path, (
        "import pathlib, sys\n"
        f"pathlib.Path({str(log)!r}).write_text({GOOD_LOG!r})\n"
        "sys.exit(3)\n"))
    assert simview.watch(command, log, poll=0.02) == 3
    assert "signoff failed with status 3" in capsys.readouterr().out


def test_log_that_never_appears_fails(tmp_path, capsys):
    log = tmp_path / "command.log"
    command = fake_signoff(tmp_path, "print('nothing run')\n")
    assert simview.watch(command, log, poll=0.02) == 1
    assert "never appeared" in capsys.readouterr().out


def test_missing_figure_fails_the_run(tmp_path, capsys):
    log = tmp_path / "command.log"
    partial = GOOD_LOG.replace("pg_min_frac = 0.97\n", "")
    command = fake_signoff(tmp_path, (
        "import pathlib\n"
        f"pathlib.Path({str(log)!r}).write_text({partial!r})\n"))
    assert simview.watch(command, log, poll=0.02) == 1
    assert "pg_min_frac was not printed" in capsys.readouterr().out


def test_stale_log_is_not_shown(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text("rfbench: stale line from an earlier run\n" + GOOD_LOG)
    command = fake_signoff(tmp_path, "print('nothing run')\n")
    assert simview.watch(command, log, poll=0.02) == 1
    assert "stale line" not in capsys.readouterr().out


def test_missing_signoff_fails(tmp_path, capsys):
    command = [str(tmp_path / "no_such_signoff"), "sim"]
    assert simview.watch(command, tmp_path / "command.log", poll=0.02) == 1
    assert "can't start" in capsys.readouterr().out


def test_killed_signoff_fails(tmp_path, capsys):
    log = tmp_path / "command.log"
    command = fake_signoff(tmp_path, (
        "import os, pathlib, signal\n"
        f"pathlib.Path({str(log)!r}).write_text({GOOD_LOG!r})\n"
        "os.kill(os.getpid(), signal.SIGTERM)\n"))
    assert simview.watch(command, log, poll=0.02) == 128 + 15
    assert "signoff failed" in capsys.readouterr().out
