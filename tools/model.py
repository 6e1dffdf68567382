"""The real-number model against the transistors: the model's parameters from the block bench,
its band-pass f0 in both ranges, and the same f0 of the whole circuit.

usage: model.py bench   (a command bench: reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST)
"""

import cmath
import math
import os
import subprocess
import sys

import numpy as np

import measure
import spice
from netlist import NetlistError, expand_deck, read_text, top_level

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RANGES = ("hi", "lo")
OUTPUTS = measure.OUTPUTS


class ModelError(Exception):
    pass


def open_top(top_text):
    """The top level again as dido_biquad_open, with n1, n2 and vcm as ports."""
    lines = []
    for line in top_text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "dido_biquad"]:
            line = line.replace("dido_biquad", "dido_biquad_open", 1) + " n1 n2 vcm"
        elif words[:2] == [".ends", "dido_biquad"]:
            line = ".ends dido_biquad_open"
        lines.append(line)
    if lines == top_text.splitlines():
        raise ModelError("the top level has no subcircuit dido_biquad")
    return top_text + "\n" + "\n".join(lines)


def block_figures(header, netlist_path, folder):
    top = top_level(ROOT)
    deck = expand_deck(read_text(os.path.join(ROOT, "benches", "model_blocks.sp")), header, netlist_path,
                       ROOT, open_top(top))
    return spice.figures(spice.run("\n".join(deck) + "\n", folder, "model_blocks"))


# the model's parameters, from what the block bench printed

SATURATION_V = 0.3
UNITS = {
    # unit: the node that drives it, the pin it feeds, the drive's side in the steered runs
    "lp": ("n2", "lp", "2"),
    "bp": ("n1", "bp", "1"),
    "br": ("n1", "br", "1"),
    "hp1": ("n1", "hp", "1"),
    "hp2": ("n2", "hp", "2"),
    "ap": ("n1", "ap", "1"),
}
PINS = ("lp", "bp", "br", "hp", "ap")


def figure(blocks, name):
    if name not in blocks:
        raise ModelError(f"the block bench printed no {name}")
    return blocks[name]


def rc_branch(omega, admittance):
    """g, C, Cs and tau of Y = g + jwC + jwCs/(1 + jw tau), fitted to a node's admittance.

    The lead capacitors end on diode nodes, so each node's conductance rises steeply through
    the band. The fit is linear in g, C and Cs for a given tau, which is searched on a grid
    and then refined.
    """
    omega = np.asarray(omega, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    weight = 1 / np.abs(admittance)

    def solve(tau):
        real = np.stack([np.ones_like(omega), 0 * omega, omega ** 2 * tau / (1 + (omega * tau) ** 2)], 1)
        imag = np.stack([0 * omega, omega, omega / (1 + (omega * tau) ** 2)], 1)
        matrix = np.vstack([real * weight[:, None], imag * weight[:, None]])
        target = np.concatenate([admittance.real * weight, admittance.imag * weight])
        solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
        return solution, float(np.sum((matrix @ solution - target) ** 2))

    grid = np.logspace(-2, 2, 801) / np.median(omega)
    best = min(grid, key=lambda tau: solve(tau)[1])
    low, high = best / 1.02, best * 1.02
    for _ in range(60):
        first, second = low * (high / low) ** 0.382, low * (high / low) ** 0.618
        if solve(first)[1] < solve(second)[1]:
            high = second
        else:
            low = first
    tau = math.sqrt(low * high)
    (g, c, cs), residual = solve(tau)
    if residual > 1e-4:
        raise ModelError(f"a node admittance fits no RC branch (residual {residual:.2g})")
    return g, c, cs, tau


def parameters(blocks):
    """The model's parameters of both ranges, by name, from the block bench's figures.

    Each response is taken at f0/10 (as its DC value), f0 and 10 f0 of the range.
    """
    params = {}
    for r in RANGES:
        f0 = figure(blocks, f"fzero_{r}_hz")
        w0 = 2 * math.pi * f0

        def y(drive, node, k):
            return complex(figure(blocks, f"y_{drive}_{node}_{r}_{k}_re"), figure(blocks, f"y_{drive}_{node}_{r}_{k}_im"))

        def full_scale(side, node):
            return (figure(blocks, f"i_{side}plus_{node}_{r}") - figure(blocks, f"i_{side}minus_{node}_{r}")) / 2

        # follower copies with their pole pair: 1/H = 1 - (f/fn)^2 + j f/(fn fq)
        fa = y("iin", "n1", 0).real
        inverse = fa / y("iin", "n1", 2)
        square = 1 - inverse.real
        if square <= 0 or inverse.imag <= 0:
            raise ModelError(f"{r} range: the follower's response at 10 f0 fits no pole pair")
        p = {"fa": fa, "fn_hz": 10 * f0 / math.sqrt(square), "fq": math.sqrt(square) / inverse.imag}
        for pin in ("br", "hp", "ap"):
            p[f"za_{pin}"] = y("iin", pin, 0).real

        # what each node and pin receives at balance beyond the follower's copy of the mean
        mean = figure(blocks, f"imean_{r}_na") * 1e-9
        copies = {"n1": fa, "br": p["za_br"], "hp": p["za_hp"], "ap": p["za_ap"]}
        for node in ("n1", "n2") + PINS:
            p[f"off_{node}"] = figure(blocks, f"i_0_{node}_{r}") - copies.get(node, 0.0) * mean

        # each node's admittance with its RC branch, and the units between the nodes at f0,
        # where what is not conductance is taken as coupling capacitance
        omega = [w0 / 10, w0, 10 * w0]
        g1 = -figure(blocks, f"g_n1_steered_{r}")
        g11, c11, cb1, tb1 = rc_branch(omega, [-y("n1", "n1", k) for k in range(3)])
        g2, c22, cb2, tb2 = rc_branch(omega, [-y("n2", "n2", k) for k in range(3)])
        a21, a12 = y("n1", "n2", 1), y("n2", "n1", 1)
        p.update({
            "c11": c11, "c12": -a12.imag / w0, "c21": -a21.imag / w0, "c22": c22,
            "g1": g1, "g2": g2, "cb1": cb1, "tb1": tb1, "cb2": cb2, "tb2": tb2,
            "gm1": g11 - g1, "i1": -full_scale("1", "n1") - SATURATION_V * g1,
            "gm2a": a21.real, "i2a": full_scale("1", "n2"),
            "gm2b": -a12.real, "i2b": -full_scale("2", "n1"),
        })

        # output units, each with one pole, and each pin's own conductance
        for unit, (drive, pin, side) in UNITS.items():
            low, high = y(drive, pin, 0), y(drive, pin, 2)
            lag = -cmath.phase(high / low)
            if not 0 < lag < math.pi / 2:
                raise ModelError(f"{r} range: unit {unit} has no single pole below 10 f0")
            p.update({f"gm_{unit}": low.real, f"is_{unit}": full_scale(side, pin),
                      f"fp_{unit}": 10 * f0 / math.tan(lag)})
        for pin in PINS:
            p[f"go_{pin}"] = -y("pins", pin, 0).real

        for name, value in p.items():
            params[f"{r}_{name}"] = value
    return params


def write_parameters(path, params, source):
    with open(path, "w") as handle:
        handle.write(f"# model parameters from {source}\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9e}\n")


# the model in Verilator

def build(folder):
    """Builds the model with its testbench under folder and returns the program."""
    # verilator takes -o inside -Mdir unless the path is absolute
    folder = os.path.abspath(folder)
    sources = [os.path.join(ROOT, "model", name) for name in ("dido_biquad.sv", "tb_dido_biquad.sv")]
    program = os.path.join(folder, "tb_dido_biquad")
    done = subprocess.run(["verilator", "--binary", "--top-module", "tb_dido_biquad", "-Mdir",
                           os.path.join(folder, "obj"), "-o", program] + sources,
                          capture_output=True, text=True)
    with open(os.path.join(folder, "verilator.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or not os.path.isfile(program):
        raise ModelError(f"the model did not build (exit {done.returncode}), see verilator.log")
    return program


def run(program, params_path, plan, folder):
    """Runs the plan's tones; returns the f0 of each range and, for each tone, its frequency,
    each signal's mean and fundamental phasor, and each signal's harmonics 2 to 10."""
    plan_path = os.path.join(folder, "plan.txt")
    with open(plan_path, "w") as handle:
        handle.write("".join(f"{r} {mean:.9e} {peak:.9e} {ratio:.9e} {periods:d}\n"
                             for r, mean, peak, ratio, periods in plan))
    done = subprocess.run([program, f"+params={params_path}", f"+plan={plan_path}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model stopped (exit {done.returncode}): {done.stdout[-300:]} {done.stderr[-300:]}")
    f0, tones = {}, []
    for line in done.stdout.splitlines():
        words = line.split()
        if words[:1] == ["model"] and len(words) == 6:
            f0[words[1]] = float(words[3])
        elif words[:1] == ["tone"] and len(words) == 16:
            if words[3] == "iin":
                tones.append({"range": words[1], "freq": float(words[2]), "mean": {}, "phasor": {},
                              "harmonics": {}})
            tone = tones[-1]
            values = [float(w) for w in words[4:]]
            tone["mean"][words[3]] = values[0]
            tone["phasor"][words[3]] = complex(values[1], values[2])
            tone["harmonics"][words[3]] = values[3:]
    if len(tones) != len(plan) or set(f0) != set(RANGES):
        raise ModelError(f"the model answered {len(tones)} of {len(plan)} tones")
    return f0, tones


def responses(tones):
    """Each output's response to the pin current, tone by tone."""
    return {name: [t["phasor"][name] / t["phasor"]["iin"] for t in tones] for name in OUTPUTS}


def band_pass(program, params_path, folder, r, mean, points_per_decade=200, low=0.4, high=2.5):
    """f0 and Q of the model's band-pass output, as the whole circuit's bench takes them."""
    count = int(round(math.log10(high / low) * points_per_decade))
    ratios = sorted({low * (high / low) ** (n / count) for n in range(count + 1)})
    # a small tone on the range's mean, as in the AC analysis of the transistors
    plan = [(r, mean, mean / 30, ratio, 2) for ratio in ratios]
    _, tones = run(program, params_path, plan, folder)
    freq = [t["freq"] for t in tones]
    return measure.band_pass_f0_q(freq, responses(tones)["bp"])


# the whole circuit

def circuit_band_pass(header, netlist_path, folder):
    """Band-pass f0 and Q of the whole circuit in each range, from the decks of ac_hi and ac_lo."""
    result = {}
    for r, deck in (("hi", "ac_hi.sp"), ("lo", "ac_lo.sp")):
        lines = expand_deck(read_text(os.path.join(ROOT, "benches", deck)), header, netlist_path, ROOT)
        spice.run("\n".join(lines) + "\n", folder, f"circuit_{r}")
        table = os.path.join(folder, f"circuit_{r}.txt")
        os.replace(os.path.join(folder, "ac.txt"), table)
        figures = measure.ac_figures(table)
        result[r] = (figures["f0_khz"] * 1e3, figures["q"])
    return result


def main(argv):
    if argv != ["bench"]:
        print(__doc__.splitlines()[-1], file=sys.stderr)
        return 2
    try:
        header, netlist_path, folder = spice.environment()
    except spice.SpiceError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        blocks = block_figures(header, netlist_path, folder)
        params = parameters(blocks)
        params_path = os.path.join(folder, "model_params.txt")
        write_parameters(params_path, params, f"the block bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}")
        program = build(folder)
        model = {r: band_pass(program, params_path, folder, r, figure(blocks, f"imean_{r}_na") * 1e-9)
                 for r in RANGES}
        circuit = circuit_band_pass(header, netlist_path, folder)
    except (ModelError, NetlistError, spice.SpiceError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    errors = {r: 100 * (model[r][0] / circuit[r][0] - 1) for r in RANGES}
    worst = max(errors.values(), key=abs)
    print(f"f0_err_pct = {abs(worst):.4g}")
    for r in RANGES:
        print(f"f0_{r}_khz = {model[r][0] / 1e3:.6g}")
        print(f"q_{r} = {model[r][1]:.6g}")
        print(f"circuit_f0_{r}_khz = {circuit[r][0] / 1e3:.6g}")
        print(f"circuit_q_{r} = {circuit[r][1]:.6g}")
        print(f"f0_err_{r}_pct = {errors[r]:.4g}")
    for name in ("gm1", "gm2a", "gm2b", "c11", "c22"):
        for r in RANGES:
            unit, scale = ("us", 1e6) if name.startswith("gm") else ("pf", 1e12)
            print(f"{name}_{r}_{unit} = {params[f'{r}_{name}'] * scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
