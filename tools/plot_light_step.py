"""Band-pass current and the canceller's sink around the light step of the 100 kHz range.

Usage: python3 tools/plot_light_step.py RUN_FOLDER OUTPUT.png
RUN_FOLDER is the corner folder of an acl_step run (build/plots/acl_step/spec/acl_step/tt), which
holds settle_hi.txt.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure
from plot_step import BAND, read_settle

BEFORE = 50e-6
AFTER = 1e-3


def main(folder, target):
    path = os.path.join(folder, "settle_hi.txt")
    try:
        record, time, bp, start, amplitude, settled = read_settle(path)
        sink = measure.column(record, "sink", path)
    except measure.MeasureError as error:
        sys.exit(f"plot_light_step: {error}")
    final = amplitude[-1]

    # widen the window when the amplitude settles later than the usual span
    after = max(AFTER, 1.1 * settled)
    shown = (time >= start - BEFORE) & (time <= start + after)
    micro = 1e6 * (time[shown] - start)
    figure, axis = plt.subplots(figsize=(8, 4.5))
    axis.plot(micro, 1e9 * bp[shown], color="tab:blue", linewidth=0.5, label="bp")
    axis.plot(micro, 1e9 * amplitude[shown], color="tab:orange", label="amplitude over one period")
    axis.plot(micro, -1e9 * amplitude[shown], color="tab:orange")
    for edge in (1 - BAND, 1 + BAND, -1 + BAND, -1 - BAND):
        axis.axhline(1e9 * edge * final, color="grey", linestyle=":", linewidth=0.8)
    axis.axvline(0, color="black", linewidth=0.8)
    axis.axvline(1e6 * settled, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"within {100 * BAND:g}% after {1e6 * settled:.0f} us")
    axis.set_xlim(-1e6 * BEFORE, 1e6 * after)

    # room below the tone for the legend, where the sink has risen
    axis.set_ylim(-3.2e9 * final, 1.8e9 * final)
    axis.set_xlabel("time after the light step, 100 kHz range (us)")
    axis.set_ylabel("band-pass current (nA)")
    axis.grid(True, alpha=0.3)

    # sink on its own scale
    right = axis.twinx()
    right.plot(micro, 1e6 * sink[shown], color="tab:green", label="canceller sink")
    right.set_ylabel("sink current (uA)")
    lines = axis.get_legend_handles_labels()
    extra = right.get_legend_handles_labels()
    axis.legend(lines[0] + extra[0], lines[1] + extra[1], loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
