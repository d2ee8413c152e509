"""Two-port figures and Touchstone"""

import math
import re
from pathlib import Path

import numpy as np
import skrf

# Reference of every figure
Z0 = 50.0


class TouchstoneError(ValueError):
    """A Touchstone file that is missing, garbled, or not a two-port."""


class WrdataError(ValueError):
    """An ngspice wrdata table of S-parameters that is missing, garbled, or of other ports."""


# Conversions

def s2y(s, z0=Z0):
    """Y-parameters in siemens of S-parameters at the real reference z0, both of shape (..., 2, 2)."""
    flat, lead = _flat(s)
    return skrf.network.s2y(flat, z0).reshape(*lead, 2, 2)


def y2s(y, z0=Z0):
    """S-parameters at the real reference z0 of Y-parameters in siemens, both of shape (..., 2, 2)."""
    flat, lead = _flat(y)
    return skrf.network.y2s(flat, z0).reshape(*lead, 2, 2)


def mixed_mode(s, plus, minus):
    """Mixed-mode S of a 2n-port whose pair k is ports plus[k] and minus[k] (0-based).

    Returns a dict of (..., n, n) blocks dd, dc, cd and cc. The differential reference is
    twice the single-ended one and the common-mode reference half of it, so Sdd of a
    50 ohm four-port is the half circuit's S at 50 ohm.
    """
    s = np.asarray(s, dtype=complex)
    n = len(plus)
    if len(minus) != n or s.ndim < 2 or s.shape[-2:] != (2 * n, 2 * n):
        raise ValueError(f"mixed_mode: {n} pairs need (..., {2 * n}, {2 * n}) S-parameters, got {s.shape}")
    if sorted(list(plus) + list(minus)) != list(range(2 * n)):
        raise ValueError(f"mixed_mode: pairs {list(plus)} and {list(minus)} must use each port once")

    # Build mode basis, differential first
    m = np.zeros((2 * n, 2 * n))
    for k, (p, q) in enumerate(zip(plus, minus)):
        m[k, p], m[k, q] = 1 / math.sqrt(2), -1 / math.sqrt(2)
        m[n + k, p], m[n + k, q] = 1 / math.sqrt(2), 1 / math.sqrt(2)

    # Change basis
    mixed = m @ s @ m.T
    return {"dd": mixed[..., :n, :n], "dc": mixed[..., :n, n:],
            "cd": mixed[..., n:, :n], "cc": mixed[..., n:, n:]}


def db10(x):
    """A power ratio x in dB, NaN where x is negative or NaN."""
    with np.errstate(divide="ignore", invalid="ignore"):
        return 10.0 * np.log10(x)


def db20(x):
    """A voltage ratio or an S-parameter's magnitude x in dB, as 20 log10 |x|."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(x))


# Figures

def figures(s):
    """K, B1, D, U, MSG and Gma of S-parameters at 50 ohm, of shape (..., 2, 2).

    Returns a dict of arrays of the leading shape, one value a two-port. The keys are k,
    b1, delta (complex), u, msg and gma as linear power ratios, and u_db, msg_db and gma_db.
    Gma is NaN where K < 1, where no simultaneous conjugate match exists. It is the maximum
    available gain of an unconditionally stable two-port only where B1 > 0 as well, which
    the caller reads from b1. A two-port with S12 = 0 exactly gets K and MSG infinite and U NaN.
    """
    flat, lead = _flat(s)
    network = skrf.Network(s=flat, f=np.arange(1, len(flat) + 1, dtype=float), f_unit="Hz", z0=Z0)

    # Write out D and B1, which scikit-rf doesn't give.
    s11, s12, s21, s22 = flat[:, 0, 0], flat[:, 0, 1], flat[:, 1, 0], flat[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    b1 = 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(delta) ** 2

    # Take K, MSG, U and Gma from scikit-rf
    k = network.stability
    with np.errstate(divide="ignore", invalid="ignore"):
        msg, u = network.max_stable_gain, network.unilateral_gain

        # Blank Gma where K < 1, since scikit-rf's max_gain gives MSG there rather than no
        # value. Where K >= 1 it is MSG (K - sqrt(K^2 - 1)).
        gma = np.where(k >= 1, network.max_gain, np.nan)

    # Shape and convert
    found = {"k": k, "b1": b1, "delta": delta, "u": u, "msg": msg, "gma": gma}
    found = {name: value.reshape(lead) for name, value in found.items()}
    found.update(u_db=db10(found["u"]), msg_db=db10(found["msg"]), gma_db=db10(found["gma"]))
    return found


def _flat(m):
    """Two-port matrices of shape (..., 2, 2) as (N, 2, 2), and the leading shape."""
    m = np.asarray(m, dtype=complex)
    if m.ndim < 2 or m.shape[-2:] != (2, 2):
        raise ValueError(f"expected two-port parameters of shape (..., 2, 2), got {m.shape}")
    return m.reshape(-1, 2, 2), m.shape[:-2]


# Touchstone

def write_touchstone(path, f, s):
    """Write S-parameters at 50 ohm as a Touchstone .s2p in real and imaginary parts.

    f is in Hz and s of shape (N, 2, 2). Raises ValueError if path is not named .s2p.
    """
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise ValueError(f"{path}: a two-port Touchstone file is named .s2p")
    network = skrf.Network(s=_flat(s)[0], f=np.asarray(f, dtype=float), f_unit="Hz", z0=Z0)
    network.write_touchstone(filename=path.stem, dir=path.parent, form="ri", skrf_comment=False)
    return path


def read_touchstone(path, z0=Z0):
    """A two-port Network from a Touchstone file of version 1 or 2.0, renormalized to z0.

    Raises TouchstoneError for a missing file, a network that is not a two-port, or a
    garbled file. Garbled means a word where a number belongs, a line with the wrong count
    of numbers, a value that is not finite, frequencies out of order, or fewer points than
    the file's lines hold. A version 1 file cut exactly at the end of a line reads as a
    shorter sweep, since only version 2.0 states its count of frequencies.
    """
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such Touchstone file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: can't be read as text ({error})") from None

    # Count the points ourselves
    points = _scan(path, text)

    # Catch anything scikit-rf raises, since bad files give ValueError, IndexError and others.
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: scikit-rf can't read it ({type(error).__name__}: {error})") from None

    # Check what it read
    if network.nports != 2:
        raise TouchstoneError(f"{path}: a {network.nports}-port network, not a two-port")
    if len(network.f) != points:
        raise TouchstoneError(f"{path}: the file holds {points} frequency points, scikit-rf read {len(network.f)}")
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError(f"{path}: S-parameters that are not finite")
    if not np.allclose(network.z0, z0):
        network.renormalize(z0)
    return network


_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def _scan(path, text):
    """The count of frequency points of a Touchstone file, checked line by line."""
    # Check a version 1 file's name
    version2 = bool(re.search(r"(?im)^\s*\[version\]\s*2", text))
    if not version2:
        ports = re.fullmatch(r"\.s(\d+)p", path.suffix.lower())
        if not ports:
            raise TouchstoneError(f"{path}: a Touchstone version 1 file is named .sNp")
        if int(ports[1]) != 2:
            raise TouchstoneError(f"{path}: a {ports[1]}-port network, not a two-port")

    # Walk the lines
    stated, section, numbers, rows, noise = {}, "network data" if not version2 else None, [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line or line.startswith("#"):
            continue
        keyword = re.match(r"\[([^\]]+)\]\s*(.*)", line)
        if keyword:
            name = keyword[1].strip().lower()
            stated[name] = keyword[2].strip()
            if name in ("network data", "noise data"):
                section = name
            elif name == "end":
                section = None
            continue

        # Check the numbers
        words = line.split()
        bad = [word for word in words if not _NUMBER.match(word)]
        if bad:
            raise TouchstoneError(f"{path}, line {number}: {bad[0]!r} is not a number")
        values = [float(word) for word in words]

        # Sort version 2.0 numbers by section
        if version2:
            if section == "network data":
                numbers.extend(values)
            elif section == "noise data":
                noise.append(values)
            else:
                raise TouchstoneError(f"{path}, line {number}: numbers outside [Network Data] and [Noise Data]")
            continue

        # Take a version 1 line of 9 numbers as a frequency and four pairs. Noise data, 5 numbers
        # a line, starts where the frequency stops rising.
        if not noise and len(values) == 9:
            if rows and values[0] <= rows[-1]:
                raise TouchstoneError(f"{path}, line {number}: frequency {words[0]} does not rise")
            rows.append(values[0])
        elif rows and len(values) == 5 and (noise or values[0] <= rows[-1]):
            noise.append(values)
        else:
            raise TouchstoneError(f"{path}, line {number}: {len(values)} numbers; a two-port's line holds 9")

    # Hold version 2.0 to its stated counts
    if version2:
        if stated.get("number of ports", "").split()[:1] != ["2"]:
            raise TouchstoneError(f"{path}: [Number of Ports] is {stated.get('number of ports', 'missing')}, not 2")
        try:
            points = int(stated["number of frequencies"].split()[0])
        except (KeyError, IndexError, ValueError):
            raise TouchstoneError(f"{path}: no [Number of Frequencies]") from None
        if len(numbers) != 9 * points:
            raise TouchstoneError(f"{path}: {len(numbers)} numbers of network data; {points} frequencies take {9 * points}")
        rows = numbers[::9]
        if any(b <= a for a, b in zip(rows, rows[1:])):
            raise TouchstoneError(f"{path}: frequencies that do not rise")

    # Check the frequencies
    if not rows:
        raise TouchstoneError(f"{path}: no network data")
    if rows[0] < 0:
        raise TouchstoneError(f"{path}: a negative frequency ({rows[0]:g} in the file's unit)")
    if not all(map(math.isfinite, rows)):
        raise TouchstoneError(f"{path}: a frequency that is not finite")
    return len(rows)


# ngspice wrdata

def read_wrdata(path, nports):
    """Frequencies (N,) and S (N, nports, nports) from an ngspice wrdata table.

    The table is what `set wr_singlescale`, `set wr_vecnames` and `wrdata FILE S_1_1 ...`
    write, a header of frequency and each S_i_j twice for its real and imaginary columns,
    then one row a frequency. Raises WrdataError for a missing file, a header that names
    other vectors, a word where a number belongs, a row of the wrong length, a value that
    is not finite, frequencies out of order, or no rows.
    """
    # Read the lines
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such wrdata table")
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise WrdataError(f"{path}: can't be read as text ({error})") from None
    if not lines:
        raise WrdataError(f"{path}: empty")

    # Check the header
    names = [f"S_{i}_{j}" for i in range(1, nports + 1) for j in range(1, nports + 1)]
    want = ["frequency"] + [name for name in names for _ in (0, 1)]
    if [word.lower() for word in lines[0]] != [word.lower() for word in want]:
        raise WrdataError(f"{path}: header {' '.join(lines[0][:6])} ... is not frequency and "
                          f"S_1_1 to S_{nports}_{nports} (real, imaginary)")

    # Read the rows
    rows = []
    for number, words in enumerate(lines[1:], 2):
        bad = [word for word in words if not _NUMBER.match(word)]
        if bad:
            raise WrdataError(f"{path}, line {number}: {bad[0]!r} is not a number")
        if len(words) != len(want):
            raise WrdataError(f"{path}, line {number}: {len(words)} numbers; a row holds {len(want)}")
        rows.append([float(word) for word in words])
    if not rows:
        raise WrdataError(f"{path}: no rows")

    # Check the values
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WrdataError(f"{path}: values that are not finite")
    f = table[:, 0]
    if np.any(np.diff(f) <= 0):
        raise WrdataError(f"{path}: frequencies that do not rise")

    # Pair real and imaginary
    s = (table[:, 1::2] + 1j * table[:, 2::2]).reshape(len(f), nports, nports)
    return f, s
