#!/usr/bin/env python3
"""Run records"""
import argparse
import datetime
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
CONFIGS = (ROOT / "signoff" / "bayneut.limits.toml", ROOT / "signoff" / "bayneut.toml")

# Blocks that each bench shows
BLOCKS = {"sp": "driver, output stage", "dc": "bias", "codestep": "trim DAC", "det": "detector",
          "trim": "bias, trim DAC", "cmkick": "driver, output stage", "compress": "output stage"}

FIGURE = re.compile(r"(?m)^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")
SWEEP = re.compile(r"(?m)^step: pin (\S+) dBm, pout (\S+) dBm, compression (\S+) dB, vce peak (\S+) V, "
                   r"moved (\S+) dB in the last ns\s*$")
STEP = re.compile(r"(?m)^\s*step (\d): code ([01]{4})\s+I\(VCCO\) (\S+) mA\s+compare ([01])\s*$")


class RecordError(RuntimeError):
    """A run folder that is missing or can't be read."""


# Configuration

def load_rows():
    """Row name -> its [[spec]] entry, from the locked limits and the project's configuration."""
    rows, corners = {}, []
    for path in CONFIGS:
        data = tomllib.loads(path.read_text())
        rows.update((row["name"], row) for row in data.get("spec", []))
        corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, corners


ROWS, CORNERS = load_rows()
BY_ABOUT = {row.get("about", name): name for name, row in ROWS.items()}


# Run folders

class Run:
    """One signoff run: its bench, corner, conditions, sample and printed figures."""

    def __init__(self, bench, folder):
        self.bench, self.folder = bench, folder
        self.corner, self.conditions, self.sample = split_name(folder.name)
        log = folder / "run.log" if (folder / "run.log").is_file() else folder / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        self.values = {}
        for name, word in FIGURE.findall(text):
            try:
                self.values.setdefault(name, []).append(float(word))
            except ValueError:
                continue
        self.missing = []

    @property
    def stopped(self):
        return not self.values or bool(self.missing)

    @property
    def where(self):
        words = [self.corner] + [f"{name}={value}" for name, value in self.conditions.items()]
        return " ".join(words)

    def value(self, name):
        found = self.values.get(name)
        return found[-1] if found else None


def split_name(name):
    """(corner, {condition: value}, sample) from a run folder's name such as tt_temp_27_vdd_1.045_sample_7."""
    known = [corner for corner in CORNERS if name == corner or name.startswith(corner + "_")]
    if not known:
        raise RecordError(f"run folder {name}: no known corner ({', '.join(CORNERS)})")
    corner = max(known, key=len)
    rest = name[len(corner):]

    # Split the name and value pairs
    pairs = re.findall(r"_([a-z][a-z0-9_]*?)_(-?[0-9][0-9.]*(?:e[-+]?[0-9]+)?)(?=_|$)", rest)
    if "".join(f"_{key}_{value}" for key, value in pairs) != rest:
        raise RecordError(f"run folder {name}: can't read its conditions")
    conditions = dict(pairs)
    sample = conditions.pop("sample", None)
    return corner, conditions, None if sample is None else int(sample)


class Result:
    """The out folder of one `signoff sim`: its runs, rows, command and date."""

    def __init__(self, folder):
        self.folder = Path(folder)
        spec = self.folder / "spec"
        table, values = spec / "table.md", spec / "values.csv"
        if not table.is_file() or not values.is_file():
            raise RecordError(f"{self.folder}: no spec/table.md or spec/values.csv; did signoff sim finish?")

        # Read the rows
        self.rows = []
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
            if len(cells) == 8:
                self.rows.append(dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest", "status"), cells)))
        kinds = {line.rsplit(",", 1)[-1].strip() for line in values.read_text().splitlines()[1:] if line.strip()}
        self.netlist = ", ".join(sorted(kinds)) or "none"

        # Collect the runs
        self.runs = [Run(bench.name, run) for bench in sorted(spec.iterdir()) if bench.is_dir()
                     for run in sorted(bench.iterdir()) if run.is_dir()]
        if not self.runs:
            raise RecordError(f"{self.folder}: no runs under spec/")
        command = self.folder / "command.txt"
        self.command = command.read_text().strip() if command.is_file() else "(not kept)"
        stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
        self.date = stamp.strftime("%Y-%m-%d %H:%M UTC")

    def corners(self):
        return list(dict.fromkeys(run.corner for run in sorted(self.runs, key=order)))


# reStructuredText

def number(value, digits=4):
    if value is None:
        return ""
    if isinstance(value, int) or float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def table(header, rows, title=None):
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + (str(row[0]) or " "))
        lines += [f"     - {str(cell) or ' '}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def heading(text, mark="="):
    return f"{text}\n{mark * len(text)}\n"


def netlist_words(config=Path("signoff/bayneut.toml")):
    """Which leaf cells the runs took from a layout's extraction, read from the configuration.

    signoff's values.csv names every netlist "schematic" in a models configuration, so the
    record says what the configuration gives instead.
    """
    data = tomllib.loads(config.read_text())
    drawn = [c["name"] for c in data.get("cell", []) if c.get("layout") or c.get("extracted")]
    others = [c for c in data["library"]["cells"] if c not in drawn]
    if not drawn:
        return "schematic (leaf cells from their xschem schematics, with estimated wire loads)"
    return (f"extracted {', '.join(drawn)} (from its layout); {', '.join(others)} from their xschem schematics "
            "with estimated wire loads")


def preamble(title, target, results, text):
    corners = list(dict.fromkeys(corner for result in results for corner in result.corners()))
    lines = [heading(title), text, "",
             "This record is generated by ``scripts/records.py`` from the runs below. Run the "
             "command again to renew it rather than edit it.", "",
             f":Command: ``{target}``"]
    lines += [f":Run: ``{result.command}``" for result in results]
    lines += [f":Corners: {', '.join(corners)}",
              f":Netlist: {netlist_words()}",
              f":Date: {max(result.date for result in results)}", ""]
    return "\n".join(lines) + "\n"


def rows_table(result, title="Rows", sampled=False):
    """signoff's verdict on each row, or on the rows with mismatch samples alone."""
    body = [[BY_ABOUT.get(row["about"], row["about"]), row["limit"], f"{row['worst']} {row['unit']}".strip(),
             row["where"], row["least"], row["greatest"], row["status"]] for row in result.rows
            if not sampled or ROWS.get(BY_ABOUT.get(row["about"]), {}).get("samples")]
    return table(["row", "limit", "worst", "where", "least", "greatest", "signoff"], body, title)


def write(name, text):
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / name
    path.write_text(text)
    print(f"records: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def order(run):
    corner = CORNERS.index(run.corner) if run.corner in CORNERS else len(CORNERS)
    return corner, sorted(run.conditions.items()), run.sample or 0


def mark_missing(results):
    """Note in each run the figures that its bench prints elsewhere in these results but it did not."""
    runs = [run for result in results for run in result.runs]
    for bench in {run.bench for run in runs}:
        printed = [run for run in runs if run.bench == bench]
        names = set().union(*(run.values for run in printed))
        for run in printed:
            run.missing = sorted(names - set(run.values))


def figures_by_where(runs):
    """A table of every figure (rows) at every place (columns), for runs of one bench."""
    runs = sorted(runs, key=order)
    names = list(dict.fromkeys(name for run in runs for name in run.values))
    body = []
    for name in names:
        cells = []
        for run in runs:
            found = run.values.get(name, [])
            cells.append(" / ".join(number(value) for value in found) if found else "not printed")
        body.append([name, *cells])
    return ["figure", *(run.where for run in runs)], body


# Records

def corners(args):
    result = Result(args.folder)
    mark_missing([result])
    text = preamble("Record: every bench at every corner", "make corners", [result],
                    "Every bench runs once at each locked corner on the nominal die, which is "
                    "trimmed at 27 C and 1.1 V and then measured at the corner. Rows with "
                    "mismatch samples are left out here (``make mc`` has them).")
    text += "\n" + heading("Rows", "-") + "\n" + rows_table(result) + "\n"
    for bench in dict.fromkeys(run.bench for run in result.runs):
        runs = [run for run in result.runs if run.bench == bench]
        print(f"records: {bench}, {len(runs)} runs, {sum(run.stopped for run in runs)} stopped")
        text += heading(f"{bench} ({BLOCKS.get(bench, 'whole amplifier')})", "-") + "\n"
        text += table(*figures_by_where(runs)) + "\n"
    write("corners.rst", text)


def spread(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
    return min(values), max(values), mean, sigma


def mc(args):
    results = [Result(folder) for folder in args.folders]
    mark_missing(results)
    text = preamble("Record: mismatch dies", "make mc", results,
                    "Each die is signoff's fixed-seed mismatch sample of the same number. The "
                    "S-parameters are taken at tt, slow, fast and skew_under at each wiring scale "
                    "that a row names there, and the trim at tt, slow, fast and skew_under, each die "
                    "at the code that its own trim gives at 27 C and 1.1 V. The idle currents are "
                    "taken at slow_cold, where the bias has the least headroom, and the DAC's steps "
                    "at tt.")
    for result in results:
        text += "\n" + rows_table(result, f"Rows ({result.command.split()[3]})", sampled=True) + "\n"

        # Group the samples by place
        groups = {}
        for run in sorted(result.runs, key=order):
            if run.sample is not None:
                groups.setdefault((run.bench, run.corner, tuple(sorted(run.conditions.items()))), []).append(run)
        for (bench, corner, conditions), runs in groups.items():
            where = " ".join([corner, *(f"{name}={value}" for name, value in conditions)])
            stopped = [run.sample for run in runs if run.stopped]
            print(f"records: {bench} at {where}: {len(runs)} dies, {len(stopped)} stopped")
            text += heading(f"{bench} at {where}, {len(runs)} dies", "-") + "\n"
            if stopped:
                text += f"Dies that printed no figure: {', '.join(map(str, sorted(stopped)))}.\n\n"
            body = []
            for name in dict.fromkeys(name for run in runs for name in run.values):
                values = [run.value(name) for run in runs if run.value(name) is not None]
                low, high, mean, sigma = spread(values)
                body.append([name, len(values), number(low), number(high), number(mean), number(sigma, 3)])
            text += table(["figure", "dies", "min", "max", "mean", "sigma"], body) + "\n"
    write("mc.rst", text)


def trim(args):
    result = Result(args.folder)
    runs = sorted((run for run in result.runs if run.bench == "trim" and run.sample == args.die),
                  key=lambda run: float(run.conditions.get("vdd", 1.1)))
    if not runs:
        raise RecordError(f"{args.folder}: no trim run of die {args.die}")

    # Read each run's search, which must be the same die's
    searches = []
    for run in runs:
        report = run.folder / "trim_report.txt"
        steps = STEP.findall(report.read_text()) if report.is_file() else []
        if len(steps) != 4:
            raise RecordError(f"{report}: expected four search steps, found {len(steps)}")
        searches.append(steps)
    codes = {tuple((code, compare) for _, code, _, compare in steps) for steps in searches}
    if len(codes) != 1:
        raise RecordError(f"die {args.die}: the runs at {', '.join(run.where for run in runs)} searched differently")
    steps = searches[0]

    # Check the printed code against the search
    kept = 0
    for _, code, _, compare in steps:
        kept = int(code, 2) if compare == "1" else kept
    if any(run.value("code") != kept for run in runs):
        raise RecordError(f"die {args.die}: the search keeps code {kept:04b}, but the runs print "
                          f"{', '.join(number(run.value('code')) for run in runs)}")

    # Print the search
    print(f"die {args.die}, tt, trimmed at 27 C and 1.1 V (compare = I(VCCO) <= 18.24 mA)")
    for step, code, current, compare in steps:
        print(f"  step {step}: code {code}  I(VCCO) {float(current):.4f} mA  compare {compare}")
    final = kept
    print(f"  final code {final:04b} ({final})")
    for run in runs:
        vdd = run.conditions.get("vdd", "1.1")
        print(f"  iq_err_pct at {vdd} V: {run.value('iq_err_pct'):.4f} (I(VCCO) {run.value('iq_ma'):.4f} mA)")

    # Write the record
    text = preamble(f"Record: trim of mismatch die {args.die}", f"make trim DIE={args.die}", [result],
                    f"The product's trim runs on mismatch die {args.die} (signoff's sample {args.die}) "
                    "at tt, 27 C and 1.1 V with RF idle: a four-step binary search of D[3:0], MSB first "
                    "from 0000, that keeps each bit while I(VCCO) <= 18.24 mA. The trimmed code is then "
                    "measured at each supply end. Every run repeats the same search on the same die.")
    text += "\n" + heading("Search", "-") + "\n"
    text += table(["step", "code", "I(VCCO) (mA)", "compare"],
                  [[step, code, f"{float(current):.4f}", compare] for step, code, current, compare in steps]) + "\n"
    text += f"The final code is {final:04b} ({final}).\n\n"
    text += heading("Trimmed current", "-") + "\n"
    text += table(["supply (V)", "I(VCCO) (mA)", "iq_err_pct (%)", "iq_pre_err_pct (%)", "iq_drift_pct (%)"],
                  [[run.conditions.get("vdd", "1.1"), number(run.value("iq_ma"), 5), number(run.value("iq_err_pct")),
                    number(run.value("iq_pre_err_pct")), number(run.value("iq_drift_pct"))] for run in runs]) + "\n"
    write(f"trim_die{args.die}.rst", text)


def compress(args):
    result = Result(args.folder)
    runs = sorted((run for run in result.runs if run.bench == "compress"), key=order)
    if not runs:
        raise RecordError(f"{args.folder}: no compress run")
    mark_missing([result])
    text = preamble("Record: compression at 79 GHz", "make compress", [result],
                    "The compress bench drives RFIN with a 79 GHz tone at the die's trimmed code. One "
                    "transient holds the input power at seven levels, 2 and 1 dB below, at, and 1, 2, 4 "
                    "and 6 dB above the level that gives 2 dBm out in small signal, the first for 45 ns "
                    "from rest and each step after it for 60 ns, so that the bias loop and the pair's "
                    "self-heating settle. Output power is the fundamental at RFOUT over the last 40 "
                    "cycles of each level, and the bench fails a level read for a figure whose output "
                    "moved by more than 0.002 dB over its last ns. The peak collector voltage is the "
                    "highest of the output pair's collectors (cp, cn) over the same 40 cycles.")
    text += "\n" + heading("Figures", "-") + "\n" + table(*figures_by_where(runs)) + "\n"

    # Each run's sweep, or why it stopped
    for run in runs:
        print(f"records: compress at {run.where}, {'stopped' if run.stopped else 'done'}")
        text += heading(f"Sweep at {run.where}", "-") + "\n"
        log = run.folder / "run.log"
        steps = SWEEP.findall(log.read_text(errors="replace")) if log.is_file() else []
        if steps:
            text += table(["input (dBm)", "output (dBm)", "compression (dB)", "peak Vce (V)",
                           "moved in the last ns (dB)"],
                          [[number(float(value)) for value in step] for step in steps]) + "\n"
        if run.stopped:
            text += f"The run stopped: {stop_reason(run)}\n\n"
    write("compress.rst", text)


def stop_reason(run):
    """The bench's own last words before it stopped, or the log's last line."""
    log = run.folder / "run.log" if (run.folder / "run.log").is_file() else run.folder / "command.log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()] if log.is_file() else []
    said = [line for line in lines if line.startswith(f"{run.bench}:") or re.match(r"(?i)error", line)]
    return (said or lines or ["no log"])[-1]


def crossings(args):
    results = []
    for item in args.crossings:
        name, _, folder = item.partition("=")
        results.append((name, Result(folder)))
    mark_missing([result for _, result in results])
    text = preamble("Record: crossings", "make crossings", [result for _, result in results],
                    "Each block's shortest bench runs once at the crossings of the specification's "
                    "ranges: slow and cold (ss, wcs, 1.045 V, -40 C), fast and hot at the low supply "
                    "(the fast corner's models at 1.045 V and 125 C), and the lumped passives at "
                    "Q = 13.5 and 16.5 (``passive_q``) against the tt, slow and fast transistors. "
                    "The die is trimmed at 27 C and 1.1 V first, as it ships. Rows that the "
                    "specification binds only at tt are judged here as well, for information.")

    # Block per bench
    benches = list(dict.fromkeys(run.bench for _, result in results for run in result.runs))
    text += "\n" + table(["bench", "block"], [[bench, BLOCKS.get(bench, "")] for bench in benches], "Benches") + "\n"

    # Summarise misses and stops
    summary = []
    for name, result in results:
        for row in result.rows:
            row_name = BY_ABOUT.get(row["about"], row["about"])
            spec = ROWS.get(row_name, {})
            if row["status"].startswith("met") or spec.get("stretch"):
                continue
            bench = spec.get("figure", ".").split(".")[0]
            scope = ", ".join(spec["corners"]) if spec.get("corners") else "every corner"
            summary.append([name, BLOCKS.get(bench, bench), row_name, scope, row["limit"],
                            f"{row['worst']} {row['unit']}".strip(), row["where"], row["status"]])
        for run in result.runs:
            if run.stopped:
                why = stop_reason(run)
                summary.append([name, BLOCKS.get(run.bench, run.bench), f"{run.bench} stopped", "", "",
                                f"printed no {', '.join(run.missing) or 'figure'}", run.where, why])
    print(f"records: {len(summary)} misses or stops over {len(results)} crossings")
    text += heading("Misses and stops", "-") + "\n"
    if summary:
        text += table(["crossing", "block", "row", "bound", "limit", "worst", "where", "signoff"], summary) + "\n"
    else:
        text += "Every binding row was met and every bench ran at every crossing.\n\n"
    stretch = [[name, row_name, row["limit"], f"{row['worst']} {row['unit']}".strip(), row["where"]]
               for name, result in results for row in result.rows
               for row_name in [BY_ABOUT.get(row["about"], row["about"])]
               if ROWS.get(row_name, {}).get("stretch") and row["status"].startswith("missed")]
    if stretch:
        text += table(["crossing", "stretch row missed", "limit", "worst", "where"], stretch) + "\n"

    # List every figure
    for name, result in results:
        text += heading(f"Crossing {name}", "-") + "\n"
        text += f"Run: ``{result.command}``\n\n" + rows_table(result) + "\n"
        for bench in dict.fromkeys(run.bench for run in result.runs):
            runs = [run for run in result.runs if run.bench == bench]
            text += table(*figures_by_where(runs), f"{bench} ({BLOCKS.get(bench, '')})") + "\n"
    write("crossings.rst", text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/records.py",
                                     description="Write the records under doc/records/ from signoff sim's out folders.")
    commands = parser.add_subparsers(dest="record", required=True)
    one = commands.add_parser("corners", help="every bench at every corner")
    one.add_argument("folder")
    one.set_defaults(run=corners)
    one = commands.add_parser("mc", help="the mismatch dies' spreads")
    one.add_argument("folders", nargs="+")
    one.set_defaults(run=mc)
    one = commands.add_parser("trim", help="one die's trim search")
    one.add_argument("folder")
    one.add_argument("--die", type=int, required=True)
    one.set_defaults(run=trim)
    one = commands.add_parser("compress", help="the P1dB sweeps")
    one.add_argument("folder")
    one.set_defaults(run=compress)
    one = commands.add_parser("crossings", help="the crossing runs, each as NAME=FOLDER")
    one.add_argument("crossings", nargs="+")
    one.set_defaults(run=crossings)
    args = parser.parse_args(argv)

    try:
        args.run(args)
    except (RecordError, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
