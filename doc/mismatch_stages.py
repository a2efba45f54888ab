#!/usr/bin/env python3
"""Markdown tables of the stage and comparator scatter over fixed mismatch seeds, from the logs
of `adc_bench.py --characterise-only --seed N` (make mismatch-stages)."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import scatter  # noqa: E402

STAGES = range(1, 8)
TRIPS = [f"t{k}{side}" for k in STAGES for side in "ul"] + [f"f{i}" for i in range(1, 8)]


def dynamics_names(k):
    """Stage k's figures from the stage-dynamics decks (the stage driven alone)."""
    return [f"alone_gain{k}", f"h3_{k}_per_v2", f"eps{k}_pct", f"settle{k}_pct"]


def row(k, result, names, digits):
    """One stage's table row: each figure's mean, sigma and the seed furthest out."""
    cells = []
    for name, places in zip(names, digits):
        mean, sigma, furthest = result[name]
        cells.append(f"{mean:.{places}f} +- {sigma:.{places}f} ({furthest})")
    return f"| {k} | " + " | ".join(cells) + " |"


def main(paths):
    if not paths:
        raise SystemExit("mismatch_stages: no logs given")
    names = ([f"gain{k}" for k in STAGES] + [f"dplus{k}_mv" for k in STAGES] + [f"dminus{k}_mv" for k in STAGES]
             + [f"holdcm{k}_mv" for k in STAGES] + [f"trip_{t}_mv" for t in TRIPS]
             + [name for k in STAGES for name in dynamics_names(k)])
    runs = {}
    for path in paths:
        seed = re.search(r"seed(\d+)", Path(path).name)
        if not seed:
            raise SystemExit(f"mismatch_stages: {path} names no seed")
        runs[int(seed[1])] = scatter.read_figures(path, names)
    result = scatter.scatter(runs)
    print(f"Seeds {', '.join(str(s) for s in sorted(runs))}: mean and sample sigma, and the seed furthest out.\n")
    print("| stage | G | D+ (mV) | D- (mV) | code-0 hold level (mV) |")
    print("|---|---|---|---|---|")
    for k in STAGES:
        print(row(k, result, [f"gain{k}", f"dplus{k}_mv", f"dminus{k}_mv", f"holdcm{k}_mv"], (4, 1, 1, 1)))
    print("\nEach stage driven alone (the stage-dynamics decks):\n")
    print("| stage | G alone | h3 (1/V^2) | memory (%) | settling error (%) |")
    print("|---|---|---|---|---|")
    for k in STAGES:
        print(row(k, result, dynamics_names(k), (4, 3, 3, 3)))
    print("\n| comparator | trip point (mV) | sigma (mV) | seed furthest out |")
    print("|---|---|---|---|")
    for trip in TRIPS:
        mean, sigma, furthest = result[f"trip_{trip}_mv"]
        print(f"| {trip} | {mean:.1f} | {sigma:.2f} | {furthest} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"mismatch_stages: {error}")
