"""Trim procedure and bench"""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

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
SPICE = ("spice/passives.spice", "spice/bayneut.spice")

# Ramp, settle, then average
TRAN = "tran 0.1n 300n 0 1n"
WINDOW = (200e-9, 300e-9)

# Limit one ngspice run
MINUTES = 20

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

# Log lines that void a run
_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
                    r"no such (command|vector)|is not a valid .* line|^\s*undefined parameter|unable to open|"
                    r"cannot open|^\s*too (few|many) parameters for subcircuit|unknown subckt")
_MEASURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s+from=")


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


def control(points):
    """The .control block that measures each point in turn, in one ngspice run."""
    lines = [".control", "set num_threads=1", "save vvcco#branch vvcc#branch iref"]
    for n, (code, vdd, temp) in enumerate(points):
        # Set supplies, code and temperature
        lines += [f"* point {n}: code {code:04b}, {vdd:g} V, {temp:g} C",
                  f"alter @vvcc[pwl] = [ 0 0 1e-9 {vdd:g} ]",
                  f"alter @vvcco[pwl] = [ 0 0 1e-9 {vdd:g} ]"]
        lines += [f"alter @vd{bit}[pwl] = [ 0 0 1e-9 {vdd if code >> bit & 1 else 0:g} ]" for bit in range(BITS - 1, -1, -1)]
        lines += [f"option temp={temp:g}", TRAN]

        # Average window and halves
        start, stop, middle = WINDOW[0], WINDOW[1], sum(WINDOW) / 2
        lines += [f"meas tran ivcco_{n} avg i(vvcco) from={start:g} to={stop:g}",
                  f"meas tran ivcc_{n} avg i(vvcc) from={start:g} to={stop:g}",
                  f"meas tran viref_{n} avg v(iref) from={start:g} to={stop:g}",
                  f"meas tran early_{n} avg i(vvcco) from={start:g} to={middle:g}",
                  f"meas tran late_{n} avg i(vvcco) from={middle:g} to={stop:g}",
                  "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def read_log(text, count):
    """The Readings of a run's log, one a point.

    Raises BenchError if the log holds an error or misses a value.
    """
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0][:160]}")

    # Collect the measures
    found = {}
    for name, value in _MEASURE.findall(text):
        try:
            found.setdefault(name.lower(), []).append(float(value))
        except ValueError:
            raise BenchError(f"measure {name} gave {value!r}, not a number") from None

    # Take one reading a point
    readings = []
    for n in range(count):
        values = []
        for name in ("ivcco", "ivcc", "viref", "early", "late"):
            got = found.get(f"{name}_{n}", [])
            if len(got) != 1 or not math.isfinite(got[0]):
                raise BenchError(f"measure {name}_{n} is {'missing' if not got else got}")
            values.append(got[0])

        # Negate the source currents, since a source that delivers reads negative.
        i_vcco, i_vcc, v_iref, early, late = -values[0], -values[1], values[2], -values[3], -values[4]
        readings.append(Reading(i_vcco, i_vcc, v_iref, late - early))
    return readings


class Bench:
    """The idle bench around the top cell. measure() runs ngspice once for a list of points."""

    def __init__(self, folder, header, netlist, spice):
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
        self.circuit = BENCH.format(header=trim_header, netlist=Path(netlist).resolve(), spice="\n".join(includes + params))
        self.readings, self.runs = {}, 0

    def measure(self, points):
        """Readings at every point, from one ngspice run for the points not measured yet."""
        new = list(dict.fromkeys(point for point in points if point not in self.readings))
        if new:
            self.runs += 1
            name = f"trim_run{self.runs}"
            purpose = "; ".join(f"code {p.code:04b} at {p.vdd:g} V, {p.temp:g} C" for p in new)

            # Keep the circuit text below the title the same in every run, so that each run
            # draws the same mismatch from the header's seed. Only the .control block differs.
            deck = self.folder / f"{name}.sp"
            deck.write_text(f"* Trim bench (bayneut.trim): {purpose}\n{self.circuit}{control(new)}")

            # Run ngspice
            log = self.folder / f"{name}.log"
            try:
                with open(log, "w") as out:
                    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=out,
                                          stderr=subprocess.STDOUT, timeout=60 * MINUTES)
            except FileNotFoundError:
                raise BenchError("ngspice is not on the PATH") from None
            except subprocess.TimeoutExpired:
                raise BenchError(f"ngspice ran past {MINUTES} minutes on {deck}") from None

            # Read the log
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
    """Trim one sample and measure it. Returns (name, figure) pairs in the order printed."""
    folder = _environment("SIGNOFF_DIR")
    try:
        vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
    except ValueError:
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    bench = Bench(folder, _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST"), spice)

    # Search with one ngspice run a step. The first step, code 1000 at 27 C and 1.1 V, is
    # also the reading before trim, which the bench keeps rather than simulate twice.
    code, trace = search(lambda trial: bench.current(Point(trial, TRIM_VDD, TRIM_TEMP)))

    # Measure the trimmed code
    trimmed = Point(code, vdd, temp)
    at_27, cold, hot = (Point(code, TRIM_VDD, t) for t in (TRIM_TEMP, *DRIFT_TEMPS))
    bench.measure([trimmed, at_27, cold, hot])
    pre = bench.current(Point(MID_CODE, TRIM_VDD, TRIM_TEMP))
    i_trimmed = bench.current(trimmed)

    # Write the report
    report = [f"trim bench, corner {corner}, run at {vdd:g} V and {temp:g} C; trimmed at {TRIM_VDD:g} V, {TRIM_TEMP:g} C",
              f"threshold {THRESHOLD * 1e3:.4f} mA; {bench.runs} ngspice runs", "search:"]
    report += [f"  step {n + 1}: code {s.code:04b}  I(VCCO) {s.current * 1e3:.5f} mA  compare {s.compare}"
               for n, s in enumerate(trace)]
    report += [f"result: code {code:04b} ({code})", "readings (code, V, C: I(VCCO) mA, I(VCC) mA, V(IREF) V, "
               "I(VCCO) over 250-300 ns less 200-250 ns in uA):"]
    report += [f"  {p.code:04b} {p.vdd:g} {p.temp:g}: {r.i_vcco * 1e3:.5f} {r.i_vcc * 1e3:.5f} {r.v_iref:.4f} {r.settle * 1e6:.3f}"
               for p, r in bench.readings.items()]

    # Warn on unsettled points
    unsettled = [p for p, r in bench.readings.items() if abs(r.settle) > 0.05 * LSB]
    if unsettled:
        report.append("not settled within 0.05 LSB over the window: " + ", ".join(f"{p.code:04b} {p.vdd:g} V {p.temp:g} C" for p in unsettled))
        print(f"trim: warning: I(VCCO) still moves by more than 0.05 LSB over the window at {len(unsettled)} points; "
              f"see {bench.folder / 'trim_report.txt'}", file=sys.stderr)
    (bench.folder / "trim_report.txt").write_text("\n".join(report) + "\n")

    # Take each figure only when it is printed, so that one that can't be taken is left out
    # and the others still print.
    figures = [("iq_err_pct", lambda: iq_err_pct(i_trimmed)),
               ("iq_pre_err_pct", lambda: iq_pre_err_pct(pre)),
               ("iq_drift_pct", lambda: iq_drift_pct(bench.current(cold), bench.current(hot), bench.current(at_27))),
               ("code", lambda: code),
               ("iq_ma", lambda: i_trimmed * 1e3),
               ("iq_pre_ma", lambda: pre * 1e3)]
    return figures


EPILOG = """\
Run under signoff, once a corner and mismatch sample. It reads SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER, trims at
27 C and 1.1 V, and measures the trimmed code at the run's supply and temperature and
at 1.1 V at -40, 27 and 125 C. Decks, logs and trim_report.txt stay in SIGNOFF_DIR.

Its standard output is these lines only, each as "name = number".
  iq_err_pct      |I(VCCO) - 18 mA| / 18 mA in %, trimmed, at the run's supply and temperature
  iq_pre_err_pct  (I(VCCO) - 18 mA) / 18 mA in %, at code 1000, 27 C and 1.1 V, before trim
  iq_drift_pct    larger excursion of the trimmed current at -40 or 125 C from 27 C, in %
  code            trimmed code, in decimal
  iq_ma           trimmed I(VCCO) at the run's supply and temperature, in mA
  iq_pre_ma       I(VCCO) at code 1000, 27 C and 1.1 V, in mA

It exits 1, and prints no figure it did not measure, when a run fails or a value
can't be read.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bayneut.trim",
                                     description="Trim one die by the four-step search on I(VCCO), "
                                                 "then measure it and print its figures.",
                                     epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--spice", action="append", metavar="FILE",
                        help="SPICE above the cells, in order (repeat); default: " + " ".join(SPICE))
    args = parser.parse_args(argv)

    # Run the bench
    try:
        figures = run(tuple(args.spice) if args.spice else SPICE)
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
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
