"""Half-circuit equation tests"""
from pathlib import Path

import numpy as np
import pytest

from bayneut import embed, nodal, passives

CASES = Path(__file__).resolve().parent / "cases"
RNG = np.random.default_rng(20261222)
F = np.array([10e9, 40e9, 79e9, 150e9])


def random_device(n):
    """A made-up active two-port with passive-looking Y11 and Y22, a large Y21 and a small Y12."""
    y = np.empty((n, 2, 2), complex)
    y[:, 0, 0] = RNG.uniform(1e-3, 1e-2, n) + 1j * RNG.uniform(5e-3, 4e-2, n)
    y[:, 1, 1] = RNG.uniform(1e-4, 3e-3, n) + 1j * RNG.uniform(2e-3, 2e-2, n)
    y[:, 1, 0] = RNG.uniform(0.1, 0.3, n) * np.exp(-1j * RNG.uniform(0.2, 1.0, n))
    y[:, 0, 1] = -RNG.uniform(1e-4, 1e-3, n) - 1j * RNG.uniform(1e-3, 8e-3, n)
    return y


def differential_solve(ym, z1, z2, y3):
    """The differential-mode half-circuit Y at (A, D) of both sides drawn out.

    Each side has Z1 from A to B, the device from B to C and Z2 from C to D, and y3 runs from
    A+ to D- and from A- to D+.
    """
    y4 = nodal.crossed_pair_y(ym, z1, z2, y3)

    # Drive +v on the p side and -v on the n side, and take the current into the p side's ports
    half = np.empty((len(F), 2, 2), complex)
    half[:, 0, 0] = y4[:, 0, 0] - y4[:, 0, 2]
    half[:, 0, 1] = y4[:, 0, 1] - y4[:, 0, 3]
    half[:, 1, 0] = y4[:, 1, 0] - y4[:, 1, 2]
    half[:, 1, 1] = y4[:, 1, 1] - y4[:, 1, 3]
    return half


# Hold the corrected eq. 2.8 to 2.11 to a nodal solve (design review, finding R3)
@pytest.mark.parametrize("trial", range(5))
def test_half_circuit_equals_nodal_solve(trial):
    ym = random_device(len(F))
    z1 = RNG.uniform(0.5, 5) + 1j * RNG.uniform(5, 80, len(F))
    z2 = RNG.uniform(0.5, 5) + 1j * RNG.uniform(5, 80, len(F))
    y3 = 1j * 2 * np.pi * F * RNG.uniform(5e-15, 40e-15)
    got = embed.half_circuit_y(ym, embed.series_y(z1), embed.series_y(z2), embed.crossed_y(y3))
    want = differential_solve(ym, z1, z2, y3)
    assert np.allclose(got, want, rtol=1e-9, atol=0)


def test_printed_eq_2_10_is_caught():
    # Use unequal Lg and Ld, so that the nodal solve tells the thesis's printed Y21, which
    # repeats y21z1 where y21z2 belongs, from the right one.
    ym = random_device(len(F))
    z1 = 1 + 1j * 2 * np.pi * F * 30e-12
    z2 = 2 + 1j * 2 * np.pi * F * 70e-12
    y1, y2 = embed.series_y(z1), embed.series_y(z2)

    # Build the printed Y21
    det = (ym[:, 1, 1] + y2[:, 0, 0]) * (ym[:, 0, 0] + y1[:, 1, 1]) - ym[:, 0, 1] * ym[:, 1, 0]
    printed = ym[:, 1, 0] * y1[:, 1, 0] * y1[:, 1, 0] / det

    # Tell it from the solve
    want = differential_solve(ym, z1, z2, 0 * F)[:, 1, 0]
    assert not np.allclose(printed, want, rtol=1e-3)


def test_crossed_cap_sign():
    # Expect +jwC in the half circuit's Y12 from a crossed capacitor, where a plain feedback
    # capacitor would add -jwC.
    y3 = 1j * 2 * np.pi * F * 20e-15
    idle = np.zeros((len(F), 2, 2), complex) + 1e-12
    got = differential_solve(idle, 1e-6 + 0 * F, 1e-6 + 0 * F, y3)[:, 0, 1]
    assert np.allclose(got, y3, rtol=1e-4)
    assert np.allclose(embed.crossed_y(y3)[:, 0, 1], got, rtol=1e-4)


def test_embedded_y_uses_the_q15_ladder():
    ym = random_device(len(F))
    lg, ld, c = 37e-12, 61e-12, 19e-15
    got = embed.embedded_y(F, ym, lg, ld, c)
    want = differential_solve(ym, passives.z_ind(F, lg, embed.RDC_L), passives.z_ind(F, ld, embed.RDC_L),
                              1j * 2 * np.pi * F * c)
    assert np.allclose(got, want, rtol=1e-9)


def test_cli_fails_on_missing_touchstone(tmp_path, capsys):
    rc = embed.main(["--band", "76e9", "81e9", "--q", "15", "--corners", "tt",
                     "--touchstone", str(tmp_path / "nothing.s2p")])
    assert rc != 0


def test_cli_fails_on_garbled_touchstone(tmp_path):
    bad = tmp_path / "bad.s2p"
    bad.write_text("# Hz S RI R 50\n1e9 0.1 0.2 banana 0.4\n")
    rc = embed.main(["--band", "76e9", "81e9", "--q", "15", "--corners", "tt", "--touchstone", str(bad)])
    assert rc != 0


def test_cli_fails_on_a_negative_frequency(capsys):
    rc = embed.main(["--band", "76e9", "81e9", "--q", "15", "--corners", "tt",
                     "--touchstone", str(CASES / "negative_frequency.s2p")])
    assert rc == 1
    assert "negative frequency" in capsys.readouterr().err


def test_cli_fails_on_a_band_without_data(capsys):
    rc = embed.main(["--band", "76e9", "81e9", "--q", "15", "--corners", "tt",
                     "--touchstone", str(CASES / "below_band.s2p")])
    assert rc == 1
    assert "no data point lies in the band 76 to 81 GHz" in capsys.readouterr().err


def test_cli_refuses_another_q(tmp_path):
    rc = embed.main(["--band", "76e9", "81e9", "--q", "10", "--corners", "tt",
                     "--touchstone", str(tmp_path / "x.s2p")])
    assert rc == 2


def test_pick_refuses_a_row_whose_b1_is_negative():
    # Row layout: Lg, Ld, Cneu, Rb, Rneu, Gma at the first corner, K by corner, B1 by corner
    unstable = (10e-12, 10e-12, 20e-15, 0.0, 0.0, 40.0, {"slow": 2.0, "fast": 1.8}, {"slow": 0.3, "fast": -1.1})
    stable = (10e-12, 10e-12, 15e-15, 6.0, 35.0, 8.0, {"slow": 1.5, "fast": 1.4}, {"slow": 0.3, "fast": 0.2})
    for rows in ([unstable, stable], [stable, unstable]):
        row, held = embed.pick(rows, l_min=10e-12)
        print(f"picked Cneu {row[2] * 1e15:.0f} fF, K held {held}")
        assert row is stable and held == embed.K_AIM


def test_pick_steps_the_aim_down_to_the_worst_corner():
    low = (10e-12, 10e-12, 15e-15, 6.0, 35.0, 8.0, {"slow": 1.9, "fast": 1.17}, {"slow": 0.3, "fast": 0.2})
    row, held = embed.pick([low], l_min=10e-12)
    assert row is low and held == 1.17
    assert embed.pick([low], l_min=20e-12) == (None, None)
