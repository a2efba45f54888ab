import numpy as np
import pytest

from measure import chain, weights


def record(gain=1.8, dplus=0.30, dminus=0.28, offset=0.004, n=24):
    v = np.linspace(-0.3, 0.3, n)
    codes = np.where(v > 0.08, 1, np.where(v < -0.08, -1, 0))
    r = gain * v - dplus * (codes == 1) + dminus * (codes == -1) + offset
    return v, r, codes


def test_fit_stage_known_answer():
    v, r, codes = record()
    fit = chain.fit_stage(v, r, codes, 1)
    assert fit["gain"] == pytest.approx(1.8)
    assert fit["dplus"] == pytest.approx(0.30)
    assert fit["dminus"] == pytest.approx(0.28)
    assert fit["offset"] == pytest.approx(0.004)
    assert fit["misfit"] < 1e-9


def test_fit_stage_keeps_the_steps_apart_in_both_orders():
    for dplus, dminus in ((0.31, 0.27), (0.27, 0.31)):
        v, r, codes = record(dplus=dplus, dminus=dminus)
        fit = chain.fit_stage(v, r, codes, 2)
        assert (fit["dplus"], fit["dminus"]) == pytest.approx((dplus, dminus))


def test_fit_stage_needs_every_code():
    v, r, codes = record()
    codes = np.where(codes == -1, 0, codes)
    with pytest.raises(ValueError, match="stage 3"):
        chain.fit_stage(v, r, codes, 3)


def test_fit_stage_takes_the_next_stage_kick_back_in_both_orders():
    v, r, codes = record(n=48)
    next_codes = np.tile([1, 0, -1, 1, -1, 0], 8)
    for kick_plus, kick_minus in ((0.005, -0.002), (-0.002, 0.005)):
        kicked = r + kick_plus * (next_codes == 1) + kick_minus * (next_codes == -1)
        fit = chain.fit_stage(v, kicked, codes, 1, next_codes)
        assert (fit["kick_plus"], fit["kick_minus"]) == pytest.approx((kick_plus, kick_minus))
        assert fit["gain"] == pytest.approx(1.8)
        assert fit["misfit"] < 1e-9
        # without the next codes the step is left in the misfit
        assert chain.fit_stage(v, kicked, codes, 1)["misfit"] > 1e-3


def test_fit_stage_leaves_out_a_kick_step_that_follows_its_own_codes():
    # each code -1 of this stage was followed by +1 and nothing else was: the kick column equals
    # this stage's DAC column, and a least-squares split would halve D- (136 mV for 273 mV)
    v, r, codes = record(n=48)
    for own, follower in ((-1, 1), (1, -1)):
        next_codes = np.where(codes == own, follower, np.tile([0, -follower], 24))
        fit = chain.fit_stage(v, r, codes, 5, next_codes)
        assert (fit["dplus"], fit["dminus"]) == pytest.approx((0.30, 0.28))
        assert fit["gain"] == pytest.approx(1.8)
        assert fit["kicks_left_out"] == 1
        assert fit["kick_plus" if follower == 1 else "kick_minus"] == 0.0
    # a record that tells the kick apart keeps both terms
    next_codes = np.tile([1, 0, -1, 1, -1, 0], 8)
    assert chain.fit_stage(v, r, codes, 5, next_codes)["kicks_left_out"] == 0


def test_fit_stage_refuses_garbled_next_codes():
    v, r, codes = record(n=48)
    with pytest.raises(ValueError, match="next-stage codes"):
        chain.fit_stage(v, r, codes, 1, np.zeros(47, dtype=int))
    with pytest.raises(ValueError, match="stage 2 saw too few"):
        chain.fit_stage(v, r, codes, 1, np.zeros(48, dtype=int))


def test_code0_common_mode_takes_code_0_only():
    codes = np.array([1, 0, -1, 0, 0, 1, -1])
    common_modes = np.array([0.90, 0.97, 0.80, 0.99, 0.98, 0.91, 0.81])
    assert chain.code0_common_mode(common_modes, codes, 1) == pytest.approx(0.98)
    # the other codes sit far off: a mean over every conversion reads 0.908
    assert chain.code0_common_mode(common_modes[::-1], codes[::-1], 1) == pytest.approx(0.98)


def test_code0_common_mode_refuses_a_short_or_garbled_record():
    with pytest.raises(ValueError, match="too few"):
        chain.code0_common_mode([0.9, 0.95, 0.97], [1, 0, -1], 2)
    with pytest.raises(ValueError, match="against"):
        chain.code0_common_mode([0.9, 0.95], [1, 0, 0], 2)


def test_rtl_words_match_the_floating_sum():
    table = {name: 0.0 for name in weights.ORDER}
    table.update(w0=0.3, w1p=32.1, w1m=31.7, w2p=16.4, w2m=16.2, wF=1.37)
    codes = np.zeros((1, 7), int)
    codes[0, 0], codes[0, 1] = 1, -1
    assert chain.rtl_words(codes, [6], table) == [84]
    assert round(weights.correct(codes, [6], table)[0]) + 64 == 84


def test_rtl_words_saturate_both_ways():
    table = {name: 0.0 for name in weights.ORDER}
    table.update(w0=60.0, w1p=40.0, w1m=40.0)
    high = np.zeros((1, 7), int)
    high[0, 0] = 1
    low = np.zeros((1, 7), int)
    low[0, 0] = -1
    assert chain.rtl_words(high, [7], table) == [127]
    table["w0"] = -60.0
    assert chain.rtl_words(low, [0], table) == [0]


def test_read_table(tmp_path):
    good = tmp_path / "t.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    time, trace = chain.read_table(good, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(trace["b"]) == [2, 4]
    with pytest.raises(ValueError, match="no column"):
        chain.read_table(good, ["c"])
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(a)\n0 x\n")
    with pytest.raises(ValueError, match="not a number"):
        chain.read_table(bad, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0\n")
    with pytest.raises(ValueError, match="columns"):
        chain.read_table(short, ["a"])
    empty = tmp_path / "empty.txt"
    empty.write_text("time v(a)\n")
    with pytest.raises(ValueError, match="no rows"):
        chain.read_table(empty, ["a"])


def test_crossings_find_each_edge_and_its_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    trace = np.array([0.0, 2.0, 2.0, 0.0, 2.0])
    assert list(chain.crossings(time, trace, 1.0, rising=True)) == pytest.approx([0.5, 3.5])
    assert list(chain.crossings(time, trace, 1.0, rising=False)) == pytest.approx([2.5])


def test_nearest_edge_and_its_bound():
    edges = np.array([1.0, 2.0, 3.0])
    assert chain.nearest(edges, 2.2, 0.5) == 2.0
    assert chain.nearest(edges, 2.7, 0.5) == 3.0
    with pytest.raises(ValueError):
        chain.nearest(edges, 5.0, 0.5)
    with pytest.raises(ValueError):
        chain.nearest(np.array([]), 1.0, 0.5)


LEVELS = [0.9, 0.06, -0.9, 0.06, -0.62, 0.38, -0.15, 0.75, -0.45, 0.15,
          -0.75, 0.45, 0.62, -0.38, -0.06, 0.0, 0.52, -0.52, -0.9, 0.9]


def dynamic_record(gain=1.75, dplus=0.28, dminus=0.27, offset=0.003, eps=0.002, h3=-0.08,
                   kick_plus=0.0, kick_minus=0.0, full=0.316):
    v = np.array(LEVELS) * full
    codes = np.where(v > full / 4, 1, np.where(v < -full / 4, -1, 0))
    u = gain * v - dplus * (codes == 1) + dminus * (codes == -1)
    next_codes = np.where(u > full / 4, 1, np.where(u < -full / 4, -1, 0))
    residues, previous, last = [], [], 0.01
    for n in range(len(v)):
        r = u[n] + h3 * u[n] ** 3 + eps * last + offset + kick_plus * (next_codes[n] == 1) + kick_minus * (next_codes[n] == -1)
        previous.append(last)
        residues.append(r)
        last = r
    return v, np.array(residues), codes, np.array(previous), next_codes


def test_fit_dynamics_known_answer():
    v, r, codes, previous, next_codes = dynamic_record()
    fit = chain.fit_dynamics(v, r, codes, previous, 1, next_codes)
    assert fit["gain"] == pytest.approx(1.75, rel=1e-3)
    assert (fit["dplus"], fit["dminus"]) == pytest.approx((0.28, 0.27), rel=1e-3)
    assert fit["eps"] == pytest.approx(0.002, abs=1e-4)
    assert fit["h3"] == pytest.approx(-0.08, rel=0.02)
    assert fit["misfit"] < 1e-5


def test_fit_dynamics_keeps_each_term_s_sign_and_size():
    for h3, eps, kicks in ((0.12, -0.003, (0.004, -0.002)), (-0.12, 0.003, (-0.002, 0.004))):
        v, r, codes, previous, next_codes = dynamic_record(h3=h3, eps=eps, kick_plus=kicks[0], kick_minus=kicks[1])
        fit = chain.fit_dynamics(v, r, codes, previous, 2, next_codes)
        assert fit["h3"] == pytest.approx(h3, rel=0.02)
        assert fit["eps"] == pytest.approx(eps, abs=1e-4)
        assert (fit["kick_plus"], fit["kick_minus"]) == pytest.approx(kicks, abs=1e-4)


def test_fit_dynamics_without_the_next_stage():
    v, r, codes, previous, _ = dynamic_record()
    fit = chain.fit_dynamics(v, r, codes, previous, 7)
    assert "kick_plus" not in fit
    assert fit["h3"] == pytest.approx(-0.08, rel=0.02)


def test_fit_dynamics_refuses_a_short_or_garbled_record():
    v, r, codes, previous, next_codes = dynamic_record()
    with pytest.raises(ValueError, match="differ in length"):
        chain.fit_dynamics(v, r[:-1], codes, previous, 1)
    with pytest.raises(ValueError, match="stage 3 saw too few"):
        chain.fit_dynamics(v, r, np.where(codes == 1, 0, codes), previous, 3)
    with pytest.raises(ValueError, match="next-stage codes"):
        chain.fit_dynamics(v, r, codes, previous, 1, next_codes[:-1])
    with pytest.raises(ValueError, match="stage 2 saw too few"):
        chain.fit_dynamics(v, r, codes, previous, 1, np.zeros_like(next_codes))


def test_memory_and_settling_known_answers_in_both_orders():
    assert chain.memory_pct(0.5, -0.5, 0.101, 0.099) == pytest.approx(0.2)
    assert chain.memory_pct(-0.5, 0.5, 0.101, 0.099) == pytest.approx(-0.2)
    assert chain.settling_pct(0.495, 0.5) == pytest.approx(-1.0)
    assert chain.settling_pct(-0.495, -0.5) == pytest.approx(-1.0)
    assert chain.settling_pct(0.505, 0.5) == pytest.approx(1.0)


def test_memory_and_settling_refuse_an_empty_reading():
    with pytest.raises(ValueError, match="previous residues"):
        chain.memory_pct(0.2, 0.2, 0.1, 0.1)
    with pytest.raises(ValueError, match="settled residue"):
        chain.settling_pct(0.01, 0.0)
