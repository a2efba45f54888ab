"""Coherent spectrum of a record: SNDR and harmonic levels."""

import numpy as np


def _record(samples, signal_bin):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 8:
        raise ValueError(f"a record needs at least 8 samples, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError("the record holds a value that is not a number")
    if not 0 < signal_bin < x.size / 2:
        raise ValueError(f"signal bin {signal_bin} is not between DC and Nyquist of {x.size} samples")
    if np.gcd(int(signal_bin), x.size) != 1:
        raise ValueError(f"bin {signal_bin} shares a factor with {x.size}: the record does not visit every phase")
    return x


def power_bins(samples, signal_bin):
    """One-sided power per bin (DC excluded), coherent record, no window."""
    x = _record(samples, signal_bin)
    spectrum = np.fft.rfft(x - x.mean()) / x.size
    power = 2 * np.abs(spectrum) ** 2
    power[0] = 0.0
    if x.size % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(samples, signal_bin):
    power = power_bins(samples, signal_bin)
    signal = power[signal_bin]
    rest = power.sum() - signal
    if signal <= 0:
        raise ValueError("the record holds no signal at its bin")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def aliased_bin(harmonic, signal_bin, length):
    folded = (harmonic * signal_bin) % length
    return min(folded, length - folded)


def harmonic_dbc(samples, signal_bin, harmonic=3):
    power = power_bins(samples, signal_bin)
    spur = aliased_bin(harmonic, signal_bin, len(samples))
    if spur in (0, signal_bin):
        raise ValueError(f"harmonic {harmonic} of bin {signal_bin} folds onto DC or the signal")
    return float(10 * np.log10(max(power[spur], 1e-30) / power[signal_bin]))


def read_column(path, column=-1):
    """Numbers from a text file, one record a line; a line that does not parse is an error."""
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                values.append(float(words[column]))
            except (ValueError, IndexError):
                raise ValueError(f"{path}:{number}: can't read a number from {line.strip()!r}") from None
    if not values:
        raise ValueError(f"{path}: no samples")
    return values


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="SNDR and HD3 of a coherent record")
    parser.add_argument("file")
    parser.add_argument("--bin", type=int, required=True)
    parser.add_argument("--prefix", default="")
    args = parser.parse_args(argv)
    samples = read_column(args.file)
    print(f"{args.prefix}sndr_db = {sndr_db(samples, args.bin):.3f}")
    print(f"{args.prefix}hd3_dbc = {harmonic_dbc(samples, args.bin, 3):.3f}")


if __name__ == "__main__":
    main()
