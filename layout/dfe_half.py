"""Layout of dfe_half: the +h1 and -h1 slicers of one phase and their select mux.

Three bands, slicer +h1 above the mux and slicer -h1 below it, mirrored. In each band the upper row's pins
come down on Metal5 and the lower row's come up on Metal3 to one horizontal Metal4 track a net in the channel
between them. Nets that leave a band run on Metal5 straps in the corridor at the left, where the ports are
labelled. The kit draws every device: npn13G2 and ptap1 from sg13g2_pr.gds, nmos and rppd from its PCells.

    python3 layout/dfe_half.py build/gds/dfe_half.gds
"""
import os
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# layer, datatype
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
M5_PIN = (67, 2)

VIA_SIZE = 0.19
PAD = 0.4          # every via's landing, 0.105 enclosure
TRACK_W = 0.2      # channel tracks and stubs
TRACK_PITCH = 0.8   # 0.48 from a pad to the next track
RAIL_W = 0.8

# npn13G2 pins: collector strip up, base strip down, emitter on Metal2
NPN_W = 7.1
NPN_PINS = {"c": (-0.65, 1.45, 1), "b": (0.65, -1.5, 1), "e": (0.0, 0.0, 2)}
NPN_BOTTOM, NPN_TOP = -3.33, 3.78

# nmos PCell fingers, 4 um wide, 1 um long
FINGER_PITCH = 1.38
FINGER_W = 4.0


def pcells(path, specs):
    """Runs under KLayout's Python: the kit's PCells, one cell each, into path."""
    kit_python = KIT / "libs.tech/klayout/python"
    for folder in [kit_python, kit_python / "pycell4klayout-api/source/python"]:
        sys.path.insert(0, str(folder))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    layout = pya.Layout()
    layout.dbu = 0.001
    for name, kind, params in specs:
        variant = layout.create_cell(kind, "SG13_dev", params)
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
    layout.write(str(path))


if __name__ == "__main__" and sys.argv[1:2] == ["--pcells"]:
    import ast
    pcells(sys.argv[2], ast.literal_eval(sys.argv[3]))
    sys.exit(0)

import gdstk  # noqa: E402


class Band:
    """A row of pins down (upper), a channel, a row of pins up (lower), and a vss rail under the lower row."""

    def __init__(self, name, lib, devices, upper, lower, tracks):
        self.cell = gdstk.Cell(name)
        self.lib = lib
        self.devices = devices
        self.tracks = tracks
        self.pins = {}                     # net: [(x, y_track_end)]
        self.rail_y = 0.0
        self.lower_base = RAIL_W / 2 + 0.2
        lower_top = self.lower_base + 0.6 + FINGER_W + 0.62 + 2.0
        # a track may hold several nets, side by side
        self.shared = [entry if isinstance(entry, tuple) else (entry,) for entry in tracks]
        self.track_y = {net: lower_top + 0.6 + i * TRACK_PITCH for i, nets in enumerate(self.shared) for net in nets}
        channel_top = lower_top + 1.2 + len(tracks) * TRACK_PITCH
        self.upper_y = channel_top - NPN_BOTTOM
        self.height = self.upper_y + NPN_TOP
        self.right = 0.0
        self.ptaps = []
        self.place(upper, up=False)
        self.place(lower, up=True)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def stack(self, x, y, lo, hi):
        for level in range(lo, hi + 1):
            self.rect(METAL[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for level in range(lo, hi):
            h = VIA_SIZE / 2
            self.rect(VIA[level], x - h, y - h, x + h, y + h)

    def pin(self, net, x, y, level, up):
        """A via stack at the pin and a stub to the net's track."""
        top = 3 if up else 5
        self.stack(x, y, level, top)
        ty = self.track_y[net]
        if (ty > y) != up:
            raise ValueError(f"{self.cell.name}: pin of {net} at {x:.2f} is on the wrong side of its track")
        lo, hi = sorted([y, ty])
        self.rect(METAL[top], x - TRACK_W / 2, lo, x + TRACK_W / 2, hi)
        self.stack(x, ty, 4, top) if not up else self.stack(x, ty, 3, 4)
        self.pins.setdefault(net, []).append(x)

    def place(self, row, up):
        x = 1.0
        y_npn = (self.lower_base + 0.2 - NPN_BOTTOM) if up else self.upper_y
        for name in row:
            kind, nets, *size = self.devices[name]
            if kind == "npn":
                cx = x + NPN_W / 2
                self.cell.add(gdstk.Reference(self.lib["npn13G2"], (cx, y_npn)))
                # collector and base strips reach out to their vias
                self.rect(METAL[1], cx - 0.85, y_npn + 1.01, cx - 0.45, y_npn + 1.65)
                self.rect(METAL[1], cx + 0.45, y_npn - 1.70, cx + 0.85, y_npn - 1.02)
                for terminal, net in zip("cbe", nets):
                    dx, dy, level = NPN_PINS[terminal]
                    self.pin(net, cx + dx, y_npn + dy, level, up)
                if up:
                    self.ptaps.append(cx - 0.39)
                x += NPN_W
            elif kind == "rppd":
                w, l = size
                cell = self.lib[f"rppd_{w}_{l}"]
                # turned a quarter, terminals left and right
                x += 0.4
                x0 = x + 0.61 + l
                yc = y_npn
                self.cell.add(gdstk.Reference(cell, (x0, yc - w / 2), rotation=1.5707963267948966))
                for px, net in [(x0 + 0.28, nets[0]), (x0 - l - 0.28, nets[1])]:
                    self.rect(METAL[1], px - PAD / 2, yc - PAD / 2, px + PAD / 2, yc + PAD / 2)
                    self.pin(net, px, yc, 1, up)
                if up:
                    self.ptaps.append(x0 - l / 2 - 0.39)
                x += l + 1.22 + 0.6
            elif kind == "nmos":
                ng = size[0]
                x += 0.5
                y0 = self.lower_base + 0.6
                self.cell.add(gdstk.Reference(self.lib[f"nmos_{ng}"], (x, y0)))
                strips = [x + 0.15 + FINGER_PITCH * i for i in range(ng + 1)]
                # sources to the rail
                for sx in strips[0::2]:
                    self.rect(METAL[1], sx - 0.08, self.rail_y, sx + 0.08, y0 + 0.2)
                # drains on one Metal2 bar
                drains = strips[1::2]
                for dx in drains:
                    self.rect(METAL[1], dx - 0.15, y0 + 1.8, dx + 0.15, y0 + 2.2)
                    self.stack(dx, y0 + 2.0, 1, 2)
                self.rect(METAL[2], drains[0] - 0.15, y0 + 1.85, drains[-1] + 0.15, y0 + 2.15)
                # gates on a poly bar over the top
                g0, g1 = x + 0.34, x + 0.34 + FINGER_PITCH * (ng - 1) + 1.0
                self.rect(GATPOLY, g0, y0 + FINGER_W + 0.18, g1, y0 + FINGER_W + 0.62)
                gates = [x + 0.84 + FINGER_PITCH * i for i in range(ng)]
                for gx in gates:
                    self.rect(CONT, gx - 0.08, y0 + FINGER_W + 0.32, gx + 0.08, y0 + FINGER_W + 0.48)
                self.rect(METAL[1], gates[0] - 0.13, y0 + FINGER_W + 0.27, gates[-1] + 0.13, y0 + FINGER_W + 0.53)
                drain_net, gate_net = nets
                mid = len(drains) // 2
                self.pin(drain_net, drains[mid], y0 + 2.0, 2, up)
                self.pin(gate_net, gates[0] if mid else gates[-1], y0 + FINGER_W + 0.4, 1, up)
                # substrate ties along the tail, within the latch-up distance
                self.ptaps.extend(x + 0.2 + i * 6.0 for i in range(int(FINGER_PITCH * ng // 6.0) + 1))
                x += 0.3 + FINGER_PITCH * ng + 0.8
            else:
                raise ValueError(f"unknown device kind {kind}")
        self.right = max(self.right, x)

    def finish(self, left):
        """Tracks from the corridor to their last pin, and the vss rail with its substrate taps."""
        spans = {}
        for net, xs in self.pins.items():
            y = self.track_y[net]
            x0 = min([left.get(net, min(xs)), *xs])
            spans[net] = (x0 - PAD / 2, max(xs) + PAD / 2)
            self.rect(METAL[4], spans[net][0], y - TRACK_W / 2, spans[net][1], y + TRACK_W / 2)
            # pads closer than a space make a notch: fill between them
            ends = sorted(xs)
            for a, b in zip(ends, ends[1:]):
                if b - a < PAD + 0.6:
                    self.rect(METAL[4], a, y - PAD / 2, b, y + PAD / 2)
        for nets in self.shared:
            ordered = sorted(spans[net] + (net,) for net in nets if net in spans)
            for (_, end, a), (start, _, b) in zip(ordered, ordered[1:]):
                if start - end < 0.3:
                    raise ValueError(f"{self.cell.name}: {a} and {b} overlap on their shared track")
        unused = set(self.track_y) - set(self.pins)
        if unused:
            raise ValueError(f"{self.cell.name}: tracks with no pin: {sorted(unused)}")
        x0 = left["vss"]
        self.rect(METAL[1], x0 - PAD / 2, self.rail_y - RAIL_W / 2, self.right, self.rail_y + RAIL_W / 2)
        self.stack(x0, self.rail_y, 1, 5)
        for px in [x0 + 1.0, *self.ptaps]:
            self.cell.add(gdstk.Reference(self.lib["ptap1"], (px, self.rail_y - 0.39)))


def slicer(side, out, trim):
    """slicer.sp, its nets renamed to the cell's."""
    n = {"trimp": trim[0], "trimn": trim[1], "outp": out[0], "outn": out[1]}
    for local in ["c1", "c2", "e1", "e2", "mp", "mn", "mt", "mh", "mtail", "st", "sh", "stail", "en1", "en2"]:
        n[local] = f"{side}_{local}"
    for common in ["vcc", "vbn", "vcas", "inp", "inn", "ckp", "ckn"]:
        n[common] = common

    def q(c, b, e):
        return ("npn", [n[c], n[b], n[e]])

    def r(a, b, w, l):
        return ("rppd", [n[a], n[b]], w, l)

    def m(d, g, ng):
        return ("nmos", [n[d], n[g]], ng)

    devices = {
        "rl1": r("vcc", "trimp", 2, 2.83), "rl2": r("vcc", "trimn", 2, 2.83),
        "q3": q("trimn", "vcas", "c1"), "q4": q("trimp", "vcas", "c2"),
        "q1": q("c1", "inp", "e1"), "q2": q("c2", "inn", "e2"),
        "re": r("e1", "e2", 1, 1.65),
        "mt1": m("e1", "vbn", 10), "mt2": m("e2", "vbn", 10),
        "rm1": r("vcc", "mp", 1, 0.94), "rm2": r("vcc", "mn", 1, 0.94),
        "qm1": q("mn", "trimp", "mt"), "qm2": q("mp", "trimn", "mt"),
        "qm3": q("mn", "mp", "mh"), "qm4": q("mp", "mn", "mh"),
        "qm5": q("mt", "ckn", "mtail"), "qm6": q("mh", "ckp", "mtail"),
        "mm": m("mtail", "vbn", 16),
        "rs1": r("vcc", "outp", 1, 1.67), "rs2": r("vcc", "outn", 1, 1.67),
        "qs1": q("outn", "mp", "st"), "qs2": q("outp", "mn", "st"),
        "qs3": q("outn", "outp", "sh"), "qs4": q("outp", "outn", "sh"),
        "qn1": q("outp", "mp", "en1"), "qn2": q("outn", "mn", "en2"),
        "rn1": r("en1", "mp", 0.5, 1), "rn2": r("en2", "mn", 0.5, 1),
        "qs5": q("st", "ckp", "stail"), "qs6": q("sh", "ckn", "stail"),
        "ms": m("stail", "vbn", 12),
    }
    # the output latch by the corridor, where its outputs leave for the mux; the preamp at the far end
    upper = ["rs1", "rn1", "qn1", "qs3", "qs4", "qn2", "rn2", "rs2", "rm1", "qm1", "qm3", "qm4", "qm2", "rm2",
             "rl1", "q3", "q1", "re", "q2", "q4", "rl2"]
    lower = ["qs1", "qs2", "qs5", "qs6", "ms", "qm5", "qm6", "mm", "mt1", "mt2"]
    # from the lower row up: nets of the lower row, nets of both, nets of the upper row
    tracks = ["ckp", "ckn", (n["mtail"], n["stail"]), "vbn", n["st"],
              n["e1"], n["e2"], n["mt"], n["mh"], n["sh"], n["mp"], n["mn"], out[0], out[1],
              trim[0], trim[1], (n["en1"], n["en2"]), (n["c1"], n["c2"]), "vcas", "inp", "inn", "vcc"]
    return devices, upper, lower, tracks


def mux():
    """dfe_mux.sp, its nets renamed to the cell's."""
    def q(c, b, e):
        return ("npn", [c, b, e])

    devices = {
        "rmp": ("rppd", ["vcc", "x_mp"], 1, 2.4), "rmn": ("rppd", ["vcc", "x_mn"], 1, 2.4),
        "q1": q("x_mn", "app", "x_ea"), "q2": q("x_mp", "apn", "x_ea"),
        "q3": q("x_mn", "amp", "x_eb"), "q4": q("x_mp", "amn", "x_eb"),
        "q5": q("x_ea", "selp", "x_tm"), "q6": q("x_eb", "seln", "x_tm"),
        "mm": ("nmos", ["x_tm", "vbn"], 8),
        "rqp": ("rppd", ["vcc", "qp"], 1, 2.4), "rqn": ("rppd", ["vcc", "qn"], 1, 2.4),
        "q7": q("qn", "x_mp", "x_track"), "q8": q("qp", "x_mn", "x_track"),
        "q9": q("qn", "qp", "x_hold"), "q10": q("qp", "qn", "x_hold"),
        "q11": q("x_track", "ckdp", "x_tl"), "q12": q("x_hold", "ckdn", "x_tl"),
        "ml": ("nmos", ["x_tl", "vbn"], 8),
        "q13": q("vcc", "qp", "lp"), "q14": q("vcc", "qn", "ln"),
        "rsp": ("rppd", ["lp", "x_sp"], 0.5, 3.85), "rsn": ("rppd", ["ln", "x_sn"], 0.5, 3.85),
        "msp": ("nmos", ["x_sp", "vbn"], 6), "msn": ("nmos", ["x_sn", "vbn"], 6),
    }
    # the loop packed by the corridor: followers and level shifts first, the latch under the input pairs,
    # select bases near the ports; tails and the clock pair's sink last
    upper = ["rsp", "rsn", "rqp", "rqn", "q5", "q6", "q2", "q4", "rmp", "rmn", "q1", "q3"]
    lower = ["q13", "q14", "q7", "q8", "q9", "q10", "q11", "q12", "msp", "msn", "mm", "ml"]
    # from the lower row up: nets of the lower row, of both, of the upper row; p and n apart where the
    # node is resistive, so that their coupling is not doubled
    tracks = ["x_track", "ckdp", "x_hold", "ckdn", "x_tl", "vbn",
              "qp", "lp", "qn", "ln", "x_sp", "x_sn", "x_tm", "vcc", "x_mp", "x_ea", "x_mn", "x_eb",
              "app", "amp", "apn", "amn", "selp", "seln"]
    return devices, upper, lower, tracks


# corridor straps, left to right; the ports of the cell
STRAPS = ["vss", "vcc", "vbn", "vcas", "inp", "inn", "ckp", "ckn", "trim_pp", "trim_pn", "trim_mp", "trim_mn",
          "app", "apn", "amp", "amn", "selp", "seln", "lp", "ln", "qp", "qn", "ckdp", "ckdn"]
PORTS = ["inp", "inn", "ckp", "ckn", "ckdp", "ckdn", "selp", "seln", "qp", "qn", "lp", "ln",
         "trim_pp", "trim_pn", "trim_mp", "trim_mn", "vcc", "vss", "vbn", "vcas"]
STRAP_PITCH = 1.0


def device_library(work, devices):
    """The kit's cells: npn13G2 and ptap1 as drawn in sg13g2_pr, nmos and rppd from its PCells at the sizes
    that the bands' devices name."""
    fingers = sorted({size[0] for kind, _, *size in devices if kind == "nmos"})
    resistors = sorted({tuple(size) for kind, _, *size in devices if kind == "rppd"})
    specs = [(f"nmos_{ng}", "nmos", {"w": f"{FINGER_W * ng:g}u", "l": "1u", "ng": ng}) for ng in fingers]
    specs += [(f"rppd_{w}_{l}", "rppd", {"w": f"{w}u", "l": f"{l}u"}) for w, l in resistors]
    path = work / "dfe_half_pcells.gds"
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, __file__, "--pcells", str(path), repr(specs)], check=True)
    lib = gdstk.Library()
    kit = gdstk.read_gds(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    cells = {cell.name: cell for cell in kit.cells}
    for name in ["npn13G2", "ptap1"]:
        for cell in [cells[name], *cells[name].dependencies(True)]:
            if cell.name not in [c.name for c in lib.cells]:
                lib.add(cell)
    for cell in gdstk.read_gds(str(path)).cells:
        lib.add(cell)
    return lib, {cell.name: cell for cell in lib.cells}


def build(out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    bands = [
        ("slicer_p", slicer("p", ("app", "apn"), ("trim_pp", "trim_pn")), False),
        ("mux", mux(), False),
        ("slicer_m", slicer("m", ("amp", "amn"), ("trim_mp", "trim_mn")), True),
    ]
    lib, cells = device_library(out.parent, [device for _, (devices, *_), _ in bands for device in devices.values()])
    left = {net: 0.5 + i * STRAP_PITCH for i, net in enumerate(STRAPS)}
    x_rows = left[STRAPS[-1]] + 1.0
    top = gdstk.Cell("dfe_half")
    y = 0.0
    reach = {}
    placed = []
    for name, (devices, upper, lower, tracks), mirrored in reversed(bands):
        band = Band(name, cells, devices, upper, lower, tracks)
        band.finish({net: x - x_rows for net, x in left.items()})
        lib.add(band.cell)
        if mirrored:
            origin, sign = (x_rows, y + band.height), -1
        else:
            origin, sign = (x_rows, y - band.rail_y + RAIL_W / 2), 1
        top.add(gdstk.Reference(band.cell, origin, x_reflection=mirrored))
        for net, ty in [*band.track_y.items(), ("vss", band.rail_y)]:
            if net in left:
                reach.setdefault(net, []).append(origin[1] + sign * ty)
        placed.append((name, band))
        y += band.height + 1.0
    for net, ys in reach.items():
        for ty in ys:
            top.add(gdstk.rectangle((left[net] - VIA_SIZE / 2, ty - VIA_SIZE / 2),
                                    (left[net] + VIA_SIZE / 2, ty + VIA_SIZE / 2), layer=VIA[4][0], datatype=VIA[4][1]))
            for level in (4, 5):
                top.add(gdstk.rectangle((left[net] - PAD / 2, ty - PAD / 2), (left[net] + PAD / 2, ty + PAD / 2),
                                        layer=METAL[level][0], datatype=METAL[level][1]))
        y0, y1 = min(ys) - PAD / 2, max(ys) + PAD / 2
        top.add(gdstk.rectangle((left[net] - TRACK_W / 2, y0), (left[net] + TRACK_W / 2, y1),
                                layer=METAL[5][0], datatype=METAL[5][1]))
    for net in PORTS:
        ys = reach[net]
        yl = sorted(ys)[len(ys) // 2]
        xl = left[net]
        top.add(gdstk.rectangle((xl - TRACK_W / 2, yl - PAD / 2), (xl + TRACK_W / 2, yl + PAD / 2),
                                layer=M5_PIN[0], datatype=M5_PIN[1]))
        top.add(gdstk.Label(net, (xl, yl), layer=M5_PIN[0], texttype=M5_PIN[1]))
    missing = [net for net in PORTS if net not in reach]
    if missing:
        raise ValueError(f"ports with no strap: {missing}")
    lib.add(top)
    lib.write_gds(str(out))
    width = max(band.right for _, band in placed) + x_rows
    print(f"dfe_half: {width:.1f} x {y - 1.0:.1f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/dfe_half.gds")
