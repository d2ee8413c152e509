"""Model fit and bench tests"""

import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from bayneut import model
from bayneut.model import (ModelError, bias_current, describing, differential_y, fit_admittance, fit_bias,
                           fit_vlim, fundamental, read_s, read_table, top_subckt, edited_top)

ROOT = Path(__file__).resolve().parent.parent

# A stage with unequal entries of both signs, as the output pair has them
KNOWN = {"g11": 7.4e-3, "c11": 31e-15, "g12": -1.1e-3, "c12": -6.2e-15,
         "g21": 48e-3, "c21": -72e-15, "g22": 3.0e-3, "c22": 24e-15}
F = np.array([77e9, 79e9, 81e9])


def known_y(parameters=KNOWN, f=F):
    """Differential Y (N, 2, 2) of a stage with the parameters at frequencies f."""
    w = 2 * np.pi * np.asarray(f)
    y = np.zeros((len(w), 2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            y[:, i, j] = parameters[f"g{i + 1}{j + 1}"] + 1j * w * parameters[f"c{i + 1}{j + 1}"]
    return y


def single_ended_s(y_dd, y_cm):
    """S at 50 ohm of the four-port (bp, bn, cp, cn) with differential Y y_dd and common-mode Y y_cm."""
    t = np.array([[1, 0], [-1, 0], [0, 1], [0, -1]], dtype=float)
    u = np.array([[1, 0], [1, 0], [0, 1], [0, 1]], dtype=float)
    y = np.einsum("pk,fkl,ql->fpq", t, y_dd, t) + np.einsum("pk,fkl,ql->fpq", u, y_cm, u)
    return skrf.network.y2s(y, 50.0)


# Stage fit

def test_stage_fit_recovers_known_conductances_and_capacitances():
    y_cm = np.full((len(F), 2, 2), 0.5e-3 + 2j * np.pi * 1e-15 * 79e9)
    s = single_ended_s(known_y(), y_cm)
    g, c = fit_admittance(F, differential_y(s, [(0, 1), (2, 3)]))
    for i in range(2):
        for j in range(2):
            assert g[i, j] == pytest.approx(KNOWN[f"g{i + 1}{j + 1}"], rel=1e-6)
            assert c[i, j] == pytest.approx(KNOWN[f"c{i + 1}{j + 1}"], rel=1e-6)


def test_stage_fit_at_one_frequency_is_exact():
    y = known_y(f=[79e9])
    g, c = fit_admittance([79e9], y)
    assert g[1, 0] == pytest.approx(KNOWN["g21"], rel=1e-12)
    assert c[1, 0] == pytest.approx(KNOWN["c21"], rel=1e-12)


def test_a_pair_taken_the_wrong_way_round_flips_the_sign():
    s = single_ended_s(known_y(), np.zeros((len(F), 2, 2)))
    g, _ = fit_admittance(F, differential_y(s, [(1, 0), (2, 3)]))
    assert g[1, 0] == pytest.approx(-KNOWN["g21"], rel=1e-6)
    assert g[0, 0] == pytest.approx(KNOWN["g11"], rel=1e-6)


# Compression fit

@pytest.mark.parametrize("vlim", [0.15, 0.3, 0.6])
def test_compression_fit_recovers_a_known_vlim(vlim):
    amplitudes = np.array([0.01, 0.1, 0.2, 0.35, 0.6])
    gains = 2.5 * describing(amplitudes / vlim)
    found, small = fit_vlim(amplitudes, gains)
    assert found == pytest.approx(vlim, rel=1e-3)
    assert small == pytest.approx(2.5, rel=1e-4)


def test_compression_from_waveforms_recovers_vlim():
    vlim, gm, f = 0.4, 0.05, 79e9
    t = np.linspace(0, 12 / f, 12 * 80 + 1)
    amplitudes, gains = [], []
    for level in (0.01, 0.2, 0.4, 0.7):
        vin = level * np.sin(2 * np.pi * f * t)
        vout = -50 * gm * vlim * np.tanh(vin / vlim)
        a = fundamental(t, vin, f)
        amplitudes.append(abs(a))
        gains.append(abs(fundamental(t, vout, f) / a))
    assert amplitudes[0] == pytest.approx(0.01, rel=1e-3)
    found, small = fit_vlim(amplitudes, gains)
    assert found == pytest.approx(vlim, rel=1e-3)
    assert small == pytest.approx(50 * gm, rel=1e-3)


def test_describing_function_limits():
    assert describing(1e-4)[0] == pytest.approx(1.0, rel=1e-6)
    # A hard-limited sine's fundamental is 4 / pi of the limit
    assert describing(1e3)[0] * 1e3 == pytest.approx(4 / np.pi, rel=1e-2)


def test_a_stage_that_does_not_compress_gets_the_bound():
    found, _ = fit_vlim([0.01, 0.1, 0.3], [2.0, 2.0, 2.0])
    assert found > 20


# Bias fit

BIAS = {"i0": 14.45e-3, "i1": 0.48e-3, "i2": 0.96e-3, "i4": 1.92e-3, "i8": 3.84e-3,
        "tc1": -5.5e-5, "tc2": 2.2e-7, "kv1": 0.09, "kv2": 0.5, "tnom": 27.0, "vnom": 1.1}


def test_bias_fit_recovers_known_parameters():
    points = [(c, 1.1, 27.0) for c in (0, 1, 2, 4, 8, 15)]
    points += [(8, 1.1, -40.0), (8, 1.1, 125.0), (8, 1.045, 27.0), (8, 1.155, 27.0)]
    currents = [bias_current(BIAS, *p) for p in points]
    found = fit_bias(points, currents)
    for name, value in BIAS.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-15), name

    # Swap two bits' currents to check the code is read LSB first
    assert bias_current(BIAS, 1, 1.1, 27.0) == pytest.approx(14.93e-3, rel=1e-9)
    assert bias_current(BIAS, 8, 1.1, 27.0) == pytest.approx(18.29e-3, rel=1e-9)


def test_bias_fit_needs_every_bit():
    points = [(c, 1.1, 27.0) for c in (0, 1, 3, 8, 9)]
    points += [(8, 1.1, -40.0), (8, 1.1, 125.0), (8, 1.045, 27.0), (8, 1.155, 27.0)]
    with pytest.raises(ModelError):
        fit_bias(points, [bias_current(BIAS, *p) for p in points])


def test_bias_fit_refuses_a_current_that_is_not_a_measurement():
    points = [(c, 1.1, 27.0) for c in (0, 1, 2, 4, 8)] + [(8, 1.1, -40.0), (8, 1.1, 125.0),
                                                          (8, 1.045, 27.0), (8, 1.155, 27.0)]
    currents = [bias_current(BIAS, *p) for p in points]
    currents[3] = float("nan")
    with pytest.raises(ModelError):
        fit_bias(points, currents)


# Missing and garbled block results

def write_wrdata(path, nports, rows):
    names = [f"S_{i}_{j}" for i in range(1, nports + 1) for j in range(1, nports + 1)]
    header = "frequency " + " ".join(f"{n} {n}" for n in names)
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def good_row(f, nports):
    return f"{f:g} " + " ".join("0.1 -0.2" for _ in range(nports * nports))


def test_a_good_table_reads(tmp_path):
    write_wrdata(tmp_path / "s.txt", 4, [good_row(78e9, 4), good_row(79e9, 4)])
    f, s = read_s(tmp_path / "s.txt", 4)
    assert f.tolist() == [78e9, 79e9]
    assert s[1, 3, 2] == pytest.approx(0.1 - 0.2j)


def test_a_missing_block_result_fails(tmp_path):
    with pytest.raises(ModelError):
        read_s(tmp_path / "absent.txt", 4)
    with pytest.raises(ModelError):
        read_table(tmp_path / "absent.txt", ("time", "vin"))


@pytest.mark.parametrize("garble", ["word", "short", "nan", "ports"])
def test_a_garbled_block_result_fails(tmp_path, garble):
    rows = [good_row(78e9, 4), good_row(79e9, 4)]
    if garble == "word":
        rows[1] = rows[1].replace("0.1", "oops", 1)
    elif garble == "short":
        rows[1] = " ".join(rows[1].split()[:-3])
    elif garble == "nan":
        rows[1] = rows[1].replace("-0.2", "nan", 1)
    write_wrdata(tmp_path / "s.txt", 4, rows)
    with pytest.raises(ModelError):
        read_s(tmp_path / "s.txt", 8 if garble == "ports" else 4)


def test_a_garbled_waveform_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time vin vout\n0 0.1 0.2\n1e-13 x 0.3\n")
    with pytest.raises(ModelError):
        read_table(path, ("time", "vin", "vout"))
    path.write_text("time vin\n0 0.1\n1e-13 0.2\n")
    with pytest.raises(ModelError):
        read_table(path, ("time", "vin", "vout"))
    with pytest.raises(ModelError):
        fundamental(np.arange(32) * 1e-13, np.full(32, np.nan), 79e9)


def test_a_figure_missing_from_a_log_fails():
    with pytest.raises(ModelError):
        model.need({"s21_79_db": 20.0}, "stage_ma", "driver")
    with pytest.raises(ModelError):
        model.need({"stage_ma": float("nan")}, "stage_ma", "driver")


def test_the_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert capsys.readouterr().out == ""


# Top level

def test_the_wrapper_keeps_the_top_level_ports_and_passives():
    text = (ROOT / "spice" / "bayneut.spice").read_text()
    head, body = top_subckt(text)
    wrapped = model.wrapper(text, [".model bayneut_driver bayneut_stage"])
    model_head, model_body = top_subckt(wrapped.replace("bayneut_model", "bayneut"))
    assert model_head.split()[2:] == head.split()[2:]
    for name in ("xbi", "xbm", "xbo", "xlgp", "xldn", "xcpo", "xcso", "xrcmo"):
        assert model_body[name] == body[name]
    for name in model.MODEL_REPLACES:
        assert name not in model_body
    assert {"ndrv", "npair", "nbridge", "nbias"} <= set(model_body)


def test_an_instance_missing_from_the_top_level_fails():
    text = (ROOT / "spice" / "bayneut.spice").read_text()
    with pytest.raises(ModelError):
        edited_top(text.replace("xdet ", "xdetector "), "bayneut_model", drop=("xdet",))


# Verilog-A against its equations

STAGE_DECK = """* bayneut_stage alone
.model stage bayneut_stage g11={g11} c11={c11} g12={g12} c12={c12} g21={g21} c21={c21} g22={g22} c22={c22} vlim=0.3
nstage bp bn cp cn 0 stage
rbp bp 0 1meg
rbn bn 0 1meg
rcp cp 0 1meg
rcn cn 0 1meg
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
v4 p4 0 dc 0 ac 1 portnum 4 z0 50
r1 p1 bp 1e-3
r2 p2 bn 1e-3
r3 p3 cp 1e-3
r4 p4 cn 1e-3
.control
pre_osdi {osdi}
sp lin 3 77e9 81e9
set wr_singlescale
set wr_vecnames
wrdata {table} {vectors}
.endc
.end
"""


def test_the_compiled_stage_has_the_fitted_admittances(tmp_path):
    osdi = tmp_path / "bayneut.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "bayneut.va"), "-o", str(osdi)], check=True,
                   capture_output=True, timeout=120)
    table = tmp_path / "s.txt"
    vectors = " ".join(f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5))
    deck = tmp_path / "stage.sp"
    deck.write_text(STAGE_DECK.format(osdi=osdi, table=table, vectors=vectors, **KNOWN))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    f, s = read_s(table, 4)
    g, c = fit_admittance(f, differential_y(s, [(0, 1), (2, 3)]))

    # Allow for the 1 mohm in series with each port and the 1 Mohm to ground
    for i in range(2):
        for j in range(2):
            assert g[i, j] == pytest.approx(KNOWN[f"g{i + 1}{j + 1}"], rel=1e-3)
            assert c[i, j] == pytest.approx(KNOWN[f"c{i + 1}{j + 1}"], rel=1e-3)
