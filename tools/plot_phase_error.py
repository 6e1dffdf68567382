"""Plot the phase error of each output of the real-number model against D(s), both ranges, with
the whole circuit's beside it.

Usage: python3 tools/plot_phase_error.py MODEL_RUN_FOLDER OUTPUT.png
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure
import model
import model_records


def main(folder, target):
    params = os.path.join(folder, "model_params.txt")
    # model.build needs an absolute folder, because Verilator takes -o inside its -Mdir
    build = os.path.abspath(os.path.join(folder, "phase_plot"))
    os.makedirs(build, exist_ok=True)
    program = model.build(build)

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    colours = dict(zip(measure.OUTPUTS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    for axis, r in zip(axes, model.RANGES):
        f0, q, freq, responses = model_records.sweep(program, params, build, r, model_records.ROW_MEAN[r])
        errors = model_records.phase_errors(f0, q, freq, responses)
        c_f0, c_q, c_freq, c_responses = model_records.circuit_sweep(folder, r)
        c_errors = model_records.phase_errors(c_f0, c_q, c_freq, c_responses)
        for name in measure.OUTPUTS:
            model_error = np.array([np.nan if e is None else e for e in errors[name]])
            circuit_error = np.array([np.nan if e is None else e for e in c_errors[name]])
            axis.semilogx(np.array(freq) / f0, model_error, color=colours[name], label=name)
            axis.semilogx(np.array(c_freq) / c_f0, circuit_error, color=colours[name], linestyle="--", linewidth=0.8)
        axis.axvline(2.0, color="grey", linewidth=0.6)
        axis.set_xlim(0.01, 100)
        axis.set_title(f"{model_records.RANGE_NAMES[r]}: model solid, transistors dashed", fontsize=9)
        axis.set_xlabel("frequency over f0")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("phase error against D(s) (deg)")
    axes[1].legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
