"""Q = 15 passives tests"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bayneut import passives

F_CHECK = np.array([10e9, 79e9, 200e9])

# Take short Lg to large winding
L_VALUES = (30e-12, 1.5e-9)


# Hold Q to 15 (design review, finding R8) within 10 %
def q_ok(q) -> bool:
    return bool(np.all(np.abs(np.asarray(q) / 15.0 - 1.0) <= 0.10))


def ngspice_z(spice_file: Path, tmp: Path, element: str, freqs, after=()) -> np.ndarray:
    """Z in ohm at freqs of element, an instance line on nodes a and 0, from ngspice AC.

    after holds lines placed after the include, as signoff places a run's parameters.
    """
    # Fail rather than skip without ngspice, since the SPICE netlist is half of what is checked.
    ng = shutil.which("ngspice")
    assert ng, "ngspice not found on PATH: the SPICE netlist of the passives cannot be checked"

    # Drive 1 A, write V(a)
    tmp.mkdir(parents=True, exist_ok=True)
    shutil.copy(spice_file, tmp / "passives.spice")
    lines = ["* passives AC check", ".include passives.spice", *after, "i1 0 a dc 0 ac 1", element,
             ".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale"]
    for k, f in enumerate(freqs):
        lines += [f"ac lin 1 {f:.6e} {f:.6e}", f"wrdata z{k}.txt real(v(a)) imag(v(a))"]
    lines += [".endc", ".end", ""]
    (tmp / "q.cir").write_text("\n".join(lines))

    # Run ngspice
    print(f"ngspice AC: {element}")
    run = subprocess.run([ng, "-b", "q.cir"], cwd=tmp, capture_output=True, text=True, timeout=120)

    # Read Z back
    z = []
    for k, f in enumerate(freqs):
        out = tmp / f"z{k}.txt"
        assert out.is_file(), f"ngspice wrote no impedance (rc {run.returncode}):\n{(run.stdout + run.stderr)[-2000:]}"
        fr, zr, zi = (float(v) for v in out.read_text().split()[:3])
        assert abs(fr / f - 1) < 1e-9
        z.append(zr + 1j * zi)
    return np.array(z)


@pytest.mark.parametrize("L", L_VALUES)
def test_model_q_is_15(L):
    q = passives.q_ind(F_CHECK, L)
    assert q_ok(q), f"L = {L}: Q {q} at {F_CHECK / 1e9} GHz"

    # Allow no more loss than Q = 15 from 10 to 200 GHz
    qb = passives.q_ind(np.geomspace(10e9, 200e9, 500), L)
    assert qb.min() >= 15.0 and qb.max() <= 16.5


def test_model_inductance_is_l_at_79ghz():
    for L in L_VALUES:
        z = passives.z_ind(79e9, L)
        assert abs(z.imag / (2 * np.pi * 79e9) / L - 1) < 1e-5


def test_model_rdc_adds_in_series():
    f = F_CHECK
    dz = passives.z_ind(f, 100e-12, rdc=0.3) - passives.z_ind(f, 100e-12)
    assert np.allclose(dz, 0.3 - passives.RDC_MIN, rtol=0, atol=1e-9)
    assert np.allclose(passives.z_ind(0.0, 100e-12, rdc=0.3), 0.3)


@pytest.mark.parametrize("L", L_VALUES)
def test_spice_q_is_15_and_matches_model(L, tmp_path):
    z = ngspice_z(passives.SPICE, tmp_path, f"x1 a 0 ind_q15 L={L:.6e} RDC=0", F_CHECK)
    q = z.imag / z.real
    assert q_ok(q), f"ngspice, L = {L}: Q {q}"
    assert np.allclose(z, passives.z_ind(F_CHECK, L), rtol=1e-6, atol=0)


@pytest.mark.parametrize("q", [13.5, 16.5])
def test_spice_follows_passive_q(q, tmp_path):
    L = 100e-12
    z = ngspice_z(passives.SPICE, tmp_path, f"x1 a 0 ind_q15 L={L:.6e} RDC=0", F_CHECK, [f".param passive_q={q}"])
    assert np.allclose(z, passives.z_ind(F_CHECK, L, q=q), rtol=1e-6, atol=0)

    # Scale Q, keep L at 79 GHz
    ratio = passives.q_ind(F_CHECK, L, q=q) / passives.q_ind(F_CHECK, L)
    assert np.allclose(ratio, q / 15, rtol=0.01), f"Q ratio {ratio} for passive_q = {q}"
    assert abs(passives.z_ind(79e9, L, q=q).imag / (2 * np.pi * 79e9) / L - 1) < 1e-5


def test_passive_q_15_changes_nothing(tmp_path):
    f = np.geomspace(1e9, 200e9, 50)
    assert np.array_equal(passives.z_ind(f, 1e-10, q=15), passives.z_ind(f, 1e-10))
    plain = ngspice_z(passives.SPICE, tmp_path / "plain", "x1 a 0 ind_q15 L=1e-10 RDC=0", F_CHECK)
    named = ngspice_z(passives.SPICE, tmp_path / "named", "x1 a 0 ind_q15 L=1e-10 RDC=0", F_CHECK, [".param passive_q=15"])
    assert np.array_equal(plain, named)


def test_passive_q_13_5_and_16_5_differ(tmp_path):
    low = ngspice_z(passives.SPICE, tmp_path / "low", "x1 a 0 ind_q15 L=1e-10 RDC=0", F_CHECK, [".param passive_q=13.5"])
    high = ngspice_z(passives.SPICE, tmp_path / "high", "x1 a 0 ind_q15 L=1e-10 RDC=0", F_CHECK, [".param passive_q=16.5"])
    assert np.all(low.real / high.real > 1.15)
    assert not np.allclose(low, passives.z_ind(F_CHECK, 1e-10, q=16.5), rtol=1e-3)


def test_balun_follows_passive_q(tmp_path):
    lp = 200e-12
    el = f"x1 a 0 ct s1 s2 0 balun_q15 LP={lp} LS=3e-10 KM=0.75 KH=0 RDCP=0.4 RDCS=0.6"
    z = ngspice_z(passives.SPICE, tmp_path, el, F_CHECK, [".param passive_q=13.5"])
    assert np.allclose(z, passives.z_ind(F_CHECK, lp, rdc=0.4, q=13.5), rtol=1e-6, atol=0)


@pytest.mark.parametrize("q", [0.0, -15.0, float("nan")])
def test_passive_q_must_be_positive(q):
    with pytest.raises(ValueError, match="passive_q"):
        passives.z_ind(F_CHECK, 1e-10, q=q)


def _perturbed(src: Path, dst: Path, factor_r: float, factor_l: float) -> Path:
    """A copy of passives.spice with the sections' q15_r and q15_l scaled."""
    def scale(m):
        k = m.group(1).lower()
        fac = factor_r if k.startswith("q15_r") else (factor_l if k != "q15_l0" else 1.0)
        return f".param {m.group(1)}={float(m.group(2)) * fac:.6e}"
    text = re.sub(r"^\.param\s+(q15_[lr]\d+)\s*=\s*(\S+)\s*$", scale, src.read_text(), flags=re.M | re.I)
    dst.write_text(text)
    return dst


@pytest.mark.parametrize("factor_r,factor_l", [(0.5, 1.0), (0.5, 0.5), (1.0, 0.5)])
def test_check_catches_a_factor_of_two(factor_r, factor_l, tmp_path):
    bad = _perturbed(passives.SPICE, tmp_path / "bad.spice", factor_r, factor_l)

    # Check in SPICE
    z = ngspice_z(bad, tmp_path / "run", "x1 a 0 ind_q15 L=1e-10 RDC=0", F_CHECK)
    assert not q_ok(z.imag / z.real), f"perturbed ladder passed: Q {z.imag / z.real}"

    # Check through the reader
    c = passives.read_coefficients(bad)
    assert not q_ok(passives.q_ind(F_CHECK, 1e-10, coeffs=c))


def test_scaled_resistances_caught_by_model_match(tmp_path):
    # Doubling every r_i only slides the ladder along frequency, which keeps Q near 15 in
    # band (16.5 at 10 GHz) and passes the Q check. Only the match to z_ind catches it.
    bad = _perturbed(passives.SPICE, tmp_path / "bad.spice", 2.0, 1.0)
    z = ngspice_z(bad, tmp_path / "run", "x1 a 0 ind_q15 L=1e-10 RDC=0", F_CHECK)
    assert not np.allclose(z, passives.z_ind(F_CHECK, 1e-10), rtol=1e-3, atol=0)


def test_balun_winding_is_ind_q15_and_coupling_is_km(tmp_path):
    lp, ls, km, kh = 200e-12, 300e-12, 0.8, 0.2
    el = f"x1 a 0 ct s1 s2 0 balun_q15 LP={lp} LS={ls} KM={km} KH={kh} RDCP=0.4 RDCS=0.6"

    # Match the primary to ind_q15 of LP
    z = ngspice_z(passives.SPICE, tmp_path, el, F_CHECK)
    assert np.allclose(z, passives.z_ind(F_CHECK, lp, rdc=0.4), rtol=1e-6, atol=0)
    assert q_ok(passives.q_ind(F_CHECK, lp))

    # Read M from the secondary
    ng = shutil.which("ngspice")
    deck = tmp_path / "m.cir"
    deck.write_text("\n".join(["* balun mutual", ".include passives.spice", "i1 0 a dc 0 ac 1", el,
                               ".control", "set numdgt=12", "ac lin 1 79e9 79e9",
                               "wrdata m.txt imag(v(s1)-v(s2))", ".endc", ".end", ""]))
    print("ngspice AC: balun secondary")
    run = subprocess.run([ng, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert (tmp_path / "m.txt").is_file(), run.stdout + run.stderr
    m = float((tmp_path / "m.txt").read_text().split()[1]) / (2 * np.pi * 79e9)
    assert abs(m / (km * np.sqrt(lp * ls)) - 1) < 1e-3


def test_reader_missing_file(tmp_path):
    with pytest.raises(passives.PassivesFileError, match="not found"):
        passives.read_coefficients(tmp_path / "nowhere.spice")


@pytest.mark.parametrize("edit,msg", [
    (lambda t: re.sub(r"^\.param q15_r3=.*$", "", t, flags=re.M), "missing \\['q15_r3'\\]"),
    (lambda t: re.sub(r"^\.param q15_l2=\S+", ".param q15_l2=0.0536x", t, flags=re.M), "not a number"),
    (lambda t: re.sub(r"^\.param q15_l0=\S+", ".param q15_l0=-0.9", t, flags=re.M), "must be positive"),
    (lambda t: re.sub(r"^\.param q15_r1=", ".param q15_r1 3.5e9 ", t, flags=re.M), "cannot read"),
    (lambda t: re.sub(r"^\.param q15_.*$", "", t, flags=re.M), "incomplete"),
])
def test_reader_garbled_file(tmp_path, edit, msg):
    bad = tmp_path / "garbled.spice"
    bad.write_text(edit(passives.SPICE.read_text()))
    with pytest.raises(passives.PassivesFileError, match=msg):
        passives.read_coefficients(bad)


def test_fit_reproduces_the_file():
    fitted = passives.fit()
    stored = passives.read_coefficients()
    assert set(fitted) == set(stored)

    # Allow for the 6 digits that the file keeps
    for k in stored:
        assert abs(fitted[k] / stored[k] - 1) < 1e-5, k
