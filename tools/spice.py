"""ngspice runs of the command benches and the figures that they print."""

import math
import os
import re
import subprocess


class SpiceError(Exception):
    pass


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
