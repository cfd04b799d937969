#!/usr/bin/env python3
# ----------------------------------------------------------------------
# results_table.py   README results table from a signoff run
# ----------------------------------------------------------------------
"""Prints the README's results table from the values.csv and report.json
that a signoff run leaves in its output folder."""
import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

CORNERS = ("typ", "slow_cold", "fast_hot")


def limit(row):
    parts = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    return ", ".join(parts) + f" {row.get('unit', '')}".rstrip()


def _within(row, value):
    return row.get("min", -1e300) <= value <= row.get("max", 1e300)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/signoff/lazyslope")
    folder = Path(parser.parse_args().out)
    rows = tomllib.loads(Path("signoff/lazyslope.limits.toml").read_text())["spec"]
    values = {}
    with open(folder / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            values.setdefault((entry["row"], entry["where"].split(" ")[0].rstrip(",")), []).append(float(entry["value"]))
    report = json.loads((folder / "report.json").read_text())
    status = {}
    for check in report["checks"].values():
        for item in check["items"]:
            status[item["name"]] = "pending" if "pending" in item else item["status"]
    print("| Row | Limit | typ | slow_cold | fast_hot | Status |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:g}")
            elif row.get("statistic") == "3sigma":
                cells.append(f"{min(found):.1f} to {max(found):.1f} (mean and 3 sigma, {row['samples']} samples)")
            else:
                cells.append(f"{min(found):g} to {max(found):g} ({len(found)} samples)")
        state = {"pass": "met", "fail": "missed"}.get(status.get(row["name"]), status.get(row["name"], "not run"))
        if row.get("stretch"):
            measured = [value for corner in CORNERS for value in values.get((row["name"], corner), [])]
            state = "stretch, " + ("met" if measured and all(_within(row, value) for value in measured) else "not met")
        print(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {state} |")


if __name__ == "__main__":
    sys.exit(main())
