"""Measurements on whole-converter runs: stage fits from a calibration record, the correction
logic's arithmetic, and ngspice's wrdata tables."""

import numpy as np

from measure import weights


def read_table(path, names):
    """wrdata with one time column and vector names: returns time and one array a node."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no rows")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: a row has not {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    columns = [name.lower() for name in header]
    found = {}
    for name in names:
        key = f"v({name})".lower()
        if key not in columns:
            raise ValueError(f"{path}: no column {key}")
        found[name] = data[:, columns.index(key)]
    return data[:, 0], found


def kick_columns(codes, next_codes, k, least, record):
    """The two columns of the next stage's kick-back step, [d_next = +1] and [d_next = -1], after
    checking that the next codes match this stage's and hold each sign at least `least` times."""
    next_codes = np.asarray(next_codes)
    if next_codes.shape != codes.shape:
        raise ValueError(f"stage {k}: {next_codes.size} next-stage codes against {codes.size} codes")
    following = {code: int(np.sum(next_codes == code)) for code in (-1, 1)}
    if min(following.values()) < least:
        raise ValueError(f"stage {k + 1} saw too few of some code in the {record}: {following}")
    return [(next_codes == 1).astype(float), (next_codes == -1).astype(float)]


def fit_stage(inputs, residues, codes, k, next_codes=None):
    """Least squares of r = G v - D+ [d = +1] + D- [d = -1] + o over a calibration record. With
    the next stage's codes, two more terms take the step that its comparators' kick-back leaves
    on this residue: + e+ [d_next = +1] + e- [d_next = -1]."""
    codes = np.asarray(codes)
    counts = {code: int(np.sum(codes == code)) for code in (-1, 0, 1)}
    if min(counts.values()) < 3:
        raise ValueError(f"stage {k} saw too few of some code in the calibration: {counts}")
    up, down = (codes == 1).astype(float), (codes == -1).astype(float)
    columns = [inputs, -up, down, np.ones_like(inputs)]
    kicks = {}
    if next_codes is not None:
        kicks = dict(zip(("kick_plus", "kick_minus"), kick_columns(codes, next_codes, k, 3, "calibration")))
        kicks = separable_kicks(columns, kicks, codes)
        columns += list(kicks.values())
    matrix = np.column_stack(columns).astype(float)
    solution, *_ = np.linalg.lstsq(matrix, residues, rcond=None)
    gain, dplus, dminus, offset = map(float, solution[:4])
    misfit = float(np.max(np.abs(matrix @ solution - residues)))
    fit = {"gain": gain, "dplus": dplus, "dminus": dminus, "offset": offset, "misfit": misfit}
    if next_codes is not None:
        fit["kick_plus"], fit["kick_minus"] = 0.0, 0.0
        fit.update(zip(kicks, map(float, solution[4:])))
        fit["kicks_left_out"] = 2 - len(kicks)
    return fit


def separable_kicks(columns, kicks, codes, least=3):
    """The kick-back columns that the record can tell from this stage's own terms. A column that
    follows this stage's codes, within `least` conversions of being a function of them (in a
    record where each code -1 was followed by +1 and no other, say), has no step of its own to
    fit: least squares would split this stage's DAC step with it. Such a column is left out, its
    step stays in the DAC step as in the plain fit; so is the pair if together they leave the
    terms dependent."""
    classes = [(codes == code) for code in (-1, 0, 1)]
    unions = [sum(c for c, keep in zip(classes, mask) if keep) for mask in np.ndindex(2, 2, 2)]
    kept = {name: column for name, column in kicks.items()
            if min(int(np.sum(column != union)) for union in unions) >= least}
    if kept and np.linalg.matrix_rank(np.column_stack(columns + list(kept.values()))) < len(columns) + len(kept):
        return {}
    return kept


def fit_dynamics(inputs, residues, codes, previous, k, next_codes=None):
    """Least squares of r = u + h3 u^3 + eps r_prev + o, with u = G v - D+ [d = +1] + D- [d = -1],
    over a record of isolated conversions: the cubic acts on the residue after the DAC
    subtraction (the model's stage equation). With the next stage's codes, two more terms take
    the step that its comparators' kick-back leaves: + e+ [d_next = +1] + e- [d_next = -1]. A
    linear fit gives u; the cubic term is then fitted on that u, with every other term refitted."""
    inputs, residues, previous = (np.asarray(a, float) for a in (inputs, residues, previous))
    codes = np.asarray(codes)
    if not inputs.shape == residues.shape == previous.shape == codes.shape:
        raise ValueError(f"stage {k}: inputs, residues, previous residues and codes differ in length")
    counts = {code: int(np.sum(codes == code)) for code in (-1, 0, 1)}
    if min(counts.values()) < 3:
        raise ValueError(f"stage {k} saw too few of some code in the record: {counts}")
    up, down = (codes == 1).astype(float), (codes == -1).astype(float)
    base = [inputs, -up, down, np.ones_like(inputs), previous]
    if next_codes is not None:
        base += kick_columns(codes, next_codes, k, 2, "record")
    cubic = np.zeros_like(inputs)
    for _ in range(3):
        matrix = np.column_stack(base + [cubic])
        solution, *_ = np.linalg.lstsq(matrix, residues, rcond=None)
        gain, dplus, dminus = solution[:3]
        cubic = (gain * inputs - dplus * up + dminus * down) ** 3
    matrix = np.column_stack(base + [cubic])
    solution, *_ = np.linalg.lstsq(matrix, residues, rcond=None)
    names = ("gain", "dplus", "dminus", "offset", "eps") + (("kick_plus", "kick_minus") if next_codes is not None else ()) + ("h3",)
    fit = {name: float(value) for name, value in zip(names, solution)}
    fit["misfit"] = float(np.max(np.abs(matrix @ solution - residues)))
    return fit


def memory_pct(previous_a, previous_b, residue_a, residue_b):
    """Memory in percent: the change of a residue for the same input over the change of the
    residue before it."""
    step = previous_a - previous_b
    if abs(step) < 1e-6:
        raise ValueError("the previous residues do not differ: no memory can be read")
    return 100 * (residue_a - residue_b) / step


def settling_pct(fast, slow):
    """Settling error in percent: the residue at the run's rate against the same conversion held
    twice as long, relative to the latter."""
    if abs(slow) < 1e-6:
        raise ValueError("the settled residue is zero: no settling error can be read")
    return 100 * (fast - slow) / slow


def code0_common_mode(common_modes, codes, k):
    """Mean hold common mode of the conversions that left stage k at code 0."""
    common_modes, codes = np.asarray(common_modes, float), np.asarray(codes)
    if common_modes.shape != codes.shape:
        raise ValueError(f"stage {k}: {common_modes.size} common modes against {codes.size} codes")
    chosen = common_modes[codes == 0]
    if chosen.size < 3:
        raise ValueError(f"stage {k} held code 0 in {chosen.size} conversions, too few for its common mode")
    return float(np.mean(chosen))


def rtl_words(codes, counts, table):
    """The correction logic's arithmetic on the Q7.9 words: integer sum, Q8.9 saturation, rounding."""
    word = {name: weights.to_q79(value) for name, value in table.items()}
    signed = {name: value - 65536 if value & 0x8000 else value for name, value in word.items()}
    result = []
    for row, count in zip(codes, counts):
        total = signed["w0"] + (signed["wF"] * (2 * int(count) - 7) + 1) // 2
        for k, d in enumerate(row, 1):
            total += signed[f"w{k}p"] if d == 1 else -signed[f"w{k}m"] if d == -1 else 0
        total = max(-(1 << 17), min((1 << 17) - 1, total))
        result.append(max(0, min(127, (total + 256) // 512 + 64)))
    return result


def crossings(time, trace, level, rising):
    """Times at which a trace crosses a level in one direction, interpolated between points."""
    time, trace = np.asarray(time, float), np.asarray(trace, float)
    above = trace > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - trace[index]) / (trace[index + 1] - trace[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def nearest(edges, when, spread):
    """The edge closest to when, which must lie within spread of it."""
    if len(edges) == 0:
        raise ValueError("no edge in the record")
    edge = edges[np.argmin(np.abs(edges - when))]
    if abs(edge - when) > spread:
        raise ValueError(f"no edge within {spread:.3g} s of {when:.4g} s")
    return float(edge)
