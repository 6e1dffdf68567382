"""Subcircuits of a SPICE netlist, flattened to their devices."""

import os
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def spice_value(text, scope):
    text = text.strip("{}'")
    if text in scope:
        return scope[text]
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_subcircuits(text, folder=None, cells=None):
    """Every .subckt of the text, and of its includes where folder is given, in lower case."""
    cells = {} if cells is None else cells
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".include" and folder is not None:
            path = os.path.join(folder, line.split()[1])
            try:
                with open(path) as handle:
                    read_subcircuits(handle.read(), os.path.dirname(path), cells)
            except OSError as error:
                raise NetlistError(f"cannot read {path}: {error.strerror}")
        elif words[0] == ".subckt":
            current = cells[words[1]] = {
                "ports": [w for w in words[2:] if "=" not in w],
                "defaults": dict(w.split("=", 1) for w in words[2:] if "=" in w),
                "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current["lines"].append(words)
    return cells


def flatten(cells, top, prefix=""):
    """Devices of top with their full paths, their nets and their numeric parameters.

    A port of top keeps its name, an inner net is named path:net after the subcircuit it lies in.
    """
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(name, path, nets, scope):
        for words in cells[name]["lines"]:
            nodes = [w for w in words[1:] if "=" not in w]
            given = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            model, nodes = nodes[-1], nodes[:-1]
            inner = f"{path}.{words[0]}" if path else words[0]
            local = [nets.get(n, f"{path}:{n}") for n in nodes]
            if model in cells:
                defaults = cells[model]["defaults"]
                inner_scope = {k: spice_value(v, {}) for k, v in defaults.items() if "{" not in v}
                inner_scope.update({k: spice_value(v, scope) for k, v in given.items() if k in defaults})
                walk(model, inner, dict(zip(cells[model]["ports"], local)), inner_scope)
            else:
                values = {}
                for key in ("w", "l", "ng"):
                    if key in given:
                        values[key] = spice_value(given[key], scope)
                devices.append({"path": inner, "model": model, "nodes": local, **values})

    walk(top, prefix, {p: p for p in cells[top]["ports"]}, {})
    return devices


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")


def top_level(root):
    """The top level's own subcircuit, without the includes of the cells that signoff supplies."""
    text = read_text(os.path.join(root, "cells", "dido_biquad.sp"))
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def expand_deck(deck_text, header, netlist_path, root, top_text=None):
    """Deck lines with the top level's include replaced by signoff's header, its netlist and the
    top level itself (or top_text), and the deck's own includes by their paths under benches/."""
    top_text = top_level(root) if top_text is None else top_text
    out = []
    for line in deck_text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".include") and "dido_biquad.sp" in lowered:
            out += [f".include {header}", f".include {netlist_path}", top_text]
        elif lowered.startswith(".include"):
            name = line.split(None, 1)[1].strip()
            out.append(f".include {os.path.join(root, 'benches', name)}")
        else:
            out.append(line)
    return out
