"""Tests of the settling time measurement."""

import numpy as np
import pytest

from tonebit import settle
from tonebit.records import RecordError

TAU = 100e-9


def exponential(start, initial, final, tau=TAU, end=5e-6, step=1e-10):
    time = np.arange(0, end, step)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


def test_rising_exponential():
    time, value = exponential(1e-6, 0.0, 1.0)
    assert settle.settle_time(time, value, 1e-6) == pytest.approx(TAU * np.log(100), rel=0.002)


def test_falling_exponential():
    time, value = exponential(1e-6, 2.0, 1.0)
    assert settle.settle_time(time, value, 1e-6) == pytest.approx(TAU * np.log(100), rel=0.002)


def test_negative_final_value():
    time, value = exponential(0.0, 0.0, -0.5)
    assert settle.settle_time(time, value, 0.0) == pytest.approx(TAU * np.log(100), rel=0.002)


def test_fraction_sets_the_band():
    time, value = exponential(0.0, 0.0, 1.0)
    assert settle.settle_time(time, value, 0.0, fraction=0.001) == pytest.approx(TAU * np.log(1000), rel=0.002)


def test_counted_from_the_start():
    time, value = exponential(2e-6, 0.0, 1.0)
    assert settle.settle_time(time, value, 1.5e-6) == pytest.approx(0.5e-6 + TAU * np.log(100), rel=0.002)


def test_last_entry_into_the_band_counts():
    time = np.arange(0, 5e-6, 1e-9)
    value = np.ones_like(time)
    value[(time >= 2e-6) & (time < 2.2e-6)] = 1.5
    assert settle.settle_time(time, value, 0.0) == pytest.approx(2.2e-6, abs=2e-9)


def test_settled_signal_takes_no_time():
    time = np.linspace(0, 1e-6, 101)
    assert settle.settle_time(time, np.full_like(time, 0.9), 0.0) == 0.0


def test_signal_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError, match="still outside"):
        settle.settle_time(time, 1 + time / 1e-6, 0.0)


def test_record_that_ends_before_the_start_fails():
    time, value = exponential(0.0, 0.0, 1.0, end=1e-6)
    with pytest.raises(ValueError, match="ends before"):
        settle.settle_time(time, value, 2e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_several(order):
    fast = ("fast",) + exponential(0.0, 0.0, 1.0, TAU)
    slow = ("slow",) + exponential(0.0, 0.0, 1.0, 2 * TAU)
    worst, name = settle.worst_settle_time([fast, slow][::order], 0.0)
    assert name == "slow"
    assert worst == pytest.approx(2 * TAU * np.log(100), rel=0.002)


def write_table(path, columns, header=None):
    lines = [" ".join(header)] if header else []
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_paired_time_columns(tmp_path):
    time, first = exponential(0.0, 0.0, 1.0, TAU, end=2e-6, step=1e-9)
    _, second = exponential(0.0, 0.0, 1.0, 3 * TAU, end=2e-6, step=1e-9)
    path = write_table(tmp_path / "wave.txt", [time, first, time, second], ["time", "v(a)", "time", "v(b)"])
    found = settle.read_waveforms(path)
    assert [name for name, _, _ in found] == ["v(a)", "v(b)"]
    assert np.array_equal(found[1][2], np.array([float(f"{value:.9e}") for value in second]))


def test_reads_a_single_time_column(tmp_path):
    time, first = exponential(0.0, 0.0, 1.0, end=1e-6, step=1e-9)
    path = write_table(tmp_path / "wave.txt", [time, first, 2 * first, 3 * first])
    found = settle.read_waveforms(path)
    assert [name for name, _, _ in found] == ["signal 1", "signal 2", "signal 3"]
    assert found[2][2][-1] == pytest.approx(3 * first[-1])


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("time v(a)\n", "no data"),
    ("0 1\n1e-9 1\n2e-9 x\n", "not a number"),
    ("0 1\n1e-9 1 3\n", "columns"),
    ("0\n1e-9\n", "a time column and a value column"),
    ("0 1\n1e-9 nan\n", "finite"),
])
def test_bad_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        settle.read_waveforms(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        settle.read_waveforms(tmp_path / "absent.txt")


def test_command_prints_the_worst(tmp_path, capsys):
    time, first = exponential(1e-6, 0.0, 1.0, TAU, step=1e-9)
    _, second = exponential(1e-6, 2.0, 1.0, 2 * TAU, step=1e-9)
    one = write_table(tmp_path / "one.txt", [time, first])
    two = write_table(tmp_path / "two.txt", [time, second])
    settle.main([str(one), str(two), "--start", "1e-6"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_us"]) == pytest.approx(2 * TAU * np.log(100) * 1e6, rel=0.005)


def test_command_fails_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\nnot numbers\n")
    with pytest.raises(SystemExit) as exit:
        settle.main([str(path), "--start", "0"])
    assert exit.value.code != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("order", [1, -1])
def test_command_takes_a_start_for_each_file(tmp_path, capsys, order):
    time, first = exponential(1e-6, 0.0, 1.0, TAU, step=1e-9)
    _, second = exponential(2e-6, 0.0, 1.0, 2 * TAU, step=1e-9)
    one = write_table(tmp_path / "one.txt", [time, first])
    two = write_table(tmp_path / "two.txt", [time, second])
    files, starts = [str(one), str(two)][::order], ["1e-6", "2e-6"][::order]
    settle.main([*files, "--start", starts[0], "--start", starts[1]])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_us"]) == pytest.approx(2 * TAU * np.log(100) * 1e6, rel=0.005)


def test_command_fails_on_a_start_count_that_fits_no_file(tmp_path):
    time, first = exponential(1e-6, 0.0, 1.0, TAU, step=1e-9)
    paths = [str(write_table(tmp_path / f"{name}.txt", [time, first])) for name in ("one", "two", "three")]
    with pytest.raises(SystemExit) as exit:
        settle.main([*paths, "--start", "1e-6", "--start", "1e-6"])
    assert "start times" in str(exit.value.code)


@pytest.mark.parametrize("order", [1, -1])
def test_command_judges_two_spans_of_one_record(tmp_path, capsys, order):
    # two wake-ups in one record, the second settling twice as slowly
    time = np.arange(0, 10e-6, 1e-9)
    first = np.where(time < 1e-6, 0.0, 1.0 - np.exp(-(time - 1e-6) / TAU))
    second = np.where(time < 6e-6, 0.0, 2.0 - 2.0 * np.exp(-(time - 6e-6) / (2 * TAU)))
    value = np.where(time < 5e-6, first, second)
    path = str(write_table(tmp_path / "wake.txt", [time, value]))
    spans = [("1e-6", "4.9e-6"), ("6e-6", "10e-6")][::order]
    settle.main([path, path, "--start", spans[0][0], "--start", spans[1][0], "--stop", spans[0][1], "--stop", spans[1][1]])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_us"]) == pytest.approx(2 * TAU * np.log(100) * 1e6, rel=0.005)


def test_command_fails_on_an_empty_span(tmp_path):
    time, first = exponential(1e-6, 0.0, 1.0, TAU, step=1e-9)
    path = str(write_table(tmp_path / "one.txt", [time, first]))
    with pytest.raises(SystemExit) as exit:
        settle.main([path, "--start", "2e-6", "--stop", "1e-6"])
    assert "empty" in str(exit.value.code)


def rippled(period=31.25e-9, ripple=0.05):
    # an exponential to 1.0 with a square ripple of 5% at the clock period
    time = np.arange(0, 5e-6, 0.5e-9)
    value = np.where(time < 1e-6, 0.0, 1.0 - np.exp(-(time - 1e-6) / TAU))
    value = value + ripple * np.sign(np.sin(2 * np.pi * time / period))
    return time, value


def test_period_average_removes_a_clock_ripple():
    time, value = rippled()
    centres, means = settle.period_average(time, value, 1e-6, 31.25e-9)
    assert np.all(np.diff(centres) == pytest.approx(31.25e-9))
    assert means[-1] == pytest.approx(1.0, abs=0.002)
    settled = settle.settle_time(centres, means, 1e-6)
    assert settled == pytest.approx(TAU * np.log(100), abs=40e-9)


def test_period_average_needs_whole_periods():
    time, value = rippled()
    with pytest.raises(ValueError, match="fewer than 3 periods"):
        settle.period_average(time, value, 4.95e-6, 31.25e-9)
    with pytest.raises(ValueError, match="positive"):
        settle.period_average(time, value, 1e-6, 0)


def test_command_averages_over_the_period(tmp_path, capsys):
    time, value = rippled()
    path = str(write_table(tmp_path / "wave.txt", [time, value]))
    with pytest.raises(SystemExit):
        settle.main([path, "--start", "1e-6"])
    capsys.readouterr()
    settle.main([path, "--start", "1e-6", "--period", "31.25e-9"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_us"]) == pytest.approx(TAU * np.log(100) * 1e6, abs=0.04)
