#!/usr/bin/env python3
"""Core layout"""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
PYCELLS = PDK / "libs.tech/klayout/python"
sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
import core_pair  # noqa: E402

L = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0),
         m3=(30, 0), via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0), topvia1=(125, 0),
         tm1=(126, 0), nwell=(31, 0))
TEXT = {"m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}

VIA = 0.19
BAR = 0.4          # horizontal Metal3 bars
BAR_PITCH = 0.8
STRAP = 0.29       # vertical Metal2 straps
TRUNK = 0.6        # vertical Metal4 trunks, one a net, left of everything
TRUNK_PITCH = 1.4
ROW_WIDTH = 180.0  # split MOS arrays into pieces that fill rows about this wide
GAP = 3.0          # between pieces in a row


def netlist():
    """Devices of the core's subcircuits, from the xschem netlist."""
    text = (ROOT / "build/netlist/core.spice").read_text()
    devices, cell = [], None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            cell = line.split()[1]
        elif line.startswith("X") and cell in ("outstage", "bias"):
            words = line.split()
            params = dict(w.split("=", 1) for w in words if "=" in w)
            nets = [w for w in words[1:] if "=" not in w]
            devices.append(dict(name=words[0][1:], cell=cell, model=nets[-1], nets=nets[:-1], **params))
    return devices


def ports():
    """The bias cell's ports, which the core takes out as pins."""
    text = (ROOT / "build/netlist/core.spice").read_text()
    return next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt bias "))


def um(value):
    """A SPICE length in um."""
    scale = {"u": 1, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", value)
    number = float(match[1])
    return number * scale[match[2]] if match[2] else number * 1e6


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.lib = pya.Library.library_by_name("SG13_dev")
        self.kit = pya.Layout()
        self.kit.read(str(PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.target = self.top
        self.npn = None
        self.bars = []     # (net, y, x_min, x_max)
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.target.shapes(self.layout.layer(*L[layer])).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, x, y, rot=0, **params):
        declaration = self.lib.layout().pcell_declaration(name)
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        cell = self.layout.add_pcell_variant(self.lib, declaration.id(), values)
        place = pya.DTrans(rot, False, x, y)
        self.target.insert(pya.DCellInstArray(cell, place))
        return self.layout.cell(cell).dbbox().transformed(place)

    def kit_npn(self, x, y, mirror=False):
        if self.npn is None:
            # Copy the kit's own npn13G2 cell, which the DRC deck accepts, not a generator's
            self.npn = self.layout.create_cell("npn13G2")
            self.npn.copy_tree(self.kit.cell("npn13G2"))
        self.target.insert(pya.DCellInstArray(self.npn.cell_index(), pya.DTrans(0, mirror, x, y)))

    # Vias and stacks

    def via1(self, x, y, m1_wide=True):
        self.square("via1", x, y, VIA / 2)
        if m1_wide:
            self.box("m1", x - 0.105, y - 0.15, x + 0.105, y + 0.15)
        self.box("m2", x - STRAP / 2, y - 0.1, x + STRAP / 2, y + 0.1)

    def via2(self, x, y):
        self.square("via2", x, y, VIA / 2)
        self.box("m2", x - STRAP / 2, y - 0.15, x + STRAP / 2, y + 0.15)

    def stack(self, x, y, top):
        """Vias from Metal2 up to top (m3 to tm1) at one point, with 0.5 um pads."""
        order = ["m2", "m3", "m4", "m5", "tm1"]
        cuts = {"m3": "via2", "m4": "via3", "m5": "via4", "tm1": "topvia1"}
        for layer in order[1:order.index(top) + 1]:
            if layer == "tm1":
                self.square("topvia1", x, y, 0.21)
                self.square("m5", x, y, 0.5)
                self.square("tm1", x, y, 0.9)
            else:
                self.square(cuts[layer], x, y, VIA / 2)
        for layer in order[:min(order.index(top) + 1, 4)]:
            self.square(layer, x, y, 0.25)

    def lift(self, x, y, low, high):
        """Vias from low up to high at one point, with 0.5 um pads between (none on Metal1)."""
        order = ["m1", "m2", "m3", "m4", "m5"]
        cuts = ["via1", "via2", "via3", "via4"]
        for i in range(order.index(low), order.index(high)):
            self.square(cuts[i], x, y, VIA / 2)
            self.square(order[i + 1], x, y, 0.25)
        if low != "m1":
            self.square(low, x, y, 0.25)

    def label(self, layer, x, y, net):
        self.labels.append((layer, x, y, net))

    # Rows

    def row(self, floor, parts, order=(), pitch=BAR_PITCH):
        """Place parts left to right on one row, its lowest bar above floor; return the row's top.

        Each part is a function (drawing, x, y) that draws itself with its active bottom at y,
        and returns its right edge, its top and a list of pins (x, y, net, side). Pins on the
        same net and side share a Metal3 bar; side "at" puts the bar through the pin itself.
        """
        self.target = self.layout.create_cell(f"row{self.top.child_instances()}")
        bars, self.bars = self.bars, []
        y = 0.0
        x, top, pins = 0.0, y, []
        for part in parts:
            right, height, found = part(self, x, y)
            pins += found
            x, top = right + GAP, max(top, height)
        rank = {net: i for i, net in enumerate(order)}
        below = sorted(dict.fromkeys(p[2] for p in pins if p[3] == "below"), key=lambda net: rank.get(net, 0))
        above = sorted(dict.fromkeys(p[2] for p in pins if p[3] == "above"), key=lambda net: rank.get(net, 0))
        low = min([p[1] for p in pins if p[3] == "below"] + [y]) - 0.9
        level = {("below", net): low - pitch * i for i, net in enumerate(below)}
        level.update({("above", net): top + 0.9 + pitch * i for i, net in enumerate(above)})
        for px, py, net, side in pins:
            by = py if side == "at" else level[side, net]
            if side != "at":
                self.box("m2", px - STRAP / 2, py, px + STRAP / 2, by)
            else:
                self.square("m2", px, by, 0.2)
            self.via2(px, by)
            self.bars.append((net, by, px, px))
        bottom = min(list(level.values()) + [y]) - BAR / 2
        top = max(list(level.values()) + [top]) + BAR / 2

        # Lift the row onto the floor
        shift = floor - bottom
        self.top.insert(pya.DCellInstArray(self.target.cell_index(), pya.DTrans(0, shift)))
        self.bars = bars + [(net, by + shift, x1, x2) for net, by, x1, x2 in self.bars]
        self.target = self.top
        return top + shift

    def wire(self):
        """Join the bars of each net, through a Metal4 trunk where a net has bars on several rows."""
        nets = list(dict.fromkeys(b[0] for b in self.bars))
        spans = {}
        for net, y, x1, x2 in self.bars:
            key = (net, round(y, 3))
            old = spans.get(key, (x1, x2))
            spans[key] = (min(old[0], x1), max(old[1], x2))
        levels = {}
        for (net, y), _ in spans.items():
            levels.setdefault(net, []).append(y)
        trunked = [net for net in nets if len(levels[net]) > 1]
        trunk_x = {net: -4.0 - TRUNK_PITCH * i for i, net in enumerate(trunked)}
        for (net, y), (x1, x2) in spans.items():
            left = trunk_x.get(net, x1) - TRUNK / 2
            self.box("m3", left, y - BAR / 2, x2 + 0.3, y + BAR / 2)
            if net in trunk_x:
                self.square("via3", trunk_x[net], y, VIA / 2)
        for net in trunked:
            x = trunk_x[net]
            self.box("m4", x - TRUNK / 2, min(levels[net]) - BAR / 2, x + TRUNK / 2, max(levels[net]) + BAR / 2)
        return trunk_x, spans


# Parts

def mos(model, finger, length, fingers, drain, gate, source, bulk, tallest, body):
    """One kit MOS PCell: sources strapped down, drains up, gates through a poly bar below.

    The body tap runs above the tallest device of the row, so that all taps of a row line up.
    Taps on body, the row's commonest bulk, share a bar through them. A PMOS on another bulk
    has a well of its own, its tap strapped up to a bar.
    """
    name = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}[model]
    pitch = length + 0.38

    def draw(d, x, y):
        x0 = x + 1.2
        box = d.pcell(name, x0, y, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=fingers)
        pins = []

        # Strap sources and drains
        for i in range(fingers + 1):
            cx = x0 + 0.15 + i * pitch
            d.via1(cx, y + finger / 2)
            pins.append((cx, y + finger / 2, source if i % 2 == 0 else drain, "below" if i % 2 == 0 else "above"))

        # Join gates below the channel
        first, last = x0 + 0.3 + 0.04, x0 + 0.3 + 0.04 + (fingers - 1) * pitch + length
        d.box("poly", first - 0.1, y - 0.48, last + 0.1, y - 0.18)
        for i in range(fingers):
            d.square("cont", x0 + 0.34 + i * pitch + length / 2, y - 0.33, 0.08)
        d.box("m1", x, y - 0.44, last + 0.15, y - 0.22)
        d.via1(x + 0.2, y - 0.33)
        pins.append((x + 0.2, y - 0.33, gate, "below"))

        # Tie the body above the channel
        tap_y = y + tallest + 1.0
        # Keep the tap's via left of the first drain strap, which crosses the tap
        if name == "pmos":
            d.pcell("ntap1", x0 - 1.0, tap_y, w=f"{last - x0 + 1.0:.2f}u", l="1u")
            d.box("nwell", x - 0.5, y - 1.0, box.right + 0.5, tap_y + 1.5)
            height, mid = 1.0, tap_y + 0.5
        else:
            d.pcell("ptap1", x0 - 1.0, tap_y, w=f"{last - x0 + 1.0:.2f}u", l="0.78u")
            height, mid = 0.78, tap_y + 0.39
        d.via1(x0 - 0.6, mid, m1_wide=False)
        pins.append((x0 - 0.6, mid, bulk, "at" if bulk == body else "above"))
        return max(box.right, last) + 0.5, tap_y + height + 0.4, pins
    return draw


def resistor(model, width, length, one, two):
    """One kit rppd or rhigh PCell, its first end below and its second above."""
    def draw(d, x, y):
        box = d.pcell(model, x, y, w=f"{width}u", l=f"{length}u", b=0)
        pins = []
        # Contact a narrow head once, at its middle
        for cx in (x + 0.4, x + width - 0.4) if width >= 1.0 else (x + width / 2,):
            d.via1(cx, y - 0.28, m1_wide=False)
            d.via1(cx, y + length + 0.28, m1_wide=False)
            pins += [(cx, y - 0.28, one, "below"), (cx, y + length + 0.28, two, "above")]
        return box.right, box.top, pins
    return draw


def mim(width, length, top, bottom):
    """One kit cap_cmim PCell: top plate up through TopMetal1, bottom plate down through Metal5."""
    def draw(d, x, y):
        x0 = x + 0.6
        d.pcell("cmim", x0, y, w=f"{width}u", l=f"{length}u")
        cx = x0 + width / 2

        # Take the top plate up and the bottom plate down
        d.box("tm1", cx - 0.9, y + length - 1.0, cx + 0.9, y + length + 3.0)
        d.stack(cx, y + length + 2.1, "tm1")
        d.box("m5", cx - 0.5, y - 2.6, cx + 0.5, y - 0.5)
        d.stack(cx, y - 2.1, "m5")
        pins = [(cx, y + length + 2.1, top, "above"), (cx, y - 2.1, bottom, "below")]
        return x0 + width + 0.6, y + length + 3.0, pins
    return draw


def fill(items):
    """Parts in rows no wider than ROW_WIDTH, in their order, from (width, part) pairs."""
    rows, used = [], math.inf
    for width, part in items:
        if used + width > ROW_WIDTH:
            rows.append([])
            used = 0.0
        rows[-1].append(part)
        used += width + GAP
    return rows


def main():
    out = Path(sys.argv[1])
    devices = netlist()
    d = Drawing()

    # Sort devices
    mos_kinds = {"sg13_hv_nmos": [], "sg13_lv_nmos": [], "sg13_lv_pmos": []}
    ballast, damping, decoupling = [], [], []
    hbt = {"a": 0, "b": 0, "r": 0}
    hbt_nets = {}
    rf = {"rb": {}, "rn": {}, "cneu": {}}
    for dev in devices:
        model = dev["model"]
        if model in mos_kinds:
            w, length = um(dev["w"]), um(dev["l"])
            ng, m = int(dev.get("ng", 1)), int(dev.get("m", 1))
            mos_kinds[model].append((dev, w / ng, length, ng * m))
        elif model == "npn13G2":
            letter = "r" if dev["cell"] == "bias" else "ab"[dev["name"][2] == "b"]
            hbt[letter] += 1
            hbt_nets[letter] = (dev["nets"][0], dev["nets"][1])
        elif model in ("rppd", "rhigh"):
            part = resistor(model, um(dev["w"]), um(dev["l"]), dev["nets"][0], dev["nets"][1])
            (damping if um(dev["w"]) > 20 else ballast).append(part)
        elif dev["cell"] == "outstage":
            kind = "cneu" if model == "cap_cmim" else dev["name"][:2].lower()
            rf[kind][dev["name"][-1]] = dict(w=um(dev["w"]), l=um(dev["l"]), nets=dev["nets"][:2])
        elif model == "cap_cmim":
            for _ in range(int(dev.get("m", 1))):
                part = mim(um(dev["w"]), um(dev["l"]), dev["nets"][0], dev["nets"][1])
                decoupling.append((um(dev["w"]) + 1.2, part))

    # Split MOS arrays into row pieces
    rows = []
    for model, group in mos_kinds.items():
        pieces = []
        for dev, finger, length, fingers in group:
            most = max(1, int(ROW_WIDTH / 2 / (length + 0.38)))
            count = math.ceil(fingers / most)
            sizes = [fingers // count + (i < fingers % count) for i in range(count)]
            for n in sizes:
                pieces.append((n * (length + 0.38) + 2, (model, finger, length, n, *dev["nets"])))
        for row in fill(pieces):
            tallest = max(args[1] for args in row)
            bulks = [args[7] for args in row]
            body = max(bulks, key=bulks.count)
            rows.append([mos(*args, tallest, body) for args in row])

    # Fill rows of capacitors as wide as the MOS rows
    rows += fill(decoupling) + [damping, ballast]

    # Stack the rows upwards
    y = 0.0
    for parts in rows:
        y = d.row(y, parts) + 1.5

    # Place the pair and reference units, and the RF parts around them
    pattern = core_pair.draw(d, y + 1.5, hbt, hbt_nets, rf)

    # Join the bars and label the bias ports
    trunk_x, spans = d.wire()
    for net in ports():
        if net in trunk_x:
            ys = [yy for (n, yy) in spans if n == net]
            d.label("m4", trunk_x[net], max(ys), net)
        else:
            (n, yy), (x1, x2) = next(item for item in spans.items() if item[0][0] == net)
            d.label("m3", (x1 + x2) / 2, yy, net)
    for layer, x, yy, net in d.labels:
        d.top.shapes(d.layout.layer(*TEXT[layer])).insert(pya.DText(net, x, yy))

    out.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(out))
    box = d.top.dbbox()
    print(f"core_gds: {out} {box.width():.1f} x {box.height():.1f} um, HBT units {' '.join(pattern)} from the bottom")


if __name__ == "__main__":
    main()
