"""Nodal AC solver"""
from __future__ import annotations

import numpy as np

GROUND = "0"


class Network:
    """Linear network solved at nfreq frequencies at once."""

    def __init__(self, nfreq: int):
        self.n = nfreq
        self.nodes: list[str] = []
        self._adm: list[tuple[str, str, np.ndarray]] = []
        self._blocks: list[tuple[list[str], np.ndarray]] = []
        self._branches: list[tuple[list[tuple[str, str]], np.ndarray]] = []

    def _node(self, name: str) -> None:
        if name != GROUND and name not in self.nodes:
            self.nodes.append(name)

    def _vec(self, y) -> np.ndarray:
        y = np.asarray(y, dtype=complex)
        return np.broadcast_to(y, (self.n,)).copy()

    def admittance(self, a: str, b: str, y) -> None:
        """Admittance y, a scalar or an array over frequency, between nodes a and b."""
        self._node(a)
        self._node(b)
        self._adm.append((a, b, self._vec(y)))

    def impedance(self, a: str, b: str, z) -> None:
        self.admittance(a, b, 1.0 / np.asarray(z, dtype=complex))

    def block(self, nodes: list[str], y: np.ndarray) -> None:
        """Ground-referenced Y block of shape (n, k, k) on the k nodes given."""
        y = np.asarray(y, dtype=complex)
        if y.shape != (self.n, len(nodes), len(nodes)):
            raise ValueError(f"block: Y has shape {y.shape}, expected {(self.n, len(nodes), len(nodes))}")
        for x in nodes:
            self._node(x)
        self._blocks.append((list(nodes), y))

    def branches(self, pairs: list[tuple[str, str]], z: np.ndarray) -> None:
        """Coupled branches (p_k, n_k) with V(p_k) - V(n_k) = sum_l Z[k, l] I_l, I_l flowing p_l -> n_l."""
        z = np.asarray(z, dtype=complex)
        if z.shape != (self.n, len(pairs), len(pairs)):
            raise ValueError(f"branches: Z has shape {z.shape}, expected {(self.n, len(pairs), len(pairs))}")
        for p, q in pairs:
            self._node(p)
            self._node(q)
        self._branches.append((list(pairs), z))

    def port_y(self, ports: list[str]) -> np.ndarray:
        """Y-parameters (n, P, P) seen at the ground-referenced port nodes."""
        for p in ports:
            if p not in self.nodes:
                raise KeyError(f"port_y: no node {p!r}")

        # Order ports first
        order = list(ports) + [x for x in self.nodes if x not in ports]
        idx = {name: i for i, name in enumerate(order)}
        nb = sum(len(p) for p, _ in self._branches)
        size = len(order) + nb
        m = np.zeros((self.n, size, size), dtype=complex)

        # Stamp the admittances
        for a, b, y in self._adm:
            for u, s in ((a, 1), (b, -1)):
                if u == GROUND:
                    continue
                for v, t in ((a, 1), (b, -1)):
                    if v == GROUND:
                        continue
                    m[:, idx[u], idx[v]] += s * t * y

        # Stamp the device blocks
        for nodes, y in self._blocks:
            ii = [idx[x] for x in nodes]
            for r, i in enumerate(ii):
                for c, j in enumerate(ii):
                    m[:, i, j] += y[:, r, c]

        # Stamp the coupled branches
        k = len(order)
        for pairs, z in self._branches:
            for r, (p, q) in enumerate(pairs):
                row = k + r
                for u, s in ((p, 1), (q, -1)):
                    if u == GROUND:
                        continue
                    # Add the current from p to q and its row V(p) - V(q) - sum Z I = 0
                    m[:, idx[u], row] += s
                    m[:, row, idx[u]] += s
                for c in range(len(pairs)):
                    m[:, row, k + c] -= z[:, r, c]
            k += len(pairs)

        # Kron-reduce onto the ports
        p = len(ports)
        mpp, mpi = m[:, :p, :p], m[:, :p, p:]
        mip, mii = m[:, p:, :p], m[:, p:, p:]
        return mpp - mpi @ np.linalg.solve(mii, mip)


def crossed_pair_y(ym: np.ndarray, z1, z2, y3) -> np.ndarray:
    """Four-port Y of a differential pair with both sides drawn out.

    Each side runs from its input node through z1, the device ym (base to collector) and z2
    to its output node, and y3 crosses from each input to the other side's output. The ports
    are input p, output p, input n, output n.
    """
    network = Network(len(ym))

    # Draw both sides
    for side in "pn":
        network.impedance(f"in{side}", f"b{side}", z1)
        network.impedance(f"c{side}", f"out{side}", z2)
        network.block([f"b{side}", f"c{side}"], ym)

    # Cross the admittance
    network.admittance("inp", "outn", y3)
    network.admittance("inn", "outp", y3)
    return network.port_y(["inp", "outp", "inn", "outn"])
