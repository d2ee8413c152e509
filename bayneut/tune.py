"""Balun and tuning-capacitor choice"""
from __future__ import annotations

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from bayneut import corners, model, passives, twoport

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tune"
STAGE_DECK = ROOT / "benches" / "tune_stage.sp"
NETLIST = ROOT / "build" / "netlist"
TOP = ROOT / "spice" / "bayneut.spice"
EXTRACTED = ROOT / "build" / "extracted" / "core_merged.spice"

# Judge the chain where the locked corners and the temperature row do
CONDITIONS = ("tt", "slow", "fast", "slow_cold", "skew_under", "tt@-40", "tt@125")

# Bias every stage at mid code. The trimmed codes fall within one step of it, and bias moves
# S21 by well under 1 dB (design review, finding R14).
CODE = 8

# Hold these at every condition
K_AIM = 1.5
B1_MIN = 0.05
S11_MAX_DB = -10.0
RIPPLE_DB = 2.0

KM = 0.75
BAND = (76e9, 81e9)

# Search in log space between these bounds
NAMES = ("lpi", "lsi", "cpi", "csi", "lpm", "lsm", "cpm", "csm", "lpo", "lso", "cpo", "cso")
L_BOUNDS = (20e-12, 1.2e-9)
C_BOUNDS = (2e-15, 300e-15)

# The detector taps each output side through at most 10 fF, 5 fF in differential mode.
C_DETECTOR = 5e-15


class TuneError(RuntimeError):
    pass


# Two-port blocks as ABCD over frequency

def shunt(y):
    y = np.asarray(y, dtype=complex)
    m = np.zeros(y.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = m[..., 1, 1] = 1
    m[..., 1, 0] = y
    return m


def series(z):
    z = np.asarray(z, dtype=complex)
    m = np.zeros(z.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = m[..., 1, 1] = 1
    m[..., 0, 1] = z
    return m


def transformer(f, lp, ls, k, rdcp, rdcs, coeffs=None):
    """ABCD of two coupled windings, each the Q = 15 ladder with its DC resistance.

    This is balun_q15 in differential mode: at 79 GHz the windings are LP and LS with
    M = k sqrt(LP LS), the coupling acting on the main inductances, which do not vary with f.
    """
    f = np.asarray(f, dtype=float)
    z11 = passives.z_ind(f, lp, rdcp, coeffs)
    z22 = passives.z_ind(f, ls, rdcs, coeffs)
    z12 = 2j * np.pi * f * k * np.sqrt(lp * ls)
    m = np.zeros(f.shape + (2, 2), dtype=complex)
    m[..., 0, 0] = z11 / z12
    m[..., 0, 1] = (z11 * z22 - z12 * z12) / z12
    m[..., 1, 0] = 1 / z12
    m[..., 1, 1] = z22 / z12
    return m


def s_to_abcd(s, z0):
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    m = np.zeros_like(s)
    m[..., 0, 0] = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    m[..., 0, 1] = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    m[..., 1, 0] = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    m[..., 1, 1] = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return m


def abcd_to_s(m, z0):
    m = np.asarray(m, dtype=complex)
    a, b, c, d = m[..., 0, 0], m[..., 0, 1], m[..., 1, 0], m[..., 1, 1]
    den = a + b / z0 + c * z0 + d
    s = np.zeros_like(m)
    s[..., 0, 0] = (a + b / z0 - c * z0 - d) / den
    s[..., 0, 1] = 2 * (a * d - b * c) / den
    s[..., 1, 0] = 2 / den
    s[..., 1, 1] = (-a + b / z0 - c * z0 + d) / den
    return s


def chain(f, s_drv, s_out, p, coeffs=None):
    """S at 50 ohm of the whole amplifier in differential mode.

    s_drv and s_out are each stage's Sdd at 100 ohm. p holds the balun and capacitor values
    of spice/bayneut.spice. Each winding has 1 ohm of DC resistance per nH, as drawn there.
    """
    w = 2j * np.pi * np.asarray(f, dtype=float)

    def balun(lp, ls):
        return transformer(f, p[lp], p[ls], KM, p[lp] * 1e9, p[ls] * 1e9, coeffs)

    blocks = [shunt(w * p["cpi"]), balun("lpi", "lsi"), shunt(w * p["csi"]),
              s_to_abcd(s_drv, 100.0),
              shunt(w * p["cpm"]), balun("lpm", "lsm"), shunt(w * p["csm"]),
              s_to_abcd(s_out, 100.0),
              shunt(w * (p["cpo"] + C_DETECTOR)), balun("lpo", "lso"), shunt(w * p["cso"])]
    m = blocks[0]
    for b in blocks[1:]:
        m = m @ b
    return abcd_to_s(m, 50.0)


def figures(f, s, band=BAND):
    """The sp bench's figures of a two-port: S21 and S11 over the band, K and B1 everywhere."""
    f = np.asarray(f, dtype=float)
    inb = (f >= band[0] - 1e6) & (f <= band[1] + 1e6)
    if not inb.any():
        raise TuneError("tune: no frequency inside the band")
    # Write K and B1 out here: scikit-rf's Network per call would cost most of the search.
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2
    s21_db, s11_db = twoport.db20(s21), twoport.db20(s11)
    return {"s21_min_db": float(s21_db[inb].min()), "ripple_db": float(s21_db[inb].max() - s21_db[inb].min()),
            "s11_max_db": float(s11_db[inb].max()), "k_min": float(np.min(k)), "b1_min": float(np.min(b1))}


def score(found: dict) -> float:
    """Lower is better: minus the least S21, plus penalties for the limits held."""
    worst = min(v["s21_min_db"] for v in found.values())
    penalty = 0.0
    for v in found.values():
        penalty += 20 * max(0.0, K_AIM - v["k_min"]) + 20 * max(0.0, B1_MIN - v["b1_min"])
        penalty += max(0.0, v["s11_max_db"] - S11_MAX_DB)
    penalty += 0.2 * max(0.0, found["tt"]["ripple_db"] - RIPPLE_DB)
    return -worst + penalty


# Stage data from ngspice

def split(condition: str):
    name, _, temp = condition.partition("@")
    return name, (float(temp) if temp else None)


def top_params(path: Path = TOP) -> dict[str, str]:
    """The default parameters on the .subckt bayneut line and its continuations, as written.

    Raises TuneError if the file or the subcircuit is missing.
    """
    if not path.is_file():
        raise TuneError(f"tune: {path} not found")
    lines = path.read_text().splitlines()
    start = next((n for n, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+bayneut\b", line)), None)
    if start is None:
        raise TuneError(f"tune: no .subckt bayneut in {path}")

    # Gather the continuation lines
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    return {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", text)}


# Each stage between its four ports (ip, in, op, on), fed through 1 H from its own bias.
# The core sits at its bias beside the driver, which takes VBD from it.
DUT = {
    "out": """xlgp ip bp ind_q15 L={lg} RDC=0.05
xlgn in bn ind_q15 L={lg} RDC=0.05
xldp cp op ind_q15 L={ld} RDC=0.05
xldn cn on ind_q15 L={ld} RDC=0.05
{xrbt}
xwire ip in bp bn cp cn op on vbo vbd cip cin cbp cbn ccp ccn cop con cvbo cvbd core_wiring
xcore cip cin cbp cbn ccp ccn cop con iref ng itrim cvbo cvbd vcc 0 core
lbp vbo ip 1
lbn vbo in 1
lcp vcc op 1
lcn vcc on 1
.nodeset v(op)=1.1 v(on)=1.1 v(vbo)=0.88 v(ip)=0.88 v(in)=0.88
""",
    "drv": """xdrv ip in op on 0 driver
xcore xbp xbn xbp xbn xcp xcn xcp xcn iref ng itrim vbo vbd vcc 0 core
lxbp vbo xbp 1
lxbn vbo xbn 1
lxcp vcc xcp 1
lxcn vcc xcn 1
lbp vbd ip 1
lbn vbd in 1
lcp vcc op 1
lcn vcc on 1
.nodeset v(op)=1.1 v(on)=1.1 v(vbd)=0.88 v(ip)=0.88 v(in)=0.88
""",
}


def stage_deck(condition: str, stage: str, core: Path) -> str:
    name, temp = split(condition)
    bits = [(CODE >> k) & 1 for k in (3, 2, 1, 0)]
    cells = [NETLIST / "driver.spice", core, NETLIST / "trimdac.spice"]
    for c in cells:
        if not c.is_file():
            raise TuneError(f"tune: {c} not found (make netlist, or make core for the extraction)")
    top = top_params()
    try:
        damping = model.line_of(model.top_subckt(TOP.read_text())[1], "xrbt")
    except model.ModelError as error:
        raise TuneError(f"tune: {error}") from None
    lines = [corners.header(name, temp=temp)]
    lines += [f'.include "{c}"' for c in cells]
    lines += [f'.include "{ROOT / "spice" / name}"' for name in ("passives.spice", "wiring.spice", "iref_source.spice")]
    lines += [".param " + " ".join(f"dbit{i}={b}" for i, b in enumerate(bits)),
              DUT[stage].replace("{lg}", top["lg"]).replace("{ld}", top["ld"]).replace("{xrbt}", damping)]
    return "\n".join(lines) + "\n" + STAGE_DECK.read_text()


def run_stage(condition: str, stage: str, core: Path, folder: Path):
    """f and the stage's Sdd at 100 ohm from its four-port in ngspice."""
    table = folder / "stage_s.txt"
    try:
        stdout = corners.run_ngspice(folder / "stage.sp", stage_deck(condition, stage, core), table,
                                     f"the {stage} stage at {condition}")
    except RuntimeError as e:
        raise TuneError(f"tune: {e}") from None

    # Check the bias and reduce to differential mode
    for line in stdout.splitlines():
        if line.startswith("stage_ic_ma = "):
            ic = float(line.split("=")[1])
            if not 2.0 < ic < 30.0:
                raise TuneError(f"tune: {stage} at {condition} draws {ic:.3f} mA a side; the operating point failed")
            break
    else:
        raise TuneError(f"tune: no stage_ic_ma in {folder / 'stage.log'}")
    f, s4 = twoport.read_wrdata(table, 4)
    return f, twoport.mixed_mode(s4, plus=(0, 2), minus=(1, 3))["dd"]


def stage_data(core: Path, jobs: int):
    todo = [(c, s) for c in CONDITIONS for s in ("drv", "out")]

    def one(item):
        c, s = item
        return run_stage(c, s, core, OUT / f"{s}_{c.replace('@', '_')}")

    with ThreadPoolExecutor(jobs) as pool:
        done = list(pool.map(one, todo))
    f = done[0][0]
    for g, _ in done:
        if g.shape != f.shape or not np.allclose(g, f):
            raise TuneError("tune: the stage runs swept different frequencies")
    return f, {item: s for item, (_, s) in zip(todo, done)}


def evaluate(f, data, p, coeffs=None) -> dict:
    return {c: figures(f, chain(f, data[(c, "drv")], data[(c, "out")], p, coeffs)) for c in CONDITIONS}


def search(f, data, iterations: int, seed: int = 1):
    coeffs = passives.read_coefficients()
    bounds = [tuple(np.log(L_BOUNDS if n.startswith("l") else C_BOUNDS)) for n in NAMES]

    def cost(z):
        return score(evaluate(f, data, dict(zip(NAMES, np.exp(z))), coeffs))

    r = differential_evolution(cost, bounds, popsize=25, maxiter=iterations, seed=seed, polish=True, tol=1e-6)
    return dict(zip(NAMES, np.exp(r.x).tolist())), float(r.fun)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bayneut.tune",
                                 description="Choose the baluns and tuning capacitors of spice/bayneut.spice against "
                                             "every corner, on each stage's differential two-port from ngspice.")
    ap.add_argument("--core", default=None, help="core netlist (default: the extraction if built, else the schematic)")
    ap.add_argument("--iterations", type=int, default=150)
    ap.add_argument("-j", "--jobs", type=int, default=4)
    a = ap.parse_args(argv)

    core = Path(a.core).resolve() if a.core else (EXTRACTED if EXTRACTED.is_file() else NETLIST / "core.spice")
    print(f"tune: stages in ngspice at {', '.join(CONDITIONS)}, code {CODE}, core {core}", flush=True)
    try:
        f, data = stage_data(core, a.jobs)
        print(f"tune: searching {len(NAMES)} values for the largest least S21 with K >= {K_AIM},"
              f" B1 >= {B1_MIN} and S11 <= {S11_MAX_DB} dB at every condition", flush=True)
        p, cost = search(f, data, a.iterations)
        found = evaluate(f, data, p)
    except (TuneError, ValueError) as e:
        print(str(e), file=sys.stderr)
        return 1

    # Print the pick
    print("picked: " + " ".join(f"{n}={p[n] * (1e12 if n.startswith('l') else 1e15):.3g}{'p' if n.startswith('l') else 'f'}"
                                for n in NAMES))
    print("condition   S21 min/dB  ripple/dB  S11 max/dB  K min  B1 min  (cascade of the stages' data)")
    for c, v in found.items():
        print(f"{c:11s} {v['s21_min_db']:10.2f} {v['ripple_db']:10.2f} {v['s11_max_db']:11.2f} {v['k_min']:6.2f}"
              f" {v['b1_min']:7.3f}")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "choice.json").write_text(json.dumps({"values": p, "score": cost, "core": str(core), "figures": found},
                                                indent=1))
    held = all(v["k_min"] >= K_AIM and v["b1_min"] >= B1_MIN for v in found.values())
    if not held:
        print(f"tune: no choice holds K >= {K_AIM} and B1 >= {B1_MIN} at every condition", file=sys.stderr)
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
