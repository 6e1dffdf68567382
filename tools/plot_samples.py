"""Band-pass f0 against Q of every mismatch sample, both ranges, at each corner.

Usage: python3 tools/plot_samples.py RUNS OUTPUT.png   (RUNS holds ac_hi_CORNER and ac_lo_CORNER)
"""
import csv
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "biquad.limits.toml")
CORNERS = (("tt", "tab:blue", "o"), ("ss_cold", "tab:green", "v"), ("ff_hot", "tab:red", "^"))
RANGES = (("ac_hi", "f0_100k", "q_100k", "100 kHz range"), ("ac_lo", "f0_10k", "q_10k", "10 kHz range"))


def limits(names):
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    missing = [name for name in names if name not in rows or "min" not in rows[name] or "max" not in rows[name]]
    if missing:
        sys.exit(f"plot_samples: no window for {', '.join(missing)} in {LIMITS}")
    return {name: (rows[name]["min"], rows[name]["max"]) for name in names}


def samples(folder, f0_row, q_row):
    """f0 and Q of each sample of one run, paired by sample."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        sys.exit(f"plot_samples: {path} missing")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] in (f0_row, q_row) and "sample" in record["where"]:
                values.setdefault(record["where"], {})[record["row"]] = float(record["value"])
    pairs = [(each[f0_row], each[q_row]) for each in values.values() if len(each) == 2]
    if not pairs or len(pairs) != len(values):
        sys.exit(f"plot_samples: {path} does not pair f0 and Q by sample")
    return pairs


def main(runs, target):
    windows = limits([name for _, f0_row, q_row, _ in RANGES for name in (f0_row, q_row)])
    figure, axes = plt.subplots(1, 2, figsize=(8, 4.5))
    for axis, (bench, f0_row, q_row, title) in zip(axes, RANGES):
        (f0_low, f0_high), (q_low, q_high) = windows[f0_row], windows[q_row]
        axis.add_patch(Rectangle((f0_low, q_low), f0_high - f0_low, q_high - q_low, fill=False,
                                 linestyle="--", edgecolor="black", label="limits"))
        shown = []
        for corner, colour, marker in CORNERS:
            pairs = samples(os.path.join(runs, f"{bench}_{corner}"), f0_row, q_row)
            axis.scatter([f0 for f0, _ in pairs], [q for _, q in pairs], s=14, color=colour, marker=marker,
                         label=f"{corner} ({len(pairs)})")
            shown += pairs

        # the window with a margin, widened to any sample outside it
        span, height = f0_high - f0_low, q_high - q_low
        axis.set_xlim(min([f0_low - 0.1 * span] + [f0 for f0, _ in shown]),
                      max([f0_high + 0.1 * span] + [f0 for f0, _ in shown]))
        axis.set_ylim(min([q_low - 0.15 * height] + [q for _, q in shown]),
                      max([q_high + 0.15 * height] + [q for _, q in shown]))
        axis.set_title(title)
        axis.set_xlabel("band-pass f0 (kHz)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("band-pass Q")
    axes[1].legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
