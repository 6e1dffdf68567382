"""Band-pass current around the range step of a settle-bench run, with its one-period amplitude.

Usage: python3 tools/plot_step.py RUN_FOLDER OUTPUT.png   (RUN_FOLDER holds settle.txt)
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

BEFORE = 50e-6
AFTER = 150e-6
BAND = 0.02


def read_settle(path):
    """Record of a settling run with its band-pass current, step time, one-period amplitude and
    settling time; raises measure.MeasureError on a missing or garbled file."""
    record = measure.read_table(path)
    time = measure.column(record, "time", path)
    bp = measure.column(record, "s_bp", path)
    start = float(measure.column(record, "tstep", path)[0])
    freq = float(measure.column(record, "ftone", path)[0])
    amplitude = measure.quadrature_amplitude(time, bp, freq)
    return record, time, bp, start, amplitude, measure.settling_time(time, bp, freq, start, BAND)


def main(folder, target):
    try:
        _, time, bp, start, amplitude, settled = read_settle(os.path.join(folder, "settle.txt"))
    except measure.MeasureError as error:
        sys.exit(f"plot_step: {error}")
    final = amplitude[-1]

    shown = (time >= start - BEFORE) & (time <= start + AFTER)
    micro = 1e6 * (time[shown] - start)
    figure, axis = plt.subplots(figsize=(8, 4.5))
    axis.plot(micro, 1e9 * bp[shown], color="tab:blue", linewidth=0.8, label="bp")
    axis.plot(micro, 1e9 * amplitude[shown], color="tab:orange", label="amplitude over one period")
    axis.plot(micro, -1e9 * amplitude[shown], color="tab:orange")
    for edge in (1 - BAND, 1 + BAND, -1 + BAND, -1 - BAND):
        axis.axhline(1e9 * edge * final, color="grey", linestyle=":", linewidth=0.8)
    axis.axvline(0, color="black", linewidth=0.8)
    axis.axvline(1e6 * settled, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"within {100 * BAND:g}% after {1e6 * settled:.1f} us")
    axis.set_xlim(-1e6 * BEFORE, 1e6 * AFTER)
    axis.set_xlabel("time after the range steps to 100 kHz (us)")
    axis.set_ylabel("band-pass current (nA)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
