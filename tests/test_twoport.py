"""Two-port figure tests"""

from pathlib import Path

import numpy as np
import pytest

from bayneut.twoport import (TouchstoneError, db10, db20, figures, read_touchstone, s2y,
                             write_touchstone, y2s)

CASES = Path(__file__).parent / "cases"

# Hold to the hand values' 6 to 7 digits
REL = 1e-5

# Work out two-port A by hand, in S at 50 ohm with S11 = 0.6, S12 = 0.1, S21 = 2j, S22 = 0.3.
#   D   = S11 S22 - S12 S21 = 0.18 - 0.2j,  |D|^2 = 0.0324 + 0.04 = 0.0724
#   K   = (1 - 0.36 - 0.09 + 0.0724) / (2 * 0.1 * 2) = 0.6224 / 0.4 = 1.556
#   B1  = 1 + 0.36 - 0.09 - 0.0724 = 1.1976
#   MSG = |2j / 0.1| = 20
#   U   = |20j - 1|^2 / (2 K 20 - 2 Re(20j)) = 401 / 62.24 = 6.442802
#   Gma = 20 (1.556 - sqrt(1.556^2 - 1)) = 20 (1.556 - sqrt(1.421136))
#       = 20 (1.556 - 1.192114) = 20 * 0.363886 = 7.277718
# With the ports swapped, S11 = 0.3, S12 = 2j, S21 = 0.1, S22 = 0.6. D and K are unchanged,
#   B1  = 1 + 0.09 - 0.36 - 0.0724 = 0.6576, MSG = 0.1 / 2 = 0.05,
#   U   = |-0.05j - 1|^2 / (2 K 0.05 - 0) = 1.0025 / 0.1556 = 6.442802 (unchanged),
#   Gma = 0.05 * 0.363886 = 0.0181943.
S_A = np.array([[0.6, 0.1], [2j, 0.3]])

# Work out two-port B by hand, in Y with y11 = 2 mS, y12 = -0.1 mS, y21 = 40 mS, y22 = 1 mS.
#   K   = (2 g11 g22 - Re(y12 y21)) / |y12 y21| = (4e-6 + 4e-6) / 4e-6 = 2
#   U   = |y21 - y12|^2 / (4 (g11 g22 - g12 g21)) = 0.0401^2 / (4 (2e-6 + 4e-6))
#       = 1.60801e-3 / 2.4e-5 = 67.00042
#   MSG = |y21 / y12| = 400,  Gma = 400 (2 - sqrt(3)) = 400 * 0.2679492 = 107.1797
#   At 50 ohm, normalized y11 = 0.1, y12 = -0.005, y21 = 2, y22 = 0.05, so
#   det = (1 + 0.1)(1 + 0.05) - (-0.005)(2) = 1.165
#   S11 = ((1 - 0.1)(1 + 0.05) + y12 y21) / det = (0.945 - 0.01) / 1.165 = 0.935 / 1.165
#   S22 = ((1 + 0.1)(1 - 0.05) + y12 y21) / det = (1.045 - 0.01) / 1.165 = 1.035 / 1.165
#   D   = ((1 - 0.1)(1 - 0.05) - y12 y21) / det = (0.855 + 0.01) / 1.165 = 0.865 / 1.165
#   B1  = 1 + (0.935^2 - 1.035^2 - 0.865^2) / 1.165^2 = 1 - 0.945225 / 1.357225 = 0.303561
#   Swapped, B1 = 1 + (1.035^2 - 0.935^2 - 0.865^2) / 1.165^2 = 1 - 0.551225 / 1.357225 = 0.593859
Y_B = np.array([[2e-3, -0.1e-3], [40e-3, 1e-3]])


def swap(m):
    """The same two-port with port 1 and port 2 exchanged."""
    return np.asarray(m)[..., ::-1, ::-1]


def check(got, k, b1, u, msg, gma):
    assert got["k"] == pytest.approx(k, rel=REL)
    assert got["b1"] == pytest.approx(b1, rel=REL)
    assert got["u"] == pytest.approx(u, rel=REL)
    assert got["msg"] == pytest.approx(msg, rel=REL)
    assert got["gma"] == pytest.approx(gma, rel=REL)


def test_two_port_from_s_by_hand():
    got = figures(S_A)
    check(got, k=1.556, b1=1.1976, u=6.442802, msg=20, gma=7.277718)
    assert got["delta"] == pytest.approx(0.18 - 0.2j, rel=REL)


def test_two_port_from_s_ports_swapped():
    got = figures(swap(S_A))
    check(got, k=1.556, b1=0.6576, u=6.442802, msg=0.05, gma=0.0181943)
    assert got["delta"] == pytest.approx(0.18 - 0.2j, rel=REL)


def test_two_port_from_y_by_hand():
    s = y2s(Y_B)
    assert s == pytest.approx(np.array([[0.935, 0.01], [-4.0, 1.035]]) / 1.165, rel=REL)
    check(figures(s), k=2, b1=0.303561, u=67.00042, msg=400, gma=107.1797)


def test_two_port_from_y_ports_swapped():
    check(figures(y2s(swap(Y_B))), k=2, b1=0.593859, u=67.00042, msg=0.0025, gma=0.0025 * 0.2679492)


def test_scikit_rf_agrees_with_the_formulas():
    # Add gain, so that both K < 1 and K > 1 occur
    rng = np.random.default_rng(7)
    s = 0.4 * (rng.normal(size=(200, 2, 2)) + 1j * rng.normal(size=(200, 2, 2)))
    s[:, 1, 0] *= 6
    got = figures(s)

    # Write out the formulas
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    y = s2y(s)
    u = abs(y[:, 1, 0] - y[:, 0, 1]) ** 2 / (
        4 * (y[:, 0, 0].real * y[:, 1, 1].real - y[:, 0, 1].real * y[:, 1, 0].real))
    msg = abs(s21 / s12)
    stable = k >= 1
    assert 20 < stable.sum() < 180

    # Compare each figure
    assert got["k"] == pytest.approx(k, rel=1e-9)
    assert got["delta"] == pytest.approx(d, rel=1e-9)
    assert got["b1"] == pytest.approx(1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(d) ** 2, rel=1e-9, abs=1e-12)
    assert got["u"] == pytest.approx(u, rel=1e-7)
    assert got["msg"] == pytest.approx(msg, rel=1e-9)
    assert got["gma"][stable] == pytest.approx(msg[stable] * (k[stable] - np.sqrt(k[stable] ** 2 - 1)), rel=1e-9)
    assert np.isnan(got["gma"][~stable]).all()


def test_gma_is_nan_below_k_1():
    # Take S11 = S22 = 0.9, S21 = 3, S12 = 0.3, so that D = 0.81 - 0.9 = -0.09 and
    # K = (1 - 0.81 - 0.81 + 0.0081) / (2 * 0.9) = -0.6119 / 1.8 = -0.339944.
    got = figures(np.array([[0.9, 0.3], [3.0, 0.9]]))
    assert got["k"] == pytest.approx(-0.339944, rel=REL)
    assert np.isnan(got["gma"])
    assert got["msg"] == pytest.approx(10.0, rel=REL)


def test_stacks_of_two_ports_keep_their_shape():
    # Pass a (2, 3) grid, as a sweep of element values does
    s = np.stack([np.stack([S_A, swap(S_A), y2s(Y_B)])] * 2)
    got = figures(s)
    assert got["k"].shape == (2, 3)
    assert got["msg"] == pytest.approx(np.array([[20, 0.05, 400]] * 2), rel=REL)
    assert s2y(s)[1, 2] == pytest.approx(Y_B, rel=REL)


def test_db_helpers():
    # Take 10 log10(20) for MSG
    got = figures(S_A)
    assert got["msg_db"] == pytest.approx(13.0103, rel=REL)
    assert got["u_db"] == pytest.approx(10 * np.log10(6.442802), rel=REL)
    assert db10(100.0) == pytest.approx(20.0)
    assert db20(-0.1) == pytest.approx(-20.0)


def test_touchstone_written_and_read_back(tmp_path):
    f = np.array([76e9, 78.5e9, 81e9])
    s = np.stack([S_A, swap(S_A), y2s(Y_B)])
    path = write_touchstone(tmp_path / "small.s2p", f, s)
    network = read_touchstone(path)
    assert network.f == pytest.approx(f, rel=1e-12)
    assert network.s == pytest.approx(s, rel=1e-12, abs=1e-15)

    # Find S21 in place
    assert network.s[0, 1, 0] == pytest.approx(2j)
    assert figures(network.s)["k"] == pytest.approx([1.556, 1.556, 2.0], rel=REL)


def test_touchstone_2_read():
    network = read_touchstone(CASES / "valid_v2.ts")
    assert network.f == pytest.approx([76e9, 78e9, 80e9])
    assert network.s[2, 1, 0] == pytest.approx(2.70 + 1.30j)
    assert network.s[2, 0, 1] == pytest.approx(0.05 + 0.03j)


@pytest.mark.parametrize("name, why", [
    ("garbled_word.s2p", "'l.30' is not a number"),
    ("garbled_columns.s2p", "line 5: 7 numbers"),
    ("garbled_split.s2p", "line 5: 5 numbers"),
    ("garbled_order.s2p", "does not rise"),
    ("truncated_v2.ts", "3 frequencies take 27"),
    ("one_port.s1p", "not a two-port"),
    ("negative_frequency.s2p", "negative frequency"),
])
def test_garbled_touchstone_fails(name, why):
    with pytest.raises(TouchstoneError, match=why):
        read_touchstone(CASES / name)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="no such Touchstone file"):
        read_touchstone(tmp_path / "absent.s2p")
    assert issubclass(TouchstoneError, ValueError)
