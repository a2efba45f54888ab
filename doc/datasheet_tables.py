#!/usr/bin/env python3
"""Per-corner tables for doc/datasheet.md from a sign-off run's spec/values.csv."""

import csv
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def read(path):
    figures = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            # a statistic row names its corner first: "tt, sigma of 30 samples"
            corner = entry["where"].split(",")[0].strip()
            if corner not in CORNERS:
                raise SystemExit(f"{path}: unknown corner {entry['where']!r} in row {entry['row']}")
            figures.setdefault(entry["row"], {}).setdefault(corner, []).append(
                (float(entry["value"]), entry["unit"], entry["netlist"]))
    if not figures:
        raise SystemExit(f"{path}: no figures")
    return figures


def cell(values):
    if not values:
        return ""
    numbers = [value for value, _, _ in values]
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: datasheet_tables.py VALUES_CSV ROW [ROW ...]")
    figures = read(argv[1])
    print("| row | unit | netlist | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row in argv[2:]:
        if row not in figures:
            raise SystemExit(f"{argv[1]}: no figures of row {row}")
        some = next(iter(figures[row].values()))[0]
        print(f"| {row} | {some[1]} | {some[2]} | " + " | ".join(cell(figures[row].get(c, [])) for c in CORNERS) + " |")


if __name__ == "__main__":
    main(sys.argv)
