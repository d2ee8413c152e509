"""Wiring estimate tests"""
import os
import re
import subprocess
import textwrap
from pathlib import Path

import pytest

from bayneut import wiring

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "wiring_estimate.py"
PYTHON = os.environ.get("PYTHON_EXE", "python3")
LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def run_script(*args):
    done = subprocess.run([PYTHON, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=300)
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
    assert done.returncode != 0 and "no port label and no 63/0 mark for net inp" in done.stderr

