#!/usr/bin/env python3
"""Records of the real-number model that are too long for CI, each a table in doc/records.

usage: model_records.py thd | gm | responses | f0-mean | all
"""
import datetime
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model  # noqa: E402
import spice  # noqa: E402
from records import commit, list_table, signoff_sim  # noqa: E402

ROOT = model.ROOT
CONFIG = "signoff/biquad.toml"
CORNER = "tt"
BUILD = os.path.join("build", "records")
DOCS = os.path.join("doc", "records")
RANGE_NAMES = {"hi": "100 kHz range", "lo": "10 kHz range"}
ROW_MEAN = {r: measure.ROW_MEAN_NA[r] * 1e-9 for r in model.RANGES}
TRANSISTORS = "dido_core extracted, dido_docf and dido_bias schematic"
CIRCUITS = {"core": "dido_core extracted, with bench tails and an ideal current into n1"}

# tone peaks of the distortion sweep; the mean follows the peak
THD_PEAKS_NA = {"hi": (3, 10, 20, 30, 40, 50, 60, 70, 80, 100), "lo": (0.3, 1, 2, 3, 4, 5, 6, 8, 10)}
THD_LEVELS_PCT = (1.0, 3.0)
THD_PERIODS = 5

# The band-pass sweep of model.band_pass spans 0.4 to 2.5 f0, which holds a Q down to about
# 0.55, so neither scale takes Q below that.
GM_SCALES = {"gm1": (0.5, 0.7, 1.0, 1.44, 1.8), "gm2": (0.6, 0.8, 1.0, 1.25, 1.6)}
GM_GROUPS = {"gm1": ("gm1", "i1"), "gm2": ("gm2a", "i2a", "gm2b", "i2b")}
GM_STEP = 1.44

RESPONSE_RATIOS = (0.01, 0.1, 0.5, 1.0, 2.0, 10.0, 100.0)
PHASE_RATIOS = (2.0, 5.0, 10.0, 20.0, 50.0, 100.0)
POINTS_PER_DECADE = 10

MEANS_NA = {"hi": (10, 20, 30, 40, 60, 100), "lo": (1, 2, 3, 4, 5, 10)}

ROW = re.compile(r"^row ([\w.+-]+), (.+)$")


class RecordError(Exception):
    pass


# arithmetic of the records

def thd_percent(fundamental, harmonics):
    if fundamental <= 0:
        raise RecordError("no fundamental")
    return 100.0 * math.sqrt(sum(h * h for h in harmonics)) / fundamental


def crossing(amplitudes, values, level):
    """First amplitude at which values rise through level, log-log between the rows around it."""
    points = [(a, v) for a, v in zip(amplitudes, values) if v is not None and v > 0]
    for (a0, v0), (a1, v1) in zip(points, points[1:]):
        if v0 < level <= v1:
            share = math.log(level / v0) / math.log(v1 / v0)
            return math.exp(math.log(a0) + share * math.log(a1 / a0))
    return None


def phase_error_deg(name, freq, f0, q, response):
    """Phase of response against D(s), or None where the ideal gain is under measure's floor."""
    target = complex(measure.ideal(name, freq, f0, q))
    if abs(target) < measure.MIN_IDEAL_GAIN:
        return None
    if response == 0:
        raise RecordError(f"{name}: zero response at {freq:g} Hz")
    return float(measure.wrap_deg(math.degrees(np.angle(response) - np.angle(target))))


def followed(errors):
    """Errors followed along a sweep, so that a lag that grows past 180 degrees keeps growing.

    Points without an error stay None, and the first error keeps its wrapped value.
    """
    result = []
    previous = None
    for error in errors:
        if error is not None and previous is not None:
            error += 360.0 * round((previous - error) / 360.0)
        result.append(error)
        previous = error if error is not None else previous
    return result


def largest(errors):
    """The error of largest size with its index, or None when no error was judged."""
    judged = [(abs(e), index, e) for index, e in enumerate(errors) if e is not None]
    if not judged:
        return None
    _, index, error = max(judged)
    return index, error


def read_parameters(path):
    params = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if len(words) != 2:
                raise ValueError
            params[words[0]] = float(words[1])
        except ValueError:
            raise RecordError(f"{path}: cannot read the line '{line}'")
    if not params:
        raise RecordError(f"{path}: no parameters")
    return params


def scaled(params, r, group, factor):
    """The parameters with one group of units of range r scaled in gm and full scale together."""
    names = [f"{r}_{name}" for name in GM_GROUPS[group]]
    missing = [name for name in names if name not in params]
    if missing:
        raise RecordError(f"no parameter {', '.join(missing)}")
    return {name: value * factor if name in names else value for name, value in params.items()}


def read_figures(folder):
    """The last value printed under each name in a signoff run's logs."""
    return {name: values[-1] for name, values in spice.run_figures(folder).items()}


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


# runs

class Session:
    """The runs of one invocation: the model bench once, each transistor bench at most once."""

    def __init__(self):
        self.started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        self.commit = commit(ROOT)
        self.benches = {}
        self.model_state = None

    def simulate(self, bench):
        if bench in self.benches:
            return self.benches[bench]
        out = os.path.join(BUILD, f"{bench}_{CORNER}")
        command, code, stdout, stderr = signoff_sim(["signoff", "sim", CONFIG, bench, "--corner", CORNER], out, ROOT)
        folder = os.path.join(ROOT, out, "spec", bench, CORNER)
        rows = [match.groups() for match in map(ROW.match, stdout.splitlines()) if match]
        last = (stderr.strip() or stdout.strip() or "no output").splitlines()[-1]
        run = {"command": " ".join(command), "code": code, "folder": folder, "rows": rows,
               "figures": read_figures(folder), "last": last}
        self.benches[bench] = run
        return run

    def figures(self, bench, names):
        """The named figures of a transistor bench, or a RecordError that says why there are none."""
        run = self.simulate(bench)
        missing = [name for name in names if name not in run["figures"]]
        if missing:
            raise RecordError(f"{bench} gave no {', '.join(missing)} (exit {run['code']}: {run['last']})")
        return {name: run["figures"][name] for name in names}

    def model(self):
        """The model's parameter file and program, from one run of the model bench."""
        if self.model_state is None:
            try:
                run = self.simulate("model")
                params = os.path.join(run["folder"], "model_params.txt")
                if not os.path.isfile(params):
                    raise RecordError(f"the model bench wrote no parameter file (exit {run['code']}: {run['last']})")
                read_parameters(params)
                folder = os.path.join(ROOT, BUILD, "model")
                os.makedirs(folder, exist_ok=True)
                print(f"building the model in {os.path.relpath(folder, ROOT)}", flush=True)
                self.model_state = (params, model.build(folder), folder)
            except (RecordError, model.ModelError) as error:
                self.model_state = RecordError(str(error))
        if isinstance(self.model_state, RecordError):
            raise self.model_state
        return self.model_state

    def source(self, benches, extra=()):
        """Section that names the runs behind a record."""
        lines = ["Runs", "----", "",
                 f"The record was made on {self.started} at commit {self.commit}, at the typical corner.", ""]
        run = self.benches.get("model")
        verdicts = dict(run["rows"]) if run else {}
        if "model_f0" in verdicts and "f0_err_pct" in run["figures"]:
            error = run["figures"]["f0_err_pct"]
            verdict = verdicts["model_f0"].split()[0].rstrip(":")
            lines += [f"In the model run, the model's band-pass f0 lies {error:.3g}% from that of the whole circuit",
                      f"(row model_f0, at most 3%, {verdict}).", ""]
        rows = [["model", f"``{run['command']}``" if run else "not run",
                 f"real-number model, parameters from the block bench ({TRANSISTORS})"]]
        rows += [["transistors", f"``{self.benches[bench]['command']}``", CIRCUITS.get(bench, TRANSISTORS)]
                 for bench in benches if bench in self.benches]
        rows += [list(row) for row in extra]
        return lines + list_table(["Figures", "Command", "Circuit"], rows)


def band_pass(session, r, mean, params=None):
    """f0 and Q of the model's bp in range r at a mean, from the given parameters or the run's own."""
    path, program, folder = session.model()
    if params is not None:
        path = os.path.join(folder, "scaled_params.txt")
        model.write_parameters(path, params, "a scaled copy of the model bench's parameters")
    return model.band_pass(program, path, folder, r, mean)


def model_f0(session, r):
    """The model's own f0 in range r, from its parameters (the frequency that plan ratios refer to)."""
    path, program, folder = session.model()
    f0, _ = model.run(program, path, [(r, ROW_MEAN[r], ROW_MEAN[r] / 30, 1.0, 1)], folder)
    return f0[r]


MODEL_ERRORS = (RecordError, model.ModelError, measure.MeasureError, OSError)


def transistor_input_range(session, failures):
    """The input range of each range from bench input_range, or none with the failure noted."""
    try:
        limits = session.figures("input_range", ["hi_na", "lo_na"])
    except RecordError as error:
        failures.append(f"input range: {error}")
        return {}
    return {"hi": limits["hi_na"], "lo": limits["lo_na"]}


# distortion against amplitude

def record_thd(session, failures):
    lines = [
        "Band-pass distortion against input amplitude",
        "============================================",
        "",
        "The photocurrent is a tone at the model's band-pass f0 on a mean equal to its peak, so it",
        "falls to zero at each trough and never goes negative. f0 is taken at the row mean (30 nA and",
        "3 nA), as the thd bench takes it for its own run. THD is the sum of harmonics 2 to 10 of bp over",
        f"its fundamental, over {THD_PERIODS} periods after 30 periods of f0. Rows whose mean plus peak lies above",
        "the input range of bench input_range are marked. The model has no clamp in the follower, so",
        "those rows show only the core's own distortion, and the transistors' follower clamps there.",
        "",
    ]
    input_range = transistor_input_range(session, failures)

    thresholds = []
    row_point = None
    for r in model.RANGES:
        peaks = THD_PEAKS_NA[r]
        values = [None] * len(peaks)
        rows = []
        largest_tone = number(input_range[r] / 2, 3) if r in input_range else "failed"
        try:
            f0, q = band_pass(session, r, ROW_MEAN[r])
            ratio = f0 / model_f0(session, r)
        except MODEL_ERRORS as error:
            failures.append(f"{RANGE_NAMES[r]}: {error}")
            lines += [f"{RANGE_NAMES[r]}: failed, {error}.", ""]
            thresholds.append([RANGE_NAMES[r], "failed", "failed", largest_tone])
            continue
        path, program, folder = session.model()
        for index, peak in enumerate(peaks):
            amplitude = peak * 1e-9
            notes = []
            if input_range.get(r) is not None and 2 * peak > input_range[r]:
                notes.append("above the input range")
            if amplitude == ROW_MEAN[r]:
                notes.append("row point")
            try:
                _, tones = model.run(program, path, [(r, amplitude, amplitude, ratio, THD_PERIODS)], folder)
                tone = tones[0]
                fundamental = abs(tone["phasor"]["bp"])
                harmonics = tone["harmonics"]["bp"]
                values[index] = thd_percent(fundamental, harmonics)
                cells = [number(100 * harmonics[0] / fundamental, 3), number(100 * harmonics[1] / fundamental, 3),
                         number(values[index], 3)]
                if r == "hi" and amplitude == ROW_MEAN[r]:
                    row_point = (values[index], tone["freq"])
            except MODEL_ERRORS as error:
                failures.append(f"{RANGE_NAMES[r]}, {peak:g} nA: {error}")
                cells = ["", "", "failed"]
                notes.append(f"failed: {error}")
            rows.append([f"{peak:g}", f"{2 * peak:g}", *cells, ", ".join(notes)])
        lines += list_table(["Tone peak (nA)", "Mean plus peak (nA)", "H2 (%)", "H3 (%)", "THD (%)", "Note"], rows,
                            title=f"THD of bp, model, {RANGE_NAMES[r]}, tone at {f0 / 1e3:.4g} kHz (model's Q {q:.3g})")
        found = [number(crossing(peaks, values, level), 3) or "not reached" for level in THD_LEVELS_PCT]
        thresholds.append([RANGE_NAMES[r], *found, largest_tone])

    lines += [
        "Thresholds",
        "----------",
        "",
        "Each threshold is interpolated between the two rows around it, linearly in log THD against",
        "log amplitude. The last column is half the input range of bench input_range, the largest",
        "tone whose peak stays in range on a mean equal to it.",
        "",
    ]
    lines += list_table(["Range", "Tone at 1% THD, model (nA)", "Tone at 3% THD, model (nA)",
                         "Largest tone in the input range, transistors (nA)"], thresholds)

    lines += [
        "The row's own point",
        "-------------------",
        "",
        "The thd bench applies 30 nA on a 30 nA mean in the 100 kHz range at the f0 of its own AC",
        "analysis, and takes THD over the last 5 of 15 periods.",
        "",
    ]
    try:
        thd = session.figures("thd", ["bp_pct", "flo", "fhi"])
        transistors = [number(thd["bp_pct"], 3), number(math.sqrt(thd["flo"] * thd["fhi"]) / 1e3)]
    except RecordError as error:
        failures.append(f"thd bench: {error}")
        transistors = [f"failed: {error}", ""]
    model_cells = [number(row_point[0], 3), number(row_point[1] / 1e3)] if row_point else ["failed", "failed"]
    lines += list_table(["Figure", "Model", "Transistors"],
                        [["THD of bp (%)", model_cells[0], transistors[0]],
                         ["tone frequency (kHz)", model_cells[1], transistors[1]]])
    return lines + session.source(["thd", "input_range"])


# f0 and Q against gm1 and gm2

def record_gm(session, failures):
    lines = [
        "Band-pass f0 and Q against gm1 and gm2",
        "======================================",
        "",
        "gm1 is scaled in the model by scaling the damping unit's gm and full-scale current together,",
        "and gm2 by doing the same to both integrating units. f0 and Q of bp are taken from its -3 dB",
        "points as the ac benches take them, with a tone of a thirtieth of the row mean on the row mean.",
        "With D = s² C1 C2 + s C2 gm1 + gm2², Q follows 1/gm1 at a fixed f0, and f0 and Q both follow gm2.",
        "",
    ]
    base = {}
    try:
        params = read_parameters(session.model()[0])
    except MODEL_ERRORS as error:
        failures.append(str(error))
        return lines + [f"The record failed: {error}.", ""] + session.source([])

    for group in ("gm1", "gm2"):
        rows = []
        for r in model.RANGES:
            for factor in GM_SCALES[group]:
                if factor == 1.0 and r in base:
                    continue
                try:
                    base[r, group, factor] = band_pass(session, r, ROW_MEAN[r], scaled(params, r, group, factor))
                except MODEL_ERRORS as error:
                    failures.append(f"{group} x {factor:g}, {RANGE_NAMES[r]}: {error}")
                    base[r, group, factor] = error
                if factor == 1.0:
                    base[r] = base[r, group, factor]
            for factor in GM_SCALES[group]:
                point = base[r] if factor == 1.0 else base[r, group, factor]
                ideal = number(1 / factor if group == "gm1" else factor, 3)
                if isinstance(point, Exception):
                    rows.append([RANGE_NAMES[r], f"{factor:g}", "failed", "", str(point), "", ideal])
                    continue
                f0, q = point
                nominal = base[r] if not isinstance(base[r], Exception) else (math.nan, math.nan)
                rows.append([RANGE_NAMES[r], f"{factor:g}", number(f0 / 1e3), number(f0 / nominal[0], 3),
                             number(q, 3), number(q / nominal[1], 3), ideal])
        ideal = "Ideal Q over nominal" if group == "gm1" else "Ideal f0 and Q over nominal"
        title = "Q against gm1 at a fixed f0, model" if group == "gm1" else "f0 against gm2, model"
        lines += list_table(["Range", f"Scale of {group}", "f0 (kHz)", "f0 over nominal", "Q", "Q over nominal",
                             ideal], rows, title=title)

    lines += [
        "Against the transistors",
        "-----------------------",
        "",
        "The core bench drives n1 from an ideal current in place of the follower, with no mean, holds",
        "its tails at bench currents (192 nA, and 192 nA over 10.3 in the 10 kHz range) and takes f0 at",
        "the band-pass peak. Its step raises the tail of the damping and output pairs by 44%, so the",
        "output units change with gm1, which moves neither f0 nor Q of bp. No transistor bench scales",
        "gm2 alone, so f0 against gm2 is compared at the nominal point of each range, with the core and",
        "with the whole circuit of the model bench (its ac_hi and ac_lo decks), and across the range",
        "step, where the tails scale gm1 and gm2 together.",
        "",
    ]
    names = ["f0_hi_khz", "q_hi", "f0_lo_khz", "q_lo", "f0_ratio", "f0_step_pct", "q_step"]
    try:
        core = session.figures("core", names)
    except RecordError as error:
        failures.append(f"core bench: {error}")
        core = {}
    circuit = session.benches.get("model", {}).get("figures", {})

    def model_value(function):
        try:
            return number(function(), 4)
        except (KeyError, TypeError, ZeroDivisionError):
            return "failed"

    def core_value(name):
        return number(core[name], 4) if name in core else "failed"

    def circuit_value(name):
        return number(circuit.get(name)) or "failed"

    def stepped():
        return base["hi", "gm1", GM_STEP]

    core_bench, whole = "core bench", "model bench, whole circuit"
    rows = [
        ["f0, 100 kHz range (kHz)", model_value(lambda: base["hi"][0] / 1e3), core_value("f0_hi_khz"), core_bench],
        ["f0, 100 kHz range (kHz)", model_value(lambda: base["hi"][0] / 1e3), circuit_value("circuit_f0_hi_khz"),
         whole],
        ["Q, 100 kHz range", model_value(lambda: base["hi"][1]), core_value("q_hi"), core_bench],
        ["f0, 10 kHz range (kHz)", model_value(lambda: base["lo"][0] / 1e3), core_value("f0_lo_khz"), core_bench],
        ["f0, 10 kHz range (kHz)", model_value(lambda: base["lo"][0] / 1e3), circuit_value("circuit_f0_lo_khz"), whole],
        ["Q, 10 kHz range", model_value(lambda: base["lo"][1]), core_value("q_lo"), core_bench],
        ["f0 of the 100 kHz range over the 10 kHz range", model_value(lambda: base["hi"][0] / base["lo"][0]),
         core_value("f0_ratio"), core_bench],
        ["change of f0 with gm1 × 1.44, 100 kHz range (%)",
         model_value(lambda: 100 * (stepped()[0] / base["hi"][0] - 1)), core_value("f0_step_pct"), core_bench],
        ["Q with gm1 × 1.44, 100 kHz range", model_value(lambda: stepped()[1]), core_value("q_step"), core_bench],
        ["Q with gm1 × 1.44 over nominal Q, 100 kHz range", model_value(lambda: stepped()[1] / base["hi"][1]),
         number(core["q_step"] / core["q_hi"]) if core else "failed", core_bench],
    ]
    lines += list_table(["Figure", "Model", "Transistors", "Transistor bench"], rows)
    return lines + session.source(["core"])


# five responses and their phase error

def sweep_ratios():
    decades = 2
    grid = [10 ** (k / POINTS_PER_DECADE) for k in range(-decades * POINTS_PER_DECADE, decades * POINTS_PER_DECADE + 1)]
    return sorted(set(round(x, 9) for x in grid + list(RESPONSE_RATIOS) + list(PHASE_RATIOS)))


def sweep(program, params_path, folder, r, mean):
    """The five responses from f0/100 to 100 f0 on a mean, with the model's band-pass f0 and Q.

    Tone frequencies fall on whole numbers of model steps, so each point carries its own ratio.
    """
    f0, q = model.band_pass(program, params_path, folder, r, mean)
    own, _ = model.run(program, params_path, [(r, mean, mean / 30, 1.0, 1)], folder)
    plan = [(r, mean, mean / 30, ratio * f0 / own[r], 1) for ratio in sweep_ratios()]
    _, tones = model.run(program, params_path, plan, folder)
    freq = [t["freq"] for t in tones]
    return f0, q, freq, model.responses(tones)


def phase_errors(f0, q, freq, responses):
    return {name: followed([phase_error_deg(name, f, f0, q, value) for f, value in zip(freq, responses[name])])
            for name in measure.OUTPUTS}


def circuit_sweep(folder, r):
    """The five responses of the whole circuit from the ac deck that the model bench ran, with f0 and Q."""
    path = os.path.join(folder, f"circuit_{r}.txt")
    table = measure.read_table(path)
    freq = measure.column(table, "frequency", path).real
    responses = {name: measure.column(table, f"s_{name}", path) for name in measure.OUTPUTS}
    f0, q = measure.band_pass_f0_q(freq, responses["bp"])
    return f0, q, list(freq), responses


def nearest(freq, f0, ratio):
    return min(range(len(freq)), key=lambda index: abs(math.log(freq[index] / (ratio * f0))))


def largest_beyond(f0, freq, errors, low=2.0, high=100.0):
    """Largest phase error of each output from low f0 to high f0, with the ratio where it falls.

    The ends take a tone rounded to whole model steps, which lands up to 1% off its ratio.
    """
    beyond = [index for index, f in enumerate(freq) if low * f0 * 0.99 <= f <= high * f0 * 1.01]
    cells = {}
    for name in measure.OUTPUTS:
        worst = largest([errors[name][index] for index in beyond])
        if worst is not None:
            index = beyond[worst[0]]
            cells[name] = (worst[1], freq[index] / f0)
    return cells


def record_responses(session, failures):
    lines = [
        "Five responses and their phase error",
        "====================================",
        "",
        "The model is driven with a tone of a thirtieth of the row mean on the row mean (30 nA and 3 nA),",
        f"from f0/100 to 100 f0 at {POINTS_PER_DECADE} points a decade. Each output's phase error is taken",
        "against D(s) with the model's own band-pass f0 and Q, and is left out where the ideal gain is",
        "under 0.3, as in the five bench. Tone periods are whole numbers of model steps (2000 steps for a",
        "period of f0), so each point's ratio to f0 is given as run. The transistor figures come from",
        "the whole circuit's ac_hi and ac_lo decks that the model bench runs (200 points a decade),",
        "read at the point nearest the same ratio to their own f0 and judged against D(s) with their",
        "own f0 and Q. Phases are given in (-180, 180] degrees. Phase errors are followed along the",
        "sweep from its low end, so a lag that grows past 180 degrees is shown as such.",
        "",
        "The follower's pole pair and the output units' poles are fitted at f0/10, f0 and 10 f0, so",
        "above 10 f0 the model extrapolates them, and its two-pole follower cannot lag by more than",
        "180 degrees.",
        "",
    ]
    largest_rows = []
    for r in model.RANGES:
        try:
            path, program, folder = session.model()
            f0, q, freq, responses = sweep(program, path, folder, r, ROW_MEAN[r])
        except MODEL_ERRORS as error:
            failures.append(f"{RANGE_NAMES[r]}: {error}")
            lines += [f"{RANGE_NAMES[r]}: failed, {error}.", ""]
            largest_rows.append([RANGE_NAMES[r], "model"] + ["failed"] * len(measure.OUTPUTS))
            continue
        errors = phase_errors(f0, q, freq, responses)
        try:
            circuit = circuit_sweep(os.path.dirname(path), r)
            circuit_errors = phase_errors(*circuit)
        except (RecordError, measure.MeasureError) as error:
            failures.append(f"{RANGE_NAMES[r]}, transistors: {error}")
            circuit = None

        def circuit_point(ratio, name):
            c_f0, _, c_freq, c_responses = circuit
            index = nearest(c_freq, c_f0, ratio)
            return c_responses[name][index], circuit_errors[name][index]

        def cell(value):
            return f"{20 * math.log10(abs(value)):.2f} dB, {float(measure.wrap_deg(np.degrees(np.angle(value)))):.1f}°"

        gain_rows, error_rows = [], []
        for ratio in RESPONSE_RATIOS:
            index = nearest(freq, f0, ratio)
            run_ratio = freq[index] / f0
            gain_rows.append([f"{run_ratio:.3g}", "model"] + [cell(responses[name][index]) for name in measure.OUTPUTS])
            if circuit:
                gain_rows.append(["", "transistors"] + [cell(circuit_point(run_ratio, name)[0])
                                                        for name in measure.OUTPUTS])
            else:
                gain_rows.append(["", "transistors"] + ["failed"] * len(measure.OUTPUTS))
        for ratio in PHASE_RATIOS:
            index = nearest(freq, f0, ratio)
            run_ratio = freq[index] / f0
            error_rows.append([f"{run_ratio:.3g}", "model"] + [number(errors[name][index], 3) or "-"
                                                               for name in measure.OUTPUTS])
            if circuit:
                error_rows.append(["", "transistors"] + [number(circuit_point(run_ratio, name)[1], 3) or "-"
                                                         for name in measure.OUTPUTS])
            else:
                error_rows.append(["", "transistors"] + ["failed"] * len(measure.OUTPUTS))

        circuit_text = f", transistors f0 {circuit[0] / 1e3:.4g} kHz and Q {circuit[1]:.3g}" if circuit else ""
        lines += list_table(["f over f0", "Figures", *measure.OUTPUTS], gain_rows,
                            title=f"Gain and phase, {RANGE_NAMES[r]} (model f0 {f0 / 1e3:.4g} kHz and Q {q:.3g}"
                            f"{circuit_text})")
        lines += list_table(["f over f0", "Figures", *measure.OUTPUTS], error_rows,
                            title=f"Phase error against D(s) in degrees, {RANGE_NAMES[r]}")

        for label, sweep_f0, sweep_freq, sweep_errors in (
                [("model", f0, freq, errors)] + ([("transistors", circuit[0], circuit[2], circuit_errors)]
                                                 if circuit else [])):
            worst = largest_beyond(sweep_f0, sweep_freq, sweep_errors)
            largest_rows.append([RANGE_NAMES[r], label] + [f"{worst[name][0]:.3g}° at {worst[name][1]:.3g} f0"
                                                           if name in worst else "none judged"
                                                           for name in measure.OUTPUTS])

    lines += [
        "Largest phase error beyond 2 f0",
        "-------------------------------",
        "",
        "The largest error of each output over every point of the sweep from 2 f0 to 100 f0.",
        "",
    ]
    lines += list_table(["Range", "Figures", *measure.OUTPUTS], largest_rows)
    lines += [".. image:: phase_error.png", "   :alt: phase error of each output against frequency, both ranges", ""]
    circuit_row = ["transistors", "the ac_hi and ac_lo decks of the model run above", TRANSISTORS]
    return lines + session.source([], [circuit_row])


# f0 against the mean photocurrent

def record_f0_mean(session, failures):
    lines = [
        "Band-pass f0 against the mean photocurrent",
        "==========================================",
        "",
        "Every DC current into n1 is taken by OTA2's loop unit, which the model holds as a tanh of its",
        "full-scale current, so gm2 and f0 fall as the mean rises. The model is run at the means of",
        "bench f0_mean with a tone of a thirtieth of each mean, and f0 is taken from bp as in the ac",
        "benches. The slope at each range's row mean comes from the means on either side of it, as in",
        "the f0_mean bench. The model has no clamp in the follower and no other limit of the input",
        "range, so it cannot follow the transistors near the end of the input range (bench input_range).",
        "Rows where the two differ by more than 3%, the limit of row model_f0, are marked.",
        "",
    ]
    input_range = transistor_input_range(session, failures)
    names = [f"f0_{r}_{mean:g}na_khz" for r in model.RANGES for mean in MEANS_NA[r]]
    names += [f"slope_{r}_pct_per_na" for r in model.RANGES]
    try:
        transistors = session.figures("f0_mean", names)
    except RecordError as error:
        failures.append(f"f0_mean bench: {error}")
        transistors = {}

    rows = []
    slopes = []
    for r in model.RANGES:
        points = {}
        for mean in MEANS_NA[r]:
            note = "above the input range" if input_range.get(r) is not None and mean > input_range[r] else ""
            key = f"f0_{r}_{mean:g}na_khz"
            circuit = transistors.get(key)
            try:
                f0, q = band_pass(session, r, mean * 1e-9)
                points[float(mean)] = f0
                cells = [number(f0 / 1e3), number(q, 3)]
            except MODEL_ERRORS as error:
                failures.append(f"{RANGE_NAMES[r]}, {mean:g} nA: {error}")
                f0 = None
                cells = ["failed", ""]
                note = ", ".join(filter(None, [note, f"failed: {error}"]))
            difference = None
            if f0 and circuit:
                difference = 100 * (f0 / 1e3 / circuit - 1)
                if abs(difference) > 3:
                    note = ", ".join(filter(None, [note, "differs by more than 3%"]))
            rows.append([RANGE_NAMES[r], f"{mean:g}", *cells, number(circuit) or "failed", number(difference, 3),
                         note])
        try:
            model_slope = number(measure.mean_slope_pct(points, measure.ROW_MEAN_NA[r]), 3)
        except measure.MeasureError as error:
            failures.append(f"{RANGE_NAMES[r]} slope: {error}")
            model_slope = "failed"
        slopes.append([RANGE_NAMES[r], f"{measure.ROW_MEAN_NA[r]:g}", model_slope,
                       number(transistors.get(f"slope_{r}_pct_per_na"), 3) or "failed"])
    lines += list_table(["Range", "Mean (nA)", "f0, model (kHz)", "Q, model", "f0, transistors (kHz)",
                         "Model against transistors (%)", "Note"], rows)
    lines += list_table(["Range", "Row mean (nA)", "Slope, model (%/nA)", "Slope, transistors (%/nA)"], slopes,
                        title="Slope of f0 at the row mean")
    if input_range:
        lines += [f"The input range of bench input_range is {input_range['hi']:.4g} nA in the 100 kHz range and "
                  f"{input_range['lo']:.3g} nA in the 10 kHz range.", ""]
    return lines + session.source(["f0_mean", "input_range"])


# tables

RECORDS = {
    "thd": ("model-thd", "thd.rst", record_thd),
    "gm": ("model-gm", "gm.rst", record_gm),
    "responses": ("model-responses", "responses.rst", record_responses),
    "f0-mean": ("model-f0-mean", "f0_mean.rst", record_f0_mean),
}


def write_record(session, name):
    target, file_name, function = RECORDS[name]
    failures = []
    try:
        body = function(session, failures)
    except MODEL_ERRORS as error:
        failures.append(str(error))
        body = [f"The record failed: {error}.", ""] + session.source([])
    if failures:
        body += ["Failed", "------", "", "These points failed to run and are marked failed above:", ""]
        body += [f"- {failure}" for failure in failures] + [""]
    path = os.path.join(ROOT, DOCS, file_name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    header = (f".. generated by make {target} or make records (tools/model_records.py {name});"
              " do not edit by hand")
    with open(path, "w") as handle:
        handle.write("\n".join([header, ""] + body).rstrip("\n") + "\n")
    print(f"model_records: wrote {os.path.join(DOCS, file_name)}" + (f", {len(failures)} failed" if failures else ""))
    for failure in failures:
        print(f"model_records: {name}: {failure}", file=sys.stderr)
    return not failures


def main(argv):
    if len(argv) != 1 or argv[0] not in list(RECORDS) + ["all"]:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    os.makedirs(os.path.join(ROOT, BUILD), exist_ok=True)
    session = Session()
    names = list(RECORDS) if argv[0] == "all" else argv
    results = [write_record(session, name) for name in names]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
