"""Pair block"""
import math
from collections import defaultdict

import pya

LAYERS = dict(m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0), via3=(49, 0), m4=(50, 0),
              via4=(66, 0), m5=(67, 0), topvia1=(125, 0), tm1=(126, 0), topvia2=(133, 0), tm2=(134, 0))
NOTE = (63, 0)
CUT = dict(via1=0.19, via2=0.19, via3=0.19, via4=0.19, topvia1=0.42, topvia2=0.9)
STEP = dict(via1=0.41, via2=0.41, via3=0.41, via4=0.41, topvia1=0.84, topvia2=1.96)
GRID = 0.005

# DC limits, the kit's technology LEF, layer definitions (DCCURRENTDENSITY AVERAGE)
WIRE_LIMIT = dict(m1=1.0, m2=2.0, m3=2.0, m4=2.0, m5=2.0, tm1=15.0, tm2=16.0)  # mA/um
CUT_LIMIT = dict(via1=0.4, via2=0.4, via3=0.4, via4=0.4, topvia1=1.4, topvia2=10.0)  # mA a cut
UNIT_CURRENT = 1.25   # mA, a pair unit's collector or emitter at most
SIDE_CURRENT = 10.0   # mA, one side's collectors
GROUND_CURRENT = 25.0  # mA, every emitter of the block

# Heights above Metal1's bottom, from the kit's typical interconnect table
HEIGHT = dict(m1=(0.0, 0.42), m2=(0.92, 1.41), m3=(1.95, 2.44), m4=(2.98, 3.47), m5=(4.01, 4.50),
              tm1=(5.35, 7.35), tm2=(10.15, 13.15))
POLY = -0.6
MU0 = 1.2566  # pH/um

# Row, left end to centre: a dummy, the reference, then the pair. The right half is the left
# one seen in a mirror with a and b swapped, so a, b and r have the row's centre as centroid.
LEFT = "Drrabbabaab"
PITCH = 6.7           # the kit cell's pSD edges abut
BIAS_LINE = 2.6       # reference collector and base lines on Metal2
RC_LINE = 2.2

# Channels, outwards from the row's centre line: inner and outer bar on Metal5 over the gnd
# plane on Metal3. A unit's stack rises right off its terminal into the inner bar.
BAR = 3.0
BAR_SPACE = 2.0
NEAR = 1.155
OUTER = NEAR + BAR + BAR_SPACE
EDGE = OUTER + BAR
ARM = 1.5             # half the crossing's verticals' width: 3 um for half a side's 5 mA
CROSS = ARM + BAR_SPACE
DIP_ROWS = int((BAR - 0.6 - 0.19) / 0.41) + 1
DIP_COLS = math.ceil(SIDE_CURRENT / 2 / (DIP_ROWS * CUT_LIMIT["via4"] * 0.8))   # at most 0.8 of the limit
DIP_VIAS = (DIP_COLS - 1) * 0.48 + 0.72
WIDE = 3.85           # outer leads on Metal2
PLANE_SPACE = 0.3
DIP_SPACE = 0.6
PLANE_EDGE = EDGE     # flush with the bars, see notches
CENTRE = round((CROSS + DIP_VIAS + DIP_SPACE + 0.925 + 0.025) / 0.05) * 0.05   # clear of the dips' Via4 rows

# Ports: base and collector ports over the outer bars' ends, the neutralization's runs further out
BASE_PORT = CROSS + DIP_VIAS + 1.3   # the pad clear of the dip's Via4 rows
PORT = CROSS + 1.5
PORT_ROWS = min(4, int((BAR - 0.62) / 0.84) + 1)
PIN = 2.1
CROSSING = 13.4       # the branches' outer verticals, over the capacitors
INSIDE = CROSSING - 4.0   # their inner verticals, over the resistors, 2 um of TopMetal2 apart
LEVEL = 2.0           # the branches' TopMetal1 runs, above and below the row's centre line
RUN = 2.0             # the branches' width on both layers
GROUND_PAD = 23.4
TOP = EDGE + 3.3
BLOCK_LEFT = 6.0      # in the core, right of the trunks


def snap(value):
    return round(value / GRID) * GRID


def swapped(line):
    return line.translate(str.maketrans("ab", "ba"))


ORDER = LEFT + swapped(LEFT[::-1])


class Block:
    def __init__(self, d, nets, parts):
        self.d = d
        self.cell = d.layout.create_cell("pairs")
        self.shapes = defaultdict(pya.Region)   # (layer, net)
        self.nets = nets
        self.parts = parts
        self.notes = []      # (layer, x, y, text), layer "note" for the 63/0 net names
        self.handed = []     # (net, y, x)
        self.flows = []      # (what, current, capacity)
        self.units = []      # (x, letter)
        self.area = pya.Region()
        self.notches = []
        self.bottom = -(EDGE + 4.59)

    def rect(self, layer, net, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.shapes[layer, net].insert(pya.Box(box.transformed(pya.DCplxTrans(1000))))

    def cuts(self, layer, x, y, nx, ny, step=None, row_step=None):
        """nx by ny cuts centred on (x, y); returns their count."""
        step = step or STEP[layer]
        row_step = row_step or step
        half = CUT[layer] / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = x + (i - (nx - 1) / 2) * step, y + (j - (ny - 1) / 2) * row_step
                self.rect(layer, None, cx - half, cy - half, cx + half, cy + half)
        return nx * ny

    def instance(self, place):
        target, self.d.target = self.d.target, self.cell
        result = place()
        self.d.target = target
        return result

    def flow(self, what, current, capacity):
        self.flows.append((what, current, capacity))

    # Row

    def row(self):
        """The kit cells, each emitter taken up to the gnd plane, the dummies shorted on Metal1."""
        half = len(LEFT)
        for i, letter in enumerate(ORDER):
            k = half - 1 - (i if i < half else len(ORDER) - 1 - i)
            x = math.copysign(CENTRE + k * PITCH, i - half + 0.5)
            self.units.append((x, letter))
            self.instance(lambda: self.d.kit_npn(x, 0.0))

            # Take the emitter up to Metal4 through 12 cuts a level
            for layer in ("via2", "via3"):
                self.cuts(layer, x, 0.0, 4, 3)
            for layer in ("m3", "m4"):
                self.rect(layer, "gnd", x - 0.925, -0.56, x + 0.925, 0.56)

            # Short a dummy's base and collector to its emitter; LVS drops a device whose terminals share one net
            if letter == "D":
                self.rect("m1", "gnd", x - 0.35, -1.26, x + 0.35, 1.25)
        self.flow("emitter Via1, the kit cell's 8 cuts", UNIT_CURRENT, 8 * CUT_LIMIT["via1"])
        self.flow("emitter Via2 and Via3, 12 cuts a level", UNIT_CURRENT, 12 * CUT_LIMIT["via2"])

        # Tie the substrate beyond the dummies
        self.end = max(x for x, _ in self.units) + 3.35 + 0.9
        for x in (-self.end, self.end):
            self.instance(lambda: self.d.pcell("ptap1", x - 0.5, -0.39, w="1u", l="0.78u"))
            self.cuts("via1", x, 0.0, 1, 1)
            self.rect("m2", "gnd", x - 0.2, -0.2, x + 0.2, 0.2)
            self.cuts("via2", x, 0.0, 1, 1)
            self.rect("m3", "gnd", x - 0.3, -0.3, x + 0.3, 0.3)

    def terminal(self, x, side, net, top, wide=False):
        """Widen a base (side -1) or collector (side 1) on Metal1 and take it onto Metal2 up to top.

        A wide lead is 3.85 um from just past the terminal on, for the long run to an outer bar.
        """
        if side > 0:
            self.rect("m1", net, x - 0.925, 1.01, x + 0.925, 1.70)
        else:
            self.rect("m1", net, x - 0.975, -1.70, x + 0.975, -1.02)
        self.cuts("via1", x, side * 1.345, 4, 2)
        self.rect("m2", net, x - 0.925, side * 1.025, x + 0.925, side * top)
        if wide:
            self.rect("m2", net, x - WIDE / 2, side * 1.9, x + WIDE / 2, side * top)

    def rise(self, x, side, net, edge, wide=False):
        """Cuts 2 rows deep a level from Metal2 up into a Metal5 bar whose near edge lies at edge."""
        half = WIDE / 2 if wide else 0.925
        for layer in ("via2", "via3", "via4"):
            self.cuts(layer, x, side * (edge + 0.35), 8 if wide else 4, 2)
        for layer in ("m3", "m4"):
            self.rect(layer, net, x - half, side * edge, x + half, side * (edge + 0.7))

    def leads(self):
        """Each pair unit to its side's inner or outer bar, the reference units to their bias lines."""
        for x, letter in self.units:
            if letter in "ab":
                inner = (x > 0) == (letter == "a")
                edge = NEAR if inner else OUTER
                for side, net in ((-1, self.nets[letter][1]), (1, self.nets[letter][0])):
                    self.terminal(x, side, net, edge + 0.7 if inner else edge + 0.75, wide=False)
                    self.rise(x, side, net, edge, wide=False)
            elif letter == "r":
                for side, net in ((-1, self.nets["r"][1]), (1, self.nets["r"][0])):
                    self.terminal(x, side, net, BIAS_LINE + 0.25)
        self.flow("collector Via1 to Via4, 8 cuts a level", UNIT_CURRENT, 8 * CUT_LIMIT["via1"])
        self.flow("collector lead, Metal2 1.85 um", UNIT_CURRENT, 1.85 * WIRE_LIMIT["m2"])

    # Bars

    def channel(self, side, left_inner, left_outer):
        """Four bars and their crossing: the left outer bar's net also has the right inner bar.

        In the base channel that net crosses on Metal5 over a Metal4 dip of the other; in the
        collector channel the roles turn, so that each side dips once.
        """
        far = max(abs(x) for x, letter in self.units if letter in "ab") + WIDE / 2 + 0.3
        for sign, near_net, far_net in ((-1, left_inner, left_outer), (1, left_outer, left_inner)):
            for edge, net in ((NEAR, near_net), (OUTER, far_net)):
                self.rect("m5", net, sign * CROSS, side * edge, sign * far, side * (edge + BAR))

        # Cross the nets: one on Metal5, the other on a Metal4 dip under it
        if side < 0:
            top, dip, top_net, dip_net = (OUTER, NEAR), (NEAR, OUTER), left_outer, left_inner
        else:
            top, dip, top_net, dip_net = (NEAR, OUTER), (OUTER, NEAR), left_inner, left_outer
        self.zigzag("m5", top_net, side, *top, CROSS)
        self.zigzag("m4", dip_net, side, *dip, CROSS + DIP_VIAS)
        for sign, edge in zip((-1, 1), dip):
            x = sign * (CROSS + DIP_VIAS / 2)
            self.cuts("via4", x, side * (edge + BAR / 2), DIP_COLS, DIP_ROWS, step=0.48, row_step=0.41)

        half = SIDE_CURRENT / 2
        self.flow(f"half bar, Metal5 {BAR:.1f} um", half, BAR * WIRE_LIMIT["m5"])
        self.flow(f"crossing, Metal5 {2 * ARM:.1f} um vertical", half, 2 * ARM * WIRE_LIMIT["m5"])
        self.flow(f"crossing dip, Metal4 {2 * ARM:.1f} um vertical", half, 2 * ARM * WIRE_LIMIT["m4"])
        self.flow(f"dip Via4, {DIP_COLS * DIP_ROWS} cuts", half, DIP_COLS * DIP_ROWS * CUT_LIMIT["via4"])
        if side < 0:
            self.notes += [("note", -far / 2, side * (OUTER + BAR / 2), left_outer),
                           ("note", -far / 2, side * (NEAR + BAR / 2), left_inner)]

    def zigzag(self, layer, net, side, left, right, reach):
        """From the left bar level to the right one: across to ARM, over the vertical, on from -ARM to reach."""
        low, high = min(left, right), max(left, right) + BAR
        self.rect(layer, net, -reach, side * left, ARM, side * (left + BAR))
        self.rect(layer, net, -ARM, side * low, ARM, side * high)
        self.rect(layer, net, -ARM, side * right, reach, side * (right + BAR))

    # Ports

    def pad(self, x, y, net, low, high, cols=2, rows=1, deep=0.0):
        """Cuts from low up to high at (x, y), cols by rows a level, with pads that enclose them.

        Above Via1 the cuts may take a second row, deep um off (up or down), on larger pads.
        """
        order = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
        vias = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
        sx = (cols - 1) * 0.205 + 0.145
        for i in range(order.index(low), order.index(high)):
            via = vias[i]
            y2 = y + deep if via != "via1" else y
            if via == "topvia2":
                self.cuts(via, x, y, 1, 1)
                for layer in ("tm1", "tm2"):
                    self.rect(layer, net, x - 0.95, y - 0.95, x + 0.95, y + 0.95)
            elif via == "topvia1":
                self.cuts(via, x, (y + y2) / 2, 2, 1)
                self.rect("tm1", net, x - 1.05, (y + y2) / 2 - 0.95, x + 1.05, (y + y2) / 2 + 0.95)
            else:
                for row in sorted({y, y2}):
                    self.cuts(via, x, row, cols, rows)
                sy = (rows - 1) * 0.205 + 0.145
                for layer in (order[i], order[i + 1]):
                    if layer != "m1":
                        self.rect(layer, net, x - sx, min(y, y2) - sy, x + sx, max(y, y2) + sy)
        if "topvia1" in vias[order.index(low):order.index(high)]:
            half = max(0.8, sx)
            self.rect("m5", net, x - half, min(y, y + deep) - 0.31, x + half, max(y, y + deep) + 0.31)

    def base_port(self, sign, part):
        """The base resistor straddling the outer bar's far edge: near head under the bar, far head to the pin."""
        w, length = part["w"], part["l"]
        port, base = part["nets"]
        x0 = sign * BASE_PORT - w / 2
        head_near = -(EDGE - 0.5)
        head_far = head_near - length - 0.4
        self.instance(lambda: self.d.pcell("rsil", x0, head_far + 0.2, w=f"{w:.3f}u", l=f"{length:.3f}u", b=0))

        # Join the near head to the bar and take the far head up to the Lg pin
        x = sign * BASE_PORT
        self.pad(x, head_near, base, "m1", "m5", cols=4, deep=0.41)
        self.pad(x, head_far, port, "m1", "tm1", cols=4, deep=-0.41)
        self.rect("tm1", port, x - PIN / 2, head_far + 0.63, x + PIN / 2, self.bottom)
        self.notes.append(("tm1", x, self.bottom + 1.0, port))

        # Notch the plane from its edge up to the outer leads' pads, clear of the near head's stack.
        # A hole just inside the edge would leave a thin band along the row, which the wiring
        # estimate then takes for the plane's whole section.
        self.notches.append(pya.DBox(x - 0.76 - PLANE_SPACE, -PLANE_EDGE - 1.0, x + 0.76 + PLANE_SPACE,
                                     -(OUTER + 0.7 + PLANE_SPACE)))

    def collector_port(self, sign, net):
        """The pin over the outer bar's end, through TopVia1 cuts on the bar's far rows.

        The cuts stand on the bar itself, not on a tab: a tab narrow enough to fit would carry the
        side's 10 mA above the Metal5 limit.
        """
        x = sign * PORT
        y = EDGE - 0.31 - (PORT_ROWS - 1) * 0.42
        count = self.cuts("topvia1", x, y, 3, PORT_ROWS)
        self.rect("tm1", net, x - 1.47, y - (PORT_ROWS - 1) * 0.42 - 0.63, x + 1.47, TOP)
        self.notes.append(("tm1", x, TOP - 1.0, net))
        self.flow(f"collector port TopVia1, {count} cuts", SIDE_CURRENT, count * CUT_LIMIT["topvia1"])
        self.flow("collector port, TopMetal1 2.94 um", SIDE_CURRENT, 2.94 * WIRE_LIMIT["tm1"])

    def capacitor(self, sign, part):
        """Cneu with its top plate drawn out as the Lg pin and its bottom plate to the crossing's run."""
        size = part["w"]
        top, bottom = part["nets"]
        x0 = -CROSSING - 0.95 - 1.64 - 2.805 - 0.5 if sign < 0 else CROSSING + 0.95 + 1.64 + 2.805 + 0.5 - size
        y0 = -(EDGE + 0.3 + 0.6 + size)
        self.instance(lambda: self.d.pcell("cmim", x0, y0, w=f"{size:.3f}u", l=f"{part['l']:.3f}u"))

        # Draw the top plate out to the block's edge as the pin
        centre = x0 + size / 2
        self.rect("tm1", top, centre - PIN / 2, y0 + size / 2, centre + PIN / 2, self.bottom)
        self.notes.append(("tm1", centre, self.bottom + 1.0, top))

        # Take the bottom plate to a pickup under the run
        x, y = sign * CROSSING, y0 + size / 2
        near_plate = x0 + size + 0.5 if sign < 0 else x0 - 0.5
        self.rect("m5", bottom, near_plate, y - 0.73, x - sign * 0.31, y + 0.73)
        self.cuts("topvia1", x, y, 1, 2)
        self.rect("tm1", bottom, x - 0.95, y - 1.05, x + 0.95, y + 1.05)
        self.cuts("topvia2", x, y, 1, 1)
        self.pickup = y - RUN / 2

    def resistor(self, sign, part):
        """The series rsil under the top edge: near head from the run, far head up to the Ld pin."""
        w, length = part["w"], part["l"]
        near_net, far_net = part["nets"]
        y = EDGE + 0.65
        x_near = sign * INSIDE
        x_far = x_near + sign * (length + 0.4)
        if sign > 0:
            self.instance(lambda: self.d.pcell("rsil", x_near + 0.2, y + w / 2, rot=3, w=f"{w:.3f}u",
                                               l=f"{length:.3f}u", b=0))
        else:
            self.instance(lambda: self.d.pcell("rsil", x_near - 0.2, y - w / 2, rot=1, w=f"{w:.3f}u",
                                               l=f"{length:.3f}u", b=0))

        # Take the near head up to the run and the far head to the Ld pin
        self.pad(x_near, y, near_net, "m1", "tm2", cols=1, rows=2)
        self.pad(x_far, y, far_net, "m1", "tm1", cols=1, rows=2)
        self.rect("tm1", far_net, x_far - PIN / 2, y - 0.63, x_far + PIN / 2, TOP)
        self.notes.append(("tm1", x_far, TOP - 1.0, far_net))

    def crossing(self, neutp, neutn):
        """The branches cross at the row's centre: up on TopMetal2, across on TopMetal1, up again.

        neutp runs across below the centre line from its capacitor at -CROSSING to its resistor
        at INSIDE, neutn above it from CROSSING to -INSIDE; the two use each layer over equal lengths.
        """
        w, top = RUN / 2, EDGE + 0.65 + 0.95
        for net, sign, level in ((neutp, -1, -LEVEL), (neutn, 1, LEVEL)):
            start, end = sign * CROSSING, -sign * INSIDE
            self.rect("tm2", net, start - w, self.pickup, start + w, level + w)
            self.rect("tm1", net, min(start, end) - w, level - w, max(start, end) + w, level + w)
            self.rect("tm2", net, end - w, level - w, end + w, top)
            for x in (start, end):
                self.cuts("topvia2", x, level, 1, 1)

    def ports(self):
        """Base and collector pins, the neutralization's parts and their crossing."""
        for sign, side in ((-1, "a"), (1, "b")):
            self.base_port(sign, self.parts["rb"][side])
            self.collector_port(sign, self.nets[side][0])
        self.capacitor(-1, self.parts["cneu"]["a"])
        self.capacitor(1, self.parts["cneu"]["b"])
        self.resistor(1, self.parts["rn"]["a"])
        self.resistor(-1, self.parts["rn"]["b"])
        neutp, neutn = self.parts["cneu"]["a"]["nets"][1], self.parts["cneu"]["b"]["nets"][1]
        self.crossing(neutp, neutn)
        self.notes += [("note", -CROSSING, -LEVEL - 2.0, neutp), ("note", CROSSING, -LEVEL - 2.0, neutn)]

    # Bias and ground

    def bias(self):
        """Reference lines out past the row's ends and down below the block, for the trunks' drops.

        The collector line carries half the reference's 4.4 mA a side, so it is 2.2 um wide and
        hands off through 16 cuts a level; the base line's 0.1 mA takes one.
        """
        rc, rb = self.nets["r"]
        hand = {rc: self.bottom - 1.3, rb: self.bottom - 1.8}
        for sign in (-1, 1):
            units = [x for x, letter in self.units if letter == "r" and x * sign > 0]
            inside = min(units, key=abs) - sign * 0.925
            for net, side, offset, width, cuts in ((rb, -1, 1.0, 0.5, 1), (rc, 1, 3.5, RC_LINE, 4)):
                # Run the line out to its own vertical, then down to the hand-off
                x, y = sign * (self.end + offset), hand[net]
                line = side * (BIAS_LINE - 0.25), side * (BIAS_LINE - 0.25 + width)
                self.rect("m2", net, inside, line[0], x + sign * width / 2, line[1])
                self.rect("m2", net, x - width / 2, line[1], x + width / 2, y)

                # Take it up to Metal4 for the drop to the bias
                half = max(0.25, width / 2)
                for layer in ("m2", "m3", "m4"):
                    self.rect(layer, net, x - half, y - half, x + half, y + half)
                for layer in ("via2", "via3"):
                    self.cuts(layer, x, y, cuts, cuts, step=0.48)
                self.handed.append((net, y, x))
        share = 4.4 / 2
        self.flow(f"reference collector line, Metal2 {RC_LINE:.1f} um", share, RC_LINE * WIRE_LIMIT["m2"])
        self.flow("reference collector hand-off, 16 cuts a level", share, 16 * CUT_LIMIT["via2"])
        self.lowest = min(hand[rb] - 0.25, hand[rc] - RC_LINE / 2)

    def ground_pads(self, bus):
        """Four gnd straps from the plane down onto the ground bus, bus um below the block's lowest line.

        Two take the inner units' emitters up to TopMetal1 beside the base ports and down across
        the block's lower edge to the middle of the bias's 6 um TopMetal1 bus; two more rise
        between the reference units, where no bar runs, and drop straight onto the bus.
        """
        share = GROUND_CURRENT / 2
        for sign in (-1, 1):
            x, y = sign * GROUND_PAD, -(EDGE + 1.6)

            # Reach the Metal3 plane out under the strap and stack up to it
            feed = pya.DBox(x - 4.0, -PLANE_EDGE, x + 4.0, y - 1.25)
            self.area.insert(pya.Box(feed.transformed(pya.DCplxTrans(1000))))
            vias, pads = self.strap(x, y, bus)

            # Stack up between the reference units
            rises, lands = self.column(sign * (CENTRE + (len(LEFT) - 2.5) * PITCH), bus)
        self.flow(f"gnd strap Via3 and Via4, {vias} cuts a level", share, vias * CUT_LIMIT["via4"])
        self.flow(f"gnd strap TopVia1, {pads} cuts", share, pads * CUT_LIMIT["topvia1"])
        self.flow("gnd strap feed, Metal3 8 um", share, 8.0 * WIRE_LIMIT["m3"])
        self.flow("gnd strap, TopMetal1 4.4 um", share, 4.4 * WIRE_LIMIT["tm1"])
        self.flow(f"gnd column Via3 and Via4, {rises} cuts a level", share, rises * CUT_LIMIT["via3"])
        self.flow(f"gnd column TopVia1, {lands} cuts", share, lands * CUT_LIMIT["topvia1"])

    def strap(self, x, y, bus):
        """Cuts from the Metal3 plane up to a 4.4 um TopMetal1 strap down to the bus; returns the counts."""
        for layer in ("via3", "via4"):
            vias = self.cuts(layer, x, y, 6, 6, step=0.48, row_step=0.41)
        for layer in ("m4", "m5"):
            self.rect(layer, "gnd", x - 1.8, y - 1.25, x + 1.8, y + 1.25)
        pads = self.cuts("topvia1", x, y, 4, 3)
        self.rect("tm1", "gnd", x - 2.2, y + 1.5, x + 2.2, self.lowest - bus)
        return vias, pads

    def column(self, x, bus):
        """A gnd stack across the plane's height; returns its Via3 and TopVia1 cut counts.

        The wiring estimate cuts the plane into bands at the slits' edges and joins neighbouring
        bands at one point each, so each band gets its own Via3 group, 0.6 um clear of the next.
        """
        edges = [NEAR - PLANE_SPACE, NEAR + 0.7 + PLANE_SPACE, OUTER - PLANE_SPACE, OUTER + 0.7 + PLANE_SPACE,
                 PLANE_EDGE]
        bands = [(-edges[0], edges[0])]
        for low, high in zip(edges, edges[1:]):
            bands += [(low, high), (-high, -low)]
        count = 0
        for low, high in bands:
            rows = int((high - low - 0.6 - 0.19) / 0.41) + 1
            for layer in ("via3", "via4"):
                count += self.cuts(layer, x, (low + high) / 2, 6, rows, step=0.48, row_step=0.41)
        top = PLANE_EDGE - 0.35
        for layer in ("m4", "m5"):
            self.rect(layer, "gnd", x - 1.8, -top, x + 1.8, top)
        rows = int((2 * top - 0.6 - 0.42) / 0.84) + 1
        pads = self.cuts("topvia1", x, 0.0, 4, rows)
        self.rect("tm1", "gnd", x - 2.2, top + 0.2, x + 2.2, self.lowest - bus)
        return count // 2, pads

    def plane(self):
        """gnd on Metal3 under the bars and over the row, clear of every other net."""
        edge = self.end + 0.6
        self.area.insert(pya.Box(pya.DBox(-edge, -PLANE_EDGE, edge, PLANE_EDGE).transformed(
            pya.DCplxTrans(1000))))

        # Clear every other net, then open and close the plane to drop slivers and notches
        others = pya.Region()
        for (name, net), region in self.shapes.items():
            if name == "m3" and net not in ("gnd", None):
                others += region
        clear = others.merged().sized(int(PLANE_SPACE * 1000))
        for notch in self.notches:
            clear.insert(pya.Box(notch.transformed(pya.DCplxTrans(1000))))
        plane = (self.area - clear).sized(-105).sized(105).sized(105).sized(-105) & self.area
        self.shapes["m3", "gnd"] += plane

        # Find the plane's narrowest section between the row's ends, for half the emitter current
        narrowest = None
        for x, _ in self.units:
            for dx in (-PITCH / 2, 0.0):
                line = pya.Region(pya.Box(int((x + dx) * 1000), int(-PLANE_EDGE * 1000) - 1000,
                                          int((x + dx) * 1000) + 1, int(PLANE_EDGE * 1000) + 1000))
                across = sum(p.bbox().height() for p in (plane.merged() & line).each()) / 1000
                narrowest = across if narrowest is None else min(narrowest, across)
        self.flow(f"gnd plane, Metal3 {narrowest:.1f} um at its narrowest", GROUND_CURRENT / 2,
                  narrowest * WIRE_LIMIT["m3"])

    # Output

    def write(self, floor, left):
        """Insert the shapes, lift the block onto the floor and hand its bars and labels to the core.

        The block keeps its shapes a net apart until the plane is cut, so it inserts them itself
        rather than through Drawing.box.
        """
        for (layer, net), region in self.shapes.items():
            self.cell.shapes(self.d.layout.layer(*LAYERS[layer])).insert(region.merged())
        shift = pya.DVector(left - self.cell.dbbox().left, floor - self.lowest)
        self.d.top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(shift)))
        self.d.pair_ground = shift.x
        for net, y, x in self.handed:
            self.d.bars.append((net, y + shift.y, x + shift.x, x + shift.x))
        for layer, x, y, text in self.notes:
            if layer == "note":
                self.d.top.shapes(self.d.layout.layer(*NOTE)).insert(pya.DText(text, x + shift.x, y + shift.y))
            else:
                self.d.label(layer, x + shift.x, y + shift.y, text)
        return self.cell.dbbox()


# Estimates

def partial(length, width, thickness):
    """Grover's partial self inductance of a rectangular bar, pH."""
    s = width + thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / s) + 0.5 + 0.2235 * s / length)


def mutual(length, distance):
    """Grover's mutual inductance of two parallel filaments, pH."""
    r = length / distance
    return MU0 * length / (2 * math.pi) * (math.log(r + math.sqrt(1 + r * r)) - math.sqrt(1 + 1 / r / r) + 1 / r)


def gmd(one, other, n=12):
    """Geometric mean distance of two rectangles (x1, z1, x2, z2), by sampling."""
    total = 0.0
    points = [(i + 0.5) / n for i in range(n)]
    for a in points:
        for b in points:
            x = one[0] + (one[2] - one[0]) * a
            z = one[1] + (one[3] - one[1]) * b
            for c in points:
                for e in points:
                    total += math.log(math.hypot(x - other[0] - (other[2] - other[0]) * c,
                                                 z - other[1] - (other[3] - other[1]) * e))
    return math.exp(total / n ** 4)


def loop(length, one, other):
    """Loop inductance of a bar over its return, L1 + L2 - 2M, pH."""
    if length <= 0:
        return 0.0
    sizes = [(r[2] - r[0], r[3] - r[1]) for r in (one, other)]
    return partial(length, *sizes[0]) + partial(length, *sizes[1]) - 2 * mutual(length, gmd(one, other))


def over(layer, width, plane, margin=2.0):
    """A bar's section on layer and its return's on plane, both centred."""
    return ((-width / 2, *HEIGHT[layer][:1], width / 2, HEIGHT[layer][1]),
            (-width / 2 - margin, HEIGHT[plane][0], width / 2 + margin, HEIGHT[plane][1]))


def rising(height, width, depth, gap, other_depth):
    """A vertical stack beside a parallel return stack, gap apart; sections in plan."""
    return loop(height, (-width / 2, 0.0, width / 2, depth), (-width / 2, -gap - other_depth, width / 2, -gap))


def estimates(units, nets, parts):
    """Wiring inductance from each RF port to its farthest unit, leads included, pH, with its parts."""
    per = {}
    for layer, plane, width in (("m5", "m3", BAR), ("m5", "m3", 2 * ARM), ("m4", "m3", BAR),
                                ("m4", "m3", 2 * ARM), ("m2", "m3", WIDE), ("tm2", "m3", RUN),
                                ("tm1", "m3", RUN)):
        per[layer, plane, round(width, 2)] = loop(40.0, *over(layer, width, plane)) / 40.0

    def along(layer, plane, width, length):
        return per[layer, plane, round(width, 2)] * length

    # Leads: a stack beside the emitter's into the inner bar, or a wide strap under Metal3 to the outer
    inner_lead = rising(HEIGHT["m5"][0] - HEIGHT["m1"][1], 1.85, 0.7, NEAR - 0.56, 1.12)
    outer_lead = (rising(HEIGHT["m2"][0] - HEIGHT["m1"][1], 1.85, 0.5, 0.47, 1.12)
                  + along("m2", "m3", WIDE, OUTER + 0.375 - 1.025)
                  + rising(HEIGHT["m5"][0] - HEIGHT["m2"][1], WIDE, 0.7, PLANE_SPACE, 1.0))

    # Ports: the base port dives to the rsil and back up to the bar, the collector's is one TopVia1
    base_port = (rising(HEIGHT["tm1"][0] - POLY, 1.6, 0.7, 0.5, 1.0)
                 + rising(HEIGHT["m5"][0] - POLY, 1.6, 0.7, PLANE_SPACE, 1.0))
    collector_port = rising(HEIGHT["tm1"][0] - HEIGHT["m5"][1], 2.1, 2.9, 1.5, 1.0)

    # Crossing: across to the vertical, over it and on, on Metal5 or on the Metal4 dip
    strip, dip = (along(layer, "m3", BAR, 2 * (CROSS + ARM)) + along(layer, "m3", 2 * ARM, BAR + BAR_SPACE)
                  for layer in ("m5", "m4"))

    results = {}
    for letter, layers in (("a", (strip, dip)), ("b", (dip, strip))):
        for kind, port, crossing, place in (("base", base_port, layers[0], BASE_PORT),
                                            ("collector", collector_port, layers[1], PORT)):
            worst = None
            for x, unit in units:
                if unit != letter:
                    continue
                inner = (x > 0) == (letter == "a")
                if inner:
                    path = dict(port=port, feed=along("m5", "m3", BAR, place - CROSS), crossing=crossing,
                                bar=along("m5", "m3", BAR, abs(x) - CROSS), lead=inner_lead)
                else:
                    path = dict(port=port, bar=along("m5", "m3", BAR, abs(abs(x) - place)), lead=outer_lead)
                total = sum(path.values())
                if worst is None or total > worst[0]:
                    worst = (total, f"to the unit at x = {x:.1f} on the {'inner' if inner else 'outer'} bar", path)
            results[nets[letter][0 if kind == "collector" else 1]] = worst

    # Neutralization runs, from the capacitor's pickup to the rsil, and the branch's pins
    lower = EDGE + 0.9 + parts["cneu"]["a"]["w"] / 2
    upper = EDGE + 0.65
    run = dict(runs=along("tm2", "m3", RUN, lower + upper),
               crossing=along("tm1", "m3", RUN, CROSSING + INSIDE),
               pickup=rising(HEIGHT["tm2"][0] - HEIGHT["m5"][1], 1.9, 1.9, 2.0, 1.0),
               rsil=rising(HEIGHT["tm2"][0] - POLY, 0.96, 0.7, 2.0, 1.0))
    pin = rising(HEIGHT["tm1"][0] - POLY, 0.96, 0.7, 2.0, 1.0)
    total = sum(run.values())
    for side in "ab":
        where = f"pickup to rsil; {total + pin:.1f} pH with the rsil's pin lead"
        results[parts["cneu"][side]["nets"][1]] = (total, where, run)
    return results, per


def draw(d, floor, counts, nets, parts):
    """Draw the pair block, stand it on floor and return its unit order as one row."""

    # Check the row against the netlist
    found = {letter: ORDER.count(letter) for letter in "abr"}
    if found != {letter: counts[letter] for letter in "abr"}:
        raise SystemExit(f"core_pair: the row holds {found}, the netlist {counts}")
    for letter in "abr":
        places = [i for i, c in enumerate(ORDER) if c == letter]
        if abs(sum(places) / len(places) - (len(ORDER) - 1) / 2) > 1e-9:
            raise SystemExit(f"core_pair: {letter} is off the row's centre")
    if swapped(ORDER[::-1]) != ORDER:
        raise SystemExit("core_pair: the row's halves are no mirror images")

    # Draw the row, its leads, the bars and the ports, then cut the plane
    block = Block(d, nets, parts)
    print(f"core_pair: row {' '.join(ORDER)}")
    block.row()
    block.leads()
    (cp, qbp), (cn, qbn) = nets["a"], nets["b"]
    block.channel(-1, qbn, qbp)
    block.channel(1, cn, cp)
    block.ports()
    block.bias()
    block.ground_pads(floor - (d.bus[1] + d.bus[3]) / 2)
    block.plane()
    box = block.write(floor, BLOCK_LEFT)
    print(f"core_pair: block {box.width():.1f} x {box.height():.1f} um")

    # Report the bars and the current density
    print(f"core_pair: bars Metal5 {BAR:.1f} um ({qbp}, {qbn}, {cp}, {cn}) over Metal3, crossing verticals "
          f"{2 * ARM:.1f} um on Metal5 and Metal4, neutralization runs {RUN:.1f} um on TopMetal2 and TopMetal1")
    worst = max(block.flows, key=lambda f: f[1] / f[2])
    for what, current, capacity in block.flows:
        print(f"core_pair:   {what}: {current:.2f} mA of {capacity:.2f}, {current / capacity:.2f}")
    print(f"core_pair: worst current density {worst[1] / worst[2]:.2f} of the limit ({worst[0]})")

    # Report the wiring inductance
    results, per = estimates(block.units, nets, parts)
    print("core_pair: loop inductance a um, " + ", ".join(f"{layer} {width:.2f} um over {plane} {value:.3f}"
                                                         for (layer, plane, width), value in per.items()))
    for net, (value, where, path) in results.items():
        print(f"core_pair: {net} {value:.1f} pH {where} (" + ", ".join(f"{k} {v:.1f}" for k, v in path.items()) + ")")
    return [ORDER]
