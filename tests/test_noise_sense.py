import os
import re
import shutil
import subprocess

import pytest

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def run_deck(name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", name], cwd=CASES, capture_output=True, text=True, timeout=120)
    return re.findall(r"^pin_na = (\S+)$", result.stdout, re.MULTILINE)


def test_one_megohm_on_a_held_pin_reads_its_thermal_noise():
    # sqrt(4kT/R * 999 kHz) = 0.129 nA at 27 C; the 10k next stage takes 99% of it
    values = run_deck("noise_held_pin.sp")
    assert len(values) == 1
    assert float(values[0]) == pytest.approx(0.129 * 1e6 / (1e6 + 1e4), rel=0.01)


def test_noise_read_without_the_current_sense_gives_no_figure():
    assert run_deck("noise_no_sense.sp") == []
