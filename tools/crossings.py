#!/usr/bin/env python3
"""Run each block's shortest bench, the five-output bench and the output DC bench at the crossings, and write doc/crossings.rst.

Usage: python3 tools/crossings.py [OUTPUT.rst]
"""
import datetime
import os
import re
import sys
import tomllib

from records import commit, list_table, signoff_sim
from spice import run_figures as read_figures

CONFIG = "tools/crossings.toml"
LIMITS = "signoff/biquad.limits.toml"
BUILD = "build/crossings"
TARGET = "doc/crossings.rst"

# slow and cold is the sign-off corner itself, which the block benches do not all reach in CI
SIGNOFF_CORNERS = ["ss_cold"]

# block, bench, key figures in the order of the table
BLOCKS = [
    ("dido_ota1", "ota", ["gm_damp_hi_us", "gm_int_hi_us", "n_slope_hi", "tail_node_hi_v",
                          "ph_damp_f0_hi_deg", "ph_int_f0_hi_deg", "ph_damp_f0_lo_deg", "ph_int_f0_lo_deg",
                          "ph_bp_f2_hi_deg", "idd_ota1_hi_ua"]),
    ("dido_ota2", "ota", ["gm_loop2_hi_us", "gm_out2_hi_us", "ph_loop2_f0_hi_deg", "ph_loop2_f0_lo_deg",
                          "ph_lp_f2_hi_deg", "idd_ota2_hi_ua"]),
    ("dido_core", "core", ["f0_hi_khz", "q_hi", "f0_lo_khz", "q_lo", "f0_ratio", "f0_step_pct", "q_step"]),
    ("dido_docf", "docf", ["zl_err_pin_lo_na", "pin_hi_v", "pin_lo_v", "sat_hi_mv", "sat_lo_mv",
                           "pole_in_hi_mhz", "pole_diode_hi_mhz", "pm_hi_1p_deg", "pm_hi_10p_deg",
                           "pm_lo_1p_deg", "pm_lo_10p_deg", "idd_hi_ua"]),
    ("dido_bias", "bias", ["tail_ratio_nb1", "tail_ratio_nb2", "fb_hi_na", "fb_lo_na", "vcm_step_mv",
                           "tu_drain_lo_mv", "pcu_margin_hi_mv", "pcu_margin_lo_mv", "settle_up_us",
                           "idd_hi_ua"]),
    ("dido_acl", "acl_loop", ["fu_hi_hz", "fu_lo_hz", "pm_deg", "pin_hi_large_v", "pin_lo_large_v"]),
    ("dido_biquad", "five", ["f0_hi_khz", "q_hi", "f0_lo_khz", "q_lo", "gain_err_db", "phase_err_deg",
                             "op_n1_mv", "op_n2_mv"]),
    ("dido_biquad", "out_dc", ["lp_hi_na", "bp_hi_na", "hp_hi_na", "br_hi_na", "ap_hi_na", "lp_lo_na",
                               "bp_lo_na", "hp_lo_na", "br_lo_na", "ap_lo_na", "zl_hi_na", "zl_lo_na",
                               "casc_hi_mv", "casc_lo_mv"]),
]

ROW = re.compile(r"^row ([\w.+-]+), ([^:]+): (.*)$")


def corners():
    """The crossings with their settings: the sign-off corners named above, then every corner of CONFIG."""
    with open(LIMITS, "rb") as handle:
        signoff = {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}
    with open(CONFIG, "rb") as handle:
        own = tomllib.load(handle).get("corner", [])
    missing = [name for name in SIGNOFF_CORNERS if name not in signoff]
    if missing or not own:
        sys.exit(f"crossings: no corner {', '.join(missing) or 'in ' + CONFIG}")
    return [signoff[name] for name in SIGNOFF_CORNERS] + own


def row_figures():
    """Figure of every row, as BENCH.NAME, from the configuration and the files it includes."""
    figures = {}
    path = CONFIG
    while path:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            figures[row["name"]] = row.get("figure", "")
        path = config.get("include")
    return figures


def simulate(bench, corner):
    out = os.path.join(BUILD, f"{bench}_{corner}")
    # one nominal run: rows with samples are judged at the sign-off corners only
    _, code, stdout, _ = signoff_sim(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"], out)
    rows = {}
    for line in stdout.splitlines():
        match = ROW.match(line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3))
    figures = read_figures(os.path.join(out, "spec", bench, corner))
    return code, rows, figures


def shown(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def describe(corner):
    passives = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    passive = passives.pop() if len(passives) == 1 else "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    return corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} °C", passive


def main(argv):
    target = argv[0] if argv else TARGET
    crossings = corners()
    owner = row_figures()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    revision = commit()
    os.makedirs(BUILD, exist_ok=True)

    runs = {}
    for bench in dict.fromkeys(bench for _, bench, _ in BLOCKS):
        for corner in crossings:
            runs[bench, corner["name"]] = simulate(bench, corner["name"])

    failed = []
    table = []
    for block, bench, keys in BLOCKS:
        others = {name for other, shared, names in BLOCKS if shared == bench and other != block for name in names}
        for corner in crossings:
            code, rows, figures = runs[bench, corner["name"]]
            absent = [key for key in keys if key not in figures]
            mine = {name: verdict for name, verdict in rows.items()
                    if owner.get(name, "").split(".")[-1] not in others}
            missed = [name for name, (status, _) in mine.items() if not status.startswith(("met", "measured"))]
            notes = []
            # signoff sim exits 1 when a row misses, so only an exit that no missed row explains is a failure
            explained = code == 1 and any(not status.startswith(("met", "measured")) for status, _ in rows.values())
            if (code != 0 and not explained) or absent:
                failed.append(f"{block} at {corner['name']}")
                notes.append("**run failed**" + (f" (no {', '.join(absent)})" if absent else f" (exit {code})"))
            if missed:
                notes.append("**misses** " + ", ".join(missed))
            status = "; ".join(notes) or "ok"
            values = ", ".join(f"{key} {shown(figures[key])}" for key in keys if key in figures) or "none"
            met = ", ".join(name for name in mine if name not in missed) or "none"
            table.append([block, corner["name"], values, met, status])

    lines = [
        f".. generated by make crossings (python3 tools/crossings.py) on {started}; do not edit by hand",
        "",
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench and the whole circuit's five-output and output DC benches are run",
        "once at the crossings below, outside continuous integration. The core is the extracted",
        "layout wherever a deck holds it, and the follower and bias tree are schematics. A crossing pairs a process",
        "corner of the MOS devices with a supply, temperature or passive corner that no sign-off corner",
        "pairs it with, and ss_cold is the slow and cold sign-off corner itself. Rows without a corner",
        "list are judged at each crossing by the sign-off command,",
        "and the other figures are printed for comparison with the block figures. The OTA and core",
        "benches hold their tails at fixed bench currents, so their gm and f0 fall at 70 °C, where the",
        "PTAT tails of the whole circuit keep them.",
        "",
        f"The run was made on {started} with ``make crossings`` at commit {revision}.",
        "",
        "Corners",
        "-------",
        "",
    ]
    lines += list_table(["Crossing", "MOS", "Supply", "Temperature", "Resistors, capacitors, HBT"],
                        [[corner["name"], *describe(corner)] for corner in crossings], [14, 8, 10, 12, 20])
    lines += [
        "Results",
        "-------",
        "",
        "A case is marked when its run gave no figures or when it misses a row.",
        "",
    ]
    lines += list_table(["Block", "Crossing", "Key figures", "Rows met", "Status"], table, [10, 8, 50, 18, 14])

    with open(target, "w") as handle:
        handle.write("\n".join(lines))
    print(f"crossings: wrote {target}")
    if failed:
        print(f"crossings: no figures from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
