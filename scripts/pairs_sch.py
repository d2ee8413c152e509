#!/usr/bin/env python3
"""Differential pair schematics"""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Change the sizes here, not in the cells, which this script writes with each size's reason
# beside it. Rerun it after a change and commit the cells with it.
DRIVER = dict(
    # 5 a side at the output pair's density of 1.125 mA a unit make 11.25 mA, within the 12 mA budget
    units=5,

    # Cn1 with rsil in series and a base resistor a side. The series rsil and base resistor
    # come from `make embed-drv`. Cn1 is 0.75 fF under that pick (7.5 fF, 25 ohm, 2 ohm),
    # because the over-neutralized driver at fast narrowed the whole chain's stability window
    # in Lg and Ld (`make window`).
    cn_w=2.25e-6, cn_l=2.25e-6,
    rn_w=1e-6, rn_l=2.4e-6,
    rb_w=6e-6, rb_l=0.5e-6,

    # Estimated wire loads of the base and collector buses across 5 units
    wire_b=3e-15, wire_c=4e-15,
)
OUTSTAGE = dict(
    # 8 a side at 1.125 mA make 18 mA for the pair, near peak fT and under ikf (2.25 mA a unit)
    units=8,

    # Cneu with rsil in series and a base resistor a side (14.25 fF, 35 ohm, 7.7 ohm). `make
    # embed` picked 15.5 fF and 6.2 ohm on the half circuit. Cneu is 1.25 fF lower and the
    # base resistor 1.5 ohm higher, because the whole chain at fast on 20 dies held K > 1 only
    # inside a narrow window of Lg and Ld, and its wiring can move by 0.5x to 2x (`make window`).
    cn_w=3.09e-6, cn_l=3.09e-6,
    rn_w=1e-6, rn_l=3.75e-6,
    rb_w=2e-6, rb_l=0.93e-6,

    # No estimated wire loads: the stage is drawn in the core, whose extraction gives them
)


def cmim_ff(w, l):
    """cap_cmim capacitance in fF at typical, for w and l in metres."""
    # Take 1.5 fF/um2 of area and 40 aF/um of perimeter from the kit model card
    return 1.5 * w * l * 1e12 + 0.04 * 2 * (w + l) * 1e6


def header():
    return "v {xschem version=3.4.8RC file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def lab(x, y, net, n):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{n} lab={net}}}\n"


def text(s, x, y):
    return f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}\n"


class Sheet:
    def __init__(self):
        self.body = header()
        self.n = 0

    def label(self, x, y, net):
        self.n += 1
        self.body += lab(x, y, net, self.n)

    def npn(self, name, x, y, c, b, e, note=None):
        self.body += (f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 "
                      f"{{name={name} model=npn13G2 spiceprefix=X Nx=1}}\n")
        self.label(x + 20, y - 30, c)
        self.label(x - 20, y, b)
        self.label(x + 20, y + 30, e)

        # Tie the substrate to gnd
        self.label(x + 20, y, "gnd")
        if note:
            self.body += text(note, x - 40, y + 45)

    def part(self, symbol, x, y, a, b, props, note):
        """A two-terminal kit device with a label on each end and a note beside it."""
        self.body += f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{props}}}\n"
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)
        self.body += text(note, x + 20, y - 10)

    def cmim(self, name, x, y, top, bot, w, l, note):
        self.part("cap_cmim", x, y, top, bot, f"name={name} model=cap_cmim w={w:.3g} l={l:.3g} m=1 spiceprefix=X", note)

    def rsil(self, name, x, y, a, b, w, l, note):
        self.part("rsil", x, y, a, b, f"name={name} model=rsil spiceprefix=X w={w:.3g} l={l:.3g} m=1 b=0 body=gnd", note)

    def cpara(self, name, x, y, net, c, note):
        self.part("cap_cpara", x, y, net, "gnd", f"name={name} model=cparasitic C={c * 1e15:.3g}f spiceprefix=X", note)

    def pins(self, ports):
        for i, p in enumerate(ports):
            self.body += f"C {{devices/iopin.sym}} -400 {-600 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}\n"


def symbol(name, ports, descr):
    """A box with the ports in SPICE order, down the left side."""
    h = 20 * len(ports) + 20
    s = ("v {xschem version=3.4.8RC file_version=1.2}\nG {}\n"
         f"K {{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}}\n"
         "V {}\nS {}\nE {}\n"
         f"L 4 -60 -20 60 -20 {{}}\nL 4 -60 {h - 20} 60 {h - 20} {{}}\n"
         f"L 4 -60 -20 -60 {h - 20} {{}}\nL 4 60 -20 60 {h - 20} {{}}\n")
    for i, p in enumerate(ports):
        y = 20 * i
        s += f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir=inout sim_pinnumber={i + 1}}}\n"
        s += f"L 4 -80 {y} -60 {y} {{}}\n"
        s += f"T {{{p}}} -55 {y - 6} 0 0 0.15 0.15 {{}}\n"
    s += f"T {{@symname}} -50 {h - 15} 0 0 0.2 0.2 {{}}\nT {{@name}} -50 -40 0 0 0.2 0.2 {{}}\n"
    s += f"T {{{descr}}} -50 {h} 0 0 0.12 0.12 {{}}\n"
    return s


def pair(sh, p, bases, cols, prefix):
    # Draw every unit as its own Nx=1 instance, never as copies made with m. The kit gives each
    # instance its own 10 % sigma(area) mismatch draw whatever its Nx, but m copies share one.
    for side, (b, c) in enumerate(zip(bases, cols)):
        for i in range(p["units"]):
            note = None
            if i == 0:
                note = (f"{p['units']} unit npn13G2 Nx=1 a side, each its own instance "
                        f"(own mismatch draw); emitters to gnd")
            sh.npn(f"Q{prefix}{'ab'[side]}{i + 1}", 100 * i, 200 * side, c, b, "gnd", note)


def base_resistors(sh, p, prefix, x):
    # Put a base resistor a side inside the neutralization loop, between the port and the
    # pair, because capacitive neutralization alone leaves K near 1 at the corners.
    why = "base resistor: raises K across the corners (make embed)"
    sh.rsil(f"RB{prefix}a", x, 0, "bp", "qbp", p["rb_w"], p["rb_l"], why)
    sh.rsil(f"RB{prefix}b", x, 200, "bn", "qbn", p["rb_w"], p["rb_l"], why)


def neutral_resistors(sh, p, prefix, x, far):
    why = "in series with the crossed capacitor: damps the neutralizing branch (make embed)"
    sh.rsil(f"RN{prefix}a", x, 0, "neutp", far[0], p["rn_w"], p["rn_l"], why)
    sh.rsil(f"RN{prefix}b", x, 200, "neutn", far[1], p["rn_w"], p["rn_l"], why)


def driver():
    p = DRIVER
    sh = Sheet()
    ports = ["bp", "bn", "cp", "cn", "gnd"]
    sh.pins(ports)

    # Draw the pair
    sh.body += text("driver: differential common-emitter pair with plain cross-coupled cap_cmim "
                    "neutralization (Cn1 from each base to the far collector)", -400, -700)
    pair(sh, p, ["qbp", "qbn"], ["cp", "cn"], "1")
    base_resistors(sh, p, "1", 500)

    # Cross Cn1 to far collectors
    c = cmim_ff(p["cn_w"], p["cn_l"])
    why = f"Cn1 {c:.1f} fF: cancels the side's Cbc; from make embed-drv and make window"
    sh.cmim("C1a", 700, 0, "bp", "neutp", p["cn_w"], p["cn_l"], why)
    sh.cmim("C1b", 700, 200, "bn", "neutn", p["cn_w"], p["cn_l"], why)
    neutral_resistors(sh, p, "1", 850, ["cn", "cp"])

    # Add the wire loads
    for i, (net, cc) in enumerate([("qbp", p["wire_b"]), ("qbn", p["wire_b"]), ("cp", p["wire_c"]), ("cn", p["wire_c"])]):
        sh.cpara(f"Cw{i + 1}", 1000 + 150 * i, 0, net, cc, "estimated wire load")
    return sh.body, ports, "driver pair, Cn1 crossed"


def outstage():
    p = OUTSTAGE
    sh = Sheet()
    ports = ["inp", "inn", "bp", "bn", "cp", "cn", "outp", "outn", "gnd"]
    sh.pins(ports)

    # Draw the pair
    sh.body += text("outstage: complex-neutralized differential common-emitter pair. Cneu runs from each "
                    "Lg outer node (inp, inn) to the far side's Ld outer node (outn, outp); Lg (inp-bp) and "
                    "Ld (cp-outp) are lumped outside the cell", -400, -700)
    pair(sh, p, ["qbp", "qbn"], ["cp", "cn"], "2")
    base_resistors(sh, p, "2", 800)

    # Cross Cneu between outer nodes
    c = cmim_ff(p["cn_w"], p["cn_l"])
    why = f"Cneu {c:.1f} fF: with Lg, Ld and its series rsil, from make embed and make window"
    sh.cmim("C2a", 900, 0, "inp", "neutp", p["cn_w"], p["cn_l"], why)
    sh.cmim("C2b", 900, 200, "inn", "neutn", p["cn_w"], p["cn_l"], why)
    neutral_resistors(sh, p, "2", 1050, ["outn", "outp"])
    return sh.body, ports, "output pair, Cneu crossed"


def main():
    for name, fn in (("driver", driver), ("outstage", outstage)):
        body, ports, descr = fn()
        (ROOT / "cells" / f"{name}.sch").write_text(
            body + text("written by scripts/pairs_sch.py", -400, -750))
        (ROOT / "cells" / f"{name}.sym").write_text(symbol(name, ports, descr))
        print(f"wrote cells/{name}.sch, cells/{name}.sym")


if __name__ == "__main__":
    main()
