"""Stability window of the whole chain"""
from __future__ import annotations

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import skrf

from bayneut import corners, model, nodal, passives, tune, wiring as wiring_file

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "window"
WIRING = ROOT / "spice" / "wiring.spice"
NETLIST = ROOT / "build" / "netlist"
EXTRACTED = ROOT / "build" / "extracted" / "core_merged.spice"

# The fixture's ports: the two RF pins, then both ends of Lg, Ld and the core's wiring
PORTS = ("rfin", "rfout", "inp", "inn", "bp", "bn", "cp", "cn", "outp", "outn",
         "cinp", "cinn", "cbp", "cbn", "ccp", "ccn", "coutp", "coutn")
CUT = ("xlgp", "xlgn", "xldp", "xldn", "xwire")

# The wiring's RF nets, both sides, and the decoupling straps that the fixture keeps in
RF_WIRES = tuple(f"wire_{net}{side}" for net in ("in", "b", "c", "out") for side in "pn")
STRAPS = (("lwvbo", "vbo", "cvbo", "wire_vbo"), ("lwvbd", "vbd", "cvbd", "wire_vbd"))

# Keep DC on its path through 1 H where the fixture cuts Lg, Ld and the wiring, and reach each
# cut node through 1 nF, whose impedance the Y-parameters then lose again
FEED = 1.0
BLOCK = 1e-9
SWEEP = "ac lin 399 1e9 200e9"

# Bias every die at code 1000. Bias moves S21 by well under 1 dB (design review, finding R14),
# and the sp rows judge each die at its own trimmed code.
CODE = 8

# Judge K and B1 as the sp rows do, with the plan's margin on K
K_MIN = 1.05
B1_MIN = 0.0
BAND = (76e9, 81e9)

# Sweep the wiring from none to twice the largest scale that a row runs, and each lumped
# inductor from none to 40 pH with the wiring at its estimate
SCALES = np.round(np.arange(0.0, 4.001, 0.25), 2)
NEED = (0.5, 2.0)
LUMPED = np.arange(0.0, 40.1, 2.5) * 1e-12


class WindowError(RuntimeError):
    pass


def wiring_values(path: Path = WIRING) -> dict[str, float]:
    """The inductance of each wiring net, in henry, from spice/wiring.spice: both sides of
    each RF net, and the decoupling straps where the file gives them."""
    try:
        found = wiring_file.parameters(path)
    except wiring_file.ParameterError as error:
        raise WindowError(f"window: {error}") from None
    missing = set(RF_WIRES) - set(found)
    if missing:
        raise WindowError(f"window: {path} sets no {', '.join(sorted(missing))}")
    return found


def paths(wiring: dict[str, float]) -> tuple[float, float]:
    """The wiring in the Lg path (input and base) and the Ld path (collector and output), each
    the larger of the two sides."""
    lg = max(wiring[f"wire_in{side}"] + wiring[f"wire_b{side}"] for side in "pn")
    ld = max(wiring[f"wire_c{side}"] + wiring[f"wire_out{side}"] for side in "pn")
    return lg, ld


def lumped_values(top: Path = tune.TOP) -> dict[str, float]:
    """Lg and Ld of the top level, in henry, and their DC resistance (rdc) in ohm."""
    p = tune.top_params(top)
    try:
        found = {name: float(p[name].rstrip("pP")) * 1e-12 for name in ("lg", "ld")}
        body = model.top_subckt(top.read_text())[1]
        rdc = {float(re.search(r"\bRDC=([0-9.eE+-]+)", model.line_of(body, name))[1]) for name in ("xlgp", "xldp")}
    except (KeyError, ValueError, TypeError, model.ModelError):
        raise WindowError(f"window: {top} gives no lg and ld in pH, or no RDC on xlgp and xldp") from None
    if len(rdc) != 1:
        raise WindowError(f"window: {top} gives Lg and Ld different DC resistances")
    return dict(found, rdc=rdc.pop())


def cut_top(text: str) -> str:
    """The top level as bayneut_cut: Lg, Ld and the wiring taken out and their nodes made ports."""
    head, body = model.top_subckt(text)
    for name in CUT:
        if name not in body:
            raise WindowError(f"window: no instance {name} in the bayneut subckt")

    # Put the cut nodes before the parameters
    words = head.split()
    first = next((k for k, w in enumerate(words) if "=" in w), len(words))
    words = [".subckt", "bayneut_cut"] + words[2:first] + list(PORTS[2:]) + words[first:]
    lines = [" ".join(words)]
    lines += [line for name, line in body.items() if name not in CUT]

    # Keep the decoupling straps at their estimate: the sweep scales the RF wiring alone
    core = body.get("xcore", "").split()
    for name, near, far, value in STRAPS:
        if far not in core:
            raise WindowError(f"window: xcore does not take {near} through the wiring as {far}")
        lines.append(f"{name} {near} {far} {{{value}}}")

    # Keep DC on the cut paths
    for side in "pn":
        for k, (a, b) in enumerate((("in", "b"), ("c", "out"), ("in", "cin"), ("b", "cb"),
                                    ("c", "cc"), ("out", "cout"))):
            lines.append(f"lfeed{k}{side} {a}{side} {b}{side} {FEED:g}")
    return "\n".join(lines + [".ends bayneut_cut"]) + "\n"


def cells(core: Path = EXTRACTED) -> list[Path]:
    found = [NETLIST / "driver.spice", core, NETLIST / "trimdac.spice", NETLIST / "detector.spice"]
    for path in found:
        if not path.is_file():
            raise WindowError(f"window: {path} not found (make netlist, then make core)")
    return found


def deck(corner: str, die: int, core: Path = EXTRACTED, code: int = CODE) -> str:
    """The cut chain between its ports at a corner and mismatch die (0: the nominal die)."""
    lines = [corners.header(corner, die=die)]
    lines += [f'.include "{path}"' for path in cells(core)]
    spice = ("passives.spice", "wiring.spice", "iref_source.spice")
    lines += [f'.include "{ROOT / "spice" / name}"' for name in spice]
    lines.append(cut_top(tune.TOP.read_text()))

    # Feed it as the harness does, at a fixed code
    lines += list(model.SUPPLIES)
    for bit in (3, 2, 1, 0):
        lines += [f"vd{bit} d{bit}s 0 dc {{{code >> bit & 1}*vdd}}", f"rd{bit} d{bit}s d{bit} 1k"]
    lines.append("xamp rfin rfout vdet vdref iref d3 d2 d1 d0 vcc vcco 0 " + " ".join(PORTS[2:]) + " bayneut_cut")

    # Reach each port through a voltage source, the cut nodes through BLOCK
    for k, node in enumerate(PORTS, 1):
        if k <= 2:
            lines.append(f"vq{k} {node} 0 dc 0 ac 0")
        else:
            lines += [f"vq{k} q{k} 0 dc 0 ac 0", f"cq{k} q{k} {node} {BLOCK:g}"]

    # Drive one port at a time
    currents = " ".join(f"i(vq{j})" for j in range(1, len(PORTS) + 1))
    control = [".control", "set num_threads=1", "op", "let iq = -i(vsupco) * 1000", 'echo "chain_iq_ma = $&iq"',
               "set wr_singlescale", "set wr_vecnames"]
    for k in range(1, len(PORTS) + 1):
        if k > 1:
            control.append(f"alter vq{k - 1} acmag=0")
        control += [f"alter vq{k} acmag=1", SWEEP, f"wrdata column{k}.txt {currents}"]
    return "\n".join(lines + [".options reltol=1e-4 method=gear"] + control + [".endc", ".end"]) + "\n"


def read_y(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """f and the Y-parameters (N, 18, 18) at the cut nodes, the blocking capacitors taken off."""
    n = len(PORTS)
    columns, f = [], None
    for k in range(1, n + 1):
        path = folder / f"column{k}.txt"
        try:
            table = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise WindowError(f"window: {path} can't be read ({error})") from None
        if table.shape[1] != 1 + 2 * n or not np.all(np.isfinite(table)):
            raise WindowError(f"window: {path} holds {table.shape[1]} columns; {1 + 2 * n} expected")
        if f is None:
            f = table[:, 0]
        elif table.shape[0] != len(f) or not np.allclose(table[:, 0], f):
            raise WindowError(f"window: {path} swept other frequencies")

        # Take the current into the network at each port
        columns.append(-(table[:, 1::2] + 1j * table[:, 2::2]))
    y = np.stack(columns, axis=-1)

    # Take the blocking capacitors off
    z = np.linalg.inv(y)
    for k in range(2, n):
        z[:, k, k] -= 1 / (2j * np.pi * f * BLOCK)
    return f, np.linalg.inv(z)


def run(corner: str, die: int, folder: Path, core: Path = EXTRACTED, code: int = CODE):
    """Run the fixture in ngspice. Returns f, Y and the output stage's current in mA."""
    try:
        log = corners.run_ngspice(folder / "chain.sp", deck(corner, die, core, code), folder / f"column{len(PORTS)}.txt",
                                  f"the cut chain at {corner}, die {die}")
    except RuntimeError as error:
        raise WindowError(f"window: {error}") from None
    found = re.search(r"^chain_iq_ma = (\S+)\s*$", log, re.MULTILINE)
    if not found:
        raise WindowError(f"window: no chain_iq_ma in {folder / 'chain.log'}")
    iq = float(found[1])
    if not 10.0 < iq < 30.0:
        raise WindowError(f"window: the output stage draws {iq:.3f} mA at {corner}, die {die}; its operating point failed")
    f, y = read_y(folder)
    return f, y, iq


def chain_s(f, y, lg, ld, scale, wiring, rdc, coeffs=None):
    """S at 50 ohm of the whole amplifier: the fixture's Y with Lg and Ld (each with rdc ohm)
    and the wiring put back."""
    net = nodal.Network(len(f))
    net.block(list(PORTS), y)
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    c = passives.read_coefficients() if coeffs is None else coeffs

    # Put back Lg, Ld and the wiring on each side, each side's wires their own
    for side in "pn":
        net.impedance(f"in{side}", f"b{side}", passives.z_ind(f, lg, rdc, c))
        net.impedance(f"c{side}", f"out{side}", passives.z_ind(f, ld, rdc, c))
        for near in ("in", "b", "c", "out"):
            # A wire of no inductance is a short: give it a micro-ohm
            inductance = wiring[f"wire_{near}{side}"]
            net.impedance(f"{near}{side}", f"c{near}{side}", jw * scale * inductance + passives.RDC_MIN)
    return skrf.network.y2s(net.port_y(["rfin", "rfout"]), 50.0)


def stable(fig) -> bool:
    return fig["k_min"] >= K_MIN and fig["b1_min"] > B1_MIN


def span(values, ok, centre):
    """The stretch of values around centre where ok holds, as (low, high), or None where ok
    fails at centre."""
    values, ok = list(values), list(ok)
    middle = int(np.argmin([abs(v - centre) for v in values]))
    if not ok[middle]:
        return None
    low = high = middle
    while low > 0 and ok[low - 1]:
        low -= 1
    while high < len(values) - 1 and ok[high + 1]:
        high += 1
    return min(values[low], values[high]), max(values[low], values[high])


def sweep(f, y, lumped, wiring, coeffs):
    """The sp bench's figures (tune.figures) with the wiring scaled, and with each lumped
    inductor swept at wire_scale 1."""
    lg0, ld0, rdc = lumped["lg"], lumped["ld"], lumped["rdc"]

    def figures(lg, ld, scale):
        return tune.figures(f, chain_s(f, y, lg, ld, scale, wiring, rdc, coeffs), BAND)

    return {"scale": [figures(lg0, ld0, s) for s in SCALES],
            "lg": [figures(lg, ld0, 1.0) for lg in LUMPED],
            "ld": [figures(lg0, ld, 1.0) for ld in LUMPED]}


def windows(results, lumped):
    """The stable stretches of every sweep over the dies given, each (low, high) or None."""
    out = {}
    for key, values, centre in (("scale", SCALES, 1.0), ("lg", LUMPED, lumped["lg"]), ("ld", LUMPED, lumped["ld"])):
        ok = [all(stable(r[key][k]) for r in results) for k in range(len(values))]
        out[key] = span(values, ok, centre)
    return out


def covers(window, need=NEED) -> bool:
    return window is not None and window[0] <= need[0] and window[1] >= need[1]


def _pico(window):
    return "none" if window is None else f"{window[0] * 1e12:.1f} to {window[1] * 1e12:.1f} pH"


def report(corner, results, lumped, wiring, out):
    """Print one corner's windows on the nominal die and over every die. Returns its summary."""
    path_g, path_d = paths(wiring)
    nominal, every = windows(results[:1], lumped), windows(results, lumped)
    dies = len(results) - 1
    print(f"\ncorner {corner}: K >= {K_MIN} and B1 > {B1_MIN} from 1 to 200 GHz; nominal die and "
          f"{dies} dies", file=out)

    # Print the wiring sweep
    print("  wire_scale  K min (nominal)  K min (all)  S11 max/dB (all)  S21 min/dB (all)", file=out)
    for k, s in enumerate(SCALES):
        worst = [r["scale"][k] for r in results]
        print(f"  {s:10.2f} {results[0]['scale'][k]['k_min']:16.2f} {min(w['k_min'] for w in worst):12.2f}"
              f" {max(w['s11_max_db'] for w in worst):17.2f} {min(w['s21_min_db'] for w in worst):17.2f}", file=out)

    # Sum up the windows
    summary = {"dies": dies}
    for label, window in (("nominal", nominal), ("all", every)):
        scale = window["scale"]
        text = "none" if scale is None else (f"{scale[0]:.2f} to {scale[1]:.2f}, Lg network {(lumped['lg'] + scale[0] * path_g) * 1e12:.1f}"
                                             f" to {(lumped['lg'] + scale[1] * path_g) * 1e12:.1f} pH, Ld network"
                                             f" {(lumped['ld'] + scale[0] * path_d) * 1e12:.1f} to"
                                             f" {(lumped['ld'] + scale[1] * path_d) * 1e12:.1f} pH")
        print(f"  {label}: wire_scale {text}; lumped Lg {_pico(window['lg'])}, lumped Ld {_pico(window['ld'])}"
              " (wiring at its estimate)", file=out)
        summary[label] = {k: (None if v is None else [float(x) for x in v]) for k, v in window.items()}
    width = None if every["scale"] is None else (every["scale"][1] - every["scale"][0]) * path_g
    summary["width_lg_h"] = None if width is None else float(width)
    summary["covers"] = bool(covers(every["scale"]))
    print(f"  wiring {path_g * 1e12:.1f} pH on the Lg side and {path_d * 1e12:.1f} pH on the Ld side at its estimate"
          " (the larger of the two sides);"
          f" window {'none' if width is None else f'{width * 1e12:.1f} pH'} wide on the Lg side, against"
          f" {(NEED[1] - NEED[0]) * path_g * 1e12:.1f} pH for wire_scale {NEED[0]} to {NEED[1]}:"
          f" {'covered' if summary['covers'] else 'NOT covered'} on every die", file=out)
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bayneut.window",
                                 description="The whole chain's stability window in wire_scale, Lg and Ld.")
    ap.add_argument("--corners", nargs="+", default=["fast", "skew_under"])
    ap.add_argument("--dies", type=int, default=20, help="mismatch dies 1 to N beside the nominal die")
    ap.add_argument("--code", type=int, default=CODE)
    ap.add_argument("--core", default=str(EXTRACTED), help="the core's netlist (default: the merged extraction)")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    return run_all(a.corners, a.dies, a.code, Path(a.core).resolve(), a.jobs)


def run_all(corner_names, dies, code, core, jobs, out=sys.stdout) -> int:
    try:
        lumped, wiring = lumped_values(), wiring_values()
        coeffs = passives.read_coefficients()
        todo = [(c, d) for c in corner_names for d in range(dies + 1)]
        print(f"window: the cut chain at {', '.join(corner_names)}, nominal die and {dies} dies, code {code},"
              f" core {core}; lumped Lg {lumped['lg'] * 1e12:.1f} pH, Ld {lumped['ld'] * 1e12:.1f} pH", file=out, flush=True)

        def one(item):
            corner, die = item
            f, y, _ = run(corner, die, OUT / f"{corner}_{die}", core, code)
            return sweep(f, y, lumped, wiring, coeffs)

        with ThreadPoolExecutor(jobs) as pool:
            done = dict(zip(todo, pool.map(one, todo)))
    except (WindowError, RuntimeError, KeyError, ValueError) as error:
        print(str(error), file=sys.stderr)
        return 1

    # Report each corner
    summary = {"lumped_h": lumped, "wiring_h": wiring, "code": code, "corners": {}}
    for corner in corner_names:
        results = [done[(corner, d)] for d in range(dies + 1)]
        summary["corners"][corner] = report(corner, results, lumped, wiring, out)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "window.json").write_text(json.dumps(summary, indent=1))
    return 0 if all(v["covers"] for v in summary["corners"].values()) else 1


if __name__ == "__main__":
    sys.exit(main())
