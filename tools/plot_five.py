"""Plot the five responses of a five-bench run: gain and phase of each output against frequency.

Usage: python3 tools/plot_five.py RUN_FOLDER OUTPUT.png
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import measure


def main(folder, target):
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex="col")
    for column, (name, label) in enumerate((("five_hi.txt", "100 kHz range"), ("five_lo.txt", "10 kHz range"))):
        path = f"{folder}/{name}"
        table = measure.read_table(path)
        freq = measure.column(table, "frequency", path).real
        for output in measure.OUTPUTS:
            response = measure.column(table, f"s_{output}", path)
            gain = 20 * np.log10(np.maximum(np.abs(response), 1e-6))
            phase = np.degrees(np.unwrap(np.angle(response)))
            axes[0, column].semilogx(freq, gain, label=output)
            axes[1, column].semilogx(freq, phase, label=output)
        axes[0, column].set_title(label)
        axes[0, column].set_ylim(-40, 5)
        axes[1, column].set_xlabel("frequency (Hz)")
        for row in (0, 1):
            axes[row, column].grid(True, which="both", alpha=0.3)
    axes[0, 0].set_ylabel("current gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    axes[0, 1].legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
