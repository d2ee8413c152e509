#!/usr/bin/env python3
"""Core layout"""
import itertools
import math
import os
import re
import sys
from collections import Counter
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
NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1",
         "via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4", "topvia1": "TopVia1"}

GRID = 0.005
VIA = 0.19
CUT_PITCH = 0.48   # Via1 to Via4 in arrays
TOPVIA = 0.42
TOPVIA_PITCH = 0.84
BAR = 0.4          # narrowest horizontal Metal3 bar
STRAP = 0.29       # vertical Metal2 straps
TRUNK = 1.0        # narrowest vertical Metal4 trunk: two cuts across
SPACE = 0.6        # between bars, and between trunks
TRUNK_EDGE = -1.0  # right edge of the trunks, left of the rows
GAP = 3.0          # between parts in a row
ROW_GAP = 1.5

# DC limits in mA per um of width or per cut (the kit's technology LEF, layer definitions)
LIMIT = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "tm1": 15.0,
         "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4}
MARGIN = 0.5       # draw every conductor for at most half its limit

# DC currents in mA: each bias device's, a trunk's where sources and sinks would add up,
# what the pair block's bars of a net carry in all, and the ground bus's
LOAD = {"MPD": 4.4, "MPC": 0.3, "MB": 0.2, "MN1": 0.3, "MN2": 0.3, "MS2": 0.3, "MLS": 0.3, "RPU": 0.3,
        "RZ": 0.0, "RR": 0.2, "RBO": 0.2, "RBD": 0.2}
SUPPLY = {"vcc": 6.0, "rc": 4.4}
PAIR = {"rc": 4.4, "rb": 0.2}
BUS = 30.0
BUS_WIDTH = 6.0

MIRROR_ROWS = 5
SOURCE_ROWS = 3
DUMMY = 2          # fingers of each dummy


def snap(value):
    return round(value / GRID) * GRID


def width_for(layer, amps, least):
    """The narrowest width of a layer that carries amps at MARGIN of its limit, on a 0.05 um step."""
    return max(least, math.ceil(amps / (LIMIT[layer] * MARGIN) / 0.05 - 1e-6) * 0.05)


def span(cuts, size=VIA, pitch=CUT_PITCH, enclosure=0.05):
    """Metal width that holds a line of cuts."""
    return size + (cuts - 1) * pitch + 2 * enclosure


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
        self.loads = {}    # (net, y) of the bias's own bars: mA
        self.widths = {}   # (net, y): width
        self.labels = []
        self.marks = []    # (device, x, y) of each finger's centre
        self.ledger = []   # (net, layer, width or cuts, mA, what)
        self.bus = None
        self.pair_floor = None
        self.pair_ground = None   # x of the pair block's centre, where gnd is labelled on the bus

    def box(self, layer, x1, y1, x2, y2):
        self.target.shapes(self.layout.layer(*L[layer])).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, half):
        x, y = snap(x - half), snap(y - half)
        self.box(layer, x, y, x + 2 * half, y + 2 * half)

    def pcell(self, name, x, y, rot=0, **params):
        declaration = self.lib.layout().pcell_declaration(name)
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        cell = self.layout.add_pcell_variant(self.lib, declaration.id(), values)
        place = pya.DTrans(rot, False, snap(x), snap(y))
        self.target.insert(pya.DCellInstArray(cell, place))
        return self.layout.cell(cell).dbbox().transformed(place)

    def kit_npn(self, x, y, mirror=False):
        if self.npn is None:
            # Copy the kit's own npn13G2 cell, which the DRC deck accepts, not a generator's
            self.npn = self.layout.create_cell("npn13G2")
            self.npn.copy_tree(self.kit.cell("npn13G2"))
        self.target.insert(pya.DCellInstArray(self.npn.cell_index(), pya.DTrans(0, mirror, x, y)))

    def rate(self, net, layer, size, amps, what):
        self.ledger.append((net, layer, size, amps, what))

    # Vias and stacks

    def via1(self, x, y, m1_wide=True):
        self.square("via1", x, y, VIA / 2)
        if m1_wide:
            self.box("m1", x - 0.105, y - 0.15, x + 0.105, y + 0.15)
        self.box("m2", x - STRAP / 2, y - 0.1, x + STRAP / 2, y + 0.1)

    def via2(self, x, y):
        self.square("via2", x, y, VIA / 2)
        self.box("m2", x - STRAP / 2, y - 0.15, x + STRAP / 2, y + 0.15)

    def cuts(self, cut, x1, y1, x2, y2):
        """As many cuts as fit in a box, centred in it; their count."""
        size, pitch = (TOPVIA, TOPVIA_PITCH) if cut == "topvia1" else (VIA, CUT_PITCH)
        nx = int((x2 - x1 - size) / pitch + 1e-6) + 1
        ny = int((y2 - y1 - size) / pitch + 1e-6) + 1
        if nx < 1 or ny < 1:
            sys.exit(f"core_gds: no {cut} fits in {x2 - x1:.2f} x {y2 - y1:.2f} um")
        ox = snap((x1 + x2 - (nx - 1) * pitch) / 2)
        oy = snap((y1 + y2 - (ny - 1) * pitch) / 2)
        for i in range(nx):
            for j in range(ny):
                self.square(cut, ox + i * pitch, oy + j * pitch, size / 2)
        return nx * ny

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

    def row(self, floor, parts, body=None, below=(), above=()):
        """Place parts left to right on one row, its lowest bar above floor; return the row's top.

        Each part is a function (drawing, x, y) that draws itself with its active bottom at y,
        and returns its right edge, its top and a list of pins (x, y, net, side, mA). Pins on
        the same net and side share a Metal3 bar as wide as their current needs; side "at" puts
        the bar through the pin itself (the body tap). below and above order the bars outwards.
        """
        self.target = self.layout.create_cell(f"row{self.top.child_instances()}")
        bars, self.bars = self.bars, []
        first_mark = len(self.marks)
        y = 0.0
        x, top, pins = 0.0, y, []
        for part in parts:
            right, height, found = part(self, x, y)
            pins += found
            x, top = right + GAP, max(top, height)

        # Size each bar for the pins it collects
        load = Counter()
        for px, py, net, side, amps in pins:
            load[side, net] += amps
        cuts = {}
        for px, py, net, side, amps in pins:
            cuts[side, net] = max(cuts.get((side, net), 1), math.ceil(amps / (LIMIT["via2"] * MARGIN) - 1e-6))
        width = {key: max(width_for("m3", amps, BAR), span(cuts[key])) for key, amps in load.items()}
        level = {}
        at = [py for px, py, net, side, amps in pins if side == "at"]
        if at:
            level["at", body] = max(at)
            top = max(top, max(at) + width["at", body] / 2 + 0.5)
        edge = min([py for px, py, net, side, amps in pins if side == "below"] + [y]) - 0.9
        for side, order, sign in (("below", below, -1), ("above", above, 1)):
            nets = [net for s, net in load if s == side]
            rank = {net: i for i, net in enumerate(order)}
            if sign > 0:
                edge = top + 0.9
            for net in sorted(nets, key=lambda net: rank.get(net, len(order))):
                w = width[side, net]
                level[side, net] = edge + sign * w / 2
                edge += sign * (w + SPACE)

        # Strap each pin to its bar
        for px, py, net, side, amps in pins:
            by = level[side, net]
            if abs(py - by) < 1e-6:
                self.square("m2", px, by, 0.2)
            else:
                sw = width_for("m2", amps, STRAP)
                self.box("m2", px - sw / 2, py, px + sw / 2, by)
                self.rate(net, "m2", sw, amps, "strap")
            count = max(1, math.ceil(amps / (LIMIT["via2"] * MARGIN) - 1e-6))
            for k in range(count):
                self.via2(px, by + (k - (count - 1) / 2) * CUT_PITCH)
            reach = (count - 1) / 2 * CUT_PITCH
            self.box("m2", px - STRAP / 2, by - reach, px + STRAP / 2, by + reach)
            self.rate(net, "via2", count, amps, "strap")
            self.bars.append((net, by, px, px))
        bottom = min([level[key] - width[key] / 2 for key in level] + [y])
        top = max([level[key] + width[key] / 2 for key in level] + [top])

        # Lift the row onto the floor
        shift = snap(floor - bottom)
        self.top.insert(pya.DCellInstArray(self.target.cell_index(), pya.DTrans(0, shift)))
        for (side, net), by in level.items():
            key = (net, round(by + shift, 3))
            self.loads[key] = self.loads.get(key, 0.0) + load[side, net]
            self.widths[key] = max(self.widths.get(key, 0.0), width[side, net])
        self.bars = bars + [(net, by + shift, x1, x2) for net, by, x1, x2 in self.bars]
        self.marks[first_mark:] = [(name, mx, my + shift) for name, mx, my in self.marks[first_mark:]]
        self.target = self.top
        return top + shift

    def wire(self):
        """Join the bars of each net, through a Metal4 trunk where a net has bars on several levels.

        A bar that no row of the bias drew is the pair block's, and carries an equal share of
        the pair's current on its net. The bars it brings down to its floor drop on Metal4 to
        bars under the bus; its ground reaches the bus on TopMetal1 straps of its own. Return
        each net's trunk x (if any) and its bars.
        """
        spans, drops = {}, []
        for net, y, x1, x2 in self.bars:
            key = (net, round(y, 3))
            if key not in self.loads and y < self.pair_floor + 3.0:
                drops.append((net, key[1], x2))
                continue
            old = spans.get(key, (x1, x2))
            spans[key] = (min(old[0], x1), max(old[1], x2))
        entries = [key for key in spans if key not in self.loads]
        count = Counter(net for net, _ in entries) + Counter(net for net, _, _ in drops)
        for key in entries:
            self.loads[key] = PAIR.get(key[0], 0.0) / count[key[0]]
            self.widths[key] = width_for("m3", self.loads[key], BAR)

        # Drop each hand-off at the pair's floor to its net's bar under the bus
        bus_x1, bus_y1, bus_x2, bus_y2 = self.bus
        edge = bus_y2 - 0.5
        others = [x for _, _, x in drops]
        for net in dict.fromkeys(net for net, _, _ in drops):
            ends = [(top, x) for name, top, x in drops if name == net]
            share = PAIR.get(net, 0.0) / count[net]
            amps = share * len(ends)
            w = width_for("m3", amps, BAR)
            y = round(edge - w / 2, 3)
            edge -= w + SPACE
            xs = [x for _, x in ends]
            spans[net, y] = (min(xs), max(xs) + max(0.5, width_for("m4", share, 0.6) / 2))
            self.loads[net, y], self.widths[net, y] = amps, w
            for top, x in ends:
                room = min([abs(x - o) for o in others if abs(x - o) > 1e-6] + [10.0]) - 0.3
                dw = min(width_for("m4", share, 0.6), room)
                self.square("m3", x, top, 0.25)
                self.box("m4", x - dw / 2, y - w / 2, x + dw / 2, top + 0.25)
                cuts = self.cuts("via3", x - dw / 2 + 0.05, y - w / 2 + 0.05, x + dw / 2 - 0.05, y + w / 2 - 0.05)
                self.rate(net, "m4", dw, share, "drop from the pair block")
                self.rate(net, "via3", cuts, share, "drop from the pair block")

        # Give every net on several levels a trunk, as wide as its current needs
        levels = {}
        for net, y in spans:
            levels.setdefault(net, []).append(y)
        trunked = [net for net in dict.fromkeys(net for net, _ in spans) if len(levels[net]) > 1]
        trunk_x, trunk_w = {}, {}
        edge = TRUNK_EDGE
        for net in trunked:
            amps = SUPPLY.get(net, sum(self.loads[net, y] for y in levels[net]))
            w = width_for("m4", amps, TRUNK)
            # Leave room across for the cuts of the busiest bar
            for y in levels[net]:
                rows = int((self.widths[net, y] - 0.29) / CUT_PITCH + 1e-6) + 1
                need = math.ceil(self.loads[net, y] / (LIMIT["via3"] * MARGIN) / rows - 1e-6)
                w = max(w, span(need))
            trunk_x[net], trunk_w[net] = snap(edge - w / 2), w
            edge -= w + SPACE
            self.rate(net, "m4", w, amps, "trunk")

        # Draw the bars, and cut each into its trunk
        for (net, y), (x1, x2) in spans.items():
            w = self.widths[net, y]
            amps = self.loads[net, y]
            if net in trunk_x:
                tx, tw = trunk_x[net], trunk_w[net]
                self.box("m3", tx - tw / 2, y - w / 2, x2 + 0.3, y + w / 2)
                cuts = self.cuts("via3", tx - tw / 2 + 0.05, y - w / 2 + 0.05, tx + tw / 2 - 0.05, y + w / 2 - 0.05)
                self.rate(net, "via3", cuts, amps, "bar to trunk")
            else:
                self.box("m3", x1 - 0.3, y - w / 2, x2 + 0.3, y + w / 2)
            self.rate(net, "m3", w, amps, "bar")
        for net in trunked:
            x, w = trunk_x[net], trunk_w[net]
            ys = levels[net]
            low = min(y - self.widths[net, y] / 2 for y in ys)
            high = max(y + self.widths[net, y] / 2 for y in ys)
            if net == "gnd":
                high = bus_y2
            self.box("m4", x - w / 2, low, x + w / 2, high)

        # Take the bias's ground trunk up into the bus
        if "gnd" in trunk_x:
            x, w = trunk_x["gnd"], trunk_w["gnd"]
            amps = SUPPLY.get("gnd", sum(self.loads["gnd", y] for y in levels["gnd"]))
            self.box("m5", x - w / 2, bus_y1, x + w / 2, bus_y2)
            cuts = self.cuts("via4", x - w / 2 + 0.05, bus_y1 + 0.05, x + w / 2 - 0.05, bus_y2 - 0.05)
            self.rate("gnd", "via4", cuts, amps, "trunk to bus")
            cuts = self.cuts("topvia1", x - w / 2 + 0.1, bus_y1 + 0.42, x + w / 2 - 0.1, bus_y2 - 0.42)
            self.rate("gnd", "topvia1", cuts, amps, "trunk to bus")
            bus_x1 = min(bus_x1, x - w / 2 - 0.42)
        self.box("tm1", bus_x1, bus_y1, bus_x2, bus_y2)
        self.rate("gnd", "tm1", bus_y2 - bus_y1, BUS, "ground bus")
        self.bus = (bus_x1, bus_y1, bus_x2, bus_y2)
        return trunk_x, spans

    def report(self):
        """Print each net's narrowest conductor and its worst ratio, and the worst of all."""
        def ratio(entry):
            return entry[3] / (LIMIT[entry[1]] * entry[2])

        def describe(entry):
            net, layer, size, amps, what = entry
            unit = f"{size} cuts" if layer.startswith(("via", "topvia")) else f"{size:.2f} um"
            return f"{NAMES[layer]} {what} {unit} at {amps:.3f} mA, ratio {ratio(entry):.2f}"

        print("layout: current density, drawn for at most half the limit; ratio = current / limit")
        for net in sorted(dict.fromkeys(entry[0] for entry in self.ledger)):
            items = [entry for entry in self.ledger if entry[0] == net]
            drawn = [entry for entry in items if not entry[1].startswith(("via", "topvia"))
                     and not entry[4].startswith("kit")]
            narrow = min(drawn, key=lambda entry: (entry[2], -entry[3]))
            print(f"  {net:6s} narrowest: {describe(narrow)}; worst: {describe(max(items, key=ratio))}")
        own = [entry for entry in self.ledger if "pair block" not in entry[4]]
        for entries, scope in ((self.ledger, ""), (own, " of the bias's own wiring")):
            worst = max(entries, key=ratio)
            print(f"layout: worst current density ratio{scope} {ratio(worst):.2f} "
                  f"({worst[0]}, {NAMES[worst[1]]}, {worst[4]})")


# Parts

def strip(kind, finger, length, segments, up, load, tallest, body, bulk, owners=None):
    """Fingers of kit MOS PCells side by side, each contact column strapped to its net's bar.

    A segment is one PCell, (gates, columns): a net for each finger and for each contact column
    (one more). Columns on nets in up go above (through the body tap's bar when on body), the
    rest below. A run of gates on one net joins through a poly bar below the channel, except
    the dummies', which join above to a column of their own net. load gives each net's current,
    shared by its columns; owners names each finger's device, for the centroids.
    """
    name = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV"}[kind]
    pitch = length + 0.38
    shared = Counter(net for gates, columns in segments for net in columns)

    def draw(d, x, y):
        pins = []
        x0 = first = x + 1.2
        finger_index = 0
        for gates, columns in segments:
            n = len(gates)
            box = d.pcell(name, x0, y, w=f"{finger * n:.3f}u", l=f"{length:.3f}u", ng=n)
            cols = [x0 + 0.15 + i * pitch for i in range(n + 1)]
            edges = [x0 + 0.34 + i * pitch for i in range(n)]
            for i in range(n):
                if owners and owners[finger_index + i]:
                    d.marks.append((owners[finger_index + i], edges[i] + length / 2, y + finger / 2))
            finger_index += n

            # Join each run of gates on one net
            for net, run in itertools.groupby(range(n), key=lambda i: gates[i]):
                run = list(run)
                a, b = run[0], run[-1]
                left, right = edges[a], edges[b] + length
                near = [i for i in range(a, b + 2) if columns[i] == net]
                dummy = bool(near) and net in up
                gy = y + finger + 0.33 if dummy else y - 0.33
                if dummy:
                    taps = [near[0] if a == 0 else near[-1]]
                elif near:
                    taps = near
                else:
                    # Take the gate down beside a column whose strap goes up
                    taps = [next(i for i in range(a, b + 2) if columns[i] in up)]
                    pins.append((cols[taps[0]], gy, net, "below", 0.0))
                d.box("poly", left - 0.1, gy - 0.15, right + 0.1, gy + 0.15)
                for i in run:
                    d.square("cont", edges[i] + length / 2, gy, 0.08)
                d.box("m1", min(left - 0.1, cols[taps[0]] - 0.105), gy - 0.11,
                      max(right + 0.1, cols[taps[-1]] + 0.105), gy + 0.11)
                for i in taps:
                    d.via1(cols[i], gy)

            # Strap the columns, a cut every 2 um along each, so that its Metal1 carries little
            vias = max(1, round(finger / 2))
            for i, net in enumerate(columns):
                for k in range(vias):
                    d.via1(cols[i], y + finger * (k + 0.5) / vias)
                end = finger / (2 * vias) - 0.1
                d.box("m2", cols[i] - STRAP / 2, y + end, cols[i] + STRAP / 2, y + finger - end)
                side = ("at" if net == body else "above") if net in up else "below"
                amps = load.get(net, 0.0) / shared[net]
                pins.append((cols[i], y + finger / 2, net, side, amps))
                d.rate(net, "m1", 0.16, amps / (2 * vias), "kit cell's column")
                d.rate(net, "via1", vias, amps, "column")
            last = edges[-1] + length
            x0 = x0 + n * pitch + 0.3 + 0.6

        # Tie the body above the channel, the tap's via left of the first column
        tap_y = y + tallest + 1.0
        if name == "pmos":
            d.pcell("ntap1", first - 1.0, tap_y, w=f"{last - first + 1.0:.2f}u", l="1u")
            d.box("nwell", x - 0.5, y - 1.0, box.right + 0.5, tap_y + 1.5)
            height, mid = 1.0, tap_y + 0.5
        else:
            d.pcell("ptap1", first - 1.0, tap_y, w=f"{last - first + 1.0:.2f}u", l="0.78u")
            height, mid = 0.78, tap_y + 0.39
        d.via1(first - 0.6, mid, m1_wide=False)
        pins.append((first - 0.6, mid, bulk, "at" if bulk == body else "above", 0.0))
        return max(box.right, last) + 0.5, tap_y + height + 0.4, pins
    return draw


def resistor(model, width, length, one, two, amps):
    """One kit rppd or rhigh PCell, its first end below and its second above."""
    def draw(d, x, y):
        box = d.pcell(model, x, y, w=f"{width}u", l=f"{length}u", b=0)
        pins = []
        # Contact a narrow head once, at its middle
        heads = (x + 0.4, x + width - 0.4) if width >= 1.0 else (x + width / 2,)
        for cx in heads:
            # Add a second cut beyond each head, on Metal1 drawn out from it
            for sign, base, net, side in ((-1, y - 0.28, one, "below"), (1, y + length + 0.28, two, "above")):
                d.via1(cx, base, m1_wide=False)
                d.via1(cx, base + sign * 0.48, m1_wide=False)
                d.box("m1", cx - 0.12, base - 0.13, cx + 0.12, base + sign * 0.48 + sign * 0.15)
                d.box("m2", cx - STRAP / 2, base, cx + STRAP / 2, base + sign * 0.48)
                pins.append((cx, base + sign * 0.48, net, side, amps / len(heads)))
                d.rate(net, "via1", 2, amps / len(heads), "resistor head")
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
        pins = [(cx, y + length + 2.1, top, "above", 0.0), (cx, y - 2.1, bottom, "below", 0.0)]
        return x0 + width + 0.6, y + length + 3.0, pins
    return draw


def decoupling(d, floor, groups, ties):
    """The damped decoupling MIMs, the bias's top row, and the ground bus above them.

    Each group is (names, cap, rppd): cap (count, w, l, top, bottom), rppd (w, l, one, two).
    A group's MIMs share one Metal5 sheet, strapped up to the bus, and one TopMetal1 sheet,
    strapped down to a via stack on the rppd's upper head under the group's middle. The rppd's
    lower head reaches down to its net's bar in the row below (ties). Return the bus's top.
    """
    gx = 0.6
    y_r = floor + 0.8
    loops = []
    for names, (count, w, length, top, bottom), (rw, rl, one, two) in groups:
        span_x = count * w + (count - 1) * 1.2
        rx = snap(gx + span_x / 2 - rw / 2)

        # Place the rppd and reach its lower head down
        d.pcell("rppd", rx, y_r, w=f"{rw}u", l=f"{rl}u", b=0)
        steps = max(2, int(rw / 5))
        for k in range(steps):
            px = snap(rx + 0.4 + k * (rw - 0.8) / (steps - 1))
            d.via1(px, y_r - 0.28, m1_wide=False)
            d.box("m2", px - STRAP / 2, y_r - 0.28, px + STRAP / 2, ties[one])
            d.via2(px, ties[one])
            d.bars.append((one, ties[one], px, px))

        # Stack the upper head up to TopMetal1
        s0, s1 = y_r + rl + 0.13, y_r + rl + 0.13 + 1.6
        x1, x2 = rx + 0.02, rx + rw - 0.02
        for layer in ("m1", "m2", "m3", "m4", "m5"):
            d.box(layer, x1, s0, x2, s1)
        for cut in ("via1", "via2", "via3", "via4"):
            d.cuts(cut, x1 + 0.05, s0 + 0.05, x2 - 0.05, s1 - 0.05)
        d.cuts("topvia1", x1 + 0.1, s0 + 0.1, x2 - 0.1, s1 - 0.1)

        # Place the MIMs, and join their top plates and bottom plates
        y_m = snap(s1 + 1.4)
        for k in range(count):
            d.pcell("cmim", gx + k * (w + 1.2), y_m, w=f"{w}u", l=f"{length}u")
        d.box("tm1", gx + 0.47, y_m + 0.47, gx + span_x - 0.47, y_m + length - 0.47)
        d.box("tm1", rx - 0.4, s0 - 0.4, rx + rw + 0.4, y_m + 1.0)

        # Mark the top plates' net for the wiring estimate
        d.target.shapes(d.layout.layer(63, 0)).insert(pya.DText(top, gx + span_x / 2, y_m + length / 2))
        bus0 = snap(y_m + length + 1.6)
        bus1 = bus0 + BUS_WIDTH
        d.box("m5", gx - 0.6, y_m + length, gx + span_x + 0.6, bus1)
        d.cuts("topvia1", gx - 0.5, bus0 + 0.42, gx + span_x + 0.5, bus1 - 0.42)
        loops.append((names, (bus0 + bus1) / 2 - (y_m + length), span_x + 1.2, y_m - (s0 + s1) / 2, rw + 0.8))
        gx += span_x + 1.2 + GAP
    d.bus = (0.0, bus0, gx - GAP, bus1)
    for (cap, rppd), ground_length, ground_width, strap_length, strap_width in loops:
        print(f"layout: {cap} loop: Metal5 from the MIMs to the ground bus {ground_length:.1f} um long, "
              f"{ground_width:.1f} um wide; TopMetal1 from the MIMs to {rppd} {strap_length:.1f} um long, "
              f"{strap_width:.1f} um wide")
    return bus1


# Device groups

def palindrome(a, b):
    """a units of "a" and b of "b" in one row that reads the same both ways, the two alternating."""
    if a % 2 and b % 2:
        sys.exit(f"core_gds: {a} and {b} units make no palindrome")
    half_a, half_b = a // 2, b // 2
    pairs = min(half_a, half_b)
    half = "ab" * pairs + ("a" if half_a > half_b else "b") * abs(half_a - half_b)
    middle = "a" if a % 2 else "b" if b % 2 else ""
    return half + middle + half[::-1]


def fingers(units, source):
    """Gates, contact columns and owners of units side by side, sharing their source columns.

    Each unit is (device, drain, gate, fingers); a dummy has no device and its drain and gate
    on the source net.
    """
    gates, columns, owners = [], [source], []
    for name, drain, gate, count in units:
        for k in range(count):
            gates.append(gate)
            owners.append(name)
            columns.append(drain if k % 2 == 0 else source)
    return gates, columns, owners


def dummy(net):
    return (None, net, net, DUMMY)


def main():
    out = Path(sys.argv[1])
    devices = netlist()
    d = Drawing()

    # Sort devices
    bias = {}
    hbt = {"a": 0, "b": 0, "r": 0}
    hbt_nets = {}
    rf = {"rb": {}, "rn": {}, "cneu": {}}
    for dev in devices:
        model = dev["model"]
        if model == "npn13G2":
            letter = "r" if dev["cell"] == "bias" else "ab"[dev["name"][2] == "b"]
            hbt[letter] += 1
            hbt_nets[letter] = (dev["nets"][0], dev["nets"][1])
        elif dev["cell"] == "outstage":
            kind = "cneu" if model == "cap_cmim" else dev["name"][:2].lower()
            rf[kind][dev["name"][-1]] = dict(w=um(dev["w"]), l=um(dev["l"]), nets=dev["nets"][:2])
        else:
            bias[dev["name"]] = dev

    def mos(name):
        dev = bias[name]
        ng, m = int(dev.get("ng", 1)), int(dev.get("m", 1))
        drain, gate, source, bulk = dev["nets"]
        return dict(name=name, kind=dev["model"], finger=um(dev["w"]) / ng, length=um(dev["l"]), ng=ng, m=m,
                    drain=drain, gate=gate, source=source, bulk=bulk)

    def passive(name):
        dev = bias[name]
        return dict(model=dev["model"], w=um(dev["w"]), l=um(dev["l"]), m=int(dev.get("m", 1)), nets=dev["nets"])

    def unit(device):
        return (device["name"], device["drain"], device["gate"], device["ng"])

    def part(name):
        r = passive(name)
        return resistor(r["model"], r["w"], r["l"], *r["nets"][:2], LOAD[name])

    def array(device, units, load, tallest, body, owners=None):
        gates, columns, names = fingers(units, device["source"])
        return strip(device["kind"], device["finger"], device["length"], [(gates, columns)], {device["source"]},
                     load, tallest, body, device["bulk"], names if owners else None)

    # Mirror rows: MN1 and MN2 interleaved, a dummy unit at each end
    n1, n2 = mos("MN1"), mos("MN2")
    same = ("finger", "length", "ng", "gate", "source")
    if any(n1[key] != n2[key] for key in same) or n1["m"] % MIRROR_ROWS or n2["m"] % MIRROR_ROWS:
        sys.exit(f"core_gds: MN1 and MN2 differ in {same} or don't split into {MIRROR_ROWS} rows")
    gnd = n1["source"]
    line = palindrome(n1["m"] // MIRROR_ROWS, n2["m"] // MIRROR_ROWS)
    units = [dummy(gnd)] + [unit(n1 if c == "a" else n2) for c in line] + [dummy(gnd)]
    load = {n1["drain"]: LOAD["MN1"] / MIRROR_ROWS, n2["drain"]: LOAD["MN2"] / MIRROR_ROWS,
            gnd: (LOAD["MN1"] + LOAD["MN2"]) / MIRROR_ROWS}
    print(f"core_gds: mirror, {MIRROR_ROWS} rows of d{line.translate(str.maketrans('ab', '12'))}d "
          f"(1 MN1, 2 MN2, d dummy)")
    y = 0.0
    for _ in range(MIRROR_ROWS):
        parts = [array(n1, units, load, n1["finger"], gnd, owners=True)]
        y = d.row(y, parts, body=gnd, below=(n1["gate"], n1["drain"], n2["drain"])) + ROW_GAP

    # Compensation MIMs
    cz = passive("CZ")
    y = d.row(y, [mim(cz["w"], cz["l"], *cz["nets"][:2]) for _ in range(cz["m"])]) + ROW_GAP

    # Source rows: MPD with MPC at the centre of the middle row, and a piece of MS2 beside each
    pd, pc, s2, mb, ls = mos("MPD"), mos("MPC"), mos("MS2"), mos("MB"), mos("MLS")
    vcc = pd["source"]
    per = (pd["m"] + pc["m"]) // SOURCE_ROWS
    if pc["m"] != 1 or (pd["m"] + pc["m"]) % SOURCE_ROWS or per % 2 == 0:
        sys.exit(f"core_gds: {pd['m']} MPD and {pc['m']} MPC make no {SOURCE_ROWS} rows around one centre")
    pieces = s2["m"] // SOURCE_ROWS
    print(f"core_gds: sources, {SOURCE_ROWS} rows of {per} PMOS units with MPC in the middle, "
          f"MS2 in {SOURCE_ROWS} pieces of {pieces}")
    tallest = max(pd["finger"], s2["finger"], mb["finger"], ls["finger"])
    rows = []
    for k in range(SOURCE_ROWS):
        middle = k == SOURCE_ROWS // 2
        units = [dummy(vcc)] + [unit(pc if middle and i == per // 2 else pd) for i in range(per)] + [dummy(vcc)]
        load = {pd["drain"]: LOAD["MPD"] / SOURCE_ROWS, vcc: LOAD["MPD"] / SOURCE_ROWS}
        if middle:
            load[pc["drain"]] = LOAD["MPC"]
            load[vcc] += LOAD["MPC"]

        # Give MS2 a dummy PCell on gnd at each end, as its end columns are on sf
        gates, columns, _ = fingers([unit(s2)] * pieces, s2["source"])
        end = fingers([dummy(s2["bulk"])], s2["bulk"])[:2]
        load_s2 = {s2["drain"]: LOAD["MS2"] / SOURCE_ROWS, s2["source"]: LOAD["MS2"] / SOURCE_ROWS}
        switch = strip(s2["kind"], s2["finger"], s2["length"], [end, (gates, columns), end],
                       {s2["source"], s2["bulk"]}, load_s2, tallest, vcc, s2["bulk"])
        rows.append([array(pd, units, load, tallest, vcc, owners=True), switch])

    # Put the reference's resistors and MB beside the top row, RZ, RPU and MLS beside the bottom one
    load = {mb["drain"]: LOAD["MB"], vcc: LOAD["MB"]}
    rows[-1] += [part("RBO"), part("RR"),
                 array(mb, [dummy(vcc), unit(mb), dummy(vcc)], load, tallest, vcc), part("RBD")]
    load = {ls["drain"]: LOAD["MLS"], ls["source"]: LOAD["MLS"]}
    rows[0] += [part("RZ"), part("RPU"),
                array(ls, [dummy(ls["source"]), unit(ls), dummy(ls["source"])], load, tallest, vcc)]
    below = (pd["drain"], pc["drain"], vcc, mb["drain"], gnd, ls["gate"])
    above = (gnd, s2["source"], "z", ls["source"], "rb", "vbo", "vbd")
    for parts in rows:
        y = d.row(y, parts, body=vcc, below=below, above=above) + ROW_GAP

    # Decoupling on top, its rppd's lower heads reaching down to the top row's bars
    ties = {net: yy for net, yy in d.loads if net in ("vbo", "vbd")}
    groups = []
    for name in ("CDO", "CDD"):
        cap = passive(name)
        damping = next(n for n, dev in bias.items() if dev["model"] == "rppd" and dev["nets"][1] == cap["nets"][0])
        rppd = passive(damping)
        groups.append(((name, damping), (cap["m"], cap["w"], cap["l"], *cap["nets"][:2]),
                       (rppd["w"], rppd["l"], *rppd["nets"][:2])))
    d.pair_floor = snap(decoupling(d, y, groups, ties) + 1.64)

    # Place the pair and reference units, and the RF parts around them
    pattern = core_pair.draw(d, d.pair_floor, hbt, hbt_nets, rf)

    # Join the bars and label the bias ports
    trunk_x, spans = d.wire()
    for net in ports():
        if net == gnd:
            d.label("tm1", d.pair_ground, (d.bus[1] + d.bus[3]) / 2, net)
        elif net in trunk_x:
            ys = [yy for (n, yy) in spans if n == net]
            d.label("m4", trunk_x[net], max(ys), net)
        else:
            (n, yy), (x1, x2) = next(item for item in spans.items() if item[0][0] == net)
            d.label("m3", (x1 + x2) / 2, yy, net)
    for layer, x, yy, net in d.labels:
        d.top.shapes(d.layout.layer(*TEXT[layer])).insert(pya.DText(net, x, yy))

    # Report the centroids and the current density
    centre = {}
    for name in ("MN1", "MN2", "MPD", "MPC"):
        points = [(x, yy) for n, x, yy in d.marks if n == name]
        centre[name] = (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
    apart = math.dist(centre["MN1"], centre["MN2"])
    unit = n1["ng"] * (n1["length"] + 0.38)
    print(f"layout: MN1 centroid ({centre['MN1'][0]:.2f}, {centre['MN1'][1]:.2f}), MN2 centroid "
          f"({centre['MN2'][0]:.2f}, {centre['MN2'][1]:.2f}) um, {apart:.2f} um apart (unit pitch {unit:.2f} um)")
    print(f"layout: MPD centroid ({centre['MPD'][0]:.2f}, {centre['MPD'][1]:.2f}), MPC at "
          f"({centre['MPC'][0]:.2f}, {centre['MPC'][1]:.2f}) um")
    d.report()

    out.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(out))
    box = d.top.dbbox()
    print(f"core_gds: {out} {box.width():.1f} x {box.height():.1f} um ({box.area():,.0f} um2), "
          f"HBT units {' '.join(pattern)} from the bottom")


if __name__ == "__main__":
    main()
