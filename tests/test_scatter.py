import pytest

from measure import scatter


def test_scatter_known_answer():
    runs = {"s1": {"gain1": 1.70}, "s2": {"gain1": 1.74}, "s3": {"gain1": 1.72}}
    mean, sigma, furthest = scatter.scatter(runs)["gain1"]
    assert mean == pytest.approx(1.72)
    # sample deviation (n - 1): 0.02, where the population form would give 0.0163
    assert sigma == pytest.approx(0.02)
    assert furthest in ("s1", "s2")


def test_scatter_names_the_furthest_run_in_both_orders():
    low_outlier = {"a": {"g": 1.60}, "b": {"g": 1.71}, "c": {"g": 1.72}, "d": {"g": 1.73}}
    high_outlier = {"a": {"g": 1.71}, "b": {"g": 1.72}, "c": {"g": 1.73}, "d": {"g": 1.84}}
    for runs, outlier in ((low_outlier, "a"), (high_outlier, "d")):
        assert scatter.scatter(runs)["g"][2] == outlier
        assert scatter.scatter(dict(reversed(list(runs.items()))))["g"][2] == outlier


def test_scatter_refuses_one_run_or_unlike_runs():
    with pytest.raises(ValueError, match="two runs"):
        scatter.scatter({"a": {"g": 1.0}})
    with pytest.raises(ValueError, match="other figures"):
        scatter.scatter({"a": {"g": 1.0}, "b": {"h": 1.0}})


def test_read_figures(tmp_path):
    log = tmp_path / "seed21.log"
    log.write_text("gain1 = 1.7100\nnoise line\ndplus1_mv = 301.2\n")
    assert scatter.read_figures(log, ["gain1", "dplus1_mv"]) == {"gain1": 1.71, "dplus1_mv": 301.2}


def test_read_figures_fails_on_a_missing_twice_printed_or_garbled_figure(tmp_path):
    log = tmp_path / "seed22.log"
    log.write_text("gain1 = 1.7100\n")
    with pytest.raises(ValueError, match="no dplus1_mv"):
        scatter.read_figures(log, ["gain1", "dplus1_mv"])
    log.write_text("gain1 = 1.71\ngain1 = 1.72\n")
    with pytest.raises(ValueError, match="twice"):
        scatter.read_figures(log, ["gain1"])
    log.write_text("gain1 = nan-ish\n")
    with pytest.raises(ValueError, match="not a number"):
        scatter.read_figures(log, ["gain1"])
