"""The lumped Q = 15 inductor of the design review, finding R8, shared by SPICE and `embed`.

A winding is a main inductance in series with a few sections of (R_i parallel L_i), an
R-L ladder fitted to constant Q, then the winding's DC resistance:

    Z(f) = RDC + s L l0 + sum_i (L r_i)(s L l_i) / (L r_i + s L l_i),   s = j 2 pi f

With L = 1 H the ladder's coefficients are fixed numbers: l0 and l_i are shares of L,
r_i are ohm per henry. L is the winding's inductance Im(Z)/(2 pi f) at 79 GHz (the
band's centre); the DC inductance is L (l0 + sum l_i). Q = Im(Z)/Re(Z) of the ladder
alone stays within 15 and 15.2 from 10 to 200 GHz (never more loss than Q = 15 there)
and rises outside that band, as a real winding's does.

One source of truth: the coefficients live as .param lines in spice/passives.spice.
`python -m bayneut.passives --fit` runs the fit and prints those lines; this module
reads them back from the SPICE file, so `z_ind` is exactly the SPICE circuit ind_q15.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice" / "passives.spice"

Q_TARGET = 15.1        # fitted a little above 15 so the ripple never dips below 15
F_FIT = (9e9, 220e9)   # fit band: 10 to 200 GHz with a 10 % margin either side
F_NORM = 79e9          # L is the inductance at this frequency
N_SECTIONS = 4         # ripple: 3 sections +-0.6 %, 4 sections +-0.1 %
RDC_MIN = 1e-6         # ohm; SPICE has no zero resistor, so RDC below this is this

_PARAM = re.compile(r"^\s*\.param\s+(q15_[lr]\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class PassivesFileError(ValueError):
    """spice/passives.spice is missing, or its ladder coefficients are incomplete or garbled."""


def _ladder(f, l0, ls, rs):
    """Z of the ladder normalised to 1 H (no RDC), at frequencies f in Hz."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = s * l0
    for li, ri in zip(ls, rs):
        z = z + ri * s * li / (ri + s * li)
    return z


def fit(n_sections: int = N_SECTIONS, q: float = Q_TARGET, band=F_FIT,
        f_norm: float = F_NORM, npts: int = 200) -> dict[str, float]:
    """Least-squares fit of the ladder to constant Q over band; returns the coefficients.

    Residual: log(Q(f)/q) on a log-spaced grid. The overall scale is free (it does not
    change Q): the fit holds l0 = 1, then everything is scaled so that
    Im Z / (2 pi f_norm) = 1 H. Keys: q15_l0, q15_l1.., q15_r1.. (ohm per henry).
    """
    from scipy.optimize import least_squares

    f = np.geomspace(band[0], band[1], npts)
    n = n_sections

    def res(p):
        z = _ladder(f, 1.0, np.exp(p[:n]), np.exp(p[n:]))
        return np.log(z.imag / z.real / q)

    # start: equal shares, corner frequencies r_i/(2 pi l_i) spread from 5 to 400 GHz
    l_init = np.full(n, 0.1)
    w_corner = 2 * np.pi * np.geomspace(5e9, 400e9, n)
    p0 = np.concatenate([np.log(l_init), np.log(w_corner * l_init)])
    sol = least_squares(res, p0, method="lm", xtol=1e-15, ftol=1e-15, max_nfev=20000)
    if not sol.success:
        raise RuntimeError(f"passives: ladder fit did not converge: {sol.message}")
    ls, rs = np.exp(sol.x[:n]), np.exp(sol.x[n:])
    order = np.argsort(rs / ls)                    # sections from low to high corner
    ls, rs = ls[order], rs[order]
    scale = _ladder(f_norm, 1.0, ls, rs).imag / (2 * np.pi * f_norm)
    out = {"q15_l0": 1.0 / scale}
    for i, (li, ri) in enumerate(zip(ls, rs), start=1):
        out[f"q15_l{i}"] = li / scale
    for i, ri in enumerate(rs, start=1):
        out[f"q15_r{i}"] = ri / scale
    return out


def read_coefficients(path: Path | str = SPICE) -> dict[str, float]:
    """The ladder's coefficients from the .param q15_* lines of spice/passives.spice.

    Raises PassivesFileError if the file is missing, if a q15_ line does not parse as a
    positive number, or if q15_l0 and a matching set q15_l1..N, q15_r1..N are not all there.
    """
    path = Path(path)
    if not path.is_file():
        raise PassivesFileError(f"passives: {path} not found (the Q = 15 ladder's coefficients live there)")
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


def z_ind(f, L: float, rdc: float = 0.0, coeffs: dict[str, float] | None = None) -> np.ndarray:
    """Complex impedance (ohm) of ind_q15 with inductance L (H) and DC resistance rdc (ohm)
    at frequencies f (Hz): the same circuit, element for element, as spice/passives.spice."""
    c = read_coefficients() if coeffs is None else coeffs
    l0, ls, rs = _split(c)
    return max(rdc, RDC_MIN) + L * _ladder(f, l0, ls, rs)


def q_ind(f, L: float, rdc: float = 0.0, coeffs: dict[str, float] | None = None) -> np.ndarray:
    """Q = Im Z / Re Z of ind_q15 at frequencies f (Hz)."""
    z = z_ind(f, L, rdc, coeffs)
    return z.imag / z.real


def _report(c: dict[str, float]) -> str:
    l0, ls, rs = _split(c)
    f = np.geomspace(10e9, 200e9, 400)
    z = _ladder(f, l0, ls, rs)
    q = z.imag / z.real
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
    ap = argparse.ArgumentParser(prog="python -m bayneut.passives", description=__doc__.splitlines()[0])
    ap.add_argument("--fit", action="store_true", help="fit the ladder and print its .param lines")
    ap.add_argument("--sections", type=int, default=N_SECTIONS)
    ap.add_argument("--q", action="store_true", help="print Q at 10, 79 and 200 GHz from spice/passives.spice")
    a = ap.parse_args(argv)
    if a.fit:
        print(_report(fit(a.sections)))
    if a.q or not a.fit:
        c = read_coefficients()
        for f in (10e9, 79e9, 200e9):
            print(f"Q({f / 1e9:g} GHz) = {float(q_ind(f, 1.0, 0.0, c)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
