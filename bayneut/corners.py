"""Locked corner headers"""
from __future__ import annotations

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Read the corners from the locked limits rather than keep a copy of them
LIMITS = ROOT / "signoff" / "bayneut.limits.toml"


def load(path: Path = LIMITS) -> dict[str, dict]:
    """Corner name -> {process, vdd, temp, res, cap, hbt}.

    Raises FileNotFoundError if the file is missing and ValueError if it holds no corner.
    """
    if not path.is_file():
        raise FileNotFoundError(f"corners: {path} not found")

    # Read corners, typical by default
    data = tomllib.loads(path.read_text())
    out = {}
    for c in data.get("corner", []):
        out[c["name"]] = {
            "process": c["process"],
            "vdd": float(c["vdd"]),
            "temp": float(c["temp"]),
            "res": c.get("res", "typ"),
            "cap": c.get("cap", "typ"),
            "hbt": c.get("hbt", "typ"),
        }
    if not out:
        raise ValueError(f"corners: no [[corner]] in {path}")
    return out


def header(name: str, temp: float | None = None, vdd: float | None = None) -> str:
    """ngspice header lines, title first, for corner name, optionally at another temp or vdd."""
    table = load()
    if name not in table:
        raise KeyError(f"corners: unknown corner {name!r}; known: {', '.join(table)}")
    c = table[name]
    t = c["temp"] if temp is None else temp
    v = c["vdd"] if vdd is None else vdd

    # Name the kit's library sections
    return "\n".join([
        f"* corner {name}: {c['process']}, res {c['res']}, cap {c['cap']}, hbt {c['hbt']}, {v} V, {t} C",
        f".lib cornerMOSlv.lib mos_{c['process']}",
        f".lib cornerMOShv.lib mos_{c['process']}",
        f".lib cornerRES.lib res_{c['res']}",
        f".lib cornerCAP.lib cap_{c['cap']}",
        f".lib cornerHBT.lib hbt_{c['hbt']}",
        f".lib cornerDIO.lib dio_{c['process']}",
        f".temp {t}",
        f".param vdd={v}",
        "",
    ])
