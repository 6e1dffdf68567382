"""Band-pass f0 against the mean photocurrent, canceller off and on, both ranges.

Usage: python3 tools/plot_f0_mean.py RUN_FOLDER OUTPUT.png
RUN_FOLDER is the corner folder of an f0_mean run (build/plots/f0_mean/spec/f0_mean/tt), which holds
the AC files f0_mean_RANGE_MEAN.txt and f0_acl_RANGE_MEAN.txt.
"""
import glob
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FormatStrFormatter

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

RANGES = (("hi", "100 kHz range"), ("lo", "10 kHz range"))
MODES = (("mean", "canceller off", "tab:blue", "o"), ("acl", "canceller on", "tab:red", "s"))
SPAN = 0.1


def points(folder, mode, name):
    """f0 in kHz at each mean in nA, ascending."""
    found = {}
    for path in glob.glob(os.path.join(folder, f"f0_{mode}_{name}_*.txt")):
        match = measure.MEAN_FILE.fullmatch(os.path.basename(path))
        if not match:
            continue
        try:
            columns = measure.read_table(path)
            freq = measure.column(columns, "frequency", path).real
            bp = measure.column(columns, "s_bp", path)
        except measure.MeasureError as error:
            sys.exit(f"plot_f0_mean: {error}")
        try:
            f0, _ = measure.band_pass_f0_q(freq, bp)
        except measure.MeasureError as error:
            sys.exit(f"plot_f0_mean: {path}: {error}")
        found[float(match.group(3))] = f0 / 1e3
    if len(found) < 2:
        sys.exit(f"plot_f0_mean: fewer than two files f0_{mode}_{name}_MEAN.txt in {folder}")
    return sorted(found.items())


def main(folder, target):
    figure, axes = plt.subplots(1, 2, figsize=(8, 4.5))
    for axis, (name, title) in zip(axes, RANGES):
        curves = {mode: points(folder, mode, name) for mode, _, _, _ in MODES}
        row_mean = measure.ROW_MEAN_NA[name]
        reference = dict(curves["mean"]).get(row_mean)
        if reference is None:
            sys.exit(f"plot_f0_mean: no file f0_mean_{name}_{row_mean:g}.txt in {folder}")

        # An f0 more than a tenth off the row mean's, as at the largest means without the canceller,
        # is marked on the panel's edge with its value, to keep the slope near the row mean legible.
        low, high = (1 - SPAN) * reference, (1 + SPAN) * reference
        for mode, label, colour, marker in MODES:
            means, f0 = zip(*curves[mode])
            inside = [value if low <= value <= high else math.nan for value in f0]
            axis.plot(means, inside, color=colour, marker=marker, markersize=4, label=label)
            for mean, value in zip(means, f0):
                if low <= value <= high:
                    continue
                edge = low if value < low else high
                axis.plot(mean, edge, color=colour, marker="v" if value < low else "^", markersize=8,
                          clip_on=False)
                axis.annotate(f"{value:.3g} kHz", (mean, edge), textcoords="offset points",
                              xytext=(-6, 4 if value < low else -12), ha="right", fontsize=8,
                              color=colour)

        axis.axvline(row_mean, color="grey", linestyle="--", linewidth=0.8)
        axis.annotate(f"row mean, {row_mean:g} nA", (row_mean, high), textcoords="offset points",
                      xytext=(4, -12), fontsize=8, color="grey")
        axis.set_xscale("log")
        axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_ylim(low, high)
        axis.set_title(title)
        axis.set_xlabel("mean photocurrent (nA)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("band-pass f0 (kHz)")
    axes[1].legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
