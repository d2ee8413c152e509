"""Locked corner headers"""
from __future__ import annotations

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Read the corners from the locked limits rather than keep a copy of them
LIMITS = ROOT / "signoff" / "bayneut.limits.toml"

# Limit one ngspice run
NGSPICE_MINUTES = 15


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


def header(name: str, temp: float | None = None, vdd: float | None = None, die: int = 0) -> str:
    """ngspice header lines, title first, for corner name, optionally at another temp or vdd.

    die N > 0 takes the kit's mismatch sections with seed N, as signoff's sample N does.
    """
    table = load()
    if name not in table:
        raise KeyError(f"corners: unknown corner {name!r}; known: {', '.join(table)}")
    c = table[name]
    t = c["temp"] if temp is None else temp
    v = c["vdd"] if vdd is None else vdd

    # Name the kit's library sections
    if die < 0:
        raise ValueError(f"corners: die {die} must be 0 (nominal) or a sample number")
    m = "_mismatch" if die else ""
    return "\n".join([
        f"* corner {name}: {c['process']}, res {c['res']}, cap {c['cap']}, hbt {c['hbt']}, {v} V, {t} C"
        + (f", mismatch die {die}" if die else ""),
        f".lib cornerMOSlv.lib mos_{c['process']}{m}",
        f".lib cornerMOShv.lib mos_{c['process']}{m}",
        f".lib cornerRES.lib res_{c['res']}{m}",
        f".lib cornerCAP.lib cap_{c['cap']}{m}",
        f".lib cornerHBT.lib hbt_{c['hbt']}{m}",
        f".lib cornerDIO.lib dio_{c['process']}",
        *([f".option seed={die}"] if die else []),
        f".temp {t}",
        f".param vdd={v}",
        "",
    ])


def kit() -> Path:
    """The kit root, $PDK_ROOT. Raises RuntimeError if it is not set."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(pdk)


def run_ngspice(deck: Path, text: str, result: Path, what: str) -> str:
    """Write deck, run it in ngspice beside the kit's .spiceinit and return its standard output.

    The log goes beside the deck. Raises RuntimeError, naming what, if ngspice is missing,
    fails, runs past NGSPICE_MINUTES, logs an error or leaves no result file.
    """
    ng = shutil.which("ngspice")
    if ng is None:
        raise RuntimeError("ngspice not found on PATH")

    # Set up the folder
    folder = deck.parent
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck.write_text(text)
    result.unlink(missing_ok=True)

    # Run ngspice
    log = deck.with_suffix(".log")
    try:
        r = subprocess.run([ng, "-b", deck.name], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                           capture_output=True, text=True, timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {NGSPICE_MINUTES} minutes on {what}; see {deck}") from None

    # Keep the log
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not result.exists() or "rror" in r.stdout + r.stderr:
        raise RuntimeError(f"ngspice failed on {what}; see {log}")
    return r.stdout
