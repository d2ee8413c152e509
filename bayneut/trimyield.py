"""Trim-yield record on the model"""

import argparse
import datetime
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from bayneut import corners, model, trim

ROOT = Path(__file__).resolve().parent.parent
MC_RECORD = ROOT / "doc" / "records" / "mc.rst"
RECORD = ROOT / "doc" / "records" / "yield.rst"
OUT = ROOT / "build" / "yield"
CELLS = (ROOT / "build" / "netlist" / "driver.spice", ROOT / "build" / "extracted" / "core_merged.spice",
         ROOT / "build" / "netlist" / "trimdac.spice", ROOT / "build" / "netlist" / "detector.spice")

DIES = 200
SEED = 20261222
TRIM_CORNERS = ("tt", "slow", "fast", "skew_under")
SUPPLIES = (1.045, 1.155)
LIMIT_PCT = 4.0


class YieldError(RuntimeError):
    pass


# Each die's spread: its current at code 1000 before the trim (mean, sigma in %), its bit
# weights (sigma of each in LSB, bit 0 first) and its supply sensitivity (sigma in % over
# 1.045 to 1.155 V)
Spread = namedtuple("Spread", "current bits supply")

BITS_PLACE = "codestep at tt"
SUPPLY_PLACE = "dc at slow_cold"


def read_figure(text, place, figure):
    """(mean, sigma) of a figure in the mc record's table for a bench at a place, such as 'trim at tt temp=27'."""
    section = re.search(rf"(?ms)^{re.escape(place)}, \d+ dies\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text)
    if not section:
        raise YieldError(f"{MC_RECORD}: no table for {place}")
    row = re.search(rf"(?m)^\s*\* - {re.escape(figure)}\n((?:\s+- \S+\n){{5}})", section[1])
    if not row:
        raise YieldError(f"{MC_RECORD}: no {figure} row for {place}")
    words = [line.split("- ", 1)[1].strip() for line in row[1].splitlines()]
    try:
        mean, sigma = float(words[3]), float(words[4])
    except ValueError:
        raise YieldError(f"{MC_RECORD}: the {figure} row for {place} is garbled") from None
    if not (np.isfinite(mean) and np.isfinite(sigma) and sigma > 0):
        raise YieldError(f"{MC_RECORD}: {figure} at {place} has mean {mean} and sigma {sigma}")
    return mean, sigma


def read_spread(text, corner):
    """(mean, sigma) in % of iq_pre_err_pct at a corner, from the mc record's trim table at 27 C."""
    return read_figure(text, f"trim at {corner} temp=27", "iq_pre_err_pct")


def read_die_spread(text, corner):
    """A corner's Spread from the mc record."""
    bits = tuple(read_figure(text, BITS_PLACE, f"bit{k}_lsb")[1] for k in range(trim.BITS))
    supply = read_figure(text, SUPPLY_PLACE, "iq_dvdd_pct")[1]
    return Spread(read_spread(text, corner), bits, supply)


def environment(folder):
    """A start-up file with the kit's and the model's OSDI libraries, as signoff writes one."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise YieldError("PDK_ROOT is not set")
    if not model.OSDI.is_file():
        raise YieldError(f"{model.OSDI} is not built (make model)")
    init = Path(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init + f"\nset num_threads=1\nosdi '{model.OSDI}'\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")


def bias_parameters(corner, folder):
    """The model's bias fitted at a corner from the bias and DAC fixture, on the nominal die."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corners.header(corner))
    netlist = folder / "cells.spice"
    for path in CELLS:
        if not path.is_file():
            raise YieldError(f"{path} not found (make netlist core)")
    netlist.write_text("\n".join(path.read_text() for path in CELLS))
    bench = model.bias_fixture(folder, folder, header, netlist)
    points = model.bias_points()
    readings = bench.measure(points)
    found = model.fit_bias(points, [r.i_vcco for r in readings])
    found.update(viref=float(np.mean([r.v_iref for r in readings])))
    return found


MODEL_DECK = """* bayneut_bias at 27 C against code and supply
{card}
vcc vcc 0 dc 1.1
vcp vcc cp dc 0
vcn vcc cn dc 0
iiref vcc iref dc 100u
vbo vbo 0 dc 0.9
vbd vbd 0 dc 0.9
{codes}
nbias d3 d2 d1 d0 iref vcc cp cn vbo vbd 0 bias
.temp 27
.control
{points}
.endc
.end
"""


def model_table(parameters, folder, env):
    """I(VCCO) of the compiled model (16 codes, 3 supplies) in A, from one ngspice run."""
    card = model.model_card("bias", "bayneut_bias", parameters)
    codes = "\n".join(f"vd{k} d{k} 0 dc 0" for k in range(trim.BITS))
    supplies = (trim.TRIM_VDD, *SUPPLIES)
    points = []
    for vdd in supplies:
        for code in range(1 << trim.BITS):
            points += [f"alter @vcc[dc] = {vdd:g}"] + [f"alter @vd{k}[dc] = {vdd * (code >> k & 1):g}" for k in range(trim.BITS)]
            points += ["op", f"let iq = i(vcp) + i(vcn)", f'echo "iq_{code}_{round(vdd * 1000)} = $&iq"']
    deck = folder / "bias_model.sp"
    deck.write_text(MODEL_DECK.format(card=card, codes=codes, points="\n".join(points)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=env, timeout=600)
    (folder / "bias_model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|error:", done.stdout + done.stderr):
        raise YieldError(f"ngspice failed on {deck}")
    values = dict(re.findall(r"(?m)^(iq_\d+_\d+) = (\S+)$", done.stdout))
    table = {}
    for vdd in supplies:
        for code in range(1 << trim.BITS):
            key = f"iq_{code}_{round(vdd * 1000)}"
            if key not in values:
                raise YieldError(f"{deck}: no {key}")
            table[(code, vdd)] = float(values[key])
    return table


def dies(table, spread, rng):
    """Code and iq_err_pct at each supply end for DIES dies.

    Each die is the corner's table with its own current at code 1000, its own error on each
    bit's current and its own slope against supply, each drawn from the spread.
    """
    nominal = table[(8, trim.TRIM_VDD)]
    results = []
    for _ in range(DIES):
        x = rng.normal(*spread.current)
        errors = [rng.normal(0, sigma) / (1 << k) for k, sigma in enumerate(spread.bits)]
        slope = rng.normal(0, spread.supply)

        def current(code, vdd):
            base = table[(0, vdd)]
            bits = sum((table[(1 << k, vdd)] - base) * (1 + errors[k]) for k in range(trim.BITS) if code >> k & 1)
            return (base + bits) * (1 + slope / 100 * (vdd - trim.TRIM_VDD) / (SUPPLIES[1] - SUPPLIES[0]))

        scale = trim.I_TARGET * (1 + x / 100) / nominal
        code, _ = trim.search(lambda c: scale * current(c, trim.TRIM_VDD))
        results.append((x, code, [trim.iq_err_pct(scale * current(code, v)) for v in SUPPLIES]))
    return results


def write_record(rows, histogram, spreads, command):
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["Record: trim yield on the model", "===============================", "",
             f"{DIES} dies a corner, each the Verilog-A model's bias at that corner with its current at code 1000, "
             "the error of each bit's current and its slope against supply drawn from normal spreads, trimmed at "
             "27 C and 1.1 V by the product's four-step search, then read at both supply ends. A die passes at a "
             f"supply end when its current is within {LIMIT_PCT:g} % of 18 mA.",
             "", "This record is generated by ``python -m bayneut.trimyield``. Run the command again to renew it "
             "rather than edit it.", "",
             f":Command: ``{command}``", f":Dies: {DIES} a corner, numpy seed {SEED}",
             ":Spread: in doc/records/mc.rst, the current from the mean and sigma of iq_pre_err_pct at 27 C at the "
             f"corner, the bits from the sigma of bit0_lsb to bit3_lsb in the table {BITS_PLACE}, the supply slope "
             f"from the sigma of iq_dvdd_pct in the table {SUPPLY_PLACE}",
             ":Model: bias fitted at each corner from the bias and DAC fixture of the model bench, on the nominal die, "
             "extracted core", f":Date: {when}", "",
             ".. list-table:: Share within 4 %", "   :header-rows: 1", "",
             "   * - corner", "     - spread mean %", "     - spread sigma %"]
    lines += ["     - bit sigma LSB", "     - supply sigma %"]
    lines += [f"     - {v:g} V" for v in SUPPLIES] + ["     - worst iq_err_pct"]
    for corner, shares, worst in rows:
        mean, sigma = spreads[corner].current
        lines += [f"   * - {corner}", f"     - {mean:g}", f"     - {sigma:g}",
                  "     - " + " ".join(f"{s:g}" for s in spreads[corner].bits), f"     - {spreads[corner].supply:g}"]
        lines += [f"     - {share:.1f} %" for share in shares] + [f"     - {worst:.2f}"]
    lines += ["", ".. list-table:: Trimmed codes (dies a code)", "   :header-rows: 1", "", "   * - corner"]
    lines += [f"     - {code}" for code in range(1 << trim.BITS)]
    for corner, counts in histogram.items():
        lines += [f"   * - {corner}"] + [f"     - {count}" for count in counts]
    RECORD.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bayneut.trimyield",
                                     description="Trim 200 model dies a corner and record the share within 4 %.")
    parser.parse_args(argv)
    try:
        if not MC_RECORD.is_file():
            raise YieldError(f"{MC_RECORD} not found")
        text = MC_RECORD.read_text()
        env = environment(OUT)
        os.environ.update(SPICE_USERINIT_DIR=env["SPICE_USERINIT_DIR"], PDK=env["PDK"])
        rng = np.random.default_rng(SEED)
        rows, histogram, spreads = [], {}, {}
        for corner in TRIM_CORNERS:
            # Fit the bias at the corner
            print(f"yield: {corner}: bias fixture", flush=True)
            spreads[corner] = read_die_spread(text, corner)
            folder = OUT / corner
            parameters = bias_parameters(corner, folder)

            # Trim the dies on the model
            print(f"yield: {corner}: {DIES} dies on the model", flush=True)
            table = model_table(parameters, folder, env)
            results = dies(table, spreads[corner], rng)
            shares = [100 * np.mean([errors[k] <= LIMIT_PCT for _, _, errors in results]) for k in range(len(SUPPLIES))]
            worst = max(max(errors) for _, _, errors in results)
            rows.append((corner, shares, worst))
            histogram[corner] = np.bincount([code for _, code, _ in results], minlength=1 << trim.BITS).tolist()
            print(f"yield: {corner}: within {LIMIT_PCT:g} %: " +
                  ", ".join(f"{s:.1f} % at {v:g} V" for s, v in zip(shares, SUPPLIES)) + f"; worst {worst:.2f} %", flush=True)
        write_record(rows, histogram, spreads, "make yield")
    except (YieldError, model.ModelError, trim.BenchError, ValueError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    print(f"yield: wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
