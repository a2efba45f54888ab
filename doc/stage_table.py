#!/usr/bin/env python3
"""The stage characterisation table of doc/datasheet.md: one row a stage and figure, one column
a corner, from the whole-ADC bench's logs (its characterisation decks' printed figures)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.scatter import read_figures  # noqa: E402

STAGES = range(1, 8)
# printed name, heading, digits
FIGURES = [("gain{k}", "G", 3), ("dplus{k}_mv", "D+ (mV)", 1), ("dminus{k}_mv", "D- (mV)", 1),
           ("holdcm{k}_mv", "code-0 hold level (mV)", 1), ("h3_{k}_per_v2", "h3 (1/V^2)", 2),
           ("eps{k}_pct", "memory (%)", 3), ("settle{k}_pct", "settling error (%)", 2),
           ("headroom{k}_mv", "follower V_DS - V_DSAT (mV)", 0)]


def main(argv):
    """argv: CORNER=LOG ..."""
    if len(argv) < 2:
        raise SystemExit("usage: stage_table.py CORNER=COMMAND_LOG ...")
    corners = []
    for item in argv[1:]:
        corner, _, path = item.partition("=")
        if not corner or not path:
            raise SystemExit(f"stage_table: {item!r} is not CORNER=LOG")
        corners.append((corner, path))
    figures = {}
    for corner, path in corners:
        names = [name.format(k=k) for name, _, _ in FIGURES for k in STAGES
                 if not (name.startswith("headroom") and k == 1)]
        try:
            figures[corner] = read_figures(path, names)
        except ValueError as error:
            raise SystemExit(f"stage_table: {error}")
        # stage 1's headroom is printed only while its cell is the schematic
        try:
            figures[corner].update(read_figures(path, ["headroom1_mv"]))
        except ValueError:
            pass
    print("| stage | figure | " + " | ".join(corner for corner, _ in corners) + " |")
    print("|---|---|" + "---|" * len(corners))
    for k in STAGES:
        for name, heading, digits in FIGURES:
            key = name.format(k=k)
            cells = [f"{figures[c][key]:.{digits}f}" if key in figures[c] else "not read" for c, _ in corners]
            print(f"| {k} | {heading} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv)
