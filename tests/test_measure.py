import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
F0 = 97.3e3
Q = 0.93


def sweep(start=1e2, stop=1e7, per_decade=200):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def ideal_set(freq, f0=F0, q=Q):
    return {name: measure.ideal(name, freq, f0, q) for name in measure.OUTPUTS}


def write_table(path, columns):
    names = []
    values = []
    for name, data in columns.items():
        data = np.asarray(data)
        if np.iscomplexobj(data):
            names += [name, name]
            values += [data.real, data.imag]
        else:
            names.append(name)
            values.append(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(values).T:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# transfer functions

def test_ideal_responses_at_known_points():
    assert abs(measure.ideal("lp", 1e-3, F0, Q) - 1) < 1e-6
    assert abs(measure.ideal("bp", F0, F0, Q) + 1) < 1e-12
    assert abs(measure.ideal("br", F0, F0, Q)) < 1e-12
    assert abs(measure.ideal("hp", 1e6 * F0, F0, Q) - 1) < 1e-5
    assert np.allclose(np.abs(measure.ideal("ap", sweep(), F0, Q)), 1.0)
    assert abs(measure.ideal("ap", F0, F0, Q) + 1) < 1e-12


def test_band_pass_f0_and_q_are_recovered():
    freq = sweep()
    f0, q = measure.band_pass_f0_q(freq, measure.ideal("bp", freq, F0, Q))
    assert f0 == pytest.approx(F0, rel=2e-4)
    assert q == pytest.approx(Q, rel=2e-3)
    f0, q = measure.band_pass_f0_q(freq, 0.8 * measure.ideal("bp", freq, 2 * F0, 2.1))
    assert f0 == pytest.approx(2 * F0, rel=2e-4)
    assert q == pytest.approx(2.1, rel=2e-3)


def test_band_pass_peak_outside_the_sweep_fails():
    freq = sweep(1e2, 5e4)
    with pytest.raises(measure.MeasureError):
        measure.band_pass_f0_q(freq, measure.ideal("bp", freq, F0, Q))


# phase

def test_wrap_keeps_the_half_open_interval():
    assert measure.wrap_deg(180.0) == 180.0
    assert measure.wrap_deg(-180.0) == 180.0
    assert measure.wrap_deg(190.0) == pytest.approx(-170.0)
    assert measure.wrap_deg(-179.9) == pytest.approx(-179.9)
    assert measure.wrap_deg(179.9) == pytest.approx(179.9)
    assert measure.wrap_deg(359.9) == pytest.approx(-0.1)


def test_all_pass_reads_minus_180_at_f0_from_the_low_end():
    freq = sweep()
    phase = measure.unwrapped_phase_deg(freq, measure.ideal("ap", freq, F0, Q), F0)
    assert phase == pytest.approx(-180.0, abs=0.05)
    phase = measure.unwrapped_phase_deg(freq, -measure.ideal("ap", freq, F0, Q), F0)
    assert abs(phase + 180.0) > 170.0


@pytest.mark.parametrize("shift_deg", [0.1, -0.1])
def test_phase_error_near_the_branch_cut_is_small(shift_deg):
    freq = sweep()
    responses = ideal_set(freq)
    responses["bp"] = responses["bp"] * np.exp(1j * math.radians(shift_deg))
    gain, phase = measure.compare_five(freq, responses, F0, Q)
    assert gain < 1e-3
    assert phase == pytest.approx(0.1, abs=0.02)


def test_phase_swapped_by_180_fails():
    freq = sweep()
    responses = ideal_set(freq)
    responses["bp"] = -responses["bp"]
    gain, phase = measure.compare_five(freq, responses, F0, Q)
    assert gain < 1e-3
    assert phase == pytest.approx(180.0, abs=0.1)
    assert phase > 20


# comparison of five

def test_ideal_five_have_no_error():
    freq = sweep()
    gain, phase = measure.compare_five(freq, ideal_set(freq), F0, Q)
    assert gain < 2e-3 and phase < 0.05


def test_missing_output_term_fails():
    freq = sweep()
    responses = ideal_set(freq)
    responses["br"] = responses["bp"]
    gain, phase = measure.compare_five(freq, responses, F0, Q)
    assert gain > 3.0 or phase > 30.0


def test_swapped_sign_of_one_term_fails():
    freq = sweep()
    responses = ideal_set(freq)
    responses["ap"] = 1.0 - 2 * responses["bp"]
    gain, phase = measure.compare_five(freq, responses, F0, Q)
    assert gain > 3.0 or phase > 30.0


def test_a_small_copy_error_is_seen_at_its_size():
    freq = sweep()
    responses = ideal_set(freq)
    responses["lp"] = 1.1 * responses["lp"]
    gain, phase = measure.compare_five(freq, responses, F0, Q)
    assert gain == pytest.approx(20 * math.log10(1.1), rel=1e-3)


def test_worst_range_is_taken_in_either_order(tmp_path):
    freq = sweep()
    good = {"frequency": freq, **{f"s_{n}": r for n, r in ideal_set(freq).items()}}
    bad = dict(good)
    bad["s_hp"] = 1.2 * good["s_hp"]
    write_table(tmp_path / "a.txt", good)
    write_table(tmp_path / "b.txt", bad)
    first = measure.five_figures([str(tmp_path / "a.txt"), str(tmp_path / "b.txt")])
    second = measure.five_figures([str(tmp_path / "b.txt"), str(tmp_path / "a.txt")])
    assert first == second
    assert first["gain_err_db"] == pytest.approx(20 * math.log10(1.2), rel=1e-3)


def test_five_gives_f0_and_q_of_each_range(tmp_path):
    for label, f0, q, freq in (("hi", F0, Q, sweep()), ("lo", F0 / 10.2, 1.07, sweep(10, 1e6))):
        write_table(tmp_path / f"five_{label}.txt",
                    {"frequency": freq, **{f"s_{n}": r for n, r in ideal_set(freq, f0, q).items()}})
    figures = measure.five_figures([str(tmp_path / "five_hi.txt"), str(tmp_path / "five_lo.txt")])
    assert figures["f0_hi_khz"] == pytest.approx(F0 / 1e3, rel=2e-4)
    assert figures["f0_lo_khz"] == pytest.approx(F0 / 1.02e4, rel=2e-4)
    assert figures["q_hi"] == pytest.approx(Q, rel=2e-3)
    assert figures["q_lo"] == pytest.approx(1.07, rel=2e-3)
    assert figures["gain_err_db"] < 0.01


def test_ac_figures_from_a_file(tmp_path):
    freq = sweep()
    table = {"frequency": freq, **{f"s_{n}": r for n, r in ideal_set(freq).items()}}
    table["s_lp"] = 0.9 * table["s_lp"]
    write_table(tmp_path / "ac.txt", table)
    figures = measure.ac_figures(str(tmp_path / "ac.txt"))
    assert figures["f0_khz"] == pytest.approx(F0 / 1e3, rel=2e-4)
    assert figures["q"] == pytest.approx(Q, rel=2e-3)
    assert figures["lp_1k_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert figures["ap_f0_deg"] == pytest.approx(-180.0, abs=0.1)


# two tones

def two_tone_record(f0=F0, q=Q, periods=14, per_period=400, alter=None):
    fa, fb = f0 / 2, 2 * f0
    step = 1.0 / (fa * per_period)
    time = np.arange(periods * per_period) * step
    amplitude = 10e-9
    stimulus = 20e-9 + amplitude * (np.sin(2 * math.pi * fa * time) + np.sin(2 * math.pi * fb * time))
    outputs = {}
    for name in measure.OUTPUTS:
        signal = 0.0
        for freq in (fa, fb):
            h = measure.ideal(name, freq, f0, q)
            if alter:
                h = alter(name, freq, h)
            signal = signal + amplitude * abs(h) * np.sin(2 * math.pi * freq * time + np.angle(h))
        outputs[name] = signal
    return time, stimulus, outputs, (fa, fb)


def test_ideal_tones_have_no_error():
    time, stimulus, outputs, tones = two_tone_record()
    assert measure.tone_errors(time, stimulus, outputs, tones, F0, Q, 10) < 1e-3


def test_tone_missing_term_fails():
    def drop_low_pass(name, freq, h):
        return h + measure.ideal("lp", freq, F0, Q) if name == "hp" else h

    def drop_direct(name, freq, h):
        return measure.ideal("bp", freq, F0, Q) if name == "br" else h
    time, stimulus, outputs, tones = two_tone_record(alter=drop_low_pass)
    assert measure.tone_errors(time, stimulus, outputs, tones, F0, Q, 10) > 2.0
    time, stimulus, outputs, tones = two_tone_record(alter=drop_direct)
    assert measure.tone_errors(time, stimulus, outputs, tones, F0, Q, 10) > 2.0


def test_tone_swapped_output_sign_fails():
    def invert(name, freq, h):
        return -h if name == "lp" else h
    time, stimulus, outputs, tones = two_tone_record(alter=invert)
    assert measure.tone_errors(time, stimulus, outputs, tones, F0, Q, 10) > 3.0


def test_tone_swapped_term_sign_fails():
    def swap(name, freq, h):
        return 1.0 - measure.ideal("bp", freq, F0, Q) if name == "br" else h
    time, stimulus, outputs, tones = two_tone_record(alter=swap)
    assert measure.tone_errors(time, stimulus, outputs, tones, F0, Q, 10) > 3.0


def test_tone_error_has_its_size_and_worst_is_order_free(tmp_path):
    def scale(name, freq, h):
        return 1.1 * h if name == "bp" else h
    for label, alter in (("good", None), ("bad", scale)):
        time, stimulus, outputs, tones = two_tone_record(alter=alter)
        freq = sweep()
        write_table(tmp_path / f"ac_{label}.txt", {"frequency": freq, "s_bp": measure.ideal("bp", freq, F0, Q)})
        record = {"time": time, "i_in": stimulus, "fa": np.full(len(time), tones[0]),
                  "fb": np.full(len(time), tones[1])}
        record.update({f"s_{n}": s for n, s in outputs.items()})
        write_table(tmp_path / f"tran_{label}.txt", record)
    a = measure.tone_figures([str(tmp_path / "ac_good.txt"), str(tmp_path / "ac_bad.txt")],
                             [str(tmp_path / "tran_good.txt"), str(tmp_path / "tran_bad.txt")])
    b = measure.tone_figures([str(tmp_path / "ac_bad.txt"), str(tmp_path / "ac_good.txt")],
                             [str(tmp_path / "tran_bad.txt"), str(tmp_path / "tran_good.txt")])
    assert a["err_db"] == pytest.approx(20 * math.log10(1.1), rel=0.01)
    assert a == b


# distortion

def test_thd_of_known_harmonics():
    freq = 1e5
    time = np.arange(8 * 500) / (freq * 500)
    signal = 30e-9 * np.sin(2 * math.pi * freq * time) + 0.6e-9 * np.sin(4 * math.pi * freq * time) \
        + 0.8e-9 * np.cos(6 * math.pi * freq * time) + 5e-9
    assert measure.thd_percent(time, signal, freq, 5) == pytest.approx(100 * 1e-9 / 30e-9, rel=1e-3)


def test_thd_needs_whole_uniform_periods():
    time = np.sort(np.random.default_rng(1).uniform(0, 1e-4, 400))
    with pytest.raises(measure.MeasureError):
        measure.thd_percent(time, np.sin(2 * math.pi * 1e5 * time), 1e5, 5)


# range-step settling

def test_amplitude_step_settles_at_its_known_time():
    freq = 1e5
    per_period = 400
    period = 1 / freq
    omega = 2 * math.pi * freq
    time = np.arange(30 * per_period) / (freq * per_period)
    start = 10 * period
    signal = np.where(time < start, 0.5, 1.0) * np.sin(omega * time)

    # one-period demodulation of a sine, integrated by hand on each side of the step
    def primitive(u):
        return (u + np.exp(-2j * omega * u) / (2j * omega)) / 2j

    def demodulated(t):
        low = t - period
        before = 0.5 * (primitive(start) - primitive(low)) if low < start else 0
        return abs(2 / period * (before + primitive(t) - primitive(max(low, start))))

    grid = np.linspace(start, start + 2 * period, 40001)
    expected = max(t for t in grid if abs(demodulated(t) - 1) > 0.02) - start
    assert 0.5 * period < expected < period
    assert measure.settling_time(time, signal, freq, start) == pytest.approx(expected, abs=2 * period / per_period)


def closed_form_settling(freq, amplitude, step, tau, start, end, band=0.02):
    """Settling of a tone plus a decaying step, from the integrals worked by hand."""
    period = 1.0 / freq
    omega = 2 * math.pi * freq
    rate = 1.0 / tau + 1j * omega

    def demodulated(t):
        low = max(t - period, start)
        tail = step * math.exp(start / tau) * (np.exp(-rate * t) - np.exp(-rate * low)) / (-rate) if t > start else 0
        return abs(-1j * amplitude + 2.0 / period * tail)

    grid = np.linspace(start, end, 200001)
    outside = [t for t in grid if abs(demodulated(t) - amplitude) > band * amplitude]
    return (max(outside) - start) if outside else 0.0


def test_decaying_dc_step_gives_its_known_settling_time():
    freq = 1e5
    per_period = 500
    time = np.arange(60 * per_period) / (freq * per_period)
    start = 10 / freq
    tau = 8e-6
    step = 3.0
    signal = np.sin(2 * math.pi * freq * time) + np.where(time >= start, step * np.exp(-(time - start) / tau), 0.0)
    expected = closed_form_settling(freq, 1.0, step, tau, start, time[-1])
    measured = measure.settling_time(time, signal, freq, start)
    assert expected > 10e-6
    assert measured == pytest.approx(expected, abs=2 / (freq * per_period))


def test_settling_that_never_ends_fails():
    freq = 1e5
    time = np.arange(20 * 200) / (freq * 200)
    signal = (1 + time / time[-1]) * np.sin(2 * math.pi * freq * time)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, freq, 5 / freq)


# f0 against the mean photocurrent

def write_means(folder, name, f0_at_row, percent_per_na, means, row_mean):
    paths = []
    freq = sweep(10, 1e7)
    for mean in means:
        f0 = f0_at_row * (1 + percent_per_na / 100 * (mean - row_mean))
        path = os.path.join(folder, f"f0_mean_{name}_{mean:g}.txt")
        write_table(path, {"frequency": freq, "v(s_bp)": measure.ideal("bp", freq, f0, Q)})
        paths.append(path)
    return paths


def test_mean_slope_has_its_size_and_sign(tmp_path):
    falling = write_means(tmp_path, "lo", 9.6e3, -0.8, (1, 2, 3, 4, 10), 3)
    rising = write_means(tmp_path, "hi", 97e3, 0.3, (10, 20, 30, 40, 100), 30)
    figures = measure.mean_figures(falling + rising)
    assert figures["slope_lo_pct_per_na"] == pytest.approx(-0.8, rel=2e-3)
    assert figures["slope_hi_pct_per_na"] == pytest.approx(0.3, rel=5e-3)
    assert figures["f0_lo_3na_khz"] == pytest.approx(9.6, rel=2e-4)
    assert figures["f0_lo_10na_khz"] == pytest.approx(9.6 * (1 - 0.056), rel=2e-4)
    assert figures["f0_hi_100na_khz"] == pytest.approx(97 * 1.21, rel=2e-4)


def test_mean_slope_uses_the_nearest_means_in_either_order():
    points = {1.0: 10.0, 2.0: 9.9, 3.0: 9.7, 4.0: 9.3, 10.0: 5.0}
    expected = 100 * (9.3 - 9.9) / 2 / 9.7
    assert measure.mean_slope_pct(points, 3.0) == pytest.approx(expected)
    assert measure.mean_slope_pct(dict(reversed(list(points.items()))), 3.0) == pytest.approx(expected)


def test_mean_slope_needs_the_row_mean_and_both_sides():
    with pytest.raises(measure.MeasureError):
        measure.mean_slope_pct({1.0: 10.0, 2.0: 9.9, 4.0: 9.3}, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_slope_pct({3.0: 9.7, 4.0: 9.3, 5.0: 9.0}, 3.0)


def test_mean_file_with_a_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_means(tmp_path, "lo", 9.6e3, -0.8, (2, 4), 3)
    with open(os.path.join(CASES, "garbled_ac.txt")) as source:
        (tmp_path / "f0_mean_lo_3.txt").write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["mean", "f0_mean_lo_2.txt", "f0_mean_lo_3.txt", "f0_mean_lo_4.txt"]) == 1
    assert " = " not in capsys.readouterr().out


def test_canceller_means_are_named_apart_and_give_no_slope(tmp_path):
    paths = write_means(tmp_path, "hi", 97e3, 0.3, (10, 20, 30, 40, 100), 30)
    freq = sweep(10, 1e7)
    for mean, f0 in ((30, 96e3), (2000, 95e3)):
        path = tmp_path / f"f0_acl_hi_{mean}.txt"
        write_table(path, {"frequency": freq, "v(s_bp)": measure.ideal("bp", freq, f0, Q)})
        paths.append(str(path))
    figures = measure.mean_figures(paths)
    assert figures["f0_acl_hi_2000na_khz"] == pytest.approx(95, rel=2e-4)
    assert figures["f0_acl_hi_30na_khz"] == pytest.approx(96, rel=2e-4)
    assert figures["f0_hi_30na_khz"] == pytest.approx(97, rel=2e-4)
    assert "slope_acl_hi_pct_per_na" not in figures


# the canceller's f0, Q and low-pass gain against the row mean

def write_acl(folder, name, mean, f0, q, lp_gain=1.0):
    freq = sweep(10, 1e7)
    path = os.path.join(folder, f"acl_{name}_{mean:g}.txt")
    write_table(path, {"frequency": freq, "v(s_bp)": measure.ideal("bp", freq, f0, q),
                       "v(s_lp)": lp_gain * measure.ideal("lp", freq, f0, q)})
    return path


def test_canceller_shifts_have_their_size_and_sign(tmp_path):
    paths = [write_acl(tmp_path, "hi", 2000, 96.04e3, 0.95, lp_gain=0.9),
             write_acl(tmp_path, "hi", 30, 98e3, 1.0),
             write_acl(tmp_path, "hi", 300, 99.96e3, 1.03),
             write_acl(tmp_path, "lo", 3, 9.8e3, 1.0),
             write_acl(tmp_path, "lo", 200, 9.7e3, 1.01)]
    figures = measure.acl_figures(paths)
    assert sorted(figures["f0_hi_pct"]) == pytest.approx([-2.0, 2.0], abs=0.02)
    assert sorted(figures["q_hi_delta"]) == pytest.approx([-0.05, 0.03], abs=2e-3)
    assert figures["f0_lo_pct"] == pytest.approx([100 * (9.7 / 9.8 - 1)], abs=0.02)
    assert figures["lp_1k_db"] == pytest.approx([20 * math.log10(0.9)], abs=0.01)


def test_canceller_needs_its_row_mean_and_the_100k_range(tmp_path):
    with pytest.raises(measure.MeasureError, match="row mean"):
        measure.acl_figures([write_acl(tmp_path, "hi", 300, 98e3, 1.0), write_acl(tmp_path, "hi", 2000, 98e3, 1.0)])
    with pytest.raises(measure.MeasureError, match="100 kHz"):
        measure.acl_figures([write_acl(tmp_path, "lo", 3, 9.8e3, 1.0), write_acl(tmp_path, "lo", 30, 9.8e3, 1.0)])
    with pytest.raises(measure.MeasureError, match="not named"):
        measure.acl_figures([str(tmp_path / "acl_hi.txt")])


# start-up against the settled record

def write_tone(path, amplitude, freq=1e5, periods=20, per_period=200):
    time = np.arange(periods * per_period) / (freq * per_period)
    write_table(path, {"time": time, "v(s_bp)": amplitude * np.sin(2 * math.pi * freq * time),
                       "ftone": np.full(len(time), freq)})
    return str(path)


def test_start_error_has_its_size_and_sign_in_each_pair(tmp_path):
    paths = [write_tone(tmp_path / "start_hi_0.txt", 30e-9), write_tone(tmp_path / "start_hi_1.txt", 29.1e-9),
             write_tone(tmp_path / "start_lo_0.txt", 3e-9, 1e4), write_tone(tmp_path / "start_lo_1.txt", 3.09e-9, 1e4)]
    assert measure.start_figures(paths)["err_pct"] == pytest.approx([-3.0, 3.0], abs=1e-6)
    swapped = [paths[1], paths[0]]
    assert measure.start_figures(swapped)["err_pct"][0] == pytest.approx(100 * (30 / 29.1 - 1), abs=1e-6)


def test_start_needs_pairs_and_a_tone(tmp_path):
    one = write_tone(tmp_path / "start_hi_0.txt", 30e-9)
    with pytest.raises(measure.MeasureError, match="pair|settled"):
        measure.start_figures([one])
    silent = write_tone(tmp_path / "start_hi_1.txt", 0.0)
    with pytest.raises(measure.MeasureError, match="no tone"):
        measure.start_figures([silent, one])


def test_settle_names_each_range(tmp_path):
    freq = 1e5
    time = np.arange(30 * 200) / (freq * 200)
    for name in ("settle_hi.txt", "settle.txt"):
        write_table(tmp_path / name, {"time": time, "v(s_bp)": np.sin(2 * math.pi * freq * time),
                                      "tstep": np.full(len(time), 5 / freq), "ftone": np.full(len(time), freq)})
    figures = measure.settle_figures([str(tmp_path / "settle_hi.txt"), str(tmp_path / "settle.txt")])
    assert set(figures) == {"bp_hi_us", "bp_us"}


# broken inputs

@pytest.mark.parametrize("command, name", [
    ("ac", "garbled_ac.txt"),
    ("ac", "short_ac.txt"),
    ("ac", "no_such_file.txt"),
    ("five", "short_ac.txt"),
    ("thd", "empty_tran.txt"),
    ("settle", "empty_tran.txt"),
    ("tone", "short_ac.txt"),
    ("mean", "short_ac.txt"),
    ("mean", "f0_mean_lo_3.txt"),
    ("acl", "short_ac.txt"),
    ("start", "empty_tran.txt"),
])
def test_missing_or_garbled_input_fails(command, name, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    args = [command, name] if command != "tone" else [command, name, "empty_tran.txt"]
    assert measure.main(args) == 1
    assert " = " not in capsys.readouterr().out


def test_unknown_command_fails():
    assert measure.main(["fft", "x"]) == 2
