#!/usr/bin/env python3
"""Bench figures that ngspice cannot give by itself, read from the files that a deck writes."""
import math
import os
import re
import sys

import numpy as np

OUTPUTS = ("lp", "bp", "hp", "br", "ap")
RATIOS = (0.25, 0.5, 1.0, 2.0)
MIN_IDEAL_GAIN = 0.3
ROW_MEAN_NA = {"hi": 30.0, "lo": 3.0}
MEAN_FILE = re.compile(r"f0_(mean|acl)_(hi|lo)_([0-9]+(?:\.[0-9]+)?)\.txt")


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file with a header row; complex vectors come as two equal names."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    header = lines[0]
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not a finite number")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name, path=""):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise MeasureError(f"{path}: no column {name}")


def wrap_deg(angle):
    """Wrap into (-180, 180]."""
    wrapped = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def ideal(name, freq, f0, q):
    """The five responses of D(s) = s^2 + s w0/Q + w0^2, normalised; output current leaves the pin."""
    s = 1j * np.asarray(freq, dtype=float) / f0
    den = s * s + s / q + 1.0
    numerators = {
        "lp": 1.0 + 0.0 * s,
        "bp": -s / q,
        "br": s * s + 1.0,
        "hp": s * s,
        "ap": s * s - s / q + 1.0,
    }
    return numerators[name] / den


def band_pass_f0_q(freq, response):
    """f0 as the geometric mean of the -3 dB points of the band-pass, Q as f0 over their spacing."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(response)
    if len(freq) < 5 or np.any(np.diff(freq) <= 0):
        raise MeasureError("band-pass sweep too short or not ascending")
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError("band-pass peak at the end of the sweep")
    level = magnitude[peak] / math.sqrt(2.0)

    def crossing(indices):
        previous = peak
        for index in indices:
            if magnitude[index] < level:
                # log-log interpolation between the two points around the crossing
                x0, x1 = math.log(freq[previous]), math.log(freq[index])
                y0, y1 = math.log(magnitude[previous]), math.log(magnitude[index])
                return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))
            previous = index
        raise MeasureError("band-pass -3 dB point outside the sweep")

    low = crossing(range(peak - 1, -1, -1))
    high = crossing(range(peak + 1, len(freq)))
    f0 = math.sqrt(low * high)
    return f0, f0 / (high - low)


def interpolate(freq, response, at):
    """Complex response at `at`, linear in log frequency for log magnitude and unwrapped phase."""
    freq = np.asarray(freq, dtype=float)
    if at < freq[0] or at > freq[-1]:
        raise MeasureError(f"{at:g} Hz outside the sweep")
    x = np.log(freq)
    magnitude = np.interp(math.log(at), x, np.log(np.abs(response)))
    phase = np.interp(math.log(at), x, np.unwrap(np.angle(response)))
    return math.exp(magnitude) * complex(math.cos(phase), math.sin(phase))


def unwrapped_phase_deg(freq, response, at):
    """Phase at `at`, unwrapped from the low end of the sweep, the first point taken in (-180, 180]."""
    phase = np.unwrap(np.angle(response))
    phase += math.radians(float(wrap_deg(math.degrees(phase[0])))) - phase[0]
    return math.degrees(np.interp(math.log(at), np.log(freq), phase))


def ac_figures(path):
    columns = read_table(path)
    freq = column(columns, "frequency", path).real
    f0, q = band_pass_f0_q(freq, column(columns, "s_bp", path))
    lp_1k = abs(interpolate(freq, column(columns, "s_lp", path), 1e3))
    return {
        "f0_khz": f0 / 1e3,
        "q": q,
        "lp_1k_db": 20 * math.log10(lp_1k),
        "ap_f0_deg": unwrapped_phase_deg(freq, column(columns, "s_ap", path), f0),
    }


def compare_five(freq, responses, f0, q):
    """Largest gain error (dB) and phase error (deg) of the five outputs against D(s)."""
    gain_error = 0.0
    phase_error = 0.0
    judged = 0
    for name in OUTPUTS:
        if name not in responses:
            raise MeasureError(f"no {name} response")
        for ratio in RATIOS:
            target = ideal(name, ratio * f0, f0, q)
            if abs(target) < MIN_IDEAL_GAIN:
                continue
            measured = interpolate(freq, responses[name], ratio * f0)
            if measured == 0:
                raise MeasureError(f"{name}: zero response")
            gain_error = max(gain_error, abs(20 * math.log10(abs(measured) / abs(target))))
            error = float(wrap_deg(math.degrees(np.angle(measured) - np.angle(target))))
            phase_error = max(phase_error, abs(error))
            judged += 1
    if judged == 0:
        raise MeasureError("no point to judge")
    return gain_error, phase_error


def five_figures(paths):
    """Worst errors over every file, and f0 and Q of each, named after the file (five_hi.txt: f0_hi_khz)."""
    gain_error = 0.0
    phase_error = 0.0
    each = {}
    for path in paths:
        columns = read_table(path)
        freq = column(columns, "frequency", path).real
        responses = {name: column(columns, f"s_{name}", path) for name in OUTPUTS}
        f0, q = band_pass_f0_q(freq, responses["bp"])
        gain, phase = compare_five(freq, responses, f0, q)
        gain_error = max(gain_error, gain)
        phase_error = max(phase_error, phase)
        label = os.path.splitext(os.path.basename(path))[0].removeprefix("five_")
        each[f"f0_{label}_khz"] = f0 / 1e3
        each[f"q_{label}"] = q
    return {"gain_err_db": gain_error, "phase_err_deg": phase_error, **each}


def phasor(time, signal, freq):
    """Complex amplitude of a tone over whole samples, sin(wt) reading as -j."""
    return 2.0 / len(time) * np.sum(signal * np.exp(-2j * math.pi * freq * time))


def uniform_window(time, periods, freq):
    """Indices of the last `periods` whole periods of `freq` in a uniformly sampled record."""
    step = np.diff(time)
    if len(time) < 16 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("transient record not uniformly sampled")
    count = int(round(periods / (freq * step.mean())))
    if count < 16 or count > len(time):
        raise MeasureError("transient record shorter than its window")
    return slice(len(time) - count, len(time))


def tone_errors(time, stimulus, outputs, tones, f0, q, periods):
    """Largest amplitude error (dB) of the two tones in each output.

    An output more than 90 degrees away from its ideal phase is inverted, which no amplitude
    can show, so it reads as 60 dB.
    """
    window = uniform_window(time, periods, tones[0])
    t = time[window]
    worst = 0.0
    judged = 0
    for freq in tones:
        source = phasor(t, stimulus[window], freq)
        if abs(source) == 0:
            raise MeasureError(f"no input tone at {freq:g} Hz")
        for name in OUTPUTS:
            if name not in outputs:
                raise MeasureError(f"no {name} output")
            target = ideal(name, freq, f0, q)
            if abs(target) < MIN_IDEAL_GAIN:
                continue
            measured = phasor(t, outputs[name][window], freq) / source
            ratio = max(abs(measured) / abs(target), 1e-3)
            if abs(float(wrap_deg(math.degrees(np.angle(measured) - np.angle(target))))) > 90:
                ratio = 1e-3
            worst = max(worst, abs(20 * math.log10(ratio)))
            judged += 1
    if judged == 0:
        raise MeasureError("no output to judge")
    return worst


def tone_figures(ac_paths, tran_paths, periods=10):
    if len(ac_paths) != len(tran_paths) or not ac_paths:
        raise MeasureError("tone needs one AC and one transient file a range")
    worst = 0.0
    for ac_path, tran_path in zip(ac_paths, tran_paths):
        columns = read_table(ac_path)
        f0, q = band_pass_f0_q(column(columns, "frequency", ac_path).real,
                               column(columns, "s_bp", ac_path))
        record = read_table(tran_path)
        time = column(record, "time", tran_path)
        tones = (float(column(record, "fa", tran_path)[0]), float(column(record, "fb", tran_path)[0]))
        outputs = {name: column(record, f"s_{name}", tran_path) for name in OUTPUTS}
        worst = max(worst, tone_errors(time, column(record, "i_in", tran_path), outputs,
                                       tones, f0, q, periods))
    return {"err_db": worst}


def thd_percent(time, signal, freq, periods, harmonics=10):
    window = uniform_window(time, periods, freq)
    t, x = time[window], signal[window]
    fundamental = abs(phasor(t, x, freq))
    if fundamental == 0:
        raise MeasureError("no fundamental")
    rest = sum(abs(phasor(t, x, k * freq)) ** 2 for k in range(2, harmonics + 1))
    return 100.0 * math.sqrt(rest) / fundamental


def thd_figures(paths, periods=5):
    """Band-pass THD of each file, printed under one name."""
    values = []
    for path in paths:
        record = read_table(path)
        freq = float(column(record, "ftone", path)[0])
        values.append(thd_percent(column(record, "time", path), column(record, "s_bp", path),
                                  freq, periods))
    return {"bp_pct": values}


def quadrature_amplitude(time, signal, freq):
    """Amplitude over the one period that ends at each sample (NaN before the first full period)."""
    step = np.diff(time)
    if len(time) < 16 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("transient record not uniformly sampled")
    count = int(round(1.0 / (freq * step.mean())))
    if count < 8 or count > len(time):
        raise MeasureError("record shorter than one period")
    angle = 2 * math.pi * freq * time
    in_phase = np.convolve(signal * np.sin(angle), np.ones(count), "valid") * 2.0 / count
    quadrature = np.convolve(signal * np.cos(angle), np.ones(count), "valid") * 2.0 / count
    amplitude = np.full(len(time), np.nan)
    amplitude[count - 1:] = np.hypot(in_phase, quadrature)
    return amplitude


def settling_time(time, signal, freq, start, band=0.02):
    """Time from `start` until the one-period amplitude stays within `band` of its final value."""
    amplitude = quadrature_amplitude(time, signal, freq)
    final = amplitude[-1]
    if not final > 0:
        raise MeasureError("no final amplitude")
    after = time >= start
    if not np.any(after):
        raise MeasureError("record ends before the step")
    outside = after & ~(np.abs(amplitude - final) <= band * final)
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last >= len(time) - int(round(1.0 / (freq * np.diff(time).mean()))):
        raise MeasureError("amplitude not settled for a whole period at the end of the record")
    return time[last + 1] - start


def settle_figures(paths):
    """Settling time of each file, named after it (settle.txt: bp_us, settle_hi.txt: bp_hi_us)."""
    figures = {}
    for path in paths:
        record = read_table(path)
        time = column(record, "time", path)
        start = float(column(record, "tstep", path)[0])
        freq = float(column(record, "ftone", path)[0])
        label = os.path.splitext(os.path.basename(path))[0].removeprefix("settle")
        figures[f"bp{label}_us"] = 1e6 * settling_time(
            time, column(record, "s_bp", path), freq, start)
    return figures


def start_figures(paths, periods=5):
    """Band-pass amplitude at the end of each start-up record against the settled record before it,
    in percent; the files come in pairs of settled and started records of one tone."""
    if not paths or len(paths) % 2:
        raise MeasureError("start needs a settled and a started record for each range")
    values = []
    for settled_path, started_path in zip(paths[::2], paths[1::2]):
        amplitudes = []
        for path in (settled_path, started_path):
            record = read_table(path)
            time = column(record, "time", path)
            freq = float(column(record, "ftone", path)[0])
            window = uniform_window(time, periods, freq)
            amplitudes.append(abs(phasor(time[window], column(record, "s_bp", path)[window], freq)))
        if amplitudes[0] == 0:
            raise MeasureError(f"{settled_path}: no tone")
        values.append(100.0 * (amplitudes[1] / amplitudes[0] - 1.0))
    return {"err_pct": values}


def mean_slope_pct(points, row_mean):
    """Slope of f0 in % per nA at `row_mean`, from the nearest means on either side of it."""
    if row_mean not in points:
        raise MeasureError(f"no point at the row mean of {row_mean:g} nA")
    below = [mean for mean in points if mean < row_mean]
    above = [mean for mean in points if mean > row_mean]
    if not below or not above:
        raise MeasureError(f"no point on both sides of {row_mean:g} nA")
    low, high = max(below), min(above)
    return 100.0 * (points[high] - points[low]) / (high - low) / points[row_mean]


def mean_figures(paths):
    """Band-pass f0 of each AC file f0_MODE_RANGE_MEAN.txt, and its slope at each range's row mean
    with the canceller off (MODE mean); with it on (MODE acl) the figures are named f0_acl_..."""
    points = {}
    for path in paths:
        match = MEAN_FILE.fullmatch(os.path.basename(path))
        if not match:
            raise MeasureError(f"{path}: not named f0_mean_RANGE_MEAN.txt or f0_acl_RANGE_MEAN.txt")
        columns = read_table(path)
        f0, _ = band_pass_f0_q(column(columns, "frequency", path).real, column(columns, "s_bp", path))
        points.setdefault((match.group(1), match.group(2)), {})[float(match.group(3))] = f0
    figures = {}
    for mode, name in sorted(points):
        prefix = "f0" if mode == "mean" else "f0_acl"
        for mean in sorted(points[mode, name]):
            figures[f"{prefix}_{name}_{mean:g}na_khz".replace(".", "p")] = points[mode, name][mean] / 1e3
        if mode == "mean":
            figures[f"slope_{name}_pct_per_na"] = mean_slope_pct(points[mode, name], ROW_MEAN_NA[name])
    return figures


ACL_FILE = re.compile(r"acl_(hi|lo)_([0-9]+(?:\.[0-9]+)?)\.txt")
ACL_LP_HZ = {"hi": 1e3, "lo": 1e2}


def acl_figures(paths):
    """f0 and Q at each mean of acl_RANGE_MEAN.txt against those at the range's row mean, and the
    low-pass gain at f0/100 on the largest mean of the 100 kHz range."""
    points = {}
    for path in paths:
        match = ACL_FILE.fullmatch(os.path.basename(path))
        if not match:
            raise MeasureError(f"{path}: not named acl_RANGE_MEAN.txt")
        columns = read_table(path)
        freq = column(columns, "frequency", path).real
        f0, q = band_pass_f0_q(freq, column(columns, "s_bp", path))
        lp = abs(interpolate(freq, column(columns, "s_lp", path), ACL_LP_HZ[match.group(1)]))
        points.setdefault(match.group(1), {})[float(match.group(2))] = (f0, q, lp)
    if "hi" not in points:
        raise MeasureError("no file of the 100 kHz range")
    figures = {}
    for name in sorted(points):
        row_mean = ROW_MEAN_NA[name]
        if row_mean not in points[name] or len(points[name]) < 2:
            raise MeasureError(f"{name}: no point at the row mean of {row_mean:g} nA and above it")
        f0_ref, q_ref, _ = points[name][row_mean]
        for mean in sorted(points[name]):
            f0, q, _ = points[name][mean]
            figures[f"f0_{name}_{mean:g}na_khz".replace(".", "p")] = [f0 / 1e3]
            if mean == row_mean:
                continue
            figures.setdefault(f"f0_{name}_pct", []).append(100.0 * (f0 / f0_ref - 1.0))
            figures.setdefault(f"q_{name}_delta", []).append(q - q_ref)
    largest = max(points["hi"])
    figures["lp_1k_db"] = [20 * math.log10(points["hi"][largest][2])]
    return figures


USAGE = ("usage: measure.py ac FILE | five FILE... | tone ACFILE... TRANFILE... | thd FILE... | settle FILE..."
         " | mean FILE... | acl FILE... | start SETTLED STARTED...")

COMMANDS = {
    "ac": lambda args: ac_figures(args[0]),
    "five": five_figures,
    "tone": lambda args: tone_figures(args[: len(args) // 2], args[len(args) // 2:]),
    "thd": thd_figures,
    "settle": settle_figures,
    "start": start_figures,
    "mean": mean_figures,
    "acl": acl_figures,
}


def main(argv):
    if len(argv) < 2 or argv[0] not in COMMANDS:
        print(USAGE, file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = [os.path.join(folder, name) for name in argv[1:]]
    try:
        figures = COMMANDS[argv[0]](paths)
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    lines = []
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            if not math.isfinite(value):
                print(f"measure {argv[0]}: {name} is not finite", file=sys.stderr)
                return 1
            lines.append(f"{name} = {value:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
