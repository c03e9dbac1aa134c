"""Tests of the sinc3 word error."""

import pytest

from tonebit import words
from tonebit.records import RecordError

FULL_SCALE = 2 ** 18


def write_words(path, rows):
    lines = ["# wake cycle word valid"] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def settled(wake, fraction, cycles=(248, 312, 376)):
    return [(wake, cycle, round(fraction * FULL_SCALE), 1) for cycle in cycles]


def test_exact_half_scale_has_no_error(tmp_path):
    path = write_words(tmp_path / "words.txt", settled(1, 0.5))
    values = words.fractions(words.read_words(path))[1]
    assert list(values) == [0.5, 0.5, 0.5]
    assert words.worst_error_pct(values, 0.5) == 0.0


def test_two_percent_off(tmp_path):
    path = write_words(tmp_path / "words.txt", settled(1, 0.52))
    values = words.fractions(words.read_words(path))[1]
    assert words.worst_error_pct(values, 0.5) == pytest.approx(2.0, abs=1e-3)


def test_sign_of_the_word_counts():
    assert words.worst_error_pct([-0.5], 0.5) == pytest.approx(100.0)
    assert words.worst_error_pct([0.25], -0.25) == pytest.approx(50.0)


def test_full_scale_word_is_one():
    assert words.worst_error_pct([FULL_SCALE / words.FULL_SCALE], 1.0) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_word_of_a_wake_up(order):
    assert words.worst_error_pct([0.5, 0.53, 0.49][::order], 0.5) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_levels(order):
    cases = [([0.5, 0.5], 0.5), ([0.26, 0.25], 0.25), ([-0.745], -0.75)][::order]
    error, level = words.worst_over_levels(cases)
    assert error == pytest.approx(1.0)
    assert level == 0.25


def test_unsettled_words_are_left_out(tmp_path):
    rows = [(1, 120, 24448, 0), (1, 184, 111744, 0)] + settled(1, 0.5)
    path = write_words(tmp_path / "words.txt", rows)
    assert words.worst_error_pct(words.fractions(words.read_words(path))[1], 0.5) == 0.0


def test_within_keeps_only_early_words(tmp_path):
    rows = settled(1, 0.5, (248,)) + settled(1, 0.6, (312,))
    found = words.read_words(write_words(tmp_path / "words.txt", rows))
    assert words.worst_error_pct(words.fractions(found, within=256)[1], 0.5) == 0.0
    assert words.worst_error_pct(words.fractions(found)[1], 0.5) == pytest.approx(10.0, abs=1e-3)


def test_wake_up_without_valid_word_fails(tmp_path):
    rows = settled(1, 0.5) + [(2, 120, 1000, 0)]
    found = words.read_words(write_words(tmp_path / "words.txt", rows))
    with pytest.raises(RecordError, match="wake-up 2"):
        words.fractions(found)
    with pytest.raises(RecordError, match="wake-up 2"):
        words.first_valid_cycle(found)


@pytest.mark.parametrize("order", [1, -1])
def test_latest_first_valid_word(tmp_path, order):
    rows = [settled(1, 0.5, (248, 312)), settled(2, 0.5, (312, 376))][::order]
    found = words.read_words(write_words(tmp_path / "words.txt", rows[0] + rows[1]))
    assert words.first_valid_cycle(found) == 312


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("# wake cycle word valid\n", "no data"),
    ("1 248 131072 1\n1 312 13x072 1\n", "not a number"),
    ("1 248 131072\n", "columns"),
    ("1 248 131072 2\n", "not 0 or 1"),
    ("1 248 300000 1\n", "beyond full scale"),
])
def test_bad_words_file_fails(tmp_path, text, message):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        words.read_words(path)


def test_missing_words_file_fails(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        words.read_words(tmp_path / "absent.txt")


def test_command_prints_figures(tmp_path, capsys):
    path = write_words(tmp_path / "words.txt", settled(1, 0.5) + settled(2, -0.74))
    words.main([str(path), "--levels", "0.5", "-0.75", "--within", "256"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed.keys() == {"valid_words", "first_valid_cycle", "error_pct", "worst_level"}
    assert (printed["valid_words"], printed["first_valid_cycle"], printed["worst_level"]) == ("2", "248", "-0.75")
    assert float(printed["error_pct"]) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("arguments", [["--levels", "0.5"], []])
def test_command_fails_without_a_figure(tmp_path, capsys, arguments):
    rows = settled(1, 0.5) + settled(2, 0.5) if arguments else [(1, 120, 5, 0)]
    path = write_words(tmp_path / "words.txt", rows)
    with pytest.raises(SystemExit) as exit:
        words.main([str(path), *arguments])
    assert exit.value.code != 0
    assert capsys.readouterr().out == ""
