"""The product's trim procedure, its figures, and the trim bench.

The procedure (the architecture, section "Trim procedure"; the design review,
finding R4): at 27 C and 1.1 V, RF idle, a four-step binary search of
D[3:0], MSB first, starting from 0000. Each step sets the next bit, waits,
and reads the compare bit, I(VCCO) <= 18.24 mA: the 18 mA target plus half a
nominal LSB. The DAC spans 0.8x of the die's current at code 0 to 1.2x at
code 15, so a nominal LSB is 0.4 / 15 of 18 mA = 0.48 mA. The bit stays set
while the compare bit is 1. The current rises with code, so the search ends
on the largest code whose current is at most 18.24 mA.

`python -m bayneut.trim` is the trim bench, a command bench run once for each
corner and mismatch sample. It reads SIGNOFF_HEADER (the kit's models, .temp,
.param vdd and the sample's seed), SIGNOFF_NETLIST (the listed cells),
SIGNOFF_DIR (its work folder), SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER.
It writes its ngspice decks into SIGNOFF_DIR: the header and the cells, then
the project's SPICE above them (spice/passives.spice, spice/core.spice,
spice/bayneut.spice, from the project's root, the folder that it starts in),
and the top cell `bayneut` in an idle bench. It trims at 27 C and 1.1 V (a
copy of the header with those two lines replaced), then measures the trimmed
code at the run's own supply and temperature, and at 1.1 V at -40 C, 27 C and
125 C. It prints, and prints only:

    iq_err_pct      |I(VCCO) - 18 mA| / 18 mA in %, trimmed, at the run's supply and temperature
    iq_pre_err_pct  (I(VCCO) - 18 mA) / 18 mA in %, at mid code 1000, 27 C and 1.1 V, before trim
    iq_drift_pct    the trimmed current's larger excursion at -40 C or 125 C from 27 C, at 1.1 V, in %
    code            the trimmed code, in decimal
    iq_ma           the trimmed I(VCCO) at the run's supply and temperature, in mA
    iq_pre_ma       I(VCCO) at code 1000, 27 C and 1.1 V, in mA

Each measurement is a transient: the supplies ramp from 0 in 1 ns, and the
current is the average over 200 to 300 ns. Its decks, logs and the search's
trace (trim_report.txt) stay in SIGNOFF_DIR. It exits non-zero, and prints no
figure that it did not measure, when a simulation fails or a value can't be read.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

I_TARGET = 18e-3                     # A, the output stage's current
LSB = 0.4 / 15 * I_TARGET            # A, a nominal step of the DAC: 0.8x to 1.2x in 15 steps = 0.48 mA
THRESHOLD = I_TARGET + LSB / 2       # A, the compare bit's threshold: 18.24 mA
BITS = 4
MID_CODE = 1 << (BITS - 1)           # 1000, where the spread before trim is read
TRIM_VDD, TRIM_TEMP = 1.1, 27.0      # V, C: where the product is trimmed
DRIFT_TEMPS = (-40.0, 125.0)         # C, the ends of the temperature range

Step = namedtuple("Step", "code current compare")
Point = namedtuple("Point", "code vdd temp")
Reading = namedtuple("Reading", "i_vcco i_vcc v_iref settle")


# ------------------------------------------------------------- the procedure

def search(measure, bits=BITS, threshold=THRESHOLD):
    """The binary search, MSB first, from code 0: returns (code, trace).

    measure(code) returns I(VCCO) in amperes at that code. Each step sets the
    next bit, reads the compare bit (current <= threshold) and keeps the bit
    while it is 1. The trace holds one Step(code, current, compare) a step.
    """
    if bits < 1:
        raise ValueError("the search needs at least one bit")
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
    """The trimmed current's error, a magnitude: 100 |I - 18 mA| / 18 mA (I in amperes).

    A current below the window fails as one above it does; a dead stage (0 A) gives 100.
    """
    return 100.0 * abs(_finite(i) - I_TARGET) / I_TARGET


def iq_pre_err_pct(i):
    """The spread before trim, signed: 100 (I - 18 mA) / 18 mA, where I (in amperes) is
    taken at mid code 1000, at 27 C and 1.1 V."""
    return 100.0 * (_finite(i) - I_TARGET) / I_TARGET


def iq_drift_pct(i_cold, i_hot, i_27):
    """The trimmed current's drift over temperature, signed, in %.

    Of the two excursions from the 27 C current, 100 (I(-40 C) - I(27 C)) / I(27 C)
    and 100 (I(125 C) - I(27 C)) / I(27 C), the one of larger magnitude, with its
    sign; on an exact tie, the cold one. All three currents at the same code and supply.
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


# ------------------------------------------------------------------ the bench

SPICE = ("spice/passives.spice", "spice/core.spice", "spice/bayneut.spice")
TRAN = "tran 0.1n 300n 0 1n"         # 300 ns: ramp 1 ns, settle, then the window
WINDOW = (200e-9, 300e-9)            # s, where the idle current is averaged
MINUTES = 20                         # the longest that one ngspice run may take

BENCH = """\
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
* Every source ramps from 0 in 1 ns; each run sets the level with alter.
Vvcc svcc 0 pwl(0 0 1n 1.1)
Rvcc svcc vcc 0.1
Vvcco svcco 0 pwl(0 0 1n 1.1)
Rvcco svcco vcco 0.1
* IREF: 100 uA from the system's bias generator, which ramps with the rail, 1 Mohm in parallel
Iiref 0 iref pwl(0 0 1n 100u)
Riref iref 0 1meg
* D[3:0]: static levels, 0 or the supply, through 1 kohm
Vd3 sd3 0 pwl(0 0 1n 0)
Rd3 sd3 d3 1k
Vd2 sd2 0 pwl(0 0 1n 0)
Rd2 sd2 d2 1k
Vd1 sd1 0 pwl(0 0 1n 0)
Rd1 sd1 d1 1k
Vd0 sd0 0 pwl(0 0 1n 0)
Rd0 sd0 d0 1k
* VDET and VDREF into 1 Mohm, as a DC reader
Rvdet vdet 0 1meg
Rvdref vdref 0 1meg
Xdut rfin rfout vdet vdref iref d3 d2 d1 d0 vcc vcco 0 bayneut
"""

# The lines of an ngspice log that void its results.
_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
                    r"no such (command|vector)|is not a valid .* line|^\s*undefined parameter|unable to open|"
                    r"cannot open|^\s*too (few|many) parameters for subcircuit|unknown subckt")
_MEASURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s+from=")


class BenchError(RuntimeError):
    """A trim bench that can't run or can't read its own result."""


def patch_header(text, vdd=TRIM_VDD, temp=TRIM_TEMP):
    """A copy of a SPICE header with its .temp line and its .param vdd set to temp and vdd."""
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


def control(points):
    """The .control block that measures each point in turn, in one ngspice run."""
    lines = [".control", "set num_threads=1", "save vvcco#branch vvcc#branch iref"]
    for n, (code, vdd, temp) in enumerate(points):
        lines += [f"* point {n}: code {code:04b}, {vdd:g} V, {temp:g} C",
                  f"alter @vvcc[pwl] = [ 0 0 1e-9 {vdd:g} ]",
                  f"alter @vvcco[pwl] = [ 0 0 1e-9 {vdd:g} ]"]
        lines += [f"alter @vd{bit}[pwl] = [ 0 0 1e-9 {vdd if code >> bit & 1 else 0:g} ]" for bit in range(BITS - 1, -1, -1)]
        lines += [f"option temp={temp:g}", TRAN]
        start, stop, middle = WINDOW[0], WINDOW[1], sum(WINDOW) / 2
        lines += [f"meas tran ivcco_{n} avg i(vvcco) from={start:g} to={stop:g}",
                  f"meas tran ivcc_{n} avg i(vvcc) from={start:g} to={stop:g}",
                  f"meas tran viref_{n} avg v(iref) from={start:g} to={stop:g}",
                  f"meas tran early_{n} avg i(vvcco) from={start:g} to={middle:g}",
                  f"meas tran late_{n} avg i(vvcco) from={middle:g} to={stop:g}",
                  "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def read_log(text, count):
    """The Readings of a run's log, one a point; BenchError if the log holds an error or misses a value."""
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0][:160]}")
    found = {}
    for name, value in _MEASURE.findall(text):
        try:
            found.setdefault(name.lower(), []).append(float(value))
        except ValueError:
            raise BenchError(f"measure {name} gave {value!r}, not a number") from None
    readings = []
    for n in range(count):
        values = []
        for name in ("ivcco", "ivcc", "viref", "early", "late"):
            got = found.get(f"{name}_{n}", [])
            if len(got) != 1 or not math.isfinite(got[0]):
                raise BenchError(f"measure {name}_{n} is {'missing' if not got else got}")
            values.append(got[0])
        # A supply source's current is negative when it delivers; the pin's current is its negative.
        i_vcco, i_vcc, v_iref, early, late = -values[0], -values[1], values[2], -values[3], -values[4]
        readings.append(Reading(i_vcco, i_vcc, v_iref, late - early))
    return readings


class Bench:
    """The idle bench around the top cell; measure() runs ngspice once for a list of points."""

    def __init__(self, folder, header, netlist, spice):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        for path in (header, netlist, *spice):
            if not Path(path).is_file():
                raise BenchError(f"no such file: {path}")
        trim_header = self.folder / "trim_header.spice"
        trim_header.write_text(patch_header(Path(header).read_text()))
        self.circuit = BENCH.format(header=trim_header, netlist=Path(netlist).resolve(),
                                    spice="\n".join(f'.include "{Path(path).resolve()}"' for path in spice))
        self.readings, self.runs = {}, 0

    def measure(self, points):
        """Readings at every point, from one ngspice run for the points not measured yet."""
        new = list(dict.fromkeys(point for point in points if point not in self.readings))
        if new:
            self.runs += 1
            name = f"trim_run{self.runs}"
            purpose = "; ".join(f"code {p.code:04b} at {p.vdd:g} V, {p.temp:g} C" for p in new)
            # Below the title, the circuit's text is the same in every run, so that every run
            # draws the same mismatch from the header's seed; the runs differ in .control alone.
            deck = self.folder / f"{name}.sp"
            deck.write_text(f"* Trim bench (bayneut.trim): {purpose}\n{self.circuit}{control(new)}")
            log = self.folder / f"{name}.log"
            try:
                with open(log, "w") as out:
                    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=out,
                                          stderr=subprocess.STDOUT, timeout=60 * MINUTES)
            except FileNotFoundError:
                raise BenchError("ngspice is not on the PATH") from None
            except subprocess.TimeoutExpired:
                raise BenchError(f"ngspice ran past {MINUTES} minutes on {deck}") from None
            text = log.read_text(errors="replace")
            if done.returncode != 0:
                raise BenchError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
            try:
                self.readings.update(zip(new, read_log(text, len(new))))
            except BenchError as error:
                raise BenchError(f"{error} ({log})") from None
        return [self.readings[point] for point in points]

    def current(self, point):
        return self.measure([point])[0].i_vcco


def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set: the trim bench runs under signoff, or with the SIGNOFF_ variables set")
    return value


def run(spice=SPICE):
    """Trim one sample and measure it; returns the figures, in the order printed."""
    folder = _environment("SIGNOFF_DIR")
    try:
        vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    bench = Bench(folder, _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST"), spice)

    # The search, one run a step; its first step is code 1000 at 27 C and 1.1 V, the
    # reading before trim, which the bench keeps rather than simulate twice.
    code, trace = search(lambda trial: bench.current(Point(trial, TRIM_VDD, TRIM_TEMP)))
    trimmed = Point(code, vdd, temp)
    at_27, cold, hot = (Point(code, TRIM_VDD, t) for t in (TRIM_TEMP, *DRIFT_TEMPS))
    bench.measure([trimmed, at_27, cold, hot])
    pre = bench.current(Point(MID_CODE, TRIM_VDD, TRIM_TEMP))
    i_trimmed = bench.current(trimmed)

    report = [f"trim bench, corner {corner}, run at {vdd:g} V and {temp:g} C; trimmed at {TRIM_VDD:g} V, {TRIM_TEMP:g} C",
              f"threshold {THRESHOLD * 1e3:.4f} mA; {bench.runs} ngspice runs", "search:"]
    report += [f"  step {n + 1}: code {s.code:04b}  I(VCCO) {s.current * 1e3:.5f} mA  compare {s.compare}"
               for n, s in enumerate(trace)]
    report += [f"result: code {code:04b} ({code})", "readings (code, V, C: I(VCCO) mA, I(VCC) mA, V(IREF) V, "
               "I(VCCO) over 250-300 ns less 200-250 ns in uA):"]
    report += [f"  {p.code:04b} {p.vdd:g} {p.temp:g}: {r.i_vcco * 1e3:.5f} {r.i_vcc * 1e3:.5f} {r.v_iref:.4f} {r.settle * 1e6:.3f}"
               for p, r in bench.readings.items()]
    unsettled = [p for p, r in bench.readings.items() if abs(r.settle) > 0.05 * LSB]
    if unsettled:
        report.append("not settled within 0.05 LSB over the window: " + ", ".join(f"{p.code:04b} {p.vdd:g} V {p.temp:g} C" for p in unsettled))
        print(f"trim: warning: I(VCCO) still moves by more than 0.05 LSB over the window at {len(unsettled)} points; "
              f"see {bench.folder / 'trim_report.txt'}", file=sys.stderr)
    (bench.folder / "trim_report.txt").write_text("\n".join(report) + "\n")

    figures = [("iq_err_pct", lambda: iq_err_pct(i_trimmed)),
               ("iq_pre_err_pct", lambda: iq_pre_err_pct(pre)),
               ("iq_drift_pct", lambda: iq_drift_pct(bench.current(cold), bench.current(hot), bench.current(at_27))),
               ("code", lambda: code),
               ("iq_ma", lambda: i_trimmed * 1e3),
               ("iq_pre_ma", lambda: pre * 1e3)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bayneut.trim", description=__doc__.split("\n\n")[0])
    parser.add_argument("--spice", action="append", metavar="FILE",
                        help="SPICE above the cells, in order (repeat); default: " + " ".join(SPICE))
    args = parser.parse_args(argv)
    try:
        figures = run(tuple(args.spice) if args.spice else SPICE)
    except (BenchError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    failed = False
    for name, figure in figures:
        try:
            value = figure()
        except ValueError as error:
            print(f"trim: {name} can't be taken: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
