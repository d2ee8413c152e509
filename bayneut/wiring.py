"""Wiring inductance and current"""
from __future__ import annotations

import math
import re
from collections import deque
from pathlib import Path

import numpy as np

# Grover writes 2 l nH with l in cm, which is 2e-13 H for each um of l
PER_UM = 2e-13
SELF_GMD = 0.2235


class LefError(ValueError):
    pass


class NoPath(ValueError):
    pass


# Bars and loops (Grover, Inductance Calculations)

def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight rectangular bar, sizes in um (Grover, the rectangular bar)."""
    size = width + thickness
    return PER_UM * length * (math.log(2 * length / size) + 0.5 + SELF_GMD * size / length)


def self_inductance(length, gmd):
    """Partial self-inductance in H of a bar of length um whose section is at geometric mean distance gmd from itself."""
    return PER_UM * length * (math.log(2 * length / gmd) - 1 + gmd / length)


def mutual_inductance(length, gmd):
    """Two parallel bars of equal length at geometric mean distance gmd, in H (Grover, parallel filaments)."""
    ratio = length / gmd
    return PER_UM * length * (math.log(ratio + math.sqrt(1 + ratio**2)) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)


def _grid(section, points):
    x, z, width, thickness = section
    u = (np.arange(points) + 0.5) / points - 0.5
    xs, zs = np.meshgrid(x + u * width, z + u * thickness)
    return xs.ravel(), zs.ravel()


def gmd(a, b, points=16):
    """Geometric mean distance of two cross-sections (x, z, width, thickness) in um, from a grid of points on each."""
    ax, az = _grid(a, points)
    bx, bz = _grid(b, points)
    distance = np.hypot(ax[:, None] - bx[None, :], az[:, None] - bz[None, :])
    if np.any(distance == 0):
        raise ValueError(f"gmd: the cross-sections {a} and {b} share grid points")
    return float(np.exp(np.mean(np.log(distance))))


def self_gmd(width, thickness):
    return SELF_GMD * (width + thickness)


def loop_inductance(length, signal, ret):
    """Loop inductance in H of a signal bar over a return bar of the same length, sections (x, z, width, thickness)."""
    own = self_inductance(length, self_gmd(*signal[2:]))
    back = self_inductance(length, self_gmd(*ret[2:]))
    return own + back - 2 * mutual_inductance(length, gmd(signal, ret))


def loop_per_length(length, signal, ret=None):
    """H per um of a bar of length um over a return; without one, the bar's own inductance, which is pessimistic."""
    if ret is None:
        return bar_inductance(length, *signal[2:]) / length
    return loop_inductance(length, signal, ret) / length


# Branch networks

class Network:
    """Branches of inductance and resistance between named nodes."""

    def __init__(self):
        self.index = {}
        self.branches = []

    def node(self, name):
        return self.index.setdefault(name, len(self.index))

    def add(self, a, b, inductance, resistance):
        if a == b:
            raise ValueError(f"Network: branch from {a!r} to itself")
        if not (inductance > 0 and resistance > 0):
            raise ValueError(f"Network: branch {a!r} to {b!r} needs positive L and R, has {inductance}, {resistance}")
        self.branches.append((self.node(a), self.node(b), float(inductance), float(resistance)))
        return len(self.branches) - 1

    def _reach(self, source):
        links = [[] for _ in self.index]
        for a, b, _, _ in self.branches:
            links[a].append(b)
            links[b].append(a)
        seen, queue = {source}, deque([source])
        while queue:
            for m in links[queue.popleft()]:
                if m not in seen:
                    seen.add(m)
                    queue.append(m)
        return seen

    def reaches(self, source, name):
        """Whether name joins source through the branches."""
        if source not in self.index or name not in self.index:
            return False
        return self.index[name] in self._reach(self.index[source])

    def _solve(self, source, loads, column):
        """Node values with source held at 0, for each load (a list of (node, current into the node))."""
        if source not in self.index:
            raise NoPath(f"Network: no node {source!r}")
        start = self.index[source]
        reach = self._reach(start)
        for load in loads:
            for name, _ in load:
                if self.index.get(name) not in reach:
                    raise NoPath(f"Network: no path from {source!r} to {name!r}")
        order = sorted(reach - {start})
        place = {n: i for i, n in enumerate(order)}
        size = len(order)
        matrix = np.zeros((size, size))
        for branch in self.branches:
            a, b = branch[0], branch[1]
            if a not in reach:
                continue
            g = 1.0 / branch[column]
            for p, q in ((a, b), (b, a)):
                if p in place:
                    matrix[place[p], place[p]] += g
                    if q in place:
                        matrix[place[p], place[q]] -= g
        rhs = np.zeros((size, len(loads)))
        for k, load in enumerate(loads):
            for name, current in load:
                i = self.index[name]
                if i != start:
                    rhs[place[i], k] += current
        values = np.full((len(self.index), len(loads)), np.nan)
        values[start] = 0.0
        if size:
            values[order] = np.linalg.solve(matrix, rhs)
        return values

    def _flows(self, values, column):
        a = np.array([b[0] for b in self.branches], dtype=int)
        b = np.array([b[1] for b in self.branches], dtype=int)
        weight = np.array([br[column] for br in self.branches])
        flow = (values[a] - values[b]) / weight
        return np.nan_to_num(flow)

    def inductance(self, source, targets):
        """Effective inductance from source to each target, the way a resistance combines."""
        values = self._solve(source, [[(t, 1.0)] for t in targets], 2)
        return np.array([values[self.index[t], k] for k, t in enumerate(targets)])

    def energy_inductance(self, source, targets):
        """Inductance seen at source when every target takes an equal share: sum of L_b (I_b / I)^2."""
        share = 1.0 / len(targets)
        values = self._solve(source, [[(t, -share) for t in targets]], 2)[:, 0]
        flow = self._flows(values, 2)
        inductance = np.array([b[2] for b in self.branches])
        return float(np.sum(inductance * flow**2))

    def currents(self, source, sinks):
        """DC current in each branch, a to b, when sinks (node, current) draw from source through the resistances."""
        values = self._solve(source, [[(n, -i) for n, i in sinks]], 3)[:, 0]
        return self._flows(values, 3)


# Technology LEF

def read_lef(path):
    """Each layer's values from a technology LEF: TYPE, HEIGHT, THICKNESS, RPERSQ, RESISTANCE, DCCURRENTDENSITY."""
    text = Path(path).read_text()
    text = re.sub(r"#[^\n]*", "", text)
    layers = {}
    for name, body in re.findall(r"^\s*LAYER\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, flags=re.M | re.S):
        values = {}
        for statement in body.split(";"):
            words = statement.split()
            if not words:
                continue
            key = words[0]
            if key == "TYPE":
                values["TYPE"] = words[1]
            elif key in ("HEIGHT", "THICKNESS") and len(words) == 2:
                values[key] = float(words[1])
            elif key == "RESISTANCE" and len(words) == 3 and words[1] == "RPERSQ":
                values["RPERSQ"] = float(words[2])
            elif key == "RESISTANCE" and len(words) == 2:
                values["RESISTANCE"] = float(words[1])
            elif key == "DCCURRENTDENSITY" and len(words) == 3 and words[1] == "AVERAGE":
                values["DCCURRENTDENSITY"] = float(words[2])
        layers[name] = values
    return layers


ROUTING_KEYS = ("HEIGHT", "THICKNESS", "RPERSQ", "DCCURRENTDENSITY")
CUT_KEYS = ("RESISTANCE", "DCCURRENTDENSITY")


def stack(path, metals, cuts):
    """Metal and cut values for the named layers; a layer or value the LEF lacks is an error."""
    if not Path(path).is_file():
        raise LefError(f"no technology LEF at {path}")
    layers = read_lef(path)
    found = {}
    for names, keys, kind in ((metals, ROUTING_KEYS, "ROUTING"), (cuts, CUT_KEYS, "CUT")):
        for name in names:
            if name not in layers:
                raise LefError(f"the technology LEF {path} has no layer {name}")
            values = layers[name]
            if values.get("TYPE") != kind:
                raise LefError(f"the technology LEF gives {name} as {values.get('TYPE')}, not {kind}")
            missing = [k for k in keys if k not in values]
            if missing:
                raise LefError(f"the technology LEF has no {', '.join(missing)} for {name}")
            found[name] = {k: values[k] for k in keys}
    return found


# Wiring parameters

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ParameterError(ValueError):
    pass


def parameters(path):
    """The wire_ values of a wiring.spice's .param lines in H, wire_scale left out."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no {path}")
    found = {}
    for line in path.read_text().splitlines():
        if not re.match(r"\s*\.param\b", line, flags=re.I):
            continue
        for name, value in re.findall(r"\b(wire_\w+)\s*=\s*(\S+)", line):
            if name == "wire_scale":
                continue
            match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)", value, flags=re.I)
            if not match:
                raise ParameterError(f"{path}: {name}={value} is not a number in H")
            found[name] = float(match[1]) * SUFFIX[match[2].lower()]
    return found


def stale(figures, committed, tolerance):
    """The names whose committed value is missing or further than tolerance (H) from the figure, with a reason each."""
    found = []
    for name, value in figures.items():
        if name not in committed:
            found.append((name, f"{name} is missing, {value * 1e12:.2f} pH from the drawing"))
        elif abs(committed[name] - value) > tolerance:
            found.append((name, f"{name} is {committed[name] * 1e12:.2f} pH there, {value * 1e12:.2f} pH from the drawing"))
    return found
