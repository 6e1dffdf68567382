"""Supply current of each block of the whole circuit, from probes on the blocks' own supply pins.

usage: idd_blocks.py DECK [FIGURE...]   (a command bench: reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST)
"""

import os
import sys

import spice
from netlist import NetlistError, expand_deck, read_text, top_level

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("bias", "docf", "core", "acl")
RANGES = ("hi", "lo")
SUM_TOLERANCE = 0.01


class BenchError(Exception):
    pass


def probed_top(top_text):
    """The top level with a zero-volt source between vdd and each block's supply pin (vprobe_BLOCK)."""
    lines = []
    inside = False
    probed = []
    for line in top_text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "dido_biquad"]:
            inside = True
        elif words[:2] == [".ends", "dido_biquad"]:
            inside = False
            lines += [f"vprobe_{block} vdd vdd_{block} 0" for block in probed]
        elif inside and words and words[0][0] in "xmrcdqv" and "vdd" in words[1:]:
            block = words[0][1:]
            if words[0][0] != "x" or block not in BLOCKS or words.count("vdd") != 1:
                raise BenchError(f"{words[0]} draws from vdd outside the probed blocks")
            line = " ".join("vdd_" + block if word.lower() == "vdd" else word for word in line.split())
            probed.append(block)
        lines.append(line)
    missing = [block for block in BLOCKS if block not in probed]
    if missing:
        raise BenchError("the top level has no block " + ", ".join("x" + block for block in missing))
    return "\n".join(lines)


def named_figures(log, names):
    """The figures that a deck of its own prints, each of which must be there."""
    found = spice.figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no figure " + ", ".join(missing))
    return {name: found[name] for name in names}


def read_figures(log):
    found = spice.figures(log)
    wanted = [f"{name}_{r}_ua" for r in RANGES for name in BLOCKS + ("total",)]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError("no figure " + ", ".join(missing))
    for r in RANGES:
        blocks = sum(found[f"{block}_{r}_ua"] for block in BLOCKS)
        total = found[f"total_{r}_ua"]
        if abs(blocks - total) > SUM_TOLERANCE * abs(total):
            raise BenchError(f"{r} range: the blocks draw {blocks:.4g} uA, the supply {total:.4g} uA")
    return {name: found[name] for name in wanted}


def main(argv):
    if not argv:
        print(__doc__.splitlines()[-1], file=sys.stderr)
        return 2
    try:
        header, netlist_path, folder = spice.environment()
    except spice.SpiceError as error:
        print(f"idd_blocks: {error}", file=sys.stderr)
        return 2
    try:
        top = probed_top(top_level(ROOT))
        deck = expand_deck(read_text(argv[0]), header, netlist_path, ROOT, top)
        log = spice.run("\n".join(deck) + "\n", folder, "idd_blocks")
        figures = named_figures(log, argv[1:]) if argv[1:] else read_figures(log)
    except (BenchError, NetlistError, spice.SpiceError) as error:
        print(f"idd_blocks: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
