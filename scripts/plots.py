#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ("tt", "slow", "fast", "slow_cold", "skew_under")
BAND = (76, 81)

COMPRESS_STEP = re.compile(r"(?m)^step: pin (\S+) dBm, pout (\S+) dBm, compression (\S+) dB, vce peak (\S+) V, "
                           r"moved (\S+) dB in the last ns\s*$")
BIAS_POINT = re.compile(r"([01]{4}) 1\.1 27: (\S+) (\S+)")
BIAS_FIT = re.compile(r"(?m)^bias \(bayneut_bias\): (.*)$")
THRESHOLD_MA = 18.24
DET_STEP = re.compile(r"(?m)^step: pout (\S+) dBm, vdet - vdref (\S+) mV\s*$")


class PlotError(RuntimeError):
    """A run that is missing or can't be read."""


def runs(folder, bench, corners_only=False):
    """{run folder name: path} of one bench's nominal-die runs in a signoff sim out folder,
    or of its runs at the locked corners' own conditions alone."""
    where = Path(folder) / "spec" / bench
    if not where.is_dir():
        raise PlotError(f"{where}: no {bench} runs; did signoff sim finish?")
    found = {path.name: path for path in sorted(where.iterdir()) if path.is_dir() and "_sample_" not in path.name
             and (path.name in CORNERS or not corners_only)}
    if not found:
        raise PlotError(f"{where}: no {bench} runs")
    return found


def command(folder):
    path = Path(folder) / "command.txt"
    return path.read_text().strip() if path.is_file() else "(command not kept)"


def corner_of(name):
    """A run folder's name as a legend label (tt_temp_-40 as tt -40 C)."""
    label = re.sub(r"_temp_(-?[0-9.]+)", r" \1 C", name)
    label = re.sub(r"_sweep_[0-9.]+", "", label)
    return re.sub(r"_(passive_q|vdd)_([0-9.]+)", r" \1 \2", label)


def footer(fig, text):
    width = int(fig.get_figwidth() * 17)
    fig.text(0.01, 0.01, textwrap.fill(text, width), fontsize=7, color="0.3")


def save(fig, name):
    DOC.mkdir(exist_ok=True)
    path = DOC / name
    fig.savefig(path, dpi=80)
    plt.close(fig)
    print(f"plots: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


# S21, S11 and K

def read_curves(path):
    if not path.is_file():
        raise PlotError(f"{path}: not written; the sp bench keeps it")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 10:
        raise PlotError(f"{path}: expected columns frequency, s21db, s11db, kf, b1f")
    return data


def sp(args):
    fig, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    for name, path in runs(args.folder, "sp", corners_only=True).items():
        data = read_curves(path / "sp_curves.txt")
        f = data[:, 0] / 1e9
        axes[0].plot(f, data[:, 1], label=corner_of(name))
        axes[1].plot(f, data[:, 2], label=corner_of(name))
        axes[2].semilogy(f, data[:, 3], label=corner_of(name))

    # Label the panels
    for ax, title in zip(axes, ("S21 (dB)", "S11 (dB)", "Rollett K")):
        ax.set_title(title, fontsize=10)
        ax.set_xlabel("frequency (GHz)")
        ax.axvspan(*BAND, color="0.9")
        ax.grid(True, alpha=0.3)
    axes[0].set_ylim(-30, 40)
    axes[0].axhline(10, color="k", lw=0.8, ls="--")
    axes[1].set_xlim(60, 100)
    axes[1].set_ylim(-30, 0)
    axes[1].axhline(-7, color="k", lw=0.8, ls="--")
    axes[2].axhline(1, color="k", lw=0.8, ls="--")
    axes[2].legend(fontsize=7, loc="upper right")
    footer(fig, f"{command(args.folder)}; extracted core, nominal die at its trimmed code")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, "sp.png")


# Output power and gain

def compress(args):
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    sources, seen = [], set()
    for folder in args.folders:
        for name, path in runs(folder, "compress").items():
            # Take each corner from the first folder that has it
            if corner_of(name) in seen:
                continue
            seen.add(corner_of(name))
            log = path / "run.log"
            steps = np.array(COMPRESS_STEP.findall(log.read_text(errors="replace")) if log.is_file() else [], dtype=float)
            if len(steps) < 2:
                raise PlotError(f"{log}: fewer than two sweep steps")
            # A second staircase repeats its first level, so order the levels by drive
            steps = steps[np.argsort(steps[:, 0], kind="stable")]
            pin, pout = steps[:, 0], steps[:, 1]
            axes[0].plot(pin, pout, "o-", ms=3, label=corner_of(name))
            axes[1].plot(pout, pout - pin, "o-", ms=3, label=corner_of(name))
        sources.append(command(folder))

    # Label the panels
    axes[0].set_xlabel("input power (dBm)")
    axes[0].set_ylabel("output power (dBm)")
    axes[1].set_xlabel("output power (dBm)")
    axes[1].set_ylabel("gain (dB)")
    axes[1].axvline(2, color="k", lw=0.8, ls="--")
    for ax in axes:
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    footer(fig, "; ".join(sources) + "; 79 GHz, extracted core")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    save(fig, "compress.png")


# Detector

def det(args):
    fig, ax = plt.subplots(figsize=(5, 3.4))
    for name, path in runs(args.folder, "det").items():
        log = path / "run.log"
        steps = np.array(DET_STEP.findall(log.read_text(errors="replace")) if log.is_file() else [], dtype=float)
        if len(steps) < 2:
            raise PlotError(f"{log}: fewer than two power steps")
        ax.plot(steps[:, 0], steps[:, 1], "o-", ms=3, label=corner_of(name))
    ax.set_xlabel("output power at 79 GHz (dBm)")
    ax.set_ylabel("VDET - VDREF (mV)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    footer(fig, f"{command(args.folder)}; extracted core")
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    save(fig, "det.png")


# Output-stage current against code

def read_bias(path):
    """Transistor points {code: mA} at 27 C and 1.1 V, and the model's {code: mA} at all 16 codes."""
    if not path.is_file():
        raise PlotError(f"{path}: not written; the model bench writes it")
    text = path.read_text(errors="replace")
    line = text[text.find("bias points"):].splitlines()[0] if "bias points" in text else ""
    points = {int(code, 2): float(tr) for code, tr, _ in BIAS_POINT.findall(line)}
    fit = BIAS_FIT.search(text)
    if len(points) < 2 or not fit:
        raise PlotError(f"{path}: no bias points or bias fit")
    params = dict(re.findall(r"(\w+)=(\S+)", fit.group(1)))
    try:
        weights = [float(params[name]) for name in ("i1", "i2", "i4", "i8")]
        model = {code: 1e3 * (float(params["i0"]) + sum(w for bit, w in enumerate(weights) if code >> bit & 1))
                 for code in range(16)}
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path}: bias fit unreadable ({error})") from None
    return points, model


def codes(args):
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for name, path in runs(args.folder, "model", corners_only=True).items():
        points, model = read_bias(path / "model_report.txt")
        line, = ax.plot(list(model), list(model.values()), "-", lw=1, label=f"{name} (model)")
        ax.plot(list(points), list(points.values()), "o", ms=4, color=line.get_color())
    ax.axhline(THRESHOLD_MA, color="k", lw=0.8, ls="--")
    ax.text(0.2, THRESHOLD_MA + 0.15, "compare threshold 18.24 mA", fontsize=7)
    ax.set_xlabel("trim code D[3:0]")
    ax.set_ylabel("I(VCCO) (mA)")
    ax.set_xticks(range(0, 16, 3))
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    footer(fig, f"{command(args.folder)}; nominal die, 27 C, 1.1 V; dots: transistors with the extracted core, "
                "lines: the model's bias fit")
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    save(fig, "iq_code.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/plots.py",
                                     description="Write the datasheet's PNG plots under doc/ from signoff sim's out folders.")
    commands = parser.add_subparsers(dest="plot", required=True)
    one = commands.add_parser("sp", help="S21, S11 and K at every corner")
    one.add_argument("folder")
    one.set_defaults(run=sp)
    one = commands.add_parser("compress", help="output power and gain against input power")
    one.add_argument("folders", nargs="+")
    one.set_defaults(run=compress)
    one = commands.add_parser("codes", help="I(VCCO) against code at every corner")
    one.add_argument("folder")
    one.set_defaults(run=codes)
    one = commands.add_parser("det", help="VDET against output power")
    one.add_argument("folder")
    one.set_defaults(run=det)
    args = parser.parse_args(argv)

    try:
        args.run(args)
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
