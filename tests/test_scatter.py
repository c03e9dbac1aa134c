"""Tests of the sine's SNDR scatter over seeds."""

from pathlib import Path

import pytest

from tonebit import model, scatter

CASE = Path(__file__).parent / "cases" / "model_tt.txt"


# Normal tail

def test_normal_tail_two_spreads_above_the_limit():
    assert scatter.normal_below(62, 66, 2) == pytest.approx(2.2750, rel=1e-3)


def test_normal_tail_one_spread_above_the_limit():
    assert scatter.normal_below(62, 66, 4) == pytest.approx(15.866, rel=1e-3)


def test_normal_tail_below_the_limit():
    assert scatter.normal_below(62, 58, 2) == pytest.approx(97.725, rel=1e-3)


def test_normal_tail_without_spread():
    assert scatter.normal_below(62, 63, 0) == 0.0
    assert scatter.normal_below(62, 61, 0) == 100.0


@pytest.mark.parametrize("mean, spread", [(66, -1), (float("nan"), 2), (66, float("inf"))])
def test_normal_tail_rejects_bad_input(mean, spread):
    with pytest.raises(ValueError):
        scatter.normal_below(62, mean, spread)


# Summary

@pytest.mark.parametrize("values, seeds, expected", [
    ([65.0, 61.5, 70.0], [1, 2, 3], (61.5, 2)),
    ([70.0, 61.5, 65.0], [3, 2, 1], (61.5, 2)),
    ([61.0, 64.0], [7, 8], (61.0, 7)),
    ([64.0, 61.0], [8, 7], (61.0, 7)),
])
def test_lowest_draw_in_either_order(values, seeds, expected):
    assert scatter.lowest(values, seeds) == expected


def test_summary_of_known_draws():
    result = scatter.summarise([60.0, 64.0, 68.0, 72.0], [1, 2, 3, 4])
    assert result.mean_db == pytest.approx(66.0)
    assert result.sd_db == pytest.approx(5.1640, rel=1e-4)
    assert (result.lowest_db, result.lowest_seed, result.misses) == (60.0, 1, 1)
    assert result.share_pct == pytest.approx(25.0)
    assert result.normal_pct == pytest.approx(scatter.normal_below(62, 66.0, 5.1640), rel=1e-3)


@pytest.mark.parametrize("values", [[], [66.0], [66.0, float("nan")]])
def test_summary_rejects_too_few_or_bad_draws(values):
    with pytest.raises(ValueError):
        scatter.summarise(values, list(range(len(values))))


# Runs

def test_scatter_of_the_synthetic_set_varies_by_seed():
    parameters = model.read_parameters(CASE)
    result = scatter.scatter(parameters, range(1, 6))
    assert result.count == 5
    assert result.sd_db > 0
    assert 55 < result.mean_db < 80


@pytest.mark.parametrize("seeds, points, tone, settle", [
    ([], 2048, 5, 256),
    ([1], 2048, 5, 256),
    ([1, 1], 2048, 5, 256),
    ([1, 2], 512, 5, 256),
    ([1, 2], 2048, 40, 256),
    ([1, 2], 2048, 5, -1),
])
def test_scatter_rejects_bad_input(seeds, points, tone, settle):
    with pytest.raises(model.ModelError):
        scatter.scatter(model.read_parameters(CASE), seeds, points, tone, settle)


def test_command_prints_the_scatter(capsys):
    scatter.main([str(CASE), "--seeds", "3"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert {"sine_scatter_mean_db", "sine_scatter_sd_db", "sine_scatter_lowest_db", "sine_miss_pct",
            "sine_miss_share_pct", "sine_scatter_misses"} <= set(printed)
    assert printed["sine_scatter_seeds"] == "3"


@pytest.mark.parametrize("arguments", [["--seeds", "0"], ["--seeds", "1"], ["--points", "256"]])
def test_command_fails_on_bad_input(arguments):
    with pytest.raises(SystemExit) as raised:
        scatter.main([str(CASE)] + arguments)
    assert raised.value.code not in (0, None)
