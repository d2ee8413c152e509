"""Trim search and bench tests"""

import re

import numpy as np
import pytest

from bayneut.trim import (LSB, THRESHOLD, Bench, BenchError, Point, control, iq_drift_pct, iq_err_pct,
                          iq_pre_err_pct, patch_header, read_log, search)

MA = 1e-3


def dac(i_die):
    """A die's I(VCCO) in A against code, linear from 0.8x i_die at code 0 to 1.2x at code 15."""
    return lambda code: i_die * (0.8 + 0.4 * code / 15)


def best(i_die):
    """The largest code whose current is at most the threshold, or 0 where none is."""
    return max([c for c in range(16) if dac(i_die)(c) <= THRESHOLD], default=0)


def test_constants():
    assert LSB == pytest.approx(0.48 * MA, rel=1e-12)
    assert THRESHOLD == pytest.approx(18.24 * MA, rel=1e-12)


def test_search_is_msb_first_and_keeps_a_bit_while_the_compare_is_1():
    # Pick 19.2857 mA so that I(4), I(5) and I(6) are 17.486, 18.000 and 18.514 mA
    code, trace = search(dac(19.2857 * MA))
    assert code == 5
    assert [s.code for s in trace] == [0b1000, 0b0100, 0b0110, 0b0101]
    assert [s.compare for s in trace] == [0, 1, 0, 1]
    assert trace[3].current == pytest.approx(18.000 * MA, rel=1e-5)


def test_die_that_needs_code_0():
    # Pick 22.5 mA so that I(0) is 18.00 mA and I(1) is 18.60 mA
    code, trace = search(dac(22.5 * MA))
    assert code == 0
    assert [s.code for s in trace] == [8, 4, 2, 1]
    assert [s.compare for s in trace] == [0, 0, 0, 0]

    # Stay at code 0 past reach
    assert search(dac(25.0 * MA))[0] == 0


def test_die_that_needs_code_15():
    # Pick 15 mA so that I(15) is 18.00 mA
    code, trace = search(dac(15.0 * MA))
    assert code == 15
    assert [s.code for s in trace] == [8, 12, 14, 15]
    assert [s.compare for s in trace] == [1, 1, 1, 1]

    # Stay at code 15 below reach
    assert search(dac(14.0 * MA))[0] == 15


def test_a_current_equal_to_the_threshold_keeps_its_bit():
    code, trace = search(lambda c: THRESHOLD if c == 8 else (THRESHOLD * 1.01 if c > 8 else 0.0))
    assert code == 8
    assert trace[0].compare == 1


@pytest.mark.parametrize("target", range(16))
def test_currents_0_4_lsb_either_side_of_the_threshold(target):
    # End on target 0.4 LSB below
    below = THRESHOLD / (0.8 + 0.4 * (target + 0.4) / 15)
    assert dac(below)(target) == pytest.approx(THRESHOLD - 0.4 * below * 0.4 / 15, rel=1e-12)
    assert search(dac(below))[0] == target

    # End lower 0.4 LSB above
    above = THRESHOLD / (0.8 + 0.4 * (target - 0.4) / 15)
    assert dac(above)(target) == pytest.approx(THRESHOLD + 0.4 * above * 0.4 / 15, rel=1e-12)
    assert search(dac(above))[0] == max(target - 1, 0)


def test_the_result_rounds_to_within_half_an_lsb():
    # Check every reachable die
    for i_die in np.linspace(15.01, 22.49, 400) * MA:
        code = search(dac(i_die))[0]
        assert code == best(i_die)
        i = dac(i_die)(code)
        assert THRESHOLD - i_die * 0.4 / 15 < i <= THRESHOLD

    # Check dies with small steps
    for i_die in np.linspace(15.01, 17.99, 200) * MA:
        assert abs(dac(i_die)(search(dac(i_die))[0]) - 18 * MA) <= LSB / 2 * (1 + 1e-9)


def test_a_reading_that_is_not_a_number_stops_the_search():
    with pytest.raises(ValueError, match="not a measurement"):
        search(lambda code: float("nan"))


def test_iq_err_pct_fails_both_sides_and_a_dead_stage():
    # Fail both sides, dead stage
    assert iq_err_pct(16.85 * MA) == pytest.approx(6.388889, rel=1e-6)
    assert iq_err_pct(18.9 * MA) == pytest.approx(5.0, rel=1e-9)
    assert iq_err_pct(16.85 * MA) > 4 and iq_err_pct(18.9 * MA) > 4
    assert iq_err_pct(0.0) == pytest.approx(100.0)

    # Pass inside 4 %
    assert iq_err_pct(17.5 * MA) == pytest.approx(2.777778, rel=1e-6)

    # Reject a NaN
    with pytest.raises(ValueError):
        iq_err_pct(float("nan"))


def test_iq_pre_err_pct_is_signed():
    assert iq_pre_err_pct(17.1 * MA) == pytest.approx(-5.0, rel=1e-9)
    assert iq_pre_err_pct(19.8 * MA) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("cold, hot, drift", [
    (18.9, 17.46, 5.0),     # cold +5 %, hot -3 %
    (17.46, 18.9, 5.0),     # cold -3 %, hot +5 %
    (17.1, 18.54, -5.0),    # cold -5 %, hot +3 %
    (18.54, 17.1, -5.0),    # cold +3 %, hot -5 %
])
def test_iq_drift_pct_keeps_the_larger_excursion_and_its_sign(cold, hot, drift):
    assert iq_drift_pct(cold * MA, hot * MA, 18.0 * MA) == pytest.approx(drift, rel=1e-9)


def test_iq_drift_pct_on_a_tie_takes_the_cold_one():
    # Use +25 % and -25 %, which are exact in binary
    assert iq_drift_pct(1.25, 0.75, 1.0) == 25.0
    assert iq_drift_pct(0.75, 1.25, 1.0) == -25.0


def test_iq_drift_pct_needs_a_live_stage():
    with pytest.raises(ValueError):
        iq_drift_pct(1 * MA, 1 * MA, 0.0)


def test_header_gets_27_c_and_1_1_v():
    header = (".lib /kit/cornerHBT.lib hbt_wcs_mismatch\n.option seed=7 reltol=1e-4\n"
              ".temp 125\n.param vdd=1.045\n.PARAM VDD = {1.155} other=2\n")
    patched = patch_header(header)
    assert ".temp 27\n" in patched and ".temp 125" not in patched
    assert ".param vdd=1.1\n" in patched and ".PARAM vdd=1.1 other=2\n" in patched
    assert ".lib /kit/cornerHBT.lib hbt_wcs_mismatch\n.option seed=7 reltol=1e-4\n" in patched
    assert patch_header(".option seed=3\n", vdd=1.155, temp=-40) == ".option seed=3\n.temp -40\n.param vdd=1.155\n"


def test_control_sets_each_bit_on_its_own_pin():
    text = control([Point(0b1010, 1.045, 125)])
    levels = dict(re.findall(r"alter @(v\w+)\[pwl\] = \[ 0 0 1e-9 (\S+) \]", text))
    assert levels == {"vvcc": "1.045", "vvcco": "1.045", "vd3": "1.045", "vd2": "0", "vd1": "1.045", "vd0": "0"}
    assert "option temp=125\n" in text


LOG = """\
No. of Data Rows : 315
ivcco_0             =  -1.823450e-02 from=  2.000000e-07 to=  3.000000e-07
ivcc_0              =  -1.098901e-02 from=  2.000000e-07 to=  3.000000e-07
viref_0             =  4.975124e-01 from=  2.000000e-07 to=  3.000000e-07
early_0             =  -1.823460e-02 from=  2.000000e-07 to=  2.505872e-07
late_0              =  -1.823440e-02 from=  2.500000e-07 to=  3.000000e-07
ngspice-45 done
"""


def test_read_log_takes_the_pin_currents():
    (reading,) = read_log(LOG, 1)
    assert reading.i_vcco == pytest.approx(18.2345 * MA, rel=1e-9)
    assert reading.i_vcc == pytest.approx(10.98901 * MA, rel=1e-9)
    assert reading.v_iref == pytest.approx(0.4975124, rel=1e-9)

    # Take late less early
    assert reading.settle == pytest.approx(-0.2e-6, rel=1e-6)


@pytest.mark.parametrize("log, why", [
    (LOG.replace("ivcco_0 ", "ivcco_9 "), "ivcco_0 is missing"),
    (LOG.replace("-1.823450e-02", "nan"), r"ivcco_0 is \[nan\]"),
    (LOG.replace("-1.823450e-02", "failed"), "not a number"),
    (LOG + "Error: measure  ivcco_1  :  out of interval\n", "ngspice reported"),
    (LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n", "ngspice reported"),
    (LOG, "ivcco_1 is missing"),
])
def test_read_log_fails_on_a_broken_run(log, why):
    # Ask for a second point, which the log lacks, in the ivcco_1 case
    with pytest.raises(BenchError, match=why):
        read_log(log, 2 if "ivcco_1 is" in why else 1)


def test_run_parameters_follow_the_spice_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.155\n.param passive_q=13.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    passives = tmp_path / "passives.spice"
    passives.write_text(".param passive_q=15\n")
    circuit = Bench(tmp_path / "run", header, netlist, (passives,)).circuit

    # Put passive_q last, and leave vdd to the header
    assert circuit.index(".param passive_q=13.5") > circuit.index(str(passives))
    assert re.findall(r"(?m)^\.param.*$", circuit) == [".param passive_q=13.5"]


def test_plain_header_adds_no_parameter(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.1\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    circuit = Bench(tmp_path / "run", header, tmp_path / "cells.spice", ()).circuit
    assert not re.findall(r"(?m)^\.param", circuit)
