#!/usr/bin/env python3
"""Write README's results table from a sign-off run's values.csv and the configuration's rows."""

import argparse
import csv
import datetime
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
START, END = "<!-- results start -->", "<!-- results end -->"
CORNERS = ["tt", "slow", "fast"]


def rows(config):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        found += rows(ROOT / path)
    return found + data.get("spec", [])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def worst(row, values):
    """The value furthest from the row's limit, and where it was taken."""
    if not values:
        return None
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda item: abs(item[0] - middle))


def table(config, values_csv, run):
    measured = {}
    with open(values_csv, newline="") as stream:
        for record in csv.DictReader(stream):
            measured.setdefault(record["row"], []).append((float(record["value"]), record["where"], record["netlist"]))
    pending = (ROOT / "signoff/pending").read_text()
    lines = ["| Row | Limit | Figure | Unit | Corner | From | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows(config):
        found = worst(row, measured.get(row["name"], []))
        listed = re.search(rf"^\S+:spec:{re.escape(row['name'])}\s", pending, re.M)
        if found is None:
            status = "stretch, not measured" if row.get("stretch") else "pending" if listed else "missed"
            lines.append(f"| {row['name']} | {limit(row)} | not measured | {row.get('unit', '')} | | | {status} |")
            continue
        value, where, netlist = found
        met = all(("min" not in row or number >= row["min"]) and ("max" not in row or number <= row["max"])
                  for number, _, _ in measured[row["name"]])
        missing = [corner for corner in row.get("corners", CORNERS)
                   if corner not in {place.split()[0] for _, place, _ in measured[row["name"]]}]
        status = "met" if met else "stretch, unmet" if row.get("stretch") else "pending" if listed else "missed"
        if missing and status == "met":
            status = f"met where measured; not measured at {', '.join(missing)}"
        source = "schematic" if netlist in ("schematic", "configured") else netlist
        figure = row.get("figure", "")
        if figure.startswith("training."):
            source = f"model from {source} decks"
        elif figure.startswith("lane.model_"):
            source = f"model against {source}"
        elif figure.startswith("logic."):
            source = "RTL in Icarus"
        lines.append(f"| {row['name']} | {limit(row)} | {value:.4g} | {row.get('unit', '')} | {where} | {source} | {status} |")
    return "\n".join([f"From `{run}`.", "", *lines])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/tx.toml")
    parser.add_argument("--values", default="build/signoff/tx/spec/values.csv")
    args = parser.parse_args()
    values = ROOT / args.values
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run = f"signoff run {args.config}, commit {commit or 'uncommitted'}, {stamp}"
    text = (ROOT / "README.md").read_text()
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    generated = "<!-- written by tools/results.py; do not edit by hand -->\n" + table(ROOT / args.config, values, run)
    (ROOT / "README.md").write_text(f"{head}{START}\n{generated}\n{END}{tail}")


if __name__ == "__main__":
    main()
