"""Spice check tests"""
import numpy as np
import pytest
import skrf

from bayneut import embed, nodal, passives, twoport
from bayneut.twoport import WrdataError, mixed_mode, read_wrdata

RNG = np.random.default_rng(20261223)
F = np.array([76e9, 79e9, 81e9])
NAMES = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]


def random_two_port(n):
    return 0.4 * (RNG.normal(size=(n, 2, 2)) + 1j * RNG.normal(size=(n, 2, 2)))


def side_by_side(s):
    """Two uncoupled copies of a two-port: ports 1, 2 one copy, ports 3, 4 the other."""
    s4 = np.zeros((len(s), 4, 4), complex)
    s4[:, :2, :2] = s
    s4[:, 2:, 2:] = s
    return s4


def test_uncoupled_copies_give_the_two_port_back():
    s = random_two_port(len(F))
    modes = mixed_mode(side_by_side(s), plus=(0, 1), minus=(2, 3))
    assert np.allclose(modes["dd"], s, rtol=1e-12, atol=1e-15)
    assert np.allclose(modes["cc"], s, rtol=1e-12, atol=1e-15)
    assert np.allclose(modes["dc"], 0, atol=1e-15)
    assert np.allclose(modes["cd"], 0, atol=1e-15)


def test_resistor_across_the_pair():
    # Put 300 ohm from port 1 to port 3 of 50 ohm ports, with ports 2 and 4 open, so that
    #   S11 = S33 = 300 / 400 = 0.75,  S13 = S31 = 100 / 400 = 0.25,  S22 = S44 = 1
    #   Sdd11 = (150 - 50) / (150 + 50) = 0.5, each half seeing 150 ohm to the virtual ground
    #   Scc11 = 1, no current in the resistor
    # A swapped sign gives Sdd11 = 1, and a lost factor of 1/2 gives Sdd11 = 1 and Scc11 = 2.
    s4 = np.zeros((1, 4, 4), complex)
    s4[0, 0, 0] = s4[0, 2, 2] = 0.75
    s4[0, 0, 2] = s4[0, 2, 0] = 0.25
    s4[0, 1, 1] = s4[0, 3, 3] = 1.0

    # Split the modes
    modes = mixed_mode(s4, plus=(0, 1), minus=(2, 3))
    assert modes["dd"][0] == pytest.approx(np.array([[0.5, 0], [0, 1]]), abs=1e-12)
    assert modes["cc"][0] == pytest.approx(np.array([[1, 0], [0, 1]]), abs=1e-12)


def crossed_pair_s4(ym, z1, z2, y3):
    """S at 50 ohm of both sides drawn out.

    The ports are in the spice check's order, the outer nodes of Lg p, Ld p, Lg n and Ld n.
    """
    return skrf.network.y2s(nodal.crossed_pair_y(ym, z1, z2, y3), twoport.Z0)


def test_crossed_pair_gives_the_half_circuit():
    # Draw a side near the output pair's
    ym = np.empty((len(F), 2, 2), complex)
    ym[:, 0, 0] = 6e-3 + 2.5e-2j
    ym[:, 1, 1] = 1e-3 + 1.2e-2j
    ym[:, 1, 0] = 0.2 * np.exp(-0.6j)
    ym[:, 0, 1] = -4e-4 - 5e-3j
    z1 = 0.3 + 2j * np.pi * F * 15e-12
    z2 = 0.6 + 2j * np.pi * F * 40e-12
    y3 = 2j * np.pi * F * 22.5e-15

    # Match Sdd to the equations
    s4 = crossed_pair_s4(ym, z1, z2, y3)
    want = twoport.y2s(embed.half_circuit_y(ym, embed.series_y(z1), embed.series_y(z2), embed.crossed_y(y3)))
    got = mixed_mode(s4, plus=(0, 1), minus=(2, 3))["dd"]
    assert np.allclose(got, want, rtol=1e-9, atol=1e-12)

    # Fail wrong signs and pairings
    pp, pn, np_, nn = s4[:, :2, :2], s4[:, :2, 2:], s4[:, 2:, :2], s4[:, 2:, 2:]
    assert not np.allclose(0.5 * (pp + pn + np_ + nn), want, rtol=1e-3)
    assert not np.allclose(pp - pn - np_ + nn, want, rtol=1e-3)
    assert not np.allclose(mixed_mode(s4, plus=(0, 3), minus=(2, 1))["dd"], want, rtol=1e-3)


def test_mixed_mode_refuses_bad_pairs():
    with pytest.raises(ValueError, match="each port once"):
        mixed_mode(np.zeros((1, 4, 4)), plus=(0, 1), minus=(1, 3))
    with pytest.raises(ValueError, match="need"):
        mixed_mode(np.zeros((1, 2, 2)), plus=(0, 1), minus=(2, 3))


def table_text(f, s4):
    """A wrdata table as ngspice writes it with wr_singlescale and wr_vecnames."""
    lines = [" ".join(["frequency"] + [name for name in NAMES for _ in (0, 1)])]
    for fx, s in zip(f, s4):
        values = [f"{fx:.8e}"]
        for x in s.reshape(-1):
            values += [f"{x.real:.8e}", f"{x.imag:.8e}"]
        lines.append(" ".join(values))
    return "\n".join(lines) + "\n"


def test_wrdata_read_back(tmp_path):
    # Write a table
    s4 = side_by_side(random_two_port(len(F)))
    s4[:, 0, 3] = 0.1 - 0.2j
    path = tmp_path / "diff_s.txt"
    path.write_text(table_text(F, s4))

    # Read it back
    f, s = read_wrdata(path, 4)
    assert f == pytest.approx(F, rel=1e-12)
    assert np.allclose(s, s4, rtol=1e-7, atol=1e-9)

    # Find S_1_4 in place
    assert s[1, 0, 3] == pytest.approx(0.1 - 0.2j)


def garble(text, how):
    """A copy of a table's text broken in the way that how names."""
    lines = text.splitlines()
    if how == "word":
        lines[2] = lines[2].replace(lines[2].split()[5], "nan?", 1)
    elif how == "short row":
        lines[2] = " ".join(lines[2].split()[:-2])
    elif how == "cut":
        lines = lines[:1]
    elif how == "header":
        lines[0] = lines[0].replace("S_1_2", "S_2_1", 2)
    elif how == "order":
        lines[1], lines[2] = lines[2], lines[1]
    elif how == "not finite":
        lines[3] = lines[3].replace(lines[3].split()[7], "1e999", 1)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how, why", [
    ("word", "is not a number"),
    ("short row", "31 numbers; a row holds 33"),
    ("cut", "no rows"),
    ("header", "header"),
    ("order", "do not rise"),
    ("not finite", "not finite"),
])
def test_garbled_wrdata_fails(tmp_path, how, why):
    path = tmp_path / "diff_s.txt"
    path.write_text(garble(table_text(F, side_by_side(random_two_port(len(F)))), how))
    with pytest.raises(WrdataError, match=why):
        read_wrdata(path, 4)


def test_two_port_table_read_as_four_port_fails(tmp_path):
    path = tmp_path / "half_s.txt"
    rows = ["frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_1 S_2_2 S_2_2", "7.6e10" + " 0.1" * 8]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(WrdataError, match="header"):
        read_wrdata(path, 4)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(WrdataError, match="no such wrdata table"):
        read_wrdata(tmp_path / "absent.txt", 4)

    # Refuse an empty file
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(WrdataError, match="empty"):
        read_wrdata(path, 4)


def side_near_79ghz(f):
    """A side close to the output pair's half-circuit Y at 79 GHz, reactive parts scaled with f."""
    r = f / 79e9
    ym = np.empty((len(f), 2, 2), complex)
    ym[:, 0, 0] = 0.0088 + 0.0307j * r
    ym[:, 0, 1] = -0.00105 - 0.00698j * r
    ym[:, 1, 0] = 0.116 - 0.054j * r
    ym[:, 1, 1] = 0.0023 + 0.0145j * r
    return ym


def fake_check(tmp_path, monkeypatch, cneu_drawn=22.5e-15, garbled=None, rb=0.0, rn=0.0, rn_drawn=None):
    """Run embed.spice_check with ngspice replaced by a nodal solve of both sides drawn out."""
    f = np.arange(70e9, 90.01e9, 0.5e9)
    ym = side_near_79ghz(f)
    lg, ld, c = 15e-12, 40e-12, 22.5e-15
    band = f[(f >= 76e9) & (f <= 81e9)]

    # Draw both sides with cneu_drawn
    z1 = passives.z_ind(band, lg, embed.RDC_L + rb)
    z2 = passives.z_ind(band, ld, embed.RDC_L)
    y3 = 1 / ((rn if rn_drawn is None else rn_drawn) + 1 / (2j * np.pi * band * cneu_drawn))
    s4 = crossed_pair_s4(side_near_79ghz(band), z1, z2, y3)

    # Stand in for the half deck and kit
    (tmp_path / "half.log").write_text("half_ic_ma = 9.00001\nhalf_vbe_v = 0.882098\n")
    monkeypatch.setattr(embed, "cmim_terms", lambda cap: (1.5e-15, 40e-18))

    # Stand in for ngspice
    def ngspice(deck, text, result, what):
        assert ".param vbe0=0.882098" in text and "L=1.5e-11" in text and "L=4e-11" in text
        table = table_text(band, s4)
        result.write_text(garble(table, garbled) if garbled else table)
        return "diff_ic_p_ma = 9.00001\ndiff_ic_n_ma = 9.00001\ndiff_cneu_ff = 22.5\ndiff_rneu_ohm = 0.055\n"

    monkeypatch.setattr(embed.corners, "run_ngspice", ngspice)

    # Run the check
    print(f"spice check on a nodal stand-in, Cneu {cneu_drawn * 1e15:.1f} fF drawn, table {garbled or 'clean'}")
    return embed.spice_check("tt", f, ym, (76e9, 81e9), (lg, ld, c, rb, rn), "out", tmp_path)


def test_spice_check_passes_on_the_same_circuit(tmp_path, monkeypatch):
    got = fake_check(tmp_path, monkeypatch)
    assert got["pass"]
    assert got["gma_diff_max_db"] < 1e-6
    assert got["cneu_w_um"] == pytest.approx(3.820, abs=1e-3)


def test_spice_check_passes_with_base_and_series_resistors(tmp_path, monkeypatch):
    got = fake_check(tmp_path, monkeypatch, rb=6.0, rn=35.0)
    assert got["pass"]
    assert got["gma_diff_max_db"] < 1e-6


def test_spice_check_fails_with_the_series_resistor_left_out(tmp_path, monkeypatch):
    got = fake_check(tmp_path, monkeypatch, rn=0.0, rn_drawn=35.0)
    assert not got["pass"]
    assert got["gma_diff_max_db"] > embed.BAR_DB


def test_spice_check_fails_on_another_cneu(tmp_path, monkeypatch):
    got = fake_check(tmp_path, monkeypatch, cneu_drawn=27e-15)
    assert not got["pass"]
    assert got["gma_diff_max_db"] > embed.BAR_DB


def test_spice_check_fails_on_a_garbled_table(tmp_path, monkeypatch):
    with pytest.raises(WrdataError, match="is not a number"):
        fake_check(tmp_path, monkeypatch, garbled="word")


def test_spice_check_fails_without_the_half_deck_bias(tmp_path):
    f = np.arange(76e9, 81.01e9, 0.5e9)
    with pytest.raises(RuntimeError, match="to take the bias from"):
        embed.spice_check("tt", f, side_near_79ghz(f), (76e9, 81e9), (15e-12, 40e-12, 22.5e-15, 0.0, 0.0), "out", tmp_path)
