"""Plot the loop gain of the bias loops and the VCM buffer from a loop_stability run."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

names = {"vg_1": "vg", "vbn_2": "vbn", "vb_3": "vb", "vcm_4": "VCM, no load", "vcm_5": "VCM, 10 uA drawn"}
folder, corner, output = sys.argv[1], sys.argv[2], sys.argv[3]
figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
for path in sorted(glob.glob(os.path.join(folder, "loop_*.txt"))):
    key = os.path.basename(path)[5:-4]
    data = np.loadtxt(path)
    gain.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=names.get(key, key))
    phase.semilogx(data[:, 0], data[:, 3])
gain.axhline(0, color="grey", linewidth=0.5)
phase.axhline(-180, color="grey", linewidth=0.5)
gain.set_ylabel("loop gain (dB)")
phase.set_ylabel("phase (deg)")
phase.set_xlabel("frequency (Hz)")
gain.set_title(f"bias loops and VCM buffer, {corner}")
gain.legend(fontsize=7)
gain.grid(True, which="both", linewidth=0.3)
phase.grid(True, which="both", linewidth=0.3)
figure.tight_layout()
figure.savefig(output, dpi=80)
