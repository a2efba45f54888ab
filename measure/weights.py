"""Stage weights of the corrected sum from measured stage gains, DAC steps and offsets.

The stage equation is r_k = G_k * v_k - D_k(d_k) + o_k with D(+1) = D+, D(-1) = -D-, D(0) = 0,
so v_1 = sum_k (D_k(d_k) - o_k) / (G_1 ... G_k) + v_8 / (G_1 ... G_7), and the flash gives
v_8 = (count - 3.5) * step_F + centre_F. In output LSB:
w_k+ = D_k+ / P_k, w_k- = D_k- / P_k, w_F = step_F / P_7, w_0 = (centre_F / P_7 - sum o_k / P_k),
with P_k = G_1 ... G_k and every voltage divided by the LSB.

A step e_k(d_(k+1)) that the next stage's comparators leave on r_k as they decide (kick-back)
enters v_k as -e_k / P_k, so it moves the next stage's weights: w_(k+1)+ -= e_k+ / P_k and
w_(k+1)- += e_k- / P_k.
"""

import numpy as np

ORDER = ["w0"] + [f"w{k}p" for k in range(1, 8)] + [f"w{k}m" for k in range(1, 8)] + ["wF"]


def weights(stages, flash_step, flash_centre, lsb):
    """stages: seven dicts with gain, dplus, dminus, offset and, where measured, kick_plus and
    kick_minus (volts). Returns the 16 weights in LSB."""
    if len(stages) != 7:
        raise ValueError(f"seven stages are needed, got {len(stages)}")
    if lsb <= 0 or flash_step <= 0:
        raise ValueError("the LSB and the flash step must be positive")
    result, kick, product, offset = {}, {}, 1.0, 0.0
    for k, stage in enumerate(stages, 1):
        if not 1.0 < stage["gain"] < 2.2:
            raise ValueError(f"stage {k}: gain {stage['gain']:.3f} is not a residue gain")
        if stage["dplus"] <= 0 or stage["dminus"] <= 0:
            raise ValueError(f"stage {k}: a DAC step has the wrong sign ({stage['dplus']:.4f}, {stage['dminus']:.4f})")
        product *= stage["gain"]
        result[f"w{k}p"] = stage["dplus"] / product / lsb
        result[f"w{k}m"] = stage["dminus"] / product / lsb
        offset -= stage["offset"] / product / lsb
        if k < 7 and "kick_plus" in stage:
            kick[f"w{k + 1}p"] = -stage["kick_plus"] / product / lsb
            kick[f"w{k + 1}m"] = stage["kick_minus"] / product / lsb
    for name, step in kick.items():
        result[name] += step
    result["wF"] = flash_step / product / lsb
    result["w0"] = offset + flash_centre / product / lsb
    return {name: result[name] for name in ORDER}


def correct(decisions, flash_counts, table):
    """The corrected sum y (LSB) of the RTL, in floating point: decisions is (samples, 7) of -1, 0, +1."""
    d = np.asarray(decisions)
    y = np.full(d.shape[0], table["w0"], dtype=float)
    for k in range(1, 8):
        y += table[f"w{k}p"] * (d[:, k - 1] == 1) - table[f"w{k}m"] * (d[:, k - 1] == -1)
    return y + table["wF"] * (np.asarray(flash_counts) - 3.5)


def to_q79(value):
    word = int(round(value * 512))
    if not -32768 <= word <= 32767:
        raise ValueError(f"weight {value:.3f} LSB does not fit Q7.9")
    return word & 0xFFFF


def write_hex(table, path):
    with open(path, "w") as handle:
        for name in ORDER:
            handle.write(f"{to_q79(table[name]):04x}\n")
