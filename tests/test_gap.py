"""Tests of the model gap on the DC transfer."""

from pathlib import Path

import pytest

from tonebit import gap, model

CASE = Path(__file__).parent / "cases" / "model_tt.txt"


def dc_case(folder):
    """The synthetic typical set without its noise figures, as a DC transfer's block runs write it."""
    lines = [line for line in CASE.read_text().splitlines() if not line.split("=")[0].strip() in gap.NOISE_FIELDS]
    path = folder / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_words(folder, values, cycle=248):
    path = folder / "words.txt"
    rows = []
    for wake, value in enumerate(values, 1):
        rows += [f"{wake} {cycle - 64} 0 0", f"{wake} {cycle} {value} 1", f"{wake} {cycle + 64} {value + 999} 1"]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_largest_gap_picks_the_worst_in_either_order():
    assert gap.largest_gap([0.75, 0.1], [0.74, 0.12], [0.75, 0.1]) == pytest.approx((2.0, 0.1))
    assert gap.largest_gap([0.1, 0.75], [0.12, 0.74], [0.1, 0.75]) == pytest.approx((2.0, 0.1))
    assert gap.largest_gap([-0.5], [-0.49], [-0.5]) == pytest.approx((1.0, -0.5))


def test_largest_gap_needs_paired_words():
    with pytest.raises(ValueError):
        gap.largest_gap([0.1, 0.2], [0.1], [0.1, 0.2])
    with pytest.raises(ValueError):
        gap.largest_gap([], [], [])


def test_dc_parameters_leave_out_noise(tmp_path):
    parameters = gap.read_dc_parameters(dc_case(tmp_path))
    assert parameters.int1_noise_fs_rthz == 0
    with pytest.raises(model.ModelError):
        gap.read_dc_parameters(CASE)
    with pytest.raises(model.ModelError):
        gap.read_dc_parameters(tmp_path / "none.txt")


def test_first_words_take_the_first_valid_word(tmp_path):
    words = write_words(tmp_path, [196608, -196608])
    assert gap.first_words(words, 256) == pytest.approx([0.75, -0.75])


def test_gap_of_the_model_against_itself_is_zero(tmp_path, capsys):
    parameters = gap.read_dc_parameters(dc_case(tmp_path))
    levels = [0.75, -0.375]
    values = [round(model.dc_word(parameters, level, 1, noise=False) * 2 ** 18) for level in levels]
    words = write_words(tmp_path, values)
    gap.main([str(words), str(dc_case(tmp_path)), "--levels", *map(str, levels), "--within", "256"])
    out = capsys.readouterr().out
    assert "model_gap_pct = 0.0000" in out


def test_gap_of_a_shifted_word(tmp_path, capsys):
    parameters = gap.read_dc_parameters(dc_case(tmp_path))
    value = round(model.dc_word(parameters, 0.375, 1, noise=False) * 2 ** 18)
    other = round(model.dc_word(parameters, -0.75, 1, noise=False) * 2 ** 18)
    words = write_words(tmp_path, [value + 2621, other - 100])
    gap.main([str(words), str(dc_case(tmp_path)), "--levels", "0.375", "-0.75", "--within", "256"])
    out = capsys.readouterr().out
    assert "model_gap_pct = 0.9998" in out
    assert "model_gap_level = 0.375" in out


def test_gap_fails_on_a_missing_or_short_record(tmp_path):
    with pytest.raises(SystemExit) as stop:
        gap.main([str(tmp_path / "none.txt"), str(dc_case(tmp_path)), "--levels", "0.75", "--within", "256"])
    assert "error" in str(stop.value)
    words = write_words(tmp_path, [1000])
    with pytest.raises(SystemExit):
        gap.main([str(words), str(dc_case(tmp_path)), "--levels", "0.75", "0", "--within", "256"])
