"""ngspice runs of the command benches and the figures that they print."""

import math
import os
import re
import subprocess


class SpiceError(Exception):
    pass


def environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ.get("SIGNOFF_DIR", ".")
    except KeyError as error:
        raise SpiceError(f"{error.args[0]} is not set")


def run(deck_text, folder, name):
    """Runs the deck as NAME.sp in folder, keeps NAME.log, and returns what ngspice printed."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise SpiceError(f"ngspice failed on {name}.sp (exit {done.returncode}), see {name}.log")
    return done.stdout


def figures(log):
    """Every finite 'name = number' line of a log."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                found[match.group(1)] = value
    return found


# "name = value" lines, and the wider ones that .meas prints ("name = value at= ...")
RUN_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
RUN_LOGS = ("run.log", "post.log", "command.log")


def run_figures(folder):
    """Every figure that a signoff run's deck, post script or command printed, by name, in print order."""
    found = {}
    for name in RUN_LOGS:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = RUN_FIGURE.match(line)
                if not match:
                    continue
                try:
                    found.setdefault(match.group(1), []).append(float(match.group(2)))
                except ValueError:
                    continue
    return found
