#!/usr/bin/env python3
"""Merge parallel MOS fingers of an extraction"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

# Magic extracts each finger of the bias mirrors as its own MOS (about 440 in the core),
# which makes every whole-circuit transient about ten times slower. Fingers with the same
# nets, model, w and l are one device with m copies, as in the schematic.
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)\s+(.*)$")
AREA_KEYS = ("ad", "as", "pd", "ps")

# The extraction names a net inside a schematic instance xbias_rc where the schematic's
# netlist has xbias.rc. Give it the schematic's name, so that a bench probes the same
# net on either netlist.
INNER = re.compile(r"(?<!\S)(x[a-z0-9]+)_(\w+)(?!\S)")

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise ValueError(f"merge_mos: can't read {text!r}")
    return float(found[1]) * UNITS[found[2]]


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        line = INNER.sub(r"\1.\2", line)
        hit = MOS.match(line)
        if not hit:
            out.append(line)
            continue

        # Group by nets, model and size
        name, d, g, s, b, model, rest = hit.groups()
        params = dict(p.split("=", 1) for p in rest.split())
        if "m" in params:
            raise ValueError(f"merge_mos: {name} already has m")
        key = (model, params["w"], params["l"], g, b, tuple(sorted((d, s))))
        if key not in groups:
            groups[key] = {"name": name, "nets": (d, g, s, b), "params": params, "sums": dict.fromkeys(AREA_KEYS, 0.0), "n": 0}
            out.append(key)
        group = groups[key]
        group["n"] += 1
        for k in AREA_KEYS:
            group["sums"][k] += number(params[k])

    # Write one device a group, its junctions the fingers' mean
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for k in AREA_KEYS:
            params[k] = f"{group['sums'][k] / group['n']:.6g}"
        params["m"] = str(group["n"])
        model = item[0]
        text.append(f"{group['name']} {' '.join(group['nets'])} {model} " + " ".join(f"{k}={v}" for k, v in params.items()))
    return text, sum(g["n"] for g in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_mos.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"merge_mos: {source} not found", file=sys.stderr)
        return 1
    try:
        text, fingers, devices = merge(source.read_text().splitlines())
    except (ValueError, KeyError) as e:
        print(f"merge_mos: {e}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text("\n".join(text) + "\n")
    print(f"merge_mos: {fingers} MOS fingers as {devices} devices in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
