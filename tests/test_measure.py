import numpy as np
import pytest

from measure import spectrum, weights


def sine(n=64, k=31, amplitude=1.0, hd3=0.0, phase=0.3):
    t = np.arange(n)
    base = 2 * np.pi * k * t / n + phase
    return amplitude * np.sin(base) + hd3 * amplitude * np.sin(3 * base)


def test_sndr_of_a_known_third_harmonic():
    x = sine(hd3=0.01)
    assert spectrum.sndr_db(x, 31) == pytest.approx(40.0, abs=0.01)
    assert spectrum.harmonic_dbc(x, 31, 3) == pytest.approx(-40.0, abs=0.01)


def test_sndr_scales_with_the_error_not_the_signal():
    assert spectrum.sndr_db(5 * sine(hd3=0.1), 31) == pytest.approx(20.0, abs=0.01)
    assert spectrum.sndr_db(sine(hd3=0.1) + 7.0, 31) == pytest.approx(20.0, abs=0.01)


def test_ideal_7bit_quantiser():
    x = np.round(sine(n=4096, k=1021, amplitude=63.5 * 10 ** (-1 / 20)))
    assert spectrum.sndr_db(x, 1021) == pytest.approx(6.02 * 7 + 1.76 - 1, abs=0.5)


def test_third_harmonic_folds():
    assert spectrum.aliased_bin(3, 31, 64) == 29
    assert spectrum.aliased_bin(3, 3, 64) == 9


def test_bad_records_fail():
    with pytest.raises(ValueError):
        spectrum.sndr_db(sine()[:4], 1)
    with pytest.raises(ValueError):
        spectrum.sndr_db(sine(k=32), 32)
    x = sine()
    x[5] = np.nan
    with pytest.raises(ValueError):
        spectrum.sndr_db(x, 31)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(64), 31)


def test_read_column_rejects_garbled_and_empty_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1.5\n1 -2.0\n")
    assert spectrum.read_column(good) == [1.5, -2.0]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1.5\n1 abc\n")
    with pytest.raises(ValueError, match="bad.txt:2"):
        spectrum.read_column(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="no samples"):
        spectrum.read_column(empty)
    with pytest.raises(FileNotFoundError):
        spectrum.read_column(tmp_path / "missing.txt")


def pipeline(v, gains, dplus, dminus, rng_range, flash_step, kicks=None):
    """A behavioural pipeline: 1.5-bit stages with thresholds at +-R_k/4, then a 3-bit flash.
    kicks[k] = (e+, e-): the step that stage k+2's comparators leave on stage k+1's residue."""
    decisions = np.zeros((v.size, 7), dtype=int)
    residue = v.copy()
    for k in range(7):
        quarter = rng_range[k] / 4
        d = np.where(residue > quarter, 1, np.where(residue < -quarter, -1, 0))
        decisions[:, k] = d
        if kicks is not None and k > 0:
            residue = residue + np.where(d == 1, kicks[k - 1][0], np.where(d == -1, kicks[k - 1][1], 0.0))
        step = np.where(d == 1, dplus[k], np.where(d == -1, -dminus[k], 0.0))
        residue = gains[k] * residue - step
    counts = np.clip(np.floor(residue / flash_step + 4), 0, 7).astype(int)
    return decisions, counts


def reconstruction_error(dplus, dminus, swap=False):
    full = 0.316
    lsb = 2 * full / 128
    r = 0.975
    ranges = [full * r ** k for k in range(8)]
    gains = [1.86, 1.84, 1.87, 1.85, 1.83, 1.86, 1.85]
    dp = [dplus * x for x in ranges[:7]]
    dm = [dminus * x for x in ranges[:7]]
    step = ranges[7] / 4
    v = np.linspace(-0.95 * full, 0.95 * full, 2001)
    decisions, counts = pipeline(v, gains, dp, dm, ranges, step)
    stages = [{"gain": g, "dplus": a, "dminus": b, "offset": 0.0} for g, a, b in zip(gains, dm if swap else dp, dp if swap else dm)]
    table = weights.weights(stages, step, 0.0, lsb)
    y = weights.correct(decisions, counts, table)
    return np.max(np.abs(y - v / lsb))


@pytest.mark.parametrize("dplus, dminus", [(0.99, 0.96), (0.96, 0.99)])
def test_weights_reconstruct_unequal_dac_steps(dplus, dminus):
    assert reconstruction_error(dplus, dminus) < 0.5
    assert reconstruction_error(dplus, dminus, swap=True) > 0.5


def kick_error(kick_plus, kick_minus, measured=True, swap=False):
    full = 0.316
    lsb = 2 * full / 128
    ranges = [full * 0.975 ** k for k in range(8)]
    gains = [1.86, 1.84, 1.87, 1.85, 1.83, 1.86, 1.85]
    dp = [0.98 * x for x in ranges[:7]]
    dm = [0.97 * x for x in ranges[:7]]
    kicks = [(kick_plus, kick_minus)] * 6
    step = ranges[7] / 4
    v = np.linspace(-0.95 * full, 0.95 * full, 2001)
    decisions, counts = pipeline(v, gains, dp, dm, ranges, step, kicks)
    stages = [{"gain": g, "dplus": a, "dminus": b, "offset": 0.0} for g, a, b in zip(gains, dp, dm)]
    if measured:
        for stage in stages[:6]:
            stage["kick_plus"], stage["kick_minus"] = (kick_minus, kick_plus) if swap else (kick_plus, kick_minus)
    y = weights.correct(decisions, counts, weights.weights(stages, step, 0.0, lsb))
    return np.max(np.abs(y - v / lsb))


@pytest.mark.parametrize("kick_plus, kick_minus", [(0.006, -0.004), (-0.004, 0.006)])
def test_weights_take_the_next_stage_kick_back(kick_plus, kick_minus):
    assert kick_error(kick_plus, kick_minus) < 0.5
    assert kick_error(kick_plus, kick_minus, measured=False) > 0.5
    assert kick_error(kick_plus, kick_minus, swap=True) > 0.5


def test_weights_refuse_a_swapped_dac_sign():
    stage = {"gain": 1.85, "dplus": 0.3, "dminus": 0.3, "offset": 0.0}
    bad = dict(stage, dplus=-0.3)
    with pytest.raises(ValueError, match="stage 2"):
        weights.weights([stage, bad] + [stage] * 5, 0.07, 0.0, 0.005)
    with pytest.raises(ValueError):
        weights.weights([stage] * 6, 0.07, 0.0, 0.005)


def test_q79_words(tmp_path):
    assert weights.to_q79(1.0) == 0x0200
    assert weights.to_q79(-1.0) == 0xFE00
    with pytest.raises(ValueError):
        weights.to_q79(64.0)
    table = {name: 0.5 for name in weights.ORDER}
    path = tmp_path / "c.hex"
    weights.write_hex(table, path)
    assert path.read_text().split() == ["0100"] * 16
