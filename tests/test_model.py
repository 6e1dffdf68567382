import cmath
import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402
import model  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
F0 = {"hi": 100e3, "lo": 10e3}
C = 5e-12


def ideal_parameters(q=1.0, pole_ratio=300.0):
    """A biquad of 5 pF nodes at f0 = 100 kHz and 10 kHz, linear units, and poles far above f0."""
    params = {}
    for r, f0 in F0.items():
        gm2 = 2 * math.pi * f0 * C
        gm1 = gm2 / q
        full = 1e-3
        p = {"fa": 1.0, "za_br": 1.0, "za_hp": 1.0, "za_ap": 1.0, "fn_hz": pole_ratio * f0, "fq": 0.5,
             "c11": C, "c12": 0.0, "c21": 0.0, "c22": C, "g1": 0.0, "g2": 0.0, "off_n1": 0.0, "off_n2": 0.0,
             "cb1": 0.0, "tb1": 1 / (2 * math.pi * f0), "cb2": 0.0, "tb2": 1 / (2 * math.pi * f0),
             "gm1": gm1, "i1": full, "gm2a": gm2, "i2a": full, "gm2b": gm2, "i2b": full}
        gains = {"lp": gm2, "bp": -gm1, "br": -gm1, "hp1": -gm1, "hp2": -gm2, "ap": -2 * gm1}
        for unit, gain in gains.items():
            p.update({f"gm_{unit}": gain, f"is_{unit}": math.copysign(full, gain), f"fp_{unit}": pole_ratio * f0})
        for pin in model.PINS:
            p[f"go_{pin}"] = 0.0
            p[f"off_{pin}"] = 0.0
        params.update({f"{r}_{k}": v for k, v in p.items()})
    return params


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.build(str(tmp_path_factory.mktemp("model")))


@pytest.fixture
def write(tmp_path):
    def write_params(params, text=None):
        path = str(tmp_path / "params.txt")
        if text is None:
            model.write_parameters(path, params, "a test")
        else:
            with open(path, "w") as handle:
                handle.write(text)
        return path
    return write_params


@pytest.mark.parametrize("r", ["hi", "lo"])
@pytest.mark.parametrize("q", [1.0, 2.0])
def test_known_biquad_gives_its_f0_and_q(program, write, tmp_path, r, q):
    f0, measured_q = model.band_pass(program, write(ideal_parameters(q)), str(tmp_path), r, 1e-9)
    assert f0 == pytest.approx(F0[r], rel=0.005)
    assert measured_q == pytest.approx(q, rel=0.005)


def test_step_follows_each_range(program, write, tmp_path):
    f0, _ = model.run(program, write(ideal_parameters()), [("hi", 0.0, 1e-9, 1.0, 1)], str(tmp_path))
    assert f0["hi"] == pytest.approx(100e3, rel=1e-6)
    assert f0["lo"] == pytest.approx(10e3, rel=1e-6)


@pytest.mark.parametrize("r", ["hi", "lo"])
def test_five_outputs_follow_d_of_s(program, write, tmp_path, r):
    ratios = (0.25, 0.5, 1.0, 2.0, 4.0)
    _, tones = model.run(program, write(ideal_parameters()), [(r, 0.0, 1e-9, x, 2) for x in ratios],
                         str(tmp_path))
    for name, values in model.responses(tones).items():
        for tone, value in zip(tones, values):
            target = complex(measure.ideal(name, tone["freq"], F0[r], 1.0))
            if abs(target) >= measure.MIN_IDEAL_GAIN:
                assert 20 * math.log10(abs(value / target)) == pytest.approx(0, abs=0.2), (name, tone["freq"])
                assert math.degrees(cmath.phase(value / target)) == pytest.approx(0, abs=2.0), (name, tone["freq"])
            else:
                assert abs(value - target) < 0.03, (name, tone["freq"])


def test_offset_of_the_integrating_unit_lowers_f0(program, write, tmp_path):
    # a unit that delivers a quarter of its full scale at balance must be pushed off it
    params = ideal_parameters()
    params["hi_i2a"] = 200e-9
    params["hi_off_n2"] = -50e-9
    f0, _ = model.band_pass(program, write(params), str(tmp_path), "hi", 1e-9)
    assert f0 == pytest.approx(100e3 * math.sqrt(1 - 0.25 ** 2), rel=0.005)


def test_large_tone_distorts_band_pass(program, write, tmp_path):
    params = ideal_parameters()
    for unit in ("i1", "i2a", "i2b"):
        params[f"hi_{unit}"] = 200e-9
    _, tones = model.run(program, write(params), [("hi", 0.0, 1e-9, 0.5, 2), ("hi", 0.0, 150e-9, 0.5, 2)],
                         str(tmp_path))
    distortion = [math.hypot(*t["harmonics"]["bp"][:2]) / abs(t["phasor"]["bp"]) for t in tones]
    assert distortion[0] < 1e-4 < 1e-2 < distortion[1]


def test_missing_parameter_file_fails(program, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.run(program, str(tmp_path / "none.txt"), [("hi", 0.0, 1e-9, 1.0, 1)], str(tmp_path))


def test_missing_parameter_fails(program, write, tmp_path):
    params = ideal_parameters()
    del params["lo_c22"]
    with pytest.raises(model.ModelError, match="lo_c22 missing"):
        model.run(program, write(params), [("hi", 0.0, 1e-9, 1.0, 1)], str(tmp_path))


@pytest.mark.parametrize("line", ["hi_c11 5p", "hi_c11 5e-12 6e-12", "hi_c11", "hi_c11 nan", "hi_c11 --"])
def test_garbled_parameter_fails(program, write, tmp_path, line):
    text = "".join(f"{k} {v:.9e}\n" for k, v in ideal_parameters().items() if k != "hi_c11") + line + "\n"
    with pytest.raises(model.ModelError, match="cannot read the line"):
        model.run(program, write(None, text), [("hi", 0.0, 1e-9, 1.0, 1)], str(tmp_path))


def test_parameters_without_a_biquad_fail(program, write, tmp_path):
    params = ideal_parameters()
    params["hi_gm2b"] = -params["hi_gm2b"]
    with pytest.raises(model.ModelError, match="no biquad"):
        model.run(program, write(params), [("hi", 0.0, 1e-9, 1.0, 1)], str(tmp_path))


def bench_figures(f0=100e3, gm1=3e-6, gm2=3.1e-6, c1=5e-12, c2=4.8e-12, pole=2e6, follower=(1.6e6, 0.9)):
    """What the block bench would print for a core of known parts in the 100 kHz range."""
    figures = {"fzero_hi_hz": f0, "g_n1_steered_hi": -2e-9, "imean_hi_na": 30.0}
    fn, fq = follower
    freqs = (f0 / 10, f0, 10 * f0)

    def put(drive, node, values):
        for k, value in enumerate(values):
            figures[f"y_{drive}_{node}_hi_{k}_re"] = value.real
            figures[f"y_{drive}_{node}_hi_{k}_im"] = value.imag

    def lag(f):
        return 1 / (1 + 1j * f / pole)

    for node in ("n1", "br", "hp", "ap"):
        put("iin", node, [1 / (1 - (f / fn) ** 2 + 1j * f / (fn * fq)) for f in freqs])
    put("n1", "n1", [-(gm1 + 2e-9) - 2j * math.pi * f * c1 for f in freqs])
    put("n1", "n2", [gm2 + 0j for f in freqs])
    put("n2", "n1", [-gm2 + 0j for f in freqs])
    put("n2", "n2", [-1e-9 - 2j * math.pi * f * c2 for f in freqs])
    for unit, (drive, pin, _) in model.UNITS.items():
        put(drive, pin, [-gm1 * lag(f) for f in freqs])
    for pin in model.PINS:
        put("pins", pin, [-1e-10 + 0j for f in freqs])
    for node in ("n1", "n2", "lp", "bp", "br", "hp", "ap"):
        figures[f"i_0_{node}_hi"] = 1e-9 + (30e-9 if node in ("n1", "br", "hp", "ap") else 0.0)
    for side in ("1", "2"):
        for sign, v in (("plus", 0.3), ("minus", -0.3)):
            for node in ("n1", "n2", "lp", "bp", "br", "hp", "ap"):
                figures[f"i_{side}{sign}_{node}_hi"] = -190e-9 * math.copysign(1, v)
    return {k.replace("_hi", "_lo"): v for k, v in figures.items()} | figures


def test_parameters_from_bench_figures():
    params = model.parameters(bench_figures())
    assert params["hi_c11"] == pytest.approx(5e-12)
    assert params["hi_c22"] == pytest.approx(4.8e-12)
    assert params["hi_gm1"] == pytest.approx(3e-6)
    assert params["hi_gm2a"] == pytest.approx(3.1e-6)
    assert params["hi_gm2b"] == pytest.approx(3.1e-6)
    assert params["hi_g2"] == pytest.approx(1e-9)
    assert params["hi_fn_hz"] == pytest.approx(1.6e6, rel=1e-3)
    assert params["hi_fq"] == pytest.approx(0.9, rel=1e-3)
    assert params["hi_fp_bp"] == pytest.approx(2e6, rel=0.02)
    assert params["hi_i1"] == pytest.approx(190e-9 - 0.3 * 2e-9)
    assert params["hi_go_lp"] == pytest.approx(1e-10)
    assert params["hi_off_n1"] == pytest.approx(1e-9, rel=1e-3)
    assert params["hi_off_ap"] == pytest.approx(1e-9, rel=1e-3)


def test_unit_with_a_lead_is_refused():
    figures = bench_figures(pole=-2e6)
    with pytest.raises(model.ModelError, match="no single pole"):
        model.parameters(figures)


def test_missing_bench_figure_is_refused():
    figures = bench_figures()
    del figures["y_n2_n1_hi_1_re"]
    with pytest.raises(model.ModelError, match="printed no y_n2_n1_hi_1_re"):
        model.parameters(figures)


def test_block_bench_applies_the_means_of_the_whole_circuit_decks():
    def means(name):
        with open(os.path.join(ROOT, "benches", name)) as handle:
            return re.findall(r"imean=([0-9.]+n)", handle.read())
    assert means("model_blocks.sp") == means("ac_hi.sp") + means("ac_lo.sp")


def test_open_top_level_adds_the_loop_nodes():
    text = model.open_top(".subckt dido_biquad vdd vss iin\nx1 a b c\n.ends dido_biquad")
    assert ".subckt dido_biquad_open vdd vss iin n1 n2 vcm" in text
    assert text.count(".ends dido_biquad_open") == 1
    with pytest.raises(model.ModelError):
        model.open_top(".subckt other a b\n.ends other")


def test_rc_branch_is_recovered():
    omega = 2 * math.pi * 1e5 * np.array([0.1, 1.0, 10.0])
    tau = 1 / (2 * math.pi * 560e3)
    admittance = 2e-9 + 1j * omega * 4.2e-12 + 1j * omega * 0.63e-12 / (1 + 1j * omega * tau)
    g, c, cs, fitted = model.rc_branch(omega, admittance)
    assert g == pytest.approx(2e-9, rel=1e-3)
    assert c == pytest.approx(4.2e-12, rel=1e-3)
    assert cs == pytest.approx(0.63e-12, rel=1e-3)
    assert fitted == pytest.approx(tau, rel=1e-3)


def test_admittance_without_a_branch_shape_is_refused():
    omega = 2 * math.pi * 1e5 * np.array([0.1, 1.0, 10.0])
    with pytest.raises(model.ModelError, match="no RC branch"):
        model.rc_branch(omega, [1e-9 + 1e-6j, -5e-6 + 1e-9j, 3e-6 - 2e-6j])
