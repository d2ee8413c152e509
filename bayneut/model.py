"""Verilog-A model bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

import skrf

from bayneut import trim

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "bayneut.spice"
PASSIVES = ROOT / "spice" / "passives.spice"
WIRING = ROOT / "spice" / "wiring.spice"
IREF_SOURCE = ROOT / "spice" / "iref_source.spice"
LIBRARIES = (PASSIVES, WIRING, IREF_SOURCE)
HARNESS = ROOT / "benches" / "harness.inc"
OSDI = ROOT / "build" / "model" / "bayneut.osdi"

# The row's frequency, and the fit's points around it
F_ROW = 79e9
SWEEP = "sp lin 5 77e9 81e9"

# Read each stage's Y at the row's frequency alone, so that the model is exact there
F_FIT = (F_ROW,)

# Port reference of every fixture
Z0 = 50.0

# Drive levels (differential source voltage, V) of the compression runs
LEVELS = (0.02, 0.2, 0.4, 0.7)

# Run each level this many periods and read the last ones
PERIODS, READ_PERIODS = 12, 4
STEPS_PER_PERIOD = 80

# Feed the fixtures' DC through 1 H for S, but through 10 nH (5 kohm at 79 GHz) in the
# compression runs, because 1 H held ngspice's time step near 0.01 ps there.
FEED_SMALL, FEED_LARGE = "1", "10n"

# Bias points (code, supply, temperature) of the bias and DAC fit
BIAS_CODES = (0, 1, 2, 4, 8, 15)
BIAS_TEMPS = (-40.0, 125.0)
BIAS_SUPPLIES = (1.045, 1.155)
BIAS_CODE = 8
BIAS_POINTS_A_RUN = 4

# Limit one ngspice run
MINUTES = 10

# Supplies and IREF as the harness feeds them, at a fixed level
SUPPLIES = ("vsupcc vccs 0 dc {vdd}", "rfeedcc vccs vcc 0.1", "vsupco vccos 0 dc {vdd}", "rfeedco vccos vcco 0.1",
            "iiref irefd 0 dc 100u", "xsrc iref irefd vcc iref_source")

# Top-level instances that the model replaces, and those a block fixture leaves out
MODEL_REPLACES = ("xdrv", "xcore", "xdet", "xdac")
BIAS_FIXTURE_DROPS = ("xdrv", "xdet")


class ModelError(RuntimeError):
    """A block or model run that failed, or a result that can't be read."""


# Differential admittance and its fits

def differential_y(s, pairs, z0=Z0):
    """Differential Y (..., n, n) of single-ended S (..., 2n, 2n) at z0, pair k being ports pairs[k].

    The differential voltage of a pair is Vp - Vn and its current (Ip - In) / 2, so that a
    branch I(p, n) of the Verilog-A model is this Y times V(p, n).
    """
    s = np.asarray(s, dtype=complex)
    n = len(pairs)
    if s.ndim != 3 or s.shape[1:] != (2 * n, 2 * n):
        raise ModelError(f"{n} port pairs need S of shape (N, {2 * n}, {2 * n}), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise ModelError("S-parameters that are not finite")
    y = skrf.network.s2y(s, z0)
    a = np.zeros((2 * n, n))
    for k, (p, q) in enumerate(pairs):
        a[p, k], a[q, k] = 0.5, -0.5
    return np.einsum("pk,fpq,ql->fkl", a, y, a)


def fit_admittance(f, y):
    """Conductance and capacitance (G, C) of every entry of Y (N, n, n), least squares over f.

    Y = G + j 2 pi f C. At one frequency the fit is exact.
    """
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or y.ndim != 3 or len(f) != len(y) or len(f) == 0:
        raise ModelError(f"admittance fit: {len(f)} frequencies for Y of shape {y.shape}")
    if not (np.all(np.isfinite(y)) and np.all(f > 0)):
        raise ModelError("admittance fit: values that are not finite, or a frequency that is not positive")
    w = 2 * np.pi * f
    g = y.real.mean(axis=0)
    c = np.einsum("f,fkl->kl", w, y.imag) / np.sum(w * w)
    return g, c


def describing(x):
    """Fundamental gain of vlim tanh(v / vlim) for v = A sin(wt), against x = A / vlim."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    theta = (np.arange(256) + 0.5) * 2 * np.pi / 256
    sine = np.sin(theta)
    safe = np.where(x > 0, x, 1.0)
    gain = 2 * np.mean(np.tanh(np.outer(safe, sine)) * sine, axis=1) / safe
    return np.where(x > 0, gain, 1.0)


def fit_vlim(amplitudes, gains):
    """(vlim, small-signal gain) of a tanh that gives the fundamental gains at the input amplitudes.

    The gains are any fixed multiple of the stage's (output over input fundamental), and
    the input amplitudes are in volts. A stage that does not compress over the amplitudes
    gets vlim at the fit's bound of 100 V.
    """
    a = np.asarray(amplitudes, dtype=float)
    g = np.asarray(gains, dtype=float)
    if a.shape != g.shape or a.ndim != 1 or len(a) < 3:
        raise ModelError(f"compression fit: {a.shape} amplitudes for {g.shape} gains, at least 3 needed")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(g)) and np.all(a > 0) and np.all(g > 0)):
        raise ModelError("compression fit: amplitudes and gains must be finite and positive")

    # Fit in logs, from the largest amplitude as vlim
    def residual(p):
        return np.log(g) - p[1] - np.log(describing(a / math.exp(p[0])))

    start = [math.log(a.max()), math.log(g[np.argmin(a)])]
    found = least_squares(residual, start, bounds=([math.log(1e-3), -np.inf], [math.log(100.0), np.inf]),
                          xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise ModelError(f"compression fit did not converge: {found.message}")
    return math.exp(found.x[0]), math.exp(found.x[1])


def fundamental(t, v, frequency):
    """Complex amplitude at frequency of v(t) over whole periods at the end of t (uniform steps)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 16 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ModelError("a waveform that is too short or not finite")
    periods = math.floor((t[-1] - t[0]) * frequency + 1e-6)
    if periods < 1:
        raise ModelError("a waveform shorter than one period")
    keep = t >= t[-1] - periods / frequency - 1e-15
    t, v = t[keep], v[keep]
    weights = np.gradient(t)
    weights[0] /= 2
    weights[-1] /= 2
    phasor = np.exp(-2j * np.pi * frequency * t)
    return 2 * np.sum(v * phasor * weights) / np.sum(weights)


def fit_bias(points, currents, tnom=trim.TRIM_TEMP, vnom=trim.TRIM_VDD):
    """Bias parameters of the model from I(VCCO) at (code, vdd, temp) points.

    The codes at tnom and vnom give i0 and each bit's current (least squares, at least 5
    codes), one code at two more temperatures gives tc1 and tc2, and at two more supplies
    kv1 and kv2.
    """
    table = {tuple(p): float(i) for p, i in zip(points, currents)}
    if len(table) != len(points) or not all(math.isfinite(i) and i > 0 for i in table.values()):
        raise ModelError("bias fit: a repeated point, or a current that is not finite and positive")

    # Fit the code at the trim's temperature and supply
    nominal = [(p[0], i) for p, i in table.items() if p[1] == vnom and p[2] == tnom]
    if len(nominal) < 5:
        raise ModelError(f"bias fit: {len(nominal)} codes at {vnom} V and {tnom} C, at least 5 needed")
    bits = np.array([[1.0] + [(code >> k) & 1 for k in range(trim.BITS)] for code, _ in nominal])
    values = np.array([i for _, i in nominal])
    solution, *_ = np.linalg.lstsq(bits, values, rcond=None)
    if np.linalg.matrix_rank(bits) < trim.BITS + 1:
        raise ModelError("bias fit: the codes do not set every bit apart")

    # Fit temperature and supply on the one code measured off nominal
    off = [p for p in table if p[1] != vnom or p[2] != tnom]
    codes = {p[0] for p in off}
    if len(codes) != 1:
        raise ModelError(f"bias fit: the off-nominal points hold codes {sorted(codes)}, one needed")
    code = codes.pop()
    if (code, vnom, tnom) not in table:
        raise ModelError(f"bias fit: code {code} is not measured at {vnom} V and {tnom} C")
    base = table[(code, vnom, tnom)]
    temps = sorted(p[2] for p in off if p[1] == vnom)
    supplies = sorted(p[1] for p in off if p[2] == tnom)
    if len(temps) != 2 or len(supplies) != 2:
        raise ModelError(f"bias fit: code {code} at temperatures {temps} and supplies {supplies}; two of each needed")
    dt = np.array(temps) - tnom
    ratio = np.array([table[(code, vnom, t)] / base - 1 for t in temps])
    tc1, tc2 = np.linalg.solve(np.column_stack([dt, dt * dt]), ratio)
    dv = np.array(supplies) - vnom
    ratio = np.array([table[(code, v, tnom)] / base - 1 for v in supplies])
    kv1, kv2 = np.linalg.solve(np.column_stack([dv, dv * dv]), ratio)

    found = {"i0": solution[0], "i1": solution[1], "i2": solution[2], "i4": solution[3], "i8": solution[4],
             "tc1": tc1, "tc2": tc2, "kv1": kv1, "kv2": kv2, "tnom": tnom, "vnom": vnom}
    return {name: float(value) for name, value in found.items()}


def bias_current(p, code, vdd, temp):
    """I(VCCO) of the model's bias at a code, supply and temperature, as bayneut_bias computes it."""
    bits = p["i0"] + sum(p[f"i{1 << k}"] for k in range(trim.BITS) if code >> k & 1)
    dt, dv = temp - p["tnom"], vdd - p["vnom"]
    return bits * (1 + p["tc1"] * dt + p["tc2"] * dt * dt) * (1 + p["kv1"] * dv + p["kv2"] * dv * dv)


# Top level

def top_subckt(text):
    """(subckt line, {instance: line}) of the bayneut subcircuit, continuation lines joined."""
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    inside, head, body = False, None, {}
    for line in joined:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "bayneut":
            inside, head = True, line
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            name = words[0].lower()
            if name in body:
                raise ModelError(f"{TOP}: instance {name} appears twice")
            body[name] = line
    if head is None or inside:
        raise ModelError(f"{TOP}: no whole .subckt bayneut")
    return head, body


def top_parameters(head):
    """Default parameters of the subckt line as .param text."""
    pairs = re.findall(r"(\w+)\s*=\s*(\S+)", head)
    if not pairs:
        raise ModelError(f"{TOP}: the bayneut subckt has no parameters")
    return ".param " + " ".join(f"{name}={value}" for name, value in pairs)


def line_of(body, name, nodes=None):
    """An instance line of the top level at the deck's top level: gnd becomes 0, and nodes renamed."""
    if name not in body:
        raise ModelError(f"{TOP}: no instance {name} in the bayneut subckt")
    nodes = dict(nodes or {}, gnd="0")
    return " ".join(nodes.get(word, word) for word in body[name].split())


def edited_top(text, name, drop=(), replace=None):
    """The bayneut subckt renamed, with instances left out or replaced by lines of text."""
    head, body = top_subckt(text)
    replace = replace or {}
    for instance in (*drop, *replace):
        if instance not in body:
            raise ModelError(f"{TOP}: no instance {instance} in the bayneut subckt")
    lines = [head.replace(".subckt bayneut ", f".subckt {name} ", 1)]
    for instance, line in body.items():
        if instance in drop:
            continue
        lines += replace.get(instance, [line])
    return "\n".join(lines + [f".ends {name}"]) + "\n"


# ngspice

_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
                    r"no such (command|vector)|is not a valid .* line|^\s*undefined parameter|unable to open|"
                    r"cannot open|^\s*too (few|many) parameters for subcircuit|unknown subckt|"
                    r"unable to find definition of model|could not find a valid modelname|vector .* is not available")
_FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


def run_deck(folder, name, text):
    """Run one deck in ngspice in folder. Returns the echoed 'name = number' figures.

    Raises ModelError on an error in the log, a non-zero exit or a time-out.
    """
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    started = time.monotonic()

    # Start the same deck again if ngspice itself crashes (trim.crashed)
    for attempt in range(1, trim.ATTEMPTS + 1):
        try:
            with open(log, "w") as out:
                done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                      timeout=60 * MINUTES)
        except FileNotFoundError:
            raise ModelError("ngspice is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"ngspice ran past {MINUTES} minutes on {deck}") from None
        output = log.read_text(errors="replace")
        if not trim.crashed(done.returncode, output):
            break
        print(f"model: ngspice crashed with exit {done.returncode} on {deck.name} (attempt {attempt} of "
              f"{trim.ATTEMPTS})", file=sys.stderr, flush=True)
        log.rename(log.with_suffix(f".crash{attempt}.log"))
    else:
        raise ModelError(f"ngspice crashed on all {trim.ATTEMPTS} attempts on {deck}; see {folder}")
    errors = [line.strip() for line in output.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0][:160] if errors else f"exit {done.returncode}"
        raise ModelError(f"ngspice failed on {deck.name} ({reason}); see {log}")
    figures = {}
    for key, value in _FIGURE.findall(output):
        try:
            figures[key.lower()] = float(value)
        except ValueError:
            continue
    print(f"model: {name} ran in {time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)
    return figures


def need(figures, name, where):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise ModelError(f"{where}: no finite {name} in its log")
    return value


def read_table(path, names):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames) by name."""
    if not path.is_file():
        raise ModelError(f"{path}: no such table")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ModelError(f"{path}: no rows")
    header = [word.lower() for word in rows[0]]
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ModelError(f"{path}: a word where a number belongs") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: rows of the wrong length or values that are not finite")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise ModelError(f"{path}: no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


def read_s(path, nports):
    """f and S (N, nports, nports) from a wrdata table of S_i_j, real and imaginary."""
    from bayneut import twoport
    try:
        return twoport.read_wrdata(path, nports)
    except ValueError as error:
        raise ModelError(str(error)) from None


# Decks

class Decks:
    """The deck text shared by every run: the run's header, cells, passives and parameters."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        for path in (header, netlist, TOP, *LIBRARIES, HARNESS):
            if not Path(path).is_file():
                raise ModelError(f"no such file: {path}")
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.top_text = TOP.read_text()
        self.head, self.body = top_subckt(self.top_text)

        # Repeat the run's own parameters after the SPICE files, because the last .param wins
        # and spice/passives.spice sets passive_q to 15 by default.
        self.params = [line.strip() for line in self.header.read_text().splitlines()
                       if re.match(r"(?i)\s*\.param\b", line) and not re.search(r"(?i)\bvdd\s*=", line)]

    def start(self, title, cells=True, extra=()):
        lines = [f"* {title}", f'.include "{self.header}"']
        if cells:
            lines.append(f'.include "{self.netlist}"')
        lines += [f'.include "{path}"' for path in LIBRARIES]
        lines += [f'.include "{path}"' for path in extra]
        return "\n".join(lines + self.params) + "\n"

    def harness(self, cell):
        """benches/harness.inc with its includes taken out (the deck gives them) and its macro as cell."""
        lines = []
        for line in HARNESS.read_text().splitlines():
            if re.match(r"(?i)\s*\.include\b", line):
                continue
            if line.split()[:1] == ["xamp"]:
                words = line.split()
                if words[-1] != "bayneut":
                    raise ModelError(f"{HARNESS}: the xamp line does not place bayneut")
                line = " ".join(words[:-1] + [cell])
            lines.append(line)
        if not any(line.split()[:1] == ["xamp"] for line in lines):
            raise ModelError(f"{HARNESS}: no xamp line")
        return "\n".join(lines) + "\n"

    @staticmethod
    def code_params(code):
        return ".param " + " ".join(f"dlev{k}={code >> k & 1}" for k in range(trim.BITS - 1, -1, -1)) + "\n"

    def bias_sources(self, code):
        """Supplies, IREF and the code as the harness feeds them, at a fixed level."""
        lines = list(SUPPLIES)
        lines += [f"vd{k} d{k} 0 dc {{{code >> k & 1}*vdd}}" for k in range(trim.BITS - 1, -1, -1)]
        lines.append(line_of(self.body, "xdac"))
        return "\n".join(lines) + "\n"

    # S of the whole circuit, transistors or model
    def whole(self, title, cell, code, extra=(), cells=True):
        sweep = [".control", "set num_threads=1", SWEEP, "let at79 = (frequency ge 78.99e9) * (frequency le 79.01e9)",
                 "let s21_79 = vecmax(db(S_2_1) * at79 - 1e3 * (1 - at79))", 'echo "s21_79_db = $&s21_79"',
                 "set wr_singlescale", "set wr_vecnames", "wrdata whole_s.txt S_1_1 S_1_2 S_2_1 S_2_2"]
        sweep = [line.replace("whole_s", f"{title}_s") for line in sweep]
        ports = ["vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50"]
        return (self.start(f"bayneut {title}: S at the trimmed code", cells, extra) + self.harness(cell)
                + self.code_params(code) + "\n".join(ports + sweep + [".endc", ".end"]) + "\n")

    # Driver between its base and collector pairs, the core beside it for VBD
    def driver(self, code, large=None):
        feed = FEED_SMALL if large is None else FEED_LARGE
        dut = ["xdrv bp bn cp cn 0 driver",
               "xcore xbp xbn xbp xbn xcp xcn xcp xcn iref ng itrim vbo vbd vcc 0 core",
               f"lxbp vbo xbp {feed}", f"lxbn vbo xbn {feed}", f"lxcp vcco xcp {feed}", f"lxcn vcco xcn {feed}",
               line_of(self.body, "xrcmd"),
               f"lbp vbdt bp {feed}", f"lbn vbdt bn {feed}", f"lcp vcc cp {feed}", f"lcn vcc cn {feed}"]
        op = ["op", "let stage_ma = (i(lcp) + i(lcn)) * 1e3", 'echo "stage_ma = $&stage_ma"',
              "let vbias = v(vbd)", 'echo "vbias_v = $&vbias"']
        return self._stage("driver", code, dut, op, ("bp", "bn"), ("cp", "cn"), ("bp", "bn", "cp", "cn"), large)

    # Output stage between the outer and inner nodes of Lg and Ld, with the detector's tap
    def output(self, code, large=None):
        feed = FEED_SMALL if large is None else FEED_LARGE

        # Take the core alone at its eight ports for S, and drive the large-signal runs
        # through Lg, the base damping and the core's wiring, as the top level does, its own
        # vbo and vbd then being cvbo and cvbd behind the wiring
        ports8 = "inp inn bp bn cp cn outp outn" if large is None else "cinp cinn cbp cbn ccp ccn coutp coutn"
        bias = "vbo vbd" if large is None else "cvbo cvbd"
        dut = [f"xcore {ports8} iref ng itrim {bias} vcc 0 core",
               line_of(self.body, "xdet"), "rvdet vdet 0 1meg", "rvdref vdref 0 1meg",
               line_of(self.body, "xrcmo"),
               f"lip vbot inp {feed}", f"lin vbot inn {feed}", f"lop vcco outp {feed}", f"lon vcco outn {feed}"]
        if large is None:
            dut += [f"lbp vbot bp {feed}", f"lbn vbot bn {feed}", f"lcp vcco cp {feed}", f"lcn vcco cn {feed}"]
            stage_ma = "(i(lcp) + i(lcn) + i(lop) + i(lon)) * 1e3"
            ports = ("inp", "inn", "bp", "bn", "cp", "cn", "outp", "outn")
        else:
            dut += [top_parameters(self.head)]
            dut += [line_of(self.body, name) for name in ("xlgp", "xlgn", "xldp", "xldn", "xrbt", "xwire")]
            stage_ma = "(i(lop) + i(lon)) * 1e3"
            ports = None
        op = ["op", f"let stage_ma = {stage_ma}", 'echo "stage_ma = $&stage_ma"',
              "let vbias = v(vbo)", 'echo "vbias_v = $&vbias"']
        return self._stage("output", code, dut, op, ("inp", "inn"), ("outp", "outn"), ports, large)

    def _stage(self, name, code, dut, op, inputs, outputs, ports, large):
        text = self.start(f"bayneut model fixture: {name} stage") + self.bias_sources(code) + "\n".join(dut) + "\n"
        text += ".options reltol=1e-4 method=gear\n"

        # Ports for S, one a node
        if large is None:
            for k, node in enumerate(ports, 1):
                text += f"vport{k} port{k} 0 dc 0 ac 1 portnum {k} z0 {Z0:g}\ncport{k} port{k} {node} 1n\n"
            vectors = " ".join(f"S_{i}_{j}" for i in range(1, len(ports) + 1) for j in range(1, len(ports) + 1))
            control = op + [SWEEP, "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_s.txt {vectors}"]
            return text + "\n".join([".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"

        # Drive and load through Z0 a side for the compression runs
        period = 1 / F_ROW
        text += (f"vdrivep drivep 0 dc 0 sin(0 0.005 {F_ROW:g})\nrdrivep drivep xdrivep {Z0:g}\ncdrivep xdrivep {inputs[0]} 1n\n"
                 f"vdriven driven 0 dc 0 sin(0 -0.005 {F_ROW:g})\nrdriven driven xdriven {Z0:g}\ncdriven xdriven {inputs[1]} 1n\n"
                 f"cloadp {outputs[0]} loadp 1n\nrloadp loadp 0 {Z0:g}\ncloadn {outputs[1]} loadn 1n\nrloadn loadn 0 {Z0:g}\n")
        base = ("bp", "bn")
        control = list(op)
        for n, level in enumerate(large):
            control += [f"alter @vdrivep[sin] = [ 0 {level / 2:g} {F_ROW:g} ]",
                        f"alter @vdriven[sin] = [ 0 {-level / 2:g} {F_ROW:g} ]",
                        f"tran {period / STEPS_PER_PERIOD:.4g} {PERIODS * period:.6g} {(PERIODS - READ_PERIODS - 1) * period:.6g} 0.1p",
                        f"linearize v({base[0]}) v({base[1]}) v(loadp) v(loadn)",
                        f"let vin = v({base[0]}) - v({base[1]})", "let vout = v(loadp) - v(loadn)",
                        "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_large{n}.txt vin vout", "destroy all"]
        return text + "\n".join([".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"


# Fits

def stage_fit(decks, name, code):
    """(Y at F_FIT, f, stage current, bias voltage) of one stage's small-signal run."""
    text = decks.driver(code) if name == "driver" else decks.output(code)
    figures = run_deck(decks.folder, name, text)
    stage_ma = need(figures, "stage_ma", name)
    if not 2.0 < abs(stage_ma) < 60.0:
        raise ModelError(f"{name}: the stage draws {stage_ma:.3f} mA; its operating point failed")
    nports = 4 if name == "driver" else 8
    f, s = read_s(decks.folder / f"{name}_s.txt", nports)
    pairs = [(2 * k, 2 * k + 1) for k in range(nports // 2)]
    y = differential_y(s, pairs)
    pick = [int(np.argmin(abs(f - x))) for x in F_FIT]
    if any(abs(f[k] - x) > 1e6 for k, x in zip(pick, F_FIT)):
        raise ModelError(f"{name}: the sweep misses {F_FIT}")
    return y[pick], f[pick], abs(stage_ma), need(figures, "vbias_v", name)


def compression_fit(decks, name, code):
    """(vlim, amplitudes, gains) of one stage from its runs at LEVELS."""
    text = decks.driver(code, LEVELS) if name == "driver" else decks.output(code, LEVELS)
    run_deck(decks.folder, f"{name}_large", text)
    amplitudes, gains = [], []
    for n in range(len(LEVELS)):
        columns = read_table(decks.folder / f"{name}_large{n}.txt", ("time", "vin", "vout"))
        vin = fundamental(columns["time"], columns["vin"], F_ROW)
        vout = fundamental(columns["time"], columns["vout"], F_ROW)
        if abs(vin) == 0:
            raise ModelError(f"{name}: no input at level {LEVELS[n]}")
        amplitudes.append(abs(vin))
        gains.append(abs(vout / vin))
    vlim, _ = fit_vlim(amplitudes, gains)
    return vlim, amplitudes, gains


def stage_parameters(g, c, vlim, idc):
    """Model parameters of a bayneut_stage from its 2x2 G and C."""
    found = {}
    for i in range(2):
        for j in range(2):
            found[f"g{i + 1}{j + 1}"] = float(g[i, j])
            found[f"c{i + 1}{j + 1}"] = float(c[i, j])
    found["vlim"] = float(vlim)
    found["idc"] = float(idc)
    return found


def model_card(name, module, parameters):
    words = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} {module} {words}"


def wrapper(top_text, cards):
    """The model's subckt bayneut_model: the top level with its blocks replaced by the Verilog-A devices."""
    replace = {"xdrv": ["ndrv dbp dbn dcp dcn gnd bayneut_driver"],
               "xcore": ["npair cbp cbn ccp ccn gnd bayneut_pair",
                         "nbridge cinp cinn coutp coutn bayneut_bridge",
                         "nbias d3 d2 d1 d0 iref vcc ccp ccn cvbo cvbd gnd bayneut_bias"],
               "xdet": ["* The model does not cover the detector's outputs; its tap is in the bridge.",
                        "rdet vdet gnd 1meg", "rdref vdref gnd 1meg"],
               "xdac": []}
    return "* bayneut model wrapper, written by bayneut.model\n" + "\n".join(cards) + "\n" + \
        edited_top(top_text, "bayneut_model", replace=replace)


# Bias fixture

def bias_fixture(folder, bench_folder, header, netlist):
    """The trim bench on the top level without its driver and detector, which the bias fit runs.

    The fixture's netlist is written to folder, the bench's decks to bench_folder.
    """
    fixture = Path(folder) / "bias_fixture.spice"
    fixture.write_text("* bayneut without its driver and detector, written by bayneut.model\n" +
                       edited_top(TOP.read_text(), "bayneut", drop=BIAS_FIXTURE_DROPS))
    return trim.Bench(bench_folder, header, netlist, (*LIBRARIES, fixture))


def bias_points():
    """The codes, temperatures and supplies at which the bias is fitted."""
    points = [trim.Point(c, trim.TRIM_VDD, trim.TRIM_TEMP) for c in BIAS_CODES]
    points += [trim.Point(BIAS_CODE, trim.TRIM_VDD, t) for t in BIAS_TEMPS]
    points += [trim.Point(BIAS_CODE, v, trim.TRIM_TEMP) for v in BIAS_SUPPLIES]
    return points


# Bench

def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelError(f"{name} is not set: the model bench runs under signoff, or with the SIGNOFF_ variables set")
    return value


def run():
    """Fit the model at the run's corner and compare it with the transistors. Returns (name, value) pairs."""
    folder = Path(_environment("SIGNOFF_DIR")).resolve()
    header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    try:
        vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
    except ValueError:
        raise ModelError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is not built (make model)")
    started = time.monotonic()
    decks = Decks(folder, header, netlist)
    report = [f"model bench, corner {corner}, {vdd:g} V, {temp:g} C"]

    # Trim this die at 27 C and 1.1 V on the transistors
    print("model: trim search on the transistors", file=sys.stderr, flush=True)
    bench = trim.Bench(folder / "trim", header, netlist, (*LIBRARIES, TOP))
    code, trace = trim.search(lambda trial: bench.current(trim.Point(trial, trim.TRIM_VDD, trim.TRIM_TEMP)))
    report.append(f"trim code {code:04b} ({code}); steps " +
                  ", ".join(f"{s.code:04b} {s.current * 1e3:.4f} mA" for s in trace))

    # Run the whole circuit on transistors
    figures = run_deck(folder, "transistors", decks.whole("transistors", "bayneut", code, extra=(TOP,)))
    s21_tr = need(figures, "s21_79_db", "transistors")
    f_tr, s_tr = read_s(folder / "transistors_s.txt", 2)

    # Fit each stage alone
    print("model: stage fixtures", file=sys.stderr, flush=True)
    y_drv, f_fit, idrv, vbd = stage_fit(decks, "driver", code)
    y_out, _, iout, vbo = stage_fit(decks, "output", code)
    g_drv, c_drv = fit_admittance(f_fit, y_drv)
    g_out, c_out = fit_admittance(f_fit, y_out)
    vlim_drv, a_drv, k_drv = compression_fit(decks, "driver", code)
    vlim_out, a_out, k_out = compression_fit(decks, "output", code)

    # Split the output stage into the pair (b, c) and the bridge (in, out)
    pair, bridge = [1, 2], [0, 3]
    cross = max(max(abs(y_out[:, i, j]).max(), abs(y_out[:, j, i]).max()) for i in pair for j in bridge)
    cross /= abs(y_out[:, 2, 1]).max()
    driver_p = stage_parameters(g_drv, c_drv, vlim_drv, idrv * 1e-3)
    pair_p = stage_parameters(g_out[np.ix_(pair, pair)], c_out[np.ix_(pair, pair)], vlim_out, 0.0)
    bridge_p = stage_parameters(g_out[np.ix_(bridge, bridge)], c_out[np.ix_(bridge, bridge)], 1.0, 0.0)
    del bridge_p["vlim"], bridge_p["idc"]

    # Fit the bias with the DAC
    print("model: bias and DAC fixture", file=sys.stderr, flush=True)
    bias_bench = bias_fixture(folder, folder / "bias", header, netlist)
    points = bias_points()

    # Run a few points a process, because ngspice crashed in its heap on the tenth transient
    # of one process at slow in CI, every time it was started again
    for start in range(0, len(points), BIAS_POINTS_A_RUN):
        bias_bench.measure(points[start:start + BIAS_POINTS_A_RUN])
    readings = bias_bench.measure(points)
    bias_p = fit_bias(points, [r.i_vcco for r in readings])
    viref = float(np.mean([r.v_iref for r, p in zip(readings, points) if p.temp == trim.TRIM_TEMP]))
    bias_p.update(vbo_dc=vbo, vbd_dc=vbd, viref=viref)

    # Run the model
    print("model: the Verilog-A model", file=sys.stderr, flush=True)
    cards = [model_card("bayneut_driver", "bayneut_stage", driver_p),
             model_card("bayneut_pair", "bayneut_stage", pair_p),
             model_card("bayneut_bridge", "bayneut_bridge", bridge_p),
             model_card("bayneut_bias", "bayneut_bias", bias_p)]
    model_file = folder / "bayneut_model.spice"
    model_file.write_text(wrapper(decks.top_text, cards))
    figures = run_deck(folder, "model", decks.whole("model", "bayneut_model", code, extra=(model_file,), cells=False))
    s21_model = need(figures, "s21_79_db", "model")
    f_mod, s_mod = read_s(folder / "model_s.txt", 2)
    if f_mod.shape != f_tr.shape or not np.allclose(f_mod, f_tr):
        raise ModelError("the model and the transistors were swept at different frequencies")

    # Write the report
    band_error = np.abs(20 * np.log10(abs(s_mod[:, 1, 0])) - 20 * np.log10(abs(s_tr[:, 1, 0])))
    report += [f"fit at {', '.join(f'{x / 1e9:g}' for x in F_FIT)} GHz; differential Y (V(p, n), (Ip - In)/2)",
               "driver (bayneut_stage): " + " ".join(f"{k}={v:.6g}" for k, v in driver_p.items()),
               "output pair (bayneut_stage): " + " ".join(f"{k}={v:.6g}" for k, v in pair_p.items()),
               "bridge (bayneut_bridge): " + " ".join(f"{k}={v:.6g}" for k, v in bridge_p.items()),
               "bias (bayneut_bias): " + " ".join(f"{k}={v:.6g}" for k, v in bias_p.items()),
               f"output stage coupling between the pair and the bridge, left out: at most {cross:.4f} of |y21|",
               f"stage currents: driver {idrv:.4f} mA, output {iout:.4f} mA; VBD {vbd:.4f} V, VBO {vbo:.4f} V",
               "compression (input amplitude V: gain): driver " +
               ", ".join(f"{a:.4g}: {k:.4g}" for a, k in zip(a_drv, k_drv)) +
               "; output " + ", ".join(f"{a:.4g}: {k:.4g}" for a, k in zip(a_out, k_out)),
               "bias points (code, V, C: I(VCCO) mA, model mA): " +
               ", ".join(f"{p.code:04b} {p.vdd:g} {p.temp:g}: {r.i_vcco * 1e3:.4f} "
                         f"{bias_current(bias_p, p.code, p.vdd, p.temp) * 1e3:.4f}" for p, r in zip(points, readings)),
               "S21 dB (GHz: transistors, model): " +
               ", ".join(f"{x / 1e9:g}: {20 * np.log10(abs(a)):.3f} {20 * np.log10(abs(b)):.3f}"
                         for x, a, b in zip(f_tr, s_tr[:, 1, 0], s_mod[:, 1, 0])),
               f"largest |model - transistors| from {f_tr[0] / 1e9:g} to {f_tr[-1] / 1e9:g} GHz: {band_error.max():.3f} dB",
               f"run time {time.monotonic() - started:.0f} s"]
    (folder / "model_report.txt").write_text("\n".join(report) + "\n")

    return [("s21_model_db", s21_model), ("s21_tr_db", s21_tr), ("s21_err_db", abs(s21_model - s21_tr)),
            ("trim_code", code)]


EPILOG = """\
Run under signoff, once a corner. It reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_CORNER, trims the die at 27 C and 1.1 V, fits the
model's stages and bias from block runs at the run's corner, and runs the model and the
transistors at that code. Decks, logs and model_report.txt stay in SIGNOFF_DIR.

Its standard output is these lines only, each as "name = number".
  s21_model_db  the model's S21 at 79 GHz, in dB
  s21_tr_db     the transistors' S21 at 79 GHz, in dB
  s21_err_db    |s21_model_db - s21_tr_db|
  trim_code     the trimmed code, in decimal

It exits 1 when a run fails or a value can't be read.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bayneut.model",
                                     description="Fit the Verilog-A model at the run's corner and compare its S21 "
                                                 "at 79 GHz with the transistors'.",
                                     epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.parse_args(argv)

    # Run the bench
    try:
        figures = run()
    except (ModelError, trim.BenchError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
