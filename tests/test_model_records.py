import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402
import model_records  # noqa: E402


# thd and its thresholds

def test_thd_sums_the_harmonics_in_quadrature():
    assert model_records.thd_percent(2.0, [0.03, 0.04] + [0.0] * 7) == pytest.approx(2.5)


def test_thd_without_fundamental_fails():
    with pytest.raises(model_records.RecordError):
        model_records.thd_percent(0.0, [0.1])


def test_crossing_of_a_square_law_falls_on_its_known_amplitude():
    # THD = 1% at 40 nA for a distortion that grows with the square of the amplitude
    peaks = [10, 20, 30, 50, 80]
    values = [(a / 40) ** 2 for a in peaks]
    assert model_records.crossing(peaks, values, 1.0) == pytest.approx(40.0, rel=1e-9)
    assert model_records.crossing(peaks, values, 3.0) == pytest.approx(40 * math.sqrt(3), rel=1e-9)


def test_crossing_takes_the_first_rise_and_skips_failed_rows():
    peaks = [1, 2, 3, 4, 5, 6]
    values = [0.2, None, 2.0, 0.5, 4.0, 8.0]
    # between the first two rows that read: 1 nA at 0.2% and 3 nA at 2%
    expected = math.exp(math.log(3) * math.log(5) / math.log(10))
    assert model_records.crossing(peaks, values, 1.0) == pytest.approx(expected)


def test_crossing_not_reached_is_none():
    assert model_records.crossing([1, 2, 3], [0.1, 0.2, 0.4], 1.0) is None
    assert model_records.crossing([1, 2, 3], [2.0, 3.0, 4.0], 1.0) is None


# phase error against D(s)

F0 = 100e3


@pytest.mark.parametrize("name", measure.OUTPUTS)
def test_lagging_response_reads_its_lag(name):
    freq = 2.5 * F0
    target = complex(measure.ideal(name, freq, F0, 1.0))
    error = model_records.phase_error_deg(name, freq, F0, 1.0, target * cmath.exp(-1j * math.radians(12)))
    if abs(target) < measure.MIN_IDEAL_GAIN:
        assert error is None
    else:
        assert error == pytest.approx(-12.0, abs=1e-9)


def test_swapped_sign_reads_180():
    freq = 5 * F0
    target = complex(measure.ideal("hp", freq, F0, 1.0))
    assert abs(model_records.phase_error_deg("hp", freq, F0, 1.0, -target)) == pytest.approx(180.0)


def test_error_near_180_wraps():
    # ap near 2 f0 sits near 60 degrees; a lag of 200 degrees reads as a lead of 160
    freq = 2 * F0
    target = complex(measure.ideal("ap", freq, F0, 1.0))
    error = model_records.phase_error_deg("ap", freq, F0, 1.0, target * cmath.exp(-1j * math.radians(200)))
    assert error == pytest.approx(160.0)


def test_small_ideal_gain_gives_no_error():
    assert model_records.phase_error_deg("lp", 10 * F0, F0, 1.0, 0.01) is None
    assert model_records.phase_error_deg("bp", 10 * F0, F0, 1.0, 0.1) is None


def test_zero_response_fails():
    with pytest.raises(model_records.RecordError):
        model_records.phase_error_deg("hp", 10 * F0, F0, 1.0, 0j)


def test_followed_errors_keep_a_growing_lag():
    assert model_records.followed([-170.0, 175.0, None, 150.0]) == [-170.0, -185.0, None, -210.0]
    assert model_records.followed([None, 170.0, -175.0]) == [None, 170.0, 185.0]
    assert model_records.followed([-10.0, -20.0]) == [-10.0, -20.0]


def test_largest_picks_by_size_in_either_order():
    assert model_records.largest([-7.0, 5.0, None]) == (0, -7.0)
    assert model_records.largest([5.0, -7.0]) == (1, -7.0)
    assert model_records.largest([7.0, -5.0]) == (0, 7.0)
    assert model_records.largest([None, None]) is None


def test_largest_beyond_looks_only_from_2_f0_to_100_f0():
    freq = [0.5 * F0, 1.98 * F0, 3 * F0, 100.5 * F0, 150 * F0]
    errors = {name: [-90.0, -5.0, -8.0, -30.0, -300.0] for name in measure.OUTPUTS}
    errors["lp"] = [-90.0, None, None, None, -300.0]
    cells = model_records.largest_beyond(F0, freq, errors)
    assert cells["hp"] == (-30.0, pytest.approx(100.5))
    assert "lp" not in cells


# parameters

def test_scaled_parameters_touch_only_their_group(tmp_path):
    params = {"hi_gm1": 3e-6, "hi_i1": 2e-7, "hi_gm2a": 3e-6, "lo_gm1": 3e-7, "hi_c11": 5e-12}
    scaled = model_records.scaled(params, "hi", "gm1", 1.44)
    assert scaled["hi_gm1"] == pytest.approx(4.32e-6)
    assert scaled["hi_i1"] == pytest.approx(2.88e-7)
    assert scaled["lo_gm1"] == params["lo_gm1"]
    assert scaled["hi_gm2a"] == params["hi_gm2a"]
    assert params["hi_gm1"] == 3e-6


def test_scaling_a_missing_group_fails():
    with pytest.raises(model_records.RecordError, match="hi_gm2b"):
        model_records.scaled({"hi_gm2a": 1.0, "hi_i2a": 1.0, "hi_i2b": 1.0}, "hi", "gm2", 2.0)


def test_parameter_file_is_read_and_garbled_lines_fail(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# from a test\nhi_gm1 3.0e-06\n\nhi_c11 5e-12\n")
    assert model_records.read_parameters(str(path)) == {"hi_gm1": 3e-6, "hi_c11": 5e-12}
    for line in ("hi_gm1 3u", "hi_gm1", "hi_gm1 1 2"):
        path.write_text(f"hi_c11 5e-12\n{line}\n")
        with pytest.raises(model_records.RecordError, match="cannot read the line"):
            model_records.read_parameters(str(path))
    with pytest.raises(model_records.RecordError, match="cannot read"):
        model_records.read_parameters(str(tmp_path / "none.txt"))


def test_figures_are_read_from_echo_and_meas_lines(tmp_path):
    (tmp_path / "run.log").write_text("f0_hi_khz = 98.93\nflo                 =  6.116997e+04\n"
                                      "bpmax               =  1.037560e+00 at=  9.772372e+04\nnoise here\n")
    (tmp_path / "post.log").write_text("bp_pct = 0.796\n")
    figures = model_records.read_figures(str(tmp_path))
    assert figures == {"f0_hi_khz": 98.93, "flo": 61169.97, "bpmax": 1.03756, "bp_pct": 0.796}
