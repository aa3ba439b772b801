"""Offset over 500 samples: reading and summing the samples."""

import math

import pytest

from tayfin import mc500, signoff_sim


def write_log(folder, name, text):
    run = folder / "spec" / "offset" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def simulated(folder):
    runs = sorted(path.name for path in (folder / "spec" / "offset").iterdir())
    return signoff_sim.Simulated(folder, "offset", "", {}, [], runs)


def test_summary_by_hand():
    # samples -2, 0, 2 and 4 mV: mean 1, sigma sqrt(20/3) = 2.582, 3sigma span -6.746 to 8.746
    found = mc500.summarise({"a": -2.0, "b": 0.0, "c": 2.0, "d": 4.0})
    assert found.mean == pytest.approx(1.0)
    assert found.sigma == pytest.approx(math.sqrt(20 / 3))
    assert (found.low, found.high) == pytest.approx((1 - 3 * math.sqrt(20 / 3), 1 + 3 * math.sqrt(20 / 3)))
    assert found.worst == 4.0 and found.worst_sample == "d"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_both_orders(order):
    samples = dict(list({"a": -5.0, "b": 4.9, "c": 1.0}.items())[::order])
    assert mc500.summarise(samples).worst_sample == "a"


def test_samples_are_read(tmp_path):
    write_log(tmp_path, "tt_27", "vos_mv = 0.08\n")
    write_log(tmp_path, "tt_27_sample_7", "diff_gain = 6.6e-01\nvos_mv = -2.5e+00\n")
    write_log(tmp_path, "tt_27_sample_8", "vos_mv = 1.5\n")
    assert mc500.read_samples(simulated(tmp_path), "tt_27", 2) == {"tt_27_sample_7": -2.5, "tt_27_sample_8": 1.5}


def test_a_missing_sample_fails(tmp_path):
    write_log(tmp_path, "tt_27_sample_7", "vos_mv = 1.0\n")
    with pytest.raises(mc500.MonteCarloError, match="holds 1 sample runs"):
        mc500.read_samples(simulated(tmp_path), "tt_27", 2)


@pytest.mark.parametrize("text, error, says", [
    ("diff_gain = 1\n", mc500.MonteCarloError, "prints no vos_mv"),
    ("vos_mv = abc\n", signoff_sim.SignoffSimError, "not a number"),
    ("vos_mv = nan\n", signoff_sim.SignoffSimError, "nan, not finite"),
    ("vos_mv = 1\nvos_mv = 2\n", signoff_sim.SignoffSimError, "vos_mv printed twice"),
])
def test_a_garbled_sample_fails(tmp_path, text, error, says):
    write_log(tmp_path, "tt_27_sample_1", text)
    with pytest.raises(error, match=says):
        mc500.read_samples(simulated(tmp_path), "tt_27", 1)


def test_the_sign_off_seeds_are_refused():
    assert mc500.main(["--seed", "1"]) == 1
