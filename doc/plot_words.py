"""Plot the converter's words beside the ideal ones (make demo)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

rows = []
with open(sys.argv[1]) as handle:
    for number, line in enumerate(handle, 1):
        if line.startswith("#") or not line.strip():
            continue
        try:
            rows.append([int(word) for word in line.split()])
        except ValueError:
            raise SystemExit(f"{sys.argv[1]}:{number}: not three integers") from None
if not rows:
    raise SystemExit(f"{sys.argv[1]}: no words")
sample, word, ideal = zip(*rows)
figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
axes.plot(sample, ideal, "o", markerfacecolor="none", label="ideal")
axes.plot(sample, word, "x", label="transistor ADC")
axes.set_xlabel("sample")
axes.set_ylabel("DOUT")
axes.legend(loc="upper right", fontsize=8)
figure.tight_layout()
figure.savefig(sys.argv[2])
