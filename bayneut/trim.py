"""Trim procedure and bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

# Trim at 27 C and 1.1 V with RF idle, by a four-step binary search of D[3:0] from 0000
# (architecture, section "Trim procedure", and design review, finding R4). The compare
# bit trips at the 18 mA target plus half a nominal LSB, 18.24 mA.
I_TARGET = 18e-3
BITS = 4
TRIM_VDD, TRIM_TEMP = 1.1, 27.0

# The DAC spans 0.8x to 1.2x of the die's current in 15 steps, so a nominal LSB is 0.48 mA.
LSB = 0.4 / 15 * I_TARGET
THRESHOLD = I_TARGET + LSB / 2

# Read pre-trim spread here
MID_CODE = 1 << (BITS - 1)

# Take drift at the range ends
DRIFT_TEMPS = (-40.0, 125.0)

Step = namedtuple("Step", "code current compare")
Point = namedtuple("Point", "code vdd temp")
Reading = namedtuple("Reading", "i_vcco i_vcc v_iref settle")


# Search and figures

def search(measure, bits=BITS, threshold=THRESHOLD):
    """Binary search from code 0, MSB first. Returns (code, trace).

    measure(code) gives I(VCCO) in amperes. Each step sets the next bit and keeps it while
    the current is at most threshold. The current must rise with code, so that the search
    ends on the largest code at or below threshold. The trace holds one Step a step.
    Raises ValueError on a reading that is not finite.
    """
    if bits < 1:
        raise ValueError("the search needs at least one bit")

    # Try each bit
    code, trace = 0, []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        current = float(measure(trial))
        if not math.isfinite(current):
            raise ValueError(f"the current at code {trial:0{bits}b} is {current}, not a measurement")
        compare = int(current <= threshold)
        trace.append(Step(trial, current, compare))
        if compare:
            code = trial
    return code, trace


def iq_err_pct(i):
    """Trimmed error magnitude 100 |I - 18 mA| / 18 mA in %, with I in amperes.

    A current below 18 mA fails as one above does, and a dead stage at 0 A gives 100.
    """
    return 100.0 * abs(_finite(i) - I_TARGET) / I_TARGET


def iq_pre_err_pct(i):
    """Signed spread 100 (I - 18 mA) / 18 mA in %, with I in amperes at code 1000, 27 C and 1.1 V."""
    return 100.0 * (_finite(i) - I_TARGET) / I_TARGET


def iq_drift_pct(i_cold, i_hot, i_27):
    """Signed drift in % of the trimmed current from its 27 C value, at -40 C or 125 C.

    Returns the larger of the two excursions with its sign, the cold one on an exact tie.
    All three currents are at the same code and supply. Raises ValueError if i_27 <= 0.
    """
    i_27 = _finite(i_27)
    if i_27 <= 0:
        raise ValueError(f"the 27 C current is {i_27} A, so no drift can be taken from it")
    cold = 100.0 * (_finite(i_cold) - i_27) / i_27
    hot = 100.0 * (_finite(i_hot) - i_27) / i_27
    return cold if abs(cold) >= abs(hot) else hot


def _finite(i):
    i = float(i)
    if not math.isfinite(i):
        raise ValueError(f"a current of {i} is not a measurement")
    return i


# Bench

# Resolve these from the working folder, so start the bench in the project's root.
SPICE = ("spice/passives.spice", "spice/wiring.spice", "spice/iref_source.spice", "spice/bayneut.spice")
VERILOG = ("rtl/trimseq.sv", "benches/trim_tester.v")
TOP = "trim_cosim"

# Settle, then average. A point whose sources ramp from 0 takes the longer transient, since
# the bias loop's filter takes several hundred ns to charge from 0.
TRAN = "tran 0.1n 300n 0 1n"
WINDOW = (200e-9, 300e-9)
RAMPED_TRAN = "tran 0.1n 1000n 0 1n"
RAMPED_WINDOW = (900e-9, 1000e-9)

# Let the co-simulated transient take steps of up to 2 ns, which moves its currents by under
# 0.0001 % and the settling by 0.3 ns against 1 ns steps, and halves its time
COSIM_STEP = 2e-9

# Clock trimseq at 50 MHz, and start its search once code 0000 has settled from power-up
CLOCK = 20e-9
START = 200e-9

# The tester answers 240 ns after each request, and trimseq puts the trial code on the pins
# one clock before the request, so each answer comes 260 ns or more after its edge. A run
# fails if any step takes more than half of the time from its edge to its answer, which for
# an exponential step also keeps the current read there within 0.01 %.
WAIT = 240e-9
SETTLE_BAND = 0.0025

# Average each point after the search over this long, in the same transient
HOLD = 60e-9

# Let the rails settle this long after their step from 1.1 V to the run's supply
SUPPLY_SETTLE = 150e-9

# Limit one ngspice run, and call it stalled once it has used no CPU for STALL seconds.
# d_cosim's Icarus thread now and then deadlocks (about one co-simulated run in 160 here),
# and ngspice itself now and then crashes, so a stalled or crashed run starts again, up to
# ATTEMPTS times in all.
MINUTES = 20
STALL = 20
ATTEMPTS = 3

# Let the static deck's current at 27 C and 1.1 V differ from the co-simulated one by this
# share at most, since both decks must draw the same mismatch
SAME_DIE = 2e-4

# Columns of the co-simulated transient's waveform file
WAVE = "trim_wave.txt"
WAVE_COLUMNS = ("i_vcco", "i_vcc", "v(iref)", "v(svcc)", "v(d3)", "v(d2)", "v(d1)", "v(d0)",
                "v(areq)", "v(avalid)", "v(acmp)", "v(adone)")

CIRCUIT = """\
* The models, seed, .temp 27 and .param vdd=1.1, then the cells, then the levels above them.
.include "{header}"
.include "{netlist}"
{spice}
* SG13G2's MOS stop less often on 'timestep too small' with gear
.option method=gear
* RF idle: both RF pins terminated in 50 ohm
Rrfin rfin 0 50
Rrfout rfout 0 50
* VCC and VCCO each from its own source through 0.1 ohm; I(VCCO) is the current of vvcco alone.
* Each run sets the level with alter, from time 0, so that it starts from a converged
* operating point at full supply.
Vvcc svcc 0 pwl(0 1.1 1n 1.1)
Rvcc svcc vcc 0.1
Vvcco svcco 0 pwl(0 1.1 1n 1.1)
Rvcco svcco vcco 0.1
* IREF: the system's bias generator, a 1:1 PMOS mirror on VCC with 100 uA in its diode
Iiref irefd 0 dc 100u
Xsrc iref irefd vcc iref_source
{pins}\
* VDET and VDREF into 1 Mohm, as a DC reader
Rvdet vdet 0 1meg
Rvdref vdref 0 1meg
Xdut rfin rfout vdet vdref iref d3 d2 d1 d0 vcc vcco 0 bayneut
"""

STATIC_PINS = """\
* D[3:0]: static levels, 0 or the supply, through 1 kohm
Vd3 sd3 0 pwl(0 0 1n 0)
Rd3 sd3 d3 1k
Vd2 sd2 0 pwl(0 0 1n 0)
Rd2 sd2 d2 1k
Vd1 sd1 0 pwl(0 0 1n 0)
Rd1 sd1 d1 1k
Vd0 sd0 0 pwl(0 0 1n 0)
Rd0 sd0 d0 1k
"""

COSIM_PINS = """\
* trimseq and the bench tester in Icarus. Every bridge and the co-simulation's outputs get a
* 1 ps delay, since XSPICE's default of 1 ns would shift each edge.
.model trim_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model to_level dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
* Reset until 10 ns
Vrst srst 0 pwl(0 0 10n 0 11n 1)
* The tester's compare: 1 while I(VCCO) <= {threshold} A
Bcmp scmp 0 v = -i(vvcco) <= {threshold} ? 1 : 0
alogic [srst scmp] [rst_n cmp_in] to_logic
aseq [rst_n cmp_in] [ld3 ld2 ld1 ld0 req cmp_valid cmp done] trim_logic
alevel [ld3 ld2 ld1 ld0 req cmp_valid cmp done] [ad3 ad2 ad1 ad0 areq avalid acmp adone] to_level
* D[3:0] at the rail's level, through 1 kohm with 100 ps edges
Bd3 sd3 0 v = v(ad3) * v(svcc)
Bd2 sd2 0 v = v(ad2) * v(svcc)
Bd1 sd1 0 v = v(ad1) * v(svcc)
Bd0 sd0 0 v = v(ad0) * v(svcc)
Rd3 sd3 d3 1k
Rd2 sd2 d2 1k
Rd1 sd1 d1 1k
Rd0 sd0 d0 1k
"""

# Log lines that void a run
_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
                    r"no such (command|vector)|is not a valid .* line|^\s*undefined parameter|unable to open|"
                    r"cannot open|^\s*too (few|many) parameters for subcircuit|unknown subckt")
_OP_FAILED = re.compile(r"Transient op failed|initial timepoint", re.I)
# d_cosim's Icarus shim prints "Error: time reversal (a->b) in Icarus Shim VPI!" and goes on
# when the analog solver rejects a step after the logic has run to its end: the logic then
# leads the analog time by a - b seconds. A lead under LEAD_LIMIT moves no edge that the
# tester or trimseq sees by more than one co-simulated step, so such lines are counted in
# the report; a longer lead voids the run.
_REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI")
LEAD_LIMIT = COSIM_STEP
_MEASURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s+from=")

# ngspice's own crashes, seen about once in 200 runs here: 'internal error -- bus error', and
# glibc's heap checks ('malloc_consolidate(): unaligned fastbin chunk detected')
_CRASH = re.compile(r"(?im)^\s*internal error --|^\s*malloc\w*\(\)|double free or corruption|^\s*free\(\): ")
_ANSWER = re.compile(r"(?m)^tester: answer (\S+) sampled at (\S+) ns: code (\S+) compare (\S+)\s*$")
_DONE = re.compile(r"(?m)^tester: done at (\S+) ns: code (\S+)\s*$")

Answer = namedtuple("Answer", "number time code compare")
StepReading = namedtuple("StepReading", "code current compare edge sample settle")
Plan = namedtuple("Plan", "search_end trim_window supply_step run_window stop")
Trim = namedtuple("Trim", "code steps done plan readings trimmed at_27 cold hot check problems sequence reversals")


class BenchError(RuntimeError):
    """A trim bench that can't run or can't read its own result."""


def patch_header(text, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """A copy of a SPICE header with its .temp and .param vdd set, or added where missing."""
    lines, found_temp, found_vdd = [], False, False
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.temp\b", line):
            line, found_temp = f".temp {temp:g}", True
        elif re.match(r"(?i)\s*\.param\b.*\bvdd\s*=", line):
            line, found_vdd = re.sub(r"(?i)\bvdd\s*=\s*(\{[^}]*\}|'[^']*'|[^\s]+)", f"vdd={vdd:g}", line), True
        lines.append(line)
    if not found_temp:
        lines.append(f".temp {temp:g}")
    if not found_vdd:
        lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"


def point_lines(n, vdd, temp, levels, ramp=False):
    """The .control lines that measure point n: rails, temperature, one transient and its averages.

    levels gives the alter line of each D pin's source, d3 first. The rails start at their
    level, or at 0 with ramp.
    """
    start = 0 if ramp else vdd
    lines = [f"alter @vvcc[pwl] = [ 0 {start:g} 1e-9 {vdd:g} ]",
             f"alter @vvcco[pwl] = [ 0 {start:g} 1e-9 {vdd:g} ]", *levels,
             f"option temp={temp:g}", RAMPED_TRAN if ramp else TRAN]

    # Average window and halves
    window = RAMPED_WINDOW if ramp else WINDOW
    start, stop, middle = window[0], window[1], sum(window) / 2
    lines += [f"meas tran ivcco_{n} avg i(vvcco) from={start:g} to={stop:g}",
              f"meas tran ivcc_{n} avg i(vvcc) from={start:g} to={stop:g}",
              f"meas tran viref_{n} avg v(iref) from={start:g} to={stop:g}",
              f"meas tran early_{n} avg i(vvcco) from={start:g} to={middle:g}",
              f"meas tran late_{n} avg i(vvcco) from={middle:g} to={stop:g}"]
    return lines


def control(points, ramp=False):
    """The .control block that measures each point in turn on the static bench, in one ngspice run.

    Every source starts at its level, so that each transient starts from an operating point
    at full supply, or with ramp rises from 0 in 1 ns.
    """
    lines = [".control", "set num_threads=1", "save vvcco#branch vvcc#branch iref"]
    for n, (code, vdd, temp) in enumerate(points):
        levels = []
        for bit in range(BITS - 1, -1, -1):
            level = vdd if code >> bit & 1 else 0
            levels.append(f"alter @vd{bit}[pwl] = [ 0 {0 if ramp else level:g} 1e-9 {level:g} ]")
        lines += [f"* point {n}: code {code:04b}, {vdd:g} V, {temp:g} C", *point_lines(n, vdd, temp, levels, ramp),
                  "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def plan(vdd, temp, wait=WAIT):
    """The times of the co-simulated transient, in s, for a run at vdd and temp.

    trimseq takes six clocks a step besides the tester's wait, and the search ends twenty
    clocks before search_end, which leaves its last code change time to settle within
    SAME_DIE. The trimmed code is
    averaged over trim_window at 1.1 V. A run at 27 C and another supply then steps both rails
    at supply_step and averages again over run_window; other runs measure their own point in
    a transient of its own.
    """
    search_end = START + BITS * (wait + 6 * CLOCK) + 20 * CLOCK
    trim_window = (search_end, search_end + HOLD)
    if temp == TRIM_TEMP and vdd != TRIM_VDD:
        step = trim_window[1]
        run_window = (step + SUPPLY_SETTLE, step + SUPPLY_SETTLE + HOLD)
        return Plan(search_end, trim_window, step, run_window, run_window[1] + 2e-9)
    return Plan(search_end, trim_window, None, None, trim_window[1] + 2e-9)


def cosim_control(schedule, vdd, ramp=False):
    """The .control block of the co-simulated search and the points in the same transient.

    With ramp the rails rise from 0 in 1 ns, well before the search starts.
    """
    lines = [".control", "set num_threads=1",
             "* Keep the usual truncation tolerance, which XSPICE parts would cut to 1",
             "set xtrtol=7",
             "save vvcco#branch vvcc#branch iref svcc d3 d2 d1 d0 areq avalid acmp adone"]

    # Step the rails to the run's supply
    points = [f"0 {0 if ramp else TRIM_VDD:g}", f"1e-9 {TRIM_VDD:g}"]
    if schedule.supply_step is not None:
        step = schedule.supply_step
        points += [f"{step:g} {TRIM_VDD:g}", f"{step + 1e-9:g} {vdd:g}"]
    if ramp or schedule.supply_step is not None:
        pwl = f"[ {' '.join(points)} ]"
        lines += [f"alter @vvcc[pwl] = {pwl}", f"alter @vvcco[pwl] = {pwl}"]

    # Search and write the waveform
    lines += [f"tran 0.1n {schedule.stop:g} 0 {COSIM_STEP:g}",
              "let i_vcco = -i(vvcco)", "let i_vcc = -i(vvcc)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVE} {' '.join(WAVE_COLUMNS)}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def _measures(text):
    found = {}
    for name, value in _MEASURE.findall(text):
        try:
            found.setdefault(name.lower(), []).append(float(value))
        except ValueError:
            raise BenchError(f"measure {name} gave {value!r}, not a number") from None
    return found


def _one(found, name):
    got = found.get(name, [])
    if len(got) != 1 or not math.isfinite(got[0]):
        raise BenchError(f"measure {name} is {'missing' if not got else got}")
    return got[0]


def read_log(text, count):
    """The Readings of a run's log, one a point.

    Raises BenchError if the log holds an error or misses a value.
    """
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line) and not _REVERSAL.search(line)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0][:160]}")

    # Take one reading a point
    found, readings = _measures(text), []
    for n in range(count):
        values = [_one(found, f"{name}_{n}") for name in ("ivcco", "ivcc", "viref", "early", "late")]

        # Negate the source currents, since a source that delivers reads negative.
        i_vcco, i_vcc, v_iref, early, late = -values[0], -values[1], values[2], -values[3], -values[4]
        readings.append(Reading(i_vcco, i_vcc, v_iref, late - early))
    return readings


def reversals(text):
    """The count of the Icarus shim's time reversals in a log, and the logic's longest lead, in s."""
    leads = [float(a) - float(b) for a, b in _REVERSAL.findall(text)]
    return len(leads), max(leads, default=0.0)


def read_answers(text):
    """The tester's four answers and the time of done, in s, from a co-simulated run's log.

    Each Answer holds the answer's number, the time the tester sampled the compare, the code
    trimseq drove and the compare. Raises BenchError unless answers 1 to 4 are there in order,
    each with a code and a compare of 0 or 1, and done follows the last.
    """
    answers = []
    for number, time, code, compare in _ANSWER.findall(text):
        if not re.fullmatch(r"[01]{%d}" % BITS, code) or compare not in ("0", "1"):
            raise BenchError(f"the tester's answer {number} holds code {code} and compare {compare}, not bits")
        try:
            answers.append(Answer(int(number), float(time) * 1e-9, int(code, 2), int(compare)))
        except ValueError:
            raise BenchError(f"the tester's answer {number} at {time} ns can't be read") from None
    if [a.number for a in answers] != list(range(1, BITS + 1)):
        raise BenchError(f"the tester gave answers {[a.number for a in answers]}, not 1 to {BITS}")
    if any(later.time <= earlier.time for earlier, later in zip(answers, answers[1:])):
        raise BenchError("the tester's answers are not in time order")

    # Take done
    done = _DONE.findall(text)
    if len(done) != 1:
        raise BenchError(f"the log holds {len(done)} done lines, not one")
    try:
        done_time = float(done[0][0]) * 1e-9
    except ValueError:
        raise BenchError(f"done at {done[0][0]} ns can't be read") from None
    if not done_time > answers[-1].time:
        raise BenchError("done came before the last answer")
    return answers, done_time


def read_wave(text, columns=WAVE_COLUMNS):
    """The co-simulated transient's waveform file as a dict of arrays, time first.

    Raises BenchError if the header names other columns, or a row is short or not numbers,
    or time does not rise.
    """
    lines = text.strip().splitlines()
    if len(lines) < 3:
        raise BenchError("the waveform file holds fewer than two rows")
    header, expected = lines[0].split(), ["time", *columns]
    if header != expected:
        raise BenchError(f"the waveform file's columns are {' '.join(header)}, not {' '.join(expected)}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:]]
    except ValueError:
        raise BenchError("the waveform file holds a value that is not a number") from None
    if any(len(row) != len(expected) for row in rows):
        raise BenchError("the waveform file holds a short or long row")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError("the waveform file holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError("time falls in the waveform file")
    return {name: data[:, k] for k, name in enumerate(expected)}


def pin_code(levels, rail):
    """The code on D[3:0] from the pins' voltages in V, d3 first, against the rail in V.

    Raises BenchError for a pin between 10 % and 90 % of the rail, which is no level.
    """
    if not rail > 0:
        raise BenchError(f"the rail is at {rail} V")
    code = 0
    for bit, level in zip(range(BITS - 1, -1, -1), levels):
        share = level / rail
        if 0.1 < share < 0.9:
            raise BenchError(f"pin d{bit} is at {level:.3f} V, neither low nor high against {rail:.3f} V")
        code = code << 1 | int(share >= 0.9)
    return code


def settle_time(time, current, edge, sample, band=SETTLE_BAND):
    """Time in s from edge until the current last leaves band times its value at sample.

    time in s, current in A with a live stage positive. Raises ValueError if the current at
    sample is not positive or sample is not after edge.
    """
    final = float(np.interp(sample, time, current))
    if not final > 0:
        raise ValueError(f"the current at {sample * 1e9:.1f} ns is {final} A, not a live stage's")
    if not sample > edge:
        raise ValueError(f"the sample at {sample * 1e9:.1f} ns is not after the edge at {edge * 1e9:.1f} ns")

    # Find the last point outside the band
    excess = np.abs(current - final) - band * final
    outside = np.flatnonzero((time > edge) & (time <= sample) & (excess > 0))
    if not len(outside):
        return 0.0

    # Interpolate to where the excess reaches zero
    k = outside[-1]
    if k + 1 >= len(time):
        return float(time[k] - edge)
    crossing = time[k] + (time[k + 1] - time[k]) * excess[k] / (excess[k] - excess[k + 1])
    return float(min(crossing, sample) - edge)


def mean(time, values, start, stop):
    """The time average of values from start to stop, in s, by the trapezoid rule."""
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the transient")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def window_reading(wave, window):
    """The Reading of the co-simulated transient averaged over window, (start, stop) in s."""
    time, (start, stop) = wave["time"], window
    middle = (start + stop) / 2
    early, late = (mean(time, wave["i_vcco"], a, b) for a, b in ((start, middle), (middle, stop)))
    return Reading(mean(time, wave["i_vcco"], start, stop), mean(time, wave["i_vcc"], start, stop),
                   mean(time, wave["v(iref)"], start, stop), late - early)


def read_steps(wave, answers):
    """One StepReading an answer: the pins' code and I(VCCO) in A at the answer's sample, and settling.

    A step's edge is the last change of the pins' code before its sample, and its settle is
    settle_time() from that edge, in s.
    """
    time, current, rail = wave["time"], wave["i_vcco"], wave["v(svcc)"]
    pins = [wave[f"v(d{bit})"] for bit in range(BITS - 1, -1, -1)]

    # Track the code along the transient
    codes = np.zeros(len(time), dtype=int)
    for level in pins:
        codes = codes << 1 | (level > 0.5 * rail)
    changes = np.flatnonzero(np.diff(codes)) + 1

    steps = []
    for answer in answers:
        at = answer.time
        code = pin_code([float(np.interp(at, time, level)) for level in pins], float(np.interp(at, time, rail)))
        before = changes[time[changes] <= at]
        if not len(before):
            raise BenchError(f"the pins never changed before answer {answer.number}")
        edge = float((time[before[-1] - 1] + time[before[-1]]) / 2)
        steps.append(StepReading(code, float(np.interp(at, time, current)), answer.compare, edge, at,
                                 settle_time(time, current, edge, at)))
    return steps


def check_compares(steps, threshold=THRESHOLD):
    """The tester's answers that disagree with (I(VCCO) <= threshold) at their samples, as messages."""
    return [f"step {n}: the tester answered {step.compare} at {step.current * 1e3:.5f} mA, "
            f"but the threshold is {threshold * 1e3:.4f} mA"
            for n, step in enumerate(steps, 1) if step.compare != int(step.current <= threshold)]


def check_sequence(steps, code, threshold=THRESHOLD):
    """The ways in which the codes on the pins disagree with search() replayed over the steps'
    currents, as messages: each trial code, then the code that the pins end on."""
    problems = []
    tried = iter(enumerate(steps, 1))

    def measure(trial):
        n, step = next(tried)
        if step.code != trial:
            problems.append(f"step {n}: search() tries {trial:04b}, but the pins held {step.code:04b}")
        return step.current

    expected, _ = search(measure, threshold=threshold)
    if code != expected:
        problems.append(f"the pins ended at {code:04b}, but search() over the step currents gives {expected:04b}")
    return problems


def check_trim(steps, code, threshold=THRESHOLD):
    """Every way in which a co-simulated search disagrees with search(), as messages."""
    return check_compares(steps, threshold) + check_sequence(steps, code, threshold)


def _cpu_seconds(pid):
    """The CPU time that a process has used, in s, or None where /proc can't tell."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, ValueError, IndexError):
        return None


def _wait(process, deck):
    """Wait for an ngspice process. Returns True if it stalled, after ending it."""
    start = time.monotonic()
    used, since = None, start
    while True:
        try:
            process.wait(timeout=1)
            return False
        except subprocess.TimeoutExpired:
            pass

        # Stop at the limit, or on a stall
        now = time.monotonic()
        if now - start > 60 * MINUTES:
            process.kill()
            process.wait()
            raise BenchError(f"ngspice ran past {MINUTES} minutes on {deck}")
        cpu = _cpu_seconds(process.pid)
        if cpu is None or cpu != used:
            used, since = cpu, now
        elif now - since > STALL:
            process.kill()
            process.wait()
            return True


def crashed(returncode, text):
    """Whether ngspice itself crashed: killed by a signal, or its own 'internal error' or heap
    check in the log. A deck's own errors exit 1 without these and are not crashes."""
    return returncode < 0 or bool(_CRASH.search(text))


def _ngspice(folder, name, text, attempts=ATTEMPTS):
    """Run one deck in folder and return its log. A stalled or crashed run starts again, up to
    attempts times in all; the deck is the same, so a run that finishes gives its figures."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    for attempt in range(1, attempts + 1):
        with open(log, "w") as out:
            try:
                process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                                           stdout=out, stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise BenchError("ngspice is not on the PATH") from None
            stalled = _wait(process, deck)
        if stalled:
            print(f"trim: ngspice used no CPU for {STALL} s on {deck} (attempt {attempt} of {attempts})", file=sys.stderr)
        elif crashed(process.returncode, log.read_text(errors="replace")):
            print(f"trim: ngspice crashed with exit {process.returncode} on {deck} (attempt {attempt} of {attempts})",
                  file=sys.stderr)
            log.rename(log.with_suffix(f".crash{attempt}.log"))
        else:
            break
    else:
        raise BenchError(f"ngspice stalled or crashed on all {attempts} attempts on {deck}; see {folder}")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {deck}; see {log}")
    return log.read_text(errors="replace")


class Bench:
    """The idle bench around the top cell. measure() runs ngspice once for a list of points."""

    def __init__(self, folder, header, netlist, spice, pins=STATIC_PINS):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        for path in (header, netlist, *spice):
            if not Path(path).is_file():
                raise BenchError(f"no such file: {path}")

        # Set 27 C and 1.1 V
        trim_header = self.folder / "trim_header.spice"
        trim_header.write_text(patch_header(Path(header).read_text()))

        # Repeat the run's own parameters after the SPICE files, because the last .param wins
        # and spice/passives.spice sets passive_q to 15 by default.
        params = [line.strip() for line in trim_header.read_text().splitlines()
                  if re.match(r"(?i)\s*\.param\b", line) and not re.search(r"(?i)\bvdd\s*=", line)]

        # Build the circuit
        includes = [f'.include "{Path(path).resolve()}"' for path in spice]
        self.circuit = CIRCUIT.format(header=trim_header, netlist=Path(netlist).resolve(),
                                      spice="\n".join(includes + params), pins=pins)
        self.readings, self.runs = {}, 0

    def measure(self, points):
        """Readings at every point, from one ngspice run for the points not measured yet."""
        new = list(dict.fromkeys(point for point in points if point not in self.readings))
        if new:
            try:
                self.readings.update(zip(new, self._run(new)))
            except BenchError as error:
                # Take each point again in a run of its own, and ramp its sources from 0 if
                # that fails too, since on some dies the operating point at full supply and
                # 125 C fails
                print(f"trim: {error}; each point again in a run of its own", file=sys.stderr, flush=True)
                for point in new:
                    try:
                        self.readings[point] = self._run([point])[0]
                    except BenchError as alone:
                        print(f"trim: {alone}; ramped from 0", file=sys.stderr, flush=True)
                        self.readings[point] = self._run([point], ramp=True)[0]
        return [self.readings[point] for point in points]

    def _run(self, points, ramp=False):
        """The Readings of points from one ngspice run."""
        self.runs += 1
        name = f"trim_run{self.runs}"
        purpose = "; ".join(f"code {p.code:04b} at {p.vdd:g} V, {p.temp:g} C" for p in points)
        purpose += ", ramped from 0" if ramp else ""

        # Keep the circuit text below the title the same in every run, so that each run
        # draws the same mismatch from the header's seed. Only the .control block differs.
        text = _ngspice(self.folder, name, f"* Trim bench (bayneut.trim): {purpose}\n{self.circuit}{control(points, ramp)}")
        try:
            return read_log(text, len(points))
        except BenchError as error:
            raise BenchError(f"{error} ({self.folder / name}.log)") from None

    def current(self, point):
        return self.measure([point])[0].i_vcco


def compile_logic(folder, sources=VERILOG, wait=WAIT):
    """Compile trimseq and the tester with Icarus into folder. Returns the vvp file's path."""
    for path in sources:
        if not Path(path).is_file():
            raise BenchError(f"no such file: {path}")
    vvp = Path(folder).resolve() / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.CLOCK_NS={CLOCK * 1e9:g}",
               f"-P{TOP}.START_NS={START * 1e9:g}", f"-P{TOP}.WAIT_NS={wait * 1e9:g}",
               "-o", str(vvp), *(str(Path(path).resolve()) for path in sources)]
    try:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise BenchError("iverilog is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError("iverilog ran past 2 minutes") from None
    (Path(folder) / "iverilog.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed on {' '.join(sources)}: {(done.stderr or done.stdout).strip()[:300]}")
    return vvp


class CosimBench(Bench):
    """The idle bench with trimseq and the tester on D[3:0]. trim() searches in one ngspice run."""

    def __init__(self, folder, header, netlist, spice, sources=VERILOG):
        Path(folder).mkdir(parents=True, exist_ok=True)
        vvp = compile_logic(folder, sources)

        # Name the compiled logic by its file name alone, since ngspice runs in its folder and
        # lowercases the .model line, which breaks a path with capitals in it
        super().__init__(folder, header, netlist, spice, COSIM_PINS.format(vvp=vvp.name, threshold=f"{THRESHOLD:.9g}"))
        self.static = Bench(folder, header, netlist, spice)

    def trim(self, vdd, temp):
        """Trim at 27 C and 1.1 V, then measure the trimmed code at vdd and temp and at the drift points.

        d_cosim runs its Verilog once a process and can hang when it starts again, so the
        points at other temperatures are measured on the static bench, which holds the same
        die. That bench measures the trimmed code at 27 C and 1.1 V again as a check.
        """
        schedule = plan(vdd, temp)

        # Run the search, from rails ramped up from 0 if the operating point at full supply fails
        self.runs += 1
        for ramp in (False, True):
            (self.folder / WAVE).unlink(missing_ok=True)
            text = _ngspice(self.folder, "trim_cosim",
                            f"* Trim bench (bayneut.trim): trimseq through d_cosim at 27 C and 1.1 V"
                            f"{', rails ramped from 0' if ramp else ''}\n"
                            f"{self.circuit}{cosim_control(schedule, vdd, ramp)}")
            if ramp or not _OP_FAILED.search(text):
                break
            print(f"trim: the co-simulated run's operating point failed; ramped from 0 ({self.folder})",
                  file=sys.stderr, flush=True)
        try:
            read_log(text, 0)
            answers, done = read_answers(text)
            wave = read_wave((self.folder / WAVE).read_text() if (self.folder / WAVE).is_file() else "")
            steps = read_steps(wave, answers)
        except (BenchError, ValueError) as error:
            raise BenchError(f"{error} ({self.folder / 'trim_cosim.log'})") from None

        # Bound the logic's lead over the analog time
        count, lead = reversals(text)
        if lead > LEAD_LIMIT:
            raise BenchError(f"the logic led the analog time by {lead * 1e9:.3g} ns, more than "
                             f"{LEAD_LIMIT * 1e9:g} ns ({self.folder / 'trim_cosim.log'})")

        # Read the code at the end
        code = pin_code([wave[f"v(d{bit})"][-1] for bit in range(BITS - 1, -1, -1)], wave["v(svcc)"][-1])
        problems = check_compares(steps)
        sequence = check_sequence(steps, code)

        # Check the timing
        if done > schedule.search_end - 2 * CLOCK:
            problems.append(f"the search ended at {done * 1e9:.1f} ns, too late for the window at "
                            f"{schedule.search_end * 1e9:.1f} ns")
        for n, step in enumerate(steps, 1):
            if step.settle > (step.sample - step.edge) / 2:
                problems.append(f"step {n} settled to {SETTLE_BAND:.2%} in {step.settle * 1e9:.1f} ns, more than half "
                                f"of the {(step.sample - step.edge) * 1e9:.1f} ns from its edge to its answer")

        # Measure the other points on the static bench
        at_27 = window_reading(wave, schedule.trim_window)
        trimmed = Point(code, vdd, temp)
        later = [Point(code, TRIM_VDD, t) for t in (TRIM_TEMP, *DRIFT_TEMPS)]
        self.static.measure(later + ([] if schedule.run_window else [trimmed]))
        readings = dict(self.static.readings)
        check = readings[later[0]].i_vcco
        if abs(check - at_27.i_vcco) > SAME_DIE * at_27.i_vcco:
            problems.append(f"the static bench reads {check * 1e3:.5f} mA at code {code:04b}, 27 C and 1.1 V, where "
                            f"the co-simulated one reads {at_27.i_vcco * 1e3:.5f} mA: they do not hold the same die")

        # Take the co-simulated points
        readings[later[0]] = at_27
        if schedule.run_window:
            readings[trimmed] = window_reading(wave, schedule.run_window)
        return Trim(code, steps, done, schedule, readings, readings[trimmed], at_27,
                    readings[later[1]], readings[later[2]], check, problems, sequence, (count, lead))


def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set: the trim bench runs under signoff, or with the SIGNOFF_ variables set")
    return value


def report(trim, vdd, temp, corner):
    """The lines of trim_report.txt."""
    schedule = trim.plan
    lines = [f"trim bench, corner {corner}, run at {vdd:g} V and {temp:g} C; trimmed at {TRIM_VDD:g} V, {TRIM_TEMP:g} C",
             f"trimseq through d_cosim at {1e-6 / CLOCK:g} MHz, search from {START * 1e9:g} ns; "
             f"the tester answers {WAIT * 1e9:g} ns after each request",
             f"threshold {THRESHOLD * 1e3:.4f} mA; {schedule.stop * 1e9:g} ns co-simulated, other points "
             f"on the static bench over {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns",
             "search (code on the pins and I(VCCO) at each answer, and the tester's compare):"]
    lines += [f"  step {n}: code {s.code:04b}  I(VCCO) {s.current * 1e3:.5f} mA  compare {s.compare}"
              for n, s in enumerate(trim.steps, 1)]
    lines.append(f"settling (from the code's edge: the answer, and I(VCCO) within {SETTLE_BAND:.2%} of its value there):")
    lines += [f"  step {n}: answer at {(s.sample - s.edge) * 1e9:.1f} ns, settled at {s.settle * 1e9:.1f} ns"
              for n, s in enumerate(trim.steps, 1)]
    lines += [f"done at {trim.done * 1e9:.1f} ns; result on the pins: code {trim.code:04b} ({trim.code})",
              "readings (code, V, C: I(VCCO) mA, I(VCC) mA, V(IREF) V, I(VCCO) over the window's second half "
              "less its first in uA):"]
    lines += [f"  {p.code:04b} {p.vdd:g} {p.temp:g}: {r.i_vcco * 1e3:.5f} {r.i_vcc * 1e3:.5f} {r.v_iref:.4f} {r.settle * 1e6:.3f}"
              for p, r in trim.readings.items()]
    lines.append(f"static bench at 1.1 V and 27 C: {trim.check * 1e3:.5f} mA")
    lines.append(f"time reversals in the Icarus shim: {trim.reversals[0]}, the logic's longest lead "
                 f"{trim.reversals[1] * 1e9:.3g} ns (limit {LEAD_LIMIT * 1e9:g} ns)")
    lines += [f"problem: {problem}" for problem in trim.problems]
    lines += [f"sequence: {problem}" for problem in trim.sequence]
    return lines


def run(spice=SPICE):
    """Trim one sample and measure it. Returns (figures, problems): (name, figure) pairs in the
    order printed, and the ways in which the run disagrees with the procedure."""
    folder = _environment("SIGNOFF_DIR")
    try:
        vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    bench = CosimBench(folder, _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST"), spice)
    trim = bench.trim(vdd, temp)

    # Write the report
    lines = report(trim, vdd, temp, corner)
    unsettled = [p for p, r in trim.readings.items() if abs(r.settle) > 0.05 * LSB]
    if unsettled:
        lines.append("not settled within 0.05 LSB over the window: " + ", ".join(f"{p.code:04b} {p.vdd:g} V {p.temp:g} C" for p in unsettled))
        print(f"trim: warning: I(VCCO) still moves by more than 0.05 LSB over the window at {len(unsettled)} points; "
              f"see {bench.folder / 'trim_report.txt'}", file=sys.stderr)
    (bench.folder / "trim_report.txt").write_text("\n".join(lines) + "\n")

    # Take each figure only when it is printed, so that one that can't be taken is left out
    # and the others still print.
    first = trim.steps[0]

    # The first step is 0000 to 1000 unless the pins disagree with the search, which
    # seq_errors counts
    def settle_1000():
        return first.settle * 1e9

    figures = [("iq_err_pct", lambda: iq_err_pct(trim.trimmed.i_vcco)),
               ("iq_pre_err_pct", lambda: iq_pre_err_pct(first.current)),
               ("iq_drift_pct", lambda: iq_drift_pct(trim.cold.i_vcco, trim.hot.i_vcco, trim.at_27.i_vcco)),
               ("code", lambda: trim.code),
               ("iq_ma", lambda: trim.trimmed.i_vcco * 1e3),
               ("iq_pre_ma", lambda: first.current * 1e3),
               ("settle_1000_ns", settle_1000),
               ("seq_errors", lambda: len(trim.sequence))]
    return figures, trim.problems, trim.sequence


EPILOG = """\
Run under signoff, once a corner and mismatch sample. It reads SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER, compiles
rtl/trimseq.sv and benches/trim_tester.v with iverilog, and runs one ngspice deck in which
trimseq searches through d_cosim against the whole circuit at 27 C and 1.1 V, with the
bench tester answering its handshake from I(VCCO). The same transient then holds the
trimmed code at 1.1 V and, for a run at 27 C, at the run's supply. A second deck, with
the code on static sources, measures it at 27, -40 and 125 C at 1.1 V and at the run's own
temperature. Decks, logs, the waveform file and trim_report.txt stay in SIGNOFF_DIR.

Its standard output is these lines only, each as "name = number".
  iq_err_pct      |I(VCCO) - 18 mA| / 18 mA in %, trimmed, at the run's supply and temperature
  iq_pre_err_pct  (I(VCCO) - 18 mA) / 18 mA in %, at code 1000, 27 C and 1.1 V, before trim
  iq_drift_pct    larger excursion of the trimmed current at -40 or 125 C from 27 C, in %
  code            trimmed code on the pins, in decimal
  iq_ma           trimmed I(VCCO) at the run's supply and temperature, in mA
  iq_pre_ma       I(VCCO) at code 1000, 27 C and 1.1 V, in mA
  settle_1000_ns  settling of I(VCCO) after the first step (0000 to 1000) to 0.25 % of its
                  value at the tester's first answer, in ns
  seq_errors      codes on the pins that differ from search() replayed over the step
                  currents: each of the four trial codes and the final code, 0 to 5

It exits 1 when a run fails or a value can't be read, printing no figure it did not
measure. It also exits 1, after printing its figures, when the bench itself can't vouch
for them: a compare that is not (I(VCCO) <= 18.24 mA) at its answer, or a step that did
not settle within half of its time before the answer. The two decks must also agree at 27 C and 1.1 V within
0.02 %, as they hold the same die.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bayneut.trim",
                                     description="Trim one die with trimseq against the transistors, "
                                                 "then measure it and print its figures.",
                                     epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--spice", action="append", metavar="FILE",
                        help="SPICE above the cells, in order (repeat); default: " + " ".join(SPICE))
    args = parser.parse_args(argv)

    # Run the bench
    try:
        figures, problems, sequence = run(tuple(args.spice) if args.spice else SPICE)
    except (BenchError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # Print the figures
    failed = False
    for name, figure in figures:
        try:
            value = figure()
        except ValueError as error:
            print(f"trim: {name} can't be taken: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value}" if name in ("code", "seq_errors") else f"{name} = {value:.4f}")

    # Report the pins' disagreements with the search, which seq_errors judges, and fail on
    # any other disagreement, since the bench can't then vouch for its figures
    for problem in sequence:
        print(f"trim: {problem}", file=sys.stderr)
    for problem in problems:
        print(f"trim: {problem}", file=sys.stderr)
    return 1 if failed or problems else 0


if __name__ == "__main__":
    sys.exit(main())
