"""Mismatch scatter of the figures that several runs print as "name = number": per figure, the
mean and the sample standard deviation over the runs, and the run that lies furthest out."""

import math
import re

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_figures(path, names):
    """The named figures of one run's log; each must appear once, as a number."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match and match[1] in names:
                if match[1] in found:
                    raise ValueError(f"{path}: {match[1]} printed twice")
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    raise ValueError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def scatter(runs):
    """runs: {run name: {figure: value}}, every run with the same figures, at least two runs.
    Returns {figure: (mean, sigma, run furthest from the mean)}."""
    if len(runs) < 2:
        raise ValueError("a scatter needs at least two runs")
    figures = None
    for name, values in runs.items():
        if figures is None:
            figures = list(values)
        elif sorted(values) != sorted(figures):
            raise ValueError(f"run {name} has other figures than the first run")
    result = {}
    for figure in figures:
        values = {name: run[figure] for name, run in runs.items()}
        mean = sum(values.values()) / len(values)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values.values()) / (len(values) - 1))
        furthest = max(values, key=lambda name: abs(values[name] - mean))
        result[figure] = (mean, sigma, furthest)
    return result
