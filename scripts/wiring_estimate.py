#!/usr/bin/env python3
"""Core wiring estimate"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np
import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from bayneut import wiring  # noqa: E402

TOP = "core"
GROUND = "gnd"
OUT = ROOT / "spice/wiring.spice"
GDS = ROOT / "build/gds/core.gds"

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
CUTS = {"Via1": ((19, 0), "Metal1", "Metal2"), "Via2": ((29, 0), "Metal2", "Metal3"),
        "Via3": ((49, 0), "Metal3", "Metal4"), "Via4": ((66, 0), "Metal4", "Metal5"),
        "TopVia1": ((125, 0), "Metal5", "TopMetal1"), "TopVia2": ((133, 0), "TopMetal1", "TopMetal2")}
LABELS = {(8, 25): "Metal1", (10, 25): "Metal2", (30, 25): "Metal3", (50, 25): "Metal4", (67, 25): "Metal5",
          (126, 25): "TopMetal1", (134, 25): "TopMetal2"}
MARK = (63, 0)
CONT, MIM, VMIM = (6, 0), (36, 0), (129, 0)
ACTIV, POLY, PSD, NWELL, POLYRES = (1, 0), (5, 0), (14, 0), (31, 0), (128, 0)

# The kit's npn13G2 cell and its pins in the cell's own frame. The cell's own metal is left
# out of the trace: each pin is one terminal node, whatever the cell draws inside it.
NPN = "npn13G2"
NPN_PINS = {"base": ("Metal1", (-0.975, -1.26, 0.975, -1.02)),
            "collector": ("Metal1", (-0.925, 1.01, 0.925, 1.25)),
            "emitter": ("Metal2", (-0.925, -0.785, 0.925, 0.77))}

# Chains of the core: each wire row is the sum of its links, and each link is (net, from,
# to) or (net, from, to, shared). A link runs from the net's one terminal of the "from" kind
# ("port" is its label) to every terminal of the "to" kind; a link to "port" runs from every
# terminal of the "from" kind to the label. With shared, the many end takes only the
# terminals of devices that also have a terminal on the net shared. Kinds: port, base,
# collector, emitter, resistor (a poly resistor's head), plate top and plate bottom (a MIM
# capacitor's).
CHAINS = {
    "wire_inp": [("inp", "port", "plate top"), ("neutp", "plate bottom", "resistor")],
    "wire_inn": [("inn", "port", "plate top"), ("neutn", "plate bottom", "resistor")],
    "wire_bp": [("bp", "port", "resistor"), ("qbp", "resistor", "base")],
    "wire_bn": [("bn", "port", "resistor"), ("qbn", "resistor", "base")],
    "wire_cp": [("cp", "port", "collector")],
    "wire_cn": [("cn", "port", "collector")],
    "wire_outp": [("outp", "port", "resistor")],
    "wire_outn": [("outn", "port", "resistor")],
}

# The bias cell's decoupling loops: vbo through RDO to the CDO top plates, and from their
# bottom plates back to the gnd label; vbd the same through RDD and CDD. They are printed and
# written, and their DC is checked, but lwire_max_ph stays the RF chains' farthest path.
DECOUPLING = {
    "wire_vbo": [("vbo", "port", "resistor", "do"), ("do", "resistor", "plate top"),
                 ("gnd", "plate bottom", "port", "do")],
    "wire_vbd": [("vbd", "port", "resistor", "dd"), ("dd", "resistor", "plate top"),
                 ("gnd", "plate bottom", "port", "dd")],
}
ALL_CHAINS = {**CHAINS, **DECOUPLING}
SPICE_NODES = {"wire_inp": ("inp", "cinp"), "wire_inn": ("inn", "cinn"), "wire_bp": ("bp", "cbp"),
               "wire_bn": ("bn", "cbn"), "wire_cp": ("cp", "ccp"), "wire_cn": ("cn", "ccn"),
               "wire_outp": ("outp", "coutp"), "wire_outn": ("outn", "coutn"),
               "wire_vbo": ("vbo", "cvbo"), "wire_vbd": ("vbd", "cvbd")}

# Where each net without a port label runs, for the message that asks for its 63/0 mark
UNLABELLED = {"neutp": "outstage: Cneu's bottom plate to RN", "neutn": "outstage: Cneu's bottom plate to RN",
              "qbp": "outstage: RB to the pair's bases", "qbn": "outstage: RB to the pair's bases",
              "do": "bias: RDO's far head to the CDO top plates", "dd": "bias: RDD's far head to the CDD top plates"}

# The MIM's capacitance per um2 of its area, cap_carea at tt in the kit's ngspice library
# (cornerCAP.lib); the sidewall term adds well under 1 % to a 40 um plate and is left out.
MIM_DENSITY = 1.5e-15

# A committed parameter further than this from the drawing's figure makes the file stale
SYNC_PH = 0.05

# DC currents in A. A pair unit is one whose collector is on a pair net; its terminals take
# the trimmed pair's most, 20 mA over 16 units. A reference unit (an npn13G2 with its emitter
# on gnd and its collector elsewhere) takes the same, above its 1.1 mA. Every other net with
# a port takes its total at the port, shared equally by its other current-carrying terminals;
# these totals are the bias's branch currents rounded up, gnd's being the pair's 20 mA, the
# reference's 5 mA and 1 mA of mirrors. bp and bn feed eight bases each (33 uA), and outp and
# outn end on Cneu through the crossing resistor, so they carry none.
PAIR_NETS = ("cp", "cn")
UNIT_CURRENT = {"collector": 1.25e-3, "base": 1.25e-3 / 300, "emitter": 1.25e-3 * (1 + 1 / 300)}
NET_CURRENT = {"vcc": 6e-3, "gnd": 26e-3, "cp": 10e-3, "cn": 10e-3, "bp": 0.05e-3, "bn": 0.05e-3,
               "outp": 0.0, "outn": 0.0}

# RF nets whose capacitance the extraction gives, with the extraction's name of each inner net
CAPACITANCE_NETS = {"inp": "inp", "inn": "inn", "bp": "bp", "bn": "bn", "cp": "cp", "cn": "cn",
                    "outp": "outp", "outn": "outn", "qbp": "xout_qbp", "qbn": "xout_qbn",
                    "neutp": "xout_neutp", "neutn": "xout_neutn"}
EXTRACTED = ROOT / "build/extracted/core.spice"
OTHER_CURRENT = 0.5e-3
CARRYING = ("base", "collector", "emitter", "resistor", "diffusion")

CLUSTER_GAP = 0.6   # um; cuts closer than this are one via
SAME = 1e-3         # um; nodes closer than this along a rectangle are one


class Fail(Exception):
    pass


def lef_path():
    if "PDK_ROOT" not in os.environ:
        raise Fail("PDK_ROOT is not set, so the kit's technology LEF can't be found")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def boxes(region, dbu):
    """A region's polygons' bounding boxes as an (n, 4) array in um."""
    rows = [(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each())]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def rectangles(region):
    """Each polygon of a merged region cut into rectangles, the way that gives the fewest and longest."""
    pieces = []
    for number, polygon in enumerate(region.each()):
        best = None
        for mode in (pya.Polygon.TD_htrapezoids, pya.Polygon.TD_vtrapezoids):
            parts = polygon.decompose_trapezoids(mode)
            longest = max(max(p.bbox().width(), p.bbox().height()) for p in parts)
            score = (len(parts), -longest)
            if best is None or score < best[0]:
                best = (score, parts)
        for part in best[1]:
            if not part.is_box():
                raise Fail(f"a shape at {polygon.bbox()} is not Manhattan")
            pieces.append((number, part.bbox()))
    return pieces


class Core:
    """The drawn core's shapes, flattened, with the kit's npn13G2 cells left out."""

    def __init__(self, gds):
        gds = Path(gds)
        if not gds.is_file():
            raise Fail(f"no GDS at {gds}")
        self.layout = pya.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise Fail(f"can't read {gds}: {error}")
        if not self.layout.has_cell(TOP):
            raise Fail(f"{gds} has no top cell {TOP}")
        self.top = self.layout.cell(TOP)
        if self.top.bbox().empty():
            raise Fail(f"{gds}: cell {TOP} is empty")
        self.dbu = self.layout.dbu
        self.npn = [c.cell_index() for c in self.layout.each_cell()
                    if c.name.split("$")[0] == NPN or c.basic_name() == NPN]

        # Gather shapes
        self.design = {m: self.region(spec).merged() for m, spec in METALS.items()}
        self.cuts = {c: self.region(spec[0]).merged() for c, spec in CUTS.items()}
        self.pins = self.unit_pins()
        self.conn = {}
        for metal, region in self.design.items():
            extra = pya.Region([pin["box"] for pin in self.pins if pin["metal"] == metal])
            self.conn[metal] = (region + extra).merged()
        self.mims = self.region(MIM).merged()
        self.vmim = self.region(VMIM)
        self.contacts()
        self.labels = self.texts(LABELS)
        chained = {link[0] for links in ALL_CHAINS.values() for link in links}
        self.marks = [t for t in self.texts({MARK: None}) if t["net"] in chained]
        print(f"wiring_estimate: read {gds}, {len(self.pins) // 3} npn13G2 units, {len(self.labels)} port labels")

    def iterator(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return None
        found = pya.RecursiveShapeIterator(self.layout, self.top, index)
        if self.npn:
            found.unselect_cells(self.npn)
        return found

    def region(self, spec):
        found = self.iterator(spec)
        return pya.Region(found) if found is not None else pya.Region()

    def unit_pins(self):
        pins = []

        def walk(cell, trans):
            for inst in cell.each_inst():
                child = inst.cell
                for step in inst.cell_inst.each_cplx_trans():
                    total = trans * step
                    if child.cell_index() in self.npn:
                        unit = len(pins) // 3
                        for kind, (metal, box) in NPN_PINS.items():
                            local = pya.DBox(*box).to_itype(self.dbu)
                            pins.append(dict(kind=kind, metal=metal, box=local.transformed(total), unit=unit))
                    else:
                        walk(child, total)
        walk(self.top, pya.ICplxTrans())
        return pins

    def contacts(self):
        """Each Cont cut's centre, what it lands on and, on a resistor's head, which resistor."""
        cont = self.region(CONT)
        activ, poly = self.region(ACTIV), self.region(POLY).merged()
        taps = activ & (self.region(PSD) ^ self.region(NWELL))
        body = self.region(POLYRES).sized(1)
        heads = poly.interacting(body)
        kinds = [("tap", cont.interacting(taps)), ("diffusion", cont.interacting(activ - taps)),
                 ("resistor", cont.interacting(heads)), ("gate", cont.interacting(poly - heads))]

        # Number the resistors: both heads and the PolyRes body between them are one
        resistor = {}
        for number, shape in enumerate((heads + body).merged().each()):
            for cut in boxes(cont.interacting(heads & pya.Region(shape)), self.dbu):
                resistor[tuple(cut.round(4))] = ("resistor", number)
        centres, labels, devices = [], [], []
        for kind, region in kinds:
            found = boxes(region, self.dbu)
            centres.append(np.column_stack([(found[:, 0] + found[:, 2]) / 2, (found[:, 1] + found[:, 3]) / 2]))
            labels += [kind] * len(found)
            devices += [resistor.get(tuple(cut.round(4))) if kind == "resistor" else None for cut in found]
        self.cont_xy = np.vstack(centres) if centres else np.zeros((0, 2))
        self.cont_kind = np.array(labels)
        self.cont_device = devices

    def texts(self, specs):
        found = []
        for spec, metal in specs.items():
            shapes = self.iterator(spec)
            if shapes is None:
                continue
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    text = shape.text.transformed(shapes.trans())
                    found.append(dict(net=text.string, metal=metal, point=pya.Point(text.x, text.y)))
                shapes.next()
        return found

    def at(self, metal, point):
        probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        return self.conn[metal].interacting(probe)

    def flood(self, metal, point):
        """The net's pieces on every metal, from the one under point on metal."""
        found = {m: pya.Region() for m in METALS}
        found[metal] = self.at(metal, point)
        count = -1
        while count != sum(r.count() for r in found.values()):
            count = sum(r.count() for r in found.values())
            for cut, (_, low, high) in CUTS.items():
                found[high] = self.conn[high].interacting(found[high] + self.cuts[cut].interacting(found[low]))
                found[low] = self.conn[low].interacting(found[low] + self.cuts[cut].interacting(found[high]))
        return found


class Net:
    """One net's branch network, its terminals and where each branch lies."""

    def __init__(self, core, stack, name, metal, point, ground=None):
        self.core, self.stack, self.name = core, stack, name
        self.dbu = core.dbu
        self.found = core.flood(metal, point)
        self.ground = ground
        self.parent, self.position = [], []
        self.rects = {m: [] for m in METALS}
        self.segments = []     # (a, b, metal, length, box)
        self.vias = []         # (a, b, cut, count, box)
        self.terminals = []    # dict(kind, node, unit, box)
        self.pin_nodes = {m: [] for m in METALS}

        # Lay out rectangles and pins
        for m in METALS:
            own = self.found[m] & core.design[m]
            for number, box in rectangles(own):
                self.rects[m].append(dict(number=number, box=in_um(box, self.dbu), nodes=[]))
        for pin in core.pins:
            if not self.found[pin["metal"]].interacting(pya.Region(pin["box"])).is_empty():
                box = in_um(pin["box"], self.dbu)
                node = self.new((box[:2] + box[2:]) / 2)
                self.pin_nodes[pin["metal"]].append((box, node))
                self.terminals.append(dict(kind=pin["kind"], node=node, unit=pin["unit"], box=box,
                                           devices={("npn", pin["unit"])}))

        # Join rectangles that touch, and rectangles to pins
        for m in METALS:
            self.touching(m)
        self.port = self.attach(metal, np.array([point.x, point.y]) * self.dbu)

        # Join metals through vias
        for cut, (_, low, high) in CUTS.items():
            cuts = core.cuts[cut].interacting(self.found[low]).interacting(self.found[high])
            for group in clusters(boxes(cuts, self.dbu)):
                centre = np.array([(group[:, 0] + group[:, 2]).mean() / 2, (group[:, 1] + group[:, 3]).mean() / 2])
                extent = np.array([group[:, 0].min(), group[:, 1].min(), group[:, 2].max(), group[:, 3].max()])
                a, b = self.attach(low, centre, extent), self.attach(high, centre, extent)
                self.vias.append((a, b, cut, len(group), extent))

        self.device_terminals()
        self.chain()

    # Nodes

    def new(self, xy):
        self.parent.append(len(self.parent))
        self.position.append(np.asarray(xy, dtype=float))
        return len(self.parent) - 1

    def root(self, n):
        while self.parent[n] != n:
            self.parent[n] = self.parent[self.parent[n]]
            n = self.parent[n]
        return n

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)

    def attach(self, metal, xy, extent=None, number=None):
        """A node at xy on metal: a pin's own node, or a new node on the rectangle under xy."""
        x, y = xy
        for box, node in self.pin_nodes[metal]:
            if contains(box, xy):
                return node
        rects = [r for r in self.rects[metal] if number is None or r["number"] == number]
        inside = [r for r in rects if contains(r["box"], xy)]
        if inside:
            rect = inside[0]
        elif rects:
            # Take the rectangle that the via covers most, else the nearest
            def miss(r):
                b = r["box"]
                if extent is not None:
                    w = min(b[2], extent[2]) - max(b[0], extent[0])
                    h = min(b[3], extent[3]) - max(b[1], extent[1])
                    if w >= 0 and h >= 0:
                        return -w * h
                return max(b[0] - x, x - b[2], 0) + max(b[1] - y, y - b[3], 0)
            rect = min(rects, key=miss)
            xy = np.clip(xy, rect["box"][:2], rect["box"][2:])
        elif self.pin_nodes[metal] and extent is not None:
            return min(self.pin_nodes[metal], key=lambda p: np.hypot(*((p[0][:2] + p[0][2:]) / 2 - xy)))[1]
        else:
            raise Fail(f"{self.name}: nothing on {metal} at ({x:.3f}, {y:.3f})")
        node = self.new(xy)
        rect["nodes"].append(node)
        return node

    def touching(self, metal):
        rects = self.rects[metal]
        by_number = {}
        for r in rects:
            by_number.setdefault(r["number"], []).append(r)
        for group in by_number.values():
            for i, a in enumerate(group):
                for b in group[i + 1:]:
                    contact = shared_edge(a["box"], b["box"])
                    if contact is not None:
                        node = self.new(contact)
                        a["nodes"].append(node)
                        b["nodes"].append(node)
        for box, pin in self.pin_nodes[metal]:
            for r in rects:
                b = r["box"]
                lo, hi = np.maximum(b[:2], box[:2]), np.minimum(b[2:], box[2:])
                if np.all(hi >= lo):
                    node = self.new((lo + hi) / 2)
                    r["nodes"].append(node)
                    self.join(node, pin)

    def device_terminals(self):
        """Metal1 islands on Cont cuts, and MIM plates."""
        core = self.core
        xy, kinds = core.cont_xy, core.cont_kind
        islands = {}
        for r in self.rects["Metal1"]:
            islands.setdefault(r["number"], []).append(r)
        for number, rects in islands.items():
            inside = np.zeros(len(xy), dtype=bool)
            for r in rects:
                b = r["box"]
                inside |= (xy[:, 0] >= b[0]) & (xy[:, 0] <= b[2]) & (xy[:, 1] >= b[1]) & (xy[:, 1] <= b[3])
            if not inside.any():
                continue
            # Put the terminal among the cuts that carry current, not a tap's or a gate's
            carrying = inside & np.isin(kinds, CARRYING)
            chosen = carrying if carrying.any() else inside
            kind = [k for k in ("resistor", "diffusion", "gate", "tap") if k in set(kinds[chosen])][0]
            centre = xy[chosen].mean(axis=0)
            node = self.attach("Metal1", centre, number=number)
            extent = np.concatenate([xy[chosen].min(axis=0), xy[chosen].max(axis=0)])
            devices = {core.cont_device[i] for i in np.nonzero(chosen)[0]} - {None}
            self.terminals.append(dict(kind=kind, node=node, unit=None, box=extent, devices=devices))

        top = self.found["TopMetal1"] & core.design["TopMetal1"]
        bottom = self.found["Metal5"] & core.design["Metal5"]
        for number, plate in enumerate(core.mims.each()):
            area = pya.Region(plate)
            mim = dict(unit=None, box=boxes(area, self.dbu)[0], devices={("mim", number)},
                       area=area.area() * self.dbu**2)
            cuts = boxes(core.vmim.interacting(area).interacting(top), self.dbu)
            if len(cuts):
                centre = np.array([(cuts[:, 0] + cuts[:, 2]).mean() / 2, (cuts[:, 1] + cuts[:, 3]).mean() / 2])
                node = self.attach("TopMetal1", centre)
                self.terminals.append(dict(mim, kind="plate top", node=node))
            under = bottom & area
            if not under.is_empty():
                parts = np.array([in_um(b, self.dbu) for _, b in rectangles(under.merged())])
                weight = (parts[:, 2] - parts[:, 0]) * (parts[:, 3] - parts[:, 1])
                centre = ((parts[:, :2] + parts[:, 2:]) / 2 * weight[:, None]).sum(axis=0) / weight.sum()
                node = self.attach("Metal5", centre)
                self.terminals.append(dict(mim, kind="plate bottom", node=node))

    def chain(self):
        """Join each rectangle's nodes in order along its long axis."""
        for metal, rects in self.rects.items():
            for r in rects:
                b = r["box"]
                axis = 0 if b[2] - b[0] >= b[3] - b[1] else 1
                along = sorted(r["nodes"], key=lambda n: self.position[n][axis])
                for a, c in zip(along, along[1:]):
                    step = self.position[c][axis] - self.position[a][axis]
                    if step < SAME:
                        self.join(a, c)
                    else:
                        self.segments.append((a, c, metal, step, b))

    # Figures

    def network(self, rf):
        """The branch network: with rf, each length over the ground net's metal beneath it."""
        net = wiring.Network()
        for n in range(len(self.parent)):
            net.node(self.root(n))
        self.branch_info = []
        per_length = {}
        for a, c, metal, step, box in self.segments:
            key = (metal, tuple(box))
            if key not in per_length:
                per_length[key] = self.per_length(metal, box, rf)
            width = min(box[2] - box[0], box[3] - box[1])
            a, c = self.root(a), self.root(c)
            if a != c:
                net.add(a, c, per_length[key] * step, self.stack[metal]["RPERSQ"] * step / width)
                self.branch_info.append((metal, box, width, None))
        for a, c, cut, count, extent in self.vias:
            _, low, high = CUTS[cut]
            height = centre_height(self.stack, high) - centre_height(self.stack, low)
            size = extent[2:] - extent[:2]
            a, c = self.root(a), self.root(c)
            if a != c:
                net.add(a, c, wiring.bar_inductance(height, *size), self.stack[cut]["RESISTANCE"] / count)
                self.branch_info.append((cut, extent, None, count))
        return net

    def per_length(self, metal, box, rf):
        """H per um along a rectangle, over the ground net's lower metal where there is some."""
        size = box[2:] - box[:2]
        axis = 0 if size[0] >= size[1] else 1
        length, width = size[axis], size[1 - axis]
        z = centre_height(self.stack, metal)
        signal = (0.0, z, width, self.stack[metal]["THICKNESS"])
        alone = wiring.loop_per_length(length, signal)
        if not rf or self.ground is None:
            return alone
        best = alone
        middle = (box[1 - axis] + box[3 - axis]) / 2
        for lower in list(METALS)[:list(METALS).index(metal)]:
            gap = z - centre_height(self.stack, lower)
            window = box.copy()
            window[1 - axis] -= gap
            window[3 - axis] += gap
            clip = self.ground[lower] & pya.Region(pya.Box(*[int(v) for v in (window / self.dbu).round()]))
            if clip.is_empty():
                continue
            parts = np.array([in_um(b, self.dbu) for _, b in rectangles(clip.merged())])
            covered = union_length(parts[:, axis], parts[:, 2 + axis]) / length
            across = parts[:, 3 - axis] - parts[:, 1 - axis]
            along = parts[:, 2 + axis] - parts[:, axis]
            area = (across * along).sum()
            spread = area / (covered * length)
            offset = ((parts[:, 1 - axis] + parts[:, 3 - axis]) / 2 * across * along).sum() / area - middle
            ret = (offset, centre_height(self.stack, lower), spread, self.stack[lower]["THICKNESS"])
            loop = wiring.loop_per_length(length, signal, ret)
            if not loop > 0:
                raise Fail(f"{self.name}: loop inductance {loop} over {lower} at {box} is not positive")
            best = min(best, min(covered, 1.0) * loop + max(1.0 - covered, 0.0) * alone)
        return best

    def kind(self, kind):
        return [t for t in self.terminals if t["kind"] == kind]

    def one(self, kind):
        found = self.kind(kind)
        if len(found) != 1:
            raise Fail(f"{self.name}: {len(found)} {kind} terminals, expected one to start from")
        return found[0]["node"]


def in_um(box, dbu):
    return np.array([box.left, box.bottom, box.right, box.top], dtype=float) * dbu


def contains(box, xy):
    return box[0] - SAME <= xy[0] <= box[2] + SAME and box[1] - SAME <= xy[1] <= box[3] + SAME


def centre_height(stack, metal):
    # The LEF's HEIGHT is the distance to the layer's bottom
    return stack[metal]["HEIGHT"] + stack[metal]["THICKNESS"] / 2


def shared_edge(a, b):
    """Midpoint of the edge that two touching rectangles share, or None."""
    for axis in (0, 1):
        other = 1 - axis
        if abs(a[2 + axis] - b[axis]) < SAME or abs(b[2 + axis] - a[axis]) < SAME:
            edge = a[2 + axis] if abs(a[2 + axis] - b[axis]) < SAME else a[axis]
            lo, hi = max(a[other], b[other]), min(a[2 + other], b[2 + other])
            if hi > lo:
                point = [0.0, 0.0]
                point[axis], point[other] = edge, (lo + hi) / 2
                return point
    return None


def union_length(starts, ends):
    total, reach = 0.0, -np.inf
    for s, e in sorted(zip(starts, ends)):
        if e > reach:
            total += e - max(s, reach)
            reach = e
    return total


def clusters(cuts):
    """Cuts grouped into vias: cuts less than CLUSTER_GAP apart are one."""
    n = len(cuts)
    parent = list(range(n))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    if n:
        gap_x = np.maximum(cuts[:, None, 0] - cuts[None, :, 2], cuts[None, :, 0] - cuts[:, None, 2])
        gap_y = np.maximum(cuts[:, None, 1] - cuts[None, :, 3], cuts[None, :, 1] - cuts[:, None, 3])
        for i, j in zip(*np.nonzero(np.maximum(gap_x, gap_y) < CLUSTER_GAP)):
            if i < j:
                parent[root(i)] = root(j)
    groups = {}
    for i in range(n):
        groups.setdefault(root(i), []).append(i)
    return [cuts[g] for g in groups.values()]


def where(box):
    return f"({box[0]:.2f},{box[1]:.2f};{box[2]:.2f},{box[3]:.2f})"


class Estimate:
    def __init__(self, gds, lef):
        self.core = Core(gds)
        self.stack = wiring.stack(lef, METALS, CUTS)
        self.nets = {}
        self.ground_shapes = None

    def source(self, name):
        """Where a net is found: its port label, else its 63/0 mark on the highest metal there."""
        labels = [t for t in self.core.labels if t["net"] == name]
        if labels:
            order = list(METALS)
            label = max(labels, key=lambda t: order.index(t["metal"]))
            return label["metal"], label["point"], True
        marks = [t for t in self.core.marks if t["net"] == name]
        if not marks:
            raise Fail(f"no port label and no 63/0 mark for net {name}")

        # Pass over metal of a labelled net that crosses above the mark
        point = marks[0]["point"]
        for metal in reversed(list(METALS)):
            if not self.core.at(metal, point).is_empty() and not self.labelled(self.core.flood(metal, point)):
                return metal, point, False
        raise Fail(f"the 63/0 mark of {name} at {point} is on no metal of an unlabelled net")

    def labelled(self, found):
        """Names of the port labels that lie on a net's shapes."""
        names = set()
        for label in self.core.labels:
            probe = pya.Region(pya.Box(label["point"], label["point"]).enlarged(1, 1))
            if not found[label["metal"]].interacting(probe).is_empty():
                names.add(label["net"])
        return names

    def net(self, name):
        if name in self.nets:
            return self.nets[name]
        metal, point, port = self.source(name)
        if self.core.at(metal, point).is_empty():
            raise Fail(f"the label of {name} on {metal} at {point} touches no {metal}")
        if name != GROUND and self.ground_shapes is None:
            ground = self.net(GROUND)
            self.ground_shapes = {m: (ground.found[m] & self.core.design[m]).merged() for m in METALS}
        traced = Net(self.core, self.stack, name, metal, point, self.ground_shapes if name != GROUND else None)
        traced.is_port = port

        # Check the labels: every one of this net on it, no other net's
        on = self.labelled(traced.found)
        if on - {name}:
            raise Fail(f"{name} is joined to {', '.join(sorted(on - {name}))}")
        for other in self.core.labels:
            probe = pya.Region(pya.Box(other["point"], other["point"]).enlarged(1, 1))
            if other["net"] == name and traced.found[other["metal"]].interacting(probe).is_empty():
                raise Fail(f"{name} is labelled at {other['point']} on {other['metal']}, "
                           "which is not joined to its port")
        kinds = {}
        for t in traced.terminals:
            kinds[t["kind"]] = kinds.get(t["kind"], 0) + 1
        shown = ", ".join(f"{n} {k}" for k, n in sorted(kinds.items())) or "no terminals"
        print(f"  trace {name}: from {metal}, {sum(len(r) for r in traced.rects.values())} rectangles, "
              f"{len(traced.vias)} vias, {shown}")
        self.nets[name] = traced
        return traced

    def check_marks(self, chains):
        """Fail, naming them all, when nets of the chains have neither a port label nor a 63/0 mark."""
        found = {t["net"] for t in self.core.labels} | {t["net"] for t in self.core.marks}
        missing = list(dict.fromkeys(link[0] for links in chains.values() for link in links if link[0] not in found))
        if missing:
            named = ", ".join(f"{name} ({UNLABELLED[name]})" if name in UNLABELLED else name for name in missing)
            raise Fail(f"no port label and no 63/0 mark for {len(missing)} nets: {named}; put a 63/0 text of "
                       "each net's name on its metal")

    def ends(self, traced, kind, shared):
        """A net's terminals of a kind; with shared, only those of devices that have a terminal on that net too."""
        found = traced.kind(kind)
        if shared is not None:
            theirs = set().union(*(t["devices"] for t in self.net(shared).terminals))
            found = [t for t in found if t["devices"] & theirs]
        return found

    def link(self, name, start, end, shared=None):
        """One link's farthest inductance to each device at its many end, its equal-share inductance
        (both in H) and the terminals at its many end."""
        traced = self.net(name)
        if not hasattr(traced, "rf"):
            traced.rf = traced.network(rf=True)
        if "port" in (start, end) and not traced.is_port:
            raise Fail(f"{name} has a 63/0 mark but no port label to {'start from' if start == 'port' else 'end at'}")

        # Run a link that ends at the port from the port: the inductance between two nodes is
        # the same either way, and the equal share is then each terminal's share of the port's current
        if end == "port":
            source, kind = traced.port, start
        else:
            source, kind = (traced.port if start == "port" else traced.one(start)), end
        many = self.ends(traced, kind, shared)
        of = f" of a device on {shared}" if shared else ""
        if not many:
            raise Fail(f"{name}: no {kind} terminal{of} to reach")
        targets = [traced.root(t["node"]) for t in many]
        try:
            paths = traced.rf.inductance(traced.root(source), targets)
            energy = traced.rf.energy_inductance(traced.root(source), targets)
        except wiring.NoPath as error:
            raise Fail(f"{name}: no path between its {start} and a {end} terminal{of} ({error})")
        shown = f"{len(many)} {start}{of} to {end}" if end == "port" else f"{start} to {len(many)} {end}{of}"
        print(f"  {name}: {shown}, farthest {paths.max() * 1e12:.2f} pH, equal-share {energy * 1e12:.2f} pH")
        by_device = {}
        for t, value in zip(many, paths):
            key = frozenset(t["devices"])
            by_device[key] = max(by_device.get(key, 0.0), value)
        return by_device, energy, many

    def chains(self, chains):
        """Each row's farthest and equal-share inductance in H; the capacitance of the MIMs its links reach in F."""
        self.check_marks(chains)
        rows, capacitance = {}, {}
        for row, links in chains.items():
            # Keep the farthest path to each device at the joint between links
            reach = {frozenset(): 0.0}
            effective = 0.0
            mims = {}
            for link in links:
                by_device, energy, many = self.link(*link)
                effective += energy
                # Go back to a port through the device that the link before reached, one MIM at a time
                if link[2] == "port" and set(by_device) == set(reach):
                    reach = {frozenset(): max(reach[d] + by_device[d] for d in reach)}
                else:
                    base = max(reach.values())
                    reach = {d: base + value for d, value in by_device.items()}
                for t in many:
                    if t["kind"].startswith("plate"):
                        mims[frozenset(t["devices"])] = t["area"]
            farthest = max(reach.values())
            rows[row] = (farthest, effective)
            capacitance[row] = MIM_DENSITY * sum(mims.values())
            print(f"{row}: farthest {farthest * 1e12:.2f} pH, equal-share {effective * 1e12:.2f} pH")
        return rows, capacitance

    def dc(self):
        """Worst DC current density over every checked net, as a ratio to the LEF's limit."""
        pair_units = set()
        for name in PAIR_NETS:
            pair_units |= {t["unit"] for t in self.net(name).kind("collector")}
        ground = self.net("gnd")
        dummies = {t["unit"] for t in ground.kind("collector")}
        reference = {t["unit"] for t in ground.kind("emitter")} - pair_units - dummies
        names = list(dict.fromkeys([t["net"] for t in self.core.labels]))
        internal = [link[0] for links in ALL_CHAINS.values() for link in links if link[0] not in names]
        worst = (0.0, None)
        for name in names + list(dict.fromkeys(internal)):
            traced = self.net(name)
            unit_loads, others = [], []
            for t in traced.terminals:
                if t["unit"] in pair_units or (name == "gnd" and t["unit"] in reference):
                    unit_loads.append((traced.root(t["node"]), UNIT_CURRENT[t["kind"]]))
                elif t["kind"] in CARRYING:
                    others.append(traced.root(t["node"]))
            if traced.is_port:
                source = traced.root(traced.port)
                rest = max(NET_CURRENT.get(name, OTHER_CURRENT) - sum(i for _, i in unit_loads), 0.0)
            else:
                start = next(link[1] for links in ALL_CHAINS.values() for link in links if link[0] == name)
                source = traced.root(traced.one(start))
                rest = 0.0
            network = traced.network(rf=False)

            # Leave out terminals that meet the net through poly or diffusion alone, such as a
            # dummy's, since no metal carries their current
            joined = [n for n in others if network.reaches(source, n)]
            if len(joined) < len(others):
                print(f"  dc {name}: {len(others) - len(joined)} terminals joined through poly or diffusion"
                      " alone take no share")
            others = joined
            shared = [(n, rest / len(others)) for n in others if rest > 0]
            loads = unit_loads + shared
            total = sum(i for _, i in loads)
            if total == 0:
                if not traced.is_port:
                    why = "no pair unit on this unlabelled net"
                else:
                    why = "the table gives it none" if others else "no current-carrying terminal"
                print(f"  dc {name}: {why}, no DC current")
                continue
            try:
                flow = np.abs(network.currents(source, loads)) * 1e3
            except wiring.NoPath as error:
                raise Fail(f"{name}: a terminal has no DC path to the net's source ({error})")
            # Judge against the kit's technology LEF, layer definitions: mA per um of width,
            # mA a cut. The process specification's electromigration section could not be read
            # here (its PDF text is font-encoded and no PDF reader is installed), and the LEF
            # names no temperature. Cont and Vmim cuts belong to their device's terminal, so
            # they are no branch and go unchecked; the LEF gives them no limit either.
            net_worst = (0.0, None)
            for current, (layer, box, width, count) in zip(flow, traced.branch_info):
                limit = self.stack[layer]["DCCURRENTDENSITY"]
                ratio = current / width / limit if count is None else current / count / limit
                if ratio > net_worst[0]:
                    net_worst = (ratio, (name, layer, box))
            ratio, spot = net_worst
            print(f"  dc {name}: {total * 1e3:.3f} mA to {len(loads)} terminals, worst {ratio:.3f} of the limit"
                  + (f" on {spot[1]} {where(spot[2])}" if spot else ""))
            if ratio > worst[0]:
                worst = net_worst
        return worst


def write(path, gds, rows):
    shown = os.path.relpath(gds, ROOT) if Path(gds).resolve().is_relative_to(ROOT) else str(gds)
    values = " ".join(f"{row}={rows[row][1] * 1e12:.2f}p" for row in ALL_CHAINS)
    lines = [
        "* core RF wiring",
        f"* Generated by scripts/wiring_estimate.py from {shown}: do not edit, run make wiring.",
        "* Each value is the net's equal-share inductance: the series inductance that stores the",
        "* drawn wiring's energy when every unit at the end takes an equal share of the current.",
        "* The path to the farthest unit is longer, and the wiring row judges that path",
        "* (lwire_max_ph from make wiring-check). Mutual coupling between branches other than a",
        "* wire and the ground metal beneath it is left out, so wire_scale scales every one of",
        "* them (signoff's --at wire_scale=0.5, for example).",
        "* wire_vbo and wire_vbd are the bias cell's decoupling loops: vbo through RDO to the CDO",
        "* top plates and from their bottom plates to the gnd port, vbd the same through RDD and",
        "* CDD. The decoupling strap's inductance stands at the port, in series with everything the",
        "* core hangs on that node, which overstates it for the DC path and is the conservative",
        "* side for decoupling.",
    ]
    for row in ALL_CHAINS:
        lines.append(f"* {row}: equal-share {rows[row][1] * 1e12:.2f} pH, farthest {rows[row][0] * 1e12:.2f} pH")
    near = " ".join(pair[0] for pair in SPICE_NODES.values())
    far = " ".join(pair[1] for pair in SPICE_NODES.values())
    lines += [
        ".param wire_scale=1",
        f".param {values}",
        "",
        "* Each side runs from the top level's node (inp) to the core's port (cinp).",
        f".subckt core_wiring {near} {far}",
    ]
    for row, (near, far) in SPICE_NODES.items():
        lines.append(f"lw{near:<4} {near:<4} {far:<5} {{wire_scale*{row}}}")
    lines.append(".ends core_wiring")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def extracted_capacitance(path):
    """Each RF net's capacitance in the extraction, every capacitor on it summed, in F."""
    if not Path(path).is_file():
        raise Fail(f"no extracted netlist at {path}: run make core")
    total = dict.fromkeys(CAPACITANCE_NETS, 0.0)
    names = {inner: net for net, inner in CAPACITANCE_NETS.items()}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0][0] in "cC":
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise Fail(f"{path}: can't read the capacitor line {line!r}")
        for node in words[1:3]:
            net = names.get(node.replace(".", "_"))
            if net:
                total[net] += value
    missing = [net for net, value in total.items() if value == 0.0]
    if missing:
        raise Fail(f"{path}: no capacitance on {', '.join(missing)}")
    return total


def resonance(inductance, capacitance):
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def main():
    parser = argparse.ArgumentParser(description="Estimate the drawn core's RF wiring inductance and DC current "
                                                 "density.")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", default=str(OUT), help="the wiring.spice to write, or with --no-write to "
                                                        "compare with")
    parser.add_argument("--no-write", action="store_true", help="print the figures and compare them with --out")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", str(EXTRACTED)),
                        help="the core's extraction, for each RF net's capacitance (default: signoff's "
                             "$SIGNOFF_NETLIST, else build/extracted/core.spice)")
    parser.add_argument("--net", help="print one labelled net's figures from its port to each kind of terminal, "
                                      "and stop")
    args = parser.parse_args()

    try:
        estimate = Estimate(args.gds, lef_path())

        # Trace one net alone
        if args.net:
            traced = estimate.net(args.net)
            for kind in sorted({t["kind"] for t in traced.terminals}):
                estimate.link(args.net, "port", kind)
            return

        # Sum the chains
        rows, capacitance = estimate.chains(ALL_CHAINS)
        longest = max(rows[row][0] for row in CHAINS)

        # Check DC current density
        ratio, spot = estimate.dc()
        if spot is None:
            raise Fail("no net carries DC current, so the current density check did not run")

        # Read the same nets' capacitance, the other half of each bus's trade
        loads = extracted_capacitance(args.netlist)
    except (Fail, wiring.LefError) as error:
        sys.exit(f"wiring_estimate: {error}")

    # Print the decoupling loops' self-resonance
    for row in DECOUPLING:
        far, effective = rows[row]
        c = capacitance[row]
        print(f"{row}: {c * 1e12:.2f} pF of MIM at {MIM_DENSITY * 1e15:.1f} fF/um2, self-resonance "
              f"{resonance(effective, c) / 1e9:.2f} GHz at the equal-share inductance, "
              f"{resonance(far, c) / 1e9:.2f} GHz on the farthest path")
    print(f"em worst: {spot[0]} on {spot[1]} {where(spot[2])}; limits from the kit's technology LEF, "
          "layer definitions, which names no temperature")
    for net, value in loads.items():
        print(f"c_{net}_ff = {value * 1e15:.2f}")
    print(f"lwire_max_ph = {longest * 1e12:.2f}")
    print(f"em_ratio = {ratio:.3f}")
    for row in DECOUPLING:
        print(f"{row.replace('wire_', 'f_self_')}_ghz = {resonance(rows[row][1], capacitance[row]) / 1e9:.2f}")
    if not args.no_write:
        write(args.out, args.gds, rows)
        print(f"wiring_estimate: wrote {args.out}")
        return

    # Compare with the committed file
    shown = os.path.relpath(args.out, ROOT) if Path(args.out).resolve().is_relative_to(ROOT) else args.out
    try:
        committed = wiring.parameters(args.out)
    except wiring.ParameterError as error:
        sys.exit(f"wiring_estimate: {error}; run make wiring")
    found = wiring.stale({row: rows[row][1] for row in ALL_CHAINS}, committed, SYNC_PH * 1e-12)
    for _, reason in found:
        print(f"  stale: {reason}")
    if found:
        sys.exit(f"wiring_estimate: {shown} is stale ({', '.join(name for name, _ in found)} differ by more than "
                 f"{SYNC_PH} pH): run make wiring")
    print(f"wiring_estimate: {shown} agrees with the drawing within {SYNC_PH} pH")


if __name__ == "__main__":
    main()
