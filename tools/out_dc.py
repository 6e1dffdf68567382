"""Runs the output DC deck with probes on the core's own devices.

usage: out_dc.py DECK   (a command bench: reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST)

The extracted core renumbers its devices, so the cascodes and diodes are found by their nets
in whichever netlist runs: a cascode has its gate on nbc, pc or nc, a diode has its gate on
its drain, and its copies share that gate.
"""

import os
import sys

import spice
from netlist import NetlistError, expand_deck, flatten, read_subcircuits, read_text

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CASCODE_GATES = ("nbc", "pc", "nc")
SUPPLIES = ("vdd", "vss")
CORE = "xtb.xdut.xcore"
MARKER = "* core probes"
FIGURES = ("pin", "lp", "bp", "hp", "br", "ap", "zl", "casc", "diode_vds")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(Exception):
    pass


def core_devices(text, top="dido_core"):
    try:
        devices = [d for d in flatten(read_subcircuits(text), top, CORE) if d["model"] in MOS]
    except NetlistError as error:
        raise BenchError(str(error))
    if not devices:
        raise BenchError(f"{top} has no transistor")
    for device in devices:
        device["probe"] = f"@n.{device['path']}.n{device['model']}"
        device["d"], device["g"], device["s"] = device["nodes"][:3]
    return devices


def probes(devices):
    """Control lines that print casc_RANGE_mv and diode_vds_RANGE_mv at the operating point."""
    cascodes = [d for d in devices if d["g"] in CASCODE_GATES]
    diodes = [d for d in devices if d["model"] == MOS[1] and d["g"] == d["d"] and d["g"] not in SUPPLIES]
    pairs = [(diode, copy) for diode in diodes for copy in devices
             if copy["model"] == MOS[1] and copy["g"] == diode["g"] and copy["d"] != copy["g"]]
    if not cascodes or not pairs:
        raise BenchError("no cascode or no diode with copies found in the core")

    # drain and source may come out of extraction either way round
    lines = ["let least = 1e3"]
    for device in cascodes:
        p = device["probe"]
        lines.append(f"let m = 1e3*(abs({p}[vds]) - abs({p}[vdss]))")
        lines.append("let least = (m lt least)*m + (m ge least)*least")
    lines.append('echo "casc_{$range}_mv = $&least"')
    lines.append("let worst = 0")
    for diode, copy in pairs:
        lines.append(f"let m = 1e3*abs(abs({diode['probe']}[vds]) - abs({copy['probe']}[vds]))")
        lines.append("let worst = (m gt worst)*m + (m le worst)*worst")
    lines.append('echo "diode_vds_{$range}_mv = $&worst"')
    return ["  " + line for line in lines]


def build_deck(deck_text, header, netlist_path, devices):
    if MARKER not in deck_text:
        raise BenchError(f"the deck has no line '{MARKER}'")
    try:
        lines = expand_deck(deck_text, header, netlist_path, ROOT)
    except NetlistError as error:
        raise BenchError(str(error))
    out = []
    for line in lines:
        if line.strip() == MARKER:
            out += probes(devices)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def read_figures(log):
    found = spice.figures(log)
    wanted = [f"{name}_{r}_{'mv' if name in ('casc', 'diode_vds') else 'na'}"
              for r in ("hi", "lo") for name in FIGURES]
    missing = [w for w in wanted if w not in found]
    if missing:
        raise BenchError("no figure " + ", ".join(missing))
    return {w: found[w] for w in wanted}


def main(argv):
    if len(argv) != 1:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    try:
        header, netlist_path, folder = spice.environment()
    except spice.SpiceError as error:
        print(f"out_dc: {error}", file=sys.stderr)
        return 2
    try:
        deck = build_deck(read_text(argv[0]), header, netlist_path, core_devices(read_text(netlist_path)))
        figures = read_figures(spice.run(deck, folder, "out_dc"))
    except (BenchError, NetlistError, spice.SpiceError) as error:
        print(f"out_dc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
