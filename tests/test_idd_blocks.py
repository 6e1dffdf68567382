import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import idd_blocks  # noqa: E402
from netlist import top_level  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

TOP = """.subckt dido_biquad vdd vss iin
xbias vdd vss a dido_bias
xdocf vdd vss iin a n1 dido_docf
xcore VDD vss n1 dido_core
xacl vdd vss iin n1 dido_acl
xw_n1 n1 vss cparasitic c=20f
.ends dido_biquad"""

LOG = """total_hi_ua = 5.8
bias_hi_ua = 1.2
docf_hi_ua = 0.6
core_hi_ua = 3.9
acl_hi_ua = 0.1
total_lo_ua = 0.9
bias_lo_ua = 0.2
docf_lo_ua = 0.3
core_lo_ua = 0.38
acl_lo_ua = 0.02
"""


def test_each_block_gets_its_own_probe():
    text = idd_blocks.probed_top(TOP)
    assert "xbias vdd_bias vss a dido_bias" in text
    assert "xcore vdd_core vss n1 dido_core" in text
    assert "xw_n1 n1 vss cparasitic c=20f" in text
    for block in idd_blocks.BLOCKS:
        assert f"vprobe_{block} vdd vdd_{block} 0" in text
    assert text.index("vprobe_core") < text.index(".ends dido_biquad")


def test_project_top_level_is_probed_whole():
    text = idd_blocks.probed_top(top_level(ROOT))
    assert " vdd " not in " ".join(line for line in text.splitlines() if line.startswith("x"))


def test_missing_block_fails():
    with pytest.raises(idd_blocks.BenchError, match="xdocf"):
        idd_blocks.probed_top(TOP.replace("xdocf vdd", "xdocf vss"))


def test_unprobed_device_on_vdd_fails():
    with pytest.raises(idd_blocks.BenchError, match="rleak"):
        idd_blocks.probed_top(TOP.replace(".ends", "rleak vdd vss 1g\n.ends"))


def test_figures_add_up():
    figures = idd_blocks.read_figures(LOG)
    assert figures["core_hi_ua"] == 3.9
    assert figures["acl_hi_ua"] == 0.1
    assert figures["total_lo_ua"] == 0.9


def test_blocks_short_of_the_supply_fail():
    with pytest.raises(idd_blocks.BenchError, match="hi range"):
        idd_blocks.read_figures(LOG.replace("core_hi_ua = 3.9", "core_hi_ua = 1.9"))
    with pytest.raises(idd_blocks.BenchError, match="lo range"):
        idd_blocks.read_figures(LOG.replace("bias_lo_ua = 0.2", "bias_lo_ua = 0.4"))


def test_missing_or_garbled_figure_fails():
    with pytest.raises(idd_blocks.BenchError, match="docf_lo_ua"):
        idd_blocks.read_figures(LOG.replace("docf_lo_ua = 0.3", "docf_lo_ua = nan"))
    with pytest.raises(idd_blocks.BenchError, match="bias_hi_ua"):
        idd_blocks.read_figures(LOG.replace("bias_hi_ua", "bias hi"))


def test_named_figures_of_a_deck_of_its_own():
    log = "own_hi_ua = 0.07\noff_hi_na = 0.5\n"
    assert idd_blocks.named_figures(log, ["own_hi_ua", "off_hi_na"]) == {"own_hi_ua": 0.07, "off_hi_na": 0.5}
    with pytest.raises(idd_blocks.BenchError, match="off_lo_na"):
        idd_blocks.named_figures(log, ["own_hi_ua", "off_lo_na"])
    with pytest.raises(idd_blocks.BenchError, match="own_hi_ua"):
        idd_blocks.named_figures(log.replace("0.07", "nan"), ["own_hi_ua"])
