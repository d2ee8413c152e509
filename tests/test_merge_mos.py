"""Merging parallel MOS fingers"""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_mos", Path(__file__).resolve().parent.parent / "scripts" / "merge_mos.py")
merge_mos = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_mos)

FINGER = "X{n} {d} g {s} vcc sg13_lv_pmos ad={ad}p pd=2u as=0.5p ps=2u w=13u l=0.65u"


def test_fingers_of_one_device_merge_with_swapped_ends():
    lines = [".subckt core", FINGER.format(n=0, d="a", s="vcc", ad=1.0), FINGER.format(n=1, d="vcc", s="a", ad=3.0),
             "C0 a 0 1f", ".ends"]
    text, fingers, devices = merge_mos.merge(lines)
    print("\n".join(text))
    assert (fingers, devices) == (2, 1)
    mos = [t for t in text if t.startswith("X")]
    assert len(mos) == 1 and "m=2" in mos[0] and "ad=2e-12" in mos[0]
    assert "C0 a 0 1f" in text


def test_other_nets_or_sizes_stay_apart():
    lines = [FINGER.format(n=0, d="a", s="vcc", ad=1.0), FINGER.format(n=1, d="b", s="vcc", ad=1.0),
             FINGER.format(n=2, d="a", s="vcc", ad=1.0).replace("l=0.65u", "l=0.5u")]
    _, fingers, devices = merge_mos.merge(lines)
    assert (fingers, devices) == (3, 3)


def test_a_device_with_m_or_a_garbled_size_fails():
    with pytest.raises(ValueError, match="already has m"):
        merge_mos.merge([FINGER.format(n=0, d="a", s="vcc", ad=1.0) + " m=2"])
    with pytest.raises(ValueError, match="can't read"):
        merge_mos.merge([FINGER.format(n=0, d="a", s="vcc", ad="x1")])


def test_inner_nets_take_the_schematic_names():
    lines = [".subckt core iref vcc gnd", FINGER.format(n=0, d="xbias_rc", s="vcc", ad=1.0),
             "C1 xbias_rc gnd 2f", "R1 X2_a gnd 1", ".ends"]
    text, _, _ = merge_mos.merge(lines)
    assert text[1].startswith("X0 xbias.rc g vcc vcc ")
    assert "C1 xbias.rc gnd 2f" in text and "R1 X2_a gnd 1" in text
