"""Chain stability window tests"""
from pathlib import Path

import numpy as np
import pytest

from bayneut import corners, nodal, passives, window
from bayneut.window import PORTS, WindowError

CASES = Path(__file__).resolve().parent / "cases"
F = np.array([1e9, 40e9, 79e9, 150e9])
N = len(PORTS)
WIRING = {"wire_inp": 31.01e-12, "wire_inn": 31.11e-12, "wire_bp": 6.76e-12, "wire_bn": 6.54e-12,
          "wire_cp": 5.05e-12, "wire_cn": 5.28e-12, "wire_outp": 2.36e-12, "wire_outn": 2.36e-12,
          "wire_vbo": 76.33e-12, "wire_vbd": 47.33e-12}
BUDGET = {name: 5e-12 for name in WIRING}
RDC = 0.05
RNG = np.random.default_rng(20261223)


def write_columns(folder, y_measured):
    """Column files as the fixture's ngspice run writes them: the sources' currents for each drive."""
    for k in range(N):
        current = -y_measured[:, :, k]
        table = np.empty((len(F), 1 + 2 * N))
        table[:, 0] = F
        table[:, 1::2], table[:, 2::2] = current.real, current.imag
        header = "frequency " + " ".join(f"i(vq{j}) i(vq{j})" for j in range(1, N + 1))
        np.savetxt(folder / f"column{k + 1}.txt", table, header=header, comments="")


def test_read_y_takes_the_blocking_capacitors_off(tmp_path):
    # Make a passive-looking Y, then add the 1 nF blocks at ports 3 on as the fixture does
    a = RNG.normal(size=(len(F), N, N)) + 1j * RNG.normal(size=(len(F), N, N))
    y_true = 1e-3 * (a @ np.conj(np.swapaxes(a, 1, 2))) + 1e-2 * np.eye(N)
    z = np.linalg.inv(y_true)
    for k in range(2, N):
        z[:, k, k] += 1 / (2j * np.pi * F * window.BLOCK)
    write_columns(tmp_path, np.linalg.inv(z))

    f, y = window.read_y(tmp_path)
    assert np.allclose(f, F)
    assert np.allclose(y, y_true, rtol=1e-6, atol=1e-12)


def test_read_y_fails_on_a_missing_column(tmp_path):
    write_columns(tmp_path, np.tile(np.eye(N), (len(F), 1, 1)).astype(complex))
    (tmp_path / f"column{N}.txt").unlink()
    with pytest.raises(WindowError, match=f"column{N}.txt"):
        window.read_y(tmp_path)


def test_read_y_fails_on_a_short_row(tmp_path):
    write_columns(tmp_path, np.tile(np.eye(N), (len(F), 1, 1)).astype(complex))
    path = tmp_path / "column3.txt"
    path.write_text(path.read_text().replace("\n", " 1.0\n", 2))
    with pytest.raises(WindowError):
        window.read_y(tmp_path)


def series_block():
    """A block that joins rfin to inp, cbp to ccp and outp to rfout (and the same on the n
    side) by a milliohm, with every node held to ground by 1 Mohm."""
    net = nodal.Network(len(F))
    for a, b in (("rfin", "inp"), ("cbp", "ccp"), ("outp", "rfout"),
                 ("rfin", "inn"), ("cbn", "ccn"), ("outn", "rfout")):
        net.impedance(a, b, np.full(len(F), 1e-3))
    for node in PORTS:
        net.admittance(node, "0", np.full(len(F), 1e-6))
    return net.port_y(list(PORTS))


def test_chain_puts_lg_ld_and_the_wiring_in_series():
    # Both sides run in parallel from rfin to rfout, each through Lg, the base and collector
    # wires and Ld, so S21 is that of half a side's impedance in series between the ports
    coeffs = passives.read_coefficients()
    lg, ld = 6e-12, 3e-12
    jw = 2j * np.pi * F
    for scale in (0.5, 2.0):
        s = window.chain_s(F, series_block(), lg, ld, scale, WIRING, RDC, coeffs)
        side = (passives.z_ind(F, lg, RDC, coeffs) + passives.z_ind(F, ld, RDC, coeffs)
                + jw * scale * (WIRING["wire_bp"] + WIRING["wire_cp"]) + 3e-3)
        want = 2 * 50 / (2 * 50 + side / 2)
        assert np.allclose(s[:, 1, 0], want, rtol=1e-3), scale
        assert np.allclose(s[:, 0, 1], s[:, 1, 0])


def test_chain_takes_each_sides_own_wiring():
    # The two sides run in parallel between the ports, so the series impedance is zp || zn
    coeffs = passives.read_coefficients()
    lg, ld, scale = 6e-12, 3e-12, 1.0
    jw = 2j * np.pi * F
    wiring = dict(BUDGET, wire_bn=20e-12, wire_cn=12e-12)
    s = window.chain_s(F, series_block(), lg, ld, scale, wiring, RDC, coeffs)
    lumped = passives.z_ind(F, lg, RDC, coeffs) + passives.z_ind(F, ld, RDC, coeffs) + 3e-3
    zp = lumped + jw * scale * (wiring["wire_bp"] + wiring["wire_cp"])
    zn = lumped + jw * scale * (wiring["wire_bn"] + wiring["wire_cn"])
    want = 2 * 50 / (2 * 50 + zp * zn / (zp + zn))
    assert np.allclose(s[:, 1, 0], want, rtol=1e-3)
    assert window.paths(wiring) == pytest.approx((25e-12, 17e-12))


def test_chain_tells_the_wire_scale_apart():
    coeffs = passives.read_coefficients()
    y = series_block()
    low = window.chain_s(F, y, 5e-12, 2e-12, 0.5, WIRING, RDC, coeffs)
    high = window.chain_s(F, y, 5e-12, 2e-12, 2.0, WIRING, RDC, coeffs)
    assert abs(high[2, 1, 0]) < abs(low[2, 1, 0])


def test_span_takes_the_stretch_around_the_centre_in_either_order():
    values = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5]
    assert window.span(values, [False, True, True, True, False, True], 1.0) == (0.5, 1.5)
    assert window.span(values, [True, True, True, False, True, True], 1.0) == (0.0, 1.0)
    assert window.span(values, [True, True, False, True, True, True], 1.0) is None
    assert window.span(values[::-1], [True, False, True, True, True, False], 1.0) == (0.5, 1.5)


def test_covers_needs_both_ends():
    assert window.covers((0.25, 3.0))
    assert not window.covers((0.75, 3.0))
    assert not window.covers((0.0, 1.5))
    assert not window.covers(None)


def fig(k, b1=0.05):
    return {"k_min": k, "b1_min": b1, "s11_max_db": -10.0, "s21_min_db": 12.0}


def test_windows_hold_every_die():
    lumped = {"lg": 5e-12, "ld": 2e-12}
    good = {key: [fig(2.0) for _ in values] for key, values in
            (("scale", window.SCALES), ("lg", window.LUMPED), ("ld", window.LUMPED))}
    bad = {key: list(v) for key, v in good.items()}
    bad["scale"] = [fig(0.5) if s > 2.5 else fig(2.0) for s in window.SCALES]
    bad["lg"] = [fig(2.0, b1=-0.1) if lg < 2e-12 else fig(2.0) for lg in window.LUMPED]
    for results in ([good, bad], [bad, good]):
        found = window.windows(results, lumped)
        assert found["scale"] == (0.0, 2.5)
        assert found["lg"][0] == pytest.approx(2.5e-12)
        assert found["ld"] == (0.0, window.LUMPED[-1])


def test_lumped_values_read_the_top_level(tmp_path):
    case = CASES / "top_lumped.spice"
    assert window.lumped_values(case) == pytest.approx({"lg": 7.5e-12, "ld": 3e-12, "rdc": 0.2})
    top = tmp_path / "bayneut.spice"
    top.write_text(case.read_text().replace("xldp  cp rfout ind_q15 L={ld} RDC=0.2", "xldp  cp rfout ind_q15 L={ld} RDC=0.5"))
    with pytest.raises(WindowError, match="different DC resistances"):
        window.lumped_values(top)


def test_wiring_values_read_the_file(tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text(".param wire_scale=1\n.param " + " ".join(f"{k}={v * 1e12:.2f}p" for k, v in WIRING.items()) + "\n")
    assert window.wiring_values(path) == pytest.approx(WIRING)
    path.write_text(".param wire_scale=1\n.param wire_inp=5p wire_bp=5p wire_cp=5p wire_outp=5p\n")
    with pytest.raises(WindowError, match="wire_bn, wire_cn, wire_inn, wire_outn"):
        window.wiring_values(path)


def test_cut_top_makes_the_cut_nodes_ports():
    text = window.cut_top(window.tune.TOP.read_text())
    head = text.splitlines()[0].split()
    first = next(k for k, w in enumerate(head) if "=" in w)
    assert head[first - len(PORTS) + 2:first] == list(PORTS[2:])
    for name in window.CUT:
        assert f"\n{name} " not in text
    assert "lfeed0p inp bp 1" in text and "lfeed5n outn coutn 1" in text
    assert "\nlwvbo vbo cvbo {wire_vbo}\n" in text and "\nlwvbd vbd cvbd {wire_vbd}\n" in text


def test_cut_top_needs_the_core_behind_the_straps():
    text = window.tune.TOP.read_text().replace("itrim cvbo cvbd vcc", "itrim vbo cvbd vcc")
    with pytest.raises(WindowError, match="vbo through the wiring as cvbo"):
        window.cut_top(text)


def test_cut_top_needs_every_cut_instance():
    text = window.tune.TOP.read_text().replace("xwire ", "xwires ")
    with pytest.raises(WindowError, match="xwire"):
        window.cut_top(text)


def test_a_die_takes_the_mismatch_sections_and_its_seed():
    nominal, die = corners.header("fast"), corners.header("fast", die=7)
    assert "_mismatch" not in nominal and "seed" not in nominal
    assert ".lib cornerHBT.lib hbt_bcs_mismatch" in die and ".option seed=7" in die
    assert ".lib cornerDIO.lib dio_ff\n" in die
    with pytest.raises(ValueError):
        corners.header("fast", die=-1)
