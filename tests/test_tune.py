"""Balun and tuning-capacitor choice"""
import numpy as np
import pytest

from bayneut import passives, tune

F = np.array([60e9, 79e9, 100e9])


def test_series_fifty_ohm_in_fifty_ohm():
    s = tune.abcd_to_s(tune.series(np.full(3, 50.0)), 50.0)
    assert np.allclose(s[:, 1, 0], 2 / 3) and np.allclose(s[:, 0, 0], 1 / 3)
    assert np.allclose(s[:, 0, 1], s[:, 1, 0])


def test_shunt_and_series_differ():
    s_shunt = tune.abcd_to_s(tune.shunt(np.full(3, 1 / 50.0)), 50.0)
    assert np.allclose(s_shunt[:, 0, 0], -1 / 3) and np.allclose(s_shunt[:, 1, 0], 2 / 3)


def test_abcd_round_trip_at_two_references():
    rng = np.random.default_rng(3)
    s = 0.3 * (rng.normal(size=(5, 2, 2)) + 1j * rng.normal(size=(5, 2, 2)))
    s[:, 1, 0] += 2.0
    for z0 in (50.0, 100.0):
        assert np.allclose(tune.abcd_to_s(tune.s_to_abcd(s, z0), z0), s)


def test_transformer_voltage_ratio_holds_q15():
    # Open secondary: A = z11 / z12, which is (1 - j / 15) / k at 79 GHz, where the ladder's
    # reactance is exactly omega L
    m = tune.transformer(F, 100e-12, 100e-12, 0.75, 1e-9, 1e-9)
    want = passives.z_ind(F, 100e-12, 1e-9) / (2j * np.pi * F * 0.75 * 100e-12)
    assert np.allclose(m[:, 0, 0], want, rtol=1e-9)
    q79 = passives.q_ind(F[1:2], 100e-12, 1e-9)[0]
    assert m[1, 0, 0] * 0.75 == pytest.approx(1 - 1j / q79, rel=1e-6)
    assert 14.5 < q79 < 15.5

    # Turns ratio: sqrt(LS / LP) scales A by sqrt(LP / LS)
    m4 = tune.transformer(F, 100e-12, 400e-12, 0.75, 1e-9, 1e-9)
    assert np.allclose(abs(m4[:, 0, 0]) / abs(m[:, 0, 0]), 0.5, rtol=1e-6)


def fig(s21, k=2.0, s11=-15.0, ripple=0.5):
    return {"s21_min_db": s21, "ripple_db": ripple, "s11_max_db": s11, "k_min": k, "b1_min": 0.5}


def test_score_takes_the_least_gain_in_either_order():
    a = {"tt": fig(20.0), "slow": fig(12.0)}
    b = {"slow": fig(12.0), "tt": fig(20.0)}
    assert tune.score(a) == tune.score(b) == -12.0


def test_score_charges_low_k_and_poor_match():
    base = tune.score({"tt": fig(20.0), "slow": fig(12.0)})
    assert tune.score({"tt": fig(20.0), "slow": fig(12.0, k=1.0)}) == pytest.approx(base + 20 * (tune.K_AIM - 1.0))
    assert tune.score({"tt": fig(20.0, s11=-8.0), "slow": fig(12.0)}) == pytest.approx(base + 2.0)


def test_figures_need_the_band():
    s = np.zeros((3, 2, 2), complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.1
    with pytest.raises(tune.TuneError, match="band"):
        tune.figures(np.array([10e9, 20e9, 30e9]), s)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(tune.TuneError, match="not found"):
        tune.stage_deck("tt", "out", tmp_path / "core.spice")


def test_figures_agree_with_twoport():
    from bayneut import twoport
    rng = np.random.default_rng(5)
    f = np.linspace(70e9, 90e9, 9)
    s = 0.2 * (rng.normal(size=(9, 2, 2)) + 1j * rng.normal(size=(9, 2, 2)))
    s[:, 1, 0] += 3.0
    got = tune.figures(f, s)
    g = twoport.figures(s)
    assert got["k_min"] == pytest.approx(float(np.min(g["k"])))
    assert got["b1_min"] == pytest.approx(float(np.min(g["b1"])))


def test_top_params_read_the_continued_subckt_line():
    from pathlib import Path
    got = tune.top_params(Path(__file__).parent / "cases" / "top_params.spice")
    assert got["lg"] == "12p" and got["ld"] == "8.5p" and got["lsi"] == "79.7p"


def test_top_params_need_the_subckt(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt other a b lg=1p\n.ends other\n")
    with pytest.raises(tune.TuneError):
        tune.top_params(path)
    with pytest.raises(tune.TuneError):
        tune.top_params(tmp_path / "missing.spice")


def test_stage_deck_takes_lg_and_ld_from_the_top_level(monkeypatch, tmp_path):
    for name in ("driver", "trimdac"):
        (tmp_path / f"{name}.spice").write_text("* cell\n")
    (tmp_path / "core.spice").write_text("* cell\n")
    monkeypatch.setattr(tune, "NETLIST", tmp_path)
    monkeypatch.setattr(tune, "top_params", lambda: {"lg": "23p", "ld": "41p"})
    deck = tune.stage_deck("tt", "out", tmp_path / "core.spice")
    assert "xlgp ip bp ind_q15 L=23p" in deck and "xldn cn on ind_q15 L=41p" in deck
