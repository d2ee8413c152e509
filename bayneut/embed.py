"""Complex neutralization sweep"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from bayneut import corners, passives, twoport, window

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "embed_half.sp"
SIDES = {"out": ROOT / "benches" / "embed_side_out.sp", "drv": ROOT / "benches" / "embed_side_drv.sp"}
OUT = ROOT / "build" / "embed"

# Hold K >= 1.3 and B1 >= 0.05 at every corner from 70 to 200 GHz. K alone is not enough:
# the first pick held K >= 1.1 with |D| > 1 (B1 < 0), and the amplifier oscillated at fast.
K_AIM = 1.3
K_ALL = 1.0
B1_MIN = 0.05
STABLE_FROM = 70e9

# Keep the output stage's Lg and Ld at least as long as the routing that reaches the pair.
L_MIN = 10e-12

# Gma near Gmax
NEAR_DB = 1.0

# Give Lg and Ld 0.05 ohm of DC resistance, as the short TopMetal2 traces have in spice/bayneut.spice.
RDC_L = 0.05

DIFF = ROOT / "benches" / "embed_diff.sp"
PASSIVES = ROOT / "spice" / "passives.spice"
KIT_MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"

# Fail the spice check where Gma from the equations misses ngspice by more than 0.3 dB
# (design review, finding R3).
BAR_DB = 0.3

# Size cap_cmim by its area term alone while that lands within 1 % of C.
AREA_ONLY_TOL = 0.01

# Ic match to the half deck
BIAS_TOL = 0.005

CHECK_AT = (76e9, 79e9, 81e9)

# Sweep Lg and Ld from a short trace to about half a resonator's worth at 79 GHz, and Cneu
# around the side's Cbc, which Im(Y12) at 79 GHz puts near 14 fF for 8 units.
LG_GRID = np.arange(10e-12, 41e-12, 10e-12)
LD_GRID = np.arange(10e-12, 41e-12, 10e-12)
C_GRID = np.arange(8e-15, 26.25e-15, 0.5e-15)

# Base resistor and the resistor in series with Cneu, in ohm
RB_GRID = (0.0, 1.0, 2.0, 3.0, 4.0, 6.0)
RN_GRID = (0.0, 5.0, 10.0, 15.0, 25.0, 35.0, 50.0)

# Driver: plain crossed Cn1, no Lg or Ld
DRV_GRIDS = {"lg_grid": [0.0], "ld_grid": [0.0], "c_grid": np.arange(3e-15, 12.1e-15, 0.25e-15),
             "rb_grid": (0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0)}


def series_y(z: np.ndarray) -> np.ndarray:
    """Two-port Y of a series impedance z, an array over frequency."""
    y = 1.0 / np.asarray(z, dtype=complex)
    out = np.empty(y.shape + (2, 2), dtype=complex)
    out[..., 0, 0] = y
    out[..., 1, 1] = y
    out[..., 0, 1] = -y
    out[..., 1, 0] = -y
    return out


def crossed_y(y: np.ndarray) -> np.ndarray:
    """Half-circuit Y of an admittance y crossed to the other side, the -1 of Figure 21."""
    # Put +y in all four entries, not -y off the diagonal, since the far side's voltage is
    # the negative of this side's.
    y = np.asarray(y, dtype=complex)
    out = np.empty(y.shape + (2, 2), dtype=complex)
    out[..., :, :] = y[..., None, None]
    return out


# The half circuit is port 1, z1 = Lg, the device ym from base to collector, z2 = Ld, port 2,
# with z3 = Cneu crossed from port 1 to port 2 (Complex Device Neutralization thesis,
# sections 2.1.4 to 2.2.2, Figures 18, 21 and 22). Use the cascade as derived rather than
# as printed, since the printed eq. (2.10) repeats y21z1 where y21z2 belongs and Appendix A
# puts y21m in Y12 where y12m belongs (design review, finding R3).
#
#     det = (y22m + y11z2)(y11m + y22z1) - y12m y21m
#     Y11 = y11z1 - y12z1 y21z1 (y22m + y11z2) / det + y11z3
#     Y22 = y22z2 - y21z2 y12z2 (y11m + y22z1) / det + y22z3
#     Y21 = y21m y21z1 y21z2 / det + y21z3
#     Y12 = y12m y12z1 y12z2 / det + y12z3
#
# Y11 and Y22 multiplied out are the thesis's eq. (2.8) and (2.9).
def half_circuit_y(ym, yz1, yz2, yz3) -> np.ndarray:
    """Eq. (2.8) to (2.11) as derived. All arguments are (..., 2, 2) and broadcast."""
    # Split the two-ports
    ym, yz1, yz2, yz3 = (np.asarray(a, dtype=complex) for a in (ym, yz1, yz2, yz3))
    y11m, y12m, y21m, y22m = ym[..., 0, 0], ym[..., 0, 1], ym[..., 1, 0], ym[..., 1, 1]
    a11, a12, a21, a22 = yz1[..., 0, 0], yz1[..., 0, 1], yz1[..., 1, 0], yz1[..., 1, 1]
    b11, b12, b21, b22 = yz2[..., 0, 0], yz2[..., 0, 1], yz2[..., 1, 0], yz2[..., 1, 1]

    # Eliminate base and collector
    det = (y22m + b11) * (y11m + a22) - y12m * y21m
    shape = np.broadcast_shapes(det.shape, yz3.shape[:-2])
    out = np.empty(shape + (2, 2), dtype=complex)
    out[..., 0, 0] = a11 - a12 * a21 * (y22m + b11) / det + yz3[..., 0, 0]
    out[..., 1, 1] = b22 - b21 * b12 * (y11m + a22) / det + yz3[..., 1, 1]
    out[..., 1, 0] = y21m * a21 * b21 / det + yz3[..., 1, 0]
    out[..., 0, 1] = y12m * a12 * b12 / det + yz3[..., 0, 1]
    return out


_COEFFS = {}


def _coeffs() -> dict:
    """The ladder's coefficients, read once from spice/passives.spice."""
    if not _COEFFS:
        _COEFFS.update(passives.read_coefficients())
    return _COEFFS


def embedded_y(f, ym, lg, ld, cneu, rdc_g=RDC_L, rdc_d=RDC_L, rneu=0.0) -> np.ndarray:
    """The output half circuit with Lg and Ld as the Q = 15 ladder plus DC resistance, and Cneu
    crossed, an ideal capacitor or one with rneu ohm in series. f in Hz, L in H, C in F."""
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * f
    c = _coeffs()

    # Build Lg and Ld. L = 0 leaves the DC resistance alone.
    yz1 = series_y(passives.z_ind(f, lg, rdc_g, c))
    yz2 = series_y(passives.z_ind(f, ld, rdc_d, c))

    # Cross Cneu
    yneu = 1j * w * cneu if rneu == 0 else 1 / (rneu + 1 / (1j * w * cneu))
    yz3 = crossed_y(yneu)
    return half_circuit_y(ym, yz1, yz2, yz3)


def gains(y: np.ndarray) -> dict:
    """Gma, MSG, U, K, B1 and Gmax (power ratios) of Y arrays at 50 ohm."""
    s = twoport.y2s(y)
    g = twoport.figures(s)
    u = g["u"]

    # Take Gmax from U, which nears 4U (Complex Device Neutralization thesis, eq. 2.1 to 2.5)
    gmax = (2 * u - 1) + 2 * np.sqrt(np.maximum(u * (u - 1), 0.0))
    return {"gma": g["gma"], "msg": g["msg"], "u": u, "k": g["k"], "b1": g["b1"], "gmax": gmax}


def db(x):
    with np.errstate(divide="ignore", invalid="ignore"):
        return 10 * np.log10(np.asarray(x, dtype=float))


def run_half(corner: str, workdir: Path, stage: str = "out") -> Path:
    """Run benches/embed_half.sp on the stage's side at corner in ngspice. Returns the Touchstone path."""
    s2p = workdir / "half.s2p"
    text = corners.header(corner) + SIDES[stage].read_text() + DECK.read_text()
    corners.run_ngspice(workdir / "half.sp", text, s2p, f"the {stage} half circuit at {corner}")
    return s2p


def sweep(f, ym_by_corner: dict, band, lg_grid=LG_GRID, ld_grid=LD_GRID, c_grid=C_GRID,
          rb_grid=RB_GRID, rn_grid=RN_GRID, stable_from=STABLE_FROM):
    """Rows (Lg, Ld, Cneu, Rb, Rneu, band-minimum Gma at the first corner, {corner: K min},
    {corner: B1 min}), K and B1 taken from stable_from to the last frequency.

    Gma counts as 0 where it is NaN. Raises ValueError if no point of f lies in band.
    """
    inb = (f >= band[0]) & (f <= band[1])
    if not inb.any():
        raise ValueError("embed: no data points inside the band")
    keep = (f >= min(stable_from, band[0]))
    fk = f[keep]
    stab = fk >= stable_from
    band_k = (fk >= band[0]) & (fk <= band[1])
    c_grid = np.asarray(c_grid)
    names = list(ym_by_corner)
    rows = []
    for rb in rb_grid:
        for rn in rn_grid:
            for lg in lg_grid:
                for ld in ld_grid:
                    # Take every Cneu at once
                    kmins, b1mins, gmin = {}, {}, None
                    for name in names:
                        y = embedded_y(fk, ym_by_corner[name][keep], lg, ld, c_grid[:, None],
                                       rdc_g=RDC_L + rb, rneu=rn)
                        g = gains(y)
                        kmins[name] = np.min(g["k"][:, stab], axis=-1)
                        b1mins[name] = np.min(g["b1"][:, stab], axis=-1)
                        if gmin is None:
                            gm = np.where(np.isnan(g["gma"][:, band_k]), 0.0, g["gma"][:, band_k])
                            gmin = np.min(gm, axis=-1)

                    # Add one row a Cneu
                    for i, c in enumerate(c_grid):
                        rows.append((lg, ld, c, rb, rn, float(gmin[i]), {n: float(kmins[n][i]) for n in names},
                                     {n: float(b1mins[n][i]) for n in names}))
    return rows


def pick(rows, k_aim=K_AIM, k_all=K_ALL, b1_min=B1_MIN, l_min=0.0):
    """The row with the largest band-minimum Gma at the first corner, and the K held.

    The row has K >= k_aim and B1 >= b1_min at every corner, and Lg and Ld of at least l_min.
    Where no row reaches k_aim, the aim steps down in steps of 0.01 to the highest K that
    some row holds at every corner. Returns (row, k_held), or (None, None) where no row
    holds k_all and b1_min at every corner.
    """
    # Keep stable rows
    ok = [r for r in rows if r[0] >= l_min and r[1] >= l_min and r[5] > 0
          and all(k >= k_all for k in r[6].values()) and all(b >= b1_min for b in r[7].values())]
    if not ok:
        return None, None

    # Step the aim down
    reach = max(min(r[6].values()) for r in ok)
    held = k_aim if reach >= k_aim else np.floor(reach * 100) / 100

    # Take the best Gma
    best = max((r for r in ok if min(r[6].values()) >= held), key=lambda r: r[5])
    return best, float(held)


def report(f, ym_by_corner, band, choice, k_held, l_min, out=sys.stdout) -> dict:
    lg, ld, c, rb, rn = choice[:5]
    first = next(iter(ym_by_corner))
    summary = {"lg_h": lg, "ld_h": ld, "cneu_f": c, "rb_ohm": rb, "rneu_ohm": rn, "k_held": k_held, "corners": {}}

    # Print the pick
    print(f"picked network: Lg = {lg * 1e12:.1f} pH, Ld = {ld * 1e12:.1f} pH, Cneu = {c * 1e15:.2f} fF"
          f" with {rn:.0f} ohm in series, base resistor {rb:.0f} ohm (Q = 15 ladder): the largest band-minimum"
          f" Gma at {first} with K >= {k_held:.2f} and B1 >= {B1_MIN} from {STABLE_FROM / 1e9:.0f} to"
          f" {f[-1] / 1e9:.0f} GHz at every corner run; Lg, Ld >= {l_min * 1e12:.0f} pH", file=out)
    if k_held < K_AIM:
        print(f"note: no network of the grid holds K >= {K_AIM} at every corner; the highest K held is {k_held:.2f}",
              file=out)

    # Take the core's wiring off
    wg, wd = window.paths(window.wiring_values())
    print(f"the core's wiring holds {wg * 1e12:.1f} pH of Lg and {wd * 1e12:.1f} pH of Ld at wire_scale 1"
          " (spice/wiring.spice, the larger of the two sides),"
          f" which leaves lumped Lg {(lg - wg) * 1e12:.1f} pH and Ld {(ld - wd) * 1e12:.1f} pH;"
          " the whole chain's window (--window) decides the top level's values", file=out)
    summary["lumped_lg_h"], summary["lumped_ld_h"] = lg - wg, ld - wd

    # Print each corner
    inb = (f >= band[0]) & (f <= band[1])
    stab = f >= STABLE_FROM
    for name, ym in ym_by_corner.items():
        bare = gains(ym)
        g = gains(embedded_y(f, ym, lg, ld, c, rdc_g=RDC_L + rb, rneu=rn))
        b1 = g["b1"]
        near = f[(db(g["gma"]) >= db(g["gmax"]) - NEAR_DB) & (g["k"] >= 1)]
        print(f"\ncorner {name}:  f/GHz  Gma/dB  MSG/dB  U/dB  Gmax/dB  K   (bare device: MSG/dB U/dB K)", file=out)
        for fx in (60e9, 70e9, 76e9, 78.5e9, 81e9, 90e9, 100e9, 150e9, 200e9):
            i = int(np.argmin(abs(f - fx)))
            print(f"  {f[i] / 1e9:6.1f} {db(g['gma'][i]):7.2f} {db(g['msg'][i]):7.2f} {db(g['u'][i]):6.2f}"
                  f" {db(g['gmax'][i]):7.2f} {g['k'][i]:5.2f}   ({db(bare['msg'][i]):5.2f} {db(bare['u'][i]):5.2f}"
                  f" {bare['k'][i]:5.2f})", file=out)

        # Sum up the band
        span = f"{near.min() / 1e9:.1f} to {near.max() / 1e9:.1f} GHz" if near.size else "nowhere"
        gb = np.nan_to_num(g["gma"][inb], nan=0.0)
        print(f"  band: Gma min {db(gb.min()):.2f} dB; from {STABLE_FROM / 1e9:.0f} GHz up: K min"
              f" {g['k'][stab].min():.2f}, B1 min {b1[stab].min():.3f}; Gma within {NEAR_DB} dB of Gmax"
              f" (about 4U) from {span}", file=out)
        summary["corners"][name] = {"gma_band_min_db": float(db(gb.min())), "k_min": float(g["k"][stab].min()),
                                    "b1_min": float(b1[stab].min()),
                                    "u_79_db": float(db(g["u"][int(np.argmin(abs(f - 79e9)))]))}
    return summary


def cmim_terms(cap: str) -> tuple[float, float]:
    """Area term in F/um2 and perimeter term in F/um of the kit's cap_cmim in corner section cap_{cap}."""
    # Read the kit's cards
    models = corners.kit() / KIT_MODELS
    try:
        corner_text = (models / "cornerCAP.lib").read_text()
        card_text = (models / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise RuntimeError(f"embed: the kit's capacitor models can't be read ({error})") from None

    # Find both terms
    section = re.search(rf"(?ims)^\.lib\s+cap_{re.escape(cap)}\s*$(.*?)^\.endl", corner_text)
    area = section and re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([0-9.eE+*-]+)\s*$", section[1])
    perimeter = re.search(r"(?i)\.model\s+cmim_core\s+C\s*\([^)]*\bCJSW\s*=\s*([0-9.eE+-]+)", card_text)
    if not area or not perimeter:
        raise RuntimeError(f"embed: no cap_carea for cap_{cap} or no CJSW of cmim_core in {models}")
    return math.prod(float(x) for x in area[1].split("*")), float(perimeter[1])


def cmim_size(c: float, cap: str) -> dict:
    """Side w = l in um of a square cap_cmim of c farads, at corner section cap_{cap}."""
    area, perimeter = cmim_terms(cap)

    def model(w):
        return area * w * w + 4 * perimeter * w

    # Size by the area term alone, as the project's benches do, unless the perimeter term
    # puts that more than 1 % off C. Then solve the quadratic with both terms.
    plain = math.sqrt(c / area)
    sized = (math.sqrt(4 * perimeter ** 2 + area * c) - 2 * perimeter) / area
    off = model(plain) / c - 1
    w = plain if abs(off) <= AREA_ONLY_TOL else sized
    return {"w_um": w, "c_model_f": model(w), "w_area_only_um": plain, "c_area_only_f": model(plain),
            "area_only_off": off, "perimeter_sized": w != plain, "area_f_um2": area, "perimeter_f_um": perimeter}


def _echoed(log: str, name: str, where: Path) -> float:
    found = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if not found:
        raise RuntimeError(f"embed: no {name} in {where}")
    return float(found[1])


def run_diff(corner: str, workdir: Path, stage: str, lg: float, ld: float, w_um: float, vbe: float, fb,
             rb: float = 0.0, rn: float = 0.0):
    """Run benches/embed_diff.sp with the picked network at corner.

    Returns f, S of shape (N, 4, 4) and the values that the deck echoes.
    """
    # Draw L = 0 as RDC alone
    def series(name, value, extra=0.0):
        if value > 0:
            element = f"x1 a b ind_q15 L={value:.9g} RDC={RDC_L + extra:.9g}"
        else:
            element = f"r1 a b {max(RDC_L + extra, passives.RDC_MIN):.9g}"
        return f".subckt {name} a b\n{element}\n.ends {name}\n"

    # Write the network
    network = "".join([
        f"* picked network: Lg {lg * 1e12:.1f} pH, Ld {ld * 1e12:.1f} pH, Cneu w = l = {w_um:.4f} um\n",
        f'.include "{PASSIVES}"\n',
        series("lg", lg, rb),
        series("ld", ld),
        f".param vbe0={vbe:.9g} wneu={w_um * 1e-6:.9g} rneu_s={max(rn, passives.RDC_MIN):.9g}\n",
        f".param sp_n={len(fb)} sp_f1={fb[0]:.12g} sp_f2={fb[-1]:.12g}\n",
    ])

    # Run both sides
    text = corners.header(corner) + SIDES[stage].read_text() + network + DIFF.read_text()
    table = workdir / "diff_s.txt"
    log = corners.run_ngspice(workdir / "diff.sp", text, table, f"the {stage} stage with its network at {corner}")

    # Read the results
    where = workdir / "diff.log"
    echoed = {name: _echoed(log, name, where) for name in ("diff_ic_p_ma", "diff_ic_n_ma", "diff_cneu_ff", "diff_rneu_ohm")}
    f, s = twoport.read_wrdata(table, 4)
    return f, s, echoed


def spice_check(corner: str, f, ym, band, choice, stage: str, workdir: Path, out=sys.stdout) -> dict:
    """Gma and K of the picked network from the equations and from ngspice on both sides drawn out.

    Raises RuntimeError where the run can't be made or doesn't match the half deck's bias,
    frequencies or Cneu.
    """
    lg, ld, c, rb, rn = choice[:5]
    inb = (f >= band[0]) & (f <= band[1])
    fb = f[inb]

    # Take the half deck's bias
    log_path = workdir / "half.log"
    if not log_path.is_file():
        raise RuntimeError(f"embed: spice check at {corner}: no {log_path} to take the bias from")
    half_log = log_path.read_text()
    vbe = _echoed(half_log, "half_vbe_v", log_path)
    ic_half = _echoed(half_log, "half_ic_ma", log_path)

    # Size Cneu, run both sides
    size = cmim_size(c, corners.load()[corner]["cap"])
    fs, s4, echoed = run_diff(corner, workdir, stage, lg, ld, size["w_um"], vbe, fb, rb, rn)

    # Check frequencies, bias, Cneu
    if fs.shape != fb.shape or not np.allclose(fs, fb, rtol=1e-9, atol=0):
        raise RuntimeError(f"embed: spice check at {corner}: ngspice swept other frequencies than the half circuit's band")
    for side in ("p", "n"):
        ic = echoed[f"diff_ic_{side}_ma"]
        if abs(ic / ic_half - 1) > BIAS_TOL:
            raise RuntimeError(f"embed: spice check at {corner}: side {side} at {ic:.4f} mA, the half deck at {ic_half:.4f} mA")
    if abs(echoed["diff_cneu_ff"] * 1e-15 / size["c_model_f"] - 1) > 1e-3:
        raise RuntimeError(f"embed: spice check at {corner}: cap_cmim is {echoed['diff_cneu_ff']:.3f} fF in ngspice,"
                           f" {size['c_model_f'] * 1e15:.3f} fF by the kit's card")

    # Compare with the differential mode
    sdd = twoport.mixed_mode(s4, plus=(0, 1), minus=(2, 3))["dd"]
    spice = twoport.figures(sdd)
    eq = gains(embedded_y(fb, ym[inb], lg, ld, c, rdc_g=RDC_L + rb, rneu=rn))
    eq_r = gains(embedded_y(fb, ym[inb], lg, ld, c, rdc_g=RDC_L + rb, rneu=rn + echoed["diff_rneu_ohm"]))
    gma_eq, gma_spice, gma_eq_r = db(eq["gma"]), db(spice["gma"]), db(eq_r["gma"])
    with np.errstate(invalid="ignore"):
        diff = np.nan_to_num(np.abs(gma_spice - gma_eq), nan=np.inf)
        diff_r = np.nan_to_num(np.abs(gma_spice - gma_eq_r), nan=np.inf)
    worst = int(np.argmax(diff))
    k_worst = float(np.max(np.abs(spice["k"] - eq["k"])))

    # Print the setup
    print(f"\nspice check at {corner}: both sides in ngspice ({DIFF.name}), 50 ohm ports on the Lg and Ld outer"
          f" nodes, Sdd at 100 ohm against the equations on the half circuit's data", file=out)
    print(f"  bias: Vbe {vbe:.6f} V from the half deck's search; Ic {echoed['diff_ic_p_ma']:.3f} and"
          f" {echoed['diff_ic_n_ma']:.3f} mA a side (half deck {ic_half:.3f} mA)", file=out)
    if size["perimeter_sized"]:
        print(f"  Cneu: cap_cmim w = l = {size['w_um']:.3f} um, {echoed['diff_cneu_ff']:.2f} fF in the model;"
              f" sized with the perimeter term ({size['perimeter_f_um'] * 1e18:.0f} aF/um), since w = l ="
              f" {size['w_area_only_um']:.3f} um from the area term alone gives {size['c_area_only_f'] * 1e15:.2f} fF,"
              f" {100 * size['area_only_off']:+.1f} % off {c * 1e15:.1f} fF", file=out)
    else:
        print(f"  Cneu: cap_cmim w = l = {size['w_um']:.3f} um, {echoed['diff_cneu_ff']:.2f} fF in the model", file=out)

    # Print the comparison
    print("   f/GHz  Gma eq/dB  Gma ngspice/dB  diff/dB   K eq  K ngspice", file=out)
    for fx in CHECK_AT:
        i = int(np.argmin(abs(fb - fx)))
        print(f"  {fb[i] / 1e9:6.1f} {gma_eq[i]:10.3f} {gma_spice[i]:15.3f} {gma_spice[i] - gma_eq[i]:8.3f}"
              f" {eq['k'][i]:6.3f} {spice['k'][i]:10.3f}", file=out)
    i79 = int(np.argmin(abs(fb - 79e9)))
    print(f"spice check at {corner}: Gma {fb[i79] / 1e9:.0f} GHz equations {gma_eq[i79]:.3f} dB, ngspice"
          f" {gma_spice[i79]:.3f} dB, difference {gma_spice[i79] - gma_eq[i79]:+.3f} dB", file=out)
    print(f"spice check at {corner}: largest Gma difference from {fb[0] / 1e9:.1f} to {fb[-1] / 1e9:.1f} GHz"
          f" {diff[worst]:.3f} dB at {fb[worst] / 1e9:.1f} GHz (bar {BAR_DB} dB, design review, finding R3);"
          f" largest K difference {k_worst:.4f}", file=out)
    print(f"  cap_cmim is not an ideal capacitor: it has {echoed['diff_rneu_ohm'] * 1e3:.0f} mohm in series;"
          f" with that in the equations the largest Gma difference is {diff_r.max():.3f} dB", file=out)

    # Judge against the bar
    passed = bool(diff.max() <= BAR_DB)
    if passed:
        print(f"spice check at {corner}: PASS", file=out)
    else:
        print(f"spice check at {corner}: FAIL, the equations miss the SPICE circuit by more than {BAR_DB} dB", file=out)
    return {"corner": corner, "pass": passed, "bar_db": BAR_DB, "gma_diff_max_db": float(diff.max()),
            "gma_diff_max_f_hz": float(fb[worst]), "k_diff_max": k_worst, "vbe_v": vbe,
            "cneu_w_um": size["w_um"], "cneu_model_ff": echoed["diff_cneu_ff"],
            "at": {f"{fb[i] / 1e9:.1f}": {"gma_eq_db": float(gma_eq[i]), "gma_spice_db": float(gma_spice[i]),
                                          "k_eq": float(eq["k"][i]), "k_spice": float(spice["k"][i])}
                   for i in (int(np.argmin(abs(fb - fx))) for fx in CHECK_AT)}}


EPILOG = """\
It runs benches/embed_half.sp, one side of the stage's pair at its bias, in ngspice at each
corner named, unless --touchstone gives the files, and sweeps Lg, Ld, Cneu, the resistor in
series with Cneu and the base resistor over the half-circuit equations (no Lg or Ld for the
driver). At each corner it prints Gma, MSG, U, Gmax and K with the bare side's MSG, U and K
beside them, and where the embedded Gma comes within 1 dB of Gmax (about 4U). The network it
picks has the largest band-minimum Gma at the first corner (slow by default) with K >= 1.3
and B1 >= 0.05 from 70 to 200 GHz at every corner run. Where no network holds 1.3, it aims
at the highest K that one holds, rounded down to 0.01.

The half circuit's Lg and Ld are the whole network from the Cneu node to the pair, the
core's wiring (spice/wiring.spice) included. With --window it runs the whole chain instead,
cut at Lg, Ld and the wiring (bayneut.window), and prints K, S11 and S21 against
wire_scale and the stable stretches of wire_scale, lumped Lg and lumped Ld at fast and
skew_under, nominal die and 20 dies; it exits 1 unless wire_scale 0.5 to 2 is stable on
every die.

It then simulates the pick at the first corner with both sides drawn out in
benches/embed_diff.sp, Lg and Ld as ind_q15, Cneu as the kit's cap_cmim, and reduces that
four-port to its differential mode. It exits 1 if Gma there misses the equations by more
than 0.3 dB anywhere in the band (design review, finding R3). The pick and the check's
figures go to build/embed/choice_STAGE.json.
"""


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bayneut.embed",
                                 description="Pick the neutralization network of a differential npn13G2 pair "
                                             "over the band and check it in ngspice.",
                                 epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--band", nargs=2, type=float, required=True, metavar=("F1", "F2"), help="band edges in Hz")
    ap.add_argument("--q", type=float, required=True, help="inductor Q; must be the ladder's (spice/passives.spice)")
    ap.add_argument("--corners", nargs="+", default=["slow", "tt", "fast", "skew_under"],
                    help="first one picks the gain; K is held at all")
    ap.add_argument("--stage", choices=["out", "drv"], default="out",
                    help="out: the output stage, Lg, Ld and Cneu swept; drv: the driver, plain crossed Cn1 (Lg = Ld = 0)")
    ap.add_argument("--touchstone", nargs="+", metavar="S2P",
                    help="use these half-circuit files (one per corner, same order) instead of running ngspice")
    ap.add_argument("--window", action="store_true",
                    help="report the whole chain's stability window in wire_scale, Lg and Ld at fast and skew_under"
                         " on the nominal die and 20 dies instead (bayneut.window)")
    ap.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at once for --window")
    a = ap.parse_args(argv)

    # Refuse another Q
    if abs(a.q - 15.0) > 1e-9:
        print(f"embed: the ladder in spice/passives.spice is fitted for Q = 15 (+-10 %), not {a.q}",
              file=sys.stderr)
        return 2
    band = (min(a.band), max(a.band))
    if a.window:
        if tuple(band) != window.BAND:
            print(f"embed: the window is judged from {window.BAND[0] / 1e9:g} to {window.BAND[1] / 1e9:g} GHz,"
                  " as the sp rows are", file=sys.stderr)
            return 2
        return window.run_all(["fast", "skew_under"], 20, window.CODE, window.EXTRACTED, a.jobs)

    # Read or run the half circuits
    try:
        if a.touchstone:
            if len(a.touchstone) != len(a.corners):
                raise ValueError("embed: give one Touchstone file per corner")
            files = dict(zip(a.corners, map(Path, a.touchstone)))
        else:
            files = {c: run_half(c, OUT / a.stage / c, a.stage) for c in a.corners}
        nets = {c: twoport.read_touchstone(p) for c, p in files.items()}
    except (RuntimeError, ValueError, KeyError, FileNotFoundError) as e:
        print(str(e), file=sys.stderr)
        return 1

    # Check the frequencies agree and reach the band
    f = next(iter(nets.values())).f
    for c, n in nets.items():
        if n.f.shape != f.shape or not np.allclose(n.f, f):
            print(f"embed: {c}'s frequencies differ from the first corner's", file=sys.stderr)
            return 1
    if not ((f >= band[0]) & (f <= band[1])).any():
        print(f"embed: no data point lies in the band {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz"
              f" ({f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz in the data)", file=sys.stderr)
        return 1

    # Sweep and pick
    ym = {c: n.y for c, n in nets.items()}
    grids = {} if a.stage == "out" else DRV_GRIDS
    l_min = L_MIN if a.stage == "out" else 0.0
    choice, held = pick(sweep(f, ym, band, **grids), l_min=l_min)
    if choice is None:
        print(f"embed: no network in the grid keeps K >= {K_ALL} and B1 >= {B1_MIN} from {STABLE_FROM / 1e9:.0f} GHz up"
              f" at every corner", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    summary = report(f, ym, band, choice, held, l_min)
    summary["stage"] = a.stage

    # Check the pick in ngspice
    first = a.corners[0]
    workdir = OUT / a.stage / first
    try:
        if a.touchstone:
            run_half(first, workdir, a.stage)
        summary["spice_check"] = spice_check(first, f, ym[first], band, choice, a.stage, workdir)
    except (RuntimeError, ValueError, KeyError) as e:
        summary["spice_check"] = {"corner": first, "pass": False, "error": str(e)}
        print(f"spice check at {first}: FAIL, it could not run: {e}", file=sys.stderr)

    # Save the summary
    (OUT / f"choice_{a.stage}.json").write_text(json.dumps(summary, indent=1))
    return 0 if summary["spice_check"]["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
