"""Wiring estimate tests"""
import math
import os
import re
import subprocess
import textwrap
from pathlib import Path

import pytest

from bayneut import wiring

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "wiring_estimate.py"
CAPACITANCE = Path(__file__).parent / "cases" / "core_capacitance.spice"
PYTHON = os.environ.get("PYTHON_EXE", "python3")
LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def run_script(*args, netlist=CAPACITANCE):
    extra = ["--netlist", str(netlist)] if netlist else []
    done = subprocess.run([PYTHON, str(SCRIPT), *map(str, args), *extra], capture_output=True, text=True,
                          timeout=300)
    print(done.stdout, done.stderr, sep="\n")
    return done


def make_gds(path, body):
    """A GDS drawn by body, a few lines of pya calls on top (the cell core) and box(layer, datatype, ...)."""
    code = textwrap.dedent("""
        import sys
        import pya
        layout = pya.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("core")
        def box(layer, datatype, *corners):
            top.shapes(layout.layer(layer, datatype)).insert(pya.DBox(*corners))
        def text(layer, datatype, name, x, y):
            top.shapes(layout.layer(layer, datatype)).insert(pya.DText(name, x, y))
    """) + textwrap.dedent(body) + "\nlayout.write(sys.argv[1])\n"
    subprocess.run([PYTHON, "-c", code, str(path)], check=True, timeout=60)
    return path


# Formulas

def test_bar_against_a_hand_value():
    # l = 100 um = 0.01 cm, w = 10 um, t = 2 um:
    # ln(200 / 12) = 2.813411, 0.2235 * 12 / 100 = 0.026820, sum with 0.5 is 3.340231
    # L = 2 * 0.01 * 3.340231 nH = 66.80 pH
    assert wiring.bar_inductance(100, 10, 2) == pytest.approx(66.80e-12, rel=1e-4)


def test_bar_from_its_own_gmd_agrees():
    general = wiring.self_inductance(100, wiring.self_gmd(10, 2))
    assert general == pytest.approx(wiring.bar_inductance(100, 10, 2), rel=1e-3)


def test_gmd_of_far_bars_is_their_distance():
    assert wiring.gmd((0, 0, 1, 0.5), (50, 0, 1, 0.5)) == pytest.approx(50, rel=1e-3)


def test_loop_over_a_close_wide_return_is_below_the_bar_alone():
    signal, ret = (0.0, 7.16, 4.0, 2.0), (0.0, 2.1, 20.0, 0.45)
    alone = wiring.loop_per_length(100, signal)
    loop = wiring.loop_per_length(100, signal, ret)
    print(f"bar alone {alone * 1e12:.3f} pH/um, over the return {loop * 1e12:.3f} pH/um")
    assert 0 < loop < 0.8 * alone


# Networks

def test_two_equal_bars_in_parallel_give_half():
    one = wiring.bar_inductance(50, 2, 0.45)
    net = wiring.Network()
    net.add("s", "t", one, 1.0)
    net.add("s", "t", one, 1.0)
    assert net.inductance("s", ["t"])[0] == pytest.approx(one / 2)


def test_series_adds():
    net = wiring.Network()
    net.add("s", "m", 10e-12, 1.0)
    net.add("m", "t", 5e-12, 1.0)
    assert list(net.inductance("s", ["m", "t"])) == pytest.approx([10e-12, 15e-12])


def test_equal_share_energy_of_two_feeds():
    # Each branch carries half the current: 10/4 + 30/4 pH
    net = wiring.Network()
    net.add("s", "a", 10e-12, 1.0)
    net.add("s", "b", 30e-12, 1.0)
    assert net.energy_inductance("s", ["a", "b"]) == pytest.approx(10e-12)


def test_dc_currents_divide_by_resistance():
    net = wiring.Network()
    net.add("s", "t", 1e-12, 1.0)
    net.add("s", "t", 1e-12, 3.0)
    assert list(net.currents("s", [("t", 4e-3)])) == pytest.approx([3e-3, 1e-3])


def test_unreachable_target_fails():
    net = wiring.Network()
    net.add("s", "a", 1e-12, 1.0)
    net.add("b", "c", 1e-12, 1.0)
    with pytest.raises(wiring.NoPath):
        net.inductance("s", ["c"])


def test_lef_values_and_a_missing_one(tmp_path):
    if not LEF.is_file():
        pytest.fail(f"no kit LEF at {LEF}: set PDK_ROOT")
    found = wiring.stack(LEF, ["Metal2", "TopMetal1"], ["Via1"])
    assert found["TopMetal1"]["THICKNESS"] == 2.0 and found["Via1"]["DCCURRENTDENSITY"] == 0.4
    cut = tmp_path / "cut.lef"
    cut.write_text(LEF.read_text().replace("DCCURRENTDENSITY AVERAGE 15 ;", ""))
    with pytest.raises(wiring.LefError, match="DCCURRENTDENSITY for TopMetal1"):
        wiring.stack(cut, ["TopMetal1"], [])


# The script

def test_missing_gds_fails(tmp_path):
    done = run_script("--gds", tmp_path / "none.gds", "--no-write")
    assert done.returncode != 0 and "no GDS at" in done.stderr


def test_empty_gds_fails(tmp_path):
    gds = make_gds(tmp_path / "empty.gds", "")
    done = run_script("--gds", gds, "--no-write")
    assert done.returncode != 0 and "is empty" in done.stderr


def test_gds_without_the_top_cell_fails(tmp_path):
    gds = make_gds(tmp_path / "other.gds", """
        top.name = "other"
        box(8, 0, 0, 0, 1, 1)
    """)
    done = run_script("--gds", gds, "--no-write")
    assert done.returncode != 0 and "no top cell core" in done.stderr


BAR = """
    box(126, 0, 0, -2, 100, 2)
    text(126, 25, "sig", 1, 0)
    box(36, 0, 96, -2, 100, 2)
    box(129, 0, 97.79, -0.21, 98.21, 0.21)
    box(10, 0, -5, -5, 105, 5)
    text(10, 25, "gnd", 0, 0)
"""


def test_port_bar_over_a_ground_bar_matches_the_loop_formula(tmp_path):
    gds = make_gds(tmp_path / "bar.gds", BAR)
    done = run_script("--gds", gds, "--net", "sig")
    assert done.returncode == 0
    found = re.search(r"sig: port to 1 plate top, farthest ([0-9.]+) pH, equal-share ([0-9.]+) pH", done.stdout)
    assert found, "no figures for sig"

    # Take the TopMetal1 bar over the Metal2 bar, both centred, from the port to the Vmim cut
    values = wiring.stack(LEF, ["Metal2", "TopMetal1"], [])
    centre = {m: v["HEIGHT"] + v["THICKNESS"] / 2 for m, v in values.items()}
    signal = (0.0, centre["TopMetal1"], 4.0, values["TopMetal1"]["THICKNESS"])
    ret = (0.0, centre["Metal2"], 10.0, values["Metal2"]["THICKNESS"])
    want = wiring.loop_per_length(100, signal, ret) * 97
    print(f"loop formula {want * 1e12:.2f} pH")
    assert float(found[1]) == pytest.approx(want * 1e12, abs=0.01)
    assert float(found[2]) == pytest.approx(want * 1e12, abs=0.01)


def test_a_chain_net_without_label_or_mark_fails(tmp_path):
    gds = make_gds(tmp_path / "bar.gds", BAR)
    done = run_script("--gds", gds, "--no-write")
    assert done.returncode != 0 and "no port label and no 63/0 mark for 16 nets: inp, neutp (outstage" in done.stderr


def test_a_label_on_topmetal2_reaches_the_plate_through_topvia2(tmp_path):
    gds = make_gds(tmp_path / "tm2.gds", """
        box(134, 0, 0, -2, 100, 2)
        text(134, 25, "sig", 1, 0)
        box(133, 0, 97.79, -0.21, 98.21, 0.21)
        box(126, 0, 96, -2, 100, 2)
        box(36, 0, 96, -2, 100, 2)
        box(129, 0, 97.79, -0.21, 98.21, 0.21)
        box(10, 0, -5, -5, 105, 5)
        text(10, 25, "gnd", 0, 0)
    """)
    done = run_script("--gds", gds, "--net", "sig")
    assert done.returncode == 0 and "trace sig: from TopMetal2" in done.stdout
    found = re.search(r"sig: port to 1 plate top, farthest ([0-9.]+) pH", done.stdout)
    assert found and float(found[1]) > 0


# A small core with every chain: each side has a pair unit, its base resistor, Cneu and its
# resistor, and a decoupling loop of one resistor and two MIMs, the n side 100 um to the right.
# vbo (vbd) also reaches a second resistor, which the chain must pass over.
MINI = """
    npn = layout.create_cell("npn13G2")
    npn.shapes(layout.layer(1, 0)).insert(pya.DBox(-1, -1.5, 1, 1.5))
    METALS, CUTS = [8, 10, 30, 50, 67, 126], [19, 29, 49, 66, 125]
    def stack(x, y, low, high):
        i, j = METALS.index(low), METALS.index(high)
        for k in range(i, j):
            box(CUTS[k], 0, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for k in range(i, j + 1):
            box(METALS[k], 0, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    def resistor(x, y):
        for head in (y, y + 3):
            box(5, 0, x, head, x + 1, head + 0.4)
            box(6, 0, x + 0.4, head + 0.1, x + 0.6, head + 0.3)
            box(8, 0, x, head, x + 1, head + 0.4)
        box(128, 0, x, y + 0.4, x + 1, y + 3)
    def mim(x, y):
        box(36, 0, x, y, x + 4, y + 4)
        box(67, 0, x - 0.6, y - 0.6, x + 4.6, y + 4.6)
        box(126, 0, x + 0.5, y + 0.5, x + 3.5, y + 3.5)
        box(129, 0, x + 1.8, y + 1.8, x + 2.2, y + 2.2)
    def side(x0, nets, marks):
        # Pair unit: collector up to its port, base down to the base resistor, emitter to gnd
        top.insert(pya.DCellInstArray(npn.cell_index(), pya.DTrans(pya.DVector(x0 + 10, 10))))
        box(19, 0, x0 + 9.905, 11.035, x0 + 10.095, 11.225)
        box(10, 0, x0 + 9.8, 11.0, x0 + 10.2, 20)
        text(10, 25, nets["c"], x0 + 10, 19.5)
        box(19, 0, x0 + 9.905, 8.765, x0 + 10.095, 8.955)
        box(10, 0, x0 + 9.8, 3.0, x0 + 10.2, 9.0)
        box(10, 0, x0 + 10.5, 9.7, x0 + 14, 10.3)
        box(10, 0, x0 + 13.5, -10, x0 + 14, 10.3)
        resistor(x0 + 2, 0)
        stack(x0 + 2.5, 0.2, 8, 10)
        box(10, 0, x0, 0.0, x0 + 2.5, 0.4)
        text(10, 25, nets["b"], x0 + 0.5, 0.2)
        stack(x0 + 2.5, 3.2, 8, 10)
        box(10, 0, x0 + 2.5, 3.0, x0 + 10.2, 3.4)
        # Cneu: its top plate the input port, its bottom plate down to RN, whose far head is the output port
        mim(x0 + 20, 0)
        text(126, 25, nets["in"], x0 + 22, 3)
        box(67, 0, x0 + 24, 1.5, x0 + 28.5, 2.5)
        resistor(x0 + 27.5, 1.8)
        stack(x0 + 28, 2.0, 8, 67)
        stack(x0 + 28, 5.0, 8, 10)
        box(10, 0, x0 + 27.8, 5.0, x0 + 28.2, 7.5)
        text(10, 25, nets["out"], x0 + 28, 7.2)
        # Decoupling: the port through a resistor to two MIMs' top plates, their bottoms to the gnd bus
        resistor(x0 + 40, 0)
        stack(x0 + 40.5, 0.2, 8, 10)
        box(10, 0, x0 + 36.3, 0.0, x0 + 40.5, 0.4)
        text(10, 25, nets["v"], x0 + 38.5, 0.2)
        resistor(x0 + 36, -6)
        stack(x0 + 36.5, -2.8, 8, 10)
        box(10, 0, x0 + 36.3, -2.8, x0 + 36.7, 0.4)
        stack(x0 + 40.5, 3.2, 8, 126)
        box(126, 0, x0 + 40.5, 2.7, x0 + 57.5, 3.7)
        for x in (x0 + 45, x0 + 55):
            mim(x, 1)
            box(67, 0, x + 1.5, -1, x + 2.5, 1)
            stack(x + 2, -0.5, 10, 67)
            box(10, 0, x + 1.8, -9.5, x + 2.2, -0.5)
        for name, x, y in marks:
            text(63, 0, nets[name], x0 + x, y)
    MARKS = [("qb", 6, 3.2), ("neut", 26, 2.0), ("d", 43, 3.2)]
    side(0, dict(c="cp", b="bp", qb="qbp", neut="neutp", out="outn", v="vbo", d="do", **{"in": "inp"}), MARKS)
    side(100, dict(c="cn", b="bn", qb="qbn", neut="neutn", out="outp", v="vbd", d="dd", **{"in": "inn"}), MARKS)
    box(10, 0, -5, -10, 160, -9)
    text(10, 25, "gnd", -4, -9.5)
"""


def figure(text, pattern):
    found = re.search(pattern, text)
    assert found, f"no match for {pattern}"
    return [float(g) for g in found.groups()]


def test_a_small_core_gives_every_chain_and_the_decoupling_loops(tmp_path):
    gds = make_gds(tmp_path / "mini.gds", MINI)
    out = tmp_path / "wiring.spice"
    done = run_script("--gds", gds, "--out", out)
    assert done.returncode == 0

    # Reach RDO alone from vbo, and come back from both MIMs' bottom plates to the gnd port
    text = done.stdout
    vbo = figure(text, r"vbo: port to 1 resistor of a device on do, farthest ([0-9.]+) pH, equal-share ([0-9.]+) pH")
    do = figure(text, r"do: resistor to 2 plate top, farthest ([0-9.]+) pH, equal-share ([0-9.]+) pH")
    gnd = figure(text, r"gnd: 2 plate bottom of a device on do to port, farthest ([0-9.]+) pH, "
                       r"equal-share ([0-9.]+) pH")
    row = figure(text, r"wire_vbo: farthest ([0-9.]+) pH, equal-share ([0-9.]+) pH")
    assert row[1] == pytest.approx(vbo[1] + do[1] + gnd[1], abs=0.02)
    assert vbo[0] + max(do[0], gnd[0]) <= row[0] + 0.02 and row[0] <= vbo[0] + do[0] + gnd[0] + 0.02

    # Take the self-resonance with two 4 um MIMs at 1.5 fF/um2
    f_self = figure(text, r"(?m)^f_self_vbo_ghz = ([0-9.]+)$")[0]
    want = 1 / (2 * math.pi * math.sqrt(row[1] * 1e-12 * 2 * 16 * 1.5e-15)) / 1e9
    assert f_self == pytest.approx(want, rel=1e-3)

    # Leave the decoupling out of lwire_max_ph
    rf = max(figure(text, rf"{name}: farthest ([0-9.]+) pH")[0] for name in ("wire_inp", "wire_bp", "wire_cp", "wire_outp"))
    assert figure(text, r"(?m)^lwire_max_ph = ([0-9.]+)$")[0] == pytest.approx(rf, abs=0.01)

    # Write both straps into the subcircuit
    spice = out.read_text()
    assert ".subckt core_wiring inp inn bp bn cp cn outp outn vbo vbd cinp cinn cbp cbn ccp ccn coutp coutn cvbo cvbd" in spice
    assert f"wire_vbo={row[1]:.2f}p" in spice and "lwvbo  vbo  cvbo  {wire_scale*wire_vbo}" in spice


def test_the_check_fails_on_a_stale_wiring_file(tmp_path):
    gds = make_gds(tmp_path / "mini.gds", MINI)
    out = tmp_path / "wiring.spice"
    assert run_script("--gds", gds, "--out", out).returncode == 0
    done = run_script("--gds", gds, "--out", out, "--no-write")
    assert done.returncode == 0 and "agrees with the drawing within 0.05 pH" in done.stdout
    written = out.read_text()
    value = float(re.search(r"wire_bn=([0-9.]+)p", written)[1])

    # Move one value within and beyond 0.05 pH, then leave one out
    out.write_text(written.replace(f"wire_bn={value:.2f}p", f"wire_bn={value + 0.03:.2f}p"))
    assert run_script("--gds", gds, "--out", out, "--no-write").returncode == 0
    out.write_text(written.replace(f"wire_bn={value:.2f}p", f"wire_bn={value + 0.1:.2f}p"))
    done = run_script("--gds", gds, "--out", out, "--no-write")
    assert done.returncode != 0 and "is stale (wire_bn differ" in done.stderr and "run make wiring" in done.stderr
    out.write_text(re.sub(r" wire_vbd=[0-9.]+p", "", written))
    done = run_script("--gds", gds, "--out", out, "--no-write")
    assert done.returncode != 0 and "wire_vbd is missing" in done.stdout and "(wire_vbd differ" in done.stderr


def test_the_decoupling_nodes_without_marks_fail_by_name(tmp_path):
    gds = make_gds(tmp_path / "mini.gds", MINI.replace('("d", 43, 3.2)', ""))
    done = run_script("--gds", gds, "--no-write")
    assert done.returncode != 0
    assert ("no port label and no 63/0 mark for 2 nets: do (bias: RDO's far head to the CDO top plates), "
            "dd (bias: RDD's far head to the CDD top plates)") in done.stderr


# Wiring parameters

def test_parameters_read_every_wire_in_henry(tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text("* title\n.param wire_scale=1\n.param wire_inp=2.68p wire_vbo=4.2e-10\nlwinp inp cinp {wire_inp}\n")
    assert wiring.parameters(path) == pytest.approx({"wire_inp": 2.68e-12, "wire_vbo": 420e-12})
    path.write_text(".param wire_inp=2.68ph\n")
    with pytest.raises(wiring.ParameterError, match="wire_inp=2.68ph"):
        wiring.parameters(path)
    with pytest.raises(wiring.ParameterError, match="no "):
        wiring.parameters(tmp_path / "none.spice")


def test_stale_names_what_moved_and_what_is_missing():
    figures = {"wire_a": 10e-12, "wire_b": 20e-12, "wire_c": 30e-12}
    committed = {"wire_a": 10.04e-12, "wire_b": 20.06e-12}
    assert [name for name, _ in wiring.stale(figures, committed, 0.05e-12)] == ["wire_b", "wire_c"]


def test_the_capacitance_comes_from_the_netlist(tmp_path):
    gds = make_gds(tmp_path / "mini.gds", MINI)
    done = run_script("--gds", gds, "--out", tmp_path / "wiring.spice")
    assert done.returncode == 0
    assert "c_cp_ff = 45.00" in done.stdout
    done = run_script("--gds", gds, "--no-write", netlist=tmp_path / "none.spice")
    assert done.returncode != 0
    assert "no extracted netlist" in done.stderr
