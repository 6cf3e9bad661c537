#!/usr/bin/env python3
"""Crossings table for the documents, from the output of make crossings."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings" / "crossings.toml"
sys.path.insert(0, str(ROOT / "crossings"))
import run  # noqa: E402

# Bench figures that are no row of their own but that the crossings must show
FIGURES = {
    "comparator": [("offset_mv", "Comparator offset, no mismatch", "mV"),
                   ("decision_ns", "Comparator decision at 0.6 mV", "ns"),
                   ("handover_ns", "Comparator hand-over", "ns")],
    "convert": [("idle_power_uw", "Idle power in reset", "uW"),
                ("top_min_v", "Lowest top plate", "V"),
                ("top_max_v", "Highest top plate", "V")],
    "model": [("alpha", "Top-plate ratio alpha", ""),
              ("comp_noise_mv", "Comparator noise, .noise estimate", "mV")],
    "frames": [("top_min_v", "Lowest top plate, consecutive frames", "V"),
               ("top_max_v", "Highest top plate, consecutive frames", "V")],
    "sample": [("vds_max_v", "Largest bootstrap drain-source voltage", "V")],
}
SUMMARY = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")
PAIR = re.compile(r"^(\w+)=([-+0-9.eE]+|nan|inf)$")


class CrossingsError(Exception):
    pass


def load(path):
    """A configuration with its includes, as the rows and the corners of every file."""
    rows, corners = [], []
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if "include" in data:
        included_rows, included_corners = load(ROOT / data["include"])
        rows += included_rows
        corners += included_corners
    rows += data.get("spec", [])
    corners += data.get("corner", [])
    return rows, corners


def read_summaries(text):
    """Figures of each bench and corner, and the failures, from a signoff sim log."""
    figures, failures = {}, {}
    for line in text.splitlines():
        if line.startswith("row ") or line.startswith("Not a sign-off"):
            continue
        match = SUMMARY.match(line)
        if not match:
            continue
        bench, corner, rest = match.groups()
        pairs = [PAIR.match(item.strip()) for item in rest.split(",")]
        if pairs and all(pairs):
            figures[(bench, corner)] = {pair.group(1): float(pair.group(2)) for pair in pairs}
        else:
            failures[(bench, corner)] = rest.strip()
    return figures, failures


def read_values(path):
    """Row values at each corner from signoff's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingsError(f"{path}: not a values table")
        for record in reader:
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except ValueError:
                raise CrossingsError(f"{path}: no number in {record}") from None
    return values


def judge(row, value):
    """'met' or 'missed' for a row's value against its bounds."""
    if math.isnan(value):
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    if "min" in row and value < row["min"]:
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def number(value):
    return f"{value:.4g}"


def collect(folder, benches):
    """Figures, failures and row values of every bench folder."""
    figures, failures, values = {}, {}, {}
    for bench in benches:
        log = folder / f"{bench}.log"
        if not log.is_file():
            raise CrossingsError(f"{log} is missing, so {bench} was not run")
        found, failed = read_summaries(log.read_text(errors="replace"))
        figures.update(found)
        failures.update(failed)
        table = folder / bench / "spec" / "values.csv"
        if table.is_file():
            values.update(read_values(table))
    return figures, failures, values


def cell(bench, corner, value, figures, failures):
    if value is not None:
        return value
    if (bench, corner) in failures:
        return "failed"
    if (bench, corner) not in figures:
        return "not run"
    return "not printed"


def write(folder, out):
    rows, _corners = load(CONFIG)
    crossings = load_crossings()
    names = [corner["name"] for corner in crossings]
    commit = (folder / "commit.txt").read_text().strip()
    if not commit:
        raise CrossingsError(f"{folder}/commit.txt is empty")
    timing = dict(line.split() for line in (folder / "time.txt").read_text().splitlines() if line.strip())
    benches = [bench for bench, _jobs, _extra in run.BENCHES]
    figures, failures, values = collect(folder, benches)
    lines = []
    misses = []

    lines += ["# BOTAQ at the crossings", "",
              "The sign-off judges BOTAQ at three corners. This page holds the same benches at the eight",
              "crossings of the process, supply and temperature ranges that those corners leave out, each",
              "run once without mismatch (`make crossings`, configuration `crossings/crossings.toml`). VREF",
              "equals VDD at every crossing. The front end is its extracted layout, and the comparator and",
              "the drivers are their schematics.", "",
              f"This page was written by `doc/crossings.py` from the run at commit {commit}, which took",
              f"{int(timing['wall_s']) / 60:.1f} minutes of wall time and {int(timing['cpu_s']) / 60:.1f} CPU-minutes.", "",
              "| Crossing | Process | VDD (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    for corner in crossings:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} |")

    # Rows at each crossing
    lines += ["", "## Rows", "",
              "Each row of the sign-off, with its limit, at every crossing. A missed row is marked.", "",
              "| Row | Limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if "samples" in row or bench not in benches:
            continue
        cells = []
        for name in names:
            value = values.get((row["name"], name))
            if value is None:
                cells.append(cell(bench, name, None, figures, failures))
                misses.append(f"{row['name']} at {name}: {cells[-1]}")
                continue
            verdict = judge(row, value)
            cells.append(number(value) + (" missed" if verdict == "missed" else ""))
            if verdict == "missed" and not row.get("stretch"):
                misses.append(f"{row['name']} at {name}: {number(value)} against {limit_text(row)}")
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + " |")

    # Other figures
    lines += ["", "## Other figures", "", "| Figure | Unit | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for bench, entries in FIGURES.items():
        for figure, label, unit in entries:
            cells = []
            for name in names:
                value = figures.get((bench, name), {}).get(figure)
                cells.append(number(value) if value is not None else cell(bench, name, None, figures, failures))
            lines.append(f"| {label} ({bench}.{figure}) | {unit} | " + " | ".join(cells) + " |")

    # Failures and misses
    lines += ["", "## Misses and failures", ""]
    if not misses and not failures:
        lines.append("Every row above is met at every crossing, and no bench failed.")
    for miss in misses:
        lines.append(f"- {miss}")
    for (bench, corner), reason in sorted(failures.items()):
        lines.append(f"- {bench} at {corner} failed: {reason}")
    out.write_text("\n".join(lines) + "\n")
    return misses, failures


def load_crossings():
    with open(CONFIG, "rb") as handle:
        crossings = tomllib.load(handle).get("corner", [])
    if not crossings:
        raise CrossingsError(f"{CONFIG} adds no corner")
    return crossings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="the output folder of make crossings")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "crossings.md")
    arguments = parser.parse_args()
    misses, failures = write(arguments.folder, arguments.out)
    print(f"crossings: wrote {arguments.out} with {len(misses)} misses and {len(failures)} failed runs")


if __name__ == "__main__":
    try:
        main()
    except (CrossingsError, OSError, KeyError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
