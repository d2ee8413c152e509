"""Trim search and bench tests"""

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from bayneut import trim
from bayneut.trim import (LEAD_LIMIT, LSB, THRESHOLD, WAVE_COLUMNS, Answer, Bench, BenchError, Point, check_compares,
                          check_sequence, check_trim,
                          compile_logic, control, cosim_control, iq_drift_pct, iq_err_pct, iq_pre_err_pct,
                          patch_header, pin_code, plan, read_answers, read_log, read_steps, reversals,
                          read_wave, search, settle_time, window_reading)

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
    levels = dict(re.findall(r"alter @(v\w+)\[pwl\] = \[ 0 (\S+) 1e-9 \2 \]", text))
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


# Co-simulated bench

def test_plan_steps_the_rails_only_for_a_run_at_27_c_and_another_supply():
    at_1045 = plan(1.045, 27.0, wait=160e-9)
    assert at_1045.search_end == pytest.approx(1720e-9)
    assert at_1045.trim_window == pytest.approx((1720e-9, 1780e-9))
    assert at_1045.supply_step == pytest.approx(1780e-9)
    assert at_1045.run_window == pytest.approx((1930e-9, 1990e-9))
    assert at_1045.stop > at_1045.run_window[1]

    # Measure 1.1 V in the search's window, and other temperatures later
    for vdd, temp in ((1.1, 27.0), (1.045, 125.0)):
        other = plan(vdd, temp, wait=160e-9)
        assert other.supply_step is None and other.run_window is None
        assert other.stop > other.trim_window[1]


def test_cosim_control_steps_the_rails_and_writes_the_waveform():
    text = cosim_control(plan(1.155, 27.0, wait=160e-9), 1.155)
    assert "set xtrtol=7\n" in text
    assert "alter @vvcco[pwl] = [ 0 1.1 1e-9 1.1 1.78e-06 1.1 1.781e-06 1.155 ]" in text
    assert "wrdata trim_wave.txt i_vcco i_vcc v(iref) v(svcc) v(d3) v(d2) v(d1) v(d0)" in text
    assert len(re.findall(r"(?m)^tran ", text)) == 1
    assert "pwl" not in cosim_control(plan(1.1, 27.0), 1.1)


ANSWERS = """\
tester: answer 1 sampled at 410.000 ns: code 1000 compare 1
Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.
tester: answer 2 sampled at 690.000 ns: code 1100 compare 0
tester: answer 3 sampled at 970.000 ns: code 1010 compare 0
tester: answer 4 sampled at 1250.000 ns: code 1001 compare 0
tester: done at 1310.000 ns: code 1000
"""


def test_read_answers_takes_times_codes_and_compares():
    answers, done = read_answers(ANSWERS)
    assert [a.number for a in answers] == [1, 2, 3, 4]
    assert answers[0].time == pytest.approx(410e-9) and answers[3].time == pytest.approx(1250e-9)
    assert [a.code for a in answers] == [0b1000, 0b1100, 0b1010, 0b1001]
    assert [a.compare for a in answers] == [1, 0, 0, 0]
    assert done == pytest.approx(1310e-9)


@pytest.mark.parametrize("log, why", [
    (ANSWERS.replace("tester: answer 3", "tester: answr 3"), r"answers \[1, 2, 4\]"),
    (ANSWERS.replace("compare 0\ntester: answer 4", "compare x\ntester: answer 4"), "not bits"),
    (ANSWERS.replace("code 1010", "code 10z0"), "not bits"),
    (ANSWERS.replace("690.000", "6.9O"), "can't be read"),
    (ANSWERS.replace("tester: done", "tester: gone"), "0 done lines"),
    (ANSWERS.replace("970.000", "600.000"), "not in time order"),
    ("", r"answers \[\]"),
])
def test_read_answers_fails_on_a_missing_or_garbled_log(log, why):
    with pytest.raises(BenchError, match=why):
        read_answers(log)


def wave_text(rows):
    return " ".join(["time", *WAVE_COLUMNS]) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n"


def test_read_wave_takes_columns_by_name():
    wave = read_wave(wave_text([[0.0] + [1.0] * 12, [1e-9] + [2.0] * 12]))
    assert list(wave) == ["time", *WAVE_COLUMNS]
    assert wave["time"][1] == 1e-9 and wave["v(d3)"][1] == 2.0


@pytest.mark.parametrize("mangle, why", [
    (lambda text: text.replace("v(d2)", "v(d1)", 1), "columns are"),
    (lambda text: text.rsplit(" ", 2)[0] + "\n", "short or long row"),
    (lambda text: text.replace("2.0000000000e+00", "nan", 1), "not finite"),
    (lambda text: text.replace("2.0000000000e+00", "2.O", 1), "not a number"),
    (lambda text: text.splitlines()[0], "fewer than two rows"),
    (lambda text: "", "fewer than two rows"),
])
def test_read_wave_fails_on_a_garbled_file(mangle, why):
    text = wave_text([[0.0] + [1.0] * 12, [1e-9] + [2.0] * 12, [2e-9] + [2.0] * 12])
    with pytest.raises(BenchError, match=why):
        read_wave(mangle(text))


def test_read_wave_fails_when_time_falls():
    with pytest.raises(BenchError, match="time falls"):
        read_wave(wave_text([[0.0] + [1.0] * 12, [2e-9] + [1.0] * 12, [1e-9] + [1.0] * 12]))


def test_pin_code_reads_d3_first():
    assert pin_code([1.1, 0.0, 0.0, 1.09], 1.1) == 0b1001
    assert pin_code([0.01, 1.045, 1.04, 0.0], 1.045) == 0b0110

    # Reject a pin between the levels, or a dead rail
    with pytest.raises(BenchError, match="pin d1 is at 0.550 V"):
        pin_code([1.1, 0.0, 0.55, 0.0], 1.1)
    with pytest.raises(BenchError, match="rail"):
        pin_code([0.0] * 4, 0.0)


def exponential(i_start, i_final, tau, edge, stop=1e-6, points=20001):
    time = np.linspace(0.0, stop, points)
    current = np.where(time < edge, i_start, i_final + (i_start - i_final) * np.exp(-(time - edge) / tau))
    return time, current


def test_settle_time_of_a_known_exponential():
    # Take 14.39 to 18.21 mA with a 12 ns time constant
    tau, edge, sample = 12e-9, 230e-9, 700e-9
    time, current = exponential(14.39e-3, 18.21e-3, tau, edge)
    expected = tau * math.log((18.21 - 14.39) / (0.0025 * 18.21))
    assert settle_time(time, current, edge, sample) == pytest.approx(expected, abs=0.1e-9)

    # Catch a doubled band, which would shorten it by tau ln 2
    assert settle_time(time, current, edge, sample, band=0.005) == pytest.approx(expected - tau * math.log(2), abs=0.1e-9)

    # Settle a falling step alike
    time, current = exponential(20.13e-3, 19.17e-3, tau, edge)
    assert settle_time(time, current, edge, sample) == pytest.approx(tau * math.log(0.96 / (0.0025 * 19.17)), abs=0.1e-9)


def test_settle_time_needs_a_live_stage_read_with_the_right_sign():
    # Reject the source's own sign, which reads negative
    time, current = exponential(14.39e-3, 18.21e-3, 12e-9, 230e-9)
    with pytest.raises(ValueError, match="not a live stage"):
        settle_time(time, -current, 230e-9, 700e-9)
    with pytest.raises(ValueError, match="not after the edge"):
        settle_time(time, current, 700e-9, 230e-9)

    # Return 0 for a flat current
    assert settle_time(time, np.full_like(time, 18e-3), 230e-9, 700e-9) == 0.0


def test_window_reading_averages_by_time():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    wave = {"time": time, "i_vcco": np.array([0.0, 1.0, 3.0, 4.0]), "i_vcc": np.full(4, 2.0), "v(iref)": np.full(4, 0.8)}
    reading = window_reading(wave, (0.0, 4e-9))
    assert reading.i_vcco == pytest.approx(2.0)
    assert reading.i_vcc == pytest.approx(2.0) and reading.v_iref == pytest.approx(0.8)

    # Take late less early
    assert reading.settle == pytest.approx(2.0)
    with pytest.raises(BenchError, match="outside the transient"):
        window_reading(wave, (1e-9, 5e-9))


def search_wave(i_die, order=(3, 2, 1, 0), tau=12e-9, rail=1.1):
    """A co-simulated transient of a linear DAC die searched by trimseq's timing, with the code
    on the pins whose order lists d3's bit first. Returns the wave and the tester's answers."""
    code, edges, answers = 0, [], []
    for n, bit in enumerate(range(3, -1, -1)):
        trial = code | 1 << bit
        edge, sample = 230e-9 + n * 280e-9, 410e-9 + n * 280e-9
        edges.append((edge, trial))
        compare = int(dac(i_die)(trial) <= THRESHOLD)
        answers.append(Answer(n + 1, sample, trial, compare))
        code = trial if compare else code
    edges.append((1290e-9, code))

    # Build the waveform
    time = np.linspace(0.0, 1400e-9, 14001)
    current = np.full_like(time, dac(i_die)(0))
    pins = np.zeros((4, len(time)))
    for edge, trial in edges:
        after = time >= edge
        current[after] = dac(i_die)(trial) + (current[after] - dac(i_die)(trial)) * np.exp(-(time[after] - edge) / tau)
        for k, bit in enumerate(order):
            pins[k, after] = rail * (trial >> bit & 1)
    wave = {"time": time, "i_vcco": current, "v(svcc)": np.full_like(time, rail)}
    wave.update({f"v(d{3 - k})": pins[k] for k in range(4)})
    return wave, answers


def test_read_steps_takes_each_answer():
    # Use the die of code 5: trials 1000, 0100, 0110, 0101
    wave, answers = search_wave(19.2857 * MA)
    steps = read_steps(wave, answers)
    assert [s.code for s in steps] == [0b1000, 0b0100, 0b0110, 0b0101]
    assert [s.compare for s in steps] == [0, 1, 0, 1]
    assert steps[3].current == pytest.approx(18.000 * MA, rel=1e-5)
    assert [s.edge for s in steps] == pytest.approx([230e-9, 510e-9, 790e-9, 1070e-9], abs=0.1e-9)
    expected = 12e-9 * math.log((dac(19.2857 * MA)(8) - dac(19.2857 * MA)(0)) / (0.0025 * dac(19.2857 * MA)(8)))
    assert steps[0].settle == pytest.approx(expected, abs=0.2e-9)
    assert check_trim(steps, 0b0101) == []


def test_check_trim_catches_a_compare_that_disagrees_with_the_current():
    steps = read_steps(*search_wave(19.2857 * MA))
    flipped = [steps[0], steps[1]._replace(compare=0), *steps[2:]]
    assert any("step 2: the tester answered 0 at" in p for p in check_trim(flipped, 0b0101))

    # Catch currents read at twice their value
    doubled = [s._replace(current=2 * s.current) for s in steps]
    assert any("step 2: the tester answered 1" in p for p in check_trim(doubled, 0b0101))


def test_check_trim_catches_d_reversed_between_trimseq_and_the_pins():
    # Reverse the pins: the tester's answers follow the currents that the reversed codes draw
    wave, answers = search_wave(19.2857 * MA, order=(0, 1, 2, 3))
    steps = read_steps(wave, answers)
    assert steps[0].code == 0b0001
    problems = check_trim(steps, 0b1010)
    assert "step 1: search() tries 1000, but the pins held 0001" in problems


def test_check_trim_catches_pins_that_end_on_another_code():
    steps = read_steps(*search_wave(19.2857 * MA))
    assert check_trim(steps, 0b0100) == ["the pins ended at 0100, but search() over the step currents gives 0101"]


def test_compile_logic_needs_its_sources(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        compile_logic(tmp_path, ("rtl/trimseq.sv", "benches/no_such_tester.v"))


FAKE_NGSPICE = """#!/bin/sh
# Stall on the first call, as a deadlocked d_cosim thread does, then finish
if [ ! -e "$0.ran" ]; then touch "$0.ran"; exec sleep 30; fi
echo "ngspice done"
"""


def test_a_stalled_ngspice_run_starts_again(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    monkeypatch.setattr(trim, "STALL", 1)
    assert trim._ngspice(tmp_path, "deck", "* deck\n", attempts=2) == "ngspice done\n"

    # Fail once every attempt stalls
    (tmp_path / "bin" / "ngspice.ran").unlink()
    with pytest.raises(BenchError, match="stalled or crashed on all 1 attempts"):
        trim._ngspice(tmp_path, "deck", "* deck\n", attempts=1)


def test_reversed_pins_are_sequence_errors_and_not_tester_errors():
    # The answers still follow the currents, so only the sequence disagrees
    steps = read_steps(*search_wave(19.2857 * MA, order=(0, 1, 2, 3)))
    assert check_compares(steps) == []
    assert len(check_sequence(steps, 0b1010)) >= 2


def test_a_wrong_compare_is_a_tester_error_and_not_a_sequence_error():
    steps = read_steps(*search_wave(19.2857 * MA))
    flipped = [steps[0], steps[1]._replace(compare=0), *steps[2:]]
    assert len(check_compares(flipped)) == 1
    assert check_sequence(steps, 0b0101) == []


def test_cosim_deck_names_the_logic_without_its_folder(tmp_path, monkeypatch):
    # ngspice lowercases the .model line, so a folder with capitals must not appear in it
    folder = tmp_path / "Run_A"
    monkeypatch.setattr(trim, "compile_logic", lambda where, sources: Path(where).resolve() / "trim_cosim.vvp")
    files = []
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* stand-in\n")
        files.append(tmp_path / name)
    bench = trim.CosimBench(folder, *files, spice=())
    assert 'sim_args=["trim_cosim.vvp"]' in bench.circuit
    assert "Run_A" not in bench.circuit.split("sim_args")[1].splitlines()[0]


@pytest.mark.parametrize("returncode,text,want", [
    (-6, "", True),
    (-11, "tran done\n", True),
    (1, "internal error -- bus error\n", True),
    (1, "malloc_consolidate(): unaligned fastbin chunk detected\n", True),
    (1, "Error: unknown subckt: x1 a b driver\n", False),
    (1, "timestep too small; time = 1e-9\n", False),
    (0, "ngspice-45 done\n", False),
])
def test_crashes_are_told_from_deck_errors(returncode, text, want):
    assert trim.crashed(returncode, text) is want


def test_a_crashed_run_starts_again_and_three_crashes_fail(tmp_path, monkeypatch):
    runs = []

    class Process:
        def __init__(self, command, cwd, stdout, **kwargs):
            runs.append(command)
            crash = len(runs) < crash_until
            stdout.write("malloc(): corrupted top size\n" if crash else "ivcco_0 = 1 from= 0 to= 1\n")
            self.returncode = -6 if crash else 0
            self.pid = 0

    monkeypatch.setattr(trim.subprocess, "Popen", Process)
    monkeypatch.setattr(trim, "_wait", lambda process, deck: False)

    # Crash twice, then finish
    crash_until = 3
    assert "ivcco_0" in trim._ngspice(tmp_path, "deck", "* deck\n")
    assert len(runs) == 3 and len(list(tmp_path.glob("deck.crash*.log"))) == 2

    # Crash on every attempt
    runs.clear()
    crash_until = 99
    with pytest.raises(BenchError, match="stalled or crashed on all 3 attempts"):
        trim._ngspice(tmp_path, "deck", "* deck\n")


def test_shim_time_reversals_are_counted_and_bounded():
    text = (Path(__file__).parent / "cases" / "cosim_reversal.log").read_text()
    assert read_log(text, 0) == []
    count, lead = reversals(text)
    assert count == 2 and lead == pytest.approx(0.6e-9, rel=1e-6)
    assert lead < LEAD_LIMIT
    assert reversals("Error: time reversal (3e-07->2.9e-07) in Icarus Shim VPI!\n")[1] > LEAD_LIMIT
    with pytest.raises(BenchError):
        read_log(text + "Error: something else went wrong\n", 0)


def test_control_ramps_every_source_from_zero_when_asked():
    text = control([Point(0b1000, 1.155, 125)], ramp=True)
    starts = dict(re.findall(r"alter @(v\w+)\[pwl\] = \[ 0 0 1e-9 (\S+) \]", text))
    assert starts == {"vvcc": "1.155", "vvcco": "1.155", "vd3": "1.155", "vd2": "0", "vd1": "0", "vd0": "0"}


def test_cosim_rails_ramp_from_zero():
    schedule = trim.plan(trim.TRIM_VDD, trim.TRIM_TEMP)
    assert "alter @vvcc[pwl] = [ 0 0 1e-9 1.1 ]" in trim.cosim_control(schedule, trim.TRIM_VDD, ramp=True)
    assert "alter @vvcc" not in trim.cosim_control(schedule, trim.TRIM_VDD)
    stepped = trim.plan(1.155, 27)
    assert "alter @vvcc[pwl] = [ 0 0 1e-9 1.1 " in trim.cosim_control(stepped, 1.155, ramp=True)
