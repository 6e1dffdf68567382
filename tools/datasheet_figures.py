#!/usr/bin/env python3
"""Run the benches behind the datasheet's figures and write their tables.

Usage: python3 tools/datasheet_figures.py [OUTPUT.rst]
"""
import datetime
import math
import os
import re
import statistics
import sys
import tomllib

from records import commit, list_table, signoff_sim
from spice import run_figures

CONFIG = "signoff/biquad.toml"
BUILD = "build/figures"
TARGET = "doc/records/datasheet_figures.rst"
CORNERS = ("tt", "ss_cold", "ff_hot")
RANGES = (("hi", "100 kHz"), ("lo", "10 kHz"))
OUTPUTS = ("lp", "bp", "hp", "br", "ap")
SAMPLES = 30
BLOCKS = (("bias", "Bias tree (dido_bias)"), ("docf", "Current follower (dido_docf)"),
          ("core", "Core (dido_core)"), ("total", "Whole circuit, from vdd"))
PHOTODIODES = ("1p", "10p")

ROW = re.compile(r"^row ([\w.+-]+), ([^:]+): (.*)$")
SCHEMATIC = re.compile(r"Schematic of ([\w, ]+); runs in")


class Run:
    """One signoff sim run: its command, exit, missed rows and the figures of each case, in print order."""

    def __init__(self, bench, corner, samples=0):
        self.bench, self.corner = bench, corner
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + (["--samples", str(samples)] if samples else [])
        out = os.path.join(BUILD, f"{bench}_{corner}")
        _, code, stdout, _ = signoff_sim(self.command, out)

        self.missed = []
        self.schematic = []
        for line in stdout.splitlines():
            match = ROW.match(line)
            if match and not match.group(2).startswith(("met", "measured")):
                self.missed.append(match.group(1))
            match = SCHEMATIC.search(line)
            if match:
                self.schematic = [name.strip() for name in match.group(1).split(",")]
        # signoff sim exits 1 when a row misses, so only an exit that no missed row explains is a failure
        self.failed = code != 0 and not (code == 1 and self.missed)
        self.cases = read_cases(os.path.join(out, "spec", bench))
        self.absent = []
        if not self.cases:
            self.failed = True

    def value(self, name, case=None, index=0):
        """The value printed under name in one case (the nominal run by default), in print order."""
        values = self.cases.get(case or self.corner, {}).get(name, [])
        if len(values) > index:
            return values[index]
        self.absent.append(name if case is None else f"{name} ({case})")
        return None

    def samples(self, name):
        prefix = f"{self.corner}_sample_"
        found = [figures[name][0] for case, figures in self.cases.items() if case.startswith(prefix) and name in figures]
        if not found:
            self.absent.append(f"{name} of the samples")
        return found


def read_cases(folder):
    if not os.path.isdir(folder):
        return {}
    return {case: run_figures(os.path.join(folder, case)) for case in sorted(os.listdir(folder))}


def number(value, scale=1.0):
    """Three significant digits, never in exponent form."""
    if value is None:
        return "none"
    value *= scale
    if value == 0:
        return "0"
    return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


def section(title, text, runs, header, rows, widths):
    """A titled table with the runs that made it, their netlists and anything that went wrong."""
    lines = [title, "-" * len(title), ""] + text + [""]
    command = " ".join(runs[0].command)
    at = ""
    if len(runs) > 1:
        command = command.replace(f"--corner {runs[0].corner}", "--corner CORNER")
        corners = [run.corner for run in runs]
        at = f" at {', '.join(corners[:-1])} and {corners[-1]}"
    lines.append(f"Made by ``{command}``{at} ({netlists(runs)}).")
    lines.append("")
    lines += list_table(header, rows, widths)
    for run in runs:
        if run.failed:
            lines += [f"**The run at {run.corner} failed** (see {BUILD}/{run.bench}_{run.corner}.log).", ""]
        if run.absent:
            lines += [f"**The run at {run.corner} printed no** {', '.join(run.absent)}.", ""]
        if run.missed:
            lines += [f"At {run.corner} the run misses the rows {', '.join(run.missed)}.", ""]
    return lines


def extracted_cells():
    with open(CONFIG, "rb") as handle:
        return [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]


def netlists(runs):
    drawn = [cell for cell in extracted_cells() if not any(cell in run.schematic for run in runs)]
    if not drawn:
        return "every block from its schematic"
    return ", ".join(drawn) + " extracted from its layout, the other blocks from their schematics"


# the tables

def supply_table(run):
    rows = [[label] + [number(run.value(f"{block}_{r}_ua")) for r, _ in RANGES] for block, label in BLOCKS]
    text = ["Each block's current is read from a zero-volt source between vdd and the block's supply pin,",
            "which the bench puts into the top level. The input carries the mean of the rows of each range",
            "(30 nA and 3 nA), and the current is averaged over the second half of a transient. The bench",
            "reference is fed from its own supply and is not included."]
    return section("Supply current of each block", text, [run],
                   ["Block", "100 kHz range (uA)", "10 kHz range (uA)"], rows, [30, 15, 15])


def output_dc_table(run):
    rows = []
    counts = set()
    for r, label in RANGES:
        for output in OUTPUTS:
            values = run.samples(f"{output}_{r}_na")
            counts.add(len(values))
            if len(values) > 1:
                spread = [statistics.mean(values), statistics.stdev(values), min(values), max(values)]
            else:
                spread = [None] * 4
            rows.append([output, label, number(run.value(f"{output}_{r}_na"))] + [number(v) for v in spread])
    if counts != {SAMPLES}:
        run.absent.append(f"{SAMPLES} samples of every output")
    text = ["DC of each output at zero input, less the current that the photodiode shunt feeds the pin",
            "where an output passes it (lp, br and ap). The nominal column is the circuit without",
            f"mismatch. The other columns are over the {', '.join(map(str, sorted(counts)))} mismatch samples,",
            "with the sample standard deviation."]
    return section("Output DC at zero input", text, [run],
                   ["Output", "Range", "Nominal (nA)", "Mean (nA)", "Std dev (nA)", "Min (nA)", "Max (nA)"],
                   rows, [8, 10, 12, 12, 12, 12, 12])


def overload_table(runs):
    rows = []
    for run in runs:
        for r, label in RANGES:
            rows.append([run.corner, label] + [number(run.value(name.format(r))) for name in
                        ("pin_margin_{}_mv", "settle_{}_us", "recover_{}_us", "recover_ratio_{}")])
    text = ["A 300 nA overload is held for 290 us on top of an in-range step (30 nA in the 100 kHz range,",
            "3 nA in the 10 kHz range), with the photodiode shunt to ground. The pin margin is vdd less the",
            "highest pin voltage during the overload. Settling and recovery are the times for lp to stay",
            "within 2% of the in-range step, after the step and after the overload ends."]
    return section("Recovery from overload", text, runs,
                   ["Corner", "Range", "Pin margin (mV)", "Step settling (us)", "Recovery (us)",
                    "Recovery over settling"], rows, [10, 10, 12, 12, 12, 12])


def input_range_table(runs):
    rows = [[run.corner, label] + [number(run.value(name)) for name in (f"{r}_na", f"pin_{r}_na", f"gain_{r}")]
            for run in runs for r, label in RANGES]
    text = ["The DC input is swept upward from zero. lp must stay within 1% of the straight line through",
            "its values at zero input and at the rows' mean (30 nA and 3 nA). The pin limit is the input",
            "at which the pin has risen 20 mV above its voltage at that mean. The gain is that of lp",
            "between zero and the mean."]
    return section("Input range", text, runs,
                   ["Corner", "Range", "lp within 1% up to (nA)", "Pin limit (nA)", "lp gain"],
                   rows, [10, 10, 14, 14, 10])


def loop_table(runs):
    rows = []
    for run in runs:
        for index, (r, label) in enumerate(RANGES):
            row = [run.corner, label]
            for cpd in PHOTODIODES:
                case = f"{run.corner}_cpd_{cpd}"
                row += [number(run.value("pm_deg", case, index)), number(run.value("fu", case, index), 1e-3)]
            rows.append(row)
    text = ["The follower's local loop is broken at the gate of its common-gate device, and the return",
            "ratio is taken from a voltage and a current injection. The input carries the rows' mean."]
    return section("Current follower loop", text, runs,
                   ["Corner", "Range", "Margin, 1 pF (deg)", "Crossover, 1 pF (kHz)",
                    "Margin, 10 pF (deg)", "Crossover, 10 pF (kHz)"], rows, [10, 10, 12, 12, 12, 12])


def main(argv):
    target = argv[0] if argv else TARGET
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    revision = commit()
    os.makedirs(BUILD, exist_ok=True)

    supply = Run("idd_blocks", "tt")
    output_dc = Run("out_dc", "tt", SAMPLES)
    overload = [Run("overload", corner) for corner in CORNERS]
    input_range = [Run("input_range", corner) for corner in CORNERS]
    loop = [Run("cf_loop", corner) for corner in CORNERS]

    lines = [
        ".. generated by make datasheet-figures (python3 tools/datasheet_figures.py); do not edit by hand",
        "",
        "Datasheet figures",
        "=================",
        "",
        "The figures below are simulated with the kit's models in ngspice, on the whole circuit with",
        "the bench's reference, photodiode and next-stage loads. The runs were made on",
        f"{started} at commit {revision}.",
        "",
    ]
    lines += supply_table(supply)
    lines += output_dc_table(output_dc)
    lines += overload_table(overload)
    lines += input_range_table(input_range)
    lines += loop_table(loop)

    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    print(f"datasheet_figures: wrote {target}")
    failed = [f"{run.bench} at {run.corner}" for run in [supply, output_dc] + overload + input_range + loop
              if run.failed or run.absent]
    if failed:
        print(f"datasheet_figures: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
