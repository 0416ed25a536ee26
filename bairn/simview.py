"""Front-end simulation with progress."""

import math
import os
import re
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from .rfbench import CYCLES, FRONTEND

CONFIG = "signoff/bairn.toml"
BENCH = "frontend"
CORNER = "tt"
OUT = Path("build/sim")
POLL_SECONDS = 1.0
QUIET_SECONDS = 60.0

PROGRESS_PREFIX = "rfbench: "
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) =(.*)")

# Figures of the frontend bench, each with its unit and what it tells the user
MEANINGS = (
    ("charge_ua", "uA",
     f"Net current into the {FRONTEND['store']}F storage capacitor at {FRONTEND['dbm']} dBm "
     f"with the flag high, from a rail precharged to {FRONTEND['rail']} V. Positive means "
     "the rail keeps charging (function_tt_charge)."),
    ("pg_min_frac", "",
     "Lowest flag level over the rail, the lower of the two figures below. 0.9 or more "
     "means the flag stays asserted (function_tt_flag)."),
    ("pg_rf_frac", "",
     f"Lowest flag level over the rail in the last {CYCLES} RF cycles of the whole front end."),
    ("pg_settled_frac", "",
     f"Lowest flag level over the rail at the end of a {FRONTEND['monitor_stop'] * 1e6:.3g} us "
     "run of the monitor alone, started with the flag low at the lowest rail of the RF run, "
     "so a flag that only kept its starting state can't pass."),
    ("reflected_pct", "%", "Share of the available power reflected at the 50 ohm port."),
    ("coil_loss_pct", "%", "Share of the available power lost in the Q 20 coil of lmatch."),
    ("core_in_uw", "uW", "RF power that enters the rectifier core."),
    ("core_out_uw", "uW",
     "DC power that the core gives the rail (storage capacitor, on-chip capacitance, "
     "limiter and monitor)."),
    ("core_eff_pct", "%", "Core efficiency, DC power out over RF power in."),
    ("cpu_s", "s", "CPU time of every ngspice run of the bench."),
)


class FigureError(Exception):
    pass


def say(text):
    print(f"simview: {text}", flush=True)


def clock(seconds):
    whole = int(seconds)
    return f"{whole // 60:3d}:{whole % 60:02d}"


class LogFollower:
    """Whole lines added to a log since the last read."""

    def __init__(self, path):
        self.path = Path(path)
        self.seen = False
        self.identity = None
        self.offset = 0
        self.partial = b""

    def read(self, final=False):
        try:
            status = self.path.stat()
        except FileNotFoundError:
            return []
        self.seen = True

        # Start over on a log that was replaced or cut short
        identity = (status.st_dev, status.st_ino)
        if identity != self.identity or status.st_size < self.offset:
            self.identity, self.offset, self.partial = identity, 0, b""

        with self.path.open("rb") as handle:
            handle.seek(self.offset)
            chunk = handle.read()
        self.offset += len(chunk)
        pieces = (self.partial + chunk).split(b"\n")
        self.partial = pieces.pop()
        if final and self.partial:
            pieces.append(self.partial)
            self.partial = b""
        return [piece.decode("utf-8", errors="replace").rstrip("\r") for piece in pieces]


def is_progress(line):
    return bool(line.strip()) and FIGURE_LINE.fullmatch(line.rstrip()) is None


def read_figures(lines):
    """Figures printed as name = value, the last one printed under each name."""
    figures = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line.rstrip())
        if match:
            figures[match.group(1)] = match.group(2).strip()
    return figures


def figure_value(figures, name):
    if name not in figures:
        raise FigureError(f"{name} was not printed")
    text = figures[name]
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{name} reads {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} reads {text!r}")
    return value


def explain(figures):
    """Table lines for every explained figure, and what could not be read."""
    width = max(len(name) for name, _, _ in MEANINGS)
    lines = [f"  {'figure':<{width}}  {'value':<10}  meaning"]
    problems = []
    for name, unit, meaning in MEANINGS:
        try:
            shown = f"{figure_value(figures, name):.4g} {unit}".strip()
        except FigureError as error:
            problems.append(str(error))
            shown = "unread"
        lines.append(f"  {name:<{width}}  {shown:<10}  {meaning}")
    return lines, problems


def stop(process):
    """End the child's process group, which holds signoff and its simulators."""
    try:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait(timeout=10)
    except ProcessLookupError:
        pass
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()


def watch(command, log, poll=POLL_SECONDS, quiet=QUIET_SECONDS):
    """Run the command, show the log's progress, then the command's output and the figures."""
    log = Path(log)

    # Drop a log left by an earlier run, so that none of it is shown as new
    log.unlink(missing_ok=True)

    follower = LogFollower(log)
    lines = []
    start = last_news = time.monotonic()
    say(f"running {' '.join(command)}")
    say(f"following {log}")
    with tempfile.TemporaryFile() as output:
        try:
            process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            say(f"error: can't start {command[0]}: {error}")
            return 1
        try:
            while True:
                finished = process.poll() is not None
                fresh = follower.read(final=finished)
                now = time.monotonic()
                for line in fresh:
                    lines.append(line)
                    if is_progress(line):
                        print(f"{clock(now - start)}  {line.removeprefix(PROGRESS_PREFIX)}",
                              flush=True)
                        last_news = now
                if finished:
                    break

                # Show that the run is alive through a long simulation
                if now - last_news >= quiet:
                    state = "still running" if follower.seen else "no log yet"
                    print(f"{clock(now - start)}  ({state})", flush=True)
                    last_news = now
                time.sleep(poll)
        except KeyboardInterrupt:
            stop(process)
            say("interrupted, signoff stopped")
            return 130
        status = process.returncode
        output.seek(0)
        text = output.read().decode("utf-8", errors="replace")

    # Print signoff's own output first
    print()
    say(f"signoff ended after {clock(time.monotonic() - start).strip()} with status {status}:")
    print(text.rstrip())
    print()

    problems = []
    if not follower.seen:
        problems.append(f"the bench log {log} never appeared")
    table, unread = explain(read_figures(lines))
    problems += unread
    say(f"figures of {BENCH} at {CORNER}, as the bench printed them:")
    for line in table:
        print(line)
    for problem in problems:
        say(f"error: {problem}")
    if status != 0:
        say(f"error: signoff failed with status {status}")

        # Report a signal as the shell does, since a negative status would wrap
        return status if status > 0 else 128 - status
    if problems:
        say("error: some figures could not be read, so this run can't be relied on")
        return 1
    return 0


def main(argv):
    if argv:
        print("usage: python3 -m bairn.simview", file=sys.stderr)
        return 2
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--out", str(OUT)]
    return watch(command, OUT / "spec" / BENCH / CORNER / "command.log")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
