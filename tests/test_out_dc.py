import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import out_dc  # noqa: E402

HIERARCHICAL = """
.subckt unit vdd g pc out ng=1
xmp x g vdd vdd sg13_lv_pmos w=2u l=1u ng={ng}
xmc out pc x vdd sg13_lv_pmos w=1u l=1u
.ends unit
.subckt tail vss nb nbc out
xmtu t nb vss vss sg13_lv_nmos w=4u l=16u ng=2
xmtc out nbc t vss sg13_lv_nmos w=2u l=1u
.ends tail
.subckt dido_core vdd vss n1 nbc pc nb1
xd d d vdd vdd sg13_lv_pmos w=2u l=1u
xu1 vdd d pc n1 unit
xu2 vdd d pc n1 unit
xt vss nb1 nbc d tail
xc1 n1 vss cap_cmim w=10u l=10u
.ends dido_core
"""

FLAT = """
.subckt dido_core vdd vss n1 nbc pc nb1
X0 d d vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=1u pre_layout=0
X1 n1 pc net_3 vdd sg13_lv_pmos w=1u l=1u
X2 net_3 d vdd vdd sg13_lv_pmos
+ w=2u l=1u
X3 vdd vdd vdd vdd sg13_lv_pmos w=2u l=1u
X4 xt_t nbc d vss sg13_lv_nmos w=2u l=1u
X5 n1 vss cap_cmim l=10u w=10u
C0 n1 vss 1.5e-15
.ends dido_core
"""


def test_hierarchical_core_is_flattened_by_nets():
    devices = out_dc.core_devices(HIERARCHICAL)
    assert len(devices) == 7
    cascodes = [d["probe"] for d in devices if d["g"] in out_dc.CASCODE_GATES]
    assert cascodes == ["@n.xtb.xdut.xcore.xu1.xmc.nsg13_lv_pmos", "@n.xtb.xdut.xcore.xu2.xmc.nsg13_lv_pmos",
                        "@n.xtb.xdut.xcore.xt.xmtc.nsg13_lv_nmos"]
    inner = {d["probe"]: d for d in devices}
    # each branch's inner node is its own
    assert inner["@n.xtb.xdut.xcore.xu1.xmp.nsg13_lv_pmos"]["d"] != inner["@n.xtb.xdut.xcore.xu2.xmp.nsg13_lv_pmos"]["d"]


def test_probes_cover_cascodes_and_diode_copies():
    lines = out_dc.probes(out_dc.core_devices(HIERARCHICAL))
    text = "\n".join(lines)
    assert text.count("[vdss]") == 3
    assert "@n.xtb.xdut.xcore.xd.nsg13_lv_pmos[vds]" in text
    assert text.count("abs(abs(") == 2
    assert 'echo "casc_{$range}_mv = $&least"' in text


def test_flat_extracted_core_with_continuation_and_dummy():
    devices = out_dc.core_devices(FLAT)
    assert [d["probe"] for d in devices][:1] == ["@n.xtb.xdut.xcore.x0.nsg13_lv_pmos"]
    text = "\n".join(out_dc.probes(devices))
    # the dummy has its gate on vdd and is no diode
    assert "x3" not in text
    assert text.count("abs(abs(") == 1


def test_core_without_cascode_fails():
    with pytest.raises(out_dc.BenchError):
        out_dc.probes(out_dc.core_devices(".subckt dido_core a b\nx1 a b b b sg13_lv_nmos w=1u l=1u\n.ends\n"))


def test_missing_core_fails():
    with pytest.raises(out_dc.BenchError):
        out_dc.core_devices(".subckt other a b\n.ends\n")


def test_deck_without_marker_fails():
    with pytest.raises(out_dc.BenchError):
        out_dc.build_deck("title\n.end\n", "h.spice", "c.spice", out_dc.core_devices(HIERARCHICAL))


def test_missing_figure_fails():
    log = "\n".join(f"{n}_hi_na = 1" for n in ("pin", "lp", "bp", "hp", "br", "ap", "zl"))
    with pytest.raises(out_dc.BenchError):
        out_dc.read_figures(log)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert out_dc.main([os.path.join(os.path.dirname(__file__), "..", "benches", "out_dc.sp")]) == 1
