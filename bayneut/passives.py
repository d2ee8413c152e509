"""Q = 15 inductor model"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Read the ladder back from the SPICE file, so that z_ind is element for element the
# ind_q15 subcircuit that the benches simulate.
SPICE = ROOT / "spice" / "passives.spice"

# Fit a little above Q = 15 (design review, finding R8), so that the ripple never dips below 15.
Q_TARGET = 15.1

# Band with 10 % margins
F_FIT = (9e9, 220e9)

# L is the inductance at the band's centre, not at DC
F_NORM = 79e9

# Use 4 sections, which hold the Q ripple to 0.1 % where 3 leave 0.6 %.
N_SECTIONS = 4

# SPICE has no zero resistor, so an RDC below this many ohms is taken as this.
RDC_MIN = 1e-6

# The Q that passive_q names when the ladder is left as fitted
Q_NOMINAL = 15.0

_PARAM = re.compile(r"^\s*\.param\s+(q15_[lr]\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class PassivesFileError(ValueError):
    """spice/passives.spice is missing, or its ladder coefficients are incomplete or garbled."""


def _ladder(f, l0, ls, rs):
    """Z of the ladder normalised to 1 H, without RDC, at frequencies f in Hz."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = s * l0
    for li, ri in zip(ls, rs):
        z = z + ri * s * li / (ri + s * li)
    return z


def fit(n_sections: int = N_SECTIONS, q: float = Q_TARGET, band=F_FIT,
        f_norm: float = F_NORM, npts: int = 200) -> dict[str, float]:
    """Fit the ladder to constant Q over band, in Hz.

    Returns q15_l0, q15_l1.. and q15_r1.. (ohm per henry), scaled so that the ladder is
    1 H at f_norm. Raises RuntimeError if the fit does not converge.
    """
    from scipy.optimize import least_squares

    f = np.geomspace(band[0], band[1], npts)
    n = n_sections

    # Fit log(Q/q) with l0 held at 1
    def res(p):
        z = _ladder(f, 1.0, np.exp(p[:n]), np.exp(p[n:]))
        return np.log(z.imag / z.real / q)

    # Start with spread corners
    l_init = np.full(n, 0.1)
    w_corner = 2 * np.pi * np.geomspace(5e9, 400e9, n)
    p0 = np.concatenate([np.log(l_init), np.log(w_corner * l_init)])

    # Solve
    sol = least_squares(res, p0, method="lm", xtol=1e-15, ftol=1e-15, max_nfev=20000)
    if not sol.success:
        raise RuntimeError(f"passives: ladder fit did not converge: {sol.message}")

    # Sort sections by corner frequency
    ls, rs = np.exp(sol.x[:n]), np.exp(sol.x[n:])
    order = np.argsort(rs / ls)
    ls, rs = ls[order], rs[order]

    # Scale to 1 H at f_norm, which leaves Q unchanged
    scale = _ladder(f_norm, 1.0, ls, rs).imag / (2 * np.pi * f_norm)
    out = {"q15_l0": 1.0 / scale}
    for i, (li, ri) in enumerate(zip(ls, rs), start=1):
        out[f"q15_l{i}"] = li / scale
    for i, ri in enumerate(rs, start=1):
        out[f"q15_r{i}"] = ri / scale
    return out


def read_coefficients(path: Path | str = SPICE) -> dict[str, float]:
    """The ladder's coefficients from the .param q15_* lines of a SPICE file.

    Raises PassivesFileError if the file is missing, if a q15_ line is not a positive
    number, or if q15_l0 with a matching set q15_l1..N and q15_r1..N is not all there.
    """
    path = Path(path)
    if not path.is_file():
        raise PassivesFileError(f"passives: {path} not found (the Q = 15 ladder's coefficients live there)")

    # Parse the q15_ lines
    vals: dict[str, float] = {}
    for no, line in enumerate(path.read_text().splitlines(), start=1):
        if not re.match(r"^\s*\.param\s+q15_", line, re.IGNORECASE):
            continue
        m = _PARAM.match(line)
        if not m:
            raise PassivesFileError(f"passives: {path}:{no}: cannot read {line.strip()!r} "
                                    "(expected '.param q15_lN=NUMBER' or '.param q15_rN=NUMBER')")
        name = m.group(1).lower()
        try:
            v = float(m.group(2))
        except ValueError:
            raise PassivesFileError(f"passives: {path}:{no}: {name} = {m.group(2)!r} is not a number") from None
        if not np.isfinite(v) or v <= 0:
            raise PassivesFileError(f"passives: {path}:{no}: {name} = {v} must be positive")
        if name in vals:
            raise PassivesFileError(f"passives: {path}:{no}: {name} given twice")
        vals[name] = v

    # Check the set is complete
    n = sum(1 for k in vals if k.startswith("q15_r"))
    want = {"q15_l0"} | {f"q15_l{i}" for i in range(1, n + 1)} | {f"q15_r{i}" for i in range(1, n + 1)}
    if n == 0 or set(vals) != want:
        missing = sorted(want - set(vals)) or (["q15_r1"] if n == 0 else [])
        extra = sorted(set(vals) - want)
        raise PassivesFileError(f"passives: {path}: incomplete ladder coefficients; "
                                f"missing {missing or 'none'}, unexpected {extra or 'none'}")
    return vals


def _split(c: dict[str, float]):
    n = sum(1 for k in c if k.startswith("q15_r"))
    return (c["q15_l0"], [c[f"q15_l{i}"] for i in range(1, n + 1)],
            [c[f"q15_r{i}"] for i in range(1, n + 1)])


def z_ind(f, L: float, rdc: float = 0.0, coeffs: dict[str, float] | None = None,
          q: float = Q_NOMINAL) -> np.ndarray:
    """Impedance in ohm of ind_q15 at frequencies f in Hz.

    L in henry is the inductance at 79 GHz. The DC inductance is larger, L times the sum
    of the q15_l shares. rdc is the DC resistance in ohm. q is the SPICE file's passive_q:
    the sections are scaled by 15/q and the main inductance takes up what they no longer
    hold at 79 GHz, as ind_q15 does.
    """
    c = read_coefficients() if coeffs is None else coeffs
    l0, ls, rs = _split(c)
    if not (np.isfinite(q) and q > 0):
        raise ValueError(f"passives: passive_q = {q} must be a positive number")

    # Scale the loss
    scale = Q_NOMINAL / q
    l0 = l0 + (1 - scale) * (1 - l0)
    ls, rs = [scale * li for li in ls], [scale * ri for ri in rs]
    return max(rdc, RDC_MIN) + L * _ladder(f, l0, ls, rs)


def q_ind(f, L: float, rdc: float = 0.0, coeffs: dict[str, float] | None = None,
          q: float = Q_NOMINAL) -> np.ndarray:
    """Q = Im Z / Re Z of ind_q15 at frequencies f in Hz."""
    z = z_ind(f, L, rdc, coeffs, q)
    return z.imag / z.real


def _report(c: dict[str, float]) -> str:
    # Take Q over the band
    l0, ls, rs = _split(c)
    f = np.geomspace(10e9, 200e9, 400)
    z = _ladder(f, l0, ls, rs)
    q = z.imag / z.real

    # Write the .param lines
    lines = [f"* fitted by `python -m bayneut.passives --fit`: {len(ls)} sections, "
             f"Q within {q.min():.3f} to {q.max():.3f} from 10 to 200 GHz, "
             f"L(79 GHz) = 1, L(DC) = {l0 + sum(ls):.4f}"]
    lines.append(f".param q15_l0={c['q15_l0']:.6e}")
    for i in range(1, len(ls) + 1):
        fc = c[f"q15_r{i}"] / c[f"q15_l{i}"] / (2 * np.pi)
        lines.append(f"* section {i}: corner r/(2 pi l) = {fc / 1e9:.2f} GHz")
        lines.append(f".param q15_l{i}={c[f'q15_l{i}']:.6e}")
        lines.append(f".param q15_r{i}={c[f'q15_r{i}']:.6e}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(
        prog="python -m bayneut.passives",
        description="Fit the R-L ladder of the Q = 15 inductor ind_q15, or print the Q of the "
                    "ladder in spice/passives.spice.")
    ap.add_argument("--fit", action="store_true", help="fit the ladder and print its .param lines")
    ap.add_argument("--sections", type=int, default=N_SECTIONS,
                    help=f"sections in the fitted ladder (default {N_SECTIONS})")
    ap.add_argument("--q", action="store_true", help="print Q at 10, 79 and 200 GHz from spice/passives.spice")
    a = ap.parse_args(argv)

    # Fit
    if a.fit:
        print(_report(fit(a.sections)))

    # Print Q from the file
    if a.q or not a.fit:
        c = read_coefficients()
        for f in (10e9, 79e9, 200e9):
            print(f"Q({f / 1e9:g} GHz) = {float(q_ind(f, 1.0, 0.0, c)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
