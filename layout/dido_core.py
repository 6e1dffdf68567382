"""Draws dido_core from the kit's PCells: python layout/dido_core.py build/gds/dido_core.gds"""

import atexit
import os
import shutil
import statistics
import sys
import tempfile

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

# The kit's library writes its preprocessed modules under fixed names in the temp folder
# and removes them, so two drawings at once (the fault runs) removed each other's files.
tempfile.tempdir = tempfile.mkdtemp(prefix="dido_core_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.append(os.path.join(ROOT, "tools"))
from netlist import flatten, read_subcircuits  # noqa: E402
TOP = "dido_core"
PORTS = "vdd vss n1 n2 g2 vcm nb1 nb2 nbc pc nc lp bp br hp ap".split()

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal4": (50, 2)}

# grid of the channels, in um
TRACK = 0.5
SPINE = 0.6
DEVICE_GAP = 0.6
PMOS_GAP = 1.0


# schematic

def schematic():
    """Devices of the core's schematic by path, with their nets and sizes in metres."""
    path = os.path.join(ROOT, "cells", TOP + ".sp")
    with open(path) as handle:
        cells = read_subcircuits(handle.read(), os.path.dirname(path))
    devices = {}
    for device in flatten(cells, TOP):
        devices[device["path"]] = {"model": device["model"], "nodes": device["nodes"],
                                   "w": device["w"], "l": device["l"], "ng": int(device.get("ng", 1))}
    return devices


# drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.layers = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.pins = {k: self.layout.layer(*v) for k, v in PIN.items()}
        self.variants = {}
        self.stubs = []              # (net, x, y from, channel)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            text = {k: (v if isinstance(v, str) else f"{v:g}u") for k, v in params.items()}
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", text)
        cell = self.variants[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def via(self, layer, x, y, size=0.19):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y, half=0.1):
        self.top.shapes(self.pins[layer]).insert(db.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(self.pins[layer]).insert(db.DText(net, db.DTrans(x, y)))


def terminals(device, x, w):
    """Via places of the gate head and of the source and drain strips, and the device's width."""
    drain, gate, source, _ = device["nodes"]
    length = device["l"] * 1e6
    return [(gate, x + 0.34 + length / 2, w + 0.38),
            (source, x + 0.15, w - 0.305),
            (drain, x + length + 0.53, w - 0.305)], length + 0.68


def draw_mos(drawing, device, x, y, w, row):
    """One PCell with a gate head above its channel and each terminal taken up on Metal2."""
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    drawing.pcell(kind, x, y, w=f"{w:g}u", l=f"{device['l'] * 1e6:g}u", ng="1")
    (gate, xg, yg), *strips = terminals(device, x, w)[0]

    # gate head
    drawing.box("GatPoly", xg - 0.16, y + w, xg + 0.16, y + w + 0.53)
    drawing.via("Cont", xg, y + yg, 0.16)
    drawing.box("Metal1", xg - 0.18, y + w + 0.2, xg + 0.18, y + w + 0.56)
    drawing.via("Via1", xg, y + yg)
    drawing.stubs.append((gate, xg, y + yg, row))

    # source and drain strips
    for net, xs, ys in strips:
        drawing.box("Metal1", xs - 0.155, y + w - 0.45, xs + 0.155, y + w)
        drawing.via("Via1", xs, y + ys)
        drawing.stubs.append((net, xs, y + ys, row))


def fingers(devices, path):
    """One slot for each finger of the schematic's device, each drawn as its own PCell."""
    device = devices[path]
    w = device["w"] * 1e6 / device["ng"]
    assert abs(w * 100 - round(w * 100)) < 1e-6 and w >= 0.3, path
    return [(path, w)] * device["ng"]


def dummy(kind, w, l):
    supply = "vss" if kind == "n" else "vdd"
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    return ({"model": model, "nodes": [supply] * 4, "w": w * 1e-6, "l": l * 1e-6, "ng": 1}, w)


def rows(devices):
    """Rows from the bottom up, each a list of slots: (path, finger width) or a dummy."""
    one = lambda path: fingers(devices, path)[0]
    whole = lambda path: (path, devices[path]["w"] * 1e6)
    dn = lambda w, l: dummy("n", w, l)
    dp = lambda w, l: dummy("p", w, l)
    result = []

    # tail units: each tail and its sinks as two rows of fingers about one centre
    loops = [("xota1.xpd.xtail", "xota1.xdsnk.xcell"), ("xota1.xpi.xtail", "xota1.xisnk.xcell"),
             ("xota2.xpl.xtail", "xota2.xlsnk.xcell")]
    outputs1 = ["xota1.xpo.xtail1", "xota1.xpo.xtail2", "xota1.xkbp.xcell", "xota1.xkbr.xcell",
                "xota1.xkhp.xcell", "xota1.xkap1.xcell", "xota1.xkap2.xcell"]
    outputs2 = ["xota2.xpo.xtail", "xota2.xklp.xcell", "xota2.xkhp.xcell"]
    cascodes = [whole(p) for p in devices if p.endswith(".xmtc")]
    groups = [([one(t + ".xmtu") for pair in loops for t in pair],
               [one(t + ".xmtu") for pair in loops for t in pair[::-1]], [], []),
              ([one(t + ".xmtu") for t in outputs1], [one(t + ".xmtu") for t in outputs1[::-1]], [], []),
              ([one(t + ".xmtu") for t in outputs2], [one(t + ".xmtu") for t in outputs2[::-1]],
               cascodes[:8], cascodes[8:])]
    for lower, upper, lower_extra, upper_extra in groups:
        result.append(("n", [dn(2, 16)] + lower + [dn(2, 16)] + lower_extra))
        result.append(("n", [dn(2, 16)] + upper + [dn(2, 16)] + upper_extra))

    # input pairs in ABBA, then the sinks' drain devices
    pairs = []
    for pair in ("xota1.xpd", "xota1.xpi", "xota2.xpl", "xota2.xpo"):
        a, b = one(pair + ".xma"), one(pair + ".xmb")
        pairs += [dn(5, 1), a, b, b, a, dn(5, 1)]
    a1, a2, b1, b2 = (one("xota1.xpo." + p) for p in ("xma1", "xma2", "xmb1", "xmb2"))
    pairs += [dn(5, 1), a1, b1, b2, a2, a2, b2, b1, a1, dn(5, 1)]
    pairs += [s for p in devices if p.endswith(".xmsd") for s in fingers(devices, p)]
    result.append(("n", pairs))

    # loop mirrors: each diode between its two copies, its pair's other diode beside them
    mirrors = []
    for unit, other, diode, copies in (("xota1.", "xdda", "xddb", ("xdsrc1", "xdsrc2")),
                                       ("xota1.", "xdib", "xdia", ("xisrc1", "xisrc2")),
                                       ("xota2.", "xdla", "xdlb", ("xlsrc1", "xlsrc2"))):
        order = [unit + p + ".xmp" for p in (other, copies[0], diode, copies[1])]
        mirrors += [dp(18, 2)] + [whole(p) for p in order] + [dp(18, 2)]
    result.append(("p", mirrors))

    # output mirrors in mirrored fingers, then every cascode of the mirror branches
    order1 = ["xota1." + p + ".xmp" for p in ("xsap1", "xsbp", "xsbr", "xdob", "xdoa", "xshp", "xsap2")]
    order2 = ["xota2." + p + ".xmp" for p in ("xslp1", "xshp1", "xdoa", "xdob", "xshp2", "xslp2")]
    outputs = [dp(3, 1.5)] + [one(p) for p in order1 + order1[::-1]] + [dp(3, 1.5)]
    outputs += [dp(1.5, 1.5)] + [one(p) for p in order2 + order2[::-1]] + [dp(1.5, 1.5)]
    outputs += [whole(p) for p in devices if p.endswith(".xmc")]
    result.append(("p", outputs))
    return result


def slot_device(devices, slot):
    path, w = slot
    return (devices[path] if isinstance(path, str) else path), w


def caps(devices):
    order = ["xc1", "xc2", "xota1.xdlead", "xota1.xilead", "xota2.xllead"]
    result, x = [], 1.5
    for path in order:
        side = devices[path]["w"] * 1e6
        top_plate, bottom_plate = devices[path]["nodes"]
        result.append((path, x, side, [(top_plate, x + 1.5), (bottom_plate, x + side - 1.5)]))
        x += side + 3.0
    return result


def plan(devices, row_list):
    """Each slot's place and each channel's terminals, before any y is known."""
    channels, widths, places = [], [], []
    for kind, slots in row_list:
        x = 1.5
        pins = [("vss" if kind == "n" else "vdd", 0.5)]
        places.append([])
        for slot in slots:
            device, w = slot_device(devices, slot)
            points, width = terminals(device, x, w)
            pins += [(net, px) for net, px, _ in points]
            places[-1].append((device, w, x))
            x += width + (DEVICE_GAP if kind == "n" else PMOS_GAP)
        channels.append(pins)
        widths.append(x + 0.5)
    channels.append([tab for _, _, _, tabs in caps(devices) for tab in tabs])
    return channels, widths, places


def spines(channels):
    where = {}
    for index, pins in enumerate(channels):
        for net, x in pins:
            where.setdefault(net, {}).setdefault(index, []).append(x)
    taken, result = set(), {}
    wanted = [n for n in where if len(where[n]) > 1 or n in PORTS]
    for net in sorted(wanted, key=lambda n: -sum(len(v) for v in where[n].values())):
        centre = statistics.median(x for xs in where[net].values() for x in xs)
        slot = round(centre / SPINE)
        step = 0
        while slot + step in taken or slot + step < 1:
            step = -step if step > 0 else -step + 1
        taken.add(slot + step)
        result[net] = (slot + step) * SPINE
    return where, result


def tracks(where, spine_x, index):
    """Left-edge packing of one channel's nets onto Metal3 tracks."""
    spans = []
    for net, chans in where.items():
        if index not in chans:
            continue
        xs = chans[index] + ([spine_x[net]] if net in spine_x else [])
        if len(xs) > 1 or net in spine_x:
            centre = (min(xs) + max(xs)) / 2
            spans.append((min(min(xs), centre - 0.26), max(max(xs), centre + 0.26), net))
    ends, result = [], {}
    for left, right, net in sorted(spans):
        for k, end in enumerate(ends):
            if left - end > 0.6:
                ends[k] = right
                result[net] = k
                break
        else:
            result[net] = len(ends)
            ends.append(right)
    return result, len(ends)


def draw_cap(drawing, x, y, side, tabs):
    drawing.pcell("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")
    (_, top_x), (_, bottom_x) = tabs

    # top plate out on a TopMetal1 tab, down through TopVia1 onto a Metal5 island
    drawing.box("TopMetal1", top_x - 0.82, y + 1.5, top_x + 0.82, y - 3.9)
    drawing.via("TopVia1", top_x, y - 3.0, 0.42)
    drawing.box("Metal5", top_x - 0.5, y - 2.5, top_x + 0.5, y - 4.6)

    # bottom plate out on a Metal5 tab
    drawing.box("Metal5", bottom_x - 0.5, y - 0.6, bottom_x + 0.5, y - 4.6)

    for sx in (top_x, bottom_x):
        drawing.via("Via4", sx, y - 4.1)
        drawing.box("Metal4", sx - 0.2, y - 4.3, sx + 0.2, y - 3.9)
        drawing.via("Via3", sx, y - 4.1)
        drawing.box("Metal3", sx - 0.2, y - 4.3, sx + 0.2, y - 3.9)
        drawing.via("Via2", sx, y - 4.1)


def build(path):
    devices = schematic()
    row_list = rows(devices)
    channels, widths, places = plan(devices, row_list)
    where, spine_x = spines(channels)
    drawing = Drawing()
    track_y = {}
    y = 0.0

    for index, (kind, _) in enumerate(row_list):
        supply = "vss" if kind == "n" else "vdd"
        width = widths[index]

        # tie strip under the row
        drawing.pcell("ptap1" if kind == "n" else "ntap1", 0.0, y, w=f"{width:g}u", l="1u")
        drawing.via("Via1", 0.5, y + 0.5)
        drawing.stubs.append((supply, 0.5, y + 0.5, index))
        base = y + 1.0 + (0.6 if kind == "n" else 1.0)

        height = 0.0
        for device, w, x in places[index]:
            draw_mos(drawing, device, x, base, w, index)
            height = max(height, w)
        if kind == "p":
            drawing.box("NWell", -0.5, y - 0.5, width + 0.5, base + height + 0.8)

        bottom = base + height + 1.0
        assigned, count = tracks(where, spine_x, index)
        track_y[index] = {net: bottom + 0.2 + TRACK * k for net, k in assigned.items()}
        y = bottom + TRACK * count + 0.8

    # capacitors above the last channel, with a channel of their own
    last = len(row_list)
    assigned, count = tracks(where, spine_x, last)
    track_y[last] = {net: y + 0.2 + TRACK * k for net, k in assigned.items()}
    cap_y = y + TRACK * count + 5.5
    for _, x, side, tabs in caps(devices):
        draw_cap(drawing, x, cap_y, side, tabs)
        for net, sx in tabs:
            drawing.stubs.append((net, sx, cap_y - 4.1, last))

    # stubs on Metal2 into their channel
    spans = {}
    for net, x, y0, index in drawing.stubs:
        yt = track_y[index][net]
        drawing.box("Metal2", x - 0.1, y0 - 0.145 if y0 < yt else y0 + 0.145, x + 0.1,
                    yt + 0.145 if y0 < yt else yt - 0.145)
        drawing.via("Via2", x, yt)
        spans.setdefault((index, net), []).append(x)

    # tracks on Metal3, spines on Metal4
    for (index, net), xs in spans.items():
        yt = track_y[index][net]
        if net in spine_x:
            xs = xs + [spine_x[net]]
            drawing.via("Via3", spine_x[net], yt)
        left, right = min(xs) - 0.145, max(xs) + 0.145
        if right - left < 0.8:
            left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
        drawing.box("Metal3", left, yt - 0.1, right, yt + 0.1)
    for net, sx in spine_x.items():
        ys = [track_y[i][net] for i in track_y if net in track_y[i]]
        low, high = min(ys) - 0.145, max(ys) + 0.145
        if high - low < 0.8:
            low, high = (low + high) / 2 - 0.4, (low + high) / 2 + 0.4
        drawing.box("Metal4", sx - 0.1, low, sx + 0.1, high)
        if net in PORTS:
            drawing.label("Metal4", net, sx, max(ys))

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    drawing.layout.write(path)
    return drawing


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", TOP + ".gds"))
